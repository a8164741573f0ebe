# ----------------------------------------------------------------------------
# noise.py   Jitter estimate from sensitivities and device noise
# ----------------------------------------------------------------------------
import argparse
import math
import re
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit, measure, model, prescaler_noise
from .bench import Bench, measures, read_table
from .core import receivers
from .benches import vco
from .oscillator_noise import (HOLD_PREFIX, NOISE_OPTIONS, NoiseError, bias_points, checked_spectrum,
                               control_phase_density, crossings, isf, kick_plan, kick_source, log_interpolate,
                               noise_lines, noise_table, ring_phase_density, rising_crossings, simulate_noise)
from .run import SimulationError

CELLS = ["cqc_bias", "cqc_vco_vi", "cqc_vco_stage", "cqc_d2s", "cqc_cp", "cqc_lf", "cqc_pfd", "cqc_refbuf"]

# Outside signoff, written by signoff extract from the GDS of make layout
EXTRACTED = kit.ROOT / "build" / "extracted" / "cqc_prescaler.spice"

LABEL = "estimate from simulated sensitivities and device noise"

# Loop
REFERENCE_HZ = 48e6
DIVIDE       = {0: 8, 1: 12}
TARGET_HZ    = {mode: DIVIDE[mode] * REFERENCE_HZ for mode in DIVIDE}
BAND_HZ      = (10e3, 20e6)

# Impulse sensitivity run
KICKS           = 24
KICK_SPACING    = 1
SETTLED         = 0.75
KICK_CHARGE     = 1e-15
STEPS_PER_CYCLE = 200
SETTLE_S        = 4e-9

# Device noise
BIAS_POINTS     = 16
RING_NODES      = ("outp0", "outn0", "outp1", "outn1", "outp2", "outn2", "outp3", "outn3")
PLAN_DBC        = {0: -103.0, 1: -100.0}
PLAN_OFFSET_HZ  = 1e6

# The pump's white level is read far above its flicker corner.
PUMP_WHITE_HZ   = 480e6

SOURCES = ("ring", "vi", "pump", "filter", "prescaler")


@dataclass
class Setting:
    """Where the VCO sits in one mode, and the loop's gain there."""
    mode: int
    band: int
    vctrl: float
    kvco_hz_per_v: float
    trim: int


# ----------------------------------------------------------------------------
# Spectra and integration
# ----------------------------------------------------------------------------

def band_grid(points=2000, band=BAND_HZ):
    return np.geomspace(band[0], band[1], points)


def jitter_s(frequencies, phase_density, carrier_hz, band=BAND_HZ):
    """RMS jitter (s) of a one-sided phase PSD (rad^2/Hz), integrated over band."""
    frequencies, phase_density = checked_spectrum(frequencies, phase_density, "phase spectrum")
    if frequencies[0] > band[0] * (1 + 1e-9) or frequencies[-1] < band[1] * (1 - 1e-9):
        raise NoiseError(f"phase spectrum {frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz does not cover "
                         f"{band[0]:.4g} to {band[1]:.4g} Hz")
    carrier_hz = measure.number(carrier_hz, "carrier", positive=True)
    inside = (frequencies >= band[0] * (1 - 1e-9)) & (frequencies <= band[1] * (1 + 1e-9))
    variance = np.trapezoid(phase_density[inside], frequencies[inside])
    return math.sqrt(variance) / (2 * math.pi * carrier_hz)


def dbc(phase_density):
    """L(f) in dBc/Hz of a one-sided phase PSD."""
    return 10 * np.log10(np.maximum(np.asarray(phase_density) / 2, 1e-300))


# ----------------------------------------------------------------------------
# Pump noise
# ----------------------------------------------------------------------------

