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

Latch kickback
--------------

When strobe rises, the latch's tail and both drains of its input pair fall to
ground within half a nanosecond, and the pair turns on hard. Its gates must then
supply the pair's channel charge, and they draw it from out and mir. Both sides
draw almost the same charge, but out and mir return to their levels at very
different rates. At tt the latch decides 0.6 to 2 ns after the edge, long
before out has recovered. The latch reads the difference as an input, so its trip
point moves. The latch bench first showed this as a shift of 109 to 125 mV with
inp driven from 220 kOhm and 20 fF and inn from 16 kOhm and 30 fF.

We used four kinds of run, all on the schematic:

- A. The latch bench (``signoff sim``, no mismatch) at each corner.
- B. An AC run of the OTA, the trim DAC at mid-code with its half step on, and
  the pass block, all in the calibration state and without the latch, for the
  impedances of out and mir. The OTA's input mux is set to vfb, so that an
  input difference can be applied in run C. Its two switches are the same
  device.
- C. A transient run of the same blocks with the latch on out and mir, strobed
  at 1 MHz through a kit buffer, at each corner. It searches the OTA input
  difference at which cmp flips, to 20 uV, and compares it with the static
  balance (out equal to mir) from a DC sweep.
- D. Waveforms of inp, inn and the gate current of each latch input around a
  strobe edge, with the bench cases at tt and with the OTA at tt and ss_cold.

Runs B to D were scratch decks and are not kept in the project.

Source impedances
~~~~~~~~~~~~~~~~~

Run B gives these impedances in calibration. Each capacitance is taken from the
frequency where the phase of the node's impedance reaches 45 degrees.

.. list-table::
   :header-rows: 1

   * - Corner
     - out level (V)
     - out (kOhm, fF)
     - mir (kOhm, fF)
     - mir to out (kOhm)
   * - tt
     - 0.90
     - 245, 38
     - 7.0, 65
     - 236
   * - ss_cold
     - 0.54
     - 205, 41
     - 5.5, 70
     - 199
   * - ss_hot
     - 0.78
     - 270, 38
     - 7.8, 60
     - 262
   * - ff_cold
     - 0.99
     - 213, 37
     - 6.0, 66
     - 205

The first bench case no longer resembles the OTA. The 220 kOhm on inp is
right, but out carries about twice the capacitance, and mir, now three load
units a side, is 5.5 to 7.8 kOhm with 60 to 70 fF. A passive RC also misses the
last column. A current into mir reaches out as strongly as a current into out
itself, because the load mirror copies into out the current that recharges
mir. The charge that the latch takes from mir is therefore given back to out
within mir's time constant of 0.4 ns.

How the trip point moves
~~~~~~~~~~~~~~~~~~~~~~~~

- **Charge.** At tt and 1.0 V common mode each latch input draws 18 fC by the
  time the outputs split and 19 to 20 fC in all (run D). Most of it is the
  inversion charge of the 8/0.5 lvt device, about 4 um2 of gate at VGS - VT
  near 0.5 V, which the gate supplies through Cgs and Cgd once the device is in
  triode. The overlaps add the rest, as the drains fall by the full 1.8 V and
  the sources by 0.78 V. At ss_cold the OTA holds the common mode at 0.55 V,
  the pair stays near threshold and each input draws only 6 fC.
- **Time constants.** With the first bench case, inp was still 358 mV low and
  inn 178 mV low when the outputs split, 0.6 ns after the edge, because inp
  recovers with about 11 ns and inn with 1 ns. In the OTA, out was 148 mV low
  at 0.2 ns, 53 mV at 1 ns and 10 mV at 2 ns, much faster than its own 8 to
  10 ns, because the mirror returns the charge.
- **Repetition at 1 MHz.** The half period of 500 ns is about 50 time
  constants of out, so nothing builds up from one strobe to the next. In run C
  at tt, inp - inn before each of four edges agreed to 0.02 mV, and the OTA's
  tail and nbias to 10 uV. The one memory is inside the latch. Its tail
  recharges through the pair in weak inversion and reaches only 0.65 V before a
  repeated edge, against 0.82 V after a long rest. The first decision of a
  search therefore throws more charge, and its trip point is 1.76 mV at the
  OTA input against 1.60 mV for the later ones.

