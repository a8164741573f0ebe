# Loop model

The loop model (`cqc/model.py`) is a sampled loop with one update per 48 MHz reference cycle.
Within each cycle the PFD's events are taken in time order, and between two events the pump current is constant, so the filter, the VCO phase and the prescaler's phase are advanced by their exact solutions.
Its parameters are the figures of short block runs at one corner, made by `cqc/benches/blocks.py` with the same bench and corner as the figures it feeds.

## 1 Equations

The filter is R in series with C1, with C2 across, all from vctrl to ground.
With the pump current i held over an interval, the total charge Q = C1·vp + C2·vctrl grows by i·Δt, and the difference d = vctrl − vp relaxes towards i·τ/C2 with τ = R·C1·C2/(C1 + C2).
The pump cannot drive vctrl beyond the control window of 0.30 V to vdd − 0.30 V, so the charge is held at the window's edge.
Every reset of the PFD leaves a net charge q = t_r·Icp on vctrl, which is added to C2 as an impulse at the reset.
It comes from the pump's switching while up and down overlap, and t_r is negative when the charge is down.
In lock the pump's pulse takes it back, so fb settles −t_r after the reference.
The force levels drive vctrl with a time constant of 0.55 us while the plate follows through R·C1, which settles a 0.3 V step to 10 mV within 2 us.

The ring follows vctrl through the V-I converter, whose output vbp lags it.
The model holds that lag as one pole, so the ring's control u obeys τv·du/dt = vctrl − u.
The VCO runs at f = fb(u)·D(T)·s, where fb is the quadratic through the band's frequencies at 0.30 V, vdd/2 and vdd − 0.30 V, D(T) is the drift at a fixed control voltage against the corner's temperature, read on band 8 at vdd/2 and taken for every band, and s is the test hook `vco_scale`.
Over an interval of constant pump current vctrl is a constant plus a ramp plus the filter's decay, so u has a closed form of the same kind.
The VCO phase over an interval is the integral of f, linearised about u at the interval's start.

The prescaler follows Adler's equation in the angle θ between its output and the injecting VCO, counted in VCO radians:

    dθ/dt = 2π(2·fn − fvco) − 2π·L·fvco·sin θ

Here fn is the natural frequency with injection, which is the free-running frequency with both injectors held on times 1 + s_inj, and L is the half lock range as a fraction of the injecting frequency.
With inj_en low, L is zero and fn is the free-running frequency.
Lock holds sin θ = (2·fn − fvco)/(L·fvco), and outside the range θ beats at fvco·√(Δ² − L²).
At the lock ranges measured, 2π·L·fvco·T is 6 to 20 over one reference cycle, where an explicit step is unstable, so θ is advanced by the closed-form solution.
The sin and cos of θ/2 obey a linear equation whose matrix squares to (b² − a²)/4, which gives a cosh or a cos form, and the raw angle is unwrapped from the direction of motion.
A slip of one VCO cycle moves θ by 2π.

The prescaler's output edge comes p after the injecting tap's rising edge:

    p = p0 + σ·Tvco/(2π)·(θ + (g − 1)·sin θ)

where p0 is the phase at zero detuning, σ is +1 when the delay grows with the natural frequency, and g scales the slope of the ideal Adler phase.
The tap reaches the sampler's latches through a copy of the clock's trim chain, so latch 1 takes it at u = (p + D(trim)) mod Tvco after its last delayed rising edge, where D is the clock delay of the trim code less the tap's delay.
Early is u < Tvco/2, late is Tvco/2 ≤ u < Tvco − W, and the phase lies inside the window W otherwise.
Tracking steps the current DAC by one LSB every 1024 reference cycles when early (or late) holds in more than 48 of the last 64 decisions.
An early decision moves the code by −σ and a late one by +σ, which at the measured σ = −1 steps the current down on late.

The loop gain for the bandwidth counts the half-cycle sampling delay and the VCO's lag:

    L(s) = Icp·Kvco·Z(s)/(N·s)·exp(−s·T/2)/(1 + s·τv),   Z(s) = (1 + s·R·C1)/(s·(C1 + C2)·(1 + s·τ))

