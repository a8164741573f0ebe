# cqc_vco_vi: converter noise sets the jitter

On the first cut of the V-I converter the jitter estimate was 52.2 ps rms, and on the redesigned converter (replica at vdd/2, one band reference, 3 um mirrors) it rose to 85.5 ps rms at 384 MHz and 78.1 ps rms at 576 MHz, against the limit of 15 ps (`python3 -m cqc.noise`, tt, schematic, an estimate from simulated sensitivities and device noise, run `build/run/vconoise/tt`).
The converter alone gave 85.1 and 77.8 ps of it, while the ring gave 7.9 and 6.9 ps.

The cause is that every current on the way to vbp adds its device noise to a small controlled share.
A `.noise` run with per-device contributions at the 384 MHz lock setting, weighted by the loop's high-pass and integrated like the estimate, split the converter's 85 ps as follows (tt, schematic).

| devices                                                                         | share of the converter's noise power |
| ------------------------------------------------------------------------------- | ------------------------------------ |
| ivco from cqc_bias and the band reference (M1, M14, M47 to M49, M70 to M73, R2) | 61 %                                 |
| vbp diode M28, flicker noise mostly                                             | 15 %                                 |
| gain path (M2, M45, M53, M44, R1)                                               | 12 %                                 |
| legs and summing mirror (M4, M16, M26, M27, M52, M51)                           | 11 %                                 |

The fix filters what carries no control signal and widens what does.
The gates of the band legs, of the band reference's bottom mirror devices (M51, M53) and of the replica mirror (M45) now hang on rppd and cap_cmim low-pass filters of 65 kOhm and 15 pF (160 kHz), which removes most of the band reference, ivco and the replica from the estimate.
The transconductor, its replica, the offset and the gain diode carry four times their current at the same current density, so the same mirror output comes with half the relative noise, and the legs with the summing diode carry twice their current.
The vbp diode and its mirror are twice as wide.
The estimate then fell to 37.5 ps at 384 MHz and 31.1 ps at 576 MHz (run `build/run/vconoise/plot3`), with every row of the vco bench holding at tt, ss and ff (see the attempts in Jitter estimate).

The filters first had 260 kOhm (41 kHz), which gave 34.2 ps, but their capacitors discharge during pd and recharge slowly afterwards.
After a 20 us pd, vbp came back within 1 mV of its final value only 29.5 us after release, while the sequencer's reset step waits 1024 reference cycles (21.3 us) before the band search (a transient of the noise deck with the ring nodes held, 384 MHz setting, tt, `build/run/vconoise/dev/pd384.sp`).
With 65 kOhm vbp is within 1 mV after 8.4 us and within 0.3 mV after 10.1 us (the same deck on the committed netlist, `pd_a3.sp`). The vco bench's pd pulse of 4 ns is too short to show this.

The jitter rows stayed open after this fix.
The vbp diode M28 then gave 42 % of the converter's noise power, mostly flicker noise of a 0.26 um device on the header gate, and the rest was spread over the gain path, the legs and the filter resistors, 56 % of it thermal.
A diode of twice the length was tried in operating-point runs with the ring nodes held (tt process at -40 and 125 C, `build/run/vconoise/dev`) and changed the header-to-diode current ratio by 17 % between -40 and 125 C (against 4 % at 0.26 um), which would break the drift row, so its length stayed matched to the headers.

The converter's structure was the deeper cause: at the lock setting only 2.2 uA of the 60.9 uA it summed was controlled by vctrl, and the whole current passed the summing mirrors and M28 unfiltered.
The converter was therefore rebuilt as a split header.
About 80 % of the ring current now comes from a fixed header whose gate hangs on a 10 kHz rppd and cap_cmim filter, and the rest from a controlled header mirrored 1 to 1 from a diode that the transconductor drives directly.
The converter's part of the estimate fell to 4.34 ps at 384 MHz and 4.44 ps at 576 MHz, and the total to 10.55 ps and 9.72 ps, so both jitter rows are met (model bench at commit cd82d5a, tt; the attempts are in Jitter estimate, section 3).
