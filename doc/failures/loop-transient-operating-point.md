# Loop bench: tt runs crawled in ngspice's transient operating point

With the extracted prescaler in the core, two pre-runs of the loop bench at tt (mode 1's frequency run and mode 0's first pre-run) ran for over 45 minutes of CPU each without an end (`signoff sim signoff/customquadclock.toml loop --corner tt` at commit bb15046, stopped before its end).
Under the first solver setting the whole core's operating point failed in Newton, gmin stepping and source stepping, as it had on the schematic.
ngspice 45 then falls back to an operating point by transient, by default 10 us in 100 ns steps. On the schematic that fallback failed at once with 'Transient op failed, timestep too small' (the fourth sign-off run of CI, mode0_pre0 at tt), so the solver ladder went on to its next setting; with the extracted prescaler it kept running.
The same deck, cut to 2 ns, ran in 21 s under the second setting (1e10 ohm shunt) with an operating point found by source stepping.

The loop bench's transistor decks now set `optran 1 1 1 100p 1n 0`, so that fallback lasts 1 ns of simulated time, and a run whose log shows that it was used counts as a convergence stop: the ladder runs it again with its next setting, and every run still starts from a true operating point.
If no setting gives one, the bench fails with that message.

Such a run used to go on to its end before the ladder discarded it, which cost about 200 s of CPU at tt in each sign-off run.
Its standard error is now read while it runs, and the run is stopped at the line 'Transient op started', so the next setting starts within seconds.
