# customquadclock datasheet

## 1 Description

customquadclock is a quadrature clock generator for the quarter-rate serializer of a 2.304 Gb/s serial-link transmitter, on IHP SG13G2 with sg13_lv devices.
From a 48 MHz reference it delivers four phases (0, 90, 180 and 270 degrees) at 384 MHz (N = 8) or 576 MHz (N = 12).

The loop is an integer-N charge-pump PLL.
A tri-state PFD drives a current-steering pump whose current scales with N, into a second-order filter of rppd and cap_cmim, and a beta multiplier biases the blocks.
The VCO is a four-stage differential ring with cross-coupled loads, starved through a V-I converter and tuned in 16 bands by switched cap_cmim.
Stages 0 and 2 drive the four differential-to-CMOS buffers (D2S), and stage 1 drives the injecting tap.
The feedback prescaler is an injection-locked two-stage ring, injected at its tail nodes, that divides by 2. A TSPC divider by 4 or 6 follows it.
The prescaler's free-running frequency is set by a 2-bit capacitor DAC and a 7-bit current DAC.
A sampler compares the prescaler's output with the injecting edge and retimes its decision to the reference, so that the logic can keep the prescaler centred in its lock range while temperature drifts.
The logic runs on the reference and holds the start-up sequencer, the band search, the gain check, prescaler centring and tracking, lock detection and a register block.

```
 ref 48 MHz --->[ PFD ]--up/dn-->[ CP ]-->[ LF ]--vctrl-->[ VCO: V-I, 4-stage ring, 16 bands ]--> 4 x D2S --> clk0/90/180/270
            fb ^                   ^ mode, trim, force                 | stage 1 (inj, injb)   | stage 3
               |                                                       v                       v
          [ TSPC /4 or /6 ]<--[ feedback select ]<--[ prescaler /2 (ILFD, DACs) ]     [ TSPC /2 bypass ]
                               [  (2 x mux2)    ]<-----------------------------------------------+
          [ monitor /4 ]<------[                ]      prescaler out --> [ sampler: early, late ] (retimed to ref)
```

The leaf cells are xschem schematics, the levels above them (cqc_vco, cqc_core) are hand-written SPICE, and the logic (cqc_logic) is synthesisable SystemVerilog.
Only the prescaler is drawn.

### 1.1 Sources of the figures

