# Loop bench: timestep too small at ff in the whole loop

The whole 2 us loop at ff stopped at 14.99 ns with "Timestep too small" and node ref_pad named (`cqc.benches.loop --stage whole`, ff, `build/run/lock/ff_failed`), while the same deck ran through at tt.
The node is the bench's 50 ohm reference source into the gate of the kit buffer, a time constant far below the 35 ps step, where the trapezoidal rule has no damping and rang step to step in the cold until Newton failed.
With `xmu=0.45`, which mixes a little backward Euler into the rule, the same run went on to 660 ns and stopped there in the same way (`build/run/lock/ff_xmu`).
Every deck of the loop bench now uses Gear integration of second order, which damps such a node at any step.

The run's cause, found again for the acquisition runs: the node had no capacitance but the buffer's gate, so its time constant with the 50 ohm source lay far below the step, and the trapezoidal rule, which does not damp such a node, rang until Newton failed; the cold corner's fast gate made it stiffest.
The reference pad later got 200 fF of pad and trace capacitance (10 ps with the source), and the acquisition runs integrate with the trapezoidal rule again, as the vco bench does (failure note "the transistor runs integrated the ring with another method than the vco bench").
A run that stops in its transient with "Timestep too small" is run again with Gear's method at the same shunts.
