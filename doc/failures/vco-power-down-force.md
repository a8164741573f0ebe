# cqc_vco: force conflict in the stopped ring

With the D2S tails off, stage 0 of the ring still drew 58 uA with pd set (cqc/benches/standby.py with each block on its own supply branch, tt, schematic).
Power-down turns the ring's headers off, and stage 0 forced outn0 high and outp0 low. The high output fed the stage's unpowered header node through its own PMOS, and the ring's crossing puts stage 3's low output on the gate of the PMOS from that node to outp0, so the current ran down through the forcing NMOS.
With the headers off this holds for any forced high: around the ring's crossing some stage always joins a high output and a low one through its header node.

Stage 0's force devices are now held off, as the other stages' are, so the ring rests low in power-down with leakage alone, and it starts from the common-mode state when pd falls.
After a long pd its first clock edge comes 1 ns after release, and 1 us later it runs in its differential mode, clk90 lagging clk0 by 97 degrees, at 229 MHz while vbp still settles (benches/dev/vco_pd_start.sp, tt). The vco bench's start after pd gives 483.8 MHz against 483.4 MHz before (cqc/benches/vco.py, tt).
