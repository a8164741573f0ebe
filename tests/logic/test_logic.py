# ----------------------------------------------------------------------------
# test_logic.py   Logic cases closed around the model's plant
# ----------------------------------------------------------------------------
import json
import os
import random
import traceback
from pathlib import Path

import cocotb
from cocotb.triggers import Event, FallingEdge, RisingEdge

from cqc import model

HERE   = Path(__file__).resolve().parent
CASES  = HERE.parent / "cases"
SEED   = 1

# ----------------------------------------------------------------------------
# Register map and codes of the logic
# ----------------------------------------------------------------------------

CONTROL, STATUS, FAILURE, BAND, PRE_CUR, PRE_CAP, PUMP_TRIM, SAMP_TRIM = range(8)
TRACK, LOW_COUNT, HIGH_COUNT, GAIN_UPPER, FB_COUNT, MON_COUNT, COUNT_UPPER, UNUSED = range(8, 16)
READ_ONLY = (STATUS, FAILURE, BAND, PRE_CUR, PRE_CAP, PUMP_TRIM, SAMP_TRIM,
             LOW_COUNT, HIGH_COUNT, GAIN_UPPER, FB_COUNT, MON_COUNT, COUNT_UPPER)
WINDOW_REGISTERS = (FB_COUNT, MON_COUNT, COUNT_UPPER)

ENABLE, MODE, AUTO_RELOCK, TRACKING, CLEAR_LOSS = 0x01, 0x02, 0x04, 0x08, 0x10
CONTROL_RESET = ENABLE | AUTO_RELOCK | TRACKING
TRACK_RESET   = 48

OFF, RESET, LOCKED, LOST, FAILED = 0, 1, 8, 9, 10
SETTLING = (1, 2, 3)
BAND_RANGE, CENTRE_NO_LOCK = 1, 4

# Cycle limits
WINDOW            = 256
CALIBRATION_LIMIT = 60000
SLIP_LIMIT        = WINDOW + 8
TRACK_UPDATES     = 100
TRACK_CYCLES      = 1024
MIDDLE_HALF       = range(32, 96)

# ----------------------------------------------------------------------------
# Plant edges and controls
# ----------------------------------------------------------------------------

SLOTS    = 8
LAST_PS  = 20833
PULSE_S  = 200e-12
EMPTY    = [sum(0xFFFF << (16 * i) for i in range(n, SLOTS)) for n in range(SLOTS + 1)]
NO_EDGES = EMPTY[0] | EMPTY[0] << 128


def edge_field(edges):
    if len(edges) > SLOTS:
        raise RuntimeError(f"{len(edges)} edges in one reference cycle, the harness holds {SLOTS}")
    word = EMPTY[len(edges)]
    for i, t in enumerate(edges):
        word |= min(max(round(t * 1e12), 0), LAST_PS) << (16 * i)
    return word


class Spacing:
    """Refuses edges closer than one harness pulse, which the harness would merge."""

    def __init__(self, name):
        self.name = name
        self.last = None

    def __call__(self, edges):
        for t in edges:
            if self.last is not None and t - self.last < PULSE_S:
                raise RuntimeError(f"{self.name} edges {(t - self.last) * 1e12:.0f} ps apart")
            self.last = t
        if self.last is not None:
            self.last -= model.PERIOD


def decode(value):
    return {
        "mode": value & 1, "band": (value >> 1) & 15, "pre_cap": (value >> 5) & 3,
        "pre_cur": (value >> 7) & 127, "inj_en": (value >> 14) & 1, "pump_trim": (value >> 15) & 15,
        "force": (value >> 19) & 3, "fb_sel": (value >> 21) & 1, "samp_trim": (value >> 22) & 7,
        "pd": (value >> 25) & 1,
    }


def settle_of(value):
    return (value >> 31) & 1


def is_locked(value):
    return (value >> 26) & 1


def state_of(value):
    return (value >> 27) & 15


