# customquadclock datasheet

## 1 Description

customquadclock is a quadrature clock generator for the quarter-rate serializer of a 2.304 Gb/s serial-link transmitter, on IHP SG13G2 with sg13_lv devices.
From a 48 MHz reference it delivers four phases (0, 90, 180 and 270 degrees) at 384 MHz (N = 8) or 576 MHz (N = 12).

The loop is an integer-N charge-pump PLL.
A tri-state PFD drives a current-steering pump whose current scales with N, into a second-order filter of rppd and cap_cmim, and a beta multiplier biases the blocks.
The reference and fb each reach the PFD through a receiver of their own, and the two receivers are matched, so both PFD clocks carry the same edge whatever edge the chip's route delivers to the ref pin.
The VCO is a four-stage differential ring with cross-coupled loads, tuned in 16 bands by switched cap_cmim.
Its V-I converter splits each stage's header: about 80 % of the ring current comes from a fixed header whose gate is filtered at 10 kHz, and the rest from a controlled header that the transconductor drives through one diode, so that the converter adds little noise.
Stages 0 and 2 drive the four differential-to-CMOS buffers (D2S), and stage 1 drives the injecting tap.
The feedback prescaler is an injection-locked two-stage ring, injected at its tail nodes, that divides by 2. A TSPC divider by 4 or 6 follows it.
The prescaler's free-running frequency is set by a 2-bit capacitor DAC and a 7-bit current DAC.
A sampler compares the prescaler's output with the injecting edge and retimes its decision to the reference, so that the logic can keep the prescaler centred in its lock range while temperature drifts.
The logic runs on the reference and holds the start-up sequencer, the band search, the gain check, prescaler centring and tracking, lock detection and a register block.
In lock the logic's idle register groups are clocked through clock gates, and with pd set every block of the core is switched off (standby current in section 7).

```
 ref 48 MHz -->[ RX ]-->[ PFD ]--up/dn-->[ CP ]-->[ LF ]--vctrl-->[ VCO: V-I, 4-stage ring, 16 bands ]--> 4 x D2S --> clk0/90/180/270
                    fb ^                   ^ mode, trim, force                 | stage 1 (inj, injb)   | stage 3
                    [ RX ]                                                     v                       v
                  [ TSPC /4 or /6 ]<--[ feedback select ]<--[ prescaler /2 (ILFD, DACs) ]     [ TSPC /2 bypass ]
                                       [  (2 x mux2)    ]<-----------------------------------------------+
                  [ monitor /4 ]<------[                ]      prescaler out --> [ sampler: early, late ] (retimed to ref)
```

The leaf cells are xschem schematics, the levels above them (cqc_vco, cqc_core) are hand-written SPICE, and the logic (cqc_logic) is synthesisable SystemVerilog.
Of the analog blocks only the prescaler is drawn.
The logic is placed and routed by the stock OpenROAD flow (customquadclock logic flow).

### 1.1 Sources of the figures

