.. ---------------------------------------------------------------------------
.. design_review.rst   Review findings against the plan
.. ---------------------------------------------------------------------------

=============
Design review
=============

1 Findings on the plan
======================

The plan was reviewed before design work started, from three angles: ordinary
operation, limits and mode changes, and budgets. Each finding below was worked
as a concrete case. The table gives the case, its severity, the fix that went
into the plan, and the test or run that covers it. A run marked *pending* is
not built yet and stands in the pending list of the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - One tail shared by both prescaler stages. Stage B switches half an
       injection period after stage A, so the 2f injection speeds one stage
       and slows the other. The first-order lock range is zero and the
       sampler's sign has two lock states.
     - serious
     - Each stage has its own tail node. Stage A's injector takes the
       injecting tap and stage B's its complement, so the locking forces add.
       The sampler is clocked by stage A.
     - prescaler bench rows ``prescaler_lock_384`` and
       ``prescaler_lock_576``; the loop bench locks through the prescaler
   * - 2
     - A beta-multiplier pump current goes as 1/(uR^2), so Icp R moves by
       1/(uR). Crossover reaches 2.2 to 2.4 MHz at ss (125 C) and 1.0 MHz at
       ff (-40 C), which a Kvco trim cannot correct.
     - serious
     - The pump's unit current is a fixed fraction of vdd across an rppd
       matched to the filter resistor, so Icp R follows vdd alone.
     - rows ``bandwidth_384`` and ``bandwidth_576`` (model bench)
   * - 3
     - Temperature ramp at ss in the 576 MHz mode with the band held. Half a
       9 % band step plus 10 % drift needs 14.5 % of range, and 240 MHz/V
       over 0.27 V gives 11.3 %, so vctrl leaves the window near 70 C.
     - serious
     - Sixteen bands with steps of at most 5 %, Kvco near 340 MHz/V in every
       band, drift at a fixed control voltage of at most 6 % (PTAT share in
       the V-I converter).
     - row ``temperature_ramp_slips`` (model); the vco bench prints
       ``drift_pct``
   * - 4
     - With the first filter (17 kOhm, 22.5 pF, 1.9 pF) the crossover is
       1.5 MHz but the jitter-transfer bandwidth is 2.4 to 2.6 MHz, so the
       bandwidth rows fail when read as the closed-loop -3 dB point.
     - serious
     - Bandwidth is the closed-loop -3 dB point of the jitter transfer. The
       filter is 10 kOhm, 60 pF and 5 pF, giving 1.49 MHz.
     - rows ``bandwidth_384`` and ``bandwidth_576``; pytest of
       ``bandwidth_3db`` on a transfer function with a known -3 dB point
   * - 5
     - Centring with injection off. Turning injection on shifts the
       free-running frequency by 0.8 to 1.6 times the half lock range, so
       the prescaler never locks at close.
     - serious
     - The loop first locks through a TSPC bypass divider, the prescaler is
       centred with injection on, and only then is it swapped into the loop.
     - cocotb cold-start cases; the loop bench locks through the
       prescaler
   * - 6
     - One count in 256 is 0.39 % while a 1 % LSB is 2.56 counts, so an exit
       of one count fails good parts. fb and mon sampled at 48 MHz alias.
     - serious
     - Counters run in the fb and mon domains with synchronized start and
       stop. Searches compare the last code with its neighbour. The current
       DAC has 7 bits with an LSB of 0.5 to 0.8 %.
     - cocotb cases with asynchronous fb and mon; flow constraints
   * - 7
     - Tracking on a bare sign dithers the code every 1024 cycles, a 23 kHz
       square wave of 28 to 42 ps in the feedback.
     - serious
     - The sampler has two latches 120 ps apart with a 3-bit delay trim, and
       tracking steps only outside the window.
     - cocotb case with constant codes over 100 updates; row
       ``temperature_ramp_slips``
   * - 8
     - A band search that fails at an end band rejects good parts at ff in
       the 384 MHz mode and at ss in the 576 MHz mode.
     - serious
     - An end band fails only when its low and high counts do not bracket
       the target.
     - cocotb cases with the target in both end bands
   * - 9
     - With 16 kit flip-flops as serializer loads the loop has about
       1,150 MOS, and 3.5 us takes about 67 minutes a corner.
     - serious
     - The serializer input is two kit inverters and 30 fF of wire. The loop
       runs 2 us. CPU time is recorded at the first closed loop.
     - the loop bench's ``cpu_s`` at each corner
   * - 10
     - A spacing is the difference of two edges, so 5 ps per edge gives
       7.1 ps per spacing and a low chance that 20 samples pass.
     - moderate
     - The figure is the worst deviation of the four adjacent spacings from
       90 degrees, with 3.5 ps one-sigma of random skew per phase.
     - rows ``quadrature_error`` and ``duty_cycle`` (buffer bench)
   * - 11
     - At 384 MHz the same -95 dBc/Hz at 1 MHz gives 12.4 ps, and pump
       jitter grows with N, for 14.5 to 15.1 ps against 15 ps.
     - moderate
     - VCO limits of -100 dBc/Hz (576 MHz) and -103 dBc/Hz (384 MHz) at
       1 MHz, and the jitter row takes the worse mode.
     - rows ``jitter`` and ``jitter_stretch`` (model)
   * - 12
     - With the monitor gated off after lock, a prescaler that has lost
       lock but free-runs near the target still gives about 256 fb counts.
     - moderate
     - The monitor stays on, and lock needs both counts.
     - cocotb case of an unlocked prescaler at the target