class Loop:
    """The plant driven from the logic's controls, one reference cycle per rising edge of ref."""

    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.cycles = 0
        self.observed = 0
        self.last = None
        self.hook = None
        self.ever_locked = False
        self.settle_errors = 0
        self.pre_cur_changes = 0
        self._waiters = []
        self._decoded = {}
        self._task = None

    def start(self):
        self._task = cocotb.start_soon(self._run())

    def stop(self):
        if self._task is not None:
            self._task.cancel()

    async def _run(self):
        edge = RisingEdge(self.dut.ref_clk)
        observed, stimulus = self.dut.observed, self.dut.stimulus
        toggle = 0
        previous = None
        fb_spacing, mon_spacing = Spacing("fb"), Spacing("mon")
        while True:
            await edge
            value = int(observed.value)
            key = value & 0x3FFFFFF
            controls = self._decoded.get(key)
            if controls is None:
                controls = self._decoded[key] = decode(key)
            if previous is not None and is_locked(value) and controls["pre_cur"] != previous:
                self.pre_cur_changes += 1
            previous = controls["pre_cur"]

            if self.hook is not None:
                self.hook(self.plant, self.cycles)
            out = self.plant.cycle(dict(controls))
            fb_spacing(out["fb_edges"])
            mon_spacing(out["mon_edges"])
            toggle ^= 1
            stimulus.value = (edge_field(out["fb_edges"]) | edge_field(out["mon_edges"]) << 128
                              | out["early"] << 256 | out["late"] << 257 | out["slip_state"] << 258
                              | toggle << 259)

            # settle follows the state one cycle later
            if self.cycles and settle_of(value) != (state_of(self.observed) in SETTLING):
                self.settle_errors += 1
            self.cycles += 1
            self.observed = value
            self.last = out
            if is_locked(value):
                self.ever_locked = True
            for waiter in list(self._waiters):
                predicate, deadline, event = waiter
                if predicate(value) or self.cycles >= deadline:
                    event.result = self.cycles if predicate(value) else None
                    self._waiters.remove(waiter)
                    event.set()

    async def until(self, predicate, limit):
        """Cycles elapsed until predicate(observed) holds, or None after limit cycles."""
        start = self.cycles
        event = Event()
        self._waiters.append((predicate, self.cycles + limit, event))
        await event.wait()
        return None if event.result is None else event.result - start

    async def run(self, cycles):
        await self.until(lambda value: False, cycles)


class Registers:
    def __init__(self, dut):
        self.dut = dut

    async def read(self, address):
        self.dut.reg_addr.value = address
        await FallingEdge(self.dut.ref_clk)
        return int(self.dut.reg_rdata.value)

    async def write(self, address, data):
        await FallingEdge(self.dut.ref_clk)
        self.dut.reg_addr.value = address
        self.dut.reg_wdata.value = data
        self.dut.reg_we.value = 1
        await FallingEdge(self.dut.ref_clk)
        self.dut.reg_we.value = 0

    async def all(self):
        return [await self.read(address) for address in range(16)]


# ----------------------------------------------------------------------------
# Cases and checks
# ----------------------------------------------------------------------------

class Case:
    def __init__(self, name):
        self.name = name
        self.checks = 0
        self.failed = 0
        self.misses = []

    def check(self, what, passed, detail=""):
        self.checks += 1
        if not passed:
            self.failed += 1
            self.misses.append(what + (f" ({detail})" if detail else ""))
        print(f"  {self.name}: {what}: {'pass' if passed else 'FAIL'}" + (f" ({detail})" if detail else ""),
              flush=True)
        return passed

    def finish(self, cycles):
        verdict = "PASS" if self.failed == 0 and self.checks > 0 else "FAIL"
        print(f"case {self.name}: {verdict}, {self.checks} checks, {self.failed} failed, {cycles} cycles",
              flush=True)
        record = {"case": self.name, "verdict": verdict, "checks": self.checks,
                  "failed": self.failed if self.checks else 1, "cycles": cycles, "misses": self.misses}
        with open(os.environ["CQC_LOGIC_RESULTS"], "a") as results:
            results.write(json.dumps(record) + "\n")


def corner(name):
    if name == "tt":
        return model.typical()
    return model.Parameters.load(CASES / f"logic_{name}.json")


