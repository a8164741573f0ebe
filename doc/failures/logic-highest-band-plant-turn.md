# cqc_logic: lock lost in the highest band on a plant step of one turn

target_in_highest_band locked in band 15 with every calibration check met and then lost lock 416 cycles later, so the register read found the sequencer back in reset at band 8 (logic bench run `python3 -m cqc.benches.logic --dir build/run/logic2`, model and RTL).
The set-up still puts the target in the highest band. With its VCO scale of 0.796, band 15 runs 553.6 MHz at vdd/2 and band 14 runs 525.7 MHz, against a target of 576 MHz.

A trace of the plant at every cycle showed the prescaler angle stepping by exactly 2π at cycle 10757, at a detuning of 1.2 % against a half lock range of 20.5 %, with slip_state changing after it.
The step comes from the model's `adler_step`.
The angle sat on its stable value, the sine of the large angle rounded so that the rate came out at +8e-4 rad/s instead of zero, and the turn count came out at 12114.000000000002, so the ceiling took the next turn and the call returned the stable angle one turn on.
The call with theta 76114.56520293294, a 43276192.960143045, b 741556609.5622746 and dt 20.833 ns returns theta + 6.283185.
The same rounding in the plant's fb edge search at cycle 10506 moved vctrl by 9 mV without a committed step.

The logic read the change of slip_state as a prescaler slip and cleared lock, which is its specified behaviour, so the RTL is unchanged.
With the slip_state compare removed (the logic fault copy) the case passed, which confirms that the loss came from slip_state.
`adler_step` now returns an angle within 1e-9 of a turn from its stable value unchanged, with a pytest on the recorded call, and the case passes (`python3 -m cqc.benches.logic --dir build/run/integrate/logic3`, `failures = 0`).
