# ----------------------------------------------------------------------------
# run.py   Run one plain ngspice deck at one corner
# ----------------------------------------------------------------------------
import argparse
import os
import re
import shutil
import subprocess
import sys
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


def ngspice(deck_text, folder, name="deck", timeout=None):
    """Run deck_text in batch mode inside folder and return its log; any error raises."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text.replace("$ROOT", str(kit.ROOT)))
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    environment.setdefault("SPICE_USERINIT_DIR", str(folder))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=timeout)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or ERROR.search(log):
        found = ERROR.search(log)
        raise SimulationError(f"ngspice failed on {deck} ({found.group(0).strip() if found else f'exit {done.returncode}'}); see {folder / (name + '.log')}")
    return log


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
