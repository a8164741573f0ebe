# ----------------------------------------------------------------------------
# core.py   Deck pieces of the whole analog core
# ----------------------------------------------------------------------------
import re

from . import kit
from .run import SimulationError

CELLS = [
    "cqc_bias", "cqc_pfd", "cqc_cp", "cqc_lf", "cqc_vco_vi", "cqc_vco_stage", "cqc_d2s",
    "cqc_prescaler", "cqc_div2", "cqc_fbsel", "cqc_tspc", "cqc_mondiv", "cqc_sampler", "cqc_refbuf",
]

# Where Newton, gmin and source stepping all fail, ngspice falls back to an operating point by
# transient, by default 10 us in 100 ns steps, which on the core with the extracted prescaler ran
# for over 45 minutes of CPU. It is cut to 1 ns, and a run is stopped as soon as its log shows that
# fallback, so the loop bench's solver ladder goes on to its next setting and every run starts from
# a true operating point.
OPTRAN = "optran 1 1 1 100p 1n 0"
OPTRAN_USED = re.compile(r"Transient op started")


# ----------------------------------------------------------------------------
# Core instance and code levels
# ----------------------------------------------------------------------------

# The core's receivers' outputs at the PFD's clock inputs, where the loop compares ref and fb
PFD_REF  = "xcore.ref_pfd"
PFD_FB   = "xcore.fb_pfd"

OUTPUTS  = ("clk0", "clk90", "clk180", "clk270", "fb", "mon", "early", "late", "slip_state")
CLOCKS   = ("clk0", "clk90", "clk180", "clk270")
SUPPLIES = {"vdd": "vdd", "vss": "0"}


def subckt_ports(text, name):
    """Port names of .subckt name in a netlist text, continuation lines joined."""
    found = re.search(rf"(?im)^\.subckt\s+{name}\b([^\n]*(?:\n\+[^\n]*)*)", text)
    if not found:
        raise SimulationError(f"no .subckt {name} in the netlist")
    return re.sub(r"\n\+", " ", found.group(1)).split()


def core_ports():
    path = kit.ROOT / "spice" / "cqc_core.spice"
    if not path.exists():
        raise SimulationError(f"{path} is missing")
    return subckt_ports(path.read_text(), "cqc_core")


def bus_widths(ports):
    widths = {}
    for port in ports:
        found = re.fullmatch(r"([a-z_]+?)(\d+)", port)
        if found and port not in OUTPUTS:
            widths[found.group(1)] = max(widths.get(found.group(1), 0), int(found.group(2)) + 1)
    return widths


def code_levels(ports, codes):
    """Logic level (0 or 1) of every code input of the core, from codes by bus name.

    A bus that the core has but codes lacks, a code too wide for its bus, and a port that is
    neither a code, an output, the reference nor a supply all raise, so a changed core header
    is never connected by guess.
    """
    widths = bus_widths(ports)
    levels = {}
    for port in ports:
        if port in OUTPUTS or port in SUPPLIES or port == "ref":
            continue
        found = re.fullmatch(r"([a-z_]+?)(\d+)", port)
        bus, bit = (found.group(1), int(found.group(2))) if found and found.group(1) in widths else (port, 0)
        if bus not in codes:
            raise SimulationError(f"cqc_core port {port} has no code in the loop bench")
        width = widths.get(bus, 1)
        if not 0 <= codes[bus] < 2 ** width:
            raise SimulationError(f"code {bus} = {codes[bus]} does not fit {width} bit(s)")
        levels[port] = (codes[bus] >> bit) & 1
    return levels


def core_line(ports, supplies=SUPPLIES):
    nets = [supplies.get(port, port) for port in ports]
    return "xcore " + " ".join(nets) + " cqc_core"


# ----------------------------------------------------------------------------
# Supplies and loads
# ----------------------------------------------------------------------------

def core_supplies(vdd):
    """The hand levels and both supplies of a deck of the whole core: the IP's own, and the bench's
    for the reference buffer and the loads."""
    return [
        ".include $ROOT/spice/cqc_vco.spice",
        ".include $ROOT/spice/cqc_core.spice",
        ".include $ROOT/spice/serializer_load.spice",
        "",
        "* supplies: the IP's own, and the bench's for the reference buffer and loads",
        f"vdd    vdd   0 {vdd:g}",
        f"vbench bench 0 {vdd:g}",
        "",
    ]


def receivers(ref, fb, ground="0", supply="vdd", pd="pd"):
    """The core's two receivers in front of a lone PFD, whose clock inputs are ref_pfd and fb_pfd.
    The sampler is not in such a deck, so the reference receiver's second output is unloaded."""
    return [
        f"xref_receiver {supply} {ground} {pd} {ref} ref_pfd ref_sampler cqc_refbuf",
        f"xfb_receiver  {supply} {ground} {pd} {fb} fb_pfd fb_spare cqc_refbuf",
    ]


def reference_drive(source, ground="0"):
    """The chip's reference at the core's ref pin: a kit clock buffer and its route."""
    return [
        "* reference: the chip's clock buffer and 50 fF of route, about 250 um of Metal2,",
        "* to the core's ref pin, an edge of 180 to 350 ps that the core's receiver takes",
        f"xref ref {source} bench {ground} sg13g2_buf_2",
        f"croute ref {ground} 50f",
    ]


def serializer_loads(ground="0"):
    return ["* serializer inputs", *[f"xload_{clock} {clock} bench {ground} cqc_serializer_load" for clock in CLOCKS], ""]
