# Loop bench: no operating point of the whole core at tt

The first pre-run of both transistor runs stopped at tt in the sign-off run of CI with "Transient op failed, timestep too small", after dynamic gmin, true gmin and source stepping had all failed (`build/signoff/customquadclock/spec/loop/tt/mode1_pre1.log`).
Under the load of the whole sign-off run the failed search took 45 minutes, so the loop bench ran into its time-out and gave no figure.
The decks carried a shunt of 1e12 ohm on every node, which had been enough before the sampler's tap replica and the V-I converter's bias filters went in.

The same deck with a 1e10 ohm shunt, as the vco bench uses, finished source stepping and ran on (70 s for the operating point and 2 ns, idle machine).
A 1e9 ohm shunt with gmin at 1e-11 also converged, by dynamic gmin stepping, and was not taken because it moves gmin for every device.
The loop bench's decks now carry the 1e10 ohm shunt, which leaks at most 0.12 nA a node.

## Again at ss and ff

In the next sign-off run of CI the 1e10 ohm shunt was not enough at two corners: the first pre-run of the 384 MHz mode at ss and of the 576 MHz mode at ff stopped with "Transient op failed, timestep too small" after gmin and source stepping had failed, and the loop bench gave no figure there.
Those two decks, cut to 0.2 ns, found their operating point by dynamic gmin stepping with a 1e9 ohm shunt; a 1e11 ohm shunt, added gmin and source steps (`itl1=500 gminsteps=50 srcsteps=50`) and ngspice's transient operating point (`optran`) failed.
The 1e9 ohm shunt alone then failed at tt in the 384 MHz mode.
Four settings were tried on all six first pre-run decks (tt, ss and ff, both modes, cut to 0.2 ns): 1e9 ohm with gmin at 1e-11 S converged in all six, while 3e9 ohm, 1e8 ohm and 1e10 ohm with gmin at 1e-11 S each failed in one or two.
With 200 fF added on the reference pad, which ended a "Timestep too small" on that node in the 384 MHz second pre-run at ff, the first setting failed again at tt in both modes.

No one setting went through every run, so the loop bench now runs a transistor run again with the next setting of a short ladder when it stops on convergence (1e9 ohm with gmin at 1e-11 S, then 1e10, 1e9 and 3e9 ohm), and prints which setting a run needed.
In the development runs that followed, every run at ss and ff finished with the first setting and both first pre-runs at tt with the second.
The shunt leaks at most 1.2 nA a node, about 1 ps of static phase offset against the 12 uA pump.
A run that fails with every setting, or for a reason other than convergence, still fails the bench.
