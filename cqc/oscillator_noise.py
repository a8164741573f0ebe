# ----------------------------------------------------------------------------
# oscillator_noise.py   Ring phase noise from ISF and device noise
# ----------------------------------------------------------------------------
import math
import re

import numpy as np

from . import measure
from .run import SimulationError

# Device noise
NOISE_SWEEP   = "dec 10 100 10e9"
HOLD_PREFIX   = "vhold_"

# Noise decks solve with Sparse 1.3, because KLU breaks .noise.
NOISE_OPTIONS = ".option method=trap rshunt=1e10 sparse"

# Kick pulse in time steps: rise, flat top and fall
KICK_STEPS    = (1, 2, 1)


class NoiseError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Spectra
# ----------------------------------------------------------------------------

def checked_spectrum(frequencies, density, name="spectrum"):
    """Frequencies and densities as float arrays, refused unless finite, positive and increasing."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.ndim != 1 or density.shape[-1:] != frequencies.shape:
        raise NoiseError(f"{name}: {density.shape} densities for {frequencies.shape} frequencies")
    if frequencies.size < 2:
        raise NoiseError(f"{name}: {frequencies.size} frequencies, at least 2 are needed")
    if not np.all(np.isfinite(frequencies)) or not np.all(np.isfinite(density)):
        raise NoiseError(f"{name}: NaN or infinite values")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise NoiseError(f"{name}: frequencies must be positive and strictly increasing")
    if np.any(density < 0):
        raise NoiseError(f"{name}: negative density")
    return frequencies, density


def log_interpolate(frequencies, density, at):
    """Density at the frequencies `at`, straight lines on log-log axes, never beyond the data."""
    frequencies, density = checked_spectrum(frequencies, density)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.min() < frequencies[0] * (1 - 1e-9) or at.max() > frequencies[-1] * (1 + 1e-9):
        raise NoiseError(f"frequencies {at.min():.4g} to {at.max():.4g} Hz lie outside the data "
                         f"{frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz")
    rows = np.log(np.maximum(np.atleast_2d(density), 1e-300))
    result = np.array([np.exp(np.interp(np.log(at), np.log(frequencies), row)) for row in rows])
    return result[0] if density.ndim == 1 else result


# ----------------------------------------------------------------------------
# Impulse sensitivity
# ----------------------------------------------------------------------------

def crossings(time, signal):
    """Zero crossings of signal in both directions, with a cubic through four samples."""
    time, signal = measure.waveform(time, signal, "time", "signal")
    index = np.flatnonzero(np.signbit(signal[:-1]) != np.signbit(signal[1:]))
    index = index[(index >= 1) & (index <= signal.size - 3)]
    result = []
    for k in index:
        span = time[k + 1] - time[k]
        roots = np.roots(np.polyfit((time[k - 1:k + 3] - time[k]) / span, signal[k - 1:k + 3], 3))
        inside = [r.real for r in roots if abs(r.imag) <= 1e-6 and -1e-9 <= r.real <= 1 + 1e-9]

        # A cubic that does not cross once inside the step falls back to a straight line.
        if len(inside) != 1:
            inside = [signal[k] / (signal[k] - signal[k + 1])]
        result.append(time[k] + inside[0] * span)
    return np.array(result)


def rising_crossings(time, signal):
    time, signal = measure.waveform(time, signal, "time", "signal")
    all_edges = crossings(time, signal)
    slope = np.interp(all_edges, time[1:], np.diff(signal) / np.diff(time))
    return all_edges[slope > 0]


def kick_plan(anchors, period, kicks, spacing):
    """Centre times of the kicks: kick k at phase (k + 0.5)/kicks of cycle spacing*k after the first anchor."""
    anchors = measure.edge_list(anchors, "anchor")
    period = measure.number(period, "period", positive=True)
    needed = spacing * (kicks - 1) + 2
    if anchors.size < needed:
        raise NoiseError(f"{anchors.size} reference cycles, {needed} are needed for {kicks} kicks")
    return np.array([anchors[spacing * k] + (k + 0.5) / kicks * period for k in range(kicks)])


def kick_source(times, step, node, charge):
    """Current pulses into node, each rising for one step, flat for two and falling for one."""
    rise, flat, fall = (count * step for count in KICK_STEPS)
    amplitude = charge / (flat + (rise + fall) / 2)
    points = ["0 0"]
    for centre in times:
        start = centre - flat / 2 - rise
        points += [f"{start:.6e} 0", f"{start + rise:.6e} {amplitude:.6e}",
                   f"{start + rise + flat:.6e} {amplitude:.6e}", f"{start + rise + flat + fall:.6e} 0"]
    return f"ikick 0 {node} pwl(" + "\n+ ".join(points) + ")"


def isf(reference_edges, kicked_edges, kick_times, charge, period, phase_edges, stages, settled):
    """Phase shift per charge (rad/C) at the phase of each kick, from the level of
    the kicked run's edge offsets before and after each kick.

    reference_edges and kicked_edges are the same edges of the unkicked and kicked
    runs, those of all stages of a differential ring; phase_edges are the rising
    edges of the kicked node's differential voltage in the reference run, which set
    phase zero. The offsets are read from settled periods after each kick.
    """
    reference = measure.edge_list(reference_edges, "reference")
    kicked = measure.edge_list(kicked_edges, "kicked")
    kicks = measure.edge_list(kick_times, "kick")
    phase_edges = measure.edge_list(phase_edges, "phase")
    charge = measure.number(charge, "charge", positive=True)
    period = measure.number(period, "period", positive=True)
    if kicks.size < 2:
        raise NoiseError(f"{kicks.size} kicks, at least 2 are needed")
    if stages < 1 or settled <= 0:
        raise NoiseError(f"{stages} stages and {settled:g} periods of settling")

    # The stages' edges lie half a period over the stages apart, so they pair up only within half that.
    pairing = period / (4 * stages)
    if np.any(np.diff(kicks) < settled * period + 2 * pairing):
        raise NoiseError("kicks follow each other before the ring has settled")
    first, last = kicks[0] - period, kicks[-1] + (1 + settled) * period
    if reference[0] > first or reference[-1] < last:
        raise NoiseError("the kicks do not lie inside the edges of the reference run")
    if kicked[0] > first + pairing or kicked[-1] < last - pairing:
        raise NoiseError("the kicked run's edges stop short of its kicks (truncated run)")

    # pairs of edges
    reference = reference[(reference >= first) & (reference <= last)]
    index = np.clip(np.searchsorted(kicked, reference), 1, kicked.size - 1)
    nearest = np.where(np.abs(kicked[index] - reference) < np.abs(kicked[index - 1] - reference),
                       kicked[index], kicked[index - 1])
    offsets = nearest - reference

    if np.any(np.abs(offsets) > pairing):
        raise NoiseError(f"an edge of the kicked run moved by more than 1/{4 * stages} of a period; "
                         f"the kicks are too large")

    # offset levels between kicks
    starts = np.concatenate([[kicks[0] - period], kicks + settled * period])
    stops = np.concatenate([kicks, [kicks[-1] + (1 + settled) * period]]) - pairing
    levels, spreads = [], []
    for k, (start, stop) in enumerate(zip(starts, stops)):
        chosen = offsets[(reference >= start) & (reference < stop)]
        if chosen.size == 0:
            raise NoiseError(f"no settled edge before kick {k}" if k < kicks.size else "no settled edge after the last kick")
        levels.append(chosen.mean())
        spreads.append(np.ptp(chosen))
    levels = np.array(levels)
    shift = -2 * math.pi * np.diff(levels) / period

    # phase of each kick
    before = np.searchsorted(phase_edges, kicks) - 1
    if np.any(before < 0) or np.any(before + 1 >= phase_edges.size):
        raise NoiseError("a kick lies outside the phase edges of the reference run")
    phase = (kicks - phase_edges[before]) / (phase_edges[before + 1] - phase_edges[before])
    order = np.argsort(phase)
    return phase[order], shift[order] / charge, float(max(spreads))


def periodic(phase, values, grid):
    """Values on a phase grid in [0, 1), linear between samples and wrapping at 1."""
    phase = np.asarray(phase, dtype=float)
    values = np.asarray(values, dtype=float)
    if phase.ndim != 1 or values.shape[0] != phase.size or phase.size < 2:
        raise NoiseError(f"{phase.size} phases against {values.shape[0] if values.ndim else 0} values")
    if np.any(phase < 0) or np.any(phase >= 1) or np.any(np.diff(phase) <= 0):
        raise NoiseError("phases must increase within [0, 1)")
    wrapped = np.concatenate([phase[-1:] - 1, phase, phase[:1] + 1])
    stacked = np.concatenate([values[-1:], values, values[:1]])
    if stacked.ndim == 1:
        return np.interp(grid, wrapped, stacked)
    return np.stack([np.interp(grid, wrapped, column) for column in stacked.T], axis=1)


def bias_points(reference, anchors, points, nodes, instance):
    """Node voltages of the last whole cycle of the reference run at evenly spaced phases."""
    start, stop = anchors[-2], anchors[-1]
    phase = np.arange(points) / points
    times = start + phase * (stop - start)
    voltages = {node: np.interp(times, reference["time"], reference[f"v({instance}.{node})"]) for node in nodes}
    return phase, voltages


# ----------------------------------------------------------------------------
# Hajimiri-Lee combination
# ----------------------------------------------------------------------------

def ring_phase_density(isf_phase, isf_values, bias_phase, frequencies, current_density,
                       carrier_hz, offsets, nodes, grid_points=400):
    """One-sided phase PSD (rad^2/Hz) of the free-running ring at each offset.

    isf_values are in rad/C at isf_phase; current_density[m, j] is the one-sided
    short-circuit noise current PSD (A^2/Hz) of one ring node at bias_phase[m] and
    frequencies[j]. Noise at the offset is weighted by the sensitivity over the
    cycle (the effective ISF of Hajimiri and Lee), and noise near the harmonics of
    the carrier is taken as the white level at the carrier. Every node of the ring
    is taken to behave like the measured one, shifted in phase.
    """
    frequencies, current_density = checked_spectrum(frequencies, current_density, "current density")
    current_density = np.atleast_2d(current_density)
    if current_density.shape[0] != np.size(bias_phase):
        raise NoiseError(f"{current_density.shape[0]} density rows for {np.size(bias_phase)} bias points")
    offsets = np.atleast_1d(np.asarray(offsets, dtype=float))
    grid = (np.arange(grid_points) + 0.5) / grid_points

    sensitivity = periodic(isf_phase, isf_values, grid)
    at_offsets = periodic(bias_phase, np.sqrt(log_interpolate(frequencies, current_density, offsets)), grid)
    white = periodic(bias_phase, np.sqrt(log_interpolate(frequencies, current_density, [carrier_hz])[:, 0]), grid)

    converted = (sensitivity[:, None] * at_offsets).mean(axis=0) ** 2
    harmonics = (sensitivity ** 2 * white ** 2).mean() - (sensitivity * white).mean() ** 2
    return nodes * (converted + harmonics) / (2 * math.pi * offsets) ** 2


def control_phase_density(frequencies, voltage_density, kvco_hz_per_v, offsets):
    """Free-running phase PSD (rad^2/Hz) from a voltage PSD (V^2/Hz) at the control input."""
    return log_interpolate(frequencies, voltage_density, offsets) * (kvco_hz_per_v / np.asarray(offsets)) ** 2


# ----------------------------------------------------------------------------
# Injection locking
# ----------------------------------------------------------------------------

def injection_corner_hz(input_hz, lock_half, detuning=0.0):
    """Corner (Hz) above which a divide-by-2 injection-locked oscillator keeps its own phase noise.

    lock_half is the half lock range and detuning is 2 f_natural / f_in - 1, both as fractions of
    the input. In the input's phase units, theta = 2 phi_out - phi_in, Adler's equation reads
    d(theta)/dt = 2 pi (2 f_natural - f_in) - 2 pi lock_half f_in sin(theta), so a small error decays
    at 2 pi lock_half f_in cos(theta). The corner is the half lock range in input hertz, which is
    twice the half lock range seen at the output.
    """
    input_hz = measure.number(input_hz, "input frequency", positive=True)
    lock_half = measure.number(lock_half, "half lock range", positive=True)
    detuning = measure.number(detuning, "detuning")
    if lock_half >= 1:
        raise NoiseError(f"half lock range {lock_half:g} is not a fraction of the input")
    if abs(detuning) >= lock_half:
        raise NoiseError(f"detuning {100 * detuning:+.1f} % lies outside the half lock range of "
                         f"{100 * lock_half:.1f} %")
    return lock_half * input_hz * math.sqrt(1 - (detuning / lock_half) ** 2)


def injection_shaped(frequencies, free_density, corner_hz):
    """Own phase PSD of a locked oscillator: the free-running PSD high-passed to first order at corner_hz."""
    frequencies = np.asarray(frequencies, dtype=float)
    free_density = np.asarray(free_density, dtype=float)
    if frequencies.shape != free_density.shape:
        raise NoiseError(f"{free_density.shape} densities for {frequencies.shape} frequencies")
    if not np.all(np.isfinite(frequencies)) or not np.all(np.isfinite(free_density)):
        raise NoiseError("free-running spectrum: NaN or infinite values")
    if np.any(frequencies <= 0) or np.any(free_density < 0):
        raise NoiseError("free-running spectrum: frequencies must be positive and densities not negative")
    corner_hz = measure.number(corner_hz, "corner", positive=True)
    return free_density * frequencies ** 2 / (frequencies ** 2 + corner_hz ** 2)


# ----------------------------------------------------------------------------
# Noise decks
# ----------------------------------------------------------------------------

def simulate_noise(bench, title, body, name):
    """Run a noise deck and its log; a deck that did not run on Sparse 1.3 raises."""
    log = bench.simulate(title, body, name)
    if "Using SPARSE" not in log or re.search(r"Using KLU", log):
        raise SimulationError(f"{name}: the noise deck did not run on Sparse 1.3")
    return log


def noise_lines(output, name, vector, source="vctrl"):
    """One .noise sweep, its spectrum written to name.dat."""
    # The spectrum plot is the one before the integrated plot that ngspice leaves current.
    return [f"noise {output} {source} {NOISE_SWEEP}", "setplot previous", f"wrdata {name}.dat {vector}"]


def read_noise(path):
    """Frequencies and one-sided PSD (squared units) of a noise spectrum written by wrdata."""
    try:
        table = measure.read_wrdata(path, ["density"])
    except measure.MeasureError as error:
        raise SimulationError(str(error)) from None
    frequencies, amplitude = table["time"], table["density"]
    low, high = (float(value) for value in NOISE_SWEEP.split()[2:])
    if frequencies.size < 2 or abs(frequencies[0] / low - 1) > 1e-6 or abs(frequencies[-1] / high - 1) > 1e-6:
        raise SimulationError(f"{path}: the noise table does not run from {low:g} to {high:g} Hz")
    if np.any(amplitude < 0) or np.any(np.diff(frequencies) <= 0):
        raise SimulationError(f"{path}: negative density or unsorted frequencies")
    return frequencies, amplitude ** 2


def noise_table(bench, name):
    """Frequencies and PSD of the spectrum NAME.dat in the bench's folder."""
    return read_noise(bench.folder / f"{name}.dat")

