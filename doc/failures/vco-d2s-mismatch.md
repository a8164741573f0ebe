# cqc_d2s: quadrature spacing of 4.74 degrees with mismatch

With the kit's mismatch models the buffer bench gave a worst spacing error of 4.74 degrees at 576 MHz against the 4 degree row (cqc/benches/buffer.py, tt, seed 7), and 2.64, 1.57, 1.56 and 3.59 degrees on seeds 1 to 4.
The ring taps cross near 0.4 V, where the NMOS half of the self-biased complementary pair is nearly off, so the buffer waited for the taps to approach the rails and took 306 ps (rising) and 321 ps (falling) from the crossing to the clock (benches/dev/vco_d2s_skew.sp with the previous cell, tt). A few percent of current mismatch in its minimum-length pair then gave 5 to 8 ps one-sigma of delay (same deck with the mismatch models, seeds 1 and 2).
The input stage is now a PMOS pair (3 um / 0.2 um, two fingers) with an NMOS mirror load and an always-on tail, followed by a small and a large inverter, so the delay is 194 ps (rising) and 189 ps (falling) with the ring's load unchanged (same deck, tt).
The buffer bench now gives 1.33, 1.13, 1.58, 1.77 and 1.79 degrees on seeds 7, 1, 2, 3 and 4 (tt). The eight buffers take 1.19 mW at tt against 0.37 mW before (cqc/benches/vco.py, tt, power_d2s_mw).
