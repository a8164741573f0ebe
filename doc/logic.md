# customquadclock logic

The logic calibrates the analog core at start-up and then watches it in lock.
It runs on the 48 MHz reference, with a start-up sequencer, edge counters in the fb and monitor clock domains, a lock detector fed by the sampler's slip detector, drift tracking of the prescaler and a small register block.
It is synthesisable SystemVerilog in `rtl/`, one block a file, with `cqc_logic` at the top.

## 1 Design

The sequencer steps through reset, band search, gain check, loop closure through the bypass divider, prescaler centring, sampler trim and the swap to the prescaler, and then stays in lock with tracking running.
Every measurement counts fb or monitor edges over a window of 256 reference cycles.
The counters run free in their own clock domains as 12-bit Gray codes, and the reference domain takes a snapshot of both every 256 cycles, so a window's count is the difference of two snapshots.

The following table lists the blocks.

| file                   | block                                                              |
|------------------------|--------------------------------------------------------------------|
| `cqc_logic.sv`         | top, reset and sampler synchronisers, counters, sequencer, registers |
| `cqc_reset_sync.sv`    | asynchronous reset with release synchronised to a clock            |
| `cqc_sync.sv`          | two-flop synchroniser for early, late and slip_state               |
| `cqc_gray_counter.sv`  | free-running edge counter with Gray output, in the fb or mon domain |
| `cqc_window.sv`        | window timer, Gray synchronisers, snapshots and window counts      |
| `cqc_trim_select.sv`   | pump trim from the gain check's counts                             |
| `cqc_sequencer.sv`     | sequencer, lock detector and tracking                              |
| `cqc_registers.sv`     | register block and read multiplexer                                |

Yosys (`read_slang rtl/*.sv --top cqc_logic; synth -top cqc_logic; check -assert`) maps the logic to 3869 generic cells, 455 of them flip-flops, with no latch and no problem reported by `check`.

## 2 Ports

The logic has the ports below. The register bus is synchronous to ref.
Two ports are renamed from the plan's signals, because ref and force are SystemVerilog keywords. The reference is `ref_clk` and the force code is `force_level`.

| port             | dir | meaning                                                   |
|------------------|-----|-----------------------------------------------------------|
| ref_clk          | in  | 48 MHz reference                                          |
| rst_n            | in  | asynchronous reset, active low, released on ref's edge    |
| reg_addr[3:0]    | in  | register address                                          |
| reg_wdata[7:0]   | in  | write data                                                |
| reg_we           | in  | write enable, taken on ref's rising edge                  |
| reg_rdata[7:0]   | out | read data of reg_addr, combinational                      |
| locked           | out | lock indicator                                            |
| mode             | out | 0 for N = 8, 1 for N = 12                                 |
| band[3:0]        | out | VCO band                                                  |
| pre_cap[1:0]     | out | prescaler capacitor code                                  |
| pre_cur[6:0]     | out | prescaler current code                                    |
| inj_en           | out | injection from the taps, held at 1                        |
| pump_trim[3:0]   | out | pump trim code                                            |
| force_level[1:0] | out | {force1, force0}: 0 off, 1 low, 2 mid, 3 high             |
| fb_sel           | out | 0 normal, 1 bypass                                        |
| samp_trim[2:0]   | out | sampler delay trim                                        |
| pd               | out | power-down of the core, 1 while the logic is disabled     |
| settle           | out | VCO bias filter bypass, 1 in reset, band search, gain check |
| fb               | in  | loop divider output, a clock of its own                   |
| mon              | in  | monitor divider output, a clock of its own                |
| early, late      | in  | sampler decisions, retimed to ref by the core             |
| slip_state       | in  | slip detector level                                       |

## 3 Registers

The register block holds sixteen addresses of eight bits.
A write to a read-only or unused address changes nothing, and an unused address reads zero.
Writes are ignored for two reference cycles after rst_n rises, while the release passes the reset synchroniser.

