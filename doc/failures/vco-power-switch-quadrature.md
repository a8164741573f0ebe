# cqc_vco_stage: the power switch between headers and vring cost quadrature

The split header needs the ring cut from its headers in power-down, because the fixed header's gate holds its charge through standby.
The first version put a 24 um / 0.13 um PMOS switch in each stage between the headers' drains and vring.

With it the buffer bench's quadrature error at ss reached 4.19 degrees in sample 7 of 20, against the specification's 4 degrees (`signoff sim signoff/customquadclock.toml buffer --corner ss`, development run at commit 50538d2), where the converter before it gave at most 2.82 degrees.
The switch's resistance separated vring from the headers' drain capacitance, so each stage's supply followed its own switching current. At the same gate voltages the ring ran at 382 MHz with the switch at the drains and at 327.4 MHz with it at the sources (band 4 at 0.607 V, tt), part of which is the source switch's drop.

The switch now sits at the headers' sources (96 um / 0.13 um, about 10 mV at the largest stage current), so vring keeps the headers' drain capacitance as before.
The quadrature error is then 3.18, 3.86 and 2.97 degrees at tt, ss and ff and the duty error at most 1.82 %, over 20 samples in both modes (the same bench on the revision with the switch moved).
That is still 1.0 degree more than before the converter changed at ss, and the cause of the remaining difference is not found.
The switch's drop costs about 5 % of the headers' current, which the fixed legs were placed again to make up.