def switched_density(frequencies, density, duty, white_hz):
    """Pump noise gated by its switches for a fraction duty of each reference cycle.

    The low-frequency part passes as duty squared, and the white part folds down from
    every harmonic of the reference, which adds duty(1 - duty) of the white level.
    """
    frequencies, density = checked_spectrum(frequencies, density, "pump density")
    duty = measure.number(duty, "duty", positive=True)
    if duty > 1:
        raise NoiseError(f"duty {duty:g} is above 1")
    white = log_interpolate(frequencies, density, [white_hz])[0]
    return duty ** 2 * density + duty * (1 - duty) * white


# ----------------------------------------------------------------------------
# Feedback path
# ----------------------------------------------------------------------------

def output_referred(density, divider_hz, output_hz):
    """Phase PSD of a divider's output as phase at the VCO's output, the same timing noise at a
    higher carrier. Phase at fb times N is the same as phase at the prescaler times its ratio."""
    divider_hz = measure.number(divider_hz, "divider frequency", positive=True)
    output_hz = measure.number(output_hz, "output frequency", positive=True)
    return np.asarray(density, dtype=float) * (output_hz / divider_hz) ** 2


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

def _loads(bench):
    """The vco bench's loads. The control source gets an AC value, so that the V-I converter's
    noise can be referred to it."""
    loads = vco.LOADS
    if "sg13g2_stdcell.spice" not in bench.netlist:
        raise SimulationError("the bench's netlist holds no kit cell netlist for the VCO's loads")
    loads = loads.replace(".include {stdcells}\n", "")
    control = "vctrl    vctrl    0 {vdd/2}"
    if control not in loads:
        raise SimulationError("the vco bench's control source has changed; cqc/noise.py cannot set it")
    return loads.replace(control, "vctrl    vctrl    0 dc {vdd/2} ac 1")


def _band_lines(setting, vdd):
    lines = [f"alter vband{k} dc={vdd if (setting.band >> k) & 1 else 0:g}" for k in range(4)]
    return lines + [f"alter vctrl dc={setting.vctrl:.6g}"]


def _vco_body(bench, extra, control):
    return "\n".join([
        ".include $ROOT/spice/cqc_vco.spice", _loads(bench), vco.VCO, vco.DIFFERENTIAL, *extra,
        ".control", *control, ".endc",
    ])


def subckt_ports(netlist, cell):
    """Port names of a .subckt in a netlist, continuation lines joined."""
    text = re.sub(r"\n\+", " ", netlist)
    found = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", text)
    if not found:
        raise SimulationError(f"the netlist holds no .subckt {cell}")
    return [port for port in found.group(1).split() if "=" not in port]


def instance(netlist, cell, name, nets):
    """An instance line of cell connected by port name; every port must be named in nets."""
    ports = subckt_ports(netlist, cell)
    missing = [port for port in ports if port not in nets]
    if missing:
        raise SimulationError(f"{cell} has ports {', '.join(missing)} that the noise decks do not drive")
    return f"{name} " + " ".join(str(nets[port]) for port in ports) + f" {cell}"


def pump_lines(bench, mode, trim, vctrl_net, up=None, dn=None):
    """Bias and pump, static controls driven through 1 kOhm like gate outputs."""
    # With up and dn left None the pump's switch inputs stay on the nets up, upb, dn and dnb for a PFD.
    trims = [port for port in subckt_ports(bench.netlist, "cqc_cp") if re.fullmatch(r"trim\d", port)]
    if len(trims) != 4:
        raise SimulationError(f"cqc_cp has {len(trims)} trim inputs; the 4-bit pump trim is needed")
    levels = {"pd": 0, "mode": mode, "force0": 0, "force1": 0}
    levels.update({f"trim{k}": (trim >> k) & 1 for k in range(4)})
    nets = {"up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb"}
    if up is not None:
        levels.update({"up": up, "upb": 1 - up, "dn": dn, "dnb": 1 - dn})
    lines = []
    for net, level in levels.items():
        lines.append(f"vp{net} p{net}_source 0 {level * bench.vdd:g}")
        lines.append(f"rp{net} p{net}_source p{net} 1k")
        nets[net] = f"p{net}"
    nets.update({"vdd": "pvdd", "vss": "0", "icp": "picp", "vlo": "pvlo", "vmid": "pvmid", "vhi": "pvhi",
                 "vctrl": vctrl_net})
    lines += [
        "vpvdd pvdd 0 {vdd}",
        "xpbias pvdd 0 ppd pvlo pvmid pvhi picp pivco pipre cqc_bias",
        "* ivco and ipre sink into 4 um / 1 um diodes on their own supply, as in the pump bench",
        "xpivco pivco pivco pload pload sg13_lv_pmos w=4u l=1u ng=1 m=1",
        "xpipre pipre pipre pload pload sg13_lv_pmos w=4u l=1u ng=1 m=1",
        "vpload pload 0 {vdd}",
        instance(bench.netlist, "cqc_cp", "xpump", nets),
    ]
    return lines


