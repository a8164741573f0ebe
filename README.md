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

The following table gives each row of the specification and the project's own rows with their figures (tt / ss / ff), each with the run that made it.
Only the prescaler is drawn, and every bench that holds it (prescaler, model and loop, and prescaler_drawn in the prescaler's own configuration) simulates its extracted layout. Every other block is simulated from its schematic, and the model's figures come from block runs at the same corner with the extracted prescaler.
CI run e4583eb below is the sign-off run of CI (`.ci/run` on a fresh clone of main at commit e4583eb), which prints the figures of record; rows that it does not meet stand in `signoff/pending`, which CI prints. Rows that name another run come from that run.

| row | limit | figure (tt / ss / ff) | run |
|-----|-------|-----------------------|-----|
| lock_typical, lock_corners, lock error over the last 20 reference cycles | at most 100 ps | 65.2 / 86.6 / 9.4 ps | loop bench in CI run e4583eb, with the extracted prescaler (the same figures as the development runs of the loop notes, section 6.3), settling run (behavioural oscillator and dividers, the rest on transistors) |
| the same on the whole 2 us transistor loop | at most 100 ps | 55.9 / 25.6 ps / ff not finished | `make lock`, `make lock-corners`, schematic |
| power, locked at 576 MHz, serializer loads excluded | at most 10 mW | 3.24 / 2.62 / 4.11 mW | loop bench in CI run e4583eb, transistor run of mode 1 |
| reference_spur (stretch), from vctrl ripple | at most -40 dBc | -90 / -83 / -89 dBc | loop bench in CI run e4583eb, transistor run of mode 1, an estimate |
| model_agreement, largest model error after a 300 ps step | at most 20 % | 20.8 (unmet) / 19.2 / 13.5 % | loop bench in CI run e4583eb, transistor runs against the model |
| mode0_quiet, mode1_quiet (project rows) | three cycles within 30 ps | 15.3 and 3.2 / 13.8 and 4.1 / 4.1 and 14.6 ps | loop bench in CI run e4583eb, transistor runs |
| mode0_count, mode1_count (project rows) | exactly N VCO cycles per fb cycle | yes at every corner | loop bench in CI run e4583eb, transistor runs |
| mode0_sign, mode1_sign (project rows) | correction of the right sign | yes at every corner | loop bench in CI run e4583eb, transistor runs |
| mode0_correction, mode1_correction (project rows) | ten-cycle correction within 10 % of the model's | unmet: mode 0 +18 / +21 / -19 %, mode 1 +11 / +18 / +3 % | loop bench in CI run e4583eb, transistor runs against the model |
| slip_state_constant (project row) | slip_state constant in lock | yes at every corner | loop bench in CI run e4583eb, transistor runs |
| range_low, lowest band at 0.30 V | at most 370 MHz | 209.5 / 197.2 / 220.2 MHz | vco bench in CI run e4583eb, schematic |
| range_high, highest band at vdd - 0.30 V | at least 590 MHz | 796.8 / 652.0 / 962.5 MHz | vco bench in CI run e4583eb, schematic |
| band_overlap | at least 3 % | 28.0 / 18.5 / 36.9 % | vco bench in CI run e4583eb, schematic |
| mid_low_band, mid_high_band, bands at vdd/2 (project rows) | at most 384, at least 576 MHz | 318.9 and 694.9 / 271.9 and 590.1 / 378.9 and 816.8 MHz | vco bench in CI run e4583eb, schematic |
| prescaler_lock_384, smaller side | at least 5 % | 12 / 16 / 10 % | prescaler bench in CI run e4583eb, extracted layout |
| prescaler_lock_576, smaller side | at least 5 % | 14 / 23 / 12 % | prescaler bench in CI run e4583eb, extracted layout |
| prescaler_lock_drawn, smaller side of the worse mode | at least 5 % | 12 / 16 / 10 % | prescaler_drawn bench in CI run e4583eb (signoff/prescaler.toml, SIGNOFF PASS), extracted layout |
| vco_cold_start, prescaler_cold_start, prescaler_low_code (project rows) | oscillates | yes at every corner | vco bench (schematic) and prescaler bench (extracted layout) in CI run e4583eb |
| quadrature_error, 20 mismatch samples, both modes | at most 4 deg | 2.77 / 3.13 / 2.60 deg | buffer bench in CI run e4583eb, schematic |
| duty_cycle, the same samples | at most 2.5 % | 1.51 / 1.36 / 1.58 % | buffer bench in CI run e4583eb, schematic |
| bandwidth_384 (pump trim picked) | 1.2 to 1.8 MHz | 1.455 (6) / 1.475 (13) / 1.485 (1) MHz | model bench in CI run e4583eb, model from block runs with the extracted prescaler |
| bandwidth_576 (pump trim picked) | 1.2 to 1.8 MHz | 1.476 (7) / 1.524 (15) / 1.440 (1) MHz | model bench in CI run e4583eb, model |
| temperature_ramp_slips, both modes, with the smallest window margin | no slip | 0 (268 mV) / 0 (209 mV) / 0 (319 mV) | model bench in CI run e4583eb, model |
| jitter, 10 kHz to 20 MHz, worse mode | at most 15 ps rms (stretch 12) | 37.4 ps at tt (unmet) | model bench through `cqc.noise` in CI run e4583eb, an estimate from simulated sensitivities and device noise |
| logic_bench, logic_reset | no failure, no unknown output | 0 failures in 21 cases, 0 unknown outputs | logic bench in CI run e4583eb, RTL against the model |
| flow_routing, flow_setup, flow_hold | see the specification | not measured | the logic has not been through the OpenROAD flow yet |

Other figures follow, from CI run e4583eb unless another run is named.

| figure | value (tt / ss / ff) | run |
|--------|----------------------|-----|
| Kvco, slope over the window | 336 to 361 / 233 to 270 / 438 to 471 MHz/V | vco bench, schematic |
| VCO drift at a fixed control voltage, -40 to 125 C | 0.43 / 0.05 / 1.13 % | vco bench, schematic |
| largest band step at vdd/2 | 5.51 / 5.62 / 5.47 % (plan: at most 5 %) | vco bench, schematic |
| ring and V-I power near 576 MHz | 1.48 / 1.15 / 1.77 mW | vco bench, schematic |
| prescaler power, locked at 576 MHz | 175 / 170 / 223 uW | prescaler bench, extracted layout |
| prescaler current DAC step | 0.79 / 0.68 / 0.59 % | prescaler bench, extracted layout |
| prescaler area, bounding box | 6397 um2 | lvs check of signoff/prescaler.toml in CI run e4583eb, layout |
| prescaler wiring of the tails (tail_a, tail_b) and injector gates (gate_a, gate_b) | 2.33, 2.30, 3.46 and 3.98 fF | prescaler bench, extracted layout |
| prescaler lock range at tt, schematic against extraction (smaller side, 384 / 576 MHz) | 11 / 13 % against 12 / 14 % | prescaler bench at tt, its second run on the schematic |
| pump current at trim 7, 576 MHz mode (up / down) | 21.05 and 20.94 / 18.07 and 17.99 / 24.42 and 24.21 uA | `cqc.benches.pump` on the schematic (run folders /work/runs/pump-CORNER, branch pump) |
| pump trim, worst step and worst error against the trim table | 6.69 and -0.60 / 6.64 and -0.82 / 6.71 and -0.28 % | the same runs |
| forced vctrl, worst settling to 10 mV of its final value and worst final error | 0.80 us and 3.1 mV / 1.27 us and 4.0 mV / 0.55 us and 3.0 mV | the same runs |
| jitter by source at tt, 384 MHz (ring, V-I converter, pump, filter) | 8.0, 36.4, 1.3, 2.6 ps rms | `cqc.noise` in the model bench, an estimate |
| CPU of the whole 2 us loop, block runs included | 2928 s at tt, 2365 s at ss | `make lock`, `make lock-corners` |

A short frequency run sets each transistor run's first control voltage before its operating point is found; with the extracted prescaler the quiet cycles before the step still drift by up to 15.3 ps (tt, 384 MHz).
With the extracted prescaler they correct a 300 ps step 11 to 21 % more than the model over ten cycles at tt and ss, and 19 % less in mode 0 at ff; the prescaler's locked phase moved with the extraction, and its phase response during the correction, which the model takes from a static slope, weighs more (loop notes, section 6.3).
The jitter estimate is dominated by the V-I converter's noise on the ring's header bias, and the attempts on it are recorded in `doc/noise.md`.
Runs of the blocks at the crossings of the specification's ranges, all on schematics and for the prescaler before its extraction, are recorded in `doc/crossings.md`, `doc/vco_attempts.md` and the prescaler's failure notes.

## 3 Set-up

Two commands on a fresh machine, from the repository's root:

| command | what it does |
|---------|--------------|
| `make lock` | installs the Python packages, netlists every leaf from its schematic, runs the whole 2 us transistor loop at the typical corner, prints its figures and writes `doc/img/lock_transient.png` (`make lock-corners` runs it at tt, ss and ff) |
| `make test` | netlists every leaf, builds the prescaler's GDS, runs pytest, then `signoff run` whole on each configuration in `signoff/` (what `.ci/run` calls) |

The project needs these tools on the machine: the IHP SG13G2 kit under `$PDK_ROOT`, xschem, ngspice, KLayout, Icarus Verilog, Python 3.11 with the packages of `requirements.txt` (cocotb among them), and `signoff`, the sign-off command of this workplace.
`signoff run` prints one verdict on its last line, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failed item is listed in `signoff/pending`, which `make test` prints.
A missing tool or kit stops `make` with an error.

## 4 Documents

| document | contents |
|----------|----------|
| `doc/design_review.rst` | the review of the plan: failing cases, fixes and the runs that cover them |
| `doc/loop_bringup.md` | the order in which behavioural blocks were replaced by transistors |
| `doc/logic.md` | the calibration logic: ports, registers, sequencer steps, failure codes and the cocotb cases |
| `doc/model.md` | the sampled z-domain model, its parameters from block runs and its figures |
| `doc/noise.md` | the jitter estimate by source, with its attempts |
| `doc/prescaler_layout.md` | the prescaler's layout: floorplan, ports, checks, extracted figures and lock range |
| `doc/pump.md` | the charge pump: unit cells, trim, force path and its settling, matching over the window |
| `doc/crossings.md` | the small blocks at the crossings of the corner ranges |
| `doc/vco_attempts.md` | the VCO's band steps and drift, attempt by attempt |
| `doc/run_times.md` | CPU of each bench and the wall time of CI |
| `doc/failures/` | one note for each design failure met, with its cause and fix |