2 Cases from a second reading
=============================

A second reading of the plan and the specification raised four more cases.
Each was checked by the shortest run that could show it, where the part
exists.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A
     - At ff and 1.26 V in the 384 MHz mode, band 0 can meet ``range_low``
       at 0.30 V yet give 482 MHz at vdd/2, so the loop locks near the bottom
       of the window. A drift of 6 % then needs 0.273 V and lock is lost.
       The ramp row runs only at 576 MHz.
     - serious
     - Project rows on the vco bench require, at every corner and at vdd/2,
       the lowest band at or below 384 MHz and the highest at or above
       576 MHz. The temperature ramp runs in both modes.
     - rows ``mid_low_band`` and ``mid_high_band``; ramp in both modes
       (model)
   * - B
     - An even ring of pseudo-differential stages can settle at 11, 00, 11,
       00, where every forward inverter agrees with its input. The VCO and
       the two-stage prescaler then never oscillate, and every bench starts
       from preset voltages.
     - serious
     - pd forces one stage of each ring to a differential state, and the
       vco and prescaler benches start each ring from the common-mode state
       at every corner.
     - rows ``vco_cold_start`` and ``prescaler_cold_start``
   * - C
     - An exact monitor count gives false loss of lock when a monitor edge
       meets the synchronized start or stop, so a healthy loop counts 255,
       256 or 257.
     - serious
     - Counters keep running and a safe snapshot (Gray code) is taken every
       256 cycles. The total since lock is compared with its expected value
       within one count, so boundary errors never accumulate but slips do.
     - logic and its cocotb bench
   * - D
     - The 384 MHz loop never runs on transistors, so a TSPC that divides by
       5 in mode 0 passes every row.
     - serious
     - The loop bench adds ten reference cycles on transistors in mode 0,
       started near lock, checking the count and the sign of the correction.
     - loop bench figures ``mode0_count_ok`` and ``mode0_sign_ok``

3 Review of the revision after the first loop
=============================================

