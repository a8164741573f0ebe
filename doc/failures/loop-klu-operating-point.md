# Loop bench: no operating point at ff with the KLU solver

The first development run of the loop bench with the acquisition runs (commit 14e3702, `signoff sim ... loop --corner ff`, 2026-12-24) solved its matrices with KLU, since on 30 ns of the 576 MHz acquisition at tt KLU took the same 1259 time points and 6123 Newton iterations as ngspice's default sparse solver, put every edge within 1e-17 s of it and took 8 % less CPU.
At ff its 384 MHz frequency run found no DC operating point at any of the three shunt settings of the solver ladder: each time dynamic gmin stepping, true gmin stepping and source stepping failed and only the transient operating point was left, which the transistor runs refuse, so the bench would have stopped there.

Cause: the same deck with the sparse solver (the `klu` option taken out, nothing else changed) reached its operating point by dynamic gmin stepping at the first setting. The two solvers pivot differently, and on the whole core's poorly conditioned DC matrix at ff, with its 1e10 ohm shunts and its cold, fast devices, KLU's factorisation lost the homotopy that the sparse solver follows.

Fix: the transistor runs keep the default sparse solver (`cqc.benches.loop.SOLVER_LADDER`), and the 8 % stays unsaved. The run was stopped and made again at commit c33cf72.
