# Block runs: the reset charge took the PFD's start state

The model bench at ss gave a reset charge of -5641 ps of pump current in the 576 MHz mode (trim 15), where the 384 MHz mode gave -25.8 ps, and the model's ten-cycle correction came out 4485 ps against the transistor run's 228.8 ps (`signoff sim signoff/customquadclock.toml model --corner tt,ss,ff -j 3` at commit a008c02, and the loop bench of the same run).
The deck took the charge over the cycle of its only pair of ref and fb edges, from 5 ns before them. The PFD's flip-flops take any state at the operating point, and there dn was on from the start, so the pump sank current until the first edge reset it.
A first pair of edges now clears the PFD, and the charge is taken over the cycle of the second pair: -0.717 fC at ss in the 576 MHz mode (trim 15, 0.509 V), -0.436 fC in the 384 MHz mode and -0.357 fC at tt (development runs of `blocks.reset_charge`).

The first pair of edges was not enough. In the sign-off run of CI at commit bb68a3d the same point gave -293.6 ps, and the loop's configuration failed on model_agreement (70.1 % at ss, 576 MHz).
The operating point of that deck under signoff again had dn on, and with four pairs of edges the charge then read -8.4, -0.89, +4.9 and +2.2 fC, cycle after cycle, so the pump's own nodes take several cycles to recover from the long first pulse.
The deck now starts both flip-flops cleared with `.ic`, as they are in lock, runs three cycles after the first pair of edges, and fails unless the last two agree within 10 % (or 0.05 fC).
With the cells of that CI run the charges are -0.717, -0.730 and -0.728 fC at ss in the 576 MHz mode, and the other five points agree within 3 % from cycle to cycle (development runs of `blocks.reset_charge` at tt, ss and ff).
A replay of that run's comparison with the corrected figure gives model_error_pct 18.1 / 10.9 / 16.4 % at tt / ss / ff.
The pump's slow recovery after a long dn pulse only follows a start with dn on; the transistor runs, which start in lock, do not show it (ss, 576 MHz: 0.8 ps over the quiet cycles).
