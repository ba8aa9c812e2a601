Design notes
============

Each entry is a failure met while the blocks were designed, with its cause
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

Clamp at the pass device's VSD, limit and release
-------------------------------------------------

The second cut's clamp is a replica of one pass unit at 15.4 uA whose drain is
cascoded to follow vout, so it sees the pass device's own VSD. An lvt level
shifter, one lvt VSG below vout, sets the cascode gate. The follower sits one
weak-inversion VGS above the replica gate and sources the OTA's 12 to 14 uA
into the pass gate while the clamp holds. Its drain current is mirrored at one
quarter into a current comparator against 1.2 uA from nbias, whose output is
limit. The follower's diode current is 15 units of 0.2 uA, and each bit of the
release code turns off 2^k of them together with a matched sink on the replica
gate, so the follower gate falls by a count while the replica current holds.
At code 15 the follower is off, and ss then disables the bias.

The clamp bench forces vout from 0 to 1.2 V with vfb at 0.5 V, and gives these
figures from the schematic (``signoff sim signoff/odila.toml clamp``, no
mismatch sample):

.. list-table::
   :header-rows: 1

   * - Corner
     - Pass current (mA)
     - limit clamped / free (V)
   * - tt
     - 6.34 to 7.34
     - 1.80 / 0.00
   * - ss_cold
     - 6.52 to 7.57
     - 1.62 / 0.00
   * - ss_hot
     - 6.59 to 7.43
     - 1.62 / 0.00
   * - ff_cold
     - 5.99 to 7.23
     - 1.98 / 0.00
   * - ff_cold at 85 C and 1.62 V
     - 5.78 to 6.76
     - 1.62 / 0.00

The release was checked in a transient of odila_analog from the schematic, with
PWL sources through kit buffers standing in for the logic: on and ss rise at
10 us, cal falls 21 us later, the code counts from 0 to 15 every 2 us from 8 us
after limit falls, and ss falls 2 us after the last count. The load was 600 Ohm
or a 2 mA sink that saturates near 0 V, with 1 uF and 0.1 Ohm. At tt, ss_cold,
ff_cold and ff_cold at 85 C and 1.62 V the inrush was 7.1 to 8.0 mA, the pass
current held 5.8 to 7.6 mA up to vout = 0.9 V, limit rose 0.1 us after cal fell
and fell at 236 to 321 us. The output when ss fell was within 1.9 mV of its
value 80 us later.

- **Clamp current sags with the output.** A replica at VSD = VSG gave 5.4 to
  3.6 mA over the ramp at tt. The cascoded replica tracks vout above about
  0.8 V, but its drain cannot go below its own gate, so at low vout the pass
  device sees up to 1.1 V more VSD and carries 13 to 21 % more than at the end
  of the ramp. The replica current was set so that this spread sits inside the
  5.5 to 8 mA band at every corner.
- **Replica current 11 % high.** The replica sink was drawn in 5 um fingers and
  the bias diode is one 2.5 um finger. The sink now uses 2.5 um fingers.
- **limit stuck high at ff, 85 C and 1.62 V.** The follower drain mirror was
  lvt at L = 0.35 um, and its DIBL turned a free follower current of 1 uA into
  1.1 uA at the comparator, against a 1.2 uA threshold. At L = 1 um limit is
  at 47 uV there.
- **Spike of pass current when ss fell.** Opening the sink switches at once let
  the sink sources rise and lifted nbias by 50 mV through the sinks' gate
  capacitance. The OTA tail current rose with it and the pass current jumped by
  1.5 mA. The sink switches are now driven from a copy of ss that falls over
  some 8 us, through a 20 nA sink into a MOS capacitor.
- **Step at the follower gate's pull-down.** Grounding the follower gate at once
  coupled its 1.1 V fall into the pass gate. A 20 nA sink now pulls it down over
  about 3 us.
- **Steps at each count (open).** Each count removes one fifteenth of the
  follower's residual current at the running gate level (0.6 to 1.1 uA at
  2 mA), and the OTA output turns that into a short rise of pass current:
  0.17 to 0.22 mA at tt, ss_cold and ff_cold, and up to 0.84 mA for the last
  counts at ff, 85 C and 1.62 V. The supply current after limit falls stays
  under 4.6 mA, below the clamp level.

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

The dropout row is not met. The OTA output cannot go much below 0.3 V,
because its tail sits one lvt VGS below the 0.8 V input common mode. A
pfet_01v8 needs a VSG of about 1.28 V for 2 mA at ss_cold, so regulation ends
near VIN = 1.58 V there. Three attempts were run with the dropout bench at the
four corners:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Pass device and OTA loads
     - Dropout tt / ss_cold / ss_hot / ff_cold (mV)
     - Other effect
     - Kept
   * - 1
     - 140 units of 3.5/0.35
     - 259 / 307 / 220 / 305
     - all other rows met
     - yes
   * - 2
     - 140 units of 7/0.35
     - 199 / 255 / 153 / 256
     - soft-start ends 3.4 % low at ff_cold and the release gives 40 mA
     - no
   * - 3
     - 140 units of 10.5/0.35
     - 168 / 228 / 120 / 230
     - OTA pole only 1.8 times the crossing at ff_cold and VIN 1.98 V
     - no

A wider pass device lowers the VSG needed for 2 mA, but even three times the
width leaves the cold corners near 230 mV, and it moves the OTA pole below
twice the loop crossing. The row stays on the pending list with its best
figure from the kept design.
