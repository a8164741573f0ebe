# ----------------------------------------------------------------------------
# refbuf.py   Reference and fb receivers: edges, delay, load, standby
# ----------------------------------------------------------------------------
import resource
import sys

import numpy as np

from .. import measure
from ..bench import Bench, measures, read_table
from ..run import SimulationError

CELLS = ["cqc_refbuf", "cqc_pfd", "cqc_sampler", "cqc_tspc"]

F_REF      = 48e6
PERIOD     = 1 / F_REF
LOW, HIGH  = 0.1, 0.9

# Reference edges (10 to 90 %), one cycle each, the first rising at FIRST. Each
# cycle is judged from a quarter period before its rising edge, and the run
# ends with the last of those windows.
EDGES_PS   = (100, 300, 500)
FIRST      = 6e-9
STOP       = FIRST + (len(EDGES_PS) - 1) * PERIOD + 0.75 * PERIOD

# The loop divider in mode 0 divides by 4, so its input runs at 192 MHz.
DIVIDER_IN   = 4 * F_REF
DIVIDER_EDGE = 50e-12

# Input capacitance: 20 mV steps up from each rail, then the hysteresis ramp.
# The step above vdd is small enough to forward-bias nothing.
STEP       = 20e-3
STEP_EDGE  = 20e-12
RAMP       = 200e-9

# Standby holds, input low and then high
HOLD       = 20e-9

# A 50 ohm source into a few fF is far faster than any step, so Gear's method
# damps that node where the trapezoidal rule rings. The edges are read between
# the simulator's points, and a 20 ps step limit read the 45 ps output edges
# 25 % slow and their ratio 6 % apart at tt; 5 ps comes within 2 % of a 2 ps run.
INTEGRATION = ".options method=gear maxord=2"
STEP_MAX    = 5e-12


class FigureError(ValueError):
    pass


def value(values, name):
    """One .meas result of the log; a missing one raises."""
    if name not in values:
        raise FigureError(f"no {name} in the ngspice log")
    return values[name]


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def single(times, values, centre, half, what):
    """The one value whose time lies within half of centre; none or several raise."""
    times = np.asarray(times, dtype=float)
    inside = np.flatnonzero(np.abs(times - centre) < half)
    if inside.size != 1:
        raise FigureError(f"{inside.size} {what} within {half * 1e9:.3g} ns of {centre * 1e9:.6g} ns, expected 1")
    return float(np.asarray(values, dtype=float)[inside[0]])


def edge_match_pct(ref_edges, fb_edges):
    """Largest |ref / fb - 1| in percent over the reference's input edges and both transitions.

    ref_edges holds one (rise, fall) pair of output edges for each input edge, and fb_edges the
    fb receiver's (rise, fall).
    """
    fb = np.asarray(fb_edges, dtype=float)
    ref = np.asarray(ref_edges, dtype=float)
    if fb.shape != (2,) or ref.ndim != 2 or ref.shape[1] != 2 or ref.shape[0] == 0:
        raise FigureError("edges must be (rise, fall) pairs, at least one for the reference")
    if not np.all(np.isfinite(ref)) or not np.all(np.isfinite(fb)):
        raise FigureError("an edge is not finite")
    if np.any(ref <= 0) or np.any(fb <= 0):
        raise FigureError("an edge is not positive")
    return float(100 * np.max(np.abs(ref / fb - 1)))


def mean_current(table, name, start, stop):
    """Mean current (A) that a source delivers over [start, stop], from its branch current."""
    return 1e-3 * measure.power_mw(table["time"], table[name], 1.0, start, stop)


def delays(inputs, outputs, half):
    """Delay from each input crossing to the first output crossing after it, within half."""
    inputs = measure.edge_list(inputs, "input")
    outputs = measure.edge_list(outputs, "output")
    found = []
    for start in inputs:
        after = outputs[(outputs > start) & (outputs < start + half)]
        if after.size != 1:
            raise FigureError(f"{after.size} output edges within {half * 1e9:.3g} ns after the input "
                              f"edge at {start * 1e9:.6g} ns, expected 1")
        found.append(after[0] - start)
    return np.array(found)


