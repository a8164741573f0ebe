# ----------------------------------------------------------------------------
# prescaler.py   Centring, lock range and start of the prescaler
# ----------------------------------------------------------------------------
import argparse
import copy
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..bench import Bench, leaf, read_table
from ..kit import ROOT
from ..run import ERROR, SimulationError

CELLS = ["cqc_prescaler", "cqc_d2s", "cqc_bias", "cqc_sampler"]

INPUT_MHZ  = {0: 384.0, 1: 576.0}
CODES      = 128
CAP_CODES  = 4
CAP_START  = 1
MIDDLE     = (32, 96)
SWEEP      = (0, 32, 64, 96, 127)
LOW_CODE   = 0
TAP_AMP    = 0.35
TAP_OHM    = 2e3
STEPS      = 50

FREE_NS    = 30
FREE_LIMIT = 150
FREE_EDGES = 4
SETTLE_NS  = 15
JUDGE_NS   = 24
ACQUIRE_NS = 30
PULL_NS    = 15
RETURN_NS  = 20
CHUNK_NS   = 13
EXTENSIONS = 4
SETTLING   = 0.8
STEADY     = 0.008
JUMP       = 0.02
SLIP       = 0.5
FAR_PCT    = 25
PCT_STEP   = 1
PCT_GUESS  = {-1: 10, 1: 12}
PROBES     = 12
RECENTRE   = 2
RETRIES    = 5
PREDICTED  = 0
INJECTION  = {0: 0.9, 1: 0.86}
WINDOW_PS  = 120

# Fixed-length Point runs, judged as the first cut's bench judged them
JUDGE_FROM = 0.5
EXACT      = 1.5e-4
LOCK_STOP  = 200


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def _levels(mode, code, cap, inj_en, pd=0):
    levels = {"pd": pd, "inj_en": inj_en, "mode": mode, "cap0": cap & 1, "cap1": (cap >> 1) & 1}
    levels.update({f"cur{k}": (code >> k) & 1 for k in range(7)})
    return levels


def _control(net, level):
    """A static control input, driven through 1 kOhm like a gate output."""
    return f"v{net}_source {net}_source 0 {{{level}*vdd}}\nr{net}_source {net}_source {net} 1k"


def controls(mode, code, cap, inj_en, pd):
    """Every static control input of the prescaler bench."""
    return "\n".join(_control(net, level) for net, level in _levels(mode, code, cap, inj_en, pd).items())


# The tap's phase is frequency times time plus an offset, both held on source nodes, so that the
# input frequency can change during a paused run without a phase step.
TAP = """
vtap_frequency tap_frequency 0 {frequency}
vtap_offset    tap_offset    0 0
btap_p tap_p_source 0 v = {{vdd/2}} + {amplitude}*sin(2*pi*(v(tap_frequency)*1e6*time + v(tap_offset)))
btap_n tap_n_source 0 v = {{vdd/2}} - {amplitude}*sin(2*pi*(v(tap_frequency)*1e6*time + v(tap_offset)))
rtap_p tap_p_source tap_p {ohm:g}
rtap_n tap_n_source tap_n {ohm:g}
"""


# The prescaler has its own supply so that power counts the prescaler alone. The bias outputs that
# feed other blocks sink from stand-in diodes on a third supply. Left open, icp has only a drain on it
# and the bias's replica loop rails, so every output of the bias is loaded as in the core.
FIXED = """
vdd       vdd  0 {vdd}
vpre      vpre 0 {vdd}
vload     load 0 {vdd}
xbias     vdd 0 pd vlo vmid vhi icp ivco ipre cqc_bias
xicp      icp  icp  load load sg13_lv_pmos w=4u l=1u ng=1 m=1
xivco     ivco ivco load load sg13_lv_pmos w=4u l=1u ng=1 m=1
xinj      vdd 0 pd tap_p tap_n inj  cqc_d2s
xinjb     vdd 0 pd tap_n tap_p injb cqc_d2s
xpre      vpre 0 pd inj injb inj_en mode cap0 cap1 cur0 cur1 cur2 cur3 cur4 cur5 cur6 ipre out cqc_prescaler
xmux0     mux0_out out 0 0 vdd 0 sg13g2_mux2_1
xmux1     mux1_out 0 out 0 vdd 0 sg13g2_mux2_1
xsampler  vdd 0 0 out inj 0 0 0 0 0 early late slip_state cqc_sampler $ bypass held low, its D pin loads the bypass net in the core, not out
"""

# Search runs load out with a copy of the sampler's clock input stage instead of the whole sampler,
# whose latches cost four times the prescaler's own run time and add nothing seen from out.
SAMPLER_INPUT = """
xclock_p  clock_in out vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xclock_n  clock_in out 0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xclock_wire clock_in 0 cparasitic C=2f
"""


# The wire from out to the feedback select and the sampler, which lies outside the drawn block and so
# is not in its extraction (the core's own estimate of that wire is 8 fF)
OUT_WIRE = "xout_wire out 0 cparasitic C=10f\n"

# Nets whose extracted wiring sets the injection efficiency: the two tails that the injectors pull,
# and the injectors' gates, which are the injecting input
INJECTION_NETS = ("tail_a", "tail_b", "gate_a", "gate_b")


# Every session deck carries a shunt on every node, as the vco and loop benches do. Without one the
# whole sampler had no operating point at ss_cold (its slip flip-flop rests half open), and at ss,
# 1.14 V and -40 C neither had a search run with injection on, where several nodes are held by off
# devices' leakage alone.
SHUNT = ".options rshunt=1e10"


def fixed(sampler):
    """Supplies, bias, injectors and prescaler, out loaded by the sampler or its clock input stage."""
    deck = FIXED if sampler else (
        "\n".join(line for line in FIXED.splitlines() if not line.startswith("xsampler")) + SAMPLER_INPUT)
    return deck + OUT_WIRE


