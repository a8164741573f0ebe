# Jitter estimate

The random jitter of customquadclock is estimated from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in transient.
Every figure below is such an estimate at tt, made on the schematics and, for the prescaler, on its extracted layout.
The estimate counts five sources: the ring's own devices, the V-I converter with the bias current it takes from cqc_bias, the charge pump, the loop filter's resistor and the injection-locked prescaler.
The two VCO sources are computed free-running and shaped by the loop's high-pass 1 - H. The pump and the filter are computed as noise currents into vctrl and shaped by the low-pass H.
The prescaler's own phase noise is computed free-running, high-passed by its injection lock and then shaped by the low-pass H, since it sits in the feedback path.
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
Both header gates (vbf and vbc) are held as well, so that the converter's noise stays out of the ring's figure.
The noise decks run on Sparse 1.3, since KLU breaks `.noise`.

The ISF and the densities are combined as Hajimiri and Lee's effective ISF.
Noise at the offset frequency is weighted by the cycle's average of the ISF times the noise amplitude, which carries the ring's flicker noise, and noise near the carrier's harmonics is weighted by the rest of its mean square, at the white level found at the carrier.
The eight ring nodes are taken to behave alike, shifted in phase, and their noise is taken as uncorrelated.
A rerun with 32 bias points moved L(1 MHz) by 0.02 dB, and the ISF of a development run with 20 kicks two cycles apart (band 11 at 0.62 V) moved it by 0.2 dB (576 MHz, tt).

