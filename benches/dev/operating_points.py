# ----------------------------------------------------------------------------
# operating_points.py   Model bench block runs at the corner ranges' crossings
# ----------------------------------------------------------------------------
# Runs the model bench's block runs (cqc.benches.blocks.parameters, not the model figures) with
# the extracted prescaler at each combination of process (tt, ss, ff), supply (1.14, 1.20 and
# 1.26 V) and temperature (-40, 27 and 125 C), with res, cap and hbt following the process as in
# the sign-off corners. Each combination is a corner of its own, such as ss_1v14_m40, in
# build/run/operating_points/NAME, where result.json, figures.txt and parameters.json are left, and
# a combination run again moves its earlier folder to build/run/operating_points/earlier/NAME.
# A deck that falls back to ngspice's transient operating point fails its combination.
# Development script, outside sign-off:
#
#   python3 benches/dev/operating_points.py --workers 2
#   python3 benches/dev/operating_points.py --only ff_1v14_125,ss_1v14_m40 --workers 1
#   python3 benches/dev/operating_points.py --table
import argparse
import contextlib
import json
import re
import resource
import shutil
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from cqc import kit                                       # noqa: E402
from cqc.bench import Bench                               # noqa: E402
from cqc.benches import blocks                            # noqa: E402
from cqc.benches.prescaler import extracted_prescaler, fold_parallel, subckt   # noqa: E402

EXTRACTED = kit.ROOT / "build" / "extracted" / "cqc_prescaler.spice"
RUNS      = kit.ROOT / "build" / "run" / "operating_points"

PROCESSES = ("tt", "ss", "ff")
SUPPLIES  = (1.14, 1.20, 1.26)
TEMPS     = (-40, 27, 125)
MODELS    = {"tt": "typ", "ss": "wcs", "ff": "bcs"}

# Hot low-supply corners and the cold slow one first, so that failures show early
FIRST = ["ff_1v14_125", "ss_1v14_125", "ss_1v14_m40", "ff_1v20_125", "ff_1v26_125", "tt_1v14_125",
         "ss_1v20_m40", "tt_1v14_m40", "ss_1v20_125", "ff_1v14_m40"]

# Lines of an ngspice log that say why a run stopped
STOPPED = re.compile(r"(?im)^.*(error|failed|too small|singular|aborted|no convergence).*$")
FIGURE  = re.compile(r"(?m)^(\w+) = ([-+0-9.eE]+)")

# A deck whose gmin and source stepping both fail may still run on from ngspice's transient
# operating point, which is no true operating point and counts as a failure here.
FALLBACK = re.compile(r"Transient op started")


# ----------------------------------------------------------------------------
# Combinations
# ----------------------------------------------------------------------------

def name(process, vdd, temp):
    return f"{process}_{vdd:.2f}".replace(".", "v") + f"_{'m' if temp < 0 else ''}{abs(temp)}"


def combinations():
    """Every crossing as a corner entry, those most likely to fail first."""
    entries = {}
    for process in PROCESSES:
        for vdd in SUPPLIES:
            for temp in TEMPS:
                label = name(process, vdd, temp)
                models = MODELS[process]
                entries[label] = {"name": label, "process": process, "vdd": vdd, "temp": temp,
                                  "res": models, "cap": models, "hbt": models}
    order = FIRST + [label for label in entries if label not in FIRST]
    return {label: entries[label] for label in order}


# ----------------------------------------------------------------------------
# One combination
# ----------------------------------------------------------------------------

def children_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def stop_line(message):
    """The first line of the failing deck's log that says why it stopped, else the error itself."""
    found = re.search(r"see (\S+\.log)", message)
    if found and Path(found.group(1)).is_file():
        for line in Path(found.group(1)).read_text(errors="replace").splitlines():
            if STOPPED.match(line) and "warning" not in line.lower():
                return found.group(1), line.strip()
    return None, message.strip().splitlines()[0] if message.strip() else "no message"


def fallbacks(folder):
    """Logs of the folder and its temperature subfolders that fell back to the transient operating point."""
    return sorted(str(log.relative_to(folder)) for log in folder.rglob("*.log")
                  if FALLBACK.search(log.read_text(errors="replace")))


def figures(text):
    return {label: float(value) for label, value in FIGURE.findall(text)}


