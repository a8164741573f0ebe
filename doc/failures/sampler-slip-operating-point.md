# cqc_sampler: operating point of the slip deck

With the two delay gates in the sampler, the operating point of benches/dev/sampler_slip.py failed at tt in the 384 MHz mode, with gmin and source stepping both failing.
A shunt of 1e12 ohm on every node (rshunt, as the loop bench uses) made it converge at tt.
At ss in the 576 MHz mode it still failed, so that run starts the prescaler ring with its stages apart (the prescaler bench's start state) when the plain operating point fails.
The sampler alone (benches/dev/sampler_window.sp, tt) and the prescaler bench's deck with the whole sampler converge without either measure.
