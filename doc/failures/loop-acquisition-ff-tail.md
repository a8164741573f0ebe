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

Cause: not found. vbf is not it. What is left is a nearly constant offset of about 70 to 85 ps at the PFD in the 384 MHz mode at ff, which the pfd bench (at most 0.8 ps at ff through the receivers) does not show, together with a creep of vctrl of about 2 mV over 2 us.

Fix: not made yet. Next, record the pump's net charge per cycle and the receivers' delays through the judged cycles of this run, and run the same start at ff at 576 MHz, which did not end within the bench's time-out. The miss is recorded with the part in `signoff/pending` (lock_acquisition).
