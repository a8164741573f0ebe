# cqc_cp: forced vctrl settled slowly at ss and -40 C

At the crossing of ss devices, 1.14 V and -40 C (res and cap wcs), the forced vctrl took 2.10 us to come within 10 mV of its value at 3.1 us, and low sat 16 mV above vlo (cqc.benches.pump, ss_cold, schematic).
Run to 8 us, the step from vlo to vmid still moved 10 mV/us at 3.1 us and came within 10 mV of its final value only after 3.07 us (development copy of the pump bench's force deck, ss_cold).
Three causes were found.

- The force switch M85/M86 (4 um / 8 um) had 4 to 7.6 kOhm at vmid with 1.14 V and -40 C. The current into the filter's 60 pF through its 10 kOhm resistor dropped across it, and the switch also lengthened that time constant.
- At ss (125 C) and vhi the n-pair's drains sat 50 mV above its tail node, so the pair was in triode and the buffer's gain fell, leaving 3.3 kOhm at its output.
- Low was 13 to 16 mV high because three mirrors of the up path (M70, M67) and the down path (M72 under its cascode) ran at drain voltages far from their diodes.

The switch is now four 12 um / 24 um pairs, the input pairs are four times wider (weak inversion), the PMOS mirror diodes have L = 1 um (lower Vsg, so the n-pair keeps 0.1 V across it at ss and vhi), and both output mirrors are 6x.
The diodes M68 and M69 and the fold output M70 sit under cascodes (M120 to M122) on the pump's ncas line, so the diode and output sides of both NMOS mirrors see the same drain voltage.
With the new bench, which runs each step to the end of the gain check's first counted window (8 us) and times the settling against that final value, the worst settling is 1.27 us (vhi at ss) and the worst final error is 4.8 mV (vhi at ff_hot) over tt, ss, ff and the four crossings (cqc.benches.pump, run folders pump-CORNER, schematic).
Every level comes within 10 mV of its bias level within 1.68 us.
A short overshoot of 67 to 100 mV, over within 0.2 us of the change, appeared at ff_wcs with the new buffer (development copy of the force deck).
