# Model: the sampler window cannot reach the locked prescaler phase

The model's temperature ramp at tt slipped about 2.8 million cycles in the 384 MHz mode and 3.2 million in the 576 MHz mode (`python3 -m cqc.benches.blocks --corner tt`, block runs on schematics), and ss and ff slip as much.
At the centred code the prescaler's output edge comes 256 ps (384 MHz) and 165 ps (576 MHz) after the injecting tap's rising edge, so the next tap edge follows it by 2348 ps and 1571 ps.
The sampler's latch 1 samples 170 to 589 ps after the prescaler edge, with a window of 130 ps, so no trim code puts the tap edge inside the window.
The nearest window misses the phase by 425 ps and 337 ps, every decision reads early, and tracking steps the current DAC up until the prescaler leaves its lock range and the loop follows it to the edge of the control window.

With the trim delays moved by 1.86 ns (384 MHz) and 1.09 ns (576 MHz) in the model, the same ramp at tt ends with no slip in either mode, after 51 and 41 tracking steps, with at least 270 mV of vctrl margin, and ss and ff end with no slip either.
The sampler therefore needs a fixed delay of about 2.3 ns in the 384 MHz mode and 1.5 ns in the 576 MHz mode ahead of its trim, or a tap whose edge falls inside its present reach.
The model bench prints `sampler_miss_384_ps` and `sampler_miss_576_ps`, the distance of the centred phase outside the nearest window, so the fix shows as a negative figure.
