ODILA datasheet
===============

ODILA is a 1.2 V, 2 mA low-dropout regulator for SKY130. It is the
post-regulator after a 1.8 V buck and supplies the digital logic beside it.
At every enable it trims the offset of its error amplifier, then soft-starts
the output under a current clamp, which it releases in steps once the loop
holds the output.

Every figure below names its source. Transistor figures come from the CI run
of commit eb14cd8 (``signoff run signoff/odila.toml``), which simulates the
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
     - 1.2 V
     - 0 to 2 mA, 1 uF with 50 to 200 mOhm ESR
   * - vref
     - input
     - 0.8 V
     - reference; drives MOS gates only
   * - ibias
     - input
     - 400 nA
     - bias current, sunk by an NMOS diode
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
   * - ready
     - output
     - vin logic
     - high once the clamp has been released and a settling count has run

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

With a 600 Ohm load the output is within 1 % of 1.2 V 245 to 265 us after
en, and ready rises 278 to 296 us after en. Into a 2 mA current sink the same
figures are 283 to 309 us and 316 to 339 us. The input current peaks at 7.4
to 7.6 mA with either load, and the output at the ready edge is within 0.016 %
of its final value.

The trim is kept until en falls. A new enable calibrates again.

Power-up
--------

The logic has no power-on reset. en must be held low until vin has reached
1.62 V, so that every register is cleared while the supply is valid. With en
tied to vin the state after power-up is undefined.

Trim procedure
--------------

- Hold cal_en high and raise en with vin present and the clock running.
- Wait for ready: 278 to 361 clocks after en with a 2 mA load in the sign-off
  run (ff at 85 C and 1.62 V into the current sink is the latest), and
  436 clocks at most, when the clamp never lets go.
- For production test of the untrimmed part, hold cal_en low. The search is
  then skipped and the trim stays at 10000.

The DAC step at the input is 0.98 to 1.55 mV over the corners (model bench),
and the code range reaches 14.7 and 15.7 mV either side of mid-code at ss_cold,
the narrowest corner, and 22.9 and 24.5 mV at ff_cold, the widest (core
bench). cal_en low is meant for test and characterisation only: the output
then carries the whole untrimmed offset (below).

Electrical characteristics
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 22 24 14 18

   * - Parameter
     - Conditions
     - Worst over corners
     - Limit
     - Source
   * - Output after start-up
     - 2 mA, 600 Ohm or current sink
     - 1.1962 V
     - 1.188 to 1.212 V
     - extracted core
   * - Output error after calibration
     - 1 mA, VIN 1.8 V
     - 1.38 mV (4.84 mV over 20 mismatch samples at tt, mean -1.26 mV)
     - 10 mV
     - extracted core
   * - Output error after calibration, 2000 draws
     - 1 mA, VIN 1.62 to 1.98 V
     - 99.8 % within 10 mV (ss_cold), sigma 1.90 mV
     - 99 %
     - model
   * - Output error calibrated at one temperature end, run at the other
     - 1 mA, VIN 1.8 V
     - 1.40 mV (9.65 mV over 20 samples)
     - 10 mV
     - extracted core
   * - Line regulation
     - 1 mA, VIN 1.62 to 1.98 V, code held
     - 1.78 mV/V
     -
     - extracted core (model bench)
   * - Load regulation
     - 10 uA to 2 mA, VIN at the corner's supply
     - 8.78 mV/mA
     -
     - extracted core (model bench, CI run of commit 6ffe257)
   * - Start-up time
     - en to within 1 %, 600 Ohm / current sink
     - 265 / 309 us
     - 500 us
     - extracted core
   * - Inrush
     - 600 Ohm or current sink
     - 7.6 mA
     - 10 mA
     - extracted core
   * - Phase margin
     - 10 uA and 2 mA, both ESR ends, VIN 1.62 and 1.98 V
     - 73.5 deg
     - 45 deg
     - extracted core
   * - Loop crossing at 2 mA
     - both ESR ends, VIN 1.62 and 1.98 V
     - 73 to 101 kHz
     -
     - extracted core
   * - OTA output pole at 2 mA
     - same
     - 0.26 to 0.35 MHz, at least 3.01 times the crossing
     - twice the crossing
     - extracted core
   * - OTA gain
     - 1 mA balance
     - 28.79 to 29.70 dB
     - 28 to 34 dB
     - extracted core
   * - PSRR, 10 Hz to 10 MHz
     - 2 mA, VIN 1.62 V, trim at mid-code
     - 51.3 dB
     - 40 dB (50 dB stretch)
     - extracted core
   * - Same, at the end codes
     - trim at code 0 / code 31, no mismatch
     - 44.6 dB / 39.7 dB (ss_cold), under the limit at code 31
     - 40 dB
     - extracted core (runs of the PSRR bench at those codes)
   * - PSRR at 100 kHz, model against transistors
     - 2 mA, VIN 1.62 V, ESR 0.1 Ohm
     - 0.99 dB apart at worst (transistors 53.65 to 55.42 dB)
     - 3 dB
     - model and extracted core
   * - Dropout
     - 2 mA
     - 160 mV (97 mV at tt)
     - 200 mV
     - extracted core
   * - Load-step undershoot
     - 10 uA to 2 mA in 100 ns
     - 17.5 mV
     - 25 mV
     - extracted core
   * - Quiescent current
     - no load, tt
     - 18.6 uA
     - 20 uA
     - extracted core
   * - Output noise, .noise estimate
     - 10 Hz to 100 kHz, 2 mA
     - 45.8 uVrms
     - 50 uVrms (stretch)
     - extracted core
   * - Logic timing
     - 1 MHz clock, slow and fast corners, 5 % derate
     - setup slack 297.2 ns, hold slack 0.129 ns, 0 routing violations
     - 0 ns, 0
     - ORFS flow, sky130hd

