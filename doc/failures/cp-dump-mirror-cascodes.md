# cqc_cp: dump buffer 2 mV below vctrl

In normal operation the dump buffer held dump 0.42 mV below vctrl at tt, 1.82 mV at ss, 1.99 mV at ss_bcs and 1.38 mV at ff_hot (`python3 benches/dev/pfd_offset.py sides` on a copy of commit 867d8a3, schematic).
That offset moves the steering switches' common nodes at every switching and was worth up to 7 ps of the PFD's static offset.

Cause: the diodes of the two NMOS mirrors (M68, M69) sat under cascodes on ncas whose drains were the diodes' own gates, so the cascodes ran in triode and the diodes at 0.14 to 0.24 V, while the outputs' cascodes (M71, M122) on the same ncas held their mirrors at 0.29 to 0.42 V (development deck, before the fix).
A bias of the sink diode's voltage plus 0.17 V on the output cascodes, from an ideal source, brought the offset within 0.34 mV at tt, ss, ss_bcs, ff_hot and ss_cold (development deck, before the fix).

Fix: M68 and M69 are plain diodes, and the output cascodes take mcas, a diode of M71's current density stacked on one of M68's, fed by a PMOS mirror of a half-size copy of M68, so mcas follows the sink current in normal operation and under force.
M122 is 8 um wide, which gave the least offset over the corners of the widths tried (6 to 12 um, development deck).
dump now sits within 0.63 mV of vctrl at every corner (`pfd_offset.py sides`, commit ddc485f), and the force levels' worst error is 2.5 to 4.1 mV against 2.9 to 4.8 mV before (pump page, section 2).
The same change let the trim-window deck at ss_cold find its operating point without the transient fallback.
