# vco bench: common-mode start judged too early at ss

With the start-up runs shortened to 8 ns before the measurement, the ss bench reported start_cm_ok = 0 (cqc/benches/vco.py, ss, start deck).
From the common-mode state the ring first runs in a faster mode (301 MHz for band 0 at 0.30 V) and passes into its differential mode after about 10 ns, settling within 0.1 % of 200.5 MHz by 17 ns (a 30 ns run of the same point, ss).
The bench now waits 20 ns before it measures the common-mode starts, and the ss bench passes.

The point restarted after pd had the same fault at the ss_bcs crossing (ss devices, bcs passives, 1.14 V, 125 C). Its first crossing came 8.7 ns after pd was released, and with 5 ns of wait the run ended before the second, so the bench stopped with an error (cqc/benches/vco.py, ss_bcs, start deck). The point now waits 15 ns after release, and a point without two crossings counts as not started rather than as an error.
