# cqc_prescaler bench: no operating point from the common-mode state

The 576 MHz centre run started from the common-mode latch state (stage A high on both sides, stage B low) and carried the whole sampler on out.
At ss_cold its operating point did not converge (source stepping failed, then "Transient op failed, timestep too small"), so the bench stopped before the start figure (prescaler bench, ss_cold, schematic).
The same state converged and locked at 576 MHz with the sampler's input stage as the load (development session, ss_cold).
With the whole sampler the operating point failed under any initial condition on the ring, a kick of stage A against stage B too, and converged without one (prescaler bench and development sessions, ss_cold).
The start from the common-mode state is therefore a run of its own with the sampler's input stage on out, and the centre run that gives the power carries the whole sampler and starts from the operating point.
With the revised sampler (mode input added) its operating point at ss_cold failed without any initial condition as well, so the centre run there falls back to the sampler's input stage as the load and prints that it did (prescaler bench, ss_cold).
