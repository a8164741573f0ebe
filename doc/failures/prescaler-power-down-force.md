# cqc_prescaler: force conflict in the stopped ring

The prescaler drew 12.5 uA with pd set (cqc/benches/standby.py with each block on its own supply branch, tt, schematic).
As in the VCO ring, pd turned the header off and forced an high through a weak PMOS (MFB, 0.15 um / 2 um) and ap low, and the crossing of the two-stage ring joined them through the header node. MFB's 2.8 uA held an near mid-rail, where the dummy output inverter on an drew another 9.8 uA.

MFB's gate now goes to vdd, as its dummy MFD's does, in the schematic and in the layout generator, so the ring rests low in pd.
In operation pdb is at vdd, so the circuit is electrically the same. DRC, LVS and extraction pass (`signoff run signoff/prescaler.toml --only drc,lvs,pex`).
The prescaler then draws 5 nA at tt and 0.65 uA at ff_hot (same bench, schematic).
