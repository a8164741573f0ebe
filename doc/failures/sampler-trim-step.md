# cqc_sampler: trim step and window too wide

The first sizing of the clock delay trim gave steps of 86 to 106 ps and a window of 181 to 192 ps at tt, against the targets of 60 ps and 120 ps.
The weak trim stage (0.6 um PMOS) charged the 15 fF unit capacitor too slowly, and the 0.4 um window inverter did the same with its fixed 15 fF.
The trim PMOS was widened to 1 um and the window inverter to 0.8/1.6 um, keeping every capacitor.
The trim table of `benches/dev/sampler_window.sp` at tt (schematic) now gives a mean step of 60 ps and a window of 127 to 133 ps.
The step still spread with the gates, to 92 ps at ss and 37 ps at ff (model bench block runs in the sign-off run of CI at commit e4583eb), so the trim now charges its capacitors through a rhigh resistor from a 6 um PMOS, which gives 60 / 72 / 45 ps at tt / ss / ff (see the failure note on the window's spread).
