# Small blocks at the crossings of the corner ranges

## 1 Crossings

The sign-off corners pair slow transistors with heat and low supply (ss) and fast transistors with cold and high supply (ff).
The crossings below take the combinations that those corners leave out, as defined in `cqc/kit.py`.

| crossing | process | vdd    | temp   | res, cap |
|----------|---------|--------|--------|----------|
| ss_cold  | ss      | 1.14 V | -40 C  | wcs      |
| ff_hot   | ff      | 1.14 V | 125 C  | bcs      |
| ss_bcs   | ss      | 1.14 V | 125 C  | bcs      |
| ff_wcs   | ff      | 1.26 V | -40 C  | wcs      |

Each block's shortest development deck was run once at each crossing and once at tt for reference, outside sign-off, on the schematic netlists of `build/xschem`.
Each run is `python3 -m cqc.run benches/dev/DECK.sp --corner CROSSING --dir build/run/buffer/crossings/DECK_CROSSING`, and its log is `DECK.log` in that folder.
The pump and sampler decks were not run, because their ports are changing in this round.
The prescaler bench on the extracted layout, the buffer bench's mismatch samples and the slip detector's script were run as well, and sections 9 to 11 give their commands, run folders and commits.

All blocks divide, route, start and switch at every crossing.
Two dividers fail their decks' own speed checks at ss_cold, far above the frequencies that they see in the loop (sections 4 and 5).
The prescaler locks, the whole sampler finds its operating point and the buffer meets its quadrature and duty rows at every crossing (sections 9 and 10).

## 2 PFD

The PFD was redesigned after these runs, with flip-flops of its own and a shorter reset.
Its development deck `benches/dev/pfd_reset.sp` was run again at tt, the sign-off corners and the four crossings, and its figures are in PFD and pump near lock, section 8 (commit ddc485f, schematic), where every check of the deck passes.

## 3 TSPC loop divider

In `benches/dev/tspc_fmax.sp` the divider counts clocks at 1 and 2 GHz in both modes, and each output period must lie within 0.5 % of N input periods.
Every ratio came out 1.0000 at every crossing, far above the prescaler's 288 MHz.

| figure                               | tt     | ss_cold | ff_hot | ss_bcs | ff_wcs |
|--------------------------------------|--------|---------|--------|--------|--------|
| divide by 6 at 1 and 2 GHz           | right  | right   | right  | right  | right  |
| divide by 4 at 1 and 2 GHz           | right  | right   | right  | right  | right  |

## 4 Bypass divider

In `benches/dev/div2_speed.sp` six bypass dividers, each loaded by a feedback select, divide clocks from 576 MHz to 5 GHz.
The deck requires the right count up to 4 GHz and prints the 5 GHz result only.

| figure                               | tt     | ss_cold | ff_hot | ss_bcs | ff_wcs |
|--------------------------------------|--------|---------|--------|--------|--------|
| right count up to 3 GHz              | yes    | yes     | yes    | yes    | yes    |
| right count at 4 GHz                 | yes    | no      | yes    | yes    | yes    |
| right count at 5 GHz (printed only)  | yes    | no      | yes    | no     | yes    |
| delay, input to output (ps)          | 158    | 214     | 140    | 213    | 118    |
| power at 576 MHz (uW)                | 25.8   | 22.9    | 23.9   | 22.7   | 29.3   |
| deck's checks                        | pass   | fail    | pass   | pass   | pass   |

At ss_cold the divider stops toggling between 3 and 4 GHz.
Its input is a VCO tap, which reaches at most 1.09 GHz (highest band at vdd - 0.30 V, ff), so it still works in the loop with a margin near 3.

## 5 Monitor divider

In `benches/dev/mondiv_fmax.sp` the monitor divides by 4 at 1, 2 and 3 GHz, within 0.5 %.

| figure                               | tt     | ss_cold | ff_hot | ss_bcs | ff_wcs |
|--------------------------------------|--------|---------|--------|--------|--------|
| right count at 1 and 2 GHz           | yes    | yes     | yes    | yes    | yes    |
| output period at 3 GHz over 4 inputs | 1.0001 | 1.2493  | 1.0001 | 1.0002 | 1.0001 |
| deck's checks                        | pass   | fail    | pass   | pass   | pass   |

At ss_cold the monitor miscounts at 3 GHz.
It sees the prescaler output (at most 288 MHz) or the bypass output (half the VCO), so it works in the loop with a margin above 3.

