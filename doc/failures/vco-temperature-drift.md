# cqc_vco: frequency rose 78 % from -40 to 125 C

With the whole fixed share of the V-I current mirrored from ivco, band 8 at vctrl = 0.6 V ran at 417 MHz at -40 C and 743 MHz at 125 C (tt process, cqc_bias as the source, an earlier cqc_vco_vi.sch).
An ideal 20 uA in place of cqc_bias still gave 486 and 623 MHz, because at a fixed current the starved ring's swing tracks the threshold voltages and shrinks as they fall, while the beta-multiplier current itself grows with temperature.
The fixed share now comes mostly from a Vgs/R reference inside cqc_vco_vi, whose current falls with temperature, plus a small ivco share.
The remaining drift of band 8 at vdd/2 is 8.5 % at the tt process and 8.7 % at ss, falling with temperature, so the 6 % aim is not met yet (cqc/benches/vco.py, drift_pct).

The V-I converter now takes every current that sets a band at vdd/2 from one band reference, which mixes an ivco share with the Vgs/R share, and a replica at vdd/2 removes the transconductor's current there (see VCO band steps and drift, section 1). The drift of band 8 at vdd/2 is now 0.31 % at tt, 0.18 % at ss and 1.25 % at ff (cqc/benches/vco.py, drift_pct, schematic).
