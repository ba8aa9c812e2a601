ODILA datasheet
===============

ODILA is a 1.2 V, 2 mA low-dropout regulator for SKY130. It is the
post-regulator after a 1.8 V buck and supplies the digital logic beside it.
At every enable it trims the offset of its error amplifier, then soft-starts
the output under a current clamp, which it releases in steps once the loop
holds the output.

All figures below are from the sign-off run named in the README
(``signoff run signoff/odila.toml``), with the drawn core (OTA, trim DAC and
divider) extracted and the pass block and latch on their schematics with
estimated wire loads. None is from the model, which is not built yet.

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

The DAC step is about 1.4 mV at the input at tt. The code range reaches 14.7
and 15.7 mV either side of mid-code at ss_cold, the narrowest corner, and
22.9 and 24.5 mV at ff_cold, the widest.

Electrical characteristics
--------------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Worst over corners
     - Limit
   * - Output after start-up
     - 2 mA, 600 Ohm or current sink
     - 1.1962 V
     - 1.188 to 1.212 V
   * - Output error after calibration
     - 1 mA, VIN 1.8 V
     - 1.38 mV (4.84 mV over 20 mismatch samples, mean -1.26 mV)
     - 10 mV
   * - Output error calibrated at one temperature end, run at the other
     - 1 mA, VIN 1.8 V
     - 1.40 mV (9.65 mV over 20 samples)
     - 10 mV
   * - Start-up time
     - en to within 1 %, 600 Ohm / current sink
     - 265 / 309 us
     - 500 us
   * - Inrush
     - 600 Ohm or current sink
     - 7.6 mA
     - 10 mA
   * - Phase margin
     - 10 uA and 2 mA, both ESR ends, VIN 1.62 and 1.98 V
     - 73.5 deg
     - 45 deg
   * - Loop crossing at 2 mA
     - both ESR ends, VIN 1.62 and 1.98 V
     - 73 to 101 kHz
     -
   * - OTA output pole at 2 mA
     - same
     - 0.26 to 0.35 MHz, at least 3.01 times the crossing
     - twice the crossing
   * - OTA gain
     - 1 mA balance
     - 28.79 to 29.70 dB
     - 28 to 34 dB
   * - PSRR, 10 Hz to 10 MHz
     - 2 mA, VIN 1.62 V
     - 51.3 dB
     - 40 dB (50 dB stretch)
   * - Dropout
     - 2 mA
     - 160 mV (97 mV at tt)
     - 200 mV
   * - Load-step undershoot
     - 10 uA to 2 mA in 100 ns
     - 17.5 mV
     - 25 mV
   * - Quiescent current
     - no load, tt
     - 18.6 uA
     - 20 uA
   * - Output noise, .noise estimate
     - 10 Hz to 100 kHz, 2 mA
     - 45.8 uVrms
     - 50 uVrms (stretch)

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

Area
----

The drawn core (OTA, trim DAC and divider) covers 3655 um2, a bounding box of
110.3 by 33.1 um (odila_core.area_um2 in signoff/odila_core.toml). The pass
block and the latch are not drawn.

.. image:: layout.png

Start-up at tt
--------------

Into 600 Ohm and into a 2 mA current sink, from ``make run`` on commit
89eb326 (extracted core):

.. image:: startup.png
