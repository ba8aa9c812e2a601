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
It leaves 41 mV of dropout margin rather than 14 mV, and it gives the loads
half as much area again against offset. The offset figures of the table come
from 20 samples each, which is within their sampling spread of each other
(see Figures on the extracted core, where 100 samples give near 5 mV). It costs
0.4 dB of gain, which leaves the lowest corner (ff_cold) 1 dB above the
28 dB floor, and a smaller but ample pole ratio. The figures are from the
schematic, in ``signoff sim`` runs of the dropout, core, loop, psrr and noise
benches at the four corners, with no mismatch except the core bench's 20
samples at tt.

- **Split pass device.** The pass device was first drawn as six instances of
  70 fingers, on the belief that one instance of 420 fingers falls outside the
  model bins. A single instance of w=1470 nf=420 ran and gave the same dropout
  (97.5 mV at tt), so the pass device is one instance.
- **No table for the new unit.** The gm/ID tables had no pfet_01v8 at
  0.25 um, so the unit was first chosen from bench runs alone. The length is
  now in the tables, and the sizing comments of the loads and the pass device
  quote them (gm/ID near 15 at the balance and 13.5 at 2 mA, at tt).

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

A smaller pair throws less charge but raises the latch's own offset, and a
fixed capacitor on out also loads the loop in run. Capacitors switched onto both
latch inputs during calibration avoid both, and the next section adds them.

Calibration error over mismatch
-------------------------------

After the OTA was resized, the trim bench (``signoff sim signoff/odila.toml
trim``, 20 fixed-seed mismatch samples at tt) left every calibrated sample low,
from -7.54 to +0.62 mV with a mean of -3.05 mV, while the errors at mid-code
averaged +0.71 mV. The first cut had stayed within 2.2 mV. We split the error
with three kinds of run, all on the schematic at tt:

- E. A DC deck of odila_analog with the control pins held through kit buffers,
  as in the drift bench. At every code it solves the run state (loop closed,
  1.2 kOhm) and the calibration state with the half step on. A search with an
  ideal comparator is then read from the calibration table. Its samples draw the
  same mismatch as the trim bench, since the mid-code errors agree to 0.01 mV.
- F. Run C of the kickback study over 20 mismatch samples of its own, and for
  each sample a second search with the latch inputs driven from ideal sources at
  the same common mode, which gives the latch's own offset.
- G. The trim bench itself, with one more line that prints the signed errors.

Runs E to G are scratch decks and are not kept in the project.

Contributors
~~~~~~~~~~~~

One code moves the output by 2.12 mV (2.06 to 2.18 over the samples) and moves
out against mir by about 42 mV in calibration. The half step shifts the
calibration balance by half a code, so an ideal comparator leaves the output
within half a code of the run balance, apart from the terms that the
calibration cannot see.

.. list-table:: Output error contributors at tt, 20 samples (mV unless noted)
   :header-rows: 1

   * - Contributor
     - Kind
     - Figure (run)
     - At the output
   * - Latch kickback
     - systematic
     - 46.9 at the latch, 41.3 to 52.8; 1.56 at the OTA input, 1.72 for the
       first decision of a search (F)
     - 1.1 to 1.2 codes low
   * - Latch own offset and its spread with the kickback
     - random
     - sigma 3.3 at the latch alone, 5.4 against the OTA (F)
     - sigma 0.27
   * - Divider ratio
     - random
     - -2.21 to +2.07, sigma 1.21 (E)
     - the same, not seen by the calibration
   * - DAC steps
     - random
     - single steps of 0.56 to 3.83, the carry at mid-code 1.00 to 3.83 (E)
     - up to 0.9 beyond half a code
   * - Pass device against the replica load
     - random
     - out minus mir in run -6.9 to +3.5, sigma 3.6 (E)
     - sigma 0.18
   * - Strobe timing
     - none
     - out and mir settle within each half period, and the first decision of a
       search sees 0.16 more at the OTA input (F)
     - part of the kickback
   * - All but the latch, ideal comparator
     - random
     - -2.12 to +2.83, mean -0.13, sigma 1.48 (E)
     -

The kickback is the cause. The latch keeps a code only if out sits some 47 mV
above mir, which is more than a whole code, so the search lands 0.6 to 1.6
codes below the run balance instead of within half a code of it. In run G every
sample ended 0 to 2 codes below the code of the ideal comparator in run E (1.35
codes on average), and the mean error fell from -0.13 to -3.05 mV. The random
part is the divider, the DAC steps and the quantization, as with an ideal
comparator. The latch's own offset, at 0.1 code, hardly moves a decision.

Sample 1 shows the kickback, a DAC step and the divider together. At mid-code its out sits 62 mV above mir, and the
first decision of the search, with its larger kickback, still drops the top
bit. Code 15 then lies 3.83 mV (1.8 codes) below code 16 in this sample, and its
divider is 1.49 mV low, so the output ends 7.54 mV low where the ideal
comparator's code 17 gives -1.65 mV.

Switched capacitors at the latch inputs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

While the latch is powered (pwr_n low), each input is joined to a 200 fF MIM
capacitor through a transmission gate, an nfet_01v8_lvt of 4/0.15 with its
gate on the inverted pwr_n and a pfet_01v8 of 8/0.15 with its gate on pwr_n.
The capacitor takes up the pair's 18 fC, so both inputs dip by 70 to 80 mV
rather than 280 mV (mir) and 470 mV (out), and out and mir move nearly
together. The switches' resistance, 0.45 to 1.2 kOhm for the nfet at the OTA
levels (gm/ID tables), gives 0.1 to 0.25 ns with the capacitor, below the
decision time. The pfet keeps the gate conducting up to 1.3 V of common mode at
VIN 1.62 V, where the nfet turns off. In run both switches are off, and out
carries only their junctions and overlaps, about 10 fF beside the several
picofarads of the pass gate. The capacitors stay behind the open switches, so
nothing draws current from out in run. The inverter is 0.42/1 so that it adds
little leakage to the unpowered latch.

With the capacitors, run C gives these shifts (no mismatch, schematic):

.. list-table:: Latch shift against the OTA with the switched capacitors
   :header-rows: 1

   * - Corner
     - At the latch, before / after (mV)
     - At the OTA input, before / after (mV)
   * - tt
     - 47.5 / 6.5
     - 1.60 / 0.22
   * - ss_cold
     - 2.2 / 0.46
     - 0.07 / 0.02
   * - ss_hot
     - 33.6 / 5.0
     - 1.10 / 0.16
   * - ff_cold
     - 59.4 / 7.4
     - 2.10 / 0.26

The trim bench with one more line for the signed errors (run G, 20 samples at
tt, schematic) gives the same draws before and after, since the mid-code errors
agree:

.. list-table:: Calibrated output error, 20 samples at tt
   :header-rows: 1

   * - Latch
     - Range (mV)
     - Mean (mV)
     - Sigma (mV)
     - Codes below the ideal comparator's
   * - without the capacitors
     - -7.54 to +0.62
     - -3.05
     - 1.61
     - 1 in 11 samples, 2 in 8, 0 in 1
   * - with the capacitors
     - -3.39 to +2.83
     - -0.84
     - 1.57
     - 1 in 7 samples, 0 in 13

The worst sample is now 3.39 mV (sample 6, where the step from code 22 to 21 is
2.3 mV), which leaves 6.6 mV to the 10 mV row. Sample 1 ends at -1.65 mV on
code 17. The spread left is that of the ideal comparator (sigma 1.48 mV),
chiefly the divider, which the calibration cannot reach by design.

