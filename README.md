# ODILA

ODILA is a 2 mA low-dropout regulator for a SKY130 power-management chip, with an output of 1.2 V, or 1.0 V while the vsel pin is high. It runs from the 1.62 to 1.98 V output of a buck, drives a 1 uF output capacitor with 50 to 200 mOhm ESR, and supplies the digital logic beside it. At power-up it trims the offset of its own error amplifier with a 5-bit current DAC and a successive-approximation search, then soft-starts under a current clamp, which it releases in steps once the loop holds the output. The trim is referred to the amplifier's input, so one calibration serves both levels. vsel may change at any time: a move to 1.0 V switches the divider tap and the load discharges the output, and a move to 1.2 V brings the output up under the clamp again, with ready low until it is done.

The error amplifier is a five-transistor OTA with an nfet_01v8_lvt pair whose PMOS loads are units of the pfet_01v8 pass device (three 3.5/0.25 units a side against 420 in the pass device), so the balanced OTA output sits at the pass gate level of 1 mA. During calibration the isolation gate opens, a pull-up holds the pass gate at vin, both OTA inputs see the reference and a StrongARM latch compares the OTA output with its mirror node. During soft-start a replica of one pass unit, held at the pass device's own VSD, sets the clamp level. A current comparator on the clamp's follower (limit) tells the logic when the loop has taken the gate, and the logic then lowers the clamp over 32 clocks with a 4-bit release code before ready rises. The logic is SystemVerilog, run in ngspice through d_cosim and Icarus, and its outputs reach the analog blocks through transistor-level kit buffers. The quiescent bench runs the same logic as kit cells from its Yosys netlist, so that the current of its flip-flops and clock is counted, and in run a kit clock gate stops the sequencer's clock.

```
  vref ─────────────────────┬────────────┐
                            │ cal        │
  vout ─ divider ─ tap 1.2 ─┤            │
   │     15 units  tap 1.0 ─┴─ mux ─> M1 │ OTA, lvt pair  M2 <─ vref
   │              (lvl)               mir│        out ──[isolation gate]── gate ──> pass pfet ──> vout
   │                                    │         │                         │  │
   │                                  latch <─────┘              pull-up ───┘  └── current clamp (ss, rel[3:0])
   │                                    │ cmp        trim[4:0] ─> trim DAC in the OTA load   │ limit
   │              en, cal_en, vsel ──>  └──> odila_ctrl: cal, on, ss, strobe, trim, rel, lvl, ready <┘
  1 uF + ESR, load
```

## Results

The figures come from the CI run of commit f68e7d5 (`.ci/run` in a fresh clone), except where the Run column names another. Every bench simulates the extracted netlist of the drawn core (odila_core: OTA, trim DAC and divider with its tap switches, capacitance only) with the pass block, the latch and the kit's logic cells on their schematics, which carry estimated wire loads. The model's parameters come from simulations of the same netlists at each corner. Each row holds at all four corners (tt 1.8 V 27 C, ss 1.62 V -40 C, ss 1.62 V 85 C, ff 1.98 V -40 C) unless it says otherwise, and the worst value is given. The mismatch samples are drawn with fixed seeds in the order of the netlist's devices, so the new divider, which added devices to the extracted core, changed the samples of every sampled row against earlier runs.

The specification's rows at 1.2 V:

