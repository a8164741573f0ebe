# ----------------------------------------------------------------------------
# flow.py   OpenROAD flow of the logic and its final figures
# ----------------------------------------------------------------------------
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .. import activity
from ..bench import children_cpu, report
from ..kit import ROOT

RUN_SCRIPT   = ROOT / "flow" / "run.sh"
POWER_SCRIPT = ROOT / "flow" / "power.tcl"
PLATFORM     = "ihp-sg13g2"
DESIGN       = "cqc_logic"
VARIANT      = "base"
CORNERS      = ("slow", "fast")
TOOLS        = ("bash", "make", "openroad", "yosys", "klayout", "iverilog", "vvp")

# Power corners: the flow's two and the typical one of the plan's budget
POWER_CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "typ":  "sg13g2_stdcell_typ_1p20V_25C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# Logic bench sources of the lock window
RTL       = sorted((ROOT / "rtl").glob("*.sv"))
TESTS     = ROOT / "tests" / "logic"
HARNESS   = TESTS / "logic_harness.sv"
WINDOW_SV = TESTS / "power_window.sv"
SCOPE     = "logic_harness.logic_under_test"


class FlowReportError(RuntimeError):
    pass


def fail(message):
    print(f"flow bench: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def number(text, path, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"{path}: {what} is not a number ({text!r})") from None
    if not math.isfinite(value) or abs(value) >= 1e20:
        raise FlowReportError(f"{path}: {what} is {text}, so nothing was timed or measured")
    return value


def one_line(pattern, text, path, what):
    """The single match of pattern; a missing, repeated or garbled line raises."""
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if len(found) != 1:
        raise FlowReportError(f"{path}: expected one line of {what}, found {len(found)}")
    return found[0]


# ----------------------------------------------------------------------------
# Report parsers
# ----------------------------------------------------------------------------

def route_violations(log_path, drc_path):
    """Violations after the last iteration of detailed routing, from the log and the DRC report."""
    log = read_text(log_path)
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise FlowReportError(f"{log_path}: detailed routing never completed")
    lines = [line.strip() for line in log.splitlines() if "Number of violations" in line]
    if not lines:
        raise FlowReportError(f"{log_path}: no 'Number of violations' line")
    counts = [re.fullmatch(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", line) for line in lines]
    if not all(counts):
        raise FlowReportError(f"{log_path}: a 'Number of violations' line cannot be read")
    last = int(counts[-1].group(1))

    listed = len(re.findall(r"^\s*violation type:", read_text(drc_path), flags=re.MULTILINE))
    if listed != last:
        raise FlowReportError(f"{drc_path} lists {listed} violations, but {log_path} ends on {last}")
    return last


def corner_slacks(path, corner):
    """Worst setup and hold slack (ns) of one corner's final timing report."""
    text = read_text(path)
    named = one_line(r"^corner (\S+)\s*$", text, path, "'corner NAME'")
    if named != corner:
        raise FlowReportError(f"{path}: holds corner {named}, not {corner}")
    setup = number(one_line(r"^worst slack max (.*?)\s*$", text, path, "'worst slack max'"), path, "setup slack")
    hold = number(one_line(r"^worst slack min (.*?)\s*$", text, path, "'worst slack min'"), path, "hold slack")
    for kind in ("max", "min"):
        if not re.search(rf"^Path Type: {kind}\s*$", text, flags=re.MULTILINE):
            raise FlowReportError(f"{path}: no {kind} path report")
    return setup, hold


def lock_power(path, corners):
    """Total power (mW) of each corner from the power report in lock."""
    text = read_text(path)
    sections = re.split(r"^corner (\S+)\s*$", text, flags=re.MULTILINE)
    found = dict(zip(sections[1::2], sections[2::2]))
    power = {}
    for corner in corners:
        if corner not in found:
            raise FlowReportError(f"{path}: no power section for corner {corner}")
        total = one_line(r"^Total\s+(.*)$", found[corner], path, f"'Total' at corner {corner}")
        fields = total.split()
        if len(fields) != 5 or not fields[4].endswith("%"):
            raise FlowReportError(f"{path}: the 'Total' line at corner {corner} cannot be read ({total!r})")
        power[corner] = 1e3 * number(fields[3], path, f"total power at corner {corner}")
    return power


def cells_and_area(path):
    """Placed cells without fillers and their area (um2), from the final cell report."""
    text = read_text(path)
    cells = number(one_line(r"^cells (.*?)\s*$", text, path, "'cells'"), path, "cell count")
    area = number(one_line(r"^area_um2 (.*?)\s*$", text, path, "'area_um2'"), path, "area")
    if cells <= 0 or cells != int(cells) or area <= 0:
        raise FlowReportError(f"{path}: {cells:g} cells of {area:g} um2 is no design")
    return int(cells), area


# ----------------------------------------------------------------------------
# Flow run
# ----------------------------------------------------------------------------

def work_folder(argv):
    parser = argparse.ArgumentParser(prog="cqc.benches.flow")
    parser.add_argument("--dir", help="flow's work folder (default build/flow)")
    args = parser.parse_args(argv)
    if "SIGNOFF_DIR" in os.environ:
        return Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    return Path(args.dir).resolve() if args.dir else ROOT / "build" / "flow"


def check_tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowReportError(f"{', '.join(missing)} not on PATH")
    home = os.environ.get("FLOW_HOME", "")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowReportError(f"FLOW_HOME={home!r} holds no OpenROAD-flow-scripts Makefile")
    if not RUN_SCRIPT.is_file():
        raise FlowReportError(f"{RUN_SCRIPT} is missing")


def run_flow(work):
    work.mkdir(parents=True, exist_ok=True)
    log = work / "run.log"
    with open(log, "w") as out:
        done = subprocess.run(["bash", str(RUN_SCRIPT), str(work)], cwd=ROOT, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = "".join(log.read_text(errors="replace").splitlines(keepends=True)[-5:])
        raise FlowReportError(f"flow/run.sh failed (exit {done.returncode}); see {log}:\n{tail}")


# ----------------------------------------------------------------------------
# Power from a simulated window in lock
# ----------------------------------------------------------------------------

def lock_window(folder):
    """VCD of the logic's lock window from the logic bench's harness, and its activity table."""
    from cocotb_tools.runner import Icarus

    # The stock runner passes -none without waves, which suppresses the
    # window's own $dumpvars, so the dump is switched back on.
    class DumpingIcarus(Icarus):
        def _test_command(self):
            return [["-vcd" if arg == "-none" else arg for arg in command] for command in super()._test_command()]

    for path in (*RTL, HARNESS, WINDOW_SV, TESTS / "test_power.py"):
        if not path.is_file():
            raise FlowReportError(f"{path} is missing")
    work = folder / "cocotb"
    vcd = folder / "lock_window.vcd"
    results = work / "cases.jsonl"
    work.mkdir(parents=True, exist_ok=True)
    results.unlink(missing_ok=True)
    vcd.unlink(missing_ok=True)
    for path in (ROOT, TESTS):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))

    runner = DumpingIcarus()
    try:
        runner.build(sources=[*RTL, HARNESS, WINDOW_SV], hdl_toplevel="logic_harness", build_dir=work / "build",
                     build_args=["-s", "power_window"], timescale=("1ps", "1fs"), always=True,
                     log_file=work / "build.log")
        runner.test(test_module="test_power", hdl_toplevel="logic_harness", build_dir=work / "build",
                    test_dir=work, results_xml=str(work / "results.xml"), log_file=work / "sim.log",
                    plusargs=[f"+power_vcd={vcd}"], extra_env={"CQC_LOGIC_RESULTS": str(results)})
    except Exception as error:
        raise FlowReportError(f"the lock window's simulation failed ({error}); see {work}") from None

    records = [json.loads(line) for line in results.read_text().splitlines()] if results.is_file() else []
    if len(records) != 1 or records[0]["verdict"] != "PASS":
        raise FlowReportError(f"the lock window's case did not pass; see {work / 'sim.log'}")
    try:
        table, seconds = activity.read_window(vcd, SCOPE)
    except activity.ActivityError as error:
        raise FlowReportError(str(error)) from None
    path = folder / "lock_window.activity"
    activity.write_table(table, path)
    return path, seconds


def power_report(path):
    """Total power (mW) and the annotated flop count of one corner's power report."""
    text = read_text(path)
    flops = number(one_line(r"^activity flops (\S+) inputs \S+ unmatched \S+\s*$", text, path, "'activity flops'"),
                   path, "annotated flops")
    if flops <= 0:
        raise FlowReportError(f"{path}: no flop carries simulated activity")
    total = one_line(r"^Total\s+(.*)$", text, path, "'Total'")
    fields = total.split()
    if len(fields) != 5 or not fields[4].endswith("%"):
        raise FlowReportError(f"{path}: the 'Total' line cannot be read ({total!r})")
    return 1e3 * number(fields[3], path, "total power")


def lock_power_simulated(work, table):
    """Power in lock (mW) at each power corner, with the window's activity on the routed layout."""
    results = work / "results" / PLATFORM / DESIGN / VARIANT
    home = os.environ.get("FLOW_HOME", "")
    power = {}
    for corner, lib in POWER_CORNERS.items():
        liberty = Path(home) / "platforms" / PLATFORM / "lib" / lib
        if not liberty.is_file():
            raise FlowReportError(f"{liberty} is missing")
        report = work / f"power_{corner}.rpt"
        env = dict(os.environ, POWER_LIB=str(liberty), POWER_RESULTS=str(results),
                   POWER_ACTIVITY=str(table), POWER_REPORT=str(report))
        with open(work / f"power_{corner}.log", "w") as out:
            done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(POWER_SCRIPT)],
                                  env=env, stdout=out, stderr=subprocess.STDOUT)
        if done.returncode != 0:
            raise FlowReportError(f"flow/power.tcl failed at {corner} (exit {done.returncode}); "
                                  f"see {work / f'power_{corner}.log'}")
        power[corner] = power_report(report)
    return power


