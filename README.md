# customquadclock

customquadclock is a quadrature clock generator for the quarter-rate serializer of a 2.304 Gb/s serial-link transmitter, on IHP SG13G2 (sg13_lv devices, 1.2 V +-5 %, -40 to 125 C).
From a 48 MHz reference it delivers four phases (0, 90, 180 and 270 degrees) at 384 MHz (N = 8) or 576 MHz (N = 12).
It is an integer-N charge-pump PLL whose feedback prescaler is an injection-locked two-stage ring that divides by 2, followed by a TSPC divider by 4 or 6.
A sampler compares the prescaler's phase with the injecting edge, so that background logic can keep the prescaler centred while temperature drifts.

## 1 Block diagram

```
 ref 48 MHz -->[ RX ]-->[ PFD ]--up/dn-->[ CP ]-->[ LF ]--vctrl-->[ VCO: V-I, 4-stage ring, 16 bands ]--> 4 x D2S --> clk0/90/180/270
                 |  fb -->[ RX ]-^        ^ mode, trim, force          | stage 1 (inj, injb)   | stage 3
                 v (to the sampler)                                    v                       v
          [ TSPC /4 or /6 ]<--[ feedback select ]<--[ prescaler /2 (ILFD, DACs) ]     [ TSPC /2 bypass ]
                               [  (2 x mux2)    ]<-----------------------------------------------+
          [ monitor /4 ]<------[                ]      prescaler out --> [ sampler: early, late ] (retimed to ref)
```

The leaves are xschem schematics in `xschem/`, and the levels above them are hand SPICE in `spice/` (`cqc_vco`, `cqc_core`).
The logic is SystemVerilog in `rtl/`, taken to a routed layout by the stock OpenROAD flow with the settings in `flow/`.
Benches are Python command benches in `cqc/benches/`, which write plain ngspice decks, and development decks in `benches/dev/`.

## 2 Results

The following table gives every row of the specification, binding and stretch, and the project's own rows, with their limits and their figures at tt, ss and ff.
CI run 672cbb3 is the sign-off run of CI (`.ci/run` on a fresh clone of main at commit 672cbb3, with an empty HOME; the commits after it change documents, a comment in `cqc/benches/loop.py` and the development scripts in `benches/dev/` only). It took 4340 s (72 minutes) of wall time, beside acquisition runs outside sign-off (Run times, section 16). The loop's configuration ended in SIGNOFF OPEN, with every missed row in `signoff/pending`, and the prescaler's configuration in SIGNOFF PASS. Every row outside the loop bench gave the same value as in CI run 7b57ab3, the sign-off run before it.
Only the prescaler is drawn among the analog blocks, and every bench that holds it simulates its extracted layout. Every other block is simulated from its schematic, the model takes its parameters from block runs at the same corner in the same run, and the flow's figures come from the logic's routed layout.
A row judged at tt alone leaves ss and ff empty, and a figure printed at a corner where the row is not judged stands in parentheses.

