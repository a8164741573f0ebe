# PFD and pump near lock

The PFD (`cqc_pfd`) is a tri-state detector built from two static edge-set flip-flops of its own, one clocked by ref for up and one by fb for dn, with a shared reset.
It drives the current-steering pump (`cqc_cp`, described in the pump page), which steers each of its always-on currents either into vctrl or into a dump node held at vctrl by a buffer.
At zero phase error both sides are on for one short reset pulse, and the charge that pulse leaves on vctrl sets the loop's static phase offset.

## 1 Design

The following table gives the PFD's ports.

| port     | direction | function                                                        |
|----------|-----------|-----------------------------------------------------------------|
| vdd, vss | supply    | 1.2 V core supply                                               |
| pd       | in        | holds up and dn low while high, with no static current          |
| ref      | in        | reference, sets up on its rising edge                           |
| fb       | in        | feedback, sets dn on its rising edge                            |
| up, upb  | out       | the pump's PMOS steering pair (upb low steers into vctrl)       |
| dn, dnb  | out       | the pump's NMOS steering pair (dn high steers into vctrl)       |

Each side has one input inverter (0.6 / 1.0 um), which is the only load on ref or fb.
An arm latch, stored low on armb, is armed while the clock is low and cleared while both sides are set or under pd.
The state node q is set by three PMOS in series (clock edge, armed, no reset) and cleared by one NMOS on the reset line rst.
Weak keepers (0.15 um / 0.4 um) hold armb and q between edges, so a side can stay set for the whole 20.8 ns period, as it does during acquisition.
The reset state is stored as q low, so the operating point comes up with up and dn low (failure note on the PFD's power-up state).

The reset is a NAND of the two q nodes (both_n), four inverters and a second NAND with pd inverted (rst).
When both sides are set, both_n falls and at once disarms both arm latches, and rst follows after the four inverters and clears q on both sides.
The set stacks are then held off by their disarmed latches until each clock falls again, so a clock that is still high cannot set its side a second time.
Under pd, rst stays high and both latches stay disarmed, which holds up and dn low with static CMOS only.

Each side drives its pair through two equal chains, up from q and upb from qn (q inverted by a 0.8 / 1.6 um inverter, so that qn follows q closely).
Each chain is a 0.5 / 1.0 um inverter and a 2 / 4 um inverter into one 12 um pump switch and 3 fF of wire.
The two middle nodes are cross-coupled by 0.4 / 0.8 um inverters, which makes each complement cross its true output at the same time at both edges.
The final inverters rise slower than they fall, so each complement overlaps its true output by the same 2 to 13 ps at the rising and the falling edge, which leaves the pump's charge alone (section 3).

## 2 Reset pulse and input load

The following table gives the pulse at zero error, the shorter of up and dn at vdd/2, from the pfd bench (section 6) on the schematics of commit ddc485f, against the kit flip-flops with the delay cell before it (commit 867d8a3).

| corner  | pulse, ddc485f (ps) | pulse, 867d8a3 (ps) |
|---------|---------------------|---------------------|
| tt      | 331                 | 574                 |
| ss      | 467                 | 811                 |
| ff      | 239                 | 418                 |
| ss_cold | 450                 | 767                 |
| ff_hot  | 305                 | 545                 |
| ss_bcs  | 466                 | 811                 |
| ff_wcs  | 239                 | 418                 |

The length of the pulse is set by the pump rather than by the dead zone.
The pump's up side settles slowly after each switching (section 3), and a pulse that ends before it has settled leaves charge behind on the dump side.
The following table gives the pfd bench's figures with the reset delay rebuilt as 2, 6 and 8 inverters, from `python3 benches/dev/pfd_offset.py stages --stages N --corner C` at commit ddc485f (schematic), with the 4 inverters of the design from the pfd bench.

| inverters | pulse tt / ss / ss_cold (ps) | static offset tt / ss / ss_cold (ps) |
|-----------|------------------------------|--------------------------------------|
| 2         | 278 / 390 / 374              | 1.90 / 2.22 / -1.59                  |
| 4         | 331 / 467 / 450              | 0.78 / 0.82 / -2.73                  |
| 6         | 385 / 543 / 525              | 0.28 / 0.21 / -3.20                  |
| 8         | 438 / 620 / 600              | -0.03 / -0.10 / -3.33                |

Every count keeps the dead zone at 0 ps and the gain at +-5 ps within 98 to 101 % of the gain at +-50 ps.
From 4 to 8 inverters the offset moves by at most 0.9 ps, and from 4 to 2 by up to 1.4 ps, which is the unsettled part of the up side reaching into the pulse.
Four inverters are therefore the shortest delay that stays within 1 ps of the long-pulse offset at every one of these corners, ss_cold being where the pump settles slowest.
The jitter estimate's pump term follows the pulse, and its own reset-pulse deck (`cqc.noise.reset_pulse`, called alone at commit ddc485f, outside the model bench) gives 333, 468 and 241 ps at tt, ss and ff.
The model bench itself was not run with the new PFD.

The following table gives the charge drawn by one clock input over one 50 ps edge, divided by vdd, against the clock pin of a kit sg13g2_dfrbp_1 in the same deck, from `python3 -m cqc.run benches/dev/pfd_input_cap.sp --corner C --dir build/run/pfd_input_cap/C` at commit ddc485f (schematic).

| figure                                   | tt   | ss   | ff   |
|------------------------------------------|------|------|------|
| ref input, rising and falling (fF)       | 3.21 | 3.06 | 3.38 |
| kit flip-flop clock pin (fF)             | 3.75 | 3.57 | 3.94 |

Each clock input loads its driver with 0.86 of a kit flip-flop clock pin, and fb is the same circuit as ref.

## 3 Static offset and its cause

Before this revision the bench gave a static offset of 5.9, 22.2 and -7.0 ps at tt, ss and ff, which hardly changed with the overlap.
The causes were found with `benches/dev/pfd_offset.py`, which splits the pump's charge into the two sides by a zero-volt source in each steering switch's vctrl leg, can hold dump at vdd/2 with a source, and can drive the pump from ideal complementary ramps instead of the PFD.
Below, T is a copy of commit 867d8a3 with its netlists built by `make netlist`, and the script is run from this tree.
The following table splits the offset at commit 867d8a3 into its parts, from `python3 benches/dev/pfd_offset.py sides --tree T --corner C`, with and without `--tie-dump` (script of commit ddc485f, schematic).

| part of the static offset (ps)                          | tt   | ss    | ff    |
|---------------------------------------------------------|------|-------|-------|
| up and dn charge unequal at equal pulses (dump held)    | 7.1  | 18.5  | -3.2  |
| up current 0.4 to 0.9 % above dn over the overlap       | -2.8 | -3.2  | -3.4  |
| dump 0.42, 1.82 mV below and 0.13 mV above vctrl        | 1.6  | 6.8   | -0.5  |
| total, as the pfd bench                                 | 5.9  | 22.2  | -7.0  |

The largest part was that the two sides did not deliver the charge of their pulses.
With dump held, the up side delivered its current for 11.1, 14.5 and 7.3 ps less than its pulse at vdd/2 at tt, ss and ff, and the dn side for 5.3 ps less, 3.6 ps more and 12.4 ps less.
Two effects of the pump's PMOS steering pair, tested one at a time on ideal drives, account for it.

1. The PMOS switches have their sources on pdrain, about 0.65 V, and their bulk on vdd, so with the gate at 0 V they are on by only about 0.15 V.
   A switch turns off at the foot of its gate's rising edge and on only at the end of the other gate's falling edge, so at each switching both are off for part of the edge and the up sources' current charges pdrain.
   On ideal drives with dump held, delaying up or upb alone by 20 ps moved the up charge by 70 to 82 % of the shift at tt, ss and ff, while the same shifts of dn or dnb moved the dn charge by 1 to 38 %, because the down sources sit under cascodes and their node follows the crossing (`python3 benches/dev/pfd_offset.py shifts --tie-dump --tree T --corner C`, commit 2731e94).
   The up pulse was therefore timed by the feet of the up and upb rising edges, which the old drivers (the complement through a pass gate) did not align.
2. pdrain carries the drains of twelve 8 um / 4 um up sources without cascodes, 82 fF, which releases the stored charge through the weakly-on switch with 293 ps at tt and 404 ps at ss (small-signal, `python3 benches/dev/pfd_offset.py node --tree T --corner C`, commit 2731e94).
   The release after the turn-on belongs to vctrl, and what is left when the pulse ends goes to dump, so short pulses lose up charge.
   On ideal drives with 75 ps ramps and dump held, the charge lay 0.215, 0.094 and 0.038 fC below the long-pulse line at 300, 400 and 500 ps at tt, which is why shortening the pulse made the offset worse (`python3 benches/dev/pfd_offset.py widths --tie-dump --tree T --corner C`, script of commit ddc485f).

The dump buffer's offset is the next part: each switching moves pdrain and ndrain by the dump-to-vctrl difference, and that charge, about 70 to 85 fF times the offset, goes into vctrl once a cycle.
The buffer's offset came from its NMOS mirrors, whose diodes sat under cascodes on ncas that were in triode, so the diodes ran at 0.14 to 0.24 V while their outputs' cascodes held the outputs at 0.29 to 0.42 V (failure note on the dump buffer's mirror cascodes).
The pump's current mismatch over the overlap, the part that the overlap was expected to set, is the smallest of the three.
Charge injection and clock feedthrough of the switches nearly cancel over a pulse: on ideal drives with equal rising and falling edges and dump held, the line through the 800 and 1200 ps pulses meets zero width within 0.05 fC at tt, ss and ss_cold, and its slope is the current mismatch.

The design removes the causes as follows.

- The PFD drives each pair from q and qn through equal chains with cross-coupled middle nodes, so the rising feet of up and upb, and the edges of dn and dnb, come in matched pairs at both switchings (section 1).
- The up sources are drawn as two fingers, which shares their drains, and the steering switches are 12 um wide on both sides, which lets pdrain settle within the pulse and gives the NMOS pair the same injection as the PMOS pair.
  pdrain then has 73 fF and settles with 234 ps at tt and 335 ps at ss (small-signal, `pfd_offset.py node`, commit 2731e94).
  On ideal drives with dump held, the charge lies 0.008 fC below the line at 300 ps at tt, 0.039 fC at 400 ps at ss and 0.070 fC at 400 ps at ss_cold, against 0.215, 0.155 and 0.151 fC before.
- The dump buffer's mirror diodes are plain diodes, and its output cascodes take a bias (mcas) from a copy of the sink diode's current, so that each output runs at the drain voltage of its diode and dump sits within 0.63 mV of vctrl at every corner (pump page, section 2).

With dump held at vdd/2 the bench's offset is -0.62, -1.78, -0.40, -4.17, -0.26, -2.11 and -0.01 ps at tt, ss, ff, ss_cold, ff_hot, ss_bcs and ff_wcs (`pfd_offset.py sides --tie-dump`, commit ddc485f), which is what remains of the pump's switching and current mismatch.
The dump buffer then adds its part, for dump 0.31, 0.53, 0.06, 0.49 mV below, 0.51 mV above, 0.63 mV below and 0.00 mV from vctrl at the same corners, and the bench gives the offsets of section 6.

## 4 Testbench

The bench `python3 -m cqc.benches.pfd` simulates the bias, the PFD and the pump on transistors from their schematics.
The pump runs at trim 7 in the 576 MHz mode, and vctrl is held at vdd/2 by a bench source.
The ref and fb sources have 100 ps edges and 50 ohm outputs, and each feeds a kit buffer (sg13g2_buf_2) with 10 fF of wire, then one of the core's two receivers (`cqc_refbuf`, Reference receiver), whose outputs clock the PFD as in the core.
One transient holds ten reference cycles at 48 MHz, and fb lags ref by a different amount in each (0, 0, 5, -5, 10, -10, 20, -20, 50 and -50 ps).
The first cycle only moves the circuit away from its operating point, and the second is the zero that the others are compared with.

A current-controlled source copies the current into the vctrl source onto 1 fF, so the simulator integrates the charge by its own rule.
Each cycle's charge is read over one period from 1 ns before its ref edge.
A 100 ps step limit with the default tolerances put the charges at 5 ps off by more than 0.1 fC, which is as large as the signal.
The bench therefore runs with a 1 ns step limit, trtol=1 and reltol=1e-4.
With the PFD and pump of commit ddc485f, a 5 ps step limit moved the static offset by 0.04 to 0.06 ps and the gain by at most 0.3 % at tt, ss and ff_hot (development runs of the same deck).

The bench prints the figures below.

| figure                 | meaning                                                                  |
|------------------------|--------------------------------------------------------------------------|
| pfd_charge_X_fc        | net charge into vctrl in the cycle where fb lags by X ps (m for a lead)  |
| pfd_pulse_ps           | shorter of the up and dn pulses at zero error                            |
| pfd_gain_ua            | charge per lag between the cycles at +50 and -50 ps                      |
| pfd_near_zero_pct      | charge per lag between +5 and -5 ps, as a share of that gain             |
| pfd_static_offset_ps   | fb lag at which the net charge is zero, from the zero cycle and the gain |
| pfd_dead_zone_ps       | largest lag of the sweep that is not followed (section 5)                |
| cpu_s                  | CPU of the ngspice run                                                   |

The static offset is signed: a positive figure means fb must lag ref for the charge to vanish.

## 5 Dead zone row

A lag is followed when its charge, taken from the zero cycle's charge, has the sign of the lag and at least half of the gain times the lag.
The dead zone is the largest lag of the sweep that is not followed, and 0 when every lag is followed, so its resolution is the 5 ps of the smallest lag.
A negative gain fails every lag, and the dead zone then reads 50 ps.
Inside a dead zone the phase can drift with nothing to pull it back, so the project row pfd_dead_zone holds it to at most 10 ps, a tenth of the 100 ps lock bound, at every corner.

## 6 Results

The following table gives the figures on the schematics at the sign-off corners, from `python3 -m cqc.benches.pfd --corner C --dir build/run/pfd/C` at commit ddc485f.

| figure                       | tt     | ss     | ff     |
|------------------------------|--------|--------|--------|
| pulse at zero error (ps)     | 331    | 467    | 239    |
| gain (uA)                    | 23.0   | 19.5   | 26.8   |
| gain at +-5 ps (% of gain)   | 98.4   | 98.9   | 98.6   |
| static offset (ps)           | 0.78   | 0.82   | -0.13  |
| dead zone (ps)               | 0      | 0      | 0      |
| CPU (s)                      | 22.9   | 22.6   | 29.3   |

The following table gives the same figures at the crossings of the corner ranges, from the same command.

| figure                       | ss_cold | ff_hot | ss_bcs | ff_wcs |
|------------------------------|---------|--------|--------|--------|
| pulse at zero error (ps)     | 450     | 305    | 466    | 239    |
| gain (uA)                    | 19.5    | 24.4   | 23.7   | 22.3   |
| gain at +-5 ps (% of gain)   | 100.9   | 100.2  | 98.1   | 98.0   |
| static offset (ps)           | -2.73   | -2.09  | 0.55   | -0.02  |
| dead zone (ps)               | 0       | 0      | 0      | 0      |
| CPU (s)                      | 26.9    | 21.8   | 21.3   | 23.5   |

The gain lies 8 to 10 % above the pump's DC current at trim 7 (21.1, 18.1 and 24.4 uA at tt, ss and ff from `cqc.benches.pump`), where it lay 3 to 6 % above before.
About 3 % of it comes from the PFD: when one side is set well before the other, the reset follows the later side faster, so the two pulses differ by 103 ps over the lags of +50 and -50 ps at tt rather than 100 ps (development run of the bench's deck with each cycle's pulses measured).
The rest comes from the pump, whose charge per lag near equal pulses exceeds its current on ideal drives as well (25.9 uA at +-5 ps and 20.8 uA at +-50 ps on 330 ps pulses at tt, development run on ideal drives), since up and dn no longer switch together and the dump node is kicked by one pair's gate edges while the other switches.
The model takes the pump's DC current, so the loop's transistor runs can show a slightly higher loop gain than the model with this PFD.

With the receivers in front of the PFD (commit d403942, same command) the figures move by at most 0.1 ps of offset and 0.6 % of gain:

| figure             | tt    | ss    | ff    | ss_cold | ff_hot | ss_bcs | ff_wcs |
|--------------------|-------|-------|-------|---------|--------|--------|--------|
| pulse (ps)         | 331   | 466   | 239   | 450     | 305    | 466    | 239    |
| gain (uA)          | 23.0  | 19.6  | 26.8  | 19.5    | 24.4   | 23.7   | 22.3   |
| static offset (ps) | 0.71  | 0.77  | -0.24 | -2.80   | -2.17  | 0.55   | -0.17  |
| dead zone (ps)     | 0     | 0     | 0     | 0       | 0      | 0      | 0      |
| CPU (s)            | 25.6  | 25.8  | 27.6  | 27.7    | 24.4   | 26.4   | 26.4   |

The project row pfd_static_offset holds the static offset within 10 ps either way at every sign-off corner.

## 7 Fault

The fault pfd-inputs-crossed swaps the clock labels of the two input inverters, so that up follows fb and dn follows ref, which turns the loop's feedback positive.
On a patched copy of commit ddc485f (`patch -p1`, `make netlist`, then the bench) the gain is -23.0, -19.5 and -26.8 uA and the dead zone 50 ps at tt, ss and ff, so pfd_dead_zone fails at every corner.

## 8 Development deck

`benches/dev/pfd_reset.sp` runs five PFDs at 48 MHz, each output loaded by one 12 um steering switch: fb aligned, 20 ps late, 20 ps early and 1 ns late, and one held in pd with its clocks running.
It requires the outputs to stay below 0.1 V under pd, each complement to overlap its true output by at most 15 ps, the two skews of a pair to differ by at most 4 ps (a shifted complement would change the pump's charge), and the lag's part of the net width to lie within 5 ps of 20 ps and within 20 ps of 1 ns.
The following table gives its figures from `python3 -m cqc.run benches/dev/pfd_reset.sp --corner C --dir build/run/pfd_reset/C` at commit ddc485f (schematic).

| figure                                  | tt    | ss    | ff    | ss_cold | ff_hot | ss_bcs | ff_wcs |
|-----------------------------------------|-------|-------|-------|---------|--------|--------|--------|
| ref to up delay (ps)                    | 281   | 383   | 208   | 380     | 255    | 383    | 208    |
| reset pulse, up (ps)                    | 331   | 465   | 240   | 450     | 304    | 465    | 240    |
| worst complement overlap (ps)           | 6.2   | 12.5  | 4.8   | 8.5     | 9.3    | 12.5   | 4.8    |
| worst shift of a complement (ps)        | 0.7   | 0.8   | 0.6   | 1.5     | 0.7    | 0.8    | 0.5    |
| lag's part of the net width at 20 ps (ps) | 20.7 | 20.7 | 20.6  | 20.6    | 20.7   | 20.7   | 20.6   |
| net width, fb 1 ns late (ps)            | 1001.8 | 1002.8 | 1000.3 | 1004.4 | 999.9 | 1002.8 | 1000.3 |
| supply current under pd, clocks stopped (nA) | 1.7 | 9.4 | 2.3  | 0.1     | 297    | 9.4    | 2.3    |
| power under pd, clocks running (uW)     | 0.71  | 0.65  | 0.78  | 0.64    | 1.02   | 0.65   | 0.78   |
| power at 48 MHz, fb aligned (uW)        | 22.5  | 19.7  | 25.7  | 19.8    | 21.8   | 19.6   | 25.9   |
| deck's checks                           | pass  | pass  | pass  | pass    | pass   | pass   | pass   |

The current under pd with the clocks stopped is leakage, largest at ff_hot, and with the clocks running only the two input inverters switch.