| address | name        | access     | reset | content                                                        |
|---------|-------------|------------|-------|----------------------------------------------------------------|
| 0x0     | CONTROL     | read/write | 0x0D  | bit 0 enable, 1 mode, 2 auto-relock, 3 tracking, 4 clear loss  |
| 0x1     | STATUS      | read       | 0x01  | bits 3:0 state, 4 locked, 5 sticky loss                        |
| 0x2     | FAILURE     | read       | 0x00  | bits 3:0 failure code                                          |
| 0x3     | BAND        | read       | 0x08  | bits 3:0 band                                                  |
| 0x4     | PRE_CUR     | read       | 0x40  | bits 6:0 prescaler current code                                |
| 0x5     | PRE_CAP     | read       | 0x01  | bits 1:0 prescaler capacitor code                              |
| 0x6     | PUMP_TRIM   | read       | 0x07  | bits 3:0 pump trim                                             |
| 0x7     | SAMP_TRIM   | read       | 0x04  | bits 2:0 sampler trim                                          |
| 0x8     | TRACK       | read/write | 0x30  | bits 5:0 decision threshold, 48 of 64 after reset              |
| 0x9     | LOW_COUNT   | read       | 0x00  | bits 7:0 of the gain check's fb count at low force             |
| 0xA     | HIGH_COUNT  | read       | 0x00  | bits 7:0 of the gain check's fb count at high force            |
| 0xB     | GAIN_UPPER  | read       | 0x00  | bits 3:0 low count 11:8, bits 7:4 high count 11:8              |
| 0xC     | FB_COUNT    | read       | 0x00  | bits 7:0 of the last window's fb count                         |
| 0xD     | MON_COUNT   | read       | 0x00  | bits 7:0 of the last window's monitor count                    |
| 0xE     | COUNT_UPPER | read       | 0x00  | bits 3:0 fb count 11:8, bits 7:4 monitor count 11:8            |
| 0xF     | none        | read       | 0x00  | reads zero                                                     |

Writing a 1 to CONTROL bit 4 clears the sticky loss bit, and the bit reads 0. A loss in the same cycle wins over the clear.
A write that changes the mode bit restarts calibration from reset. Clearing enable holds the sequencer off with pd set, and setting it again starts from reset.
The window counts change at every snapshot, so the lower and upper parts can straddle one.

## 4 Counting windows

The fb and monitor counters count rising edges in their own clock domains and are reset through synchronisers clocked by their own edges.
Their Gray codes cross into the reference domain through two flip-flops each.
The fb code is sampled on the falling edge of ref. In lock every fb edge lies within a fraction of a nanosecond of ref's rising edge, so the sample is half a cycle from any fb edge and the fb count is exact.
The monitor code is sampled on the rising edge. A monitor edge that meets the sample moves one count between neighbouring windows and never accumulates.

A code change is followed by a window restart, which places the next snapshot 128 cycles (2.7 us) later and discards the window in progress.
The following window of 256 cycles is the measurement, so a measurement takes 384 cycles (8 us), and every count starts at least 2 us after a force change.
In lock the windows run back to back without restarts.

## 5 Sequencer

The sequencer's steps, in order, are given below with the state code that STATUS shows. The other states are 0 (disabled), 9 (lost without auto-relock) and 10 (failed).

| state | step         | action                                                                                                   | exit                                                                                   | failure |
|-------|--------------|----------------------------------------------------------------------------------------------------------|----------------------------------------------------------------------------------------|---------|
| 1     | reset        | band 8, pre_cap 1, pre_cur 64, pump trim 7, force mid, fb_sel bypass, inj_en 1, samp_trim 4, pd 0         | 1024 cycles                                                                            |         |
| 2     | band search  | successive approximation of the band at mid force, keeping a trial whose fb count is 256 or less        | the nearer of the kept band and the next band up                                       |         |
| 3     | gain check   | fb counts at low and then high force, trim by the rule of the pump trim table                            | counts bracket 256 and the trim is in range                                            | 1, 2    |
| 4     | close        | force off                                                                                                | fb count exactly 256 in two consecutive windows                                        | 3       |
| 5     | centring     | search of the current code on the monitor count, then both lock edges by bisection                       | midpoint of the edges in codes 32 to 95, else the next capacitor code                  | 4, 5    |
| 6     | sampler trim | each trim in turn, 16 cycles to settle and 64 decisions                                                  | middle of the trims that hold the phase                                                | 6       |
| 7     | swap         | fb_sel normal                                                                                            | two consecutive windows with the lock checks of section 6 met                          | 7       |
| 8     | locked       | lock checks every cycle and window, tracking every 1024 cycles                                          | a loss, to reset with auto-relock or to state 9 without                                |         |

The last rejected trial of the band search is always the kept band plus one, so both neighbours of the crossing have been counted when the search ends, and the nearer count to 256 wins, ties going to the lower band.
When no trial is kept, band 0 is counted as well.
The gain check fails the band (code 1) when the low count exceeds 256 or the high count is below it, so an end band fails only when its counts do not bracket the target.