Every figure in this datasheet comes from simulation or from the flow, and each names its source and the run that made it.
There are four sources: the model, the schematic, the extracted layout of the prescaler (capacitance only) and the flow's routed layout of the logic, with the parasitics that the flow extracts.
CI run c39ac13 is the sign-off run of CI, `.ci/run` on a fresh clone of main at commit c39ac13 with an empty HOME, with the two sign-off configurations side by side (`make signoff`).
It exited 0 after 3794 s (63 minutes) of wall time, its first quarter beside the acquisition runs at tt (Run times, section 17.2).
In it the loop's configuration ended in SIGNOFF OPEN, with its four missed rows (mode0_quiet, mode1_quiet, mode0_correction and mode1_correction) listed in `signoff/pending`, and the prescaler's configuration in SIGNOFF PASS.
The loop's spec group took 2900 s and its three faults 825 s.
CI run 6e51318, a later sign-off run (`.ci/run` on a fresh clone of main at commit 6e51318, beside the shared folder, with an empty HOME), exited 0 after 3903 s (65 minutes), its first 20 minutes beside the last acquisition runs, and gave every judged value of CI run c39ac13, with the same verdicts (spec group 3256 s, faults 573 s; Run times, section 18.3). The figures below therefore still cite CI run c39ac13; the jitter estimates at ss and ff come from that run alone.
CI run eeaf226, the latest sign-off run (`.ci/run` on a fresh clone of main at commit eeaf226, beside the shared folder, with an empty HOME), exited 0 after 5073 s (85 minutes; spec group 4584 s, faults 416 s; Run times, section 19.3).
Its loop bench's transistor runs integrate at trtol 1, and the loop's rows and transistor figures in this datasheet that name it come from it; it ended in SIGNOFF OPEN with three missed rows (mode1_quiet, mode0_correction and mode1_correction), all in `signoff/pending`, and every other row gave the value of CI run c39ac13.
The vco, prescaler, buffer, logic and flow benches, whose circuits did not change, gave the same values as in CI run 672cbb3, the sign-off run before it.
The loop, model and pfd benches hold the new PFD and pump, the loop and pfd benches also hold the core's two receivers, and the refbuf bench is new, so their figures are new in CI run c39ac13.
Earlier sign-off runs of CI are named by their commit in the same way (CI run 672cbb3, CI run 7b57ab3, CI run c3e87fa) where a figure is compared with them.
Every bench that holds the prescaler (the prescaler, model and loop benches, and prescaler_drawn in the prescaler's configuration) simulates its extracted layout, with identical parallel devices folded into one, and every other block is simulated from its schematic.
The sign-off table of the loop's configuration, whose kind is models, marks every simulated row as met or missed on the schematic. Its prescaler bench nonetheless prints the extracted wiring of the prescaler's tails and injecting inputs at every corner, which shows that the extraction was simulated.
The model's figures come from the sampled z-domain model, whose parameters are block runs at the same corner in the same run.
The flow bench's figures come from the routed layout, and its power from activity that the logic bench's harness simulates in RTL over a window in lock.
Jitter and phase noise are estimates from simulated sensitivities and device noise, since ngspice has no periodic noise analysis and its devices are silent in transient.
Figures that CI does not print come from the development runs named beside them.

## 2 Pins and registers

### 2.1 Pins

The IP consists of two cells, the analog core cqc_core and the logic cqc_logic, which meet at the signals of section 2.2.
No cell joins the two yet, so the pins below are those that the pair presents once those signals are joined.

| pin                         | direction | description                                                   | cell      |
|-----------------------------|-----------|---------------------------------------------------------------|-----------|
| vdd, vss                    | supply    | 1.2 V supply and ground                                       | both      |
| ref                         | input     | 48 MHz reference, CMOS (ref_clk in cqc_logic)                 | both      |
| rst_n                       | input     | asynchronous reset, active low, released on ref's rising edge | cqc_logic |
| clk0, clk90, clk180, clk270 | output    | quadrature clocks at 384 or 576 MHz, CMOS                     | cqc_core  |
| reg_addr[3:0]               | input     | register address                                              | cqc_logic |
| reg_wdata[7:0]              | input     | register write data                                           | cqc_logic |
| reg_we                      | input     | register write enable, taken on ref's rising edge             | cqc_logic |
| reg_rdata[7:0]              | output    | read data of reg_addr, combinational                          | cqc_logic |
| locked                      | output    | lock indicator                                                | cqc_logic |

In the core, ref drives only the reference receiver (`cqc_refbuf`), which restores its edge before the PFD and the sampler, and a matched receiver carries fb from the loop divider to the PFD.
The following table gives the core's side of the ref pin, from the refbuf bench on the schematic (`python3 -m cqc.benches.refbuf`, CI run c39ac13, Reference receiver, section 4); the logic's clock input on the same pin adds its own load.

| figure of the core's ref pin                         | tt        | ss        | ff        |
|------------------------------------------------------|-----------|-----------|-----------|
| input capacitance                                    | 3.00 fF   | 2.87 fF   | 3.14 fF   |
| input edge accepted, 10 to 90 %                      | 100 to 500 ps | 100 to 500 ps | 100 to 500 ps |
| receiver's output edge against fb's, worst           | 1.05 %    | 0.28 %    | 1.23 %    |
| delay to the PFD, 100 / 500 ps input edge            | 177 / 271 ps | 236 / 346 ps | 136 / 215 ps |
| input hysteresis                                     | 90 mV     | 82 mV     | 88 mV     |
| current of both receivers at 48 MHz                  | 10.1 uA   | 9.5 uA    | 10.9 uA   |
| current of both receivers with pd set                | 1.2 nA    | 6.4 nA    | 1.8 nA    |

The receivers' current is part of the core's power and, with pd set, of its standby current, which the loop bench measures on the whole core.

### 2.2 Signals between core and logic

The core and the logic meet at the signals below.
The core takes each bus as single bits (band0 to band3), and the logic names the force code force_level, because force is a SystemVerilog keyword.

| signal      | width | from  | to                    | meaning                                                     |
|-------------|-------|-------|-----------------------|-------------------------------------------------------------|
| mode        | 1     | logic | pump, TSPC, prescaler | 0 for N = 8, 1 for N = 12                                   |
| band        | 4     | logic | VCO                   | band code                                                   |
| pre_cap     | 2     | logic | prescaler             | capacitor DAC code                                          |
| pre_cur     | 7     | logic | prescaler             | current DAC code                                            |
| inj_en      | 1     | logic | prescaler             | injection from the taps, held at 1                          |
| pump_trim   | 4     | logic | pump                  | pump current trim                                           |
| force_level | 2     | logic | pump                  | 0 off, 1 low (0.30 V), 2 mid (vdd/2), 3 high (vdd - 0.30 V) |
| fb_sel      | 1     | logic | feedback select       | 0 prescaler to the loop divider, 1 bypass divider           |
| samp_trim   | 3     | logic | sampler               | clock-delay trim of the sampler                             |
| pd          | 1     | logic | every block           | power-down, 1 while the logic is disabled                   |
| settle      | 1     | logic | V-I converter         | bypass of the VCO bias filter, 1 in states 1 to 3           |
| fb          | 1     | core  | PFD, logic            | loop divider output                                         |
| mon         | 1     | core  | logic                 | monitor divider output                                      |
| early, late | 2     | core  | logic                 | sampler decisions, retimed to ref                           |
| slip_state  | 1     | core  | logic                 | level of the slip detector, constant in lock                |

### 2.3 Registers

The register block holds sixteen addresses of eight bits on the reference clock.
A write to a read-only or unused address changes nothing, and an unused address reads zero.
Writes are ignored for two reference cycles after rst_n rises.

| address | name        | access     | reset | content                                                       |
|---------|-------------|------------|-------|---------------------------------------------------------------|
| 0x0     | CONTROL     | read/write | 0x0D  | bit 0 enable, 1 mode, 2 auto-relock, 3 tracking, 4 clear loss |
| 0x1     | STATUS      | read       | 0x01  | bits 3:0 state, 4 locked, 5 sticky loss                       |
| 0x2     | FAILURE     | read       | 0x00  | bits 3:0 failure code                                         |
| 0x3     | BAND        | read       | 0x08  | bits 3:0 band                                                 |
| 0x4     | PRE_CUR     | read       | 0x40  | bits 6:0 prescaler current code                               |
| 0x5     | PRE_CAP     | read       | 0x01  | bits 1:0 prescaler capacitor code                             |
| 0x6     | PUMP_TRIM   | read       | 0x07  | bits 3:0 pump trim                                            |
| 0x7     | SAMP_TRIM   | read       | 0x04  | bits 2:0 sampler trim                                         |
| 0x8     | TRACK       | read/write | 0x30  | bits 5:0 tracking threshold out of 64 decisions               |
| 0x9     | LOW_COUNT   | read       | 0x00  | bits 7:0 of the gain check's fb count at low force            |
| 0xA     | HIGH_COUNT  | read       | 0x00  | bits 7:0 of the gain check's fb count at high force           |
| 0xB     | GAIN_UPPER  | read       | 0x00  | bits 3:0 low count 11:8, bits 7:4 high count 11:8             |
| 0xC     | FB_COUNT    | read       | 0x00  | bits 7:0 of the last window's fb count                        |
| 0xD     | MON_COUNT   | read       | 0x00  | bits 7:0 of the last window's monitor count                   |
| 0xE     | COUNT_UPPER | read       | 0x00  | bits 3:0 fb count 11:8, bits 7:4 monitor count 11:8           |
| 0xF     | none        | read       | 0x00  | reads zero                                                    |

Writing 1 to CONTROL bit 4 clears the sticky loss bit, which reads back as 0, and a loss in the same cycle wins over the clear.
A write that changes the mode bit restarts calibration from reset.
Clearing enable holds the sequencer off with pd set, and setting it again starts from reset.
The window counts change at every snapshot, so their lower and upper parts can come from two different windows.

## 3 Operating conditions

### 3.1 Conditions

The IP is specified and simulated under the conditions below.

| parameter                | min  | typ  | max        | unit | note                                                                                                               |
|--------------------------|------|------|------------|------|--------------------------------------------------------------------------------------------------------------------|
| supply vdd               | 1.14 | 1.20 | 1.26       | V    | 1.2 V +-5 %                                                                                                        |
| temperature              | -40  | 27   | 125        | C    |                                                                                                                    |
| reference frequency      |      | 48   |            | MHz  | CMOS, edges of 100 to 500 ps accepted, driven in the loop bench by a kit buffer (sg13g2_buf_2) into 50 fF of route |
| output frequency, mode 0 |      | 384  |            | MHz  | N = 8                                                                                                              |
| output frequency, mode 1 |      | 576  |            | MHz  | N = 12                                                                                                             |
| output load, each clock  |      |      |            |      | the serializer's clock input, two kit inverters (sg13g2_inv_2) and 30 fF of wire on a supply of their own          |
| control voltage window   | 0.30 |      | vdd - 0.30 | V    | the range in which the bands are measured and the loop locks                                                       |

### 3.2 Corners

Every row of section 5 is judged at the three corners below, which the specification's locked limits set.
The quadrature and duty rows add 20 fixed-seed mismatch samples at each corner.
The flow times the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners of the logic inside one run, and signoff files its rows under tt.

| corner | process | vdd    | temperature | res, cap, hbt |
|--------|---------|--------|-------------|---------------|
| tt     | tt      | 1.20 V | 27 C        | kit default   |
| ss     | ss      | 1.14 V | 125 C       | wcs           |
| ff     | ff      | 1.26 V | -40 C       | bcs           |

### 3.3 Crossings

The corners pair slow devices with heat and low supply, and fast devices with cold and high supply.
The crossings below take the combinations that they leave out.

| crossing | process | vdd    | temperature | res, cap |
|----------|---------|--------|-------------|----------|
| ss_cold  | ss      | 1.14 V | -40 C       | wcs      |
| ff_hot   | ff      | 1.14 V | 125 C       | bcs      |
| ss_bcs   | ss      | 1.14 V | 125 C       | bcs      |
| ff_wcs   | ff      | 1.26 V | -40 C       | wcs      |

The crossings gate nothing in CI.
The following table gives the runs made at them outside sign-off.

| bench or deck                                                         | source                           | result at the crossings                                                                                                        | run                                                                                     |
|-----------------------------------------------------------------------|----------------------------------|--------------------------------------------------------------------------------------------------------------------------------|-----------------------------------------------------------------------------------------|
| vco bench                                                             | schematic                        | every limit of the vco bench's rows met, table below                                                                           | development runs at commit 49df7b2 (VCO band steps and drift, section 5)                |
| development decks of the PFD, dividers, feedback select, bias and D2S | schematic                        | every block divides, routes, starts and switches                                                                               | development runs (Small blocks at the crossings of the corner ranges, sections 2 to 8)  |
| pfd bench                                                             | schematic                        | dead zone 0 ps, static offset -2.80 to 0.55 ps                                                                                 | runs at commit d403942 (section 5.9)                                                    |
| pump bench                                                            | schematic                        | forced vctrl within 10 mV of the bias level after 1.00 to 1.26 us, against the gain check's 2 us wait                          | development runs (Charge pump, section 2)                                               |
| pump window deck, 576 MHz mode                                        | schematic                        | up and down currents differ by at most 2.6 % (ff_wcs, 0.30 V)                                                                  | development runs (Charge pump, section 3)                                               |
| refbuf bench                                                          | schematic                        | edge match at most 1.51 %, hysteresis 48 to 205 mV, standby current of both receivers up to 174.8 nA (ff_hot)                  | runs at commit 252e23a (Reference receiver, section 5)                                  |
| prescaler bench                                                       | extracted layout                 | every centre in the middle half of the current DAC, smaller side of the lock range at least 10 %                               | runs with `--extracted` (Small blocks at the crossings of the corner ranges, section 9) |
| buffer bench, seeds 1 to 5                                            | schematic, earlier V-I converter | quadrature error at most 2.99 deg and duty error at most 1.87 %                                                                | development runs (the same page, section 10), not repeated on the split-header converter |
| slip script, about 2 % inside each lock edge                          | extracted prescaler, schematics  | at least 385 ps on the early side and 407 ps on the late side, the late side at ss_cold in the 576 MHz mode known only to +3 % | runs with `--extracted` (the same page, section 11)                                     |

The following table gives the vco bench at the crossings, on the schematic (development runs of `python3 -m cqc.benches.vco --corner NAME` at commit 49df7b2, whose circuit is that of CI run c39ac13, VCO band steps and drift, section 5).

| figure                             | limit        | ss_cold | ff_hot | ss_bcs | ff_wcs |
|------------------------------------|--------------|---------|--------|--------|--------|
| lowest band at 0.30 V (MHz)        | at most 370  | 206.7   | 291.3  | 278.9  | 217.8  |
| highest band at vdd - 0.30 V (MHz) | at least 590 | 669.4   | 825.4  | 822.0  | 696.7  |
| smallest band overlap (%)          | at least 3   | 15.3    | 14.2   | 12.1   | 13.5   |
| band 0 at vdd/2 (MHz)              | at most 384  | 253.8   | 370.5  | 355.0  | 285.9  |
| band 15 at vdd/2 (MHz)             | at least 576 | 607.0   | 753.7  | 765.4  | 634.7  |
| largest band step (%)              |              | 6.73    | 5.86   | 5.45   | 6.53   |
| cold start                         | oscillates   | yes     | yes    | yes    | yes    |

Both dividers fail their decks' own speed checks at ss_cold far above the frequencies that they meet in the loop, the bypass divider between 3 and 4 GHz against a VCO tap of at most 1.09 GHz, and the monitor at 3 GHz against at most 288 MHz.
At ss_cold both modes of the extracted prescaler centre at the fastest capacitor code.
The loop, model and logic benches and the standby current were not run at the crossings.
The prescaler bench's CPU there is listed in section 8.2.

## 4 Calibration sequence

After rst_n rises the logic calibrates the core and then watches it in lock.
Every measurement counts fb or monitor edges over a window of 256 reference cycles.
The counters run free in their own clock domains as 12-bit Gray codes, and the reference domain takes a snapshot of both every 256 cycles, so a window's count is the difference of two snapshots.
After each code change the window restarts, so a measurement takes 384 cycles and starts at least 2 us after the change.

The sequencer steps through the states below, whose codes STATUS shows.
The other states are 0 (disabled), 9 (lost without auto-relock) and 10 (failed).

| state | step         | action                                                                                                         | exit                                                              | failure |
|-------|--------------|----------------------------------------------------------------------------------------------------------------|-------------------------------------------------------------------|---------|
| 1     | reset        | band 8, pre_cap 1, pre_cur 64, pump trim 7, force mid, fb_sel bypass, inj_en 1, samp_trim 4, pd 0              | 1024 cycles                                                       |         |
| 2     | band search  | successive approximation of the band at mid force on the fb count through the bypass divider                   | the band whose count is nearer 256, of the kept band and the next |         |
| 3     | gain check   | fb counts at low and then at high force, pump trim from their difference                                       | counts bracket 256 and the trim lies in range                     | 1, 2    |
| 4     | close        | force off, pump on                                                                                             | fb count exactly 256 in two consecutive windows                   | 3       |
| 5     | centring     | search of the current code on the monitor count, then both lock edges by bisection, code set to their midpoint | midpoint in codes 32 to 95, else the next capacitor code          | 4, 5    |
| 6     | sampler trim | each trim in turn, 16 cycles to settle and 64 decisions                                                        | middle of the trims that hold the phase                           | 6       |
| 7     | swap         | fb_sel normal, so the prescaler closes the loop and the bypass divider feeds the monitor                       | two consecutive windows with the lock checks met                  | 7       |
| 8     | locked       | lock checks every cycle and every window, tracking every 1024 cycles                                           | a loss of lock                                                    |         |

The band search keeps a trial band whose count is 256 or less. Its last rejected trial is always the kept band plus one, so both neighbours of the crossing have been counted and the nearer wins, ties going to the lower band.
The gain check picks the pump trim k (0 to 15) that minimises |RQ[k]·D - 256·D0|, where D is the high count less the low count, D0 is 105 for N = 8 and 70 for N = 12 (Kvco of 261.5 MHz/V over the 0.6 V between the force levels), and RQ[k] is 167, 178, 189, 200, 213, 228, 242, 256, 273, 291, 309, 328, 341, 364, 387 and 410.
Centring counts the monitor, now fed by the prescaler divided by 4, and classes each count against 32N within one count.
A capacitor code is tried once, and a centre below code 32 or above code 95 moves to the next capacitor code.
A sampler trim holds the phase when more than the TRACK threshold of its 64 decisions are neither early nor late.
The settle output is high one cycle after the sequencer enters the reset step, the band search or the gain check, and low otherwise, so the VCO's filtered bias follows each band change at once and is filtered from the close step on.

A step that cannot meet its exit stops the sequencer in state 10 with the code below in FAILURE, and lock is never reported.
The failed state is left by a mode change or by clearing and setting enable.

| code | step         | cause                                                                               |
|------|--------------|-------------------------------------------------------------------------------------|
| 1    | band search  | the chosen band's low and high force counts do not bracket 256                      |
| 2    | gain check   | D of zero or less, or the best trim at an end of the table more than 256·D0/16 away |
| 3    | close        | no two consecutive exact fb windows within 16 windows                               |
| 4    | centring     | no locked current code at any capacitor code reached                                |
| 5    | centring     | the midpoint outside codes 32 to 95 at every capacitor code reached                 |
| 6    | sampler trim | no trim holds the phase                                                             |
| 7    | swap         | no two consecutive good windows within 16 windows                                   |

In lock the fb total since lock must be exactly 256 a window, the monitor total must stay within one count of 32N a window, and every reference cycle must hold exactly one fb edge.
A prescaler slip of one VCO cycle moves neither total by a whole count, so a change of slip_state from its level at lock also clears lock, as does tracking at a limit of the current code.
A loss clears locked, sets the sticky loss bit and restarts from reset when auto-relock is set. Without auto-relock the sequencer waits in state 9 with its codes held.
A mode change restarts from reset and clears lock at once, without setting the sticky loss bit.

Tracking counts early and late decisions over the last 64 of every 1024 cycles.
More late decisions than the threshold step the current code down by one, and more early decisions step it up.

The following table gives the sequencer's timing at 48 MHz from the logic bench, RTL against the model's plant (customquadclock logic, section 7).

| item                                         | cycles         | time          |
|----------------------------------------------|----------------|---------------|
| reset step                                   | 1024           | 21.3 us       |
| one measurement after a code change          | 384            | 8.0 us        |
| calibration to lock, every case of the bench | 10325 to 15746 | 215 to 328 us |
| loss after a slip of either kind             | 5 to 6         | 0.1 us        |
| loss on a wrong window total                 | at most 259    | 5.4 us        |
| tracking update                              | 1024           | 21.3 us       |

## 5 Electrical characteristics

The tables of this section give every row of the specification and every row of the project with its limit and its figure at tt, ss and ff.
The rows are from CI run c39ac13, the sign-off run of CI at commit c39ac13, read from its table of values and from each bench's log.
The vco, prescaler, buffer, logic and flow benches gave the same values there as in CI run 672cbb3, and the further figures of sections 5.6 onwards that name CI run c39ac13 come from the same run's bench logs.
A row judged at tt alone leaves ss and ff empty, and a figure that the bench prints at a corner where the row is not judged is given in parentheses.

### 5.1 Binding rows of the specification

The following table gives the binding rows, which hold at every corner unless a single corner is stated.

| row                                                            | limit             | tt                | ss                 | ff                | source and run                                                                                                                                                              |
|----------------------------------------------------------------|-------------------|-------------------|--------------------|-------------------|-----------------------------------------------------------------------------------------------------------------------------------------------------------------------------|
| range_low, lowest band at 0.30 V                               | at most 370 MHz   | 240.7 MHz         | 209.2 MHz          | 284.0 MHz         | vco bench, schematic, CI run c39ac13                                                                                                                                        |
| range_high, highest band at vdd - 0.30 V                       | at least 590 MHz  | 798.6 MHz         | 668.9 MHz          | 911.7 MHz         | vco bench, schematic, CI run c39ac13                                                                                                                                        |
| band_overlap, smallest between neighbouring bands              | at least 3 %      | 16.2 %            | 13.7 %             | 15.1 %            | vco bench, schematic, CI run c39ac13                                                                                                                                        |
| prescaler_lock_384, smaller side about the centred input       | at least 5 %      | 12 %              | 15 %               | 11 %              | prescaler bench, extracted layout, CI run c39ac13                                                                                                                           |
| prescaler_lock_576, smaller side about the centred input       | at least 5 %      | 14 %              | 24 %               | 12 %              | prescaler bench, extracted layout, CI run c39ac13                                                                                                                           |
| prescaler_lock_drawn, smaller side of the worse mode           | at least 5 %      | 12 %              | 15 %               | 11 %              | prescaler_drawn bench, extracted layout, CI run c39ac13 (signoff/prescaler.toml)                                                                                            |
| temperature_ramp_slips, -40 to 125 C in 10 ms, tracking on     | 0 cycles          | 0                 | 0                  | 0                 | model bench, model, CI run c39ac13                                                                                                                                          |
| quadrature_error, 20 mismatch samples, both modes, untrimmed   | at most 4 deg     | 3.35 deg          | 3.33 deg           | 3.03 deg          | buffer bench, schematic, CI run c39ac13                                                                                                                                     |
| duty_cycle, worst distance of duty from 50 %, the same samples | at most 2.5 %     | 1.21 %            | 1.61 %             | 1.39 %            | buffer bench, schematic, CI run c39ac13                                                                                                                                     |
| jitter, 10 kHz to 20 MHz, worse mode, at tt                    | at most 15 ps rms | 10.12 ps rms      | (11.12 ps rms)     | (8.82 ps rms)     | model bench (`cqc.noise`), model on schematic sensitivities and the prescaler's extracted layout, CI run c39ac13, an estimate from simulated sensitivities and device noise |
| power, locked at 576 MHz, outputs loaded, at tt                | at most 10 mW     | 3.23 mW           | (2.53 mW)          | (4.10 mW)         | loop bench, transistor run of mode 1, extracted prescaler and schematics, receivers included, CI run eeaf226                                                                |
| bandwidth_384, closed-loop -3 dB, with the pump trim picked    | 1.2 to 1.8 MHz    | 1.535 MHz, trim 8 | 1.539 MHz, trim 11 | 1.488 MHz, trim 5 | model bench, model, CI run c39ac13                                                                                                                                          |
| bandwidth_576, closed-loop -3 dB, with the pump trim picked    | 1.2 to 1.8 MHz    | 1.586 MHz, trim 8 | 1.493 MHz, trim 12 | 1.466 MHz, trim 6 | model bench, model, CI run c39ac13                                                                                                                                          |

The quadrature and duty figures are the worst of 20 samples and both modes (samples 17, 16 and 17 for quadrature, and 6, 6 and 18 for duty, at tt, ss and ff).
The ramp held no slip of the loop or of the prescaler in either mode, and its smallest margin of vctrl to the control window was 217, 223 and 297 mV at tt, ss and ff; the model takes the drift of band 8 at vdd/2 for every band.
The jitter row is judged at tt alone. The figures at ss and ff, in parentheses, are the same estimate from the model bench of CI run c39ac13, on the same circuits; since commit d88617c the model bench makes the estimate at tt alone, where the rows judge it, and `python3 -m cqc.noise --corner ss --parameters FILE` makes it at another corner from that corner's block-run parameters.
The bandwidths hold the VCO's control lag, which the model takes from a block run at each mode's lock point (section 5.7).
The power row counts the core's supply, the two receivers included, with the four outputs loaded by the serializer's input, whose own supply is not counted, and the logic's power is added in section 7.

### 5.2 Stretch rows

The stretch rows below are printed and gate nothing.
The reference spur is read from the spectrum of the differential output, not from the vctrl ripple through Kvco, which the bench prints beside it as a cross-check (-82.7, -92.5 and -83.9 dBc at tt, ss and ff, the larger of the two modes). The locked text of the row still names the ripple.

| row                                              | limit             | tt           | ss        | ff        | source and run                                                                                                                                                                                                              |
|--------------------------------------------------|-------------------|--------------|-----------|-----------|-----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------|
| reference_spur, from the output spectrum in lock | at most -40 dBc   | -71.9 dBc    | -75.2 dBc | -66.7 dBc | loop bench, transistor runs of both modes, extracted prescaler and schematics, CI run eeaf226, from the spectrum of clk0 - clk180 over the 20 cycles in lock (a whole number of reference periods, Hann window), worse mode |
| jitter_stretch, 10 kHz to 20 MHz, at tt          | at most 12 ps rms | 10.12 ps rms |           |           | model bench (`cqc.noise`), model on schematic sensitivities and the prescaler's extracted layout, CI run c39ac13, an estimate from simulated sensitivities and device noise                                                 |

### 5.3 Lock on transistors and model agreement

CI's loop bench uses the specification's two-run alternative at every corner, since the whole loop acquiring lock on transistors takes about an hour of CPU a mode and corner at ngspice's default truncation tolerance, and about twice that at the tolerance of CI's runs.
The settling run keeps the bias, the two receivers, the PFD, the pump and the filter on transistors and replaces the oscillator and dividers by behavioural blocks fitted to the bench's own block runs at that corner, and it gives the lock rows.
Its reference and its behavioural fb each reach their receiver through a kit buffer (sg13g2_buf_2) and 50 fF of route, so the run starts with the two edges 2 ns apart at the PFD.
Two transistor runs, one in each mode, start from their pre-runs' snapshot with every block on transistors, the receivers included, and the prescaler from its extraction, hold 20 reference cycles, and then the reference steps by 300 ps.
Their ref pin is driven as a chip would drive it, by a kit buffer (sg13g2_buf_2) into 50 fF of route, and every lock, quiet and step figure is read at the PFD's inputs, behind the receivers.
They integrate with the trapezoidal rule and a 1e10 ohm shunt, as the vco bench does, but with a truncation tolerance of 1 (trtol 1) where the vco bench keeps ngspice's default of 7, since under the default the simulated ring drifted by up to 1134 ppm in 2 us at a held vctrl, worth tens of ps of held phase error (failure note "the ring's frequency at a held vctrl moved with the solver's step control"); the core runs within 0.28 % at 384 MHz and 0.30 % at 576 MHz of the band curves that the model takes, at the three corners.
The model is started from each run's vctrl and filter plate at the step and compared with it cycle by cycle (Closed loop on transistors, sections 3, 4 and 8.9).
The following table gives the lock and agreement rows.

| row                                                              | limit          | tt      | ss      | ff      | source and run                                                                                                                                    |
|------------------------------------------------------------------|----------------|---------|---------|---------|---------------------------------------------------------------------------------------------------------------------------------------------------|
| lock_typical, largest ref - fb offset at the PFD, last 20 cycles | at most 100 ps | 39.5 ps |         |         | loop bench, settling run at 576 MHz, bias, receivers, PFD, pump and filter on schematics with behavioural oscillator and dividers, CI run eeaf226 |
| lock_corners, the same at every corner                           | at most 100 ps | 39.5 ps | 54.8 ps | 15.6 ps | the same                                                                                                                                          |
| model_agreement, largest model error after the step              | at most 20 %   | 3.7 %   | 5.2 %   | 12.4 %  | loop bench, model against the transistor runs (extracted prescaler and schematics), CI run eeaf226                                                |

The model error is the worse mode's.
The following table gives the two transistor runs' figures by mode in the same run, on the extracted prescaler and the schematics.

| figure, transistor runs, 384 / 576 MHz             | tt                  | ss                  | ff                  |
|----------------------------------------------------|---------------------|---------------------|---------------------|
| core at the band curve's vctrl, vctrl held         | 382.98 / 577.14 MHz | 382.93 / 574.29 MHz | 383.49 / 574.29 MHz |
| clk0 in the held pre-run before the judged run     | 383.99 / 575.99 MHz | 384.00 / 575.99 MHz | 383.96 / 575.83 MHz |
| worst of the 20 cycles before the step, at the PFD | 25.5 / 9.1 ps       | 6.6 / 3.5 ps        | 26.7 / 41.4 ps      |
| worst of the last three of them (quiet rows)       | 25.5 / 9.1 ps       | 6.6 / 3.1 ps        | 26.7 / 41.4 ps      |
| fb pin after ref pin over the last three cycles    | 57.0 / 40.7 ps      | 50.7 / 47.1 ps      | 46.6 / 60.6 ps      |
| model error after the 300 ps step                  | 2.7 / 3.7 %         | 1.9 / 5.2 %         | 10.0 / 12.4 %       |
| ten-cycle correction against the model's           | +2.3 / +4.3 %       | +0.3 / -5.8 %       | +14.7 / +16.5 %, both missed |

The delay from the ref pin to the fb pin is printed beside the quiet figure, and Reference receiver, section 3, gives the part of it that the two receivers' delays set.
The figures are from CI run eeaf226, the first at trtol 1; at trtol 7 (CI run c39ac13) the quiet rows read 61.9 / 16.7, 14.0 / 4.2 and 64.3 / 34.8 ps at tt, ss and ff.
The 576 MHz quiet row misses at ff alone: that run's first correction put the ring at 579.08 MHz, so its judged run starts off lock and still pulls in over its 20 cycles.
At ff the core corrects about 15 % more than the model in both modes, so both correction rows miss there (section 8.1); the model's structure was chosen on runs at trtol 7, and its band curves and Kvco come from the vco bench, which still integrates at trtol 7, though at trtol 1 its Kvco at ff moves by only -0.5 and +1.6 % (development runs).

The acquisition runs (`cqc.benches.acquisition`, `make lock` and `make lock-corners`) start the whole core on transistors, receivers included, with the prescaler's extraction and the model's codes as DC levels, at least 1.5 % fast, at least 30 mV above the lock point and with fb 2 ns early. They acquire lock, and in the same transient the reference steps by 300 ps and then by -150 ps.
They ran at tt, ss and ff as the loop bench's stage, outside sign-off (`signoff sim` at commit c33cf72, development runs, extracted prescaler and schematics, ngspice's default tolerances, the trapezoidal rule), and the table below gives their figures (Closed loop on transistors, section 8.10); they have not been run again at trtol 1.
As CI's loop bench they would bring `.ci/run` to about 110 minutes or more against CI's 120 (Run times, section 18), so CI's lock rows still come from the settling run (section 8.2, lock_acquisition).

