Calibration logic
=================

The calibration logic (``odila_ctrl``, in ``rtl/odila_ctrl.sv``) powers the
regulator up in a fixed order and trims the error amplifier's offset on the
way. It is a small synchronous sequencer clocked by the 1 MHz calibration
clock, with a 5-bit successive-approximation register for the trim DAC, a
counter for the phase lengths and a 4-bit release code that weakens the
current clamp in steps. It runs from vin and is built from sky130_fd_sc_hd
cells.

Sequence
--------

When en rises, the logic holds the regulator in calibration for the bias
settling time and searches for the trim code. It then hands the pass gate to
the OTA under the current clamp, waits until the clamp has let go, weakens the
clamp in steps, switches it off and reports ready once the output has
settled. Clock counts are rising edges of clk.

.. list-table::
   :header-rows: 1

   * - Phase
     - Clocks
     - cal
     - on
     - ss
     - trim
     - strobe
     - release_step
     - ready
   * - off (en low)
     -
     - 1
     - 0
     - 0
     - 10000
     - 0
     - 0
     - 0
   * - en synchroniser
     - 2
     - 1
     - 0
     - 0
     - 10000
     - 0
     - 0
     - 0
   * - bias settling
     - 4
     - 1
     - 1
     - 1
     - 10000
     - 0
     - 0
     - 0
   * - SAR, MSB first
     - 5
     - 1
     - 1
     - 1
     - trial code
     - pulsed
     - 0
     - 0
   * - soft-start
     - 8 to 384
     - 0
     - 1
     - 1
     - final
     - 0
     - 0
     - 0
   * - release
     - 32
     - 0
     - 1
     - 1
     - final
     - 0
     - 0 to 15
     - 0
   * - settling
     - 8
     - 0
     - 1
     - 0
     - final
     - 0
     - 15
     - 0
   * - run
     -
     - 0
     - 1
     - 0
     - final
     - 0
     - 15
     - 1

en passes through a two-flop synchroniser whose flops clear as soon as en
falls. Its output is the reset of the rest of the logic, so en low resets
every register at once, without a clock edge, and the reset is released on
the second rising edge after en rises. on rises on the third rising edge.
ss rises with on, so the current clamp's bias has settled before cal falls
and the isolation gate hands the pass gate to the OTA. While cal is high the
pull-up holds the gate at vin and the armed clamp stays off. The clamp was
first armed on the edge that ends the search, and its bias then settled
while the gate was already released, which let the pass current spike to
10 mA. The sequence then runs to the run state and stays there until en
falls.
Dropping en at any point returns the logic to the off state at once, and the
whole sequence starts again when en rises.

With cal_en low the SAR phase is skipped. Soft-start then follows bias
settling directly and the trim stays at 10000. cal_en has its own two-flop
synchroniser, cleared by en like the en synchroniser, and is read once, on
the edge that ends bias settling. It must therefore be stable from two clocks
before that edge. A change of cal_en at any other time has no effect on the
current sequence.

With calibration, ready rises 60 to 436 rising edges after en rises,
depending on when the clamp lets go. Without it, ready rises 5 edges earlier.

Soft-start and release
----------------------

limit comes from the current comparator of the pass block and is high while
the clamp holds the pass gate. It is asynchronous to clk, so it passes through
a two-flop synchroniser that en clears like the others. We end soft-start
once limit has been low for 8 soft-start clocks in a row. Every clock with a
high sample restarts the count, and clocks before soft-start never count. If
the clamp never lets go, soft-start ends on its 384th clock, counted from the
edge that lowers cal.

At each edge the sequencer reads limit as it was just before the edge two
clocks earlier, so the first two soft-start clocks still see limit from
before cal fell. limit must be high at the sixth rising edge after the
edge that lowers cal. If the comparator is slower, the low samples of the
first clocks complete the count and the release starts after 8 clocks with
the clamp still holding. A low gap of up to 7 clocks in the middle of the ramp
is ignored.

The release lasts exactly 32 clocks. release_step counts from 0 to 15, one
count every second clock, so every code is held for two clocks and 15 for the
last two. ss falls on the edge that ends the release, and release_step stays
at 15 from then on. ready rises 8 clocks after ss falls. en low clears
release_step to 0 with everything else.

Trim search
-----------

The search tests one bit per clock, MSB first, starting from 10000. The
comparator convention is that cmp high means the OTA output is above its
mirror node. A higher code pulls the output down, so the bit under test is
kept when cmp is high and cleared when cmp is low. The DAC adds a half-step
sink on the mirror side while cal is high and removes it in run, so the
search lands on the nearest code and the residual in run is within half a
step.

Each SAR clock is split in two halves:

- The trial code is set on the rising edge that starts the clock, and the
  OTA and DAC settle for the first half period (500 ns).
- strobe rises on the falling edge in the middle of the clock, and the
  StrongARM latch compares during the second half.
