# Reference receiver

The reference receiver (`cqc_refbuf`) restores the edge that the chip's route delivers to the ref pin before it clocks the PFD and the sampler.
A second, identical instance sits on fb between the loop divider and the PFD, so that both PFD clocks come from the same driver into the same load.
The PFD then resolves two edges of the same shape, whether the reference arrives with a 100 ps or a 500 ps edge, instead of a slow reference against the divider's fast fb (failure note "the transistor runs of 2026-12-24 settled to a phase offset").

## 1 Circuit

The cell has an input stage gated by pd, a restoring stage with weak feedback, a shared driver and two output stages.
The input stage is an inverter with a series PMOS and a parallel NMOS on pd, a NOR gate in effect.
Its PMOS is 2.5 times the NMOS, with the pd device twice as wide again so that it adds little to the stack, which puts the threshold within 10 mV of vdd/2 at tt and keeps the pin's load near 3 fF.

The restoring inverter feeds its output back to the input node through a weak inverter (0.15/1 um).
Before the restoring inverter can switch, the input stage must overcome that feedback, and once it switches the feedback helps it on, so the first two stages form a Schmitt trigger.
Its hysteresis is 90 mV at tt and runs from 48 mV (ff_hot) to 205 mV (ss_cold), because the feedback devices run at full gate drive while the input devices work near their threshold.
A slow edge therefore gives one clean edge, noise on it smaller than the hysteresis cannot switch the stage back, and the slow edge costs little crowbar current (section 5).
The input is a single inverter rather than a stacked Schmitt stage, which keeps the growth of the delay from 100 to 500 ps edges to 94 ps at tt and 138 ps at ss_cold (failure note "a six-transistor Schmitt input spread its delay by 180 ps").

The shared driver feeds two output stages, out for the PFD and aux for the sampler.
Each output has its own stage, so the sampler's four flip-flop clocks on aux do not reach the edge on out.
The schematic holds wire estimates of 5 fF on out and 10 fF on aux.

With pd set, the series PMOS opens and the parallel NMOS holds the input node low, so out and aux are held high and no path between the rails is left, whether the pin is high or low.
The clocks are held high rather than low, so releasing pd gives no rising edge until the reference itself rises.

The following table gives the devices, all sg13_lv.

| device   | type | W (um) | L (um) | drives  | role                                     |
|----------|------|--------|--------|---------|------------------------------------------|
| M1       | pmos | 3      | 0.13   | stack   | pd switch in series with the input PMOS  |
| M2       | pmos | 1.5    | 0.13   | in_n    | input, pull-up                           |
| M3       | nmos | 0.6    | 0.13   | in_n    | input, pull-down                         |
| M4       | nmos | 0.3    | 0.13   | in_n    | holds in_n low in pd                     |
| M5       | pmos | 1.5    | 0.13   | sharp   | restoring stage                          |
| M6       | nmos | 0.75   | 0.13   | sharp   | restoring stage                          |
| M7       | pmos | 0.15   | 1      | in_n    | weak feedback, sets the hysteresis       |
| M8       | nmos | 0.15   | 1      | in_n    | weak feedback, sets the hysteresis       |
| M9       | pmos | 3      | 0.13   | drive_n | shared driver of both output stages      |
| M10      | nmos | 1.5    | 0.13   | drive_n | shared driver of both output stages      |
| M11      | pmos | 2      | 0.13   | out     | PFD clock and 5 fF of wire               |
| M12      | nmos | 1      | 0.13   | out     | PFD clock and 5 fF of wire               |
| M13      | pmos | 3      | 0.13   | aux     | four flip-flop clocks and 10 fF of wire  |
| M14      | nmos | 1.5    | 0.13   | aux     | four flip-flop clocks and 10 fF of wire  |

## 2 Ports

The cell has the ports below.

| port | direction | function                                                              |
|------|-----------|-----------------------------------------------------------------------|
| vdd  | inout     | supply                                                                |
| vss  | inout     | ground                                                                |
| pd   | in        | power-down, active high; holds out and aux high                       |
| in   | in        | ref pin, or the loop divider's fb                                     |
| out  | out       | PFD clock, same phase as in                                           |
| aux  | out       | sampler's reference clock (four flip-flop clocks), same phase as in   |

