ODILA datasheet
===============

ODILA is a 2 mA low-dropout regulator for SKY130 with an output of 1.2 V, or
1.0 V while the vsel pin is high. It is the post-regulator after a 1.8 V buck
and supplies the digital logic beside it. At every enable it trims the offset
of its error amplifier, then soft-starts the output under a current clamp,
which it releases in steps once the loop holds the output. The trim is
referred to the amplifier's input, so one calibration serves both levels.

Every figure below names its source. Transistor figures come from the CI run
of commit f68e7d5 (``signoff run signoff/odila.toml``), which simulates the
drawn core (OTA, trim DAC and divider) as extracted from its layout, with the
pass block, the latch and the kit's logic cells on their schematics with
estimated wire loads. Model figures come from the model bench of the same run,
whose parameters are simulated on the same netlists at each corner. The logic's
timing comes from the flow bench of that run. Each row gives the worst value
over the four corners (tt 1.8 V 27 C, ss 1.62 V -40 C, ss 1.62 V 85 C, ff
1.98 V -40 C) unless it names one.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - vin
     - supply
     - 1.62 to 1.98 V
     - input from the buck
   * - gnd
     - supply
     - 0 V
     - ground
   * - vout
     - output
     - 1.2 or 1.0 V
     - 0 to 2 mA, 1 uF with 50 to 200 mOhm ESR
   * - vref
     - input
     - 0.8 V
     - reference; drives MOS gates only
   * - ibias
     - input
     - 400 nA
     - bias current, sunk by an NMOS diode through a stacked lvt diode and a
       99 um res_high_po resistor, so the pin sits at 1.12 V at tt and
       1.28 V at ss_cold and 1.62 V (schematic); the source needs about
       0.35 V of headroom at 1.62 V
   * - clk
     - input
     - vin logic
     - 1 MHz calibration clock
   * - en
     - input
     - vin logic
     - enable, active high; low resets the logic and turns the regulator off
   * - cal_en
     - input
     - vin logic
     - high calibrates at enable; low keeps the trim at mid-code
   * - vsel
     - input
     - vin logic
     - output level, low 1.2 V and high 1.0 V; may change at any time
   * - ready
     - output
     - vin logic
     - high once the clamp has been released and a settling count has run;
       low during a level-up

Operation
---------

When en rises the logic synchronises it, turns the OTA bias on and arms the
current clamp. For four clocks the bias settles. The isolation gate between
the OTA output and the pass gate is open, a pull-up holds the pass gate at
vin, and the OTA's feedback input is switched to vref, so the OTA runs open
loop with both inputs at the reference.

The trim is then found in five clocks, MSB first, from code 10000. In each
clock the trial code is applied, the StrongARM latch compares the OTA output
with its mirror node in the second half of the clock, and the bit is kept when
the output is above the mirror node. While cal is high the DAC adds a
half-step sink on the mirror side, so the search lands on the nearest code.

The logic then closes the isolation gate, releases the pull-up, switches the
OTA input back to the divider and unpowers the latch. The clamp holds the pass
current at 6.1 to 7.5 mA while the output ramps, at the pass device's own VSD.
A current comparator on the clamp's follower (limit) is high while the clamp
holds the pass gate. Once limit has been low for 8 clocks in a row, or after
384 clocks at the latest, the logic lowers the clamp in 15 steps over 32
clocks, then switches it off, and ready rises 8 clocks later.

With a 600 Ohm load the output is within 1 % of 1.2 V 249 to 268 us after
en, and ready rises 271 to 289 us after en. Into a 2 mA current sink the same
figures are 289 to 313 us and 310 to 333 us. At 1.0 V they are 209 to 224 us
and 235 to 248 us into 500 Ohm, and 241 to 260 us and 266 to 283 us into the
sink. The input current peaks at 7.4 to 7.6 mA with either load at either
level, and the output at the ready edge is within 0.014 % of its final value.

The trim is kept until en falls. A new enable calibrates again.

Output level
------------