def _step_ps(fin):
    return 1e12 / fin / STEPS


# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

def prepare(bench):
    """Set up any Bench for the helpers of this module: sampler load, run count, measured edges.

    bench.injection is a first guess of half the input over the held frequency at the centred
    code, and bench.injection_factors holds it for each mode as the centring learns it.
    """
    bench.has_sampler = (ROOT / "xschem" / "cqc_sampler.sch").exists()
    bench.runs = 0
    bench.code_edges = {}
    bench.injection = float(np.mean(list(INJECTION.values())))
    bench.injection_factors = dict(INJECTION)
    bench.lock_guess = None
    bench.lock_edges = {}
    bench.centre_states = {}
    bench.start_cap = CAP_START
    bench.free_seen = {}
    return bench


def make_bench(argv=None):
    """The prescaler bench; outside signoff --extracted puts an extraction in place of the schematic."""
    parser = argparse.ArgumentParser(prog="cqc.benches.prescaler")
    parser.add_argument("--extracted", help="netlist holding the extracted cqc_prescaler (signoff extract)")
    args, _ = parser.parse_known_args(argv)
    extracted = extracted_prescaler(args.extracted) if args.extracted else None
    cells = CELLS if (ROOT / "xschem" / "cqc_sampler.sch").exists() else CELLS[:-1]
    bench = Bench("prescaler", cells, argv)
    if extracted:
        bench.netlist = bench.netlist.replace(subckt(bench.netlist, "cqc_prescaler"), extracted)
    bench.netlist = fold_parallel(bench.netlist)
    bench.write()
    return prepare(bench)


def extracted_prescaler(path):
    """The extracted cqc_prescaler of a netlist that signoff extract wrote, for runs outside signoff."""
    if "SIGNOFF_DIR" in os.environ:
        raise SimulationError("--extracted is for runs outside signoff, which hands over its own netlist")
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    extracted = subckt(path.read_text(), "cqc_prescaler")
    if not is_extracted(extracted):
        raise SimulationError(f"the cqc_prescaler of {path} holds no extracted capacitance")
    return extracted


def make_drawn_bench(argv=None):
    """The bench on the extracted prescaler that signoff hands over, with the other leaves' schematics.

    Only the sampler's input stage loads out here, so the sampler's netlist is left out.
    """
    bench = Bench("prescaler_drawn", CELLS[:1], argv)
    if not bench.signoff:
        raise SimulationError("the drawn bench runs under signoff, which hands it the extracted netlist")
    if ".subckt cqc_prescaler " not in bench.netlist.lower():
        raise SimulationError("$SIGNOFF_NETLIST holds no cqc_prescaler")
    bench.netlist = fold_parallel(bench.netlist) + "\n" + "\n".join(leaf(cell) for cell in CELLS[1:3])
    bench.write()
    bench = prepare(bench)
    bench.has_sampler = False
    return bench


def subckt(netlist, cell):
    """The text of one .subckt in a netlist, from its .subckt line to its .ends."""
    found = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends\b[^\n]*", netlist)
    if not found:
        raise SimulationError(f"the netlist holds no .subckt {cell}")
    return found.group(0)


SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def _farads(text):
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnu]?)f?", text.lower())
    if not found:
        raise SimulationError(f"unparsed capacitance '{text}' in the extraction")
    return float(found.group(1)) * SCALES[found.group(2)]


def wiring_ff(netlist, nets):
    """Extracted wiring capacitance of each net of cqc_prescaler, to ground and to other nets, in fF.

    Device capacitance is the models' and not included. A net that no capacitor touches raises.
    """
    totals = dict.fromkeys(nets, 0.0)
    for line in subckt(netlist, "cqc_prescaler").splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].lower().startswith("c"):
            continue
        for net in {fields[1], fields[2]} & set(nets):
            totals[net] += _farads(fields[3]) * 1e15
    missing = [net for net, value in totals.items() if value == 0.0]
    if missing:
        raise SimulationError(f"the extraction gives no capacitance on {', '.join(missing)}")
    return totals


def fold_parallel(netlist, cell="cqc_prescaler"):
    """The netlist with each set of identical parallel devices of cell's extraction as one device.

    Magic writes every finger of the DAC and mirror arrays as its own device, all on the same four
    nets with the same geometry. Such a set is written once with m set to its count, which gives the
    same equations with less than half the device evaluations. Lines already carrying m, and lines
    continued on the next line, are left as they are.
    """
    body = subckt(netlist, cell)
    lines = body.splitlines()
    counts, names, kept = {}, {}, []
    for index, line in enumerate(lines):
        fields = line.split()
        continued = index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+")
        foldable = (index > 0 and fields and fields[0][0] in "xX" and not continued
                    and not any(field.lower().startswith("m=") for field in fields))
        if not foldable:
            kept.append(line)
            continue
        key = tuple(fields[1:])
        if key not in counts:
            counts[key], names[key] = 0, fields[0]
            kept.append(key)
        counts[key] += 1
    folded = [item if isinstance(item, str) else
              " ".join((names[item],) + item + ((f"m={counts[item]}",) if counts[item] > 1 else ()))
              for item in kept]
    return netlist.replace(body, "\n".join(folded))


def is_extracted(netlist):
    """True when the netlist's cqc_prescaler carries extracted capacitors (the schematic has none)."""
    return any(line.split()[0].lower().startswith("c")
               for line in subckt(netlist, "cqc_prescaler").splitlines()[1:] if line.split())


def schematic_twin(bench):
    """The same bench in its own folder with the prescaler's schematic in place of its extraction."""
    twin = copy.copy(bench)
    twin.folder = Path(bench.folder) / "schematic"
    twin.folder.mkdir(parents=True, exist_ok=True)
    init = Path(bench.folder) / ".spiceinit"
    if init.exists():
        (twin.folder / ".spiceinit").write_text(init.read_text())
    twin.netlist = bench.netlist.replace(subckt(bench.netlist, "cqc_prescaler"),
                                         subckt(leaf("cqc_prescaler"), "cqc_prescaler"))
    twin.write()
    twin = prepare(twin)
    twin.has_sampler = bench.has_sampler
    return twin


