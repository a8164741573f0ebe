# cqc_cp: forced vctrl settles slowly at ss and -40 C

At the crossing of ss devices, 1.14 V and -40 C (res and cap wcs), the forced vctrl took 2.10 us to come within 10 mV of its final value, and the final value sat 16 mV from the bias level (cqc.benches.pump, ss_cold, schematic).
The gain check takes its counts at least 2 us after a force change, so at this crossing its first counts can still see vctrl moving by about 10 mV, which is 0.6 % of the count difference.
At the three sign-off corners the settling takes 1.10 to 1.87 us and the error is 10.8 to 11.6 mV.
The force buffer and its tails were not changed with the 4-bit trim (code 7 carries the same current as the old code 4), so the figure describes the existing buffer. It is not fixed yet.
