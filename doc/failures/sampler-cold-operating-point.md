# cqc_sampler: operating point at ss_cold in the prescaler bench

The prescaler bench's 576 MHz centre run, which loads out with the whole sampler, had no operating point at ss_cold, and gmin and source stepping and the transient operating point all failed.
The bench then fell back to the sampler's clock input stage as the load.
With the sampler alone and clk and inj held at one level, the operating point fails at ss_cold for levels of 0.54 to 0.58 of vdd and converges with the slip flip-flop or its delay gate taken out (sampler schematic, before and after the window's RC delay).
At that level the slip flip-flop's clock rests mid-rail, both of its latches are half open, and Newton's method finds no single solution.
Holding the sampler's flip-flops in reset through pd did not help.

The whole-sampler run now adds a 1e12 ohm shunt on every node (rshunt), as the loop bench does, and its operating point converges at ss_cold and tt (session start with the whole sampler, mode 1, code 64, cap 1, schematic prescaler).
The whole prescaler bench was not rerun at ss_cold, so the fallback to the input stage is kept.
