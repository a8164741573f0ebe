# Closed loop on transistors

The whole loop on transistors takes 52 to 63 minutes of CPU for 2 us, so the loop bench uses the specification's two-run alternative at every corner.
A settling run keeps the bias, PFD, pump and filter on transistors and replaces the oscillator and dividers by behavioural blocks on the model's band curve at that corner.
Two transistor runs, one in each mode, start in lock and show the quiet cycles, the count and the sign of the correction after a reference step, and the model is compared with them cycle by cycle.
The acquisition runs of section 8, one a mode from a real frequency and phase error, run outside sign-off (`make lock`, `make lock-corners`).

Both the `model` bench and the `loop` bench are `cqc/benches/loop.py` (`--stage model` and `--stage loop`), and `--stage whole` runs the whole loop.
Each stage first makes the block runs of `cqc.benches.blocks.parameters` at its corner, so under sign-off each bench simulates what it reports.

## 1 Setting of each run

Every run takes its codes from the model's parameters at the corner, as the logic would find them.
The band is the band search's (nearest the target at vdd/2), the pump trim is the gain check's (`cqc.model.pump_trim_for` on the fb counts that the band curve gives at the two force levels), and the prescaler code is the model's centred code.
The control voltage is where the band's quadratic curve through its three measured points meets N x 48 MHz.

## 2 Settling run

The settling run holds `cqc_bias`, `cqc_pfd`, `cqc_cp` and `cqc_lf` as transistors, with the same 10 fF route estimates as the core.
The oscillator and loop divider are `cqc_loop_behavioural` in `spice/loop_behavioural.spice`, which is bench-only.
It integrates the excess phase against the target from the band's quadratic, so the frequency follows vctrl at once, and makes fb as a square wave at 1/N of the phase with edges of about 100 ps.
Reference and fb each drive the PFD through 50 ohm and a kit buffer (`sg13g2_buf_2`), so the PFD sees real gate edges on both inputs.
The run starts with vctrl and the filter plate at the control voltage, and the reference's first edge 2 ns after fb's.
It lasts 2 us with steps of at most 50 ps, and `lock_ps` is the largest |ref - fb| offset over the last 20 reference cycles.
The settling run integrates with Gear's second order, because the trapezoidal rule rang on the reference input at ff, and its behavioural oscillator has no ring whose frequency that method would move.

## 3 Transistor runs

The transistor runs hold the core as in `spice/cqc_core.spice`, its instance built from the `.subckt cqc_core` header, with the serializer loads on the four clocks.
A start from the operating point lets the prescaler pull in, which moved fb by 1.25 ns in the first cycles at ff.
Each run therefore starts from the node voltages of two short pre-runs, written as `.ic` lines, after a frequency run that sets the first pre-run's control voltage.

| run | start | vctrl | reference | length |
|-----|-------|-------|-----------|--------|
| frequency run | operating point | held at the model's control voltage | a copy of fb | 20 ns, clk0 frequency over the last 12 ns |
| first pre-run | operating point | held, corrected by the frequency run | a copy of fb, so the PFD stays idle | 100 ns (mode 0), 60 ns (mode 1) |
| second pre-run | snapshot of the first | held, corrected by the measured frequency | one edge on the expected fb edge, which times the reference buffer | three fb cycles |
| judged run | snapshot of the second | free, corrected again | 31 edges at the PFD, the 21st and later ones 300 ps late | 3 ns + 30 reference cycles |

A snapshot is taken 3 ns before an fb edge, where the PFD is idle and the reference is low, and the device models' internal nodes are left to the operating point.
The first pre-run checks that the prescaler output runs at exactly half the VCO frequency, within 0.1 %, before the snapshot.
The first pre-run starts from its own operating point rather than from a step of vctrl, because the V-I converter follows such a step over tens of nanoseconds.
Every correction to vctrl uses the band curve's Kvco, and the last one takes the frequency over the last fb cycle of the second pre-run, since at ss the oscillator follows a step of vctrl over tens of nanoseconds.
The judged run places its first reference edge on the fb edge predicted from the second pre-run, less the buffer's delay measured there.
Its 20 cycles in lock before the step are a whole number of reference periods, over which the output spectrum, the power and the lock point are taken.

The transistor runs integrate as the vco bench does, with the trapezoidal rule and a 1e10 ohm shunt, so that the ring runs on the band curves that the model takes (failure note "the transistor runs integrated the ring with another method than the vco bench").
The tolerances are ngspice's defaults, as in the vco bench, and the step is at most 1/50 of the VCO period; a looser charge tolerance cut the CPU by a fifth but left the runs at a phase offset that the loop did not correct (section 8.6).
The reference source's 100 ps edges drive the kit buffer's gate directly, since the trapezoidal rule rang on the pad's 50 ohm and 200 fF.
A run that finds no operating point runs again with the next shunt setting (1e10 ohm, then with gmin at 1e-11 S, then 1e9 ohm with gmin at 1e-11 S), and one that stops in its transient with "Timestep too small" moves its mode to Gear's second order at the same shunts; every run of the mode, pre-runs included, is then made again under that method, since the two methods put the ring up to 1.5 % apart and a judged run on another setting than its pre-runs starts off lock.

The judged run gives the following figures.

| figure | rule |
|--------|------|
| `modeM_in_lock_ps` | largest \|fb - ref\| over the 20 edges before the step (printed, not a row) |
| `modeM_quiet_ok` | largest \|fb - ref\| over the last three edges before the step at most 30 ps |
| `modeM_count_ok` | exactly N clk0 cycles in every fb cycle of the run |
| `modeM_sign_ok` | after the step, vctrl falls and the error shrinks to at most half |
| `slip_margin_ps` | smallest time between a rising edge of the slip flip-flop's clock (the prescaler output after a kit delay gate, `xsampler.slip_clock`) and a transition of the bypass divider, worse side and mode |
| `slip_state_ok` | slip_state keeps one level through both runs |
| `power_mw` | supply power of the core over the 20 cycles in lock at 576 MHz, serializer loads excluded |
| `spur_dbc` | the larger reference sideband of clk0 - clk180 against its carrier over the 20 cycles in lock, worse mode (stretch row), as in section 8.2, with the vctrl ripple through Kvco printed beside it as `modeM_spur_ripple_dbc` |

## 4 Model comparison

`cqc.model.step_response` starts from the transistor run's vctrl and filter plate at the stepped edge, each taken relative to the run's lock point (the mean vctrl over the 20 cycles in lock) and added to the model's lock point.
Without that shift the few millivolts between the core's lock point and the VCO bench's would show as a frequency error.
The transistor record is taken from its locked offset, the mean of the last three errors before the step.
Both records hold the error at the stepped edge and the ten edges after it.
`model_error_pct` is the largest |model - transistor| difference as a share of the 300 ps step, worse mode, and `modeM_correction_ok` holds when the change of error over the ten cycles is within 10 % of the model's.
A test (`tests/test_loop_figures.py`) shows that a doubled or halved loop gain fails both figures, while a gain 10 % off passes.

## 5 Whole loop

Until commit 6144535, `make lock` ran the whole loop for 2 us in mode 1 from the transistor runs' pre-runs, with every reference edge 2 ns after the predicted fb edge; section 6 gives its figures.
`make lock` and `make lock-corners` now run the acquisition runs of section 8.

## 6 Results

The following table gives the loop bench's figures at each corner, all from the schematics.
The tt column is `signoff sim` of the bench at 05:25 UTC, before the second pre-run was lengthened and before Gear integration, with the leaves of that time.
The ss and ff columns are `cqc.benches.loop --stage loop` with the final bench and the leaves of 06:03 UTC (`build/run/loop/ss`, `build/run/loop/ff`).

| figure | run | tt | ss | ff |
|--------|-----|----|----|----|
| pump trim, mode 0 / mode 1 | gain check on the model's band curve | 7 / 7 | 13 / 14 | 1 / 1 |
| lock_ps | settling run, 576 MHz | 57.3 ps | 87.4 ps | 6.1 ps |
| settled to 100 ps | settling run | 1.34 us | 1.53 us | 1.19 us |
| worst quiet cycle, mode 0 / mode 1 | transistor runs | 2.4 / 3.5 ps | 6.5 / 7.5 ps | 92 / 52 ps |
| clk0 cycles per fb cycle, mode 0 / mode 1 | transistor runs | 8 / 12 | 8 / 12 | 8 / 12 |
| error over the ten cycles, mode 0 | transistor run mode 0 | -293 to -27 ps | -293 to -11 ps | -368 to -378 ps |
| error over the ten cycles, mode 1 | transistor run mode 1 | -296 to -36 ps | -287 to -100 ps | -339 to -227 ps |
| correction, transistors / model, mode 0 | transistor run mode 0, model | 266 / 229 ps | 282 / 218 ps | -10 / 237 ps |
| correction, transistors / model, mode 1 | transistor run mode 1, model | 259 / 228 ps | 187 / 212 ps | 112 / 234 ps |
| model_error_pct, mode 0 / mode 1 | model against transistor runs | 15.0 / 11.9 % | 23.8 / 13.2 % | 106 / 53 % |
| slip_margin_ps (setup side) | transistor runs | 242 ps | 148 ps | 332 ps |
| slip_state constant | transistor runs | yes | yes | yes |
| power_mw | transistor run mode 1 | 2.99 mW | 2.29 mW | 3.66 mW |
| spur_dbc, estimate from vctrl ripple | transistor run mode 1 | -84 dBc | -82 dBc | -79 dBc |

