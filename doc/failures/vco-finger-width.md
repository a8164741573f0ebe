# cqc_vco_vi: a single 48 um finger carried a tenth of its current

When the gain legs were lengthened to 3 um with their widths scaled to match, the base gain leg (48 um / 3 um, one finger) carried 1.5 uA against 13.7 uA in its diode (48 um / 3 um, four fingers), although both see nearly the same voltages (DC operating point of cqc_vco_vi, tt).
The kit's device model does not hold a 48 um finger. Every device of the V-I converter now keeps its fingers at or below 8 um, and the same leg then carries 13.8 uA against 13.7 uA (same run).
