# Model bench: no operating point of the prescaler's session decks at ss, 1.14 V and -40 C

The model bench's block runs at ss, 1.14 V and -40 C (res and cap at wcs) stopped in the prescaler's session decks, which measure the prescaler's free-running frequency and its beat against the injection.
The failure was run again on 2026-12-24 by `benches/dev/operating_points.py --only ss_1v14_m40` in a work tree of commit 3161f22 with the two files of commit b6b23f4 that the fixes below changed (940 s of CPU to the failure).
In both modes' beat decks dynamic gmin stepping, true gmin stepping and source stepping failed and ngspice fell back to its transient operating point; at 384 MHz that failed too, with "Timestep too small" at the initial time point on node pd, and at 576 MHz it went through, which is no true operating point.
The specification's issue recorded the same stop first at the bias's pdb node.

Cause: with injection on and the supply low and cold, several nodes of the bias and the prescaler's power-down path are held only by the leakage of devices that are off, so the matrix is near singular at the start of every search.
The deck loaded by the whole sampler had met the same at ss_cold and carried a 1e12 ohm shunt of its own (failure note "operating point at ss_cold in the prescaler bench"); the other session decks had none.

Fix: every session deck of the prescaler carries a 1e10 ohm shunt on every node, as the vco and loop benches do (`SHUNT` in `cqc.benches.prescaler`), which leaks at most 0.12 nA a node.
With it the block runs reach a true operating point at all 27 combinations of process, supply and temperature (Small blocks at the crossings of the corner ranges, section 13).