| figure, acquisition runs, 384 / 576 MHz                    | limit                  | tt                | ss                | ff                                           |
|------------------------------------------------------------|------------------------|-------------------|-------------------|----------------------------------------------|
| start, frequency error                                     | at least 1.5 %         | 2.13 / 1.79 %     | 1.97 / 1.88 %     | 2.85 % / not finished                        |
| start, vctrl above the lock point                          | at least 30 mV         | 31.5 / 36.8 mV    | 31.6 / 50.2 mV    | 38.2 mV /                                    |
| reference cycles before the steps                          |                        | 98 / 95           | 134 / 133         | 122 / 108                                    |
| lock error over the 20 cycles before the steps, at the PFD | at most 100 ps         | 47.1 / 42.6 ps    | 31.4 / 39.0 ps    | 107.8 ps, missed / did not end in 100 minutes |
| worst of the last three cycles before the step             | at most 30 ps          | 23.5 / 4.1 ps     | 3.5 / 18.9 ps     | 87.6 ps, missed /                            |
| model error, 300 ps step                                   | at most 20 %           | 10.2 / 12.7 %     | 3.2 / 9.9 %       | 5.3 % /                                      |
| ten-cycle correction against the model's, 300 ps step      | within 10 %            | +7.8 / +18.8 %, missed | +2.2 / +12.6 %, missed | +7.2 % /                           |
| model error, -150 ps step, never used to choose the model  | at most 20 %           | 17.5 / 20.3 %, missed | 14.7 / 22.4 %, missed | 19.96 % /                          |
| reference spur, spectrum of clk0 - clk180, Hann window     | at most -40 dBc        | -67.1 / -81.9 dBc | -76.3 / -79.6 dBc | -54.7 dBc /                                  |
| power in lock, serializer loads excluded                   |                        | 2.84 / 3.24 mW    | 2.23 / 2.53 mW    | 3.68 mW /                                    |
| CPU with the pre-runs                                      |                        | 3846 / 4519 s     | 4139 / 4619 s     | about 5050 s / stopped after about 5000 s    |

