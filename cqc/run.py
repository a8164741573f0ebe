# ----------------------------------------------------------------------------
# run.py   Run one plain ngspice deck at one corner
# ----------------------------------------------------------------------------
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from . import kit


class SimulationError(RuntimeError):
    pass


ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                   r"Unable to open input file|^Too (few|many) parameters", re.M)


def prepare(folder, corner):
    """A run folder with the corner's model header and the kit's start-up file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(kit.header(corner))
    (folder / ".spiceinit").write_text(kit.spiceinit())
    return folder


class SimulationStopped(SimulationError):
    """A run stopped early because its standard error showed a line that voids it."""


def ngspice(deck_text, folder, name="deck", timeout=None, stop_on=None):
    """Run deck_text in batch mode inside folder and return its log; any error raises.

    With stop_on, a pattern, the run is stopped as soon as a line of its standard error
    matches, and SimulationStopped is raised.
    """
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text.replace("$ROOT", str(kit.ROOT)))
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    environment.setdefault("SPICE_USERINIT_DIR", str(folder))
    if stop_on is None:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=timeout)
        returncode, log = done.returncode, done.stdout + done.stderr
    else:
        returncode, log, stopped = _watched(deck, folder, environment, timeout, stop_on)
        if stopped:
            (folder / f"{name}.log").write_text(log)
            raise SimulationStopped(f"{deck} stopped on '{stopped}'; see {folder / (name + '.log')}")
    (folder / f"{name}.log").write_text(log)
    if returncode != 0 or ERROR.search(log):
        found = ERROR.search(log)
        raise SimulationError(f"ngspice failed on {deck} ({found.group(0).strip() if found else f'exit {returncode}'}); see {folder / (name + '.log')}")
    return log


def _watched(deck, folder, environment, timeout, stop_on):
    """(exit code, log, matching line or None) of a run whose standard error is read as it comes.

    Standard output goes to a file, so that neither pipe can fill while the other is read.
    """
    if timeout is not None:
        raise ValueError("a watched run takes no time-out")
    with tempfile.TemporaryFile("w+", dir=folder) as output:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                   stdout=output, stderr=subprocess.PIPE, text=True)
        errors, stopped = [], None
        for line in process.stderr:
            errors.append(line)
            if stopped is None and stop_on.search(line):
                stopped = line.strip()
                process.kill()
        returncode = process.wait()
        output.seek(0)
        return returncode, output.read() + "".join(errors), stopped


def main(argv=None):
    parser = argparse.ArgumentParser(description="run a deck at a corner, with the kit's models")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", required=True, help="run folder")
    args = parser.parse_args(argv)
    folder = prepare(args.dir, args.corner)
    text = Path(args.deck).read_text()
    lines = text.split("\n")
    deck = "\n".join([lines[0], ".include header.spice", *lines[1:]])
    try:
        log = ngspice(deck, folder, Path(args.deck).stem)
    except SimulationError as error:
        sys.exit(f"run: {error}")
    print(log)


if __name__ == "__main__":
    main()