- On the next rising edge the logic samples cmp and sets the next trial code,
  and strobe falls. The latch's set-reset stage holds cmp while strobe is
  low, so the sample sees a settled decision.

strobe is the XOR of a falling-edge flop and a rising-edge flop. Only one of
them changes at each clock edge, so strobe has no glitch and its edges follow
the clock edges by one clock-to-output delay. It is low outside the SAR
phase, which leaves the latch in reset.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 1 MHz calibration clock
   * - en
     - input
     - enable, active high (low resets the logic at once)
   * - cal_en
     - input
     - high runs the trim search at enable, low keeps trim at 10000
   * - cmp
     - input
     - latch output, high when the OTA output is above its mirror node
   * - limit
     - input
     - clamp comparator output, high while the current clamp holds the pass gate
   * - trim[4:0]
     - output
     - trim DAC code (t4 is the MSB)
   * - cal
     - output
     - calibration state (isolation gate open, pull-up on, mux on vref, latch powered)
   * - on
     - output
     - regulator enabled
   * - ss
     - output
     - current clamp armed, from on rising to the end of the release
   * - strobe
     - output
     - latch clock, high to compare and low to reset
   * - ready
     - output
     - high from 8 clocks after the fall of ss
   * - release_step[3:0]
     - output
     - clamp release code, 0 at full strength and 15 at the weakest step

Power-up
--------

The logic has no power-on reset of its own. en must be held low until vin has
reached 1.62 V, so that every register is cleared while the supply is valid.
The outputs are then defined from the moment en is low, even though the
registers themselves power up unknown.

Simulation
----------

In the whole-circuit decks the RTL runs in ngspice through d_cosim and
Icarus. ``cells/odila_logic.spice`` contains the subcircuit ``odila_logic``
with ports ``vin gnd clk en cal_en cmp limit t0 t1 t2 t3 t4 cal calb on ss
strobe ready rel0 rel1 rel2 rel3`` (rel0 is release_step[0]). Inside it:

- clk, en and cal_en go straight to an adc_bridge with its threshold at half
  the supply. cmp and limit first pass through a sky130_fd_sc_hd__buf_1
  each, so the latch and the clamp comparator drive a real gate. The bridge
  has no hysteresis band, because adc_bridge gives an unknown inside the band
  and Icarus treats 0 to x on clk as a rising edge.
- One d_cosim instance runs ``build/logic/odila_ctrl.vvp``, compiled from
  ``rtl/odila_ctrl_cosim.sv``, a wrapper with one input vector and one output
  vector.
- Each output leaves through a dac_bridge with 1 ns edges and a 300 Ohm series
  resistance, then a transistor-level kit buffer (sky130_fd_sc_hd__buf_2)
  powered from vin. calb is the buffered cal through a sky130_fd_sc_hd__inv_2.

d_cosim holds every output low until Icarus first runs, and that includes the
DC operating point. t4 and cal reset high, so they leave the wrapper inverted
and are restored by inverters (sky130_fd_sc_hd__inv_2) in place of buffers.
release_step resets to 0 and needs no inversion. The operating point then
sees exactly the reset state.

A deck that runs the logic must have a single analysis. The Icarus image
cannot be restarted, so a second analysis (an ``op`` before the ``tran``, for
example) leaves every output at its reset level, and ngspice only prints
"This VVP simulation has already run and can not be reused".

Note that ngspice lowers the case of the ``sim_args`` path. signoff replaces
``$ROOT`` and copies the image into the run folder, so this only matters in
hand-made decks.

The image is built by ``make logic``. It must be rebuilt after any change to
the RTL, because the decks load the compiled file and not the source.

In a standalone deck of the first cut's wrapper alone (not kept in the project), a 500 us transient at tt (1 MHz clock with 5 ns edges,
5 fF on each output) took about 9 s of CPU with a 100 ns print step and about
30 s with a 5 ns print step, model loading included. ngspice caps its
internal step at the print step unless a maximum step is given, so decks that
run the logic through the whole start-up should keep the print step near
100 ns.

A standalone deck of the present wrapper (not kept in the project) ran a
130 us transient at tt on the schematic netlist, with en rising at 10 us and
falling at 125 us, cmp chosen to give code 10011, and limit high from 25 to
60 us with a 5 us low gap at 35 us. The operating point showed the reset
state on every output. on and ss rose at 12.5 us, five strobe pulses followed,
cal fell at 21.5 us with trim at 10011, the gap was ignored, release_step
stepped every 2 us from 71.5 to 99.5 us, ss fell at 101.5 us and ready rose
at 109.5 us. Every output was back in its reset state 10 ns after en fell.
The run took 15 s of CPU, model loading included.

In that run the bits of release_step did not cross half the supply together
at a carry. At the 7 to 8 step rel3 rose about 0.13 ns before rel0 to rel2
fell, so the pass block briefly saw code 15. A decoder of the release code
that is sensitive to such a pulse must filter it.

