# cqc_prescaler layout: ap and an coupled by 14 fF of side-by-side wiring

In the first layout every capacitor of stage A lay left of the ring, and the tracks and Metal3 wires of ap and an ran side by side at the minimum space of 0.21 um, from the ring to the capacitors and down to the buffer and the force devices.
The extraction gave 14.3 fF between ap and an and 9.5 fF between bp and bn, of 33.7 fF and 23.3 fF of wiring on ap and bp (`signoff extract signoff/prescaler.toml cqc_prescaler`, first layout).
Since the two nodes of a stage swing in antiphase, that coupling loads each node about twice over, against the schematic's estimate of 2 fF of wire on each node.
The first layout's ring then centred at current code 97 with the fastest capacitor code in both modes, one code above the middle half, with 16 % on the smaller side of the lock range (prescaler_drawn, tt, first layout).

The capacitors of ap and bp now lie left of the ring and those of an and bn right of it, so the tracks of a stage's two nodes leave the ring in opposite directions, and an empty track or 1 um separates the pair wherever the two run together.
The coupling fell to 4.3 fF between ap and an and 1.2 fF between bp and bn, with 18 to 25 fF of wiring on each node (extraction of the second layout).
