# cqc_logic: next-lower capacitor case sized for the old injection shift

After the model's typical parameters took the measured tt figures, prescaler_next_cap_down ended at capacitor code 1 instead of 0 (logic bench at tt before the change, "capacitor code 0 chosen (code 1)", model and RTL).
The case sets the injection shift of both modes to −14 %, and the typical shift in mode 1 is now −12.1 %.
The step therefore moved the locked range at capacitor code 1 only from codes 17 to 75 to codes 19 to 80, with its midpoint at 49, inside codes 32 to 95, and centring rightly kept code 1. The RTL was not at fault.

The shift is now −44 %, computed from the typical parameters with the case's own lock test.
It puts the locked range at capacitor code 1 at codes 84 to 127 (midpoint 105) and at code 0 at codes 35 to 110 (midpoint 72), so the case again needs the next lower code.
In the logic bench run `python3 -m cqc.benches.logic --dir build/run/logic2` the logic chose capacitor code 0 and current code 72, the model's midpoint (model and RTL).
