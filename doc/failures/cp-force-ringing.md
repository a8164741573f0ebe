# cqc_cp: force buffer rang at ff

With 32 um / 4 um mirror devices the forced step to vhi overshot to 1.01 V and rang at about 12 MHz for 0.4 us at ff (benches/dev/pump_force.sp, ff). Doubling the forced output ratio to 8x made the ringing last beyond 1 us.
The gate area on each mirror diode put its pole near 10 MHz, below the unity-gain frequency that C2 and the 10 kOhm filter resistor leave the forced loop.
The mirrors are now 16 um / 2 um (PMOS) and 8 um / 2 um (NMOS) at a 4x ratio. The same step settles without overshoot (same deck, ff), and cqc/benches/pump.py reports 1.10 us to 10 mV at ff.
