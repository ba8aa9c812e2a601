Calibration logic
=================

The calibration logic (``odila_ctrl``, in ``rtl/odila_ctrl.sv``) powers the
regulator up in a fixed order and trims the error amplifier's offset on the
way. It is a small synchronous sequencer clocked by the 1 MHz calibration
clock, with a 5-bit successive-approximation register for the trim DAC, a
counter for the phase lengths and a 4-bit release code that weakens the
current clamp in steps. It also sets the output level from the vsel pin
through lvl, which picks the divider tap (low 1.2 V, high 1.0 V). It runs
from vin and is built from sky130_fd_sc_hd cells. Every register but the
vsel synchroniser runs on a gated copy of the clock, which stops once the
sequence reaches run.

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
     - lvl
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
     - 0
   * - bias settling
     - 4
     - 1
     - 1
     - 1
     - 10000
     - 0
     - 0
     - 0, vsel at the end
     - 0
   * - SAR, MSB first
     - 5
     - 1
     - 1
     - 1
     - trial code
     - pulsed
     - 0
     - held
     - 0
   * - soft-start
     - 8 to 384
     - 0
     - 1
     - 1
     - final
     - 0
     - 0
     - held
     - 0
   * - release
     - 32
     - 0
     - 1
     - 1
     - final
     - 0
     - 0 to 15
     - held
     - 0
   * - settling
     - 8
     - 0
     - 1
     - 0
     - final
     - 0
     - 0
     - held
     - 0
   * - run
     -
     - 0
     - 1
     - 0
     - final
     - 0
     - 0
     - rises with vsel
     - 1
   * - level-up (vsel falls in run)
     - 4
     - 0
     - 1
     - 1
     - final
     - 0
     - 0
     - 0 at the end
     - 0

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
falls or vsel falls (see Level change below).
Dropping en at any point, a level change included, returns the logic to the
off state at once, and the whole sequence starts again when en rises.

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
last two. ss falls on the edge that ends the release, and release_step
returns to 0 on the same edge. ready rises 8 clocks after ss falls. Every
phase change clears the phase count, the count of low limit samples and the
release code, so ss always rises with the clamp at full strength, and a count
left over from an earlier soft-start cannot end the next one early.

Note that the clamp's step enable k in the pass block is ss high and rel k
low, and its ss term comes through an inverter inside the block. When ss and
the release code fall together, that inverter lags ss. With the enables'
pull-ups on vin, every enable rose briefly: in a copy of the start-up deck at
tt on the schematic, 2 mA, with a level down and a level-up in run (not kept
in the project), the enables pulsed for about 0.2 ns at the end of both
releases, to 1.41 V on enable 0 and 1.19 V on enable 3. The step switches
closed for that time, the clamp mirror's gate dipped by 0.12 V, and the
follower's gate fell about 1 us later than in the same run with the code held
at 15. The pass gate moved by up to 3.5 mV and the output by 30 uV. The
pull-ups of the four enable gates are now sourced from ss instead of vin, and
in the same run the pulses stayed below 0.19 V and the output matched the run
with the code held.

Level change
------------

vsel passes through a two-flop synchroniser that en clears like the others,
and lvl is taken from it on the edge that ends bias settling. A change of
vsel in any phase before run waits for run. In run the logic acts on the
synchronised vsel as follows:

- A rise (1.0 V) sets lvl on the next rising edge and changes nothing else.
  ready stays high. The regulator cannot sink current, so the output falls
  at the rate that its load discharges the output capacitor.
- A fall (1.2 V) starts the level-up. ready falls and ss rises on the next
  rising edge, with the release code and both counts cleared. After four
  clocks for the clamp's bias, lvl falls, and soft-start, release and output
  settling follow exactly as after calibration. cal stays low, since one
  calibration serves both levels.

A change of vsel in the low half of clock n is acted on at rising edge n + 3,
or later if the logic is not in run by then. A pulse between two falling
edges is never seen. A rise during a level-up waits for its run and then
sets lvl.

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

Clock gate
----------

