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
CI run eeaf226 is the sign-off run of CI that the rows below cite (`.ci/run` on a fresh clone of main at commit eeaf226, beside the shared folder, with an empty HOME; the commits after it change documents, comments and the reasons in `signoff/pending` only). It took 5073 s (85 minutes) of wall time (Run times, section 19.3). The latest, CI run b071f4b on those commits, took 4920 s (82 minutes) and gave the same loop-bench figures (Run times, section 20). The loop's configuration ended in SIGNOFF OPEN, with its three missed rows in `signoff/pending`, and the prescaler's configuration in SIGNOFF PASS. Its loop bench's transistor runs integrate at trtol 1, and the rows that they judge (power, model_agreement, reference_spur, the quiet and correction rows) cite it; every other judged value in it equals that of CI run c39ac13, whose circuits and other benches it shares, so the other rows cite CI run c39ac13 (3794 s of wall time, Run times, section 17.2); the jitter estimate at ss and ff, in parentheses, comes from that run alone, since the model bench now makes it at tt only.
Only the prescaler is drawn among the analog blocks, and every bench that holds it simulates its extracted layout. Every other block is simulated from its schematic, the model takes its parameters from block runs at the same corner in the same run, and the flow's figures come from the logic's routed layout.
A row judged at tt alone leaves ss and ff empty, and a figure printed at a corner where the row is not judged stands in parentheses.

