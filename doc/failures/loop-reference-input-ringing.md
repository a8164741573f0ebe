# Loop bench: timestep too small at ff in the whole loop

The whole 2 us loop at ff stopped at 14.99 ns with "Timestep too small" and node ref_pad named (`cqc.benches.loop --stage whole`, ff, `build/run/lock/ff_failed`), while the same deck ran through at tt.
The node is the bench's 50 ohm reference source into the gate of the kit buffer, a time constant far below the 35 ps step, where the trapezoidal rule has no damping and rang step to step in the cold until Newton failed.
With `xmu=0.45`, which mixes a little backward Euler into the rule, the same run went on to 660 ns and stopped there in the same way (`build/run/lock/ff_xmu`).
Every deck of the loop bench now uses Gear integration of second order, which damps such a node at any step.

The run's cause, found again for the acquisition runs: the node had no capacitance but the buffer's gate, so its time constant with the 50 ohm source lay far below the step, and the trapezoidal rule, which does not damp such a node, rang until Newton failed.
The reference pad later got 200 fF of pad and trace capacitance (10 ps with the source), which is still below the 35 ps step at 576 MHz.
The acquisition runs integrate with the trapezoidal rule again, as the vco bench does (failure note "the transistor runs integrated the ring with another method than the vco bench"), and at ff the 576 MHz run stopped at 995 ns on ref_pad in the same way; it ran again with Gear's method, which took about an hour more.
Fix: the transistor runs of the loop bench and the acquisition runs drive the kit buffer's gate straight from the source's 100 ps edges, with no pad node (`cqc.benches.loop.core_deck`).
The pad's 10 ps would only round edges that the buffer sharpens again, and the node that rang no longer exists.
The settling run keeps its pad and Gear's method.
A first 24 ns test of that drive at ff in the 576 MHz mode stopped at 22 ns with "Timestep too small" on node ref, the buffer's output, which then carried only the core's PFD gate (development run in build/run/prof_ff of 2026-12-23).
The same test passed with 50 fF on that node, with `xmu=0.3`, or at 50 points a VCO period.
Fix of that second stop: a 50 fF route from the buffer to the core's ref pin (`croute` in `cqc.benches.loop.core_deck`), the order of a few tens of micrometres of wire, which keeps the trapezoidal rule and 25 points a period.
That route slows the reference's edge at the PFD to 176 to 353 ps from 10 to 90 % by corner, which is the likelier cause of the phase offsets of 45 to 109 ps in every run of 2026-12-24 (failure note "the transistor runs of 2026-12-24 settled to a phase offset"), so the route is itself still open.
