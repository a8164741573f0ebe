# cqc_cp: down current sagged at the low end of the window

With plain NMOS sinks (1 um / 4 um units), the down current at vctrl = 0.30 V was 5.1 % below its value at vdd/2, and wider 4 um / 8 um units made it worse (benches/dev/pump_window.sp, tt, cqc_cp.sch of that revision).
The cause is the low output resistance of the halo-implanted NMOS at small drain voltage, not a lack of saturation headroom.
Every sink, the reference diode and the mirror feeding the up side now sit under an NMOS cascode biased from a weak diode, which holds the bottom devices near 0.12 V.
The down current now stays within 0.75 % of its mid-window value from 0.30 V to 0.90 V (same deck, tt) and within 1.3 % at ss.