| row                                                                     | limit                             | tt                  | ss                 | ff                | source and run                                                                                                        |
|-------------------------------------------------------------------------|-----------------------------------|---------------------|--------------------|-------------------|-----------------------------------------------------------------------------------------------------------------------|
| range_low, lowest band at 0.30 V                                        | at most 370 MHz                   | 240.7 MHz           | 209.2 MHz          | 284.0 MHz         | vco bench, schematic, CI run c39ac13 |
| range_high, highest band at vdd - 0.30 V                                | at least 590 MHz                  | 798.6 MHz           | 668.9 MHz          | 911.7 MHz         | vco bench, schematic, CI run c39ac13 |
| band_overlap                                                            | at least 3 %                      | 16.2 %              | 13.7 %             | 15.1 %            | vco bench, schematic, CI run c39ac13 |
| prescaler_lock_384, smaller side                                        | at least 5 %                      | 12 %                | 15 %               | 11 %              | prescaler bench, extracted layout, CI run c39ac13 |
| prescaler_lock_576, smaller side                                        | at least 5 %                      | 14 %                | 24 %               | 12 %              | prescaler bench, extracted layout, CI run c39ac13 |
| prescaler_lock_drawn, smaller side of the worse mode                    | at least 5 %                      | 12 %                | 15 %               | 11 %              | prescaler_drawn bench (signoff/prescaler.toml), extracted layout, CI run c39ac13 |
| temperature_ramp_slips, -40 to 125 C in 10 ms                          | 0 cycles                          | 0                   | 0                  | 0                 | model bench, model, CI run c39ac13 |
| quadrature_error, 20 mismatch samples, both modes                       | at most 4 deg                     | 3.35 deg            | 3.33 deg           | 3.03 deg          | buffer bench, schematic, CI run c39ac13 |
| duty_cycle, the same samples                                            | at most 2.5 % from 50 %           | 1.21 %              | 1.61 %             | 1.39 %            | buffer bench, schematic, CI run c39ac13 |
| jitter, 10 kHz to 20 MHz, worse mode                                    | at most 15 ps rms at tt           | 10.12 ps rms        | (11.12 ps rms)     | (8.82 ps rms)     | model bench (`cqc.noise`), model, CI run c39ac13, an estimate from simulated sensitivities and device noise |
| power, locked at 576 MHz, outputs loaded                                | at most 10 mW at tt               | 3.23 mW | (2.53 mW) | (4.10 mW) | loop bench, transistor run of mode 1 (extracted prescaler, schematics, receivers included), CI run eeaf226 |
| bandwidth_384, with the pump trim picked                                | 1.2 to 1.8 MHz                    | 1.535 MHz, trim 8   | 1.539 MHz, trim 11 | 1.488 MHz, trim 5 | model bench, model, CI run c39ac13 |
| bandwidth_576, with the pump trim picked                                | 1.2 to 1.8 MHz                    | 1.586 MHz, trim 8   | 1.493 MHz, trim 12 | 1.466 MHz, trim 6 | model bench, model, CI run c39ac13 |
| model_agreement, after a 300 ps step                                    | at most 20 %                      | 3.7 % | 5.2 % | 12.4 % | loop bench, model against transistor runs, CI run eeaf226 |
| lock_typical, lock error over the last 20 cycles                        | at most 100 ps at tt              | 39.5 ps             |                    |                   | loop bench, settling run (behavioural oscillator and dividers, the rest on schematics), CI run c39ac13 |
| lock_corners, the same                                                  | at most 100 ps                    | 39.5 ps             | 54.8 ps            | 15.6 ps           | the same |
| lock error of the acquisition runs at the PFD, 384 / 576 MHz (whole core on transistors with the extracted prescaler, started at least 1.5 % fast, 30 mV above the lock point and 2 ns in phase) | at most 100 ps | 47.1 / 42.6 ps | 31.4 / 39.0 ps | 107.8 ps, missed / did not end within 100 minutes | the acquisition as the loop bench's stage (`signoff sim` at commit c33cf72), extracted prescaler and schematics, development runs outside sign-off |
| reference_spur (stretch)                                                | at most -40 dBc                   | -71.9 dBc | -75.2 dBc | -66.7 dBc | loop bench, transistor runs of both modes (extracted prescaler, schematics), CI run eeaf226, from the spectrum of clk0 - clk180 over the 20 cycles in lock, Hann window, worse mode |
| jitter_stretch (stretch)                                                | at most 12 ps rms at tt           | 10.12 ps rms        |                    |                   | model bench (`cqc.noise`), model, CI run c39ac13, an estimate from simulated sensitivities and device noise |
| logic_bench, failed checks                                              | 0                                 | 0 in 21 cases       |                    |                   | logic bench, RTL against the model, CI run c39ac13 |
| logic_reset, unknown outputs after reset                                | 0                                 | 0                   |                    |                   | logic bench, RTL in Icarus, CI run c39ac13 |
| flow_routing, violations after routing                                  | 0                                 | 0                   |                    |                   | flow bench, the flow's routed layout, CI run c39ac13 |
| flow_setup, worst slack, slow and fast, 5 % derate                      | at least 0 ns                     | 1.237 ns            |                    |                   | the same |
| flow_hold, worst slack, slow and fast, 5 % derate                       | at least 0 ns                     | 0.108 ns            |                    |                   | the same |
| mid_low_band, band 0 at vdd/2 (project row)                             | at most 384 MHz                   | 308.4 MHz           | 264.2 MHz          | 372.2 MHz         | vco bench, schematic, CI run c39ac13 |
| mid_high_band, band 15 at vdd/2 (project row)                           | at least 576 MHz                  | 720.0 MHz           | 613.5 MHz          | 825.7 MHz         | vco bench, schematic, CI run c39ac13 |
| vco_cold_start, prescaler_cold_start, prescaler_low_code (project rows) | oscillates                        | yes                 | yes                | yes               | vco bench (schematic) and prescaler bench (extracted layout), CI run c39ac13 |
| mode0_quiet, mode1_quiet (project rows), at the PFD                     | three cycles within 30 ps         | 25.5 and 9.1 ps | 6.6 and 3.1 ps | 26.7 ps, and 41.4 ps, missed | loop bench, transistor runs (extracted prescaler, schematics, receivers included), CI run eeaf226 |
| mode0_count, mode1_count (project rows)                                 | exactly N VCO cycles per fb cycle | 8 and 12            | 8 and 12           | 8 and 12          | loop bench, transistor runs, CI run c39ac13 |
| mode0_sign, mode1_sign (project rows)                                   | correction of the right sign      | yes                 | yes                | yes               | loop bench, transistor runs, CI run c39ac13 |
| mode0_correction (project row)                                          | within 10 % of the model's        | +2.3 % | +0.3 % | +14.7 %, missed | loop bench, transistor run against the model, CI run eeaf226 |
| mode1_correction (project row)                                          | within 10 % of the model's        | +4.3 % | -5.8 % | +16.5 %, missed | loop bench, transistor run against the model, CI run eeaf226 |
| slip_state_constant (project row)                                       | constant in lock                  | yes                 | yes                | yes               | loop bench, transistor runs, CI run c39ac13 |
| pfd_dead_zone (project row), largest lag not followed                   | at most 10 ps                     | 0 ps                | 0 ps               | 0 ps              | pfd bench, schematic, CI run c39ac13 |
| pfd_static_offset (project row), fb lag at zero charge                 | within 10 ps either way           | 0.71 ps             | 0.77 ps            | -0.24 ps          | pfd bench, schematic, through the core's receivers, CI run c39ac13 |
| refbuf_edge_match (project row), receiver's edge against fb's         | at most 20 %                      | 1.05 %              | 0.28 %             | 1.23 %            | refbuf bench, schematic, ref edges of 100 to 500 ps, CI run c39ac13 |
| standby (project row), supply current with pd set                       | at least 0, at most 10 uA         | 0.19 uA             | 2.41 uA            | 0.07 uA           | loop bench, operating point of the core (extracted prescaler, schematics, receivers included), CI run c39ac13 |

