# Loop bench: judged run at ss started 25 mV from lock

At ss the 576 MHz transistor run drifted from 8 ps to 1638 ps over its thirteen reference cycles, and the 384 MHz one from -225 to 398 ps (`cqc.benches.loop --stage loop`, ss, `build/run/loop/ss_first`).
The second pre-run lasted one fb cycle after vctrl was stepped by -7.9 mV, while the oscillator at ss follows such a step slowly (577.82, 577.56 and 577.16 MHz in successive 5 ns windows, about a third of the expected 1.9 MHz after 15 ns, with the V-I converter's internal node gate still moving).
The Kvco taken from the two pre-runs therefore read 57 MHz/V instead of about 236 MHz/V, and the judged run's vctrl was set 25 mV too low.
The second pre-run now lasts three fb cycles and measures the last one, and both corrections use the band curve's Kvco.