The plan's sections on the loop, the model and the run times were revised
after the first transistor loop, and the revision was reviewed against the
measured block figures. The cases below follow the numbering of that review.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The 3-bit pump trim spans 0.70 to 1.225 of nominal. At ss the gain
       check counts 62 to 66 against 91 at tt and asks for 1.38 to 1.47, so
       every ss part fails calibration, and clamped at the top code the
       bandwidth is 1.21 to 1.29 MHz.
     - serious
     - A 4-bit trim from 0.65 to 1.6 of nominal in steps of at most 7 %.
       The gain-check rule lives in the model and the logic copies it. The
       model takes R and C at the corner.
     - rows ``bandwidth_384``, ``bandwidth_576`` and ``lock_corners`` at ss
       and ff; the cocotb cold-start cases compare the logic's trim with the
       model's
   * - 14
     - Ten transistor cycles started from the operating point let the
       prescaler pull in, moving fb by 1.25 ns at the second edge (ff). The
       disturbance is three times the step, so no model comparison can
       pass and a doubled gain hides in it.
     - serious
     - The transistor runs start from the node voltages of a short pre-run
       with the prescaler locked, hold three quiet cycles within 30 ps, then
       step the reference by 300 ps. The model starts from the run's vctrl
       and filter plate.
     - project rows for the quiet cycles, the count and the sign in both
       modes; row ``model_agreement``; pytest that a doubled loop gain fails
       the comparison
   * - 15
     - In lock every fb edge lies within 100 ps of ref, so an fb snapshot on
       ref's rising edge is ambiguous and a one-count slip hides in the
       tolerance. A prescaler slip of one VCO cycle moves the monitor by an
       eighth of a count and leaves the sampler's view unchanged.
     - serious
     - The fb snapshot is taken on ref's falling edge and compared exactly.
       A slip detector (a kit flip-flop clocked by the prescaler output,
       sampling the bypass divider) clears lock when its level changes.
     - cocotb cases with one loop slip and one prescaler slip; the loop
       bench prints the detector's setup margin and a constant
       ``slip_state`` in lock
   * - 16
     - With the measured bench times (vco 6.5 to 8.7 min, prescaler 29 to
       36 min, buffer 2 to 3.5 min a sample) and the transistor cycles, a
       sign-off run needs about 310 CPU minutes.
     - serious
     - The budget table is rebuilt beside the measured times, the prescaler
       and buffer benches are shortened, and CPU per bench and the wall time
       of CI are recorded.
     - the run-time record of the project
   * - 17
     - Adler's equation stepped once per reference cycle is unstable for
       T times the locking rate above 2, and the lock ranges give 2.3 to 8.7,
       so a centred prescaler appears to slip hundreds of times.
     - moderate
     - The prescaler's phase is advanced by Adler's closed-form solution
       over each cycle.
     - pytest: lock just inside the range, and the beat frequency
       f sqrt(D^2 - L^2) just outside it

4 Review of the calibrated loop
===============================