Every register but the vsel synchroniser runs on ``seq_clk``, the output of
one kit clock-gating cell (sky130_fd_sc_hd__dlclkp_4, instantiated in
``rtl/odila_clock_gate.sv``). Its enable is high in every phase but run, and
in run while the synchronised vsel and lvl differ.
The cell latches the enable while clk is low and passes clk while the latched
enable is high, so an enable that changes in a high half of clk can neither
shorten nor split a pulse of seq_clk.

.. list-table::
   :header-rows: 1

   * - State
     - Enable
     - seq_clk
   * - en low (off)
     - 1
     - follows clk
   * - en synchroniser to output settling
     - 1
     - follows clk
   * - run
     - 0
     - low from the falling edge that ends the pulse entering run
   * - run, synchronised vsel and lvl differ
     - 1
     - one pulse, which raises lvl or starts the level-up

The edge that enters run still reaches every register, and the enable falls
after it while the latch is closed. seq_clk falls with clk half a period
later and stays low until the synchronised vsel and lvl differ. The gate
then passes one edge, which raises lvl and closes the gate again, or starts
the level-up, which keeps it open until the next run. en low clears the
synchronisers and resets the sequencer at once, the phase returns to off and
the enable rises, so seq_clk follows clk again from the next rising edge. The
en synchroniser thus sees every edge that it needs while en is low and after
en rises, and it needs none in run, where en low clears it without an edge.

vsel must be seen in run, where seq_clk stops, so its two flops run on the
free clock. They take its falling edge, so their output changes half a period
from every rising edge of seq_clk, whatever the gate's delay, and the
gate-level netlist, which has no clock tree, cannot race them either. We keep
the rest gated and open the gate only for the edge that acts on a change,
so that only these two flops see the clock in run. They cost about 15 nA
(see Current in run below).

The en synchroniser is gated with the rest, for two reasons. Its reset then
leaves a flop on the same clock net as the flops that it resets, so the
gate's delay cannot make the released reset race the sequencer's edge. On
the free clock, in the gate-level netlist at tt, the reset rose only 0.4 ns
after seq_clk at the sequencer's flops. The two flops on the free clock also
drew about 34 nA in run (62 nA for the whole logic against 28 nA, in a
standalone deck of the gate-level logic alone, not kept in the project).

The strobe's two flops run on seq_clk as well. The gate is open throughout
the search, so strobe still rises on the falling edge in the middle of each
SAR clock and falls on the rising edge that samples cmp.

We use the cell of drive 4. The gate-level netlist that the quiescent bench
simulates has no clock tree, so the gate drives all 42 of the sequencer's
clock pins itself.
With sky130_fd_sc_hd__dlclkp_1, in a standalone deck of the logic alone (not
kept in the project), seq_clk rose in 0.96 ns (10 to 90 %) against 0.33 ns,
and cal fell on a falling edge in the middle of the search, with one strobe
pulse lost.

Current in run
--------------

In run the logic is static, apart from the gate's own input stage and the
two flops of the vsel synchroniser, which still see every edge of clk. The
quiescent bench simulates the logic as kit cells (see Gate-level netlist
below) on a meter of its own, which carries the cells, the two input buffers
and the sixteen output buffers. vsel is tied low through 1 kOhm, like the
other pins. The charge of the clk pin itself comes from the bench's clock
source.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Supply current of the whole regulator, no load, 2.9 to 3 ms (iq_ua)
     - 18.656 uA
   * - The logic's share (iq_logic_ua)
     - 23.3 nA
   * - Change from the window 2.8 to 2.9 ms (iq_drift_ua)
     - -0.022 uA
   * - Rise of ready, with en rising at 10 us and the output charged (ready_us)
     - 69.5 us

These come from ``signoff sim signoff/odila.toml iq --corner tt`` on the
tree of f68e7d5, extracted core, logic as kit cells, which took 630 s of CPU
time. An earlier run of the bench with 200 us windows from an empty output,
on the schematic, gave 23.5 nA for the logic, against 8.6 nA for the logic
without the vsel synchroniser, so its two flops on the free clock cost about
15 nA.

