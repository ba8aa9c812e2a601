ODILA datasheet
===============

ODILA is a 1.2 V, 2 mA low-dropout regulator for SKY130. It is the
post-regulator after a 1.8 V buck and supplies the digital logic beside it.
At every enable it trims the offset of its error amplifier, then soft-starts
the output under a current clamp, which it releases in steps once the loop
holds the output.

All figures below are from the schematic with estimated wire loads, in the
sign-off run named in the README (``signoff run signoff/odila.toml``). No
layout is drawn yet, so no figure is extracted, and none is from the model.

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
current at 6.0 to 7.6 mA while the output ramps, at the pass device's own VSD.
A current comparator on the clamp's follower (limit) is high while the clamp
holds the pass gate. Once limit has been low for 8 clocks in a row, or after
384 clocks at the latest, the logic lowers the clamp in 15 steps over 32
clocks, then switches it off, and ready rises 8 clocks later.

With a 600 Ohm load the output is within 1 % of 1.2 V 244 to 265 us after
en, and ready rises 267 to 287 us after en. Into a 2 mA current sink the same
figures are 282 to 309 us and 305 to 330 us. The input current peaks at 7.7
to 7.9 mA with either load, and the output at the ready edge is within 0.016 %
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
- Wait for ready: 267 to 351 clocks after en with a 2 mA load in the sign-off
  run (ff at 85 C and 1.62 V into the current sink is the latest), and
  436 clocks at most, when the clamp never lets go.
- For production test of the untrimmed part, hold cal_en low. The search is
  then skipped and the trim stays at 10000.

The DAC step is about 1.4 mV at the input at tt. The code range reaches 16.9
to 18.8 mV either side of mid-code at ss_cold, the narrowest corner, and 21.8
to 24.1 mV at ss_hot.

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
     - 1.1957 V
     - 1.188 to 1.212 V
   * - Output error after calibration
     - 1 mA, VIN 1.8 V
     - 1.51 mV (3.39 mV over 20 mismatch samples, mean -0.84 mV)
     - 10 mV
   * - Output error calibrated at one temperature end, run at the other
     - 1 mA, VIN 1.8 V
     - 1.51 mV (6.20 mV over 20 samples)
     - 10 mV
   * - Start-up time
     - en to within 1 %, 600 Ohm / current sink
     - 265 / 309 us
     - 500 us
   * - Inrush
     - 600 Ohm or current sink
     - 7.9 mA
     - 10 mA
   * - Phase margin
     - 10 uA and 2 mA, both ESR ends, VIN 1.62 and 1.98 V
     - 74.7 deg
     - 45 deg
   * - Loop crossing at 2 mA
     - both ESR ends, VIN 1.62 and 1.98 V
     - 72 to 100 kHz
     -
   * - OTA output pole at 2 mA
     - same
     - 0.28 to 0.33 MHz, at least 3.25 times the crossing
     - twice the crossing
   * - OTA gain
     - 1 mA balance
     - 28.97 to 29.61 dB
     - 28 to 34 dB
   * - PSRR, 10 Hz to 10 MHz
     - 2 mA, VIN 1.62 V
     - 51.3 dB
     - 40 dB (50 dB stretch)
   * - Dropout
     - 2 mA
     - 159 mV (97 mV at tt)
     - 200 mV
   * - Load-step undershoot
     - 10 uA to 2 mA in 100 ns
     - 17.7 mV
     - 25 mV
   * - Quiescent current
     - no load, tt
     - 18.6 uA
     - 20 uA
   * - Output noise, .noise estimate
     - 10 Hz to 100 kHz, 2 mA
     - 46.1 uVrms
     - 50 uVrms (stretch)

Untrimmed offset
----------------

Over 20 fixed-seed mismatch samples at tt the untrimmed input offset of the
error amplifier has a sigma of 3.9 mV, against 2 to 3 mV expected in the
specification. The output error with the trim held at mid-code spans 0.01 to
14.0 mV over the same samples. The PMOS loads set most of it. Each is three
3.5/0.25 pass units, and with two units a side the sigma was 5.6 mV. A
review run of the first cut found that the load devices also gave most of its
output noise (28 to 29 uV each of 50.8 uV at ss_hot, nearly all flicker).

Area
----

The core is not drawn yet, so no area is given.

Start-up at tt
--------------

Into 600 Ohm and into a 2 mA current sink, from ``make run`` (schematic):

.. image:: startup.png
