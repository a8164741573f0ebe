# cqc_sampler: slip detector sampling next to a bypass edge

The first slip detector clocked its flip-flop from the prescaler output through one kit delay gate (sg13g2_dlygate4sd1_1).
At tt it sampled bypass 438 ps after a bypass edge at 576 MHz and 645 ps after one at 384 MHz, out of 1736 and 2604 ps between edges (benches/dev/sampler_slip.py, tt, schematic, prescaler revision before the mode-scaled DAC).
Moved by a quarter of the VCO period, as the locked phase moves at a lock edge, that left 40 ps and 4 ps, less than the flip-flop's setup time.
A second delay gate (sg13g2_dlygate4sd3_1) now follows the first, which adds about 350 ps at tt, and the sampling instant lies near the middle between bypass edges in the 576 MHz mode and 310 ps late of it in the 384 MHz mode.
One fixed delay cannot centre both modes, because the space between bypass edges scales with the period while the delays do not, so the delay balances the worst lock edge of the two modes.
