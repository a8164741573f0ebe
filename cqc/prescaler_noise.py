# ----------------------------------------------------------------------------
# prescaler_noise.py   Own phase noise of the injection-locked prescaler
# ----------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

from . import model
from .bench import read_table
from .benches import prescaler
from .oscillator_noise import (HOLD_PREFIX, NOISE_OPTIONS, bias_points, control_phase_density, crossings,
                               injection_corner_hz, injection_shaped, isf, kick_plan, kick_source, noise_lines,
                               noise_table, ring_phase_density, rising_crossings, simulate_noise)
from .run import SimulationError

INSTANCE   = "xpre"
RING_NODES = ("ap", "an", "bp", "bn")
HELD_NODES = RING_NODES + ("vring",)
STAGES     = 2

# Impulse sensitivity run
KICKS           = 8
KICK_SPACING    = 1
SETTLED         = 0.5
KICK_CHARGE     = 1e-15
STEPS_PER_CYCLE = 100
SETTLE_S        = 12e-9
SKIPPED         = 1
CYCLE_MARGIN    = 1.1

# Device noise and supply sensitivity
BIAS_POINTS   = 8
SUPPLY_STEP_A = 4e-6
SUPPLY_CYCLES = 6

TRANSIENT_OPTIONS = ".options method=trap"

# .noise needs an input source, and one on a node of its own leaves the circuit alone.
NOISE_INPUT = "vnoise_input noise_input 0 dc 0 ac 1"


class PrescalerNoiseError(SimulationError):
    pass


@dataclass
class Setting:
    """The prescaler's centred codes in one mode and its lock range there."""
    mode: int
    cap: int
    code: int
    input_hz: float
    lock_half: float
    shift: float
    expected_hz: float


def lock_setting(params, mode):
    """Cap and current code as centring leaves them, with the model's free-running frequency there."""
    cap, code = model.centre_setting(params, mode, params.temp)
    return Setting(mode, cap, code, prescaler.INPUT_MHZ[mode] * 1e6, params.lock_half[mode],
                   params.injection_shift[mode], model.prescaler_free_hz(params, mode, cap, code, params.temp))


def source_name(bench):
    """Which netlist of the prescaler the decks simulate."""
    return "extracted layout" if prescaler.is_extracted(bench.netlist) else "schematic"


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def _body(bench, setting, extra, control, initial=""):
    """The prescaler bench's deck, free-running with both injectors held on (inj_en low).

    The tap is held at its peak. Left running at the input, it reaches the free-running ring through
    the extracted coupling and beats with it, which moves the edges by a picosecond from cycle to cycle.
    """
    tap = prescaler.TAP.format(frequency=0, amplitude=prescaler.TAP_AMP, ohm=prescaler.TAP_OHM)
    return "\n".join([
        prescaler.fixed(False), prescaler.controls(setting.mode, setting.code, setting.cap, 0, 0), tap,
        initial, *extra, ".control", "alter vtap_offset dc=0.25", *control, ".endc",
    ])


def _step(setting):
    return 1 / setting.expected_hz / STEPS_PER_CYCLE


def _label(setting):
    return f"{setting.input_hz / 1e6:.0f}"


def _vectors(nodes):
    return [f"v({INSTANCE}.{node})" for node in nodes]


def _transient(bench, setting, name, nodes, cycles, extra=()):
    """A free run from the prescaler bench's kicked state, long enough for cycles after SETTLE_S."""
    step = _step(setting)
    stop = SETTLE_S + CYCLE_MARGIN * cycles / setting.expected_hz
    vectors = _vectors(nodes)
    control = ["save " + " ".join(vectors), f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
               f"wrdata {name}.dat " + " ".join(vectors)]
    body = _body(bench, setting, [*extra, TRANSIENT_OPTIONS], control, prescaler.kick(bench))
    bench.simulate(f"customquadclock prescaler noise {name}", body, name)
    return read_table(bench.folder / f"{name}.dat", vectors)


def _anchors(table, name):
    """Rising zero crossings of ap - an after SETTLE_S."""
    time = table["time"]
    settled = time >= SETTLE_S
    difference = table[f"v({INSTANCE}.ap)"] - table[f"v({INSTANCE}.an)"]
    anchors = rising_crossings(time[settled], difference[settled])
    if anchors.size < 3:
        raise PrescalerNoiseError(f"{name}: the prescaler ring did not oscillate")
    return anchors


def _stage_edges(table):
    found = [crossings(table["time"], table[f"v({INSTANCE}.{p})"] - table[f"v({INSTANCE}.{n})"])
             for p, n in (("ap", "an"), ("bp", "bn"))]
    edges = np.sort(np.concatenate(found))
    return edges[edges >= SETTLE_S]


def frequency_over(anchors, cycles):
    """Mean frequency over the first cycles whole cycles of the anchors."""
    if anchors.size < cycles + 1:
        raise PrescalerNoiseError(f"{anchors.size - 1} whole cycles, {cycles} are needed")
    return cycles / (anchors[cycles] - anchors[0])


# ----------------------------------------------------------------------------
# Sensitivities
# ----------------------------------------------------------------------------

