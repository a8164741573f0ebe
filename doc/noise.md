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

The following table gives the estimate at tt by source and mode (`python3 -m cqc.noise --corner tt`, schematic, typical model parameters).
The worse mode is 384 MHz, so `jitter_ps` is 52.2 ps rms against the limit of 15 ps and the stretch goal of 12 ps.

| source | 384 MHz (ps rms) | 576 MHz (ps rms) |
|--------|------------------|------------------|
| ring | 7.21 | 6.59 |
| V-I converter and its bias | 51.58 | 49.09 |
| pump | 1.23 | 0.94 |
| filter resistor | 2.44 | 1.63 |
| total | 52.16 | 49.56 |

The free-running figures at 1 MHz offset come from the same run and are compared with the plan in the next table.

| figure | 384 MHz | 576 MHz |
|--------|---------|---------|
| lock setting (band, vctrl) | 5, 0.583 V | 11, 0.606 V |
| ring frequency in the reference run | 383.5 MHz | 575.9 MHz |
| ring alone, L(1 MHz) | -102.8 dBc/Hz | -100.1 dBc/Hz |
| VCO with V-I converter, L(1 MHz) | -85.7 dBc/Hz | -82.5 dBc/Hz |
| plan for the VCO, L(1 MHz) | -103 dBc/Hz | -100 dBc/Hz |
| pump current at trim 7 | 13.96 uA | 20.93 uA |

The ring meets the plan's phase noise and its 6.7 ps share of the budget, but the V-I converter adds about 17 dB at 1 MHz and sets the total.
The cause and the fix are in `doc/failures/noise-vi-converter.md`.
`doc/img/phase_noise.png` shows the closed-loop phase noise by source in both modes.

Not counted are the D2S buffers, the dividers and prescaler, the PFD's own timing noise and the reference.

## 3 Runs

Under sign-off the model bench calls `cqc.noise.jitter` at tt and prints the figures above, each labelled as an estimate.
The command below makes the same run outside sign-off with the model's typical parameters and writes the figure.

| command | what it does |
|---------|--------------|
| `python3 -m cqc.noise --corner tt --dir build/run/noise/tt --plot doc/img/phase_noise.png` | both modes at tt, figures by source, the plot |
| `python3 -m cqc.noise --corner tt --parameters FILE` | the same with parameters saved by the model bench |

The run takes 143 to 164 s of ngspice CPU at tt on one thread, in nine decks, and 148 s under `signoff sim` with a private configuration. The four transients of the ISF take about 120 s of it.