Every figure in this datasheet comes from simulation, and each names its source (model, schematic or extracted layout) and the run that made it.
CI run df6f643 is the sign-off run of CI, `.ci/run` on a fresh clone of main at commit df6f643.
In it the loop's configuration ended in SIGNOFF OPEN, with every missed row listed in `signoff/pending`, and the prescaler's own configuration ended in SIGNOFF PASS (Run times, section 10).
Every bench that holds the prescaler (the prescaler, model and loop benches, and prescaler_drawn in the prescaler's configuration) simulates its extracted layout, and every other block is simulated from its schematic.
The sign-off table of the loop's configuration, whose kind is models, marks every row as met or missed on the schematic. Its prescaler bench nonetheless prints the extracted wiring of the prescaler's tails and injecting inputs at every corner, which shows that the extraction was simulated.
The model's figures come from the sampled z-domain model, whose parameters are block runs at the same corner in the same run.
Jitter and phase noise are estimates from simulated sensitivities and device noise, since ngspice has no periodic noise analysis and its devices are silent in transient.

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

| corner | process | vdd    | temperature | res, cap, hbt |
|--------|---------|--------|-------------|---------------|
| tt     | tt      | 1.20 V | 27 C        | kit default   |
| ss     | ss      | 1.14 V | 125 C       | wcs           |
| ff     | ff      | 1.26 V | -40 C       | bcs           |

### 3.3 Crossings

The corners pair slow devices with heat and low supply, and fast devices with cold and high supply.
The crossings below take the combinations that they leave out. The shortest benches of the blocks were run once at each of them outside sign-off, on schematics, except those named at the end of this section.

| crossing | process | vdd    | temperature | res, cap |
|----------|---------|--------|-------------|----------|
| ss_cold  | ss      | 1.14 V | -40 C       | wcs      |
| ff_hot   | ff      | 1.14 V | 125 C       | bcs      |
| ss_bcs   | ss      | 1.14 V | 125 C       | bcs      |
| ff_wcs   | ff      | 1.26 V | -40 C       | wcs      |

The following table gives the vco bench at the crossings, on the schematic (development runs of `python3 -m cqc.benches.vco --corner NAME`, VCO band steps and drift, section 4).
Those runs were made on an earlier revision of the V-I converter, whose tt figures differ slightly from those of CI run df6f643 (208.8 against 209.5 MHz for f_min), and they were not repeated on the present one.

| figure                             | limit        | ss_cold | ff_hot | ss_bcs | ff_wcs |
|------------------------------------|--------------|---------|--------|--------|--------|
| lowest band at 0.30 V (MHz)        | at most 370  | 202.8   | 248.6  | 266.3  | 161.7  |
| highest band at vdd - 0.30 V (MHz) | at least 590 | 655.1   | 892.1  | 771.9  | 787.6  |
| smallest band overlap (%)          | at least 3   | 20.8    | 24.7   | 13.7   | 41.6   |
| band 0 at vdd/2 (MHz)              | at most 384  | 271.8   | 373.0  | 351.7  | 293.1  |
| band 15 at vdd/2 (MHz)             | at least 576 | 582.4   | 790.5  | 714.2  | 659.0  |
| largest band step (%)              |              | 5.70    | 5.38   | 5.10   | 5.73   |
| cold start                         | oscillates   | yes     | yes    | yes    | yes    |

The PFD, loop divider, bypass divider, monitor, feedback select, bias and D2S divide, route, start and switch at every crossing (Small blocks at the crossings of the corner ranges).
Both dividers fail their decks' own speed checks at ss_cold far above the frequencies that they meet in the loop, the bypass divider between 3 and 4 GHz against a VCO tap of at most 1.09 GHz, and the monitor at 3 GHz against at most 288 MHz.
Further misses at the crossings are listed in section 8.2.
The pump and sampler decks were not run at the crossings, and neither the prescaler bench on its extracted layout nor the buffer bench's mismatch samples were run there.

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
The gain check picks the pump trim k (0 to 15) that minimises |RQ[k]·D - 256·D0|, where D is the high count less the low count, D0 is 136 for N = 8 and 91 for N = 12, and RQ[k] is 167, 178, 189, 200, 213, 228, 242, 256, 273, 291, 309, 328, 341, 364, 387 and 410.
Centring counts the monitor, now fed by the prescaler divided by 4, and classes each count against 32N within one count.
A capacitor code is tried once, and a centre below code 32 or above code 95 moves to the next capacitor code.
A sampler trim holds the phase when more than the TRACK threshold of its 64 decisions are neither early nor late.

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
Unless another run is named, the figures are from CI run df6f643, read from its table of values and from each bench's log.
A row judged at tt alone leaves ss and ff empty, and a figure that the bench prints at a corner where the row is not judged is given in parentheses.

### 5.1 Binding rows of the specification

The following table gives the binding rows, which hold at every corner unless a single corner is stated.

| row                                                            | limit             | tt                  | ss                 | ff                | source and run                                                                                                                         |
|----------------------------------------------------------------|-------------------|---------------------|--------------------|-------------------|----------------------------------------------------------------------------------------------------------------------------------------|
| range_low, lowest band at 0.30 V                               | at most 370 MHz   | 209.5 MHz           | 197.2 MHz          | 220.2 MHz         | vco bench, schematic, CI run df6f643                                                                                                   |
| range_high, highest band at vdd - 0.30 V                       | at least 590 MHz  | 796.8 MHz           | 652.0 MHz          | 962.5 MHz         | vco bench, schematic, CI run df6f643                                                                                                   |
| band_overlap, smallest between neighbouring bands              | at least 3 %      | 28.0 %              | 18.5 %             | 36.9 %            | vco bench, schematic, CI run df6f643                                                                                                   |
| prescaler_lock_384, smaller side about the centred input       | at least 5 %      | 12 %                | 16 %               | 10 %              | prescaler bench, extracted layout, CI run df6f643                                                                                      |
| prescaler_lock_576, smaller side about the centred input       | at least 5 %      | 14 %                | 23 %               | 12 %              | prescaler bench, extracted layout, CI run df6f643                                                                                      |
| prescaler_lock_drawn, smaller side of the worse mode           | at least 5 %      | 12 %                | 16 %               | 10 %              | prescaler_drawn bench, extracted layout, CI run df6f643 (signoff/prescaler.toml)                                                       |
| temperature_ramp_slips, -40 to 125 C in 10 ms, tracking on     | 0 cycles          | 0                   | 0                  | 0                 | model bench, model, CI run df6f643                                                                                                     |
| quadrature_error, 20 mismatch samples, both modes, untrimmed   | at most 4 deg     | 2.77 deg            | 3.13 deg           | 2.60 deg          | buffer bench, schematic, CI run df6f643                                                                                                |
| duty_cycle, worst distance of duty from 50 %, the same samples | at most 2.5 %     | 1.51 %              | 1.36 %             | 1.58 %            | buffer bench, schematic, CI run df6f643                                                                                                |
| jitter, 10 kHz to 20 MHz, worse mode, at tt                    | at most 15 ps rms | 37.4 ps rms, missed |                    |                   | model bench (`cqc.noise`), model on schematic sensitivities, CI run df6f643, an estimate from simulated sensitivities and device noise |
| power, locked at 576 MHz, outputs loaded, at tt                | at most 10 mW     | 3.24 mW             | (2.62 mW)          | (4.11 mW)         | loop bench, transistor run of mode 1, extracted prescaler and schematics, CI run df6f643                                               |
| bandwidth_384, closed-loop -3 dB, with the pump trim picked    | 1.2 to 1.8 MHz    | 1.455 MHz, trim 6   | 1.475 MHz, trim 13 | 1.485 MHz, trim 1 | model bench, model, CI run df6f643                                                                                                     |
| bandwidth_576, closed-loop -3 dB, with the pump trim picked    | 1.2 to 1.8 MHz    | 1.476 MHz, trim 7   | 1.524 MHz, trim 15 | 1.440 MHz, trim 1 | model bench, model, CI run df6f643                                                                                                     |

The quadrature and duty figures are the worst of 20 samples and both modes (samples 8, 8 and 14 for quadrature, and 16 at every corner for duty).
The ramp held no slip of the loop or of the prescaler in either mode, and its smallest margin of vctrl to the control window was 268, 209 and 319 mV at tt, ss and ff.
The power row counts the core's supply with the four outputs loaded by the serializer's input, whose own supply is not counted.

### 5.2 Stretch rows

The stretch rows below are printed and gate nothing.

| row                                           | limit             | tt                  | ss        | ff        | source and run                                                                                                                         |
|-----------------------------------------------|-------------------|---------------------|-----------|-----------|----------------------------------------------------------------------------------------------------------------------------------------|
| reference_spur, from the vctrl ripple in lock | at most -40 dBc   | -89.5 dBc           | -82.7 dBc | -88.8 dBc | loop bench, transistor run of mode 1, extracted prescaler and schematics, CI run df6f643, an estimate from the vctrl ripple            |
| jitter_stretch, 10 kHz to 20 MHz, at tt       | at most 12 ps rms | 37.4 ps rms, missed |           |           | model bench (`cqc.noise`), model on schematic sensitivities, CI run df6f643, an estimate from simulated sensitivities and device noise |

### 5.3 Lock on transistors and model agreement

The loop bench uses the specification's two-run alternative at every corner, since the whole loop on transistors takes about an hour of CPU a corner.
The settling run keeps the bias, PFD, pump and filter on transistors and replaces the oscillator and dividers by behavioural blocks fitted to the bench's own block runs at that corner.
Two transistor runs, one in each mode, start in lock with every block on transistors, and after three quiet cycles the reference steps by 300 ps.
The following table gives the lock and agreement rows.

| row                                                   | limit          | tt             | ss      | ff           | source and run                                                                                                                                                 |
|-------------------------------------------------------|----------------|----------------|---------|--------------|----------------------------------------------------------------------------------------------------------------------------------------------------------------|
| lock_typical, largest ref - fb offset, last 20 cycles | at most 100 ps | 65.2 ps        |         |              | loop bench, settling run at 576 MHz, schematics with behavioural oscillator and dividers, CI run df6f643                                                       |
| lock_corners, the same at every corner                | at most 100 ps | 65.2 ps        | 86.6 ps | 9.4 ps       | the same                                                                                                                                                       |
| model_agreement, largest model error after the step   | at most 20 %   | 20.8 %, missed | 19.2 %  | 13.5 %       | loop bench, model against the transistor runs (extracted prescaler and schematics), CI run df6f643                                                             |
| the same on the whole 2 us transistor loop            | at most 100 ps | 55.9 ps        | 25.6 ps | not finished | `make lock` and `make lock-corners`, development runs, schematics with the prescaler's schematic before its extraction (Closed loop on transistors, section 6) |

The model error is the worse mode's. By mode it is 20.8 and 6.4 % at tt, 19.2 and 12.8 % at ss, and 13.5 and 11.5 % at ff (mode 0 and mode 1).
The settling run came within 100 ps after 1.34, 1.53 and 1.19 us at tt, ss and ff.

![Lock transient of the whole transistor loop at tt](img/lock_transient.png)

The plot shows the whole 2 us transistor loop of `make lock` at tt, locking at 576 MHz from a 2 ns phase error (schematics, with the prescaler's schematic before its extraction, Closed loop on transistors, section 6).

### 5.4 Logic and flow rows

The logic is judged once, since its simulation has no corner, and the flow times its slow and fast corners inside one run.
The following table gives its rows.

| row                                                      | limit         | tt                             | ss  | ff  | source and run                                     |
|----------------------------------------------------------|---------------|--------------------------------|-----|-----|----------------------------------------------------|
| logic_bench, failed checks of the cocotb bench           | 0             | 0 in 21 cases                  |     |     | logic bench, RTL against the model, CI run df6f643 |
| logic_reset, outputs unknown after reset in Icarus       | 0             | 0                              |     |     | logic bench, RTL, CI run df6f643                   |
| flow_routing, violations after detailed routing          | 0             | not measured in CI run df6f643 |     |     | stock OpenROAD flow of the logic                   |
| flow_setup, worst setup slack, slow and fast, 5 % derate | at least 0 ns | not measured in CI run df6f643 |     |     | stock OpenROAD flow of the logic                   |
| flow_hold, worst hold slack, slow and fast, 5 % derate   | at least 0 ns | not measured in CI run df6f643 |     |     | stock OpenROAD flow of the logic                   |

The cocotb cases include a VCO that cannot reach its target and a prescaler that cannot lock, which end in failure codes 1 and 4 without lock.

### 5.5 Project rows

The project adds the rows below to guard the control window, the starts and the transistor runs of both modes.

| row                                                                | limit                             | tt              | ss              | ff              | source and run                                                         |
|--------------------------------------------------------------------|-----------------------------------|-----------------|-----------------|-----------------|------------------------------------------------------------------------|
| mid_low_band, band 0 at vdd/2                                      | at most 384 MHz                   | 318.9 MHz       | 271.9 MHz       | 378.9 MHz       | vco bench, schematic, CI run df6f643                                   |
| mid_high_band, band 15 at vdd/2                                    | at least 576 MHz                  | 694.9 MHz       | 590.1 MHz       | 816.8 MHz       | vco bench, schematic, CI run df6f643                                   |
| vco_cold_start, from the common-mode state                         | oscillates                        | yes             | yes             | yes             | vco bench, schematic, CI run df6f643                                   |
| prescaler_cold_start, from the common-mode state                   | oscillates                        | yes             | yes             | yes             | prescaler bench, extracted layout, CI run df6f643                      |
| prescaler_low_code, current code 0, injection held, every cap code | output toggles                    | yes             | yes             | yes             | prescaler bench, extracted layout, CI run df6f643                      |
| mode0_quiet, mode1_quiet, worst of three quiet cycles              | within 30 ps                      | 15.3 and 3.2 ps | 13.8 and 4.1 ps | 4.1 and 14.6 ps | loop bench, transistor runs, CI run df6f643                            |
| mode0_count, mode1_count, VCO cycles per fb cycle                  | exactly 8 and 12                  | 8 and 12        | 8 and 12        | 8 and 12        | loop bench, transistor runs, CI run df6f643                            |
| mode0_sign, mode1_sign, correction after the step                  | vctrl falls and the error shrinks | yes             | yes             | yes             | loop bench, transistor runs, CI run df6f643                            |
| mode0_correction, ten-cycle correction against the model's         | within 10 %                       | +18 %, missed   | +21 %, missed   | -19 %, missed   | loop bench, transistor run of mode 0 against the model, CI run df6f643 |
| mode1_correction, the same in mode 1                               | within 10 %                       | +11 %, missed   | +18 %, missed   | +3 %            | loop bench, transistor run of mode 1 against the model, CI run df6f643 |
| slip_state_constant, through both transistor runs                  | constant                          | yes             | yes             | yes             | loop bench, transistor runs, CI run df6f643                            |

The transistor runs corrected 268.2, 267.0 and 195.8 ps over ten cycles in mode 0 against the model's 226.8, 221.1 and 242.8 ps, and 255.3, 260.4 and 240.4 ps in mode 1 against 229.4, 221.1 and 233.8 ps (tt, ss and ff).
The slip detector's smallest timing margin in those runs was 567, 742 and 465 ps.

### 5.6 VCO

The following table gives further figures of the vco bench on the schematic in CI run df6f643. They are not rows of the specification.

| figure                                         | design aim  | tt               | ss               | ff               | source and run                       |
|------------------------------------------------|-------------|------------------|------------------|------------------|--------------------------------------|
| Kvco over the control window                   |             | 336 to 361 MHz/V | 233 to 270 MHz/V | 438 to 471 MHz/V | vco bench, schematic, CI run df6f643 |
| largest band step at vdd/2                     | at most 5 % | 5.51 %           | 5.62 %           | 5.47 %           | vco bench, schematic, CI run df6f643 |
| drift at a fixed control voltage, -40 to 125 C | at most 6 % | 0.43 %           | 0.05 %           | 1.13 %           | vco bench, schematic, CI run df6f643 |

![VCO tuning curves at tt](img/vco_tuning.png)

The tuning curves show all 16 bands at tt, each measured at 0.30 V, vdd/2 and vdd - 0.30 V and joined by straight lines, with 384 and 576 MHz dashed (vco bench, schematic, run `python3 -m cqc.benches.vco --corner tt` at commit 9a1caf7, 131 s of CPU, whose figures equal those of CI run df6f643 at tt).

### 5.7 Loop

The following table gives the loop's settings and dynamics at each corner, from the block runs and the model in CI run df6f643.

| figure                                                                   | tt                           | ss                           | ff                          | source and run                     |
|--------------------------------------------------------------------------|------------------------------|------------------------------|-----------------------------|------------------------------------|
| pump current at trim 7, mode 0 / mode 1                                  | 13.96 / 20.93 uA             | 11.99 / 17.96 uA             | 16.17 / 24.24 uA            | model bench, block runs, schematic |
| worst pump trim error against its table                                  | 0.65 %                       | 0.92 %                       | 0.32 %                      | model bench, block runs, schematic |
| filter R, C1, C2                                                         | 10.00 kOhm, 60.1 pF, 5.01 pF | 11.21 kOhm, 66.2 pF, 5.51 pF | 8.93 kOhm, 54.1 pF, 4.51 pF | model bench, block runs, schematic |
| force levels low, mid, high                                              | 0.301, 0.599, 0.897 V        | 0.286, 0.569, 0.852 V        | 0.316, 0.630, 0.943 V       | model bench, block runs, schematic |
| crossover, mode 0 / mode 1                                               | 0.873 / 0.883 MHz            | 0.870 / 0.896 MHz            | 0.902 / 0.877 MHz           | model bench, model                 |
| phase margin, mode 0 / mode 1                                            | 55.6 / 55.6 deg              | 55.6 / 55.4 deg              | 54.7 / 54.6 deg             | model bench, model                 |
| peaking, mode 0 / mode 1                                                 | 2.03 / 2.01 dB               | 1.77 / 1.74 dB               | 2.31 / 2.35 dB              | model bench, model                 |
| band held in the ramp, mode 0 / mode 1                                   | 4 / 11                       | 7 / 15                       | 0 / 8                       | model bench, model                 |
| sampler window, mean over the trims                                      | 130 ps                       | 193 ps                       | 90 ps                       | model bench, block runs, schematic |
| sampler trim step, mean                                                  | 59.8 ps                      | 92.4 ps                      | 36.6 ps                     | model bench, block runs, schematic |
| centred locked phase inside the window at the best trim, mode 0 / mode 1 | 43 / 37 ps                   | 71 / 44 ps                   | 42 / 30 ps                  | model bench, model                 |

### 5.8 Jitter and phase noise

The jitter is an estimate from simulated sensitivities and device noise, made at tt on the schematics and, for the prescaler, on its extracted layout.
The ring's impulse sensitivity comes from charge kicks in one transient, and the device noise from `.noise` at the cycle's bias points (Jitter estimate, section 1).
The two VCO sources are shaped by the loop's high-pass, the pump, the filter and the prescaler by its low-pass, and the spectra are integrated from 10 kHz to 20 MHz.
The following table gives the estimate by source in both modes from the model bench run alone at tt under `signoff sim` at commit 2e3860a.
The four sources that CI run df6f643 counted came out the same there, to the digits given.

| source                            | 384 MHz       | 576 MHz      | source and run                                                                                                                                                |
|-----------------------------------|---------------|--------------|---------------------------------------------------------------------------------------------------------------------------------------------------------------|
| ring                              | 8.00 ps rms   | 6.96 ps rms  | model bench (`cqc.noise`), model on schematic sensitivities, `signoff sim` at tt at commit 2e3860a, an estimate from simulated sensitivities and device noise |
| V-I converter and its bias        | 36.42 ps rms  | 30.23 ps rms | the same                                                                                                                                                      |
| pump                              | 1.29 ps rms   | 0.93 ps rms  | the same                                                                                                                                                      |
| filter resistor                   | 2.56 ps rms   | 1.63 ps rms  | the same                                                                                                                                                      |
| prescaler, at the output          | 3.11 ps rms   | 1.86 ps rms  | the same run, model on the sensitivities of the prescaler's extracted layout, an estimate from simulated sensitivities and device noise (section 6.3)         |
| total                             | 37.52 ps rms  | 31.13 ps rms | the same run, an estimate from simulated sensitivities and device noise                                                                                       |
| free-running VCO, L(1 MHz)        | -89.3 dBc/Hz  | -87.5 dBc/Hz | the same run, schematic                                                                                                                                       |
| free-running ring alone, L(1 MHz) | -101.9 dBc/Hz | -99.6 dBc/Hz | the same run, schematic                                                                                                                                       |

The estimate leaves out the D2S buffers, the TSPC and monitor dividers, the prescaler's injecting and output inverters, the PFD's own timing noise and the reference.
The V-I converter sets the total, and most of its noise is flicker noise of the vbp diode (Jitter estimate, section 2).

![Phase noise by source at tt](img/phase_noise.png)

The plot shows the closed-loop phase noise by source in both modes, an estimate from simulated sensitivities and device noise (run `python3 -m cqc.noise --corner tt` at commit 2e3860a with the model's typical parameters, schematics and the prescaler's extracted layout, Jitter estimate, section 2). Its totals of 37.67 and 31.14 ps rms differ from those of the table by the model's parameters, which the model bench takes from its own block runs. With the typical parameters the prescaler is centred on its schematic's curves and runs detuned by about 4 % on its extraction.

## 6 Prescaler

The prescaler is the IP's only drawn block.
It is a two-stage differential ring with cross-coupled loads whose stages are injected in antiphase at their own tail nodes, so that it divides the 384 or 576 MHz tap by 2.
A 2-bit capacitor DAC and a 7-bit current DAC set its free-running frequency, and centring places it in the middle of its lock range.
Every figure of this section comes from its extracted layout, unless the schematic is named.

### 6.1 Lock range

The following table gives the prescaler bench's centring and lock range on the extracted layout in CI run df6f643.
The edges are found in steps of 1 %, and an edge that still locks at 25 % is given as 25 %.
The prescaler_drawn bench of the prescaler's configuration found the same centres and edges in the same run.

| figure                                  | limit             | tt        | ss        | ff        | source and run                                    |
|-----------------------------------------|-------------------|-----------|-----------|-----------|---------------------------------------------------|
| centre at 384 MHz, cap and current code |                   | 1, 36     | 1, 48     | 2, 64     | prescaler bench, extracted layout, CI run df6f643 |
| lock range at 384 MHz, low / high       | at least 5 % each | 12 / 15 % | 16 / 25 % | 10 / 15 % | prescaler bench, extracted layout, CI run df6f643 |
| centre at 576 MHz, cap and current code |                   | 1, 39     | 1, 76     | 2, 68     | prescaler bench, extracted layout, CI run df6f643 |
| lock range at 576 MHz, low / high       | at least 5 % each | 14 / 21 % | 25 / 23 % | 12 / 21 % | prescaler bench, extracted layout, CI run df6f643 |
| current DAC step (LSB)                  |                   | 0.79 %    | 0.68 %    | 0.59 %    | prescaler bench, extracted layout, CI run df6f643 |

Every centre lies in the middle half of the current DAC, and every corner keeps a capacitor code in reserve on each side of its centre (Prescaler layout, section 6).

### 6.2 Power

The following table gives the prescaler's supply power, locked at 576 MHz.

| figure                   | tt     | ss     | ff     | source and run                                    |
|--------------------------|--------|--------|--------|---------------------------------------------------|
| power, locked at 576 MHz | 175 uW | 170 uW | 223 uW | prescaler bench, extracted layout, CI run df6f643 |

### 6.3 Jitter

The prescaler's jitter is an estimate from simulated sensitivities and device noise on its extracted layout, made with the method of the VCO's ring (Jitter estimate, section 1.3).
Its impulse sensitivity comes from charge kicks into the free-running ring at the centred codes, and its device noise from `.noise` at the cycle's bias points and from the current that feeds the ring.
The lock high-passes this noise to first order at the Adler corner of the block runs' half lock range, and the loop passes it to the output through its low-pass as noise of the feedback path.
The following table gives the figures at tt.

| figure                                                         | 384 MHz      | 576 MHz      | source and run                                                                                                                                |
|----------------------------------------------------------------|--------------|--------------|-----------------------------------------------------------------------------------------------------------------------------------------------|
| additive jitter at the prescaler's output, 10 kHz to 20 MHz    | 4.84 ps rms  | 2.90 ps rms  | model bench (`cqc.noise`), extracted layout, `signoff sim` at tt at commit 2e3860a, an estimate from simulated sensitivities and device noise |
| jitter at the VCO's output through the loop, 10 kHz to 20 MHz  | 3.11 ps rms  | 1.86 ps rms  | the same                                                                                                                                      |
| free-running L(1 MHz) at its output, injectors held on         | -80.2 dBc/Hz | -77.4 dBc/Hz | the same                                                                                                                                      |
| locking corner, from a half lock range of 18.5 % in both modes | 70.8 MHz     | 106.5 MHz    | the same, half lock range from the block runs on the extracted layout                                                                         |

The worse mode is 384 MHz, where `prescaler_jitter_ps` is 3.11 ps rms at the output and `prescaler_own_jitter_ps` 4.84 ps rms at the prescaler's output.
Most of it is flicker noise of the current that feeds the ring's supply node, from the current DAC, its mirror and the bias.
The block runs' locked phase moves about half as far with detuning as Adler's equation predicts, which points to a stiffer lock and would halve these figures, so the Adler corner gives the larger estimate.
Only tt was run.

### 6.4 Layout, checks and area

The following table gives the checks of the prescaler's configuration and its extracted figures in CI run df6f643.

| check or figure                                | result                         | source and run                                             |
|------------------------------------------------|--------------------------------|------------------------------------------------------------|
| DRC, the kit's KLayout deck                    | no violation                   | drc check, layout, CI run df6f643 (signoff/prescaler.toml) |
| LVS against the xschem netlist                 | 116 devices and 18 ports match | lvs check, layout, CI run df6f643                          |
| extracted wiring, whole block                  | 506.4 fF, capacitance only     | pex check, extracted layout, CI run df6f643                |
| area                                           | 6396.9 um2                     | lvs check (cqc_prescaler.area_um2), layout, CI run df6f643 |
| bounding box                                   | 94.65 um by 67.58 um           | layout of commit bb15046 (Prescaler layout, section 4)     |
| wiring of tail_a and tail_b                    | 2.33 and 2.30 fF               | prescaler bench, extracted layout, CI run df6f643          |
| wiring of the injector gates gate_a and gate_b | 3.46 and 3.98 fF               | prescaler bench, extracted layout, CI run df6f643          |
| layout fault (capacitor bits swapped)          | caught by LVS                  | faults check, CI run df6f643                               |

The density and antenna rules of the kit are not run (Prescaler layout, section 3).
The tails' wiring matters because the injection efficiency falls as each tail node's capacitance grows.

![Prescaler layout](img/prescaler_layout.png)

The picture is drawn by KLayout with the kit's layer colours from the GDS that the layout script builds (`make layout-png`).

### 6.5 Schematic against extraction

At tt the prescaler bench also centres the schematic netlist, which holds no wire loads, so that the two stand side by side in the table below.

| netlist          | 384 MHz centre (cap, code) | 384 MHz lock, low / high | 576 MHz centre (cap, code) | 576 MHz lock, low / high | source and run                                        |
|------------------|----------------------------|--------------------------|----------------------------|--------------------------|-------------------------------------------------------|
| schematic        | 2, 38                      | 11 / 16 %                | 2, 41                      | 13 / 22 %                | prescaler bench at tt, its second run, CI run df6f643 |
| extracted layout | 1, 36                      | 12 / 15 %                | 1, 39                      | 14 / 21 %                | prescaler bench at tt, CI run df6f643                 |

The extracted ring wiring takes the place of about one capacitor step, so the extracted ring centres one capacitor code faster at nearly the same current code, and its lock range moves by at most 1 % on either side.

## 7 Power and area summary

The following table gives the supply power at 576 MHz, as a whole and by block.
The block figures come from separate benches, so they do not add up to the core's figure exactly.

| row                                           | limit               | tt                             | ss                             | ff                             | source and run                                                                                               |
|-----------------------------------------------|---------------------|--------------------------------|--------------------------------|--------------------------------|--------------------------------------------------------------------------------------------------------------|
| power, core locked at 576 MHz, outputs loaded | at most 10 mW at tt | 3.24 mW                        | 2.62 mW                        | 4.11 mW                        | loop bench, transistor run of mode 1, extracted prescaler and schematics, CI run df6f643                     |
| VCO ring and V-I converter near 576 MHz       |                     | 1.48 mW                        | 1.15 mW                        | 1.77 mW                        | vco bench, schematic, CI run df6f643                                                                         |
| eight D2S buffers near 576 MHz                |                     | 1.21 mW                        | 0.90 mW                        | 1.70 mW                        | vco bench, schematic, CI run df6f643                                                                         |
| prescaler, locked at 576 MHz                  |                     | 0.175 mW                       | 0.170 mW                       | 0.223 mW                       | prescaler bench, extracted layout, CI run df6f643                                                            |
| PFD                                           |                     | 0.018 mW                       | not run                        | not run                        | development deck of the PFD at tt, schematic (Small blocks at the crossings of the corner ranges, section 2) |
| bypass divider at 576 MHz                     |                     | 0.026 mW                       | not run                        | not run                        | development deck of the divider at tt, schematic (the same page, section 4)                                  |
| bias                                          |                     | 0.031 mW                       | not run                        | not run                        | development deck of the bias at tt, schematic (the same page, section 7)                                     |
| logic at 48 MHz                               |                     | not measured in CI run df6f643 | not measured in CI run df6f643 | not measured in CI run df6f643 | stock OpenROAD flow of the logic                                                                             |
| standby supply current, pd set                |                     | not measured in CI run df6f643 | not measured in CI run df6f643 | not measured in CI run df6f643 | core with pd set                                                                                             |

The following table gives the area that is known.
Only the prescaler is drawn, so the IP's area is not known yet.

| row                                 | value                          | source and run                                                                                           |
|-------------------------------------|--------------------------------|----------------------------------------------------------------------------------------------------------|
| prescaler                           | 6396.9 um2                     | lvs check, layout, CI run df6f643 (signoff/prescaler.toml)                                               |
| loop filter capacitors, device area | 43,330 um2                     | schematic of cqc_lf, C1 of 16 cap_cmim of 50 um by 50 um and C2 of 50 um by 66.6 um, spacing not counted |
| logic cells                         | not measured in CI run df6f643 | stock OpenROAD flow of the logic                                                                         |
| logic area                          | not measured in CI run df6f643 | stock OpenROAD flow of the logic                                                                         |

## 8 Unmet rows and open findings

### 8.1 Unmet rows

The rows below are not met. Each stands in `signoff/pending` with its best figure, and each still runs and prints in CI.

| row              | limit                      | best figure                                                                                                                                    | source and run                                                                                                           | attempts recorded in                                            |
|------------------|----------------------------|------------------------------------------------------------------------------------------------------------------------------------------------|--------------------------------------------------------------------------------------------------------------------------|-----------------------------------------------------------------|
| jitter           | at most 15 ps rms at tt    | 37.5 ps rms at 384 MHz, of which the V-I converter 36.4 ps and the prescaler 3.1 ps, an estimate from simulated sensitivities and device noise | model bench (`cqc.noise`) at tt at commit 2e3860a, model on schematic sensitivities and the prescaler's extracted layout | Jitter estimate, section 3                                      |
| jitter_stretch   | at most 12 ps rms at tt    | the same (stretch row)                                                                                                                         | the same                                                                                                                 | the same                                                        |
| model_agreement  | at most 20 %               | 20.8 % at tt, mode 0 (met at ss with 19.2 % and at ff with 13.5 %)                                                                             | loop bench, model against transistor runs, CI run df6f643                                                                | Closed loop on transistors, sections 6.2 and 6.3, rounds 1 to 5 |
| mode0_correction | within 10 % of the model's | +18 / +21 / -19 % at tt / ss / ff                                                                                                              | loop bench, transistor run of mode 0 against the model, CI run df6f643                                                   | the same                                                        |
| mode1_correction | within 10 % of the model's | +11 / +18 % at tt / ss (met at ff with +3 %)                                                                                                   | loop bench, transistor run of mode 1 against the model, CI run df6f643                                                   | the same                                                        |
| flow_routing     | 0 violations               | not measured in CI run df6f643                                                                                                                 | stock OpenROAD flow of the logic                                                                                         |                                                                 |
| flow_setup       | at least 0 ns              | not measured in CI run df6f643                                                                                                                 | stock OpenROAD flow of the logic                                                                                         |                                                                 |
| flow_hold        | at least 0 ns              | not measured in CI run df6f643                                                                                                                 | stock OpenROAD flow of the logic                                                                                         |                                                                 |

The jitter's best recorded figure on a converter that was not kept is 34.16 ps rms at 384 MHz (attempt 2, Jitter estimate, section 3), whose vbp settled too slowly after pd for the sequencer's reset wait.
With the prescaler's schematic before its extraction the agreement row was met at every corner (17.1, 7.7 and 7.2 %, round 3), and with the extraction the prescaler's locked phase moved, so its phase response during the correction, which the model takes from a static slope, weighs more.

The following parts are not done yet.

| part                 | state                                                                                            |
|----------------------|--------------------------------------------------------------------------------------------------|
| OpenROAD flow        | the logic has not been through the stock flow, so it has no routing, slack, cells, area or power |
| second circuit fault | not written                                                                                      |

### 8.2 Open findings

The findings below do not break a row of the specification but bear on the figures of this datasheet.

| finding                        | figure                                                                                                                           | source and run                                                                                                    |
|--------------------------------|----------------------------------------------------------------------------------------------------------------------------------|-------------------------------------------------------------------------------------------------------------------|
| VCO band step                  | 5.51 / 5.62 / 5.47 % against the design aim of 5 %, so the ramp holds at least 209 mV of window margin instead                   | vco bench and model bench, CI run df6f643                                                                         |
| VCO control-path pole          | vctrl to vbp has a pole near 16 MHz, 8 degrees at 1.5 MHz, which the model's open loop does not hold                             | AC run of the noise deck at tt, schematic (Jitter estimate, section 2)                                            |
| sampler window                 | 130 / 193 / 90 ps at tt / ss / ff against the 120 ps that the design sets                                                        | model bench, block runs, schematic, CI run df6f643                                                                |
| prescaler current DAC headroom | the DAC compresses at ss_bcs (LSB 0.45 % in mode 0)                                                                              | crossing run, schematic with its former fixed capacitors, not rerun on the extracted layout                       |
| sampler at ss_cold             | the whole sampler has no operating point in the prescaler bench, which falls back to its input stage                             | crossing run, schematic with its former fixed capacitors, not rerun on the extracted layout                       |
| pump at code 15                | in the 576 MHz mode the up current droops near vdd - 0.30 V, so up and down differ by 2.0 to 4.6 %                               | pump trim deck, schematic (failure note "up current droops at the top trim codes")                                |
| pump force settling            | forced vctrl settles in 2.10 us at ss_cold against the logic's 2 us wait, 16 mV off                                              | pump bench at ss_cold, schematic (failure note "forced vctrl settles slowly at ss and -40 C")                     |
| bias in power-down             | the pump reference stays at 4.87 uA at ff_wcs and runs at -1.01 uA at ss_bcs                                                     | bias deck at the crossings, schematic (Small blocks at the crossings of the corner ranges, section 7)             |
| D2S in power-down              | the D2S input tail stays on under pd, so the eight buffers still draw current                                                    | open finding of the sign-off's pending list, no figure                                                            |
| slip detector margin           | 86 ps at the early lock edge at tt, 384 MHz, after the prescaler's revision, ss and ff not rerun                                 | slip script at tt, schematics before the extraction (failure note "slip detector sampling next to a bypass edge") |
| loop bench time                | 2603 / 2021 / 2570 s of CPU at tt / ss / ff against 20 minutes                                                                   | loop bench, CI run df6f643                                                                                        |
| model bench time               | 360 s of block runs and 149 s of jitter estimate at tt against 6 minutes, and the prescaler's part of the estimate adds 93 s     | model bench, CI run df6f643, and for the prescaler's part the model bench at tt at commit 2e3860a                 |
| prescaler bench times          | 629 / 611 / 449 s (prescaler, tt with the schematic's second run) and 342 / 500 / 347 s (prescaler_drawn) against 5 minutes      | CI run df6f643                                                                                                    |
| crossings                      | the slip script and the buffer's mismatch samples were not run at the crossings, nor the prescaler bench on its extracted layout | section 3.3                                                                                                       |
