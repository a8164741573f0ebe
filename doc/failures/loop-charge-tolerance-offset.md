# Loop bench: a loose charge tolerance left the loop at a phase offset

To cut the CPU of the acquisition runs, their decks were run with ngspice's charge tolerance raised from 1e-14 to 1e-13 C and the current tolerance from 1e-12 to 1e-10 A, at 1/50 of the VCO period (acquisition runs of 2026-12-24 at commit b24b7f1, build/run/lock/loose, extracted prescaler and schematics).
On a 30 ns stretch of the whole core at tt this cut the CPU from 49 to 39 s, and on the vco bench's deck it moved the ring by at most 0.36 % (Closed loop on transistors, section 8.6).

The runs locked within the row, but each settled to a phase offset that the loop did not correct: at tt in the 384 MHz mode the error rose from 54 to 77 ps in two cycles and then held at 76 to 77 ps for eleven cycles, and the last three cycles before the step stood at 77 ps at tt at 384 MHz, 47 ps at tt at 576 MHz and 69 ps at ff at 576 MHz, against the quiet row's 30 ps.
The acquisition runs of 2026-12-23 at the default tolerances had come within 17.9 ps at tt and 5.4 ps at ss.

Cause, as far as these runs show: near lock the pump moves a few fC a cycle (20 uA for 100 ps is 2 fC), far below a charge tolerance of 100 fC, so the truncation-error control no longer places time points on the pump's short pulses, and charge that the integration loses or adds is a phase offset that the loop does not see.
The ring, whose nodes swing several tens of fC a cycle, hardly moved, which is why the vco bench's deck did not show it.
Fix: the transistor runs and the acquisition runs integrate at ngspice's default tolerances again, as the vco bench does (`cqc.benches.loop.SOLVER_LADDER`).