| Row | Limit | Worst | Where | Source | Run | Status |
|---|---|---|---|---|---|---|
| Output at the end of start-up, 600 Ohm | 1.188 to 1.212 V | 1.1963 V | ss_hot | extracted core | CI f68e7d5 | met |
| Same, typical | 1.188 to 1.212 V | 1.1967 V | tt | extracted core | CI f68e7d5 | met |
| Enable to within 1 % of 1.2 V, 600 Ohm | 500 us | 268.3 us | ff_cold | extracted core | CI f68e7d5 | met |
| Inrush, 600 Ohm | 10 mA | 7.58 mA | ss_cold | extracted core | CI f68e7d5 | met |
| Output error after calibration, 1 mA, VIN 1.8 V | 10 mV | 1.27 mV | ff_cold | extracted core | CI f68e7d5 | met |
| Same, 20 mismatch samples at tt | 10 mV | 5.39 mV | sample 15 | extracted core | CI f68e7d5 | met |
| Mean of the signed error after calibration, 20 samples | printed | -1.31 mV | tt | extracted core | CI f68e7d5 | printed |
| Output error before calibration, 20 samples | printed | 0.31 to 17.4 mV | tt | extracted core | CI f68e7d5 | printed |
| OTA gain at the 1 mA balance | 28 to 34 dB | 29.54 to 30.01 dB | ff_cold, ss_hot | extracted core | CI f68e7d5 | met |
| Untrimmed input offset, sigma of 20 samples | printed | 5.34 mV | tt | extracted core | CI f68e7d5 | printed |
| Phase margin, 10 uA and 2 mA, both ESR and VIN ends | 45 deg | 71.5 deg | ss_cold, 2 mA, 50 mOhm, 1.98 V | extracted core | CI f68e7d5 | met |
| OTA output pole over the loop crossing, 2 mA | 2 | 2.68 | ss_cold, 200 mOhm, 1.98 V | extracted core | CI f68e7d5 | met |
| Least PSRR 10 Hz to 10 MHz, 2 mA, VIN 1.62 V | 40 dB | 52.5 dB | ff_cold | extracted core | CI f68e7d5 | met |
| Same, stretch | 50 dB | 52.5 dB | ff_cold | extracted core | CI f68e7d5 | met (stretch) |
| Dropout at 2 mA | 200 mV | 158.1 mV | ss_cold | extracted core | CI f68e7d5 | met |
| Load-step undershoot, 10 uA to 2 mA | 25 mV | 17.3 mV | ss_hot | extracted core | CI f68e7d5 | met |
| Quiescent current, no load | 20 uA | 18.66 uA | tt only | extracted core, logic as kit cells | CI f68e7d5 | met |
| Output noise 10 Hz to 100 kHz, .noise estimate | 50 uV | 46.9 uV | ss_hot | extracted core | CI f68e7d5 | met (stretch) |
| Share of 2000 draws within 10 mV after calibration, 1 mA, VIN 1.62 to 1.98 V | 99 % | 99.60 % | ff_cold | model | CI f68e7d5 | met |
| Model PSRR at 100 kHz against the transistors | 3 dB | 1.53 dB | ss_hot | model and extracted core | CI f68e7d5 | met |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | Icarus | logic bench | CI f68e7d5 | met |
| Worst setup and hold slack, slow and fast corners, 5 % derate | 0 ns | 296.4 ns, 0.116 ns | hold at fast | flow (ORFS) | CI f68e7d5 | met |
| Detailed-routing violations | 0 | 0 | | flow (ORFS) | CI f68e7d5 | met |

signoff's own table calls the extracted-core rows "met on the schematic", since part of each netlist is a schematic.

The 1.0 V level (vsel high) and the level changes, the project's own rows:

| Row | Limit | Worst | Where | Source | Run | Status |
|---|---|---|---|---|---|---|
| Start-up at 1.0 V into 500 Ohm and a 2 mA sink: output at the end | 0.99 to 1.01 V | 0.9971 V | ss_hot | extracted core | CI f68e7d5 | met |
| Same: enable to within 1 % | 500 us | 259.8 us | ff_cold, current sink | extracted core | CI f68e7d5 | met |
| Same: inrush | 10 mA | 7.57 mA | ss_cold | extracted core | CI f68e7d5 | met |
| Same: output at the ready edge against its final value | 1 % | 0.014 % | ff_cold | extracted core | CI f68e7d5 | met |
| Output error at 1.0 V after calibration, 1 mA, VIN 1.8 V | 10 mV | 0.87 mV | ff_cold | extracted core | CI f68e7d5 | met |
| Same, 20 mismatch samples at tt | 10 mV | 2.58 mV | sample 3 | extracted core | CI f68e7d5 | met |
| Phase margin at 1.0 V, 10 uA and 2 mA, both ESR and VIN ends | 45 deg | 68.7 deg | ss_cold, 2 mA, 50 mOhm, 1.98 V | extracted core | CI f68e7d5 | met |
| OTA output pole over the loop crossing at 1.0 V, 2 mA | 2 | 2.28 | ss_cold, 200 mOhm, 1.98 V | extracted core | CI f68e7d5 | met |
| Least PSRR at 1.0 V, 2 mA, VIN 1.62 V (50 dB printed) | 40 dB | 55.0 dB | ff_cold | extracted core | CI f68e7d5 | met, 50 dB met (stretch) |
| Load-step undershoot at 1.0 V | 25 mV | 14.5 mV | ss_hot | extracted core | CI f68e7d5 | met |
| Output at 10 uA at 1.0 V, trim at mid-code | printed | 1.0097 to 1.0133 V | ss_cold, ss_hot | extracted core | CI f68e7d5 | printed |
| Level up at 2 mA: vsel to within 1 % of 1.2 V | 150 us | 85.7 us | ff_cold | extracted core | CI f68e7d5 | met |
| Same: inrush | 10 mA | 6.48 mA | ss_cold | extracted core | CI f68e7d5 | met |
| Same: output above 1.2 V | 1 % | never above; highest 0.22 % below | ss_cold | extracted core | CI f68e7d5 | met |
| Same: vsel to ready low; ready high after the output is within 1 % | 5 us; 0 us | 1.51 us; 15.9 us later | ss_hot | extracted core | CI f68e7d5 | met |
| Level down at 2 mA: vsel to within 1 % of 1.0 V | 200 us | 94.8 us | ff_cold | extracted core | CI f68e7d5 | met |
| Same: output below 1.0 V | 1 % | 0.29 % | ss_hot | extracted core | CI f68e7d5 | met |
| Fall to 1.0 V at 10 uA, control pins held in run | printed | 15.8 to 16.6 ms | ff_cold, ss_hot | extracted core | CI f68e7d5 | printed |
| Divider ratio at the 1.2 V and 1.0 V taps, no mismatch | 0.6660 to 0.6673, 0.7992 to 0.8008 | 0.666666, 0.799999 | every corner | extracted core | CI f68e7d5 | met |
| Same, sigma of 50 samples at tt | printed | 0.126 %, 0.082 % | tt | extracted core | CI f68e7d5 | printed |
| Model: share of 2000 draws within 10 mV at 1.0 V | 99 % | 100.00 % | every corner | model | CI f68e7d5 | met |

