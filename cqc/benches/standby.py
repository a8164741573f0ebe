# ----------------------------------------------------------------------------
# standby.py   Supply current of the core in power-down
# ----------------------------------------------------------------------------
import re
import resource
import sys

from ..bench import Bench, measures
from ..core import (CELLS, OPTRAN, OPTRAN_USED, code_levels, core_line, core_ports, core_supplies, reference_drive,
                    serializer_loads)
from ..run import SimulationError

# The logic's reset codes, which hold while enable is clear and pd is set
STANDBY_CODES = {
    "pd": 1, "settle": 0, "mode": 0, "inj_en": 1, "force": 2, "fb_sel": 1, "band": 8,
    "pre_cap": 1, "pre_cur": 64, "pump_trim": 7, "samp_trim": 4,
}

# With every bias off, many nodes hang on leakage alone and the operating point needs a shunt.
# The weaker shunt is tried first, and an operating point found only by transient is refused,
# since its capacitor currents would count as supply current.
SHUNTS = (1e11, 1e10)

# Checks of the operating point. At the true points found, every node lies within microvolts of
# the rails and the supply currents balance to within a picoampere.
RAIL_TOL    = 10e-3
BALANCE_TOL = 1e-9

# The core's ground return and the bench's run through vvss, so that every current into ground
# passes a source or a solver shunt.
SUPPLIES = {"vdd": "vdd", "vss": "vss"}


class FalsePoint(SimulationError):
    """An operating point that ngspice accepted but that is not a solution."""


def standby_deck(bench, shunt, nodes, nodeset=None):
    vdd = bench.vdd
    ports = core_ports()
    levels = code_levels(ports, STANDBY_CODES)
    lines = [
        *core_supplies(vdd),
        "* metered ground return of the core and the bench",
        "vvss   vss   0 0",
        "",
        "* register outputs",
        *[f"v{net:<11} {net:<11} 0 {level * vdd:g}" for net, level in levels.items()],
        "",
        "* reference held low",
        "vref ref_source 0 0",
        *reference_drive("ref_source", "vss"),
        "",
        core_line(ports, SUPPLIES),
        "",
        *serializer_loads("vss"),
    ]
    if nodeset:
        lines += ["* the rejected point, every node inside the rails",
                  *[f".nodeset v({node})={value:.9g}" for node, value in nodeset.items()], ""]
    lines += [
        f".options rshunt={shunt:g}",
        ".control",
        OPTRAN,
        "op",
        "set width=200",
        f"print all > {nodes}",
        "let standby_ua = -i(vdd) * 1e6",
        "print standby_ua",
        ".endc",
    ]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Operating point checks
# ----------------------------------------------------------------------------

POINT_LINE = re.compile(r"^\s*(\S+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def read_point(path):
    """(node voltages, source currents) by name from ngspice's print all of an operating point."""
    if not path.exists():
        raise SimulationError(f"{path} is missing")
    # The resistors' internal branch currents (#flow) are neither node voltages nor supplies.
    voltages, currents = {}, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        found = POINT_LINE.match(line)
        if not found:
            raise SimulationError(f"{path}:{number}: not a 'name = value' line: {line.strip()[:60]}")
        name, value = found.group(1).lower(), float(found.group(2))
        if name.endswith("#branch"):
            currents[name.removesuffix("#branch")] = value
        elif "#flow(" not in name:
            voltages[name] = value
    for source in ("vdd", "vvss"):
        if source not in currents:
            raise SimulationError(f"{path}: no current of {source}")
    if not voltages:
        raise SimulationError(f"{path}: no node voltages")
    return voltages, currents


def outside_rails(voltages, vdd):
    """Nodes below vss or above vdd by more than RAIL_TOL, with their voltages."""
    return {node: value for node, value in voltages.items() if not -RAIL_TOL <= value <= vdd + RAIL_TOL}


def check_point(voltages, currents, vdd, shunt, name="standby"):
    """Raise FalsePoint unless every node lies within the rails and vdd's current is returned."""
    outside = outside_rails(voltages, vdd)
    if outside:
        node, value = max(outside.items(), key=lambda item: max(-item[1], item[1] - vdd))
        raise FalsePoint(f"{name}: node {node} at {value:.4g} V lies outside the rails 0 to {vdd:g} V "
                         f"({len(outside)} node(s) beyond {RAIL_TOL * 1e3:g} mV); not a solution")

    # Every current into ground passes a source or a shunt, so at a solution the other sources, the
    # vss return and the shunts carry vdd's current back (KCL at ground).
    returned = sum(current for source, current in currents.items() if source != "vdd")
    returned += sum(voltages.values()) / shunt
    imbalance = currents["vdd"] + returned
    if abs(imbalance) > BALANCE_TOL:
        raise FalsePoint(f"{name}: vdd supplies {-currents['vdd'] * 1e6:.4g} uA but the other sources, vss and "
                         f"the shunts return {returned * 1e6:.4g} uA ({abs(imbalance) * 1e9:.4g} nA apart); "
                         f"not a solution")


def inside_rails(voltages, vdd):
    """Every circuit node of a point, clamped to the rails, for .nodeset."""
    return {node: min(max(value, 0.0), vdd) for node, value in sorted(voltages.items()) if "#" not in node}


def shunt_bound_ua(voltages, shunt):
    """Current in uA that the shunts carry at most: every node voltage over the shunt."""
    return sum(abs(value) for value in voltages.values()) / shunt * 1e6


def standby_current(bench):
    """(supply current in uA of the IP's vdd with pd set, shunt in ohm, shunt bound in uA)."""
    for attempt, shunt in enumerate(SHUNTS):
        nodeset = None
        for again in (False, True):
            name = ("standby" if attempt == 0 else f"standby_s{attempt}") + ("_nodeset" if again else "")
            nodes = bench.folder / f"{name}_nodes.txt"
            nodes.unlink(missing_ok=True)
            log = bench.simulate(f"customquadclock core in power-down, {bench.corner}",
                                 standby_deck(bench, shunt, nodes.name, nodeset), name)
            if OPTRAN_USED.search(log):
                print(f"# {name}: operating point only by transient with a {shunt:g} ohm shunt", flush=True)
                break
            values = measures(log)
            if "standby_ua" not in values:
                raise SimulationError(f"{name}: no value for standby_ua")
            voltages, currents = read_point(nodes)
            try:
                check_point(voltages, currents, bench.vdd, shunt, name)
            except FalsePoint as error:
                # Gmin stepping has ended on such points, each with a node above vdd. Newton from the
                # same point, every node clamped to the rails, found the solution beside it.
                if again:
                    raise
                print(f"# {error}; solved again from it, every node set inside the rails", flush=True)
                nodeset = inside_rails(voltages, bench.vdd)
                continue
            return values["standby_ua"], shunt, shunt_bound_ua(voltages, shunt)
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
