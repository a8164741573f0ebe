# ----------------------------------------------------------------------------
# measure.py   Clock, lock, power and loop figures from waveforms
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np

PHASES = ("clk0", "clk90", "clk180", "clk270")


class MeasureError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def waveform(scale, values, scale_name="time", value_name="values"):
    """Scale and values as float arrays, checked for length, finite samples and a rising scale."""
    scale = np.asarray(scale, dtype=float)
    values = np.asarray(values, dtype=float)
    if scale.ndim != 1 or values.ndim != 1:
        raise MeasureError(f"{scale_name} and {value_name} must be one-dimensional arrays")
    if scale.size != values.size:
        raise MeasureError(f"{scale.size} {scale_name} points but {values.size} {value_name}")
    if scale.size < 2:
        raise MeasureError(f"{scale.size} samples, at least 2 are needed")
    if not np.all(np.isfinite(scale)) or not np.all(np.isfinite(values)):
        raise MeasureError(f"{scale_name} or {value_name} holds NaN or infinite samples")
    stalled = np.flatnonzero(np.diff(scale) <= 0)
    if stalled.size:
        raise MeasureError(f"{scale_name} is not strictly increasing at sample {stalled[0] + 1}")
    return scale, values


def edge_list(times, name):
    """Edge times as a float array, checked to be finite and strictly increasing."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 1:
        raise MeasureError(f"{name} edges must be a one-dimensional array")
    if not np.all(np.isfinite(times)):
        raise MeasureError(f"{name} edges hold NaN or infinite times")
    if np.any(np.diff(times) <= 0):
        raise MeasureError(f"{name} edges are not strictly increasing")
    return times


def number(value, name, positive=False):
    """value as a finite float, positive if asked."""
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} = {value!r} is not a number") from None
    if not math.isfinite(value) or (positive and value <= 0):
        raise MeasureError(f"{name} = {value!r} must be {'positive and ' if positive else ''}finite")
    return value


def _count(cycles, name="cycles"):
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise MeasureError(f"{name} = {cycles!r} must be a positive integer")
    return int(cycles)


def _periods(rising, cycles):
    """Number of whole periods to judge at the end of a rising-edge train."""
    if rising.size < 2:
        raise MeasureError(f"{rising.size} rising edges, at least 2 are needed for a period")
    if cycles is None:
        return rising.size - 1
    cycles = _count(cycles)
    if rising.size < cycles + 1:
        raise MeasureError(f"{rising.size} rising edges, {cycles + 1} are needed for {cycles} cycles")
    return cycles


def _regular(rising, count):
    """Refuse a runt or glitch, which shows as a period far from the others."""
    lengths = np.diff(rising[-1 - count:])
    typical = np.median(lengths)
    odd = np.flatnonzero((lengths < 0.6 * typical) | (lengths > 1.6 * typical))
    if odd.size:
        k = odd[0]
        raise MeasureError(f"period of {lengths[k]:.6g} s from {rising[-1 - count + k]:.6g} s is far from "
                           f"the typical {typical:.6g} s (glitch or missing edge)")


def _window(scale, start, stop):
    start = number(start, "start")
    stop = number(stop, "stop")
    if not stop > start:
        raise MeasureError(f"window [{start:.6g}, {stop:.6g}] s is empty")
    if start < scale[0] or stop > scale[-1]:
        raise MeasureError(f"window [{start:.6g}, {stop:.6g}] s lies outside the data "
                           f"[{scale[0]:.6g}, {scale[-1]:.6g}] s")
    return start, stop


# ----------------------------------------------------------------------------
# Clock edges, period and duty
# ----------------------------------------------------------------------------

def edges(time, volts, level, rising=True):
    """Times where volts crosses level upwards (or downwards), linearly interpolated."""
    time, volts = waveform(time, volts, "time", "volts")
    level = number(level, "level")

    # A sample exactly on the level counts as low, so a wave that only touches it gives no edge.
    above = volts > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    before, after = volts[index], volts[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])


def transitions(time, volts, low, high, rising=True):
    """Start times and durations (s) of the full swings from low to high (or high to low).

    A rising swing starts at the last upward crossing of low before an upward crossing of high,
    and no crossing of high ends more than one swing. A wave that turns back between the two
    levels, or rings across the far level, therefore adds no swing.
    """
    low = number(low, "low")
    high = number(high, "high")
    if not high > low:
        raise MeasureError(f"high level {high:.6g} must lie above low level {low:.6g}")
    if rising:
        starts, ends = edges(time, volts, low, rising=True), edges(time, volts, high, rising=True)
    else:
        starts, ends = edges(time, volts, high, rising=False), edges(time, volts, low, rising=False)

    found, lengths = [], []
    previous = -math.inf
    for end in ends:
        before = starts[(starts > previous) & (starts < end)]
        if before.size:
            found.append(before[-1])
            lengths.append(end - before[-1])
        previous = end
    return np.array(found), np.array(lengths)


def period(time, volts, level, cycles=None):
    """Mean period over the last cycles whole periods (all of them if None)."""
    rising = edges(time, volts, level)
    count = _periods(rising, cycles)
    _regular(rising, count)
    return (rising[-1] - rising[-1 - count]) / count


def frequency(time, volts, level, cycles=None):
    return 1.0 / period(time, volts, level, cycles)


def duty(time, volts, level, cycles=None):
    """High time over period in percent, over the last cycles whole periods."""
    rising = edges(time, volts, level, rising=True)
    falling = edges(time, volts, level, rising=False)
    count = _periods(rising, cycles)
    _regular(rising, count)
    starts = rising[-1 - count:-1]
    stops = rising[-count:]

    # one falling edge per cycle
    first = np.searchsorted(falling, starts, side="right")
    last = np.searchsorted(falling, stops, side="left")
    broken = np.flatnonzero(last - first != 1)
    if broken.size:
        k = broken[0]
        raise MeasureError(f"{last[k] - first[k]} falling edges in the cycle starting at "
                           f"{starts[k]:.6g} s, expected exactly 1")

    high = falling[first] - starts
    return 100.0 * high.sum() / (stops - starts).sum()


# ----------------------------------------------------------------------------
# Quadrature
# ----------------------------------------------------------------------------

def spacing_error_deg(times_by_phase, period):
    """Worst |spacing - 90 deg| of the four adjacent phase spacings, over every whole clk0 cycle.

    times_by_phase holds the rising edges of clk0, clk90, clk180 and clk270 in that order.
    Each clk0 edge is paired with the edge of every other phase nearest to its nominal place,
    and the spacings are taken between the paired edges as they are, never modulo the period,
    so a swapped pair of phases shows as an error near 180 deg.
    """
    if len(times_by_phase) != len(PHASES):
        raise MeasureError(f"{len(times_by_phase)} phases given, expected 4 ({', '.join(PHASES)})")
    trains = [edge_list(times, name) for name, times in zip(PHASES, times_by_phase)]
    period = number(period, "period", positive=True)
    for name, train in zip(PHASES, trains):
        if train.size < 2:
            raise MeasureError(f"{name} has {train.size} edges, at least 2 are needed")

    # clk0 agrees with period
    measured = np.diff(trains[0]).mean()
    if abs(measured / period - 1) > 0.05:
        raise MeasureError(f"clk0 edges repeat every {measured:.6g} s, not at the given period {period:.6g} s")

    # pair and compare
    worst = None
    for start, following in zip(trains[0][:-1], trains[0][1:]):
        paired = [start]
        for k in (1, 2, 3):
            train = trains[k]
            expected = start + k * period / 4
            if expected < train[0] or expected > train[-1]:
                break
            paired.append(train[np.argmin(np.abs(train - expected))])
        else:
            paired.append(following)
            error = np.max(np.abs(np.diff(paired) * 360.0 / period - 90.0))
            worst = error if worst is None else max(worst, error)
    if worst is None:
        raise MeasureError("no clk0 cycle is covered by edges of all four phases")
    return float(worst)


# ----------------------------------------------------------------------------
# Lock and phase error
# ----------------------------------------------------------------------------

def _reference_period(ref):
    if ref.size < 2:
        raise MeasureError(f"{ref.size} reference edges, at least 2 are needed")
    steps = np.diff(ref)
    typical = np.median(steps)
    uneven = np.flatnonzero(np.abs(steps / typical - 1) > 0.1)
    if uneven.size:
        raise MeasureError(f"reference edges are uneven near {ref[uneven[0]]:.6g} s")
    return typical


def _pair(ref, fb, ref_period):
    """Offsets fb - ref of the nearest feedback edge to each reference edge; a cycle slip raises."""
    if fb.size == 0:
        raise MeasureError("no feedback edges")

    # nearest partners
    after = np.searchsorted(fb, ref)
    before = np.clip(after - 1, 0, fb.size - 1)
    after = np.clip(after, 0, fb.size - 1)
    nearest = np.where(np.abs(fb[before] - ref) <= np.abs(fb[after] - ref), before, after)
    offset = fb[nearest] - ref

    far = np.flatnonzero(np.abs(offset) >= ref_period / 2)
    if far.size:
        raise MeasureError(f"no feedback edge within half a reference period of the reference edge "
                           f"at {ref[far[0]]:.6g} s")

    # slips by count
    step = np.diff(nearest)
    slipped = np.flatnonzero(step != 1)
    if slipped.size:
        k = slipped[0]
        kind = "a feedback edge is missing" if step[k] == 0 else f"{step[k] - 1} extra feedback edge(s)"
        raise MeasureError(f"cycle slip: {kind} between the reference edges at {ref[k]:.6g} s "
                           f"and {ref[k + 1]:.6g} s")

    # slips by period
    jump = np.flatnonzero(np.abs(np.diff(offset)) >= ref_period / 2)
    if jump.size:
        k = jump[0]
        raise MeasureError(f"cycle slip: the feedback period differs from the reference period by "
                           f"half a period or more after {ref[k]:.6g} s")
    return offset


def phase_error_ps(ref_edges, fb_edges):
    """Reference edge times (s) and the signed offset fb - ref (ps) at each of them.

    The offset is positive when the feedback edge comes after the reference edge (feedback
    lags, the PFD asserts up). Only reference edges within half a reference period of the
    span of feedback edges are paired.
    """
    ref = edge_list(ref_edges, "reference")
    fb = edge_list(fb_edges, "feedback")
    ref_period = _reference_period(ref)
    if fb.size == 0:
        raise MeasureError("no feedback edges")

    # overlap of the two trains
    inside = ref[(ref > fb[0] - ref_period / 2) & (ref < fb[-1] + ref_period / 2)]
    if inside.size == 0:
        raise MeasureError("the reference and feedback edges do not overlap in time")
    return inside, _pair(inside, fb, ref_period) * 1e12


def lock_error_ps(ref_edges, fb_edges, cycles=20):
    """Largest |fb - ref| edge offset (ps) over the last cycles reference edges.

    Every judged reference edge needs its feedback partner, so the run must go on for
    half a reference period past the last reference edge.
    """
    ref = edge_list(ref_edges, "reference")
    fb = edge_list(fb_edges, "feedback")
    cycles = _count(cycles)
    if ref.size < cycles:
        raise MeasureError(f"{ref.size} reference edges, {cycles} are needed")
    ref_period = _reference_period(ref)

    # judged window
    judged = ref[-cycles:]
    low = judged[0] - ref_period / 2
    high = judged[-1] + ref_period / 2
    partners = fb[(fb > low) & (fb < high)]
    if partners.size < cycles:
        raise MeasureError(f"{partners.size} feedback edges in the last {cycles} reference cycles, "
                           f"expected {cycles} (cycle slip or run too short)")
    if partners.size > cycles:
        raise MeasureError(f"{partners.size} feedback edges in the last {cycles} reference cycles, "
                           f"expected {cycles} (cycle slip)")
    return float(np.max(np.abs(_pair(judged, partners, ref_period))) * 1e12)


# ----------------------------------------------------------------------------
# Power and reference spur
# ----------------------------------------------------------------------------

def power_mw(time, current, volts, start, stop):
    """Mean power (mW) delivered by a supply source over [start, stop].

    current is the source's branch current as ngspice gives it, i(vdd), which is negative
    while the source delivers power, so the delivered power is -i * v. volts is the supply
    voltage, a number or a waveform on the same time points. A mean that is not positive
    raises, because it means the current was already negated or the wrong source was read.
    """
    time, current = waveform(time, current, "time", "current")
    volts = np.asarray(volts, dtype=float)
    if volts.ndim == 0:
        volts = np.full_like(time, number(volts, "volts"))
    else:
        time, volts = waveform(time, volts, "time", "volts")
    start, stop = _window(time, start, stop)

    # trapezoids on the native grid
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    power = np.interp(grid, time, -current * volts)
    energy = 0.5 * np.sum((power[1:] + power[:-1]) * np.diff(grid))
    mean = energy / (stop - start)
    if mean <= 0:
        raise MeasureError(f"mean delivered power {mean * 1e3:.6g} mW is not positive; pass i(vdd) "
                           f"unchanged (negative while delivering)")
    return mean * 1e3


def spur_dbc(time, vctrl, f_ref, kvco_hz_per_v, start, stop):
    """Reference spur (dBc) from the f_ref ripple of vctrl, as narrowband FM.

    The ripple amplitude A is correlated over the whole reference periods that end at stop,
    and the spur is 20 log10(Kvco A / (2 f_ref)).
    """
    time, vctrl = waveform(time, vctrl, "time", "vctrl")
    f_ref = number(f_ref, "f_ref", positive=True)
    kvco = number(kvco_hz_per_v, "kvco_hz_per_v", positive=True)
    start, stop = _window(time, start, stop)

    # Round up by a part in 1e9 so that a window of exactly n periods is not cut to n - 1.
    count = math.floor((stop - start) * f_ref + 1e-9)
    if count < 1:
        raise MeasureError(f"window of {stop - start:.6g} s is shorter than one reference period")
    span = count / f_ref
    begin = stop - span

    # uniform midpoint grid
    native = np.count_nonzero((time >= begin) & (time <= stop))
    points = max(4096 * count, 2 * native)
    grid = begin + (np.arange(points) + 0.5) * (span / points)
    ripple = np.interp(grid, time, vctrl)
    ripple -= ripple.mean()

    # correlate at f_ref
    angle = 2 * np.pi * f_ref * (grid - begin)
    in_phase = 2.0 / points * np.dot(ripple, np.cos(angle))
    quadrature = 2.0 / points * np.dot(ripple, np.sin(angle))
    amplitude = math.hypot(in_phase, quadrature)

    # A nanovolt is far below ngspice's own resolution, so a smaller ripple means a flat node was read.
    if amplitude < 1e-9:
        raise MeasureError(f"vctrl ripple of {amplitude:.3g} V at f_ref is below the simulator's "
                           f"resolution; check that the control node was read")
    return 20 * math.log10(kvco * amplitude / (2 * f_ref))


def output_spur_dbc(time, wave, f_ref, harmonic, start, stop, points=64):
    """Reference spur (dBc) from the spectrum of an output over whole reference periods.

    The window [start, stop] must span a whole number of reference periods, so that the carrier,
    harmonic x f_ref in lock, and the sidebands at (harmonic +- 1) x f_ref each fall on a bin.
    The output is resampled at points a carrier period on a uniform midpoint grid, its mean
    removed, and weighted by a Hann window, whose leakage one reference offset (count bins) from
    the carrier lies far below any spur of interest. Each tone is the largest bin within one bin
    of its frequency, and the larger sideband is taken against the carrier.
    """
    time, wave = waveform(time, wave, "time", "wave")
    f_ref = number(f_ref, "f_ref", positive=True)
    harmonic = _count(harmonic, "harmonic")
    start, stop = _window(time, start, stop)
    periods = (stop - start) * f_ref
    count = round(periods)
    if count < 2 or abs(periods - count) > 1e-6 * count:
        raise MeasureError(f"window of {periods:.6g} reference periods; a whole number of at least 2 is needed")

    samples = points * harmonic * count
    grid = start + (np.arange(samples) + 0.5) * ((stop - start) / samples)
    signal = np.interp(grid, time, wave)
    signal = (signal - signal.mean()) * np.hanning(samples)
    spectrum = np.abs(np.fft.rfft(signal))

    def tone(index):
        return float(np.max(spectrum[index - 1:index + 2]))

    carrier = tone(harmonic * count)
    band = spectrum[harmonic * count - count // 2:harmonic * count + count // 2 + 1]
    if carrier <= 0 or carrier < float(np.max(band)):
        raise MeasureError(f"no carrier at {harmonic} x f_ref in the output's spectrum")
    sideband = max(tone((harmonic - 1) * count), tone((harmonic + 1) * count))
    return 20 * math.log10(max(sideband, 1e-300) / carrier)


# ----------------------------------------------------------------------------
# Transfer functions and worst cases
# ----------------------------------------------------------------------------

def bandwidth_3db(freqs, magnitude):
    """Frequency where a low-pass magnitude (linear) first falls 3 dB below its first point.

    The crossing is interpolated in log frequency and dB, and peaking before it is allowed.
    """
    freqs, magnitude = waveform(freqs, magnitude, "freqs", "magnitude")
    if freqs[0] <= 0:
        raise MeasureError("frequencies must be positive")
    if np.any(magnitude <= 0):
        raise MeasureError("magnitude must be positive (linear, not dB)")

    # first fall below -3 dB
    level = magnitude[0] / math.sqrt(2)
    below = np.flatnonzero(magnitude < level)
    if below.size == 0:
        raise MeasureError(f"magnitude never falls 3 dB below its value at {freqs[0]:.6g} Hz "
                           f"up to {freqs[-1]:.6g} Hz")
    k = below[0]
    x0, x1 = np.log10(freqs[k - 1]), np.log10(freqs[k])
    y0, y1 = 20 * np.log10(magnitude[k - 1:k + 1] / magnitude[0])
    target = -10 * math.log10(2)
    return float(10 ** (x0 + (target - y0) / (y1 - y0) * (x1 - x0)))


def worst(values):
    """The value of largest magnitude, as given (signed), and its index; ties go to the first."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError("worst needs a non-empty one-dimensional list")
    if not np.all(np.isfinite(values)):
        raise MeasureError("worst got NaN or infinite values")
    index = int(np.argmax(np.abs(values)))
    return float(values[index]), index


