# Model: the sampler window cannot reach the locked prescaler phase

The model's temperature ramp at tt slipped about 2.8 million cycles in the 384 MHz mode and 3.2 million in the 576 MHz mode (`python3 -m cqc.benches.blocks --corner tt`, block runs on schematics), and ss and ff slip as much.
At the centred code the prescaler's output edge comes 256 ps (384 MHz) and 165 ps (576 MHz) after the injecting tap's rising edge, so the next tap edge follows it by 2348 ps and 1571 ps.
The sampler's latch 1 samples 170 to 589 ps after the prescaler edge, with a window of 130 ps, so no trim code puts the tap edge inside the window.
The nearest window misses the phase by 425 ps and 337 ps, every decision reads early, and tracking steps the current DAC up until the prescaler leaves its lock range and the loop follows it to the edge of the control window.
With the trim delays moved by 1.86 ns (384 MHz) and 1.09 ns (576 MHz) in the model, the same ramp at tt ends with no slip in either mode.

## Fix

The tap now reaches the latches through a copy of the clock's trim chain held at code 5, so the clock and the tap are delayed alike at every corner.
The trim then spans only the difference between the two paths, from −297 to +122 ps at tt, and the present prescaler's edge comes 26 to 38 ps after the tap's rising edge (143 ps in the 384 MHz mode at ff), which code 3 places inside the window at tt and ss.
The latches still resolve the rising tap edge, so early and late keep their sense and the tracking logic keeps its step direction.
The model takes each trim's delay as latch 1's delay after the clock edge less the tap's delay to the latches, both from the sampler block run.

## Attempts

| attempt                                   | corner | trim delays less tap | window | best trim, 384 / 576 MHz | miss, 384 / 576 MHz | ramp slips, margin, 384 / 576 MHz |
|-------------------------------------------|--------|----------------------|--------|--------------------------|---------------------|-----------------------------------|
| rising edge, no added delay (1)           | tt     | 170 to 589 ps        | 130 ps | 0 / 0                    | 425 / 337 ps        | 2.8 M / 3.2 M                     |
| falling edge, kit gates by mode (1)       | tt     | 756 to 1176 / 489 to 908 ps | 130 ps | 4 / 2             | −39 / −50 ps        | 0, 272 mV / 0, 270 mV             |
| falling edge, kit gates by mode (1)       | ss     | 1069 to 1715 / 690 to 1336 ps | 193 ps | 0 / 0           | −12 / −3 ps         | 0, 247 mV / 0, 230 mV             |
| falling edge, kit gates by mode (1)       | ff     | 550 to 806 / 356 to 612 ps | 90 ps | 7 / 7              | −4 / −4 ps          | 0, 321 mV / 0, 318 mV             |
| falling edge, kit gates by mode (2)       | tt     | as above             | 130 ps | 7 / 5                    | −36 / −43 ps        | 0, 268 mV / 0, 269 mV             |
| falling edge, kit gates by mode (2)       | ss     | as above             | 193 ps | 1 / 1                    | −93 / −47 ps        | 0, 241 mV / 0, 209 mV             |
| rising edge, tap through a trim replica (3) | tt   | −297 to 122 ps       | 130 ps | 3 / 3                    | −57 / −53 ps        | 0, 268 mV / 0, 269 mV             |
| rising edge, tap through a trim replica (3) | ss   | −460 to 186 ps       | 193 ps | 3 / 3                    | −64 / −57 ps        | 0, 241 mV / 0, 209 mV             |
| rising edge, tap through a trim replica (3) | ff   | −180 to 76 ps        | 90 ps  | 0 / 3                    | −40 / −27 ps        | 0, 319 mV / 0, 320 mV             |

The delays are from the sampler block run of `cqc.benches.blocks` at the corner (schematic), and the trims, misses and ramps from the model, with the prescaler figures of the model bench runs before this change (1), of the falling-edge runs after the prescaler's later revision (2), or of the model bench runs with the replica (3).
The ff corner puts the 384 MHz mode on trim 0, because its prescaler edge there comes 143 ps after the tap edge against 34 to 38 ps elsewhere, and holding the replica at code 6 instead would, by the trim table, move every corner one code up (not run).

The falling edge needed less added delay than the rising one, since it followed the prescaler edge by about 1046 ps (384 MHz) and 703 ps (576 MHz) at tt, but the two modes needed different delays, so the sampler took a mode input and a kit mux between two chains of kit delay gates.
That design put the ss corner on trim 0 and the ff corner on trim 7, because the gates grow by 40 % at ss and shrink by 24 % at ff on top of a trim that spreads the same way.
After the prescaler's revision moved its edge to about 30 ps after the tap's rising edge, the 384 MHz mode wanted about 1.2 ns of delay at every corner, which a delay with the gates' spread cannot give at both ss and ff.
The replica removes the corner from the offset, and the mode input was removed with it.

## Replica at code 7

With the extracted prescaler the locked edge comes 183 / 136 ps after the tap's rising edge at tt, 187 / 311 ps at ss and 99 / 71 ps at ff, in the 384 / 576 MHz modes (sign-off run of CI at commit e4583eb, model bench).
With the replica at code 5 the best trims were then 0 to 2, and the ss corner in the 576 MHz mode sat on code 0 at the end of the range.
The replica is now held at code 7, so the trim reaches phases from one window before the tap edge to seven steps after it (−127 to 420 ps at tt, −122 to 507 ps at ss and −115 to 312 ps at ff).
The window's RC delay and the trim's resistor came in at the same time (see the failure note on the window's spread).
The following table gives the best trims and misses from the model with the parameters of that CI run and the new sampler's block figures at each corner (`cqc.benches.blocks.sampler_figures`, schematic).

| corner | trim delays less tap | window   | best trim, 384 / 576 MHz | miss, 384 / 576 MHz |
|--------|----------------------|----------|--------------------------|---------------------|
| tt     | −416 to 4 ps         | 127.1 ps | 2 / 3                    | −35 / −46 ps        |
| ss     | −502 to 5 ps         | 122.2 ps | 3 / 1                    | −50 / −23 ps        |
| ff     | −309 to 3 ps         | 115.3 ps | 3 / 4                    | −48 / −50 ps        |