def sensitivity(bench, setting):
    """ISF of ap (phase, rad/C), with the reference run's waveforms and rising edges of ap - an."""
    label = _label(setting)
    cycles = KICK_SPACING * (KICKS + 2) + SKIPPED + 2
    reference = _transient(bench, setting, f"prenoise_reference_{label}", HELD_NODES, cycles)
    anchors = _anchors(reference, f"prenoise_reference_{label}")
    period = float(np.mean(np.diff(anchors)))
    kicks = kick_plan(anchors[SKIPPED + KICK_SPACING:], period, kicks=KICKS, spacing=KICK_SPACING)

    source = kick_source(kicks, _step(setting), f"{INSTANCE}.ap", KICK_CHARGE)
    kicked = _transient(bench, setting, f"prenoise_kicked_{label}", RING_NODES, cycles, [source])
    phase, values, spread = isf(_stage_edges(reference), _stage_edges(kicked), kicks, KICK_CHARGE,
                                period, anchors, stages=STAGES, settled=SETTLED)
    return phase, values, spread, reference, anchors


def supply_gain(bench, setting, reference_anchors):
    """Frequency change (Hz/A) for a current added into vring, the ring's supply node.

    Both runs are read over the same first cycles after SETTLE_S, so that the ring's slow settling
    cancels.
    """
    label = _label(setting)
    # Two cycles more than are read, since the model's free-running frequency runs up to 10 % fast at ss
    run = _transient(bench, setting, f"prenoise_supply_{label}", ("ap", "an"), SUPPLY_CYCLES + 2,
                     [f"isupply 0 {INSTANCE}.vring dc {SUPPLY_STEP_A:g}"])
    stepped = frequency_over(_anchors(run, f"prenoise_supply_{label}"), SUPPLY_CYCLES)
    unstepped = frequency_over(reference_anchors, SUPPLY_CYCLES)
    gain = (stepped - unstepped) / SUPPLY_STEP_A
    if not gain > 0:
        raise PrescalerNoiseError(f"prenoise_supply_{label}: {SUPPLY_STEP_A * 1e6:g} uA more into vring moved "
                                  f"the ring from {unstepped / 1e6:.3f} to {stepped / 1e6:.3f} MHz")
    return gain


# ----------------------------------------------------------------------------
# Device noise
# ----------------------------------------------------------------------------

def device_noise(bench, setting, phase, voltages):
    """Short-circuit noise current PSDs (A^2/Hz): into ap at each bias point, and into vring.

    Every ring node and vring are held at the reference run's voltages, so the current sources'
    noise is left to the vring sweep, which holds vring at its mean over the cycle and the ring
    nodes at the last bias point.
    """
    name = f"prenoise_devices_{_label(setting)}"
    extra = [f"{HOLD_PREFIX}{node} {INSTANCE}.{node} 0 {voltages[node][0]:.6g}" for node in HELD_NODES]
    extra += [f"hsense sense 0 {HOLD_PREFIX}ap 1", f"hsupply supply 0 {HOLD_PREFIX}vring 1",
              NOISE_INPUT, NOISE_OPTIONS]
    control = []
    for m in range(len(phase)):
        control += [f"alter {HOLD_PREFIX}{node} dc={voltages[node][m]:.6g}" for node in HELD_NODES]
        control += noise_lines("v(sense)", f"{name}_{m}", "onoise_spectrum", "vnoise_input")
    control += [f"alter {HOLD_PREFIX}vring dc={np.mean(voltages['vring']):.6g}"]
    control += noise_lines("v(supply)", f"{name}_supply", "onoise_spectrum", "vnoise_input")
    simulate_noise(bench, f"customquadclock prescaler noise devices {_label(setting)}",
                   _body(bench, setting, extra, control), name)

    rows = [noise_table(bench, f"{name}_{m}") for m in range(len(phase))]
    frequencies, supply = noise_table(bench, f"{name}_supply")
    if any(not np.array_equal(row[0], frequencies) for row in rows):
        raise PrescalerNoiseError(f"{name}: the noise tables have different frequencies")
    return frequencies, np.array([row[1] for row in rows]), supply


# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------

def estimate(bench, params, mode, offsets):
    """Free-running and locked phase PSDs (rad^2/Hz at the prescaler's output) at the offsets."""
    setting = lock_setting(params, mode)
    phase, values, spread, reference, anchors = sensitivity(bench, setting)
    gain = supply_gain(bench, setting, anchors)
    bias_phase, voltages = bias_points(reference, anchors, BIAS_POINTS, HELD_NODES, INSTANCE)
    frequencies, ring_density, supply_density = device_noise(bench, setting, bias_phase, voltages)

    # free-running
    free_hz = 1 / float(np.mean(np.diff(anchors)))
    offsets = np.atleast_1d(np.asarray(offsets, dtype=float))
    ring = ring_phase_density(phase, values, bias_phase, frequencies, ring_density, free_hz, offsets,
                              nodes=len(RING_NODES))
    supply = control_phase_density(frequencies, supply_density, gain, offsets)

    # locked
    detuning = 2 * free_hz * (1 + setting.shift) / setting.input_hz - 1
    corner = injection_corner_hz(setting.input_hz, setting.lock_half, detuning)
    own = injection_shaped(offsets, ring + supply, corner)
    return {
        "setting": setting, "free_hz": free_hz, "isf": (phase, values), "spread_s": spread,
        "supply_hz_per_a": gain, "vring_v": float(np.mean(voltages["vring"])),
        "detuning": detuning, "corner_hz": corner,
        "ring": ring, "supply": supply, "free": ring + supply, "own": own,
    }