async def run_case(dut, name, body, params=None, mode=0, control=None, setup=None):
    """Reset, a new plant, then body(case, loop, registers); every exception is a failed check."""
    case = Case(name)
    params = params or model.typical()
    loop = None
    try:
        plant = model.Plant(params, mode=mode, seed=SEED)
        if setup is not None:
            setup(plant)
        loop = Loop(dut, plant)
        registers = Registers(dut)

        dut.rst_n.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.stimulus.value = NO_EDGES
        for _ in range(4):
            await RisingEdge(dut.ref_clk)
        loop.start()
        await FallingEdge(dut.ref_clk)
        dut.rst_n.value = 1

        # The bus is held in reset until the release has passed the synchroniser
        for _ in range(4):
            await RisingEdge(dut.ref_clk)

        wanted = CONTROL_RESET | (MODE if mode else 0) if control is None else control
        if wanted != CONTROL_RESET:
            await registers.write(CONTROL, wanted)
        await body(case, loop, registers, params, mode)
    except Exception as error:
        traceback.print_exc()
        case.check("runs to its end", False, f"{type(error).__name__}: {error}")
    finally:
        if loop is not None:
            loop.stop()
    case.finish(loop.cycles if loop else 0)
    assert case.failed == 0, f"{case.failed} of {case.checks} checks failed"


# ----------------------------------------------------------------------------
# Shared steps
# ----------------------------------------------------------------------------

async def calibrate(case, loop, limit=CALIBRATION_LIMIT):
    cycles = await loop.until(lambda value: is_locked(value) or state_of(value) == FAILED, limit)
    locked = cycles is not None and is_locked(loop.observed)
    case.check("locks", locked,
               f"in {cycles} cycles" if locked else f"state {state_of(loop.observed)} after {loop.cycles} cycles")
    return locked


def counts(values):
    low = values[LOW_COUNT] | (values[GAIN_UPPER] & 15) << 8
    high = values[HIGH_COUNT] | (values[GAIN_UPPER] >> 4) << 8
    return low, high


def locked_codes(plant, params, mode, cap):
    """Current codes at which the plant's prescaler locks to the VCO at N x 48 MHz."""
    vco = model.N_BY_MODE[mode] * model.F_REF
    shift = plant.injection_shift
    lock = params.lock_half[mode]
    return [code for code in range(model.PRE_CODES)
            if abs(2 * model.prescaler_free_hz(params, mode, cap, code, plant.temp) * (1 + shift) - vco) <= lock * vco]


async def check_calibration(case, loop, registers, params, mode):
    """Registers of a locked logic against the model's own choices."""
    plant = loop.plant
    values = await registers.all()
    status = values[STATUS]
    case.check("status reads locked", status & 15 == LOCKED and (status >> 4) & 1 == 1, f"status 0x{status:02x}")
    case.check("no failure code", values[FAILURE] == 0, f"code {values[FAILURE]}")

    low, high = counts(values)
    expected = model.pump_trim_for(mode, low, high)

    # fb runs asynchronous to ref through the gain check. The window starts
    # 2.6 us after the force step, when vctrl is still up to half a count away.
    scale = WINDOW / (model.N_BY_MODE[mode] * model.F_REF)
    plant_counts = [scale * plant.vco_scale * model.vco_hz(params, values[BAND], params.force_v[level], plant.temp)
                    for level in (0, 2)]
    case.check("gain counts within two of the plant's", all(abs(count - plant) < 2 for count, plant
                                                            in zip((low, high), plant_counts)),
               f"logic {low} and {high}, plant {plant_counts[0]:.1f} and {plant_counts[1]:.1f}")
    case.check("pump trim is the model's", values[PUMP_TRIM] == expected,
               f"logic {values[PUMP_TRIM]}, model {expected}, counts {low} and {high}")

    target = model.N_BY_MODE[mode] * model.F_REF
    def error(band):
        return abs(model.vco_hz(params, band, params.vdd / 2, plant.temp) * plant.vco_scale - target)
    best = min(range(model.BANDS), key=error)
    case.check("band nearest the target", error(values[BAND]) <= error(best) + target / WINDOW,
               f"logic {values[BAND]}, model {best}")

    codes = locked_codes(plant, params, mode, values[PRE_CAP])
    centre = (codes[0] + codes[-1]) // 2 if codes else None
    case.check("prescaler code at the lock range's midpoint",
               centre is not None and abs(values[PRE_CUR] - centre) <= 1,
               f"logic {values[PRE_CUR]} at cap {values[PRE_CAP]}, model range "
               + (f"{codes[0]} to {codes[-1]}" if codes else "empty"))
    case.check("prescaler code in the middle half", values[PRE_CUR] in MIDDLE_HALF, f"code {values[PRE_CUR]}")

    sample, vco_period = plant.sample_position(values[SAMP_TRIM])
    inside = vco_period - params.window_s <= sample < vco_period
    case.check("sampler window holds the phase", inside,
               f"trim {values[SAMP_TRIM]}, sample {sample * 1e12:.0f} ps of {vco_period * 1e12:.0f} ps")
    return values


