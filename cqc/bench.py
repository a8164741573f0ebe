# ----------------------------------------------------------------------------
# bench.py   Run folder, models and cells for a command bench
# ----------------------------------------------------------------------------
import argparse
import os
import re
import resource
from pathlib import Path

from . import kit, measure, run


class Bench:
    """One bench at one corner: under signoff its folder, header and cells are given, else built here."""

    def __init__(self, name, cells, argv=None):
        parser = argparse.ArgumentParser(prog=f"cqc.benches.{name}")
        parser.add_argument("--corner", default="tt")
        parser.add_argument("--dir", help="run folder (default build/run/NAME/CORNER)")
        args, _ = parser.parse_known_args(argv)
        self.name = name
        self.signoff = "SIGNOFF_DIR" in os.environ
        if self.signoff:
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        else:
            self.corner = args.corner
            self.folder = Path(args.dir or kit.ROOT / "build" / "run" / name / self.corner)
            self.folder.mkdir(parents=True, exist_ok=True)
            (self.folder / ".spiceinit").write_text(kit.spiceinit())
            self.header = kit.header(self.corner)
            self.netlist = "\n".join(leaf(cell) for cell in cells)
            entry = kit.corner(self.corner)
            self.vdd, self.temp = float(entry["vdd"]), float(entry["temp"])
        # The kit's cell netlist is always included, since benches load blocks with kit cells that no
        # leaf uses. Cells that signoff has already written out are then defined twice, and ngspice
        # keeps the first definition of each.
        if "sg13g2_stdcell.spice" not in self.netlist:
            stdcells = kit.pdk_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
            self.netlist += f"\n.include {stdcells}\n"
        self.write()

    def write(self):
        """The models and cells that every deck of the run folder includes."""
        (self.folder / "models.spice").write_text(self.header)
        (self.folder / "cells.spice").write_text(self.netlist)

    def simulate(self, title, body, name, stop_on=None):
        """Run one deck: title line, models, cells, the project's hand levels, then body."""
        deck = "\n".join([title, ".include models.spice", ".include cells.spice", body.strip(), ".end", ""])
        return run.ngspice(deck, self.folder, name, stop_on=stop_on)

    def report(self, name, value, unit=""):
        report(name, value, unit)


def report(name, value, unit=""):
    """One figure as signoff reads it: name = number, then its unit after a $."""
    print(f"{name} = {value:.6g}" + (f"   $ {unit}" if unit else ""), flush=True)


def children_cpu():
    """CPU seconds of the child processes waited for so far."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def leaf(cell):
    """The xschem netlist of one leaf cell, built by make netlist."""
    path = kit.ROOT / "build" / "xschem" / f"{cell}.spice"
    if not path.exists():
        raise run.SimulationError(f"{path} is missing; run 'make netlist' first")
    return path.read_text()


def read_table(path, names):
    """Columns of an ngspice wrdata file, which repeats the time before each vector."""
    try:
        return measure.read_wrdata(path, names)
    except ValueError as error:
        raise run.SimulationError(str(error)) from None


def measures(log):
    """name = value pairs of .meas lines; a failed measure raises."""
    failed = re.findall(r"(?im)^\s*(?:error: measure\s+(\S+)|.*meas\w*\s+\w+\s+(\S+).*failed!)", log)
    if failed:
        raise run.SimulationError(f"measure failed: {', '.join(a or b for a, b in failed)}")
    return {name.lower(): float(value) for name, value in re.findall(r"(?m)^(\w+)\s+=\s+([-+0-9.eE]+)", log)}