# ----------------------------------------------------------------------------
# Impulse sensitivity run
# ----------------------------------------------------------------------------

HEADER_GATES      = ("vbf", "vbc")
HELD_NODES        = RING_NODES + HEADER_GATES
REFERENCE_VECTORS = [f"v(xvco.{node})" for node in HELD_NODES]
KICKED_VECTORS    = [f"v(xvco.{node})" for node in RING_NODES]


def _transient(bench, setting, name, vectors, extra=()):
    period = 1 / TARGET_HZ[setting.mode]
    step = period / STEPS_PER_CYCLE

    # Five percent more cycles than the plan needs, since the band and vctrl come from the model.
    cycles = KICK_SPACING * (KICKS + 2) + 3
    stop = SETTLE_S + 1.05 * cycles * period
    control = ["save " + " ".join(vectors), *_band_lines(setting, bench.vdd),
               f"tran {step:.4g} {stop:.4g} 0 {step:.4g}", f"wrdata {name}.dat " + " ".join(vectors)]
    bench.simulate(f"customquadclock noise {name}", _vco_body(bench, [*extra, vco.OPTIONS], control), name)
    return read_table(bench.folder / f"{name}.dat", vectors)


def sensitivity(bench, setting):
    """ISF of outp0 (phase, rad/C), the reference run's waveforms and its period."""
    label = TARGET_HZ[setting.mode] / 1e6
    reference = _transient(bench, setting, f"noise_reference_{label:.0f}", REFERENCE_VECTORS)
    time = reference["time"]
    settled = time >= SETTLE_S
    anchors = rising_crossings(time[settled], (reference["v(xvco.outp0)"] - reference["v(xvco.outn0)"])[settled])
    if anchors.size < 3:
        raise SimulationError(f"the ring did not oscillate in the {label:.0f} MHz reference run")
    period = float(np.mean(np.diff(anchors)))
    kicks = kick_plan(anchors[KICK_SPACING:], period, KICKS, KICK_SPACING)

    step = 1 / TARGET_HZ[setting.mode] / STEPS_PER_CYCLE
    source = kick_source(kicks, step, "xvco.outp0", KICK_CHARGE)
    kicked = _transient(bench, setting, f"noise_kicked_{label:.0f}", KICKED_VECTORS, [source])
    reference_edges = _stage_edges(reference)
    kicked_edges = _stage_edges(kicked)
    keep_reference = reference_edges >= SETTLE_S
    keep_kicked = kicked_edges >= SETTLE_S
    phase, values, spread = isf(reference_edges[keep_reference], kicked_edges[keep_kicked], kicks,
                                KICK_CHARGE, period, anchors, stages=STAGES, settled=SETTLED)
    return phase, values, spread, reference, anchors


def _stage_edges(table):
    """Zero crossings of every stage's differential output, in time order."""
    found = [crossings(table["time"], table[f"v(xvco.outp{k})"] - table[f"v(xvco.outn{k})"]) for k in range(4)]
    return np.sort(np.concatenate(found))


# ----------------------------------------------------------------------------
# Device noise
# ----------------------------------------------------------------------------

def _holds(voltages, index, nodes):
    return [f"{HOLD_PREFIX}{node} xvco.{node} 0 {voltages[node][index]:.6g}" for node in nodes]


