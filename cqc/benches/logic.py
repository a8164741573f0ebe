# ----------------------------------------------------------------------------
# logic.py   Reset test and closed-loop cocotb bench of the logic
# ----------------------------------------------------------------------------
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from ..bench import children_cpu, report
from ..kit import ROOT

RTL      = sorted((ROOT / "rtl").glob("*.sv"))
TESTS    = ROOT / "tests" / "logic"
HARNESS  = TESTS / "logic_harness.sv"
RESET_TB = TESTS / "logic_reset_tb.sv"
MODULE   = "test_logic"
TOOLS    = ("iverilog", "vvp")

# The logic consumes the slip detector's output of this cell
SAMPLER      = "cqc_sampler"
SAMPLER_PORT = "slip_state"


class BenchError(RuntimeError):
    pass


def fail(message):
    print(f"logic bench: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

def folder_and_netlist(argv):
    """Run folder, and under signoff the sampler's ports from $SIGNOFF_NETLIST."""
    parser = argparse.ArgumentParser(prog="cqc.benches.logic")
    parser.add_argument("--dir", help="run folder (default build/run/logic)")
    args = parser.parse_args(argv)

    if "SIGNOFF_DIR" not in os.environ:
        folder = Path(args.dir).resolve() if args.dir else ROOT / "build" / "run" / "logic"
        folder.mkdir(parents=True, exist_ok=True)
        return folder, None

    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path or not Path(path).is_file():
        raise BenchError(f"$SIGNOFF_NETLIST is not set or not a file ({path!r})")
    found = re.search(rf"(?im)^\s*\.subckt\s+{SAMPLER}\b([^\n]*(?:\n\+[^\n]*)*)", Path(path).read_text())
    if found is None:
        raise BenchError(f"{path} holds no .subckt {SAMPLER}")
    ports = found.group(1).replace("\n+", " ").split()
    if SAMPLER_PORT not in ports:
        raise BenchError(f"{SAMPLER} in {path} has no port {SAMPLER_PORT} (ports: {' '.join(ports)})")
    return folder, ports


def check_tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"{', '.join(missing)} not on PATH")
    if not RTL:
        raise BenchError(f"no SystemVerilog under {ROOT / 'rtl'}")
    for path in (HARNESS, RESET_TB, TESTS / f"{MODULE}.py"):
        if not path.is_file():
            raise BenchError(f"{path} is missing")


# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------

def reset_test(folder):
    """Unknown outputs after a reset in the middle of activity, from Icarus."""
    work = folder / "reset"
    work.mkdir(parents=True, exist_ok=True)
    image = work / "logic_reset.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "logic_reset_tb",
                            str(RESET_TB), *map(str, RTL)], capture_output=True, text=True)
    (work / "iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed on the reset test; see {work / 'iverilog.log'}")

    run = subprocess.run(["vvp", "-n", str(image)], cwd=work, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (work / "vvp.log").write_text(log)
    counted = re.findall(r"(?m)^unknown_outputs = (\d+)\s*$", log)
    if run.returncode != 0 or len(counted) != 1:
        raise BenchError(f"the reset test did not finish (exit {run.returncode}); see {work / 'vvp.log'}")
    for line in re.findall(r"(?m)^unknown output: .*$", log):
        print(line, flush=True)
    return int(counted[0])


# ----------------------------------------------------------------------------
# Closed-loop bench
# ----------------------------------------------------------------------------

def case_names():
    text = (TESTS / f"{MODULE}.py").read_text()
    return re.findall(r"(?m)^@cocotb\.test\(\)\s*\nasync def (\w+)\(", text)


def cocotb_bench(folder):
    """Failed checks over every case; a case that never reported counts as a crash."""
    from cocotb_tools.runner import get_runner

    work = folder / "cocotb"
    results = work / "cases.jsonl"
    work.mkdir(parents=True, exist_ok=True)
    results.unlink(missing_ok=True)
    for path in (ROOT, TESTS):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))

    runner = get_runner("icarus")
    try:
        runner.build(sources=[*RTL, HARNESS], hdl_toplevel="logic_harness", build_dir=work / "build",
                     timescale=("1ps", "1fs"), always=True, log_file=work / "build.log")
        runner.test(test_module=MODULE, hdl_toplevel="logic_harness", build_dir=work / "build",
                    test_dir=work, results_xml=str(work / "results.xml"), log_file=work / "sim.log",
                    extra_env={"CQC_LOGIC_RESULTS": str(results)})
    except Exception as error:
        raise BenchError(f"the cocotb run failed ({error}); see {work}") from None

    if not results.is_file():
        raise BenchError(f"no case reported; see {work / 'sim.log'}")
    records = [json.loads(line) for line in results.read_text().splitlines() if line.strip()]
    reported = {record["case"]: record for record in records}
    missing = [name for name in case_names() if name not in reported]
    if missing:
        raise BenchError(f"cases never reported: {', '.join(missing)}; see {work / 'sim.log'}")

    failures = 0
    for record in records:
        print(f"case {record['case']}: {record['verdict']}, {record['checks']} checks, "
              f"{record['failed']} failed, {record['cycles']} cycles", flush=True)
        for miss in record["misses"]:
            print(f"  miss: {miss}", flush=True)
        failures += record["failed"]
    return failures, sum(record["cycles"] for record in records)


def main(argv=None):
    try:
        folder, ports = folder_and_netlist(argv)
        check_tools()
        if ports is not None:
            print(f"{SAMPLER} ports: {' '.join(ports)}", flush=True)
        start = children_cpu()
        unknown = reset_test(folder)
        report("unknown_outputs", unknown)
        failures, cycles = cocotb_bench(folder)
    except BenchError as error:
        fail(str(error))
    report("failures", failures)
    report("cycles", cycles, "reference cycles, all cases")
    report("cpu_s", children_cpu() - start, "s, Icarus and cocotb")


if __name__ == "__main__":
    main()
