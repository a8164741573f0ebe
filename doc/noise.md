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

The following table gives the estimate at tt by source and mode from the model bench at commit 2e3860a (`signoff sim signoff/customquadclock.toml model --corner tt`, model parameters from its own block runs).
The VCO, pump and filter are simulated from their schematics and the prescaler from its extraction.
The worse mode is 384 MHz, so `jitter_ps` is 37.5 ps rms against the limit of 15 ps and the stretch goal of 12 ps, and the jitter rows stay open.

| source                                   | 384 MHz (ps rms) | 576 MHz (ps rms) |
| ---------------------------------------- | ---------------- | ---------------- |
| ring                                     | 8.00             | 6.96             |
| V-I converter and its bias               | 36.42            | 30.23            |
| pump                                     | 1.29             | 0.93             |
| filter resistor                          | 2.56             | 1.63             |
| prescaler, at the output (feedback path) | 3.11             | 1.86             |
| total                                    | 37.52            | 31.13            |

The free-running figures at 1 MHz offset come from the same run and are compared with the plan in the next table.

| figure                              | 384 MHz        | 576 MHz        |
| ----------------------------------- | -------------- | -------------- |
| lock setting (band, vctrl)          | 3, 0.628 V     | 11, 0.629 V    |
| ring frequency in the reference run | 384.0 MHz      | 576.1 MHz      |
| ring alone, L(1 MHz)                | -101.9 dBc/Hz  | -99.6 dBc/Hz   |
| VCO with V-I converter, L(1 MHz)    | -89.3 dBc/Hz   | -87.5 dBc/Hz   |
| plan for the VCO, L(1 MHz)          | -103 dBc/Hz    | -100 dBc/Hz    |
| pump current at the trim in lock    | 13.18 uA (6)   | 20.92 uA (7)   |

The prescaler's figures from the same run follow, all on its extracted layout.
The split of its free-running noise between the ring and the supply current was computed afterwards from the run's own noise tables and waveforms.

| figure                                              | 384 MHz                | 576 MHz                |
| --------------------------------------------------- | ---------------------- | ---------------------- |
| centred cap and current code                        | 1, 37                  | 1, 35                  |
| free-running, injectors held on (model's curve)     | 210.6 MHz (212.6 MHz)  | 320.6 MHz (320.8 MHz)  |
| detuning of the lock, fraction of the input         | -1.26 %                | -0.13 %                |
| half lock range (`pre_lock_*_pct`)                  | 18.5 %                 | 18.5 %                 |
| locking corner                                      | 70.8 MHz               | 106.5 MHz              |
| ISF of ap, mean and rms                             | 1.02e13, 1.77e13 rad/C | 0.84e13, 1.55e13 rad/C |
| frequency against current into vring                | 3.22 MHz/uA            | 2.67 MHz/uA            |
| free-running L(1 MHz), ring devices alone           | -89.7 dBc/Hz           | -87.7 dBc/Hz           |
| free-running L(1 MHz), with the supply current      | -80.2 dBc/Hz           | -77.4 dBc/Hz           |
| locked, own L(1 MHz) at its output                  | -117.2 dBc/Hz          | -117.9 dBc/Hz          |
| own additive jitter at its output, 10 kHz to 20 MHz | 4.84 ps rms            | 2.90 ps rms            |
| the supply current alone                            | 4.56 ps rms            | 2.76 ps rms            |
| at the VCO's output through H                       | 3.11 ps rms            | 1.86 ps rms            |

The prescaler's free-running noise is set by the flicker noise of the current that feeds vring (the current DAC, its mirror and the bias's ipre output), 9 to 10 dB above that of its own ring devices at 1 MHz.
The lock turns this frequency noise into a phase error that falls as 1/f, and the loop passes it below its bandwidth of about 1.5 MHz.
The prescaler is then the third source at 384 MHz, after the V-I converter and the ring, and it adds about 0.1 ps to the total there.
The standalone run `python3 -m cqc.noise --corner tt` at the same commit, with the model's typical parameters, centres the prescaler on the schematic's curves, which leaves it detuned by +3.9 % and +4.3 % on the extraction, and gives 3.72 and 1.79 ps at the output and 5.78 and 2.79 ps at its own output.

The ring alone comes within 1.1 dB of the plan's phase noise, but the V-I converter still adds about 12 dB at 1 MHz and sets the total.
The vbp diode M28 gives 42 % of the converter's remaining noise power, mostly as flicker noise, and the rest is spread over the gain path, the legs and the filter resistors (a `.noise` run with per-device contributions at the 384 MHz setting, `build/run/vconoise/dev`, tt).
The cause and the changes made so far are in the failure note on the converter's noise (cqc_vco_vi: converter noise sets the jitter).
`doc/img/phase_noise.png` shows the closed-loop phase noise by source in both modes, from the standalone run with the model's typical parameters.

The converter's control path from vctrl to vbp has a gain of 0.132 V/V at the 384 MHz setting and 0.097 V/V at the 576 MHz setting, and its first pole lies at the gain mirror's gate node.
An AC run of the noise deck (tt, schematic) puts the -3 dB point at 16.2 MHz and 16.0 MHz, against 10.8 MHz and 10.4 MHz before the changes, and the phase lag at 1.5 MHz is 8 degrees (11 degrees before).
The pole is still below the 30 MHz that would leave the loop's phase margin untouched.
The model's open loop and its plant hold it as one pole with the same phase lag at 1.5 MHz, which the model's block runs measure at every corner (loop model, section 1).

Not counted are the D2S buffers, the TSPC and monitor dividers, the prescaler's injecting inverters and output inverters, the PFD's own timing noise and the reference.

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