The calibrated loop was read as a designer would: the V-I converter device by
device with its noise decks rerun at the 384 MHz lock setting, the loop
bench's runs and the model's parameters against the loop notes, and the
standby deck's operating point node by node. A covering run marked *pending*
is not built yet and stands in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - Jitter at tt, 384 MHz, is 39.2 ps against 15 ps, 38.1 ps of it from
       the V-I converter. Only 2.2 uA of the 60.9 uA it sums is controlled,
       two currents near 40 uA cancel, and the whole current passes the
       summing mirrors and the 5.4 um2 header diode unfiltered, which moves
       the frequency by 2.72 GHz/V. The small changes together reach only
       about 23 ps.
     - serious
     - Split header. A fixed share of about 80 % comes from its own diode
       behind a 10 kHz rppd and cap_cmim gate filter, bypassed while the
       sequencer settles and isolated in power-down, and a controlled share
       is mirrored 1 to 1 from a diode that the transconductor drives
       directly. Kvco is lowered to about 250 MHz/V and the loop filter
       scaled with it.
     - rows ``jitter`` and ``jitter_stretch``; the converter's table by
       device in the jitter estimate's page
   * - 19
     - ``lock_typical`` and ``lock_corners`` come from a settling run whose
       VCO, prescaler and dividers are behavioural, in the 576 MHz mode only
       and with no frequency error. Every transistor run starts in lock, and
       the whole 2 us transistor loop never finished at ff and predates the
       extraction.
     - serious
     - One transistor transient a mode and corner on the whole core with
       the extracted prescaler, started 1.5 % off in frequency and 2 ns off
       in phase, judges the lock and transistor rows.
     - built as ``cqc.benches.acquisition`` (``make lock``,
       ``make lock-corners``; Closed loop on transistors, section 8); with
       the receivers, run as the loop bench outside sign-off, it locked
       within 31 to 47 ps at tt and ss in both modes and 107.8 ps at ff at
       384 MHz, a slow tail under study, and the 576 MHz run at ff did not
       end within 100 minutes. CI's rows still come from the settling run,
       since as CI's loop bench the runs would take ``.ci/run`` to about
       110 minutes or more (Run times, section 18; *pending*,
       ``lock_acquisition``)
   * - 20
     - The standby operating point on the prescaler's schematic at tt reads
       -11.8 uA. The solver accepted a point with a node inside the PFD's
       delay gate at 1.25 V and 12.0 uA flowing into vdd through one device,
       and the row had only a maximum, so the false point passed.
     - moderate
     - The standby bench refuses a point with a node more than 10 mV outside
       the rails or a supply current that does not balance, and solves it
       again from itself with every node clamped to the rails. The row gets
       a minimum of zero.
     - row ``standby``; pytest of the operating-point checks on written
       cases
   * - 21
     - The model's reset-charge term and control lag were kept in rounds
       scored on the judged tables of one CI run, so its 18.0 % at tt
       against 20 % shows fit, not prediction.
     - moderate
     - A second step of the other sign and a different size in the same
       transient is compared with the model left unchanged, a comparison
       never used to choose the model.
     - ``modeM_model_error2_pct`` of the acquisition runs, outside
       sign-off: with the receivers 20.3 and 22.4 % at tt and ss at
       576 MHz, and 17.5, 14.7 and 19.96 % at tt, ss and ff at 384 MHz, a
       comparison set mostly by the lock point's estimate while the loop
       still moves after the first step (Closed loop on transistors,
       sections 8.8 and 8.10; *pending*, ``model_second_step``)
   * - 22
     - The oscillator in the core at ff runs 1.3 % slow against the vco
       bench's curve at the same vctrl, so the model's band curve is not the
       core's there.
     - moderate
     - The cause was the solver, not the load or the supply: the transistor
       runs integrated with Gear's second order and a 1e9 ohm shunt, the vco
       bench with the trapezoidal rule and a 1e10 ohm shunt. The acquisition
       runs integrate as the vco bench does.
     - failure note "the transistor runs integrated the ring with another
       method than the vco bench"; CI's loop bench now integrates as the vco
       bench does, and its core runs within 0.13 % of the band curve at
       384 MHz and 0.52 % at 576 MHz; model_agreement holds at every corner
       in CI run 672cbb3
   * - 23
     - The reference spur is read from vctrl ripple through Kvco, which
       leaves out the VCO's control lag and the output path.
     - minor
     - The spur is read from the spectrum of a differential output over
       the locked cycles.
     - row ``reference_spur`` in CI run 672cbb3, from the spectrum of
       clk0 - clk180 over the 20 cycles in lock, with the ripple estimate
       printed beside it
   * - 24
     - Every transistor run of 2026-12-24 settles 45 to 109 ps from the
       reference, against 2 to 18 ps before: the bench's reference buffer
       drives a 50 fF route with an edge of 176 to 353 ps, and the PFD
       resolves it away from the vdd/2 crossing at which the bench places
       and measures it.
     - moderate
     - ``sg13g2_buf_8`` on the route settled a development deck at ss
       toward 10 ps, so the edge was confirmed as a cause. The fix went into
       the IP instead (finding 25), and the benches keep the kit buffer and
       route as the chip's drive.
     - rows ``mode0_quiet`` and ``mode1_quiet``; failure note "the
       transistor runs of 2026-12-24 settled to a phase offset"

Checked and found consistent: the jitter estimate's chain from input-referred
noise through Kvco, the loop's high-pass and the integration; every model
parameter comes from block runs at the same corner; the four planted faults
and their first lines.

5 Review of the locked loop's edges and margins
===============================================