def run_one(label, extracted):
    # Earlier run of the combination kept aside
    folder = RUNS / label
    earlier = RUNS / "earlier" / label
    if folder.exists():
        shutil.rmtree(earlier, ignore_errors=True)
        earlier.parent.mkdir(parents=True, exist_ok=True)
        folder.rename(earlier)
    folder.mkdir(parents=True)
    result = {"name": label, "corner": kit.CROSSINGS[label], "workers": blocks.BLOCK_WORKERS,
              "started": time.strftime("%Y-%m-%d %H:%M:%S UTC", time.gmtime())}
    start, wall = children_cpu(), time.time()

    # Bench with the extraction in place of the schematic prescaler
    bench = Bench("model", blocks.CELLS, ["--corner", label, "--dir", str(folder)])
    bench.netlist = bench.netlist.replace(subckt(bench.netlist, "cqc_prescaler"), extracted)
    bench.netlist = fold_parallel(bench.netlist)
    bench.write()

    # Every combination runs its decks, rather than reading an earlier result from the store
    (kit.ROOT / "build" / "blocks" / f"{blocks._store_key(bench)}.json").unlink(missing_ok=True)

    printed = folder / "figures.txt"
    try:
        with open(printed, "w") as out, contextlib.redirect_stdout(out):
            params = blocks.parameters(bench)
        params.save(folder / "parameters.json")
        result.update(result="completed", ngspice_cpu_s=bench.blocks_cpu_s)
    except Exception as error:
        # Any error of the block runs is a result of this combination, and the next one still runs
        log, line = stop_line(f"{type(error).__name__}: {error}")
        result.update(result="failed", error=f"{type(error).__name__}: {error}", log=log, line=line)
    result["children_cpu_s"] = children_cpu() - start
    result["wall_s"] = time.time() - wall
    result["fallbacks"] = fallbacks(folder)
    if result["result"] == "completed" and result["fallbacks"]:
        log = folder / result["fallbacks"][0]
        result.update(result="transient op", log=str(log), line=FALLBACK.pattern)
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def changes(label):
    """(figure, earlier, now) of the figure that moved most against the earlier run, else None."""
    now, then = RUNS / label / "figures.txt", RUNS / "earlier" / label / "figures.txt"
    if not now.exists() or not then.exists():
        return None
    before, after = figures(then.read_text()), figures(now.read_text())
    common = [key for key in before if key in after]
    if not common:
        return None
    moved = max(common, key=lambda key: abs(after[key] - before[key]) / max(abs(before[key]), 1e-30))
    return moved, before[moved], after[moved]


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def line_of(result):
    if result["result"] == "completed":
        return f"{result['name']:<12} completed     {result['ngspice_cpu_s']:.0f} s of ngspice"
    if result["result"] == "transient op":
        return (f"{result['name']:<12} TRANSIENT OP  {', '.join(result['fallbacks'])}   "
                f"({result['ngspice_cpu_s']:.0f} s of ngspice)")
    deck = Path(result["log"]).stem if result.get("log") else "no log"
    return (f"{result['name']:<12} FAILED        {deck}: {result['line']}   "
            f"({result['children_cpu_s']:.0f} s of CPU to the failure)")


def table(labels):
    print(f"{'combination':<12} {'process':<7} {'vdd':>6} {'temp':>6}  {'result':<12} {'CPU (s)':>8}  deck")
    failed = 0
    for label in labels:
        path = RUNS / label / "result.json"
        if not path.exists():
            print(f"{label:<12} {'':<7} {'':>6} {'':>6}  {'not run':<12}")
            failed += 1
            continue
        result = json.loads(path.read_text())
        result["fallbacks"] = fallbacks(RUNS / label)
        if result["result"] == "completed" and result["fallbacks"]:
            result["result"] = "transient op"
        entry = result["corner"]
        cpu = result.get("ngspice_cpu_s", result["children_cpu_s"])
        decks = ", ".join(result.get("fallbacks", [])) or (Path(result["log"]).stem if result.get("log") else "")
        print(f"{label:<12} {entry['process']:<7} {entry['vdd']:>6.2f} {entry['temp']:>6}  "
              f"{result['result']:<12} {cpu:>8.0f}  {decks}")
        failed += result["result"] != "completed"
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="operating_points")
    parser.add_argument("--only", help="comma-separated combinations, such as ss_1v14_m40 (default all 27)")
    parser.add_argument("--workers", type=int, default=1, help="block runs side by side within a combination")
    parser.add_argument("--table", action="store_true", help="print the table of recorded results and run nothing")
    args = parser.parse_args(argv)
    entries = combinations()
    kit.CROSSINGS.update(entries)
    labels = list(entries) if not args.only else args.only.split(",")
    unknown = [label for label in labels if label not in entries]
    if unknown:
        sys.exit(f"operating_points: unknown combinations {', '.join(unknown)}")
    if args.table:
        sys.exit(1 if table(labels) else 0)

    if not EXTRACTED.is_file():
        sys.exit(f"operating_points: {EXTRACTED} is missing; build it with 'make build/extracted/cqc_prescaler.spice'")
    extracted = extracted_prescaler(EXTRACTED)
    blocks.BLOCK_WORKERS = args.workers

    failed = 0
    for label in labels:
        result = run_one(label, extracted)
        print(line_of(result), flush=True)
        moved = changes(label)
        if moved and result["result"] == "completed":
            figure, before, after = moved
            print(f"{'':<12} largest change against the earlier run: {figure} {before:.6g} to {after:.6g}", flush=True)
        failed += result["result"] != "completed"
    print()
    table(labels)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