The limits are those of the rows that judge CI's runs, and these runs are judged by none of them.
Settled from a real error, the runs at tt and ss hold their last three cycles within 23.5 ps, where CI's judged runs, started in lock, read up to 61.9 ps, so those misses of the quiet rows belong to the judged runs' start rather than to the loop's lock point.
At ff the 384 MHz run overshot to about +125 ps and then held about +100 ps while vctrl crept up by 4.5 mV over 2 us, the size of hold that the ring's numerical drift at the default truncation tolerance explains (failure notes "a slow tail left the lock error at 107.8 ps" and "the ring's frequency at a held vctrl moved with the solver's step control").

![Lock transient of the acquisition runs at tt](img/lock_transient.png)

The plot shows both acquisition runs at tt: the phase error at each reference edge and vctrl, from about 2 % fast and fb 2 ns early through lock to the 300 ps and -150 ps steps.
It uses the schematics with the prescaler's extraction and is drawn from the tables of the development runs at commit 2b48919 (`make lock`).

### 5.4 Logic and flow rows

The logic is judged once, since its simulation has no corner, and the flow times its slow and fast Liberty corners inside one run.
The following table gives its rows.

| row                                                      | limit         | tt            | ss | ff | source and run                                       |
|----------------------------------------------------------|---------------|---------------|----|----|------------------------------------------------------|
| logic_bench, failed checks of the cocotb bench           | 0             | 0 in 21 cases |    |    | logic bench, RTL against the model, CI run c39ac13   |
| logic_reset, outputs unknown after reset in Icarus       | 0             | 0             |    |    | logic bench, RTL, CI run c39ac13                     |
| flow_routing, violations after detailed routing          | 0             | 0             |    |    | flow bench, the flow's routed layout, CI run c39ac13 |
| flow_setup, worst setup slack, slow and fast, 5 % derate | at least 0 ns | 1.237 ns      |    |    | the same                                             |
| flow_hold, worst hold slack, slow and fast, 5 % derate   | at least 0 ns | 0.108 ns      |    |    | the same                                             |

