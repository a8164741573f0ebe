# ----------------------------------------------------------------------------
# blocks.py   Short block runs and figures of the loop model
# ----------------------------------------------------------------------------
import argparse
import contextlib
import copy
import fcntl
import hashlib
import io
import json
import math
import os
import re
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict
from types import SimpleNamespace

import numpy as np

from .. import kit, model
from ..bench import Bench, measures
from ..core import receivers
from ..run import SimulationError

CELLS = [
    "cqc_bias", "cqc_pfd", "cqc_cp", "cqc_lf", "cqc_vco_vi", "cqc_vco_stage", "cqc_d2s",
    "cqc_prescaler", "cqc_div2", "cqc_fbsel", "cqc_tspc", "cqc_mondiv", "cqc_sampler", "cqc_refbuf",
]

TEMPS        = (-40.0, 27.0, 125.0)
FREE_CODES   = (0, 64, 127)
GUIDE_PCT    = (35, 55)
BEAT_NS      = 40
BEAT_FROM    = 12e-9
DETUNING     = 0.6
FILTER_HZ    = (1e6, 1e9)
SAMPLER_NS   = 2.6
TRIM_CODES   = 8
CLOCK_MHZ    = 288.0
MARGIN_AIM_V = 0.050
RESET_START  = 6e-9
RESET_EDGE   = 100e-12
RESET_STEP   = 5e-12
RESET_LEAD   = 5e-9
RESET_CYCLES = 3
RESET_AGREE  = 0.1
RESET_FLOOR  = 0.05e-15
LAG_HZ       = 1.5e6
LAG_DC_HZ    = 1e4


# ----------------------------------------------------------------------------
# VCO
# ----------------------------------------------------------------------------

def vco_figures(bench):
    """Band curves at the corner and drift at a fixed control voltage."""
    from . import vco
    table = vco.band_table(bench)
    low, mid, high = vco.window(bench.vdd)
    bands = [[table[(band, v)] for v in (low, mid, high)] for band in range(vco.BANDS)]
    point = (vco.DRIFT_BAND, mid)
    cold = vco.sweep(bench, [point], "drift_cold", options=f".temp {model.COLD:g}")[point]
    hot = vco.sweep(bench, [point], "drift_hot", options=f".temp {model.HOT:g}")[point]
    drift_pct = 100 * abs(hot - cold) / cold
    middle = table[point]
    steps = [100 * (bands[b + 1][1] / bands[b][1] - 1) for b in range(vco.BANDS - 1)]
    bench.report("vco_step_max_pct", max(steps), "%, largest band step at vdd/2")
    bench.report("vco_kvco_min_mhz_per_v", min((b[2] - b[0]) / (high - low) for b in bands), "MHz/V, window slope")
    bench.report("vco_drift_pct", drift_pct, f"%, band {vco.DRIFT_BAND} at vdd/2, -40 to 125 C")
    points = {model.COLD: cold, model.HOT: hot}
    points[bench.temp] = middle
    temps = sorted(points)
    return bands, temps, [points[t] / middle for t in temps]


# ----------------------------------------------------------------------------
# Pump, force levels and filter
# ----------------------------------------------------------------------------

def pump_figures(bench):
    """Pump current (uA) at every trim code in both modes.

    The trim table is taken in mode 1 alone and scaled by each mode's current at the reset code,
    since the mode switches whole unit cells and leaves the trimmed unit current alone.
    """
    from . import pump
    ratios = pump.trim_table(bench, 1)
    if len(ratios) != len(model.TRIM_RATIO):
        raise SimulationError(f"the pump trim table has {len(ratios)} codes, the model {len(model.TRIM_RATIO)}")
    worst = max(abs(ratio / model.TRIM_RATIO[k] - 1) for k, ratio in enumerate(ratios))
    bench.report("icp_table_error_pct", 100 * worst, "% worst code against the trim table, mode 1")
    currents = []
    for mode in (0, 1):
        up, down = pump.pump_current(bench, mode, model.TRIM_RESET)
        nominal = (up + down) / 2
        currents.append([nominal * ratio for ratio in ratios])
        bench.report(f"icp_{model.N_BY_MODE[mode] * 48}_ua", nominal, f"uA at trim {model.TRIM_RESET}")
    return currents


def force_levels(bench):
    """Bias levels (V) that the force switches connect to vctrl."""
    from . import pump
    body = "\n".join([pump.controls(bench.vdd), pump.CELLS_BODY, "vctrl vctrl 0 {vdd/2}",
                      ".control", "op", "print v(vlo) v(vmid) v(vhi)", ".endc"])
    log = bench.simulate("customquadclock force levels", body, "model_force_levels")
    levels = []
    for net in ("vlo", "vmid", "vhi"):
        found = re.search(rf"(?im)^v\({net}\)\s*=\s*([-+0-9.eE]+)", log)
        if not found:
            raise SimulationError(f"force levels: no value for v({net})")
        levels.append(float(found.group(1)))
    for name, value in zip(("force_low_v", "force_mid_v", "force_high_v"), levels):
        bench.report(name, value, "V")
    return levels