def reference_figures(table, vdd):
    """Output edges (rise, fall), input edges and rising delay of the reference receiver, per judged cycle."""
    time = table["time"]
    swings = {(name, rising): measure.transitions(time, table[name], LOW * vdd, HIGH * vdd, rising)
              for name in ("ref", "ref_pfd") for rising in (True, False)}
    crossings = {name: measure.edges(time, table[name], vdd / 2) for name in ("ref", "ref_pfd")}

    result = []
    window = PERIOD / 4
    for cycle in range(len(EDGES_PS)):
        rise = FIRST + cycle * PERIOD
        fall = rise + PERIOD / 2
        start = single(crossings["ref"], crossings["ref"], rise, window, "rising crossings of ref")
        end = single(crossings["ref_pfd"], crossings["ref_pfd"], rise, window, "rising crossings of out")
        result.append({
            "input": tuple(single(*swings["ref", rising], at, window, f"{kind} edges of ref")
                           for rising, at, kind in ((True, rise, "rising"), (False, fall, "falling"))),
            "output": tuple(single(*swings["ref_pfd", rising], at, window, f"{kind} edges of out")
                            for rising, at, kind in ((True, rise, "rising"), (False, fall, "falling"))),
            "delay": end - start,
        })
    return result


def fb_figures(table, vdd, start, stop):
    """Input edge (rise, fall), output edge (rise, fall) and rising delay of the fb receiver.

    Every fb edge that begins in [start, stop - PERIOD / 4] is judged with the one output edge
    that begins within a quarter period after it, and each figure is a mean over those edges.
    """
    time = table["time"]
    last = stop - PERIOD / 4
    found = {"input": [], "output": []}
    for rising in (True, False):
        kind = "rising" if rising else "falling"
        begins, lengths = measure.transitions(time, table["fb"], LOW * vdd, HIGH * vdd, rising)
        judged = (begins > start) & (begins < last)
        if not judged.any():
            raise FigureError(f"no {kind} fb edge between {start * 1e9:.6g} and {last * 1e9:.6g} ns")
        outputs = measure.transitions(time, table["fb_pfd"], LOW * vdd, HIGH * vdd, rising)
        found["input"].append(lengths[judged].mean())
        found["output"].append(np.mean([single(*outputs, begin + PERIOD / 8, PERIOD / 8, f"{kind} edges of out")
                                        for begin in begins[judged]]))

    crossings = measure.edges(time, table["fb"], vdd / 2)
    crossings = crossings[(crossings > start) & (crossings < last)]
    delay = delays(crossings, measure.edges(time, table["fb_pfd"], vdd / 2), PERIOD / 4)
    return {"input": tuple(found["input"]), "output": tuple(found["output"]), "delay": float(delay.mean())}


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def _reference(vdd):
    points = ["0 0"]
    for cycle, edge in enumerate(EDGES_PS):
        rise = FIRST + cycle * PERIOD
        ramp = 1e-12 * edge / (HIGH - LOW)
        points += [f"{rise - ramp / 2:.6e} 0", f"{rise + ramp / 2:.6e} {vdd:g}",
                   f"{rise + PERIOD / 2 - ramp / 2:.6e} {vdd:g}", f"{rise + PERIOD / 2 + ramp / 2:.6e} 0"]
    return f"pwl({' '.join(points)})"