Verification
------------

``make logic-bench`` runs ``benches/logic/run.py``, which compiles both
testbenches with ``iverilog -g2012`` into ``build/logic/`` and prints their
figures. It exits non-zero when a bench fails to compile or run, or does not
print its figures. signoff runs it as the command bench ``logic`` with no
corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - Testbench
     - Pass
   * - checks
     - ``odila_ctrl_tb``
     - above zero
   * - failures
     - ``odila_ctrl_tb``
     - 0
   * - unknown_outputs
     - ``odila_ctrl_reset_tb``
     - 0

``odila_ctrl_tb`` drives the logic with a behavioural OTA, trim DAC, latch
and clamp comparator. The OTA has a given input offset, the DAC cancels a
given step per code about mid-code, and the latch decides 20 ns after strobe
rises and holds its answer while strobe is low. limit is low until cal falls,
then follows a profile of clocks counted from that edge (high for a given
number of clocks, with optional low gaps and one-clock high blips), and it
changes 300 or 700 ns after a rising edge. Every output, release_step
included, is checked in both halves of every clock against the phase that
the edge count gives. Each case states the soft-start length it expects, and
the testbench also derives that length from the profile and checks the two
agree. The testbench covers:

- offsets of both signs on a code, halfway between two codes and 1 uV either
  side of a halfway point, each against a fixed expected code (an exact tie
  reads as low and gives the lower code)
- offsets that need code 0 and code 31, and offsets beyond the span
- two DAC steps (700 and 900 uV)
- the phase lengths (4, 5, soft-start, 32 and 8 clocks), the number and
  width of the strobe pulses, and a trim that is stable half a period before
  strobe rises and does not change while it is high
- every release step one count up and two clocks after the last, the first
  one two clocks into the release, ss falling two clocks after step 15 and
  ready rising 8 clocks after ss
- limit falling after 12 to 97 clocks, low gaps of 7 clocks that must not
  start the release and one of 8 that does, high blips that restart the
  count, limit low from the start (8 clocks), limit never falling (384),
  and limit falling in the last clocks before 384 (383 clocks, and 384
  whether or not the count completes on that clock)
- cal_en low, and cal_en changed before and during the search
- en dropped before on rises, in the search while strobe is high, in
  soft-start, in the release with release_step at 10, in settling and in
  run, each followed by a full sequence

``odila_ctrl_reset_tb`` starts with every register unknown, en high and the
clock stopped, then drops en without a clock edge. From that point it samples
all fourteen output bits every 50 ns and 1 ns after every clock edge, through
full sequences and two more en drops, with cmp unknown whenever the latch has
not decided and limit unknown while en is low. limit falls 40 clocks after cal
in the first sequence, never in the second (the release starts at 384) and is
low from the start in the third, which runs with cal_en low, so every phase
is sampled. unknown_outputs counts the bits that are x or z. The testbench
stops without a figure if the outputs were already known before the reset,
since it could not then see a missing reset.

The planted fault ``tests/faults/logic_sar_keep_inverted.patch`` keeps the
trial bit on the wrong level of cmp. ``tests/test_logic.py`` checks that it,
and a few other slips of the sequence, make the testbench fail. Among them are
a limit count that a high sample does not restart, a release_step that counts
every clock, a single-flop limit synchroniser and a settling count of 7.

Implementation
--------------

``flow/run.py`` (``make flow``, and the bench ``flow`` of signoff/odila.toml)
runs the stock OpenROAD-flow-scripts flow on sky130hd from
``flow/config.mk``, with the SDC ``flow/odila_ctrl.sdc``: the 1 MHz clock,
200 ns input and output delays, 1 ns input transitions, 20 fF output loads
and a 5 % derate (0.95 early, 1.05 late). The flow repairs at the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a hold
margin of 0.1 ns. The script then times the routed design in one OpenSTA
session per corner, from 6_final.v, 6_final.sdc and 6_final.spef, because the
flow's own report reads the SPEF once without a corner. Recovery and removal
checks are on, since the worst hold is the removal check of the en
synchroniser on the sequencer's reset. A report, a section or a number that is
missing fails the bench.

en, cal_en and limit are asynchronous and pass through their synchronisers.
They keep the 200 ns input delay, so that no endpoint is left unconstrained.

.. list-table::
   :header-rows: 1

   * - Result
     - Slow
     - Fast
   * - Worst setup slack
     - 297.158 ns
     - 298.840 ns
   * - Worst hold slack
     - 0.233 ns
     - 0.129 ns

The routed design has 258 cells (44 registers and 67 taps) in 2432.3 um2 of cells, and the router ended with 0 violations. The
flow took 163 s of wall time and 232 s of CPU time on 3 cores
in the CI run of commit eb14cd8.