def filter_figures(bench):
    """R, C1 and C2 of cqc_lf at the corner, from its admittance at two frequencies."""
    low, high = FILTER_HZ
    # The filter is driven by a voltage, since driven by a current its capacitors leave the
    # operating point without a solution and ngspice falls back to a transient one. The source's
    # current flows out of vctrl, so the admittance is its negative.
    body = "\n".join([
        "vprobe vctrl 0 dc 0 ac 1",
        "xfilter vctrl 0 cqc_lf",
        ".control",
        f"ac lin 1 {high:g} {high:g}",
        "let y_high = -i(vprobe)",
        "print real(y_high) imag(y_high)",
        f"ac lin 1 {low:g} {low:g}",
        "let y_low = -i(vprobe)",
        "print real(y_low) imag(y_low)",
        ".endc",
    ])
    log = bench.simulate("customquadclock loop filter", body, "model_filter")
    values = {}
    for name in ("y_high", "y_low"):
        for part in ("real", "imag"):
            found = re.search(rf"(?im)^{part}\({name}\)\s*=\s*([-+0-9.eE]+)", log)
            if not found:
                raise SimulationError(f"filter: no value for {part}({name})")
            values[f"{part}_{name}"] = float(found.group(1))

    # C2 from the susceptance far above the zero, then R and C1 from what is left at 1 MHz
    c2 = values["imag_y_high"] / (2 * math.pi * high)
    omega = 2 * math.pi * low
    branch = 1 / complex(values["real_y_low"], values["imag_y_low"] - omega * c2)
    r, c1 = branch.real, -1 / (omega * branch.imag)
    if not (r > 0 and c1 > 0 and c2 > 0):
        raise SimulationError(f"filter: R {r:.4g} Ohm, C1 {c1:.4g} F, C2 {c2:.4g} F is not an R-C filter")
    bench.report("filter_r_kohm", r / 1e3, "kOhm")
    bench.report("filter_c1_pf", c1 * 1e12, "pF")
    bench.report("filter_c2_pf", c2 * 1e12, "pF")
    return r, c1, c2


# ----------------------------------------------------------------------------
# PFD reset charge and the VCO's control lag
# ----------------------------------------------------------------------------

def reset_charge(bench, mode, trim, vctrl):
    """Net charge (C) into vctrl over one reference cycle with ref and fb edges together, vctrl held.

    Both edges reach the PFD through a kit buffer from 50 ohm and the core's two receivers, and
    each cycle's charge is taken from 5 ns before its pair of edges to 5 ns before the next pair.
    """
    pump = "vdd vss pd up upb dn dnb mode trim0 trim1 trim2 trim3 force0 force1 icp vlo vmid vhi vctrl"
    pfd = "vdd vss pd ref fb up upb dn dnb"
    for cell, ports in (("cqc_cp", pump), ("cqc_pfd", pfd)):
        if _ports(bench.netlist, cell) != ports.split():
            raise SimulationError(f"reset charge: {cell} has ports {' '.join(_ports(bench.netlist, cell))}, not {ports}")
    vdd = bench.vdd
    period = 1 / model.F_REF
    # The PFD's flip-flops store their state low at the operating point, as in lock. The charges
    # of the cycles after the first pair of edges must agree, and the last is taken.
    points = [(0.0, 0.0)]
    rises = [RESET_START + k * period for k in range(RESET_CYCLES + 1)]
    for rise in rises:
        points += [(rise - RESET_EDGE / 2, 0.0), (rise + RESET_EDGE / 2, vdd),
                   (rise + period / 2 - RESET_EDGE / 2, vdd), (rise + period / 2 + RESET_EDGE / 2, 0.0)]
    source = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    windows = [(rise - RESET_LEAD, rise - RESET_LEAD + period) for rise in rises[1:]]
    stop = windows[-1][1]
    levels = {"pd": 0, "mode": mode, "force0": 0, "force1": 0, **{f"trim{bit}": (trim >> bit) & 1 for bit in range(4)}}
    lines = [
        f"vdd    vdd   0 {vdd:g}",
        f"vbench bench 0 {vdd:g}",
        *[f"v{net:<6} {net:<6} 0 {level * vdd:g}" for net, level in levels.items()],
        "xbias   vdd 0 pd vlo vmid vhi icp ivco ipre cqc_bias",
        *receivers("ref", "fb"),
        "xpfd    vdd 0 pd ref_pfd fb_pfd up upb dn dnb cqc_pfd",
        "xpump   vdd 0 pd up upb dn dnb mode trim0 trim1 trim2 trim3 force0 force1 icp vlo vmid vhi vctrl cqc_cp",
        f"vhold   vctrl 0 {vctrl:.6g}",
        "xwire_ref   ref   0 cparasitic C=10f",
        "xwire_fb    fb    0 cparasitic C=10f",
        "xwire_vctrl vctrl 0 cparasitic C=10f",
        "xivco ivco ivco bench bench sg13_lv_pmos w=4u l=1u ng=1 m=1",
        "xipre ipre ipre bench bench sg13_lv_pmos w=4u l=1u ng=1 m=1",
        f"vref ref_source 0 pwl({source})",
        "rref ref_source ref_pad 50",
        "cpad ref_pad 0 200f",
        "xref ref ref_pad bench 0 sg13g2_buf_2",
        f"vfb fb_source 0 pwl({source})",
        "rfb fb_source fb_pad 50",
        "xfb fb fb_pad bench 0 sg13g2_buf_2",
        ".options method=gear maxord=2",
        # Steps of 20 ps missed the switching spikes at ff and gave 0.22 fC of the wrong sign,
        # while 5 ps agrees with 2 ps within 2 %.
        f".tran {RESET_STEP:g} {stop + 0.5e-9:.6e} 0 {RESET_STEP:g}",
        ".control",
        "run",
        *[f"meas tran charge{k} integ i(vhold) from={start:.6e} to={end:.6e}" for k, (start, end) in enumerate(windows)],
        ".endc",
    ]
    name = f"model_reset_{mode}_{trim}"
    values = measures(bench.simulate(f"customquadclock pump reset charge, mode {mode}", "\n".join(lines), name))
    charges = []
    for k in range(len(windows)):
        if f"charge{k}" not in values:
            raise SimulationError(f"{name}: no value for charge{k}")
        charges.append(values[f"charge{k}"])
    last, before = charges[-1], charges[-2]
    if abs(last - before) > max(RESET_AGREE * abs(last), RESET_FLOOR):
        raise SimulationError(f"{name}: the last two cycles give {before:.4g} and {last:.4g} C, not settled")
    # The source takes what the pump delivers into vctrl, so its current is the charge into vctrl.
    return last