The transistors correct 13 to 30 % more than the model at tt and in mode 0 at ss, and 12 % less in mode 1 at ss, so the correction rows are missed.
At tt in mode 1 the first cycle after the step agrees within 1 % (11.0 against 11.1 ps), and in both modes the charge of the first pump pulse agrees with the block runs' pump current within 5 %.
The difference grows over the later cycles, partly because the run drifts by about 1.2 ps a cycle before the step (mode 1, tt) as it settles to its locked offset, which the model does not hold.
At ff neither transistor run starts in lock (see the failure note on the ff start frequency), so its step figures say nothing about the loop.
At ss in mode 1 the transistor error first grows by 2 ps before it falls, as the oscillator follows vctrl over tens of nanoseconds, which neither the model nor the settling run's oscillator holds.

The whole 2 us loop gives the following figures (`--stage whole`, 576 MHz, runs in `build/run/lock`).

| figure | tt | ss |
|--------|----|----|
| pump trim | 7 | 14 |
| first reference edge | -1998 ps | -1994 ps |
| settled to 100 ps | 1.34 us | 1.21 us |
| lock_ps, last 20 cycles | 55.9 ps | 25.6 ps |
| power, serializer loads excluded | 3.04 mW | 2.29 mW |
| reference spur, estimate from vctrl ripple | -79 dBc | -76 dBc |
| CPU, block runs and whole loop | 2928 s | 2365 s |

### 6.1 With the frequency run

The following table gives the loop bench's figures after the frequency run went in ahead of the first pre-run (`cqc.benches.loop --stage loop` at 15:37 UTC, block figures read from the runs of 12:51 UTC at ss and ff and 13:20 UTC at tt, runs in `build/run/loop6`).
Every figure comes from the schematics.

| figure | run | tt | ss | ff |
|--------|-----|----|----|----|
| clk0 at the band curve's vctrl, mode 0 / mode 1 | frequency run | 381.94 / 580.38 MHz | 384.99 / 575.74 MHz | 379.01 / 572.08 MHz |
| worst quiet cycle, mode 0 / mode 1 | transistor runs | 4.5 / 8.9 ps | 5.1 / 3.8 ps | 2.9 / 2.6 ps |
| correction, transistors / model, mode 0 | transistor run mode 0, model | 243.1 / 228.4 ps | 236.0 / 216.5 ps | 257.4 / 240.7 ps |
| correction, transistors / model, mode 1 | transistor run mode 1, model | 268.6 / 228.9 ps | 243.4 / 223.5 ps | 250.1 / 239.0 ps |
| model_error_pct, mode 0 / mode 1 | model against transistor runs | 7.9 / 17.1 % | 7.7 / 6.4 % | 7.2 / 5.1 % |
| slip_margin_ps | transistor runs | 548 ps | 677 ps | 472 ps |
| power_mw | transistor run mode 1 | 3.24 mW | 2.58 mW | 4.05 mW |
| CPU, settling and transistor runs | whole bench less block runs | 1730 s | 1368 s | 1746 s |

Every transistor run now starts within 5 ps of its lock point, and the quiet, count, sign and agreement rows are met at every corner.
Only the 576 MHz correction at tt stays 17 % above the model's, against 10 %.

### 6.2 Attempts on the step rows

The following table gives the three rounds of the transistor runs' start and what each left.

| round | change | model_error_pct (tt / ss / ff) | rows missed |
|-------|--------|--------------------------------|-------------|
| 1 | second pre-run of three fb cycles, both corrections on the band curve's Kvco, model started from the run's vctrl and plate relative to its lock point | 15.0 / 23.8 / 106 % | agreement at ss and ff, quiet and sign at ff, corrections at every corner |
| 2 | solver ladder and 200 fF on the reference pad (third sign-off run of CI) | 31.9 / 37.6 / 30.9 % | agreement at every corner, quiet at tt (576 MHz) and ff (384 MHz), corrections at tt and ss |
| 3 | frequency run at the band curve's vctrl, first pre-run from the operating point at the corrected vctrl | 17.1 / 7.7 / 7.2 % | correction at tt (576 MHz), +17 % |

### 6.3 With the extracted prescaler

The following table gives the loop bench with the prescaler's extracted layout in the core, and in its block runs (`signoff sim signoff/customquadclock.toml loop`, ss at commit bb15046, ff and tt at commit cb21029, development runs).
Every other block is simulated from its schematic.

| figure | run | tt | ss | ff |
|--------|-----|----|----|----|
| prescaler setting, mode 0 / mode 1 (cap, code) | block runs | 1, 37 / 1, 35 | 1, 42 / 1, 87 | 2, 66 / 2, 63 |
| lock_ps | settling run, 576 MHz | 65.2 ps | 86.6 ps | 9.4 ps |
| worst quiet cycle, mode 0 / mode 1 | transistor runs | 15.3 / 3.2 ps | 13.8 / 4.1 ps | 4.1 / 14.6 ps |
| correction, transistors / model, mode 0 | transistor run mode 0, model | 268.2 / 226.8 ps | 267.0 / 221.1 ps | 195.8 / 242.8 ps |
| correction, transistors / model, mode 1 | transistor run mode 1, model | 255.3 / 229.4 ps | 260.4 / 221.1 ps | 240.4 / 233.8 ps |
| model_error_pct, mode 0 / mode 1 | model against transistor runs | 20.8 / 6.4 % | 19.2 / 12.8 % | 13.5 / 11.5 % |
| slip_margin_ps | transistor runs | 567 ps | 742 ps | 465 ps |
| power_mw | transistor run mode 1 | 3.24 mW | 2.62 mW | 4.11 mW |
| spur_dbc, estimate from vctrl ripple | transistor run mode 1 | -90 dBc | -83 dBc | -89 dBc |
| CPU, whole bench | | 2338 s | 1993 s | 2322 s |

Counts, signs, quiet cycles and slip_state hold at every corner.
The corrections move away from the model's: 18 % and 11 % over it at tt, 21 % and 18 % at ss, and 19 % under it in mode 0 at ff, against the 10 % allowed, and model_agreement misses at tt by 0.8 % (20.8 % against 20 %).
With the extraction the centred prescaler's locked phase moved from 26 to 311 ps after the injecting edge at ss in mode 1 and from 143 to 293 ps at ff in mode 0 (block runs of the fourth sign-off run of CI against these runs), so the prescaler's phase response to the oscillator's change of frequency during the correction, which the model takes from a static slope, now weighs more.

The rounds on the step rows with the extracted prescaler follow, numbered on from section 6.2.

| round | change | model_error_pct (tt / ss / ff) | rows missed |
|-------|--------|--------------------------------|-------------|
| 4 | extracted prescaler, block runs at the cap code that the first reaching cap gives (ff: cap 1, codes 19 and 22, outside the middle half) | not finished at tt (its pre-runs crawled, failure note "tt runs crawled in ngspice's transient operating point") / 19.2 / 25.0 % | agreement at ff, corrections at ss (both modes) and ff (mode 0, 29 % under) |
| 5 | block runs take the cap code whose current code lies in the middle half, as centring and the logic do (ff: cap 2); transient operating point cut to 1 ns | 20.8 / 19.2 / 13.5 % | agreement at tt (by 0.8 %), corrections at tt and ss (both modes) and ff (mode 0) |

### 6.4 Model rounds on the recorded runs

The following rounds changed the model alone and were checked by replaying the comparison of `loop_stage` on the judged runs' tables of the sign-off run of CI at commit df6f643 (`build/signoff/customquadclock/spec/loop/{tt,ss,ff}`), so no transistor run was repeated.
Each replay starts the model from the run's vctrl and plate as the bench does, and its figures for the unchanged model equal that run's printed figures.
The new block figures come from the block runs of `cqc.benches.blocks` at the lock points of that run's parameters (development runs on the schematics of the PFD, pump, bias and VCO, 92 s of CPU for the three corners).

The charge that the filter holds over each cycle of the runs is Icp times the phase error plus a constant, and that constant is a net down charge of 28 to 43 ps of pump current at tt and ss.
It is the PFD's reset: while up and down overlap, the pump's switches leave a net charge on vctrl.
The settling run, whose oscillator is behavioural, settles with fb 48 to 54 ps late at tt and ss and within 2 ps at ff, as such a charge would leave it.
A block run of the PFD and pump with vctrl held at the lock point and both edges together measures it, and the model adds it to C2 at each reset.
The V-I converter's lag is the open finding on the control pole, and an AC run of the VCO at the lock point measures it.

