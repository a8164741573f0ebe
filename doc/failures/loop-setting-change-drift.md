# Loop bench: a judged run on another integration setting than its pre-runs started off lock

A development run of CI's loop bench at ff (`signoff sim signoff/customquadclock.toml loop --corner ff` at commit b24b7f1, build/run/loopdev/ff) stopped with an error after its 384 MHz transistor run.

1. The judged run, under the looser tolerances (chgtol 1e-13, abstol 1e-10), stopped at 438 ns with "Timestep too small" on node vdd and ran through again with the default tolerances, while its three pre-runs had run with the looser ones.
   The two settings put the ring 0.1 to 0.4 % apart (Closed loop on transistors, section 8.6), so the judged run started about 25 ps a reference cycle off the lock that its pre-runs had found.
   Over its 20 cycles in lock the error drifted to 110 ps, the quiet row missed (100 ps), and the model error came out at 34.7 %, taken from a locked offset of -97.9 ps.
   The acquisition run at ff in the same mode had been run again on Gear's method from the snapshot of a pre-run on the looser tolerances, so its start error of 1.65 % no longer held (the two methods put the ring about 0.9 % apart there).
   Fix: a stop in the transient moves the mode to the next integration setting and every run of the mode, pre-runs included, is made again there (`RungChanged` in `cqc.benches.loop`). The looser tolerances were dropped later for another cause (failure note "a loose charge tolerance left the loop at a phase offset"), so that setting is now Gear's method.
2. The output spectrum over the 20 cycles in lock took its window from the first reference edge to the 21st, the stepped one, 300 ps late, so the window spanned 20.0145 reference periods and `cqc.measure.output_spur_dbc` refused it.
   Fix: the window ends 20 reference periods after the first edge (`step_figures`).