The cocotb cases include a VCO that cannot reach its target and a prescaler that cannot lock, which end in failure codes 1 and 4 without lock.

The following table gives the flow bench's further figures in the same run, from the routed layout with the parasitics that the flow extracts (OpenRCX).
The power is that of the logic in lock, with the activity of an 85.3 us window in lock that the logic bench's harness simulates in RTL against the model's plant at tt in the 576 MHz mode (customquadclock logic flow, section 5).

| figure                            | slow corner | typical corner | fast corner | source and run                                       |
|-----------------------------------|-------------|----------------|-------------|------------------------------------------------------|
| worst setup slack                 | 1.237 ns    |                | 3.733 ns    | flow bench, the flow's routed layout, CI run c39ac13 |
| worst hold slack                  | 0.337 ns    |                | 0.108 ns    | the same                                             |
| power in lock, simulated activity | 0.526 mW    | 0.651 mW       | 0.806 mW    | the same                                             |
| cells, fillers excluded           | 4945        |                |             | the same                                             |
| area of those cells               | 62111 um2   |                |             | the same                                             |

The slow and fast corners are the kit's Liberty corners of section 3.2, and the typical one is the kit's typical Liberty corner, at which the plan sets a budget of 0.3 mW for the logic.
Clock gates on the idle register groups and a clock tree of sg13g2_buf_4 cells brought the typical figure down from 2.70 mW in the flow's run flow-1 at commit 86db02e to 0.65 mW here.
With OpenSTA's default activity in place of the simulated one the flow gives 2.33 mW at its worse corner.
The counters and the fb synchroniser run in every cycle of lock by design, so the rest stays above the budget (customquadclock logic flow, section 5).
Layout DRC and LVS of the logic are not run, because the flow's `make lvs` fails as installed.

### 5.5 Project rows

The project adds the rows below to guard the control window, the starts, the transistor runs of both modes, the PFD near lock, the reference receiver and the standby current.

| row                                                                                          | limit                             | tt                           | ss              | ff                                   | source and run                                                                                      |
|----------------------------------------------------------------------------------------------|-----------------------------------|------------------------------|-----------------|--------------------------------------|-----------------------------------------------------------------------------------------------------|
| mid_low_band, band 0 at vdd/2                                                                | at most 384 MHz                   | 308.4 MHz                    | 264.2 MHz       | 372.2 MHz                            | vco bench, schematic, CI run c39ac13                                                                |
| mid_high_band, band 15 at vdd/2                                                              | at least 576 MHz                  | 720.0 MHz                    | 613.5 MHz       | 825.7 MHz                            | vco bench, schematic, CI run c39ac13                                                                |
| vco_cold_start, from the common-mode state                                                   | oscillates                        | yes                          | yes             | yes                                  | vco bench, schematic, CI run c39ac13                                                                |
| prescaler_cold_start, from the common-mode state                                             | oscillates                        | yes                          | yes             | yes                                  | prescaler bench, extracted layout, CI run c39ac13                                                   |
| prescaler_low_code, current code 0, injection held, every cap code                           | output toggles                    | yes                          | yes             | yes                                  | prescaler bench, extracted layout, CI run c39ac13                                                   |
| mode0_quiet, mode1_quiet, worst of the last three cycles in lock, at the PFD                 | within 30 ps                      | 25.5 and 9.1 ps              | 6.6 and 3.1 ps  | 26.7 ps, and 41.4 ps, missed         | loop bench, transistor runs, extracted prescaler and schematics, CI run eeaf226                     |
| mode0_count, mode1_count, VCO cycles per fb cycle                                            | exactly 8 and 12                  | 8 and 12                     | 8 and 12        | 8 and 12                             | loop bench, transistor runs, CI run c39ac13                                                         |
| mode0_sign, mode1_sign, correction after the step                                            | vctrl falls and the error shrinks | yes                          | yes             | yes                                  | loop bench, transistor runs, CI run c39ac13                                                         |
| mode0_correction, ten-cycle correction against the model's                                   | within 10 %                       | +2.3 %                       | +0.3 %          | +14.7 %, missed                      | loop bench, transistor run of mode 0 against the model, CI run eeaf226                              |
| mode1_correction, the same in mode 1                                                         | within 10 %                       | +4.3 %                       | -5.8 %          | +16.5 %, missed                      | loop bench, transistor run of mode 1 against the model, CI run eeaf226                              |
| slip_state_constant, through both transistor runs                                            | constant                          | yes                          | yes             | yes                                  | loop bench, transistor runs, CI run c39ac13                                                         |
| pfd_dead_zone, largest lag of the sweep not followed                                         | at most 10 ps                     | 0 ps                         | 0 ps            | 0 ps                                 | pfd bench, schematic, through the core's receivers, CI run c39ac13                                  |
| pfd_static_offset, fb lag at which the PFD and pump give no charge                           | within 10 ps either way           | 0.71 ps                      | 0.77 ps         | -0.24 ps                             | pfd bench, schematic, through the core's receivers, CI run c39ac13                                  |
| refbuf_edge_match, reference receiver's output edge against fb's, ref edges of 100 to 500 ps | at most 20 %                      | 1.05 %                       | 0.28 %          | 1.23 %                               | refbuf bench, schematic, CI run c39ac13                                                             |
| standby, supply current of the core with pd set                                              | at least 0, at most 10 uA         | 0.19 uA                      | 2.41 uA         | 0.07 uA                              | loop bench, operating point, extracted prescaler and schematics, receivers included, CI run c39ac13 |

In CI run eeaf226, at trtol 1, the transistor runs corrected 247.0, 241.0 and 253.9 ps over ten cycles in mode 0 against the model's 241.5, 240.2 and 221.4 ps, and 252.2, 219.9 and 271.3 ps in mode 1 against 241.7, 233.5 and 232.8 ps (tt, ss and ff).
The quiet row of mode 1 misses at ff, where that run starts off lock after its first correction overshot to 579.08 MHz, and both corrections miss at ff, where the core corrects about 15 % more than the model (section 8.1, and failure note "the ring's frequency at a held vctrl moved with the solver's step control").
The slip detector's smallest timing margin in those runs was 558, 741 and 470 ps.
The pfd bench printed the same figures in CI run c39ac13 as in the runs of section 5.9.
The refbuf bench loads the receivers with the PFD of its own flip-flops, and its edge match of 1.05, 0.28 and 1.23 % differs from the 0.48, 0.23 and 1.16 % of the runs at commit 252e23a (Reference receiver, section 5), which loaded them with the earlier PFD of kit flip-flops.
The standby current is taken at the logic's reset codes with the reference low, and at most 10.0 nA of it flows through the solver's shunts.
The bench takes an operating point only with every node within 10 mV of the rails and with vdd's current returned by the other sources, the metered ground and the shunts.
A point that fails is solved again from itself with every node set inside the rails (failure note "false operating points of the core in power-down").
On the prescaler's schematic outside signoff, the checked points gave 0.242, 3.112 and 0.0704 uA at tt, ss and ff on the earlier V-I converter.

### 5.6 VCO

The following table gives further figures of the vco bench on the schematic in CI run c39ac13, the same as in CI run 7b57ab3. They are not rows of the specification.

| figure                                                          | design aim  | tt               | ss               | ff               | source and run                       |
|-----------------------------------------------------------------|-------------|------------------|------------------|------------------|--------------------------------------|
| Kvco over the control window                                    |             | 247 to 253 MHz/V | 203 to 226 MHz/V | 243 to 284 MHz/V | vco bench, schematic, CI run c39ac13 |
| largest band step at vdd/2                                      | at most 5 % | 6.71 %           | 6.39 %           | 6.40 %           | vco bench, schematic, CI run c39ac13 |
| drift at a fixed control voltage, band 8 at vdd/2, -40 to 125 C | at most 6 % | 0.10 %           | 2.10 %           | 1.92 %           | vco bench, schematic, CI run c39ac13 |

![VCO tuning curves at tt](img/vco_tuning.png)

The band steps exceed the plan's 5 % because the split-header converter's mid-band rows need a wider band span at tt (VCO band steps and drift, section 5, and section 8.2).

The tuning curves show all 16 bands at tt, each measured at 0.30 V, vdd/2 and vdd - 0.30 V and joined by straight lines, with 384 and 576 MHz dashed (vco bench, schematic, `make plots` at commit 49df7b2, whose VCO is that of CI run c39ac13).
Its range figures of 240.7 and 798.6 MHz equal those of CI run c39ac13 at tt.

### 5.7 Loop

The following table gives the loop's settings and dynamics at each corner, from the block runs and the model of the model bench in CI run c39ac13, with the new PFD and pump.
The reset charge is the net charge that one PFD reset leaves on vctrl, over the pump current, with the PFD driven through the core's receivers, and the lag is the V-I converter's, held as one pole with the phase lag at 1.5 MHz (Loop model, section 2).

