# cqc_vco_vi: converter noise sets the jitter

The jitter estimate is 52.2 ps rms at 384 MHz and 49.6 ps rms at 576 MHz against the limit of 15 ps, and the V-I converter alone gives 51.6 and 49.1 ps of it (`python3 -m cqc.noise`, tt, schematic, an estimate from simulated sensitivities and device noise).
The ring itself meets the plan, with -102.8 and -100.1 dBc/Hz at 1 MHz free-running and 7.2 and 6.6 ps after the loop.
Referred to vctrl, the converter's noise is 0.31 uV/sqrt(Hz) at 1 MHz and 0.22 uV/sqrt(Hz) at 10 MHz (576 MHz, band 11). With Kvco at 341 MHz/V this is -82.5 dBc/Hz at 1 MHz, and the loop passes it whole above its 1.5 MHz bandwidth.

The converter sets vbp for the four headers through a diode 15 times smaller than they are, so its small currents carry the noise of the whole ring's bias.
vctrl reaches vbp with a gain of only 0.1 V/V, because most of the current comes from the fixed and PTAT legs, which do not follow vctrl. Band 11 still runs at 471 MHz with vctrl at 0.30 V, against 574 MHz at vdd/2 (vco bench, tt).
No single device dominates. The PTAT mirror (M70), the vbp diode (M28, whose flicker noise is still as large as its thermal noise at 1 MHz), the summing mirror (M26, M27), R2 and the input mirror (M2) each add noise of the same order at vbp (`.noise` with device summary in `build/run/noise/dev/vi_debug.sp`, tt).

The fix belongs to the VCO and is not made yet, so the jitter rows stay open.
Beside the ring's 7.2 ps, the pump's 1.2 ps and the filter's 2.4 ps, the converter may add at most 12.9 ps, which needs its noise at vctrl about 12 dB lower from 1 to 20 MHz.
The means at hand are a larger share of the ring current through the converter (a smaller header-to-diode ratio), a larger share of that current set by vctrl, and longer mirror and diode devices against flicker noise.