The following table gives the block figures at the lock points.

| figure | tt | ss | ff |
|--------|----|----|----|
| reset charge over the pump current, mode 0 / mode 1 | −24.8 / −30.3 ps | −46.9 / −47.5 ps | +1.8 / −8.7 ps |
| VCO lag, mode 0 / mode 1 | 15.5 / 15.4 ns | 20.5 / 21.1 ns | 13.3 / 13.3 ns |

The following table gives each round by corner, with the difference of the corrections as a share of the model's (mode 0 / mode 1).

| round | change | model_error_pct (tt / ss / ff) | correction tt | correction ss | correction ff |
|-------|--------|--------------------------------|---------------|---------------|---------------|
| 5 | the model of the sign-off run | 20.8 / 19.2 / 13.5 % | +18 / +11 % | +21 / +18 % | −19 / +3 % |
| 6 | reset charge of the PFD and pump | 14.3 / 7.3 / 13.1 % | +8.9 / +0.8 % | +4.0 / +0.9 % | −18.9 / −0.1 % |
| 7 | reset charge and the VCO lag (kept) | 17.8 / 11.0 / 11.9 % | +11.3 / +2.8 % | +8.8 / +5.2 % | −17.9 / +1.1 % |
| 8 | as 7, with the prescaler's measured Adler phase slope in the fb edge | 17.4 / 10.7 / 12.0 % | +11.1 / +2.6 % | +8.4 / +5.1 % | −18.0 / +1.0 % |

Round 7 meets the agreement row at every corner and the 576 MHz correction at every corner, and the 384 MHz correction misses at tt (+11.3 %) and ff (−17.9 %).
The lag slows the first cycles, which brings the 576 MHz records closer, and takes 2 to 5 % off the model's 384 MHz correction at tt and ss.
Round 8 moves no edge by more than 0.5 ps, since the runs' prescaler output moves by at most 6 ps against clk0 during a correction, so it was not kept.

At tt the 384 MHz run is not in lock at the step: its error grows by 6, 9 and 12 ps a cycle over the quiet cycles and the stepped edge, so the oscillator runs about 0.2 MHz below 384 MHz.
vctrl falls by only 0.1 mV over those cycles, so the drift is the oscillator's own settling after the snapshot, which the model cannot hold, and it adds to the first cycles of the correction.
At ff the 384 MHz run corrects 196 ps against the model's 239 ps, although the filter follows the model: from the first pump pulse on, the run's vctrl lies within 0.2 mV and its plate within 0.04 mV of the model's.
The oscillator is what differs, since clk0 moves by only 0.71 of what the band curve's 470 MHz/V and the 13.3 ns lag give on the run's own vctrl (186 against 260 ps over the ten cycles), where the other five runs give 0.99 to 1.11.
The vco bench gives 479 MHz/V at that band and vctrl over ±10 mV, and the core with the prescaler locked and vctrl held, stepped by −10 mV, runs 4.65 MHz slower within 25 ns of the step, which is 465 MHz/V (the first pre-run's deck of that run, 130 ns, development run).
So neither the band curve nor the lag accounts for it.
A replay of the run's own vctrl into the core from the same snapshot, with vctrl driven by a source and the reference edges as in the run, moves clk0 by 265 ps over the ten cycles, which is what the model gives (development run, 276 ns).
That replay's oscillator runs at 389.2 MHz at the run's lock vctrl, as the vco bench does there, while the judged run and its pre-runs run 1.3 % slower at the same vctrl.
The judged run's oscillator is therefore not set by vctrl alone, and the cause of that state is not found.

### 6.5 In the final sign-off run

The sign-off run of CI at commit c3e87fa holds round 7 with its block runs at each corner, on the revised pump, sampler and power-down devices, and with the reset charge's fix (failure note "the reset charge took the PFD's start state").
The following table gives its figures by corner (mode 0 / mode 1 where two are given).

| figure | tt | ss | ff |
|--------|----|----|----|
| model_error_pct | 18.0 / 7.0 % | 10.7 / 3.3 % | 14.5 / 16.3 % |
| transistor correction over ten cycles | 279.6 / 232.4 ps | 254.5 / 228.8 ps | 240.3 / 257.3 ps |
| model's correction | 236.7 / 241.3 ps | 232.3 / 237.2 ps | 204.8 / 211.2 ps |
| reset charge over the pump current | -17.5 / -21.9 ps | -26.5 / -25.4 ps | +18.1 / +6.5 ps |

model_agreement is met at every corner.
The 384 MHz correction misses at tt and ff, as in the replays of section 6.4, and the 576 MHz correction now misses at ff (+21.8 %), where the replay of section 6.4 on the judged run before the revised blocks met it (+1.1 %). The judged runs with the revised blocks were not examined further.

### 6.6 On the split-header converter

The split-header converter (VCO band steps and drift, section 1) lowered Kvco to about 250 MHz/V and scaled the loop filter with it, and each of its revisions was run through the loop bench at tt, ss and ff (`signoff sim signoff/customquadclock.toml loop`, development runs with the model's rounds unchanged).
The following table gives model_agreement, the worse mode's model error, for each revision.

| revision | change to the converter | tt | ss | ff |
|----------|-------------------------|----|----|----|
| 50538d2 | first split header, gate filter 1.6 MOhm rhigh | | | 26.6 % |
| cd82d5a | power switch at the headers' sources, gate filter 400 kOhm rppd | 22.4 % | | 44.2 % |
| b1bbf62 | lifted diode removed | 4.4 % | 12.7 % | 31.2 % |
| b1a0d4c (reverted) | the transistor runs' snapshots put vbf at its diode's voltage | 29.6 % | 30.8 % | 57.4 % |
| 49df7b2 | gate filter 200 kOhm into 77 pF | 14.6 % | 10.8 % | 23.8 % |

The causes found on the way are in the failure notes "the fixed gate filter read the solver's shunts" and "the lifted diode recovered slowly".
At commit 49df7b2 the transistor runs correct more than the model in every 384 MHz run and at ff in both modes, as the next table gives (mode 0 / mode 1, ten cycles after the 300 ps step).

| figure | tt | ss | ff |
|--------|----|----|----|
| model_error_pct | 14.6 / 6.4 % | 10.8 / 2.5 % | 23.8 / 17.6 % |
| transistor correction over ten cycles | 268.7 / 264.5 ps | 272.6 / 248.7 ps | 276.1 / 292.5 ps |
| model's correction | 243.6 / 267.7 ps | 246.4 / 242.7 ps | 218.4 / 229.5 ps |
| correction against the model's | +10.3 / -1.2 % | +10.6 / +2.5 % | +26.4 / +27.5 % |

The VCO alone does not account for the ff miss.
On the vco bench's circuit at ff (band 1, 0.616 V, the run's lock setting) a 5 mV step of vctrl moves the frequency by 257 MHz/V after 5 ns and 249 MHz/V after 340 ns, at or below the band curve's local slope, so the model's oscillator is not too slow to respond.
The core's oscillator at ff runs 0.7 % slow against the band curve at the same vctrl (381.15 against 384 MHz in the 384 MHz run's first pre-run), as in section 6.4, where the older converter's core ran 1.3 % slow; that difference between the core and the vco bench is open finding 22 of the design review, which the acquisition runs take up.
model_agreement at ff and both correction rows therefore stay in `signoff/pending` with these figures.

## 7 Bring-up

The loop was first closed with every block behavioural, and the blocks were then replaced by their transistor leaves one group at a time, keeping the loop locking at tt after each step.
`benches/dev/loop_behavioural.sp` holds the behavioural loop and `benches/dev/loop_swap.sp` the mixed loop, with one switch per block group.
Every step locks at 576 MHz from a 2 ns reference phase error.
The following table lists the swaps in the order they were made (runs at tt in `build/run/loop/`).

| step | transistor blocks | settled to 100 ps | last 20 cycles |
|------|-------------------|-------------------|----------------|
| 0 | none | 1.27 us | 48 ps |
| 1 | cqc_pfd | 1.17 us | 18 ps |
| 2 | + cqc_lf, cqc_fbsel, cqc_tspc | 1.21 us | 33 ps |
| 3 | + cqc_bias, cqc_cp | 1.32 us | 60 ps |
| 4 | every block (first whole loop) | 1.32 us | 55 ps |

The XSPICE controlled oscillator (`d_osc`) samples its control input too coarsely for the pump's short proportional kicks, so the behavioural VCO integrates excess phase instead.
A behavioural fb that crosses vdd/2 at the operating point makes the PFD miss the first edge, so the first fb edge comes later.
A start with `uic` left the cap_cmim's internal node at 0 V, which discharged vctrl, so every run starts from an operating point with `.ic`.
The tail after the first overshoot decays with the filter zero (about 0.6 us), so at 2 us the loop is still 15 to 45 ps from its final phase.

## 8 Acquisition runs