With no mismatch, the trim bench at VIN 1.8 V, as its row runs it, gives
-1.06 mV at tt (code 15), -1.51 mV at ss_cold (15), -1.40 mV at ss_hot (15) and
-0.15 mV at ff_cold (16). Without the capacitors ff_cold gave -2.93 mV on code
14 and ss_hot the same -1.40 mV. At the corners' own supplies (run G) the codes
and errors are the same with and without the capacitors: -1.06, -1.66, -1.57
and +0.12 mV. At tt the calibration balance falls within 0.13 mV (out against
mir) of code 16, so any positive latch threshold gives code 15, and both codes
lie 1.0 mV from the run balance.

The latch bench (``signoff sim``, no mismatch, schematic) at the four corners
still gives trip points of 0 to -0.06 mV at 0.5 to 1.3 V of common mode,
decisions in 0.54 to 2.34 ns and 0.10 to 0.74 nA unpowered. Its OTA source case
(latch_kickback, printed) gives 15.4, 20.5 and 8.7 mV at tt, ss_hot and
ff_cold, against 55.3, 53.1 and 57.2 mV without the capacitors. At ss_cold it
gives 37.3 mV against 48.5 mV, because the case sits at 1.0 V, where both
switches are weak at VIN 1.62 V. The OTA holds the latch inputs near 0.55 V at
that corner.

Crossings
---------

Each block's shortest bench ran once at the three crossings that the
specification's ranges allow beside the sign-off corners, with ``make
crossings`` (benches/crossings.toml adds the three corners, ``signoff sim``
with no mismatch sample, schematic). The start-up ran with both loads. The
latch and start-up benches ran again at the three crossings after the
capacitors were added to the latch inputs, and their rows below are from
those runs.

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
     - 0 to 0.06
     - 0
   * - Latch supply current unpowered (10 nA)
     - 8.52
     - 0.10
     - 0.20
   * - Start-up inrush, 600 Ohm / sink (10 mA)
     - 7.10 / 7.11
     - 7.87 / 7.87
     - 7.68 / 7.68
   * - Settling, 600 Ohm / sink (500 us)
     - 287 / 338
     - 244 / 282
     - 265 / 309
   * - Output at the end, 600 Ohm / sink (1.188 to 1.212 V)
     - 1.1972 / 1.1972
     - 1.1963 / 1.1963
     - 1.1980 / 1.1980

Every figure meets its limit, so no block needed mending. Two stand close.
The OTA gain is lowest fast and hot (0.7 dB above the floor), and the
unpowered latch leaks 8.5 nA there, against 10 nA, through its header and
off clamp, whether or not the input capacitors are there. It is recorded
here and not kept as a row. The fast, hot, low-supply case of the clamp and of the start-up
inrush is kept as rows on ff_cold with its temperature and supply moved
(clamp_current_low_fast_hot_low_supply, clamp_current_high_fast_hot_low_supply
and inrush_fast_hot_low_supply). The other two crossings need resistor and
capacitor settings that only the locked corners could add, so they stay a
``make crossings`` run.

Crossings on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings`` ran again on the extracted core, with the gated logic and
the ramped dropout and clamp benches, on the tree of commit 391d3c1 (5 min 46 s of
wall time, 16 CPU minutes, three runs at a time). Every row that these benches
judge is met at the three crossings. The 50 dB stretch at trim code 31 is
missed there too (47.2 to 48.9 dB), as at the sign-off corners.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - ff, 85 C, 1.62 V, passives low
     - ss, -40 C, 1.62 V, passives low
     - ff, -40 C, 1.98 V, passives high
   * - OTA gain (28 to 34 dB)
     - 29.15
     - 30.02
     - 29.33
   * - Trim span down / up (mV)
     - 18.7 / 17.5
     - 16.1 / 15.0
     - 23.6 / 22.0
   * - Least phase margin (45 deg)
     - 76.1
     - 70.9
     - 74.5
   * - Least OTA pole over the crossing, 2 mA (2)
     - 3.65
     - 2.58
     - 3.20
   * - Least PSRR at mid-code, 1.62 V (40 dB)
     - 53.0
     - 53.4
     - 52.4
   * - Dropout (200 mV)
     - 65.6
     - 159.8
     - 146.6
   * - Clamp current over the ramp (5.5 to 8 mA)
     - 5.77 to 6.74
     - 6.38 to 7.42
     - 5.98 to 7.22
   * - Latch offsets at 0.5 to 1.3 V (10 mV)
     - 0
     - 0 to 0.06
     - 0
   * - Latch supply current unpowered (10 nA)
     - 8.52
     - 0.10
     - 0.20
   * - Start-up inrush, 600 Ohm / sink (10 mA)
     - 6.92 / 6.91
     - 7.59 / 7.61
     - 7.38 / 7.40
   * - Settling, 600 Ohm / sink (500 us)
     - 290 / 343
     - 248 / 288
     - 269 / 314
   * - Output at the end, 600 Ohm / sink (1.188 to 1.212 V)
     - 1.1957 / 1.1957
     - 1.1970 / 1.1970
     - 1.1968 / 1.1968

The trim span is the narrowest at ss with low passives (15.0 mV up), against
at least 14 mV that the plan asks for, and the pole ratio is the lowest there
too (2.58, ESR 200 mOhm, VIN 1.98 V). The unpowered latch still leaks 8.5 nA
fast and hot against 10 nA, as on the schematic.

Core layout
-----------

The core is drawn by scripts/draw_core.py (``make gds``) with a few device
functions on the kit's layers, and signoff/odila_core.toml takes it through
DRC in Magic and KLayout, LVS in Netgen and a capacitance-only extraction.

- The divider lies at the bottom as 17 horizontal 40 um bodies of
  res_high_po_0p35 at a 0.6 um pitch: the 15 units and an end dummy at each
  side. Counting rows up from the bottom dummy, units 1 to 15 (unit 1 at
  ground) sit in rows 1, 2, 5, 6, 7, 9, 10, 11, 15, 14, 12, 4, 3, 8 and 13.
  The three units above the 1.0 V tap take the centre row and the rows five
  either side of it, and the two units between the taps the rows four either
  side, so the units above each tap and those below it share the row's
  centre. Offsets of four and five rows, rather than one and two, also cut
  the error from a quadratic gradient by a factor of 7 to 9. Met2 columns
  join the heads at each end, and each tap's column runs clear down to its
  track under the divider.
- The two lvt tap switches and the inverter of lvl stand left of the divider,
  under the step resistor, with their tracks under the divider.
- Above it the DAC's 32 unit sinks (0.5/2) form one row with a dummy at each
  end. The pairs of bits 4, 3, 2 and 1 are placed symmetrically about the
  row's centre, and bit 0 and the half step are the single fingers at the ends.
- The upper row holds the tail (15 fingers and two dummies), the lvt input
  pair as dummy, A, B, B, A, dummy (g1 on a near gate bar and vref on a far
  one), the input mux, the bias diode and its switches, the DAC's steering
  switches and inverters, and an n-well with the inverters' pfets and the
  loads (dummy, A B B A A B, dummy).
- Sources tied to ground or vin join the tap strip along each row's far side
  on li. Every other strip and gate rises on met1 to met2 tracks under its row.
  Nets that do not overlap share a track, and a short channel beside the unit
  row joins the two sets of tracks.

The first plan had three device rows and a channel at the right edge, and
covered 5407 um2 with DRC and LVS clean. Two rows gave 3964 um2 and the shared
tracks 3655 um2. The divider of two taps, its switches and the
inverter raised the bounding box from 5326 to 5649 um2 (110.3 by 51.2 um).

Failures met:

- **mcon spacing.** The first drawing put the mcons on the licon pitch of
  0.34 um. KLayout found 504 ct.2 and Magic 1012 mcon.2 errors (0.19 um
  spacing). The mcons now have their own pitch of 0.36 um.
- **Metal 1 area.** Each ground strip of the unit row had one mcon under a
  0.26 by 0.29 um met1 pad, 0.075 um2 against 0.083 (m1.6). Strips that join
  the tap on li now carry no mcon or met1.
