# Loop bench: transistor runs at ff not started in lock

At ff the 384 MHz transistor run missed its quiet cycles, with fb moving from -33 to -92 ps over the three cycles before the step (`cqc.benches.loop --stage loop`, ff, `build/run/loop/ff`).
The model's band curve put vctrl at 0.639 V, where the core ran at 378.9 MHz, 1.3 % below the target, so the second pre-run stepped vctrl by 10.7 mV.
The oscillator was still following that step after three fb cycles (383.2, 383.6, 384.3 and 383.9 MHz in successive 10 ns windows), and in the judged run it went on to 384.6 MHz, which moved fb by about 20 ps a cycle.
The 576 MHz run at ff started the same way from 571.2 MHz and missed its quiet cycles by 52 ps.
The bench now measures the frequency at the band curve's vctrl in a 20 ns run from the operating point, then starts the long pre-run from the operating point at the corrected vctrl, so the oscillator never has to follow a step of more than a millivolt before the judged run.
In the fourth sign-off run of CI both ff transistor runs started within 3 ps of lock (quiet cycles 2.9 and 2.6 ps), and every transistor run at tt, ss and ff within 9 ps.