vsel passes through a two-flop synchroniser on the falling clock edge, and
the logic reads it at the end of bias settling to pick the divider tap (10 of
15 units for 1.2 V, 12 of 15 for 1.0 V). The search holds vref on both OTA
inputs, so the divider takes no part in it and the same code serves both
levels. A change of vsel before run waits for run.

In run a rise of vsel (1.0 V) moves the tap on the next clock and ready stays
high. The regulator cannot sink current, so the output falls as its load
discharges the output capacitor: about 100 us at 2 mA and about 16 ms at
10 uA. A fall of vsel (1.2 V) starts a level-up. ready falls, the clamp is
armed for four clocks, the tap moves, and soft-start, release and output
settling follow as after calibration, with no new search. An en fall at any
time turns the regulator off.

The level bench runs both changes on the whole circuit into a 2 mA current
sink: a start at 1.0 V, vsel low at 320 us and high again at 520 us. The
figures come from the CI run of commit f68e7d5 (extracted core), and the fall
at 10 uA from the fall bench, which holds the logic's pins in run and steps
lvl on odila_analog.

.. list-table::
   :header-rows: 1

   * - Change
     - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Limit
   * - Level up, 2 mA
     - vsel to within 1 % of 1.2 V
     - 81.8 us
     - 74.7 us
     - 80.6 us
     - 85.7 us
     - 150 us
   * -
     - vsel to ready high
     - 99.5 us
     - 97.5 us
     - 96.5 us
     - 105.5 us
     - after the output is within 1 %
   * -
     - vsel to ready low
     - 1.5 us
     - 1.5 us
     - 1.5 us
     - 1.5 us
     - 5 us
   * -
     - peak input current
     - 6.25 mA
     - 6.48 mA
     - 6.31 mA
     - 6.14 mA
     - 10 mA
   * -
     - highest output
     - 1.1970 V
     - 1.1973 V
     - 1.1966 V
     - 1.1973 V
     - 1.212 V
   * - Level down, 2 mA
     - vsel to within 1 % of 1.0 V
     - 94.7 us
     - 94.7 us
     - 94.5 us
     - 94.8 us
     - 200 us
   * -
     - lowest output
     - 0.9974 V
     - 0.9975 V
     - 0.9971 V
     - 0.9976 V
     - 0.990 V
   * - Level down, 10 uA
     - lvl to within 1 % of the resting level
     - 16.2 ms
     - 16.4 ms
     - 16.6 ms
     - 15.8 ms
     - printed

ready stays high through a level down. The lowest output of a level down is
the 2 mA level itself, since the output falls straight to it.

Power-up
--------

The logic has no power-on reset. en must be held low until vin has reached
1.62 V, so that every register is cleared while the supply is valid. With en
tied to vin the state after power-up is undefined.

Trim procedure
--------------

- Hold cal_en high and raise en with vin present and the clock running.
- Wait for ready: 271 to 355 clocks after en with a 2 mA load at 1.2 V in the
  sign-off run (ff at 85 C and 1.62 V into the current sink is the latest),
  235 to 283 clocks at 1.0 V, and 436 clocks at most, when the clamp never
  lets go.
- For production test of the untrimmed part, hold cal_en low. The search is
  then skipped and the trim stays at 10000.

The DAC step at the input is 1.14 to 1.39 mV over the corners (model bench),
and the code range reaches 18.2 and 17.0 mV either side of mid-code at
ff_cold, the narrowest corner, and 22.2 and 20.7 mV at ss_hot, the widest
(core bench). Its unit current comes from a replica of the input pair at the
pair's current density, so a code's value at the input follows the pair's gm
over temperature: the code range changes by 4.8 to 5.6 % from -40 to 85 C
(drift bench). Over 100 mismatch samples at tt the code range spreads by
1.8 mV sigma (schematic, ``signoff sim`` of the core bench). cal_en low is
meant for test and characterisation only: the output then carries the whole
untrimmed offset (below).

Electrical characteristics
--------------------------

The 1.0 V column gives the same figure with vsel high, where a row holds at
that level too. A dash marks a figure that is measured at 1.2 V only, since
the 1.0 V level eases it or does not change it (the design notes give the
reasons).