`cqc.benches.acquisition` runs the whole core on transistors, with the prescaler from its extraction, in each mode from a real error (design review, finding 19): the loop acquires lock from at least 1.5 % in frequency and 2 ns in phase, and in the same transient the reference then steps by 300 ps and, eleven edges later, by -150 ps.
It prints the rows of the loop bench from these runs, the lock rows among them, and `make lock` and `make lock-corners` run it.
It is not a bench of sign-off: each mode and corner takes about 75 minutes of CPU, and with the rest of CI the run would come near CI's two hours (Run times, section 15).
CI's loop bench therefore still judges the lock rows on its settling run and the step rows on transistor runs started in lock (sections 2 to 4), and `signoff/pending` lists that.
Its runs integrate with the trapezoidal rule and a 1e10 ohm shunt, as the vco bench does, where CI's loop bench integrates with Gear's second order (failure note "the transistor runs integrated the ring with another method than the vco bench").

### 8.1 Start

The start follows the design review's finding 19: vctrl at least 30 mV from the lock point, a frequency error of at least 1.5 % inside the prescaler's measured lock range, and a phase error of 2 ns.
The first start level lies above the model's lock voltage by 10 % more than the larger of 30 mV and 1.5 % of the target over the model's Kvco, so that the oscillator runs fast, and the first reference edge comes 2 ns after the next fb edge, so that fb is early.
Where the frequency run finds the core less than 1.65 % fast at that level, the level is raised by half as much again as the shortfall over the model's Kvco, since the core's Kvco lay about a fifth below the model's at ss (failure note "the first acquisition runs stopped before their start").
Both errors push fb early. Of the four sign choices the model settles soonest from this one: on its typical parameters (`cqc.model.typical`), from the smallest start that the finding allows, its first 20-cycle window within 100 ps begins at reference cycle 72 at 384 MHz and 64 at 576 MHz, against 78 to 88 and 74 to 87 from the other three.
The loop's tail after the first overshoot decays with the filter zero, about 16 reference cycles a time constant, so the acquisition takes 80 to 120 cycles, not the 50 or so that 1.5 us a mode would allow.

| run | start | vctrl | reference | length |
|-----|-------|-------|-----------|--------|
| frequency run | operating point | held at the first start level | a copy of fb | 20 ns, clk0 frequency over the last 12 ns |
| pre-run | operating point | held at the start level | a copy of fb, so the PFD stays idle while the prescaler pulls in | 100 ns (mode 0), 60 ns (mode 1) |
| acquisition run | snapshot of the pre-run | free from the start level, the filter plate with it | count edges from 2 ns after fb, then 11 edges 300 ps later, then 11 edges 150 ps earlier than those | 3 ns + the edges + 2 ns |