## 6 Feedback select

In `benches/dev/fbsel_route.sp` the select is loaded by the loop divider and the monitor, with the prescaler at 288 MHz and the bypass at 192 MHz.

| figure                               | tt     | ss_cold | ff_hot | ss_bcs | ff_wcs |
|--------------------------------------|--------|---------|--------|--------|--------|
| routes with sel low and high         | yes    | yes     | yes    | yes    | yes    |
| delay, rising (ps)                   | 107    | 142     | 102    | 145    | 83     |
| delay, falling (ps)                  | 129    | 176     | 113    | 174    | 95     |
| deck's checks                        | pass   | pass    | pass   | pass   | pass   |

## 7 Bias

`benches/dev/bias_startup.sp` ramps the supply over 1 us, holds pd from 4 to 6 us and measures the currents into diode-connected stand-ins, and `benches/dev/bias_op.sp` gives the operating point.
The bias starts from the ramp and after pd at every crossing, and the current after pd equals the current after the ramp.
The rows from `bias_startup.sp` come from its revision with Gear's method (runs `build/run/buffer/crossings/bias_startup_gear_CROSSING`). The trapezoidal rule of the earlier revision rang on the stand-ins' gate charge in pd and read up to 4.86 uA there, and moved the currents after pd by up to 4 %.

| figure                               | tt     | ss_cold | ff_hot | ss_bcs | ff_wcs |
|--------------------------------------|--------|---------|--------|--------|--------|
| pump reference after the ramp (uA)   | 17.5   | 15.3    | 18.2   | 18.1   | 16.9   |
| pump reference after pd (uA)         | 17.5   | 15.3    | 18.2   | 18.1   | 16.9   |
| pump reference 1.9 us into pd (nA)   | 1.6    | 0.05    | 157    | 21     | 0.2    |
| VCO bias after the ramp (uA)         | 20.2   | 12.7    | 31.7   | 28.9   | 15.7   |
| VCO bias after pd (uA)               | 20.2   | 12.7    | 31.7   | 28.9   | 15.7   |
| vlo, vmid, vhi (V)                   | 0.301, 0.599, 0.897 | 0.286, 0.569, 0.852 | 0.287, 0.570, 0.853 | 0.287, 0.569, 0.851 | 0.316, 0.630, 0.943 |
| power (uW)                           | 31.2   | 21.8    | 40.4   | 38.3   | 27.7   |
| power in pd (uW)                     | 0.010  | 0.000   | 0.887  | 0.122  | 0.001  |

The VCO bias current spans 12.7 to 31.7 uA over the crossings against 20.2 uA at tt.
The VCO's own bench at the crossings is in VCO band steps and drift, section 5, where the split-header converter holds every vco row at all four crossings.
In pd the pump reference carries leakage alone, and the operating point with pd high draws at most 0.9 uW at every crossing.

## 8 D2S

`benches/dev/vco_d2s.sp` drives one D2S with trapezoids at 576 MHz through 1 kOhm and 20 fF, standing in for a ring tap, and loads it with the serializer input.
The figures are from the cell with its pd input (runs `build/run/buffer/crossings/vco_d2s_pd_CROSSING`), whose pull-down on y added 1 ps of delay at every crossing.

| figure                               | tt     | ss_cold | ff_hot | ss_bcs | ff_wcs |
|--------------------------------------|--------|---------|--------|--------|--------|
| duty (%)                             | 49.11  | 49.74   | 48.70  | 49.16  | 49.06  |
| delay, input crossing to output (ps) | 237    | 296     | 223    | 304    | 184    |
| power (mW)                           | 0.163  | 0.127   | 0.164  | 0.125  | 0.224  |

The duty stays within 1.3 % of 50 % on the stand-in tap at every crossing.
The buffer bench's mismatch samples at the crossings are in section 10.

## 9 Prescaler on the extracted layout

The prescaler bench was run at the four crossings on the prescaler's extraction, with the other leaves on their schematics, as `python3 -m cqc.benches.prescaler --corner CROSSING --dir DIR --extracted NETLIST`, where NETLIST is the cell's netlist written by `signoff extract signoff/prescaler.toml cqc_prescaler`.
ff_hot and ss_bcs were run at commit 7eef6fc.
ss_cold and ff_wcs were run at commit adbfda1, which holds the sampler with its RC window and the shunt of the whole-sampler run, in `crossings-pre-ss_cold` and `crossings-pre-ff_wcs` on the netlist of `signoff extract signoff/prescaler.toml cqc_prescaler --out crossings-extract --to crossings-extracted`.
The following table gives its figures, where the DAC slope of each mode is read as in Prescaler layout, section 6: at its centred code, over the first 30 ns of a run, before the ring's supply settles, so it is not the settled step of one code.

