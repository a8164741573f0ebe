# Acquisition at ff, 384 MHz: a slow tail left the lock error at 107.8 ps

The acquisition runs of the whole core with the receivers ran at tt, ss and ff side by side as the loop bench's stage (`signoff sim signoff/customquadclock.toml loop --corner C` at commit c33cf72, extracted prescaler and schematics, 2026-12-24; Closed loop on transistors, section 8.10).
At ff in the 384 MHz mode, started 2.85 % fast, 38.2 mV above the lock point and with fb 2 ns early, the run locked within 107.8 ps over its 20 judged cycles against the lock rows' 100 ps, and its last three cycles sat at 87.6 ps against the quiet row's 30 ps; the model, from the same start, gave 30.8 ps.
The other four finished runs locked within 31.4 to 47.1 ps.

What the run shows: the error overshot to about +125 ps at cycle 62 and then fell by only about 45 ps over the next 60 cycles, while vctrl crept up by about 4.5 mV over 2 us, 597.5 to 602.0 mV, with the phase held nearly constant.
A type-II loop holds a constant phase error only while it tracks a moving frequency, so the oscillator itself was drifting slow at fixed vctrl, by about 0.3 % over those 2 us (4.5 mV through the model's Kvco of 281 MHz/V).

The first suspect was the split header's fixed gate vbf, behind its 10 kHz filter: each pre-run starts the ring from an operating point, which kicks vbf, and vbf would then relax for about 15 us, far longer than the 3 us transient (failure note "a snapshot that set the fixed header gate made the runs move away from the model").
A run ruled it out. The same run at ff at 384 MHz was made with the converter's settle input set in both pre-runs, as the sequencer holds it while it waits, so that the filter is bypassed while vctrl is held, and released at the acquisition's start, with vbf recorded (`python3 -m cqc.benches.acquisition --corner ff --modes 0` with the block runs' parameters of the run above, on a work tree of commit 6ffa8f4 with that change, which is not committed; 4638 s of CPU alone on the machine).
vbf then stayed within 750.2 to 750.4 mV through the whole transient, and still the error rose to about +80 ps after the overshoot and held 65 to 90 ps for 60 cycles, while vctrl crept from 607.7 to 610.0 mV.
That run started 2.21 % fast and 29.7 mV above its lock point, a smaller start than the first run's, and locked within 78.8 ps over its 20 judged cycles, all of them within 79 ps of each other; its last three cycles sat at 78.8 ps, and the model, from the same start, gave 30.0 ps. Both pre-runs found their operating point at the ladder's first shunt setting with the settle input set, where the runs without it needed the third.

That run did not rule vbf out, as this note first said: held 0.1 mV higher by a source, vbf puts the ring 6.6 ppm a uV slower (failure note "the ring's frequency at a held vctrl moved with the solver's step control"), so a movement of 0.2 mV is worth up to 0.13 %.

Cause, found later: the solver's step control. Under ngspice's default truncation tolerance, at which these runs were made, the ring alone at ff at this run's lock vctrl drifted by 875 ppm in 2 us, and by 1134 ppm with vbf held by a source, which through the loop's natural frequency of 0.45 MHz holds about 60 ps of phase error (that failure note).

Fix: the loop's transistor runs integrate at trtol 1. CI's runs started in lock at ff at 384 MHz then held 26.7 ps over their last three cycles, where trtol 7 had read 64.3 ps. The acquisition at ff was not run again to its end at trtol 1 (a run of it was stopped after 60 minutes of CPU, since it needs about three hours), so the miss is still recorded with the part in `signoff/pending` (lock_acquisition).