.. list-table::
   :header-rows: 1
   :widths: 18 20 22 18 12 10

   * - Parameter
     - Conditions
     - 1.2 V, worst over corners
     - 1.0 V, worst over corners
     - Limit
     - Source
   * - Output after start-up
     - 2 mA, resistor or current sink
     - 1.1963 V
     - 0.9971 V
     - within 1 % of the level
     - extracted core
   * - Output error after calibration
     - 1 mA, VIN 1.8 V
     - 1.27 mV (5.39 mV over 20 mismatch samples at tt, mean -1.31 mV)
     - 0.87 mV (2.58 mV over the same samples)
     - 10 mV
     - extracted core
   * - Output error after calibration, 2000 draws
     - 1 mA, VIN 1.62 to 1.98 V
     - 99.60 % within 10 mV (ff_cold), sigma at most 2.17 mV
     - 100 % within 10 mV, sigma at most 1.30 mV
     - 99 %
     - model
   * - Output error calibrated at one temperature end, run at the other
     - 1 mA, VIN 1.8 V
     - 1.11 mV (6.02 mV over 50 mismatch samples at tt)
     - -
     - 10 mV
     - extracted core
   * - Same, 2000 draws
     - 1 mA, VIN 1.8 V
     - 99.85 % within 10 mV (ss_cold)
     - -
     - 99 % (printed)
     - model
   * - Change of the trim code range, -40 to 85 C
     - run, VIN 1.8 V
     - +4.8 to +5.6 %
     - -
     - -20 to +20 %
     - extracted core
   * - Trim range either side of mid-code, at the OTA input
     - run, 1 mA
     - 16.97 mV (code 31, ff_cold), 18.17 mV (code 0)
     - -
     - 15 mV
     - extracted core
   * - Line regulation
     - 1 mA, VIN 1.62 to 1.98 V, code held
     - 1.31 mV/V
     - 0.96 mV/V
     -
     - extracted core (model bench)
   * - Load regulation
     - 10 uA to 2 mA, VIN at the corner's supply
     - 8.67 mV/mA
     - -
     -
     - extracted core (model bench)
   * - Start-up time
     - en to within 1 %, resistor / current sink
     - 268 / 313 us
     - 224 / 260 us
     - 500 us
     - extracted core
   * - Inrush
     - resistor or current sink
     - 7.6 mA
     - 7.6 mA
     - 10 mA
     - extracted core
   * - Phase margin
     - 10 uA and 2 mA, both ESR ends, VIN 1.62 and 1.98 V
     - 71.5 deg
     - 68.7 deg
     - 45 deg
     - extracted core
   * - OTA output pole over the loop crossing
     - 2 mA, both ESR ends, VIN 1.62 and 1.98 V
     - 2.68
     - 2.28
     - 2
     - extracted core
   * - OTA gain
     - 1 mA balance
     - 29.54 to 30.01 dB
     - -
     - 28 to 34 dB
     - extracted core
   * - PSRR, 10 Hz to 10 MHz
     - 2 mA, VIN 1.62 V, trim at mid-code
     - 52.5 dB
     - 55.0 dB
     - 40 dB (50 dB stretch)
     - extracted core
   * - Same, at the end codes
     - trim at code 0 / code 31, both ESR ends
     - 53.9 dB / 47.0 dB (ss_cold)
     - -
     - 40 dB (50 dB stretch)
     - extracted core
   * - PSRR at 100 kHz, model against transistors
     - 2 mA, VIN 1.62 V, ESR 0.1 Ohm
     - 1.53 dB apart at worst (transistors 54.04 to 56.38 dB)
     - -
     - 3 dB
     - model and extracted core
   * - Dropout
     - 2 mA
     - 158 mV (97 mV at tt)
     - -
     - 200 mV
     - extracted core
   * - Load-step undershoot
     - 10 uA to 2 mA in 100 ns
     - 17.3 mV
     - 14.5 mV
     - 25 mV
     - extracted core
   * - Quiescent current
     - no load, tt
     - 18.7 uA
     - -
     - 20 uA
     - extracted core, logic as kit cells
   * - Of which the logic
     - clocked at 1 MHz in run, tt
     - 23.3 nA
     - -
     - printed
     - kit cells
   * - Output noise, .noise estimate
     - 10 Hz to 100 kHz, 2 mA
     - 46.9 uVrms
     - -
     - 50 uVrms (stretch)
     - extracted core
   * - Divider ratio, no mismatch / sigma of 50 samples at tt
     - output forced
     - 0.666666 / 0.126 %
     - 0.799999 / 0.082 %
     - 0.6660 to 0.6673, 0.7992 to 0.8008
     - extracted core
   * - Logic timing
     - 1 MHz clock, slow and fast corners, 5 % derate
     - setup slack 296.4 ns, hold slack 0.116 ns, 0 routing violations
     -
     - 0 ns, 0
     - ORFS flow, sky130hd

