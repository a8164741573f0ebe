# vco bench: clock edges between time points moved the period by 1 %

At ff the band table showed steps of 3.68 % and then 5.92 % around band 5, where the neighbours were near 5 % (cqc/benches/vco.py, ff, band deck of the fourth attempt in VCO band steps and drift).
The period was measured at clk0, whose 30 ps edges fall between time points of up to 40 ps. A longer run of the same point with the same maximum step put the first crossing after 3 ns at 3.010 ns, where the band deck had put it at 2.964 ns, before the start of its window, and the two periods differed by 1.2 %.
The bench now measures the period where stage 0's two outputs cross, which are smooth at every corner. The steps of the same design at ff then lie between 4.9 and 5.3 % with no step out of line (same bench, ff).
