# cqc_pfd: complement skew at the falling edge

With 0.5/1 um pass gates in the complement paths, upb rose 11 ps before up fell, and dnb 11 ps before dn, at tt.
The pass gate and one inverter were faster than the two inverters of the true path.
Shrinking the pass gates to 0.3/0.6 um overshot (upb fell 13 ps late), so they were set to 0.4/0.8 um.
`benches/dev/pfd_reset.sp` at tt (schematic) now gives complement skews between -4.9 and +2.0 ps.
