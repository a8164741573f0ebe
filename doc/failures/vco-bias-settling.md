# cqc_vco: slow frequency settling after start

Each run's period was still moving 0.6 % after 8 ns and took about 20 ns to settle within 0.1 % (benches/dev/vco_duty.sp, tt, header 80 um / 0.5 um).
The first edges of the ring kick vbp through the gate-drain capacitance of the four headers, and the V-I diode recovered it with a time constant near 3 ns.
A bottom-plate switch also let each disconnected band capacitor swing below ground and recharge through its own switch, so its plate drifted for tens of nanoseconds.
The headers are now 40 um / 0.26 um with the V-I diode at a quarter of their ratio, and the band capacitors hang on transmission gates from the ring nodes to ground.
The period now settles within 0.1 % in 4 ns (same deck, tt), and the vco bench measures from 4 ns on.
