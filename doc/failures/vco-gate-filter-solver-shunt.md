# cqc_vco_vi: the fixed gate filter read the solver's shunts

The first split-header converter filtered the fixed header gate vbf through a 1.6 MOhm rhigh resistor into 38 pF.
On it the loop bench's transistor runs found the core's oscillator 5.4 to 6.4 % fast against the vco bench's band curve at the same vctrl (406.8 MHz for 384 MHz at tt, 404.9 MHz at ff, `signoff sim signoff/customquadclock.toml loop`, development runs at commit 50538d2), and model_agreement reached 26.6 % at ff against its limit of 20 %.

The cause is the solver's shunt, not the circuit.
The loop bench's transistor decks start with rshunt=1e9 and gmin=1e-11, where the vco bench and the model's block runs use rshunt=1e10.
Every node on vbf, the headers' internal gate nodes and the capacitor's and switches' internal nodes among them, then leaks about 0.7 nA to ground, about 5 nA in all, which drops 8 mV across the filter resistor.
The same ring deck run both ways gave 381.9 MHz and 405.0 MHz at band 4 and 0.607 V, with vbf at 673.9 and 666.0 mV (development deck at tt).

The resistor is now 400 kOhm of rppd, as the plan gives it, which puts the filter's corner at 10 kHz and the same shunts' drop at 1.5 mV, or 0.9 % of frequency (384.0 against 380.5 MHz on the same deck).
The resistor's own noise is then four times larger above the corner, and the converter's part of the jitter estimate is given with it in Jitter estimate, section 2.
Real leakage on vbf is far below the solver's: both switches on it have no drain-source voltage in operation, and the headers' gate leakage at 0.55 V is of the order of femtoamperes.

At 400 kOhm the loop bench's ff corner still missed model_agreement (31.2 % at commit b1bbf62). The suspect left was the ring's start, which kicks vbf by about 2 to 2.5 mV through the fixed headers' gate-drain capacitance, a kick that relaxes with the filter's 15 us through the judged cycles.
The filter is now 200 kOhm into 77 pF, the same corner near 10 kHz: the same charge moves vbf half as far, the shunts' drop is 0.7 mV, and the resistor's noise voltage above the corner falls by 3 dB.
On the vco bench's circuit at tt the free-running frequency then moves by 0.01 % over 440 ns after the start, and at ff the response to a 5 mV step of vctrl stays at 249 to 257 MHz/V from 5 ns to 340 ns after the step (development decks at band 4, 0.609 V at tt and band 1, 0.616 V at ff).
model_agreement at ff came to 23.8 % with it (`signoff sim signoff/customquadclock.toml loop --corner ff`, development run on the circuit of commit 49df7b2, which CI run 7b57ab3 repeats), still above its limit, so the kick was only part of the miss; the rest is listed in pending with its attempts.