## 3 Use in the core

The reference instance takes the ref pin and clocks the PFD's ref input from out and the sampler's ref input from aux.
The fb instance takes the loop divider's output and clocks the PFD's fb input from out.
Its aux drives four kit flip-flops (sg13g2_dfrbp_1) with D and RESET_B tied to vss, the same cell whose clock pins the sampler puts on the reference's aux, behind the same 10 fF wire estimate inside the cell.
Every node of the two instances therefore carries the same load, and the dummy flip-flops, held cleared, only switch their clock inverters.
The routes to the inputs (10 fF each on ref and fb) stay as they are, and fb still goes to the logic straight from the divider.

The loop aligns the two out edges at the PFD, so the divider's fb edge lags the ref pin's vdd/2 crossing by the reference receiver's delay less the fb receiver's.
Because the reference receiver's delay grows with the reference's edge, that static offset depends on the edge that the chip delivers (section 5).

## 4 Testbench

The bench `python3 -m cqc.benches.refbuf` simulates the receivers on transistors from the schematic, at one corner, in three decks.

The edge deck drives the reference receiver from a 50 ohm source through the core's 10 fF route.
It holds three reference cycles at 48 MHz, with edges of 100, 300 and 500 ps (10 to 90 %) in turn.
The fb receiver is driven by the loop divider (`cqc_tspc`) in mode 0 from a 192 MHz source with 50 ps edges, through the same 10 fF route, so its input edge is the divider's own (64 to 134 ps over the corners).
One PFD (`cqc_pfd`) takes both out pins, the sampler (`cqc_sampler`, at rest with its other inputs low) loads the reference's aux, and four held-cleared flip-flops load the fb receiver's aux.
The receivers run on their own supply source, so the supply current counts their own switching and the charge of their loads' input pins and wire estimates, and not the loads' internal current.
Edges are read from the written waveforms at 10 and 90 % of vdd and delays at vdd/2, with a 5 ps step limit (failure note "a 20 ps step limit read the output edges 25 % slow").
Every reference edge must give exactly one output edge within a quarter period, and every fb edge exactly one, or the bench stops.

The input deck drives one receiver from an ideal source.
Steps of 20 mV up from 0 V and from vdd give the pin's capacitance from the charge that the source delivers, and a ramp of 200 ns up and down gives the two switching thresholds.
The standby deck sets pd on both receivers and holds both inputs low and then high, reads the supply current at the end of each hold, and checks that out and aux stay above 90 % of vdd throughout.

The bench prints the figures below, and stops with a message if a measure fails or a figure can't be taken.

| figure                   | meaning                                                                         |
|--------------------------|---------------------------------------------------------------------------------|
| refbuf_edge_X_ps         | reference receiver's out, 10 to 90 %, worse of rise and fall, for an X ps edge  |
| refbuf_delay_X_ps        | ref pin to out at vdd/2, rising, for an X ps edge                               |
| refbuf_fb_input_edge_ps  | loop divider's edge at the fb receiver's input, worse of rise and fall          |
| refbuf_fb_edge_ps        | fb receiver's out, 10 to 90 %, worse of rise and fall                           |
| refbuf_fb_delay_ps       | fb to out at vdd/2, rising                                                      |
| refbuf_edge_match_pct    | largest \|reference out edge / fb out edge - 1\| over the three edges, rise with rise and fall with fall |
| refbuf_input_ff          | pin capacitance from a 20 mV step, worse of low and high                        |
| refbuf_hysteresis_mv     | difference of the rising and falling thresholds                                |
| refbuf_current_ua        | supply current of both receivers, largest of the three 48 MHz cycles            |
| refbuf_standby_na        | supply current of both receivers with pd set, worse of inputs low and high      |
| cpu_s                    | CPU of the three ngspice runs                                                   |

## 5 Results

The project row refbuf_edge_match holds refbuf_edge_match_pct to at most 20 % at every corner.
The following table gives the figures on the schematics at the sign-off corners, from `python3 -m cqc.benches.refbuf --corner C` at commit 252e23a.
`signoff sim` of the bench at tt, ss and ff, with the bench and row added to a copy of the configuration, printed the same figures.

