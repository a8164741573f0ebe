# cqc_sampler: fixed clock delay against the corner

A fixed delay ahead of the clock trim was tried first to bring the window onto the locked prescaler phase.
The phase wants a set time after the prescaler edge at every corner, while kit delay gates grow by 40 % at ss and shrink by 24 % at ff (kit cell runs at 288 MHz, tt, ss and ff, schematic) and the trim's own delay spreads the same way.
With the latches on the falling tap edge and a mux choosing two gates (0.32 ns at tt) or four (0.59 ns) by mode, the ss corner picked trim 0 and ff trim 7, which left the phase 3 to 12 ps inside the window at those codes (model bench block runs, schematic).
After the prescaler's later revision the 384 MHz mode wanted about 1.2 ns of delay, and a delay with the gates' spread cannot give it at both ss and ff, nor can a polysilicon resistor into a MIM capacitor with its 20 % spread.

The tap is now delayed instead by a copy of the clock trim, held at code 5 at first and at code 7 since the prescaler's extraction, so the corner moves both paths alike and the trim spans only their difference (the failure note on the sampler's reach gives the figures).
The mode input that the gate chains needed was removed with them.
