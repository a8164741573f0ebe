# ----------------------------------------------------------------------------
# pfd_offset.py   Parts of the PFD bench's static offset
# ----------------------------------------------------------------------------
# Development script, outside sign-off. Each study runs the pfd bench's deck or a variant of it on
# the schematic netlists of a tree's build/xschem (this tree unless --tree is given):
#
#   python3 benches/dev/pfd_offset.py sides --corner tt                 charge of each side
#   python3 benches/dev/pfd_offset.py sides --corner tt --tie-dump      dump held at vdd/2
#   python3 benches/dev/pfd_offset.py widths --corner ss_cold --ramp 75 pump on ideal drives
#   python3 benches/dev/pfd_offset.py shifts --corner tt                one drive delayed at a time
#   python3 benches/dev/pfd_offset.py node --corner tt --node pdrain    node capacitance and conductance
#   python3 benches/dev/pfd_offset.py stages --corner ss --stages 2     reset delay of 2 inverters
import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from cqc.bench import Bench, measures                     # noqa: E402
from cqc.benches import pfd, pump                         # noqa: E402
from cqc.run import SimulationError                       # noqa: E402

CELLS = pfd.CELLS

# Steering switches by the gate that steers them into vctrl or dump
SWITCHES = {"up": ("upb", "vctrl"), "up_dump": ("up", "dump"), "dn": ("dn", "vctrl"), "dn_dump": ("dnb", "dump")}

WIDTHS_PS = (400, 150, 200, 300, 400, 500, 600, 800, 1200)
SHIFTED   = ("", "", "up", "upb", "dn", "dnb")
SHIFT     = 20e-12
SHIFT_PS  = 600
START     = 0.4e-9
QUIET     = (10e-9, 1e-9)


class StudyError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Netlist edits
# ----------------------------------------------------------------------------

def subckt(netlist, name):
    """(start, end) of one .subckt body in a netlist."""
    found = re.search(rf"(?ms)^\.subckt {name} .*?^\.ends", netlist)
    if not found:
        raise StudyError(f"no .subckt {name}")
    return found.span()


def add_to_subckt(netlist, name, lines):
    start, end = subckt(netlist, name)
    body = netlist[start:end]
    body = body[: body.rindex(".ends")] + "\n".join(lines) + "\n.ends"
    return netlist[:start] + body + netlist[end:]


def probe_switches(netlist):
    """The pump with a zero-volt source in the vctrl or dump leg of each steering switch."""
    start, end = subckt(netlist, "cqc_cp")
    body = netlist[start:end]
    sources = []
    for side, (gate, net) in SWITCHES.items():
        pattern = re.compile(rf"(?m)^(X\S+) {net} {gate} (\S+) ")
        matches = pattern.findall(body)
        if len(matches) != 1:
            raise StudyError(f"{len(matches)} switches from {net} with gate {gate}; one expected")
        body = pattern.sub(rf"\1 probe_{side} {gate} \2 ", body)
        sources.append(f"vprobe_{side} probe_{side} {net} 0")
    netlist = netlist[:start] + body + netlist[end:]
    return add_to_subckt(netlist, "cqc_cp", sources)


def tie_dump(netlist):
    """The pump with dump held at vdd/2 by a source, so the buffer's offset drops out."""
    return add_to_subckt(netlist, "cqc_cp", ["vtie_dump dump vss {vdd/2}"])


