# PFD and pump near lock

The PFD (`cqc_pfd`) is a tri-state detector built from two kit flip-flops (sg13g2_dfrbp_1), clocked by ref and fb.
When both are set, an AND gate, the kit delay cell sg13g2_dlygate4sd2_1 and a NOR gate with pd clear them together.
Each flip-flop drives its pump switch through two inverters and the complement through a pass gate and one inverter, so that both switches of a steering pair change within a few picoseconds (failure note on the complement skew of the PFD).
The pump (`cqc_cp`) steers its up and down currents either into vctrl or into a dump node held at vctrl, so its current sources stay on between pulses.

## 1 Reset pulse and static offset

At zero phase error both up and dn are asserted for one pass around the reset loop.
The delay cell adds about 160 ps to that pass at tt, and the flip-flops' reset-to-output path and the output inverters make up the rest.
Both pump currents flow during the overlap, so the small difference between them gives a net charge at zero error.
The loop then locks where that charge is cancelled, which is a static phase offset of fb behind ref.
It grows with the overlap and is largest at the slow corners.

## 2 Testbench

The bench `python3 -m cqc.benches.pfd` simulates the bias, the PFD and the pump on transistors from their schematics.
The pump runs at trim 7 in the 576 MHz mode, and vctrl is held at vdd/2 by a bench source.
The ref and fb sources have 100 ps edges and 50 ohm outputs, and each feeds a kit buffer (sg13g2_buf_2) with 10 fF of wire at the PFD.
One transient holds ten reference cycles at 48 MHz, and fb lags ref by a different amount in each (0, 0, 5, -5, 10, -10, 20, -20, 50 and -50 ps).
The first cycle only moves the circuit away from its operating point, and the second is the zero that the others are compared with.

A current-controlled source copies the current into the vctrl source onto 1 fF, so the simulator integrates the charge by its own rule.
Each cycle's charge is read over one period from 1 ns before its ref edge.
A 100 ps step limit with the default tolerances put the charges at 5 ps off by more than 0.1 fC, which is as large as the signal.
The bench therefore runs with a 1 ns step limit, trtol=1 and reltol=1e-4, which at tt gives the gain within 1.1 % and the static offset within 0.1 ps of a run with a 5 ps step limit, for 19 s of CPU instead of 101 s.

The bench prints the figures below.

| figure                 | meaning                                                                  |
|------------------------|--------------------------------------------------------------------------|
| pfd_charge_X_fc        | net charge into vctrl in the cycle where fb lags by X ps (m for a lead)  |
| pfd_pulse_ps           | shorter of the up and dn pulses at zero error                            |
| pfd_gain_ua            | charge per lag between the cycles at +50 and -50 ps                      |
| pfd_near_zero_pct      | charge per lag between +5 and -5 ps, as a share of that gain             |
| pfd_static_offset_ps   | fb lag at which the net charge is zero, from the zero cycle and the gain |
| pfd_dead_zone_ps       | largest lag of the sweep that is not followed (section 3)                |
| cpu_s                  | CPU of the ngspice run                                                   |

## 3 Dead zone row

A lag is followed when its charge, taken from the zero cycle's charge, has the sign of the lag and at least half of the gain times the lag.
The dead zone is the largest lag of the sweep that is not followed, and 0 when every lag is followed, so its resolution is the 5 ps of the smallest lag.
A negative gain fails every lag, and the dead zone then reads 50 ps.
Inside a dead zone the phase can drift with nothing to pull it back, so the project row pfd_dead_zone holds it to at most 10 ps, a tenth of the 100 ps lock bound, at every corner.

## 4 Results

The following table gives the figures on the schematics at the sign-off corners, from `signoff sim signoff/customquadclock.toml pfd --corner C` at each corner C.

| figure                       | tt     | ss     | ff     |
|------------------------------|--------|--------|--------|
| pulse at zero error (ps)     | 575    | 812    | 418    |
| gain (uA)                    | 21.9   | 19.0   | 25.0   |
| gain at +-5 ps (% of gain)   | 103.9  | 101.1  | 103.4  |
| static offset (ps)           | 17.3   | 31.3   | 6.2    |
| dead zone (ps)               | 0      | 0      | 0      |
| CPU (s)                      | 19.1   | 19.2   | 21.9   |

The gain lies 3 to 6 % above the pump's DC current at trim 7 (20.9, 18.0 and 24.2 uA from `cqc.benches.pump`), and the cause of that difference has not been looked into.

The bench was also run once at the crossings of the corner ranges (`python3 -m cqc.benches.pfd --corner C`), with the results below.

| figure                       | ss_cold | ff_hot | ss_bcs | ff_wcs |
|------------------------------|---------|--------|--------|--------|
| pulse at zero error (ps)     | 767     | 546    | 812    | 418    |
| gain (uA)                    | 19.2    | 22.6   | 23.0   | 20.6   |
| gain at +-5 ps (% of gain)   | 108.9   | 102.7  | 103.4  | 102.7  |
| static offset (ps)           | 29.5    | 12.6   | 35.4   | 1.4    |
| dead zone (ps)               | 0       | 0      | 0      | 0      |

## 5 Fault

The fault pfd-inputs-crossed swaps the clock labels of the two flip-flops, so that up follows fb and dn follows ref, which turns the loop's feedback positive.
On a patched copy the bench gives a gain of -21.9, -19.0 and -25.0 uA and a dead zone of 50 ps at tt, ss and ff, so pfd_dead_zone fails at every corner.

Dropping the delay cell was tried first and is not a fault entry, because no figure of the bench catches it.
On a copy without the cell, `python3 -m cqc.benches.pfd` gives a pulse of 414 ps at tt and 301 ps at ff at zero error.
The dead zone stays 0 ps at both corners, and the gain at +-5 ps is 103 % of the gain.
The delay cell is therefore margin on the pulse width rather than what keeps the dead zone away.
