# customquadclock

customquadclock is a quadrature clock generator for the quarter-rate serializer of a 2.304 Gb/s serial-link transmitter, on IHP SG13G2 (sg13_lv devices, 1.2 V +-5 %, -40 to 125 C).
From a 48 MHz reference it delivers four phases (0, 90, 180 and 270 degrees) at 384 MHz (N = 8) or 576 MHz (N = 12).
It is an integer-N charge-pump PLL whose feedback prescaler is an injection-locked two-stage ring that divides by 2, followed by a TSPC divider by 4 or 6.
A sampler compares the prescaler's phase with the injecting edge, so that background logic can keep the prescaler centred while temperature drifts.

## 1 Block diagram

```
 ref 48 MHz --->[ PFD ]--up/dn-->[ CP ]-->[ LF ]--vctrl-->[ VCO: V-I, 4-stage ring, 16 bands ]--> 4 x D2S --> clk0/90/180/270
            fb ^                   ^ mode, trim, force                 | stage 1 (inj, injb)   | stage 3
               |                                                       v                       v
          [ TSPC /4 or /6 ]<--[ feedback select ]<--[ prescaler /2 (ILFD, DACs) ]     [ TSPC /2 bypass ]
                               [  (2 x mux2)    ]<-----------------------------------------------+
          [ monitor /4 ]<------[                ]      prescaler out --> [ sampler: early, late ] (retimed to ref)
```

The leaves are xschem schematics in `xschem/`, and the levels above them are hand SPICE in `spice/` (`cqc_vco`, `cqc_core`).
Benches are Python command benches in `cqc/benches/`, which write plain ngspice decks, and development decks in `benches/dev/`.

## 2 Results

The following table gives each row of the specification with its figure, the run that made it and the corners (tt / ss / ff).
No block is drawn yet, so every figure comes from schematics.
Rows that are not met or not measured yet stand in `signoff/pending`, which CI prints.

| row | limit | figure (tt / ss / ff) | run |
|-----|-------|-----------------------|-----|
| lock_typical, lock error over the last 20 reference cycles | at most 100 ps | 47.8 ps (tt) | `signoff sim ... loop`, schematic |
| lock_corners, the same at every corner | at most 100 ps | 47.8 / 196 ps / ff not finished | `signoff sim ... loop`, schematic |
| power, locked at 576 MHz, serializer loads excluded | at most 10 mW | 2.94 mW (tt) | `signoff sim ... loop`, schematic |
| reference_spur (stretch), from vctrl ripple | at most -40 dBc | -80 dBc (tt) | `signoff sim ... loop`, schematic, an estimate |
| range_low, lowest band at 0.30 V | at most 370 MHz | 184.7 / 160.3 / 223.3 MHz | `signoff run`, vco bench, schematic |
| range_high, highest band at vdd - 0.30 V | at least 590 MHz | 858.0 / 655.1 / 1086.9 MHz | `signoff run`, vco bench, schematic |
| band_overlap | at least 3 % | 22.6 / 18.0 / 27.7 % | `signoff run`, vco bench, schematic |
| mid_low_band, lowest band at vdd/2 (project row) | at most 384 MHz | 288.9 / 229.8 / 372.5 MHz | `signoff run`, vco bench, schematic |
| mid_high_band, highest band at vdd/2 (project row) | at least 576 MHz | 757.5 / 589.6 / 943.5 MHz | `signoff run`, vco bench, schematic |
| prescaler_lock_384, smaller side | at least 5 % | 11 / 22 / 9 % | `signoff run`, prescaler bench, schematic |
| prescaler_lock_576, smaller side | at least 5 % | 12 / 23 / 9 % | `signoff run`, prescaler bench, schematic |
| vco_cold_start, prescaler_cold_start (project rows) | oscillates | yes at every corner | `signoff run`, vco and prescaler benches, schematic |
| mode0_count, ten 384 MHz cycles (project row) | 8 VCO cycles per fb cycle | 9 in the first cycle, then 8 / 8 / 8 | `signoff sim ... loop`, schematic |
| mode0_sign (project row) | correction of the right sign | right at every corner | `signoff sim ... loop`, schematic |
| quadrature_error, five mismatch seeds at tt | at most 4 deg | 1.1 to 1.8 deg | buffer bench outside sign-off, schematic |
| duty_cycle, the same seeds | at most 2.5 % | at most 1.25 % | buffer bench outside sign-off, schematic |
| bandwidth_384, bandwidth_576, jitter, temperature_ramp_slips, model_agreement | see the specification | not measured | the model is not built yet |
| logic_bench, logic_reset, flow_routing, flow_setup, flow_hold | see the specification | not measured | the logic is not built yet |

Other figures of the same runs follow.

| figure | value (tt / ss / ff) | run |
|--------|----------------------|-----|
| Kvco, local slope at vdd/2 | 332 to 347 / 243 to 259 / 430 to 449 MHz/V | vco bench |
| VCO drift at a fixed control voltage, -40 to 125 C | 8.2 / 7.8 / 8.6 % (plan: at most 6 %) | vco bench |
| largest band step at vdd/2 | 7.6 / 7.4 / 7.6 % (plan: at most 5 %) | vco bench |
| ring and V-I power, eight D2S power, near 576 MHz | 1.30 and 1.19 / 0.87 and 0.90 / 1.75 and 1.66 mW | vco bench |
| prescaler power, locked at 576 MHz | 141 / 145 / 139 uW | prescaler bench |
| prescaler current DAC step | 0.59 / 0.43 / 0.68 % | prescaler bench |
| pump current at trim 4, 576 MHz mode (up / down) | 20.99 / 20.98 uA at tt | `cqc.benches.pump`, tt |
| CPU time of the 2 us loop run | 3775 s at tt, 3127 s at ss | `signoff sim ... loop` |

The `signoff run` figures come from the sign-off run of CI on the same leaves and benches, and the loop figures from `signoff sim signoff/customquadclock.toml loop --corner tt,ss,ff`.
At ss the loop is still settling at 2 us (196 ps over the last 20 cycles), because its gain at pump trim 4 is about 0.63 of nominal (Kvco 254 MHz/V, Icp 17.7 uA) and the trim that the gain check would pick is not preset yet.
The lock transient at tt is `doc/img/lock_transient.png`.
Random jitter and phase noise are not estimated yet, and no figure here is a jitter.

## 3 Set-up

Two commands on a fresh machine, from the repository's root:

| command | what it does |
|---------|--------------|
| `make lock` | installs the Python packages, netlists every leaf from its schematic, runs the whole transistor loop at the typical corner, prints its figures and writes `doc/img/lock_transient.png` |
| `make test` | netlists every leaf, runs pytest, then `signoff run` whole on each configuration in `signoff/` (what `.ci/run` calls) |

The project needs these tools on the machine: the IHP SG13G2 kit under `$PDK_ROOT`, xschem, ngspice, Python 3.11 with the packages of `requirements.txt`, and `signoff`, the sign-off command of this workplace.
`signoff run` prints one verdict on its last line, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failed item is listed in `signoff/pending`, which `make test` prints.
A missing tool or kit stops `make` with an error.

## 4 Documents

| document | contents |
|----------|----------|
| `doc/design_review.rst` | the review of the plan: failing cases, fixes and the runs that cover them |
| `doc/loop_bringup.md` | the order in which behavioural blocks were replaced by transistors |
| `doc/failures/` | one note for each design failure met, with its cause and fix |