# ----------------------------------------------------------------------------
# Session
# ----------------------------------------------------------------------------

class Session:
    """One ngspice process holding the prescaler deck, whose transients are paused, changed and resumed.

    Every change of the input is made at a pause, with the tap's phase kept continuous, so a search
    walks from one locked state to the next instead of starting each probe from the operating point.
    """

    def __init__(self, bench, name, sampler=False, initial=""):
        if shutil.which("ngspice") is None:
            raise SimulationError("ngspice is not on PATH")
        self.bench, self.name = bench, name
        self.folder = Path(bench.folder)
        self.sampler = sampler and bench.has_sampler
        body = "\n".join([
            fixed(self.sampler), controls(0, 0, 0, 1, 0),
            TAP.format(frequency=INPUT_MHZ[0], amplitude=TAP_AMP, ohm=TAP_OHM), initial,
            ".save v(out) v(inj) i(vpre)",
            ".options method=trap", SHUNT,
        ])
        title = f"customquadclock prescaler session {name}"
        deck = "\n".join([title, ".include models.spice", ".include cells.spice", body.strip(), ".end", ""])
        (self.folder / f"{name}.sp").write_text(deck)
        self.log_path = self.folder / f"{name}.log"
        self.log = self.log_path.open("w")
        environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        environment.setdefault("SPICE_USERINIT_DIR", str(self.folder))
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.folder, env=environment,
                                        stdin=subprocess.PIPE, stdout=self.log, stderr=subprocess.STDOUT, text=True)
        self.commands = 0
        self.checked = 0
        self.running = False
        self.table = None
        self.simulated = 0.0
        self._send()

    def _send(self, *lines):
        """Send commands and wait until ngspice has carried them out; an error in the log raises."""
        self.commands += 1
        marker = self.folder / f"{self.name}.done{self.commands}"
        marker.unlink(missing_ok=True)
        self.process.stdin.write("\n".join([*lines, f"shell touch {marker.name}", ""]))
        self.process.stdin.flush()
        while not marker.exists():
            if self.process.poll() is not None:
                raise SimulationError(f"ngspice ended during {self.name}; see {self.log_path}")
            time.sleep(0.02)
        marker.unlink()
        self.log.flush()
        text = self.log_path.read_text()
        found = ERROR.search(text, self.checked)
        self.checked = len(text)
        if found:
            raise SimulationError(f"ngspice failed in {self.name} ({found.group(0).strip()}); see {self.log_path}")

    def start(self, mode, code, cap, fin, inj_en=1, top=None):
        """A new transient from the operating point; top is the highest input it will see."""
        self.levels = _levels(mode, code, cap, inj_en)
        self.fin, self.offset = fin, 0.0
        self.step = _step_ps(top or fin)
        alters = [f"alter v{net}_source dc={level * self.bench.vdd:.6g}" for net, level in self.levels.items()]
        alters += [f"alter vtap_frequency dc={fin / 1e6:.9g}", "alter vtap_offset dc=0"]
        if self.running:
            self._send("delete all", "destroy all")
        self.simulated += self.now()
        self._send(*alters)
        self.running = False
        self.table = None

    def run_to(self, stop_ns):
        """Advance the transient to stop_ns and read its waveforms so far."""
        pause = f"stop when time > {stop_ns:.6g}n"
        if self.running:
            self._send("delete all", pause, "resume", f"wrdata {self.name}.txt v(out) v(inj) i(vpre)")
        else:
            self._send(pause, f"tran {self.step:.4g}p 5u 0 {self.step:.4g}p",
                       f"wrdata {self.name}.txt v(out) v(inj) i(vpre)")
            self.running = True
        self.table = read_table(self.folder / f"{self.name}.txt", ["out", "inj", "current"])
        if self.table["time"][-1] < stop_ns * 1e-9 * 0.999:
            raise SimulationError(f"{self.name}: run ended at {self.table['time'][-1]:.3g} s")
        return self.table

    def now(self):
        return self.table["time"][-1] if self.table is not None else 0.0

    def set_input(self, fin):
        """Change the input frequency at the present pause, with no step in the tap's phase."""
        self.offset += (self.fin - fin) * self.now()
        self.fin = fin
        self._send(f"alter vtap_frequency dc={fin / 1e6:.9g}", f"alter vtap_offset dc={self.offset:.12g}")

    def edges(self):
        threshold = self.bench.vdd / 2
        return (rising_edges(self.table["time"], self.table["out"], threshold),
                rising_edges(self.table["time"], self.table["inj"], threshold))

    def close(self, failed=False):
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        if self.process.poll() is None:
            if failed:
                self.process.kill()
            else:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
        self.process.wait()
        self.log.close()
        self.bench.runs += 1
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        print(f"# {self.name}: {cpu:.1f} s CPU, {(self.simulated + self.now()) * 1e9:.0f} ns", file=sys.stderr, flush=True)

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        self.close(failed=kind is not None)


# ----------------------------------------------------------------------------
# Waveform judgement
# ----------------------------------------------------------------------------

def rising_edges(time, value, threshold):
    """Times where value rises through threshold, interpolated."""
    above = value >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    if len(index) == 0:
        return np.array([])
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def phase_track(out_edges, inj_edges):
    """(times, slip) at the out edges, where slip counts input cycles less two per output cycle.

    The slip stays constant in lock, whatever the phase, and moves by one for each input cycle lost.
    """
    inside = out_edges[(out_edges > inj_edges[0]) & (out_edges < inj_edges[-1])] if len(inj_edges) > 1 else []
    if len(inside) < 2:
        return np.array([]), np.array([])
    cycles = np.interp(inside, inj_edges, np.arange(len(inj_edges)))
    return inside, cycles - 2 * np.arange(len(inside))