| figure                                  | tt     | ss     | ff     |
|-----------------------------------------|--------|--------|--------|
| out edge, 100 / 300 / 500 ps in (ps)    | 45.0 / 45.1 / 45.3 | 63.8 / 64.0 / 64.0 | 32.3 / 32.0 / 32.4 |
| delay, 100 / 300 / 500 ps in (ps)       | 177.7 / 232.0 / 272.1 | 237.4 / 298.9 / 346.8 | 136.6 / 182.4 / 215.4 |
| fb input edge (ps)                      | 92.3   | 134.3  | 63.9   |
| fb out edge (ps)                        | 45.2   | 64.0   | 32.2   |
| fb delay (ps)                           | 177.2  | 252.2  | 126.7  |
| edge match (%)                          | 0.48   | 0.23   | 1.16   |
| pin capacitance (fF)                    | 3.00   | 2.87   | 3.14   |
| hysteresis (mV)                         | 90.2   | 81.6   | 88.0   |
| supply current, both receivers (uA)     | 10.18  | 9.54   | 10.98  |
| standby current, both receivers (nA)    | 1.18   | 6.41   | 1.78   |
| CPU (s)                                 | 130    | 126    | 128    |

The bench was also run at the crossings of the corner ranges with the same command and commit, with the results below.

| figure                                  | ss_cold | ff_hot | ss_bcs | ff_wcs |
|-----------------------------------------|---------|--------|--------|--------|
| out edge, 100 / 300 / 500 ps in (ps)    | 55.2 / 55.2 / 55.4 | 44.1 / 44.1 / 44.2 | 59.4 / 59.4 / 59.4 | 34.4 / 34.1 / 34.6 |
| delay, 100 / 300 / 500 ps in (ps)       | 232.2 / 306.9 / 370.2 | 163.8 / 209.7 / 243.9 | 234.8 / 296.4 / 344.2 | 137.9 / 183.6 / 216.7 |
| fb input edge (ps)                      | 116.2   | 85.6   | 120.5  | 70.6   |
| fb out edge (ps)                        | 55.4    | 44.0   | 59.6   | 34.6   |
| fb delay (ps)                           | 244.9   | 160.4  | 245.2  | 130.0  |
| edge match (%)                          | 0.35    | 0.58   | 0.28   | 1.51   |
| pin capacitance (fF)                    | 2.94    | 3.04   | 2.87   | 3.14   |
| hysteresis (mV)                         | 205.1   | 48.1   | 81.5   | 88.1   |
| supply current, both receivers (uA)     | 9.60    | 10.22  | 9.20   | 11.36  |
| standby current, both receivers (nA)    | 0.08    | 174.8  | 6.41   | 1.78   |
| CPU (s)                                 | 165     | 123    | 120    | 153    |

The output edge does not follow the input edge, so the edge match stays within 1.6 % everywhere.
The 500 ps cycle draws 0.1 to 2.5 % more supply current than the 100 ps cycle (0.5 % at tt, 2.5 % at ff_hot), which bounds the cost of the slow edge's crowbar current.
At 11.4 uA at most, the two receivers take 14 uW at 1.26 V.
Their standby current adds at most 6.4 nA at the sign-off corners to the core's standby row.

The static offset of section 3 follows from the delays.
At tt the divider's fb edge lags the ref pin by 0.4, 54.8 and 94.9 ps for reference edges of 100, 300 and 500 ps, and at ss by -14.7, 46.8 and 94.6 ps, since the divider's own edge there (134 ps) is slower than the 100 ps reference.

## 6 What was not run

The receivers are not yet instanced in the core (`spice/cqc_core.spice`), so the loop, acquisition, model and standby benches and their rows do not include them yet, and the bench and its row are not yet part of the sign-off configuration.
The cell is not drawn, and its wire loads are the estimates of section 1.
Mismatch between the two instances was not simulated.
A noisy input edge and supply noise were not simulated, so the immunity that the hysteresis gives is by design only.
Reference edges slower than 500 ps were not run in the bench, and the fb receiver was driven only by the divider's own edge at each corner, not swept.
