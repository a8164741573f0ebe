# Run times

CPU times are for one ngspice process on one thread, as the benches print them (`cpu_s`), and wall times are those of the whole command.
The sign-off run of CI runs every bench at every corner side by side on the 8 cores, with more processes than cores, so its CPU figures are higher than those of the same bench on a quiet machine.

## 1 Sign-off run of CI

The first `.ci/run` of this revision on a clean clone took about 80 minutes of wall time and ended in SIGNOFF FAIL.
Its spec group took 4202 s and its two faults 593 s.
The loop bench gave no figure at any corner, because the operating point of the whole core failed at tt and the failed search used up its 60-minute time-out under that load (failure note "no operating point of the whole core at tt").
The bench then got a 1e10 ohm shunt and a time-out of 80 minutes.

The second `.ci/run` took 1728 s of wall time and ended in SIGNOFF FAIL, with its two faults passing in 456 s.
Its loop bench ran at tt but stopped at ss and ff in the first pre-run of one mode, where the operating point of the whole core failed again within a minute, so the loop's ss and ff figures were missing.
The loop bench now runs a transistor run again with the next setting of a short solver ladder when it stops on convergence (failure note "no operating point of the whole core at tt"), and the third `.ci/run` is recorded in section 4.

The following table gives the CPU of each bench a corner in that run.

| bench | budget a corner | tt | ss | ff |
|-------|-----------------|----|----|----|
| vco | 5 min | 246 s | 218 s | 305 s |
| prescaler | 5 min | 347 s | 478 s | 379 s |
| buffer, one mismatch sample, both modes | 30 s | 34 to 53 s, median 45 s | 37 to 51 s, median 44 s | 38 to 52 s, median 45 s |
| model, block runs | 6 min with the model | 412 s | 487 s | 431 s |
| model, jitter estimate (tt only) | | 287 s | | |
| logic, no corner | 5 min | 82 s | | |

## 2 Runs outside sign-off

The following table gives the same benches on a less loaded machine, from the development runs named.

| bench | tt | ss | ff | run |
|-------|----|----|----|-----|
| vco | 131 s | 116 s | 150 s | `cqc.benches.vco`, final V-I converter |
| prescaler | 203 s | 251 s | 223 s | `cqc.benches.prescaler` (first cut: 1749 / 1950 / 2166 s) |
| buffer, one sample | 21 to 27 s | 22 to 32 s | 23 to 33 s | `signoff sim ... buffer --samples 20` (first cut: 113 to 213 s) |
| model, block runs and model | 248 + 41 s | 301 + 39 s | 254 + 37 s | `cqc.benches.blocks` |
| jitter estimate | 151 s | | | `cqc.noise` |
| logic | 60 s | | | `cqc.benches.logic` |
| pump trim table | 29 s | 35 s | 42 s | `cqc.benches.pump` |
| pfd, ten cycles near zero error | 19.1 s | 19.2 s | 21.9 s | `signoff sim signoff/customquadclock.toml pfd` |

## 3 Loop

| run | tt | ss | ff |
|-----|----|----|----|
| loop bench, block runs + settling run + both transistor runs (two-run alternative) | 1452 s | 1625 s | 2068 s |
| the same with the solver ladder, settling and transistor runs only (block figures read from an earlier run) | 1476 s | 1230 s | 1578 s |
| whole 2 us transistor loop, block runs included (`make lock`, `make lock-corners`) | 2928 s | 2365 s | not finished |

The loop bench exceeds its 20-minute budget at every corner, since each transistor run needs two pre-runs of the whole core before its 13 judged reference cycles.
The vco bench at ff, the prescaler and the buffer exceed their budgets under the load of the sign-off run, though not on a quieter machine, and the prescaler also at three crossings (303 to 360 s).

## 4 Third sign-off run of CI

The third `.ci/run` on a clean clone (commit 7d28a5a, solver ladder in the loop bench) took 1984 s of wall time and ended in SIGNOFF OPEN.
Its spec group took 1516 s and its two faults 444 s, and every row that it missed stands in `signoff/pending`.
At tt both first pre-runs of the loop bench needed the second setting of the solver ladder, and every other run went through with the first.

The following table gives the CPU of each bench a corner in that run, as the benches printed it.

| bench | budget a corner | tt | ss | ff |
|-------|-----------------|----|----|----|
| vco | 5 min | 132 s | 117 s | 155 s |
| prescaler | 5 min | 191 s | 254 s | 204 s |
| buffer, one mismatch sample, both modes | 30 s | 21 to 24 s, median 22 s | 19 to 23 s, median 21 s | 22 to 29 s, median 22 s |
| model, block runs and model (jitter estimate at tt only) | 6 min | 232 + 147 s | 276 s | 252 s |
| loop, block runs, settling run and both transistor runs | 20 min | 1766 s | 1508 s | 1891 s |
| logic, no corner | 5 min | 50 s | | |

The benches' own CPU adds up to 8500 s for the spec group and 979 s for the faults' reruns, about 158 CPU minutes in all, without the Python processes that drive them.
The loop bench exceeds its budget at every corner and the model bench at tt by 19 s, and both stand in `signoff/pending`.

## 5 Drawn prescaler

The prescaler's own configuration ran whole in 14 min 24 s of wall time with two cores (`signoff run signoff/prescaler.toml -j 2`, commit ba60919), and its bench on the extracted layout took the CPU below.

| bench | tt | ss | ff | run |
|-------|----|----|----|-----|
| prescaler_drawn, centring and lock range in both modes | 621 s | 492 s | 341 s | that sign-off run |

DRC, LVS, extraction and the layout fault took 9 s, 1 s, 1 s and 4 s of it.

