# Loop bench: a pre-run on another shunt setting than the judged run left the 576 MHz run at ff off lock

In CI run eeaf226 the 576 MHz transistor run at ff held 41.4 ps over its last three cycles in lock against the quiet row's 30 ps, and its first correction had put the ring at 579.08 MHz, 0.53 % fast, where the others land within 0.05 % of the target.
The run folder shows why (build/signoff/customquadclock/spec/loop/ff of that run, read after it):

| run | starts from | solver setting | what it gives |
|-----|-------------|----------------|---------------|
| mode1_pre0 | operating point at the band curve's vctrl | trtol 1, 1e10 ohm shunt | the ring at 574.29 MHz, for the first correction |
| mode1_pre1 | operating point at the corrected vctrl | found no operating point at the first two settings; ran at 1e9 ohm and gmin 1e-11 (mode1_pre1_s2) | 579.08 MHz, for the second correction and the slope |
| mode1_pre2 | mode1_pre1's snapshot | 1e10 ohm shunt, no gmin | 575.83 MHz, the held pre-run |
| mode1 (judged) | mode1_pre2's snapshot | 1e10 ohm shunt, no gmin | |

A pre-run from a fresh operating point climbs the shunt ladder when it finds no point, but the runs from a snapshot always start at the mode's first setting, so the second pre-run measured the ring under one setting and the third and the judged run ran under another.
The shunts and gmin of the third setting move the ring by about 0.5 % (failure note "the transistor runs integrated the ring with another method than the vco bench"), so the slope between the two held pre-runs, and with it the last correction, mixed two settings, the held pre-run started from a snapshot made under the other setting (575.83 MHz, 0.03 % slow), and the judged run, set from that correction, still pulled in over its 20 cycles.
Every other mode at every corner ran all its runs at the first setting in that CI run.

Cause: the shunt setting that a fresh pre-run needs is not carried to the mode's later runs from a snapshot.

Fix: not made yet (found after CI run eeaf226, at the end of a session, with no time left for a sign-off run of a change). The fix to make: every run of a mode after a fresh pre-run that needed a higher shunt setting runs at that setting, from a snapshot as well, so that the second and third pre-runs and the judged run share one setting, as a stop in the transient already moves every run of the mode to Gear's method (`RungChanged`). Until then mode1_quiet stays in `signoff/pending` with this cause.