- **Spine over the divider.** The first spine counted its tracks down from a
  top edge placed just above the divider, so its tracks ran over the
  divider's heads (met1 and met2 spacing, met2 holes). A spine is now placed by
  its bottom edge.
- **Dummies kept by LVS.** Netgen drops a dummy only when all of its
  terminals share one net. A dummy with its source and drain tied and its gate
  held off is a device, so the layout had 30 nfet_01v8 against 27, 5 lvt
  against 4 and 10 pfet_01v8 against 8. The row dummies are now devices of
  odila_ota and odila_trim_dac, held off, as the divider's dummies already
  were.
- **Wire loads.** The estimated wire capacitors of the three blocks are ideal
  elements, which LVS refuses. They were removed once the layout took over.
- **Divider pitch.** The 17 bodies were first drawn at the 1.0 um pitch of
  the 8 segments before them. At 0.6 um both decks are clean, and at 0.5 um
  the poly and li spacing rules fail.
- **Taps shorted under the planted fault.** With the first packing of the
  head columns, the two taps were shorted once the planted fault moved the
  1.0 V tap by one unit. LVS of the faulted copy
  found it, and each tap's column now stays clear below its head.
- **A riser refused on rounding.** With vin added to the lower tracks, the
  ibias head's riser had one spot exactly 0.5 um from two vias, which a
  floating-point comparison refused. The clearance test has half a grid step
  of tolerance.
- **Channel short after the packing.** The first packing let risers of the
  upper row end below the tracks that the channel lines reach from below, and
  a channel line shorted t2 to the DAC's drains (LVS found 29 nets against
  32, and both decks met1 spacing). The channel's nets now keep the lowest
  tracks.

Figures on the extracted core
-----------------------------

The CI run of commit 89eb326 simulated the extracted core in every bench, and
every row met before was met again. Three figures moved enough to note.

- **Untrimmed offset.** The printed sigma over 20 samples rose from 3.91 to
  6.25 mV. The layout did not cause it. The row dummies added to the
  schematics (see above) change the order in which the mismatch draws reach
  the devices, so the 20 samples are new ones. Runs of 100 samples of the core
  bench at tt gave 4.48 mV on the schematic of commit 9680ce0, 5.25 mV on the
  schematic of 89eb326 and 5.68 mV on its extracted core. A sigma from 100
  samples carries about 7 % of sampling error, so the spread is near 5 mV and
  the 3.91 mV of the last cut was a low draw. The same holds for the
  comparison of two and three load units a side in the dropout entry, which
  rested on 20 samples of each. Most of the spread still comes from the PMOS
  loads (about 4 mV by hand from their area, against about 2 mV from the
  pair). The calibrated error over 20 samples is 4.84 mV at worst, the mean of
  its signed value -1.26 mV, and trim_drift over 20 samples 9.65 mV against
  10, since the drift scales with the correction.