| figure                                                                    | tt                           | ss                           | ff                           | source and run                                        |
|---------------------------------------------------------------------------|------------------------------|------------------------------|------------------------------|-------------------------------------------------------|
| pump current at trim 7, mode 0 / mode 1                                   | 14.01 / 21.01 uA             | 12.03 / 18.04 uA             | 16.22 / 24.32 uA             | model bench, block runs, schematic                    |
| worst pump trim error against its table                                   | 0.58 %                       | 0.81 %                       | 0.27 %                       | model bench, block runs, schematic                    |
| filter R, C1, C2                                                          | 12.98 kOhm, 46.2 pF, 3.85 pF | 14.56 kOhm, 50.8 pF, 4.24 pF | 11.58 kOhm, 41.6 pF, 3.47 pF | model bench, block runs, schematic                    |
| force levels low, mid, high                                               | 0.301, 0.599, 0.897 V        | 0.286, 0.569, 0.852 V        | 0.316, 0.630, 0.943 V        | model bench, block runs, schematic                    |
| reset charge over the pump current, mode 0 / mode 1                       | -18.2 / -14.3 ps             | -9.6 / -7.5 ps               | -16.4 / -11.7 ps             | model bench, block runs at the lock points, schematic |
| VCO control lag, mode 0 / mode 1                                          | 1.59 / 1.87 ns               | 2.19 / 2.81 ns               | 1.18 / 1.46 ns               | model bench, block runs at the lock points, schematic |
| crossover, mode 0 / mode 1                                                | 0.906 / 0.931 MHz            | 0.894 / 0.868 MHz            | 0.897 / 0.884 MHz            | model bench, model                                    |
| phase margin, mode 0 / mode 1                                             | 55.0 / 54.9 deg              | 54.7 / 54.7 deg              | 54.2 / 54.1 deg              | model bench, model                                    |
| peaking, mode 0 / mode 1                                                  | 2.01 / 1.98 dB               | 1.78 / 1.82 dB               | 2.35 / 2.37 dB               | model bench, model                                    |
| band held in the ramp, mode 0 / mode 1                                    | 4 / 12                       | 7 / 14                       | 1 / 9                        | model bench, model                                    |
| sampler window, mean over the trims                                       | 127 ps                       | 122 ps                       | 115 ps                       | model bench, block runs, schematic                    |
| sampler trim step, mean                                                   | 60.1 ps                      | 72.5 ps                      | 44.6 ps                      | model bench, block runs, schematic                    |
| centred locked phase against the window at the best trim, mode 0 / mode 1 | 36 ps inside / 42 ps inside  | 40 ps inside / 27 ps inside  | 45 ps inside / 52 ps inside  | model bench, model                                    |

With the earlier PFD and pump, CI run 7b57ab3 gave a reset charge of -19.1 / -28.4, -29.6 / -32.8 and 14.8 / 2.3 ps at tt, ss and ff.
The sampler's window is an rhigh resistor into an NMOS gate capacitor, whose spreads run against each other, so it stays within the 96 to 144 ps that the design sets at every corner (failure note "window spread over the corners").

### 5.8 Jitter and phase noise

The jitter is an estimate from simulated sensitivities and device noise, made at tt on the schematics and, for the prescaler, on its extracted layout.
The ring's impulse sensitivity comes from charge kicks in one transient, and the device noise from `.noise` at the cycle's bias points (Jitter estimate, section 1).
The two VCO sources are shaped by the loop's high-pass, the pump, the filter and the prescaler by its low-pass, and the spectra are integrated from 10 kHz to 20 MHz.
The following table gives the estimate by source in both modes from the model bench at tt in CI run c39ac13, at the lock settings that the model gives from the run's own block runs.

| source                            | 384 MHz       | 576 MHz      | source and run                                                                                                                                        |
|-----------------------------------|---------------|--------------|-------------------------------------------------------------------------------------------------------------------------------------------------------|
| ring                              | 8.62 ps rms   | 8.10 ps rms  | model bench (`cqc.noise`), model on schematic sensitivities, CI run c39ac13, an estimate from simulated sensitivities and device noise                |
| V-I converter and its bias        | 3.59 ps rms   | 3.60 ps rms  | the same                                                                                                                                              |
| pump                              | 1.19 ps rms   | 0.88 ps rms  | the same                                                                                                                                              |
| filter resistor                   | 2.05 ps rms   | 1.39 ps rms  | the same                                                                                                                                              |
| prescaler, at the output          | 3.12 ps rms   | 1.78 ps rms  | the same run, model on the sensitivities of the prescaler's extracted layout, an estimate from simulated sensitivities and device noise (section 6.3) |
| total                             | 10.12 ps rms  | 9.19 ps rms  | the same run, an estimate from simulated sensitivities and device noise                                                                               |
| free-running VCO, L(1 MHz)        | -100.4 dBc/Hz | -97.4 dBc/Hz | the same run, schematic, an estimate from simulated sensitivities and device noise                                                                    |
| free-running ring alone, L(1 MHz) | -100.9 dBc/Hz | -97.8 dBc/Hz | the same                                                                                                                                              |

The plan's figures for the VCO are -103 and -100 dBc/Hz at 1 MHz, which the ring alone misses by 2.1 and 2.2 dB, and the V-I converter adds 0.5 dB to it.
The pump's part follows the PFD's up and dn pulse in lock, which the model bench puts at 333 ps at tt in the same run. The earlier PFD's longer pulse gave 1.55 and 1.17 ps rms in CI run 7b57ab3.
The estimate leaves out the receivers, the D2S buffers, the TSPC and monitor dividers, the prescaler's injecting and output inverters, the PFD's own timing noise and the reference.
The ring is now the largest source, and most of the converter's part is the controlled diode's and the gate filter resistor's noise (Jitter estimate, section 2.1).

The following table gives the total by corner from the same run. The rows are judged at tt alone.

| mode    | tt           | ss           | ff          | source and run                                                                                                                                                              |
|---------|--------------|--------------|-------------|-----------------------------------------------------------------------------------------------------------------------------------------------------------------------------|
| 384 MHz | 10.12 ps rms | 11.12 ps rms | 8.82 ps rms | model bench (`cqc.noise`), model on schematic sensitivities and the prescaler's extracted layout, CI run c39ac13, an estimate from simulated sensitivities and device noise |
| 576 MHz | 9.19 ps rms  | 9.30 ps rms  | 8.06 ps rms | the same                                                                                                                                                                    |

![Phase noise by source at tt](img/phase_noise.png)

The plot shows the closed-loop phase noise by source in both modes, an estimate from simulated sensitivities and device noise (`make plots` at commit 49df7b2, `python3 -m cqc.noise --corner tt` with the model's typical parameters, schematics with the earlier PFD and the prescaler's extracted layout, Jitter estimate, section 4).
Its totals of 10.37 and 9.32 ps rms differ from the model bench's by the typical parameters in place of the block runs and by the earlier PFD's pulse.

### 5.9 PFD near lock

The pfd bench drives the PFD and pump on transistors through the core's two receivers, with vctrl held at vdd/2, trim 7 in the 576 MHz mode, and steps the fb lag from cycle to cycle (PFD and pump near lock, section 2).
The PFD is built of its own static flip-flops, whose reset passes a NAND and four inverters, and each pump switch pair is driven through equal chains.
The following table gives its figures at the sign-off corners and, outside sign-off, at the crossings (`python3 -m cqc.benches.pfd --corner C`, schematic, runs at commit d403942).

| figure                               | tt      | ss      | ff      | ss_cold | ff_hot  | ss_bcs  | ff_wcs  |
|--------------------------------------|---------|---------|---------|---------|---------|---------|---------|
| up and dn pulse at zero error        | 331 ps  | 466 ps  | 239 ps  | 450 ps  | 305 ps  | 466 ps  | 239 ps  |
| gain, charge per lag at +-50 ps      | 23.0 uA | 19.6 uA | 26.8 uA | 19.5 uA | 24.4 uA | 23.7 uA | 22.3 uA |
| gain at +-5 ps, share of that gain   | 98.3 %  | 98.1 %  | 98.6 %  | 101.0 % | 99.7 %  | 97.7 %  | 97.8 %  |
| static offset, fb lag at zero charge | 0.71 ps | 0.77 ps | -0.24 ps | -2.80 ps | -2.17 ps | 0.55 ps | -0.17 ps |
| dead zone                            | 0 ps    | 0 ps    | 0 ps    | 0 ps    | 0 ps    | 0 ps    | 0 ps    |

A lag is followed when its charge, taken from the zero cycle's, has the lag's sign and at least half the gain times the lag, and the dead zone's resolution is the 5 ps of the smallest lag.
The project row pfd_static_offset holds the static offset within 10 ps either way at every corner.
The gain lies 8 to 10 % above the pump's DC current, about 3 points of it from the PFD's faster reset after a late second edge (PFD and pump near lock, section 6).

### 5.10 Faults

Each configuration applies its deliberate faults to a copy of the tree and must see the named row fail. The following table gives what CI run c39ac13 found, the same as CI run 7b57ab3.

| fault                    | what it breaks                                                         | caught by, in CI run c39ac13                                                  |
|--------------------------|------------------------------------------------------------------------|-------------------------------------------------------------------------------|
| filter-resistor-width    | filter resistor drawn 2 um wide, about 6.5 kOhm                        | bandwidth_576, 0.882 to 0.979 MHz at the three corners against 1.2 to 1.8 MHz |
| logic-slip-state-ignored | the slip_state compare of the lock detector                            | logic_bench, 3 failed checks against 0                                        |
| pfd-inputs-crossed       | the PFD's input inverters swapped, so up follows fb and dn follows ref | pfd_dead_zone, 50 ps at the three corners against at most 10 ps               |
| layout-cap-bits-swapped  | two capacitor DAC bits swapped in the prescaler's layout               | the lvs check, which finds the capacitors' areas swapped                      |

The faults took 825 s of the loop's configuration and 10 s of the prescaler's.

## 6 Prescaler

The prescaler is the IP's only drawn analog block.
It is a two-stage differential ring with cross-coupled loads whose stages are injected in antiphase at their own tail nodes, so that it divides the 384 or 576 MHz tap by 2.
A 2-bit capacitor DAC and a 7-bit current DAC set its free-running frequency, and centring places it in the middle of its lock range.
Every figure of this section comes from its extracted layout, unless the schematic is named.

### 6.1 Lock range

The following table gives the prescaler bench's centring and lock range on the extracted layout in CI run c39ac13, the same as in CI run 7b57ab3.
The edges are found in steps of 1 %, and an edge that still locks at 25 % is given as 25 %.
The prescaler_drawn bench of the prescaler's configuration found the same centres and edges in the same run.

