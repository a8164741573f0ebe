# cqc_d2s: rise and fall delays differed by 34 ps

With an output inverter of 2 um NMOS and 2.5 um PMOS, clk0 rose 295 ps and fell 330 ps after the crossings of the ring's tap, which moves the duty by about 2 % at 576 MHz (benches/dev/vco_duty.sp, tt, ring of that revision).
The self-biased pair pulls its output node down faster than it pulls it up.
The output inverter is now 2.6 um NMOS and 2.2 um PMOS. With the final ring the delays are 316 ps and 329 ps, and clk0 has 50.7 % duty at 541 MHz (same deck, tt, band 10).
