# ----------------------------------------------------------------------------
# standby.py   Supply current of the core in power-down
# ----------------------------------------------------------------------------
import re
import resource
import sys

from ..bench import Bench, measures
from ..core import CELLS, OPTRAN, OPTRAN_USED, code_levels, core_line, core_ports, core_supplies, serializer_loads
from ..run import SimulationError

# The logic's reset codes, which hold while enable is clear and pd is set
STANDBY_CODES = {
    "pd": 1, "mode": 0, "inj_en": 1, "force": 2, "fb_sel": 1, "band": 8,
    "pre_cap": 1, "pre_cur": 64, "pump_trim": 7, "samp_trim": 4,
}

# With every bias off, many nodes hang on leakage alone and the operating point needs a shunt.
# The weaker shunt is tried first, and an operating point found only by transient is refused,
# since its capacitor currents would count as supply current.
SHUNTS = (1e11, 1e10)

NODES = "standby_nodes.txt"


def standby_deck(bench, shunt):
    vdd = bench.vdd
    ports = core_ports()
    levels = code_levels(ports, STANDBY_CODES)
    return "\n".join([
        *core_supplies(vdd),
        "* register outputs",
        *[f"v{net:<11} {net:<11} 0 {level * vdd:g}" for net, level in levels.items()],
        "",
        "* reference held low through the kit buffer",
        "vref ref_pad 0 0",
        "xref ref ref_pad bench 0 sg13g2_buf_2",
        "",
        core_line(ports),
        "",
        *serializer_loads(),
        f".options rshunt={shunt:g}",
        ".control",
        OPTRAN,
        "op",
        "let standby_ua = -i(vdd) * 1e6",
        "print standby_ua",
        "set width=200",
        f"print all > {NODES}",
        ".endc",
    ])


def shunt_bound_ua(text, shunt):
    """Current in uA that the shunts carry at most: every node voltage over the shunt."""
    total = 0.0
    for name, value in re.findall(r"(?m)^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", text):
        if not name.endswith("#branch"):
            total += abs(float(value))
    return total / shunt * 1e6


def standby_current(bench):
    """(supply current in uA of the IP's vdd with pd set, shunt in ohm, shunt bound in uA)."""
    for attempt, shunt in enumerate(SHUNTS):
        name = "standby" if attempt == 0 else f"standby_s{attempt}"
        log = bench.simulate(f"customquadclock core in power-down, {bench.corner}", standby_deck(bench, shunt), name)
        if OPTRAN_USED.search(log):
            print(f"# {name}: operating point only by transient with a {shunt:g} ohm shunt", flush=True)
            continue
        values = measures(log)
        if "standby_ua" not in values:
            raise SimulationError(f"{name}: no value for standby_ua")
        nodes = bench.folder / NODES
        if not nodes.exists():
            raise SimulationError(f"{name}: {nodes} is missing")
        return values["standby_ua"], shunt, shunt_bound_ua(nodes.read_text(), shunt)
    raise SimulationError(f"standby: no operating point with any shunt; see {bench.folder / name}.log")


def standby_figures(bench):
    current, shunt, bound = standby_current(bench)
    bench.report("standby_ua", current, f"uA from vdd, core with pd set, reset codes, ref low, "
                 f"at most {bound * 1e3:.1f} nA of it through the {shunt:g} ohm solver shunts")


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None):
    try:
        bench = Bench("standby", CELLS, argv)
        standby_figures(bench)
    except SimulationError as error:
        sys.exit(f"standby: {error}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    bench.report("cpu_s", usage.ru_utime + usage.ru_stime, "s of ngspice")


if __name__ == "__main__":
    main()
