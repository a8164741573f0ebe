# cqc_sampler: slip script stopped on a too-small timestep at ff_hot

With the extracted prescaler, benches/dev/sampler_slip.py stopped at ff_hot in the 384 MHz mode at the undetuned input, 180 ns into the 200 ns run, with ngspice reporting a too-small timestep and trouble at node pd.
The run with the ring started apart stopped at the same time, so the cause lies in the transient and not in the operating point.
At ff in the 576 MHz mode at +3 %, at ff_hot in the 384 MHz mode at -13 % and at ss_bcs in the 384 MHz mode at -18 % the plain start stopped in the same way and the ring's start rescued it.
The same deck ran through under Gear's method (run folder `crossings-slip-ff_hot-gear`, 88 s of CPU), so the script's start ladder now ends with the ring started apart under Gear's method, and it prints every step that failed.
