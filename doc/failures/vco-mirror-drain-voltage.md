# cqc_vco_vi: mirror ratios that moved with the corner

With the offset-free transconductor and the band current reference in place, band 0 at vdd/2 still ran at 0.814 (ss) and 1.247 (ff) of its tt frequency, although the reference current itself moved only to 0.908 and 1.089 (cqc/benches/vco.py sweeps of bands 0 and 15 on the first revision of the converter, tt, ss and ff, schematic).
The NMOS mirrors from the reference to the legs and from the legs to the header reference were 1 um long, with their diodes near 0.4 V and their outputs near 0.7 V. Their ratios moved by 3 to 6 % between corners, and the ring's frequency goes as the current to the power 1.6.
A lone NMOS mirror of the kit still changes its output current by 10 % between 0.3 and 0.7 V of drain voltage at 8 um length (a DC sweep of two 32 um / 8 um devices at 12 uA, tt), so length alone does not cure it.
The mirrors are now 3 um long and the band reference's NMOS mirror is cascoded, which puts every output at its diode's drain voltage. The reference-to-leg ratio then stays within 1 % across tt, ss and ff (DC operating point of cqc_vco_vi at each corner).
