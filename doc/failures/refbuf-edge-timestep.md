# refbuf bench: a 20 ps step limit read the output edges 25 % slow

With Gear's method at a 20 ps step limit the bench read both receivers' output edges at 53 to 59 ps at tt, and two identical receivers with the same PFD load differed by 6 % (refbuf_edge_match_pct 6.0), where a run with a 2 ps limit read 41.6 to 44.7 ps and 0.5 %.
The 10 and 90 % crossings are interpolated linearly between the simulator's points, and near the ends of a 45 ps edge those points were too far apart.

The edge deck of that first version (four reference cycles, before commit 3185608) was run again at tt with only the integration options or the step limit changed, with the results below.

| run                             | out rise / fall, 100 ps in (ps) | fb receiver rise / fall (ps) | CPU (s) |
|---------------------------------|---------------------------------|------------------------------|---------|
| Gear, 2 ps                      | 44.6 / 41.6                     | 44.6 / 41.6                  | 316     |
| Gear, 5 ps                      | 45.0 / 42.4                     | 45.2 / 42.4                  | 133     |
| Gear, 10 ps                     | 47.7 / 45.0                     | 48.5 / 44.9                  | 81      |
| Gear, 20 ps, trtol=1            | 48.3 / 44.8                     | 48.3 / 44.5                  | 53      |
| Gear, 20 ps, reltol=1e-4        | 46.7 / 44.3                     | 46.8 / 44.0                  | 65      |
| trapezoidal rule, 20 ps         | 51.3 / 47.9                     | 49.1 / 48.6                  | 45      |

Fix: the edge deck runs at a 5 ps step limit, which comes within 2 % of the 2 ps run.
Gear's method stays, since the 50 ohm source drives a node whose time constant lies far below any step.

In a development deck of several receiver variants, ngspice also stopped with "Timestep too small" at 52.81 ns, on a breakpoint of the reference's PWL source, while every node was static.
The stop came with a 10 ps step limit under both Gear's method and the trapezoidal rule, and the deck ran through with 5 ps, 20 ps or no limit, so it was a failure of the step control at that breakpoint and not of the circuit.
