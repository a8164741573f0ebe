# cqc_logic: tracking case expected a prescaler that slows when hot

tracking_follows_temperature required the current code to rise during a ramp to 125 C, as the earlier prescaler curves slowed when hot.
The measured typical curves run faster when hot (mode 0, capacitor code 1, code 64 runs 246.9 MHz at 27 C and 315.2 MHz at 125 C), so tracking stepped the code down from 43 to 21 and the check failed (logic bench at tt before the change, model and RTL).
The logic held lock and the sampler window through the ramp, so the step direction in the RTL was right.

The case now takes the sign of the drift from the parameters, as the free-running frequency at the locked capacitor and current code at 125 C less that at the starting temperature, and requires the code to move against it.
A drift of zero fails the check.
In the logic bench run `python3 -m cqc.benches.logic --dir build/run/logic2` the drift was +60.6 MHz and the code fell from 43 to 21, with lock and the sampler window held (model and RTL).