| row                                                                     | limit                             | tt                  | ss                 | ff                | source and run                                                                                                        |
|-------------------------------------------------------------------------|-----------------------------------|---------------------|--------------------|-------------------|-----------------------------------------------------------------------------------------------------------------------|
| range_low, lowest band at 0.30 V                                        | at most 370 MHz                   | 240.7 MHz           | 209.2 MHz          | 284.0 MHz         | vco bench, schematic, CI run 672cbb3 |
| range_high, highest band at vdd - 0.30 V                                | at least 590 MHz                  | 798.6 MHz           | 668.9 MHz          | 911.7 MHz         | vco bench, schematic, CI run 672cbb3 |
| band_overlap                                                            | at least 3 %                      | 16.2 %              | 13.7 %             | 15.1 %            | vco bench, schematic, CI run 672cbb3 |
| prescaler_lock_384, smaller side                                        | at least 5 %                      | 12 %                | 15 %               | 11 %              | prescaler bench, extracted layout, CI run 672cbb3 |
| prescaler_lock_576, smaller side                                        | at least 5 %                      | 14 %                | 24 %               | 12 %              | prescaler bench, extracted layout, CI run 672cbb3 |
| prescaler_lock_drawn, smaller side of the worse mode                    | at least 5 %                      | 12 %                | 15 %               | 11 %              | prescaler_drawn bench (signoff/prescaler.toml), extracted layout, CI run 672cbb3 |
| temperature_ramp_slips, -40 to 125 C in 10 ms                          | 0 cycles                          | 0                   | 0                  | 0                 | model bench, model, CI run 672cbb3 |
| quadrature_error, 20 mismatch samples, both modes                       | at most 4 deg                     | 3.35 deg            | 3.33 deg           | 3.03 deg          | buffer bench, schematic, CI run 672cbb3 |
| duty_cycle, the same samples                                            | at most 2.5 % from 50 %           | 1.21 %              | 1.61 %             | 1.39 %            | buffer bench, schematic, CI run 672cbb3 |
| jitter, 10 kHz to 20 MHz, worse mode                                    | at most 15 ps rms at tt           | 10.17 ps rms        | (11.18 ps rms)     | (8.86 ps rms)     | model bench (`cqc.noise`), model, CI run 672cbb3, an estimate from simulated sensitivities and device noise |
| power, locked at 576 MHz, outputs loaded                                | at most 10 mW at tt               | 3.21 mW | (2.51 mW) | (4.08 mW) | loop bench, transistor run of mode 1 (extracted prescaler, schematics), CI run 672cbb3 |
| bandwidth_384, with the pump trim picked                                | 1.2 to 1.8 MHz                    | 1.534 MHz, trim 8   | 1.538 MHz, trim 11 | 1.487 MHz, trim 5 | model bench, model, CI run 672cbb3 |
| bandwidth_576, with the pump trim picked                                | 1.2 to 1.8 MHz                    | 1.585 MHz, trim 8   | 1.492 MHz, trim 12 | 1.465 MHz, trim 6 | model bench, model, CI run 672cbb3 |
| model_agreement, after a 300 ps step                                    | at most 20 %                      | 13.2 % | 4.4 % | 13.9 % | loop bench, model against transistor runs, CI run 672cbb3 |
| lock_typical, lock error over the last 20 cycles                        | at most 100 ps at tt              | 59.8 ps             |                    |                   | loop bench, settling run (behavioural oscillator and dividers, the rest on schematics), CI run 672cbb3 |
| lock_corners, the same                                                  | at most 100 ps                    | 59.8 ps             | 76.9 ps            | 10.6 ps           | the same |
| lock error of the acquisition runs, 384 / 576 MHz (whole core on transistors with the extracted prescaler, started at least 1.5 % fast, 30 mV above the lock point and 2 ns in phase) | at most 100 ps | not finished / 49.9 ps | 67.5 / 70.9 ps | 67.7 ps (Gear's method) / 74.1 ps | `cqc.benches.acquisition` (`make lock`, `make lock-corners`), extracted prescaler and schematics, development runs of 2026-12-24 outside sign-off; the tt run at 384 MHz stopped on the reference buffer's nodes |
| reference_spur (stretch)                                                | at most -40 dBc                   | -61.1 dBc | -80.5 dBc | -62.4 dBc | loop bench, transistor runs of both modes (extracted prescaler, schematics), CI run 672cbb3, from the spectrum of clk0 - clk180 over the 20 cycles in lock, Hann window |
| jitter_stretch (stretch)                                                | at most 12 ps rms at tt           | 10.17 ps rms        |                    |                   | model bench (`cqc.noise`), model, CI run 672cbb3, an estimate from simulated sensitivities and device noise |
| logic_bench, failed checks                                              | 0                                 | 0 in 21 cases       |                    |                   | logic bench, RTL against the model, CI run 672cbb3 |
| logic_reset, unknown outputs after reset                                | 0                                 | 0                   |                    |                   | logic bench, RTL in Icarus, CI run 672cbb3 |
| flow_routing, violations after routing                                  | 0                                 | 0                   |                    |                   | flow bench, the flow's routed layout, CI run 672cbb3 |
| flow_setup, worst slack, slow and fast, 5 % derate                      | at least 0 ns                     | 1.237 ns            |                    |                   | the same |
| flow_hold, worst slack, slow and fast, 5 % derate                       | at least 0 ns                     | 0.108 ns            |                    |                   | the same |
| mid_low_band, band 0 at vdd/2 (project row)                             | at most 384 MHz                   | 308.4 MHz           | 264.2 MHz          | 372.2 MHz         | vco bench, schematic, CI run 672cbb3 |
| mid_high_band, band 15 at vdd/2 (project row)                           | at least 576 MHz                  | 720.0 MHz           | 613.5 MHz          | 825.7 MHz         | vco bench, schematic, CI run 672cbb3 |
| vco_cold_start, prescaler_cold_start, prescaler_low_code (project rows) | oscillates                        | yes                 | yes                | yes               | vco bench (schematic) and prescaler bench (extracted layout), CI run 672cbb3 |
| mode0_quiet, mode1_quiet (project rows)                                 | three cycles within 30 ps         | 108.9 and 70.3 ps, missed | 98.3 and 107.2 ps, missed | 45.2 and 47.1 ps, missed | loop bench, transistor runs, CI run 672cbb3 |
| mode0_count, mode1_count (project rows)                                 | exactly N VCO cycles per fb cycle | 8 and 12            | 8 and 12           | 8 and 12          | loop bench, transistor runs, CI run 672cbb3 |
| mode0_sign, mode1_sign (project rows)                                   | correction of the right sign      | yes                 | yes                | yes               | loop bench, transistor runs, CI run 672cbb3 |
| mode0_correction (project row)                                          | within 10 % of the model's        | -15.1 %, missed | +1.1 % | +17.2 %, missed | loop bench, transistor run against the model, CI run 672cbb3 |
| mode1_correction (project row)                                          | within 10 % of the model's        | -2.2 % | +3.4 % | +11.7 %, missed | loop bench, transistor run against the model, CI run 672cbb3 |
| slip_state_constant (project row)                                       | constant in lock                  | yes                 | yes                | yes               | loop bench, transistor runs, CI run 672cbb3 |
| pfd_dead_zone (project row), largest lag not followed                   | at most 10 ps                     | 0 ps                | 0 ps               | 0 ps              | pfd bench, schematic, CI run 672cbb3 |
| standby (project row), supply current with pd set                       | at least 0, at most 10 uA         | 0.19 uA             | 2.37 uA            | 0.06 uA           | loop bench, operating point of the core (extracted prescaler, schematics), CI run 672cbb3 |

At tt the IP draws 3.87 mW in lock at 576 MHz. That is the sum of the core's 3.21 mW from the loop bench's transistor run and the logic's 0.65 mW at the typical Liberty corner from the flow bench, with activity simulated in RTL over a window in lock, both in CI run 672cbb3.
The jitter estimate meets both jitter rows: the V-I converter's split header takes about 80 % of the ring current from a fixed bias behind a 10 kHz filter, so the converter gives 3.6 ps of the 10.2 ps and the ring's own devices 8.6 ps.
CI's transistor runs now integrate as the vco bench does, so the core runs within 0.52 % of the model's band curves, and model_agreement holds at every corner (13.2, 4.4 and 13.9 %), where it missed at ff with Gear's method before.
They hold 20 cycles in lock before the 300 ps step, and over them the error drifts to 45 to 109 ps, so both quiet rows miss at every corner and the ten-cycle corrections miss at tt and ff in the 384 MHz mode and at ff in the 576 MHz mode; all four stand in `signoff/pending`.
The cause of the drift is the bench's reference drive: its kit buffer drives a 50 fF route with an edge of 176 to 353 ps, and the PFD resolves it away from the vdd/2 crossing at which the bench places and measures it; with `sg13g2_buf_8` on the route the bench, run outside sign-off, meets both quiet rows at tt (24.1 and 17.1 ps) and comes to 37 to 39 ps at ss, and the bench does not carry it yet.
lock_typical and lock_corners still come from the settling run, whose oscillator and dividers are behavioural.
The acquisition runs of the whole core on transistors with the extracted prescaler (`make lock`, `make lock-corners`), started at least 1.5 % fast, at least 30 mV above the lock point and with fb 2 ns early, locked within 49.9 to 74.1 ps over their 20 cycles before the steps, and the 300 ps step's model error stayed within 7.8 %. The run at tt at 384 MHz stopped on the reference buffer's nodes under both integration methods, and in every run the last three cycles before the step stand at the same phase offset as in CI's runs. They take 50 to 74 minutes of CPU a mode and corner, so they run outside sign-off, and `signoff/pending` lists that (lock_acquisition).
The *customquadclock datasheet* gives the pins, registers, operating conditions and calibration sequence, every figure with its source, the loop's settings, the PFD near lock, the prescaler's power, lock range, jitter and area, the logic's power and area, and the unmet rows and open findings.
Runs at the crossings of the specification's ranges are recorded in *Small blocks at the crossings of the corner ranges*, *PFD and pump near lock*, *Charge pump* and *VCO band steps and drift*: the small blocks' decks and the pfd, pump, vco and buffer benches on schematics, and the prescaler bench and the slip script on the prescaler's extraction.

## 3 Set-up

Two commands on a fresh machine, from the repository's root:

| command     | what it does                                                                                                                                                                                                                               |
|-------------|--------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------|
| `make lock` | installs the Python packages, netlists every leaf, draws and extracts the prescaler, runs the two acquisition runs of the whole core on transistors at the typical corner (`cqc.benches.acquisition`, one a mode, each started at least 1.5 % off in frequency and 2 ns off in phase, about an hour of CPU each, side by side), prints their figures and writes `doc/img/lock_transient.png` (`make lock-corners` runs tt, ss and ff side by side) |
| `make test` | netlists every leaf, builds the prescaler's GDS, runs pytest, then `signoff run` whole on each configuration in `signoff/` (what `.ci/run` calls)                                                                                          |

The project needs these tools on the machine: the IHP SG13G2 kit under `$PDK_ROOT`, xschem, ngspice, KLayout, Icarus Verilog, OpenROAD and Yosys with the OpenROAD flow scripts under `$FLOW_HOME`, Python 3.11 with the packages of `requirements.txt` (cocotb among them), and `signoff`, the sign-off command of this workplace.
`signoff run` prints one verdict on its last line, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failed item is listed in `signoff/pending`, which `make test` prints.
A missing tool or kit stops `make` with an error.

## 4 Documents

| document                  | contents                                                                                                                                            |
|---------------------------|-----------------------------------------------------------------------------------------------------------------------------------------------------|
| `doc/datasheet.md`        | the customquadclock datasheet: pins, registers, conditions, calibration, figures by source, prescaler, power and area, unmet rows and open findings |
| `doc/design_review.rst`   | the review of the plan: failing cases, fixes and the runs that cover them                                                                           |
| `doc/loop_bringup.md`     | the loop bench's settling and transistor runs, the rounds on the step rows, the bring-up, and the acquisition runs outside sign-off                  |
| `doc/logic.md`            | the calibration logic: ports, registers, sequencer steps, failure codes and the cocotb cases                                                        |
| `doc/model.md`            | the sampled z-domain model, its parameters from block runs and its figures                                                                          |
| `doc/noise.md`            | the jitter estimate by source, with its attempts                                                                                                    |
| `doc/prescaler_layout.md` | the prescaler's layout: floorplan, ports, checks, extracted figures and lock range                                                                  |
| `doc/pump.md`             | the charge pump: unit cells, trim, force path and its settling, matching over the window                                                            |
| `doc/refbuf.md`           | the reference receiver and its twin on fb: circuit, edges, input capacitance, current and standby                                                 |
| `doc/pfd.md`              | the PFD and pump near lock: reset pulse, dead zone row, static offset and the fault                                                                 |
| `doc/flow.md`             | the OpenROAD flow of the logic: clocks, crossings, settings, figures and run times                                                                  |
| `doc/crossings.md`        | the small blocks at the crossings of the corner ranges                                                                                              |
| `doc/vco_attempts.md`     | the VCO's band steps and drift, attempt by attempt                                                                                                  |
| `doc/run_times.md`        | CPU of each bench and the wall time of CI                                                                                                           |
| `doc/failures/`           | one note for each design failure met, with its cause and fix                                                                                        |
