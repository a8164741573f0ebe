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

The capacitor fixed the band curves but not the loop.
On the revision with it, the loop bench's transistor runs corrected 24 % more than the model at tt and 53 % more at ff after the 300 ps step, and model_agreement reached 22.4 % at tt and 44.2 % at ff against its limit of 20 % (`signoff sim signoff/customquadclock.toml loop`, development runs at commit cd82d5a).
The VCO alone showed why: after its start, the lift's voltage across the capacitor relaxed with the resistor and capacitor's 370 ns, which moved the diode's and the transconductor's drain voltage, so the free-running frequency fell by 1 MHz over 350 ns at ff (0.26 %) and its response to a 5 mV step of vctrl shrank from 258 to 185 MHz/V over the same time (development deck of the vco bench's circuit, ff, band 0 at 0.66 V).
The loop bench's judged runs start from pre-runs of about 100 ns, so that drift fell inside the ten judged cycles and read as extra correction.

The lift was therefore removed. The diode is 240 um / 1 um, wide enough that its gate stays within about 0.5 V of vdd, which leaves the transconductor 0.15 V of drain voltage at the top of the window at every corner, and the leg switches sit below the degeneration resistors, where they need no headroom.
Without the lift the same deck drifts by 0.02 % over 440 ns at tt, and the step response at ff stays at 272 to 280 MHz/V from 20 ns to 355 ns after the step.
