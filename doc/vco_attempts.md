# VCO band steps and drift

## 1 Design

The V-I converter of cqc_vco splits the ring's current between two headers in each stage.
The fixed header (64 um / 0.5 um) carries about 80 % of it from its own diode, whose gate reaches the headers through a 200 kOhm rppd resistor into 77 pF of cap_cmim to vdd, a corner near 10 kHz.
The controlled header (60 um / 1 um) is mirrored 1 to 1 from a diode that the transconductor drives directly, so vctrl moves the ring's current through one device and no mirror or summing node.
The fixed share comes from one band reference, which mixes a share that rises with temperature (mirrored from ivco) with a share that falls with it (the Vgs/R reference), and binary legs that rise with the band code.
The mix holds the ring's frequency at a fixed control voltage within 3.5 % from -40 to 125 C at every corner and crossing.
The transconductor's base leg and its four binary gain legs, which are in circuit when their band bit is 0, fall with the band code like the capacitors they follow, so Kvco stays within ±5 % of its mean across the bands at tt.
The controlled diode is 240 um / 1 um, wide enough that its gate stays within about 0.5 V of vdd, so the transconductor keeps about 0.15 V of drain voltage at the top of the window, and the legs' band and power-down switches sit below their degeneration resistors.
The filter is bypassed by a transmission gate while the logic's settle output is high (reset wait, band search and gain check), because each band change would otherwise take the filter hundreds of microseconds to follow.
From a discharged capacitor, with vbf started at vdd, the bypass brings vbf within 1 mV of its diode's voltage in 3.9 us at ss and 3.0 us at ss_cold, against the sequencer's reset wait of 21.3 us (development decks of the vco bench's circuit at band 4 and vdd/2, 5 us transients, commit 7be4e01).
In power-down the filter is isolated from its diode and a switch at the headers' sources in each stage turns the ring off, so the fixed gate keeps its charge for a relock. At the sources the switch leaves vring on the headers' drain capacitance, which the quadrature needs (failure note, cqc_vco_stage: the power switch between headers and vring cost quadrature).

The band capacitors are 3.6 fF units (1.5 um square cap_cmim), drawn as binary banks in each stage.
Kvco was lowered from about 340 to about 260 MHz/V, which keeps the controlled share near a fifth of the ring current at 384 MHz, and the loop filter was scaled with it (R times 1.3, both capacitors divided by 1.3) so that the loop's dynamics are unchanged.

## 2 What the steps need

With 16 bands the highest band at vdd/2 is the lowest times R, the product of the 15 steps.
The mid_low_band row holds band 0 at or below 384 MHz at ff, and mid_high_band holds band 15 at or above 576 MHz at ss, so R at tt must be at least 576/384 times the spread, where the spread is f(ff)/f(tt) of band 0 times f(tt)/f(ss) of band 15, all at vdd/2.
Steps of at most 5 % allow R = 1.05^15 = 2.079 if every step is exactly 5 %, which needs a spread of at most 1.386, about 1.18 at each end.

The first cut's spread was 1.289 (ff) times 1.285 (ss), or 1.656, so R had to be at least 2.485 and no step plan could come below 6.3 %.
Most of that spread came from the V-I converter's current rather than from the ring.
At vdd/2 the first cut's current fell to 0.815 of tt at ss and rose to 1.248 at ff, because the transconductor's current there follows its threshold voltage and R1 and the short mirrors followed their drain voltages, and the frequency goes as the current to the power 1.6.
At a fixed current the ring itself ran about 10 % faster at ss and 9 % slower at ff than at tt, mostly through the temperatures of those corners, which partly offsets the current.
A converter current whose value at vdd/2 does not follow process therefore shrinks the spread. The replica removes the transconductor's part, and what remains is the band reference's own process spread (0.91 at ss and 1.09 at ff) and the ring's.

## 3 Attempts on the replica converter

The first cut and the four attempts below used the earlier converter, whose replica at vdd/2 took the transconductor's current back out of its diode.
Each attempt was run on the schematic with the vco bench's sweeps at tt, ss and ff.
The table gives band 0 and band 15 at vdd/2, the ratio R that the two mid-band rows would need with that spread, the largest step and the drift of band 8 at vdd/2 (tt) over -40 to 125 C.
Attempts 1 to 3 sampled bands 0, 1, 7, 8, 14 and 15 only, so their largest step is of those samples.

| attempt   | change                                                                                    | band 0, MHz (tt / ss / ff) | band 15, MHz (tt / ss / ff) | R needed | largest step         | drift  |
| --------- | ----------------------------------------------------------------------------------------- | -------------------------- | --------------------------- | -------- | -------------------- | ------ |
| first cut |                                                                                           | 288.9 / 229.8 / 372.5      | 757.5 / 589.6 / 943.5       | 2.49     | 7.55 / 7.36 / 7.6 %  | 8.2 %  |
| 1         | replica at vdd/2, one band reference mixing both shares, 1.7 um capacitor units           | 393.2 / 320.2 / 490.3      | 785.8 / 642.7 / 968.5       | 2.29     | 5.31 % (tt)          | 0.04 % |
| 2         | mirrors 3 um long, fingers of at most 8 um                                                | 357.1 / 300.1 / 433.3      | 718.4 / 607.4 / 859.4       | 2.15     | 5.26 % (tt)          | 3.1 %  |
| 3         | band and header references cascoded                                                       | 309.6 / 269.1 / 356.5      | 633.7 / 541.0 / 721.6       | 2.02     | 5.38 % (tt)          | 5.4 %  |
| 4         | only the band reference cascoded, unit fingers in the binary legs, 1.5 um capacitor units | 331.3 / 281.9 / 393.8      | 698.3 / 592.6 / 820.6       | 2.10     | 5.19 / 5.42 / 5.25 % | 0.54 % |

Attempt 3 had the smallest spread, but at ss band 15 reached only 581 MHz at vdd - 0.30 V, below range_high, because the cascoded header reference left the legs too little headroom at 1.14 V.

## 4 Result on the replica converter

The band currents of attempt 4 were then placed (band-leg base and unit) so that both mid-band rows keep at least 1 % of margin at every corner and crossing.
Steps of 5 % are not reached. With the spread of attempt 4 the mid-band rows need R of at least 2.10, above the 2.079 that 5 % steps allow even when every step is equal, and the steps at ss and ff are not exactly those of tt.
The largest step is therefore 5.5 to 5.7 % at the three corners and 5.1 to 5.7 % at the crossings, while the drift at a fixed control voltage falls from 7.8 to 8.6 % to at most 1.25 % at every corner.
Half a step and the drift together take at most 4.0 % of frequency, against the 8.5 % (2.5 % and 6 %) that the plan's temperature ramp assumes, and the ramp's window margin is the model's figure.

The following table gives the vco bench's figures on the schematic at each corner and at the crossings of the corner ranges (`python3 -m cqc.benches.vco --corner NAME`). Power is that of the ring with the V-I converter and of the eight D2S buffers near 576 MHz, and CPU is that of the whole bench with other benches sharing the machine.

| corner  | f_min, MHz | f_max, MHz | overlap | band 0 at vdd/2, MHz | band 15 at vdd/2, MHz | largest step | drift  | Kvco, MHz/V | power, mW     | cold start | CPU   |
| ------- | ---------- | ---------- | ------- | -------------------- | --------------------- | ------------ | ------ | ----------- | ------------- | ---------- | ----- |
| tt      | 208.8      | 798.3      | 28.2 %  | 319.3                | 695.9                 | 5.53 %       | 0.31 % | 338 to 364  | 1.21 and 1.21 | yes        | 149 s |
| ss      | 196.8      | 653.0      | 18.6 %  | 272.2                | 590.6                 | 5.67 %       | 0.18 % | 234 to 272  | 0.94 and 0.90 | yes        | 130 s |
| ff      | 219.1      | 964.1      | 37.1 %  | 379.6                | 817.0                 | 5.53 %       | 1.25 % | 440 to 475  | 1.46 and 1.70 | yes        | 167 s |
| ss_cold | 202.8      | 655.1      | 20.8 %  | 271.8                | 582.4                 | 5.70 %       | 0.18 % | 250 to 275  | 0.95 and 0.93 | yes        | 156 s |
| ff_hot  | 248.6      | 892.1      | 24.7 %  | 373.0                | 790.5                 | 5.38 %       | 0.32 % | 386 to 438  | 1.15 and 1.19 | yes        | 125 s |
| ss_bcs  | 266.3      | 771.9      | 13.7 %  | 351.7                | 714.2                 | 5.10 %       | 0.13 % | 222 to 302  | 1.09 and 0.87 | yes        | 126 s |
| ff_wcs  | 161.7      | 787.6      | 41.6 %  | 293.1                | 659.0                 | 5.73 %       | 0.91 % | 385 to 390  | 1.30 and 1.75 | yes        | 130 s |

## 5 Split-header converter

The split header (section 1) was then placed with the same targets.
Its mid-band spread is 0.855 (ss) and 1.209 (ff) against tt, and the ss_cold crossing (1.14 V, -40 C) lowers band 15 by a further 1.0 %, so the band span at tt was widened to 309.8 and 723.5 MHz to keep both mid-band rows at every corner and crossing.
That span needs steps of 5.8 % on average, and the largest step, between the top bands, is 5.4 to 6.8 % over the corners and crossings.
The binary band legs cannot make the steps even, because the capacitor bank's share of each step grows with the band code while the legs' share shrinks.
The temperature ramp is unaffected, since the model keeps at least 205 mV of window margin at tt, ss and ff (model bench, development runs at commit b1bbf62).

The following table gives the vco bench's figures on the schematic at each corner and crossing, on the revision with the gate filter at 200 kOhm and 77 pF (tt, ss and ff from `signoff sim signoff/customquadclock.toml vco`, the crossings from `python3 -m cqc.benches.vco --corner NAME`, development runs on the circuit of commit 49df7b2, whose tt, ss and ff figures CI run 7b57ab3 repeats).
Power is that of the ring with the V-I converter and of the eight D2S buffers near 576 MHz, and CPU is that of the whole bench with other benches sharing the machine.

| corner  | f_min, MHz | f_max, MHz | overlap | band 0 at vdd/2, MHz | band 15 at vdd/2, MHz | largest step | drift  | Kvco, MHz/V | power, mW     | cold start | CPU   |
| ------- | ---------- | ---------- | ------- | -------------------- | --------------------- | ------------ | ------ | ----------- | ------------- | ---------- | ----- |
| tt      | 240.7      | 798.6      | 16.2 %  | 308.5                | 720.0                 | 6.71 %       | 0.10 % | 247 to 253  | 1.41 and 1.17 | yes        | 134 s |
| ss      | 209.2      | 668.9      | 13.7 %  | 264.2                | 613.5                 | 6.39 %       | 2.10 % | 203 to 226  | 1.04 and 0.89 | yes        | 115 s |
| ff      | 284.0      | 911.7      | 15.1 %  | 372.2                | 825.7                 | 6.40 %       | 1.93 % | 243 to 284  | 1.70 and 1.66 | yes        | 150 s |
| ss_cold | 206.7      | 669.4      | 15.3 %  | 253.8                | 607.0                 | 6.73 %       | 2.10 % | 203 to 221  | 1.06 and 0.91 | yes        | 164 s |
| ff_hot  | 291.3      | 825.4      | 14.2 %  | 370.5                | 753.7                 | 5.86 %       | 3.13 % | 253 to 302  | 1.30 and 1.18 | yes        | 151 s |
| ss_bcs  | 278.9      | 822.0      | 12.1 %  | 355.0                | 765.4                 | 5.45 %       | 1.91 % | 220 to 283  | 1.27 and 0.86 | yes        | 153 s |
| ff_wcs  | 217.8      | 696.7      | 13.5 %  | 285.9                | 634.7                 | 6.53 %       | 2.03 % | 176 to 213  | 1.54 and 1.69 | yes        | 167 s |

Every row holds at every corner and crossing: range_low at most 291.3 MHz against 370 MHz, range_high at least 668.9 MHz against 590 MHz, band overlap at least 12.1 % against the 3 % of the specification and the 5 % kept as margin, band 0 at vdd/2 at most 372.2 MHz against 384 MHz (3.1 % margin, ff) and band 15 at least 607.0 MHz against 576 MHz (5.4 % margin, ss_cold), and the drift at a fixed control voltage at most 3.1 % against the plan's 6 %.
The drift at tt reads 0.10 % because -40 C and 125 C give nearly the same frequency, and the frequency at 27 C lies about 1.3 % above both.
The fixed legs were placed on the revision with the 400 kOhm filter (commit b1bbf62); the 200 kOhm filter moves the band curves by at most 0.7 % and was not placed again, since every row keeps its margin.