| figure                                    | ss_cold     | ff_hot      | ss_bcs      | ff_wcs      |
|-------------------------------------------|-------------|-------------|-------------|-------------|
| 384 MHz centre (cap, code)                | 0, 46       | 3, 43       | 2, 64       | 1, 56       |
| 384 MHz lock, low / high                  | 11 / 14 %   | 15 / 24 %   | 20 / 25 %   | 10 / 12 %   |
| 576 MHz centre (cap, code)                | 0, 48       | 3, 74       | 1, 58       | 1, 58       |
| 576 MHz lock, low / high                  | 14 / 21 %   | 23 / 25 %   | 24 / 25 %   | 11 / 19 %   |
| DAC slope, first 30 ns, 384 / 576 MHz (%) | 0.80 / 0.71 | 0.66 / 0.29 | 0.45 / 0.31 | 0.70 / 0.66 |
| power locked at 576 MHz (uW)              | 123         | 240         | 175         | 182         |
| 576 MHz centre run's load                 | whole sampler | whole sampler | whole sampler | whole sampler |
| low-code and start checks                 | pass        | pass        | pass        | pass        |
| CPU                                       | 380 s       | 357 s       | 385 s       | 209 s       |

Every centre lies in the middle half of the current DAC and every lock range is at least 10 % on its smaller side, against 5 %.
At ss_cold both modes centre at the fastest capacitor code, so no capacitor code is left in reserve on the fast side there, and the current DAC keeps its upper half.
In that slope the current DAC still compresses at the hot crossings on the extraction, to 0.45 % a code in mode 0 and 0.31 % in mode 1 at ss_bcs and to 0.29 % in mode 1 at ff_hot, though less than the schematic's 0.15 % in mode 1 at ss_bcs (failure note on the prescaler's header headroom).
The cold crossings keep 0.66 to 0.80 % a code.
A smaller step is finer, not coarser, and the compressed DAC still centres both modes in the middle half at those crossings.
Tracking moves one code every 1024 reference cycles (21.3 us), so a step of 0.29 % a code would follow 13.6 % a millisecond, nine times the prescaler's drift of at most 1.5 % a millisecond during the temperature ramp, and the sampler's window is then wider still than one code's phase step.
The compression therefore costs neither reach nor tracking, and it is described here rather than listed as open.

The whole sampler now finds its operating point at ss_cold in the 576 MHz centre run, with the shunt on every node that the sampler's cold operating point note describes (run `centre_m1_c48_k0_sampler` in `crossings-pre-ss_cold`, 44 s of CPU), so the bench no longer falls back to the sampler's input stage there.
It did so at ff_wcs as well.
At ss_cold, ff_hot and ss_bcs the first code of each mode lay more than two codes from the centre of its lock range, so each mode measured its edges twice, and the bench took 357 to 385 s of CPU against 5 minutes with other runs loading the machine.
At ff_wcs each mode measured its edges once, in 209 s.

## 10 Buffer mismatch samples

The buffer bench tunes the VCO to each mode and measures the four loaded clocks, one mismatch sample a run.
It was run at each crossing with seeds 1 to 5, as `python3 -m cqc.benches.buffer --corner CROSSING --seed SEED --dir crossings-buffer-CROSSING-sSEED` at commit 3dd5be2, on the schematic.
The following table gives the worst of the five samples in each mode, against 4 degrees of quadrature error and 2.5 % of duty error, with the seed that gave it.

| figure                                  | ss_cold      | ff_hot       | ss_bcs       | ff_wcs       |
|-----------------------------------------|--------------|--------------|--------------|--------------|
| quadrature error, 384 MHz (deg, seed)   | 2.91, 2      | 2.61, 3      | 2.59, 2      | 2.87, 3      |
| quadrature error, 576 MHz (deg, seed)   | 2.99, 2      | 2.47, 2      | 2.87, 2      | 2.52, 3      |
| duty error, 384 MHz (%, seed)           | 1.17, 3      | 1.65, 4      | 1.21, 4      | 1.47, 4      |
| duty error, 576 MHz (%, seed)           | 1.87, 3      | 1.59, 4      | 1.22, 3      | 1.52, 4      |
| 384 MHz band over the seeds             | 6 to 7       | 1 to 4       | 2 to 4       | 4            |
| 576 MHz band over the seeds             | 15           | 9 to 11      | 11           | 11 to 13     |
| frequency, 384 MHz (MHz)                | 383.7 to 383.9 | 383.4 to 384.0 | 383.6 to 384.4 | 384.1 to 384.5 |
| frequency, 576 MHz (MHz)                | 577.1 to 577.4 | 575.2 to 575.9 | 577.8 to 578.1 | 573.1 to 574.3 |

