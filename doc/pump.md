# Charge pump

`cqc_cp` is a current-steering charge pump with a 4-bit trim of its unit current and a force path that holds vctrl at one of the bias levels during calibration.
The bias cell supplies the reference current (icp) and the three force levels vlo, vmid and vhi (0.30 V, vdd/2 and vdd - 0.30 V at 1.2 V).

## 1 Design

Twelve unit cells of 1.75 uA at trim code 7 are on in the 576 MHz mode and eight in the 384 MHz mode.
The trim picks the size of the reference diode and the number of output legs, which gives 0.65 to 1.59 of the code-7 current.
The down sources sit under NMOS cascodes biased from a weak diode (ncas).
The up sources are PMOS units of 8 um / 4 um without cascodes, each drawn as two fingers with a shared drain, which keeps the switches' common node pdrain at 73 fF with the 12 um switches, against 82 fF with one finger and 6 um switches before (`python3 benches/dev/pfd_offset.py node --corner tt`, commits ddc485f and 867d8a3).
All four steering switches are 12 um wide.
On the up side that keeps the units' current up to vdd - 0.30 V at code 15 and lets pdrain settle within the PFD's pulse, and on the down side it gives the NMOS pair the gate charge of the PMOS pair (PFD and pump near lock, section 3).
Each side steers its current either into vctrl or into the dump node, so the sources never turn off.

The dump buffer holds dump at vctrl, so that a source that switches over sees no step in its drain voltage.
It is a rail-to-rail current-mirror amplifier (n-pair and p-pair, 6x output mirrors) with tails of one unit each in normal operation.
Its NMOS mirror diodes are plain diodes, and the cascodes of their outputs take the bias mcas: a diode at the output cascode's current density stacked on one at the mirror diode's, fed through a PMOS mirror from a half-size copy of the sink diode.
Each output then runs at its diode's drain voltage, in normal operation and under force, and dump sits within 0.63 mV of vctrl at every corner and crossing (`python3 benches/dev/pfd_offset.py sides --corner C`, commit ddc485f), where the earlier cascodes on ncas ran in triode and left it up to 2.0 mV below (failure note on the dump buffer's mirror cascodes).

## 2 Force path

Under force, the buffer's input is switched from vctrl to the selected bias level, its tails grow from one unit to thirteen, and a wide switch (four 12 um / 24 um pairs) connects dump to vctrl.
The buffer then drives the loop filter, whose 10 kOhm resistor and 60 pF capacitor set a time constant near 0.65 us, so vctrl settles only as fast as the buffer's output resistance and the switch let the filter current through.
The input pairs run in weak inversion for their gm, the PMOS mirror diodes are short (1 um) so that the n-pair stays out of triode at vhi, and mcas grows with the tails under force, since it follows the sink diode's current, which keeps the systematic offset within 4.1 mV.

The following table gives the force figures of `cqc.benches.pump` on the schematic.
Each step runs to 8 us after the force change, the end of the gain check's first counted window, and the settling is timed to 10 mV of that final value and of the bias level.
Each run is `python3 -m cqc.benches.pump --corner CORNER --dir build/run/pump/CORNER` at commit ddc485f.

| figure                                   | tt    | ss    | ff    | ss_cold | ff_hot | ss_bcs | ff_wcs |
|------------------------------------------|-------|-------|-------|---------|--------|--------|--------|
| worst settling to the final value (us)   | 0.63  | 1.05  | 0.42  | 0.63    | 0.70   | 0.79   | 0.55   |
| worst settling to the bias level (us)    | 0.87  | 1.42  | 0.60  | 0.84    | 0.98   | 1.07   | 0.81   |
| worst final error from the bias level (mV) | 3.1 | 3.7   | 3.1   | 2.5     | 4.0    | 4.1    | 3.1    |
| pump current at code 7, 576 MHz, up / down (uA) | 21.1 / 20.9 | 18.1 / 18.0 | 24.4 / 24.2 | 18.4 / 18.4 | 21.8 / 21.7 | 22.0 / 21.9 | 20.0 / 19.8 |
| trim, worst step / worst error against the table (%) | 6.69 / -0.58 | 6.65 / -0.81 | 6.71 / -0.27 | 6.73 / -0.80 | 6.86 / 0.70 | 6.62 / -0.74 | 6.76 / -0.36 |
| power of pump and bias, idle at N = 12 (uW) | 130 | 110 | 155 | 103 | 138 | 136 | 127 |
| CPU of the bench (s)                     | 54    | 58    | 59    | 43      | 41     | 47     | 55     |