def reset_stages(netlist, count):
    """The PFD with its reset delay rebuilt as count inverters from both_n to both_n_late."""
    if count < 2 or count % 2:
        raise StudyError(f"{count} reset inverters; an even count of 2 or more keeps the polarity")
    start, end = subckt(netlist, "cqc_pfd")
    body = netlist[start:end]
    chain = re.compile(r"(?m)^X\S+ (late\d+|both_n_late) (both_n|late\d+) (vss|vdd) (vss|vdd) (sg13_lv_[np]mos) (.*)$")
    found = chain.findall(body)
    if not found:
        raise StudyError("the PFD has no reset delay from both_n to both_n_late")
    sizes = {model: rest for _, _, _, _, model, rest in found}
    if set(sizes) != {"sg13_lv_nmos", "sg13_lv_pmos"}:
        raise StudyError("the reset delay lacks an NMOS or a PMOS")
    body = chain.sub("", body)
    nets = ["both_n", *[f"late{k}" for k in range(count - 1)], "both_n_late"]
    lines = []
    for k in range(count):
        lines.append(f"Xstage{k}n {nets[k + 1]} {nets[k]} vss vss sg13_lv_nmos {sizes['sg13_lv_nmos']}")
        lines.append(f"Xstage{k}p {nets[k + 1]} {nets[k]} vdd vdd sg13_lv_pmos {sizes['sg13_lv_pmos']}")
    body = body[: body.rindex(".ends")] + "\n".join(lines) + "\n.ends"
    return netlist[:start] + body + netlist[end:]


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def side_charges(values, count):
    """{side: [charge in fC of each cycle]} from the qup0.., qdn0.. values of a log."""
    result = {}
    for side in ("up", "dn"):
        missing = [k for k in range(count) if f"q{side}{k}" not in values]
        if missing:
            raise StudyError(f"no {side} charge for cycle {missing[0]}")
        result[side] = [abs(1e15 * values[f"q{side}{k}"]) for k in range(count)]
        if not all(math.isfinite(charge) for charge in result[side]):
            raise StudyError(f"a {side} charge is not finite")
    return result


def deficit(widths_ps, charges_fc):
    """Charge (fC) below the line through the two longest pulses, width by width."""
    if len(widths_ps) != len(charges_fc) or len(widths_ps) < 3:
        raise StudyError("three or more widths, each with its charge, are needed")
    if list(widths_ps) != sorted(set(widths_ps)):
        raise StudyError("the widths must rise")
    slope = (charges_fc[-1] - charges_fc[-2]) / (widths_ps[-1] - widths_ps[-2])
    return [charges_fc[-1] + slope * (width - widths_ps[-1]) - charge for width, charge in zip(widths_ps, charges_fc)]


def shift_shares(charges_fc, current_ua, shift_ps):
    """{net: change of the side's charge over current times shift, in %} for the cycles of SHIFTED."""
    if len(charges_fc) != len(SHIFTED):
        raise StudyError(f"{len(charges_fc)} charges for {len(SHIFTED)} cycles")
    side = {"up": current_ua["up"], "upb": current_ua["up"], "dn": current_ua["dn"], "dnb": current_ua["dn"]}
    base = charges_fc[1]
    result = {}
    for net, charge in zip(SHIFTED[2:], charges_fc[2:]):
        if not side[net] > 0:
            raise StudyError(f"the {net} current is not positive")
        result[net] = 100 * abs(charge - base) / (1e-3 * side[net] * shift_ps)
    return result


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def _integrators():
    lines = ["* Each probed leg's current copied onto 1 fF, 1 V a fC"]
    for side in ("up", "dn"):
        lines += [f"fq{side} 0 q{side} v.xpump.vprobe_{side} 1", f"cq{side} q{side} 0 1f", f"rq{side} q{side} 0 1e12"]
    return lines


def _cycle_measures(refs):
    lines = []
    for k, rise in enumerate(refs):
        start = rise - pfd.WINDOW
        for side in ("up", "dn"):
            lines += [f"meas tran {side}a{k} find v(q{side}) at={start:.6e}",
                      f"meas tran {side}b{k} find v(q{side}) at={start + pfd.PERIOD:.6e}",
                      f"let q{side}{k} = ({side}b{k} - {side}a{k}) * 1e-15", f"print q{side}{k}"]
    return lines


def sides_deck(vdd):
    """The pfd bench's deck with each side's charge and the idle currents and dump offset."""
    body = pfd.deck(vdd)
    refs = [pfd.FIRST + k * pfd.PERIOD for k in range(len(pfd.OFFSETS_PS))]
    zero = refs[1]
    quiet = f"from={zero - QUIET[0]:.6e} to={zero - QUIET[1]:.6e}"
    control = [*_cycle_measures(refs),
               f"meas tran idle_up avg i(v.xpump.vprobe_up_dump) {quiet}",
               f"meas tran idle_dn avg i(v.xpump.vprobe_dn_dump) {quiet}",
               f"meas tran dump_avg avg v(xpump.dump) {quiet}",
               f"meas tran vctrl_avg avg v(vctrl) {quiet}",
               "let dump_mv = (dump_avg - vctrl_avg) * 1e3", "print dump_mv"]
    body = body.replace(".control", "\n".join(_integrators()) + "\n.control", 1)
    return body.replace(".endc", "\n".join(control) + "\n.endc")