def lag_from_response(dc, response, frequency):
    """Time constant (s) of one pole with the phase lag of response at frequency.

    The low-frequency point gives only the sign of the gain, since vbc falls as vctrl rises.
    """
    reference = math.pi if dc.real < 0 else 0.0
    lag = -((np.angle(response) - reference + np.pi) % (2 * np.pi) - np.pi)
    if not 0 < lag < math.radians(60) or abs(response) > 1.1 * abs(dc):
        raise SimulationError(f"VCO lag: {math.degrees(lag):.1f} degrees and gain {abs(response / dc):.3g} "
                              f"at {frequency / 1e6:g} MHz is not a low-pass")
    return math.tan(lag) / (2 * math.pi * frequency)


def vco_lag(bench, band, vctrl):
    """Time constant (s) of vctrl to the controlled header gate vbc, from AC at the ring's operating point."""
    from . import vco
    loads, count = re.subn(r"(?m)^vctrl\s+vctrl\s+0\s+\S+$", f"vctrl vctrl 0 dc {vctrl:.6g} ac 1", vco.LOADS)
    for bit in range(4):
        loads, found = re.subn(rf"(?m)^vband{bit}\s+band{bit}\s+0\s+\S+$",
                               f"vband{bit} band{bit} 0 {bench.vdd if (band >> bit) & 1 else 0:g}", loads)
        count += found
    if count != 5:
        raise SimulationError("VCO lag: the vco bench's control and band sources were not found")
    body = "\n".join([
        ".include $ROOT/spice/cqc_vco.spice", loads, vco.VCO, vco.OPTIONS, ".control",
        f"ac lin 1 {LAG_DC_HZ:g} {LAG_DC_HZ:g}",
        "let dc = v(xvco.vbc)",
        "print real(dc) imag(dc)",
        f"ac lin 1 {LAG_HZ:g} {LAG_HZ:g}",
        "let lag = v(xvco.vbc)",
        "print real(lag) imag(lag)",
        ".endc",
    ])
    name = f"model_lag_b{band}"
    log = bench.simulate(f"customquadclock vco control lag, band {band}", body, name)
    values = {}
    for vector in ("dc", "lag"):
        for part in ("real", "imag"):
            found = re.search(rf"(?im)^{part}\({vector}\)\s*=\s*([-+0-9.eE]+)", log)
            if not found:
                raise SimulationError(f"{name}: no value for {part}({vector})")
            values[f"{part}_{vector}"] = float(found.group(1))
    return lag_from_response(complex(values["real_dc"], values["imag_dc"]),
                             complex(values["real_lag"], values["imag_lag"]), LAG_HZ)


def lock_points(bench, bands, drift_temps, drift_ratio, levels):
    """{mode: (band, vctrl, trim)} that the band search, the lock and the gain check give on the band curves."""
    # The model's functions of the band curves read only these fields.
    curves = SimpleNamespace(vdd=bench.vdd, temp=bench.temp, band_mhz=bands, drift_temps=drift_temps,
                             drift_ratio=drift_ratio, force_v=levels,
                             window=lambda: (model.WINDOW_V, bench.vdd - model.WINDOW_V))
    points = {}
    for mode in (0, 1):
        band, vctrl, _ = model.operating_point(curves, mode)
        counts = model.gain_counts(curves, mode, band)
        trim = model.pump_trim_for(mode, *counts)
        if trim is None:
            raise SimulationError(f"mode {mode}: the gain check fails on counts {counts[0]} and {counts[1]}")
        points[mode] = (band, vctrl, trim)
    return points


# ----------------------------------------------------------------------------
# Sampler
# ----------------------------------------------------------------------------