The pre-run checks that the prescaler's mean frequency is half the VCO's over the same window (48 ns at 384 MHz, 24 ns at 576 MHz), within 0.1 %, and refuses a start less than 1.5 % fast, before its snapshot, which is taken 3 ns before an fb edge, where the PFD is idle and the reference is low.
The same pre-run times the reference buffer on the copy of fb that it carries.
The vctrl offset from the lock point is printed (`modeM_start_mv`, against the run's own mean vctrl over its judged cycles) and not enforced, since the lock point is known only at the end of the run.
The acquisition's count of reference cycles comes from the model (`cqc.model.step_response` from the vctrl where its band curve runs as fast as the pre-run measured, plate with it, and fb 2 ns early): the model's first 20-cycle window within 70 ps, plus those 20 cycles.
The aim lies below the row's 100 ps, since the transistor runs and the model differ by up to about a quarter in their ten-cycle corrections, and the run length is a count of cycles, never a time.

### 8.2 Figures of an acquisition run

| figure | rule |
|--------|------|
| `modeM_start_pct`, `modeM_start_mv`, `modeM_start_ps`, `modeM_core_curve_pct` | the start: frequency error held in the pre-run, vctrl above the run's mean over its judged cycles, fb - ref at the first edge; the core's frequency in the frequency run against the model's band curve |
| `modeM_lock_ps`, `lock_ps` | largest \|fb - ref\| over the 20 reference cycles before the first step; `lock_ps` is the worse mode's |
| `modeM_settled_us` | the first reference edge after which every error before the steps stays within 100 ps |
| `modeM_quiet_ok` | largest \|fb - ref\| over the last three edges before the step at most 30 ps |
| `modeM_count_ok` | exactly N clk0 cycles in every fb cycle from the judged cycles on |
| `modeM_sign_ok` | after the 300 ps step, vctrl falls and the error shrinks to at most half |
| `slip_margin_ps` | smallest time between a rising edge of the slip flip-flop's clock (the prescaler output after a kit delay gate, `xsampler.slip_clock`) and a transition of the bypass divider, from the judged cycles on, worse side and mode |
| `slip_state_ok` | slip_state keeps one level from the judged cycles on in both runs |
| `power_mw` | supply power of the core over the 20 judged cycles at 576 MHz, serializer loads excluded (`modeM_power_mw` for each mode) |
| `spur_dbc` | the larger reference sideband of clk0 - clk180 against its carrier, worse mode (stretch row) |

The spur is read from the spectrum of the differential output clk0 - clk180 over the 20 judged cycles, a whole number of reference periods, so that the carrier (N x 48 MHz in lock) and the sidebands at (N +- 1) x 48 MHz fall on bins 20 apart (`cqc.measure.output_spur_dbc`).
The record is resampled at 64 points a carrier period, its mean removed, and weighted by a Hann window, whose leakage 20 bins from the carrier lies below -100 dBc.
The vctrl ripple through Kvco over the same cycles is printed beside it as `modeM_spur_ripple_dbc`, a cross-check that judges nothing.

### 8.3 Model comparison

`cqc.model.step_response` starts from the transistor run's vctrl and filter plate at the stepped edge, each taken relative to the run's lock point (the mean vctrl over the judged cycles) and added to the model's lock point.
Without that shift the few millivolts between the core's lock point and the VCO bench's would show as a frequency error.
The transistor record is taken from its locked offset, the mean of the last three errors before the step.
For the 300 ps step both records hold the error at the stepped edge and the ten edges after it; `modeM_model_error_pct` is the largest |model - transistor| difference as a share of the 300 ps step, and `modeM_correction_ok` holds when the change of error over the ten cycles is within 10 % of the model's.
For the -150 ps step the model starts from the transistor run's error at the stepped edge, with its vctrl and plate there, and `modeM_model_error2_pct` is the largest difference over the same eleven edges as a share of 150 ps.
`model_error_pct` is the worst of both steps and both modes.
The second step was added after the model's structure was chosen, in rounds scored on the 300 ps step of CI run df6f643 (section 6.4), and was never used to choose or tune the model.
The comparison is the loop bench's (`cqc.benches.loop.compare` and `model_step`, section 4).

### 8.4 Results

The runs of record were made on 2026-12-24 at commit 47f288d (tt and ss both modes, ff at 576 MHz, `python3 -m cqc.benches.acquisition --corner C --dir build/run/lock/C --extracted build/extracted/cqc_prescaler.spice --parameters build/run/lock/C.parameters.json`, the block runs' figures taken from a run of the same block-run code at that corner) and ff at 384 MHz in build/run/lock/ff_m0 with `--modes 0 --rung 1`, which starts every run under Gear's method, since both earlier runs of that mode at ff under the trapezoidal rule had stopped on node xref.net1 (at 253 ns and 531 ns, section 8.6).
They integrate at the default tolerances at 1/50 of the VCO period, with the reference straight into the kit buffer and its 50 fF route, side by side with CI's loop bench and, from 06:12 UTC, with a `.ci/run`.
Figures of runs whose bench did not print them were computed from their tables with the stage's own functions by `benches/dev/acquisition_tables.py` (development runs, extracted prescaler and schematics).

| figure | limit | tt, 384 MHz | tt, 576 MHz | ss, 384 MHz | ss, 576 MHz | ff, 384 MHz (Gear's method) | ff, 576 MHz |
|--------|-------|-------------|-------------|-------------|-------------|-----------------------------|-------------|
| start, frequency error held in the pre-run | at least 1.5 % | no run finished | 1.73 % | 1.93 % | 2.20 % | 2.34 % | 1.70 % |
| start, vctrl above the run's mean over its judged cycles | at least 30 mV | | 35.4 mV | 30.7 mV | 57.9 mV | 32.0 mV | 36.0 mV |
| start, fb - ref at the first edge | 2 ns | | -1991 ps | -1969 ps | -1977 ps | -2009 ps | -2006 ps |
| core against the model's band curve at the first start level | | | -0.11 % | -0.02 % | -0.12 % | | -0.16 % |
| acquisition, reference cycles (the model's count) | | | 92 | 120 | 123 | 80 | 89 |
| lock error over the 20 cycles before the steps | at most 100 ps | | 49.9 ps | 67.5 ps | 70.9 ps | 67.7 ps | 74.1 ps |
| the model's, from the same start | | | 66.6 ps | 66.6 ps | 66.9 ps | 62.0 ps | 27.1 ps |
| worst of the last three cycles before the step (quiet row) | at most 30 ps | | 49.9 ps, missed | 67.5 ps, missed | 70.9 ps, missed | 67.7 ps, missed | 66.4 ps, missed |
| model error, 300 ps step | at most 20 % | | 3.9 % | 3.8 % | 5.7 % | 7.8 % | 5.3 % |
| correction over ten cycles, transistors against the model | within 10 % | | 253.9 / 249.3 ps | 250.9 / 240.0 ps | 242.2 / 228.8 ps | 259.5 / 236.8 ps | 241.0 / 255.0 ps |
| model error, -150 ps step, never used to choose the model | at most 20 % | | 22.3 %, missed | 20.9 %, missed | 22.2 %, missed | not reached | 4.0 % |
| power over the judged cycles, serializer loads excluded | | | 3.22 mW | 2.21 mW | 2.51 mW | 3.68 mW | 4.08 mW |
| reference spur, clk0 - clk180 spectrum, Hann window (stretch row) | at most -40 dBc | | -76.7 dBc | -78.5 dBc | -80.4 dBc | -51.3 dBc | -65.9 dBc |
| the same from the vctrl ripple, a cross-check | | | -76.7 dBc | -82.9 dBc | -77.5 dBc | -76.8 dBc | -72.1 dBc |
| CPU of the run, printed with its pre-runs, or read from the process table near its end where the bench did not print it (the pre-runs add 3 to 6 minutes) | | | about 58 min | 56 min with the pre-runs (3369 s, printed) | 66 min with the pre-runs (3985 s, printed) | about 74 min to its stop | 68 min with the pre-runs (4092 s, printed) |

Every run that reached its judged cycles locked within the row's 100 ps, at least 1.5 % fast and 30 mV above its lock point at the start, and the 300 ps step's model error stayed within 7.8 %.
The quiet row misses in every run: the last three cycles before the step stand at 50 to 74 ps, the phase offset that the reference's slow edge leaves at the PFD (failure note "the transistor runs of 2026-12-24 settled to a phase offset"), which the acquisition reaches and holds rather than a drift.
The -150 ps step misses at tt and ss at 576 MHz and at ss at 384 MHz by up to 2.3 points, for the cause of section 8.8.
At ss at 576 MHz the first pre-run found the start 1.27 % fast and the second, at a level raised by 15.8 mV, 2.20 % fast, which is why its start lies 57.9 mV above the lock point (failure note "the first acquisition runs stopped before their start", cause 4).

Three runs did not give a whole table:
- tt at 384 MHz stopped under the trapezoidal rule at 1137 ns on node xref.net1, the kit buffer's inner node; every run of the mode was made again under Gear's method, and that acquisition stopped at 541 ns on node ref; its run at the next shunt setting was stopped by hand, since it would not have ended within the session.
- ff at 384 MHz under Gear's method stopped at 2013 ns, after 97 of its 102 reference edges, on node xref.net1; its figures above are those of the acquisition and the 300 ps step, and the -150 ps step was not reached.
- The same stops on the reference's nodes at 384 MHz, where the step is 52 ps against 35 ps at 576 MHz, come with the drive that has no pad; the 2026-12-23 runs with the pad ran every 384 MHz run through. With `sg13g2_buf_8` into the route the two decks that had stopped, at tt and at ff at 384 MHz, ran through under the trapezoidal rule when run again by hand, and the one at tt locked within 44.1 ps with its last three cycles within 3.5 ps (failure note "the transistor runs of 2026-12-24 settled to a phase offset"); the benches do not carry that drive yet.

The first runs, of 2026-12-23, are kept below.

The first acquisition runs were run once at tt, ss and ff, side by side, as the loop bench's stage of the work tree of 22:29 UTC on 2026-12-23 (`signoff sim signoff/customquadclock.toml loop --corner tt,ss,ff`, the same decks as `cqc.benches.acquisition`, with signoff's extraction of the prescaler).
The bench's 100-minute time-out stopped that run at every corner at about 00:10 UTC, after each 384 MHz run had written its whole table and before any 576 MHz run had.
At ff the 576 MHz run had stopped at 995 ns with "Timestep too small" on ref_pad, and its run again with Gear's method was cut by the time-out (failure note "timestep too small at ff in the whole loop").
The figures below were computed from the 384 MHz tables with the stage's own functions, after the start step had been run again on the recorded pre-runs, by `benches/dev/acquisition_tables.py` (development runs, extracted prescaler and schematics).
No 576 MHz acquisition has finished yet.

| figure, 384 MHz | limit | tt | ss | ff |
|-----------------|-------|----|----|----|
| start, frequency error held in the pre-run | at least 1.5 % | 2.07 % fast | 1.77 % fast | 2.29 % fast |
| start, vctrl above the run's mean over its judged cycles | at least 30 mV | 30.5 mV | 29.2 mV, missed | 31.8 mV |
| start, fb - ref at the first edge | 2 ns | -1985 ps | -1981 ps | -2000 ps |
| core against the model's band curve at the first start level | | -0.12 % | -0.47 % | -0.09 % |
| acquisition, reference cycles (the model's count) | | 97 | 117 | 80 |
| lock error over the 20 cycles before the steps | at most 100 ps | 37.2 ps | 52.1 ps | 61.1 ps |
| the model's, from the same start | | 69.6 ps | 67.9 ps | 59.9 ps |
| settled to within 100 ps | | 1.40 us | 1.84 us | 1.13 us |
| worst of the last three cycles before the step (quiet row) | at most 30 ps | 17.9 ps | 5.4 ps | 61.1 ps, missed |
| clk0 cycles per fb cycle from the judged cycles on | 8 | 8 | 8 | 8 |
| sign of the correction after the 300 ps step | right | right | right | right |
| model error, 300 ps step | at most 20 % | 4.1 % | 6.9 % | 3.4 % |
| correction over ten cycles, transistors against the model | within 10 % | 242.6 / 237.8 ps (+2.0 %) | 235.6 / 221.4 ps (+6.4 %) | 233.3 / 229.5 ps (+1.7 %) |
| model error, -150 ps step, never used to choose the model | at most 20 % | 22.9 %, missed | 24.8 %, missed | 8.6 % |
| change over ten cycles after the -150 ps step, transistors against the model | | -6.7 / -39.7 ps | +2.5 / -33.1 ps | -40.1 / -37.0 ps |
| power over the judged cycles, serializer loads excluded | | 2.82 mW | 2.21 mW | 3.66 mW |
| reference spur, clk0 - clk180 spectrum, Hann window (stretch row) | at most -40 dBc | -72.0 dBc | -74.5 dBc | -58.8 dBc |
| the same from the vctrl ripple, a cross-check | | -82.2 dBc | -77.0 dBc | -77.5 dBc |
| slip timing margin, smaller side | | 764 ps | 820 ps | 678 ps |
| slip_state constant from the judged cycles on | constant | yes | yes | yes |

With both runs integrating as the vco bench does, the core ran within 0.5 % of the model's band curve, against 0.7 % slow at ff before, and the 300 ps step's corrections agreed with the model's within 2 to 6 %, against +10.3, +10.6 and +26.4 % in CI's transistor runs integrated with Gear's method (CI run 7b57ab3).
At ss the pre-runs found their operating point only at the ladder's third setting, a 1e9 ohm shunt and gmin of 1e-11, which moves the ring about 0.5 % fast (failure note on the integration method); that is the -0.47 % there.
The start's vctrl offset at ss came out 0.8 mV short of 30 mV, because the core's lock point lay higher than the frequency run's level predicted, and the quiet row misses at ff, where the model's count of 80 cycles left the loop still 61 ps from lock at the step.
After the -150 ps step the model keeps correcting where the transistor runs at tt and ss hardly move; the cause is not examined yet.
The acquisition at ss takes 117 cycles, since the start's frequency error there was raised to 1.77 % and the loop's tail decays more slowly.

### 8.5 Time

Each 384 MHz run took about 75 minutes of CPU with its pre-runs (69 minutes by ngspice's count at 00:00 UTC, and they ended 4 to 8 minutes later), side by side with five others and, from 23:36 UTC, with a `.ci/run`.
The six runs of three corners thus need about eight CPU-hours, against about three and a half for the rest of CI with its faults (Run times, section 14.1).
On 8 cores that is at least 85 minutes of work, and the critical path, the block runs, then an acquisition run slowed by the other benches, then the faults' 18 minutes, comes to about 110 minutes, against CI's 120 and the issue's 80.
The acquisition therefore stays outside sign-off (`make lock`, `make lock-corners`).

The runs of 2026-12-24 at the default tolerances took 50 to 74 minutes of CPU for the acquisition run alone, beside CI's loop bench and a `.ci/run`, and 68 minutes with its pre-runs at ff at 576 MHz (section 8.4).
Each is one ngspice process on one thread, so in CI each acquisition would be a critical path of its own: the block runs (8 to 9 minutes of CPU a corner), then an acquisition run of about an hour, then the faults, which run after the spec group (about 20 minutes in CI run 672cbb3).
That is at least 90 minutes before the rest of CI is counted, against the 80 minutes aimed at and CI's 120, while CI run 672cbb3 without them took 4340 s (72 minutes) (Run times, section 16).
Two attempts on the time are recorded: the solver and step settings of section 8.6, which found that the looser tolerances cut the CPU by about a third but were dropped on a suspicion that the runs of record do not bear out, and the count of cycles by the model with its quiet aim (section 8.1), which keeps each run near its shortest. A third, the looser tolerances again once the reference's drive is mended, is not run yet, so lock_acquisition stays in `signoff/pending` as a part not built rather than as out of reach.

### 8.6 Integration and time, second attempt

The first acquisition runs took about 75 minutes of CPU a mode and corner (section 8.5), so their deck was profiled before a second round.
The profile is a copy of the 384 MHz acquisition deck at tt of 2026-12-23 cut to 30 ns, run with ngspice's `rusage all` in build/run/prof (development runs, extracted prescaler and schematics).
The deck has 3871 equations and about 1050 PSP transistors, and 90 % of the CPU goes to loading the device models at each iteration, so only fewer iterations help.

| setting of the 30 ns stretch | CPU | steps accepted / rejected |
|------------------------------|-----|---------------------------|
| trapezoidal rule, 1e10 ohm shunt, at most 1/50 of the VCO period, default tolerances | 49.4 s | 739 / 194 |
| the same with reltol 2e-3 | 46.3 s | |
| the same with at most 1/25 of the period | 56.1 s | |
| the same with chgtol 1e-13 | 38.7 s | 4 rejected |
| reltol 2e-3 and chgtol 1e-13 | 39.2 s | |
| reltol 2e-3, chgtol 1e-13, 1/25 of the period | 31.1 s | |
| chgtol 1e-13, abstol 1e-10, 1/25 of the period | 35.3 s | |
| the same with an ideal reference edge at the PFD | 31.8 s | |

Most rejected steps came from the charge tolerance at the default 1e-14 C, which is below the charge that a 10 fF route moves in a millivolt.
reltol stays at its default, since the frequency of the ring is what the model is compared with.

The vco bench's sweep deck was run at two points a corner under the looser tolerances (chgtol 1e-13, abstol 1e-10) at 25 and 50 points a period, beside the vco bench's own setting (the trapezoidal rule at 50 points with the default tolerances) and the trapezoidal rule at 400 points as a reference (`benches/dev/vco_integration.py`, build/run/vco_integration, development runs on schematics of 2026-12-24).

| corner, point | vco bench's setting | looser tolerances, 50 points | looser tolerances, 25 points | 400 points |
|---------------|---------------------|------------------------------|------------------------------|------------|
| tt, band 4 at 0.60 V | 378.652 MHz | 378.070 MHz (-0.15 %) | 378.070 MHz | 378.711 MHz |
| tt, band 11 at 0.65 V | 572.704 MHz | 572.762 MHz (+0.01 %) | 572.287 MHz | 574.062 MHz |
| ss, band 4 at 0.60 V | 332.629 MHz | 332.438 MHz (-0.06 %) | 332.438 MHz | 332.791 MHz |
| ss, band 11 at 0.65 V | 500.890 MHz | 501.013 MHz (+0.02 %) | 500.726 MHz | 501.860 MHz |
| ff, band 4 at 0.60 V | 442.491 MHz | 441.963 MHz (-0.12 %) | 441.963 MHz | 442.942 MHz |
| ff, band 11 at 0.65 V | 655.641 MHz | 653.284 MHz (-0.36 %) | 652.276 MHz | 656.103 MHz |

On the ring alone the looser tolerances stay within 0.4 % of the vco bench's setting, against -1.5 to +0.9 % for Gear's method (failure note "the transistor runs integrated the ring with another method than the vco bench").
The acquisition runs were then run with them in three steps on 2026-12-24, each stopped or rejected:

1. At 1/25 of the period (commit 2879f6e), within 160 ns the 384 MHz runs at tt and ff stopped with "Timestep too small" on the digital nodes fb (at 160.8 ns) and xref.net1 (at 45.7 ns), where 1/25 of the period is a step of 104 ps across edges of about 30 ps. The runs were stopped.
2. At 1/50 of the period (commit b24b7f1, build/run/lock/loose), the 384 MHz run at ff stopped on xref.net1 at 253 ns, and again at 531 ns with the default tolerances from the same pre-runs; at ss the pre-run found the start 1.44 % fast (failure note "the first acquisition runs stopped before their start", cause 4). Both modes at tt and the 576 MHz run at ff ran through, about 39, 47 and 45 minutes of CPU with their pre-runs.
3. Those runs locked within the row, but each settled to a phase offset. At tt in the 384 MHz mode the error rose from 54 to 77 ps in two cycles and then held at 76 to 77 ps for the last eleven cycles before the step; at 576 MHz it crept from 28 to 47 ps, and at ff at 576 MHz the last three stood at 69 ps. The acquisition runs of 2026-12-23 at the default tolerances had come within 17.9 and 5.4 ps at tt and ss.

| loose-tolerance run, development run at commit b24b7f1 | tt, 384 MHz | tt, 576 MHz | ff, 576 MHz |
|--------------------------------------------------------|-------------|-------------|-------------|
| start, frequency error / vctrl above the lock point | 2.25 % / 32.2 mV | 1.73 % / 36.3 mV | 1.92 % / 40.2 mV |
| lock error over the 20 cycles before the steps | 77.4 ps | 46.5 ps | 74.4 ps |
| worst of the last three cycles | 77.1 ps | 46.5 ps | 69.1 ps |
| model error, 300 ps / -150 ps step | 11.9 / 15.6 % | 5.6 / 26.8 % | 8.0 / 7.1 % |
| CPU with the pre-runs | 2314 s | 2835 s | |

The charge tolerance was suspected first, since 1e-13 C lies far above the few fC that the pump moves in a cycle near lock (20 uA for 100 ps is 2 fC), and the tolerances went back to ngspice's defaults for the runs of record (section 8.4) and for CI's loop bench, as in the vco bench, at 1/50 of the period.
CI's loop bench at the default tolerances then drifted to offsets of 45 to 109 ps as well (section 8.7), and the acquisition run at ff at 576 MHz at the default tolerances held its last three cycles at 66.4 ps against 69.1 ps under the looser ones, so the tolerances were not the cause; the likelier cause is the reference's slow edge at the PFD (failure note "the transistor runs of 2026-12-24 settled to a phase offset").
A run that stops in its transient with "Timestep too small" moves its mode to Gear's method at the same shunts, and every run of the mode, pre-runs included, is made again there (`cqc.benches.loop.SOLVER_LADDER`, `DAMPED`, `RungChanged`; failure note "a judged run on another integration setting than its pre-runs started off lock").
So the second attempt on the acquisition's CPU kept nothing: the looser tolerances, which cut the CPU of an acquisition run by about a third (2835 against 4092 s at 576 MHz, section 8.4), were dropped on a suspicion that the runs of record do not bear out, and may be taken up again once the reference's edge is mended.

### 8.7 CI's transistor runs with 20 cycles in lock

CI's loop bench keeps its transistor runs started in lock (sections 3 and 4), now integrated as the vco bench does and with 20 cycles in lock before the 300 ps step, over which the output spectrum, the power and the lock point are taken.
It was run once at each corner as a development run before the sign-off run (`signoff sim signoff/customquadclock.toml loop --corner C` at commit 47f288d, build/run/loopdev/{tt,ss,ff_3}, extracted prescaler and schematics), side by side with the acquisition runs.

| figure, CI's loop bench | limit | tt | ss | ff |
|-------------------------|-------|----|----|----|
| core at the band curve's vctrl, 384 MHz | | 383.52 MHz | 383.85 MHz | 383.59 MHz |
| core at the band curve's vctrl, 576 MHz | | 575.15 MHz | 573.04 MHz | 574.81 MHz |
| worst of the last three cycles in lock, 384 / 576 MHz (quiet rows) | at most 30 ps | 108.9 / 70.3 ps, missed | 98.3 / 107.2 ps, missed | 45.2 / 47.1 ps, missed |
| model error, 384 / 576 MHz (model_agreement, worse mode) | at most 20 % | 13.2 / 2.8 % | 2.1 / 4.4 % | 13.9 / 11.0 % |
| ten-cycle correction against the model's, 384 MHz | within 10 % | 214.9 / 253.2 ps (-15.1 %), missed | 238.5 / 235.8 ps (+1.1 %) | 257.5 / 219.7 ps (+17.2 %), missed |
| the same, 576 MHz | within 10 % | 250.2 / 255.8 ps (-2.2 %) | 244.7 / 236.7 ps (+3.4 %) | 258.1 / 231.1 ps (+11.7 %), missed |
| reference spur, clk0 - clk180 spectrum, worse mode (stretch row) | at most -40 dBc | -61.1 dBc | -80.5 dBc | -62.4 dBc |
| the same from the vctrl ripple, worse mode, a cross-check | | -81.9 dBc | -83.1 dBc | -83.1 dBc |
| power at 576 MHz, serializer loads excluded | at most 10 mW at tt | 3.21 mW | 2.51 mW | 4.08 mW |
| CPU of the bench, block runs and settling run included | | 3540 s | 3177 s | 3962 s |

With the ring integrated as in the vco bench, the core runs within 0.13 % of the band curve at 384 MHz and within 0.52 % at 576 MHz, and model_agreement now holds at every corner, where CI run 7b57ab3 missed it at ff (23.8 %) with Gear's method.

The quiet rows miss at every corner.
The judged run starts from the second pre-run's snapshot, with vctrl and the filter plate set to the vctrl corrected for the measured frequency, and over its 20 cycles in lock the error drifts away from zero rather than staying there.
At ss in the 384 MHz mode the error reads 5, 6, 11, 22, 28, 37 ps over the first six edges and 96 to 98 ps over the last three, while vctrl falls by 0.55 mV over the first four cycles and then climbs back by 0.50 mV; a 5 to 25 ps error would move vctrl by about a tenth of that (the 300 ps step moves it by 0.70 mV in one cycle).
So the start is not a locked state: something other than the measured phase error pulls vctrl in the first cycles after the snapshot, and the loop then follows with its 16-cycle time constant.
CI run 7b57ab3, with the reference pad and no route and 3 cycles in lock, read 2 to 13 ps.
The cause is the reference's edge: the 50 fF route that the kit buffer drives into the core (added for a stop of the trapezoidal rule, failure note "timestep too small at ff in the whole loop") slows it to 254 to 256 ps from 10 to 90 % at tt, 353 ps at ss and 176 to 177 ps at ff, against fb's 69 to 143 ps, so the PFD resolves the reference away from the vdd/2 crossing at which the bench measures and places the start.
vctrl steps by -0.22 to -0.42 mV across the first reference edge at tt and ss while the measured error is about 5 ps, and the offset is largest at ss and smallest at ff, as the edge is.
The judged deck at ss at 384 MHz run again with `sg13g2_buf_8` driving the same route (105 ps edge) settled from 117 ps toward 10 ps over its 20 cycles, where the bench's drive drifted from 5 to 98 ps, so the slow edge is the cause; the bench's drive is not changed yet, since the fix came while the sign-off run of CI was running (failure note "the transistor runs of 2026-12-24 settled to a phase offset").
The drift also leaves the 300 ps step starting from a loop still in motion (the locked offset at tt at 384 MHz was 105 ps), which is the likeliest reason why the ten-cycle correction there misses by -15 %.
Both quiet rows stand in `signoff/pending` with these figures.
The bench run again at tt and ss with `sg13g2_buf_8` on the route, in a work tree outside sign-off, met both quiet rows and both corrections at tt (24.1 and 17.1 ps; -3.6 and -4.9 %) and came to 36.8 and 38.9 ps at ss, where the 384 MHz correction missed by -11.5 % (failure note "the transistor runs of 2026-12-24 settled to a phase offset").

The spur read from the output spectrum lies 20 to 24 dB above the vctrl ripple's figure at tt and ff in the 384 MHz mode, so the output carries reference-rate energy that does not pass through vctrl; the stretch row holds by at least 21 dB either way.

### 8.8 The second step

On the tables of the acquisition runs of 2026-12-23 (section 8.4 of that revision), `benches/dev/acquisition_tables.py` printed the drift of the judged cycles before the steps, a diagnosis that judges nothing.
The judged cycles still drifted by about +3 ps a cycle, so the lock point taken as their mean vctrl lay about 0.22 mV below the loop's true one.
After the 300 ps step the loop carries momentum: when the -150 ps step comes eleven edges later, vctrl still lies about 0.7 mV below lock, about 10 ps a cycle, and the model started from the run's vctrl and plate relative to that lock point moves by about 12 points of the second comparison for each 0.2 mV of lock-point error.
With the lock point moved by the judged drift through the model's Kvco, the second-step error went from 22.9 to 10.9 % at tt and from 24.8 to 11.8 % at ss, but from 8.6 to 20.4 % at ff, and the first step's from 4.1 to 4.5, 6.9 to 2.6 and 3.4 to 7.8 %.
So the second comparison is set mostly by how well the lock point is known when the loop is not yet settled from the first step, not by the model's structure, which was left exactly as it is; the comparison was never used to choose the model.

### 8.9 With the core's receivers, and the looser tolerances again

The core now carries its own receivers (`cqc_refbuf`), one between the ref pin and the PFD and sampler and a twin between the divider's fb and the PFD, and the loop, acquisition, settling and standby decks drive the ref pin as a chip would, with the kit's `sg13g2_buf_2` and 50 fF of route (`cqc.core.reference_drive`).
Every lock, quiet and step figure is read at the PFD's inputs (`xcore.ref_pfd` and `xcore.fb_pfd`), and the delay from the ref pin to the fb pin over the last three cycles before the step is printed beside it (`modeN_pin_delay_ps`).
The PFD is the one of the PFD page, section 1, with its reset pulse of 331 ps at tt.

The runs then still drifted from their start, and three attempts on the start are in the failure note "judged runs with the receivers still drifted from a slow start".
The third, on which CI runs, measures the first held pre-run's frequency over up to 40 ns, the second's over its last two fb periods, and takes the last correction on the core's own slope between the two held pre-runs where that slope lies within half to twice the model's.

The third attempt on the acquisition's CPU named in section 8.5 was made on that code: the looser tolerances (chgtol 1e-13, abstol 1e-10) against ngspice's defaults, the judged run of the 384 MHz mode made twice from the same pre-runs at the default tolerances (`benches/dev/loop_tolerances.py`, development runs at commit 2b48919 on the extracted prescaler, build/run/loop_tolerances).

| 384 MHz, judged run | tt, default | tt, looser | ss, default | ss, looser | ff, default | ff, looser |
|---------------------|-------------|------------|-------------|------------|-------------|------------|
| worst of the 20 cycles in lock | 61.9 ps | stopped | 15.8 ps | 90.9 ps | 64.3 ps | 293.4 ps |
| worst of the last three | 61.9 ps | stopped | 14.0 ps | 88.1 ps | 64.3 ps | 293.4 ps |
| ten-cycle correction, model's | 221.3 ps, 258.1 ps | | 229.3 ps, 240.2 ps | 235.1 ps, 260.7 ps | 217.7 ps, 220.7 ps | 159.3 ps, 282.6 ps |
| model error | 13.9 % | | 4.8 % | 11.4 % | 5.1 % | 46.7 % |
| ring at the band curve's vctrl, against the vco bench | | | -0.50 % | -0.60 % | -0.10 % | -0.16 % |
| CPU of the judged run | | | 796 s | 585 s | 1066 s | 762 s |

At tt the run under the looser tolerances stopped at 412 ns with "Timestep too small" on the receiver's output to the sampler, so its figures are missing.
The two settings put the ring 0.05 to 0.10 % apart at the same vctrl, so a judged run at the looser tolerances starts off the lock that the pre-runs found, and it drifted by 74 and 229 ps more than the run at the defaults.
They do not agree within 5 ps and 2 points, so the loop bench and the acquisition keep ngspice's default tolerances; the looser ones would save 26 to 29 % of the judged run's CPU.

The acquisition runs at tt were then made again on the same code (`make lock` at commit 2b48919, extracted prescaler and schematics, default tolerances), and both modes ran through under the trapezoidal rule, where the 384 MHz run had stopped on the reference buffer's nodes before the receivers.

| acquisition at tt, commit 2b48919 | 384 MHz | 576 MHz |
|-----------------------------------|---------|---------|
| start: fast / above the lock point / fb - ref | 2.13 % / 31.5 mV / -1978 ps | 1.79 % / 36.8 mV / -1988 ps |
| reference cycles before the steps | 98 | 95 |
| lock error over the 20 cycles before the steps (row at most 100 ps) | 47.1 ps | 42.6 ps |
| worst of the last three | 23.5 ps | 4.1 ps |
| fb pin after ref pin over those three | 41.5 ps | 26.0 ps |
| model error, 300 ps step / -150 ps step | 10.2 / 17.5 % | 12.7 / 20.3 % |
| ten-cycle correction, model's | 240.9 ps, 223.5 ps (+7.8 %) | 267.4 ps, 225.0 ps (+18.8 %) |
| power in lock, serializer loads excluded | 2.84 mW | 3.24 mW |
| spur, output spectrum | -67.1 dBc | -81.9 dBc |
| CPU with the pre-runs | 3407 s | 4183 s |

Settled from a real error, the 384 MHz loop holds its last three cycles within 23.5 ps, where CI's judged run started in lock at tt reads 61.9 ps, so the quiet rows' misses belong to the judged run's start rather than to the loop's lock point.
`doc/img/lock_transient.png` is drawn from these two runs.

### 8.10 At every corner with the receivers, as the loop bench

The acquisition runs were made at tt, ss and ff side by side as the loop bench's stage (`signoff sim signoff/customquadclock.toml loop --corner C` at commit c33cf72, in which the loop bench's stage was the acquisition; extracted prescaler and schematics, ngspice's default tolerances, the trapezoidal rule, six ngspice processes on the 8 cores and, in their last 20 minutes, a `.ci/run`).
The block runs and the runs' code are those of the runs at tt of section 8.9, so the tt figures equal them.
At ff the three pre-runs that start from an operating point each needed the ladder's third shunt setting (1e9 ohm with gmin at 1e-11 S).
The 576 MHz run at ff had not ended when the bench's 100-minute time-out stopped the bench, 100 minutes after its start with the block runs, so it gave no figure; the 384 MHz run at ff had written its table, and its figures were computed from it with the stage's own functions by `benches/dev/acquisition_tables.py`.

| figure | limit | tt, 384 MHz | tt, 576 MHz | ss, 384 MHz | ss, 576 MHz | ff, 384 MHz | ff, 576 MHz |
|--------|-------|-------------|-------------|-------------|-------------|-------------|-------------|
| start: fast / above the lock point / fb - ref | at least 1.5 % / 30 mV / 2 ns | 2.13 % / 31.5 mV / -1978 ps | 1.79 % / 36.8 mV / -1988 ps | 1.97 % / 31.6 mV / -1971 ps | 1.88 % / 50.2 mV / -1976 ps | 2.85 % / 38.2 mV / -2007 ps | not finished |
| reference cycles before the steps (the model's count) | | 98 | 95 | 134 | 133 | 122 | 108 |
| lock error over the 20 cycles before the steps | at most 100 ps | 47.1 ps | 42.6 ps | 31.4 ps | 39.0 ps | 107.8 ps, missed | |
| the model's, from the same start | | 68.6 ps | 69.7 ps | 47.0 ps | 47.4 ps | 30.8 ps | |
| worst of the last three (quiet rows) | at most 30 ps | 23.5 ps | 4.1 ps | 3.5 ps | 18.9 ps | 87.6 ps, missed | |
| model error, 300 ps step | at most 20 % | 10.2 % | 12.7 % | 3.2 % | 9.9 % | 5.3 % | |
| ten-cycle correction, transistors / model | within 10 % | 240.9 / 223.5 ps | 267.4 / 225.0 ps, missed | 235.0 / 230.0 ps | 243.2 / 216.0 ps, missed | 272.8 / 254.4 ps | |
| model error, -150 ps step, never used to choose the model | at most 20 % | 17.5 % | 20.3 %, missed | 14.7 % | 22.4 %, missed | 19.96 % | |
| power over the judged cycles, serializer loads excluded | | 2.84 mW | 3.24 mW | 2.23 mW | 2.53 mW | 3.68 mW | |
| spur, spectrum of clk0 - clk180 | at most -40 dBc | -67.1 dBc | -81.9 dBc | -76.3 dBc | -79.6 dBc | -54.7 dBc | |
| CPU with the pre-runs | | 3846 s | 4519 s | 4139 s | 4619 s | about 5050 s, from the process table | stopped unfinished after about 5000 s |

The ss runs need about 135 cycles before their steps, where tt needs about 97, because the filter's zero lies lowest at ss: R C1 is 740 ns there against 599 ns at tt and 481 ns at ff (the block runs' figures), and the model's count waits for its slower tail.
At ff at 384 MHz the run overshot to about +125 ps and then held about +100 ps while vctrl crept up by 4.5 mV over 2 us, so the oscillator drifted slow at a fixed vctrl; a run with the converter's settle input set in the pre-runs kept the split header's fixed gate within 0.2 mV and still held about 75 ps (failure note "a slow tail left the lock error at 107.8 ps"); section 8.11 finds the cause in the solver's step control.
The figures above judge no row: they are development runs outside sign-off.

On CI's time these runs settle the question of section 8.5.
As the loop bench, each corner's bench began its acquisitions 6 to 10 minutes after its start, and its longer run then took 75 minutes of CPU at tt, 77 at ss and more than 83 at ff, where the 576 MHz run was stopped unfinished; in CI the loop bench starts about 11 minutes after `.ci/run`, waits about 5 minutes for the model bench's block runs, and the faults follow the spec group, so the acquisition at every corner brings `.ci/run` to about 110 minutes or more, where CI stops at 120 and the aim is 80.
Commit 6e51318 therefore put CI's loop bench back to its settling run and its transistor runs started in lock, and the acquisition stays outside sign-off (`make lock`, `make lock-corners`), with lock_acquisition in `signoff/pending`.
The attempts on the time are in Run times, section 18.

### 8.11 The ring's frequency and the step control

The ff tail of section 8.10 and the drift of CI's runs started in lock (section 8.7) both read as a ring whose frequency moves at a fixed vctrl.
In the ff acquisition's table the fb path's delay from clk0 held within 5 ps through the tail, so the ring itself was the moving part.
The ring alone (the core's VCO and bias with the core's loads, vctrl held by a source; `benches/dev/ring_step_control.py`) shows that under ngspice's default truncation tolerance, trtol 7, its simulated frequency drifts by 310 to 1134 ppm in 2 us and wanders by 100 to 300 ppm rms between windows of four reference periods, also with the split header's fixed gate vbf held by a source, where nothing in the circuit moves; through the loop's natural frequency of about 0.45 MHz at ff in the 384 MHz mode, a drift of 875 ppm in 1.8 us holds about 60 ps of phase error.
Of seven settings on the ring alone at ff, trtol 1 held it within 4 ppm; at tt at 576 MHz trtol 1 still drifted by 483 ppm as vbf fell by 60 uV, and vbf moves the ring by 6.6 ppm a uV (failure note "the ring's frequency at a held vctrl moved with the solver's step control", with the table of settings and their Newton iterations).

The loop's transistor runs now integrate at trtol 1 (commit eeaf226), CI's runs started in lock and the acquisition runs alike.
CI's loop bench with that change, as development runs at tt and ff before CI's run (`signoff sim signoff/customquadclock.toml loop --corner C` on a work tree of commit 275a7f8 with the change, 2026-12-25, extracted prescaler and schematics):

| figure | limit | tt, 384 MHz | tt, 576 MHz | ff, 384 MHz | ff, 576 MHz |
|--------|-------|-------------|-------------|-------------|-------------|
| held pre-run before the judged run | | 383.99 MHz | 575.99 MHz | 383.96 MHz | 575.83 MHz |
| worst of the 20 cycles in lock before the step | | 25.5 ps | 9.1 ps | 26.7 ps | 41.4 ps |
| worst of the last three (quiet rows) | at most 30 ps | 25.5 ps | 9.1 ps | 26.7 ps | 41.4 ps, missed |
| model error, from the locked offset | at most 20 % | 2.7 % | 3.7 % | 10.0 % | 12.4 % |
| ten-cycle correction, transistors / model | within 10 % | 247.0 / 241.5 ps | 252.2 / 241.7 ps | 253.9 / 221.4 ps, missed | 271.3 / 232.8 ps, missed |
| CPU with the pre-runs | | 2409 s | 2679 s | 2782 s | 3322 s |

At tt every quiet and correction row is met where trtol 7 missed two of them (section 8.7 and CI run c39ac13), and the 384 MHz run at ff holds 26.7 ps where it held 64.3 ps.
At ff the 576 MHz run's first correction put the ring at 579.08 MHz, so its held pre-run and judged run start off lock and it still pulls in over the 20 cycles; and in both modes the core corrects about 15 % more than the model, whose structure was chosen on runs at trtol 7 (section 6.4) and whose band curves and Kvco come from the vco bench, which still integrates at trtol 7. The vco bench's own run at trtol 1 at ff (`kvco_at` on bands 1 and 9, development runs of 2026-12-25) moved Kvco by -0.5 % and +1.6 % and the frequency at vdd/2 by -0.2 % against trtol 7, too little to explain the 15 %.
The 576 MHz run at ff owes its overshoot to its second pre-run, which found an operating point only at the ladder's third shunt setting while the runs from its snapshot ran at the first (failure note "a pre-run on another shunt setting than the judged run left the 576 MHz run at ff off lock"; not fixed yet).
CI run eeaf226 gave the same figures at tt and ff, and at ss, which was not run before it at trtol 1, 6.6 / 3.1 ps over the last three cycles in lock, model errors of 1.9 / 5.2 % and ten-cycle corrections of 241.0 / 240.2 ps (+0.3 %) and 219.9 / 233.5 ps (-5.8 %), all within their rows.
The transistor runs take about 1.8 times their CPU at trtol 7 (Run times, section 19).
The acquisition at trtol 1 was not run to its end: a run at ff at 384 MHz was stopped after about an hour of CPU, since at 1.8 to 2.2 times the 5050 s of its run at trtol 7 it would need about three hours.