The least supply rejection from 10 Hz to 10 MHz depends on the trim code,
since the input pair carries the DAC's current on one side or the other and
its output conductance carries vin with it. Each bit's unit sinks sit behind
a cascode on a ground-referenced gate, so the sinks themselves do not follow
vin. At 2 mA, VIN 1.62 V and ESR 50 mOhm, on the extracted core (CI run of
commit f68e7d5 but for codes 8 and 24):

.. list-table::
   :header-rows: 1

   * - Code
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - 0
     - 59.4 dB
     - 53.9 dB
     - 58.6 dB
     - 59.7 dB
   * - 8
     -
     - 60.6 dB
     -
     -
   * - 16 (mid-code)
     - 53.6 dB
     - 53.4 dB
     - 54.3 dB
     - 52.5 dB
   * - 24
     -
     - 49.5 dB
     -
     -
   * - 31
     - 48.5 dB
     - 47.0 dB
     - 48.6 dB
     - 48.1 dB
   * - 16, at 1.0 V
     - 56.1 dB
     - 56.0 dB
     - 56.8 dB
     - 55.0 dB

Codes 0, 16 and 31 are the rows psrr_code_0, psrr and psrr_code_31 of the CI
run, and the last line the row psrr_1v0. Codes 8 and 24 came from ``signoff
sim signoff/odila.toml psrr --corner ss_cold --at vdd=1.62 --at esr=0.05``
with the bits set by ``--at``, on a commit before the two levels, and were
not run again. The tap switches of the two levels took 1.5 dB from code 0 at
ss_cold (55.4 dB before), as the design notes describe. At 200 mOhm every figure is 0 to 0.6 dB higher. Code 31 misses
the 50 dB stretch at every corner.

The load step has no undershoot below its new level: the output falls smoothly
to the 2 mA level in about 12 us, so the load-step row measures the load
regulation (tt, from ``make plots``).

Output over load
----------------

The loop is balanced at 1 mA, and its 30 dB of gain gives about 8 mV/mA of
load regulation. The specification holds the output error at 1 mA only, so
the output at 10 uA is printed at every corner (the project's row
output_light_load) and is not a limit. At 10 uA the output lies above the
1 % band (1.212 V) at tt and ss_hot, and 15 uV inside it at ff_cold. At
1.0 V it lies 9.7 to 13.3 mV high, above the band at every corner but
ss_cold.

The levels below come from the load-step bench with the trim at mid-code and
no mismatch, at each corner's own supply, on the extracted core (CI run of
commit f68e7d5). The 10 uA and 2 mA levels are the averages of the
transient before the step and at its end, and the 1 mA level is an operating
point. Both ESR ends give the same levels.

