=========================
Argetta design review
=========================

1. Findings
===========

The plan was reviewed before any circuit was designed, in readings that had
only the specification and the plan. The table below keeps each finding, its
severity, the fix that went into the plan and the run of this project that
covers it. Runs are named by their bench in ``signoff/argetta.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - serious
     - Settling gave the whole time constant to the OTA, but in phase 2 Cs1
       charges through two switches and the OTA input is kicked by about
       0.3 V, so it slews every cycle. At ss_cold this gave 2 to 3 us.
     - Settling budget t_slew + 6.9((R_ref + R_sum)Cs1 + CL/(beta Gm)) of
       1.5 us, with each phase-2 switch at R_on Cs1 of 40 ns or less at
       ss_cold, Gm of 15 uS or more and 4 uA of slew current a side.
     - ``settling`` (row settle_us): the real clock generator, input switches,
       reference switches and next stage, with a 0.3 V output step.
       ``switches`` prints rc_phase2_ns for the 40 ns budget.
   * - 2
     - serious
     - A transmission gate between 0.8 and 1.05 V at ss, 1.62 V and 0 C has
       both devices near or below threshold, and the +0.3 V input puts INP
       at 1.05 V.
     - Every switch swept over 0.6 to 1.2 V and sized at its worst voltage.
     - ``switches`` (row switch_rc_ns), ``settling``.
   * - 3
     - serious
     - An AC run of an SC integrator has no DC path at the summing nodes, so
       gmin pulls them towards 0 V and no crossover is found.
     - A 1 GH inductor across each Ci that exists only in the bench, a check
       that each summing node sits within 10 mV of Vcr, and a margin printed
       only where the loop gain crosses 0 dB.
     - ``stability`` (row sum_error_mv and the four margin rows); the
       ``loop`` and ``margin`` tests in ``tests/test_measure.tcl``.
   * - 4
     - serious
     - The current-mirror OTA is compensated by its load, so the hold phase
       and OTA2 driving only the comparator have the least margin.
     - Margins in both phases of both integrators with their real loads,
       each row the worse phase, load capacitors on OTA2 where needed.
     - ``stability``. OTA2 measured 54.8 degrees (schematic, tt) in its
       hold phase without load capacitors and carries 0.25 pF a side.
   * - 5
     - serious
     - The CMFB pairs near threshold are linear to about 61 mV against a
       swing of 0.2 V a side, so the output common mode can drift.
     - Split tails with a res_high_po resistor between each pair's sources,
       and ocm_error_mv as the worst of balance and Vod = +-0.4 V.
     - ``integrator`` (ocm_error_mv, rows mismatch_ocm_mv).
   * - 6
     - serious
     - The noise budget at 27 C was nearly spent; at ff_hot kT/C alone is
       9.2 uV.
     - Noise stated at ff_hot, OTA1 flicker held to 14 uV, the 86 dB row
       left as a printed stretch row.
     - ``noise`` prints the OTA1 estimate from .noise, and ``sndr`` runs the
       model with kT/C, OTA1 thermal and flicker noise from .noise at every
       corner (rows sndr_db and sndr_stretch_db).
   * - 7
     - moderate
     - A magnitude-only trim reach and a calibration model run against
       itself would pass a swapped TRIMP and TRIMN.
     - range_mv signed, the smaller of -shift(11111) and shift(00000).
     - ``trim`` (row trim_range_mv), ``trimsign``.
   * - 8
     - moderate
     - Unit mismatch at midscale and a step that grows with temperature
       give 2.5 mV steps at ss_hot.
     - Units matched to about 1 %, codes 01111 and 10001 measured, a step
       budget of 1.8 mV.
     - ``trim`` prints step_max_mv. ``calibration`` measures each sample's
       offset at all 32 codes and runs the calibration logic around the
       model (rows cal_offset_mv and cal_step_max_mv).
   * - 9
     - moderate
     - The 200-cycle mean depends on the start state, so model and
       transistors can differ by 0.03 with perfect parameters.
     - RESET held through power-up and released on a rising clock edge.
     - ``modulator``, which starts the model from its own transistor run's
       integrator states at the first counted cycle (row model_agreement).

