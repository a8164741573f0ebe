# cqc_bias: pump reference read as on in power-down

The bias start-up deck read 4.86 uA (ff_wcs) and -1.01 uA (ss_bcs) into the pump reference's stand-in 1.9 us into pd, while the operating point with pd set drew at most 0.9 uW (benches/dev/bias_startup.sp and bias_op.sp).
The devices of the same transient all carried under 1 nA there. The stand-in's gate current alternated between +12 and -12 uA from one time step to the next, because the trapezoidal rule rang on its gate charge while its node crept up on leakage. The bias itself was off.

The deck now integrates with Gear's method. It reads 0.2 nA at ff_wcs and 21 nA at ss_bcs, and the currents after pd equal those after the supply ramp (same deck, tt and the four crossings).
No circuit was changed for this fault.