def offsets(out_edges, inj_edges, start, stop):
    """Delay of each out edge in [start, stop] after the inj edge before it, unwrapped, in s."""
    late = out_edges[(out_edges > max(start, inj_edges[0])) & (out_edges <= stop)]
    if len(late) == 0:
        return late
    previous = inj_edges[np.searchsorted(inj_edges, late) - 1]
    period = np.diff(inj_edges[inj_edges > start - 3e-9]).mean()
    # Unwrap against the input period, so a steady phase near the wrap point is not read as a slip.
    return np.unwrap((late - previous) / period * 2 * np.pi) / (2 * np.pi) * period


def judge(out_edges, inj_edges, stop, judge_from=JUDGE_FROM):
    """(locked, output frequency in Hz, mean phase of out after an inj edge in s) over the late part of a run."""
    start = stop * judge_from
    late = out_edges[out_edges > start]
    inputs = inj_edges[inj_edges > start]
    fout = 1.0 / np.diff(late).mean() if len(late) > 2 else 0.0
    if len(late) < 6 or len(inputs) < 6:
        return False, fout, float("nan")
    period_in = np.diff(inputs).mean()
    phases = offsets(out_edges, inj_edges, start, stop)
    # The injecting buffers' own bias still settles late in a run, so the output is held against the
    # measured input period rather than the source's.
    exact = abs(2 * period_in * fout - 1) < EXACT
    steady = np.ptp(phases) < 0.02 * period_in
    return bool(exact and steady), fout, float(np.mean(phases) % period_in)


@dataclass
class Locked:
    """A locked state: input (Hz), output (Hz) and phase of out after the inj rising edge (s)."""
    fin: float
    fout: float
    phase: float
    current: float


def hold(session, settle_ns=SETTLE_NS, judge_ns=JUDGE_NS, extensions=EXTENSIONS, acquire=False):
    """Run on at the present input and judge it: a Locked state, or None when not locked.

    From a locked state the slip count before the change is the reference, and a drift of SLIP
    input cycles from it counts as lost lock at once. While lock is acquired (acquire) the phase may
    move freely during settle_ns and the reference is taken after it. Lock needs the slip count to
    stay steady over the last judge_ns. From a locked state, a window whose drift has not fallen to
    SETTLING of the window before counts as unlocked, and so does a run still moving after the
    extensions.
    """
    start = session.now()
    reference = None
    if session.table is not None and not acquire:
        times, slips = phase_track(*session.edges())
        if len(slips):
            reference = slips[-1]
    free_until = start + settle_ns * 1e-9 if acquire else start
    stop = start + (settle_ns + judge_ns) * 1e-9
    previous = np.inf
    for attempt in range(extensions + 1):
        while session.now() < stop - 1e-12:
            session.run_to(min(session.now() * 1e9 + CHUNK_NS, stop * 1e9))
            times, slips = phase_track(*session.edges())
            late = slips[times > free_until]
            if not len(late):
                continue
            if reference is None:
                reference = late[0]
            if np.max(np.abs(late - reference)) >= SLIP:
                return None
        inside = times > stop - judge_ns * 1e-9
        if np.count_nonzero(inside) < 4:
            stop += judge_ns * 1e-9
            continue
        drift = abs(_drift(times[inside], slips[inside]))
        if drift >= SETTLING * previous and not acquire:
            return None
        previous = drift
        if steady(times[inside], slips[inside], judge_ns):
            out_edges, inj_edges = session.edges()
            late = out_edges[out_edges > stop - judge_ns * 1e-9]
            phase = offsets(out_edges, inj_edges, stop - judge_ns * 1e-9, stop)
            period = 1 / session.fin
            table = session.table
            mask = table["time"] > stop - judge_ns * 1e-9
            current = np.trapezoid(table["current"][mask], table["time"][mask]) / np.ptp(table["time"][mask])
            return Locked(session.fin, 1 / np.diff(late).mean(), float(np.mean(phase) % period), float(current))
        stop += judge_ns * 1e-9
    return None


def steady(times, slips, judge_ns=JUDGE_NS):
    """True when the slip count neither drifts nor jumps over the judged window.

    The drift is the slope fitted to the means of neighbouring edges, so the few picoseconds by
    which alternate output edges differ do not count against lock. STEADY over JUDGE_NS is a slip
    of 0.09 % of a 384 MHz input.
    """
    return abs(_drift(times, slips)) * judge_ns * 1e-9 < STEADY * judge_ns / JUDGE_NS and np.ptp(slips) < JUMP


def _drift(times, slips):
    """Slope of the slip count in cycles a second, fitted to the means of neighbouring edges."""
    pairs = (slips[1:] + slips[:-1]) / 2
    middles = (times[1:] + times[:-1]) / 2
    return np.polyfit(middles - middles[0], pairs, 1)[0]


def acquire(session, extensions=EXTENSIONS + 2):
    """Settle into lock at the present input from any state; a Locked state or None."""
    return hold(session, settle_ns=ACQUIRE_NS, extensions=extensions, acquire=True)


def edge_search(locked_at, inside, outside, guess, resolution, refine=None, first_step=None, max_step=None):
    """Bounded search for the lock edge between a locked and an unlocked position.

    The first probe goes to the guess, then probes walk towards the edge in doubling steps until the
    verdict changes, and bisect from there. An unlocked probe can give refine a better guess instead.
    Returns (inside, outside, last locked result), where inside is the last position measured locked.
    """
    direction = 1 if outside > inside else -1
    best, last, step = None, None, first_step or resolution
    probe = guess
    for _ in range(PROBES):
        if abs(outside - inside) <= resolution:
            break
        if probe is None or not min(inside, outside) < probe < max(inside, outside):
            probe = (inside + outside) / 2
        if resolution >= 1:
            probe = int(round(probe))
            if probe in (inside, outside):
                probe = inside + direction * resolution
        locked, result = locked_at(probe)
        if locked:
            inside, best = probe, result
        else:
            outside = probe
        better = None if locked or refine is None else refine(result)
        if better is not None and min(inside, outside) < better < max(inside, outside):
            probe, step, locked = better - direction * resolution / 2, resolution, None
        elif step and last in (None, locked):
            probe = probe + (direction if locked else -direction) * step
            step = min(2 * step, max_step or np.inf)
        else:
            step, probe = 0, None
        last = locked
    if abs(outside - inside) > resolution:
        print(f"# edge left between {inside} and {outside} after {PROBES} probes", file=sys.stderr)
    return inside, outside, best