The pump trim is the code k (0 to 15) that minimises |RQ[k]·D − 256·D0|, where D is the high count minus the low count, D0 is 105 for N = 8 and 70 for N = 12, and ties go to the lower code.
RQ[k] is round(256·r[k]) of the pump trim table, which gives 167, 178, 189, 200, 213, 228, 242, 256, 273, 291, 309, 328, 341, 364, 387 and 410.
D of zero or less, or a code at either end that is still more than 256·D0/16 away, fails the gain check (code 2). One code is tried each cycle.

Centring classes each monitor count c against 32N. It is slow below 32N − 1, fast above 32N + 1, and locked otherwise.
A successive approximation over the 7-bit current code stops at the first locked code. When every code is slow the next capacitor code down (a faster ring) is tried, and when code 1 is fast code 0 is counted, whose fast count moves to the next capacitor code up.
Each edge is then found by bisection between an unlocked and a locked code, so the last code and its neighbour have both been counted. An end code counts as an edge when it is locked.
A midpoint below 32 moves to the next capacitor code up and one above 95 to the next code down. Each capacitor code is tried once.

A trim holds the phase when more than the TRACK threshold of its 64 decisions are neither early nor late.

The following table gives the failure codes. A failure stops the sequencer in state 10 with the code in FAILURE, and lock is never reported. The failure state is left by a mode change or by clearing and setting enable.

| code | step         | cause                                                                                |
|------|--------------|--------------------------------------------------------------------------------------|
| 1    | band search  | the chosen band's low and high force counts do not bracket 256                       |
| 2    | gain check   | D of zero or less, or the best trim at an end of the table more than 256·D0/16 away |
| 3    | close        | no two consecutive exact fb windows within 16 windows                                |
| 4    | centring     | no locked current code at any capacitor code reached                                 |
| 5    | centring     | the midpoint outside codes 32 to 95 at every capacitor code reached                  |
| 6    | sampler trim | no trim holds the phase                                                              |
| 7    | swap         | no two consecutive good windows within 16 windows                                    |

## 6 Lock, loss and tracking

Lock is checked from the swap on.
The fb total since lock must equal exactly 256 counts a window, and the monitor total must stay within one count of 32N a window.
Each reference cycle must also hold exactly one fb edge between two falling edges of ref, because a loop slip that the loop pulls back within a window leaves the window's total unchanged.
A prescaler slip of one VCO cycle moves neither total by a whole count, so any change of slip_state from its level at lock clears lock as well.
Tracking at a current-code limit clears lock too.

A loss clears locked, sets the sticky loss bit and restarts from reset when auto-relock is set. Without it the sequencer waits in state 9 with the codes held until auto-relock is set.
A mode change restarts from reset and clears lock at once without setting the sticky loss bit.

Tracking counts early and late over the last 64 cycles of every 1024. More than the threshold of late decisions steps the current code down by one, and more than the threshold of early decisions steps it up.
Late means that latch 1 sampled before the window, which the model's sampler (a phase sign of −1 in both modes) gives for a prescaler running fast of the injection.
If the sampler's measured sign is reversed, the step direction in `cqc_sequencer.sv` must be reversed with it.

## 7 Timing

The following table gives the sequencer's timing at 48 MHz.

| item                                             | cycles          | time            |
|--------------------------------------------------|-----------------|-----------------|
| reset step                                       | 1024            | 21.3 us         |
| one measurement after a code change              | 384             | 8.0 us          |
| delay from a code change to its counted window   | 127             | 2.6 us          |
| calibration to lock in the logic bench           | 10325 to 15746  | 215 to 328 us   |
| loss after a slip of either kind (logic bench)   | 5 to 6          | 0.1 us          |
| loss on a wrong window total                     | at most 259     | 5.4 us          |
| tracking update                                  | 1024            | 21.3 us         |

The fb and mon inputs are clocks of their own, up to about 140 MHz during the band search (band 15 at mid force at ff, through the bypass).
Only their Gray codes cross into the reference domain, and the fb code is captured on ref's falling edge, so the flow must constrain fb and mon as clocks asynchronous to ref and keep the half-cycle path from the falling-edge capture to the snapshot.

## 8 Verification

The logic bench (`python3 -m cqc.benches.logic`, no corner) runs the reset test and then the cocotb bench, and prints `unknown_outputs` and `failures`.
Under sign-off it reads `$SIGNOFF_NETLIST` and fails unless `cqc_sampler` there has the port slip_state.

The reset test (`tests/logic/logic_reset_tb.sv`) runs the logic without reset for 600 cycles with free-running fb and mon clocks, random bus writes and random sampler inputs, asserts rst_n away from any clock edge, and then watches every output and the read data of all sixteen addresses for 3000 cycles.
It counted 0 unknown outputs. Without the reset pulse the same test counts 6, so it does see unknowns.