def ring_noise(bench, setting, phase, voltages):
    """Short-circuit noise current PSD (A^2/Hz) into outp0 at each bias point, with every ring node
    and both header gates held at the reference run's voltages, so the gates' own noise is left to
    bias_noise."""
    label = f"{TARGET_HZ[setting.mode] / 1e6:.0f}"
    name = f"noise_ring_{label}"
    extra = _holds(voltages, 0, HELD_NODES)
    extra += [f"hsense sense 0 {HOLD_PREFIX}outp0 1", NOISE_OPTIONS]
    control = _band_lines(setting, bench.vdd)
    for m in range(len(phase)):
        control += [f"alter {HOLD_PREFIX}{node} dc={voltages[node][m]:.6g}" for node in HELD_NODES]
        control += noise_lines("v(sense)", f"{name}_{m}", "onoise_spectrum")
    simulate_noise(bench, f"customquadclock noise ring {label}", _vco_body(bench, extra, control), name)
    rows = [noise_table(bench, f"{name}_{m}") for m in range(len(phase))]
    frequencies = rows[0][0]
    if any(not np.array_equal(row[0], frequencies) for row in rows):
        raise SimulationError(f"{name}: the bias points' noise tables have different frequencies")
    return frequencies, np.array([row[1] for row in rows])


# Header devices of one stage, by the gate that drives them
HEADERS = {"vbf": "xvco.xstage0.xm1", "vbc": "xvco.xstage0.xm38"}
STAGES  = 4


def header_gains(bench, setting, voltages):
    """Transconductance (S) of all four stages' headers on each gate, at the first bias point."""
    name = f"noise_headers_{TARGET_HZ[setting.mode] / 1e6:.0f}"
    extra = _holds(voltages, 0, RING_NODES) + [vco.OPTIONS]
    control = _band_lines(setting, bench.vdd) + ["op"]
    for gate, device in HEADERS.items():
        control += [f"let gm_{gate} = {STAGES} * @n.{device}.nsg13_lv_pmos[gm]", f"print gm_{gate}"]
    values = measures(bench.simulate(f"customquadclock noise header gains", _vco_body(bench, extra, control), name))
    gains = {}
    for gate in HEADERS:
        gain = values.get(f"gm_{gate}")
        if gain is None or not gain > 0:
            raise SimulationError(f"{name}: no positive transconductance for the headers on {gate}")
        gains[gate] = gain
    return gains


def bias_noise(bench, setting, voltages):
    """Noise PSDs of the V-I converter at vctrl (V^2/Hz), of the pump with both switches on
    and of the filter into a held vctrl (A^2/Hz), with the pump's unit current (A).

    The converter's noise is read as the ring current that its two gates move, each through the
    headers' transconductance, and referred to vctrl through the controlled gate's gain.
    """
    label = f"{TARGET_HZ[setting.mode] / 1e6:.0f}"
    name = f"noise_bias_{label}"
    gains = header_gains(bench, setting, voltages)
    current = " + ".join(f"{gains[gate]:.6g} * v(xvco.{gate})" for gate in HEADER_GATES)
    extra = _holds(voltages, 0, RING_NODES) + [f"bheaders headers 0 v = {current}"]
    extra += pump_lines(bench, setting.mode, setting.trim, "pctrl", up=1, dn=0)
    extra += [f"vpctrl pctrl 0 {setting.vctrl:.6g}", "hpsense psense 0 vpctrl 1",
              "xfilter fctrl 0 cqc_lf", f"vfctrl fctrl 0 {setting.vctrl:.6g}", "hfsense fsense 0 vfctrl 1",
              NOISE_OPTIONS]
    control = _band_lines(setting, bench.vdd) + [
        "op", "let icp_up = i(vpctrl)", "print icp_up",
        "alter vpup dc=0", f"alter vpupb dc={bench.vdd:g}", f"alter vpdn dc={bench.vdd:g}", "alter vpdnb dc=0",
        "op", "let icp_dn = -i(vpctrl)", "print icp_dn",
        f"alter vpup dc={bench.vdd:g}", "alter vpupb dc=0",
        *noise_lines("v(headers)", f"{name}_vi", "inoise_spectrum"),
        *noise_lines("v(psense)", f"{name}_pump", "onoise_spectrum"),
        *noise_lines("v(fsense)", f"{name}_filter", "onoise_spectrum"),
    ]
    values = measures(simulate_noise(bench, f"customquadclock noise bias {label}", _vco_body(bench, extra, control), name))
    for key in ("icp_up", "icp_dn"):
        if key not in values:
            raise SimulationError(f"{name}: no value for {key}")
    frequencies, control_density = noise_table(bench, f"{name}_vi")
    pump = noise_table(bench, f"{name}_pump")
    filter_ = noise_table(bench, f"{name}_filter")
    for other in (pump, filter_):
        if not np.array_equal(other[0], frequencies):
            raise SimulationError(f"{name}: the noise tables have different frequencies")
    current = (values["icp_up"] + values["icp_dn"]) / 2
    if not current > 0:
        raise SimulationError(f"{name}: pump current {current:g} A is not positive")
    return frequencies, control_density, pump[1], filter_[1], current


