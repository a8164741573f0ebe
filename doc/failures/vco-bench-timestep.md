# vco bench: timestep too small at ff

The vco bench stopped at ff on its first point, band 0 at vctrl = 0.30 V, with "Timestep too small" at 9.73 ns and node ivco named (cqc/benches/vco.py, ff, bands deck).
The run's maximum step was sized from the expected period alone, 118 ps for this slowest point, while the D2S outputs switch in about 30 ps at ff.
The trapezoidal rule then rang step to step on the models' internal gate nodes and on the unloaded inverter outputs until Newton failed; the same point ran clean with a 50 ps or 20 ps maximum step, or with Gear integration, and still failed without the rshunt option.
The bench now holds every step under 40 ps as well as under the period share (EDGE_STEP), and the ff bench runs through.