# ----------------------------------------------------------------------------
# ngspice wrdata files
# ----------------------------------------------------------------------------

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file as {"time": scale, name: vector, ...}.

    wrdata writes the scale before every vector, so a file of n vectors has 2n columns.
    One header line of vector names (set wr_vecnames) is accepted. Every repeated scale
    column must equal the first.
    """
    path = Path(path)
    names = list(names)
    if not names or len(set(names)) != len(names) or "time" in names:
        raise MeasureError(f"vector names {names!r} must be unique, non-empty and not 'time'")
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    text = path.read_text()
    if not text.strip():
        raise MeasureError(f"{path} is empty")

    # ngspice ends every line, so a missing final line end means the file was cut.
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: last line is truncated")

    # optional header line
    columns = 2 * len(names)
    lines = text.splitlines()
    first = 0
    header = lines[0].split()
    if header and not any(_is_number(field) for field in header):
        if len(header) != columns:
            raise MeasureError(f"{path}:1: header has {len(header)} names, expected {columns}")
        first = 1
    if first == len(lines):
        raise MeasureError(f"{path} holds no data")

    # rows
    fields = []
    for line_number, line in enumerate(lines[first:], first + 1):
        row = line.split()
        if len(row) != columns:
            raise MeasureError(f"{path}:{line_number}: {len(row)} fields, expected {columns}")
        fields.append(row)
    try:
        data = np.array(fields, dtype=float)
    except ValueError:
        line_number = next(n for n, row in enumerate(fields, first + 1) if not all(map(_is_number, row)))
        raise MeasureError(f"{path}:{line_number}: non-numeric field") from None
    if not np.all(np.isfinite(data)):
        line_number = int(np.flatnonzero(~np.all(np.isfinite(data), axis=1))[0]) + first + 1
        raise MeasureError(f"{path}:{line_number}: NaN or infinite field")

    # scale columns agree
    scale = data[:, 0]
    for index in range(1, len(names)):
        if not np.array_equal(data[:, 2 * index], scale):
            raise MeasureError(f"{path}: scale column {2 * index + 1} differs from the first")
    result = {"time": scale}
    result.update({name: data[:, 2 * index + 1] for index, name in enumerate(names)})
    return result


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True