- **DAC span.** At ss_cold the code range reached 15.7 and 14.65 mV either
  side of mid-code on the extracted core, against 18.8 and 16.9 mV on the
  schematic. The schematic gave each bit as one instance with nf fingers
  (bit 4 was w=8 nf=16). At tt the two forms carry the same current, but the
  ss corner models give a single instance of sixteen 0.5 um fingers 21 % more
  current than sixteen separate fingers (4 % for 2.5 um fingers, 2 % for the
  tail's 5 um ones), in a single-device run at ss_cold. The drawn DAC has
  separate fingers, so the schematic was wrong. The DAC's units, the tail's
  fingers and the pair's fingers are now instances of their own in the
  schematics, and schematic and extracted core give the same span (15.7 and
  14.65 mV) and offset (0.225 mV) at ss_cold. The span stays above the 14 mV
  that the first review asked for (R4). The pass device is still one instance
  of 420 fingers. It carries 3 % more at ss_cold and 3 % less at ff_cold than
  420 separate units, which is left for its layout. The runs were ``signoff
  sim signoff/odila.toml core --corner ss_cold --samples 0``, with and without
  ``--schematic``, and scratch single-device decks.
- **Latch source.** A scratch AC run of the extracted core and the pass block
  in calibration, with no latch, gave 240 kOhm and 71 fF at out and 6.8 kOhm
  and 103 fF at mir at tt, against 24 fF and 53 fF on the schematic without
  its wire loads. The latch bench's OTA source case now uses the extracted
  values. Its trip point (latch_kickback, printed) is 13.5, 16.1, 8.6 and
  23.4 mV at tt, ss_hot, ff_cold and ss_cold, against 15.4, 20.5, 8.7 and
  37.3 mV with the old values, since the larger capacitances take up more of
  the kickback charge.

Model
-----

The model (model/odila_model.py) and its bench (benches/model/run.py) are
described in the datasheet. Its parameters come from runs of the extracted
core, the pass block and the latch at the corner, which the bench makes
itself. The failures below were met while the bench was built, at tt unless
named.

- **Copies in one deck.** The first bench put 20 copies of the regulator in
  one deck, each with its own mismatch, to share one parse. The 32-code sweep
  in calibration then took 445 s of CPU, against 13 s for two copies, and each
  operating point from scratch needed gmin stepping. Each sample is now a run
  of its own (one header with its own seed), about 5 s.
- **Reset per point.** ``alterparam`` and ``reset`` before each operating
  point re-read the circuit, 0.65 s a point. The bench now drives the logic
  pins from sources that ``alter`` changes, 0.3 s a point.
- **Compatibility mode.** A scratch deck run outside signoff stopped on the
  pass device with "could not find a valid modelname" once mismatch was on.
  The kit needs ngspice's hsa mode, which signoff sets through
  SPICE_USERINIT_DIR. The bench's runs inherit it from signoff.
- **Offset in code units.** The first bench read a sample's offset as the
  fractional code where the calibration-state imbalance (out - mir) crosses
  zero, which needs an imbalance that falls with every code. With a DAC whose
  bits carry the wrong number of units (the planted fault) the imbalance
  rises at some codes and the bench stopped. The imbalance is now read
  against the run-state DAC shift of each code, along which it falls whatever
  the bits are.
- **Latch source impedance.** The latch term takes out's and mir's impedance
  in calibration from an AC run of the core with test currents. Read at
  10 MHz with the latch attached it gave 328 and 353 fF and a trip point of
  1.25 mV. Without the latch, at 10 MHz mir still gave 375 fF, since its
  diode load looks inductive up to about 1 MHz and the Miller effect of the
  mirror adds to it, and the trip point was 29.5 mV. At 100 MHz, the band of
  the kickback, the bench now reads 71 and 103 fF at tt with no latch, the
  values of the latch bench's OTA source case, and the trip point is 7.4 mV.

Two findings of the model runs are kept open:

- **PSRR against the trim code.** With the planted DAC fault the PSRR at
  100 kHz fell from 54.9 to 50.4 dB at tt at mid-code, and the share of vin at
  the pass gate fell from 0.980 to 0.947. The supply-rejection bench was then
  run at other codes (``signoff sim signoff/odila.toml psrr --corner ...
  --samples 0 --at vdd=1.62 --at esr=0.1`` with ``--at b0=...`` to ``b4``,
  commit 8a9621f, extracted core, no mismatch). The least PSRR from 10 Hz to
  10 MHz falls as the code rises:

  .. list-table::
     :header-rows: 1

     * - Code
       - ss_cold
       - ff_cold
     * - 0
       - 44.6 dB
       - 45.4 dB
     * - 16 (the row's own point)
       - 51.9 dB
       - 51.3 dB
     * - 24
       - 43.6 dB
       - 43.6 dB
     * - 28
       - 41.2 dB
       - 41.2 dB
     * - 30
       - 40.2 dB
       - 40.2 dB
     * - 31
       - 39.7 dB
       - 39.8 dB

  At code 31 the figure is 40.5 dB at tt and 40.7 dB at ss_hot, and both ESR
  ends give the same, since the least value lies at low frequency. So the
  40 dB limit is missed at the top code at ss_cold and ff_cold. A part needs
  that code when its offset sits at the end of the code range, as 1.25 % of
  the model's draws do at ss_cold and 0.10 % at ff_cold. At code 31 every unit
  sink hangs on out, the OTA's high-impedance node, and none on mir, and code 0
  (all on mir, which the diode load holds) costs far less. We think the sinks'
  output conductance on out pulls the gate off vin, and the next cut should
  cascode the unit sinks or the steering switches. The supply-rejection row
  still runs at mid-code only, and this is an open item, not a fix.
- **Margin at ss_cold.** The code range is narrowest at ss_cold (30.5 mV
  in all at the input). With 30 mismatch samples a corner the bench gave an
  offset of 6.6 mV sigma there, 2.6 % of the draws ended at an end code, and
  the yield was 99.8 % (``signoff sim`` of the model bench at four corners on
  the tree of commit 94540fe). With the 20 samples that the
  bench now takes, the CI run of commit eb14cd8 gave 6.82 mV,
  2.90 % and 99.80 %. The untrimmed offset, not the step,
  sets the margin.
- **CI time.** The bench took about 195 s of CPU time a corner with 30
  samples in CI, and its planted fault reruns it at four corners. The CI run
  of commit 94540fe took 32 min 55 s, over the 30 minutes that CI aims at, so
  the bench now takes 20 samples a corner and the gm/ID tables are made with
  one ngspice run a core. The CI run of commit eb14cd8 still took 34 min 3 s,
  and that of commit 8a9621f, with the same benches, 28 min 60 s. The README
  gives the figures. CI time stays an open item.

Trim DAC at every code and temperature
--------------------------------------

The DAC's unit sinks first hung straight on the steering pairs, whose gates
come from vin-level buffers. A set bit's sink then had its drain on out and a
clear bit's on mir. Both nodes follow vin, so every unit's current moved with
vin through its output conductance. At mid-code the two sides cancel, but at
code 31 every unit sits on out, and the PSRR bench gave 39.7 dB at ss_cold on
the extracted core of commit 8a9621f. A code's correction was also a fixed
current over the pair's gm, and gm near weak inversion falls nearly as 1/T,
so the code range was 29 % wider at 85 C than at -40 C (drift bench at tt on
the schematic of commit 1c47808). A part calibrated at one end and run at the
other carried the difference, and trim_drift_mismatch reached 9.65 mV over
20 samples at tt.

The DAC now has two changes.

- **A cascode a bit.** Each bit's sinks drain into an lvt cascode whose gate
  is nbias, the bias diode's own level. At 0.035 uA/um its source sits 0.42
  to 0.52 V below nbias over the corners, so the sinks' drains sit at 0.13 to
  0.17 V whatever out, mir and vin do. It costs no current.
- **A unit current that tracks gm.** The bias current flows through a
  res_high_po resistor (99 um) above a stacked lvt diode, which puts 40 mV
  between gmref and the ibias pin. A replica of the input pair at its current
  density (2.5/7.5 lvt, 0.2 uA a side from a 0.4 uA tail) turns that voltage
  into I_B - I_A, about gm_r x 40 mV. A PMOS mirror subtracts I_A, and two
  copies of the difference feed a diode of four unit sinks behind a cascode
  like the bits'. A unit is then worth 2 I_unit / gm1 = 40 mV x gm_r / gm1 at
  the input, about 1.3 mV, which holds as gm1 moves with temperature.
  What is left is the resistor's temperature coefficient, the replica's
  compression, and the output conductance of the mirrors.

The reference draws 0.4 uA in the replica's tail and 0.3 uA in the copies,
and the quiescent current rose from 18.55 to 18.72 uA (iq bench at tt,
extracted core, ``signoff sim``). The ibias pin now sits at 1.12 V at tt and
1.28 V at 1.62 V and ss_cold, where it sat one VGS above ground before.

The failures met on the way:

- **Half the cascode's gain lost in the reference.** With the cascodes alone
  the code-31 PSRR rose only to 42.6 dB at ss_cold. The reference's PMOS
  copies into the diode units had L = 2, and their VSD follows vin, so every
  unit still moved with vin. At L = 4 the same run gave 45.7 dB. The rest is
  the input pair's own output conductance. At an end code the pair carries
  the DAC's 2.4 uA more on one side than on the other, and that imbalance
  moves with vin. It adds to the mid-code term at code 31 and cancels it
  near code 0.
- **Span lost to a mirror at two VSDs.** With the difference diode at L = 8
  and the copy of I_A at L = 4, the span at ff_cold fell to 13.7 mV. The
  subtraction multiplies any error in the copy of I_A by I_A / (I_B - I_A).
  All five PMOS of the reference now have one size and nearly one current
  density.
- **Sinks near the edge of saturation.** Cascodes at 0.07 uA/um left the
  sinks' drains at 0.10 V at ss_cold. Twice the width gives 0.13 V.
- **Span spread by the reference.** With 21 mV across the step resistor, two
  diode units and PMOS of 4/4 and 1.6/4, the span spread 18 % over 100
  samples at tt (sigma 3.45 mV, and one sample's range only 10.9 mV), where
  the bias diode's mirror had given 2.6 % (0.56 mV). A scratch probe of the
  reference's branch currents over 50 samples split it: the copy of I_A
  12 %, the replica's split 10 % (5.7 % of it from the tail's mirror), the
  copy of the difference 5 %, and 14 % between one unit and one diode unit.
  At 21 mV the replica splits its tail only 18 % off balance, so I_A is 2.25
  times the difference. At 40 mV the factor is 0.84. With four diode units
  and the PMOS at 4/8 the span spreads 9 % (1.81 and 1.71 mV sigma over 100
  samples at tt, lowest sample 14.2 mV). The rest is mostly the replica's
  tail against the bias diode, both 2.5/2, which a larger device would only
  move by moving the bias diode too.
- **Reference PMOS in triode at L = 16.** The first PMOS for the 40 mV step
  were 2/16, for the lowest mismatch. At 1.62 V and ss_cold their VSG of
  0.83 V left the replica 0.13 V of VDS, its split followed vin, and PSRR at
  code 31 and code 0 fell to 37.3 and 40.5 dB. At 4/8 the VSG is 0.73 V, the
  replica keeps 0.25 V, and the same runs give 47.0 and 67.8 dB.

The figures on the schematic (``signoff sim`` of the core, psrr, drift and
loop benches, no mismatch unless a sample count is named). "Before" is the
tree of commit 1c47808.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - Code range either side of mid-code, tt
     - 22.7 / 21.2 mV
     - 20.1 / 18.8 mV
   * - Same, least over the corners
     - 15.7 / 14.7 mV (ss_cold)
     - 18.2 / 17.0 mV (ff_cold)
   * - Spread of the code range, 100 samples at tt (sigma)
     - 0.56 / 0.62 mV
     - 1.81 / 1.71 mV
   * - Change of the code range from -40 to 85 C, tt
     - +28.7 %
     - +5.1 %
   * - Least PSRR at code 31 / code 0, ss_cold, 50 mOhm
     - 39.7 / 44.6 dB
     - 47.0 / 67.8 dB
   * - OTA gain, least and most over the corners
     - 28.8 / 29.7 dB
     - 29.5 / 30.0 dB
   * - Least OTA pole over the crossing, 2 mA
     - 3.10 (ss_cold)
     - 2.73 (ss_cold)
   * - Dropout at ss_cold
     - 159.8 mV
     - 160.2 mV

The cascodes take the DAC's conductance off out, which raises the OTA's
output resistance by about 6 %. The gain rises by 0.5 dB, and the pole ratio,
which goes as 1/Rout^2 (the crossing rises with Rout and the pole falls),
falls by 12 %. On the extracted core the pole ratio is 2.68 at ss_cold, 1.98 V
and 200 mOhm (``signoff sim`` of the loop bench).

On the extracted core, in the CI run of commit 31399f9, every row met before
was met again. The new rows gave:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - psrr_code_0
     - 40 dB (50 dB stretch)
     - 55.4 dB
     - ss_cold, 50 mOhm
   * - psrr_code_31
     - 40 dB (50 dB stretch)
     - 46.7 dB
     - ss_cold, 50 mOhm
   * - trim_drift_mismatch, 50 samples at tt
     - 10 mV
     - 5.28 mV
     - sample 43
   * - code_value_temperature
     - -20 to 20 %
     - +5.6 %
     - ss_cold
   * - model_drift_yield, 2000 draws
     - 99 % (printed)
     - 99.80 %
     - ss_cold

Code 31 misses the 50 dB stretch at every corner (46.7 to 48.7 dB). Code 0
gives 55.4 dB at ss_cold on the extracted core against 67.8 dB on the
schematic, while code 31 moves by 0.3 dB. Code 0 lies near the
code where the pair's term and the DAC's cancel, which may make it sensitive
to the wiring capacitance, and the cause was not looked into. The least
pole ratio is 2.68 (ss_cold, 1.98 V, 200 mOhm), the OTA gain 29.54 to
30.01 dB, the dropout 160.2 mV at ss_cold and the quiescent current 18.72 uA
at tt. That CI run took 17 min 56 s of wall time and 106 min of CPU time
(spec 702 s, faults 316 s), against 28 min 60 s to 34 min 3 s for the three
runs before it with fewer benches. The model bench took 136 to 162 s of CPU
time a corner, and its planted fault runs it at every corner again.

Untrimmed offset, the third attempt
-----------------------------------

Review finding R5 asked for an untrimmed offset under 3.5 mV sigma at the
input. Two attempts were made when the pass unit was chosen (two and three
load units a side, see Dropout). The third attempt was a lever not tried
before, the input pair's gm/ID. Doubling the pair to four 5/1 fingers a side
(0.3 uA per square, the replica doubled with it) gave, on the schematic at
tt:

.. list-table::
   :header-rows: 1

   * - Figure
     - Two fingers a side
     - Four fingers a side
   * - Untrimmed offset, 200 samples at tt, seed 7 (sigma)
     - 5.03 mV
     - 4.57 mV
   * - Same, 100 samples at tt, locked seed (sigma)
     - 4.39 mV
     - 4.65 mV
   * - OTA gain, tt
     - 29.91 dB
     - 30.22 dB
   * - Least OTA pole over the crossing, 2 mA, ss_cold
     - 2.73
     - 2.88
   * - Dropout at ss_cold
     - 160.2 mV
     - 173.9 mV
   * - Code range change from -40 to 85 C, tt
     - +5.1 %
     - +6.0 %

The added fingers change which mismatch draw reaches which device, so the two
columns are different samples. The offset moved by 9 % at 200 samples, and
by -6 % at 100, which is within their sampling spread (5 % and 7 %). The pair
already runs near weak inversion (gm/ID near 19 of at most about 24 for the
lvt device), so halving its current density raises gm by only about 4 %.
The wider pair sits one smaller VGS below the common mode, which lifts the
OTA output floor and costs 14 mV of dropout at ss_cold.

Solving sigma^2 = P^2 + L^2 for the two 200-sample figures, with the pair's
term P halved in square by the doubled area and the loads' term L lowered
by the 4 % of gm, gives P = 2.1 mV and L = 4.6 mV. The loads' term alone is
above 3.5 mV. Each load is three units of the pass device (3.5/0.25), at the
pass device's current density so that the balanced OTA output sits at the
pass gate level of 1 mA. The unit's length is set by the dropout, the number
of units by the gate-capacitance budget behind the pole ratio, and the tail
current, which sets the density, by the quiescent budget. A pair at the
weak-inversion limit would still leave L near 3.6 mV. We kept two fingers a
side, since the third attempt bought no offset that the samples can resolve
for 14 mV of dropout, and untrimmed_offset_r5 stays in signoff/pending with
the best figure, 4.4 to 5.0 mV.

Drift in the model
------------------

The model bench now also reads each corner's trim terms at -40 and 85 C in
the same ngspice runs (``option temp`` before an ``op``, which keeps the
seeded mismatch). For each temperature end it takes the nominal bit weights,
target and latch shift, and over the 20 samples it fits how a sample's
deviation at the hot end follows the one at the cold end:

.. code-block:: text

   target_hot = target_nom,hot + k_t (target_cold - target_nom,cold) + sigma_t n
   sys_hot    = mean_hot + k_s (sys_cold - mean_cold) + sigma_s n
   w_hot,i    = w_nom,hot,i (1 + k_w r_cold,i + s_w sigma_w,i n)

A draw is calibrated with one end's weights and target and its error is read
with the other end's at the held code. The share of the 2000 draws within
10 mV in the worse direction is printed as model_drift_yield, 99.80 to
99.85 % over the corners in the CI run of commit 31399f9. The extra operating
points raised the bench's CPU time at tt from 85 to 134 s in a single run on
the first cut of the reference.

The model draws each bit's mismatch on its own. With the first cut of the
reference (21 mV step) the samples' bit weights correlated 0.7 to 0.96
between bits at tt, since the reference scales every unit of a sample at
once, and with the bit spread set to zero no draw of that run missed 10 mV.
The independent draws open gaps in the DAC that the transistors do not have,
so both model yields are on the safe side.

Two output levels
-----------------

The divider is 15 equal res_high_po_0p35 units of 40 um, with taps 10 and 12
units above ground for 1.2 V and 1.0 V. The 15 units have the area and the
resistance of the three 200 um units before them, so the 1.2 V tap keeps its
matching, its current and its Thevenin resistance (150 kOhm). Two lvt nfet
switches (0.84/0.15) pick the tap from lvl and carry no divider current,
since fb drives only the OTA's input gate. During calibration the OTA's feedback input
is switched to vref, so the divider is outside the search, and the trim,
which is input-referred, serves both levels. The model bench finds bit 4's
shift at the input changed by at most 0.013 % between the levels. The model
searches once a draw and gives the error at each level with that code. It
draws a part's 1.0 V run-state error and tap error apart from its 1.2 V ones,
which leaves each level's own yield as it is.

The logic takes lvl from vsel at the end of bias settling. In run a rise of
vsel moves the tap at once and the load discharges the output, and a fall
starts a level-up: ready low, the clamp armed for four clocks, lvl low, then
soft-start, release and settling as after calibration. doc/logic.rst gives
the sequence.

Every row that holds at 1.2 V was given a 1.0 V counterpart where the level
changes the figure: start-up (both loads), the output error after
calibration with its 20 samples, the loop, the PSRR, the load step and the
model's yield. The others were left at 1.2 V, each for its reason:

- Dropout. At 1.0 V the pass device has 200 mV more headroom at the same
  VIN, so the 1.2 V row is the harder one.
- Clamp, latch and drift. The clamp works on the pass current, the latch on
  the OTA in calibration, and the drift rows on the input-referred trim,
  which reaches the output multiplied by 1.25 at 1.0 V instead of 1.5.
- Noise and quiescent current. The 1.0 V tap has the lower Thevenin
  resistance (108 against 150 kOhm) and the lower gain, and the divider draws
  less current at 1.0 V.

The loop at 1.0 V has a feedback factor of 0.8 against 0.667, so it crosses
about 1.2 times higher, and the pole ratio is the figure to watch (design
review, V9). On the extracted core (``signoff sim signoff/odila.toml loop``
at each corner, tree of db8edc3) the least pole ratio at 1.0 V is 2.28 at
ss_cold, 1.98 V and 200 mOhm, against 2.68 at 1.2 V at the same point, and
the least phase margin 68.7 deg against 71.5 deg. The PSRR at 1.0 V is 55.0
to 56.9 dB against 52.5 to 54.3 dB at 1.2 V, the load-step undershoot 10.5 to
14.5 mV, and the output at 10 uA before the step sits 9.7 to 13.3 mV above
1.0 V, like the 1.2 V level's 11 to 16 mV (same runs).

The trim bench calibrates at 1.2 V, reads the error, then raises vsel in run
and reads the error at 1.0 V with the same code, so both levels see one
calibration and one mismatch draw. Its 1.2 kOhm load would draw only 0.83 mA
at 1.0 V, so a 6 kOhm term switched by vsel keeps the load at 1 mA. The
whole-circuit figures below come from ``signoff sim`` of the level, start-up
and trim benches on the tree of f93978b, extracted core.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Level up at 2 mA: vsel to within 1 % of 1.2 V
     - 81.8 us
     - 74.7 us
     - 80.6 us
     - 85.7 us
   * - Level up: vsel to ready
     - 99.5 us
     - 97.5 us
     - 96.5 us
     - 105.5 us
   * - Level up: peak input current
     - 6.25 mA
     - 6.48 mA
     - 6.31 mA
     - 6.14 mA
   * - Level down at 2 mA: vsel to within 1 % of 1.0 V
     - 94.7 us
     - 94.7 us
     - 94.5 us
     - 94.8 us
   * - Start-up at 1.0 V, 500 Ohm / 2 mA sink: enable to within 1 %
     - 218 / 252 us
     - 209 / 241 us
     -
     -
   * - Output error at 1.0 V and 1 mA after calibration, VIN 1.8 V
     - 0.69 mV
     -
     -
     -

The output never passes 1.2 V in a level up (it ends at the 2 mA level,
2.7 to 3.4 mV below), and in a level down it falls straight to the 2 mA
level of 1.0 V, 2.4 to 2.9 mV below, with ready high throughout. The vsel
synchroniser, on the falling clock edge, lowers ready 1.5 us after the vsel
edge. At 10 uA the fall to within 1 % of the resting level takes 15.8 to 16.6
ms (the fall bench, odila_analog with the control pins held in run and lvl
stepped, extracted core, tree of db8edc3), which is why no whole-circuit run
covers it (design review, V7).

Failures met:

- **Supply rejection at trim code 0.** With tap switches of 1/0.5 um, the CI
  run of commit 81c49bc gave 52.76 dB at code 0 at ss_cold (extracted core),
  against 55.36 dB for the tree before the two levels (``signoff sim``
  of the psrr bench at ss_cold on commit 0863ea5), and 57.2 to 58.0 dB at the
  other corners against 60.1 to 60.9 dB. The rows at mid-code and code 31
  did not move. On the schematic at ss_cold the same bench gave 67.75 dB
  before and 64.71 dB after. With the old divider put back behind the new
  ports it gave 67.75 dB again, and with the new chain, no switches and no
  inverter, the 1.2 V tap wired to fb, 67.82 dB, so the switches caused the
  drop on the schematic. On the extracted core, the same run with the on
  switch replaced by 1 Ohm gave 55.22 dB, so there too the switch accounts
  for the drop. The figure does not follow the switch's size in one
  direction: on the schematic 0.42/0.15 gave 66.57 dB, 0.84/0.15 67.81 dB
  and 2/0.15 66.76 dB, and on the extracted core 0.42/0.15 gave 52.96 dB and
  0.84/0.15 53.95 dB, with tt, ss_hot and ff_cold within 0.3 dB of each
  other for the two sizes. The switches are 0.84/0.15. Removing the largest
  new couplings from vin to the DAC's nodes (6.2 fF to the bit 1 units,
  3.6 fF to the half step) from one run did not raise the figure, and lvt
  pfet switches in a well at fb (0.42/0.35, gates on lvl and its inverse)
  gave 65.46 dB on the schematic. The mechanism is not found. The row
  (40 dB) and its 50 dB stretch are met at every corner.
- **Clamp step enables pulsed at the end of the release.** Once every phase
  change cleared the release code, ss and the code fell on one clock edge. The
  enables of the release steps are ss high and rel k low, with the ss term
  from an inverter in the pass block, and that inverter lagged ss, so each
  enable pulsed for about 0.2 ns. The pass gate moved by up to 3.5 mV and the
  output by 30 uV (doc/logic.rst gives the run). The enables' pull-ups now
  take their source from ss.

History of runs
---------------

Every CI run below is ``.ci/run`` in a fresh clone with an empty HOME, on
8 cores of this machine. CPU time is user plus system, and a blank cell was
not recorded.

.. list-table::
   :header-rows: 1

   * - Commit
     - Wall time
     - CPU time
     - signoff/odila.toml, spec and faults
     - Model bench, CPU a corner
     - Notes
   * - 94540fe
     - 32 min 55 s
     -
     -
     -
     - 30 model samples a corner
   * - eb14cd8
     - 34 min 3 s
     - 230 min
     - 1675 s and 258 s
     - 140 to 187 s
     - odila_core.toml 22 s, flow bench 232 s of CPU on 3 cores
   * - 8a9621f
     - 28 min 60 s
     - 193 min
     - 1425 s and 221 s
     - 125 to 181 s
     - the benches and figures of eb14cd8
   * - 6ffe257
     - 29 min 10 s
     - 194 min
     - 1433 s and 214 s
     -
     - 244 pytest tests
   * - 31399f9
     - 17 min 56 s
     - 106 min
     - 702 s and 316 s
     - 136 to 162 s
     - odila_core.toml 14 s
   * - 5a76a06
     - 29 min 37 s
     - 99 min
     - 1389 s and 311 s
     - 137 to 164 s
     - quiescent bench with the logic as kit cells, dropout and clamp
       benches as transient ramps, 319 pytest tests, odila_core.toml 13 s
   * - 0b50022
     - 27 min 49 s
     - 96 min
     - 1286 s and 313 s
     -
     - the tree of 5a76a06 with documents and the pending list's text
       changed; every figure as in 5a76a06
   * - 81c49bc
     - 35 min 32 s
     - 149 min
     - 1625 s and 390 s
     - 182 to 224 s
     - the two levels: 67 rows, four faults, 387 pytest tests;
       odila_core.toml 13 s
   * - 0e98d0b
     - 31 min 30 s
     - 141 min
     - 1708 s and 62 s
     - 173 to 216 s
     - the DAC fault on the trim range rows, shorter quiescent windows and
       trim runs
   * - f68e7d5
     - 20 min 21 s
     - 124 min
     - 1039 s and 51 s
     - 169 to 209 s
     - tap switches of 0.84/0.15, the quiescent bench from a charged output
       (628 s), 387 pytest tests

The runs of eb14cd8 and 8a9621f did the same work and differ by about 15 %.
The run of 31399f9 has more benches than the three before it and took about
half their CPU time. We did not find the cause. The run of 5a76a06 took less
CPU time than that of 31399f9 (99 against 106 min), since the ramped dropout
and clamp benches saved more than the gate-level quiescent bench added, but
its spec check took twice the wall time (1389 against 702 s). The quiescent
bench, one ngspice run of about 18 minutes in that run (05:37:56 to 05:56:00
by its files), started about 5 minutes into the spec check and ran alone at
its end, so the whole run came within 23 s of the 30 minutes that CI aims
at. In the run of eb14cd8 the
benches other than the model and the flow took about 200 min, against about
100 min in the CI run of commit 89eb326 in an earlier session, and one
start-up run at tt took 92 s of CPU time (``/usr/bin/time signoff sim
signoff/odila.toml startup --corner tt --samples 0 --at sink=0``) against
37 s recorded earlier for the schematic of commit c823756. The whole-circuit
benches (startup, trim with its 20 samples, drift and iq) take most of the
time, and each planted fault reruns its row at every corner, the model bench
included.

The run of 81c49bc, the first with the two levels, took 35 min 32 s. signoff
starts the runs in the order of the rows, and the quiescent row comes after
the start-up, trim, core, loop, PSRR, dropout and load-step rows, so the
quiescent bench started 7.6 minutes into the spec check and ran alone for its
last 12 minutes (1169 s in all). The faults took 390 s, nearly all of it the
DAC fault's model bench, which ran its four corners two at a time (159 to
205 s of CPU each). Three changes followed:

