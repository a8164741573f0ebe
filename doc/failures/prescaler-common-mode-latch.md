# cqc_prescaler: ring held in the common-mode state

With the cross-coupled latch devices at half the width of the input devices (0.5 um against 1 um), the ring's operating point had stage A high on both sides and stage B low, and it stayed there with injection running (a first deck of the full cell with ideal injection, tt).
In that state each latch NMOS lost to the input PMOS on the same node, so nothing pulled the pair apart.
The latch devices are now as wide as the input devices (1 um), which makes that state unstable.
Started in it with .ic, the ring locked to 576 MHz within 45 ns with an output period ratio of 0.99997 over 20 cycles (benches/dev/prescaler_common_mode.sp, tt, revision before the DAC and capacitor resizing).
The final schematic gives start_cm_ok = 1 from the same state at tt and ss (cqc/benches/prescaler.py).