The project's other rows, beside the specification's:

| Row | Limit | Worst | Where | Source | Run | Status |
|---|---|---|---|---|---|---|
| Start-up into a 2 mA current sink: output at the end | 1.188 to 1.212 V | 1.1963 V | ss_hot | extracted core | CI f68e7d5 | met |
| Same: enable to within 1 % | 500 us | 312.7 us | ff_cold | extracted core | CI f68e7d5 | met |
| Same: inrush | 10 mA | 7.58 mA | ss_cold | extracted core | CI f68e7d5 | met |
| Inrush at ff, 85 C, 1.62 V, both loads | 10 mA | 6.93 mA | 600 Ohm | extracted core | CI f68e7d5 | met |
| Output at the ready edge against its final value, both loads | 1 % | 0.013 % | ff_cold, current sink | extracted core | CI f68e7d5 | met |
| Clamp current over vout 0 to 1.2 V | 5.5 to 8 mA | 5.98 to 7.42 mA | ff_cold, ss_cold | extracted core | CI f68e7d5 | met |
| Same at ff, 85 C, 1.62 V | 5.5 to 8 mA | 5.77 to 6.74 mA | | extracted core | CI f68e7d5 | met |
| limit with the clamp holding, with the loop holding | at least 1.4 V, at most 0.1 V | 1.62 V, 2.5 uV | ss_cold, ss_hot | extracted core | CI f68e7d5 | met |
| Least PSRR, 2 mA, VIN 1.62 V, trim code 0 | 40 dB | 53.9 dB | ss_cold, 50 mOhm | extracted core | CI f68e7d5 | met |
| Same, trim code 31 | 40 dB | 47.0 dB | ss_cold, 50 mOhm | extracted core | CI f68e7d5 | met |
| Same, codes 0 and 31 against 50 dB | 50 dB | 53.9 dB, 47.0 dB | ss_cold | extracted core | CI f68e7d5 | met at code 0, missed at code 31 (stretch) |
| Trim range either side of mid-code at the OTA input | 15 mV | 16.97 mV (code 31), 18.17 mV (code 0) | ff_cold | extracted core | CI f68e7d5 | met |
| Calibrated at one temperature end, run at the other | 10 mV | 1.11 mV | ff_cold | extracted core | CI f68e7d5 | met |
| Same, 50 mismatch samples at tt | 10 mV | 6.02 mV | sample 36 | extracted core | CI f68e7d5 | met |
| Change of the trim code range from -40 to 85 C | -20 to 20 % | +5.6 % | ss_cold | extracted core | CI f68e7d5 | met |
| Model: share of 2000 draws within 10 mV, calibrated at one temperature end and run at the other | 99 % | 99.85 % | every corner | model | CI f68e7d5 | met (printed) |
| Latch trip point at 0.5, 0.7, 1.0 and 1.3 V common mode, no mismatch | 10 mV | 0.06 mV | ss_cold | extracted core | CI f68e7d5 | met |
| Latch decision, 1 mV past the trip point | 200 ns | 2.34 ns | ss_cold | extracted core | CI f68e7d5 | met |
| Latch supply current unpowered | 10 nA | 0.74 nA | ss_hot | extracted core | CI f68e7d5 | met |
| Latch trip point with the OTA's source impedances | printed | 8.6 to 23.4 mV | ff_cold, ss_cold | extracted core | CI f68e7d5 | printed |
| cmp level in run | 0.1 V | 0.77 uV | tt | extracted core | CI f68e7d5 | met |
| Logic's share of the quiescent current, clocked at 1 MHz in run | printed | 23.3 nA | tt only | kit cells | CI f68e7d5 | printed |
| Output at 10 uA, trim at mid-code, both ESR ends | printed | 1.2113 to 1.2156 V | ss_cold, ss_hot | extracted core | CI f68e7d5 | printed |