| figure                                  | limit             | tt        | ss        | ff        | source and run                                    |
|-----------------------------------------|-------------------|-----------|-----------|-----------|---------------------------------------------------|
| centre at 384 MHz, cap and current code |                   | 1, 36     | 1, 50     | 2, 63     | prescaler bench, extracted layout, CI run c39ac13 |
| lock range at 384 MHz, low / high       | at least 5 % each | 12 / 16 % | 15 / 25 % | 11 / 14 % | prescaler bench, extracted layout, CI run c39ac13 |
| centre at 576 MHz, cap and current code |                   | 1, 39     | 1, 76     | 2, 67     | prescaler bench, extracted layout, CI run c39ac13 |
| lock range at 576 MHz, low / high       | at least 5 % each | 14 / 22 % | 25 / 24 % | 12 / 21 % | prescaler bench, extracted layout, CI run c39ac13 |

Every centre lies in the middle half of the current DAC, and every corner keeps a capacitor code in reserve on each side of its centre (Prescaler layout, section 6).

### 6.2 Power

The following table gives the prescaler's supply power, locked at 576 MHz.

| figure                   | tt     | ss     | ff     | source and run                                    |
|--------------------------|--------|--------|--------|---------------------------------------------------|
| power, locked at 576 MHz | 175 uW | 170 uW | 222 uW | prescaler bench, extracted layout, CI run c39ac13 |

### 6.3 Jitter

The prescaler's jitter is an estimate from simulated sensitivities and device noise on its extracted layout, made with the method of the VCO's ring (Jitter estimate, section 1.3).
Its impulse sensitivity comes from charge kicks into the free-running ring at the centred codes, and its device noise from `.noise` at the cycle's bias points and from the current that feeds the ring.
The lock high-passes this noise to first order at the Adler corner of the block runs' half lock range, and the loop passes it to the output through its low-pass as noise of the feedback path.
The following table gives the figures at tt.

| figure                                                        | 384 MHz           | 576 MHz            | source and run                                                                                                         |
|---------------------------------------------------------------|-------------------|--------------------|------------------------------------------------------------------------------------------------------------------------|
| additive jitter at the prescaler's output, 10 kHz to 20 MHz   | 4.80 ps rms       | 2.73 ps rms        | model bench (`cqc.noise`), extracted layout, CI run c39ac13, an estimate from simulated sensitivities and device noise |
| jitter at the VCO's output through the loop, 10 kHz to 20 MHz | 3.12 ps rms       | 1.78 ps rms        | the same                                                                                                               |
| free-running L(1 MHz) at its output, injectors held on        | -80.1 dBc/Hz      | -77.3 dBc/Hz       | the same                                                                                                               |
| centred cap and current code                                  | 1, 37             | 1, 36              | the same, centred by the model on the block runs' curves                                                               |
| detuning of the lock, fraction of the input                   | -1.27 %           | -0.10 %            | the same                                                                                                               |
| locking corner, from the block runs' half lock range          | 71.6 MHz (18.7 %) | 113.8 MHz (19.7 %) | the same, half lock range from the block runs on the extracted layout                                                  |

The worse mode is 384 MHz, where `prescaler_jitter_ps` is 3.12 ps rms at the output and `prescaler_own_jitter_ps` 4.80 ps rms at the prescaler's output, both estimates from simulated sensitivities and device noise.
Most of it is flicker noise of the current that feeds the ring's supply node, from the current DAC, its mirror and the bias.
The block runs' locked phase moves about half as far with detuning as Adler's equation predicts (-0.50 and -0.48 of the ideal slope at tt), which points to a stiffer lock and would halve these figures, so the Adler corner gives the larger estimate.
Only tt was run.

### 6.4 Layout, checks and area

The following table gives the checks of the prescaler's configuration and its extracted figures in CI run c39ac13, the same as in CI run 7b57ab3.

| check or figure                                | result                         | source and run                                             |
|------------------------------------------------|--------------------------------|------------------------------------------------------------|
| DRC, the kit's KLayout deck                    | no violation                   | drc check, layout, CI run c39ac13 (signoff/prescaler.toml) |
| LVS against the xschem netlist                 | 116 devices and 18 ports match | lvs check, layout, CI run c39ac13                          |
| extracted wiring, whole block                  | 504.5 fF, capacitance only     | pex check, extracted layout, CI run c39ac13                |
| area                                           | 6396.9 um2                     | lvs check (cqc_prescaler.area_um2), layout, CI run c39ac13 |
| bounding box                                   | 94.65 um by 67.58 um           | layout of commit bb15046 (Prescaler layout, section 4)     |
| wiring of tail_a and tail_b                    | 2.33 and 2.30 fF               | prescaler bench, extracted layout, CI run c39ac13          |
| wiring of the injector gates gate_a and gate_b | 3.46 and 3.98 fF               | prescaler bench, extracted layout, CI run c39ac13          |
| layout fault (capacitor bits swapped)          | caught by LVS                  | faults check, CI run c39ac13 (section 5.10)                |

The density and antenna rules of the kit are not run (Prescaler layout, section 3).
The tails' wiring matters because the injection efficiency falls as each tail node's capacitance grows.

![Prescaler layout](img/prescaler_layout.png)

The picture is drawn by KLayout with the kit's layer colours from the GDS that the layout script builds (`make layout-png`).

### 6.5 Schematic against extraction

CI runs the prescaler bench on the extraction alone. `make prescaler-twin` runs it at tt with `--twin`, which also centres the schematic netlist, whose ring holds no wire loads, so that the two stand side by side.
The following table gives that comparison from the development run under `signoff sim` at commit bb15046 (Prescaler layout, section 7), with the extraction of CI run c39ac13 below it.

| netlist                            | 384 MHz centre (cap, code) | 384 MHz lock, low / high | 576 MHz centre (cap, code) | 576 MHz lock, low / high | source and run                                      |
|------------------------------------|----------------------------|--------------------------|----------------------------|--------------------------|-----------------------------------------------------|
| schematic                          | 2, 38                      | 11 / 16 %                | 2, 41                      | 13 / 22 %                | prescaler bench with `--twin` at tt, commit bb15046 |
| extracted layout                   | 1, 36                      | 12 / 15 %                | 1, 39                      | 14 / 21 %                | the same run                                        |
| extracted layout, present revision | 1, 36                      | 12 / 16 %                | 1, 39                      | 14 / 22 %                | prescaler bench at tt, CI run c39ac13               |

The extracted ring wiring takes the place of about one capacitor step, so the extracted ring centres one capacitor code faster at nearly the same current code, and its lock range moves by at most 1 % on either side.
The schematic was not run beside the present extraction.

## 7 Power and area summary

The following table gives the supply power at 576 MHz, as a whole and by block, and the standby current.
The block figures come from separate benches, so they do not add up to the core's figure exactly.
The logic's figures are those of the kit's typical, slow and fast Liberty corners, given in the tt, ss and ff columns.

| row                                           | limit                     | tt       | ss       | ff       | source and run                                                                                                   |
|-----------------------------------------------|---------------------------|----------|----------|----------|------------------------------------------------------------------------------------------------------------------|
| power, core locked at 576 MHz, outputs loaded | at most 10 mW at tt       | 3.23 mW  | 2.53 mW  | 4.10 mW  | loop bench, transistor run of mode 1, extracted prescaler and schematics, receivers included, CI run eeaf226     |
| VCO ring and V-I converter near 576 MHz       |                           | 1.41 mW  | 1.04 mW  | 1.70 mW  | vco bench, schematic, CI run c39ac13                                                                             |
| eight D2S buffers near 576 MHz                |                           | 1.17 mW  | 0.89 mW  | 1.66 mW  | vco bench, schematic, CI run c39ac13                                                                             |
| prescaler, locked at 576 MHz                  |                           | 0.175 mW | 0.170 mW | 0.222 mW | prescaler bench, extracted layout, CI run c39ac13                                                                |
| two receivers at 48 MHz                       |                           | 0.012 mW | 0.011 mW | 0.014 mW | refbuf bench, schematic, CI run c39ac13, supply current (10.1, 9.5 and 10.9 uA) times vdd                        |
| PFD at 48 MHz, fb aligned                     |                           | 0.023 mW | 0.020 mW | 0.026 mW | development deck of the PFD, schematic, commit ddc485f (PFD and pump near lock, section 8)                       |
| bypass divider at 576 MHz                     |                           | 0.026 mW | not run  | not run  | development deck of the divider at tt, schematic (Small blocks at the crossings of the corner ranges, section 4) |
| bias                                          |                           | 0.031 mW | not run  | not run  | development deck of the bias at tt, schematic (the same page, section 7)                                         |
| logic in lock at 48 MHz, simulated activity   |                           | 0.651 mW | 0.526 mW | 0.806 mW | flow bench, the flow's routed layout, CI run c39ac13                                                             |
| IP in lock at 576 MHz, core and logic         |                           | 3.88 mW  |          |          | sum of the core's row (loop bench, CI run eeaf226) and the logic's typical corner (flow bench, CI run c39ac13)   |
| standby supply current of the core, pd set    | at least 0, at most 10 uA | 0.19 uA  | 2.41 uA  | 0.07 uA  | loop bench, operating point, extracted prescaler and schematics, receivers included, CI run c39ac13              |

At tt the IP draws 3.88 mW in lock at 576 MHz. That is the core's 3.23 mW from the transistor run of the loop bench in CI run eeaf226 and the logic's 0.65 mW at the typical Liberty corner from the flow bench in CI run c39ac13.
The core's row counts the two receivers but neither the logic nor the serializer's input, and the standby row counts the core alone, without the logic's leakage.

The following table gives the area that is known.
Only the prescaler and the logic have a layout, so the IP's area is not known yet.

| row                                 | value      | source and run                                                                                           |
|-------------------------------------|------------|----------------------------------------------------------------------------------------------------------|
| prescaler                           | 6396.9 um2 | lvs check, layout, CI run c39ac13 (signoff/prescaler.toml)                                               |
| loop filter capacitors, device area | 33,280 um2 | schematic of cqc_lf, C1 of 12 cap_cmim of 50 um by 51.2 um, C2 of 50 um by 51.2 um, spacing not counted |
| VCO gate filter capacitor, device area | 51,200 um2 | schematic of cqc_vco_vi, C2 of 8 cap_cmim of 80 um by 80 um (77 pF), spacing not counted |
| logic cells, fillers excluded       | 4945       | flow bench, the flow's routed layout, CI run c39ac13 |
| area of the logic's cells           | 62111 um2  | flow bench, the flow's routed layout, CI run c39ac13 |