def sampler_figures(bench):
    """(window in s, latch 1 delay after the clock edge less the tap's delay, at each trim code) from one run."""
    period = 1e-6 / CLOCK_MHZ
    lines = [
        "vsampler vdut 0 {vdd}",
        "vclock_source clock_source 0 pulse(0 {vdd} 1n 60p 60p %.5gn %.5gn)" % ((period / 2 - 60e-12) * 1e9, period * 1e9),
        "vinj_source inj_source 0 pulse(0 {vdd} 1.3n 60p 60p %.5gn %.5gn)" % ((period / 4 - 60e-12) * 1e9, period / 2 * 1e9),
    ]
    ports = _ports(bench.netlist, "cqc_sampler")
    for code in range(TRIM_CODES):
        nets = {"vdd": "vdut", "vss": "0", "pd": "0", "clk": f"clk{code}", "inj": f"inj{code}", "ref": "0",
                "bypass": "0", "early": f"early{code}", "late": f"late{code}", "slip_state": f"slip{code}"}
        nets.update({f"trim{bit}": "vdut" if (code >> bit) & 1 else "0" for bit in range(3)})
        missing = [port for port in ports if port not in nets]
        if missing:
            raise SimulationError(f"sampler: no net for ports {', '.join(missing)}")
        lines += [
            f"rclock{code} clock_source clk{code} 300",
            f"rinj{code} inj_source inj{code} 300",
            f"x{code} " + " ".join(nets[port] for port in ports) + " cqc_sampler",
        ]
    lines += [".options method=trap", ".control", f"tran 5p {SAMPLER_NS}n"]
    half = f"{bench.vdd / 2:g}"
    for code in range(TRIM_CODES):
        lines += [
            f"meas tran delay{code} trig v(clk{code}) val={half} rise=1 targ v(x{code}.clock1) val={half} rise=1",
            f"meas tran window{code} trig v(x{code}.clock1) val={half} rise=1 targ v(x{code}.clock2) val={half} rise=1",
            f"meas tran tap{code} trig v(inj{code}) val={half} rise=1 targ v(x{code}.tap) val={half} rise=1",
        ]
    lines.append(".endc")
    values = measures(bench.simulate("customquadclock sampler window", "\n".join(lines), "model_sampler"))
    for code in range(TRIM_CODES):
        for name in (f"delay{code}", f"window{code}", f"tap{code}"):
            if name not in values:
                raise SimulationError(f"sampler: no value for {name}")

    # The latches see the tap through its own replica of the trim, so the model takes the clock's
    # delay less the tap's.
    tap = float(np.mean([values[f"tap{code}"] for code in range(TRIM_CODES)]))
    delays = [values[f"delay{code}"] - tap for code in range(TRIM_CODES)]
    window = float(np.mean([values[f"window{code}"] for code in range(TRIM_CODES)]))
    bench.report("sampler_window_ps", window * 1e12, "ps, mean over the trim codes")
    bench.report("sampler_step_ps", (delays[-1] - delays[0]) / (TRIM_CODES - 1) * 1e12, "ps, mean trim step")
    bench.report("sampler_tap_delay_ps", tap * 1e12, "ps, tap to the latch inputs")
    bench.report("sampler_offset_ps", delays[0] * 1e12, "ps, latch 1 delay less the tap delay at trim 0")
    return window, delays


def _ports(netlist, cell):
    found = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*(?:\n\+.*)*)", netlist)
    if not found:
        raise SimulationError(f"no .subckt {cell} in the bench's cells")
    return [port.lower() for port in found.group(1).replace("\n+", " ").split() if "=" not in port]


# ----------------------------------------------------------------------------
# Prescaler
# ----------------------------------------------------------------------------

def _prepared(bench):
    from . import prescaler
    prescaler.prepare(bench)
    return prescaler


def at_temperature(bench, temp, tag=""):
    """A copy of the bench whose runs go to a subfolder at another temperature.

    Jobs that run side by side pass their own tag, so that each has a folder of its own, whose
    logs the temperature check then reads alone.
    """
    if temp == bench.temp:
        return bench
    other = copy.copy(bench)
    other.folder = bench.folder / f"temp_{'m' if temp < 0 else ''}{abs(temp):.0f}{tag}"
    other.folder.mkdir(parents=True, exist_ok=True)
    header, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp:g}", bench.header)
    if count == 0:
        header += f"\n.temp {temp:g}\n"
    (other.folder / "models.spice").write_text(header)
    (other.folder / "cells.spice").write_text(bench.netlist)
    if (bench.folder / ".spiceinit").exists():
        (other.folder / ".spiceinit").write_text((bench.folder / ".spiceinit").read_text())
    other.temp = temp
    return other


def _check_temperature(bench):
    for log in bench.folder.glob("*.log"):
        temps = set(re.findall(r"Doing analysis at TEMP = (\S+)", log.read_text()))
        if not temps or any(abs(float(t) - bench.temp) > 1e-6 for t in temps):
            raise SimulationError(f"{log}: ran at TEMP {sorted(temps)}, not {bench.temp:g}")


def _free(bench, prescaler, mode, cap, codes):
    frequencies = prescaler.free_frequencies(bench, mode, cap, codes)
    if np.any(frequencies <= 0):
        raise SimulationError(f"prescaler mode {mode} cap {cap} at {bench.temp:g} C: no oscillation at a code of {codes}")
    return frequencies


