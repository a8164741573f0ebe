# cqc_cp: up current drooped at the top trim codes

At trim code 15 in the 576 MHz mode the up current fell as vctrl approached vdd - 0.30 V, while the down current held.
At ss it was 3.9 % below its mid-window value at 0.84 V, so up and down differed by 4.6 % there (benches/dev/pump_trim_window.sp, ss, schematic), and at the ss_bcs crossing by 7.6 %.
The up sources carried 1.6 times the nominal current through 4 um / 4 um units and a single 2 um steering switch, which dropped 63 mV, so the sources left saturation at 0.23 V across them.
The up units (and the up diode and force-buffer tails on pbias) are now 8 um / 4 um, and the four steering switches are 6 um wide.
At code 15 up and down now differ by at most 1.85 % over 0.30 V to vdd - 0.30 V at tt, ss and ff (1.85 % at ss and 0.30 V), and by at most 1.58 % at vdd - 0.30 V at the crossings (same deck, run folders pump-window-CORNER).
The low end of the window got worse with this revision, because the wider up units raise the up current at low vctrl.
At 0.30 V codes 0 and 7 now differ by 1.6 to 2.3 % at tt, ss and ff (code 7 was at 1.06 to 1.47 % before) and by up to 2.6 % at ff_wcs, and code 15 by 2.7 % at ff_hot, where the down cascodes also run short of headroom at 125 C.
At ss_cold the deck's operating point fell back to a transient one and gave 3.2 % for code 7 at 0.30 V, while a DC sweep of vctrl gives 1.24 %.
This is left open (pending row pump_window_low_end).
