# cqc_logic: loop slip hidden inside a window

The first lock detector compared the fb and monitor totals only at the end of each 256-cycle window.
In the first closed-loop run the logic stayed locked after the plant's loop slip (logic bench, loop_slip, "still locked after 264 cycles", model and RTL).
The plant run alone in Python at tt showed why: the slip put a second fb edge 10.4 ns into a reference cycle, the PFD counted it, and the loop pulled the phase back by one whole fb cycle within 14 reference cycles, so both totals were back on target at the next snapshot.
The lock detector now also requires exactly one fb edge between consecutive falling edges of ref in every cycle, and the same run clears lock 5 cycles after the slip.
