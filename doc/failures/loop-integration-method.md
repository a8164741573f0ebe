# Loop bench: the transistor runs integrated the ring with another method than the vco bench

The model's band curves come from the vco bench, which integrates with the trapezoidal rule and a 1e10 ohm shunt at 50 points a period.
The loop bench's transistor runs integrated with Gear's second order and, on their first setting, a 1e9 ohm shunt and gmin of 1e-11, at the same 50 points a period.
The core's oscillator at ff ran 0.7 % slow against the band curve at the same vctrl (381.15 against 384 MHz, CI run 7b57ab3), and 1.3 % slow with the older converter (design review, finding 22).

`benches/dev/vco_integration.py` runs the vco bench's own sweep deck at two points under both settings, at 50 and at 400 points a period, with 20 ns of settling and five cycles measured (development runs at commit 61c03a2 with the work tree of the acquisition runs).

| corner, point | trap, 1e10 ohm, 50 points | trap, 400 points | gear 2, 1e9 ohm, gmin 1e-11, 50 points | gear 2, 400 points |
|---------------|---------------------------|------------------|----------------------------------------|--------------------|
| tt, band 4 at 0.60 V | 378.652 MHz | 378.711 MHz | 379.230 MHz | 380.578 MHz |
| tt, band 11 at 0.65 V | 572.704 MHz | 574.062 MHz | 582.074 MHz | 576.699 MHz |
| ff, band 4 at 0.60 V | 442.491 MHz | 442.942 MHz | 438.632 MHz | 445.249 MHz |
| ff, band 11 at 0.65 V | 655.641 MHz | 656.103 MHz | 663.654 MHz | 659.322 MHz |

Cause: at 50 points a period Gear's method moved the ring's frequency by -1.5 % to +0.9 % against its own run at 400 points, by band and corner, where the trapezoidal rule stayed within 0.24 %.
The shunt and gmin of the loop bench's first setting moved it a further 0.5 % fast (the two methods at 400 points).
At ff near the 384 MHz setting the two together put the loop bench's ring 0.9 % below the vco bench's (438.6 against 442.5 MHz), the size and sign of the core's difference there; near the 576 MHz setting they put it 1.2 to 1.6 % above.
Neither the load nor the supply of the VCO differs between the two benches in a way these runs needed; the difference was the solver's.

Fix: the acquisition runs (`cqc.benches.acquisition`, Closed loop on transistors, section 8) integrate with the trapezoidal rule and a 1e10 ohm shunt, as the vco bench does, and go to Gear's method at the same shunts only for a run that stops in its transient with "Timestep too small".
The trapezoidal rule had been dropped because it rang on the reference pad at ff (failure note "timestep too small at ff in the whole loop"), and it still does: with the pad's 200 fF the 576 MHz acquisition run at ff stopped so at 995 ns, on node ref_pad, and ran again with Gear's method (development run of section 8.4 there).
CI's loop bench now integrates its transistor runs started in lock in the same way, with the reference straight into the kit buffer (failure note "timestep too small at ff in the whole loop"), so its core runs on the vco bench's curves as well.
The trapezoidal rule took about a quarter less CPU than Gear's method on the same 120 ns of the whole core at tt (245 against 309 s, development runs of a deck of the whole core from its operating point with the prescaler's schematic).