The bandwidth is the first frequency above the peak where |L/(1 + L)| falls to 1/√2.
Kvco is the local slope at the lock point of the band that the band search picks, and Icp is the pump current at the trim that the gain check picks from the counts that the band curves give.
With R = 10 kΩ, C1 = 60 pF, C2 = 5 pF, Icp·Kvco/N = 600 uA·MHz/V and no lag this gives 1.49 MHz, 0.89 MHz crossover, 55.6 degrees and 2.0 dB of peaking, and ±15 % of gain gives 1.27 to 1.71 MHz.
A lag of 15.5 ns, as at tt, raises the bandwidth of that loop to 1.61 MHz and takes its phase margin to 50.7 degrees, with 2.3 dB of peaking.
The cycle-by-cycle update gives about 1.41 MHz for the same loop, since it holds the exact sampling, while the rows use the definition above.

The gain check's trim is the k that minimises |RQ[k]·D − 256·D0|, with RQ[k] = round(256·r[k]), D the count difference between the high and low force levels over 256 cycles and D0 = 136 (N = 8) or 91 (N = 12).
The RTL holds the same integer rule.

## 2 Parameters

Each parameter comes from one block run at the corner.

| parameter        | meaning                                                  | run |
|------------------|----------------------------------------------------------|-----|
| `band_mhz`       | 16 bands at 0.30 V, vdd/2 and vdd − 0.30 V                | `vco.curves` |
| `drift_ratio`    | band 8 at vdd/2 at −40 and 125 C against the corner       | `vco.drift` |
| `pump_ua`        | pump current at each trim code, both modes               | `pump.trim_table` in mode 1, `pump.pump_current` at code 7 in each mode |
| `pump_offset_s`  | net charge of one PFD reset over the pump current, + up  | PFD and pump with vctrl held at the lock point and the gain check's trim, ref and fb edges together, two cycles |
| `vco_lag_s`      | time constant of vctrl to vbp, both modes                | AC of the VCO at the lock point's band and vctrl, one pole with the phase lag at 1.5 MHz |
| `r_ohm`, `c1_f`, `c2_f` | the filter at the corner                          | admittance of `cqc_lf` at 1 MHz and 1 GHz |
| `force_v`        | low, mid and high force levels                           | operating point of `cqc_bias` |
| `pre_free_mhz`   | free-running output at codes 0, 64 and 127, injectors held on | `prescaler.free_frequencies` at the corner; codes 0 and 127 at the other two of −40, 27 and 125 C, scaled in between |
| `pre_cap`        | cap code of the curves                                   | the first cap code from `prescaler.CAP_START` whose current DAC reaches the centred frequency |
| `pre_cap_ratio`  | frequency ratio for one cap code up                      | code 64 at the neighbouring cap code, mode 1 |
| `injection_shift`, `lock_half` | natural frequency with injection and half lock range | beats of two unlocked runs either side of the lock range, fitted to Adler's equation, then checked by locked runs |
| `phase_centre_s`, `phase_gain`, `phase_sign` | locked phase against detuning | `prescaler.locked_phases` at ±0.6 of the lock range |
| `window_s`, `trim_delay_s` | sampler window, and latch 1 delay less the tap delay at each trim | one run of eight samplers |

The reset charge and the lag are taken at each mode's lock point, where the band search, the lock and the gain check leave the loop on the band curves and force levels, so these two runs follow the VCO and bias runs.
The converter's phase falls faster than one pole's above about 5 MHz (76 degrees at 16 MHz at tt), so the pole is the one with the same lag near the loop's bandwidth.
The unlocked runs lie 35 % either side of the input, or 55 % where 35 % gives fewer than two whole beats, and each beat is read over whole cycles of the slip count.
Far from lock Adler's fit tends to overstate the range, so a side that does not lock at 0.6 of the fitted range is run at 0.3, and its edge is then taken at 0.45, which moves the natural frequency and narrows the range to match.
The tt parameters are typed into `model.typical()` for the tests and the logic bench.

## 3 Plant

`Plant` is the analog core as the logic sees it.
Each call to `cycle(controls)` advances one reference cycle and returns the rising edges of fb and mon within it, measured from the reference edge, and the sampler's early, late and slip_state as retimed at that edge.
fb is the TSPC's output of the prescaler (fb_sel 0) or of the bypass divider (fb_sel 1), and mon is the monitor's divide by 4 of the other one.
A change of fb_sel keeps the edges that each divider still needs.
A force level other than 0 drives vctrl and holds the pump off, and pd stops every output.

