# Transistor runs: the ring's frequency at a held vctrl moved with the solver's step control

The acquisition at ff in the 384 MHz mode held an error of 75 to 125 ps for 60 cycles while vctrl crept up (failure note "a slow tail left the lock error at 107.8 ps"), and CI's runs started in lock drifted away from zero over their 20 cycles (quiet rows in `signoff/pending`).
Both read as an oscillator whose frequency moves at a fixed vctrl.
In the ff run's table (build/run/dev14_ff, `signoff sim` at commit c33cf72), clk0's phase against the reference moved by only 40 ps over the tail while fb's delay from clk0 stayed at 843 ± 5 ps, so the fb path is not it: the ring itself held 384.0 MHz while vctrl rose by about 1 mV, which the band curve's Kvco of 0.20 MHz/mV says should have made it 0.2 MHz faster.

## The ring alone at a held vctrl

`benches/dev/ring_step_control.py` runs the core's VCO and bias alone, with the core's loads, from their operating point with vctrl held by a source, and reads clk0's frequency over windows of four reference periods from 100 ns to 2 us.
At ff, band 1, vctrl 0.601 V (the ff 384 MHz run's lock point), development runs of 2026-12-25, each on one core. These ff runs were hand-written decks of the same circuit, loads and settings as the script, made before it and saving more nodes; they are not committed, and the script repeats them under the settings of the same names (its trtol7 setting read 380.05 MHz in the first window of a 350 ns check run, against 380.01 MHz here). The runs with vbf held used a copy of the VCO's subcircuit with vbf brought out to a port, which the script does not hold:

| setting | first window | last window | drift | spread (rms) | vbf's drift | Newton iterations |
|---------|--------------|-------------|-------|--------------|-------------|-------------------|
| trapezoidal, trtol 7 (ngspice's default; the loop's transistor runs until now, and the vco bench) | 380.014 MHz | 379.682 MHz | -875 ppm | 211 ppm | +2.9 uV | 245 547 |
| the same, vbf held by a source at its operating point | 379.663 MHz | 379.233 MHz | -1134 ppm | 297 ppm | held | 247 902 |
| trtol 3 | 378.033 MHz | 378.127 MHz | +249 ppm | 75 ppm | -21.4 uV | 458 605 |
| trtol 2 | 378.273 MHz | 378.426 MHz | +405 ppm | 136 ppm | -25.6 uV | 563 013 |
| trtol 1 | 378.505 MHz | 378.504 MHz | -4 ppm | 58 ppm | -6.9 uV | 722 217 |
| trtol 1, vbf held by a source at its operating point | 378.048 MHz | 378.039 MHz | -23 ppm | 45 ppm | held | 720 789 |
| reltol 1e-4 | 379.142 MHz | 379.032 MHz | -289 ppm | 85 ppm | +12.0 uV | 868 997 |
| maximum step of 1/100 period | 380.346 MHz | 380.470 MHz | +325 ppm | 126 ppm | -10.7 uV | 360 735 |
| maximum step of 1/200 period | 380.690 MHz | 380.830 MHz | +367 ppm | 112 ppm | -49.7 uV | 569 449 |

At tt, band 11, vctrl 0.668 V (near the 576 MHz lock point; the same script, run before its commit): trtol 7 drifted -310 ppm with a spread of 100 ppm rms (296 233 iterations), trtol 1 +483 ppm with 152 ppm rms (849 055 iterations), smoothly, while vbf fell by 60 uV.
Every other bias node, vbc and the converter's filters held within 0.05 mV in every run, and the floating plates of the switched-off band capacitors within 0.07 mV.
Held 0.1 mV higher by a source, vbf put the ring at ff 0.25 MHz lower on average over the same windows (6.6 ppm a uV), so vbf, behind its 15 us filter, is the one node whose small movements matter.

On the whole core (the tt 576 MHz acquisition deck of the same run, its first 60 ns), clk0 under trtol 7 ran 0.36 % slower than under trtol 1 and fb's third edge came 170 ps later; trtol 3 stayed within 11 ps of trtol 1. The Newton iterations were 12 105 at trtol 7, 18 734 at trtol 3 and 26 912 at trtol 1.

## Cause

Under ngspice's default truncation tolerance the step control alone moves the ring's simulated frequency: with vbf held by a source it still drifted by 1134 ppm in 2 us, and it wanders by 100 to 200 ppm rms between windows of 83 ns.
A type-II loop holds a constant phase error while it tracks a frequency ramp, the ramp's rate over the square of the loop's natural frequency: at ff in the 384 MHz mode (14.4 uA, 0.20 MHz/mV, N = 8 and 45 pF, a natural frequency of 0.45 MHz) a drift of 875 ppm in 1.8 us gives about 60 ps, the size of the ff tail's offset and twice the quiet rows' 30 ps.
At trtol 1 with vbf held the ring stayed within 23 ppm, so at that setting what is left follows vbf, whose charge moves by a few to 60 uV in 2 us by a different amount under each setting; how much of that is the circuit and how much the integration of the charge on its 77 pF is not separated yet. (Held by an ideal source, vbf also loses its ripple at the ring's rate, which put the ring 0.12 % lower than the free run at the same setting.)

## Fix

The loop's transistor runs (CI's runs started in lock and the acquisition runs alike) integrate at trtol 1.
CI's loop bench run with that change at tt and ff (`signoff sim signoff/customquadclock.toml loop --corner C` on a work tree of commit 275a7f8 with the change, 2026-12-25) gave:

| figure | limit | tt, trtol 7 (CI run c39ac13) | tt, trtol 1 | ff, trtol 7 (CI run c39ac13) | ff, trtol 1 |
|--------|-------|------------------------------|-------------|------------------------------|-------------|
| last three cycles in lock, 384 / 576 MHz | 30 ps | 61.9 / 16.7 ps | 25.5 / 9.1 ps | 64.3 / 34.8 ps | 26.7 / 41.4 ps |
| ten-cycle correction against the model's, 384 MHz | within 10 % | -14.3 % | +2.3 % | -1.4 % | +14.7 % |
| the same, 576 MHz | within 10 % | +5.9 % | +4.3 % | +15.7 % | +16.5 % |
| model error, worse mode | 20 % | | 3.7 % | | 12.4 % |
| CPU of the transistor runs with pre-runs, 384 / 576 MHz | | 1332 / 1511 s (CI run 6e51318) | 2409 / 2679 s | 1472 / 1850 s (CI run 6e51318) | 2782 / 3322 s |

CI run eeaf226 gave the same figures at tt and ff, and at ss 6.6 / 3.1 ps, +0.3 / -5.8 % and a model error of 5.2 %, all met.
At tt every quiet and correction row is now met; at ff the 384 MHz quiet row is met, the 576 MHz run still starts off lock (its first correction overshot to 579.08 MHz), and the core now corrects about 15 % more than the model in both modes, whose structure was chosen on runs at trtol 7.
Open: the vco bench, whose band curves and Kvco the model takes, still integrates at trtol 7, and the ring at trtol 1 still follows vbf's movement (`signoff/pending`, ring_step_control).
The vco bench's own run at trtol 1 at ff (`kvco_at` on bands 1 and 9, development runs of 2026-12-25) moved Kvco by -0.5 % and +1.6 % and the frequency at vdd/2 by -0.2 % against trtol 7, too little to explain the 15 %.