.. list-table::
   :header-rows: 1

   * - Level, load
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - 1.2 V, 10 uA
     - 1.2142 V
     - 1.2113 V
     - 1.2156 V
     - 1.2120 V
   * - 1.2 V, 1 mA
     - 1.2008 V
     - 1.2007 V
     - 1.2010 V
     - 1.2006 V
   * - 1.2 V, 2 mA
     - 1.1985 V
     - 1.1987 V
     - 1.1984 V
     - 1.1986 V
   * - 1.0 V, 10 uA
     - 1.0121 V
     - 1.0097 V
     - 1.0133 V
     - 1.0103 V
   * - 1.0 V, 1 mA
     - 1.0009 V
     - 1.0007 V
     - 1.0010 V
     - 1.0007 V
   * - 1.0 V, 2 mA
     - 0.9989 V
     - 0.9991 V
     - 0.9988 V
     - 0.9991 V

The drop from 10 uA to 2 mA, 15.7 mV at tt and 17.3 mV at ss_hot, agrees
with the model bench's load regulation in the CI run of commit f68e7d5 (7.89
and 8.67 mV/mA). Calibration moves every level by about the same amount. In
that CI run the calibrated output at 1 mA was within 1.27 mV of 1.2 V and
0.87 mV of 1.0 V at every corner (trim bench, VIN 1.8 V), and the output at the end of start-up
into 600 Ohm, near 2 mA, was 1.1963 V at worst (ss_hot, start-up bench), both
on the extracted core.

Untrimmed offset
----------------

The untrimmed input offset of the error amplifier has a sigma near 4.5 to
5.3 mV at tt, against 2 to 3 mV expected in the specification. The sign-off
row's 20 fixed-seed samples on the extracted core give 5.34 mV (CI run of
commit f68e7d5). On the schematic, 100 samples of the core bench give
4.39 mV and 200 samples with another seed 5.03 mV, with about 7 % and 5 % of
sampling error, and 100 samples of the extracted core of commit 81c49bc gave
5.24 mV. The output error with the trim held at mid-code spans 0.31 to
17.4 mV over the 20 samples. The PMOS loads, three 3.5/0.25 pass units a side, set most of the
spread (about 4.6 mV of it against 2.1 mV from the pair, an estimate in the
design notes), and a review run of the first cut found that they also gave
most of its output noise (28 to 29 uV each of 50.8 uV at ss_hot, nearly all
flicker). The code range, at least 16.97 mV either side of mid-code (the
trim range rows, at least 15 mV), is 3.4 times a 5 mV sigma.

The model bench reads the offset that calibration sees from its own 20
mismatch samples at each corner: 5.77 to 6.53 mV sigma at the input in the
CI run of commit f68e7d5. These are estimates with about 16 % of sampling
error.

Area
----

The drawn core (OTA, trim DAC, divider and its tap switches) covers 5649 um2,
a bounding box of 110.3 by 51.2 um (odila_core.area_um2 in
signoff/odila_core.toml). The rest is
not drawn, and we estimate it as follows.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Basis
   * - odila_core
     - 5649 um2
     - drawn
   * - pass block (pass device, isolation gate, clamp)
     - about 4000 um2
     - 1900 um2 of devices with their contacted diffusion, doubled for wells,
       taps and wiring
   * - latch
     - about 200 um2
     - 70 um2 of devices, tripled for wiring
   * - logic
     - about 7300 um2
     - 2902 um2 of placed cells at 40 % utilisation (flow bench)
   * - total
     - about 0.017 mm2
     - without the 1 uF output capacitor, which is off chip

.. image:: layout.png

Start-up at tt
--------------

Into 600 Ohm and into a 2 mA current sink, from ``make run`` on commit
89eb326 (extracted core):

.. image:: startup.png

Supply rejection, loop and load step
------------------------------------

From ``make plots`` on commit 31399f9 (extracted core): the PSRR at tt,
ss_cold and ff_cold, the loop and the load step at tt. Each picture names the
command that made its data.

.. image:: psrr.png

.. image:: loop.png

.. image:: loadstep.png

Model
-----

The model (model/odila_model.py) predicts the output after calibration of a
part drawn at random, its supply rejection and its output noise:

- VOUT = G (1 + d_div)(VREF + V_os,res + V_sys), with G = 1.5 at 1.2 V and
  1.25 at 1.0 V.
