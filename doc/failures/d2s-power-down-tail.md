# cqc_d2s: tail on in power-down

With pd set the core drew 964 uA from vdd at tt, 867 uA of it in the eight D2S buffers (cqc/benches/standby.py with each block on its own supply branch, tt, schematic).
The tail's gate was tied to vss, because the cell had no bias input, so every buffer kept its tail current while the ring was stopped, and the buffers whose pair rested near balance also left their first inverter half on.

The cell now has a pd input, which drives the tail's gate. The tail is fully on in operation, as before, and off in power-down, so no switch was added in series with the signal.
With the pair off, y would float, so a minimum NMOS (0.15 um / 0.13 um) holds it low in pd and every clock output rests low.
The eight buffers then draw under 1 nA each at tt (same bench), and the vco bench's D2S power at 576 MHz moved from 1.206 to 1.208 mW (cqc/benches/vco.py, tt).