### Output over load

The loop is balanced at 1 mA, and its 30 dB of gain gives about 8 mV/mA of load regulation. The specification holds the output error at 1 mA only, so the output at 10 uA is a printed row (output_light_load) that gates nothing. At 10 uA the output lies above the 1 % band (1.212 V) at tt and ss_hot, and 15 uV inside it at ff_cold, and at 1.0 V it lies 9.7 to 13.3 mV high, above the band (1.010 V) at every corner but ss_cold. The load-step bench gives these levels with the trim at mid-code and no mismatch, at each corner's own supply, on the extracted core (CI run of commit f68e7d5). Both ESR ends give the same levels.

| Level | Load | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| 1.2 V | 10 uA | 1.2142 V | 1.2113 V | 1.2156 V | 1.2120 V |
| 1.2 V | 1 mA | 1.2008 V | 1.2007 V | 1.2010 V | 1.2006 V |
| 1.2 V | 2 mA | 1.1985 V | 1.1987 V | 1.1984 V | 1.1986 V |
| 1.0 V | 10 uA | 1.0121 V | 1.0097 V | 1.0133 V | 1.0103 V |
| 1.0 V | 1 mA | 1.0009 V | 1.0007 V | 1.0010 V | 1.0007 V |
| 1.0 V | 2 mA | 0.9989 V | 0.9991 V | 0.9988 V | 0.9991 V |

The datasheet gives the same table, with the calibrated figures of the CI run of commit f68e7d5.

### Offset and calibration

The untrimmed offset's 20 fixed-seed samples give 5.34 mV on the extracted core in the CI run of commit f68e7d5. On the schematic, 100 samples of the core bench at tt give 4.39 mV and 200 samples with seed 7 give 5.03 mV (`signoff sim signoff/odila.toml core --corner tt --samples 100 --schematic`, and `--samples 200 --seed 7`), and 100 samples of the extracted core of commit 81c49bc gave 5.24 mV, so the spread is near 4.5 to 5.3 mV. The design notes give these runs and the three attempts against review finding R5 (Untrimmed offset, the third attempt).

In the CI run of commit f68e7d5, the model bench reads its own 20 mismatch samples at each corner and puts the offset that calibration sees at 5.77 to 6.53 mV sigma. Its 2000 draws at 1 mA over VIN 1.62 to 1.98 V give a mean output error of -1.73 to -1.00 mV and a sigma of 2.03 to 2.17 mV at 1.2 V, and at most 0.95 % of the draws end at an end code (ff_cold). At 1.0 V the same draws, with the same codes, give a sigma of 1.17 to 1.30 mV and a largest error of 8.69 mV, and every draw is within 10 mV. The model's output noise is within 0.04 uV of the transistors' .noise figure at every corner. The datasheet lists the model's parameters at each corner. The histogram below comes from `make plots` on commit 31399f9.

![Model: calibrated output error at each corner](doc/model.png)

The trim DAC's unit sinks sit behind a cascode a bit on nbias, so the supply rejection holds at every code, and its unit current comes from a replica of the input pair at the pair's current density, so a code's value at the input follows the pair's gm over temperature. The datasheet gives the PSRR against the code, and the design notes the design and its failures.

The latch bench's OTA source case takes the impedances of out and mir of the extracted core in calibration at tt (240 kOhm and 71 fF, 6.8 kOhm and 103 fF). The model bench derives the same values at each corner from an AC run of the core and the pass block in calibration (R at 10 Hz, C at 100 MHz), and uses them for the latch term at the core's own calibration level. The about text of latch_kickback, one of the project's own rows in signoff/odila.toml, still names the values of the schematic (220 kOhm and 40 fF, 6.5 kOhm and 65 fF).

