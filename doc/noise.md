# Jitter estimate

The random jitter of customquadclock is estimated from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in transient.
Every figure below is such an estimate, made on the schematic at tt.
The estimate counts four sources: the ring's own devices, the V-I converter with the bias current it takes from cqc_bias, the charge pump and the loop filter's resistor.
The two VCO sources are computed free-running and shaped by the loop's high-pass 1 - H. The pump and the filter are computed as noise currents into vctrl and shaped by the low-pass H.
H is the model's jitter transfer (`cqc.model.closed_loop`) at the pump trim that the gain check picks, and the shaped spectra are integrated from 10 kHz to 20 MHz in both modes.

## 1 Method

### 1.1 Ring sensitivity

The impulse sensitivity function (ISF) of the ring is measured at the band and vctrl that the model puts in lock, with the VCO loaded by its buffers and the serializer inputs as in the vco bench.
Two transients run the same deck with the trapezoidal rule and at most 200 steps per cycle. One is the unkicked reference, and the other adds 24 current pulses of 1 fC into outp0, one a cycle, at phases that step by 1/24 of the cycle.
The phase shift that a kick leaves is the jump in the offset between the two runs' zero crossings of all four stages' differential outputs, read from 0.75 cycles after the kick. Its ratio to the charge is the ISF at that phase, in rad/C.
Phase zero is the rising zero crossing of outp0 - outn0.
The offsets settle within 10 to 12 fs between kicks, and a development run with 3 fC kicks gave the same ISF within 6 % at its peaks as one with 1 fC (`build/run/noise/dev` and `dev3`, band 11 at 0.62 V, tt), so 1 fC is inside the linear range.

### 1.2 Device noise

The reference run's last cycle gives the eight ring node voltages and vbp at 16 phases.
At each phase these nodes are held by voltage sources, and `.noise` from 100 Hz to 10 GHz gives the short-circuit noise current into outp0, thermal and flicker noise of the kit's PSP models included.
vbp is held as well, so that the converter's noise stays out of the ring's figure.
The noise decks run on Sparse 1.3, since KLU breaks `.noise`.

The ISF and the densities are combined as Hajimiri and Lee's effective ISF.
Noise at the offset frequency is weighted by the cycle's average of the ISF times the noise amplitude, which carries the ring's flicker noise, and noise near the carrier's harmonics is weighted by the rest of its mean square, at the white level found at the carrier.
The eight ring nodes are taken to behave alike, shifted in phase, and their noise is taken as uncorrelated.
A rerun with 32 bias points moved L(1 MHz) by 0.02 dB, and the ISF of a development run with 20 kicks two cycles apart (band 11 at 0.62 V) moved it by 0.2 dB (576 MHz, tt).

The V-I converter's noise is `.noise` of vbp referred to vctrl, turned into phase by the model's Kvco.
The pump's noise is its output current noise into a held vctrl with up and dn both on. It reaches vctrl only during the PFD's reset pulse, which a short PFD transient driving the pump measures at 580 ps (a duty of 0.028 of the reference cycle). Its low-frequency part is therefore scaled by the duty squared, and the white part folded down from the reference harmonics adds the duty times one minus the duty of the white level.
The filter's noise is the short-circuit current of cqc_lf into a held vctrl, which is the resistor's noise through C1.
Both currents become output phase through 2 pi N / Icp, with Icp measured in the same deck.

## 2 Results

The following table gives the estimate at tt by source and mode on the converter as it now stands (`python3 -m cqc.noise --corner tt --dir build/run/vconoise/plot3`, schematic, typical model parameters).
The worse mode is 384 MHz, so `jitter_ps` is 37.5 ps rms against the limit of 15 ps and the stretch goal of 12 ps, and the jitter rows stay open.

| source                     | 384 MHz (ps rms) | 576 MHz (ps rms) |
| -------------------------- | ---------------- | ---------------- |
| ring                       | 7.96             | 6.94             |
| V-I converter and its bias | 36.51            | 30.25            |
| pump                       | 1.30             | 0.94             |
| filter resistor            | 2.58             | 1.63             |
| total                      | 37.48            | 31.09            |