- The DAC fault is aimed at the trim range rows (trim_range_up and
  trim_range_down, at least 15 mV either side of mid-code at the OTA input),
  which the core bench gives in four runs of about 5 s. The fault leaves
  12.5 mV at ff_cold on the upper side.
- The quiescent bench's current windows are 100 us each, from 2.8 to 2.9 ms
  and from 2.9 to 3 ms, and the clock runs again from 2.79 ms. On a copy of
  the CI run's deck this took 1003 s of CPU, and iq_ua and iq_logic_ua moved
  by at most 0.014 uA.
- The trim bench takes the output to 1.0 V with a 40 us load pulse and ends
  at 1120 us instead of 1280 us. At tt the 1.0 V error was the same to the
  last digit (0.6921 mV), and the run took 106 s of CPU.

The run of 0e98d0b, with these three changes, took 31 min
30 s. The faults took 62 s, but the quiescent bench again started about 8
minutes into the spec check and took 20.5 minutes beside the other runs,
against 1003 s for its copy alone. Its gate-level sequence costs most of its
time, and most of the sequence is the soft-start, in which the clamp charges
the empty 1 uF output for about 200 us. The quiescent bench now starts with
the output capacitor charged to 1.2 V (``.ic``), so soft-start ends on its
eight low samples of limit, and the clock and the step marks run for 120 us
instead of 270 us. A first try set the ESR node to 1.2 V as well, which left
the capacitor empty, and ready did not rise by 120 us (871 s of CPU). With
the capacitor itself charged, a copy of the start-up deck at tt with no load
and the logic in d_cosim raised ready at 69.5 us.

