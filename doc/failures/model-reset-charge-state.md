# Block runs: the reset charge took the PFD's start state

The model bench at ss gave a reset charge of -5641 ps of pump current in the 576 MHz mode (trim 15), where the 384 MHz mode gave -25.8 ps, and the model's ten-cycle correction came out 4485 ps against the transistor run's 228.8 ps (`signoff sim signoff/customquadclock.toml model --corner tt,ss,ff -j 3` at commit a008c02, and the loop bench of the same run).
The deck took the charge over the cycle of its only pair of ref and fb edges, from 5 ns before them. The PFD's flip-flops take any state at the operating point, and there dn was on from the start, so the pump sank current until the first edge reset it.
A first pair of edges now clears the PFD, and the charge is taken over the cycle of the second pair: -0.717 fC at ss in the 576 MHz mode (trim 15, 0.509 V), -0.436 fC in the 384 MHz mode and -0.357 fC at tt (development runs of `blocks.reset_charge`).