2. Review after the first transistor run
=========================================

The first whole modulator was measured as a schematic at typical, at the four
corners, at three crossings and under mismatch, and the revised plan was then
read by a reviewer outside the design. Cases marked measured come from those
runs, the others from hand calculation. The table below keeps each case and
the row or run of this project that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 10
     - serious
     - Measured: under mismatch the output common mode ranged from -72 to
       +106 mV at ss_cold, a sigma of 43 mV. The CMFB's PMOS sense diode and
       its copy gave 57 % of the variance and the OTA mirrors 22 %.
     - Smaller current-ratio errors along the common-mode chain, and a CMFB
       linear range no wider than the swing needs.
     - ``integrator`` (row mismatch_ocm_mv, 60 samples at ss_cold and
       ss_hot). The CMFB now takes its control current from the Vcr halves
       and a fixed PMOS source in strong inversion, with cascoded copies
       (``doc/failures.rst`` 11). The row holds on the extracted OTA, from
       -12.7 to 12.2 mV.
   * - 11
     - serious
     - A rework that reached 5 mV nominal with an 8 mV sigma would sit
       2.5 sigma from the 25 mV limit, so about one fixed set of 60 samples
       in three would fail.
     - A sigma of 5.5 mV or less with a nominal error under 5 mV, budgeted
       device by device and confirmed on 200 samples outside CI.
     - ``make mismatch`` (200 samples at ss_cold). The extracted OTA gave
       a sigma of 5.70 mV and the schematic 5.73 mV, above the 5.5 mV aimed
       at (``doc/failures.rst`` 14). After a device budget the CMFB PMOS
       source units and the trim DAC's return were resized, and the
       extracted OTA gave 4.99 mV with a nominal error within 2.2 mV at
       every corner (``doc/failures.rst`` 19).
   * - 12
     - serious
     - At ss_cold with Vod = -0.4 V, the CMFB half on the 0.7 V output has
       0.02 V of tail headroom, and a pair device gated by the 1.1 V output
       drains into a 0.45 V sense node at the edge of triode. Strong
       inversion for matching does not fit.
     - Both points added to the headroom table. CMFB matching comes from
       gate area at an overdrive of 0.1 V or less.
     - ``integrator`` (row mismatch_ocm_mv, worst of balance and
       Vod = +-0.4 V). The pairs' Vcr halves drain into VCM near 0.75 V and
       the output halves into a dummy node at the same voltage, so the
       0.45 V sense node of the first design is gone.
   * - 13
     - serious
     - Bottom devices and a control diode grown to L = 8 for flicker would
       put a pole at 3 to 5 MHz inside a common-mode loop that crosses near
       3 MHz in the hold phase, leaving pm_cm_deg at about 28 to 42 degrees.
     - Bottom devices at a larger Vdsat and moderate L, the sense pair
       widened at fixed L with its current scaled, and the hold-phase
       margin checked at ff_hot before layout.
     - ``stability`` (rows pm_cm_deg and pm2_cm_deg, both phases, every
       corner, extracted OTA). OTA2 at OTA1's density brought the VCM pole
       into its common-mode loop, so two 0.5 pF capacitors from the outputs
       to VCM add a zero on it (``doc/failures.rst`` 12). Worst 66.4 and
       67.8 degrees at ff_hot.
   * - 14
     - serious
     - Measured: OTA1 flicker in 4 to 500 Hz was 20.2 uV at ff_hot against
       14 uV. The PMOS mirrors gave 42 %, the bottom sources 37.5 % and the
       input pair 20 %, which leaves the modulator below 80 dB.
     - Long mirrors, bottom devices at a larger overdrive, a larger input
       pair, and a row of the project's own on the flicker estimate.
     - ``noise`` (row ota1_flicker_uv of the project's own, at most 14 uV,
       an estimate from .noise): 10.7 uV at ff_hot on the extracted OTA.
       ``sndr`` carries the estimate into the model (row sndr_db).
   * - 15
     - serious
     - Measured: after a 2 us supply ramp at ss_cold the trim DAC's
       standing-current return came up about 10 us after its sinks, and
       OTA1's output common mode rose by 140 mV until about 30 us. The
       settling bench took its step inside that excursion.
     - The trim DAC's start-up mended, a power-up time stated in the
       datasheet, and the settling step taken after it.
     - ``powerup`` (row powerup_us of the project's own, at most 10 us),
       and ``settling``, whose RESET release and step follow 50 us. The
       trim DAC's return units shrank to W/L = 1/5 (``doc/failures.rst``
       13), and later to 0.5/10 at the same gate area (entry 19). Before
       the mend the bench gave 20.7 us at tt and 22.0 us at ss_cold
       (schematic), after it 3.4 us at ss_cold (extracted OTA).
   * - 16
     - serious
     - The trim step of 1.49 mV at ss_cold grows to 1.78 to 1.88 mV at
       ss_hot, and with unit mismatch the worst of 30 samples is near
       2.1 mV. The calibration residual bound becomes 1.35 to 1.45 mV
       against 1.5 mV.
     - The unit current re-set for a reach of 20.5 to 22 mV at ss_cold, and
       a worst per-bit step of 2.2 mV or less over the 30 ss_hot samples,
       printed by the calibration bench.
     - ``trim`` (row trim_range_mv). With the reworked input pair and bias
       units the reach at ss_cold is 21.1 mV, inside 20.5 to 22 mV, so the
       unit current was left as it was. ``calibration`` prints each
       sample's largest step between adjacent codes from the offsets of all
       32 codes (row cal_step_max_mv of the project's own) and the residual
       after calibration (row cal_offset_mv). Per-bit shifts added up
       overstated the midscale step (``doc/failures.rst`` 17).
   * - 17
     - serious
     - OTA2 is the same cell at a third of the current, so its CMFB is
       linear over only about 0.19 V against a swing of 0.16 V a side, and
       no row looked at its common mode.
     - OTA2's CMFB range restored, and its output common mode checked at
       Vod = +-0.32 V.
     - Row ota2_ocm_mv of the project's own on ``integrator``, within
       -2.2 mV at every corner. OTA2 now runs at OTA1's density, so its
       CMFB has OTA1's linear range.
   * - 18
     - moderate
     - Measured: a bench that applied VREFP before the supply ramp drove
       2.3 mA into the unpowered VDD net through the switches' junctions.
     - References, Vcr and inputs ramp with VDD in every bench, and the
       datasheet states the power-up order.
     - ``modulator`` (row pin_current_ua of the project's own), with the
       same ramps in ``trimsign``, ``settling`` and ``powerup``. The row
       takes each pin current averaged over a clock period, because the
       instantaneous peak (103.2 uA at ff_hot) is the charge that the
       reference switches move onto Cs1 at a phase edge, which returns
       within the period. The datasheet states the power-up order in its
       section 4.
   * - 19
     - moderate
     - Twelve whole-loop runs at the measured 965 to 1139 s, with the other
       benches, take about 34 minutes on 8 cores.
     - A whole-loop deck of about 450 s.
     - The run time of ``modulator``, ``trimsign`` and the former
       ``agreement`` bench (merged into ``modulator``, case 37), and
       the run-time table of the README. KLU and device bypass took the
       deck to 440 s at tt on its own, with the same mean and power, while
       looser tolerances lost bits (``doc/failures.rst`` 16). The clean-clone
       ``make check`` of that version took 29.6 minutes, and the README
       gives this version's.
   * - 20
     - moderate
     - A calibration started from its own reset can run before the bias has
       settled at a corner with a longer power-up time.
     - The logic starts on an input, or counts the power-up time itself.
     - rtl/calibration.sv begins its search on the input start, not on the
       release of its reset, and the datasheet (section 4) states the
       power-up time after which start may rise. ``logic`` checks the
       levels before start and the search itself (row logic_failures).

3. Later readings of the plan
=============================

Two more cases were raised by reading the plan. They are kept below with what
was run for each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Failing case
     - Fix
     - Covered by
   * - 21
     - The modulator's offset is the INP-side summing node minus the
       INN-side one, which is minus the balance voltage of a plain OTA
       sweep. Trim wired by the sweep's sign would pass every row and make
       the calibration run away to 11111.
     - Every deck defines the offset as the INP-side minus the INN-side
       summing node at balance. The transistor modulator runs at codes 00000
       and 11111 with the input shorted, and the mean must fall as the code
       rises.
     - ``integrator``, ``trim`` (offset sign), ``trimsign`` (rows
       trim_sign_low and trim_sign_high).
   * - 22
     - The gain, settling and margin rows are judged on the schematic with
       estimated wire loads only, so parasitics of the drawn OTA could take
       a margin below its limit unseen.
     - A configuration of kind analog for the drawn OTA with its CMFB, in
       which the integrator, settling and stability benches run on the
       extracted netlist at every corner with the same limits.
     - The OTA with its CMFB is drawn (scripts/ota_layout.tcl), and
       ``signoff/argetta.toml`` gives it its layout, so every bench that
       holds OTA1 or OTA2 runs the extracted netlist at every corner.
       ``signoff/ota.toml`` (kind analog) brings DRC, LVS and extraction with
       a gain row on the OTA alone (``ota_dc``).

4. Review of the revised CMFB and bias
=====================================

The CMFB output arrangement (Vcr halves into VCM with a fixed PMOS source and
its replica, feedforward capacitors), OTA2 at OTA1's density and the new bias
units change the architecture, so the revision was read once more by a
reviewer outside the design, with the specification, the plan and the
circuits. The reviewer worked the cases by hand and with four single
operating-point and AC runs of the project's decks on the extracted OTA. The
table below keeps each case found and what was done with it.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 23
     - moderate
     - The common-mode row is taken at Vod = +-0.4 V, while the ideal loop
       swings 0.47 V at -3 dBFS and 0.53 V near full scale. At ss_cold the
       nominal error is -4.4 mV at +-0.5 V, -11.0 mV at +-0.6 V and
       -31.9 mV at +-0.7 V (overload), and its mismatch sensitivity grows
       with the swing.
     - Not fixed. The model, with the block figures of each corner, swings
       0.407 to 0.412 V differential at -6 dBFS (``sndr``, x1_peak_v, four
       corners), 3 % beyond the row's +-0.4 V point and below the +-0.5 V
       point whose nominal error is -4.4 mV at ss_cold. The coefficients
       stay, and cutting the swing (Ci1 of 5 pF with a1 = b1 = 0.2) is left
       as an option.
     - ``sndr`` prints the model's peak first-integrator swing at -6 dBFS
       (x1_peak_v). ``integrator`` keeps the plan's +-0.4 V point.
   * - 24
     - moderate
     - Every trim unit copied ITRIM from a W/L = 1/2 PMOS against the 4/2
       reference diode, a threshold sigma of 4.6 mV and about 4.7 % on the
       reach, so some dies would cover less than 20 mV at ss_cold.
     - The reference diode and every copy are now PMOS units of
       W/L = 4/16 at 0.25 uA, with ITRIM two units (``doc/failures.rst``
       15).
     - ``trim`` (row mismatch_trim_range_mv of the project's own, 30
       samples at ss_cold and ss_hot, at least 20 mV).
   * - 25
     - minor
     - The stability deck holds the summing nodes for the common-mode
       margin. With them floating, as in the hold phase, the reviewer
       measured 63.0 degrees for OTA1 and 65.3 degrees for OTA2 at ff_hot,
       against 66.4 and 67.8 held.
     - None needed, since both stay above 55 degrees. The floating loop has
       a negative low-frequency gain (``doc/failures.rst`` 8), which the
       margin script rejects.
     - ``stability`` (rows pm_cm_deg and pm2_cm_deg, held nodes).
   * - 26
     - minor
     - The extracted common-mode sigma of 6.0 mV (5.7 mV on the final
       circuit) is above the 5.5 mV aimed at, which the larger swings of
       case 23 would use up.
     - Recorded (``doc/failures.rst`` 14).
     - ``make mismatch``.
   * - 27
     - minor
     - The power-up bench read only OTA1, while OTA2's bias line and the
       trim reference charge more slowly.
     - ``powerup`` also prints OTA2's time, which has a row of the
       project's own, and the time for ITRIM to come within 0.5 mV of its
       level.
     - ``powerup`` (rows powerup_us and ota2_powerup_us, figure
       itrim_powerup_us).
   * - 28
     - minor
     - The bottom units and the control diode sat at VDS 0.187 V against a
       VDSAT of 0.194 V at ff_hot, because the cascode gate margin was
       about 0.19 V.
     - The triode device of the cascode bias is now L = 6, for a margin of
       about 0.27 V. The OTA gain at ff_hot rose from 70.0 to 71.9 dB.
     - ``integrator`` (row ota_gain_db).
   * - 29
     - minor
     - The reset phase is not in the stability deck. The reviewer measured
       66.9 degrees (DM1) and 66.4 degrees (DM2) with RESET high at
       ss_cold.
     - None needed.
     - Not covered by a row.

The reviewer also found these closed: headroom of the replica cascodes,
PMOS cascodes and split tails at ss_cold and ff_hot, start-up of the PMOS
gate line and the dummy node (neither is inside a loop), the differential
cancellation of the feedforward capacitors, and power against the 120 uW
stretch row.

5. Review after the specification was met
=========================================

Every row was met at the four corners and under mismatch with the OTA drawn
and extracted. That version was read as a design review, short decks were
run on copies of it, and the planned changes were then read once more by a
reviewer outside the design. Measured cases come from simulations, and the
reviewer's cases are hand calculations. The table below keeps each case and
the row or run of this version that covers it. No limit of the
specification was changed.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 30
     - serious
     - Measured: the loop's peak swings at -3 and -1 dBFS were 0.44 and
       0.48 V for OTA1 and 0.39 and 0.64 V for OTA2, against common-mode
       checks at +-0.4 and +-0.32 V. OTA2 held at +-0.71 V was 34.8 mV off
       at ss_cold. The model's integrators had no limit, and the datasheet
       quoted SNDR at -3 and -1 dBFS.
     - The model takes each OTA's DC gain against swing and its output
       limit from a sweep of the integrator bench at the corner. The
       datasheet states full scale and the maximum stable input, -1 dBFS,
       and claims SNDR only up to it. OTA1 is checked at 0.45 V and OTA2 at
       0.5 V, which cover the model's peak swings up to that input (about
       0.42 V at most) at every corner.
     - ``integrator`` (rows ota_swing_gain_db, ota_swing_ocm_mv,
       ota2_swing_gain_db, ota2_swing_ocm_mv, and mismatch_swing_gain_db and
       mismatch_swing_ocm_mv over 30 samples at ss_cold and ss_hot).
       ``sndr`` at the maximum stable input (rows stable_input_sndr_db,
       stable_swing1_margin_v, stable_swing2_margin_v). ``make sndr-sweep``
       at the four corners.
   * - 31
     - serious
     - OTA1 binds first: at 0.44 V its CMFB tail has no headroom at
       ss_cold, and at 0.48 V the sense node needs 0.54 V against 0.45 V.
       Rescaling only Ci2 leaves -3 and -1 dBFS unchecked.
     - Both integrators scaled together: Ci1 = 5 pF (a1 = b1 = 0.2),
       Cs2 = 0.3125 pF, Cd2 = 0.125 pF and Ci2 = 1 pF, which keep
       a2 b1/b2 = 0.5 and a signal gain of one, Cs1 and the count window.
       The locked +-0.4 V point stays.
     - The rows of case 30, and mismatch_ocm_mv at +-0.4 V unchanged.
   * - 32
     - serious
     - With Ci2 at 1 pF, its reset switch at 1 um would give about 250 ns
       against T/20, and the switches and capacitors benches, which
       hard-coded 0.5 pF, would not see it. The model's coefficients were
       constants.
     - Every switch across a resized capacitor is resized with it
       (Ci1 reset 10 um, Ci2 reset 2 um, Cs2 switches 0.75 um, Cs2 and Cd2
       right-plate and summing switches 0.94 um). The sizes are global
       parameters in circuits/loop_sizes.spice, read by the loop filter and
       by every bench that copies a capacitor or a switch, and the model
       takes a1, b1, a2 and b2 from the capacitors bench at the corner.
     - ``switches`` (row switch_rc_ns, now also the Cd2 and second summing
       switches). ``modulator`` (row model_agreement).
   * - 33
     - moderate
     - Measured: the input common mode passes one to one to OTA1's input in
       phase 2. At ss_cold a summing-node shift of -0.25 V left OTA1's tail
       at 0.09 V and the output common mode 15.6 mV off. No bench moved the
       input common mode.
     - The datasheet states an input common-mode range of Vcr +- 0.1 V,
       and OTA1 is checked with both summing nodes moved by -+0.1 V at the
       checked swing.
     - ``integrator`` (rows icm_gain_db and icm_ocm_mv).
   * - 34
     - moderate
     - The comparator's SR latch drove the reference DACs and the DOUT pin
       on one net, so a load or a glitch on the pin changed the fed-back
       charge, which is not noise-shaped.
     - The latch drives the DACs on its own net, and two inverters drive
       the pin. The benches load DOUT with 1 pF.
     - ``modulator`` (rows mean, model_agreement, loop_bit_errors),
       ``trimsign``, ``powerup``.
   * - 35
     - moderate
     - Measured: at ff, 1.98 V and 0 C the non-overlap gap was 11.8 ns and
       the lead 9.0 ns, against 10 and 5 ns. No configuration named that
       corner.
     - The crossing ff_cold_high joins ``make crossings``, the clock rows
       keep 20 % margin (gap at least 12 ns, lead at least 6 ns), and the
       gap stages of the clock generator are longer (``doc/failures.rst``
       22).
     - ``clockgen`` (rows clock_gap_min_ns and clock_lead_ns) at the four
       corners, and ``make crossings``.
   * - 36
     - moderate
     - Measured: the noise deck ran at code 10000, where the trim DAC's
       halves cancel. Codes 00000 and 11111 gave 11.8 and 11.7 uV of
       flicker at ff_hot against 10.75 uV.
     - The noise deck runs both end codes, and its figures and the model's
       noise take the worse.
     - ``noise`` (row ota1_flicker_uv), ``sndr`` (row sndr_db).
   * - 37
     - serious
     - One CI run took 180 to 220 CPU minutes, 95 to 110 minutes on a
       2-core machine against CI's 120, and the transistor modulator ran
       twice at each corner.
     - The modulator bench runs the transistor deck once and the model over
       the same cycles, and the lock's agreement figure is
       modulator.mean_error. The trim-sign windows are 20 cycles. The
       README keeps each bench's CPU minutes against a budget.
     - README section 4, from the clean-clone ``.ci/run`` of this version.
   * - 38
     - serious
     - Merging and shortening as first written would have dropped
       pin_current_ua and loop_bit_errors and put the trim-sign means
       below their resolution.
     - The merged bench prints mean, supply_uw, pin_current_ua, mean_error
       and loop_bit_errors. The trim-sign rows keep their bar as 12 mV at
       the input, taken from the bits and the first integrator's change,
       resolved to better than 0.1 mV.
     - ``modulator`` (rows mean_typical, mean, power_uw, pin_current_ua,
       model_agreement, loop_bit_errors), ``trimsign`` (rows trim_sign_low
       and trim_sign_high).

The reviewer also found these closed on the former version, and they were
not repeated here: the closed common-mode loop of the extracted OTA1 under a
1 uA, 50 ns kick in the hold phase, the input switches' tracking error at
500 Hz, the signal-dependent reference load through 100 ohm, the
comparator's kickback, which lands while OTA2's summing node is isolated,
and reset-switch leakage under 1 pA.
