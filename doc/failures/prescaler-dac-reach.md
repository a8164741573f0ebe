# cqc_prescaler: DAC reach short at the crossings

At ff, 1.14 V and 125 C the first cut centred at current code 14 with the largest cap code, and the 384 MHz lock range was 4 % on its low side (prescaler bench, ff_hot, schematic).
Its free-running frequency with injection held, at mode 1, code 64 and cap code 0, spread from 260 MHz (ss_cold) through 360 MHz (tt) to 553 MHz (ff_hot), a ratio of 2.13 (free-running sweeps of the first cut at every corner and crossing, schematic).
The capacitor DAC moved the frequency by only 1.21 end to end, and the mode capacitor took its share of the node in mode 0, so the DAC reached even less there.
Most of the spread comes from the bias current, which rises with temperature and falls with the resistor corner, and the prescaler has to absorb it.

Mode now scales every DAC current instead of switching a capacitor, because the reference diode takes 20 more units in mode 0 (currents times 0.55).
The capacitor DAC then has the whole node in both modes.
It is binary, 23 fF and 46 fF on 24 fF fixed per node, and spans 2.3 in frequency with steps of 1.4, 1.3 and 1.2, the largest step at the slow end where the current DAC reaches furthest.
The fixed current is 62 units of 0.83 uA, which keeps the LSB between 0.5 and 0.8 % of frequency at the centred codes of every corner and crossing but ss_bcs, where the DAC compresses (see the note on header headroom).
At ff_hot the 384 MHz centre then lies at cap code 3, current code 54, with 16 % on the smaller side, and the slowest crossing (ss_cold) centres at cap code 0 (prescaler bench, ff_hot and ss_cold, schematic).
