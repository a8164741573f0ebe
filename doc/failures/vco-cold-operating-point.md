# cqc_vco: no operating point in the cold drift runs

The vco bench's run at -40 C on the ss and tt processes never finished: every DC method failed and the transient operating point crawled for over 13 minutes of CPU (cqc/benches/vco.py, ss, drift_cold deck).
Two things were found. The Vgs/R reference in cqc_vco_vi stacks its follower's Vgs on the sensing device's Vgs, and a 2 um follower left little room under 1.14 V in the cold. The band capacitors cut off by their transmission gates float on junction leakage alone, which is tiny at -40 C.
The follower is now as wide as the sensing device (12 um / 1 um), which leaves the current set by the sensing device and R2. The bench decks add a 10 GOhm shunt on every node (rshunt), which moves no current that matters.
The same deck now reaches its operating point by gmin stepping and runs in 4 s (ss, -40 C).
