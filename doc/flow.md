# customquadclock logic flow

The logic (`cqc_logic`, `rtl/`) is taken from RTL to a routed, filled layout by the stock OpenROAD flow scripts on the ihp-sg13g2 platform.
Synthesis reads the SystemVerilog with Yosys's slang front end and maps it against the slow Liberty corner. Floorplan, placement, clock tree, global and detailed routing and the final report follow the flow's own steps.
Every step times the slow corner (1.08 V, 125 C) and the fast corner (1.32 V, -40 C) together, so timing repair sees both, and the constraints derate every cell and net delay by 5 % late and early.
The project's part is in `flow/`: the configuration, the constraints, the routing tracks and three hooks. `flow/run.sh` runs the flow into a work folder outside the source tree (`build/flow` by default), and `make flow` runs it through the flow bench.

## 1 Clocks

The logic has three clocks. fb and mon are divided from the VCO and have no phase relation to ref outside lock, so they are asynchronous to ref.
Their periods are set above the fastest rate they can reach in any step of the calibration, not at their 48 MHz in lock.
The following table gives the clocks.

| clock   | port    | period   | rate in lock | fastest rate it can reach                                                         |
|---------|---------|----------|--------------|-----------------------------------------------------------------------------------|
| ref_clk | ref_clk | 20.833 ns | 48 MHz      | 48 MHz                                                                            |
| fb      | fb      | 5.0 ns   | 48 MHz       | 120 MHz, the VCO's highest band at vdd - 0.30 V at ff (964 MHz) over 8 through the bypass |
| mon     | mon     | 5.0 ns   | 48 or 72 MHz | 188 MHz, the prescaler's fastest free run (754 MHz, code 127 at ff) over 4 during centring |

The VCO and prescaler figures are those of the vco bench (schematic) and of the model bench's block runs on the extracted prescaler.
Clock uncertainty is 0.10 ns for setup and 0.05 ns for hold.

## 2 Crossings and ports

Only the fb and mon Gray codes cross into the ref domain.
Each bit's path is held to one period of the counting clock (5 ns) by `set_max_delay -ignore_clock_latency`, so the first stage never sees two bits change at once, and hold is not checked across the crossing.
The three clocks are declared asynchronous with `set_clock_groups -asynchronous -allow_paths`. OpenSTA drops a `set_max_delay` between clocks of plain asynchronous groups, so `-allow_paths` keeps the Gray bound in force.
False paths start only at rst_n, which reaches only the clears of the reset synchronisers, and at early, late and slip_state, which reach only the first stage of their synchroniser.
OpenSTA's `check_setup` on the final layout lists exactly those three first stages as unconstrained and those four inputs without an input delay, and nothing else.

The register bus comes from a host clocked by ref at 48 MHz, which keeps 30 % of the cycle at each end. The analog controls are static codes and must settle within half a cycle of ref.
Every input is driven by an sg13g2_buf_4 and every output carries 10 fF.
The following table gives the port constraints.

| ports                                                   | delay, max | delay, min |
|---------------------------------------------------------|------------|------------|
| reg_addr, reg_wdata, reg_we (input)                     | 6.25 ns    | 0 ns       |
| reg_rdata, locked (output)                              | 6.25 ns    | 0 ns       |
| mode, band, pre_cap, pre_cur, inj_en, pump_trim, force_level, fb_sel, samp_trim, pd (output) | 10.42 ns | 0 ns |
| rst_n, early, late, slip_state (input)                  | false path | false path |

## 3 Flow settings

The following table gives the settings that differ from the platform's defaults, with the reason for each.

