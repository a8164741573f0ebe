# Loop bench: judged runs with the receivers still drifted 33 to 68 ps from a slow start

With the core's receivers in place, both PFD clocks reach the PFD with edges of 45 ps at tt, and the lock error is read there.
The loop bench's transistor runs at tt still drifted over their 20 cycles in lock, to 62.3 ps at 384 MHz and 33.5 ps at 576 MHz (`signoff sim signoff/customquadclock.toml loop --corner tt`, development run on the working tree after commit 8b5ab17, build/run/loopdev1_tt, old PFD).

Cause: the judged run did not start at the target frequency.
Its clk0 ran at 383.88 to 383.99 MHz over the first cycles, 0.03 % slow, and vctrl climbed by 0.5 mV over the 20 cycles while the error rose and then held, which is a type-2 loop still pulling in a frequency step.
The fixed header gate vbf, suspected first, moved by only 12 uV over the same cycles (a development copy of the judged deck with vbf saved), and setting it to its diode's voltage without correcting vctrl made the drift larger (81 ps).
Two parts of the start were found:

1. The second held pre-run measured the frequency over a single fb period, and single periods of the held ring scatter by about 0.03 % (20825 to 20839 ps in one pre-run at tt). The measured 384.075 MHz was such an outlier.
2. The last correction divided by the model's Kvco, 253 MHz/V at tt at 384 MHz, where the core's slope between the two held pre-runs read 352 MHz/V in one run, and the first held frequency came from a 12 ns window.

Attempts, each a run of the loop bench at tt:

| attempt | change | 384 / 576 MHz, worst of the last three cycles | ten-cycle correction against the model's |
|---------|--------|-----------------------------------------------|------------------------------------------|
| 1 | receivers, chip's drive (working tree after 8b5ab17) | 62.3 / 33.5 ps | -22.9 / -3.0 % |
| 2 | second pre-run over four fb cycles, the last two averaged (commit 2c3568e) | 67.7 / 41.1 ps | -19.2 / -6.3 % |
| 3 | new PFD, first held frequency over up to 40 ns, last correction on the core's own slope (merge of ddc485f into 6c3d304) | 61.9 / 16.7 ps | -14.3 / +5.9 % |

The third meets the 576 MHz quiet row at tt, and the same code gave 14.0 ps at ss at 384 MHz (the tolerance comparison, Closed loop on transistors, section 8.9).
At tt at 384 MHz the slope between the held pre-runs read 608 MHz/V over a step of 0.37 mV, outside half to twice the model's, so the model's slope was used, and the run's clk0 still wanders by about 0.015 % between 40 ns windows with vctrl held, where the 576 MHz mode stays within 0.003 %.
That wander, not the start, now sets the 384 MHz figure, and its source in the core is not found yet; the row stays in `signoff/pending`.
