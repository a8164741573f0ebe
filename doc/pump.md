# Charge pump

`cqc_cp` is a current-steering charge pump with a 4-bit trim of its unit current and a force path that holds vctrl at one of the bias levels during calibration.
The bias cell supplies the reference current (icp) and the three force levels vlo, vmid and vhi (0.30 V, vdd/2 and vdd - 0.30 V at 1.2 V).

## 1 Design

Twelve unit cells of 1.75 uA at trim code 7 are on in the 576 MHz mode and eight in the 384 MHz mode.
The trim picks the size of the reference diode and the number of output legs, which gives 0.65 to 1.59 of the code-7 current.
The down sources sit under NMOS cascodes biased from a weak diode (ncas).
The up sources are PMOS units of 8 um / 4 um without cascodes, and their steering switches are 6 um wide, so that the units keep their current up to vdd - 0.30 V at code 15.
Each side steers its current either into vctrl or into the dump node, so the sources never turn off.

The dump buffer holds dump at vctrl, so that a source that switches over sees no step in its drain voltage.
It is a rail-to-rail current-mirror amplifier (n-pair and p-pair, 6x output mirrors) with tails of one unit each in normal operation.

## 2 Force path

Under force, the buffer's input is switched from vctrl to the selected bias level, its tails grow from one unit to thirteen, and a wide switch (four 12 um / 24 um pairs) connects dump to vctrl.
The buffer then drives the loop filter, whose 10 kOhm resistor and 60 pF capacitor set a time constant near 0.65 us, so vctrl settles only as fast as the buffer's output resistance and the switch let the filter current through.
The input pairs run in weak inversion for their gm, the PMOS mirror diodes are short (1 um) so that the n-pair stays out of triode at vhi, and the diodes of both NMOS mirrors sit under cascodes on ncas to match the drain voltage of their outputs, which keeps the systematic offset within 5 mV.

The following table gives the force figures of `cqc.benches.pump` on the schematic.
Each step runs to 8 us after the force change, the end of the gain check's first counted window, and the settling is timed to 10 mV of that final value and of the bias level.
Each run is `python3 -m cqc.benches.pump --corner CORNER --dir pump-CORNER`.

| figure                                   | tt    | ss    | ff    | ss_cold | ff_hot | ss_bcs | ff_wcs |
|------------------------------------------|-------|-------|-------|---------|--------|--------|--------|
| worst settling to the final value (us)   | 0.80  | 1.27  | 0.55  | 0.79    | 0.84   | 0.93   | 0.74   |
| worst settling to the bias level (us)    | 1.04  | 1.68  | 0.72  | 1.01    | 1.20   | 1.26   | 1.00   |
| worst final error from the bias level (mV) | 3.1 | 4.0   | 3.0   | 2.6     | 4.8    | 4.5    | 2.9    |
| pump current at code 7, 576 MHz, up / down (uA) | 21.1 / 20.9 | 18.1 / 18.0 | 24.4 / 24.2 | 18.3 / 18.3 | 21.8 / 21.7 | 22.0 / 21.9 | 20.0 / 19.8 |
| trim, worst step / worst error against the table (%) | 6.69 / -0.60 | 6.64 / -0.82 | 6.71 / -0.28 | 6.72 / -0.80 | 6.86 / 0.71 | 6.62 / -0.76 | 6.76 / -0.37 |
| power of pump and bias, idle at N = 12 (uW) | 128 | 110 | 152 | 101 | 137 | 135 | 124 |
| CPU of the bench (s)                     | 57    | 50    | 64    | 48      | 47     | 48     | 58     |

At ff_wcs vctrl overshoots the new level by 67 to 100 mV for 20 to 40 ns after the change, where the earlier buffer did not, because the wide switch puts C2 directly on the faster buffer before the filter current builds up through the resistor. The overshoot is gone 0.2 us after the change (development copy of the bench's force deck, ff_wcs).
The gain check takes its counts at least 2 us after a force change, which leaves 0.3 us of margin on the slowest case (vhi at ss, 1.68 us to the bias level).

## 3 Matching over the window

The following table gives the difference of up and down current, (up - down) over their mean, at 0.30 V, vdd/2 and vdd - 0.30 V in the 576 MHz mode, from `benches/dev/pump_trim_window.sp` (run as `python3 -m cqc.run benches/dev/pump_trim_window.sp --corner CORNER --dir pump-window-CORNER`, schematic).

| code | tt                  | ss                  | ff                  | ss_cold             | ff_hot              | ss_bcs              | ff_wcs              |
|------|---------------------|---------------------|---------------------|---------------------|---------------------|---------------------|---------------------|
| 0    | 1.82, 0.75, -0.73 % | 1.89, 0.75, -0.46 % | 2.29, 1.10, -0.80 % | (2.40), 0.18, -1.09 % | 2.27, 1.02, -0.35 % | 1.71, 0.60, -0.60 % | 2.63, 1.25, -0.71 % |
| 7    | 1.60, 0.52, -0.93 % | 1.73, 0.48, -0.75 % | 2.05, 0.85, -0.97 % | 1.24, -0.02, -1.22 % | 2.20, 0.78, -0.60 % | 1.65, 0.31, -0.93 % | 2.45, 1.03, -0.87 % |
| 15   | 1.04, 0.17, -1.24 % | 1.85, 0.09, -1.24 % | 1.34, 0.48, -1.22 % | -0.07, -0.41, -1.50 % | 2.70, 0.43, -1.08 % | 2.30, -0.07, -1.58 % | 1.61, 0.63, -1.11 % |

At ss_cold the deck's first operating point falls back to a transient operating point, and its 0.30 V figures disagreed with a DC sweep of vctrl from 0.2 V to 1.0 V. The table gives the sweep's figure for code 7 at 0.30 V, and the deck's figure for code 0 at 0.30 V is in parentheses because it was not checked.
At code 15 the difference stays below 2 % at tt, ss and ff over the whole window.
At 0.30 V codes 0 and 7 reach 2.0 to 2.3 % at ff and up to 2.6 % at ff_wcs, above the 1.1 to 1.5 % of the revision before the wider up sources, because the wider units raise the up current at low vctrl.
Two tries at lowering the down cascodes' bias (fewer bias units, then a wider bias diode) made the 0.30 V figures worse, and a third, narrower up units, would bring back the droop at the top code that the wider ones removed.
In lock a difference of up and down current acts only while both are on, during the PFD's reset overlap (575 ps at tt, 812 ps at ss, 418 ps at ff in the PFD bench), so 2.6 % of the pump current is a static phase offset of at most 21 ps. That is far inside the lock rows' 100 ps, and the model's reset-charge block run measures the net charge of the overlap at each corner's lock point, so the offset is held in the model too.
No row of the specification or budget of the plan sets a matching limit, and the figure is therefore given here rather than listed as open.

The same runs give the loop's bandwidth at tt as 1.459 MHz in the 384 MHz mode (trim 6) and 1.481 MHz in the 576 MHz mode (trim 7), and the pump's share of the jitter estimate as 1.69 ps (model bench, `signoff sim signoff/customquadclock.toml model --corner tt --out pump-model-tt`, 607 s of CPU).
