# ODILA

ODILA is a 1.2 V, 2 mA low-dropout regulator for a SKY130 power-management chip. It runs from the 1.62 to 1.98 V output of a buck, drives a 1 uF output capacitor with 50 to 200 mOhm ESR, and supplies the digital logic beside it. At power-up it trims the offset of its own error amplifier with a 5-bit current DAC and a successive-approximation search, then soft-starts under a current clamp, which it releases in steps once the loop holds the output.

The error amplifier is a five-transistor OTA with an nfet_01v8_lvt pair whose PMOS loads are units of the pfet_01v8 pass device (three 3.5/0.25 units a side against 420 in the pass device), so the balanced OTA output sits at the pass gate level of 1 mA. During calibration the isolation gate opens, a pull-up holds the pass gate at vin, both OTA inputs see the reference and a StrongARM latch compares the OTA output with its mirror node. During soft-start a replica of one pass unit, held at the pass device's own VSD, sets the clamp level. A current comparator on the clamp's follower (limit) tells the logic when the loop has taken the gate, and the logic then lowers the clamp over 32 clocks with a 4-bit release code before ready rises. The logic is SystemVerilog, run in ngspice through d_cosim and Icarus, and its outputs reach the analog blocks through transistor-level kit buffers.

```
  vref ───────────┬────────────┐
                  │ cal        │
  vout ─ divider ─┴─ mux ─> M1 │ OTA, lvt pair  M2 <─ vref
   │     1 : 2              mir│        out ──[isolation gate]── gate ──> pass pfet ──> vout
   │                          │         │                         │  │
   │                        latch <─────┘              pull-up ───┘  └── current clamp (ss, rel[3:0])
   │                          │ cmp        trim[4:0] ─> trim DAC in the OTA load   │ limit
   │                          └──> odila_ctrl: cal, on, ss, strobe, trim, rel, ready <┘
  1 uF + ESR, load
```

## Results

All figures come from the sign-off run `signoff run signoff/odila.toml` inside a CI run (`.ci/run` in a fresh clone, empty HOME, 8 cores) of commit 9680ce0, "Logic benches connect the controller by name with .*", on the schematic netlists with estimated wire loads. CI runs of commits c823756 and 94cf16c, whose netlists differ only in comments, gave every figure the same. Later commits change documents only. No layout is drawn yet and the Python model is not built, so no figure is extracted or from the model. Each row holds at all four corners (tt 1.8 V 27 C, ss 1.62 V -40 C, ss 1.62 V 85 C, ff 1.98 V -40 C) unless it says otherwise, and the worst value is given.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Output at the end of start-up, 600 Ohm | 1.188 to 1.212 V | 1.1957 V | ss_hot | met |
| Same, typical | 1.188 to 1.212 V | 1.1965 V | tt | met |
| Enable to within 1 % of 1.2 V, 600 Ohm | 500 us | 265.1 us | ff_cold | met |
| Inrush, 600 Ohm | 10 mA | 7.87 mA | ss_cold | met |
| Output error after calibration, 1 mA, VIN 1.8 V | 10 mV | 1.51 mV | ss_cold | met |
| Same, 20 mismatch samples at tt | 10 mV | 3.39 mV | sample 6 | met |
| Mean of the signed error after calibration, 20 samples | printed | -0.84 mV | tt | printed |
| Output error before calibration, 20 samples | printed | 0.01 to 14.0 mV | tt | printed |
| OTA gain at the 1 mA balance | 28 to 34 dB | 28.97 to 29.61 dB | ff_cold, ss_hot | met |
| Untrimmed input offset, sigma of 20 samples | printed | 3.91 mV | tt | printed |
| Phase margin, 10 uA and 2 mA, both ESR and VIN ends | 45 deg | 74.7 deg | ss_cold, 2 mA, 50 mOhm, 1.98 V | met |
| OTA output pole over the loop crossing, 2 mA | 2 | 3.25 | ss_cold, 200 mOhm, 1.98 V | met |
| Least PSRR 10 Hz to 10 MHz, 2 mA, VIN 1.62 V | 40 dB | 51.3 dB | ss_cold | met |
| Same, stretch | 50 dB | 51.3 dB | ss_cold | met (stretch) |
| Dropout at 2 mA | 200 mV | 159.0 mV | ss_cold | met |
| Load-step undershoot, 10 uA to 2 mA | 25 mV | 17.7 mV | ss_hot | met |
| Quiescent current, no load | 20 uA | 18.55 uA | tt only | met |
| Output noise 10 Hz to 100 kHz, .noise estimate | 50 uV | 46.1 uV | ss_hot | met (stretch) |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | Icarus | met |
| Model yield, model PSRR agreement | 99 %, 3 dB | | | not built, pending |
| Logic flow slack and routing | 0 ns, 0 | | | not built, pending |