def reset_pulse(bench):
    """Width (s) of the PFD's up and dn pulses when ref and fb rise together, driving the pump."""
    name = "noise_reset_pulse"
    half = bench.vdd / 2
    lines = [
        "vclk clk 0 pulse(0 {vdd} 2n 100p 100p 10.3n 20.83n)",
        "xrefbuf ref clk pvdd 0 sg13g2_buf_1",
        "xfbbuf fb clk pvdd 0 sg13g2_buf_1",
        *receivers("ref", "fb", supply="pvdd", pd="ppd"),
        "xpfd pvdd 0 ppd ref_pfd fb_pfd up upb dn dnb cqc_pfd",
        *pump_lines(bench, 1, model.TRIM_RESET, "pctrl"),
        f"vpctrl pctrl 0 {half:g}",
        vco.OPTIONS,
        ".control",
        "save v(up) v(dn)",
        "tran 5p 5n 0 5p",
        f"meas tran up_width trig v(up) val={half:g} rise=1 targ v(up) val={half:g} fall=1",
        f"meas tran dn_width trig v(dn) val={half:g} rise=1 targ v(dn) val={half:g} fall=1",
        ".endc",
    ]
    values = measures(bench.simulate("customquadclock noise PFD reset pulse", "\n".join(lines), name))
    for key in ("up_width", "dn_width"):
        if key not in values:
            raise SimulationError(f"{name}: no value for {key}")
    return (values["up_width"] + values["dn_width"]) / 2


# ----------------------------------------------------------------------------
# Shaping and figures
# ----------------------------------------------------------------------------

def lock_setting(params, mode):
    """Band, vctrl and Kvco in lock, and the pump trim that the gain check picks."""
    band, vctrl, kvco = model.operating_point(params, mode)
    trim = model.model_trim(params, mode)
    if trim is None:
        raise NoiseError(f"the gain check fails in mode {mode}, so the loop has no pump trim")
    return Setting(mode, band, vctrl, kvco, trim)


def transfer(closed_loop, frequencies):
    """Jitter transfer normalised to its value at 1 kHz, checked for a low-pass shape."""
    values = np.asarray(closed_loop(np.concatenate([[1e3], frequencies])), dtype=complex)
    if values.shape != (frequencies.size + 1,) or not np.all(np.isfinite(values)):
        raise NoiseError("the loop's transfer function gave no finite value at every frequency")
    if abs(values[0]) == 0 or abs(abs(values[0]) - 1) > 0.05:
        raise NoiseError(f"the jitter transfer is {abs(values[0]):.3g} at 1 kHz, not close to 1")
    return values[1:] / values[0]