The locked loop was read again after the sign-off run of CI at commit
867d8a3: the reference's path into the core, the PFD and pump at zero
error, and two held-out runs of the model and the VCO that no row asked for.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - The core has no reference receiver. The ref pin clocks the PFD's
       flip-flop and the sampler's retiming directly, so their timing
       follows the edge that a chip's route delivers (176 to 353 ps
       through a kit buffer and 50 fF), while fb reaches the PFD from the
       TSPC divider with 69 to 143 ps. A larger buffer in the bench only
       hides it for one driver.
     - serious
     - A receiver leaf ``cqc_refbuf`` (pd-gated input stage with weak
       feedback, restoring stage, driver, separate outputs for the PFD and
       the sampler) between the ref pin and everything that ref clocks, and
       a twin on fb with the sampler's clock pins as its spare load. The
       loop benches read the lock error at the PFD's inputs and print the
       delay from the ref pin to the fb pin beside it.
     - row ``refbuf_edge_match`` (refbuf bench, input edges of 100 to
       500 ps); the loop bench's quiet rows
   * - 26
     - The PFD's overlap at zero error is 575 / 812 / 418 ps at tt / ss /
       ff, set by the kit flip-flops' reset path and a delay cell, and the
       pfd bench's static offset reaches 24.5 ps at ss_bcs. The offset
       hardly follows the overlap: most of it is the PMOS steering pair
       timing its charge at the foot of its gate edges and the charge left
       on its uncascoded drain node, with the dump buffer's mirror offset
       next.
     - moderate
     - The PFD's own static flip-flops with a reset through a NAND and
       four inverters (331 / 467 / 239 ps), equal drive chains for each
       switch pair, 12 um switches on both sides, split up sources and a
       dump buffer whose mirror cascodes stay in saturation.
     - row ``pfd_static_offset`` (at most 10 ps either way, pfd bench at
       every corner, and at the four crossings outside sign-off); row
       ``pfd_dead_zone``
   * - 27
     - A part calibrated at 125 C and then cooled to -40 C in 10 ms asks
       the tracking for a prescaler current code past 127 (model, 576 MHz,
       the logic bench's ff parameters). The logic's locked state treats
       that as a loss of lock and, with auto-relock on, runs the full
       calibration again, where the model's ramp clamps the code and counts
       no slip.
     - serious
     - Not built yet: a carry from the current code into the capacitor
       code, in the logic and in the model's ramp alike.
     - *pending*, ``tracking_cooling``
   * - 28
     - With vctrl held, the VCO runs faster when vdd falls: about -340
       MHz/V at 576 MHz at tt for a fast step, so a 30 mV step of vdd moves
       fb by 2.2 to 2.6 ns on the locked core. No row holds the pushing.
     - moderate
     - Not built yet: a pushing row on the vco bench, and a design that
       stiffens the ring's supply against vdd.
     - *pending*, ``vco_supply_pushing``
   * - 29
     - 60 further mismatch samples a corner put the worst quadrature error
       at 4.11 deg at tt against 4 deg, with a sigma of 0.83 deg. The 20
       fixed samples of sign-off pass at 3.35 deg, about 2.7 sigma from the
       limit.
     - moderate
     - Not built yet: a margin of 3.5 sigma on the quadrature row.
     - *pending*, ``quadrature_tail``
   * - 30
     - With vctrl held, the ring's simulated frequency drifts by 310 to
       1134 ppm in 2 us and wanders by 100 to 300 ppm rms between windows
       of four reference periods under ngspice's default truncation
       tolerance (trtol 7), which the loop's transistor runs used and the
       vco bench uses, also with the fixed gate vbf held by a source.
       Through the loop's natural frequency that drift is worth about 60 ps
       of held phase error at ff, the size of the ff acquisition's slow
       tail and of the quiet rows' misses.
     - serious
     - The loop's transistor runs integrate at trtol 1, at about 1.8 times
       their CPU: at tt the quiet rows read 25.5 and 9.1 ps and both
       corrections hold; at ff the 576 MHz quiet row misses and the core
       corrects about 15 % more than the model in both modes. At trtol 1 the ring alone still follows vbf, which moves
       by up to 60 uV in 2 us (6.6 ppm a uV), and the vco bench still
       integrates at trtol 7.
     - failure note "the ring's frequency at a held vctrl moved with the
       solver's step control"; *pending*, ``ring_step_control``
   * - 31
     - The datasheet's DAC step was a run's first-30-ns slope, before the
       ring's supply settles; the VCO drift row named no band.
     - minor
     - Withdrawn from the datasheet, named a 30 ns slope elsewhere; drift
       row names band 8.
     - documents only