The bench case now drives inp from 220 kOhm and 40 fF and inn from 6.5 kOhm and
65 fF, and a controlled source in the bench copies the current that recharges
inn into inp, as the mirror does. Run at the OTA's own common mode, this case gives
51 mV at tt (0.9 V) and -0.9 mV at ss_cold (0.55 V), against 47.5 and 2.2 mV
with the OTA itself in run C. The case stays at 1.0 V, close to the OTA level
at ff_cold and near the largest shift.

.. list-table:: Trip point with the OTA's source impedances (mV)
   :header-rows: 1

   * - Corner
     - First case, run A
     - Present case, run A
     - OTA, run C, at the latch
     - OTA, run C, at the OTA input
   * - tt
     - 121.1
     - 55.3
     - 47.5
     - 1.60
   * - ss_cold
     - 108.6
     - 48.5
     - 2.2
     - 0.07
   * - ss_hot
     - 124.8
     - 53.1
     - 33.6
     - 1.10
   * - ff_cold
     - 116.1
     - 57.2
     - 59.4
     - 2.10

Run C reads the later decisions of its 1 MHz strobe. The OTA input column is
the latch column divided by the OTA gain of 28.3 to 30.5 from the same run.

Effect on the calibration
~~~~~~~~~~~~~~~~~~~~~~~~~

The shift is a true offset of the comparison, and the calibration trims it in.
It is the same at every step of the search, because it depends on the common
mode and on the OTA's node impedances, not on the code, and out and mir recover
fully within each half period. It therefore acts as a fixed latch offset, which
the OTA gain divides before it reaches the input. At the OTA input it is 0.07 to
2.1 mV, so after calibration the output sits 0.1 to 3.2 mV low (1.5 times the
input figure), the most at ff_cold. The latch term in the error budget of ODILA
architecture (section Budgets) is a random one, and this part is systematic
with one sign.

The latch is unchanged. A smaller pair throws less charge but raises the
latch's own offset, and a capacitor on out also loads the loop in run. Neither
is a small change to the latch alone.

Crossings
---------

Each block's shortest bench ran once at the three crossings that the
specification's ranges allow beside the sign-off corners, with ``make
crossings`` (benches/crossings.toml adds the three corners, ``signoff sim``
with no mismatch sample, schematic). The start-up ran with both loads.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - ff, 85 C, 1.62 V, passives low
     - ss, -40 C, 1.62 V, passives low
     - ff, -40 C, 1.98 V, passives high
   * - OTA gain (28 to 34 dB)
     - 28.69
     - 29.22
     - 28.97
   * - Trim span down / up (mV)
     - 25.0 / 24.1
     - 18.8 / 16.9
     - 20.4 / 19.8
   * - Least phase margin (45 deg)
     - 77.9
     - 74.8
     - 75.9
   * - Least OTA pole over the crossing, 2 mA (2)
     - 4.20
     - 3.25
     - 3.52
   * - Least PSRR, 1.62 V (40 dB)
     - 52.1
     - 51.3
     - 51.8
   * - Dropout (200 mV)
     - 66
     - 159
     - 148
   * - Clamp current over the sweep (5.5 to 8 mA)
     - 5.78 to 6.76
     - 6.52 to 7.57
     - 6.00 to 7.23
   * - Latch offsets at 0.5 to 1.3 V (10 mV)
     - 0
     - 0
     - -0.06 to 0
   * - Latch supply current unpowered (10 nA)
     - 8.50
     - 0.09
     - 0.20
   * - Start-up inrush, 600 Ohm / sink (10 mA)
     - 7.03 / 7.04
     - 7.89 / 7.88
     - 7.60 / 7.60
   * - Settling, 600 Ohm / sink (500 us)
     - 291 / 343
     - 244 / 282
     - 269 / 314
   * - Output at the end, 600 Ohm / sink (1.188 to 1.212 V)
     - 1.1934 / 1.1933
     - 1.1963 / 1.1963
     - 1.1951 / 1.1951

Every figure meets its limit, so no block needed mending. Two stand close.
The OTA gain is lowest fast and hot (0.7 dB above the floor), and the
unpowered latch leaks 8.5 nA there, against 10 nA, through its header and
off clamp. The fast, hot, low-supply case of the clamp and of the start-up
inrush is kept as rows on ff_cold with its temperature and supply moved
(clamp_current_low_fast_hot_low_supply, clamp_current_high_fast_hot_low_supply
and inrush_fast_hot_low_supply). The other two crossings need resistor and
capacitor settings that only the locked corners could add, so they stay a
``make crossings`` run.