def shape(frequencies, closed_loop, divide, pump_current, vco_phase, loop_current, feedback_phase=None):
    """Closed-loop phase PSDs (rad^2/Hz at the output) by source. vco_phase holds free-running
    phase PSDs, shaped by the high-pass 1 - H; loop_current holds current PSDs (A^2/Hz) into
    vctrl, shaped by the low-pass H through the phase detector's gain; feedback_phase holds phase
    PSDs of the feedback path already referred to the output, shaped by the low-pass H."""
    low_pass = transfer(closed_loop, frequencies)
    high_pass = np.abs(1 - low_pass) ** 2
    current_to_phase = (2 * math.pi * divide / pump_current) ** 2 * np.abs(low_pass) ** 2
    shaped = {source: density * high_pass for source, density in vco_phase.items()}
    shaped.update({source: density * current_to_phase for source, density in loop_current.items()})
    shaped.update({source: density * np.abs(low_pass) ** 2 for source, density in (feedback_phase or {}).items()})
    return shaped


def mode_estimate(bench, params, setting, pulse_s):
    """Phase PSDs and jitter of one mode, by source."""
    carrier = TARGET_HZ[setting.mode]

    # simulated sensitivity and noise
    phase, values, spread, reference, anchors = sensitivity(bench, setting)
    bias_phase, voltages = bias_points(reference, anchors, BIAS_POINTS, HELD_NODES, "xvco")
    frequencies, ring_density = ring_noise(bench, setting, bias_phase, voltages)
    noise_frequencies, control_density, pump_on, filter_density, current = bias_noise(bench, setting, voltages)
    if not np.array_equal(noise_frequencies, frequencies):
        raise SimulationError("the ring and bias noise tables have different frequencies")

    # free-running VCO
    grid = band_grid()
    offsets = np.concatenate([grid, [PLAN_OFFSET_HZ]])
    ring = ring_phase_density(phase, values, bias_phase, frequencies, ring_density, carrier, offsets,
                              nodes=len(RING_NODES))
    control = control_phase_density(frequencies, control_density, setting.kvco_hz_per_v, offsets)
    free = {"ring": ring[:-1], "vi": control[:-1]}

    # currents into vctrl
    duty = pulse_s * REFERENCE_HZ
    pump = switched_density(frequencies, pump_on, duty, PUMP_WHITE_HZ)
    currents = {"pump": log_interpolate(frequencies, pump, grid),
                "filter": log_interpolate(frequencies, filter_density, grid)}

    # prescaler, locked, in the feedback path
    start = _cpu()
    divider = prescaler_noise.estimate(bench, params, setting.mode, offsets)
    divider["cpu_s"] = _cpu() - start
    divider_hz = carrier / 2
    divider["own_s"] = jitter_s(grid, divider["own"][:-1], divider_hz)
    feedback = {"prescaler": output_referred(divider["own"][:-1], divider_hz, carrier)}

    # loop shaping
    shaped = shape(grid, lambda f: model.closed_loop(params, setting.mode, setting.trim, f),
                   DIVIDE[setting.mode], current, free, currents, feedback)
    total = sum(shaped[source] for source in SOURCES)
    return {
        "setting": setting, "period_s": float(np.mean(np.diff(anchors))), "spread_s": spread,
        "isf": (phase, values), "grid": grid, "free": free, "shaped": shaped, "total": total,
        "free_vco_1mhz": dbc(ring[-1] + control[-1]), "ring_1mhz": dbc(ring[-1]),
        "jitter_s": {source: jitter_s(grid, shaped[source], carrier) for source in SOURCES},
        "total_s": jitter_s(grid, total, carrier), "pump_a": current, "duty": duty, "prescaler": divider,
    }


def _cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def _mode_job(bench, params, mode, pulse):
    """One mode's estimate and the CPU of its ngspice runs, in a worker of its own."""
    start = _cpu()
    result = mode_estimate(bench, params, lock_setting(params, mode), pulse)
    return result, _cpu() - start