Two transients of the same deck to 262 us (not kept in the project), one with
the gate-level logic and one with d_cosim, gave the same phase edges up to
the last trial of the search. Its decision differed, so calibration ended on
01110 with the kit cells and on 01111 with d_cosim. limit then fell 0.47 us
later and ready rose one clock later (249.5 against 248.5 us). The last trial
must then sit close to the balance at tt. The two runs differ in the drive of
the trim lines and in the logic's own supply current. The present netlist
gives ready at 248.5 us in the bench itself, as d_cosim did there.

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
   * - vsel
     - input
     - output level, low 1.2 V and high 1.0 V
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
     - current clamp armed, from on rising (or the start of a level-up) to the
       end of the release
   * - strobe
     - output
     - latch clock, high to compare and low to reset
   * - ready
     - output
     - high from 8 clocks after the fall of ss, low in a level-up
   * - release_step[3:0]
     - output
     - clamp release code, 0 at full strength and 15 at the weakest step
   * - lvl
     - output
     - divider tap, low 1.2 V and high 1.0 V

Power-up
--------

The logic has no power-on reset of its own. en must be held low until vin has
reached 1.62 V, so that every register is cleared while the supply is valid.
The outputs are then defined from the moment en is low, even though the
registers themselves power up unknown.

Simulation
----------

In the whole-circuit decks the RTL runs in ngspice through d_cosim and
Icarus, except in the quiescent bench, which runs the gate-level netlist
below. ``cells/odila_logic.spice`` contains the subcircuit ``odila_logic``
with ports ``vin gnd clk en cal_en vsel cmp limit t0 t1 t2 t3 t4 cal calb on
ss strobe ready rel0 rel1 rel2 rel3 lvl`` (rel0 is release_step[0]). Inside
it:

- clk, en, cal_en and vsel go straight to an adc_bridge with its threshold
  at half the supply. cmp and limit first pass through a
  sky130_fd_sc_hd__buf_1 each, so the latch and the clamp comparator drive a
  real gate. The bridge
  has no hysteresis band, because adc_bridge gives an unknown inside the band
  and Icarus treats 0 to x on clk as a rising edge.
- One d_cosim instance runs ``build/logic/odila_ctrl.vvp``, compiled from
  ``rtl/odila_ctrl_cosim.sv``, a wrapper with one input vector and one output
  vector. The clock gate runs on the kit's own Verilog model (``primitives.v``
  and ``sky130_fd_sc_hd.v`` of sky130_fd_sc_hd, with FUNCTIONAL defined and
  UNIT_DELAY empty).
- Each output leaves through a dac_bridge with 1 ns edges and a 300 Ohm series
  resistance, then a transistor-level kit buffer (sky130_fd_sc_hd__buf_2)
  powered from vin. calb is the buffered cal through a sky130_fd_sc_hd__inv_2.

d_cosim holds every output low until Icarus first runs, and that includes the
DC operating point. t4 and cal reset high, so they leave the wrapper inverted
and are restored by inverters (sky130_fd_sc_hd__inv_2) in place of buffers.
release_step and lvl reset to 0 and need no inversion. The operating point
then sees exactly the reset state, with lvl on the 1.2 V tap.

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

Gate-level netlist
~~~~~~~~~~~~~~~~~~

The quiescent bench counts the logic's own current, which d_cosim does not
draw. ``make logic`` also synthesises ``rtl/`` with Yosys (read_slang,
``synth -flatten``, dfflibmap and abc on the typical Liberty, lpflow and
probe cells left out, tie cells from hilomap) into
``build/logic/odila_ctrl_gates.json``, with no flow and no clock tree.
``scripts/logic_netlist.py`` then writes ``build/logic/odila_ctrl_gates.spice``,
the subcircuit ``odila_ctrl`` of kit cell instances. Each instance lists its
pins in the order of the cell's own ``.subckt`` line in the kit's
``sky130_fd_sc_hd.spice``, with VPWR and VPB on vin and VGND and VNB on gnd.
The script stops on a cell that the kit lacks, a pin left open or tied to a
constant, two ports on one net, or a netlist it cannot read. The netlist
holds 175 cells, of which 44 are flops, one is the clock gate and one is a
tie cell.