def _beat(session, prescaler, mode, code, cap, fin, top):
    """Beat (Hz, input cycles gained or lost a second) over whole beats, or None below one beat.

    A run that shows less than one whole beat is run on once for as long again.
    """
    session.start(mode, code, cap, fin, top=top)
    for stop in (BEAT_NS, 2 * BEAT_NS):
        session.run_to(stop)
        times, slips = prescaler.phase_track(*session.edges())
        keep = times > BEAT_FROM
        times, slips = times[keep], slips[keep]
        if len(slips) < 2:
            raise SimulationError(f"prescaler mode {mode}: no output at {fin / 1e6:.1f} MHz")
        sign = 1 if slips[-1] > slips[0] else -1
        crossings = []
        for level in range(math.ceil(sign * slips[0]), math.floor(sign * slips[-1]) + 1):
            index = int(np.argmax(sign * slips >= level))
            if index == 0:
                continue
            a, b = sign * slips[index - 1], sign * slips[index]
            crossings.append(times[index - 1] + (level - a) / (b - a) * (times[index] - times[index - 1]))
        if len(crossings) >= 2:
            return sign * (len(crossings) - 1) / (crossings[-1] - crossings[0])
    return None


def _beats(bench, prescaler, mode, code, cap, fin):
    """(inputs, beats) of one unlocked run below and one above the lock range, widening as needed."""
    inputs, beats = [], []
    with prescaler.Session(bench, f"model_beat_m{mode}_c{code}_k{cap}") as session:
        for side in (-1, 1):
            for percent in GUIDE_PCT:
                frequency = fin * (1 + side * percent / 100)
                beat = _beat(session, prescaler, mode, code, cap, frequency, fin * (1 + GUIDE_PCT[-1] / 100))
                if beat is not None:
                    break
            else:
                raise SimulationError(f"prescaler mode {mode}: less than one whole beat at {frequency / 1e6:.1f} MHz")
            inputs.append(frequency)
            beats.append(beat)
    return inputs, beats


def adler_fit(inputs, beats):
    """(twice the natural frequency, half lock range as a fraction) from two unlocked runs.

    Each beat obeys (beat / f)^2 = (2 fn / f - 1)^2 - L^2, with the beat positive when the output
    runs slow of half the input.
    """
    (f1, f2), (b1, b2) = inputs, beats
    if not (f1 < f2 and b1 < 0 < b2):
        raise SimulationError("prescaler: the two runs do not lie either side of the lock range")
    r1, r2 = b1 / f1, b2 / f2
    a, b, c = 1 / f1 ** 2 - 1 / f2 ** 2, -2 * (1 / f1 - 1 / f2), r2 ** 2 - r1 ** 2
    roots = [root.real for root in np.roots([a, b, c]) if abs(root.imag) < 1e-9 * abs(root) and f1 < root.real < f2]
    if len(roots) != 1:
        raise SimulationError(f"prescaler: {len(roots)} natural frequencies fit the beats")
    natural = roots[0]
    square = (natural / f1 - 1) ** 2 - r1 ** 2
    if square <= 0:
        raise SimulationError("prescaler: the beats give no lock range")
    return natural, math.sqrt(square)