Every sample meets both rows in both modes at every crossing, with 1.0 degree and 0.6 % of margin at the worst.
The worst samples lie near those of the corners in the sign-off run of CI at commit df6f643 (2.60 to 3.13 degrees and 1.36 to 1.58 % over 20 samples), and ss_cold gives the largest duty error, 1.87 % in the 576 MHz mode.
Every run found both targets within 1 % in its band search and needed no second run.

## 11 Slip detector

The slip flip-flop samples the bypass divider's output on the prescaler output delayed by one kit delay gate, and it must sample away from every bypass transition anywhere in the lock range.
`benches/dev/sampler_slip.py` drives the D2S buffers with sine taps, places the bias, the core's feedback blocks and the whole sampler around the prescaler, and measures over the second half of a 200 ns run the least time from a bypass transition to a rising slip clock edge (early side) and from that edge to the next transition (late side).
It was run on the extracted prescaler with `--extracted`, which puts the cell's extraction in place of its schematic and folds its parallel devices as the prescaler bench does, with the other leaves on their schematics.
Each mode ran at its centred codes from the prescaler bench on the extraction (prescaler layout page, section 6, for tt, ss and ff, and section 9 here for the crossings).

The runs are `python3 benches/dev/sampler_slip.py --corner CORNER --modes MODE --codes 0:CODE:CAP,1:CODE:CAP --detunes=LIST --extracted crossings-extracted/cqc_prescaler.spice --dir DIR` at commits 0e8a422 to e00019f, which differ only in the start ladder.
The undetuned point and the points at -3 and +3 % are in `crossings-slip-tt` and `crossings-slip-CORNER-mMODE`, the points about 2 % inside the prescaler bench's low lock edge in `crossings-slip-edges-CORNER-mMODE`, and those inside its high lock edge in `crossings-slip-late-CORNER-mMODE` (ss_cold at +16 % in `crossings-slip-late2-ss_cold-m1`).
Every point given in the tables locked and held slip and slip_state constant.

The following table gives the 384 MHz mode, where the CPU is the ngspice analysis time of all the corner's points.

| corner  | cap, code | early, centre | early, low edge   | late, centre | late, high edge   | quarter-period estimate, early / late | CPU    |
|---------|-----------|---------------|-------------------|--------------|-------------------|---------------------------------------|--------|
| tt      | 1, 36     | 811 ps        | 665 ps at -10 %   | 1728 ps      | 1060 ps at +13 %  | 166 / 1071 ps                         | 390 s  |
| ss      | 1, 48     | 778 ps        | 718 ps at -14 %   | 1727 ps      | 710 ps at +23 %   | 126 / 1076 ps                         | 369 s  |
| ff      | 2, 64     | 775 ps        | 580 ps at -8 %    | 1862 ps      | 1157 ps at +13 %  | 126 / 1209 ps                         | 451 s  |
| ss_cold | 0, 46     | 940 ps        | 821 ps at -9 %    | 1570 ps      | 886 ps at +12 %   | 100 / 1108 ps                         | 324 s  |
| ff_hot  | 3, 43     | 637 ps        | 439 ps at -13 %   | 1898 ps      | 873 ps at +22 %   | -11 / 1244 ps                         | 392 s  |
| ss_bcs  | 2, 64     | 744 ps        | 525 ps at -18 %   | 1761 ps      | 896 ps at +23 %   | 94 / 1109 ps                          | 327 s  |
| ff_wcs  | 1, 56     | 883 ps        | 670 ps at -8 %    | 1751 ps      | 1156 ps at +10 %  | 30 / 1302 ps                          | 422 s  |

The following table gives the 576 MHz mode in the same way.

