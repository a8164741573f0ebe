# cqc_prescaler: locked phase crept for 500 ns

The current DAC first passed the bias to each bit's mirror gates through an NMOS alone. At mode 0, code 64, cap code 1 and 384 MHz, the locked phase of out moved by 170 ps between 50 ns and 700 ns, so a 300 ns point could not be judged (Point runs of cqc/benches/prescaler.py, tt).
With its source near 0.75 V and body effect, the NMOS pass sat in subthreshold, and the mirror gates recovered from ring kickback through megohms.
Each bit now has a PMOS pass in parallel (a transmission gate, bit complement from a local inverter), and off capacitor plates have a weak pull-up to vring, so no node is left floating.
The same point then settled to within 5 ps in 30 ns (same bench, tt, revision before the DAC and capacitor resizing).