async def holds_lock(case, loop, registers, windows=4):
    lost = await loop.until(lambda value: not is_locked(value), windows * WINDOW)
    status = await registers.read(STATUS)
    case.check(f"holds lock for {windows} windows", lost is None and (status >> 5) & 1 == 0,
               f"status 0x{status:02x}" + (f", lost after {lost} cycles" if lost is not None else ""))


async def locks_and_matches(case, loop, registers, params, mode):
    if not await calibrate(case, loop):
        return False
    await check_calibration(case, loop, registers, params, mode)
    await holds_lock(case, loop, registers)
    return True


# ----------------------------------------------------------------------------
# Cold start at each corner and mode
# ----------------------------------------------------------------------------

async def cold_start(case, loop, registers, params, mode):
    await locks_and_matches(case, loop, registers, params, mode)
    case.check("VCO bias filter bypassed from reset through the gain check alone", loop.settle_errors == 0
               and settle_of(loop.observed) == 0, f"{loop.settle_errors} cycles out of step")


@cocotb.test()
async def cold_start_tt_mode0(dut):
    await run_case(dut, "cold_start_tt_mode0", cold_start, corner("tt"), 0)


@cocotb.test()
async def cold_start_tt_mode1(dut):
    await run_case(dut, "cold_start_tt_mode1", cold_start, corner("tt"), 1)


@cocotb.test()
async def cold_start_ss_mode0(dut):
    await run_case(dut, "cold_start_ss_mode0", cold_start, corner("ss"), 0)


@cocotb.test()
async def cold_start_ss_mode1(dut):
    await run_case(dut, "cold_start_ss_mode1", cold_start, corner("ss"), 1)


@cocotb.test()
async def cold_start_ff_mode0(dut):
    await run_case(dut, "cold_start_ff_mode0", cold_start, corner("ff"), 0)


@cocotb.test()
async def cold_start_ff_mode1(dut):
    await run_case(dut, "cold_start_ff_mode1", cold_start, corner("ff"), 1)


# ----------------------------------------------------------------------------
# Target in an end band
# ----------------------------------------------------------------------------

def end_band(band, placement):
    """Scale every band so that the band's frequency at vdd/2 is the target over placement."""
    def setup(plant):
        params = plant.params
        target = model.N_BY_MODE[plant.mode] * model.F_REF
        plant.vco_scale = target / (placement * model.vco_hz(params, band, params.vdd / 2, plant.temp))

    async def body(case, loop, registers, params, mode):
        if await locks_and_matches(case, loop, registers, params, mode):
            chosen = await registers.read(BAND)
            case.check(f"band {band} chosen", chosen == band, f"band {chosen}")
    return setup, body


@cocotb.test()
async def target_in_lowest_band(dut):
    setup, body = end_band(0, 0.96)
    await run_case(dut, "target_in_lowest_band", body, corner("tt"), 0, setup=setup)


@cocotb.test()
async def target_in_highest_band(dut):
    setup, body = end_band(15, 1.04)
    await run_case(dut, "target_in_highest_band", body, corner("tt"), 1, setup=setup)


# ----------------------------------------------------------------------------
# Prescaler that moves when injection turns on
# ----------------------------------------------------------------------------

@cocotb.test()
async def injection_shifts_prescaler(dut):
    def setup(plant):
        plant.injection_shift = 0.05

    async def body(case, loop, registers, params, mode):
        await locks_and_matches(case, loop, registers, params, mode)

    await run_case(dut, "injection_shifts_prescaler", body, corner("tt"), 1, setup=setup)


