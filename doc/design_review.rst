Design review
=============

The plan was reviewed against the specification before design work began, and
a second review of the plan followed. The first cut was then run again in a
fresh clone and read against the specification, and the revision of the plan
that followed was read against the first cut as built. Each finding
below was shown with a failing case. The table gives the case, its severity,
the fix and the test or run that covers it. Figures are from the schematic, in
the sign-off run that the README names, at the typical corner unless a row
says otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A switch tying the divider mid-node to vref during calibration carried
       about 6 uA, so its drop was trimmed in as offset and the output sat
       about 9 mV off after release.
     - serious
     - M1's gate is fed by a 2:1 lvt mux (vfb in run, vref in calibration),
       so no switch carries divider current (``odila_ota``).
     - trim bench, rows output_error and output_error_mismatch, every corner
   * - R2
     - A current clamp left on in run drew 15 to 27 uA and leaked into the
       pass gate, which calibration never sees.
     - serious
     - The clamp is armed by ss only. With ss low the follower gate is
       grounded and the replica bias is cut at the sink sources.
     - iq bench after the window (18.3 uA at tt); startup; loadstep; trim
   * - R3
     - A replica at VSD = VSG under-states the clamp at VSD = 1.98 V, giving
       11 to 13 mA of inrush at ff_cold.
     - serious
     - Built with the revision (T2 below). The replica's drain is cascoded
       to follow vout, and the inrush is 7.7 to 7.9 mA at the four corners.
     - clamp bench (clamp_current_low, clamp_current_high); startup bench,
       rows inrush and settling, every corner
   * - R4
     - With 0.7 uA of DAC full scale the span times the gain could not give
       both 28 dB and a span of 14 mV.
     - serious
     - DAC unit 80 nA, full scale 2.5 uA. On the extracted core the gain is
       28.79 to 29.70 dB and the span at least 14.65 mV (ss_cold) at every
       corner.
     - core bench (ota_gain, span_down_mv, span_up_mv), every corner
   * - R5
     - One tiny pass unit per side as load made the untrimmed offset 5 to
       6 mV sigma.
     - serious
     - Each load is three 3.5/0.25 pass units (C1, C5 below). The untrimmed
       input offset is near 5 mV sigma (4.48 to 5.68 mV in 100-sample runs,
       6.25 mV over the row's 20 samples on the extracted core), so the
       3.5 mV that this fix set is not met, and the finding stays open. The
       trim brings every sample within 4.84 mV at the output, and the
       model's 2000 draws give 99.8 % within 10 mV at worst
       (ss_cold).
     - offset_spread (20 samples); output_error_mismatch; model_yield
   * - R6
     - A wide pass device at gm/ID 15 put the OTA pole below twice the loop
       crossing at the cold corners.
     - serious
     - Pass device 1470/0.25 (420 units). At 2 mA, on the extracted core, the
       OTA pole is 0.26 to 0.35 MHz against a crossing of 73 to 101 kHz, a
       ratio of at least 3.01.
     - loop bench (pm_deg, pole_ratio, ugf_hz, ota_pole_hz), rows
       phase_margin and second_pole, every corner, VIN end, load and ESR
       end
   * - R7
     - A SAR leaves a one-sided residual of up to a full step.
     - moderate
     - A half-step sink on the mirror side during calibration only, so the
       search lands on the nearest code.
     - trim rows; model_yield, whose search runs on the DAC's own bit
       weights with the half step in the calibration-state target
   * - R8
     - Standard-threshold switches leave a dead band at VIN 1.62 V and
       ss_cold.
     - moderate
     - lvt devices in the isolation gate, the input mux, the latch pair and
       the clamp follower.
     - loop bench at VIN 1.62 V, every corner; trim and startup at ss_cold

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - S1
     - The DAC correction is a fixed current over the pair's gm, so a die
       calibrated cold and run hot drifts. By hand a 3-sigma die reaches
       about 10.4 mV.
     - serious
     - Measured by a bench that calibrates at one temperature extreme and
       runs at the other with the code held. The bench runs the search
       itself on DC operating points and compares the OTA output with its
       mirror node directly, so the latch's offset is not in this figure.
       Worst figures: 1.34 mV at worst over the
       corners and 5.26 mV over 20 samples at tt. The bench also showed a
       leak of the lvt pfet in the isolation gate at ff and 85 C (see the
       design notes), now fixed.
     - drift bench (row trim_drift, project's own)
   * - S2
     - Phase margin, PSRR and the model comparison must be judged on the
       extracted core, and the loop break sits inside the core.
     - serious
     - The divider output (fb) and the OTA input (vfb) are separate pins of
       ``odila_core``, joined one level up, so the loop bench breaks the loop
       outside the extracted core. The core is drawn, and every bench of
       signoff/odila.toml simulates its extracted netlist.
     - loop (phase_margin, second_pole), psrr, trim (output_error,
       output_error_mismatch) and the start-up rows on the extracted core;
       ota_gain in signoff/odila_core.toml; the model comparison
       (model_psrr_agreement), whose transistor run is on the extracted core
   * - S3
     - With en tied to vin there is no reset, and the logic can wake in run
       with a random code and no clamp.
     - moderate
     - en must be held low until vin has reached 1.62 V. This is stated in
       the datasheet. There is no power-on reset.
     - not simulated (the logic runs in d_cosim, which has no supply)
   * - S4
     - The unpowered latch leaves cmp floating into live logic, and d_cosim
       hides the input current.
     - serious
     - A vin-powered NMOS clamps cmp to ground while the latch header is off,
       and cmp enters the logic through a transistor-level kit buffer, so its
       current is in the iq figure.
     - iq bench (cmp_v 7.5 nV in run in the CI run of commit 5a76a06, row
       cmp_idle); latch bench off_cmp_mv

Review of the first cut
-----------------------

The first cut was run again in a fresh clone and read against the
specification. These findings came with a failing case.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - C1
     - Dropout was taken as out of reach, but the three recorded attempts
       changed only the pass width. The OTA output floor is set by the tail,
       and the unit's length is the strongest lever on the pass VSG.
     - serious
     - Pass and load unit 3.5/0.25, three load units a side and 420 pass
       units. On the extracted core, dropout 159.8 mV at worst (ss_cold),
       gain 28.79 to 29.70 dB, pole ratio at least 3.01, phase margin
       at least 73.5 deg. The attempts are in the design notes.
     - dropout, ota_gain, second_pole and phase_margin, every corner
   * - C2
     - The soft-start failed for a load that does not fall with the output.
       The clamp sagged over the ramp, the window ended on its timer with the
       output 4 to 5.4 % low, and the release drew 15.6 to 27.8 mA into a
       2 mA sink.
     - serious
     - The start-up was rebuilt as T1 to T4 below.
     - startup_sink_regulation, startup_sink_settling, startup_sink_inrush,
       inrush_fast_hot_low_supply, ready_edge and ready_edge_sink, every
       corner
   * - C3
     - PSRR had 0.7 dB of margin on the schematic (40.7 dB at ss_cold),
       because at 1.62 V the pass device sat near dropout.
     - moderate
     - Fixed with C1. Least PSRR 51.3 dB (ss_cold, 50 mOhm).
     - psrr, every corner and both ESR ends
   * - C4
     - signoff reads a figure far below its row's limit as one printed
       without its unit's prefix, so trim.error_mv of 0.036 mV was not
       judged.
     - moderate
     - The trim, drift, latch, iq and startup benches list such figures in
       as_printed.
     - output_error, output_error_mismatch, trim_drift, latch rows,
       cmp_idle, ready_edge, ready_edge_sink
   * - C5
     - The untrimmed offset was 5.2 mV sigma against the expected 2 to 3 mV,
       and the stretch noise row missed by 0.8 uV, both mostly from the
       small PMOS loads.
     - moderate
     - Three load units a side, with noise 45.8 uV at worst (ss_hot). The
       3.91 mV over 20 samples first quoted here was a low draw. 100-sample
       runs give 4.48 to 5.68 mV, so the offset stays above the expected
       spread and this finding is open.
     - offset_spread, noise (both printed only)
   * - C6
     - The latch trip point moved 109 to 125 mV with OTA-like source
       impedances, and this was not understood.
     - moderate
     - Explained in the design notes: the pair's channel charge is drawn
       from out and mir, which recover at different rates. The bench case
       now has the extracted core's impedances and its mirror. The shift was
       trimmed in as a fixed latch offset of more than one code, so every
       mismatch sample ended 0.6 to 7.5 mV low. A 200 fF capacitor is now
       switched onto each latch input while the latch is powered. The
       calibrated error on the extracted core is 4.84 mV at worst over 20
       samples, with a mean of -1.26 mV.
     - latch_kickback and calibration_bias (printed); output_error and
       output_error_mismatch

Review of the revision
----------------------

The revision of the plan after the first cut was read against the first cut as
built, with single-device runs, before it was built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - T1
     - Ending the soft-start "once the loop holds the gate" had no input,
       since cmp comes from the latch, which is unpowered after calibration.
     - serious
     - The follower's drain current is mirrored at one quarter into a
       current comparator against 1.2 uA from nbias. Its output, limit,
       reaches the logic through a sky130_fd_sc_hd__buf_1.
     - limit_clamped and limit_free, every corner; logic bench with limit;
       startup with both loads
   * - T2
     - With the clamp at 4.6 mA and a 2 mA sink at ss_cold, the ramp outlasts
       the 384 clocks and the OTA then drives the gate to its floor.
     - serious
     - The replica's drain is cascoded to follow vout. The clamp current
       holds 5.99 to 7.57 mA over vout from 0 to 1.2 V at the four corners, and
       5.78 to 6.76 mA at ff, 85 C and 1.62 V.
     - clamp_current_low and clamp_current_high, every corner and at ff,
       85 C, 1.62 V; startup_sink_settling
   * - T3
     - The shorter pass device leaves the clamp level close to the running
       gate level, so the follower still sources current at the end of the
       window, and a hard release steps the output.
     - serious
     - The release is graded over 32 clocks in 15 counts of the follower's
       diode current, with ss and the clamp bias falling slowly after it.
       Each count still gives a short rise of 0.2 to 0.8 mA in pass current,
       recorded in the design notes.
     - inrush, startup_sink_inrush and inrush_fast_hot_low_supply
   * - T4
     - A ready gated on the output within 1 % never rises at light load or
       on some untrimmed dies.
     - serious
     - ready rises 8 clocks after the graded release. The output at the
       ready edge is within 0.016 % of its final value.
     - ready_edge and ready_edge_sink, every corner; logic bench
   * - T5
     - out and mir sit near 0.55 V at ss_cold and 1.62 V with the new unit,
       below the latch's specified 0.7 V.
     - moderate
     - The latch is specified and benched from 0.5 to 1.3 V, and meets its
       rows there with no change for this case.
     - latch_offset_common_mode_0p5, every corner

Review of the landed design
---------------------------

The landed design was run again in a fresh clone, its cells, benches, logic
and documents were read against the specification, and the plan was revised
for the two output levels and the recalibration after a brown-out. These
findings came with a failing case. V4 and V5 belong to the brown-out
recalibration, whose rows are not built yet. The failing cases' figures come from the
review's runs on the extracted core of the landed design, and the fixes'
figures from the CI run that the README names.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - V1
     - The PSRR row ran at mid-code only. At code 31 the PSRR bench gave
       39.7 dB at ss_cold and 39.8 dB at ff_cold, and 44.6 dB at code 0,
       since each set bit's sink drain followed vin through the steering
       switch.
     - serious
     - An lvt cascode a bit between the sinks and the steering pair, its gate
       on nbias, and a unit reference whose mirrors keep their VSD.
     - psrr_code_0 and psrr_code_31 (40 dB) with their 50 dB stretch rows,
       every corner, both ESR ends, extracted core
   * - V2
     - At 10 uA after calibration the output sits at 1.2113 to 1.2157 V, and
       at no load up to 1.2129 V, outside the 1 % band at three corners. It
       is the load regulation of the 30 dB loop balanced at 1 mA.
     - moderate
     - No binding row, since the specification holds the error at 1 mA.
       The output at 10 uA is printed at every corner, and the datasheet
       gives the output at 10 uA, 1 mA and 2 mA.
     - output_light_load (printed), every corner, both ESR ends
   * - V3
     - Every DC point of the dropout bench needs gmin stepping, 12 CPU
       minutes over the corners.
     - moderate
     - No node floats. Each point of a DC sweep was a cold start in
       signoff's ngspice mode, and the loop's cold start needs gmin stepping.
       The dropout and clamp benches ramp in a transient instead. Every
       analysis still starts with gmin stepping, and the benches that solve a
       series of operating points (model, drift) take it at most of them;
       listed as open.
     - the design notes' CPU table and the CI run's time; op_gmin_stepping in
       the pending list
   * - V4
     - The brown-out tap's source resistance against vref's moves the
       detector's trip by +118 to +164 mV through the latch's kickback.
     - serious
     - Later work: both latch inputs see the same source impedance.
     - the brown-out trip rows of the later work, not built yet
   * - V5
     - Sampling the supply only in run misses a low supply at enable and a
       dip during the search of a recalibration.
     - serious
     - Later work: the detector samples in every phase after off, never
       during a decision.
     - the brown-out rows and logic bench cases of the later work, not built
       yet
   * - V6
     - The quiescent row leaves out the logic, which d_cosim simulates
       without current, about 0.6 to 1.6 uA against the margin.
     - serious
     - The sequencer's clock is gated in run by a kit clock gate, and the
       quiescent bench runs the logic as kit cells from its Yosys netlist.
     - quiescent, with the logic's share printed (quiescent_logic)
   * - V7
     - The 10 uA fall after a level change takes about 17 ms, some 50 CPU
       minutes a corner as a whole-circuit run.
     - serious
     - The whole-circuit level runs (the level bench) are at 2 mA. The
       light-load fall is a transient of odila_analog with the control pins
       held in run and lvl stepped, about 50 s of CPU a corner.
     - level_up_inrush, level_up_settling, level_up_overshoot,
       level_up_ready_fall, level_up_ready_after_settling, level_up_ready_end,
       level_down_settling and level_down_undershoot, every corner;
       fall_light_load (printed), every corner
   * - V8
     - The logic leaves the release code at 15 in run, so a later phase with
       ss high would get no clamp.
     - moderate
     - Every phase change clears the phase count, the count of low limit
       samples and the release code, so the release code is 0 outside the
       release. ss and the release code now fall on one edge, so the clamp's
       step enables take their pull-up from ss.
     - the logic bench's level-change and stale-count cases (logic_bench);
       level_up_inrush, every corner
   * - V9
     - At 1.0 V the crossing rises by 1.2 and the pole ratio falls to about
       2.3 on the extracted core.
     - moderate
     - Loop rows at 1.0 V at every corner.
     - phase_margin_1v0 and second_pole_1v0, every corner, both ESR and VIN
       ends, extracted core
   * - V10
     - Calibrated at one temperature end and run at the other, 2 of 50
       samples at tt ended above 10 mV, since a code's correction grew with
       1/gm while the offset did not.
     - serious
     - The DAC's unit current tracks the pair's gm through a replica at its
       current density. The code range changes by 5 % from -40 to 85 C.
     - trim_drift_mismatch over 50 samples, code_value_temperature (at most
       20 %), model_drift_yield over 2000 draws
