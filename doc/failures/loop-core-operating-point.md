# Loop bench: no operating point of the whole core at tt

The first pre-run of both transistor runs stopped at tt in the sign-off run of CI with "Transient op failed, timestep too small", after dynamic gmin, true gmin and source stepping had all failed (`build/signoff/customquadclock/spec/loop/tt/mode1_pre1.log`).
Under the load of the whole sign-off run the failed search took 45 minutes, so the loop bench ran into its time-out and gave no figure.
The decks carried a shunt of 1e12 ohm on every node, which had been enough before the sampler's tap replica and the V-I converter's bias filters went in.

The same deck with a 1e10 ohm shunt, as the vco bench uses, finished source stepping and ran on (70 s for the operating point and 2 ns, idle machine).
A 1e9 ohm shunt with gmin at 1e-11 also converged, by dynamic gmin stepping, and was not taken because it moves gmin for every device.
The loop bench's decks now carry the 1e10 ohm shunt, which leaks at most 0.12 nA a node.