The cocotb bench (`tests/logic/test_logic.py`, Icarus with cocotb 2.1) closes the logic's loops around the model's plant (`cqc.model.Plant`).
At each rising edge of ref it reads the logic's controls, advances the plant by one reference cycle, and drives the returned fb and monitor edges at their times and the sampler outputs.
The ss and ff cases use `tests/cases/logic_ss.json` and `logic_ff.json`, written by `tests/cases/make_logic_corners.py` from the model's typical parameters moved by the vco and prescaler benches' recorded corner figures (schematic). The filter, the prescaler's free-running curves, the sampler and the injection shift keep their typical values there, since no corner run of them is recorded.

The following table gives each case with its verdict from the logic bench run `python3 -m cqc.benches.logic --dir build/run/integrate/logic3` (model and RTL), made after the model's Adler step was mended.

| case                         | what it shows                                                                       | verdict |
|------------------------------|-------------------------------------------------------------------------------------|---------|
| cold_start_tt_mode0          | lock, gain counts and the model's pump trim from them, band, centre, sampler window, settle high in states 1 to 3 alone | pass    |
| cold_start_tt_mode1          | the same in mode 1                                                                  | pass    |
| cold_start_ss_mode0          | the same at ss                                                                      | pass    |
| cold_start_ss_mode1          | the same at ss in mode 1, with the target in band 14                                | pass    |
| cold_start_ff_mode0          | the same at ff                                                                      | pass    |
| cold_start_ff_mode1          | the same at ff in mode 1                                                            | pass    |
| target_in_lowest_band        | band 0 chosen and locked                                                            | pass    |
| target_in_highest_band       | band 15 chosen and locked                                                           | pass    |
| injection_shifts_prescaler   | lock with the prescaler moved 5 % up when injection is on                           | pass    |
| prescaler_next_cap_up        | a 13 % shift moves centring to capacitor code 2                                     | pass    |
| prescaler_next_cap_down      | a −44 % shift moves centring to capacitor code 0                                    | pass    |
| monitor_on_snapshot_edge     | monitor edges 1 ps either side of the snapshot for 40 windows keep lock             | pass    |
| loop_slip                    | loss within one window, sticky bit, relock, clear on request                        | pass    |
| prescaler_slip               | loss within one window, state 9 without auto-relock                                 | pass    |
| prescaler_free_near_target   | an unlocked prescaler free-running 0.05 % from the target clears lock               | pass    |
| tracking_steady              | codes constant for 100 tracking updates at a fixed temperature                      | pass    |
| tracking_follows_temperature | the current code moves against the prescaler's drift in a ramp to 125 C, lock held  | pass    |
| registers_and_bad_addresses  | reset values, writes, read-only and unused addresses, enable                        | pass    |
| mode_change_in_lock          | lock cleared at once, reset, lock again in mode 1                                   | pass    |
| vco_cannot_reach_target      | a VCO at half its frequency ends in failure code 1 without lock                     | pass    |
| prescaler_cannot_lock        | a prescaler running 20 % slow at every code ends in failure code 4                  | pass    |

The following table gives the figures.

| figure          | value  | run                                                                |
|-----------------|--------|--------------------------------------------------------------------|
| unknown_outputs | 0      | logic bench, `python3 -m cqc.benches.logic --dir build/run/integrate/logic3` |
| failures        | 0      | the same run, 21 cases                                             |
| cpu_s           | 60.3 s | the earlier run `build/run/logic2`, Icarus and cocotb together     |

The earlier run `build/run/logic2` failed target_in_highest_band twice. The logic locked there in band 15 with every calibration check met, and then cleared lock because the plant's prescaler angle stepped by one whole turn from a rounding in the model's Adler step, which slip_state reported (failure note "lock lost in the highest band on a plant step of one turn"). The Adler step now holds an angle within rounding of its stable value, and the case passes.
The tracking case takes the direction of the drift from the parameters. At tt the prescaler runs 60.6 MHz faster at 125 C, and the code fell from 43 to 21 in the same run.

The deliberate test bug `tests/faults/logic-slip-state-ignored.patch` drops the slip_state compare from the lock detector. Applied to a copy of the tree under `build/logic2/fault`, the logic bench printed `failures = 3`, all three in prescaler_slip, where lock stayed reported after the slip.
target_in_highest_band passed in that copy, as the plant's step reaches the logic only through slip_state.
