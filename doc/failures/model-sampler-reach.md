# Model: the sampler window cannot reach the locked prescaler phase

The model's temperature ramp at tt slipped about 2.8 million cycles in the 384 MHz mode and 3.2 million in the 576 MHz mode (`python3 -m cqc.benches.blocks --corner tt`, block runs on schematics), and ss and ff slip as much.
At the centred code the prescaler's output edge comes 256 ps (384 MHz) and 165 ps (576 MHz) after the injecting tap's rising edge, so the next tap edge follows it by 2348 ps and 1571 ps.
The sampler's latch 1 samples 170 to 589 ps after the prescaler edge, with a window of 130 ps, so no trim code puts the tap edge inside the window.
The nearest window misses the phase by 425 ps and 337 ps, every decision reads early, and tracking steps the current DAC up until the prescaler leaves its lock range and the loop follows it to the edge of the control window.

With the trim delays moved by 1.86 ns (384 MHz) and 1.09 ns (576 MHz) in the model, the same ramp at tt ends with no slip in either mode, after 51 and 41 tracking steps, with at least 270 mV of vctrl margin, and ss and ff end with no slip either.
The model bench prints `sampler_miss_384_ps` and `sampler_miss_576_ps`, the distance of the centred phase outside the nearest window, so the fix shows as a negative figure.

## Fix

A StrongARM latch reads the tap's level, so it resolves the falling tap edge, half a VCO period after the rising one, as well as the rising edge.
The falling edge follows the prescaler edge by about 1046 ps (384 MHz) and 703 ps (576 MHz) at tt, which needs far less added delay than the rising edge.
The latches now read inj_n where they read inj, so the falling edge is resolved with the old sense of early and late, and the tracking logic keeps its step direction.

The two modes still need different delays, and one delay serving both was not found.
Swept in the model against the trim delays of each corner's block run, an added delay holds the centred phase in the 384 MHz mode from 340 to 860 ps at tt and from 440 to 760 ps at ff, and in the 576 MHz mode up to 520 ps at tt and from 240 to 560 ps at ff.
A delay that grows by 40 % at ss and shrinks by 24 % at ff, as kit delay gates do, then holds both modes at no delay, and one with the 20 % spread of a polysilicon resistor into a MIM capacitor does not either, since the trim itself spreads the same way.
The sampler therefore gets a `mode` input, which selects between two chains of kit delay gates through a kit mux, 319 ps (576 MHz) and 586 ps (384 MHz) ahead of the trim at tt.

## Attempts

Each row gives the sampler's delay at trim 0, the window, and the model's miss and ramp with the prescaler figures of the model runs before this change (`build/run/model/tt_last`, `ss_final`, `ff_final`) and the sampler block run of `cqc.benches.blocks` at the corner (schematic).

| attempt                                  | corner | latch 1 at trim 0, 384 / 576 MHz | window  | miss, 384 / 576 MHz | ramp slips, margin, 384 / 576 MHz |
|------------------------------------------|--------|----------------------------------|---------|---------------------|-----------------------------------|
| rising edge, no added delay              | tt     | 170 / 170 ps                     | 130 ps  | 425 / 337 ps        | 2.8 M / 3.2 M                     |
| falling edge, mode delay                 | tt     | 756 / 489 ps                     | 130 ps  | −39 / −50 ps        | 0, 272 mV / 0, 270 mV             |
| falling edge, mode delay                 | ss     | 1069 / 690 ps                    | 193 ps  | −12 / −3 ps         | 0, 247 mV / 0, 230 mV             |
| falling edge, mode delay                 | ff     | 550 / 356 ps                     | 90 ps   | −4 / −4 ps          | 0, 321 mV / 0, 318 mV             |

The ss corner picks trim 0 in both modes and ff picks trim 7, so the centred phase lies inside the window at the end of the trim's reach there, and tracking holds it over the ramp from that point.
A delay that spreads less with the corner than kit gates do, such as a polysilicon resistor into a MIM capacitor, would bring both corners back towards the middle codes.