def edge_deck(vdd):
    divider_high = 1 / DIVIDER_IN / 2 - DIVIDER_EDGE
    lines = [
        "* receivers on their own supply, loads on vdd",
        f"vrx  rx  0 {vdd:g}",
        f"vdd  vdd 0 {vdd:g}",
        "vpd  pd  0 0",
        "",
        "* reference: 50 ohm source and the core's route",
        f"vref ref_source 0 {_reference(vdd)}",
        "rref ref_source ref 50",
        "xwire_ref ref 0 cparasitic C=10f",
        "xrefbuf rx 0 pd ref ref_pfd ref_sampler cqc_refbuf",
        "",
        "* fb: the loop divider in mode 0 and the core's route",
        "vmode mode 0 0",
        f"vdivider divider_in 0 pulse(0 {vdd:g} 1n {DIVIDER_EDGE:g} {DIVIDER_EDGE:g} {divider_high:.6e} {1 / DIVIDER_IN:.6e})",
        "xdivider vdd 0 pd mode divider_in fb cqc_tspc",
        "xwire_fb fb 0 cparasitic C=10f",
        "xfbbuf rx 0 pd fb fb_pfd fb_dummy cqc_refbuf",
        "",
        "* loads: the PFD on both out, the sampler at rest on the reference's aux,",
        "* four flip-flops held cleared on the fb receiver's aux",
        "xpfd vdd 0 pd ref_pfd fb_pfd up upb dn dnb cqc_pfd",
        "xsampler vdd 0 pd 0 0 ref_sampler 0 0 0 0 early late slip_state cqc_sampler",
        *[f"xdummy{k} dummy_q{k} dummy_qn{k} fb_dummy 0 0 vdd 0 sg13g2_dfrbp_1" for k in range(1, 5)],
        "",
        INTEGRATION,
        ".control",
        f"tran 2p {STOP:.6e} 0 {STEP_MAX:g}",
        "wrdata edges.txt v(ref) v(ref_pfd) v(fb) v(fb_pfd) i(vrx)",
        ".endc",
    ]
    return "\n".join(lines)


def input_deck(vdd):
    ramp_start = 20e-9
    points = [
        (0, 0), (2e-9, 0), (2e-9 + STEP_EDGE, STEP), (5e-9, STEP), (6e-9, vdd),
        (10e-9, vdd), (10e-9 + STEP_EDGE, vdd + STEP), (13e-9, vdd + STEP), (14e-9, 0),
        (ramp_start, 0), (ramp_start + RAMP, vdd), (ramp_start + 2 * RAMP, 0),
    ]
    half = vdd / 2
    lines = [
        f"vrx rx 0 {vdd:g}",
        "vpd pd 0 0",
        f"vin in 0 pwl({' '.join(f'{time:.6e} {volts:.6g}' for time, volts in points)})",
        "xrefbuf rx 0 pd in out aux cqc_refbuf",
        "",
        INTEGRATION,
        ".control",
        f"tran 10p {ramp_start + 2 * RAMP:.6e} 0 200p",
        "wrdata input.txt i(vin)",
        f"meas tran threshold_up find v(in) when v(out)={half:g} rise=2",
        f"meas tran threshold_down find v(in) when v(out)={half:g} fall=2",
        ".endc",
    ]
    return "\n".join(lines)


