# cqc_prescaler layout fault: a fault that the script itself refuses is no catch

The first layout fault drew MB2 with the gate net of MA2 (bn instead of ap), as if stage B had been copied from stage A without renaming one gate.
Once the script checked gate stubs of facing rows, its build stopped with "gate stubs of MB2 and MB1 at x=55.44 and 55.44 meet", since MB1 above it keeps the gate ap at the same x, and signoff's faults check failed with "the fault's build failed, which is no catch" (`signoff run signoff/prescaler.toml --only faults`).
A fault in the device table that moves a gate to another net's track is refused by the script before LVS sees it, wherever the facing device keeps the old net.

The layout fault now swaps the two capacitor bits' switches at every ring node.
Each trim net keeps its tracks and its Metal3 wire, so the GDS builds and DRC stays clean, and LVS reports the 30.25 um2 and 14.82 um2 capacitors on each other's nets.
