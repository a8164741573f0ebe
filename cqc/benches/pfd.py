# ----------------------------------------------------------------------------
# pfd.py   Pump charge against small phase errors
# ----------------------------------------------------------------------------
import math
import resource
import sys

from ..bench import Bench, measures
from ..core import receivers
from ..run import SimulationError
from . import pump

CELLS = ["cqc_bias", "cqc_pfd", "cqc_cp", "cqc_refbuf"]

F_REF      = 48e6
PERIOD     = 1 / F_REF
EDGE       = 100e-12
FIRST      = 5e-9
WINDOW     = 1e-9
MODE       = 1
FOLLOW     = 0.5

# A 100 ps step limit at the default tolerances put the charges at 5 ps off by more
# than their own size. Tighter error control under a 1 ns limit comes within 1 % of
# a 5 ps limit at a fifth of its CPU.
STEP_MAX    = 1e-9
INTEGRATION = ".options method=gear maxord=2 trtol=1 reltol=1e-4"

# fb lag in ps, one reference cycle each. The first cycle only leaves the
# operating point, and the second is the zero that the others are taken from.
OFFSETS_PS = (0, 0, 5, -5, 10, -10, 20, -20, 50, -50)
GAIN_PS    = 50
NEAR_PS    = 5


class FigureError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def charges(values, count):
    """Net charge (fC) of each cycle from the q0.. values of the log."""
    missing = [k for k in range(count) if f"q{k}" not in values]
    if missing:
        raise FigureError(f"no charge for cycle {missing[0]}")
    found = [1e15 * values[f"q{k}"] for k in range(count)]
    if not all(math.isfinite(charge) for charge in found):
        raise FigureError("a cycle's charge is not finite")
    return found


def figures(offsets_ps, charges_fc):
    """Gain (uA), static offset (ps), near-zero gain (%) and dead zone (ps) of one sweep.

    A lag is followed when its charge, taken from the zero cycle's, has the sign of the lag and at
    least FOLLOW of the gain at GAIN_PS. The dead zone is the largest lag that is not followed.
    """
    if len(offsets_ps) != len(charges_fc):
        raise FigureError(f"{len(offsets_ps)} offsets but {len(charges_fc)} charges")
    table = {}
    for offset, charge in zip(offsets_ps, charges_fc):
        if not math.isfinite(offset) or not math.isfinite(charge):
            raise FigureError("an offset or a charge is not finite")
        table[offset] = charge
    for needed in (0, GAIN_PS, -GAIN_PS, NEAR_PS, -NEAR_PS):
        if needed not in table:
            raise FigureError(f"the sweep has no cycle at {needed} ps")

    zero = table[0]
    gain = (table[GAIN_PS] - table[-GAIN_PS]) / (2 * GAIN_PS)
    near = (table[NEAR_PS] - table[-NEAR_PS]) / (2 * NEAR_PS)
    dead = 0.0
    for offset, charge in table.items():
        if offset == 0:
            continue
        followed = gain > 0 and (charge - zero) * math.copysign(1, offset) >= FOLLOW * gain * abs(offset)
        if not followed:
            dead = max(dead, abs(offset))
    return {
        "gain_ua": 1e3 * gain,
        "static_offset_ps": -zero / gain if gain != 0 else math.inf,
        "near_zero_pct": 100 * near / gain if gain != 0 else math.inf,
        "dead_zone_ps": dead,
    }


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def _edges(rises, vdd):
    points = ["0 0"]
    for rise in rises:
        points += [f"{rise - EDGE / 2:.6e} 0", f"{rise + EDGE / 2:.6e} {vdd:g}",
                   f"{rise + PERIOD / 2 - EDGE / 2:.6e} {vdd:g}", f"{rise + PERIOD / 2 + EDGE / 2:.6e} 0"]
    return f"pwl({' '.join(points)})"


