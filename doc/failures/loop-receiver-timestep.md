# Loop bench: "Timestep too small" on the receivers' nodes

Two runs with the core's receivers stopped under the trapezoidal rule.

1. The first development run of the loop bench at tt with the receivers (working tree after commit 8b5ab17, build/run/loopdev1_tt) stopped in its 384 MHz first pre-run at 70 ns with "Timestep too small" on `xcore.xref_receiver.sharp`, the restoring node of the receiver's input stage, and the solver ladder moved the whole mode to Gear's method. The twin receiver's spare output then carried a 10 fF wire estimate alone. The same deck with the twin loaded by four kit flip-flop clock pins, as the sampler loads the reference receiver, ran through under the trapezoidal rule, and so did the deck with the receiver's weak feedback removed, so the feedback was not the cause. The spare load stayed, since it matches both receivers, and no CI run or acquisition run since has left the trapezoidal rule.
2. The tolerance comparison's judged run under the looser tolerances (chgtol 1e-13, abstol 1e-10) at tt stopped at 412 ns on `xcore.ref_sampler`, the reference receiver's output to the sampler. The same run at ngspice's default tolerances ran through, and the looser tolerances were not adopted for another cause (Closed loop on transistors, section 8.9).

Both stops sit on fast digital nodes that switch in tens of picoseconds inside a 52 ps step limit, as the earlier stops on the kit buffer's node did. No circuit fault was found, and the ladder's move to Gear's method stays the fallback.
