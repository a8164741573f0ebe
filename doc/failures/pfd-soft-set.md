# cqc_pfd: slow set raised the gain

With 1 um devices in the three-PMOS set stack, q took about 400 ps to rise at tt against its keeper and loads, and with 2 um still about 200 ps.
When the reset came, the later side's q was still rising and fell early, so the later pulse shortened with the lag, and with 2 um the gain read 24.9 uA at tt against the pump's 21.1 uA (development runs of the pfd bench's deck, before the fix).

Fix: the set stack is 3 um, and q drives only its inverter, the first driver stage and one NAND input (0.6 / 0.5 um).
Over the lags of +50 and -50 ps the two pulses now differ by 103 ps at tt, and the gain is 23.0 uA (PFD and pump near lock, section 6).