## 6 Fourth sign-off run of CI

The fourth `.ci/run` on a clean clone (commit 87aa7df, frequency run in the loop bench and the drawn prescaler) took 2786 s of wall time.
The loop's configuration ended in SIGNOFF OPEN (spec group 1559 s, faults 483 s), with every row that it missed in `signoff/pending`, and the prescaler's configuration in SIGNOFF PASS (spec group 713 s).

The following table gives the CPU of each bench a corner in that run, as the benches printed it.

| bench | budget a corner | tt | ss | ff |
|-------|-----------------|----|----|----|
| vco | 5 min | 140 s | 121 s | 160 s |
| prescaler | 5 min | 202 s | 270 s | 214 s |
| buffer, one mismatch sample, both modes | 30 s | 21 to 27 s, median 23 s | 21 to 25 s, median 22 s | 22 to 29 s, median 26 s |
| model, block runs and model (jitter estimate at tt only) | 6 min | 235 + 180 s | 280 s | 259 s |
| loop, block runs, settling run and both transistor runs | 20 min | 2030 s | 1628 s | 2016 s |
| logic, no corner | 5 min | 50 s | | |
| prescaler_drawn, extracted layout | | 699 s | 548 s | 370 s |

The benches' own CPU adds up to 9202 s for the loop's spec group, 1102 s for its faults' reruns and 1617 s for the drawn prescaler, about 199 CPU minutes in all, without the Python processes that drive them.

## 7 Final sign-off run of CI

The last `.ci/run` on a fresh clone of main (commit 9f51814) took 2697 s of wall time, against CI's limit of 120 minutes and the aim of 30.
The loop's configuration ended in SIGNOFF OPEN (spec group 1446 s, faults 452 s), with the same misses as the fourth run, all in `signoff/pending`, and the prescaler's configuration in SIGNOFF PASS.

## 8 Extracted prescaler in every bench

From commit bb15046 the prescaler, model and loop benches simulate the prescaler's extracted layout.
The following table gives their CPU in the development runs under `signoff sim signoff/customquadclock.toml BENCH` (three corners side by side with other runs on the 8 cores; ss at commit bb15046, tt and ff of the model and loop benches at cb21029), and the drawn bench's in the whole run of `signoff run signoff/prescaler.toml -j 2` at commit bb15046.