The flow places the logic's cells at a core utilisation of 40 % to leave room for pin access, so its block is larger than the area of its cells (customquadclock logic flow, section 3).

## 8 Unmet rows and open findings

### 8.1 Unmet rows

The rows below are not met. Each stands in `signoff/pending` with its best figure, and each still runs and prints in CI.

| row              | limit                      | best figure                                                                                                                                          | source and run                                                                           | attempts recorded in                                                                                                                                |
|------------------|----------------------------|------------------------------------------------------------------------------------------------------------------------------------------------------|------------------------------------------------------------------------------------------|-----------------------------------------------------------------------------------------------------------------------------------------------------|
| mode1_quiet      | three cycles within 30 ps  | 9.1 / 3.1 / 41.4 ps at tt / ss / ff over the last three of 20 cycles in lock, read at the PFD behind the receivers, so the row misses at ff alone | loop bench, transistor run of mode 1, extracted prescaler and schematics, CI run eeaf226 |
| mode0_correction | within 10 % of the model's | the 384 MHz run corrects 253.9 ps over ten cycles against the model's 221.4 ps at ff (+14.7 %), and meets the row at tt (+2.3 %) and ss (+0.3 %) | loop bench, transistor run of mode 0 against the model, CI run eeaf226 |
| mode1_correction | within 10 % of the model's | the 576 MHz run corrects 271.3 ps against the model's 232.8 ps at ff (+16.5 %), and meets the row at tt (+4.3 %) and ss (-5.8 %) | loop bench, transistor run of mode 1 against the model, CI run eeaf226 |

The jitter rows are met since the split-header converter: 10.12 ps rms at tt against 15 ps and the stretch row's 12 ps (section 5.1), where CI run c3e87fa gave 39.2 ps rms on the earlier converter.
model_agreement is met at every corner, at 12.4 % at worst (section 5.3).
The quiet rows are read at the PFD's inputs, behind the core's receivers, so the reference's slow edge from the chip's route no longer reaches the PFD.
Since commit eeaf226 the transistor runs integrate at trtol 1: under ngspice's default truncation tolerance the simulated ring drifted by up to 1134 ppm in 2 us at a held vctrl, and with it the judged runs drifted from zero over their 20 cycles in lock (failure note "the ring's frequency at a held vctrl moved with the solver's step control"); mode0_quiet and the corrections at tt are now met.
The 576 MHz quiet row misses at ff because that run's first correction put the ring at 579.08 MHz, so the judged run starts off lock and still pulls in: that pre-run found its operating point only at the solver ladder's third shunt setting, and the runs from its snapshot ran at the first (failure note "a pre-run on another shunt setting than the judged run left the 576 MHz run at ff off lock", not fixed yet).
Both corrections miss at ff, where the core corrects about 15 % more than the model; the model's structure was chosen on runs at trtol 7; its band curves and Kvco come from the vco bench, which still integrates at trtol 7, but at trtol 1 the vco bench's Kvco at ff moves by only -0.5 and +1.6 % (development runs), too little to explain the 15 % (ring_step_control in section 8.2).

### 8.2 Open findings

The items below stand in `signoff/pending` as parts not built yet or open findings. None of them is a row that CI misses, but each bears on the figures of this datasheet or on the IP's use.

| item                    | figure                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                      | source and run                                                                                                                                                                                |
|-------------------------|-----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------|-----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------|
| prescaler_drawn_time    | the prescaler bench takes 278 / 434 / 270 s of CPU at tt / ss / ff and the drawn bench 233 / 379 / 242 s against 5 minutes, so both miss at ss                                                                                                                                                                                                                                                                                                                                                                                                                                                                              | CI run c39ac13, three recorded attempts in Run times, section 11                                                                                                                              |
| buffer_bench_time       | one mismatch sample of the buffer bench takes 26 to 43 s of CPU against 30 s, 27 to 45 s in CI run 672cbb3 and 20 to 28 s in CI run c3e87fa on a less loaded machine, with no attempt on it yet                                                                                                                                                                                                                                                                                                                                                                                                                             | CI run c39ac13 (Run times, sections 14 and 17)                                                                                                                                                |
| vco_band_step           | the largest band step at vdd/2 is 6.71 / 6.39 / 6.40 % at tt / ss / ff and 5.45 to 6.73 % at the crossings against the plan's 5 %, since the mid-band rows need a band span of 309.8 to 723.5 MHz at tt, out of reach with the mid-band rows after four recorded attempts, and the model's ramp keeps at least 217 mV of window margin instead                                                                                                                                                                                                                                                                              | vco bench and model bench, CI run c39ac13, and development runs at the crossings (VCO band steps and drift, sections 4 and 5)                                                                 |
| loop_bench_time         | the loop bench takes 5970 / 5166 / 6964 s of CPU at tt / ss / ff against 20 minutes with its block runs read from the model bench's store, two transistor runs of 2335 to 3627 s each with their pre-runs at trtol 1, and the settling run of 199 to 222 s | CI run eeaf226, three recorded attempts in Run times, section 12, the looser tolerances, which did not agree, in section 17, and trtol 1 in section 19 |
| model_bench_time        | the model bench takes 812 / 741 / 889 s of CPU at tt / ss / ff against 6 minutes, block runs of 446 to 551 s and model figures of 295 to 338 s, most of them the jitter estimate, which runs at every corner                                                                                                                                                                                                                                                                                                                                                                                                                | CI run c39ac13, three recorded attempts in Run times, section 12                                                                                                                              |
| prescaler_crossing_time | on the extracted layout the prescaler bench took 380 s at ss_cold, 357 s at ff_hot and 385 s at ss_bcs against 300 s, each mode measuring its lock range twice, and 209 s at ff_wcs                                                                                                                                                                                                                                                                                                                                                                                                                                         | runs with `--extracted` outside sign-off at commits 7eef6fc and adbfda1 (Small blocks at the crossings of the corner ranges, section 9)                                                       |
| slip_margin_corners     | on the extracted prescaler the slip flip-flop keeps at least 359 ps on the early side (ff, 576 MHz, -10 %) and 247 ps on the late side (ss, 576 MHz, +21 %) about 2 % inside the lock edges at tt, ss, ff and the four crossings, and at ss_cold in the 576 MHz mode the slip deck did not lock at +16 or +19 %, so the late side there is known only up to +3 % (1000 ps)                                                                                                                                                                                                                                                  | slip script with `--extracted` at commits 0e8a422 to e00019f (the same page, section 11)                                                                                                      |
| lock_acquisition        | lock_typical and lock_corners still come from the settling run, with a behavioural oscillator and dividers in the 576 MHz mode; the acquisition runs of the whole core with the receivers locked within 47.1 / 42.6 ps at tt and 31.4 / 39.0 ps at ss at 384 / 576 MHz and 107.8 ps at ff at 384 MHz (a slow tail, not fixed yet), the 576 MHz run at ff did not end within 100 minutes, and as CI's loop bench they would bring `.ci/run` to about 110 minutes or more against CI's 120 | the acquisition as the loop bench's stage (`signoff sim` at commit c33cf72), development runs (Closed loop on transistors, section 8.10), attempts on the time in Run times, section 18.2 |
| model_second_step       | on the -150 ps step, never used to choose the model, the model misses the acquisition runs at 576 MHz by 20.3 % at tt and 22.4 % at ss and meets the 384 MHz runs at 17.5 / 14.7 / 19.96 % at tt / ss / ff, since the comparison is set mostly by how well the lock point is known while the loop still moves after the first step; CI's model_agreement judges the 300 ps step of the runs started in lock alone | the same runs (Closed loop on transistors, sections 8.8 and 8.10) |
| standby_relock          | the fast relock from standby that keeps the band and centring codes, the specification's later work, is not built, and pd leads back through the full calibration of 215 to 328 us                                                                                                                                                                                                                                                                                                                                                                                                                                          | specification, later work                                                                                                                                                                     |
| ring_step_control       | under ngspice's default truncation tolerance the ring alone at a held vctrl drifted by 310 to 1134 ppm in 2 us, also with vbf held by a source; the loop's transistor runs integrate at trtol 1 since commit eeaf226, where the ring still follows vbf's own movement (+483 ppm in 2 us at tt at 576 MHz as vbf fell by 60 uV, 6.6 ppm a uV), and the vco bench, whose band curves the model takes, still integrates at trtol 7 | failure note "the ring's frequency at a held vctrl moved with the solver's step control", development runs of 2026-12-25 (`benches/dev/ring_step_control.py`) |
| tracking_cooling        | a part calibrated at 125 C and cooled to -40 C in 10 ms asks the tracking for a prescaler current code past 127 (model, 576 MHz, the logic bench's ff parameters), which the logic's locked state reports as a loss of lock, and the carry into the capacitor code is not built yet                                                                                                                                                                                                                                                                                                                                         | design review, finding 27                                                                                                                                                                     |
| vco_supply_pushing      | the VCO's supply pushing, about -340 MHz/V at 576 MHz at tt for a fast step, has no row and no design against it yet                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                        | design review, finding 28                                                                                                                                                                     |
| quadrature_tail         | the quadrature row holds at about 2.7 sigma over mismatch (4.11 deg worst at tt in 60 further samples against 4 deg), and the 3.5-sigma margin is not built yet                                                                                                                                                                                                                                                                                                                                                                                                                                                             | design review, finding 29                                                                                                                                                                     |

In the transistor runs of the loop bench, which hold the prescaler at its centred code, the slip detector kept 468 ps or more at every corner in CI run c39ac13 (section 5.5).
