# cqc_cp: force high never reached vhi

The first force driver was two five-transistor amplifiers, an NMOS and a PMOS pair with their outputs tied. It left vctrl at 0.776 V instead of 0.897 V 2.5 us after a step into cqc_lf (benches/dev/pump_force.sp, tt).
At the boosted tail current the narrow PMOS diode load dropped 0.78 V, so the NMOS pair went into triode for inputs above about 0.77 V.
The buffer is now a current-mirror amplifier with both pairs, wide diodes and 4x outputs, and its tails grow from 1.75 uA to 22.75 uA only while forced.
The forced level now comes within 10 mV in 1.46 us and ends 0.4 mV from vhi (cqc/benches/pump.py, tt).