def figures(work):
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    violations = route_violations(logs / "5_2_route.log", reports / "5_route_drc.rpt")
    slacks = {corner: corner_slacks(reports / f"6_finish_{corner}.rpt", corner) for corner in CORNERS}
    power = lock_power(reports / "6_power.rpt", CORNERS)
    cells, area = cells_and_area(reports / "6_finish_cells.rpt")
    return violations, slacks, power, cells, area


def main(argv=None):
    try:
        work = work_folder(argv)
        check_tools()
        start = children_cpu()
        run_flow(work)
        cpu = children_cpu() - start
        violations, slacks, power, cells, area = figures(work)
        table, seconds = lock_window(work / "lock_window")
        simulated = lock_power_simulated(work, table)
        cpu = children_cpu() - start
    except FlowReportError as error:
        fail(str(error))

    report("route_violations", violations, "after detailed routing")
    for corner in CORNERS:
        setup, hold = slacks[corner]
        report(f"setup_slack_{corner}_ns", setup, "ns")
        report(f"hold_slack_{corner}_ns", hold, "ns")
    report("setup_slack_ns", min(setup for setup, _ in slacks.values()), "ns, worse corner")
    report("hold_slack_ns", min(hold for _, hold in slacks.values()), "ns, worse corner")
    report("cells", cells, "placed cells, fillers excluded")
    report("area_um2", area, "um2, cells without fillers")
    window = f"activity of a {seconds * 1e6:.1f} us window in lock simulated in RTL (576 MHz mode, tt plant)"
    for corner in POWER_CORNERS:
        report(f"power_{corner}_mw", simulated[corner], f"mW in lock, {window}")
    report("power_mw", max(simulated.values()), "mW in lock, worst power corner, simulated activity")
    report("power_vectorless_mw", max(power.values()), "mW in lock, worse flow corner, OpenSTA's default activity")
    report("cpu_s", cpu, "s, whole flow, lock window and power")


if __name__ == "__main__":
    main()