def _drive(net, refs, widths_ps, ramp, vdd, shifted=()):
    low, high = (vdd, 0) if net.endswith("b") else (0, vdd)
    points = [f"0 {low:g}"]
    for k, (rise, width) in enumerate(zip(refs, widths_ps)):
        delay = SHIFT if k < len(shifted) and shifted[k] == net else 0
        start, end = rise + START + delay, rise + START + delay + 1e-12 * width
        points += [f"{start:.6e} {low:g}", f"{start + ramp:.6e} {high:g}", f"{end:.6e} {high:g}", f"{end + ramp:.6e} {low:g}"]
    return f"vdrive_{net} {net} 0 pwl({' '.join(points)})"


def widths_deck(vdd, ramp, widths_ps=WIDTHS_PS, shifted=()):
    """The pump of the pfd bench on ideal complementary drives, one pulse width a cycle.

    shifted names, cycle by cycle, one drive that is delayed by SHIFT at both its edges.
    """
    count = len(widths_ps)
    refs = [pfd.FIRST + k * pfd.PERIOD for k in range(count)]
    body = pfd.deck(vdd, tuple([0] * count))
    sources = [_drive(net, refs, widths_ps, ramp, vdd, shifted) for net in ("up", "upb", "dn", "dnb")]
    return body.replace("xpfd vdd 0 pd ref fb up upb dn dnb cqc_pfd", "\n".join(sources))


def node_deck(vdd, net):
    """The pump bench's static pump with vctrl at vdd/2, an AC current into one node."""
    return "\n".join([pump.controls(vdd), pump.CELLS_BODY, "vctrl vctrl 0 {vdd/2}",
                      f"iprobe 0 xpump.{net} dc 0 ac 1", ".control", "ac dec 10 1e6 1e11",
                      f"meas ac z_low find vm(xpump.{net}) at=1e6", f"meas ac z_high find vm(xpump.{net}) at=1e10",
                      ".endc"])


# ----------------------------------------------------------------------------
# Studies
# ----------------------------------------------------------------------------

def netlists(tree, cells):
    folder = Path(tree) / "build" / "xschem"
    parts = []
    for cell in cells:
        path = folder / f"{cell}.spice"
        if not path.exists():
            raise SimulationError(f"{path} is missing; run 'make netlist' in {tree}")
        parts.append(path.read_text())
    return "\n".join(parts)


def study_sides(bench):
    values = measures(bench.simulate("customquadclock PFD offset by side", sides_deck(bench.vdd), "pfd_offset_sides"))
    count = len(pfd.OFFSETS_PS)
    found = pfd.charges(values, count)
    result = pfd.figures(pfd.OFFSETS_PS[1:], found[1:])
    sides = side_charges(values, count)
    for key in ("idle_up", "idle_dn", "up_width", "dn_width", "dump_mv"):
        if key not in values:
            raise StudyError(f"no value for {key}")
    idle = {"up": abs(values["idle_up"]), "dn": abs(values["idle_dn"])}
    bench.report("static_offset_ps", result["static_offset_ps"], "ps, as the pfd bench")
    bench.report("gain_ua", result["gain_ua"], "uA, as the pfd bench")
    bench.report("dump_offset_mv", values["dump_mv"], "mV, dump - vctrl between pulses")
    for side in ("up", "dn"):
        bench.report(f"{side}_current_ua", 1e6 * idle[side], "uA into dump between pulses")
        bench.report(f"{side}_charge_fc", sides[side][1], "fC into or out of vctrl, zero cycle")
        bench.report(f"{side}_width_ps", 1e12 * values[f"{side}_width"], "ps at vdd/2, zero cycle")
        bench.report(f"{side}_effective_ps", 1e-3 * sides[side][1] / idle[side], "ps, charge over idle current")


def study_widths(bench, ramp):
    values = measures(bench.simulate("customquadclock pump on ideal drives", widths_deck(bench.vdd, ramp), "pfd_offset_widths"))
    found = pfd.charges(values, len(WIDTHS_PS))
    widths, charges = list(WIDTHS_PS[1:]), found[1:]
    for width, charge, short in zip(widths, charges, deficit(widths, charges)):
        bench.report(f"charge_{width}_fc", charge, f"fC, up and dn {width} ps")
        bench.report(f"deficit_{width}_fc", short, "fC below the long-pulse line")


