# buffer bench: no operating point at ff with mismatch

The buffer bench's ff sample of seed 7 had used 13.6 minutes of CPU in its measured run without finishing (cqc/benches/buffer.py, ff, clocks deck).
Each mode's operating point had failed dynamic gmin, true gmin and source stepping, and ngspice fell back to a transient operating point. The operating point alone took 48.7 s with the 384 MHz setting (band 1) and 47.0 s with the 576 MHz setting (band 7), from the same deck with `op` in place of the runs.
The cause is the one found for the VCO in the cold. The band capacitors that are cut off by their transmission gates float on junction leakage alone at -40 C, and the buffer bench's deck had no shunt.
The bench's decks now add a 10 GOhm shunt on every node (`rshunt=1e10`), as the vco bench does. The same operating points converge by dynamic gmin stepping in 0.53 s and 0.27 s, and the whole ff sample of seed 7 takes 25 s.