def prescaler_figures(bench, mode):
    """Free-running curves, injection shift, lock range and locked phase of one mode."""
    prescaler = _prepared(bench)
    label = f"{prescaler.INPUT_MHZ[mode]:.0f}"
    fin = prescaler.INPUT_MHZ[mode] * 1e6
    codes = list(FREE_CODES)

    # Cap code whose current DAC reaches the centred frequency, first with the prescaler bench's
    # injection factor and then with the factor that the beats give. As the centring does, a cap whose
    # code would lie outside the middle half of the DAC gives way once to its neighbour towards it.
    cap, factor, fitted, curves, left = prescaler.CAP_START, bench.injection, None, {}, None
    while True:
        if cap not in curves:
            curves[cap] = _free(bench, prescaler, mode, cap, codes)
            if np.any(np.diff(curves[cap]) <= 0):
                raise SimulationError(f"prescaler mode {mode} cap {cap}: free-running frequency not rising with code")
        centre = curves[cap]
        wanted = fin / 2 / factor
        step = -1 if wanted > centre[-1] else 1 if wanted < centre[0] else 0
        if step:
            if cap + step == left:
                # The neighbour does not reach the frequency: back to the cap that was left
                cap, left = left, -1
                continue
            if not 0 <= cap + step < prescaler.CAP_CODES or cap + step in curves:
                raise SimulationError(f"prescaler mode {mode}: {fin / 2e6:g} MHz lies outside the current DAC "
                                      f"at every cap code")
            cap += step
            continue
        if fitted is None and left is None:
            guess = float(np.interp(wanted, centre, codes))
            step = prescaler.cap_step(guess)
            if step and 0 <= cap + step < prescaler.CAP_CODES and cap + step not in curves:
                print(f"# prescaler mode {mode} cap {cap}: code {guess:.0f} outside the middle half, "
                      f"trying cap {cap + step}", file=sys.stderr, flush=True)
                left, cap = cap, cap + step
                continue
        if fitted != cap:
            guess = int(round(np.interp(wanted, centre, codes)))
            natural, lock = adler_fit(*_beats(bench, prescaler, mode, guess, cap, fin))
            factor = natural / 2 / float(np.interp(guess, codes, centre))
            fitted = cap
            continue
        break
    shift = factor - 1

    # Centred code and the locked phase about it
    naturals = [2 * f * (1 + shift) for f in centre]
    code = int(round(np.interp(fin, naturals, codes)))
    natural_code = float(np.interp(code, codes, naturals))
    # Locked phase at 0.6 of the fitted range each side, or at 0.3 on a side that does not lock there.
    # Such a side's edge is taken midway, at 0.45, and the range and natural frequency follow.
    reach = {}
    for x in (DETUNING, DETUNING / 2):
        sides = [side for side in (-1, 1) if side not in reach]
        if not sides:
            break
        inputs = [natural_code / (1 + side * x * lock) for side in sides]
        states = prescaler.locked_phases(bench, mode, code, cap, [100 * (f / fin - 1) for f in inputs])
        for side, state in zip(sides, states):
            if state is not None:
                reach[side] = (x, state)
    if len(reach) < 2:
        raise SimulationError(f"prescaler mode {mode}: not locked at {DETUNING / 2:g} of the fitted lock range "
                              f"({100 * lock:.1f} %)")
    edges = {side: 1.0 if reach[side][0] == DETUNING else 0.75 * DETUNING for side in (-1, 1)}
    middle_x = (edges[1] - edges[-1]) / 2
    natural_code /= 1 + middle_x * lock
    shift = (1 + shift) / (1 + middle_x * lock) - 1
    lock *= (edges[1] + edges[-1]) / 2

    # Adler's phase through the two locked points
    period = 1 / fin
    (x_low, low), (x_high, high) = [((natural_code / reach[side][1].fin - 1) / lock, reach[side][1]) for side in (-1, 1)]
    offset = (high.phase - low.phase + period / 2) % period - period / 2
    arcs = math.asin(x_high) - math.asin(x_low)
    slope = abs(offset) / (period / (2 * math.pi) * arcs)
    gain = min(max(1 + (slope - 1) * arcs / (x_high - x_low), 0.2), 1.8)
    sign = 1 if offset > 0 else -1
    centre_phase = (low.phase - sign * period / (2 * math.pi) * (math.asin(x_low) + (gain - 1) * x_low)) % period
    code = int(round(np.interp(fin, [2 * f * (1 + shift) for f in centre], codes)))

    bench.report(f"pre_code_{label}", code, f"centred current code, cap {cap}")
    bench.report(f"pre_free_{label}_mhz", float(np.interp(code, codes, centre)) / 1e6, f"MHz at code {code}, injectors held on")
    bench.report(f"pre_shift_{label}_pct", 100 * shift, "% natural frequency with injection against held on")
    bench.report(f"pre_lock_{label}_pct", 100 * lock, f"% half lock range, Adler fit of two unlocked runs, "
                 f"checked at {reach[-1][0]:g} and {reach[1][0]:g} of it")
    bench.report(f"pre_phase_{label}_ps", centre_phase * 1e12, "ps, out after the inj rising edge")
    bench.report(f"pre_phase_slope_{label}", sign * slope, f"of the ideal Adler phase at +-{DETUNING:g} of the lock range")

    # Free-running curves at the other temperatures, as ratios to the corner at the end codes
    rows = {bench.temp: list(centre)}
    ends = (codes[0], codes[-1])
    for temp in TEMPS:
        if abs(temp - bench.temp) < 1e-6:
            continue
        other = at_temperature(bench, temp, f"_m{mode}")
        measured = _free(other, prescaler, mode, cap, ends)
        _check_temperature(other)
        ratios = [measured[0] / centre[0], measured[1] / centre[-1]]
        rows[temp] = [f * np.interp(c, ends, ratios) for c, f in zip(codes, centre)]
        name = f"pre_drift_{label}_{'m' if temp < 0 else ''}{abs(temp):.0f}_pct"
        bench.report(name, 100 * (ratios[0] + ratios[1]) / 2 - 100, f"% at {temp:g} C against {bench.temp:g} C")

    # Frequency ratio of one cap code up at the middle code, in mode 1 alone, as both modes switch
    # the same capacitors
    middle = codes[len(codes) // 2]
    cap_ratio = None
    if mode == 1:
        other = cap + 1 if cap + 1 < prescaler.CAP_CODES else cap - 1
        if other not in curves:
            curves[other] = _free(bench, prescaler, mode, other, codes[1:2])
            frequency = curves[other][0]
        else:
            frequency = curves[other][1]
        cap_ratio = (frequency / centre[1]) ** (1 / (other - cap))
        bench.report("pre_cap_step_pct", 100 * (cap_ratio - 1), f"% for one cap code up at code {middle}, mode 1")

    temps = sorted(rows)
    return {
        "cap": cap, "codes": codes, "temps": temps, "free_mhz": [[f / 1e6 for f in rows[t]] for t in temps],
        "cap_ratio": cap_ratio, "shift": shift, "lock": lock, "phase": centre_phase, "gain": gain, "sign": sign,
    }


# ----------------------------------------------------------------------------
# Parameters of one corner
# ----------------------------------------------------------------------------

BLOCK_WORKERS = 4
JITTER_CORNERS = ("tt",)
SOURCES = ["cqc/*.py", "cqc/benches/*.py", "spice/*.spice"]


def _block_job(name, bench, *args):
    """One block's figures, its printed lines and the CPU of its ngspice runs, in a worker."""
    function = {"vco": vco_figures, "pump": pump_figures, "force": force_levels, "filter": filter_figures,
                "sampler": sampler_figures, "prescaler": prescaler_figures, "reset": reset_charge,
                "lag": vco_lag}[name]
    start = _cpu()
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        result = function(bench, *args)
    return result, printed.getvalue(), _cpu() - start


def _simulated(bench):
    """Figures of every block, run side by side; (parameters, printed lines, CPU s of ngspice)."""
    jobs = [("prescaler", 1), ("vco",), ("prescaler", 0), ("sampler",), ("pump",), ("force",), ("filter",)]
    with ProcessPoolExecutor(BLOCK_WORKERS) as pool:
        futures = [pool.submit(_block_job, *job[:1], bench, *job[1:]) for job in jobs]

        # The reset charge and the lag are taken at each mode's lock point, which needs the band
        # curves and the force levels first.
        bands, drift_temps, drift_ratio = futures[jobs.index(("vco",))].result()[0]
        levels = futures[jobs.index(("force",))].result()[0]
        points = lock_points(bench, bands, drift_temps, drift_ratio, levels)
        later = [job for mode in (0, 1) for job in (("reset", mode, points[mode][2], points[mode][1]),
                                                   ("lag", points[mode][0], points[mode][1]))]
        futures += [pool.submit(_block_job, *job[:1], bench, *job[1:]) for job in later]
        jobs += later
        done = [future.result() for future in futures]
    results = {job: result for job, (result, _, _) in zip(jobs, done)}
    printed = "".join(text for _, text, _ in done)
    cpu = sum(seconds for _, _, seconds in done)

    currents = results[("pump",)]
    offsets, lags = [], []
    for mode in (0, 1):
        band, vctrl, trim = points[mode]
        label = f"{model.N_BY_MODE[mode] * 48}"
        offsets.append(results[("reset", mode, trim, vctrl)] / (currents[mode][trim] * 1e-6))
        lags.append(results[("lag", band, vctrl)])
        printed += (f"pump_reset_{label}_ps = {offsets[-1] * 1e12:.6g}   $ ps of the pump current at trim {trim}, "
                    f"net charge of one PFD reset at {vctrl:.4f} V, + up\n")
        printed += (f"vco_lag_{label}_ns = {lags[-1] * 1e9:.6g}   $ ns, vctrl to vbc at band {band}, "
                    f"one pole with the phase lag at {LAG_HZ / 1e6:g} MHz\n")
    r, c1, c2 = results[("filter",)]
    window, delays = results[("sampler",)]
    modes = [results[("prescaler", mode)] for mode in (0, 1)]
    modes[0]["cap_ratio"] = modes[1]["cap_ratio"]
    if modes[0]["temps"] != modes[1]["temps"]:
        raise SimulationError("prescaler curves of the two modes are at different temperatures")
    params = model.Parameters(
        corner=bench.corner, vdd=bench.vdd, temp=bench.temp,
        band_mhz=bands, drift_temps=drift_temps, drift_ratio=drift_ratio,
        vco_lag_s=lags, pump_ua=currents, pump_offset_s=offsets, r_ohm=r, c1_f=c1, c2_f=c2, force_v=levels,
        pre_cap=[m["cap"] for m in modes], pre_codes=modes[0]["codes"], pre_temps=modes[0]["temps"],
        pre_free_mhz=[m["free_mhz"] for m in modes], pre_cap_ratio=[m["cap_ratio"] for m in modes],
        injection_shift=[m["shift"] for m in modes], lock_half=[m["lock"] for m in modes],
        phase_centre_s=[m["phase"] for m in modes], phase_gain=[m["gain"] for m in modes],
        phase_sign=[m["sign"] for m in modes],
        window_s=window, trim_delay_s=delays,
    )
    return params, printed, cpu


def _store_key(bench):
    """Digest of all that the block runs depend on: corner, models, cells and the scripts."""
    digest = hashlib.sha256()
    # signoff titles each bench's cells with the bench's name, so comment lines are left out
    cells = "\n".join(line for line in bench.netlist.splitlines() if not line.lstrip().startswith("*"))
    for text in (bench.corner, repr((bench.vdd, bench.temp)), bench.header, cells):
        digest.update(text.encode())
    for pattern in SOURCES:
        for path in sorted(kit.ROOT.glob(pattern)):
            digest.update(path.name.encode())
            digest.update(path.read_bytes())
    return digest.hexdigest()[:20]


def parameters(bench):
    """Model parameters from the short block runs at the bench's corner.

    The model and loop benches need the same block runs at each corner. The first bench to get
    the store's lock runs them and leaves its results under build/blocks, keyed by a digest of
    the corner, the models, the cells and the scripts, and the other bench reads them there.
    bench.blocks_cpu_s is the CPU of the ngspice runs that this bench made.
    """
    store = kit.ROOT / "build" / "blocks"
    store.mkdir(parents=True, exist_ok=True)
    key = _store_key(bench)
    result = store / f"{key}.json"
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if result.exists():
            saved = json.loads(result.read_text())
            print(f"# block runs read from {saved['folder']}, which ran them on the same corner, models, "
                  f"cells and scripts (store {key})", flush=True)
            sys.stdout.write(saved["printed"])
            sys.stdout.flush()
            bench.blocks_cpu_s = 0.0
            return model.Parameters(**saved["parameters"])
        params, printed, cpu = _simulated(bench)
        sys.stdout.write(printed)
        sys.stdout.flush()
        partial = store / f"{key}.{os.getpid()}.part"
        partial.write_text(json.dumps({"folder": str(bench.folder), "printed": printed,
                                       "parameters": asdict(params)}) + "\n")
        os.replace(partial, result)
        bench.blocks_cpu_s = cpu
        return params


# ----------------------------------------------------------------------------
# Model figures
# ----------------------------------------------------------------------------

def model_figures(bench, params):
    """Bandwidth of both modes, temperature ramp, and the jitter estimate."""
    failures = []
    for mode in (0, 1):
        label = f"{model.N_BY_MODE[mode] * 48}"
        band = model.band_for(params, mode)
        counts = model.gain_counts(params, mode, band)
        trim = model.pump_trim_for(mode, *counts)
        if trim is None:
            failures.append(f"mode {mode}: the gain check fails on counts {counts[0]} and {counts[1]}")
            continue
        crossover, margin, peaking = model.margins(model.loop_constant(params, mode, trim), params.r_ohm,
                                                   params.c1_f, params.c2_f, params.vco_lag_s[mode])
        bench.report(f"trim_{label}", trim, f"pump trim of the gain check on counts {counts[0]} and {counts[1]}, band {band}")
        bench.report(f"bw_{label}_mhz", model.bandwidth_mhz(params, mode, trim), "MHz, model, closed-loop -3 dB")
        bench.report(f"crossover_{label}_mhz", crossover / 1e6, "MHz, model")
        bench.report(f"phase_margin_{label}_deg", margin, "deg, model")
        bench.report(f"peaking_{label}_db", peaking, "dB, model")

    for mode in (0, 1):
        label = f"{model.N_BY_MODE[mode] * 48}"
        bench.report(f"sampler_miss_{label}_ps", model.sampler_miss(params, mode) * 1e12,
                     "ps of the centred locked phase outside the window at the best trim, model")
        bench.report(f"vco_margin_{label}_mv", model.window_margin(params, mode) * 1e3,
                     "mV, smallest margin of the lock point to the window, -40 to 125 C, band held, model")

    results = {}
    for mode in (0, 1):
        label = f"{model.N_BY_MODE[mode] * 48}"
        try:
            result = model.ramp_run(params, mode)
        except ValueError as error:
            failures.append(str(error))
            continue
        results[mode] = result
        bench.report(f"ramp_slips_{label}", result.slips, f"cycles, loop {result.loop_slips}, prescaler "
                     f"{result.prescaler_slips}, model, band {result.band} held, {result.code_steps} tracking steps")
        bench.report(f"ramp_margin_{label}_mv", result.margin_v * 1e3, "mV, smallest vctrl margin to the window, model")
    if len(results) == 2:
        worst = max(results, key=lambda m: (results[m].slips, -results[m].margin_v))
        margin = min(r.margin_v for r in results.values())
        bench.report("ramp_slips", results[worst].slips, f"cycles, worse mode {worst}, smallest window margin "
                     f"{margin * 1e3:.0f} mV, model")
        bench.report("ramp_margin_mv", margin * 1e3, f"mV, both modes, model (aim {MARGIN_AIM_V * 1e3:.0f} mV)")

    # The jitter rows are judged at tt alone, since the specification states typical, so the
    # estimate runs there. At ss and ff it took about 270 s of CPU a corner in the model bench
    # and in the filter fault's runs after it, for figures that no row judges; there it is made
    # outside sign-off (python3 -m cqc.noise --corner ss --parameters <the corner's parameters.json>).
    if bench.corner in JITTER_CORNERS:
        try:
            from .. import noise
        except ImportError as error:
            raise SimulationError(f"cqc.noise is missing, so no jitter estimate: {error}") from None
        noise.jitter(bench, params)
    else:
        print(f"# no jitter estimate at {bench.corner}: the jitter rows are judged at "
              f"{', '.join(JITTER_CORNERS)} alone", flush=True)

    if failures:
        raise SimulationError("; ".join(failures))


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="cqc.benches.blocks")
    parser.add_argument("--parameters", help="model parameters as JSON instead of the block runs")
    args, _ = parser.parse_known_args(argv)
    try:
        bench = Bench("model", CELLS, argv)
        if args.parameters:
            params = model.Parameters.load(args.parameters)
        else:
            params = parameters(bench)
            params.save(bench.folder / "parameters.json")
        blocks_cpu = getattr(bench, "blocks_cpu_s", 0.0)
        bench.report("cpu_blocks_s", blocks_cpu, "s of ngspice, block runs")
        before = _cpu()
        model_figures(bench, params)
    except (SimulationError, ValueError, OSError) as error:
        sys.exit(f"blocks: {error}")
    bench.report("cpu_s", blocks_cpu + _cpu() - before, "s of ngspice")
    used = resource.getrusage(resource.RUSAGE_SELF)
    bench.report("cpu_python_s", used.ru_utime + used.ru_stime, "s of Python")


def _cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


if __name__ == "__main__":
    main()
