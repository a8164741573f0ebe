# cqc_vco_vi: the lifted diode recovered slowly

The split-header converter lifts the controlled diode's drain 0.25 V above its gate through a 37 kOhm rppd resistor carrying a 9 uA sink, so that the transconductor stays out of triode at the top of the control window.
Its first version had nothing across that resistor.

The first model bench on it stopped in the jitter estimate with "the kicks do not lie inside the edges of the reference run" (`signoff sim signoff/customquadclock.toml model --corner tt`, schematics with the extracted prescaler).
The reference run at the 384 MHz lock setting ran at 372.4 MHz instead of 384 MHz, so its 83 ns held fewer cycles than the kicks need.

The cause is the diode's large-signal recovery.
When the ring starts, the controlled headers' gate-drain capacitance pulls vbc down by about 18 mV, which turns the diode on harder and raises its drain toward vdd, close to triode.
vbc then recovers only through the lift resistor into its own 5 pF of gate capacitance, a time constant near 185 ns, and the controlled header current fell from 45.0 to 41.4 uA over the first 80 ns (a copy of the estimate's reference deck with the node voltages traced).
The vco bench reads each frequency in the first cycle after 3 ns, during that recovery, so its band curves and the model's lock points were about 3 % fast against the settled ring.
The small-signal AC response hid it, since the diode stays saturated for small steps.

A 10 pF cap_cmim across the lift resistor keeps the diode connected for anything faster than 0.4 MHz, while the resistor still sets the lift at DC.
With it vbc is back within 2 mV in 5 ns, the ring's frequency over 19 cycles after 3 ns stays within 0.4 % of its settled value, and the estimate's reference run lands at 382.2 MHz for a 384 MHz lock point (model bench at commit 50538d2).
The control path's lag fell from 6.2 ns to 2.0 ns at the same time, and the fixed legs were placed again on the settled band curves.