def study_shifts(bench, ramp):
    widths = tuple([SHIFT_PS] * len(SHIFTED))
    body = widths_deck(bench.vdd, ramp, widths, SHIFTED)
    values = measures(bench.simulate("customquadclock pump with one drive delayed", body, "pfd_offset_shifts"))
    found = pfd.charges(values, len(SHIFTED))
    currents = {"up": 1e6 * bench_current(bench, "up"), "dn": 1e6 * bench_current(bench, "dn")}
    for net, share in shift_shares(found, currents, 1e12 * SHIFT).items():
        bench.report(f"{net}_shift_pct", share, f"% of current times {1e12 * SHIFT:.0f} ps, {net} delayed")


def bench_current(bench, side):
    """Pump current (A) of one side into vctrl at vdd/2, from the pump bench's DC deck."""
    up, down = pump.pump_current(bench, pfd.MODE)
    return 1e-6 * (up if side == "up" else down)


def study_node(bench, net):
    values = measures(bench.simulate(f"customquadclock pump node {net}", node_deck(bench.vdd, net), "pfd_offset_node"))
    for key in ("z_low", "z_high"):
        if key not in values or not values[key] > 0:
            raise StudyError(f"no impedance {key} at {net}")
    capacitance = 1 / (2 * math.pi * 1e10 * values["z_high"])
    conductance = 1 / values["z_low"]
    bench.report(f"{net}_ff", 1e15 * capacitance, "fF, from the impedance at 10 GHz")
    bench.report(f"{net}_ms", 1e3 * conductance, "mS, from the impedance at 1 MHz")
    bench.report(f"{net}_tau_ps", 1e12 * capacitance / conductance, "ps")


def study_stages(bench):
    values = measures(bench.simulate("customquadclock PFD with a changed reset delay", pfd.deck(bench.vdd), "pfd_offset_stages"))
    found = pfd.charges(values, len(pfd.OFFSETS_PS))
    result = pfd.figures(pfd.OFFSETS_PS[1:], found[1:])
    pulse = min(values.get("up_width", math.nan), values.get("dn_width", math.nan))
    if not math.isfinite(pulse):
        raise StudyError("no up or dn pulse width at zero lag")
    bench.report("pulse_ps", 1e12 * pulse, "ps, shorter of up and dn at zero lag")
    for key in ("gain_ua", "near_zero_pct", "static_offset_ps", "dead_zone_ps"):
        bench.report(key, result[key])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pfd_offset.py")
    parser.add_argument("study", choices=("sides", "widths", "shifts", "node", "stages"))
    parser.add_argument("--tree", default=str(Path(__file__).resolve().parents[2]), help="tree whose build/xschem is run")
    parser.add_argument("--tie-dump", action="store_true", help="hold dump at vdd/2")
    parser.add_argument("--ramp", type=float, default=75, help="ideal drive edge, ps from rail to rail")
    parser.add_argument("--stages", type=int, default=4, help="reset inverters of the PFD")
    parser.add_argument("--node", default="pdrain", help="pump node of the node study")
    args, rest = parser.parse_known_args(argv)
    try:
        bench = Bench(f"pfd_offset_{args.study}", pump.CELLS if args.study == "node" else CELLS, rest)
        netlist = netlists(args.tree, pump.CELLS if args.study == "node" else CELLS)
        if args.study == "sides":
            netlist = probe_switches(netlist)
        if args.tie_dump:
            netlist = tie_dump(netlist)
        if args.study == "stages":
            netlist = reset_stages(netlist, args.stages)
        bench.netlist = netlist + bench.netlist[bench.netlist.index("\n.include"):]
        bench.write()
        if args.study == "sides":
            study_sides(bench)
        elif args.study == "widths":
            study_widths(bench, 1e-12 * args.ramp)
        elif args.study == "shifts":
            study_shifts(bench, 1e-12 * args.ramp)
        elif args.study == "node":
            study_node(bench, args.node)
        else:
            study_stages(bench)
    except (SimulationError, StudyError, pfd.FigureError) as error:
        sys.exit(f"pfd_offset: {error}")


if __name__ == "__main__":
    main()