| corner  | cap, code | early, centre | early, low edge   | late, centre | late, high edge   | quarter-period estimate, early / late | CPU    |
|---------|-----------|---------------|-------------------|--------------|-------------------|---------------------------------------|--------|
| tt      | 1, 39     | 554 ps        | 455 ps at -12 %   | 1115 ps      | 517 ps at +19 %   | 122 / 679 ps                          | 514 s  |
| ss      | 1, 76     | 781 ps        | 559 ps at -23 %   | 865 ps       | 247 ps at +21 %   | 254 / 523 ps                          | 447 s  |
| ff      | 2, 68     | 505 ps        | 359 ps at -10 %   | 1268 ps      | 618 ps at +19 %   | 72 / 833 ps                           | 528 s  |
| ss_cold | 0, 48     | 734 ps        | 546 ps at -12 %   | 1071 ps      | not locked        | 145 / 792 ps                          | 540 s  |
| ff_hot  | 3, 74     | 538 ps        | 385 ps at -21 %   | 1137 ps      | 569 ps at +23 %   | 106 / 702 ps                          | 443 s  |
| ss_bcs  | 1, 58     | 693 ps        | 509 ps at -22 %   | 954 ps       | 407 ps at +23 %   | 268 / 511 ps                          | 390 s  |
| ff_wcs  | 1, 58     | 565 ps        | 425 ps at -9 %    | 1210 ps      | 564 ps at +17 %   | 132 / 774 ps                          | 538 s  |

The early side keeps at least 359 ps (ff, 576 MHz, at -10 %) and the late side at least 247 ps (ss, 576 MHz, at +21 %) at every corner and crossing.
At ss_cold the 576 MHz mode did not lock in this deck at +16 or +19 %, although the prescaler bench locks there to +21 %, so its late side is known only up to +3 % (1000 ps).

