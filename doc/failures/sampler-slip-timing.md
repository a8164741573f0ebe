# cqc_sampler: slip detector sampling next to a bypass edge

The first slip detector clocked its flip-flop from the prescaler output through one kit delay gate (sg13g2_dlygate4sd1_1).
At tt it sampled bypass 438 ps after a bypass edge at 576 MHz and 645 ps after one at 384 MHz, out of 1736 and 2604 ps between edges (benches/dev/sampler_slip.py, tt, schematic, prescaler revision before the mode-scaled DAC).
Moved by a quarter of the VCO period, as the locked phase moves at a lock edge, that left 40 ps and 4 ps, less than the flip-flop's setup time.
Two gates in series (sg13g2_dlygate4sd1_1 and sg13g2_dlygate4sd3_1) then balanced the modes at tt, but with the prescaler's later revision they sampled 10 ps before the next bypass edge at the late lock edge at ss in the 576 MHz mode (same script, ss).
A single sg13g2_dlygate4sd3_1 (0.37 ns at tt, 0.51 ns at ss, 0.28 ns at ff) is now used, which leaves 143 to 147 ps at the worst lock edge of tt, ss and ff.
One fixed delay cannot centre both modes, because the space between bypass edges scales with the period while the delays do not, and the delay gates spread with the corner more than the prescaler's phase does.
The delay is therefore set where the early lock edge at tt and ff and the late lock edge at ss have equal margin. The figures follow the prescaler's locked phase, so they must be rerun when the prescaler changes.
With the prescaler's later revision and the sampler's tap replica (the tap's load is now one inverter), the same script at tt leaves 86 ps at the early lock edge in the 384 MHz mode and 139 ps in the 576 MHz mode, with the slip flip-flop's clock unchanged. The ss and ff corners were not rerun.
That estimate moves the point by a quarter of the VCO period, far more than the prescaler's locked phase moves across its lock range. Runs 2 % inside the lock edges of the extracted prescaler leave at least 359 ps on the early side at tt, ss, ff and the four crossings (Small blocks at the crossings of the corner ranges, section 11).
