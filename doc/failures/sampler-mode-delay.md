# cqc_sampler: one clock delay for both modes

With the latches moved to the tap's falling edge, a single delay ahead of the trim was sought first, since the sampler had no mode input.
The falling edge lies 343 ps later after the prescaler edge at 384 MHz than at 576 MHz at tt, 389 ps at ss and 186 ps at ff (model runs of `cqc.benches.blocks`, schematic), while the trim reaches 419 ps at tt but 256 ps at ff.
A delay long enough for the 384 MHz mode at ff puts the 576 MHz window past the phase at ss, because kit delay gates grow by 40 % at ss and shrink by 24 % at ff (kit cell runs at 288 MHz, tt, ss and ff, schematic).
The sampler now takes `mode`, and a kit mux picks two delay gates (0.32 ns with the mux at tt) in the 576 MHz mode and four (0.59 ns) in the 384 MHz mode.
At ss both modes then use trim 0 and at ff trim 7, which is the corner spread of the gates and the trim added together (the failure note on the sampler's reach gives the figures).
