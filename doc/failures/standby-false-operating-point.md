# Standby bench: false operating points of the core in power-down

Outside signoff, on the prescaler's schematic, the standby bench gave -11.8 uA at tt (`python3 -m cqc.benches.standby --corner tt`).
ngspice had accepted the point after dynamic gmin stepping, plain Newton having failed.
In that point the internal node net1 of the PFD's kit delay gate (`xcore.xpfd.x4.net1`) sat at 1.25 V with vdd at 1.2 V, and the gate's pull-up XP0 carried 12.0 uA from it into vdd, while every other device on the node carried at most 35 pA.
Nothing fed the node, so the point was no solution of the circuit, and the figure was the vdd source's branch current alone.
The same deck with `.nodeset v(xcore.xpfd.x4.net1)=1.2` gave +0.242 uA.

The ss figure of the same bench, 2.99 uA, came from a false point too, though every node lay within 1 mV of the rails.
There the node `xcore.xmonitor.a_n` of the monitor divider sat 0.6 mV above vdd.
Solved again from that point with every node clamped to the rails, the deck gave 3.11 uA with the sampler's latches in the same states.
A rail check alone does not see such a point, and the bench had no supply balance, since the core returned its current straight to ground.

## Fix

The standby deck now returns the core's vss, the reference buffer and the serializer loads through a 0 V source, vvss, so that every current into ground passes a source or a solver shunt.
Each operating point is checked before its figure is taken.
Every node must lie within 10 mV of the rails, and vdd's current must equal what the other sources, vss and the shunts return, within 1 nA, which is KCL at ground.
At the true points found every node lay within microvolts of the rails and the balance closed to within 0.5 pA.
A point that fails either check is solved once more from itself, with a `.nodeset` of every circuit node clamped to the rails, and is checked again.
A second failure stops the bench with the node outside the rails or the imbalance, and so does a `print all` file that is missing, garbled or lacks the vdd or vvss current.
The project row `standby` now also needs at least 0 uA.

## Figures

The following table gives the bench's figure before and after the fix, from `python3 -m cqc.benches.standby --corner CORNER` on the prescaler's schematic, outside signoff.
The crossings were run after the fix only.

| corner  | before     | after      | first point                                         |
|---------|------------|------------|-----------------------------------------------------|
| tt      | -11.77 uA  | 0.242 uA   | checked                                             |
| ss      | 2.99 uA    | 3.112 uA   | checked                                             |
| ff      | 0.0704 uA  | 0.0704 uA  | checked                                             |
| ss_cold |            | 0.0088 uA  | checked                                             |
| ff_hot  |            | 20.47 uA   | checked                                             |
| ss_bcs  |            | 3.132 uA   | refused, vdd 3.005 uA against 3.132 uA returned     |
| ff_wcs  |            | 0.0704 uA  | checked                                             |

With the metered returns the first point at tt, ss and ff was already a solution, and the ss_bcs point was refused by the balance alone.
A development run with the extracted prescaler put in place of the schematic, outside signoff, gave 0.242, 3.112 and 0.0704 uA at tt, ss and ff.
Its first point at ff was refused, with every node within the rails but vdd supplying 0.368 uA against 0.070 uA returned, and solved again from itself.
The figures of signoff's own runs on the extraction were not rerun.