def jitter(bench, params, plot_path=None):
    """Integrated jitter (ps rms, 10 kHz to 20 MHz) of the worse mode at the bench's corner, printing
    the figures of each mode and source."""
    start = _cpu()
    unit = f"ps rms, {LABEL}"
    divider_unit = f"ps rms, {LABEL} on the {prescaler_noise.source_name(bench)}"
    pulse = reset_pulse(bench)
    start_cpu = _cpu() - start
    print(f"# PFD up and dn pulse in lock {pulse * 1e12:.0f} ps, pump duty {pulse * REFERENCE_HZ:.4f}", flush=True)

    # figures by mode and source, both modes side by side
    with ProcessPoolExecutor(len(DIVIDE)) as pool:
        jobs = {mode: pool.submit(_mode_job, bench, params, mode, pulse) for mode in DIVIDE}
        done = {mode: job.result() for mode, job in jobs.items()}
    results = {mode: result for mode, (result, _) in done.items()}
    mode_cpu = sum(cpu for _, cpu in done.values())
    for mode in DIVIDE:
        label = f"{TARGET_HZ[mode] / 1e6:.0f}"
        result = results[mode]
        chosen = result["setting"]
        phase, values = result["isf"]
        print(f"# {label} MHz: band {chosen.band}, vctrl {chosen.vctrl:.3f} V, ring at "
              f"{1e-6 / result['period_s']:.1f} MHz, trim {chosen.trim}, pump {result['pump_a'] * 1e6:.2f} uA", flush=True)
        print(f"# {label} MHz: {values.size} kicks of {KICK_CHARGE * 1e15:g} fC, ISF of outp0 from "
              f"{values.min():.3g} to {values.max():.3g} rad/C, mean {values.mean():.3g} rad/C, "
              f"settled edges within {result['spread_s'] * 1e15:.0f} fs", flush=True)
        bench.report(f"pn_{label}_1mhz_dbc", result["free_vco_1mhz"], f"dBc/Hz free-running VCO, {LABEL}")
        bench.report(f"pn_{label}_ring_1mhz_dbc", result["ring_1mhz"], f"dBc/Hz free-running ring without the V-I "
                     f"converter (plan {PLAN_DBC[mode]:.0f} dBc/Hz for the VCO), {LABEL}")

        divider = result["prescaler"]
        placed = divider["setting"]
        phase, values = divider["isf"]
        print(f"# {label} MHz prescaler: cap {placed.cap}, code {placed.code}, {divider['free_hz'] / 1e6:.1f} MHz with "
              f"the injectors held on (model {placed.expected_hz / 1e6:.1f} MHz), detuning "
              f"{100 * divider['detuning']:+.2f} % of the input", flush=True)
        print(f"# {label} MHz prescaler: {values.size} kicks of {prescaler_noise.KICK_CHARGE * 1e15:g} fC, ISF of ap "
              f"from {values.min():.3g} to {values.max():.3g} rad/C, mean {values.mean():.3g} rad/C, settled edges "
              f"within {divider['spread_s'] * 1e15:.0f} fs; vring {divider['vring_v']:.3f} V, "
              f"{divider['supply_hz_per_a'] * 1e-12:.3f} MHz/uA", flush=True)
        print(f"# {label} MHz prescaler: locking corner {divider['corner_hz'] / 1e6:.1f} MHz from the half lock range "
              f"of {100 * placed.lock_half:.1f} %, {divider['cpu_s']:.0f} s of ngspice", flush=True)
        bench.report(f"pn_{label}_prescaler_1mhz_dbc", dbc(divider["free"][-1]),
                     f"dBc/Hz free-running prescaler at its output, {LABEL} on the {prescaler_noise.source_name(bench)}")
        bench.report(f"prescaler_own_{label}_ps", divider["own_s"] * 1e12,
                     f"{divider_unit}, locked prescaler's additive jitter at its output")

        for source in SOURCES:
            bench.report(f"jitter_{label}_{source}_ps", result["jitter_s"][source] * 1e12,
                         divider_unit if source == "prescaler" else unit)
        bench.report(f"jitter_{label}_ps", result["total_s"] * 1e12, unit)

    # worse mode
    worst = max(result["total_s"] for result in results.values()) * 1e12
    bench.report("jitter_ps", worst, f"{unit}, worse mode")
    bench.report("prescaler_jitter_ps", max(r["jitter_s"]["prescaler"] for r in results.values()) * 1e12,
                 f"{divider_unit}, at the output, worse mode")
    bench.report("prescaler_own_jitter_ps", max(r["prescaler"]["own_s"] for r in results.values()) * 1e12,
                 f"{divider_unit}, at the prescaler's output, worse mode")
    bench.report("jitter_prescaler_cpu_s", sum(r["prescaler"]["cpu_s"] for r in results.values()), "s of ngspice")
    bench.report("jitter_cpu_s", start_cpu + mode_cpu, "s of ngspice")
    if plot_path:
        plot(results, plot_path)
    return worst


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