### Drawn core

![Layout of odila_core](doc/layout.png)

The core is drawn by scripts/draw_core.py (`make gds`, GDS under build/gds, never committed), and the picture above comes from scripts/plot_layout.py (`make layout-png`). The divider lies at the bottom, 17 bodies of 40 um with the units above and below each tap sharing the row's centre, with its tap switches and their inverter at its left and the DAC's step resistor above them. The row above holds the DAC's 32 unit sinks and the four diode units of its reference. The middle row holds the bits' cascodes, the reference's replica pair and tail and, in an n-well, its PMOS mirrors. The upper row holds the tail, the common-centroid input pair (dummy, A, B, B, A, dummy), the switches and, in an n-well at the right, the loads and the inverters' pfets. signoff/odila_core.toml (kind analog) gives SIGNOFF PASS in the CI run of commit f68e7d5:

| Item | Result |
|---|---|
| DRC, Magic and KLayout | 0 errors |
| LVS, Netgen | match (148 devices and 19 ports) |
| Area (bounding box, odila_core.area_um2) | 5649 um2, 110.3 by 51.2 um |
| ota_gain on the extracted core | 29.54 to 30.01 dB (ff_cold, ss_hot) |
| Layout fault (a DAC unit pair wired to the wrong bit) | caught by LVS |

The extraction adds 623 fF of wiring capacitance and no resistors. The schematics state the DAC's units and the tail's and pair's fingers as separate instances, as they are drawn, since the ss corner models give one instance of nf narrow fingers up to 21 % more current than the same fingers apart. The design notes give the runs.

### Planted faults

| Fault | Patch | Caught by |
|---|---|---|
| The OTA's feedback and reference inputs exchanged, in schematic and layout | tests/faults/ota_inputs_swapped.patch | regulation_typical |
| The trim DAC's bit 3 given 4 unit sinks and bit 4 given 20, in schematic and layout | tests/faults/dac_bit_units_wrong.patch | trim_range_up (12.5 mV at ff_cold) |
| The logic keeps a trial bit on the wrong comparator level | tests/faults/logic_sar_keep_inverted.patch | logic_bench |
| The 1.0 V tap moved one unit up the divider, in schematic and layout | tests/faults/divider_tap_one_unit_off.patch | divider_ratio_1v0 |
| A DAC unit pair wired to the wrong bit in the layout only (odila_core.toml) | tests/faults/layout_dac_pair_on_wrong_bit.patch | LVS |

### Verdict and open items

In the CI run of commit f68e7d5, signoff/odila.toml gave SIGNOFF PASS (69 rows and 4 faults) and signoff/odila_core.toml SIGNOFF PASS. Every row of the specification is built and met where it is judged, and so is every row of the 1.0 V level. The pending list (signoff/pending), which CI prints, holds no row of the specification. It holds the untrimmed offset against review finding R5, the 50 dB stretch of the supply rejection at trim code 31 (47.0 dB), the gmin stepping that still starts every analysis, and the rest of the specification's later work (the recalibration after a brown-out), which is not built yet. `signoff run --release` has not run since commit eb14cd8.

Open items:

- The untrimmed offset is near 4.5 to 5.3 mV sigma against the 3.5 mV that review finding R5 set, so R5 stays open. Three attempts are recorded in the design notes (two and three load units a side, a wider input pair). The loads' own term, about 4.6 mV, is set by the pass unit that they copy, the 1 mA balance and the quiescent budget.
- The supply rejection at trim code 31 meets the 40 dB row at every corner but misses the 50 dB stretch (47.0 to 48.9 dB). The likely cause is the input pair's output conductance while it carries the whole DAC current on one side.
- The recalibration after a brown-out, the rest of the specification's later work, is not built.
- Every analysis still starts with gmin stepping, since signoff's ngspice mode solves each operating point from a cold start and the cold Newton start of the regulation loop fails. Most benches take it once a run, but the model bench takes it at 64 to 111 of the 116 operating points of its nominal sweep a corner, the drift bench at 8 to 18 of its operating points a run, and the latch bench at each of its 83 transients at ff_cold (CI run of commit f68e7d5). No node floats in DC, and the two benches that swept in DC (dropout and clamp) now ramp in a transient. The design notes give the analysis (DC convergence).
- The supply rejection at trim code 0 fell from 55.4 to 53.9 dB at ss_cold with the divider's tap switches (the design notes give the runs and the switch sizes tried). The 40 dB row and the 50 dB stretch are met at every corner, and the mechanism is not found.
- The crossings outside CI (`make crossings`) did not run on this commit. They last ran on the extracted core of 391d3c1 and met every row that they ran. Their figures are in the design notes (Crossings on the extracted core).