``cells/odila_logic_gates.spice`` wraps it with the ports of
``odila_logic``, so a top with either wrapper is the same circuit. cmp and
limit keep their sky130_fd_sc_hd__buf_1, the bench pins go straight to the
cells, and the cells' own outputs drive the same output buffers. t4 and cal
leave the cells in their own sense, so they take a sky130_fd_sc_hd__buf_2
(the output stage of the inverter that ``odila_logic`` uses) and no bridge
or 300 Ohm resistor remains.

The kit's flops need a fine step at every clock edge. On the solver's own
step a whole edge of seq_clk and the flops' internal clocks fall inside one
or two steps of about 1 ns, master and slave latch are then both open, and
the flops race through. In standalone decks of the logic alone (not kept in
the project) the sequence went wrong within a few clocks, with the phase
register left in an illegal state. Tighter charge and truncation tolerances
(chgtol 1e-16, trtol 1) fixed it at about 170 timepoints per edge, and
device bypass lost a phase transition. The quiescent bench therefore places
four breakpoints, 2.25 to 3 ns into every clock edge, while the sequencer
runs (a pulse source that drives nothing), and uses KLU. The bench starts
with the output capacitor charged to 1.2 V, so soft-start ends on its eight
low samples of limit and ready rises at 69.5 us. In run only the clock gate's
input stage and the vsel synchroniser see the clock, so the bench pauses the
clock from 120 us to 2.79 ms while the loop settles, and runs it through both
current windows of 100 us. The vsel flops then take edges without
breakpoints. vsel and both flops are at 0, so a flop that races through
passes 0 on. ready must rise while the breakpoints still run, or the
bench fails.

The bench took 1348 s of CPU time at tt (user and system, from ``time``),
against 278 s for the same bench with d_cosim on the same machine. A copy of
the deck stopped at 270 us spent 903 s in the sequence, with 41 timepoints a
clock edge and 4.2 Newton iterations a timepoint, most of it in the model
evaluation of the logic's 2100 or so transistors. The rest went mostly into
the 820 clock edges of the two current windows, which were 200 us each. With
windows of 100 us and the clock from 2.79 ms, a copy of the deck of the CI
run of commit 81c49bc took 1003 s of CPU against 834 s for the same deck with
no clock after 270 us, so the 420 edges cost about 170 s. With the output
capacitor charged at the start and the sequence cut to 120 us, the bench took
630 s (``signoff sim`` at tt on the tree of f68e7d5). The first cut ran the
clock and the breakpoints to 300 us with a largest step of 1 us and took
1471 s.

Verification
------------

``make logic-bench`` runs ``benches/logic/run.py``, which compiles both
testbenches with ``iverilog -g2012``, with the RTL and the kit's Verilog model
of the clock gate, into ``build/logic/`` and prints their figures. It exits
non-zero when a bench fails to compile or run, or does not print its
figures. signoff runs it as the command bench ``logic`` with no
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
or lvl at the end of a level-up, then follows a profile of clocks counted
from that edge (high for a given number of clocks, with optional low gaps and
one-clock high blips), and it changes 300 or 700 ns after a rising edge. A
level-up may take a profile of its own. vsel is set while en is low and
changes in the low halves of listed clocks. Every output and the gated clock
are checked in both halves of every clock against a schedule that the
testbench keeps from the edge count, the limit profile and the vsel that the
sequencer sees three edges after a change. While en is high, an output that
changes other than on a rising edge of clk fails. Each case states the
soft-start lengths and the number of level-ups that it expects, and the
testbench checks them against the profiles and the schedule. The testbench
covers:

- offsets of both signs on a code, halfway between two codes and 1 uV either
  side of a halfway point, each against a fixed expected code (an exact tie
  reads as low and gives the lower code)
- offsets that need code 0 and code 31, and offsets beyond the span
- two DAC steps (700 and 900 uV)
- the phase lengths (4, 5, soft-start, 32 and 8 clocks), the number and
  width of the strobe pulses, and a trim that is stable half a period before
  strobe rises and does not change while it is high
- every release step one count up and two clocks after the last, the first
  one two clocks into the release, ss falling two clocks after step 15 with
  release_step returning to 0 on the same edge, release_step 0 in run, and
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
- level down in run (lvl rises three edges after vsel, ready stays high)
  and level-up in run, with and without calibration at the start, the
  level-up's soft-start with limit low from the start, a gap, a blip and
  limit high to its 383rd and 384th clock and beyond