| setting                                   | value                        | reason                                                                 |
|-------------------------------------------|------------------------------|------------------------------------------------------------------------|
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES   | slow fast, the kit's stdcell Liberty | the flow repairs both corners, not the typical one                |
| SYNTH_HDL_FRONTEND                        | slang                        | the RTL is SystemVerilog                                               |
| ABC_CLOCK_PERIOD_IN_PS, ABC_AREA          | 5000, 1                      | mapping aimed at the fastest clock, for area                           |
| CORE_UTILIZATION, PLACE_DENSITY           | 40 %, 0.55                   | room for pin access on Metal2                                          |
| CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, _DETAIL_PLACEMENT | 1, 1             | one free site beside each cell eases pin access on Metal2              |
| MAKE_TRACKS                               | pitch 0.48 um in x, 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' pin grid            |
| FASTROUTE_TCL                             | layer adjustment 0.3, Metal2 to Metal5 | fewer violations for the detailed router to repair            |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE        | 8, 100 um                    | Liberty's fanout limit of 8 holds on the clock tree too                |
| CTS_BUF_LIST                              | sg13g2_buf_4                 | the tree's own choice, sg13g2_buf_16, took half the power in lock      |
| HOLD_SLACK_MARGIN                         | 0.1 ns                       | hold repaired with margin at the fast corner                           |
| FILL_CELLS                                | sg13g2_fill_1, _2, _4, _8    | no decap cells; placed before detailed routing (`flow/fill.tcl`)       |

The final hook (`flow/final_corners.tcl`) writes the worst setup and hold slack of each corner with its worst paths, a vectorless power in lock and the cell count and area.
The vectorless power uses fb and mon redefined at their rates in lock (48 and 72 MHz), after every slack has been written, and OpenSTA's default switching activity. The power figure of the flow comes from simulated activity instead (section 5).
The flow's `make lvs` fails as installed, so layout DRC and LVS of the logic are not run.

## 4 Results

The flow bench (`python3 -m cqc.benches.flow`) runs `flow/run.sh` and reads the final reports.
It fails with a message and a non-zero exit when a report is missing or a line it expects cannot be read, and its parsers are tested on good and damaged excerpts (`tests/test_flow_reports.py`).
Route violations come from the last iteration of detailed routing and must agree with the number that the final DRC report lists.

The following table gives the figures of the run `signoff sim signoff/customquadclock.toml flow --out flow-1` at commit 86db02e (run flow-1), from the routed layout with parasitics extracted by the flow (OpenRCX).
The bench has no simulation corner, and signoff files its rows under tt.

| figure                                  | value              | limit        |
|-----------------------------------------|--------------------|--------------|
| route_violations, after detailed routing | 0                 | at most 0    |
| setup_slack_ns, worse corner            | 1.175 ns (slow)    | at least 0   |
| hold_slack_ns, worse corner             | 0.109 ns (fast)    | at least 0   |
| setup slack at the fast corner          | 3.804 ns           |              |
| hold slack at the slow corner           | 0.340 ns           |              |
| cells, fillers excluded                 | 4942               |              |
| area of those cells                     | 66138 um2          |              |
| power in lock, slow / fast corner       | 3.50 / 5.37 mW     |              |

The power of run flow-1 is a vectorless estimate. Section 5 gives the figures from simulated activity.

## 5 Power in lock

### 5.1 Activity source

The flow bench simulates the logic in lock and reads the activity onto the routed layout.
The logic bench's harness closes the RTL around the model's plant at tt in the 576 MHz mode (case `lock_window_tt_mode1`), and a second root (`tests/logic/power_window.sv`) dumps a VCD of the 4096 reference cycles (85.3 us) that start 256 cycles after lock, which covers four tracking periods and sixteen counting windows. The case fails if lock is lost before the window ends.
The transitions and high time of every register bit and data input over that window are set on the Q pin of the matching flip-flop and on the input ports (`flow/power.tcl`), and OpenSTA propagates them through the gates and the clock gates.
OpenSTA's `read_vcd` is not used, because it matches VCD names to pins of the netlist, and the RTL's names are nets of the flattened layout. Each flip-flop keeps its register's name with a suffix, so the match is made by that name.
Synthesis re-encodes the sequencer's step register one-hot, and its five extra bits keep the propagated activity. The script stops with an error if more than 2 % of the flip-flops find no register.
Power is reported at the slow, typical and fast Liberty corners, with fb at 48 MHz and mon at 72 MHz. The plan's budget of 0.3 mW is set at typical.

### 5.2 Where the power goes

The following table gives the power of run flow-1's layout (commit 86db02e) with the simulated activity, from the extracted layout of the flow, by group at typical.

| group                                  | power at typical |
|----------------------------------------|------------------|
| clock tree buffers                     | 1.335 mW         |
| sequencer flip-flops                   | 0.719 mW         |
| window flip-flops                      | 0.343 mW         |
| mon counter (72 MHz)                   | 0.118 mW         |
| fb counter                             | 0.078 mW         |
| register block, synchronisers, resets  | 0.055 mW         |
| gates                                  | 0.048 mW         |
| total                                  | 2.70 mW          |