The run of f68e7d5 took 20 min 21 s and 124 CPU minutes (user 7274 s, system
152 s). The quiescent bench again started 6.9 minutes into the spec check and
took 628 s, and the spec check ended with it (1039 s). The trim bench's 24
runs, 115 s each, come first in the spec check and are now its largest part
(2763 s of 7108 s over all runs, from the run folders' times).

``signoff run --release`` last ran on commit eb14cd8.

Logic in the quiescent row
--------------------------

The quiescent bench runs the logic as kit cells: Yosys maps the RTL onto
sky130_fd_sc_hd with the typical Liberty (``make logic``, no clock tree), and
scripts/logic_netlist.py writes the result as a subcircuit of the kit's cells,
which cells/odila_logic_gates.spice wraps with the same buffers as the d_cosim
wrapper. The sequencer's clock is gated in run by a kit clock gate, so in run
only the gate's own input sees the clock. At tt the bench gives 18.72 uA in
all, of which the logic draws 8.55 nA (``signoff sim signoff/odila.toml iq
--corner tt``, extracted core, the logic on the kit's cell netlists), against
18.72 uA from the d_cosim bench, which drew nothing for the logic.

Failures met on the way:

- The kit flops raced through at a clock edge on ngspice's own step. Steps of
  1 to 2 ns across the edge left master and slave open together, and within a
  few clocks the phase register held a code that the sequence never sets.
  Tighter tolerances cured it at about 170 timepoints an edge, and device
  bypass lost a phase change. The bench now places four breakpoints 2.25 to
  3 ns into every clock edge while the sequencer runs, from a pulse source
  that drives nothing, and it fails if ready rises after they end.
- sky130_fd_sc_hd__dlclkp_1 drove the 44 clock pins with a 0.96 ns edge, since
  the netlist has no clock tree. cal then fell on a falling edge in the middle
  of the search and one strobe pulse was lost. dlclkp_4 gives 0.33 ns.
- With the en synchroniser on the free clock, its reset reached the
  sequencer's flops only 0.4 ns after the gated edge at tt, a removal race
  made by the gate's delay. It also drew 34 nA more in run. The synchroniser
  runs on the gated clock too, which needs no edge in run, since en low
  clears it at once and opens the gate.
- The gate-level logic ends the search one code lower than d_cosim at tt
  (01110 against 01111). Only the last decision differs, at a residual below
  half a step, and ready rises one clock later (249.5 against 248.5 us).

The bench took 1348 s of CPU at tt against 278 s with d_cosim, of which about
900 s went to the 270 us of the sequence, at 41 timepoints an edge and about
four Newton iterations a point over the logic's 2100 transistors. It now
starts with the output capacitor charged to 1.2 V, so ready rises at 69.5 us
and the clock and the step marks run for 120 us. The clock pauses from 120 us
to 2.79 ms, while only the clock gate's input and the vsel synchroniser would
see it, and runs through both current windows of 100 us. A run at tt took
630 s of CPU on the tree of f68e7d5 (``signoff sim``, extracted core) and
gave 18.656 uA, against 18.702 uA for the same windows from an empty output,
since the output still creeps by about 0.02 uA a window at no load. The
bench saves only what it measures and uses KLU, which factors the
gate-level matrix in a third of the time of Sparse.

Bench run times
---------------

The table gives the CPU time (user plus system) of each bench at tt, from
``/usr/bin/time signoff sim signoff/odila.toml BENCH --corner tt --samples 0
-j 2``, one bench at a time on this machine while other sessions kept the load
average near 2 to 3 of its 8 cores. With ``--corner tt`` a bench runs every
``at`` combination of its rows, those of the rows that sign off on ff_cold
alone included, so the time a run is the bench's time over its runs. For the
dropout, clamp, latch, core, loop and load-step benches it is the mean of the
same command at tt, ss_cold and ff_cold. The runs in a whole ``signoff run``
count each corner, ``at`` combination and mismatch sample that the rows of
signoff/odila.toml and signoff/odila.limits.toml ask for once, and the
estimate for a CI run is their number times the time a run. The iq bench was
run by itself on the same machine. The dropout and clamp rows are from their
ramped benches, timed later the same way.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs at tt
     - CPU at tt (s)
     - CPU a run (s)
     - Runs in a signoff run
     - CI estimate (CPU min)
   * - iq (logic as kit cells)
     - 1
     - 630
     - 630
     - 1
     - 10.5
   * - startup
     - 4
     - 211.4
     - 52.9
     - 10
     - 8.8
   * - trim
     - 1
     - 106.3
     - 106.3
     - 24, of them 20 samples at tt
     - 42.5
   * - core
     - 1
     - 6.5
     - 6.2
     - 24, of them 20 samples at tt
     - 2.5
   * - loop
     - 8
     - 25.6
     - 3.2
     - 32
     - 1.7
   * - psrr
     - 6
     - 14.3
     - 2.4
     - 24
     - 1.0
   * - dropout (ramp)
     - 1
     - 5.5
     - 5.5
     - 4
     - 0.4
   * - loadstep
     - 2
     - 25.6
     - 13.8
     - 8
     - 1.8
   * - noise
     - 1
     - 4.0
     - 4.0
     - 4
     - 0.3
   * - latch
     - 1
     - 28.9
     - 28.4
     - 4
     - 1.9
   * - drift
     - 1
     - 11.6
     - 11.6
     - 54, of them 50 samples at tt
     - 10.4
   * - clamp (ramp)
     - 2
     - 6.8
     - 3.1
     - 5
     - 0.3
   * - model
     - 1
     - 149.9
     - 149.9
     - 4
     - 10.0
   * - logic
     - 1
     - 2.7
     - 2.7
     - 1
     - under 0.1
   * - flow
     - 1
     - 151.1
     - 151.1
     - 1
     - 2.5
   * - level
     - 1
     - 79.3
     - 79.3
     - 4
     - 5.4
   * - fall
     - 1
     - 55.8
     - 55.8
     - 4
     - 3.5
   * - divider
     - 1
     - 1.7
     - 1.7
     - 54, of them 50 samples at tt
     - 1.0

The level, fall and divider rows were timed later, on the tree of f93978b for
the level bench and db8edc3 for the other two, with ``--corner`` at each
corner in turn, and the level bench's four corners ran at once. The fall bench
took 48.1 to 55.8 s a corner and the level bench 79.3 to 85.1 s, and the
divider bench 6.7 s for its four corners and 52.1 s for its 50 samples at tt.
The 1.0 V rows add eight start-up runs (vsel = 1 with both loads at each
corner), 32 loop, 8 PSRR and 8 load-step runs, and lengthened each trim run
from 980 to 1280 us: one trim run at tt took 147.0 s, against 125.7 s before,
while the level bench ran beside it. With the 40 us load pulse the trim run
ends at 1120 us and took 106.3 s at tt, and the quiescent bench, started with
the output charged, took 630 s (History of runs gives both changes); the
table gives these two.

Before the ramps, the dropout bench took 217.8 s at tt (253.6 s a run over
three corners, 16.9 CPU minutes in a CI run) and the clamp bench 76.7 s for
its two runs. With the ramps and the gate-level quiescent bench, the estimate
comes to about 115 CPU minutes for the spec check. The sign-off runs of one
machine at one time are best read as shares, since the same bench has taken
up to twice as long on another machine of the same kind. The planted faults add about 10 min for the
model bench at four corners and a start-up run or four. The trim bench's 20
mismatch samples take near half of the total, and the quiescent bench, one
run at tt, a fifth. It is the longest single run of CI, so it sets the least
wall time that CI can take on any number of cores. The CI run of commit 5a76a06
took 99 CPU minutes in all (History of runs), the tests, the flow, both
sign-off runs and the planted faults included, against about 125 from this
table, and 29 min 37 s of wall time on 8 cores.

The dropout run was long because each of its 401 points needed gmin stepping,
about 0.5 s a point (next section). The clamp bench took its sweep on one copy
of odila_analog and its free point on a second copy in the same deck, which
cost 126 s a run at tt. It takes both on one copy, whose OTA input is fed
by a bench source that gives 0.5 V during the sweep and follows the divider
tap for the free point, where the forcing source is cut off and a 2 mA load is
applied. A run took 38 s with the DC sweep, and its figures moved by at most 0.3 uA and 0.1 mV
at tt, ss_cold and ff_cold.

DC convergence
--------------

The signoff command runs ngspice with ``ngbehavior=hsa``, and in that mode
ngspice solves every point of a DC sweep as a new operating point from its
initial guesses rather than from the point before. A circuit whose operating
point needs gmin stepping from a cold start then needs it at every point. The
dropout bench prints "Starting dynamic gmin stepping" at all 401 points and
the clamp bench at 119 of its 122 analyses, and so does each operating point
that the loop, psrr, core, noise, drift and load-step benches solve. Without
``hsa`` a reduced deck of the same loop swept without any gmin stepping, and
with it every point took the same number of iterations whatever the step, down
to steps of 10 nV.

No node of ODILA floats in DC. With 1 GOhm from each weakly held node of the
latch and of the clamp to ground (a scratch copy), every point of a short
dropout sweep still needed gmin stepping, and so did nine of its eleven points
in a deck that held only the OTA, the divider and the pass device with ideal
control levels. The cold start fails in the regulation loop itself. One
pfet_01v8 unit of 3.5/0.25, driven by an ideal amplifier of gain 10 through a
1 : 2 divider at the pass device's current density, did not converge from a
cold start in 5000 iterations, and its gate swung to -25 V in the failed
iterations. The same loop with a level-1 model converged in about nine
iterations a point. The pass device and the OTA run near threshold (gm/ID near
13.5 and 19), where Newton's steps overshoot around a loop of high gain.

An initial guess is what helps. With ``.nodeset`` on twelve nets of the
regulation point (vin, vref, ibias, out, mir, nbias, fb, vout, the pass gate,
cal, calb and strobe), the dropout sweep at tt needed gmin stepping at 84 of
its 401 points, took 87 s of CPU against 218 s, and gave the same dropout
(97.23 mV). All but 8 of the 84 points lie below VIN 1.17 V, where no dropout
edge can lie, since the edge is at least VOUT (1.19 V). Without the guesses on
cal, calb and strobe the unpowered latch is the other obstacle, because calb
starts from 0 V and the first iterations find the latch powered, and its
supply and the nodes behind its precharge switches then settle only on
leakage. A minimum nfet from vloc to ground, gated by pwr_n, removed that, but
the header then sees the whole VIN, and the unpowered latch current rose from
0.42 to 1.09 nA at tt, from 0.74 to 1.59 nA at ss_hot and from 8.5 to 159 nA
at ff, 85 C, 1.62 V, so we did not keep it. The circuit is unchanged.

The two benches that swept in DC now ramp in a transient instead, since each
point of a transient starts from the one before. The dropout bench lowers the
supply from 1.8 to 1.0 V over 160 ms, where the output capacitor takes 5 uA, a
quarter of a percent of the load, and the clamp bench raises the forced output
from 0 to 1.2 V over 12 ms. Each now solves gmin stepping once, at its
operating point, instead of at every point. On the dropout bench the ramp gave
97.14, 160.10 and 147.06 mV at tt, ss_cold and ff_cold against 97.23, 160.18
and 147.15 mV from the sweep (``signoff sim signoff/odila.toml dropout``, on
the extracted core), and it takes about 5 s of CPU a run against 218 to 307 s.
The clamp bench gave the sweep's figures to the last printed digit, in 25 s of
CPU for all eight of its runs.

Every analysis still starts with gmin stepping, and that stays listed as open
in signoff/pending. In the CI run of commit 5a76a06 (counts of "Starting
dynamic gmin stepping" in the bench logs) most benches took it once or twice a
run, one for each analysis. The benches that solve a series of operating
points took it at most of them: the model bench's nominal run at 61 of its 117
operating points at tt and 102 to 113 at the other corners, each of its 20
mismatch samples at 9 to 14, and the drift bench, which steps the search
through an operating point a bit, at 9 to 18 a run. The latch bench took it at
each of its 83 transients at ff_cold and at none at the other corners; the
latch bench holds no regulation loop, and that cause was not looked into.

The model bench's nominal run at ss_cold, rerun by itself from the CI run's
deck, took 28 s of CPU for its 117 operating points, about 0.24 s a point
with gmin stepping at 113 of them. The same deck cut to its first 6 operating points (trim codes 0, 1, 2, 4, 8 and 16),
took gmin stepping at all 6 as it stood, with ``.nodeset`` on the regulation point (out,
mir, nbias, fb, vout, ibias, cal, calb and strobe), without the latch, with
ideal control levels in place of the kit buffers, and with all three at once.
So in that deck too the cold start fails in the core and the pass device, as
in the reduced loop above, and an initial guess does not reach it. A series
of operating points that starts each point from the one before would need
the series as one transient, as the dropout and clamp benches do now, with
the loop settled to a few microvolts at each step; that is not built.