def standby_deck(vdd):
    points = [(0, 0), (HOLD, 0), (HOLD + 100e-12, vdd), (2 * HOLD, vdd)]
    wave = f"pwl({' '.join(f'{time:.6e} {volts:.6g}' for time, volts in points)})"
    lines = [
        f"vrx rx 0 {vdd:g}",
        f"vpd pd 0 {vdd:g}",
        f"vref ref 0 {wave}",
        f"vfb  fb  0 {wave}",
        "xrefbuf rx 0 pd ref ref_pfd ref_sampler cqc_refbuf",
        "xfbbuf  rx 0 pd fb  fb_pfd  fb_dummy    cqc_refbuf",
        "",
        INTEGRATION,
        ".control",
        f"tran 10p {2 * HOLD:.6e} 0 100p",
        f"meas tran leak_low find i(vrx) at={HOLD - 1e-9:.6e}",
        f"meas tran leak_high find i(vrx) at={2 * HOLD - 1e-9:.6e}",
        *[f"meas tran lowest_{net} min v({net}) from=1n to={2 * HOLD:.6e}"
          for net in ("ref_pfd", "ref_sampler", "fb_pfd", "fb_dummy")],
        ".endc",
    ]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None):
    try:
        bench = Bench("refbuf", CELLS, argv)
        vdd = bench.vdd

        # edges, delay and current
        values = measures(bench.simulate(f"customquadclock reference receivers, edges, {bench.corner}",
                                         edge_deck(vdd), "refbuf_edges"))
        table = read_table(bench.folder / "edges.txt", ["ref", "ref_pfd", "fb", "fb_pfd", "supply"])
        reference = reference_figures(table, vdd)
        fb = fb_figures(table, vdd, FIRST, STOP)
        match = edge_match_pct([cycle["output"] for cycle in reference], fb["output"])
        starts = [FIRST + cycle * PERIOD - PERIOD / 4 for cycle in range(len(EDGES_PS))]
        currents = [mean_current(table, "supply", start, start + PERIOD) for start in starts]

        # input capacitance and hysteresis
        values = measures(bench.simulate(f"customquadclock reference receiver, input, {bench.corner}",
                                         input_deck(vdd), "refbuf_input"))
        table = read_table(bench.folder / "input.txt", ["charge"])
        capacitance = max(mean_current(table, "charge", start, start + 3e-9) * 3e-9 / STEP
                          for start in (1.9e-9, 9.9e-9))
        hysteresis = value(values, "threshold_up") - value(values, "threshold_down")

        # power-down
        values = measures(bench.simulate(f"customquadclock reference receivers, pd set, {bench.corner}",
                                         standby_deck(vdd), "refbuf_standby"))
        standby = max(-value(values, "leak_low"), -value(values, "leak_high"))
        lowest = min(value(values, f"lowest_{net}") for net in ("ref_pfd", "ref_sampler", "fb_pfd", "fb_dummy"))
        if lowest < HIGH * vdd:
            raise FigureError(f"an output fell to {lowest:.3g} V with pd set, where it must stay high")
    except (SimulationError, FigureError, measure.MeasureError) as error:
        sys.exit(f"refbuf: {error}")

    for edge, cycle in zip(EDGES_PS, reference):
        bench.report(f"refbuf_edge_{edge}_ps", 1e12 * max(cycle["output"]), f"ps, out 10 to 90 %, worse of rise and fall, {edge} ps in")
        bench.report(f"refbuf_delay_{edge}_ps", 1e12 * cycle["delay"], f"ps, in to out at vdd/2, rising, {edge} ps in")
    bench.report("refbuf_fb_input_edge_ps", 1e12 * max(fb["input"]), "ps, loop divider's edge at the fb receiver, worse")
    bench.report("refbuf_fb_edge_ps", 1e12 * max(fb["output"]), "ps, fb receiver's out 10 to 90 %, worse of rise and fall")
    bench.report("refbuf_fb_delay_ps", 1e12 * fb["delay"], "ps, fb to out at vdd/2, rising")
    bench.report("refbuf_edge_match_pct", match, "% largest |ref out edge / fb out edge - 1|")
    bench.report("refbuf_input_ff", 1e15 * capacitance, f"fF, charge of a {STEP * 1e3:g} mV step, worse of low and high")
    bench.report("refbuf_hysteresis_mv", 1e3 * hysteresis, f"mV between the thresholds on a {RAMP * 1e9:g} ns ramp")
    bench.report("refbuf_current_ua", 1e6 * max(currents), "uA, both receivers, largest judged 48 MHz cycle")
    bench.report("refbuf_standby_na", 1e9 * standby, "nA, both receivers with pd set, worse of input low and high")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    bench.report("cpu_s", usage.ru_utime + usage.ru_stime, "s of ngspice")


if __name__ == "__main__":
    main()
