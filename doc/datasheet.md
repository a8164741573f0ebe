# customquadclock datasheet

## 1 Description

customquadclock is a quadrature clock generator for the quarter-rate serializer of a 2.304 Gb/s serial-link transmitter, on IHP SG13G2 with sg13_lv devices.
From a 48 MHz reference it delivers four phases (0, 90, 180 and 270 degrees) at 384 MHz (N = 8) or 576 MHz (N = 12).

The loop is an integer-N charge-pump PLL.
A tri-state PFD drives a current-steering pump whose current scales with N, into a second-order filter of rppd and cap_cmim, and a beta multiplier biases the blocks.
The VCO is a four-stage differential ring with cross-coupled loads, tuned in 16 bands by switched cap_cmim.
Its V-I converter splits each stage's header: about 80 % of the ring current comes from a fixed header whose gate is filtered at 10 kHz, and the rest from a controlled header that the transconductor drives through one diode, so that the converter adds little noise.
Stages 0 and 2 drive the four differential-to-CMOS buffers (D2S), and stage 1 drives the injecting tap.
The feedback prescaler is an injection-locked two-stage ring, injected at its tail nodes, that divides by 2. A TSPC divider by 4 or 6 follows it.
The prescaler's free-running frequency is set by a 2-bit capacitor DAC and a 7-bit current DAC.
A sampler compares the prescaler's output with the injecting edge and retimes its decision to the reference, so that the logic can keep the prescaler centred in its lock range while temperature drifts.
The logic runs on the reference and holds the start-up sequencer, the band search, the gain check, prescaler centring and tracking, lock detection and a register block.
In lock the logic's idle register groups are clocked through clock gates, and with pd set every block of the core is switched off (standby current in section 7).

