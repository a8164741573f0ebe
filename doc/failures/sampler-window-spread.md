# cqc_sampler: window spread over the corners

The window between the two latch clocks was set by a 0.8/1.6 um inverter charging a 15 fF MIM capacitor, followed by the latch 2 clock driver.
Both are gate delays, so the window was 130 ps at tt, 193 ps at ss and 90 ps at ff (model bench block runs in the sign-off run of CI at commit e4583eb, schematic).
At ss it let the prescaler's phase rest up to 143 ps from the centred phase before tracking stepped, and at ff it came within 23 ps of the 67 ps phase step of one current LSB.

## Tolerance

The window is held to 120 ps ±20 % (96 to 144 ps) at every corner.
The lower bound keeps it 29 ps wider than the largest phase step of one current LSB (67 ps at 384 MHz with a ±5 % lock range), which leaves room for the latches' aperture and for mismatch between the two clock paths.
The phase can rest anywhere in the window, and the window's centre lies up to half a trim step from the centred phase.
At 144 ps with the 72 ps step of ss, the phase then lies at most 108 ps from the centre, which at 576 MHz is 0.39 rad of the injection-locking angle and 38 % of the half lock range.
The prescaler therefore stays at least 3.1 % from either edge of a ±5 % lock range.

## Fix

The window is now an RC delay: trim_out drives latch 2's clock driver through a 3.6 um rhigh resistor into an NMOS gate capacitor (1.5 x 1 um, source, drain and body on vss), and latch 1's clock driver takes trim_out directly.
The two clock drivers are equal, so their delays cancel and the window is the RC delay alone.
The NMOS gate was chosen over a MIM capacitor because its spread runs against the resistor's.
The following table gives the spread of each element against tt, from operating-point and small-signal runs at each corner (1 um wide rhigh 5 um long, MIM 3.1 um square, NMOS gate 2 x 2 um at 1 V).

| element           | tt        | ss     | ff     |
|-------------------|-----------|--------|--------|
| rppd              | 5.21 kOhm | +12 %  | −11 %  |
| rhigh             | 7.55 kOhm | −1 %   | −12 %  |
| MIM               | 14.9 fF   | +10 %  | −10 %  |
| NMOS gate         | 50.6 fF   | −5 %   | +5 %   |
| rhigh x NMOS gate |           | −6 %   | −8 %   |

The trim now charges its capacitors through a 2.2 um rhigh resistor from a 6 um PMOS instead of through a 1 um PMOS, so its step spreads less and stays below the window at every corner.
The trim's output inverter was widened to 2/1 um, because the window resistor loaded it and the slower edge lengthened the step by 11 ps at tt.
The tap replica carries the same resistor, the window's load and the widened inverter, so the tap and the clock still move alike.

## Attempts

The following table gives each attempt, from `cqc.benches.blocks.sampler_figures` at each corner (schematic, mean over the eight trim codes).

| attempt                                                  | window, tt / ss / ff  | step, tt / ss / ff |
|----------------------------------------------------------|-----------------------|--------------------|
| inverter into 15 fF MIM (before)                         | 130.0 / 193.5 / 89.9  | 59.8 / 92.4 / 36.6 |
| 5 um rhigh into 15 fF MIM                                | 153.4 / 166.7 / 124.7 | 71.0 / 111.9 / 42.6 |
| 5 um rhigh into 1.5 x 1 um NMOS gate                     | 178.9 / 172.4 / 162.6 | 72.1 / 112.8 / 43.4 |
| 3.5 um rhigh into the NMOS gate                          | 130.1 / 123.3 / 120.1 | 73.1 / 112.6 / 44.5 |
| 3.6 um rhigh, 2/1 um trim inverter, resistor in the trim | 127.1 / 122.2 / 115.3 | 60.1 / 72.5 / 44.6 |

The resistor into the MIM capacitor spread by +9 and −19 %, because both elements fall at ff.
In the last design the window lies between 113.0 and 135.6 ps at every code and corner, and is widest at code 0, where trim_out's edge is fastest.
The slow edge into latch 2's clock driver and the wider trim PMOS raise the sampler's supply current, which `benches/dev/sampler_window.sp` at tt (schematic) gives as 224 uW against 171 uW before, with the early, inside and late cases still decided correctly.