- V_os,res is what the 5-bit search leaves of the offset. The offset is drawn
  with the spread that calibration sees, the search runs MSB first against the
  DAC's own bit weights (drawn with their mismatch), and the fixed half unit
  makes it land on the nearest code. The latch's trip point over the
  calibration-state gain moves the decisions.
- V_sys is the run-state error of a part trimmed exactly, with its spread
  (the pass device against the OTA loads), and moves with VIN. Each level has
  its own, since the pass device runs at another VSD.
- d_div is the ratio error of the selected tap. One search serves both
  levels, so a draw's V_os,res is shared.
- vout / vin = (gm (1 - k(s)) + gds) / (Y_out(s) + gm beta A(s)), with the
  OTA gain A and its output pole, the share k of vin at the pass gate (the
  loads below the pole, the gate capacitance above it), the pass device's gm
  and gds, and Y_out from the divider, the load, the 1 uF capacitor and its
  ESR.
- The output noise is the core's input-referred .noise density through the
  model's closed loop, so it is a .noise estimate.

Its bench (benches/model/run.py, ``signoff sim signoff/odila.toml model``)
simulates the extracted core, the pass block and the latch at the corner it is
given: a nominal sweep of the 32 codes in calibration and of the bits in run,
20 seeded mismatch samples, calibration and run points at VIN 1.62, 1.8 and
1.98 V, load points at 10 uA, 1 mA and 2 mA, the source impedances of out and
mir in calibration and the latch's trip point from them, two AC runs with the
loop broken, a .noise run, and a transistor PSRR run at 2 mA and VIN 1.62 V.
It then draws 2000 parts at 1 mA with VIN uniform from 1.62 to 1.98 V (fixed
seeds). Parameters and results in the CI run of commit f68e7d5:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Offset that calibration sees, sigma
     - mV
     - 5.94
     - 6.53
     - 5.77
     - 6.32
   * - DAC step (mean)
     - mV
     - 1.262
     - 1.317
     - 1.390
     - 1.140
   * - DAC span, code 0 to 31
     - mV
     - 39.1
     - 40.8
     - 43.1
     - 35.3
   * - Largest spread of a bit weight
     - mV
     - 2.081
     - 2.449
     - 1.964
     - 2.317
   * - Latch trip point, mean of both prior decisions
     - mV
     - 9.00
     - 0.50
     - 8.12
     - 8.00
   * - Latch term over the calibration gain
     - mV
     - -0.265
     - -0.014
     - -0.236
     - -0.244
   * - Run-state error of an exact trim, mean, 1.2 / 1.0 V
     - mV
     - 0.360 / 0.887
     - 0.199 / 0.645
     - 0.462 / 1.048
     - 0.222 / 0.692
   * - Same, sigma, 1.2 / 1.0 V
     - mV
     - 0.164 / 0.164
     - 0.194 / 0.193
     - 0.155 / 0.156
     - 0.179 / 0.179
   * - Divider ratio error, mean, 1.2 / 1.0 V tap
     - %
     - -0.0231 / -0.0108
     - -0.0231 / -0.0110
     - -0.0229 / -0.0105
     - -0.0231 / -0.0111
   * - Same, sigma, 1.2 / 1.0 V tap
     - %
     - 0.1488 / 0.0845
     - 0.1494 / 0.0850
     - 0.1480 / 0.0839
     - 0.1498 / 0.0852
   * - Change of bit 4's shift from 1.2 to 1.0 V
     - %
     - -0.007
     - -0.001
     - 0.000
     - -0.013
   * - Line regulation, code held, 1.2 / 1.0 V
     - mV/V
     - 1.20 / 0.87
     - 0.99 / 0.69
     - 1.12 / 0.81
     - 1.31 / 0.96
   * - Load regulation, 10 uA to 2 mA, each load's own current
     - mV/mA
     - 7.88
     - 6.29
     - 8.67
     - 6.70
   * - OTA gain, 2 mA, VIN 1.62 V
     - dB
     - 29.65
     - 29.76
     - 30.01
     - 29.06
   * - OTA output pole
     - kHz
     - 279
     - 303
     - 252
     - 322
   * - Share of vin at the pass gate, low / high frequency
     - 
     - 0.984 / 0.937
     - 0.979 / 0.950
     - 0.986 / 0.937
     - 0.981 / 0.938
   * - Pass gm, gds
     - mS
     - 26.92 / 0.71
     - 31.92 / 0.74
     - 23.56 / 0.63
     - 32.43 / 0.86
   * - Yield within 10 mV, 1.2 / 1.0 V
     - %
     - 99.75 / 100.00
     - 99.65 / 100.00
     - 99.85 / 100.00
     - 99.60 / 100.00
   * - Output error, mean, 1.2 / 1.0 V
     - mV
     - -1.35 / -0.30
     - -1.13 / -0.25
     - -1.00 / 0.04
     - -1.73 / -0.67
   * - Output error, sigma, 1.2 / 1.0 V
     - mV
     - 2.07 / 1.20
     - 2.17 / 1.30
     - 2.03 / 1.17
     - 2.15 / 1.28
   * - Output error, largest, 1.2 / 1.0 V
     - mV
     - 12.35 / 7.75
     - 12.99 / 8.69
     - 11.92 / 6.75
     - 13.09 / 8.52
   * - Draws at an end code
     - %
     - 0.25
     - 0.40
     - 0.05
     - 0.95
   * - DAC step at -40 / 85 C
     - mV
     - 1.243 / 1.303
     - 1.333 / 1.403
     - 1.333 / 1.403
     - 1.128 / 1.179
   * - Hot target deviation per cold one, and the spread about it
     - -, mV
     - 0.879, 0.467
     - 0.881, 0.441
     - 0.881, 0.441
     - 0.879, 0.482
   * - Calibrated at -40 C, run at 85 C: within 10 mV
     - %
     - 99.95
     - 99.90
     - 99.90
     - 99.90
   * - Calibrated at 85 C, run at -40 C: within 10 mV
     - %
     - 99.90
     - 99.85
     - 99.90
     - 99.90
   * - Largest error calibrated at one end and run at the other
     - mV
     - 14.99
     - 13.51
     - 13.48
     - 16.77
   * - PSRR at 100 kHz, model / transistors
     - dB
     - 54.20 / 55.36
     - 53.97 / 55.03
     - 54.85 / 56.38
     - 53.25 / 54.04
   * - Output noise, model / transistors
     - uV
     - 42.62 / 42.60
     - 42.30 / 42.28
     - 46.88 / 46.87
     - 38.40 / 38.36
   * - CPU time of the bench
     - s
     - 169
     - 208
     - 185
     - 185