COLOURS = {"ring": "tab:blue", "vi": "tab:orange", "pump": "tab:green", "filter": "tab:red", "prescaler": "tab:purple"}
NAMES   = {"ring": "ring", "vi": "V-I converter", "pump": "pump", "filter": "filter resistor", "prescaler": "prescaler"}


def plot(results, path):
    """Closed-loop phase noise by source in both modes, as a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(results), figsize=(9, 3.6), sharey=True)
    for axis, (mode, result) in zip(np.atleast_1d(axes), sorted(results.items())):
        grid = result["grid"]
        for source in SOURCES:
            axis.semilogx(grid, dbc(result["shaped"][source]), color=COLOURS[source], linewidth=1.2,
                          label=f"{NAMES[source]} {result['jitter_s'][source] * 1e12:.2f} ps")
        axis.semilogx(grid, dbc(result["total"]), color="black", linewidth=1.4, linestyle=":",
                      label=f"total {result['total_s'] * 1e12:.2f} ps")
        axis.semilogx(grid, dbc(result["free"]["ring"] + result["free"]["vi"]), color="grey",
                      linestyle="--", linewidth=1.0, label="VCO free-running")
        axis.set_title(f"{TARGET_HZ[mode] / 1e6:.0f} MHz (N = {DIVIDE[mode]})", fontsize=10)
        axis.set_xlabel("offset (Hz)")
        axis.set_ylim(-170, -60)
        axis.grid(alpha=0.3, which="both")
        axis.legend(fontsize=7, loc="lower left")
    np.atleast_1d(axes)[0].set_ylabel("L(f) (dBc/Hz)")
    figure.suptitle(f"Phase noise by source, 10 kHz to 20 MHz ({LABEL})", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def add_prescaler(bench, path):
    """The prescaler's netlist beside the other cells, as signoff hands the model bench its extraction."""
    if not path.exists():
        raise NoiseError(f"{path} is missing; run 'make layout' and "
                         f"'signoff extract signoff/customquadclock.toml cqc_prescaler' first")
    bench.netlist = path.read_text() + "\n" + bench.netlist
    bench.write()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cqc.noise")
    parser.add_argument("--parameters", help="model parameters as JSON (default: the model's typical figures)")
    parser.add_argument("--plot", help="write the phase noise by source as a PNG here")
    parser.add_argument("--prescaler", default=str(EXTRACTED),
                        help="netlist of cqc_prescaler outside signoff (default: its extraction)")
    args, _ = parser.parse_known_args(argv)
    try:
        bench = Bench("noise", CELLS, argv)
        if not bench.signoff:
            add_prescaler(bench, Path(args.prescaler))
        params = model.Parameters.load(args.parameters) if args.parameters else model.typical()
        if params.corner != bench.corner:
            raise NoiseError(f"the parameters are of corner {params.corner}, the bench runs at {bench.corner}")
        jitter(bench, params, args.plot)
    except (SimulationError, ValueError, OSError) as error:
        sys.exit(f"noise: {error}")


if __name__ == "__main__":
    main()
