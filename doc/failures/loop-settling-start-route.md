# Loop bench: the settling run refused its start at ss

The first run of the loop bench at ss with the receivers (`signoff sim signoff/customquadclock.toml loop --corner ss`, commit 2b48919) exited with "the settling run starts from -2143 ps, not -2000 ps".

Cause: the settling run's reference passed the chip's kit buffer and 50 fF of route, while its behavioural fb passed a kit buffer from 50 ohm with no route, so at ss the reference reached the PFD 143 ps later than the deck placed it, beyond the check's 100 ps.

Fix: fb's stand-in takes the same buffer and route as the reference (commit c39ac13), so both reach the receivers with the same edge and delay. The settling run then started within the check and locked within 39.5 / 54.8 / 15.6 ps at tt / ss / ff in CI run c39ac13.
