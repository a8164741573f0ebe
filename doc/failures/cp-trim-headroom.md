# cqc_cp: up current droops at the top trim codes

At trim code 15 in the 576 MHz mode the up current falls as vctrl approaches vdd - 0.30 V, while the down current holds.
At ss it is 3.9 % below its mid-window value at 0.84 V, so up and down differ by 4.6 % there, against 1.7 % at code 7 (benches/dev/pump_trim_window.sp, ss, schematic).
At tt and ff they differ by 2.7 % and 2.0 % at vdd - 0.30 V.
The up sources carry 1.6 times the nominal current at code 15 with the same PMOS mirror and head switches, so their drain runs out of headroom first.
The droop is not fixed yet. It affects only the top codes near the upper edge of the window, where the gain check puts ss parts (codes 12 to 14), and it changes the loop gain by less than the trim step.
