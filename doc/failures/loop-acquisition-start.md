# Loop bench: the first acquisition runs stopped before their start

The first development run of the acquisition runs (`signoff sim signoff/customquadclock.toml loop --corner tt,ss,ff` on the work tree of 22:08 UTC on 2026-12-23, in which the loop bench's stage was the acquisition, now `cqc.benches.acquisition`) stopped in the pre-runs at every corner, for three causes.

1. At ss the start ran 1.49 % fast at 384 MHz and 1.31 % at 576 MHz, against at least 1.5 %.
   The start level was the core's lock point, estimated from the frequency run at the model's lock voltage, plus 10 % more than 1.5 % of the target over the model's Kvco, and the core's local Kvco at ss lay about a fifth below the model's there.
   Fix: the frequency run now runs at that first start level itself, and a start less than 1.65 % fast is raised by half as much again as the shortfall over the model's Kvco; the pre-run still refuses a start below 1.5 %.
   The model's count now starts from the vctrl where its band curve runs as fast as the run's measured start, so that both begin from the same frequency error.
2. At ff the 384 MHz pre-run reported the prescaler at 196.7 MHz against half of 392.9 MHz, 0.13 % off, against a bound of 0.1 %.
   The prescaler was locked: its edge kept the same place within 0.3 % of a VCO period against clk0 from 12 ns on.
   The check compared the prescaler's mean frequency over 24 ns with the VCO's over the last 12 ns, while the VCO's frequency still moved after its start from the operating point.
   Fix: both are now taken over the same window, 48 ns at 384 MHz and 24 ns at 576 MHz.
3. At tt the 576 MHz pre-run, 60 ns long, held two fb edges before its snapshot, and the next fb edge was taken from the spacing of three.
   Fix: the next fb edge is N cycles of the held VCO frequency after the last one.

The second and third fixes were checked by running the bench's pre-run step again on the recorded pre-runs of that run at tt and ff; the first by the next development run (Closed loop on transistors, section 8.4).

A later run stopped in the same way at ss (acquisition runs of 2026-12-24 at commit b24b7f1, build/run/lock/old/ss_1): the 384 MHz pre-run found its start 1.44 % fast, against at least 1.5 %.

4. The frequency run found its operating point only at the solver ladder's third setting, a 1e9 ohm shunt with gmin of 1e-11, and the pre-run at the first, a 1e10 ohm shunt, which runs the ring about 0.5 % slower (failure note "the transistor runs integrated the ring with another method than the vco bench").
   The level set from the frequency run's figure therefore came out short in the pre-run.
   Fix: a pre-run that finds the start less than 1.5 % fast runs again from its operating point with the level raised by half as much again as its shortfall against 1.65 % over the model's Kvco, at most three pre-runs (`START_RUNS` in `cqc.benches.acquisition`), and each raise is printed.