| hook                    | effect |
|-------------------------|--------|
| `temp`                  | temperature in C of the VCO drift and the prescaler curves |
| `vco_scale`             | multiplies the frequency of every band |
| `injection_shift`       | shift of the natural frequency when injection turns on, both modes |
| `slip_loop()`           | fb gains one cycle within the last 2 ns of the next reference cycle, and the PFD ignores the extra edge, as after a disturbance that held it saturated |
| `slip_prescaler()`      | the prescaler gains one VCO cycle within the last 2 ns of the next reference cycle |
| `unlock_prescaler(hz)`  | the prescaler runs free at hz without locking, and None restores it |
| `mon_offset_s`          | delays every mon edge |
| `start_locked(controls)` | places the loop in lock, with the prescaler at its locked angle |

## 4 Figures

The temperature ramp runs from −40 to 125 C in 10 ms with the band, pump trim and sampler trim held from a calibration at −40 C, and tracking on.
The calibration takes the cap code whose centred current code lies in the middle half of the DAC.
A loop slip is a whole fb cycle gained or lost against the reference, and a prescaler slip a change of θ by 2π.
The ramp's margin is the smallest distance of vctrl from the window's edges over the ramp.
The VCO's own margin is that of the static lock point over the same temperatures with the band held, which the ramp through the bypass divider gives within 0.1 mV at tt.

The following table gives the model bench's figures at each corner (`python3 -m cqc.benches.blocks`, block runs on the schematics in the tree from 06:54 to 07:01, with the sampler's tap replica, figures from the model).
The sampler's best trim is the one that the calibration at −40 C picks.

| figure                                   | tt            | ss            | ff            |
|------------------------------------------|---------------|---------------|---------------|
| `bw_384_mhz`, pump trim                  | 1.455, 6      | 1.475, 13     | 1.485, 1      |
| `bw_576_mhz`, pump trim                  | 1.476, 7      | 1.524, 15     | 1.440, 1      |
| phase margin, peaking (576 MHz)          | 55.6°, 2.0 dB | 55.4°, 1.7 dB | 54.6°, 2.4 dB |
| VCO margin to the window, 384 / 576 MHz  | 268 / 269 mV  | 241 / 209 mV  | 319 / 320 mV  |
| sampler trim, 384 / 576 MHz              | 3 / 3         | 3 / 3         | 0 / 3         |
| sampler miss, 384 / 576 MHz              | −57 / −53 ps  | −64 / −57 ps  | −40 / −27 ps  |
| `ramp_slips`, 384 / 576 MHz              | 0 / 0         | 0 / 0         | 0 / 0         |
| ramp margin, 384 / 576 MHz               | 268 / 269 mV  | 241 / 209 mV  | 319 / 320 mV  |
| CPU of the block runs (ngspice)          | 248 s         | 301 s         | 254 s         |
| CPU of the model figures (Python)        | 41 s          | 39 s          | 37 s          |

The ramp's margin equals the VCO's own margin at every corner, so the VCO's drift alone sets it.
At ff the 384 MHz mode uses trim 0, since its prescaler edge comes 143 ps after the tap's rising edge against 34 to 38 ps elsewhere.
At tt the jitter estimate of `cqc.noise` adds 160 s of ngspice to the bench.

The table predates the VCO lag and the reset charge, and the model bench has not been run since they went in.
The model on the parameters of the sign-off run of CI at commit df6f643, with the lag and reset figures of development block runs at the same lock points, gives the following loop figures (Python only).

| figure                                    | tt                  | ss                  | ff                  |
|-------------------------------------------|---------------------|---------------------|---------------------|
| `bw_384_mhz`, `bw_576_mhz`                | 1.572, 1.595 MHz    | 1.604, 1.657 MHz    | 1.597, 1.545 MHz    |
| phase margin, peaking (576 MHz)           | 50.8°, 2.3 dB       | 48.7°, 2.1 dB       | 50.4°, 2.6 dB       |
| `ramp_slips`, ramp margin (384 / 576 MHz) | 0 / 0, 268 / 268 mV | 0 / 0, 241 / 209 mV | 0 / 0, 319 / 320 mV |

The lag takes 4 to 7 degrees of phase margin and raises the bandwidths by about 0.1 MHz, and the reset charge leaves fb 25 to 48 ps late in lock at tt and ss, which the sampler does not see, since it times the prescaler against the VCO.
