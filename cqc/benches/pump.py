# ----------------------------------------------------------------------------
# pump.py   Pump current, force levels and power of the pump
# ----------------------------------------------------------------------------
import resource
import sys

from ..bench import Bench, measures
from ..run import SimulationError

CELLS = ["cqc_bias", "cqc_cp", "cqc_lf"]

# force1, force0 of each level
FORCE = {"low": (0, 1), "mid": (1, 0), "high": (1, 1)}
LEVEL = {"low": "vlo", "mid": "vmid", "high": "vhi"}
START = {"low": "high", "mid": "low", "high": "low"}

SETTLE_MV = 10

# The gain check's first counted window ends 384 reference cycles (8 us) after a force change.
FORCE_END_US = 8.0

# Trim: bits 0-1 add output legs, bits 2-3 pick the reference size
NOMINAL   = 7
LEGS      = (15, 16, 17, 18)
REFERENCE = (41, 32, 25, 20)


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

def control(net, level, vdd):
    """A static control input, driven through 1 kOhm like a gate output."""
    return f"v{net}_source {net}_source 0 {level * vdd:g}\nr{net}_source {net}_source {net} 1k"


def controls(vdd, pd=0, up=0, dn=0, mode=1, trim=NOMINAL, force=(0, 0)):
    """Every static control input of the bias and pump."""
    levels = {
        "pd": pd, "up": up, "upb": 1 - up, "dn": dn, "dnb": 1 - dn, "mode": mode,
        **{f"trim{bit}": (trim >> bit) & 1 for bit in range(4)},
        "force1": force[0], "force0": force[1],
    }
    return "\n".join(control(net, level, vdd) for net, level in levels.items())


# ivco and ipre sink from stand-in diodes on their own supply, so power counts the pump and bias alone.
CELLS_BODY = """
vdd  vdd  0 {vdd}
vload load 0 {vdd}
xbias vdd 0 pd vlo vmid vhi icp ivco ipre cqc_bias
xpump vdd 0 pd up upb dn dnb mode trim0 trim1 trim2 trim3 force0 force1 icp vlo vmid vhi vctrl cqc_cp
xivco ivco ivco load load sg13_lv_pmos w=4u l=1u ng=1 m=1
xipre ipre ipre load load sg13_lv_pmos w=4u l=1u ng=1 m=1
"""


def _value(values, name, log_name):
    if name not in values:
        raise SimulationError(f"{log_name}: no value for {name}")
    return values[name]


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def pump_current(bench, mode, trim=NOMINAL):
    """(I_up, I_down) in uA into vctrl held at vdd/2, up or dn held high."""
    results = []
    for direction, (up, dn) in (("up", (1, 0)), ("down", (0, 1))):
        name = f"pump_current_{direction}_{mode}_{trim}"
        body = "\n".join([
            controls(bench.vdd, up=up, dn=dn, mode=mode, trim=trim),
            CELLS_BODY,
            "vctrl vctrl 0 {vdd/2}",
            ".control",
            "op",
            "let pump_ua = i(vctrl)*1e6",
            "print pump_ua",
            ".endc",
        ])
        values = measures(bench.simulate(f"customquadclock pump {direction} current", body, name))
        current = _value(values, "pump_ua", name)
        results.append(current if up else -current)
    return tuple(results)