The free-running figures at 1 MHz offset come from the same run and are compared with the plan in the next table.

| figure                              | 384 MHz        | 576 MHz        |
| ----------------------------------- | -------------- | -------------- |
| lock setting (band, vctrl)          | 3, 0.626 V     | 11, 0.628 V    |
| ring frequency in the reference run | 383.4 MHz      | 575.7 MHz      |
| ring alone, L(1 MHz)                | -101.9 dBc/Hz  | -99.6 dBc/Hz   |
| VCO with V-I converter, L(1 MHz)    | -89.3 dBc/Hz   | -87.5 dBc/Hz   |
| plan for the VCO, L(1 MHz)          | -103 dBc/Hz    | -100 dBc/Hz    |
| pump current at the trim in lock    | 13.18 uA (6)   | 20.92 uA (7)   |

The ring alone comes within 1.1 dB of the plan's phase noise, but the V-I converter still adds about 12 dB at 1 MHz and sets the total.
The vbp diode M28 gives 42 % of the converter's remaining noise power, mostly as flicker noise, and the rest is spread over the gain path, the legs and the filter resistors (a `.noise` run with per-device contributions at the 384 MHz setting, `build/run/vconoise/dev`, tt).
The cause and the changes made so far are in the failure note on the converter's noise (cqc_vco_vi: converter noise sets the jitter).
`doc/img/phase_noise.png` shows the closed-loop phase noise by source in both modes.

The converter's control path from vctrl to vbp has a gain of 0.132 V/V at the 384 MHz setting and 0.097 V/V at the 576 MHz setting, and its first pole lies at the gain mirror's gate node.
An AC run of the noise deck (tt, schematic) puts the -3 dB point at 16.2 MHz and 16.0 MHz, against 10.8 MHz and 10.4 MHz before the changes, and the phase lag at 1.5 MHz is 8 degrees (11 degrees before).
The pole is still below the 30 MHz that would leave the loop's phase margin untouched.
The model's open loop and its plant hold it as one pole with the same phase lag at 1.5 MHz, which the model's block runs measure at every corner (loop model, section 1).

Not counted are the D2S buffers, the dividers and prescaler, the PFD's own timing noise and the reference.

## 3 Attempts

Each attempt was run on the schematic at tt for the estimate and with the vco bench at tt, ss and ff.
The jitter columns give ring, V-I converter, pump, filter and total in ps rms, and every row of the vco bench (range, overlap, mid-band, step, drift, cold start, power) held at all three corners in every attempt.

| attempt | change                                                                                                                                  | 384 MHz, ps rms                    | 576 MHz, ps rms                    | run                        |
| ------- | --------------------------------------------------------------------------------------------------------------------------------------- | ---------------------------------- | ---------------------------------- | -------------------------- |
| start   | redesigned converter (replica at vdd/2, one band reference, 3 um mirrors)                                                               | 7.95 / 85.11 / 1.30 / 2.58 / 85.53 | 6.88 / 77.81 / 0.94 / 1.63 / 78.14 | `build/run/vconoise/tt`    |
| 1       | rppd and cap_cmim low-pass filters (41 kHz) on the gates of the band legs, M51 and M53, and M45, vbp diode and its mirror twice as wide | 7.97 / 43.08 / 1.30 / 2.58 / 43.91 | 6.95 / 33.50 / 0.94 / 1.63 / 34.26 | `build/run/vconoise/tt_a1` |
| 2       | as 1, with the transconductor, replica, offset and gain diode at four times their current and the legs and summing diode at twice       | 7.97 / 33.09 / 1.30 / 2.58 / 34.16 | 6.96 / 27.22 / 0.94 / 1.63 / 28.16 | `build/run/vconoise/plot`  |
| 3       | as 2, with the filter resistors at 65 kOhm (160 kHz), so that vbp settles after pd within the sequencer's reset wait                    | 7.96 / 36.51 / 1.30 / 2.58 / 37.48 | 6.94 / 30.25 / 0.94 / 1.63 / 31.09 | `build/run/vconoise/plot3` |