# ----------------------------------------------------------------------------
# Free-running frequency
# ----------------------------------------------------------------------------

def kick(bench):
    """Stage A and stage B apart, a state on the ring's cycle, so a free run needs no start-up."""
    high, low = 0.9 * bench.vdd, 0.1 * bench.vdd
    return f".ic v(xpre.ap)={high:.3f} v(xpre.an)={low:.3f} v(xpre.bp)={high:.3f} v(xpre.bn)={low:.3f}"


def _frequency(session):
    """Mean output frequency over the edges after the first, run on until FREE_EDGES of them."""
    for stop in range(FREE_NS, FREE_LIMIT + 1, FREE_NS):
        session.run_to(stop)
        out_edges, _ = session.edges()
        if len(out_edges) > FREE_EDGES:
            return 1.0 / np.diff(out_edges[1:]).mean()
    return 0.0


def _free_runs(bench, mode, points, name):
    """Output frequency in Hz at each (cap, code) point of one session, injectors held on; 0 when still.

    Each point is a transient of its own from the kick, so a point gives the same frequency in
    any session. Every result is kept in bench.free_seen.
    """
    fin = INPUT_MHZ[mode] * 1e6
    frequencies = []
    with Session(bench, name, initial=kick(bench)) as session:
        for cap, code in points:
            session.start(mode, code, cap, fin, inj_en=0)
            frequencies.append(_frequency(session))
            bench.free_seen[(mode, cap, code)] = frequencies[-1]
            print(f"# free m{mode} k{cap} c{code}: {frequencies[-1] / 1e6:.3f} MHz", file=sys.stderr, flush=True)
    return np.array(frequencies)


def free_frequencies(bench, mode, cap, codes):
    """Output frequency in Hz at each code with both injectors held on (inj_en low); 0 when still."""
    return _free_runs(bench, mode, [(cap, code) for code in codes], f"free_m{mode}_k{cap}")


def free_running(bench, mode, cap):
    """Output frequency in Hz at each SWEEP code with both injectors held on (inj_en low).

    A code already run at this cap code, such as the low-code check's, is not run again.
    """
    wanted = [code for code in SWEEP if (mode, cap, code) not in bench.free_seen]
    if wanted:
        free_frequencies(bench, mode, cap, wanted)
    frequencies = np.array([bench.free_seen[(mode, cap, code)] for code in SWEEP])
    for code, frequency in zip(SWEEP, frequencies):
        if frequency <= 0:
            raise SimulationError(f"mode {mode} cap {cap} code {code}: no oscillation with injection held")
    if np.any(np.diff(frequencies) <= 0):
        raise SimulationError(f"mode {mode} cap {cap}: free-running frequency not rising with code")
    return frequencies


def low_code(bench):
    """(slowest output in Hz, its cap code) at the lowest current code over every cap code, mode 0.

    Mode 0 takes the smaller DAC currents. The output must toggle, not only the ring, since the
    monitor counts out. An output that stays still gives 0 Hz.
    """
    frequencies = _free_runs(bench, 0, [(cap, LOW_CODE) for cap in range(CAP_CODES)], "free_m0_low")
    cap = int(np.argmin(frequencies))
    return float(frequencies[cap]), cap


# ----------------------------------------------------------------------------
# Lock range and phase
# ----------------------------------------------------------------------------

class NotLocked(SimulationError):
    """No lock at the mode's input; fout is the output's mean frequency (Hz) at the end of the run."""

    def __init__(self, message, fout):
        super().__init__(message)
        self.fout = fout


def _lock(session, mode, code, cap, fin, top):
    session.start(mode, code, cap, fin, top=top)
    state = acquire(session)
    if state is None:
        out_edges, _ = session.edges()
        late = out_edges[out_edges > session.now() - JUDGE_NS * 1e-9]
        fout = 1 / np.diff(late).mean() if len(late) > 2 else 0.0
        raise NotLocked(f"mode {mode} code {code} cap {cap}: not locked at {fin / 1e6:.2f} MHz", fout)
    return state


def side_edge(bench, session, mode, code, cap, direction, guess=None, resolution=PCT_STEP):
    """(edge in % of the mode's input, last locked state) on one side, walking from lock at the input.

    direction is -1 for the low side and +1 for the high side. The side starts a transient of its
    own in the session. The edge is the last input measured locked, to resolution. An input of
    FAR_PCT that still locks is given as FAR_PCT.
    """
    fin = INPUT_MHZ[mode] * 1e6
    top = fin * (1 + FAR_PCT / 100) if direction > 0 else fin
    centre = _lock(session, mode, code, cap, fin, top)
    bench.centre_states[(mode, code, cap)] = centre

    pulled = [False]
    last_locked = [0.0]

    # After a probe outside the range the input returns to the mode's input for PULL_NS, which
    # pulls the ring back in, and then to the last input locked, so the next probe again steps
    # from a locked state. A probe near the edge reached straight from the input settles too
    # slowly to be judged.
    def locked_at(percent):
        if pulled[0]:
            session.set_input(fin)
            session.run_to(session.now() * 1e9 + PULL_NS)
            if last_locked[0]:
                session.set_input(fin * (1 + direction * last_locked[0] / 100))
                session.run_to(session.now() * 1e9 + RETURN_NS)
        session.set_input(fin * (1 + direction * percent / 100))
        state = hold(session)
        print(f"# m{mode} c{code} k{cap} {direction * percent:+.2f} %: "
              f"{'locked' if state else 'free'} at {session.now() * 1e9:.0f} ns", file=sys.stderr, flush=True)
        pulled[0] = state is None
        if state is not None:
            last_locked[0] = percent
        return state is not None, state

    # Probes inside the range cost one step each and probes outside it a pull back as well,
    # so the search starts at the expected edge rounded inwards.
    start = np.floor(guess) if guess is not None else PCT_GUESS[direction]
    start = min(max(start, resolution), FAR_PCT - resolution)
    inside, _, best = edge_search(locked_at, 0.0, float(FAR_PCT), start, resolution,
                                  first_step=resolution, max_step=4 * PCT_STEP)
    if FAR_PCT - inside <= resolution and inside != FAR_PCT:
        locked, state = locked_at(FAR_PCT)
        if locked:
            inside, best = FAR_PCT, state
    return inside, best or centre


