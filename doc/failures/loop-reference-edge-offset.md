# Loop bench: the transistor runs of 2026-12-24 settled to a phase offset

Every transistor run of the whole core made on 2026-12-24 settled to a phase error of 45 to 109 ps between the reference and fb, measured at their vdd/2 crossings at the PFD's inputs, against the quiet row's 30 ps, where the runs of CI run 7b57ab3 and the acquisition runs of 2026-12-23 had come within 2 to 18 ps.

1. The acquisition runs under looser tolerances (chgtol 1e-13, abstol 1e-10, commit b24b7f1, build/run/lock/loose) held their last three cycles before the step at 77 ps at tt at 384 MHz, 47 ps at tt at 576 MHz and 69 ps at ff at 576 MHz; at tt at 384 MHz the error rose from 54 to 77 ps in two cycles and then held at 76 to 77 ps for eleven cycles.
   The charge tolerance was suspected first, since 1e-13 C lies far above the few fC that the pump moves in a cycle, and the tolerances went back to ngspice's defaults (commit 47f288d).
2. CI's loop bench at the default tolerances then showed the same (development runs at commit 47f288d, build/run/loopdev): its runs started in lock from the pre-runs' snapshot drifted over their 20 cycles in lock to 108.9 / 98.3 / 45.2 ps at 384 MHz and 70.3 / 107.2 / 47.1 ps at 576 MHz at tt / ss / ff. The acquisition run at ff at 576 MHz at the default tolerances (build/run/lock/ff) held its last three cycles at 66.4 ps, against 69.1 ps under the looser ones. So the tolerances were not the cause.

Cause: both sets of runs drive the reference into the core through the kit buffer `sg13g2_buf_2` loaded by a 50 fF route (added for a stop of the trapezoidal rule on node ref, failure note "timestep too small at ff in the whole loop"), which slows the reference's edge at the PFD to 254 to 256 ps from 10 to 90 % at tt, 353 ps at ss and 176 to 177 ps at ff, against fb's 97 to 103, 138 to 143 and 69 to 71 ps.
The PFD then resolves the reference's edge away from the vdd/2 crossing at which the bench measures, so a start with both crossings together is not in lock: at tt and ss vctrl steps by -0.22 to -0.42 mV across the first reference edge while the measured error is about 5 ps, and the loop then drifts to its own lock point.
The offset follows the edge by corner (largest at ss, smallest at ff), which fits this cause.

A check on the judged deck of CI's loop bench at ss at 384 MHz (build/run/loopdev/ss, mode0.sp, run again by hand in build/run/refedge with only the reference drive changed, the reference edges still placed for the buffer's delay of the original) gave:

| reference drive | reference edge, 10 to 90 % | vctrl across the first edge | error at the 1st, 10th and 20th edge in lock |
|-----------------|----------------------------|-----------------------------|----------------------------------------------|
| `sg13g2_buf_2` into 50 fF (the bench) | 353 ps | -0.24 mV | 5, 68, 98 ps |
| `sg13g2_buf_8` into 50 fF | 105 ps | +0.35 mV | 117, 59, 10 ps |
| `sg13g2_buf_2` into 10 fF | 193 ps | +0.19 mV | 82, 75, 50 ps |

With the faster edges the error starts where the faster buffer puts it, about 110 ps early for `sg13g2_buf_8`, and settles toward a lock point near zero rather than drifting away to 100 ps, so the slow edge is the cause of the offset.

CI's loop bench was then run at tt and ss with that one line changed, in a separate work tree of commit 026fa82 with `sg13g2_buf_8` in `core_deck` (`signoff sim signoff/customquadclock.toml loop --corner tt` and `--corner ss`, development runs outside sign-off, not committed, since a change to the bench needs its own sign-off run):

| figure, CI's loop bench with `sg13g2_buf_8` | limit | tt | ss |
|---------------------------------------------|-------|----|----|
| worst of the last three of 20 cycles in lock, 384 / 576 MHz | at most 30 ps | 24.1 / 17.1 ps | 36.8 / 38.9 ps, missed |
| model error, 384 / 576 MHz | at most 20 % | 3.5 / 4.4 % | 8.6 / 8.4 % |
| ten-cycle correction against the model's, 384 / 576 MHz | within 10 % | -3.6 / -4.9 % | -11.5 %, missed / -9.8 % |
| reference spur, output spectrum, worse mode | at most -40 dBc | -66.8 dBc | -73.1 dBc |

So the faster edge meets both quiet rows and both corrections at tt, and at ss it cuts the offset from 98 to 107 ps to 37 to 39 ps, still above 30 ps; the edge there is the slowest of the three corners, and the rest of the offset is not yet accounted for.

The two 384 MHz acquisition decks that had stopped on the buffer's nodes were also run again by hand with only `sg13g2_buf_8` in place of `sg13g2_buf_2` (build/run/refedge/acq_tt and acq_ff, ngspice on the recorded decks, development runs outside sign-off): the deck at tt (the trapezoidal rule at the default tolerances, which had stopped at 1137 ns) ran through all its 120 reference edges, with a lock error of 44.1 ps over its 20 judged cycles and 3.5 ps over the last three, and the deck at ff (the default tolerances from pre-runs made under the looser ones, which had stopped at 531 ns) ran through all its 102 edges, with 62.1 and 55.3 ps. The ff deck's pre-runs and start do not match its run's setting, so only its running through is evidence here.

Fix found, not yet applied: the bench's reference should drive the 50 fF route with `sg13g2_buf_8`. It was found while the sign-off run of CI was running, and a change to the bench needs a run of its own at every corner, including the check of the trapezoidal rule's stop at ff that the route was added for. The tolerances stay at the defaults, as in the vco bench, though the looser ones, which cut the CPU of an acquisition run by about a third, were dropped on a suspicion that these runs do not bear out. The quiet rows stand in `signoff/pending` until the fix is in.

Later fix: the cause was taken into the IP rather than the bench's driver. The core now has its own reference receiver and a twin on fb (Reference receiver), so both PFD clocks reach the PFD with the same 45 ps edge at tt whatever edge the chip's route delivers, and the benches keep `sg13g2_buf_2` and the 50 fF route as the chip's drive and read the error at the PFD's inputs.
With the receivers the runs still drifted from their start, for a second cause (failure note "judged runs with the receivers still drifted from a slow start").
