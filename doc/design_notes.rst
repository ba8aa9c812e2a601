Design notes
============

Each entry is a failure met while the first cut was designed, with its cause
and the fix. Figures are from the schematic, in runs of ``signoff sim`` on one
bench, at tt unless the entry names another corner.

Benches
-------

- **Trim span read with the wrong sign.** The core bench set the full code
  with one ``alterparam`` line naming five parameters, and ngspice applied only
  the first, so "code 31" was code 1. One ``alterparam`` a line fixed it.
- **Span figures lost between analyses.** A vector made by ``let`` belongs to
  the plot of its analysis and is gone after the next one. Values that outlive
  an analysis are kept with ``set name = $&vector``.
- **reset breaks the co-simulation.** The first trim bench ran the untrimmed
  and the calibrated start in two transients with ``reset`` between them. The
  reset reloaded the d_cosim instance with no ports ("mismatched co-simulator
  input counts"). Both starts now run in one 980 us transient, with en low for
  10 us between them, so they also share one mismatch draw.
- **Output driven to -22 V.** The trim bench first loaded the output with an
  ideal 1 mA sink, which pulled it far below ground while the regulator was
  off. The whole-circuit benches use resistors (600 Ohm and 1.2 kOhm).
- **Quiescent current read too early.** At no load the loop crosses near
  200 Hz, so the output still crept up 450 us after enable and the input
  current read 28.8 uA. The settled figure is 18.3 uA. The iq bench now runs
  3 ms and prints the drift between its last two windows (0.04 uA).
- **Four measurement slips** were found by the measurement tests: ready_us was
  computed but not printed, the iq drift had its sign inverted, the load-step
  minimum was searched from time zero, and the latch hysteresis had its sign
  inverted. All four were fixed in the benches.

Current clamp and soft-start
----------------------------

- **Clamp too weak, spike at release.** With the follower four diode widths
  wide it carried less than its diode's current at the same VGS, so the gate
  sat 60 mV above the replica and the clamp gave 3.1 mA. The output reached
  only 0.83 V by the end of the window, and the release gave 25 mA of inrush.
  The follower is now sized for the 13 uA that the OTA sinks with its input
  low, and the replica runs at 6.7 uA (5.5 mA in the pass device).
- **Spike when the clamp was switched on.** The clamp switches sat at the
  sink drains. When ss rose, the wide sinks' discharged drain capacitance was
  shared with the replica gate, which fell to 0.07 V and let 10.4 mA through.
  The switches moved to the sink sources, and ss now rises with on, so the
  clamp bias settles while the pull-up still holds the pass gate at vin.
- **Clamp fighting the loop near the end of the ramp.** A 1 um follower ran in
  moderate inversion and still sourced a few microamps with the gate 130 mV
  above the replica. That took most of the OTA's gain, the output was 2.4 %
  low when ss fell, and the release gave 13 mA. The diode and follower are
  now 20 and 40 um wide, in weak inversion, and the inrush is 5.5 to 5.9 mA
  at the four corners.

Isolation gate
--------------

- **Calibration trimmed in a leakage.** With an lvt pfet in the isolation
  gate, the device sat at VGS = 0 between the held pass gate (vin) and the OTA
  output during calibration. At ff and 85 C it leaked enough to move the
  search three codes high, and a die calibrated and run at 85 C was 8.1 mV off
  (10.3 mV in one of 20 mismatch samples). A standard pfet leaks far less,
  and the same case now gives 0.5 mV. The lvt nfet still carries the gate
  levels of a loaded regulator at 1.62 V and ss_cold. ff at 85 C is no sign-off
  corner, so it was the drift bench, which overrides the temperature, that
  showed it.

Dropout
-------

The first cut missed the dropout row, with 307 mV at ss_cold against 200 mV.
Its pass device was 140 units of 3.5/0.35, and three attempts that widened the
unit to 7 and 10.5 um (the table below) brought the cold corners only to
230 mV while the OTA pole fell to 1.8 times the loop crossing.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Pass device and OTA loads
     - Dropout tt / ss_cold / ss_hot / ff_cold (mV)
     - Other effect
     - Kept
   * - 1
     - 140 units of 3.5/0.35, one a side
     - 259 / 307 / 220 / 305
     - all other rows met
     - no
   * - 2
     - 140 units of 7/0.35, one a side
     - 199 / 255 / 153 / 256
     - soft-start ends 3.4 % low at ff_cold and the release gives 40 mA
     - no
   * - 3
     - 140 units of 10.5/0.35, one a side
     - 168 / 228 / 120 / 230
     - OTA pole only 1.8 times the crossing at ff_cold and VIN 1.98 V
     - no

Those attempts turned one knob. The OTA output floor (about 0.23 V at ss_cold)
is set by the tail, one lvt VGS below the 0.8 V common mode, and does not move
with the pass device. What sets the dropout is the pass VSG at 2 mA, and the
unit's length is its strongest part. A shorter unit has a lower VSG for the
same current but less output resistance, so the OTA gain, which rests on the
load units, sets how short it may be. We took the unit down to 3.5/0.25 and
put two or three units in each OTA load, with the pass device scaled to keep
the 1 mA balance:

.. list-table::
   :header-rows: 1

   * - Figure
     - 280 units, two a side
     - 420 units, three a side
   * - Dropout tt / ss_cold / ss_hot / ff_cold (mV)
     - 125 / 186 / 98 / 174
     - 97 / 159 / 73 / 148
   * - OTA gain, least and most over the corners (dB)
     - 29.4 / 29.8
     - 29.0 / 29.6
   * - Least phase margin (deg)
     - 79.7
     - 74.8
   * - Least OTA pole over the crossing, 2 mA
     - 4.70
     - 3.26
   * - Least PSRR, ss_cold (dB)
     - 50.3
     - 51.3
   * - Untrimmed offset, sigma of 20 samples at tt (mV)
     - 5.6
     - 3.9
   * - Output noise, ss_hot (uV)
     - 48.2
     - 46.1

Both meet every row of the bench they were run on. We kept three units a side.
It leaves 41 mV of dropout margin rather than 14 mV, and the larger load area
brings the untrimmed offset near the specification's expected spread. It costs
0.4 dB of gain, which leaves the lowest corner (ff_cold) 1 dB above the
28 dB floor, and a smaller but ample pole ratio. The figures are from the
schematic, in ``signoff sim`` runs of the dropout, core, loop, psrr and noise
benches at the four corners, with no mismatch except the core bench's 20
samples at tt.

- **Split pass device.** The pass device was first drawn as six instances of
  70 fingers, on the belief that one instance of 420 fingers falls outside the
  model bins. A single instance of w=1470 nf=420 ran and gave the same dropout
  (97.5 mV at tt), so the pass device is one instance.