def frequency_edges(bench, mode, code, cap, guess=None, resolution=PCT_STEP):
    """((low %, last locked state), (high %, last locked state)) of the input about the mode's input.

    guess is a (low %, high %) pair that starts each side's search. Each state is a Locked record
    whose phase is the delay of out after the inj rising edge. NotLocked is raised when the input
    itself does not lock.
    """
    guess = guess or (None, None)
    with Session(bench, f"edge_m{mode}_c{code}_k{cap}", initial=kick(bench)) as session:
        return [side_edge(bench, session, mode, code, cap, direction, guess[index], resolution)
                for index, direction in enumerate((-1, 1))]


def locked_phase(bench, mode, code, cap, fin):
    """Locked state at one input in Hz (phase in s after the inj rising edge), or None when unlocked."""
    with Session(bench, f"phase_m{mode}_c{code}_k{cap}_f{fin / 1e6:.2f}", initial=kick(bench)) as session:
        session.start(mode, code, cap, fin)
        return acquire(session)


def locked_phases(bench, mode, code, cap, percents):
    """Locked states at inputs percents (in % about the mode's input), walked in order from the input.

    A step that loses lock gives None, and the walk takes up lock again at the input before the next.
    """
    fin = INPUT_MHZ[mode] * 1e6
    top = fin * (1 + max(max(percents), 0) / 100)
    states = []
    with Session(bench, f"phases_m{mode}_c{code}_k{cap}", initial=kick(bench)) as session:
        _lock(session, mode, code, cap, fin, top)
        for percent in percents:
            session.set_input(fin * (1 + percent / 100))
            state = hold(session)
            states.append(state)
            if state is None:
                session.set_input(fin)
                if acquire(session) is None:
                    raise SimulationError(f"mode {mode} code {code} cap {cap}: lock not regained at the input")
    return states


# ----------------------------------------------------------------------------
# Centring
# ----------------------------------------------------------------------------

def cap_step(code, slack=0):
    """Cap code step (+1 or -1) towards a current code in the middle half of the DAC, 0 inside it."""
    if MIDDLE[0] - slack <= code <= MIDDLE[1] + slack:
        return 0
    return 1 if code < MIDDLE[0] else -1


def _code_at(frequencies, frequency):
    """Code whose free-running frequency is frequency, extrapolated past the ends of the sweep."""
    codes = np.array(SWEEP, dtype=float)
    if frequency <= frequencies[0]:
        slope = (frequencies[1] - frequencies[0]) / (codes[1] - codes[0])
        return codes[0] + (frequency - frequencies[0]) / slope
    if frequency >= frequencies[-1]:
        slope = (frequencies[-1] - frequencies[-2]) / (codes[-1] - codes[-2])
        return codes[-1] + (frequency - frequencies[-1]) / slope
    return float(np.interp(frequency, frequencies, codes))


def code_edges(frequencies, code, low, high):
    """(lowest, highest) locked code at the input, from the lock range low %, high % at code.

    The lock range is taken to scale with the free-running frequency, so the code whose curve lies
    a factor 1 + high/100 below code's loses lock at the input from above, and likewise below.
    A DAC end code counts as an edge when the range reaches past it, and a side that locks at
    FAR_PCT counts as ending there.
    """
    natural = float(np.interp(code, SWEEP, frequencies))
    lowest = _code_at(frequencies, natural / (1 + high / 100))
    highest = _code_at(frequencies, natural / (1 - low / 100))
    return max(int(np.ceil(lowest - 1e-9)), 0), min(int(np.floor(highest + 1e-9)), CODES - 1)


def shifted(frequencies, code, edges, new_code):
    """(low %, high %) expected at new_code from the edges at code, scaled with the free-running curve."""
    ratio = float(np.interp(new_code, SWEEP, frequencies) / np.interp(code, SWEEP, frequencies))
    low, high = edges
    return 100 * (1 - (1 - low / 100) * ratio), 100 * ((1 + high / 100) * ratio - 1)