def deck(vdd, offsets_ps=OFFSETS_PS):
    refs = [FIRST + k * PERIOD for k in range(len(offsets_ps))]
    fbs = [rise + 1e-12 * offset for rise, offset in zip(refs, offsets_ps)]
    stop = refs[-1] - WINDOW + PERIOD
    levels = {"pd": 0, "mode": MODE, "force0": 0, "force1": 0,
              **{f"trim{bit}": (pump.NOMINAL >> bit) & 1 for bit in range(4)}}
    lines = [
        "* codes",
        *[pump.control(net, level, vdd) for net, level in levels.items()],
        pump.CELLS_BODY,
        "* reference and fb: 50 ohm sources, kit buffers, the core's receivers",
        f"vref ref_source 0 {_edges(refs, vdd)}",
        "rref ref_source ref_pad 50",
        "xref ref ref_pad load 0 sg13g2_buf_2",
        f"vfb fb_source 0 {_edges(fbs, vdd)}",
        "rfb fb_source fb_pad 50",
        "xfb fb fb_pad load 0 sg13g2_buf_2",
        "xwire_ref ref 0 cparasitic C=10f",
        "xwire_fb  fb  0 cparasitic C=10f",
        "",
        *receivers("ref", "fb"),
        "xpfd vdd 0 pd ref_pfd fb_pfd up upb dn dnb cqc_pfd",
        "vctrl vctrl 0 {vdd/2}",
        "",
        "* The pump's charge is copied onto 1 fF, so that it is integrated by the",
        "* simulator's own rule and reads 1 V a fC. The 1 TOhm only gives it a DC path.",
        "fcharge 0 charge vctrl 1",
        "ccharge charge 0 1f",
        "rcharge charge 0 1e12",
        "",
        INTEGRATION,
        ".control",
        f"tran 10p {stop:.6e} 0 {STEP_MAX:g}",
    ]

    # Charge of each cycle, from 1 ns before its reference edge
    for k, rise in enumerate(refs):
        start = rise - WINDOW
        lines.append(f"meas tran before{k} find v(charge) at={start:.6e}")
        lines.append(f"meas tran after{k} find v(charge) at={start + PERIOD:.6e}")
        lines.append(f"let q{k} = (after{k} - before{k}) * 1e-15")
        lines.append(f"print q{k}")
    half = vdd / 2
    for net in ("up", "dn"):
        lines.append(f"meas tran {net}_width trig v({net}) val={half:g} rise=2 targ v({net}) val={half:g} fall=2")
    lines.append(".endc")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None):
    try:
        bench = Bench("pfd", CELLS, argv)
        values = measures(bench.simulate(f"customquadclock PFD and pump near zero, {bench.corner}",
                                         deck(bench.vdd), "pfd_sweep"))
        found = charges(values, len(OFFSETS_PS))
        result = figures(OFFSETS_PS[1:], found[1:])
        pulse = min(values.get("up_width", math.nan), values.get("dn_width", math.nan))
        if not math.isfinite(pulse):
            raise FigureError("no up or dn pulse width at zero lag")
    except (SimulationError, FigureError) as error:
        sys.exit(f"pfd: {error}")
    for offset, charge in zip(OFFSETS_PS[1:], found[1:]):
        sign = "m" if offset < 0 else ""
        bench.report(f"pfd_charge_{sign}{abs(offset)}_fc", charge, f"fC, fb {offset} ps late")
    bench.report("pfd_pulse_ps", 1e12 * pulse, "ps, shorter of up and dn at zero lag")
    bench.report("pfd_gain_ua", result["gain_ua"], f"uA, charge per lag at +-{GAIN_PS} ps")
    bench.report("pfd_near_zero_pct", result["near_zero_pct"], f"% of that gain at +-{NEAR_PS} ps")
    bench.report("pfd_static_offset_ps", result["static_offset_ps"], "ps of fb lag that gives no charge")
    bench.report("pfd_dead_zone_ps", result["dead_zone_ps"], "ps, largest lag not followed")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    bench.report("cpu_s", usage.ru_utime + usage.ru_stime, "s of ngspice")


if __name__ == "__main__":
    main()