def design_ratio(trim):
    """Unit current of a trim code relative to code 7, from the leg and reference unit counts."""
    if not 0 <= trim <= 15:
        raise ValueError(f"trim code {trim} is outside 0..15")
    ratio = LEGS[trim % 4] / REFERENCE[trim // 4]
    return ratio / (LEGS[NOMINAL % 4] / REFERENCE[NOMINAL // 4])


def table_figures(ratios):
    """(worst step in %, worst deviation from the design ratio in %) of 16 measured ratios."""
    if len(ratios) != 16:
        raise ValueError(f"{len(ratios)} ratios, 16 expected")
    if min(ratios) <= 0:
        raise ValueError("a trim ratio is not positive")
    steps = [100 * (ratios[k + 1] / ratios[k] - 1) for k in range(15)]
    if min(steps) <= 0:
        raise ValueError(f"the trim is not monotonic (step {min(steps):.3g} %)")
    errors = [100 * (ratio / design_ratio(k) - 1) for k, ratio in enumerate(ratios)]
    return max(steps), max(errors, key=abs)


def trim_table(bench, mode):
    """Mean of up and down current at each of the 16 trim codes, relative to code 7, in one deck."""
    name = f"pump_trim_table_{mode}"
    static = [line for line in controls(bench.vdd, mode=mode).split("\n") if not line.startswith("vtrim")]
    # The trim bits follow one swept code, so that each dc point starts from the last solution.
    # The code sits a quarter above each integer to keep floor() clear of rounding.
    bits = [f"btrim{bit}_source trim{bit}_source 0 v = {bench.vdd:g} * "
            f"(floor(v(code) / {2 ** bit}) - 2 * floor(v(code) / {2 ** (bit + 1)}))" for bit in range(4)]
    lines = [*static, "vcode code 0 0", *bits, CELLS_BODY, "vctrl vctrl 0 {vdd/2}", ".control"]
    for direction, (up, dn) in (("up", (1, 0)), ("down", (0, 1))):
        levels = {"up": up, "upb": 1 - up, "dn": dn, "dnb": 1 - dn}
        lines += [f"alter v{net}_source dc = {level * bench.vdd:g}" for net, level in levels.items()]
        lines += ["dc vcode 0.25 15.25 1", f"let {direction} = i(vctrl) * 1e6"]
        lines += [f"let {direction}{trim} = {direction}[{trim}]" for trim in range(16)]
        lines += [f"print {direction}{trim}" for trim in range(16)]
    lines.append(".endc")
    values = measures(bench.simulate(f"customquadclock pump trim table, mode {mode}", "\n".join(lines), name))
    currents = [(_value(values, f"up{k}", name) - _value(values, f"down{k}", name)) / 2 for k in range(16)]
    if min(currents) <= 0:
        raise SimulationError(f"{name}: a trim code gives no pump current")
    return [current / currents[NOMINAL] for current in currents]


def force_step(bench, code):
    """Forced vctrl (V) into cqc_lf at the end of the gain check's first window, its error from the bias
    level (mV), and the settling times (us) to 10 mV of that final value and to 10 mV of the bias level."""
    target, start = FORCE[code], FORCE[START[code]]
    name = f"pump_force_{code}"
    vdd = bench.vdd
    sources = []
    for index, net in enumerate(("force1", "force0")):
        before, after = start[index] * vdd, target[index] * vdd
        sources.append(f"v{net}_source {net}_source 0 pwl(0 {before:g} 100n {before:g} 100.1n {after:g})")
        sources.append(f"r{net}_source {net}_source {net} 1k")
    static = "\n".join(line for line in controls(vdd).split("\n") if "force" not in line)
    end = f"{FORCE_END_US + 0.1:g}u"
    body = "\n".join([
        static, *sources, CELLS_BODY,
        "xfilter vctrl 0 cqc_lf",
        ".control",
        f"tran 2n {end}",
        f"meas tran forced find v(vctrl) at={end}",
        f"meas tran level find v({LEVEL[code]}) at={end}",
        f"let error = abs(v(vctrl) - forced) - {SETTLE_MV}e-3",
        "meas tran settled when error=0 fall=last",
        f"let reach = abs(v(vctrl) - v({LEVEL[code]})) - {SETTLE_MV}e-3",
        "meas tran reached when reach=0 fall=last",
        ".endc",
    ])
    values = measures(bench.simulate(f"customquadclock force {code}", body, name))
    forced = _value(values, "forced", name)
    error = 1e3 * (forced - _value(values, "level", name))
    settled = _value(values, "settled", name)
    reached = _value(values, "reached", name)
    return forced, error, (settled - 100e-9) * 1e6, (reached - 100e-9) * 1e6


def force_level(bench, code):
    """Forced vctrl in V into cqc_lf for code low, mid or high."""
    return force_step(bench, code)[0]


def power(bench, pd=0):
    """Supply power in uW of cqc_bias and cqc_cp, pump idle at N = 12, vctrl at vdd/2."""
    body = "\n".join([
        controls(bench.vdd, pd=pd, mode=1),
        CELLS_BODY,
        "vctrl vctrl 0 {vdd/2}",
        ".control",
        "op",
        "let power_uw = -i(vdd)*{vdd}*1e6".replace("{vdd}", f"{bench.vdd:g}"),
        "print power_uw",
        ".endc",
    ])
    values = measures(bench.simulate("customquadclock pump and bias power", body, f"pump_power_{pd}"))
    return _value(values, "power_uw", f"pump_power_{pd}")


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None):
    try:
        bench = Bench("pump", CELLS, argv)
        for mode, label in ((0, "384"), (1, "576")):
            up, down = pump_current(bench, mode)
            bench.report(f"icp_up_{label}_ua", up, "uA")
            bench.report(f"icp_dn_{label}_ua", down, "uA")
            bench.report(f"icp_mismatch_{label}_pct", 200 * (up - down) / (up + down), "%")
        for mode, label in ((0, "384"), (1, "576")):
            ratios = trim_table(bench, mode)
            for trim, ratio in enumerate(ratios):
                bench.report(f"trim_{label}_{trim}", ratio, "of code 7")
            step, error = table_figures(ratios)
            bench.report(f"trim_{label}_step_pct", step, "% worst step")
            bench.report(f"trim_{label}_error_pct", error, "% worst deviation from the table")
        worst_error, worst_settle, worst_reach = 0.0, 0.0, 0.0
        for code, label in (("low", "vlo"), ("mid", "vmid"), ("high", "vhi")):
            forced, error, settle, reach = force_step(bench, code)
            bench.report(f"{label}_v", forced, "V")
            bench.report(f"{label}_error_mv", error, "mV from the bias level")
            bench.report(f"{label}_settle_us", settle, f"us to {SETTLE_MV} mV of the final value")
            worst_error = max(worst_error, abs(error))
            worst_settle = max(worst_settle, settle)
            worst_reach = max(worst_reach, reach)
        bench.report("force_error_mv", worst_error, "mV from the bias level")
        bench.report("force_settle_us", worst_settle, f"us to {SETTLE_MV} mV of the final value")
        bench.report("force_reach_us", worst_reach, f"us to {SETTLE_MV} mV of the bias level")
        bench.report("power_uw", power(bench), "uW")
        bench.report("power_down_uw", power(bench, pd=1), "uW")
    except SimulationError as error:
        sys.exit(f"pump: {error}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    bench.report("cpu_s", usage.ru_utime + usage.ru_stime, "s of ngspice")


if __name__ == "__main__":
    main()