The V-I converter's noise is `.noise` of the ring current that its two header gates set, each gate's voltage times the four stages' header transconductance on it (from an operating point at the first bias point), referred to vctrl through the controlled gate's gain and turned into phase by the model's Kvco.
The headers' own channel noise stays in the ring's figure, since the sum is formed by a noiseless source from the gate voltages.
The pump's noise is its output current noise into a held vctrl with up and dn both on. It reaches vctrl only during the PFD's reset pulse, which a short PFD transient driving the pump measures (580 ps, a duty of 0.028 of the reference cycle, with the PFD of the runs in this section's tables, and 333 ps, a duty of 0.016, with the PFD of its own flip-flops, section 2). Its low-frequency part is therefore scaled by the duty squared, and the white part folded down from the reference harmonics adds the duty times one minus the duty of the white level.
The filter's noise is the short-circuit current of cqc_lf into a held vctrl, which is the resistor's noise through C1.
Both currents become output phase through 2 pi N / Icp, with Icp measured in the same deck.

### 1.3 Prescaler

The prescaler's own noise is found with the ring's method on the netlist that the model bench simulates, which under sign-off is the extraction of the drawn prescaler.
Outside sign-off `cqc.noise` reads the extraction that `signoff extract signoff/customquadclock.toml cqc_prescaler` writes to build/extracted after `make layout`.
The decks are the prescaler bench's, at the cap and current codes that the model's centring picks from the block runs, with inj_en low so that both injectors are held on and the ring runs free.
The tap is held at its peak. Left running at the input, it reaches the free ring through the extracted coupling and beats with it, which moved the edges by about 1 ps from cycle to cycle in a development run.

Two transients at 100 steps per cycle start from the bench's kicked state, and their edges are used from 12 ns on.
The kicked run adds 8 current pulses of 1 fC into ap, one a cycle, at phases that step by 1/8 of the cycle, and phase zero is the rising zero crossing of ap - an.
The two stages' edges lie a quarter of a cycle apart, so the offsets are read from half a cycle after each kick.
After a kick the supply node vring relaxes over several cycles, so the offsets settle only to within about 1 ps, against the ring's 10 fs, and a small part of each step is counted to the next kick.
A development run with 12 kicks two cycles apart, read 1.5 cycles after each kick, at 200 steps per cycle and with 16 bias points gave the ring devices' L(1 MHz) 0.6 dB higher and the same own jitter within 1 % (384 MHz, tt, extracted layout, centred codes of the model bench).

At 8 phases of the reference run's last cycle, ap, an, bp, bn and vring are held and `.noise` gives the short-circuit noise current into ap.
One more sweep holds vring at its mean and gives the noise current into it, which is that of the current DAC, its mirror and the bias's ipre output.
A third transient adds 4 uA into vring and compares the frequency with the reference run's over the same first 6 cycles, which gives the frequency's sensitivity to the supply current (3.2 MHz/uA at 384 MHz).
The ring's part is combined as Hajimiri and Lee's effective ISF over the four nodes ap, an, bp and bn, and the supply current's part as frequency noise through that sensitivity.

Locked, the prescaler tracks its input within its locking bandwidth, so its own phase noise is high-passed to first order at the corner f_c = L f_in (1 - x^2)^0.5.
L is the half lock range of the block runs (`pre_lock_*_pct`, Adler's fit of two unlocked runs, as a fraction of the input), and x is the detuning 2 f_n / f_in - 1 over L, with f_n the measured free-running frequency shifted by the block runs' injection shift.
In the input's phase units, theta = 2 phi_out - phi_in, Adler's equation reads d(theta)/dt = 2 pi (2 f_n - f_in) - 2 pi L f_in sin(theta), so the corner is the half lock range counted in input hertz, twice the half lock range at the output.
A test checks the corner against a numerical solution of this equation.
The locked prescaler's phase noise at its output, times 4 (the square of the VCO's frequency over the prescaler's), is the output-referred feedback noise, which H then shapes.
This is the same as the phase at fb times N through H.
The prescaler's own additive jitter is given at its output as well, integrated over the same band.

The locked phase of the block runs moves about half as far with detuning as Adler's equation predicts (`pre_phase_slope_384` and `pre_phase_slope_576` are -0.51 and -0.46 at tt), which points to a stiffer lock.
A corner taken from that slope would lie about twice as high and would halve the prescaler's figures, so the Adler corner gives the larger estimate.
The injecting inverters and gate drivers, whose timing noise the lock passes to the output, and the prescaler's output inverters are not counted.

## 2 Results

The following table gives the estimate at tt by source and mode from the model bench at commit 49df7b2 (`signoff sim signoff/customquadclock.toml model --corner tt,ss,ff`, development run, model parameters from its own block runs).
The VCO, pump and filter are simulated from their schematics and the prescaler from its extraction.
The worse mode is 384 MHz, so `jitter_ps` is 10.17 ps rms against the limit of 15 ps and the stretch row of 12 ps, and the V-I converter gives 3.59 ps of it against its budget of 7.9 ps.

| source                                   | 384 MHz (ps rms) | 576 MHz (ps rms) |
| ---------------------------------------- | ---------------- | ---------------- |
| ring                                     | 8.62             | 8.10             |
| V-I converter and its bias               | 3.59             | 3.61             |
| pump                                     | 1.55             | 1.17             |
| filter resistor                          | 2.05             | 1.39             |
| prescaler, at the output (feedback path) | 3.12             | 1.78             |
| total                                    | 10.17            | 9.22             |

The model bench prints the same estimate at ss and ff, where the rows are not judged, so that the datasheet can give jitter over the corners.
In the same development run it is 11.18 ps (384 MHz) and 9.35 ps (576 MHz) at ss and 8.86 and 8.08 ps at ff, and the figures of the sign-off run of CI are in the datasheet.

With the PFD of its own flip-flops and the core's receivers in front of it (PFD and pump near lock), the reset pulse in lock falls to 333 / 468 / 241 ps at tt / ss / ff, and the sign-off run of CI at commit c39ac13 (model bench, schematics and the extracted prescaler) gives the pump 1.19 and 0.88 ps at tt at 384 and 576 MHz, with totals of 10.12 and 9.19 ps; every other source moved by less than 0.01 ps. The totals are 11.12 and 9.30 ps at ss and 8.82 and 8.06 ps at ff in the same run.

The free-running figures at 1 MHz offset come from the development run of the table above and are compared with the plan in the next table.

| figure                              | 384 MHz        | 576 MHz        |
| ----------------------------------- | -------------- | -------------- |
| lock setting (band, vctrl)          | 4, 0.618 V     | 11, 0.658 V    |
| ring frequency in the reference run | 383.2 MHz      | 576.4 MHz      |
| ring alone, L(1 MHz)                | -100.9 dBc/Hz  | -97.8 dBc/Hz   |
| VCO with V-I converter, L(1 MHz)    | -100.4 dBc/Hz  | -97.4 dBc/Hz   |
| plan for the VCO, L(1 MHz)          | -103 dBc/Hz    | -100 dBc/Hz    |
| pump current at the trim in lock    | 14.89 uA (8)   | 22.33 uA (8)   |

The converter now adds 0.5 dB to the ring's own phase noise at 1 MHz, where it added about 12 dB before, and the VCO misses the plan's figures by 2.6 dB (384 MHz and 576 MHz) through the ring alone.
The ring is now the largest source. Its figure rose from 8.00 to 8.62 ps at 384 MHz with the split header and the stages' power switch (section 3).
A `.noise` run of the ring deck with per-device contributions at four bias points (384 MHz, tt, drain-side switch of attempt 7) put 77 % of the noise into outp0 at 3 MHz in the pull-down M5 of the stage, mostly flicker noise of a 0.13 um device, 12 % in the fixed header and 4 % in the controlled header.

The prescaler's figures from the same run follow, all on its extracted layout.

| figure                                              | 384 MHz                | 576 MHz                |
| --------------------------------------------------- | ---------------------- | ---------------------- |
| centred cap and current code                        | 1, 37                  | 1, 36                  |
| free-running, injectors held on (model's curve)     | 211.2 MHz (213.2 MHz)  | 323.9 MHz (324.3 MHz)  |
| detuning of the lock, fraction of the input         | -1.26 %                | -0.12 %                |
| half lock range (`pre_lock_*_pct`)                  | 18.7 %                 | 19.8 %                 |
| locking corner                                      | 71.6 MHz               | 113.9 MHz              |
| free-running L(1 MHz), with the supply current      | -80.1 dBc/Hz           | -77.3 dBc/Hz           |
| own additive jitter at its output, 10 kHz to 20 MHz | 4.80 ps rms            | 2.73 ps rms            |
| at the VCO's output through H                       | 3.11 ps rms            | 1.78 ps rms            |

The prescaler's free-running noise is set by the flicker noise of the current that feeds vring (the current DAC, its mirror and the bias's ipre output), about 9 dB above that of its own ring devices at 1 MHz.

The converter's control path from vctrl to the controlled gate vbc is one pole at the model's lag of 1.59 ns (384 MHz) and 1.87 ns (576 MHz) at tt, near 100 and 85 MHz, and 1.18 to 1.46 ns at ff, more than ten times the loop bandwidth (model bench block runs at commit 49df7b2).

### 2.1 Converter by device

The next table splits the converter's part (384 MHz, tt) by device, from a `.noise` run of the model bench's converter deck at commit 49df7b2 with per-device contributions, each weighted by a window Kvco of 250 MHz/V, the loop's high-pass at trim 8 and the integration like the estimate, which gives 3.57 ps against the bench's 3.59 ps at the local Kvco (development script `build/proto/devshare.py`, outside the project's benches).

| devices                                                         | share of the converter's noise power | flicker share |
| --------------------------------------------------------------- | ------------------------------------ | ------------- |
| controlled diode M59 (240 um / 1 um)                            | 52 %                                 | 28 %          |
| gate filter resistor R3 (200 kOhm rppd, above its corner)       | 27 %                                 | 0             |
| band reference filter resistor R2 (65 kOhm)                     | 4 %                                  | 0             |
| transconductor degeneration R5 to R9                            | 6 %                                  | 0             |
| fixed diode M54 and the isolation switches M55 and M56          | 5 %                                  | 48 %          |
| band reference M34, cqc_bias and everything else                | 6 %                                  |               |

Most of the converter's noise is thermal noise, of the controlled path and of the gate filter's resistor above its corner. Halving the resistor and doubling the capacitor (attempt 10) took the resistor's share from 46 % to 27 %, and a smaller resistor moves vbf less under leakage (failure note, cqc_vco_vi: the fixed gate filter read the solver's shunts); only a lower Kvco or a smaller controlled current lowers the controlled diode's share.
Before the split header 56 % of the converter's noise power was thermal, and only the vbp diode M28's share was mostly flicker noise.

Not counted are the D2S buffers, the TSPC and monitor dividers, the prescaler's injecting inverters and output inverters, the PFD's own timing noise and the reference.

## 3 Attempts

Each attempt was run on the schematic at tt.
Attempts 1 to 3 changed the earlier converter, and the jitter columns give ring, V-I converter, pump, filter and total in ps rms from `python3 -m cqc.noise`.

| attempt | change                                                                                                                                  | 384 MHz, ps rms                    | 576 MHz, ps rms                    | run                        |
| ------- | --------------------------------------------------------------------------------------------------------------------------------------- | ---------------------------------- | ---------------------------------- | -------------------------- |
| start   | redesigned converter (replica at vdd/2, one band reference, 3 um mirrors)                                                               | 7.95 / 85.11 / 1.30 / 2.58 / 85.53 | 6.88 / 77.81 / 0.94 / 1.63 / 78.14 | `build/run/vconoise/tt`    |
| 1       | rppd and cap_cmim low-pass filters (41 kHz) on the gates of the band legs, M51 and M53, and M45, vbp diode and its mirror twice as wide | 7.97 / 43.08 / 1.30 / 2.58 / 43.91 | 6.95 / 33.50 / 0.94 / 1.63 / 34.26 | `build/run/vconoise/tt_a1` |
| 2       | as 1, with the transconductor, replica, offset and gain diode at four times their current and the legs and summing diode at twice       | 7.97 / 33.09 / 1.30 / 2.58 / 34.16 | 6.96 / 27.22 / 0.94 / 1.63 / 28.16 | `build/run/vconoise/plot`  |
| 3       | as 2, with the filter resistors at 65 kOhm (160 kHz), so that vbp settles after pd within the sequencer's reset wait                    | 7.96 / 36.51 / 1.30 / 2.58 / 37.48 | 6.94 / 30.25 / 0.94 / 1.63 / 31.09 | `build/run/vconoise/plot3` |

The split header was prototyped on the converter's noise deck alone, at 384 MHz and tt, as the one bench at one corner.
The deck held the ring nodes at a settled transient's last edge and read the ring current that the two gates set, and the figure is the converter's jitter with the model's typical loop (development runs under `build/proto`, outside the project's benches).
On the same deck the earlier converter (attempt 3) gave 38.98 ps at its local Kvco of 366 MHz/V, which is the reference for the gains below.

| attempt | change                                                                                                                                                       | Kvco, MHz/V | converter, ps rms | gain    | largest share                          |
| ------- | ------------------------------------------------------------------------------------------------------------------------------------------------------------ | ----------- | ----------------- | ------- | -------------------------------------- |
| 4       | split header: fixed share through a 10 kHz rppd filter, controlled diode 1 to 2 with headers of 20 um / 0.5 um driven by the transconductor                  | 191         | 5.50              | -17.0 dB | controlled diode 50 % (63 % flicker)   |
| 5       | controlled diode 1 to 1 at 1 um, drain lifted by a 37 kOhm resistor and a 9 uA sink, gate filter resistor 1.6 MOhm rhigh (2.6 kHz), Kvco restored             | 344         | 5.46              | -17.1 dB | controlled diode 52 % (25 % flicker)   |
| 6       | Kvco lowered to 288 MHz/V (transconductor resistors 1.31 times longer), controlled headers 60 um / 1 um and diode 240 um / 1 um                              | 288         | 4.58              | -18.6 dB | controlled diode 48 %                  |
| 7       | 10 pF across the lift resistor, fixed legs and temperature mix placed again, Kvco 260 MHz/V with the loop filter scaled (model bench at commit 50538d2)     | 254         | 3.75              | -19.7 dB | controlled diode 66 % (26 % flicker)   |
| 8       | power switch moved to the headers' sources, gain legs at 1/11 of the base for a flat Kvco, gate filter 400 kOhm rppd (10 kHz), fixed legs placed again (model bench at commit cd82d5a) | 262         | 4.34              | -18.5 dB | gate filter resistor 40 %, controlled diode 38 % |
| 9       | lifted diode removed (its 370 ns recovery read as loop gain), controlled diode a plain 240 um / 1 um diode, fixed legs placed again (model bench at commit b1bbf62) | 250         | 4.08              | -19.0 dB | gate filter resistor 46 %, controlled diode 37 % |
| 10      | gate filter 200 kOhm into 77 pF, the same corner near 10 kHz (model bench at commit 49df7b2)                                                                  | 250         | 3.59              | -20.1 dB | controlled diode 52 %, gate filter resistor 27 % |

The gains of attempts 7 to 10 are taken against the model bench's 36.42 ps of CI run c3e87fa, since they come from the model bench. Attempt 8 gave up 0.6 ps of the converter's figure for a gate filter that leakage moves little, and gained 0.9 ps on the ring. Attempt 10 is the committed design.
Attempt 7's capacitor was needed for the transient, not the noise. Without it the ring's start pulled vbc down through the headers' gate-drain capacitance, and the lifted diode recovered through its 37 kOhm resistor in about 30 ns, so the vco bench read the band curves 3 % fast and the estimate's reference run fell short of its kicks (failure note, cqc_vco_vi: the lifted diode recovered slowly).

With the power switch between the headers and vring (attempt 7), the split header cost the ring's own figure 1.6 ps (8.00 to 9.60 ps at 384 MHz), and with the switch at the sources (attempt 8) 0.7 ps (8.69 ps).
Two stage variants were run on the ring's part of the estimate at 384 MHz, tt, each with vctrl set so that the ring runs at 384 MHz: the power switch shorted gave 8.89 ps (at vctrl 0.786 V, since the ring then needs more current), and pull-downs of 8 um / 0.26 um gave 9.96 ps. The longer pull-downs were not kept, since they gained nothing, and the switch was moved to the headers' sources for the quadrature (failure note, cqc_vco_stage: the power switch between headers and vring cost quadrature).

The vco bench's figures of the split-header converter at every corner and crossing are in VCO band steps and drift, section 5.

## 4 Runs

Under sign-off the model bench calls `cqc.noise.jitter` at tt and prints the figures above, each labelled as an estimate, and the prescaler's figures name the netlist they were simulated on.
The commands below make the same run outside sign-off and write the figure.
They need the prescaler's extraction first, from `make layout` and `signoff extract signoff/customquadclock.toml cqc_prescaler`, and stop with an error when it is missing.

| command | what it does |
|---------|--------------|
| `python3 -m cqc.noise --corner tt --dir build/run/noise/tt --plot doc/img/phase_noise.png` | both modes at tt with the model's typical parameters, figures by source, the plot |
| `python3 -m cqc.noise --corner tt --parameters FILE` | the same with parameters saved by the model bench |
| `python3 -m cqc.noise --corner tt --prescaler FILE` | the same with another netlist of cqc_prescaler, such as its schematic |

Before the prescaler was added the run took 143 to 172 s of ngspice CPU at tt on one thread, in nine decks. The four transients of the VCO's ISF take about 120 s of it.
The prescaler adds eight decks, three transients and one noise deck in each mode, and 79 s (standalone run) to 93 s (model bench) of CPU, so the whole estimate took 242 s and 259 s at commit 2e3860a.
`jitter_prescaler_cpu_s` gives its share in every run.