def next_cap(shift, cap):
    """A shift that puts the midpoint outside the middle half at the default capacitor code."""
    def setup(plant):
        plant.injection_shift = shift

    async def body(case, loop, registers, params, mode):
        if await locks_and_matches(case, loop, registers, params, mode):
            chosen = await registers.read(PRE_CAP)
            case.check(f"capacitor code {cap} chosen", chosen == cap, f"code {chosen}")
    return setup, body


@cocotb.test()
async def prescaler_next_cap_up(dut):
    setup, body = next_cap(0.13, 2)
    await run_case(dut, "prescaler_next_cap_up", body, corner("tt"), 0, setup=setup)


@cocotb.test()
async def prescaler_next_cap_down(dut):
    # The typical shift in mode 1 is already -12 %, so the step must go well beyond it before the
    # locked range at code 1 reaches 127 and its midpoint passes 95 (84 to 127 at -44 %).
    setup, body = next_cap(-0.44, 0)
    await run_case(dut, "prescaler_next_cap_down", body, corner("tt"), 1, setup=setup)


# ----------------------------------------------------------------------------
# Monitor edges on the snapshot edge
# ----------------------------------------------------------------------------

@cocotb.test()
async def monitor_on_snapshot_edge(dut):
    windows = 40

    async def body(case, loop, registers, params, mode):
        if not await calibrate(case, loop):
            return
        await loop.run(2)
        edges = loop.last["mon_edges"]
        if not case.check("monitor edges seen", len(edges) == 1, f"{len(edges)} in the last cycle"):
            return

        # Each cycle the monitor edge lands 1 ps before or after ref's rising
        # edge, at random, so snapshots split it both ways.
        base = model.PERIOD - edges[0]
        generator = random.Random(SEED)

        def dither(plant, cycle):
            plant.mon_offset_s = base + generator.choice((-1e-12, 1e-12))
        loop.hook = dither

        seen = set()
        lost = None
        for _ in range(windows):
            lost = await loop.until(lambda value: not is_locked(value), WINDOW)
            if lost is not None:
                break
            seen.add(await registers.read(MON_COUNT) | (await registers.read(COUNT_UPPER) >> 4) << 8)
        case.check(f"holds lock for {windows} windows", lost is None)
        case.check("monitor count split between windows", len(seen) > 1, f"counts {sorted(seen)}")
        status = await registers.read(STATUS)
        case.check("no loss recorded", (status >> 5) & 1 == 0, f"status 0x{status:02x}")

    await run_case(dut, "monitor_on_snapshot_edge", body, corner("tt"), 0)


# ----------------------------------------------------------------------------
# Slips and a prescaler running free
# ----------------------------------------------------------------------------

async def loses_lock(case, loop, registers, event, limit=SLIP_LIMIT):
    cycles = await loop.until(lambda value: not is_locked(value), limit)
    case.check(f"{event} clears lock within one window", cycles is not None,
               f"after {cycles} cycles" if cycles is not None else f"still locked after {limit} cycles")
    status = await registers.read(STATUS)
    case.check("sticky loss bit set", (status >> 5) & 1 == 1, f"status 0x{status:02x}")
    return status


@cocotb.test()
async def loop_slip(dut):
    async def body(case, loop, registers, params, mode):
        if not await calibrate(case, loop):
            return
        await loop.run(3 * WINDOW)
        loop.plant.slip_loop()
        await loses_lock(case, loop, registers, "a loop slip")

        relocked = await loop.until(is_locked, CALIBRATION_LIMIT)
        case.check("relocks by itself", relocked is not None, f"in {relocked} cycles")
        status = await registers.read(STATUS)
        case.check("loss bit stays after relock", (status >> 5) & 1 == 1, f"status 0x{status:02x}")
        await registers.write(CONTROL, CONTROL_RESET | MODE | CLEAR_LOSS)
        status = await registers.read(STATUS)
        case.check("loss bit clears on request", (status >> 5) & 1 == 0 and (status >> 4) & 1 == 1,
                   f"status 0x{status:02x}")

    await run_case(dut, "loop_slip", body, corner("tt"), 1)


@cocotb.test()
async def prescaler_slip(dut):
    async def body(case, loop, registers, params, mode):
        if not await calibrate(case, loop):
            return
        await registers.write(CONTROL, ENABLE | TRACKING)
        await loop.run(3 * WINDOW)
        loop.plant.slip_prescaler()
        status = await loses_lock(case, loop, registers, "a prescaler slip")
        case.check("waits in the lost state without auto-relock", status & 15 == LOST, f"status 0x{status:02x}")

    await run_case(dut, "prescaler_slip", body, corner("tt"), 0)


