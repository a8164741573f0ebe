# cqc_cp: forced vhi 15 mV low

With the current-mirror force buffer, vctrl settled 15 mV below vhi at tt (benches/dev/pump_offset.sp, tt, before the fix).
The 4x NMOS output mirror had 0.9 V on its drain against 0.32 V on its diode and carried 14 % more than four times the diode current, which the input pair had to cancel.
An NMOS cascode on that output, biased from the pump's cascode line, brings the offset at vhi to 1.6 mV (same deck, tt, final sizes).
The PMOS output has no cascode because it would cost the headroom at vhi, so vlo keeps an offset of 9.6 mV at tt and 8.0 mV at ss.