```
 ref 48 MHz --->[ PFD ]--up/dn-->[ CP ]-->[ LF ]--vctrl-->[ VCO: V-I, 4-stage ring, 16 bands ]--> 4 x D2S --> clk0/90/180/270
            fb ^                   ^ mode, trim, force                 | stage 1 (inj, injb)   | stage 3
               |                                                       v                       v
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
CI run c3e87fa is the sign-off run of CI, `.ci/run` on a fresh clone of main at commit c3e87fa, with the two sign-off configurations side by side (`make signoff`). It took 2281 s of wall time.
In it the loop's configuration ended in SIGNOFF OPEN, with every missed row listed in `signoff/pending`, and the prescaler's configuration in SIGNOFF PASS.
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
| reference frequency      |      | 48   |            | MHz  | CMOS, driven in the loop bench from 50 ohm with 100 ps edges and 200 fF of pad through a kit buffer (sg13g2_buf_2) |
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
| vco bench                                                             | schematic, earlier V-I converter | every limit of the vco bench's rows met, table below                                                                           | development runs (VCO band steps and drift, section 4)                                  |
| development decks of the PFD, dividers, feedback select, bias and D2S | schematic                        | every block divides, routes, starts and switches                                                                               | development runs (Small blocks at the crossings of the corner ranges, sections 2 to 8)  |
| pfd bench                                                             | schematic                        | dead zone 0 ps, static offset 1.4 to 35.4 ps                                                                                   | development runs (PFD and pump near lock, section 4)                                    |
| pump bench                                                            | schematic                        | forced vctrl within 10 mV of the bias level after 1.00 to 1.26 us, against the gain check's 2 us wait                          | development runs (Charge pump, section 2)                                               |
| pump window deck, 576 MHz mode                                        | schematic                        | up and down currents differ by at most 2.6 % (ff_wcs, 0.30 V)                                                                  | development runs (Charge pump, section 3)                                               |
| prescaler bench                                                       | extracted layout                 | every centre in the middle half of the current DAC, smaller side of the lock range at least 10 %                               | runs with `--extracted` (Small blocks at the crossings of the corner ranges, section 9) |
| buffer bench, seeds 1 to 5                                            | schematic                        | quadrature error at most 2.99 deg and duty error at most 1.87 %                                                                | development runs (the same page, section 10)                                            |
| slip script, about 2 % inside each lock edge                          | extracted prescaler, schematics  | at least 385 ps on the early side and 407 ps on the late side, the late side at ss_cold in the 576 MHz mode known only to +3 % | runs with `--extracted` (the same page, section 11)                                     |

The following table gives the vco bench at the crossings, on the schematic (development runs of `python3 -m cqc.benches.vco --corner NAME`, VCO band steps and drift, section 4).
Those runs were made on an earlier revision of the V-I converter, whose tt figures differ slightly from those of CI run c3e87fa (208.8 against 209.5 MHz for f_min), and they were not repeated on the present one.

| figure                             | limit        | ss_cold | ff_hot | ss_bcs | ff_wcs |
|------------------------------------|--------------|---------|--------|--------|--------|
| lowest band at 0.30 V (MHz)        | at most 370  | 202.8   | 248.6  | 266.3  | 161.7  |
| highest band at vdd - 0.30 V (MHz) | at least 590 | 655.1   | 892.1  | 771.9  | 787.6  |
| smallest band overlap (%)          | at least 3   | 20.8    | 24.7   | 13.7   | 41.6   |
| band 0 at vdd/2 (MHz)              | at most 384  | 271.8   | 373.0  | 351.7  | 293.1  |
| band 15 at vdd/2 (MHz)             | at least 576 | 582.4   | 790.5  | 714.2  | 659.0  |
| largest band step (%)              |              | 5.70    | 5.38   | 5.10   | 5.73   |
| cold start                         | oscillates   | yes     | yes    | yes    | yes    |

Both dividers fail their decks' own speed checks at ss_cold far above the frequencies that they meet in the loop, the bypass divider between 3 and 4 GHz against a VCO tap of at most 1.09 GHz, and the monitor at 3 GHz against at most 288 MHz.
The current DAC of the extracted prescaler compresses at the hot crossings, to 0.29 % a code in the 576 MHz mode at ff_hot, which still centres both modes and follows the temperature ramp's drift, and at ss_cold both modes centre at the fastest capacitor code.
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
Unless another run is named, the figures are from CI run c3e87fa, read from its table of values and from each bench's log.
A row judged at tt alone leaves ss and ff empty, and a figure that the bench prints at a corner where the row is not judged is given in parentheses.

### 5.1 Binding rows of the specification

The following table gives the binding rows, which hold at every corner unless a single corner is stated.

| row                                                            | limit             | tt                  | ss                 | ff                | source and run                                                                                                                                                              |
|----------------------------------------------------------------|-------------------|---------------------|--------------------|-------------------|-----------------------------------------------------------------------------------------------------------------------------------------------------------------------------|
| range_low, lowest band at 0.30 V                               | at most 370 MHz   | 209.5 MHz           | 197.2 MHz          | 220.2 MHz         | vco bench, schematic, CI run c3e87fa                                                                                                                                        |
| range_high, highest band at vdd - 0.30 V                       | at least 590 MHz  | 796.8 MHz           | 652.1 MHz          | 962.3 MHz         | vco bench, schematic, CI run c3e87fa                                                                                                                                        |
| band_overlap, smallest between neighbouring bands              | at least 3 %      | 28.0 %              | 18.5 %             | 36.9 %            | vco bench, schematic, CI run c3e87fa                                                                                                                                        |
| prescaler_lock_384, smaller side about the centred input       | at least 5 %      | 12 %                | 15 %               | 11 %              | prescaler bench, extracted layout, CI run c3e87fa                                                                                                                           |
| prescaler_lock_576, smaller side about the centred input       | at least 5 %      | 14 %                | 24 %               | 12 %              | prescaler bench, extracted layout, CI run c3e87fa                                                                                                                           |
| prescaler_lock_drawn, smaller side of the worse mode           | at least 5 %      | 12 %                | 15 %               | 11 %              | prescaler_drawn bench, extracted layout, CI run c3e87fa (signoff/prescaler.toml)                                                                                            |
| temperature_ramp_slips, -40 to 125 C in 10 ms, tracking on     | 0 cycles          | 0                   | 0                  | 0                 | model bench, model, CI run c3e87fa                                                                                                                                          |
| quadrature_error, 20 mismatch samples, both modes, untrimmed   | at most 4 deg     | 2.53 deg            | 2.82 deg           | 2.76 deg          | buffer bench, schematic, CI run c3e87fa                                                                                                                                     |
| duty_cycle, worst distance of duty from 50 %, the same samples | at most 2.5 %     | 1.37 %              | 1.87 %             | 1.47 %            | buffer bench, schematic, CI run c3e87fa                                                                                                                                     |
| jitter, 10 kHz to 20 MHz, worse mode, at tt                    | at most 15 ps rms | 39.2 ps rms, missed |                    |                   | model bench (`cqc.noise`), model on schematic sensitivities and the prescaler's extracted layout, CI run c3e87fa, an estimate from simulated sensitivities and device noise |
| power, locked at 576 MHz, outputs loaded, at tt                | at most 10 mW     | 3.30 mW             | (2.66 mW)          | (4.18 mW)         | loop bench, transistor run of mode 1, extracted prescaler and schematics, CI run c3e87fa                                                                                    |
| bandwidth_384, closed-loop -3 dB, with the pump trim picked    | 1.2 to 1.8 MHz    | 1.577 MHz, trim 6   | 1.610 MHz, trim 13 | 1.600 MHz, trim 1 | model bench, model, CI run c3e87fa                                                                                                                                          |
| bandwidth_576, closed-loop -3 dB, with the pump trim picked    | 1.2 to 1.8 MHz    | 1.600 MHz, trim 7   | 1.665 MHz, trim 15 | 1.551 MHz, trim 1 | model bench, model, CI run c3e87fa                                                                                                                                          |

The quadrature and duty figures are the worst of 20 samples and both modes (samples 8, 2 and 3 for quadrature, and 4, 17 and 4 for duty, at tt, ss and ff).
The ramp held no slip of the loop or of the prescaler in either mode, and its smallest margin of vctrl to the control window was 268, 209 and 319 mV at tt, ss and ff.
The bandwidths hold the VCO's control lag, which the model takes from a block run at each mode's lock point (section 5.7).
The power row counts the core's supply with the four outputs loaded by the serializer's input, whose own supply is not counted, and the logic's power is added in section 7.

### 5.2 Stretch rows

The stretch rows below are printed and gate nothing.

| row                                           | limit             | tt                  | ss        | ff        | source and run                                                                                                                                                              |
|-----------------------------------------------|-------------------|---------------------|-----------|-----------|-----------------------------------------------------------------------------------------------------------------------------------------------------------------------------|
| reference_spur, from the vctrl ripple in lock | at most -40 dBc   | -88.3 dBc           | -85.6 dBc | -86.2 dBc | loop bench, transistor run of mode 1, extracted prescaler and schematics, CI run c3e87fa, an estimate from the vctrl ripple                                                 |
| jitter_stretch, 10 kHz to 20 MHz, at tt       | at most 12 ps rms | 39.2 ps rms, missed |           |           | model bench (`cqc.noise`), model on schematic sensitivities and the prescaler's extracted layout, CI run c3e87fa, an estimate from simulated sensitivities and device noise |

### 5.3 Lock on transistors and model agreement

The loop bench uses the specification's two-run alternative at every corner, since the whole loop on transistors takes about an hour of CPU a corner.
The settling run keeps the bias, PFD, pump and filter on transistors and replaces the oscillator and dividers by behavioural blocks fitted to the bench's own block runs at that corner.
Two transistor runs, one in each mode, start in lock with every block on transistors, and after three quiet cycles the reference steps by 300 ps.
The model is started from each run's vctrl and filter plate at the step and compared with it cycle by cycle (Closed loop on transistors, section 4).
The following table gives the lock and agreement rows.

| row                                                   | limit          | tt      | ss      | ff           | source and run                                                                                                                                                 |
|-------------------------------------------------------|----------------|---------|---------|--------------|----------------------------------------------------------------------------------------------------------------------------------------------------------------|
| lock_typical, largest ref - fb offset, last 20 cycles | at most 100 ps | 57.7 ps |         |              | loop bench, settling run at 576 MHz, schematics with behavioural oscillator and dividers, CI run c3e87fa                                                       |
| lock_corners, the same at every corner                | at most 100 ps | 57.7 ps | 68.0 ps | 10.0 ps      | the same                                                                                                                                                       |
| model_agreement, largest model error after the step   | at most 20 %   | 18.0 %  | 10.7 %  | 16.3 %       | loop bench, model against the transistor runs (extracted prescaler and schematics), CI run c3e87fa                                                             |
| the same on the whole 2 us transistor loop            | at most 100 ps | 55.9 ps | 25.6 ps | not finished | `make lock` and `make lock-corners`, development runs, schematics with the prescaler's schematic before its extraction (Closed loop on transistors, section 6) |

The model error is the worse mode's. By mode it is 18.0 and 7.0 % at tt, 10.7 and 3.3 % at ss, and 14.5 and 16.3 % at ff (mode 0 and mode 1).
The settling run came within 100 ps after 1.38, 1.38 and 1.24 us at tt, ss and ff.

![Lock transient of the whole transistor loop at tt](img/lock_transient.png)

The plot shows the whole 2 us transistor loop of `make lock` at tt, locking at 576 MHz from a 2 ns phase error (schematics, with the prescaler's schematic before its extraction, Closed loop on transistors, section 6).

### 5.4 Logic and flow rows

The logic is judged once, since its simulation has no corner, and the flow times its slow and fast Liberty corners inside one run.
The following table gives its rows.

| row                                                      | limit         | tt            | ss | ff | source and run                                       |
|----------------------------------------------------------|---------------|---------------|----|----|------------------------------------------------------|
| logic_bench, failed checks of the cocotb bench           | 0             | 0 in 21 cases |    |    | logic bench, RTL against the model, CI run c3e87fa   |
| logic_reset, outputs unknown after reset in Icarus       | 0             | 0             |    |    | logic bench, RTL, CI run c3e87fa                     |
| flow_routing, violations after detailed routing          | 0             | 0             |    |    | flow bench, the flow's routed layout, CI run c3e87fa |
| flow_setup, worst setup slack, slow and fast, 5 % derate | at least 0 ns | 1.405 ns      |    |    | the same                                             |
| flow_hold, worst hold slack, slow and fast, 5 % derate   | at least 0 ns | 0.104 ns      |    |    | the same                                             |

The cocotb cases include a VCO that cannot reach its target and a prescaler that cannot lock, which end in failure codes 1 and 4 without lock.

The following table gives the flow bench's further figures in the same run, from the routed layout with the parasitics that the flow extracts (OpenRCX).
The power is that of the logic in lock, with the activity of an 85.3 us window in lock that the logic bench's harness simulates in RTL against the model's plant at tt in the 576 MHz mode (customquadclock logic flow, section 5).

| figure                            | slow corner | typical corner | fast corner | source and run                                       |
|-----------------------------------|-------------|----------------|-------------|------------------------------------------------------|
| worst setup slack                 | 1.405 ns    |                | 3.748 ns    | flow bench, the flow's routed layout, CI run c3e87fa |
| worst hold slack                  | 0.319 ns    |                | 0.104 ns    | the same                                             |
| power in lock, simulated activity | 0.525 mW    | 0.650 mW       | 0.806 mW    | the same                                             |
| cells, fillers excluded           | 4933        |                |             | the same                                             |
| area of those cells               | 61964 um2   |                |             | the same                                             |

The slow and fast corners are the kit's Liberty corners of section 3.2, and the typical one is the kit's typical Liberty corner, at which the plan sets a budget of 0.3 mW for the logic.
Clock gates on the idle register groups and a clock tree of sg13g2_buf_4 cells brought the typical figure down from 2.70 mW in the flow's run flow-1 at commit 86db02e to 0.65 mW here.
With OpenSTA's default activity in place of the simulated one the flow gives 2.42 mW at its worse corner.
The counters and the fb synchroniser run in every cycle of lock by design, so the rest stays above the budget (customquadclock logic flow, section 5).
Layout DRC and LVS of the logic are not run, because the flow's `make lvs` fails as installed.

### 5.5 Project rows

The project adds the rows below to guard the control window, the starts, the transistor runs of both modes, the PFD near lock and the standby current.

| row                                                                | limit                             | tt              | ss              | ff              | source and run                                                                  |
|--------------------------------------------------------------------|-----------------------------------|-----------------|-----------------|-----------------|---------------------------------------------------------------------------------|
| mid_low_band, band 0 at vdd/2                                      | at most 384 MHz                   | 318.8 MHz       | 271.9 MHz       | 378.9 MHz       | vco bench, schematic, CI run c3e87fa                                            |
| mid_high_band, band 15 at vdd/2                                    | at least 576 MHz                  | 694.9 MHz       | 590.2 MHz       | 816.9 MHz       | vco bench, schematic, CI run c3e87fa                                            |
| vco_cold_start, from the common-mode state                         | oscillates                        | yes             | yes             | yes             | vco bench, schematic, CI run c3e87fa                                            |
| prescaler_cold_start, from the common-mode state                   | oscillates                        | yes             | yes             | yes             | prescaler bench, extracted layout, CI run c3e87fa                               |
| prescaler_low_code, current code 0, injection held, every cap code | output toggles                    | yes             | yes             | yes             | prescaler bench, extracted layout, CI run c3e87fa                               |
| mode0_quiet, mode1_quiet, worst of three quiet cycles              | within 30 ps                      | 7.3 and 5.1 ps  | 10.0 and 0.8 ps | 3.7 and 1.4 ps  | loop bench, transistor runs, CI run c3e87fa                                     |
| mode0_count, mode1_count, VCO cycles per fb cycle                  | exactly 8 and 12                  | 8 and 12        | 8 and 12        | 8 and 12        | loop bench, transistor runs, CI run c3e87fa                                     |
| mode0_sign, mode1_sign, correction after the step                  | vctrl falls and the error shrinks | yes             | yes             | yes             | loop bench, transistor runs, CI run c3e87fa                                     |
| mode0_correction, ten-cycle correction against the model's         | within 10 %                       | +18.1 %, missed | +9.6 %          | +17.3 %, missed | loop bench, transistor run of mode 0 against the model, CI run c3e87fa          |
| mode1_correction, the same in mode 1                               | within 10 %                       | -3.7 %          | -3.5 %          | +21.8 %, missed | loop bench, transistor run of mode 1 against the model, CI run c3e87fa          |
| slip_state_constant, through both transistor runs                  | constant                          | yes             | yes             | yes             | loop bench, transistor runs, CI run c3e87fa                                     |
| pfd_dead_zone, largest lag of the sweep not followed               | at most 10 ps                     | 0 ps            | 0 ps            | 0 ps            | pfd bench, schematic, CI run c3e87fa                                            |
| standby, supply current of the core with pd set                    | at most 10 uA                     | 0.24 uA         | 3.11 uA         | 0.07 uA         | loop bench, operating point, extracted prescaler and schematics, CI run c3e87fa |

The transistor runs corrected 279.6, 254.5 and 240.3 ps over ten cycles in mode 0 against the model's 236.7, 232.3 and 204.8 ps, and 232.4, 228.8 and 257.3 ps in mode 1 against 241.3, 237.2 and 211.2 ps (tt, ss and ff).
The 576 MHz correction is met at tt and ss and the 384 MHz one at ss, and the misses stand in section 8.1.
The loop notes examine them on the judged runs of CI run df6f643, where the 384 MHz run at tt drifted by 6 to 12 ps a cycle before the step and the 384 MHz run at ff moved its oscillator by only 0.71 of what the band curve and the lag give on its own vctrl (Closed loop on transistors, section 6.4).
The slip detector's smallest timing margin in those runs was 558, 746 and 466 ps.
The standby current is taken at the logic's reset codes with the reference low, and at most 8.8 nA of it flows through the solver's shunts.
After CI run c3e87fa the bench was changed to take an operating point only with every node within 10 mV of the rails and with vdd's current returned by the other sources, the metered ground and the shunts.
A point that fails is solved again from itself with every node set inside the rails (failure note "false operating points of the core in power-down").
On the prescaler's schematic outside signoff, the checked points give 0.242, 3.112 and 0.0704 uA at tt, ss and ff.

### 5.6 VCO

The following table gives further figures of the vco bench on the schematic in CI run c3e87fa. They are not rows of the specification.

| figure                                         | design aim  | tt               | ss               | ff               | source and run                       |
|------------------------------------------------|-------------|------------------|------------------|------------------|--------------------------------------|
| Kvco over the control window                   |             | 336 to 361 MHz/V | 233 to 270 MHz/V | 438 to 471 MHz/V | vco bench, schematic, CI run c3e87fa |
| largest band step at vdd/2                     | at most 5 % | 5.53 %           | 5.64 %           | 5.48 %           | vco bench, schematic, CI run c3e87fa |
| drift at a fixed control voltage, -40 to 125 C | at most 6 % | 0.44 %           | 0.07 %           | 1.15 %           | vco bench, schematic, CI run c3e87fa |

![VCO tuning curves at tt](img/vco_tuning.png)

The tuning curves show all 16 bands at tt, each measured at 0.30 V, vdd/2 and vdd - 0.30 V and joined by straight lines, with 384 and 576 MHz dashed (vco bench, schematic, run `python3 -m cqc.benches.vco --corner tt` at commit 9a1caf7, 131 s of CPU).
That run came before the power-down changes of the ring and the V-I converter, and its range figures of 209.5 and 796.8 MHz equal those of CI run c3e87fa at tt to the digits given.

### 5.7 Loop

The following table gives the loop's settings and dynamics at each corner, from the block runs and the model of the model bench in CI run c3e87fa.
The reset charge is the net charge that one PFD reset leaves on vctrl, over the pump current, and the lag is the V-I converter's, held as one pole with the phase lag at 1.5 MHz (Loop model, section 2).

| figure                                                                    | tt                           | ss                           | ff                          | source and run                                        |
|---------------------------------------------------------------------------|------------------------------|------------------------------|-----------------------------|-------------------------------------------------------|
| pump current at trim 7, mode 0 / mode 1                                   | 14.00 / 21.00 uA             | 12.03 / 18.03 uA             | 16.21 / 24.31 uA            | model bench, block runs, schematic                    |
| worst pump trim error against its table                                   | 0.60 %                       | 0.82 %                       | 0.28 %                      | model bench, block runs, schematic                    |
| filter R, C1, C2                                                          | 10.00 kOhm, 60.1 pF, 5.01 pF | 11.21 kOhm, 66.2 pF, 5.51 pF | 8.93 kOhm, 54.1 pF, 4.51 pF | model bench, block runs, schematic                    |
| force levels low, mid, high                                               | 0.301, 0.599, 0.897 V        | 0.286, 0.569, 0.852 V        | 0.316, 0.630, 0.943 V       | model bench, block runs, schematic                    |
| reset charge over the pump current, mode 0 / mode 1                       | -17.5 / -21.9 ps             | -26.5 / -25.4 ps             | 18.1 / 6.5 ps               | model bench, block runs at the lock points, schematic |
| VCO control lag, mode 0 / mode 1                                          | 15.5 / 15.4 ns               | 20.5 / 21.1 ns               | 13.3 / 13.3 ns              | model bench, block runs at the lock points, schematic |
| crossover, mode 0 / mode 1                                                | 0.872 / 0.883 MHz            | 0.869 / 0.894 MHz            | 0.901 / 0.878 MHz           | model bench, model                                    |
| phase margin, mode 0 / mode 1                                             | 50.8 / 50.7 deg              | 49.2 / 48.6 deg              | 50.4 / 50.4 deg             | model bench, model                                    |
| peaking, mode 0 / mode 1                                                  | 2.29 / 2.27 dB               | 2.13 / 2.14 dB               | 2.57 / 2.60 dB              | model bench, model                                    |
| band held in the ramp, mode 0 / mode 1                                    | 4 / 11                       | 7 / 15                       | 0 / 8                       | model bench, model                                    |
| sampler window, mean over the trims                                       | 127 ps                       | 122 ps                       | 115 ps                      | model bench, block runs, schematic                    |
| sampler trim step, mean                                                   | 60.1 ps                      | 72.5 ps                      | 44.6 ps                     | model bench, block runs, schematic                    |
| centred locked phase against the window at the best trim, mode 0 / mode 1 | 36 ps inside / 43 ps inside  | 41 ps inside / 27 ps inside  | 43 ps inside / 52 ps inside | model bench, model                                    |

The sampler's window is an rhigh resistor into an NMOS gate capacitor, whose spreads run against each other, so it stays within the 96 to 144 ps that the design sets at every corner (failure note "window spread over the corners").

### 5.8 Jitter and phase noise

The jitter is an estimate from simulated sensitivities and device noise, made at tt on the schematics and, for the prescaler, on its extracted layout.
The ring's impulse sensitivity comes from charge kicks in one transient, and the device noise from `.noise` at the cycle's bias points (Jitter estimate, section 1).
The two VCO sources are shaped by the loop's high-pass, the pump, the filter and the prescaler by its low-pass, and the spectra are integrated from 10 kHz to 20 MHz.
The following table gives the estimate by source in both modes from the model bench at tt in CI run c3e87fa, at the lock settings that the model gives from the run's own block runs.

| source                            | 384 MHz       | 576 MHz      | source and run                                                                                                                                        |
|-----------------------------------|---------------|--------------|-------------------------------------------------------------------------------------------------------------------------------------------------------|
| ring                              | 8.45 ps rms   | 7.32 ps rms  | model bench (`cqc.noise`), model on schematic sensitivities, CI run c3e87fa, an estimate from simulated sensitivities and device noise                |
| V-I converter and its bias        | 38.06 ps rms  | 31.53 ps rms | the same                                                                                                                                              |
| pump                              | 1.77 ps rms   | 1.24 ps rms  | the same                                                                                                                                              |
| filter resistor                   | 2.70 ps rms   | 1.71 ps rms  | the same                                                                                                                                              |
| prescaler, at the output          | 3.18 ps rms   | 1.81 ps rms  | the same run, model on the sensitivities of the prescaler's extracted layout, an estimate from simulated sensitivities and device noise (section 6.3) |
| total                             | 39.25 ps rms  | 32.49 ps rms | the same run, an estimate from simulated sensitivities and device noise                                                                               |
| free-running VCO, L(1 MHz)        | -89.3 dBc/Hz  | -87.5 dBc/Hz | the same run, schematic, an estimate from simulated sensitivities and device noise                                                                    |
| free-running ring alone, L(1 MHz) | -101.9 dBc/Hz | -99.6 dBc/Hz | the same                                                                                                                                              |

The estimate leaves out the D2S buffers, the TSPC and monitor dividers, the prescaler's injecting and output inverters, the PFD's own timing noise and the reference.
The V-I converter sets the total, and most of its noise is flicker noise of the vbp diode (Jitter estimate, section 2).
The model bench at commit 2e3860a, whose model did not yet hold the VCO's control lag, gave 37.52 and 31.13 ps rms (Jitter estimate, section 2).
The lag takes 4 to 7 degrees of phase margin and raises the peaking (Loop model, section 4), and every source of the estimate comes out higher in CI run c3e87fa.

![Phase noise by source at tt](img/phase_noise.png)

The plot shows the closed-loop phase noise by source in both modes, an estimate from simulated sensitivities and device noise (run `python3 -m cqc.noise --corner tt` at commit 2e3860a with the model's typical parameters, schematics and the prescaler's extracted layout, Jitter estimate, section 2). Its totals of 37.67 and 31.14 ps rms are estimates of that earlier revision, before the model held the VCO's control lag and the reset charge, and with the model's typical parameters in place of the block runs of the model bench.

### 5.9 PFD near lock

The pfd bench drives the PFD and pump on transistors with vctrl held at vdd/2, trim 7 in the 576 MHz mode, and steps the fb lag from cycle to cycle (PFD and pump near lock, section 2).
The following table gives its figures in CI run c3e87fa.

| figure                               | tt      | ss      | ff      | source and run                       |
|--------------------------------------|---------|---------|---------|--------------------------------------|
| up and dn pulse at zero error        | 574 ps  | 811 ps  | 418 ps  | pfd bench, schematic, CI run c3e87fa |
| gain, charge per lag at +-50 ps      | 21.9 uA | 19.0 uA | 25.0 uA | the same                             |
| gain at +-5 ps, share of that gain   | 99.2 %  | 100.9 % | 101.8 % | the same                             |
| static offset, fb lag at zero charge | 5.9 ps  | 22.2 ps | -7.0 ps | the same                             |
| dead zone                            | 0 ps    | 0 ps    | 0 ps    | the same                             |

A lag is followed when its charge, taken from the zero cycle's, has the lag's sign and at least half the gain times the lag, and the dead zone's resolution is the 5 ps of the smallest lag.

### 5.10 Faults

Each configuration applies its deliberate faults to a copy of the tree and must see the named row fail. The following table gives what CI run c3e87fa found.

| fault                    | what it breaks                                           | caught by, in CI run c3e87fa                                                  |
|--------------------------|----------------------------------------------------------|-------------------------------------------------------------------------------|
| filter-resistor-width    | filter resistor drawn 2 um wide, about 5 kOhm            | bandwidth_576, 0.953 to 1.000 MHz at the three corners against 1.2 to 1.8 MHz |
| logic-slip-state-ignored | the slip_state compare of the lock detector              | logic_bench, 3 failed checks against 0                                        |
| pfd-inputs-crossed       | the PFD's flip-flops clocked by each other's input       | pfd_dead_zone, 50 ps at the three corners against at most 10 ps               |
| layout-cap-bits-swapped  | two capacitor DAC bits swapped in the prescaler's layout | the lvs check, which finds the capacitors' areas swapped                      |

## 6 Prescaler

The prescaler is the IP's only drawn analog block.
It is a two-stage differential ring with cross-coupled loads whose stages are injected in antiphase at their own tail nodes, so that it divides the 384 or 576 MHz tap by 2.
A 2-bit capacitor DAC and a 7-bit current DAC set its free-running frequency, and centring places it in the middle of its lock range.
Every figure of this section comes from its extracted layout, unless the schematic is named.

### 6.1 Lock range

The following table gives the prescaler bench's centring and lock range on the extracted layout in CI run c3e87fa.
The edges are found in steps of 1 %, and an edge that still locks at 25 % is given as 25 %.
The prescaler_drawn bench of the prescaler's configuration found the same centres and edges in the same run.

| figure                                  | limit             | tt        | ss        | ff        | source and run                                    |
|-----------------------------------------|-------------------|-----------|-----------|-----------|---------------------------------------------------|
| centre at 384 MHz, cap and current code |                   | 1, 36     | 1, 50     | 2, 63     | prescaler bench, extracted layout, CI run c3e87fa |
| lock range at 384 MHz, low / high       | at least 5 % each | 12 / 16 % | 15 / 25 % | 11 / 14 % | prescaler bench, extracted layout, CI run c3e87fa |
| centre at 576 MHz, cap and current code |                   | 1, 39     | 1, 76     | 2, 67     | prescaler bench, extracted layout, CI run c3e87fa |
| lock range at 576 MHz, low / high       | at least 5 % each | 14 / 22 % | 25 / 24 % | 12 / 21 % | prescaler bench, extracted layout, CI run c3e87fa |
| current DAC step (LSB)                  |                   | 0.79 %    | 0.68 %    | 0.65 %    | prescaler bench, extracted layout, CI run c3e87fa |

Every centre lies in the middle half of the current DAC, and every corner keeps a capacitor code in reserve on each side of its centre (Prescaler layout, section 6).

### 6.2 Power

The following table gives the prescaler's supply power, locked at 576 MHz.

| figure                   | tt     | ss     | ff     | source and run                                    |
|--------------------------|--------|--------|--------|---------------------------------------------------|
| power, locked at 576 MHz | 175 uW | 170 uW | 222 uW | prescaler bench, extracted layout, CI run c3e87fa |

### 6.3 Jitter

The prescaler's jitter is an estimate from simulated sensitivities and device noise on its extracted layout, made with the method of the VCO's ring (Jitter estimate, section 1.3).
Its impulse sensitivity comes from charge kicks into the free-running ring at the centred codes, and its device noise from `.noise` at the cycle's bias points and from the current that feeds the ring.
The lock high-passes this noise to first order at the Adler corner of the block runs' half lock range, and the loop passes it to the output through its low-pass as noise of the feedback path.
The following table gives the figures at tt.

| figure                                                        | 384 MHz           | 576 MHz            | source and run                                                                                                         |
|---------------------------------------------------------------|-------------------|--------------------|------------------------------------------------------------------------------------------------------------------------|
| additive jitter at the prescaler's output, 10 kHz to 20 MHz   | 4.80 ps rms       | 2.73 ps rms        | model bench (`cqc.noise`), extracted layout, CI run c3e87fa, an estimate from simulated sensitivities and device noise |
| jitter at the VCO's output through the loop, 10 kHz to 20 MHz | 3.18 ps rms       | 1.81 ps rms        | the same                                                                                                               |
| free-running L(1 MHz) at its output, injectors held on        | -80.1 dBc/Hz      | -77.3 dBc/Hz       | the same                                                                                                               |
| centred cap and current code                                  | 1, 37             | 1, 36              | the same, centred by the model on the block runs' curves                                                               |
| detuning of the lock, fraction of the input                   | -1.26 %           | -0.12 %            | the same                                                                                                               |
| locking corner, from the block runs' half lock range          | 71.6 MHz (18.7 %) | 113.9 MHz (19.8 %) | the same, half lock range from the block runs on the extracted layout                                                  |

The worse mode is 384 MHz, where `prescaler_jitter_ps` is 3.18 ps rms at the output and `prescaler_own_jitter_ps` 4.80 ps rms at the prescaler's output, both estimates from simulated sensitivities and device noise.
Most of it is flicker noise of the current that feeds the ring's supply node, from the current DAC, its mirror and the bias.
The block runs' locked phase moves about half as far with detuning as Adler's equation predicts (-0.50 and -0.48 of the ideal slope at tt), which points to a stiffer lock and would halve these figures, so the Adler corner gives the larger estimate.
Only tt was run.

### 6.4 Layout, checks and area

The following table gives the checks of the prescaler's configuration and its extracted figures in CI run c3e87fa.

| check or figure                                | result                         | source and run                                             |
|------------------------------------------------|--------------------------------|------------------------------------------------------------|
| DRC, the kit's KLayout deck                    | no violation                   | drc check, layout, CI run c3e87fa (signoff/prescaler.toml) |
| LVS against the xschem netlist                 | 116 devices and 18 ports match | lvs check, layout, CI run c3e87fa                          |
| extracted wiring, whole block                  | 504.5 fF, capacitance only     | pex check, extracted layout, CI run c3e87fa                |
| area                                           | 6396.9 um2                     | lvs check (cqc_prescaler.area_um2), layout, CI run c3e87fa |
| bounding box                                   | 94.65 um by 67.58 um           | layout of commit bb15046 (Prescaler layout, section 4)     |
| wiring of tail_a and tail_b                    | 2.33 and 2.30 fF               | prescaler bench, extracted layout, CI run c3e87fa          |
| wiring of the injector gates gate_a and gate_b | 3.46 and 3.98 fF               | prescaler bench, extracted layout, CI run c3e87fa          |
| layout fault (capacitor bits swapped)          | caught by LVS                  | faults check, CI run c3e87fa (section 5.10)                |

The density and antenna rules of the kit are not run (Prescaler layout, section 3).
The tails' wiring matters because the injection efficiency falls as each tail node's capacitance grows.

![Prescaler layout](img/prescaler_layout.png)

The picture is drawn by KLayout with the kit's layer colours from the GDS that the layout script builds (`make layout-png`).

### 6.5 Schematic against extraction

CI runs the prescaler bench on the extraction alone. `make prescaler-twin` runs it at tt with `--twin`, which also centres the schematic netlist, whose ring holds no wire loads, so that the two stand side by side.
The following table gives that comparison from the development run under `signoff sim` at commit bb15046 (Prescaler layout, section 7), with the extraction of CI run c3e87fa below it.

| netlist                            | 384 MHz centre (cap, code) | 384 MHz lock, low / high | 576 MHz centre (cap, code) | 576 MHz lock, low / high | source and run                                      |
|------------------------------------|----------------------------|--------------------------|----------------------------|--------------------------|-----------------------------------------------------|
| schematic                          | 2, 38                      | 11 / 16 %                | 2, 41                      | 13 / 22 %                | prescaler bench with `--twin` at tt, commit bb15046 |
| extracted layout                   | 1, 36                      | 12 / 15 %                | 1, 39                      | 14 / 21 %                | the same run                                        |
| extracted layout, present revision | 1, 36                      | 12 / 16 %                | 1, 39                      | 14 / 22 %                | prescaler bench at tt, CI run c3e87fa               |

The extracted ring wiring takes the place of about one capacitor step, so the extracted ring centres one capacitor code faster at nearly the same current code, and its lock range moves by at most 1 % on either side.
The schematic was not run beside the present extraction.

## 7 Power and area summary

The following table gives the supply power at 576 MHz, as a whole and by block, and the standby current.
The block figures come from separate benches, so they do not add up to the core's figure exactly.
The logic's figures are those of the kit's typical, slow and fast Liberty corners, given in the tt, ss and ff columns.

| row                                           | limit               | tt       | ss       | ff       | source and run                                                                                               |
|-----------------------------------------------|---------------------|----------|----------|----------|--------------------------------------------------------------------------------------------------------------|
| power, core locked at 576 MHz, outputs loaded | at most 10 mW at tt | 3.30 mW  | 2.66 mW  | 4.18 mW  | loop bench, transistor run of mode 1, extracted prescaler and schematics, CI run c3e87fa                     |
| VCO ring and V-I converter near 576 MHz       |                     | 1.48 mW  | 1.15 mW  | 1.77 mW  | vco bench, schematic, CI run c3e87fa                                                                         |
| eight D2S buffers near 576 MHz                |                     | 1.21 mW  | 0.90 mW  | 1.70 mW  | vco bench, schematic, CI run c3e87fa                                                                         |
| prescaler, locked at 576 MHz                  |                     | 0.175 mW | 0.170 mW | 0.222 mW | prescaler bench, extracted layout, CI run c3e87fa                                                            |
| PFD                                           |                     | 0.018 mW | not run  | not run  | development deck of the PFD at tt, schematic (Small blocks at the crossings of the corner ranges, section 2) |
| bypass divider at 576 MHz                     |                     | 0.026 mW | not run  | not run  | development deck of the divider at tt, schematic (the same page, section 4)                                  |
| bias                                          |                     | 0.031 mW | not run  | not run  | development deck of the bias at tt, schematic (the same page, section 7)                                     |
| logic in lock at 48 MHz, simulated activity   |                     | 0.650 mW | 0.525 mW | 0.806 mW | flow bench, the flow's routed layout, CI run c3e87fa                                                         |
| IP in lock at 576 MHz, core and logic         |                     | 3.95 mW  |          |          | sum of the core's row (loop bench) and the logic's typical corner (flow bench), CI run c3e87fa               |
| standby supply current of the core, pd set    | at most 10 uA       | 0.24 uA  | 3.11 uA  | 0.07 uA  | loop bench, operating point, extracted prescaler and schematics, CI run c3e87fa                              |

At tt the IP draws 3.95 mW in lock at 576 MHz: the core's 3.30 mW from the transistor run of the loop bench and the logic's 0.65 mW at the typical Liberty corner from the flow bench, both in CI run c3e87fa.
The core's row counts neither the logic nor the serializer's input, and the standby row counts the core alone, without the logic's leakage.

The following table gives the area that is known.
Only the prescaler and the logic have a layout, so the IP's area is not known yet.

| row                                 | value      | source and run                                                                                           |
|-------------------------------------|------------|----------------------------------------------------------------------------------------------------------|
| prescaler                           | 6396.9 um2 | lvs check, layout, CI run c3e87fa (signoff/prescaler.toml)                                               |
| loop filter capacitors, device area | 43,330 um2 | schematic of cqc_lf, C1 of 16 cap_cmim of 50 um by 50 um and C2 of 50 um by 66.6 um, spacing not counted |
| logic cells, fillers excluded       | 4933       | flow bench, the flow's routed layout, CI run c3e87fa                                                     |
| area of the logic's cells           | 61964 um2  | flow bench, the flow's routed layout, CI run c3e87fa                                                     |

The flow places the logic's cells at a core utilisation of 40 % to leave room for pin access, so its block is larger than the area of its cells (customquadclock logic flow, section 3).

## 8 Unmet rows and open findings

### 8.1 Unmet rows

The rows below are not met. Each stands in `signoff/pending` with its best figure, and each still runs and prints in CI.

| row              | limit                      | best figure                                                                                                                                                                                         | source and run                                                                                                         | attempts recorded in                                                               |
|------------------|----------------------------|-----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------|------------------------------------------------------------------------------------------------------------------------|------------------------------------------------------------------------------------|
| jitter           | at most 15 ps rms at tt    | 39.2 ps rms at 384 MHz, of which the V-I converter 38.1 ps, the ring 8.5 ps, the prescaler 3.2 ps, the filter 2.7 ps and the pump 1.8 ps, an estimate from simulated sensitivities and device noise | model bench (`cqc.noise`) at tt, model on schematic sensitivities and the prescaler's extracted layout, CI run c3e87fa | Jitter estimate, section 3, and the failure note "converter noise sets the jitter" |
| mode0_correction | within 10 % of the model's | the 384 MHz run corrects 279.6 / 254.5 / 240.3 ps over ten cycles against the model's 236.7 / 232.3 / 204.8 ps at tt / ss / ff (+18.1 / +9.6 / +17.3 %), so the row misses at tt and ff             | loop bench, transistor run of mode 0 against the model, CI run c3e87fa                                                 | Closed loop on transistors, sections 6.2 to 6.4, rounds 1 to 8                     |
| mode1_correction | within 10 % of the model's | the 576 MHz run corrects 257.3 ps against the model's 211.2 ps at ff (+21.8 %), and meets the row at tt (-3.7 %) and ss (-3.5 %)                                                                    | loop bench, transistor run of mode 1 against the model, CI run c3e87fa                                                 | the same                                                                           |

The stretch row jitter_stretch (at most 12 ps rms) is missed by the same estimate and gates nothing.
The jitter's best recorded estimate on a converter that was not kept is 34.16 ps rms at 384 MHz (attempt 2, Jitter estimate, section 3), whose vbp settled too slowly after pd for the sequencer's reset wait.
Round 7 of the loop notes, which added the PFD's reset charge and the VCO's control lag to the model, is the model of CI run c3e87fa, in which model_agreement is met at every corner and the corrections miss as above (Closed loop on transistors, section 6.4).
On the judged runs of CI run df6f643 the 384 MHz run at tt drifted by 6 to 12 ps a cycle before the step, which the model cannot hold, and the 384 MHz run at ff moved its oscillator by only 0.71 of the model's response to its own vctrl, a state whose cause is not found.

### 8.2 Open findings

The items below stand in `signoff/pending` as parts not built yet or open findings. None of them breaks a row of the specification, but each bears on the figures of this datasheet.

| item                    | figure                                                                                                                                                                                                                                                                                                                                                                     | source and run                                                                                                                                          |
|-------------------------|----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------|---------------------------------------------------------------------------------------------------------------------------------------------------------|
| prescaler_drawn_time    | the prescaler bench takes 214 / 324 / 213 s of CPU at tt / ss / ff and the drawn bench 178 / 297 / 181 s against 5 minutes; the prescaler bench exceeds it at ss alone, where the 384 MHz mode measures its lock range three times and the 576 MHz mode twice                                                                                                                           | CI run c3e87fa, three recorded attempts in Run times, section 11                                                                                        |
| vco_vi_noise            | the V-I converter's noise gives 31.5 and 38.1 ps rms of jitter at 576 and 384 MHz, an estimate from simulated sensitivities and device noise, and the vbp diode M28 carries 42 % of its noise power, so the control path needs a new structure                                                                                                                             | model bench at tt, CI run c3e87fa, and the share of M28 from a `.noise` run with per-device contributions at tt, schematic (Jitter estimate, section 2) |
| vco_band_step           | the largest band step at vdd/2 is 5.53 / 5.64 / 5.48 % at tt / ss / ff and 5.10 to 5.73 % at the crossings against the plan's 5 %, out of reach with the mid-band rows after four recorded attempts, and the model's ramp keeps at least 209 mV of window margin instead                                                                                                   | vco bench and model bench, CI run c3e87fa, and development runs at the crossings (VCO band steps and drift, sections 3 and 4)                           |
| loop_bench_time         | the loop bench takes 1840 / 1559 / 2065 s of CPU at tt / ss / ff against 20 minutes, of which the settling run 142 to 144 s and each transistor run with its frequency and pre-runs 677 to 997 s                                                                                                                                                                           | CI run c3e87fa, three recorded attempts in Run times, section 12                                                                                        |
| model_bench_time        | the model bench takes 568 / 341 / 407 s of CPU at tt / ss / ff against 6 minutes, with block runs of 349 s and model figures of 220 s at tt, 219 s of them the jitter estimate                                                                                                                                                                                             | CI run c3e87fa, three recorded attempts in Run times, section 12                                                                                        |
| prescaler_crossing_time | on the extracted layout the prescaler bench took 380 s at ss_cold, 357 s at ff_hot and 385 s at ss_bcs against 300 s, each mode measuring its lock range twice, and 209 s at ff_wcs                                                                                                                                                                                        | runs with `--extracted` outside sign-off at commits 7eef6fc and adbfda1 (Small blocks at the crossings of the corner ranges, section 9)                 |
| slip_margin_corners     | on the extracted prescaler the slip flip-flop keeps at least 359 ps on the early side (ff, 576 MHz, -10 %) and 247 ps on the late side (ss, 576 MHz, +21 %) about 2 % inside the lock edges at tt, ss, ff and the four crossings, and at ss_cold in the 576 MHz mode the slip deck did not lock at +16 or +19 %, so the late side there is known only up to +3 % (1000 ps) | slip script with `--extracted` at commits 0e8a422 to e00019f (the same page, section 11)                                                                |

In the transistor runs of the loop bench, which hold the prescaler at its centred code, the slip detector kept 466 ps or more at every corner (section 5.5).
