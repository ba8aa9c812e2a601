gm/ID tables
============

The blocks of ODILA are sized from gm/ID tables of the four SKY130 core devices
that they use. Each table is a DC sweep of one device in ngspice with the kit's
combined models, so a sizing comment can quote ID/W, intrinsic gain, gate
capacitance and VGS for a chosen gm/ID at every sign-off corner.

Sweep conditions
----------------

Every device is drawn 5 um wide with a single finger and junction areas from its
width. The source and bulk are tied (VSB = 0), the drain is held at 0.6 V from
the source, and VGS is swept from 0 to 1.8 V in 10 mV steps. The pfets are swept
with negative voltages and stored as magnitudes, so VGS means VSG and VDS means
VSD for them.

======================  ===========================
Device                  Lengths (um)
======================  ===========================
``nfet_01v8``           0.15, 0.5, 1, 2, 4
``nfet_01v8_lvt``       0.15, 0.5, 1, 2, 4
``pfet_01v8``           0.15, 0.25, 0.35, 0.5, 1, 2
``pfet_01v8_lvt``       0.35, 0.5, 1
======================  ===========================

The corners are those of ODILA architecture (section Corners). Supply does
not enter a single-device sweep, so only process and temperature are set.

=============  =======  ===========
Corner         Process  Temperature
=============  =======  ===========
``tt``         tt       27 C
``ss_cold``    ss       -40 C
``ss_hot``     ss       85 C
``ff_cold``    ff       -40 C
=============  =======  ===========

Table contents
--------------

``make gmid`` writes one CSV per device and corner to ``build/gmid/`` (for
example ``nfet_01v8_lvt_ss_cold.csv``). The first line names the command that
made the file and the second gives the sweep conditions. All values are in SI
units except lengths and widths, which are in um.

=============  ==========================================================
Column         Content
=============  ==========================================================
``l``, ``w``   drawn length and width (um)
``vgs``        gate-source voltage, magnitude (V)
``vds``        drain-source voltage, magnitude (V)
``id``         drain current, magnitude (A)
``gm``         transconductance (S)
``gds``        output conductance (S)
``gm_id``      gm/ID (1/V)
``id_w``       ID/W (A/um)
``gm_gds``     intrinsic gain gm/gds
``cgg``        total gate capacitance (F)
``cgs``        gate-source capacitance (F)
``cgd``        gate-drain capacitance (F)
``vth``        threshold voltage from the model, magnitude (V)
=============  ==========================================================

The BSIM operating-point values ``cgg``, ``cgs`` and ``cgd`` are intrinsic
only. The overlap capacitances (``cgso``, ``cgdo``, ``cgbo``) are added to them
before they are written, and the sum matches the gate current of an AC run.

Lookup
------

``scripts/gmid.py`` also reads the tables. ``lookup(device, length, corner,
gm_id, column)`` interpolates any column, or ``cgg_w``, ``cgs_w`` and ``cgd_w``
per um of width, at a given gm/ID. It raises ``GmidError`` for an unknown
device, corner, length or column, for a gm/ID outside the table and for a
missing or malformed file. The kit prefix ``sky130_fd_pr__`` may be given or
left out.

Only the falling branch of gm/ID is used, from its peak in weak inversion
towards strong inversion. The peak sits at or just above VGS = 0 in every table,
and any rows below it, where leakage lowers gm/ID, are ignored. ID and ID/W are
interpolated on a log scale.

The ``pfet_01v8`` model has humps in gm/ID. At L = 0.15 um the hump spans
gm/ID 14.2 to 15.3 at ``tt``, and at the cold corners a narrow one sits near
gm/ID 20 to 21 at every length. Where a gm/ID value is crossed more than once,
the crossing at the lowest VGS is taken. A value that falls in the gap left by
a hump raises an error instead of being bridged by a straight line. From L =
0.5 um upwards the model also has a plateau near gm/ID 17 at ``tt``, so VSG
changes quickly with gm/ID between 15 and 18.

For sizing comments, the script prints a short table at gm/ID 5 to 22:

.. code-block:: sh

   python3 scripts/gmid.py table nfet_01v8_lvt 1 tt

Running
-------

.. code-block:: sh

   make gmid                        # all tables, one ngspice run a core
   python3 scripts/gmid.py generate --device pfet_01v8 --corner ss_hot
   python3 -m pytest tests/test_gmid.py

One ngspice run covers every length of one device at one corner, with
``num_threads=1``. The 16 runs take about 20 s of wall time on two cores. The
decks and logs stay in ``build/gmid/run/`` for inspection. The tests use
synthetic tables in ``tests/cases/`` and do not need ngspice.

Use in the blocks
-----------------

The sizing comments in ``cells/`` quote the ``tt`` tables at the device's
current density:

* The OTA input pair (``nfet_01v8_lvt``, 10/1) carries 6 uA, 0.6 uA/um, which
  is gm/ID near 19 with gm/gds near 82. At ``ss_hot`` the peak gm/ID of this
  device drops to 24 to 26 for L = 0.5 to 2 um, so the pair sits closer to
  weak inversion there.
* The OTA loads and the pass device (``pfet_01v8``, units of 3.5/0.25) carry
  2.4 uA a unit at the 1 mA balance, 0.69 uA/um and gm/ID near 15 with gm/gds
  near 37. At 2 mA the pass device runs at 1.4 uA/um, gm/ID near 13.5, with
  about 1.45 fF of gate per um of width (2.1 pF). The curve of this short
  device has a hump: gm/ID reaches about 15 at 0.7 uA/um and then falls into
  weak inversion at a lower VSG, so the table rows jump between 15 and 18.
* The bias diode and every mirrored sink (``nfet_01v8``, L = 2 um) run at
  0.16 uA/um, gm/ID near 21.