## Commands

```
make run         # start-up at tt with both loads: prints its figures and writes build/startup.png
make test        # what CI runs: build, pytest, signoff run of each configuration, the pending list
make gds         # draws the core into build/gds/odila_core.gds
make layout-png  # rewrites the committed doc/layout.png, with KLayout's Python module ($PYTHON_EXE)
make crossings   # each block's shortest bench at the three crossings, outside CI
make flow        # the logic through the stock OpenROAD flow, with one timing session a corner
make plots       # rewrites the datasheet's PSRR, loop, load-step and model pictures in doc/
```

Every target but layout-png and plots writes under build/ only, so a fresh clone stays clean. Those two refresh the committed pictures on purpose, as does `make run STARTUP_PNG=doc/startup.png`.

`make run` simulates the whole regulator at the typical corner, from enable through calibration, soft-start and the graded release, into 600 Ohm and into a 2 mA current sink. The datasheet's copy of its picture comes from commit 89eb326 (extracted core):

![Start-up at tt](doc/startup.png)

`make test` builds the logic image for d_cosim and the logic's netlist of kit cells, the gm/ID tables and the core's GDS, runs the project's own tests (`pytest`), runs `signoff run` on signoff/odila.toml and signoff/odila_core.toml, and prints signoff/pending. CI (`.ci/run`) installs the Python packages and calls `make test`. The CI run of commit f68e7d5 took 20 min 21 s of wall time and 124 CPU minutes (user plus system) on 8 cores, and the design notes give the times of each CI run (History of runs).

## Tools

- `signoff`, the project's sign-off command, is required. Its last line is its verdict, and only SIGNOFF PASS is signed off.
- ngspice 45 with d_cosim, and Icarus Verilog 13 with its ivlng VPI module for the co-simulation.
- The SKY130 kit (sky130A) under `$PDK_ROOT`, with sky130_fd_pr and sky130_fd_sc_hd.
- Python 3 with numpy, matplotlib, pytest and gdstk (installed by `.ci/run`), and KLayout's Python module for the layout picture.
- Magic, Netgen and KLayout, which signoff runs for DRC, LVS and the extraction.
- OpenROAD-flow-scripts under `$FLOW_HOME` with the sky130hd platform, OpenROAD, Yosys and OpenSTA, for the logic's flow.

## Contents

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: odila_ota, odila_trim_dac, odila_divider (15 units, a tap for each level and the tap switches), odila_pass, odila_latch; the levels odila_core, odila_analog and odila; odila_logic, the d_cosim wrapper of the logic, and odila_logic_gates, the same logic as kit cells for the quiescent bench |
| rtl/ | odila_ctrl.sv, the calibration sequencer, SAR and level control, odila_clock_gate.sv, its kit clock gate, and the single-vector wrapper for d_cosim |
| benches/ | the ngspice benches that signoff runs (the level bench runs both level changes on the whole circuit, the fall bench the light-load fall after a move to 1.0 V, the divider bench both tap ratios), the model bench (benches/model), the Icarus benches of the logic (benches/logic), and crossings.toml, the three crossing corners for `make crossings` |
| signoff/ | odila.toml (kind models) and odila_core.toml (kind analog, the drawn core), the locked odila.limits.toml and odila_core.limits.toml, and the pending list |
| model/ | odila_model.py, the Python model of the calibrated output, the supply rejection and the noise |
| flow/ | the logic's ORFS settings, its SDC and run.py, the flow bench |
| scripts/ | draw_core.py (the core's layout, `make gds`), gmid.py (gm/ID tables of the kit's devices, `make gmid`), logic_netlist.py (the logic's Yosys netlist as a SPICE subcircuit of kit cells, `make logic`), plot_startup.py, plot_layout.py and plot_curves.py (the datasheet's curves) |
| tests/ | pytest tests of the measurements, the model and its bench's readers, the flow's report readers, the plot scripts, the logic bench, the gm/ID lookup and the layout script's track packing and DAC unit table; test inputs in tests/cases; planted faults in tests/faults |
| doc/ | datasheet, design review, design notes, logic, gm/ID tables, and the datasheet's pictures |