The slow and fast corners give 2.16 and 3.35 mW. In lock almost every register holds its value, so the data switching is small and the power is that of the clock. A flip-flop (sg13g2_dfrbpq_1) takes about 2.4 uW at 48 MHz from its clock pin alone, and the clock tree was built of sg13g2_buf_16 cells, so 454 flip-flops clocked every cycle cannot meet 0.3 mW.

### 5.3 Changes

The following changes leave every register's value unchanged in every cycle, and the logic bench passes after them (run logicpower-logic1).

| change                                                                   | flip-flops off the free clock |
|--------------------------------------------------------------------------|-------------------------------|
| sequencer clocked through a gate (`cqc_clock_gate`, the kit's sg13g2_lgcp_1) that opens outside lock, at a window's end, at a tracking step, on a disturbance or on a control change | 204 |
| tracking timer and counts moved to their own block, held at zero outside lock | none, they run every cycle in lock |
| gain-check trim search clocked only from its start to its result          | 38                            |
| register block clocked only on a write, a restart request or a loss      | 12                            |
| window snapshots and counts clocked only at the window's end             | 48                            |
| mon Gray synchroniser clocked only in the two cycles before the snapshot, the only reader of mon | 24 |
| clock tree of sg13g2_buf_4 in place of sg13g2_buf_16                     |                               |

The enable of each gate covers every condition under which its block assigns a new value, and each block keeps its own conditions, so the gate only removes clock edges that would load the same value.
The mon synchroniser still gives its two stages a full reference cycle each, and the snapshot reads the same sample as before.

### 5.4 Attempts

The following table gives the power in lock from the simulated window.

| run                 | layout                                   | slow    | typical | fast    |
|---------------------|------------------------------------------|---------|---------|---------|
| flow-1              | before the changes, vectorless           | 3.50 mW |         | 5.37 mW |
| flow-1              | before the changes, simulated activity   | 2.16 mW | 2.70 mW | 3.35 mW |
| logicpower-dev1     | after the changes, clock tree placed, placement parasitics, not routed | | 0.66 mW | |

Run logicpower-dev1 (`flow/run.sh` at commit 7d79a96 with one thread) was still in detailed routing when this page was written, so its routing, slack and extracted power are not recorded, and the flow bench has not been run on the changes.
Its figure at typical splits into clock tree 0.147 mW, window flip-flops 0.147 mW (the fb synchroniser and fb_previous, which the per-cycle slip check reads), mon counter 0.117 mW, fb counter 0.078 mW, gates 0.074 mW and sequencer 0.071 mW (mostly the tracking block).
It still exceeds the plan's 0.3 mW. The counters and the fb synchroniser run in every cycle of lock by design, so a further cut needs fewer of their bits or a slip check that does not sample fb every cycle.

## 6 Run time

The flow bench records its CPU (`cpu_s`), which counts every tool of the flow. Detailed routing takes most of it.
Run flow-1 used 680 s of CPU against the plan's 10 minutes, with the machine loaded to about 16 processes on 8 cores, and detailed routing alone took 551 s.
Ten of its iterations repaired one last spacing violation at about 40 s each, so the figure moves by minutes from run to run.

The following table gives the development runs of `flow/run.sh` that set the flow's settings. Each changed one group of settings, and fb was still timed at 8 ns in all three.

| run       | change                                                  | CPU of the flow | of it, detailed routing | cells | slack, setup / hold |
|-----------|---------------------------------------------------------|-----------------|-------------------------|-------|---------------------|
| flow-dev1 | first settings (utilisation 45 %, ABC for speed)        | 1033 s          | 831 s                   | 5063  | 1.121 / 0.109 ns    |
| flow-dev2 | ABC for area                                            | 698 s           | 540 s                   | 4919  | 1.264 / 0.106 ns    |
| flow-dev3 | utilisation 40 %, density 0.55, one site of padding     | 624 s           | 455 s                   | 4826  | 1.439 / 0.082 ns    |
| flow-1    | fb timed at 5 ns (the sign-off bench run above)          | 680 s           | 551 s                   | 4942  | 1.175 / 0.109 ns    |

All four ended with no routing violation and positive slack at both corners.