@cocotb.test()
async def prescaler_free_near_target(dut):
    async def body(case, loop, registers, params, mode):
        if not await calibrate(case, loop):
            return
        await loop.run(3 * WINDOW)
        loop.plant.unlock_prescaler(model.N_BY_MODE[mode] * model.F_REF / 2 * 1.0005)
        await loses_lock(case, loop, registers, "an unlocked prescaler")

    await run_case(dut, "prescaler_free_near_target", body, corner("tt"), 0)


# ----------------------------------------------------------------------------
# Tracking at a fixed temperature
# ----------------------------------------------------------------------------

@cocotb.test()
async def tracking_steady(dut):
    async def body(case, loop, registers, params, mode):
        if not await calibrate(case, loop):
            return
        before = await registers.read(PRE_CUR)
        lost = await loop.until(lambda value: not is_locked(value), TRACK_UPDATES * TRACK_CYCLES)
        after = await registers.read(PRE_CUR)
        case.check(f"holds lock for {TRACK_UPDATES} tracking updates", lost is None,
                   f"lost after {lost} cycles" if lost is not None else "")
        case.check("prescaler code constant", loop.pre_cur_changes == 0 and before == after,
                   f"{loop.pre_cur_changes} changes, code {before} then {after}")

    await run_case(dut, "tracking_steady", body, corner("tt"), 1)


@cocotb.test()
async def tracking_follows_temperature(dut):
    ramp_cycles = 20000
    hold_cycles = 20 * TRACK_CYCLES

    async def body(case, loop, registers, params, mode):
        if not await calibrate(case, loop):
            return
        before = await registers.read(PRE_CUR)
        cap = await registers.read(PRE_CAP)
        start, cold = loop.cycles, loop.plant.temp

        # Tracking holds the prescaler's frequency, so the code moves against its drift
        drift = (model.prescaler_free_hz(params, mode, cap, before, model.HOT)
                 - model.prescaler_free_hz(params, mode, cap, before, cold))
        direction = "falls" if drift > 0 else "rises"

        # About 14 times the specification's ramp rate, then held hot
        def heat(plant, cycle):
            if cycle % 64 == 0:
                plant.temp = min(model.HOT, cold + (model.HOT - cold) * (cycle - start) / ramp_cycles)
        loop.hook = heat

        lost = await loop.until(lambda value: not is_locked(value), ramp_cycles + hold_cycles)
        values = await registers.all()
        case.check("holds lock through the ramp", lost is None and (values[STATUS] >> 5) & 1 == 0,
                   f"status 0x{values[STATUS]:02x}" + (f", lost after {lost} cycles" if lost is not None else ""))
        case.check(f"current code {direction} against the prescaler's drift",
                   drift != 0 and (values[PRE_CUR] - before) * drift < 0,
                   f"code {before} then {values[PRE_CUR]}, free-running drift {drift / 1e6:+.1f} MHz when hot")
        sample, vco_period = loop.plant.sample_position(values[SAMP_TRIM])
        case.check("sampler window holds the phase when hot", vco_period - params.window_s <= sample < vco_period,
                   f"sample {sample * 1e12:.0f} ps of {vco_period * 1e12:.0f} ps")

    await run_case(dut, "tracking_follows_temperature", body, corner("tt"), 0)


# ----------------------------------------------------------------------------
# Registers
# ----------------------------------------------------------------------------

