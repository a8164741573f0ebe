# Run times

CPU times are for one ngspice process on one thread, as ngspice reports them ("Total analysis time"), on the machine that runs CI (8 cores, shared with the other benches of the same run).

## 1 Loop bench

The whole transistor loop (about 820 MOS in the IP, kit cells counted by their transistors, and 2 us at 50 steps per VCO cycle) is the longest run of the project.

| corner | run | CPU | note |
|--------|-----|-----|------|
| tt | 2 us loop, 576 MHz, `signoff sim ... loop` | 3775 s | over the 30 minutes that a corner may take |
| ss | the same | 3127 s | over the 30 minutes |
| ff | the same | more than 3700 s | over the 30 minutes, run not finished in that session |
| tt, ss, ff | ten reference cycles at 384 MHz in the same bench | 451 s, 300 s, 497 s | |
| tt | 2 us loop with the first prescaler and D2S (`build/run/loop/tt_loop`) | 3504 s | development run |
| tt | ten reference cycles, 384 MHz, started near lock | 370 s | development run |
| ss | ten reference cycles, 576 MHz, started near lock | 382 s | development run |
| ff | ten reference cycles, 576 MHz, started near lock | 622 s | development run |

The 2 us run takes 52 to 63 minutes, so the loop exceeds the 30-minute limit of a corner.
The specification's two-run alternative therefore applies at every corner and is planned in the pending list: a settling run with behavioural oscillator and dividers fitted to their benches at that corner, and ten reference cycles on transistors alone, started in lock, showing the right count and a correction of the right sign.
Until it is built, the sign-off keeps the whole 2 us transistor run, with a limit of 110 minutes for the loop bench, and the 384 MHz ten-cycle run shares its wall time in a second ngspice process.

## 2 Block benches

| bench | CPU at tt / ss / ff | run |
|-------|---------------------|-----|
| vco | 426 / 390 / 522 s | `signoff run`, CI |
| prescaler | 1749 / 1950 / 2166 s (58, 66 and 73 transients) | `signoff run`, CI |
| buffer, one mismatch sample (both modes) | 113 to 213 s | `cqc.benches.buffer` outside sign-off |
| pump measurements | 27 / 25 / 27 s | `cqc.benches.pump` |

The prescaler bench exceeds its plan of 5 minutes a corner, because each lock decision is a 200 ns transient; shorter runs gave wrong verdicts at ss, where the locked phase still creeps by 10 ps after 120 ns.