The same bench at commit 867d8a3, before the steering and mirror changes, gave pump currents within 0.16 % of these at every corner, force errors of 2.9 to 4.8 mV, bias-level settling of 0.59 to 1.45 us and 0.8 to 2.7 uW less power, and at ss_cold it stopped on the operating point of its vmid force deck.
The mcas branch draws about the sink diode's current from vdd, which is most of the added power.

At ff_wcs vctrl overshoots the new level by 67 to 100 mV for 20 to 40 ns after the change, where the earlier buffer did not, because the wide switch puts C2 directly on the faster buffer before the filter current builds up through the resistor. The overshoot is gone 0.2 us after the change (development copy of the bench's force deck, ff_wcs, before the mirror change of commit ddc485f, not run again since).
The gain check takes its counts at least 2 us after a force change, which leaves 0.58 us of margin on the slowest case (ss, 1.42 us to the bias level).

## 3 Matching over the window

The following table gives the difference of up and down current, (up - down) over their mean, at 0.30 V, vdd/2 and vdd - 0.30 V in the 576 MHz mode, from `benches/dev/pump_trim_window.sp` (run as `python3 -m cqc.run benches/dev/pump_trim_window.sp --corner CORNER --dir build/run/pump-window/CORNER` at commit ddc485f, schematic).

| code | tt                  | ss                  | ff                  | ss_cold             | ff_hot              | ss_bcs              | ff_wcs              |
|------|---------------------|---------------------|---------------------|---------------------|---------------------|---------------------|---------------------|
| 0    | 1.91, 0.79, -0.75 % | 1.98, 0.80, -0.50 % | 2.38, 1.14, -0.80 % | 1.52, 0.23, -1.14 % | 2.31, 1.01, -0.36 % | 1.80, 0.65, -0.62 % | 2.72, 1.29, -0.71 % |
| 7    | 1.70, 0.58, -0.94 % | 1.81, 0.53, -0.77 % | 2.15, 0.91, -0.96 % | 1.37, 0.02, -1.28 % | 2.23, 0.78, -0.62 % | 1.72, 0.37, -0.91 % | 2.55, 1.08, -0.87 % |
| 15   | 1.15, 0.26, -1.19 % | 1.88, 0.17, -1.15 % | 1.46, 0.56, -1.17 % | 0.49, -0.31, -1.47 % | 2.68, 0.46, -1.01 % | 2.26, 0.03, -1.39 % | 1.72, 0.70, -1.08 % |

The same deck at commit 867d8a3 gave figures within 0.2 % of these, except at ss_cold, where its operating point fell back to a transient one and gave 3.16 % for code 7 at 0.30 V against the 1.24 % of a DC sweep that this page quoted before; with the mirror change of commit ddc485f it finds its operating point directly at every corner.
At code 15 the difference stays below 2 % at tt, ss and ff over the whole window.
At 0.30 V codes 0 and 7 reach 2.2 to 2.4 % at ff and up to 2.7 % at ff_wcs, above the 1.1 to 1.5 % of the revision before the wider up sources, because the wider units raise the up current at low vctrl.
Two tries at lowering the down cascodes' bias (fewer bias units, then a wider bias diode) made the 0.30 V figures worse, and a third, narrower up units, would bring back the droop at the top code that the wider ones removed.
In lock a difference of up and down current acts only while both are on, during the PFD's reset pulse (331 ps at tt, 467 ps at ss, 239 ps at ff in the PFD bench), so 2.7 % of the pump current is a static phase offset of at most 13 ps at the edges of the window. That is far inside the lock rows' 100 ps, and the model's reset-charge block run measures the net charge of the overlap at each corner's lock point, so the offset is held in the model too.
No row of the specification or budget of the plan sets a matching limit, and the figure is therefore given here rather than listed as open.

Before commit ddc485f the model bench gave the loop's bandwidth at tt as 1.459 MHz in the 384 MHz mode (trim 6) and 1.481 MHz in the 576 MHz mode (trim 7), and the pump's share of the jitter estimate as 1.69 ps (`signoff sim signoff/customquadclock.toml model --corner tt --out pump-model-tt`, 607 s of CPU); it was not run with the new PFD and pump.