At tt the IP draws 3.88 mW in lock at 576 MHz. That is the sum of the core's 3.23 mW from the loop bench's transistor run (CI run eeaf226) and the logic's 0.65 mW at the typical Liberty corner from the flow bench, with activity simulated in RTL over a window in lock (CI run c39ac13).
The jitter estimate meets both jitter rows: the V-I converter's split header takes about 80 % of the ring current from a fixed bias behind a 10 kHz filter, so the converter gives 3.6 ps of the 10.1 ps and the ring's own devices 8.6 ps; the shorter PFD pulse (333 ps at tt) takes the pump's part from 1.5 to 1.2 ps.
The core has its own reference receiver (`cqc_refbuf`) between the ref pin and the PFD and sampler, and a twin on fb, so both PFD clocks see the same edge whatever edge the chip's route delivers (100 to 500 ps accepted); the benches drive the ref pin as a chip would, with a kit `sg13g2_buf_2` and 50 fF of route, and read the lock error at the PFD's inputs.
The PFD is built of its own flip-flops with a reset of 331 ps at tt, and its static offset with the pump lies within -2.8 to +0.8 ps at every corner and crossing, against up to 24.5 ps before (PFD and pump near lock).
CI's transistor runs start in lock from held pre-runs and hold 20 cycles before the 300 ps step. They integrate with a truncation tolerance of 1 (trtol 1), at about 1.8 times the CPU of ngspice's default of 7, since under the default the simulated ring drifted by up to 1134 ppm in 2 us at a held vctrl, worth tens of ps of held phase error (failure note "the ring's frequency at a held vctrl moved with the solver's step control"). In CI run eeaf226 the quiet and correction rows hold at tt and ss; at ff the 576 MHz run still starts off lock (41.4 ps against 30) and the core corrects about 15 % more than the model in both modes, whose band curves still come from the vco bench at trtol 7; those three rows stand in `signoff/pending`.
lock_typical and lock_corners still come from the settling run, whose oscillator and dividers are behavioural.
The acquisition runs of the whole core on transistors with the extracted prescaler (`make lock`, `make lock-corners`), started at least 1.5 % fast, at least 30 mV above the lock point and with fb 2 ns early, ran as the loop bench's stage at tt, ss and ff outside sign-off (commit c33cf72). They locked within 47.1 and 42.6 ps at tt and 31.4 and 39.0 ps at ss, with their last three cycles within 23.5 ps or less, so started from a real error the loop meets the quiet rows there. At ff the 384 MHz run locked within 107.8 ps only, held off by a slow tail of about 75 to 100 ps, the size that the ring's numerical drift at ngspice's default truncation tolerance, at which these runs were made, explains (failure note "a slow tail left the lock error at 107.8 ps"); the 576 MHz run did not end within the bench's 100 minutes, and the acquisition has not been run again at trtol 1, where it would take about twice the CPU.
Each takes 64 to 84 minutes of CPU, and ss needs about 135 cycles before its steps since its filter zero lies lowest, so as CI's loop bench they would bring `.ci/run` to about 110 minutes or more against CI's 120; CI keeps the settling run, and `signoff/pending` lists the acquisition (lock_acquisition) with the attempts on the time (Run times, section 18).
The *customquadclock datasheet* gives the pins, registers, operating conditions and calibration sequence, every figure with its source, the loop's settings, the PFD near lock, the prescaler's power, lock range, jitter and area, the logic's power and area, and the unmet rows and open findings.
Runs at the crossings of the specification's ranges are recorded in *Small blocks at the crossings of the corner ranges*, *PFD and pump near lock*, *Reference receiver*, *Charge pump* and *VCO band steps and drift*: the small blocks' decks and the pfd, refbuf, pump, vco and buffer benches on schematics, and the prescaler bench and the slip script on the prescaler's extraction.

## 3 Set-up

Two commands on a fresh machine, from the repository's root:

| command     | what it does                                                                                                                                                                                                                               |
|-------------|--------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------|
| `make lock` | installs the Python packages, netlists every leaf, draws and extracts the prescaler, runs the two acquisition runs of the whole core on transistors at the typical corner (`cqc.benches.acquisition`, one a mode, each started at least 1.5 % off in frequency and 2 ns off in phase, side by side; about an hour of CPU each at ngspice's default truncation tolerance, and since commit eeaf226 they integrate at trtol 1, at which CI's runs take about 1.8 times as long), prints their figures and writes `doc/img/lock_transient.png` (`make lock-corners` runs tt, ss and ff side by side) |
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