The supply rejection falls as the trim code rises, because every unit sink
of a set bit hangs on the OTA's high-impedance output. At code 31, which
1.25 % of parts need at ss_cold by the model, it is 39.7 dB at ss_cold and
39.8 dB at ff_cold, under the 40 dB limit. The design notes give the runs.

The load step has no undershoot below its new level: the output falls smoothly
to the 2 mA level in about 12 us, so the load-step row measures the load
regulation (tt, from ``make plots``).

Untrimmed offset
----------------

The untrimmed input offset of the error amplifier has a sigma near 5 mV at
tt, against 2 to 3 mV expected in the specification. The sign-off row's 20
fixed-seed samples on the extracted core give 6.25 mV. Runs of 100 samples of
the core bench gave 5.68 mV on the extracted core and 5.25 mV on the
schematic, each with about 7 % of sampling error. The output error with the
trim held at mid-code spans 1.06 to 24.2 mV over the 20 samples. The PMOS
loads, three 3.5/0.25 pass units a side, set most of the spread, and a
review run of the first cut found that they also gave most of its output
noise (28 to 29 uV each of 50.8 uV at ss_hot, nearly all flicker). The code
range, at least 14.7 mV either side of mid-code, is 2.9 times a 5 mV sigma.

The model bench reads the offset that calibration sees from its own 20
mismatch samples at each corner: 6.25 to 7.57 mV sigma at the input. These
are estimates with about 16 % of sampling error.

Area
----

The drawn core (OTA, trim DAC and divider) covers 3655 um2, a bounding box of
110.3 by 33.1 um (odila_core.area_um2 in signoff/odila_core.toml). The rest is
not drawn, and we estimate it as follows.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Basis
   * - odila_core
     - 3655 um2
     - drawn
   * - pass block (pass device, isolation gate, clamp)
     - about 4000 um2
     - 1900 um2 of devices with their contacted diffusion, doubled for wells,
       taps and wiring
   * - latch
     - about 200 um2
     - 70 um2 of devices, tripled for wiring
   * - logic
     - about 6100 um2
     - 2432 um2 of placed cells at 40 % utilisation (flow bench)
   * - total
     - about 0.014 mm2
     - without the 1 uF output capacitor, which is off chip

.. image:: layout.png

Start-up at tt
--------------

Into 600 Ohm and into a 2 mA current sink, from ``make run`` on commit
89eb326 (extracted core):

.. image:: startup.png

Supply rejection, loop and load step
------------------------------------

From ``make plots`` on commit eb14cd8 (extracted core): the PSRR at tt,
ss_cold and ff_cold, the loop and the load step at tt. Each picture names the
command that made its data.

.. image:: psrr.png

.. image:: loop.png

.. image:: loadstep.png

Model
-----

The model (model/odila_model.py) predicts the output after calibration of a
part drawn at random, its supply rejection and its output noise:

- VOUT = 1.5 (1 + d_div)(VREF + V_os,res + V_sys).
- V_os,res is what the 5-bit search leaves of the offset. The offset is drawn
  with the spread that calibration sees, the search runs MSB first against the
  DAC's own bit weights (drawn with their mismatch), and the fixed half unit
  makes it land on the nearest code. The latch's trip point over the
  calibration-state gain moves the decisions.
- V_sys is the run-state error of a part trimmed exactly, with its spread
  (the pass device against the OTA loads), and moves with VIN.
- d_div is the divider's ratio error.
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
seeds). Parameters and results in the CI run of commit eb14cd8:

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
     - 6.68
     - 6.82
     - 6.25
     - 7.57
   * - DAC step (mean)
     - mV
     - 1.427
     - 0.984
     - 1.320
     - 1.546
   * - DAC span, code 0 to 31
     - mV
     - 44.2
     - 30.5
     - 40.9
     - 47.9
   * - Largest spread of a bit weight
     - mV
     - 0.673
     - 0.558
     - 0.517
     - 0.975
   * - Latch trip point, mean of both prior decisions
     - mV
     - 7.38
     - 0.00
     - 6.50
     - 6.88
   * - Latch term over the calibration gain
     - mV
     - -0.232
     - 0.000
     - -0.180
     - -0.220
   * - Run-state error of an exact trim, mean
     - mV
     - 0.519
     - 0.048
     - 0.510
     - 0.448
   * - Same, sigma
     - mV
     - 0.225
     - 0.235
     - 0.188
     - 0.295
   * - Divider ratio error, mean
     - %
     - -0.0454
     - -0.0454
     - -0.0454
     - -0.0453
   * - Same, sigma
     - %
     - 0.1332
     - 0.1331
     - 0.1332
     - 0.1332
   * - Line regulation, code held
     - mV/V
     - 1.64
     - 0.94
     - 1.02
     - 1.78
   * - Load regulation, 10 uA to 2 mA (CI run of commit 6ffe257, each load's own current)
     - mV/mA
     - 8.17
     - 6.52
     - 8.78
     - 7.18
   * - OTA gain, 2 mA, VIN 1.62 V
     - dB
     - 29.06
     - 29.29
     - 29.57
     - 28.37
   * - OTA output pole
     - kHz
     - 301
     - 323
     - 268
     - 351
   * - Share of vin at the pass gate, low / high frequency
     - 
     - 0.980 / 0.949
     - 0.974 / 0.961
     - 0.978 / 0.949
     - 0.978 / 0.950
   * - Pass gm, gds
     - mS
     - 26.92 / 0.71
     - 31.92 / 0.74
     - 23.56 / 0.63
     - 32.43 / 0.86
   * - Yield within 10 mV
     - %
     - 100.00
     - 99.80
     - 100.00
     - 100.00
   * - Output error, mean
     - mV
     - -1.30
     - -1.12
     - -0.95
     - -1.81
   * - Output error, sigma
     - mV
     - 1.79
     - 1.90
     - 1.72
     - 1.86
   * - Output error, largest
     - mV
     - 7.21
     - 16.46
     - 6.62
     - 8.63
   * - Draws at an end code
     - %
     - 0.20
     - 2.90
     - 0.20
     - 0.30
   * - PSRR at 100 kHz, model / transistors
     - dB
     - 54.04 / 54.87
     - 53.42 / 53.97
     - 54.43 / 55.42
     - 53.05 / 53.65
   * - Output noise, model / transistors
     - uV
     - 42.43 / 42.40
     - 39.89 / 39.86
     - 45.77 / 45.75
     - 39.30 / 39.26
   * - CPU time of the bench
     - s
     - 140
     - 187
     - 149
     - 164

At tt the model's mean output error, -1.30 mV, is close to the -1.26 mV mean
of the trim bench's 20 transistor samples, and their largest error, 4.84 mV,
lies 3.4 model sigmas from that mean. The latch term moves the mean by about
-0.3 mV at tt. At ss_cold the latch trips 3.5 mV above mir after one prior
decision and 3.5 mV below after the other, so its mean term is zero there. The
model's output noise matches the transistors' .noise figure within 0.04 uV,
which checks the closed-loop gain of the model rather than the noise itself,
since both use the same densities. The planted fault (bit 3 with 4 unit
sinks, bit 4 with 20) leaves the model 70.3 to 87.0 % within 10 mV.

The histogram below comes from ``make plots`` on the same commit, whose model
runs gave the same figures as the CI run.

.. image:: model.png
