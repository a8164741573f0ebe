# cqc_prescaler: current DAC compressed at ss_bcs

At ss_bcs (ss, 1.14 V, 125 C, passives bcs) the free-running frequency flattens at the upper codes.
In mode 1 at cap code 2 it rises only from 307 to 323 MHz between codes 64 and 96, and the current DAC's step at the centred code falls to 0.45 % in mode 0 and about 0.15 % in mode 1 (prescaler bench, ss_bcs, schematic, before the output-stage change).
The ring then needs about 1.03 V of vring at code 64 and 1.07 V at code 127 (development session, mode 1, cap code 1), which leaves the 1 um by 1 um header devices 0.07 to 0.11 V, and they leave saturation.
The bcs resistor raises the bias current, and the slow hot devices need the most voltage for it, so this crossing is the worst case.

Lock and centring still hold there (20 and 22 % on the smaller side), but tracking moves the phase in smaller steps and the DAC reaches less of the temperature drift above the centred code.
This is not mended yet.
The candidate fix lowers the headroom the header needs, with wider header and reference devices at the same ratios (half the saturation voltage at twice the width), or wider ring devices so the ring runs the same current at a lower vring, and both move the centred codes at every corner, so they need the full set of corners and crossings again.