The vco bench's figures of the three attempts follow (`python3 -m cqc.benches.vco --corner NAME`, schematic). Power is that of the ring with the V-I converter near 576 MHz, and CPU is that of the whole bench.

| attempt | corner | f_min, MHz | f_max, MHz | overlap | band 0 at vdd/2, MHz | band 15 at vdd/2, MHz | largest step | drift  | Kvco, MHz/V | power, mW | cold start | CPU   |
| ------- | ------ | ---------- | ---------- | ------- | -------------------- | --------------------- | ------------ | ------ | ----------- | --------- | ---------- | ----- |
| 1       | tt     | 208.4      | 797.5      | 28.3 %  | 318.7                | 694.9                 | 5.52 %       | 0.44 % | 338 to 364  | 1.31      | yes        | 131 s |
| 1       | ss     | 196.5      | 652.5      | 18.7 %  | 271.8                | 590.1                 | 5.64 %       | 0.09 % | 234 to 272  | 1.02      | yes        | 123 s |
| 1       | ff     | 218.6      | 964.0      | 37.3 %  | 378.6                | 817.2                 | 5.45 %       | 1.13 % | 442 to 475  | 1.58      | yes        | 154 s |
| 2       | tt     | 209.3      | 796.6      | 28.0 %  | 318.7                | 694.8                 | 5.52 %       | 0.46 % | 336 to 361  | 1.48      | yes        | 162 s |
| 2       | ss     | 197.1      | 652.0      | 18.5 %  | 271.8                | 590.1                 | 5.64 %       | 0.09 % | 233 to 270  | 1.15      | yes        | 134 s |
| 2       | ff     | 220.0      | 962.1      | 37.0 %  | 378.7                | 817.0                 | 5.43 %       | 1.14 % | 438 to 471  | 1.77      | yes        | 174 s |
| 3       | tt     | 209.5      | 796.8      | 28.0 %  | 318.9                | 694.9                 | 5.51 %       | 0.43 % | 336 to 361  | 1.48      | yes        | 131 s |
| 3       | ss     | 197.2      | 652.0      | 18.5 %  | 271.9                | 590.1                 | 5.62 %       | 0.05 % | 233 to 270  | 1.15      | yes        | 116 s |
| 3       | ff     | 220.2      | 962.5      | 36.9 %  | 378.9                | 816.8                 | 5.47 %       | 1.13 % | 438 to 471  | 1.77      | yes        | 150 s |

Attempt 3 is the committed design.
After a 20 us pd its vbp is back within 1 mV of its final value 8.4 us after release, where attempt 2 took 29.5 us, longer than the 21.3 us that the sequencer waits before the band search (a transient of the noise deck with the ring nodes held, 384 MHz setting, tt, `build/run/vconoise/dev/pd_a3.sp`).
Its power at ff leaves 0.13 mW of the 1.9 mW budget, which is not enough to widen the vbp diode again, and a longer diode would break the drift row (see the failure note).

## 4 Runs

Under sign-off the model bench calls `cqc.noise.jitter` at tt and prints the figures above, each labelled as an estimate.
The command below makes the same run outside sign-off with the model's typical parameters and writes the figure.

| command | what it does |
|---------|--------------|
| `python3 -m cqc.noise --corner tt --dir build/run/noise/tt --plot doc/img/phase_noise.png` | both modes at tt, figures by source, the plot |
| `python3 -m cqc.noise --corner tt --parameters FILE` | the same with parameters saved by the model bench |

The run takes 143 to 172 s of ngspice CPU at tt on one thread, in nine decks, and 148 s under `signoff sim` with a private configuration. The four transients of the ISF take about 120 s of it.