@cocotb.test()
async def registers_and_bad_addresses(dut):
    async def body(case, loop, registers, params, mode):
        values = await registers.all()
        defaults = {CONTROL: CONTROL_RESET, STATUS: RESET, FAILURE: 0, BAND: 8, PRE_CUR: 64,
                    PRE_CAP: params.pre_cap[mode], PUMP_TRIM: 7, SAMP_TRIM: 4, TRACK: TRACK_RESET, UNUSED: 0}
        for address, value in defaults.items():
            case.check(f"address {address:x} reads its reset value", values[address] == value,
                       f"0x{values[address]:02x}, expected 0x{value:02x}")

        # Read and write
        for value, expected in ((0x2A, 0x2A), (0xFF, 0x3F), (TRACK_RESET, TRACK_RESET)):
            await registers.write(TRACK, value)
            read = await registers.read(TRACK)
            case.check(f"track threshold written with 0x{value:02x}", read == expected, f"reads 0x{read:02x}")
        await registers.write(CONTROL, CONTROL_RESET & ~TRACKING | CLEAR_LOSS)
        read = await registers.read(CONTROL)
        case.check("control written", read == CONTROL_RESET & ~TRACKING, f"reads 0x{read:02x}")
        await registers.write(CONTROL, CONTROL_RESET)

        # Read-only and unused addresses while locked
        if not await calibrate(case, loop):
            return
        before = await registers.all()
        for address in READ_ONLY + (UNUSED,):
            for value in (0xFF, 0x00):
                await registers.write(address, value)
        after = await registers.all()
        changed = [f"{address:x}" for address in range(16)
                   if address not in WINDOW_REGISTERS and before[address] != after[address]]
        case.check("writes to read-only and unused addresses change nothing", not changed,
                   f"changed {', '.join(changed)}" if changed else "")
        case.check("unused address reads zero", after[UNUSED] == 0, f"0x{after[UNUSED]:02x}")
        await holds_lock(case, loop, registers, 2)

        # Disable and enable
        await registers.write(CONTROL, CONTROL_RESET & ~ENABLE)
        await loop.run(2)
        status = await registers.read(STATUS)
        case.check("disabled logic powers the core down", status & 15 == OFF and decode(loop.observed)["pd"] == 1
                   and not is_locked(loop.observed), f"status 0x{status:02x}")
        await registers.write(CONTROL, CONTROL_RESET)
        await loop.run(2)
        status = await registers.read(STATUS)
        case.check("enabled logic restarts from reset", status & 15 == RESET, f"status 0x{status:02x}")

    await run_case(dut, "registers_and_bad_addresses", body, corner("tt"), 0)


# ----------------------------------------------------------------------------
# Mode change in lock
# ----------------------------------------------------------------------------

@cocotb.test()
async def mode_change_in_lock(dut):
    async def body(case, loop, registers, params, mode):
        if not await calibrate(case, loop):
            return
        await loop.run(2 * WINDOW)
        await registers.write(CONTROL, CONTROL_RESET | MODE)
        cleared = await loop.until(lambda value: not is_locked(value), 8)
        case.check("mode change clears lock at once", cleared is not None, f"after {cleared} cycles")
        status = await registers.read(STATUS)
        case.check("mode change restarts from reset", status & 15 == RESET and (status >> 5) & 1 == 0,
                   f"status 0x{status:02x}")
        case.check("mode output follows", decode(loop.observed)["mode"] == 1)
        await locks_and_matches(case, loop, registers, params, 1)

    await run_case(dut, "mode_change_in_lock", body, corner("tt"), 0)


# ----------------------------------------------------------------------------
# Calibrations that cannot succeed
# ----------------------------------------------------------------------------

def cannot_succeed(code):
    async def body(case, loop, registers, params, mode):
        cycles = await loop.until(lambda value: state_of(value) == FAILED, CALIBRATION_LIMIT)
        case.check("ends in the failure state", cycles is not None, f"after {cycles} cycles")
        await loop.run(4 * WINDOW)
        status = await registers.read(STATUS)
        failure = await registers.read(FAILURE)
        case.check("stays failed", status & 15 == FAILED, f"status 0x{status:02x}")
        case.check(f"failure code {code}", failure == code, f"code {failure}")
        case.check("never reports lock", not loop.ever_locked and (status >> 4) & 1 == 0)
    return body


@cocotb.test()
async def vco_cannot_reach_target(dut):
    def setup(plant):
        plant.vco_scale = 0.5

    await run_case(dut, "vco_cannot_reach_target", cannot_succeed(BAND_RANGE), corner("tt"), 1, setup=setup)


@cocotb.test()
async def prescaler_cannot_lock(dut):
    def setup(plant):
        plant.unlock_prescaler(0.8 * model.N_BY_MODE[0] * model.F_REF / 2)

    await run_case(dut, "prescaler_cannot_lock", cannot_succeed(CENTRE_NO_LOCK), corner("tt"), 0, setup=setup)