| bench | budget a corner | tt | ss | ff |
|-------|-----------------|----|----|----|
| prescaler, extracted layout (tt with the schematic's second run) | 5 min | 591 s | 575 s | 423 s |
| model, block runs and model (jitter estimate at tt only) | 6 min | 378 + 165 s | 376 s | 414 s |
| loop, block runs, settling run and both transistor runs | 20 min | 2338 s | 1993 s | 2322 s |
| prescaler_drawn, extracted layout | | 400 s | 583 s | 402 s |

The prescaler bench now exceeds its budget at every corner, and the loop and model benches exceed theirs as before; all stand in `signoff/pending`.
At tt two of the loop bench's pre-runs found their operating point under the first setting of the solver ladder only by a 1 ns transient, so each ran once more under the second setting, and its CPU holds both runs.

## 9 Sign-off run of CI with the extracted prescaler

The `.ci/run` on a fresh clone of main (commit e4583eb) took 3032 s of wall time, against CI's limit of 120 minutes and the aim of 30.
The loop's configuration ended in SIGNOFF OPEN (spec group 1898 s, faults 554 s), with every miss in `signoff/pending`, and the prescaler's configuration in SIGNOFF PASS (spec group 549 s).
Its loop, model and prescaler figures equal those of the development runs in section 8.

The following table gives the CPU of each bench a corner in that run, as the benches printed it.

| bench | budget a corner | tt | ss | ff |
|-------|-----------------|----|----|----|
| vco | 5 min | 138 s | 129 s | 160 s |
| prescaler, extracted layout (tt with the schematic's second run) | 5 min | 608 s | 590 s | 426 s |
| buffer, one mismatch sample, both modes | 30 s | 20 to 31 s, median 21 s | 19 to 21 s, median 20 s | 21 to 27 s, median 21 s |
| model, block runs and model (jitter estimate at tt only) | 6 min | 344 + 151 s | 350 s | 417 s |
| loop, block runs, settling run and both transistor runs | 20 min | 2446 s | 1885 s | 2462 s |
| logic, no corner | 5 min | 50 s | | |
| prescaler_drawn, extracted layout | | 391 s | 538 s | 380 s |

The wall time grew by 335 s over the run of section 7, since the loop bench's tt and ff runs and the prescaler bench now take longer on the extracted layout.

## 10 Final sign-off run of CI

The last `.ci/run` on a fresh clone of main (commit df6f643, after a refactor of the run folder's files with behaviour unchanged, and documents) took 3056 s of wall time, against CI's limit of 120 minutes and the aim of 30.
The loop's configuration ended in SIGNOFF OPEN (spec group 1988 s, faults 530 s) with the same figures and misses as the run of section 9, all in `signoff/pending`, and the prescaler's configuration in SIGNOFF PASS (spec group 510 s).
Its benches took 2603 / 2021 / 2570 s of CPU for the loop, 629 / 611 / 449 s for the prescaler, 360 + 149 / 352 / 435 s for the model and 342 / 500 / 347 s for prescaler_drawn, at tt / ss / ff.

## 11 Prescaler benches on the folded extraction

Magic writes every finger of the prescaler's current DAC and mirrors as a device of its own, so the extraction holds 339 devices against the schematic's 116.
Both prescaler benches now write each set of identical parallel devices (same four nets, same geometry and area) once, with m set to the count, which leaves 141 devices and every extracted capacitor.
The equations are the same, and a 100 ns run of one deck took the same 7623 Newton iterations at the same 1935 time points, with 7.8 s of analysis against 17.8 s unfolded.
Matrix load, that is device evaluation, took 92 % of the analysis time.
The low-code runs now share one ngspice session, the sweep at the start cap code reuses their code 0, and both sides of a lock range share one session, which saves about 1.5 s of start-up for each process left out.
The schematic's second run at tt (about 185 s) runs only with `--twin`, outside CI, so the bench at tt no longer holds it.

The runs below are `signoff sim signoff/customquadclock.toml prescaler --corner NAME` on this revision, with other benches loading the machine.
Every figure equals that of the CI run of section 10 to the last printed digit (codes, lock edges, power, DAC step and the low-code and start checks), and the phases to 0.001 ps.

| bench | tt | ss | ff | run |
|-------|----|----|----|-----|
| prescaler, before (CI run of section 10) | 629 s (with the schematic's second run) | 611 s | 449 s | CI |
| prescaler, folded extraction only | 406 s (with the schematic's second run) | 316 s | | development runs |
| prescaler, this revision | 235 s | 311 s | 243 s | development runs |
| prescaler_drawn, before (CI run of section 10) | 342 s | 500 s | 347 s | CI |
| prescaler_drawn, this revision, sum of the same runs of the prescaler bench | about 198 s | about 277 s | about 202 s | not run itself |

The drawn bench was not run on this revision.
It makes the same free-running sweeps and lock-range runs as the prescaler bench without the low-code, centre and start runs, so its figure is the sum of those runs of the prescaler bench, with about 2 s for its own code 0 run.
At ss both benches measure the lock range of each mode twice, since the first code lies far from the centre, and the prescaler bench stays above 5 minutes there on a loaded machine.

A coarser time step was tried and dropped.
With 25 points a period of the input in place of 50 the ss run lost lock at -11 % at the first 384 MHz code where it had locked down to -21 %, so the centring stopped at another code (the 384 MHz lock range came out 10 % against 16 %).
The time step therefore stays at 50 points a period of the highest input a run sees.

## 12 Sign-off run of CI with the shared block runs

From commit 9a1caf7 the block runs of a corner run side by side in four workers, and the model and loop benches share them: the first of the two to take the lock of the store `build/blocks` runs them, keyed by a digest of the corner, the models, the cells and the scripts, and the other reads its results and prints them again, with 0 s of block CPU.
The loop bench stops a transistor run as soon as its log shows ngspice's transient operating point, runs its settling run beside the two transistor runs, and, like the model bench, folds the extracted prescaler's parallel fingers.
The jitter estimate runs its two modes side by side, and the two sign-off configurations run side by side on 7 and 2 cores (`make signoff`).

The `.ci/run` on a fresh clone of main at commit bb68a3d took 2422 s of wall time and ended in SIGNOFF FAIL.
Its loop configuration failed on model_agreement at ss (70.1 %), from a wrong reset charge in the block runs (failure note "the reset charge took the PFD's start state"), and its prescaler configuration ended in SIGNOFF PASS after 20 minutes.
The spec group took 1955 s and the faults 433 s.
signoff started the vco, prescaler and buffer benches first and the model and loop benches about 8 minutes later, when slots came free, whatever their order in the configuration, so the loop bench at tt and ff ended near 36 minutes into the run.

The following table gives the CPU of each bench a corner in that run, as the benches printed it.

| bench | budget a corner | tt | ss | ff |
|-------|-----------------|----|----|----|
| vco | 5 min | 161 s | 138 s | 196 s |
| prescaler, folded extraction | 5 min | 259 s | 388 s | 260 s |
| buffer, one mismatch sample, both modes | 30 s | 23 to 32 s, median 27 s | 22 to 27 s, median 24 s | 23 to 33 s, median 25 s |
| model, block runs and model (jitter estimate at tt only) | 6 min | 368 + 325 s | 335 s | 425 s |
| loop, settling run and both transistor runs (block runs read from the model bench) | 20 min | 2282 s | 1805 s | 2389 s |
| pfd | | 25 s | 31 s | 31 s |
| logic, no corner | 5 min | 56 s | | |
| flow, no corner (two threads) | 10 min | 634 s | | |
| prescaler_drawn, folded extraction | 5 min | 226 s | 360 s | 201 s |

The loop bench's figure holds its settling run (187 to 211 s) and both transistor runs with their pre-runs (770 to 1112 s each).

### 12.1 Attempts on the bench times

The loop bench stays above its 20 minutes at every corner after three attempts:
1. The two-run alternative of the specification, with pre-runs instead of the whole 2 us loop, took 1452 to 2068 s (section 3).
2. The solver ladder that stops at the transient operating point saved the two reruns of about 200 s at tt (section 10 against this section).
3. The block runs read from the model bench and the folded prescaler took 300 to 400 s off each corner.
Each judged transistor run spans 13 reference cycles of a core of about 800 devices at the 20 ps steps that its edges need, which takes about 500 s, and the two modes, their pre-runs and the settling run cannot come under 1200 s without cutting runs that the specification asks for.

The model bench stays above its 6 minutes at tt and ff after three attempts:
1. The block runs side by side, which cut their wall time by half but not their CPU.
2. The folded prescaler, which took about 50 s off the block runs.
3. The jitter estimate's modes side by side, again wall time only.
At tt the jitter estimate (325 s with the prescaler's own part) comes on top of the block runs, and at ff the block runs alone reach 425 s.

The prescaler benches' attempts are in section 11, and they stay above 5 minutes at ss and at three crossings, where each mode measures its lock range twice.
The flow bench took 634 s against 10 minutes in that run, where a development run of the same logic on a quieter machine took 501 s (`signoff sim signoff/customquadclock.toml flow`); its attempts are in the flow page, section 6.

## 13 Final sign-off run of CI

The `.ci/run` on a fresh clone of main at commit c3e87fa (the reset charge's fix) took 2281 s of wall time, against CI's limit of 120 minutes and the aim of 30 minutes, which it misses.
The loop's configuration ended in SIGNOFF OPEN (spec group 1744 s, faults 508 s), with its three misses (jitter, mode0_correction, mode1_correction) in `signoff/pending`, and the prescaler's configuration in SIGNOFF PASS (spec group 452 s), side by side.
The machine carried no other load, so the CPU figures below lie under those of section 12.

| bench | budget a corner | tt | ss | ff |
|-------|-----------------|----|----|----|
| vco | 5 min | 130 s | 114 s | 151 s |
| prescaler, folded extraction | 5 min | 214 s | 324 s | 213 s |
| buffer, one mismatch sample, both modes | 30 s | 21 to 27 s, median 21 s | 20 to 24 s, median 22 s | 22 to 28 s, median 23 s |
| model, block runs and model (jitter estimate at tt only) | 6 min | 349 + 220 s | 341 s | 407 s |
| loop, settling run and both transistor runs (block runs read from the model bench) | 20 min | 1840 s | 1559 s | 2065 s |
| pfd | | 21 s | 21 s | 25 s |
| logic, no corner | 5 min | 51 s | | |
| flow, no corner (two threads) | 10 min | 483 s | | |
| prescaler_drawn, folded extraction | 5 min | 178 s | 297 s | 181 s |

The wall time is set by the loop bench, which signoff starts only after the vco, prescaler and buffer benches have taken their slots, and by the faults that follow the spec group, where the filter fault reruns the model bench with its block runs and the jitter estimate at every corner.
The loop bench's own wall time, 20 to 22 minutes at each corner, starting 7 minutes into the run, already comes near the aim of 30 minutes, so the aim stays out of reach as long as the transistor runs are those of section 12.1.

## 14 Sign-off run of CI on the split-header converter

The `.ci/run` of record at commit 087b0ad ended in SIGNOFF FAIL after 2563 s (exit 2): its spec group failed, and the part of its log on record does not name the row; the development run of that circuit missed model_agreement at ff (31.2 %), which was not yet in `signoff/pending`.

The `.ci/run` on a fresh clone of main at commit 7b57ab3, with an empty HOME, took 3249 s of wall time, against CI's limit of 120 minutes and the aim of 30 minutes, which it misses.
The loop's configuration ended in SIGNOFF OPEN (spec group 2413 s, faults 791 s), with its three misses (model_agreement at ff, mode0_correction, mode1_correction at ff) in `signoff/pending`, and the prescaler's configuration in SIGNOFF PASS (spec group 711 s, DRC 349 s), side by side.
The machine was more loaded than in the run of section 13: the vco bench, whose circuit changed little, took 1.4 to 1.6 times its CPU there.

| bench | budget a corner | tt | ss | ff |
|-------|-----------------|----|----|----|
| vco | 5 min | 214 s | 184 s | 245 s |
| prescaler, folded extraction | 5 min | 335 s | 512 s | 335 s |
| buffer, one mismatch sample, both modes | 30 s | 34 to 44 s, median 38 s | 36 to 48 s, median 43 s | 37 to 54 s, median 40 s |
| model, block runs and model (jitter estimate at every corner) | 6 min | 559 + 358 s | 532 + 356 s | 618 + 377 s |
| loop, settling run and both transistor runs (block runs read from the model bench) | 20 min | 2380 s | 2006 s | 2506 s |
| pfd | | 26 s | 27 s | 32 s |
| logic, no corner | 5 min | 83 s | | |
| flow, no corner (two threads) | 10 min | 735 s | | |
| prescaler_drawn, folded extraction | 5 min | 280 s | 469 s | 307 s |

The model bench now runs the jitter estimate at ss and ff as well, so that the datasheet gives jitter over the corners, which adds about 350 s of CPU at each of those corners and to each rerun of the filter fault, and the faults group grew from 508 to 791 s.
The loop bench's transistor runs took 872 to 1151 s each with their pre-runs, and its settling run 211 to 223 s.
The buffer bench, on the same buffers as in section 13, exceeded its 30 s a sample at every corner in this run, and stands in `signoff/pending` with no attempt on it yet.

### 14.1 Final run beside the shared lock

The run above was made from a clone in /tmp, away from the shared folder, so its lock check stood as not applicable.
The final `.ci/run` on a fresh clone of main at commit 78d5dcb (comments only since 7b57ab3), made beside the shared folder as in CI, took 3761 s of wall time, against CI's limit of 120 minutes and the aim of 30 minutes, which it misses.
Both configurations passed their lock check. The loop's configuration ended in SIGNOFF OPEN (spec group 2611 s, faults 1095 s), and the prescaler's in SIGNOFF PASS (spec group 746 s).
Its table of values equals that of CI run 7b57ab3 in every row and corner.
The CPU of its benches a corner (tt / ss / ff) was as follows, under the same load:
- vco: 254 / 217 / 283 s
- prescaler: 380 / 567 / 376 s
- buffer: a sample 37 to 45, 39 to 48 and 36 to 60 s
- model: 536 + 324 / 514 + 318 / 611 + 346 s
- loop: 2500 / 2064 / 2763 s
- pfd: 29 / 28 / 31 s
- prescaler_drawn: 311 / 504 / 313 s
- logic: 74 s
- flow: 658 s

## 15 Acquisition runs and CI's time

The acquisition runs of the whole core (`cqc.benches.acquisition`, Closed loop on transistors, section 8) ran once at tt, ss and ff side by side, six ngspice runs on the 8 cores, as the loop bench's stage of the work tree of 22:29 UTC on 2026-12-23 under `signoff sim`.
Each 384 MHz run took about 75 minutes of CPU with its frequency run and pre-run, for 97, 117 and 80 reference cycles of acquisition and 22 of steps, about 2.5 us of the whole core.
At ss each of the pre-runs first spent two settings of the solver ladder on an operating point found only by transient, about a minute each.
The bench's 100-minute time-out stopped the run at every corner before any 576 MHz run had written its table; at ff the 576 MHz run had stopped at 995 ns under the trapezoidal rule and was running again with Gear's method.

The following estimate shows why CI does not run them.
- Per mode and corner, about 75 minutes of CPU, at about 1.7 to 2 s of CPU a nanosecond of the whole core.
- Per CI run, six of them: about eight CPU-hours, against about three and a half for all the rest of CI with its faults (section 14.1).
- On 8 cores that is at least 85 minutes of work. The critical path is the block runs, then an acquisition run slowed by the other benches, then the faults' 18 minutes, about 110 minutes in all.
- That is against CI's 120 minutes and the issue's 80.

The acquisition is set by the loop itself: its tail after the first overshoot decays with the filter zero, about 16 reference cycles a time constant, so 80 to 120 cycles pass before 20 are within 100 ps, where the issue reckoned with about 1.5 us a mode.
Two measures that would cut the CPU were tried only on short decks and not taken up:
- chgtol = 1e-13 cut the time points of 30 ns of the whole core from 1443 to 874 and the CPU by about a fifth, with its accuracy not checked.
- reltol = 2e-3 cut the CPU by about a tenth.

While the acquisition ran, a `.ci/run` at commit 6144535 was started beside it. Its prescaler configuration failed: the drawn bench at ss did not finish within its 20-minute time-out on the overloaded machine. That run was stopped.
Every bench's time-out was then raised (loop 100, model and prescaler 40, drawn 40, vco 30, flow 45, logic 20, pfd 10, buffer 8 minutes), since a time-out is not a limit of the specification.
The `.ci/run` of record is given below.

### 15.1 The run of record

The `.ci/run` on a fresh clone of main at commit ee9c943, beside the shared folder with an empty HOME and the machine otherwise idle, exited 0 after 4931 s (82 minutes), against CI's 120 minutes, the issue's 80 and the aim of 30.
Both lock checks passed. The loop's configuration ended in SIGNOFF OPEN (spec group 3398 s, faults 1438 s), with the same three missed rows as CI run 7b57ab3, all in `signoff/pending` (model_agreement 23.79 % at ff, read from its log). The prescaler's configuration ended in SIGNOFF PASS (spec group 1052 s).
The benches printed the CPU below, a corner (tt / ss / ff), 1.3 to 1.4 times that of section 14.1 on the same circuits and decks:
- vco: 348 / 294 / 378 s
- prescaler: 509 / 751 / 508 s
- model: 709 + 468 / 681 + 464 / 759 + 538 s
- loop: 3291 / 2721 / 3579 s
- pfd: 43 / 44 / 52 s
- logic: 115 s
- flow: 960 s
The wall time grew by about 20 minutes over section 14.1 with the same work, so the estimate of section 15 for the acquisition runs in CI, about 110 minutes, is if anything low.

## 16 Acquisition runs and CI's loop bench at the trapezoidal rule

This section records the runs of 2026-12-24 for the acquisition issue (Closed loop on transistors, sections 8.4 to 8.7).
All ran side by side on the 8 cores with 10 to 17 ngspice processes at a time, so each run's CPU is that of its own process while its wall time is longer.

The looser tolerances of the second attempt (chgtol 1e-13, abstol 1e-10, at 1/50 of the VCO period) gave these CPU times, with the pre-runs, before they were dropped for the phase offset that they left (failure note "a loose charge tolerance left the loop at a phase offset"): 2314 s at tt at 384 MHz and 2835 s at tt at 576 MHz (the 576 MHz run at ff ran through as well, but its CPU was not printed, since its bench stopped on the 384 MHz run before it reported).
On 2026-12-23, at the default tolerances and with the reference pad, the 384 MHz runs had taken about 75 minutes each on a more loaded machine (section 15).

CI's loop bench, with its transistor runs at the trapezoidal rule, the default tolerances and 20 cycles in lock (development runs at commit 47f288d under `signoff sim`), took the following CPU a corner.

| part | tt | ss | ff |
|------|----|----|----|
| block runs | 465 s | 440 s | 526 s |
| settling run | 173 s | 168 s | 183 s |
| transistor run, 384 MHz, with its pre-runs | 1115 s | 1050 s | 1268 s |
| transistor run, 576 MHz, with its pre-runs | 1309 s | 1047 s | 1444 s |
| whole bench | 3540 s | 3177 s | 3962 s |

Against section 15.1, where the same bench with Gear's method and 3 cycles in lock took 3291 / 2721 / 3579 s in CI, the bench takes about a tenth more, for 17 more cycles of each transistor run.

The acquisition runs of record (Closed loop on transistors, section 8.4) took, with their pre-runs, 3369 s at ss at 384 MHz, 3985 s at ss at 576 MHz and 4092 s at ff at 576 MHz as printed, and about 62 minutes at tt at 576 MHz and about 79 minutes at ff at 384 MHz under Gear's method up to its stop, read from the process table.

### 16.1 The run of record

The `.ci/run` on a fresh clone of main at commit 672cbb3, beside the shared folder with an empty HOME, exited 0 after 4340 s (72 minutes), against CI's 120 minutes, the 80 aimed at and the aim of 30.
It ran beside the acquisition runs of section 8.4 of the loop notes (two to five ngspice processes of them at a time) and, in its first minutes, CI's loop bench's development runs and the 27-combination sweep, so its wall time is longer than it would be on an idle machine.
Both lock checks passed. The loop's configuration ended in SIGNOFF OPEN (spec group 3496 s, faults 771 s), with its four missed rows, mode0_quiet, mode1_quiet, mode0_correction and mode1_correction, all in `signoff/pending`, and the prescaler's configuration in SIGNOFF PASS (spec group 1017 s).
Every row's value equals that of the development runs of section 16 or of CI run 7b57ab3.
The benches printed the CPU below, a corner (tt / ss / ff):
- vco: 195 / 160 / 215 s
- prescaler: 282 / 434 / 279 s
- model: 475 + 325 / 458 + 323 / 515 + 336 s (block runs and model figures)
- loop: 2268 / 2073 / 2532 s, its block runs read from the model bench's store; transistor runs 948 and 1125 / 910 and 948 / 1087 and 1230 s, settling run 185 / 187 / 198 s
- pfd: 24 / 22 / 27 s
- logic: 64 s
- flow: 573 s

## 17 The receivers and the new PFD

This section records the runs of 2026-12-24 for the reference receiver and the shorter PFD reset (Closed loop on transistors, section 8.9; Reference receiver; PFD and pump near lock).

### 17.1 Development runs

The following table gives the CPU of the development runs, each one ngspice process on one thread, side by side with two to eleven others.

| run | tt | ss | ff |
|-----|----|----|----|
| refbuf bench (`cqc.benches.refbuf`, commit 252e23a) | 130 s | 126 s | 128 s |
| pfd bench through the receivers (commit d403942) | 26 s | 26 s | 28 s |
| loop bench, whole (`signoff sim ... loop`), receivers with the old PFD, working tree after 8b5ab17 | 4119 s | | |
| the same at commit 2c3568e | 3848 s | | |
| the same, new PFD and the start on the core's slope (merge of ddc485f into 6c3d304) | 3805 s | | |
| loop bench at commit 2b48919, block runs read from the store | | 2465 s | 3370 s |
| acquisition at tt (`make lock`, commit 2b48919), 384 / 576 MHz with pre-runs | 3407 / 4183 s | | |

The third attempt on the transistor runs' CPU, the looser tolerances (chgtol 1e-13, abstol 1e-10) against the defaults from the same pre-runs of the 384 MHz mode (`benches/dev/loop_tolerances.py`, commit 2b48919), gave the following CPU of the judged run and of the 20 ns frequency run.

| run | tt | ss | ff |
|-----|----|----|----|
| judged run, default tolerances | not printed, since the script stopped on the looser run | 796 s | 1066 s |
| judged run, looser tolerances | stopped at 412 ns | 585 s | 762 s |
| frequency run, default / looser | | 39 / 32 s | 57 / 42 s |

The looser tolerances saved 26 to 29 % of the judged run, but the two settings did not agree (quiet 14.0 against 88.1 ps at ss, 64.3 against 293.4 ps at ff), so the benches keep the defaults (Closed loop on transistors, section 8.9).

### 17.2 The run of record

The `.ci/run` on a fresh clone of main at commit c39ac13 with an empty HOME exited 0 after 3794 s (63 minutes), against CI's 120 minutes and the 80 aimed at.
Its first quarter ran beside the two acquisition runs at tt, so its wall time is longer than on an idle machine.
The loop's configuration ended in SIGNOFF OPEN (spec group 2900 s, faults 825 s) with its four missed rows in `signoff/pending`, and the prescaler's in SIGNOFF PASS (DRC 327 s, spec group 661 s).
The benches printed the CPU below, a corner (tt / ss / ff).

| bench | tt | ss | ff |
|-------|----|----|----|
| vco | 180 s | 153 s | 199 s |
| prescaler, extracted layout | 278 s | 434 s | 270 s |
| prescaler_drawn, extracted layout | 233 s | 379 s | 242 s |
| buffer, one mismatch sample, both modes | 26 to 35 s, median 29 s | 26 to 40 s, median 33 s | 32 to 43 s, median 34 s |
| model, block runs and model figures | 504 + 308 s | 446 + 295 s | 551 + 338 s |
| loop, block runs read from the model bench's store | 2807 s | 2465 s | 3370 s |
| of which the transistor runs, 384 / 576 MHz, with pre-runs | 1183 / 1406 s | 1064 / 1162 s | 1405 / 1744 s |
| of which the settling run | 207 s | 197 s | 212 s |
| pfd | 32 s | 31 s | 30 s |
| refbuf | 117 s | 120 s | 120 s |
| logic, no corner | 71 s | | |
| flow, no corner | 606 s | | |

## 18 The acquisition runs as CI's loop bench

This section records the runs of 2026-12-24 for the acquisition issue's time: the acquisition runs of the whole core as CI's loop bench at every corner (Closed loop on transistors, section 8.10).

### 18.1 Development runs

Commit c33cf72 made the acquisition runs the loop bench's stage, and the bench ran at tt, ss and ff side by side under `signoff sim` (six ngspice processes on the 8 cores, with a `.ci/run` beside them in their last 20 minutes).
Each bench made its own block runs (430 / 414 / 489 s of CPU at tt / ss / ff, about 4 minutes of wall time with four workers).

| part | tt | ss | ff |
|------|----|----|----|
| start of the acquisitions after the bench's start | 6 min | 6 min | 10 min |
| acquisition, 384 MHz, with its pre-runs | 3846 s | 4139 s | about 5050 s, from the process table |
| acquisition, 576 MHz, with its pre-runs | 4519 s | 4619 s | stopped unfinished after about 5000 s |
| reference cycles before the steps, 384 / 576 MHz | 98 / 95 | 134 / 133 | 122 / 108 |
| whole bench | 8804 s | 9206 s | stopped by its 100-minute time-out |

Side by side, the runs at tt took 1.13 and 1.08 times the CPU of the same runs made with one other beside them (3407 and 4183 s, section 17.1).
At ff each pre-run that starts from an operating point needed the ladder's third shunt setting, after two searches of about 40 s each had failed, so the acquisitions there began four minutes after those at tt.

### 18.2 CI's time with the acquisition

In CI the loop bench starts about 11 minutes after `.ci/run`, since signoff starts the benches of the specification's rows in their order and the vco, prescaler and buffer rows come first; it then waits about 5 minutes for the model bench's block runs, and the faults run after the spec group (14 minutes in CI run c39ac13).
With the acquisition as the loop bench, its longer run at ff, more than 83 minutes of CPU, brings `.ci/run` to about 110 minutes or more, against CI's 120 and the 80 aimed at.
These attempts on the time are recorded:

1. The KLU solver (commit 14e3702): the same time points and Newton iterations as the sparse solver on 30 ns of the 576 MHz run at tt, 8 % less CPU, but the 384 MHz frequency run at ff then found no operating point at any shunt setting (failure note "no operating point at ff with the KLU solver"), so it was dropped.
2. The tolerances, measured on the same 30 ns (`.options` on a copy of the run's deck, one ngspice each, 2026-12-24): abstol 1e-10 and vntol 1e-5 left the time points and Newton iterations within 2 % and saved no more CPU than the scatter between runs; reltol 2e-3 took 26 % fewer time points and 30 % less CPU (33.8 against 47.8 s) but moved fb by 3 to 4 ps in the 30 ns, where the looser charge tolerance of section 17.1 had already left runs off lock, so no tolerance was changed.
3. The count: the model's acquisition from the run's start (`benches/dev/acquisition_count.py` on the block runs' parameters at tt) needs 95 and 96 cycles with the lock and quiet aims of 70 and 20 ps, and still 91 with the rows' own 100 and 30 ps; halving the filter's C1 cuts it to 85 and 83 at 42 degrees of phase margin and 3.9 dB of peaking, and at ss, where the filter's zero lies lowest, even the rows' own aims leave 117 cycles. The loop's tail, not the aims, sets the length.
4. Two changes that keep every figure: the model bench makes the jitter estimate at tt alone, where its rows are judged (commit d88617c), which takes about 270 s of CPU a corner out of the model bench at ss and ff and out of the filter fault's runs after the spec group; and a pre-run from a fresh operating point starts at the shunt setting where the mode's last one found its point (commit 524a922), which spares two failed searches at ff.

The acquisition therefore stays outside sign-off, and commit 6e51318 put CI's loop bench back to its settling run and its runs started in lock (lock_acquisition in `signoff/pending`).

### 18.3 The run of record

The `.ci/run` on a fresh clone of main at commit 6e51318, beside the shared folder with an empty HOME, exited 0 after 3903 s (65 minutes), against CI's 120 minutes, the issue's 80 and the aim of 30 on 8 cores, which it misses.
Its first 20 minutes ran beside the last acquisition runs of section 18.1 (two to four ngspice processes of them), so its wall time is longer than on an idle machine.
The loop's configuration ended in SIGNOFF OPEN (spec group 3256 s, faults 573 s against 825 s in CI run c39ac13, since the filter fault's model benches at ss and ff no longer make the jitter estimate) with the same four missed rows as CI run c39ac13, all in `signoff/pending`, and every judged value equal to that run's; the prescaler's configuration ended in SIGNOFF PASS (spec group 924 s).
The benches printed the CPU below, a corner (tt / ss / ff).

| bench | tt | ss | ff |
|-------|----|----|----|
| vco | 236 s | 180 s | 254 s |
| prescaler, extracted layout | 333 s | 520 s | 331 s |
| buffer, one mismatch sample, both modes | 25 to 60 s over the 60 samples, median 44 s | | |
| model, block runs and model figures | 520 + 403 s | 502 + 0 s | 575 + 0 s |
| loop, block runs read from the model bench's store | 3119 s | 2662 s | 3605 s |
| of which the transistor runs, 384 / 576 MHz, with pre-runs | 1332 / 1511 s | 1158 / 1220 s | 1472 / 1850 s |
| of which the settling run | 267 s | 254 s | 272 s |
| pfd | 36 s | 33 s | 43 s |
| refbuf | 160 s | 166 s | 150 s |
| logic, no corner | 69 s | | |
| flow, no corner | 708 s | | |

The model figures at ss and ff take no ngspice time now, since the bandwidths and the ramp are the model's own arithmetic.

## 19 The transistor runs at trtol 1

This section records the runs of 2026-12-25 for the step-control finding (failure note "the ring's frequency at a held vctrl moved with the solver's step control"; Closed loop on transistors, section 8.11).

### 19.1 The settings on 60 ns of the whole core

The first 60 ns of the 576 MHz acquisition deck at tt (build/run/dev14_tt, commit c33cf72), one ngspice each, with two to five other ngspice processes on the machine, so the CPU figures scatter by about 15 %:

| setting | Newton iterations | time points | rejected | CPU of the analysis |
|---------|-------------------|-------------|----------|---------------------|
| trapezoidal, trtol 14 | 9 448 | 1 849 | 55 | 80 s |
| trtol 7, ngspice's default (the runs until commit eeaf226) | 12 105 | 2 497 | 457 | 93 to 107 s |
| the same with a fixed step of 1/100 period | 14 701 | 3 501 | 0 | 120 s |
| Gear's second order, trtol 7 | 19 133 | 4 371 | 1 362 | 141 s |
| trtol 3 | 18 734 | 4 342 | 1 410 | 152 s |
| trtol 1 (the runs from commit eeaf226) | 26 912 | 6 980 | 2 257 | 211 s |

The maximum step of 1/50 period binds at none of them: the same deck without it took the same 2 497 points.
Model evaluation is about 88 % of the CPU (`rusage` on 20 ns: 27.2 s of 30.9 s in loading the matrix, 4.85 Newton iterations a time point).

### 19.2 CI's loop bench at trtol 1

Development runs of CI's loop bench at tt and ff with the change (`signoff sim signoff/customquadclock.toml loop --corner C` on a work tree of commit 275a7f8, 2026-12-25, the two corners side by side with four to six other ngspice processes), each with its own block runs:

| part | tt | ff |
|------|----|----|
| block runs | 403 s | 460 s |
| settling run | 167 s | 186 s |
| transistor runs with pre-runs, 384 / 576 MHz | 2409 / 2679 s | 2782 / 3322 s |
| whole bench | 6070 s | 7219 s |

Against CI run 6e51318 at trtol 7 (1332 / 1511 s at tt and 1472 / 1850 s at ff) the transistor runs take 1.77 to 1.89 times the CPU.

### 19.3 The run of record

The `.ci/run` on a fresh clone of main at commit eeaf226, beside the shared folder with an empty HOME, exited 0 after 5073 s (85 minutes), against CI's 120 minutes, the issue's aim of 80, which it misses by 5 minutes, and the aim of 30 on 8 cores, which it misses by 55; nothing else ran on the machine beside it after its first 6 minutes, when the last of the ring-alone runs of that failure note ended.
The loop's configuration ended in SIGNOFF OPEN (spec group 4584 s, 35 of 38 items, against 3256 s in CI run 6e51318; faults 416 s) with three missed rows, mode1_quiet, mode0_correction and mode1_correction, all in `signoff/pending`; the prescaler's configuration ended in SIGNOFF PASS (spec group 514 s).
The loop bench's figures at tt and ff equal those of the development runs of section 19.2.
The benches printed the CPU below, a corner (tt / ss / ff).

| bench | tt | ss | ff |
|-------|----|----|----|
| vco | 168 s | 149 s | 193 s |
| prescaler, extracted layout | 256 s | 384 s | 258 s |
| buffer, one mismatch sample, both modes | 23 to 38 s over the 60 samples, median 28 s | | |
| model, block runs and model figures | 474 + 322 s | 461 + 0 s | 523 + 0 s |
| loop, block runs read from the model bench's store | 5970 s | 5166 s | 6964 s |
| of which the transistor runs, 384 / 576 MHz, with pre-runs | 2731 / 3026 s | 2335 / 2592 s | 3105 / 3627 s |
| of which the settling run | 199 s | 200 s | 222 s |
| pfd | 29 s | 28 s | 31 s |
| refbuf | 137 s | 141 s | 128 s |
| logic, no corner | 65 s | | |
| flow, no corner | 621 s | | |

The loop bench at ff, whose 576 MHz run is the longest at 3627 s, sets the end of the spec group; the trtol-1 runs added about 22 minutes to `.ci/run` against CI run 6e51318.

## 20 Sign-off run of CI on documents-only changes

The `.ci/run` on a fresh clone of main at commit b071f4b, beside the shared folder with an empty HOME, exited 0 after 4920 s (82 minutes), against CI's 120 minutes, the aim of 80, which it misses by 2 minutes, and the aim of 30 on 8 cores, which it misses by 52; nothing else ran on the machine beside it.
Its circuits and benches are those of CI run eeaf226, and the commits between change documents, comments and pending reasons only.
The loop's configuration ended in SIGNOFF OPEN (spec group 4380 s, 35 of 38 items; faults 465 s) with the same three missed rows, mode1_quiet, mode0_correction and mode1_correction, all in `signoff/pending`, and the loop bench's quiet, correction, power and standby figures equal those of CI run eeaf226 to the printed digit; the prescaler's configuration ended in SIGNOFF PASS (spec group 599 s).
The benches printed the CPU below, a corner (tt / ss / ff).

| bench | tt | ss | ff |
|-------|----|----|----|
| vco | 207 s | 192 s | 225 s |
| prescaler, extracted layout | 313 s | 438 s | 292 s |
| prescaler_drawn, extracted layout | 270 s | 404 s | 214 s |
| buffer, one mismatch sample, both modes | 26 to 43 s over the 60 samples, median 31 s | | |
| model, block runs and model figures | 445 + 241 s | 419 + 0 s | 474 + 0 s |
| loop, block runs read from the model bench's store | 5327 s | 4736 s | 6377 s |
| of which the transistor runs, 384 / 576 MHz, with pre-runs | 2452 / 2712 s | 2107 / 2449 s | 2790 / 3419 s |
| of which the settling run | 154 s | 151 s | 160 s |
| pfd | 23 s | 25 s | 25 s |
| refbuf | 103 s | 103 s | 97 s |
| logic, no corner | 61 s | | |
| flow, no corner | 490 s | | |

The loop bench at ff, whose 576 MHz run is the longest at 3419 s, again sets the end of the spec group.
