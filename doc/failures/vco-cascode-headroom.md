# cqc_vco_vi: cascoded header reference lost the top of the range at ss

Cascoding the NMOS mirror that turns the summed leg current into the header reference as well as the band reference cut the process spread of the band frequencies further, but at ss band 15 reached only 581 MHz at vdd - 0.30 V against the 590 MHz of range_high, with a Kvco of 185 MHz/V (cqc/benches/vco.py sweeps, ss, schematic, third attempt in VCO band steps and drift).
At 1.14 V the stacked diodes raise the summing node to two gate voltages, which leaves the PMOS legs and their switches too little drain voltage once the current is high.
The header reference is therefore left without a cascode, and only the band reference, whose currents are small, keeps it.