The project's own rows, beside the specification's:

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Start-up into a 2 mA current sink: output at the end | 1.188 to 1.212 V | 1.1957 V | ss_hot | met |
| Same: enable to within 1 % | 500 us | 308.6 us | ff_cold | met |
| Same: inrush | 10 mA | 7.87 mA | ss_cold | met |
| Inrush at ff, 85 C, 1.62 V, both loads | 10 mA | 7.11 mA | current sink | met |
| Output at the ready edge against its final value, both loads | 1 % | 0.016 % | ff_cold, current sink | met |
| Clamp current over vout 0 to 1.2 V | 5.5 to 8 mA | 5.99 to 7.57 mA | ff_cold, ss_cold | met |
| Same at ff, 85 C, 1.62 V | 5.5 to 8 mA | 5.78 to 6.76 mA | | met |
| limit with the clamp holding, with the loop holding | at least 1.4 V, at most 0.1 V | 1.62 V, 2.5 uV | ss_cold, ss_hot | met |
| Calibrated at one temperature end, run at the other | 10 mV | 1.51 mV | ss_cold | met |
| Same, 20 mismatch samples at tt | 10 mV | 6.20 mV | sample 20 | met |
| Latch trip point at 0.5, 0.7, 1.0 and 1.3 V common mode, no mismatch | 10 mV | 0.06 mV | ss_cold | met |
| Latch decision, 1 mV past the trip point | 200 ns | 2.34 ns | ss_cold | met |
| Latch supply current unpowered | 10 nA | 0.74 nA | ss_hot | met |
| Latch trip point with the OTA's source impedances | printed | 8.7 to 37.3 mV | | printed |
| cmp level in run | 0.1 V | 0.8 uV | tt | met |

The core's own configuration (signoff/odila_core.toml, kind analog) holds the ota_gain row on odila_core. With no layout yet it is met only on the schematic (28.97 dB at ff_cold) and stands on the pending list.

The verdict of both configurations is SIGNOFF OPEN: every row that fails is on the pending list (signoff/pending), which CI prints. It holds the model rows, the flow rows, the drawn core and its layout fault, the model fault and the extracted-core runs, none of which is built yet. The latch's kickback once made the search land one or two codes low (every mismatch sample 0.6 to 7.5 mV low). Capacitors switched onto the latch inputs during calibration now take up that charge, and the design notes give the runs. The crossings outside CI (`make crossings`) met every row they ran; their figures are in the design notes.

### Run times

That CI run took 11 min 59 s of wall time and 75 min of CPU time (user plus system), of which the spec check of `signoff run signoff/odila.toml` took 564 s and its two planted faults 42 s. CPU time of one run at tt with no mismatch sample, from `/usr/bin/time signoff sim signoff/odila.toml BENCH --corner tt --samples 0` on commit c823756, divided by the runs that it made (user plus system, in seconds): clamp 64 (new), startup 37 for each load, latch 29, trim 61, and iq 117 (on commit eb90255, with other simulations running beside it).

## Commands

```
make run        # start-up at tt with both loads: prints its figures and writes doc/startup.png
make test       # what CI runs: build, pytest, signoff run of each configuration, the pending list
make crossings  # each block's shortest bench at the three crossings, outside CI
```

`make run` simulates the whole regulator at the typical corner, from enable through calibration, soft-start and the graded release, into 600 Ohm and into a 2 mA current sink:

![Start-up at tt](doc/startup.png)

`make test` builds the logic image for d_cosim and the gm/ID tables, runs the project's own tests (`pytest`), runs `signoff run` on signoff/odila.toml and signoff/odila_core.toml, and prints signoff/pending. CI (`.ci/run`) installs the Python packages and calls `make test`.

## Tools

- `signoff`, the project's sign-off command, is required. Its last line is its verdict, and only SIGNOFF PASS is signed off.
- ngspice 45 with d_cosim, and Icarus Verilog 13 with its ivlng VPI module for the co-simulation.
- The SKY130 kit (sky130A) under `$PDK_ROOT`, with sky130_fd_pr and sky130_fd_sc_hd.
- Python 3 with numpy, matplotlib and pytest (installed by `.ci/run`).

## Contents

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: odila_ota, odila_trim_dac, odila_divider, odila_pass, odila_latch; the levels odila_core, odila_analog and odila; odila_logic, the d_cosim wrapper of the logic |
| rtl/ | odila_ctrl.sv, the calibration sequencer and SAR, and its single-vector wrapper for d_cosim |
| benches/ | the ngspice benches that signoff runs, the Icarus benches of the logic (benches/logic), and crossings.toml, the three crossing corners for `make crossings` |
| signoff/ | odila.toml (kind models) and odila_core.toml (kind analog, the drawn core), the locked odila.limits.toml and odila_core.limits.toml, and the pending list |
| scripts/ | gmid.py (gm/ID tables of the kit's devices, `make gmid`) and plot_startup.py |
| tests/ | pytest tests of the measurements, the logic bench and the gm/ID lookup; test decks in tests/cases; planted faults in tests/faults |
| doc/ | datasheet, design review, design notes, logic, gm/ID tables |