At tt the model's mean output error, -1.35 mV, lies near the -1.31 mV mean
of the trim bench's 20 transistor samples, and their largest error, -5.39 mV,
is within two model sigmas of the model's mean. At 1.0 V the same draws keep
their codes, and every error shrinks by 1.25/1.5 apart from each level's own
divider and run-state terms, so the 1.0 V yield is the higher. At ss_cold the
latch's trip point averages 0.5 mV over both prior decisions, so its term is
near zero there. The model's output noise matches the transistors' .noise
figure within 0.04 uV, which checks the closed-loop gain of the model rather
than the noise itself, since both use the same densities. The planted DAC
fault (bit 3 with 4 unit sinks, bit 4 with 20) left the model 72.7 to 82.3 %
within 10 mV in the CI run of commit 81c49bc. It is now caught by the trim
range row, which the core bench gives in seconds.

The drift rows come from the same runs. Each sample is also solved at -40 and
85 C, and the model relates a draw's terms at the two ends with the slopes
and spreads of the table. The model draws each bit's mismatch on its own,
while the DAC's reference scales every unit of a sample at once, so the
samples' bit weights are strongly correlated. The independent draws open gaps
in the DAC that the transistors do not have, which puts both of the model's
yields on the safe side.

The histogram below comes from ``make plots`` on commit 31399f9, before the
two levels and with other mismatch samples, and was not made again.

.. image:: model.png