def centre_code(bench, mode):
    """(current code, cap code, free-running curve) whose code lock range is centred on the input.

    The first code comes from the free-running curve and the mode's injection factor (half the
    input over the held frequency at the centre). The lock range there gives the code edges and
    their midpoint, where it is measured again until the midpoint lies within RECENTRE codes of
    the code measured. The search starts at the cap code where the last one ended. The last edges
    measured are kept in bench.code_edges[mode] and bench.lock_edges[mode] as (code, cap, edges).
    """
    fin = INPUT_MHZ[mode] * 1e6
    cap = bench.start_cap
    tried = set()
    while True:
        tried.add(cap)
        bench.start_cap = cap
        frequencies = free_running(bench, mode, cap)
        first = _code_at(frequencies, fin / 2 / bench.injection_factors[mode])

        # A predicted code outside the middle half moves to the next cap code before any lock run,
        # since a free-running curve costs far less than a lock range.
        step = cap_step(first, PREDICTED)
        if step:
            if 0 <= cap + step < CAP_CODES and cap + step not in tried:
                cap += step
                continue
            if not 0 <= first <= CODES - 1:
                raise SimulationError(f"mode {mode}: centre code {first:.0f} out of range at every cap code")
        code = int(round(first))
        guess, recentred = None, False
        for _ in range(RETRIES):
            try:
                edges = frequency_edges(bench, mode, code, cap, guess)
            except NotLocked as error:
                # Off the lock range altogether: move the code by a quarter of the DAC towards it.
                code = min(max(code + (CODES // 4 if error.fout < fin / 2 else -CODES // 4), 0), CODES - 1)
                print(f"# {error}, trying code {code}", file=sys.stderr, flush=True)
                continue
            (low, _), (high, _) = edges
            bench.lock_guess = (low, high)
            lowest, highest = code_edges(frequencies, code, low, high)
            centre = (lowest + highest + 1) // 2
            bench.injection_factors[mode] = fin / 2 / float(np.interp((lowest + highest) / 2, SWEEP, frequencies))
            bench.code_edges[mode] = (lowest, highest)
            bench.lock_edges[mode] = (code, cap, edges)
            print(f"# mode {mode} cap {cap} code {code}: lock {-low:+.1f} to {high:+.1f} %, "
                  f"code edges {lowest} to {highest}", file=sys.stderr, flush=True)
            # A side that still locks at FAR_PCT gives only a bound on its code edge, and that bound
            # follows the code measured, so such a midpoint is taken once and not chased. A midpoint
            # outside the middle half goes straight to the next cap code.
            if abs(centre - code) <= RECENTRE or (recentred and max(low, high) >= FAR_PCT):
                break
            step = cap_step(centre)
            if step and 0 <= cap + step < CAP_CODES and cap + step not in tried:
                code = centre
                break
            guess = shifted(frequencies, code, (low, high), centre)
            code, recentred = centre, True
        if bench.lock_edges.get(mode, (None, None))[1] != cap:
            raise SimulationError(f"mode {mode} cap {cap}: no code locks at the input")
        step = cap_step(code)
        if not step:
            return code, cap, frequencies
        if not 0 <= cap + step < CAP_CODES or cap + step in tried:
            return code, cap, frequencies
        cap += step


# ----------------------------------------------------------------------------
# Fixed runs
# ----------------------------------------------------------------------------

class Point:
    """One transient of stop_ns at a fixed input, judged over its second half (the slow reference)."""

    def __init__(self, bench, mode, code, cap, fin, stop_ns=LOCK_STOP, inj_en=1, sampler=False, initial=""):
        self.bench, self.mode, self.code, self.cap, self.fin = bench, mode, code, cap, fin
        self.stop = stop_ns * 1e-9
        tag = f"point_m{mode}_c{code}_k{cap}_f{fin / 1e6:.2f}_e{inj_en}"
        with Session(bench, tag, sampler=sampler, initial=initial) as session:
            session.start(mode, code, cap, fin, inj_en=inj_en)
            session.run_to(stop_ns)
            self.out_edges, self.inj_edges = session.edges()
            table = session.table
        late = table["time"] > self.stop * 0.6
        self.current = np.trapezoid(table["current"][late], table["time"][late]) / np.ptp(table["time"][late])
        self.locked, self.fout, self.phase = judge(self.out_edges, self.inj_edges, self.stop)
        print(f"# {tag}: {'locked' if self.locked else 'free'} at {self.fout / 1e6:.3f} MHz", file=sys.stderr, flush=True)


def common_mode_state(bench):
    """Stage A high on both sides and stage B low, the latch state of an even ring."""
    high = 0.8 * bench.vdd
    return f".ic v(xpre.ap)={high:.3f} v(xpre.an)={high:.3f} v(xpre.bp)=0 v(xpre.bn)=0"


def centre_run(bench, mode, code, cap, sampler=False):
    """Locked state at the mode's input, or None when not locked.

    With the whole sampler the run starts from the operating point, since under any initial
    condition on the ring its operating point does not converge at ss_cold. Without it the run
    starts from a kick.
    """
    fin = INPUT_MHZ[mode] * 1e6
    name = f"centre_m{mode}_c{code}_k{cap}" + ("_sampler" if sampler else "")
    with Session(bench, name, sampler=sampler, initial="" if sampler else kick(bench)) as session:
        session.start(mode, code, cap, fin)
        return acquire(session, extensions=EXTENSIONS + 4)


def _log_of(error):
    """Text of the ngspice log that a SimulationError names, or an empty string."""
    found = re.search(r"see (\S+\.log)", str(error))
    return Path(found.group(1)).read_text() if found and Path(found.group(1)).exists() else ""


def start_run(bench, mode, code, cap):
    """Locked state at the mode's input from the common-mode latch state, or None when not locked."""
    fin = INPUT_MHZ[mode] * 1e6
    with Session(bench, f"start_m{mode}_c{code}_k{cap}", initial=common_mode_state(bench)) as session:
        session.start(mode, code, cap, fin)
        return acquire(session, extensions=EXTENSIONS + 4)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def _relative(phase, reference, period):
    return (phase - reference + period / 2) % period - period / 2


def _plot(path, sweeps):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(5, 3.4))
    for mode, (cap, frequencies) in sweeps.items():
        axis.plot(SWEEP, frequencies / 1e6, "o-", label=f"mode {mode}, cap {cap}")
    axis.set_xlabel("current code")
    axis.set_ylabel("free-running output (MHz)")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def centred_edges(bench, mode):
    """Centred current and cap codes of a mode, the sweep at that cap, and the lock edges there."""
    code, cap, frequencies = centre_code(bench, mode)
    measured_code, measured_cap, edges = bench.lock_edges[mode]
    if (measured_code, measured_cap) != (code, cap):
        edges = frequency_edges(bench, mode, code, cap, bench.lock_guess)
    return code, cap, frequencies, edges


def injection_figures(bench, twin=False):
    """Extracted wiring of the tails and the injecting input, and with twin at tt the schematic's lock range."""
    if not is_extracted(bench.netlist):
        print("# the prescaler is its schematic here: no extracted capacitance, no second run",
              file=sys.stderr, flush=True)
        return
    for net, value in wiring_ff(bench.netlist, INJECTION_NETS).items():
        bench.report(f"wiring_{net}_ff", value, "fF of extracted wiring to ground and other nets")
    if not twin or bench.corner != "tt":
        return
    twin = schematic_twin(bench)
    for mode in (0, 1):
        mhz = int(INPUT_MHZ[mode])
        code, cap, _, ((low, _), (high, _)) = centred_edges(twin, mode)
        bench.report(f"schematic_code_{mhz}", code)
        bench.report(f"schematic_cap_{mhz}", cap)
        bench.report(f"schematic_lock_{mhz}_pct", min(low, high),
                     f"% on the schematic (-{low:g} / +{high:g} %), beside lock_{mhz}_pct on the extraction")


def drawn(argv=None):
    """Lock range of the extracted layout about the centred input, in both modes."""
    bench = make_drawn_bench(argv)
    sides = []
    for mode in (0, 1):
        mhz = int(INPUT_MHZ[mode])
        code, cap, _, ((low, _), (high, _)) = centred_edges(bench, mode)
        bench.report(f"code_{mhz}", code)
        bench.report(f"cap_{mhz}", cap)
        bench.report(f"lock_{mhz}_low_pct", low, "%")
        bench.report(f"lock_{mhz}_high_pct", high, "%")
        sides += [low, high]
    bench.report("lock_min_pct", min(sides), "%, the smaller side of the worse mode")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    bench.report("cpu_s", cpu, f"s CPU of {bench.runs} ngspice runs")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cqc.benches.prescaler")
    parser.add_argument("--plot", help="PNG of free-running frequency against code")
    parser.add_argument("--drawn", action="store_true", help="lock range of the extracted layout only")
    parser.add_argument("--twin", action="store_true", help="at tt also centre the schematic beside the extraction")
    args, _ = parser.parse_known_args(argv)
    if args.drawn:
        return drawn(argv)
    bench = make_bench(argv)
    sweeps = {}
    lsb = []
    start = False

    # Lowest code
    slowest, slowest_cap = low_code(bench)
    bench.report("low_code_ok", 1 if slowest > 0 else 0,
                 f"slowest {slowest / 1e6:.1f} MHz at code {LOW_CODE}, cap {slowest_cap}, mode 0, injection held")

    for mode in (0, 1):
        mhz = int(INPUT_MHZ[mode])
        period = 1e-6 / INPUT_MHZ[mode]
        # Lock range at the centred code
        code, cap, frequencies, ((low, low_state), (high, high_state)) = centred_edges(bench, mode)
        sweeps[mode] = (cap, frequencies)

        # The 576 MHz centre carries the whole sampler and gives the power. The start from the
        # common-mode latch state is a run of its own with the sampler's input stage as the load,
        # because with the whole sampler an operating point under that state does not converge
        # at ss_cold. The 384 MHz centre is the edge runs' own first lock.
        if mode == 1:
            try:
                centre = centre_run(bench, mode, code, cap, sampler=True)
            except SimulationError as error:
                if "operating point" not in _log_of(error):
                    raise
                # The whole sampler's own operating point has failed at ss_cold, so the centre falls
                # back to the sampler's input stage as the load, and says so.
                print(f"# whole sampler: no operating point ({error}); centre run with its input stage",
                      file=sys.stderr, flush=True)
                centre = centre_run(bench, mode, code, cap)
            start = start_run(bench, mode, code, cap) is not None
        else:
            centre = bench.centre_states.get((mode, code, cap))
        if centre is None:
            raise SimulationError(f"mode {mode}: not locked at the centred code {code}")

        # Phases relative to the centre, so none wraps around the input period
        edge_phases = [_relative(state.phase, centre.phase, period) for state in (low_state, high_state)]
        span = max(edge_phases + [0.0]) - min(edge_phases + [0.0])
        middle = (centre.phase + sum(edge_phases) / 2) % period

        bench.report(f"code_{mhz}", code)
        bench.report(f"cap_{mhz}", cap)
        bench.report(f"lock_{mhz}_low_pct", low, "%")
        bench.report(f"lock_{mhz}_high_pct", high, "%")
        bench.report(f"lock_{mhz}_pct", min(low, high), "%")
        bench.report(f"phase_centre_{mhz}_ps", centre.phase * 1e12, "ps after the inj rising edge")
        bench.report(f"phase_span_{mhz}_ps", span * 1e12, "ps")
        bench.report(f"window_{mhz}_low_ps", (middle - WINDOW_PS * 1e-12 / 2) * 1e12, "ps")
        bench.report(f"window_{mhz}_high_ps", (middle + WINDOW_PS * 1e-12 / 2) * 1e12, "ps")
        if mode == 1:
            bench.report("power_uw", abs(centre.current) * bench.vdd * 1e6, "uW")

        segment = min(max(int(np.searchsorted(SWEEP, code, side="right")) - 1, 0), len(SWEEP) - 2)
        slope = (frequencies[segment + 1] - frequencies[segment]) / (SWEEP[segment + 1] - SWEEP[segment])
        lsb.append(100 * slope / np.interp(code, SWEEP, frequencies))

    bench.report("lsb_pct", max(lsb), "%")
    bench.report("start_cm_ok", 1 if start else 0)
    injection_figures(bench, args.twin)

    if args.plot:
        _plot(args.plot, sweeps)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    bench.report("cpu_s", cpu, f"s CPU of {bench.runs} ngspice runs")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimulationError as error:
        sys.exit(f"prescaler: {error}")
