# cqc_refbuf: a six-transistor Schmitt input spread its delay by 180 ps

The first input stage was a six-transistor Schmitt trigger (two 0.6 um PMOS and two 0.3 um NMOS in series, feedback devices of 0.5 and 0.3 um at minimum length), followed by a NOR gate with pd.
On a 200 ns ramp it switched at 871 mV rising and 364 mV falling at tt, 507 mV of hysteresis, and the delay from the pin to out grew from 321 to 498 ps as the reference's edge went from 100 to 500 ps (development decks of the receiver with the PFD, sampler and loop divider as loads, 10 ps step limit).
Long, narrow feedback devices (0.15/0.7 um) brought the hysteresis down to 55 to 273 mV over the corners, but the stacked stage still had to drive the NOR gate, and the delay still grew by 129 ps between the same edges.
Its four input gates also loaded the pin.

Fix: the input stage is one inverter, gated by pd, whose output is held by a weak inverter (0.15/1 um) from the restoring stage.
The stage's threshold sits within 10 mV of vdd/2 at tt, the hysteresis is 48 to 205 mV over the corners, the pin sees 2.9 to 3.1 fF, and the delay grows by 94 ps from 100 to 500 ps edges at tt (`python3 -m cqc.benches.refbuf`, commit 252e23a).