The script's own edge estimate moves the undetuned point by a quarter of the VCO period, corrected by an Adler fit through the -3, 0 and +3 % points.
Those points lie too close together for the fit, which mostly ends on its 40 % bound, and a quarter period (651 ps at 384 MHz) is far more than the locked phase moves across the lock range (the prescaler bench's phase span is 500 to 680 ps from edge to edge).
The estimate therefore gives -11 ps at ff_hot in the 384 MHz mode, where the run 2 % inside the low edge leaves 439 ps, and the earlier figure of 86 ps at tt on the schematics came from the same estimate.
The figures at the edges are taken from the edge runs for that reason.

At ff_hot the undetuned 384 MHz run stopped on a too-small timestep under the trapezoidal rule, with and without the ring's start, and ran through under Gear's method (failure note on the slip script's timestep).
The plain start also failed on a too-small timestep at ff 576 MHz at +3 %, at ff_hot 384 MHz at -13 % and at ss_bcs 384 MHz at -18 %, and the ring's start ran through, while at tt the plain start failed once at 384 MHz without its log being kept.

## 12 Run times

The following table gives the CPU time of each run (Python and ngspice, user and system), with other benches sharing the 8 cores.

| deck         | tt     | ss_cold | ff_hot | ss_bcs | ff_wcs |
|--------------|--------|---------|--------|--------|--------|
| pfd_reset, earlier PFD | 29.8 s | 37.5 s | 28.3 s | 29.9 s | 34.6 s |
| tspc_fmax    | 23.2 s | 20.6 s  | 21.3 s | 21.9 s | 23.2 s |
| div2_speed   | 57.4 s | 59.3 s  | 63.0 s | 58.0 s | 60.8 s |
| mondiv_fmax  | 11.3 s | 12.2 s  | 9.9 s  | 10.5 s | 13.0 s |
| fbsel_route  | 11.5 s | 8.2 s   | 6.4 s  | 8.4 s  | 6.8 s  |
| bias_startup | 1.1 s  | 1.1 s   | 1.2 s  | 1.1 s  | 1.1 s  |
| bias_op      | 0.4 s  | 0.5 s   | 0.4 s  | 0.5 s  | 0.4 s  |
| vco_d2s      | 2.3 s  | 2.0 s   | 2.0 s  | 1.9 s  | 2.0 s  |
| buffer, one sample | not run | 31.4 to 38.9 s | 27.5 to 35.5 s | 26.7 to 30.6 s | 26.0 to 31.6 s |
| prescaler, extracted | not run | 387 s | 357 s | 385 s | 214 s |

The buffer's row gives the range over its five samples at each crossing, and the prescaler's at ss_cold and ff_wcs is that of the whole command (`/usr/bin/time`), where the bench itself reports 380 and 209 s for its ngspice runs.
The slip script's CPU is given in section 11.

## 13 Model bench block runs at 27 combinations

The model bench's block runs (`cqc.benches.blocks.parameters`, without the model figures), with the prescaler's extraction, were run once outside sign-off at each of the 27 combinations of process (tt, ss, ff), supply (1.14, 1.20 and 1.26 V) and temperature (-40, 27 and 125 C), with res, cap and hbt following the process as in the sign-off corners (typ, wcs, bcs):

    python3 benches/dev/operating_points.py --workers 2

Each combination is a corner of its own, such as ss_1v14_m40, with its run folder in build/run/operating_points/NAME; `--table` prints the table below from the recorded results.
A combination passes when every deck ends normally and no deck's log holds "Transient op started", since ngspice's transient operating point is no true operating point; the same decks serve every combination, with no setting chosen by corner.
The runs were made on 2026-12-24 at commits 2879f6e to 47f288d, whose block-run code (`cqc/benches/blocks.py`, `cqc/benches/prescaler.py` and the decks that they write) is the same, side by side with the acquisition runs, with two blocks run at a time.

Before the fixes, the run of ss_1v14_m40 in a work tree with the two files as they stood at commit b6b23f4 failed after 940 s of CPU: both modes' prescaler beat decks fell back to the transient operating point, which failed at 384 MHz on node pd, and the filter's admittance deck ran from a transient operating point as well (failure notes "no operating point of the prescaler's session decks at ss, 1.14 V and -40 C" and "the filter's admittance deck had no operating point").
With the fixes, every session deck of the prescaler carries the 1e10 ohm shunt and the filter is driven by a voltage, and the results are as follows.

| combination | process | vdd | temp | result | CPU of ngspice |
|-------------|---------|-----|------|--------|----------------|
| ff_1v14_125 | ff | 1.14 V | 125 C | completed | 469 s |
| ss_1v14_125 | ss | 1.14 V | 125 C | completed | 443 s |
| ss_1v14_m40 | ss | 1.14 V | -40 C | completed | 525 s |
| ff_1v20_125 | ff | 1.20 V | 125 C | completed | 466 s |
| ff_1v26_125 | ff | 1.26 V | 125 C | completed | 501 s |
| tt_1v14_125 | tt | 1.14 V | 125 C | completed | 582 s |
| ss_1v20_m40 | ss | 1.20 V | -40 C | completed | 523 s |
| tt_1v14_m40 | tt | 1.14 V | -40 C | completed | 432 s |
| ss_1v20_125 | ss | 1.20 V | 125 C | completed | 418 s |
| ff_1v14_m40 | ff | 1.14 V | -40 C | completed | 467 s |
| tt_1v14_27 | tt | 1.14 V | 27 C | completed | 450 s |
| tt_1v20_m40 | tt | 1.20 V | -40 C | completed | 468 s |
| tt_1v20_27 | tt | 1.20 V | 27 C | completed | 445 s |
| tt_1v20_125 | tt | 1.20 V | 125 C | completed | 440 s |
| tt_1v26_m40 | tt | 1.26 V | -40 C | completed | 434 s |
| tt_1v26_27 | tt | 1.26 V | 27 C | completed | 394 s |
| tt_1v26_125 | tt | 1.26 V | 125 C | completed | 487 s |
| ss_1v14_27 | ss | 1.14 V | 27 C | completed | 466 s |
| ss_1v20_27 | ss | 1.20 V | 27 C | completed | 456 s |
| ss_1v26_m40 | ss | 1.26 V | -40 C | completed | 511 s |
| ss_1v26_27 | ss | 1.26 V | 27 C | completed | 511 s |
| ss_1v26_125 | ss | 1.26 V | 125 C | completed | 469 s |
| ff_1v14_27 | ff | 1.14 V | 27 C | completed | 502 s |
| ff_1v20_m40 | ff | 1.20 V | -40 C | completed | 563 s |
| ff_1v20_27 | ff | 1.20 V | 27 C | completed | 499 s |
| ff_1v26_m40 | ff | 1.26 V | -40 C | completed | 508 s |
| ff_1v26_27 | ff | 1.26 V | 27 C | completed | 461 s |

All 27 combinations completed with every deck at a true operating point, in 12890 s of ngspice CPU in all (394 to 582 s a combination).
The block figures of each combination are left in its run folder (figures.txt, parameters.json); the sweep judges the operating points only, and no row of the specification is judged at these combinations.