- a start that times out with limit low for its last 6 or 7 samples, so
  that the level-up after it must count low samples from zero
- vsel changed while en is low, in the en synchroniser, on either side of
  the sample that ends bias settling, in the search, soft-start, release
  and output settling, seen on the edge that enters run and on the two
  after it, and raised again in every phase of a level-up
- two changes in quick succession (pulses of one and two clocks in run, in
  either direction, and in the search) and pulses that no falling edge
  samples, two level-ups in one sequence, one of them straight after a level
  down
- en dropped before the synchroniser passes a fall of vsel, on the edges that
  start a level-up, lower lvl and raise lvl, in the level-up's bias clocks,
  soft-start, release and settling, each followed by a full sequence
- the sequencer's clock: every rising edge of clk from en rising to the edge
  that enters run reaches seq_clk, in run only the edges on which the
  synchronised vsel and lvl differ do, seq_clk is low in every high half of
  clk in run otherwise, and it follows clk while en is low, after every
  sequence and after every drop of en

``odila_ctrl_reset_tb`` starts with every register unknown, en high and the
clock stopped, then drops en without a clock edge. From that point it samples
all fifteen output bits every 50 ns and 1 ns after every clock edge, through
full sequences and four more en drops, with cmp unknown whenever the latch has
not decided, limit unknown while en is low and vsel unknown until en first
falls. limit falls 40 clocks after cal or lvl in the first sequence, never in
the second (the release starts at 384) and is low from the start in the
third, which runs with cal_en low. The first sequence has a level-up and a
level down in run, the third a level-up that waited for run, and the fourth
is dropped in the soft-start of a level-up, so every phase is sampled.
unknown_outputs counts the bits that are x or z. The testbench
stops without a figure if the outputs were already known before the reset,
since it could not then see a missing reset.

The planted fault ``tests/faults/logic_sar_keep_inverted.patch`` keeps the
trial bit on the wrong level of cmp. ``tests/test_logic.py`` checks that it,
and a few other slips of the sequence, make the testbench fail. Among them are
a limit count that a high sample does not restart, a release_step that counts
every clock, a single-flop limit synchroniser and a settling count of 7, a
clock gate that never closes, one that stays closed in the off state and one
that ignores vsel in run. For the level change they include a single-flop
vsel synchroniser, three bias clocks in the level-up, lvl not taken at the
end of settling, a level-up started from the raw vsel or without lowering
ready, and a phase change that leaves the low-sample count or the release
code uncleared. The testbenches simulate the clock gate on the kit's Verilog
model, so ``benches/logic/run.py`` fails when ``$PDK_ROOT`` does not lead to it.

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

en, cal_en, vsel and limit are asynchronous and pass through their
synchronisers.
They keep the 200 ns input delay, so that no endpoint is left unconstrained.
The flow reads ``rtl/odila_clock_gate.sv`` with the sequencer and keeps its
kit cell. Clock tree synthesis places the tree after the gate, and OpenSTA
times the gate's enable against the cell's own setup and hold arcs.

.. list-table::
   :header-rows: 1

   * - Result
     - Slow
     - Fast
   * - Worst setup slack
     - 296.401 ns
     - 298.566 ns
   * - Worst hold slack
     - 0.208 ns
     - 0.116 ns
   * - Clock gate enable, setup
     - 496.751 ns
     - 498.712 ns
   * - Clock gate enable, hold
     - 1.898 ns
     - 0.640 ns

The worst hold at both corners is still the removal check of the en
synchroniser on the sequencer's reset. The worst path to the gate's enable
starts at the falling-edge vsel flops, so its setup slack is about half a
period.
The routed design has 309 cells (44 registers and 70 taps) in 2901.5 um2 of
cells, and the router ended with 0 violations. The flow took 89 s of wall
time and 139 s of CPU time on 3 cores, in a run of ``signoff sim
signoff/odila.toml flow`` on the working tree with the level change. The
clock gate rows come from a separate OpenSTA session on the same results
(``report_checks`` to the gate's enable pin), which is not part of the
bench.
