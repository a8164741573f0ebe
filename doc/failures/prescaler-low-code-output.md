# cqc_prescaler: output still at the lowest current code

At ff_wcs (ff, 1.26 V, -40 C, passives wcs), mode 0, current code 0 and cap code 1 with injection held, the ring ran on about 0.62 V of vring and its nodes swung from 0 to 0.62 V.
The first output inverter, equal 0.5 um devices on vdd, then pulled out_b down only to 0.64 V, so out did not toggle and the monitor would count nothing (prescaler bench, ff_wcs, schematic).
The first cut's free-running sweep at ff_wcs showed the same still output at cap codes 1 and 2, and the bench's low-code check at the largest cap code alone had missed it.
The first output inverter is now skewed, 1.6 um NMOS against 0.4 um PMOS (and the dummy on an alike), which puts its threshold near 0.45 V.
At the same point out_b then reaches 0.03 V and out toggles at 112 MHz (development session of the prescaler bench, ff_wcs).
The bench's low-code check now runs code 0 at every cap code in mode 0.
