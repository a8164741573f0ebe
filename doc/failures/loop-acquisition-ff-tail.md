# Acquisition at ff, 384 MHz: a slow tail left the lock error at 107.8 ps

The acquisition runs of the whole core with the receivers ran at tt, ss and ff side by side as the loop bench's stage (`signoff sim signoff/customquadclock.toml loop --corner C` at commit c33cf72, extracted prescaler and schematics, 2026-12-24; Closed loop on transistors, section 8.10).
At ff in the 384 MHz mode, started 2.85 % fast, 38.2 mV above the lock point and with fb 2 ns early, the run locked within 107.8 ps over its 20 judged cycles against the lock rows' 100 ps, and its last three cycles sat at 87.6 ps against the quiet row's 30 ps; the model, from the same start, gave 30.8 ps.
The other four finished runs locked within 31.4 to 47.1 ps.

What the run shows: the error overshot to about +125 ps at cycle 62 and then fell by only about 45 ps over the next 60 cycles, while vctrl crept up by about 4.5 mV over 2 us, 597.5 to 602.0 mV, with the phase held nearly constant.
A type-II loop holds a constant phase error only while it tracks a moving frequency, so the oscillator itself was drifting slow at fixed vctrl, by about 0.3 % over those 2 us (4.5 mV through the model's Kvco of 281 MHz/V).

Likely cause, not yet confirmed by a run: the split header's fixed gate vbf, behind its 10 kHz filter. Each pre-run starts the ring from an operating point, which kicks vbf, and vbf then relaxes with the filter's time constant of about 15 us, far longer than the 3 us transient, so the ring's fixed share keeps moving through the acquisition (failure note "a snapshot that set the fixed header gate made the runs move away from the model" saw the same kick in the runs started in lock). In operation the sequencer's bypass holds vbf at its diode's voltage for hundreds of microseconds before the loop closes, so the chip would not see this drift.

Fix: not made yet. The next attempt is to make the pre-runs as the sequencer does, with the converter's settle input set so that the filter is bypassed while vctrl is held, and released at the snapshot, and to print vbf's drift over the judged cycles beside the lock figure. The miss is recorded with the part in `signoff/pending` (lock_acquisition).
