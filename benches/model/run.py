#!/usr/bin/env python3

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))

import odila_model as model  # noqa: E402

ANALOG = ROOT / "cells" / "odila_analog.spice"

SAMPLES = 20            # seeded mismatch runs of the core at each corner, as many as the spec rows take
DRAWS = 2000
DRAW_SEED = 20261225
DRIFT_SEED = 20261226
VIN_POINTS = (1.62, 1.8, 1.98)
LOAD_OHM = 1200         # 1 mA at 1.2 V
PSRR_VIN = 1.62         # the supply-rejection row's point
PSRR_LOAD = 2e-3
PSRR_ESR = 0.1
COUT = 1e-6
PSRR_FREQ = 100e3
NGSPICE_TIMEOUT_S = 600
TEMPERATURE_ENDS = (("cold", -40), ("hot", 85))
DRIFT_VIN = 1.8         # the drift rows' point, at 1 mA as LOAD_OHM
END_CODES = (0, 16)
SUFFIX = {"1v2": "", "1v0": "_1v0"}     # in the figure and file names of each level
HELD_HIGH = ("on", "rel0", "rel1", "rel2", "rel3")    # control pins high in every state the bench uses
# The bias stack's VGS falls by about 200 mV from -40 C to 85 C, so a smaller shift than this
# means the temperature never moved.
BIAS_SHIFT_V = 0.03

LINE = re.compile(r"^(@\w+)((?:\s+\S+)+)\s*$")


class BenchError(Exception):
    pass


# NETLIST
def analog_wrapper(probes=False):
    """odila_analog with a 0 V probe in the pass drain, so that the pass current can be read.
    With probes, AC test currents go into out and mir, and the latch is left out, since those
    are the impedances that drive it."""
    lines = [line.rstrip() for line in ANALOG.read_text().splitlines() if not line.startswith(".include")]
    body = []
    found = False
    for line in lines:
        if line.startswith(".subckt odila_analog"):
            line = line.replace(".subckt odila_analog", ".subckt model_analog_probed" if probes else ".subckt model_analog", 1)
        elif line.startswith("Xpass "):
            fields = line.split()
            if fields[3] != "vout":
                raise BenchError("odila_analog: the pass block's third pin is no longer vout")
            fields[3] = "drain"
            line = " ".join(fields) + "\nVdrain drain vout 0"
            found = True
        elif line.startswith("Xlatch ") and probes:
            continue
        elif line.startswith(".ends"):
            line = ".ends model_analog"
            if probes:
                line = "Iout 0 out dc 0 ac {aout}\nImir 0 mir dc 0 ac {amir}\n.ends model_analog_probed"
        body.append(line)
    if not found:
        raise BenchError("odila_analog: no pass block")
    return "\n".join(body)


def controls(state):
    """Kit buffers drive the logic's pins, as in run_controls, from top-level sources that the
    decks alter between operating points without a reset."""
    levels = {f"b{bit}": 1 if bit == 4 else 0 for bit in range(5)}
    levels.update({"cal": 1 if state == "cal" else 0, "ss": 0, "strobe": 0, "lvl": 0})
    levels.update({name: 1 for name in HELD_HIGH})
    pins = {f"b{bit}": f"t{bit}" for bit in range(5)}
    lines = []
    for name, level in levels.items():
        pin = pins.get(name, name)
        lines += [f"V{name} s{name} 0 {{{level}*vdd}}", f"R{name} s{name} a{name} 1k",
                  f"X{name} a{name} 0 0 vin vin {pin} sky130_fd_sc_hd__buf_2"]
    lines.append("Xcalb cal 0 0 vin vin calb sky130_fd_sc_hd__inv_2")
    return "\n".join(lines)


def code_lines(code, vdd):
    return [f"alter Vb{bit} dc={vdd * ((code >> bit) & 1):.4f}" for bit in range(5)]


def level_lines(level, vdd):
    """lvl low for 1.2 V, high for 1.0 V."""
    return [f"alter Vlvl dc={vdd if level == '1v0' else 0}"]


def supply_lines(vin):
    """VIN, with the control pins that are held high in every state moved with it."""
    return [f"alter Vsupply dc={vin}"] + [f"alter V{name} dc={vin}" for name in HELD_HIGH]


def end_lines(temp, vin):
    """Temperature and supply of a temperature end, in run.
    option temp takes effect at the next op, so no reset is needed and the seeded mismatch stays."""
    return [f"option temp = {temp}"] + supply_lines(vin) + ["alter Vcal dc=0"]


class Simulator:
    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.cpu_s = 0.0
        self.runs = 0

    def header_copy(self, seed):
        """The corner's header, with the kit's mismatch switched on and its own seed."""
        text = self.header.read_text()
        if not re.search(r"^\.param MC_MM_SWITCH=0\s*$", text, re.M) or not re.search(r"^\.option seed=", text, re.M):
            raise BenchError("the header has no mismatch switch or seed line to set")
        text = re.sub(r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", text, flags=re.M)
        text = re.sub(r"^\.option seed=.*$", f".option seed={seed}", text, flags=re.M)
        path = self.folder / f"header_seed{seed}.spice"
        path.write_text(text)
        return path

    def run(self, name, body, control, seed=None):
        header = self.header if seed is None else self.header_copy(seed)
        deck = "\n".join([
            f"ODILA model: {name}",
            f".include {header}",
            f".include {self.netlist}",
            analog_wrapper(),
            body,
            ".control",
            "option num_threads=1",
            control,
            ".endc",
            ".end",
        ]) + "\n"
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        start = os.times()
        try:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, capture_output=True,
                                    text=True, timeout=NGSPICE_TIMEOUT_S, stdin=subprocess.DEVNULL)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name}: ngspice ran over {NGSPICE_TIMEOUT_S} s") from None
        end = os.times()
        self.cpu_s += (end.children_user + end.children_system) - (start.children_user + start.children_system)
        self.runs += 1
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        if result.returncode != 0:
            raise BenchError(f"{name}: ngspice exited with {result.returncode}")
        check_log(log, name)
        return parse_tagged(log, name)


def check_log(log, name):
    """A run whose log reports an error or a missing vector is void."""
    for line in log.splitlines():
        if re.match(r"^\s*error", line, re.I) or "no such vector" in line or "not available" in line:
            raise BenchError(f"{name}: {line.strip()}")


def parse_tagged(text, name=""):
    """Lines '@TAG value ...' of a run, each tag once, every value a finite number."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        tag = match.group(1)[1:]
        if tag in found:
            raise BenchError(f"{name}: @{tag} printed twice")
        try:
            values = [float(value) for value in match.group(2).split()]
        except ValueError:
            raise BenchError(f"{name}: @{tag} is not a list of numbers: {match.group(2).strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{name}: @{tag} is not finite")
        found[tag] = values
    return found


def need(found, tag, count=1):
    if tag not in found:
        raise BenchError(f"@{tag} was not printed")
    if len(found[tag]) != count:
        raise BenchError(f"@{tag} has {len(found[tag])} values, not {count}")
    return found[tag] if count > 1 else found[tag][0]


def read_table(path, columns):
    """wrdata output: rows of frequency and value pairs, all finite."""
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(value) for value in line.split()]
        except ValueError:
            raise BenchError(f"{path.name}:{number}: not a row of numbers") from None
        if len(row) != columns or not all(math.isfinite(value) for value in row):
            raise BenchError(f"{path.name}:{number}: expected {columns} finite numbers")
        rows.append(row)
    if len(rows) < 2:
        raise BenchError(f"{path.name}: no data")
    return np.array(rows)


# DECKS
SUPPLY = ROOT / "benches" / "include" / "supply.sp"


def regulator(vdd, load, state="run", subckt="model_analog", vfb="fb"):
    """The regulator with the benches' own supply, reference and bias; vfb other than fb
    leaves the loop open for a break."""
    return "\n".join([
        f".param vdd={vdd}",
        f".include {SUPPLY}",
        f"Xdut vin 0 vout fb {vfb} vref ibias t0 t1 t2 t3 t4 cal calb on ss strobe cmp limit rel0 rel1 rel2 rel3 lvl {subckt}",
        controls(state),
        load,
    ])


def run_probe(tag):
    return ["let e = v(fb)-v(vref)", "let r = v(vout)/v(fb)", f"echo @{tag} $&e $&r"]


def cal_probe(tag):
    return ["let d = v(xdut.out)-v(xdut.mir)", f"echo @{tag} $&d"]


def bias_probe(tag):
    return ["let b = v(ibias)", f"echo @{tag} $&b"]


def check_ends(found, name):
    """The bias VGS must fall from the cold end to the hot end, or the temperature never moved."""
    shift = need(found, "cold_bias") - need(found, "hot_bias")
    if shift <= BIAS_SHIFT_V:
        raise BenchError(f"{name}: the bias VGS moved {1e3 * shift:.1f} mV from cold to hot")


BIT_CODES = (0, 1, 2, 4, 8, 16)


def sample_run(sim, seed, vdd):
    """One mismatch sample: the run-state error at code 0 and each bit, the run-state error and
    divider ratio at mid-code at 1.0 V, and the calibration-state imbalance at mid-code. At each
    temperature end, at 1.2 V, the run-state error at code 0 and mid-code and the imbalance at
    mid-code."""
    control = []
    for code in BIT_CODES:
        control += code_lines(code, vdd) + ["op"] + run_probe(f"run{code}")
    control += level_lines("1v0", vdd) + code_lines(16, vdd) + ["op"] + run_probe("1v0_run16") + level_lines("1v2", vdd)
    control += [f"alter Vcal dc={vdd}"] + code_lines(16, vdd) + ["op"] + cal_probe("cal16")
    for end, temp in TEMPERATURE_ENDS:
        control += end_lines(temp, DRIFT_VIN)
        for code in END_CODES:
            control += code_lines(code, DRIFT_VIN) + ["op"] + run_probe(f"{end}_run{code}")
        control += bias_probe(f"{end}_bias")
        control += [f"alter Vcal dc={DRIFT_VIN}", "op"] + cal_probe(f"{end}_cal16")
    name = f"sample{seed}"
    found = sim.run(name, regulator(vdd, f"Rload vout 0 {LOAD_OHM}"), "\n".join(control), seed=seed)
    check_ends(found, name)
    run = {code: need(found, f"run{code}", 2) for code in BIT_CODES}
    ends = {}
    for end, _ in TEMPERATURE_ENDS:
        ends[end] = {"error": {code: need(found, f"{end}_run{code}", 2)[0] for code in END_CODES},
                     "cal16": need(found, f"{end}_cal16")}
    mid = {"1v2": run[16], "1v0": need(found, "1v0_run16", 2)}
    return {
        "error": {code: run[code][0] for code in BIT_CODES},
        "mid_error": {level: mid[level][0] for level in model.LEVELS},
        "ratio": {level: mid[level][1] for level in model.LEVELS},
        "cal16": need(found, "cal16"),
        "ends": ends,
    }


def nominal_sweep(sim, vdd):
    """Calibration-state imbalance at every code, and the run-state bit shifts, without mismatch,
    at the corner and at each temperature end. At the corner also bit 4's run-state shift at 1.0 V."""
    def sweep(prefix, level):
        lines = []
        for code in BIT_CODES:
            lines += code_lines(code, level) + ["op"] + run_probe(f"{prefix}run{code}")
        lines += bias_probe(f"{prefix}bias") + [f"alter Vcal dc={level}"]
        for code in range(model.CODES):
            lines += code_lines(code, level) + ["op"] + cal_probe(f"{prefix}cal{code}")
        return lines

    def read(found, prefix):
        return {
            "error": {code: need(found, f"{prefix}run{code}", 2)[0] for code in BIT_CODES},
            "ratio": need(found, f"{prefix}run16", 2)[1],
            "cal": np.array([need(found, f"{prefix}cal{code}") for code in range(model.CODES)]),
        }

    control = sweep("", vdd) + ["alter Vcal dc=0"] + level_lines("1v0", vdd)
    for code in (0, 16):
        control += code_lines(code, vdd) + ["op"] + run_probe(f"1v0_run{code}")
    control += level_lines("1v2", vdd)
    for end, temp in TEMPERATURE_ENDS:
        control += end_lines(temp, DRIFT_VIN) + sweep(f"{end}_", DRIFT_VIN)
    found = sim.run("nominal_sweep", regulator(vdd, f"Rload vout 0 {LOAD_OHM}"), "\n".join(control))
    check_ends(found, "nominal_sweep")
    result = read(found, "")
    result["bit4_1v0"] = need(found, "1v0_run16", 2)[0] - need(found, "1v0_run0", 2)[0]
    result["ends"] = {end: read(found, f"{end}_") for end, _ in TEMPERATURE_ENDS}
    return result


def nominal_line_load(sim, vdd, codes):
    """Calibration-state imbalance and run-state error at two codes and three supplies, the
    run-state error at the lower code at 1.0 V, and the output at a light and a heavy load,
    without mismatch."""
    control = []
    for index, vin in enumerate(VIN_POINTS):
        control += supply_lines(vin)
        for step, code in enumerate(codes):
            control += ["alter Vcal dc=0"] + code_lines(code, vin) + ["op"] + run_probe(f"run_v{index}_c{step}")
            control += [f"alter Vcal dc={vin}"] + ["op"] + cal_probe(f"cal_v{index}_c{step}")
        control += ["alter Vcal dc=0"] + code_lines(codes[0], vin) + level_lines("1v0", vin) + ["op"]
        control += run_probe(f"1v0_run_v{index}") + level_lines("1v2", vin)
    control += supply_lines(vdd) + ["alter Vcal dc=0"] + code_lines(16, vdd)
    for name, ohm in (("light", LIGHT_OHM), ("heavy", HEAVY_OHM)):
        control += [f"alter Rload = {ohm}", "op", "let v = v(vout)", f"echo @load_{name} $&v"]
    found = sim.run("nominal_line_load", regulator(vdd, f"Rload vout 0 {LOAD_OHM}"), "\n".join(control))
    for index in range(len(VIN_POINTS)):
        for step in (0, 1):
            need(found, f"run_v{index}_c{step}", 2)
            need(found, f"cal_v{index}_c{step}")
        need(found, f"1v0_run_v{index}", 2)
    return found


def line_error(found, level, index):
    """Nominal run-state error at the lower bracketing code at one VIN point."""
    return need(found, f"run_v{index}_c0" if level == "1v2" else f"1v0_run_v{index}", 2)[0]


def cal_impedance(sim, vdd):
    """Source impedances of out and mir in calibration, at mid-code, for the latch."""
    body = "\n".join([".param aout=1 amir=0", analog_wrapper(probes=True),
                      regulator(vdd, f"Rload vout 0 {LOAD_OHM}", state="cal", subckt="model_analog_probed")])
    control = []
    for node in ("out", "mir"):
        if node == "mir":
            control += ["alterparam aout=0", "alterparam amir=1", "reset"]
        # R at 10 Hz; C at 100 MHz, the band of the latch's kickback, where mir's diode load no
        # longer looks inductive
        control += [
            "ac dec 1 10 100Meg",
            f"let y = 1/v(xdut.{node})",
            "let g = real(y[0])",
            "let c = imag(y[7])/(2*pi*100e6)",
            f"echo @{node} $&g $&c",
        ]
    control += ["op", "let d = v(xdut.out)-v(xdut.mir)", "let cm = v(xdut.out)", "echo @cal_level $&cm $&d"]
    found = sim.run("cal_impedance", body, "\n".join(control))
    g_out, c_out = need(found, "out", 2)
    g_mir, c_mir = need(found, "mir", 2)
    if min(g_out, g_mir, c_out, c_mir) <= 0:
        raise BenchError("calibration-state source impedance is not a positive R and C")
    return {"r_out": 1 / g_out, "c_out": c_out, "r_mir": 1 / g_mir, "c_mir": c_mir,
            "common_mode": need(found, "cal_level", 2)[0]}


LATCH_SPAN = 0.256
LATCH_STEP = 1e-3


def latch_trip(sim, vdd, source):
    """Trip point of the latch from the OTA's calibration-state source impedances, searched
    from both prior decisions as the latch bench does."""
    body = "\n".join([
        f".param vdd={vdd} cm={source['common_mode']:.6f} vd=0 vprior=-0.05",
        f".param rinp={source['r_out']:.6g} rinn={source['r_mir']:.6g} cinp={source['c_out']:.6g} cinn={source['c_mir']:.6g}",
        ".option reltol=1e-4",
        "Vdd vdd 0 {vdd}",
        "Vinp srcp 0 pwl(0 {cm+vprior/2} 1.1u {cm+vprior/2} 1.2u {cm+vd/2})",
        "Vinn srcn 0 pwl(0 {cm-vprior/2} 1.1u {cm-vprior/2} 1.2u {cm-vd/2})",
        "Rinp srcp inp {rinp}",
        "Rinn srcn inn {rinn}",
        "Cinp inp 0 {cinp}",
        "Cinn inn 0 {cinn}",
        "Gmirror 0 inp srcn inn {1/rinn}",
        "Vclk clk 0 pwl(0 0 0.5u 0 0.501u {vdd} 1.0u {vdd} 1.001u 0 1.5u 0 1.501u {vdd} 2.0u {vdd} 2.001u 0)",
        "Rclk clk clk_a 1k",
        "Xstrobe clk_a 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2",
        "Vpwr pwr_n 0 0",
        "Xlatch vdd 0 inp inn strobe pwr_n cmp odila_latch",
        "Xnext cmp 0 0 vdd vdd cmp_next sky130_fd_sc_hd__buf_2",
    ])
    control = ["save v(cmp)", "let trips = vector(2)", "let side = 0", "repeat 2",
               f"let lo = -{LATCH_SPAN}", f"let hi = {LATCH_SPAN}",
               f"let value = {1.5 * LATCH_SPAN}*(2*side - 1)", "alterparam vprior = $&value",
               f"while hi - lo > {LATCH_STEP}", "let mid = (lo + hi)/2", "alterparam vd = $&mid", "reset",
               "tran 0.05n 1.95u 0 5n", "meas tran level find v(cmp) at=1.95u",
               "if level > vdd/2", "let hi = mid", "else", "let lo = mid", "end", "end",
               "let trips[side] = (lo + hi)/2", "let side = side + 1", "end",
               "let t0 = trips[0]", "let t1 = trips[1]", "echo @trip $&t0 $&t1"]
    control = [line.replace("vdd/2", f"{vdd / 2}") for line in control]
    found = sim.run("latch_trip", body, "\n".join(control))
    trips = need(found, "trip", 2)
    if max(abs(value) for value in trips) > LATCH_SPAN - 2 * LATCH_STEP:
        raise BenchError("latch trip search ended at the edge of its window")
    return sum(trips) / 2


def loop_runs(sim):
    """Broken loop at the supply-rejection point: the OTA from vfb, the gate and output from vin,
    and the pass current under both."""
    body = regulator(PSRR_VIN, f"Vsense vout vext 0\nCout vext vesr {COUT}\nResr vesr 0 {PSRR_ESR}\nIload vext 0 {PSRR_LOAD}",
                     vfb="vfb")
    body += "\nRbreak fb vfb 1G\nCbreak vfb vac 1\nVac vac 0 dc 0 ac 1"
    control = [
        "op",
        "let gdiv = (i(v.xdut.vdrain) - i(vsense))/v(vout)",
        "let beta = v(fb)/v(vout)",
        "echo @divider $&gdiv $&beta",
        "ac dec 20 10 10Meg",
        "let aota = v(xdut.out)/v(vac)",
        "wrdata ota.txt aota",
        "let idrain = i(v.xdut.vdrain)",
        "let a_vin = v(vin)[0]",
        "let a_gate = v(xdut.out)[0]",
        "let a_out = v(vout)[0]",
        "let a_id = idrain[0]",
        "alter Vac acmag=0",
        "alter Vsupply acmag=1",
        "ac dec 20 10 10Meg",
        "let ksup = v(xdut.out)/v(vin)",
        "wrdata supply.txt ksup",
        "let idrain = i(v.xdut.vdrain)",
        "let b_vin = v(vin)[0]",
        "let b_gate = v(xdut.out)[0]",
        "let b_out = v(vout)[0]",
        "let b_id = idrain[0]",
        # the vectors of the first AC run stay in its plot, ac1
        "let det = real((ac1.a_vin - ac1.a_gate)*(b_vin - b_out) - (ac1.a_vin - ac1.a_out)*(b_vin - b_gate))",
        "let gm = real(ac1.a_id*(b_vin - b_out) - b_id*(ac1.a_vin - ac1.a_out))/det",
        "let gds = real((ac1.a_vin - ac1.a_gate)*b_id - (b_vin - b_gate)*ac1.a_id)/det",
        "echo @pass $&gm $&gds",
    ]
    found = sim.run("loop", body, "\n".join(control))
    gdiv, beta = need(found, "divider", 2)
    gm, gds = need(found, "pass", 2)
    ota = read_table(sim.folder / "ota.txt", 3)
    supply = read_table(sim.folder / "supply.txt", 3)
    return {"g_divider": gdiv, "feedback": beta, "gm": gm, "gds": gds, "ota": ota, "supply": supply}


def psrr_run(sim):
    """The transistors' supply rejection with the loop closed, as the supply-rejection bench."""
    body = regulator(PSRR_VIN, f"Cout vout vesr {COUT}\nResr vesr 0 {PSRR_ESR}\nIload vout 0 {PSRR_LOAD}")
    control = [
        "alter Vsupply acmag=1",
        "op",
        "ac dec 20 10 10Meg",
        "let psrr = -db(v(vout)/v(vsrc))",
        "wrdata psrr.txt psrr",
        f"meas ac psrr_at find psrr at={PSRR_FREQ}",
        "echo @psrr $&psrr_at",
    ]
    found = sim.run("psrr", body, "\n".join(control))
    return need(found, "psrr"), read_table(sim.folder / "psrr.txt", 2)


def noise_run(sim):
    """Input-referred noise density of the core at the supply-rejection point (.noise, sparse solver)."""
    body = ".option sparse\n" + regulator(PSRR_VIN, f"Cout vout vesr {COUT}\nResr vesr 0 {PSRR_ESR}\nIload vout 0 {PSRR_LOAD}")
    control = [
        "alter Vreference acmag=1",
        "noise v(vout) Vreference dec 20 10 100k",
        "setplot noise1",
        "wrdata noise.txt inoise_spectrum",
        "setplot noise2",
        "let total = onoise_total",
        "echo @onoise $&total",
    ]
    found = sim.run("noise", body, "\n".join(control))
    return need(found, "onoise"), read_table(sim.folder / "noise.txt", 2)


# PARAMETERS
def bit_weights(error):
    return [error[1 << bit] - error[0] for bit in range(model.BITS)]


def imbalance_curve(cal, weights):
    """Calibration-state imbalance against the run-state DAC shift of each code, in rising
    shift. It must fall as the shift rises, whatever order the codes take."""
    cal = np.asarray(cal, dtype=float)
    if cal.size != model.CODES:
        raise BenchError(f"need the imbalance at all {model.CODES} codes")
    # Codes of equal shift, which a DAC with a wrong bit has, count once at their mean.
    shift, index = np.unique(np.round(model.dac_shift(np.arange(model.CODES), weights), 12), return_inverse=True)
    cal = np.bincount(index, weights=cal) / np.bincount(index)
    if shift.size < 2 or np.any(np.diff(cal) >= 0):
        raise BenchError("the calibration-state imbalance does not fall as the DAC shift rises")
    return shift, cal


def shift_at(curve, level):
    """DAC shift at which the imbalance takes a level, linear between points and beyond the ends."""
    shift, cal = curve
    upper = int(np.clip(np.searchsorted(-cal, -level), 1, shift.size - 1))
    low, high = upper - 1, upper
    return float(shift[low] + (cal[low] - level) * (shift[high] - shift[low]) / (cal[low] - cal[high]))


def bracket(curve, weights):
    """The two codes beside the crossing of the nominal imbalance, lower shift first."""
    shift, cal = curve
    upper = int(np.clip(np.searchsorted(-cal, 0.0), 1, shift.size - 1))
    codes = np.arange(model.CODES)
    code_shift = np.round(model.dac_shift(codes, weights), 12)
    return tuple(int(codes[np.argmax(code_shift == np.round(shift[k], 12))]) for k in (upper - 1, upper))


def fit_pole(table):
    """Low-frequency gain and -3 dB frequency of a response written as freq, re, im."""
    freq = table[:, 0]
    magnitude = np.hypot(table[:, 1], table[:, 2])
    gain = magnitude[0]
    below = np.nonzero(magnitude < gain / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise BenchError("the OTA response has no -3 dB point")
    k = below[0]
    level = 20 * math.log10(gain / math.sqrt(2))
    db = 20 * np.log10(magnitude[k - 1:k + 1])
    logf = np.log10(freq[k - 1:k + 1])
    return gain, 10 ** (logf[0] + (level - db[0]) * (logf[1] - logf[0]) / (db[1] - db[0]))


def latch_shift_at(curve, latch_trip_v):
    """The latch reads out above mir by its trip voltage, so the search stops that voltage over
    the imbalance gain short of the target."""
    low, high = (shift_at(curve, level) for level in (1e-3, -1e-3))
    gain = 2e-3 / (high - low)
    return -latch_trip_v / gain


def sample_target(curve, target_nominal, mid_shift, imbalance):
    """A sample's target: its imbalance at mid-code is read on the nominal curve, which its
    offset shifts along the DAC shift."""
    return mid_shift - (shift_at(curve, imbalance) - target_nominal)


def trim_parameters(nominal, samples, line, latch_trip_v, vdd):
    weights = bit_weights(nominal["error"])
    if not all(weight > 0 for weight in weights):
        raise BenchError("a nominal bit lowers the run-state error")
    curve = imbalance_curve(nominal["cal"], weights)
    target_nominal = shift_at(curve, 0.0)

    targets, sample_weights = [], []
    systematic = {level: [] for level in model.LEVELS}
    ratios = {level: [] for level in model.LEVELS}
    for sample in samples:
        w = bit_weights(sample["error"])
        target = sample_target(curve, target_nominal, model.dac_shift(16, w), sample["cal16"])
        targets.append(target)
        sample_weights.append(w)
        # each level's run-state error is read at mid-code and taken back to the crossing
        for level in model.LEVELS:
            systematic[level].append(sample["mid_error"][level] - model.dac_shift(16, w) + target)
            ratios[level].append(sample["ratio"][level] / model.GAIN[level] - 1)
    sample_weights = np.array(sample_weights)

    latch_shift = latch_shift_at(curve, latch_trip_v)

    line_target = []
    line_sys = {level: [] for level in model.LEVELS}
    lower, upper = line["codes"]
    shift_low, shift_high = model.dac_shift(lower, weights), model.dac_shift(upper, weights)
    for index in range(len(VIN_POINTS)):
        cal = [need(line["found"], f"cal_v{index}_c{step}") for step in (0, 1)]
        target = shift_low + cal[0] / (cal[0] - cal[1]) * (shift_high - shift_low)
        line_target.append(target)
        for level in model.LEVELS:
            line_sys[level].append(line_error(line["found"], level, index) - shift_low + target)

    levels = {level: model.Level(
        divider_mean=float(np.mean(ratios[level])),
        divider_sigma=float(np.std(ratios[level], ddof=1)),
        sys_mean=float(np.mean(systematic[level])),
        sys_sigma=float(np.std(systematic[level], ddof=1)),
        line_sys=from_corner(line_sys[level], vdd),
    ) for level in model.LEVELS}

    return model.Trim(
        bit_weight=weights,
        bit_sigma=list(np.std(sample_weights, axis=0, ddof=1)),
        offset_sigma=float(np.std(targets, ddof=1)),
        target=target_nominal,
        latch_shift=float(latch_shift),
        levels=levels,
        line_vin=list(VIN_POINTS),
        line_target=from_corner(line_target, vdd),
    )


def from_corner(values, vdd):
    """Line terms as changes from the corner's own supply, at which the samples ran."""
    reference = np.interp(vdd, VIN_POINTS, values)
    return [float(value - reference) for value in values]


def tracking(cold, hot, centred):
    """Slope of the hot deviations on the cold ones, least squares, and the spread left about it.
    Deviations from a nominal are fitted through zero, deviations from a mean about the means."""
    cold = np.asarray(cold, dtype=float)
    hot = np.asarray(hot, dtype=float)
    if cold.shape != hot.shape or cold.ndim != 1:
        raise BenchError("need one hot value for every cold one")
    fitted = 2 if centred else 1
    if cold.size <= fitted:
        raise BenchError(f"need more than {fitted} samples to fit the drift")
    if not np.all(np.isfinite(cold)) or not np.all(np.isfinite(hot)):
        raise BenchError("a drift sample is not finite")
    if centred:
        cold = cold - cold.mean()
        hot = hot - hot.mean()
    power = float(np.sum(cold ** 2))
    # a spread under 1e-12, in volts or as a share, is rounding
    if math.sqrt(power / cold.size) <= 1e-12:
        raise BenchError("the cold samples have no spread to fit the drift against")
    slope = float(np.sum(cold * hot)) / power
    rest = hot - slope * cold
    return slope, math.sqrt(float(np.sum(rest ** 2)) / (cold.size - fitted))


def drift_parameters(nominal, samples, latch_trip_v, trim):
    """Trim terms at each temperature end from the nominal sweeps there and each sample's
    run-state error and imbalance there.

    Only bit 4 is measured at the ends. Every bit's relative mismatch is taken as the corner's,
    scaled to the cold end and tracked to the hot end as bit 4's is, since the bits are made
    of the same unit sinks.
    """
    ends, targets, systematic, bit4 = {}, {}, {}, {}
    for end, temp in TEMPERATURE_ENDS:
        weights = bit_weights(nominal["ends"][end]["error"])
        if not all(weight > 0 for weight in weights):
            raise BenchError(f"a nominal bit lowers the run-state error at the {end} end")
        curve = imbalance_curve(nominal["ends"][end]["cal"], weights)
        target_nominal = shift_at(curve, 0.0)

        targets[end], systematic[end], bit4[end] = [], [], []
        for sample in samples:
            error = sample["ends"][end]["error"]
            weight = error[16] - error[0]
            target = sample_target(curve, target_nominal, weight, sample["ends"][end]["cal16"])
            targets[end].append(target - target_nominal)
            systematic[end].append(error[0] + target)
            bit4[end].append(weight / weights[4] - 1)
        ends[end] = model.End(temp=temp, bit_weight=weights, target=target_nominal,
                              latch_shift=float(latch_shift_at(curve, latch_trip_v)),
                              sys_mean=float(np.mean(systematic[end])))

    corner_bit4 = [bit_weights(sample["error"])[4] / trim.bit_weight[4] - 1 for sample in samples]
    scale = np.std(bit4["cold"], ddof=1) / np.std(corner_bit4, ddof=1)
    bit_track, bit_drift_sigma = tracking(bit4["cold"], bit4["hot"], centred=False)
    target_track, target_drift_sigma = tracking(targets["cold"], targets["hot"], centred=False)
    sys_track, sys_drift_sigma = tracking(systematic["cold"], systematic["hot"], centred=True)
    return model.Drift(
        cold=ends["cold"],
        hot=ends["hot"],
        bit_spread=[float(scale * sigma / weight) for sigma, weight in zip(trim.bit_sigma, trim.bit_weight)],
        bit_track=bit_track,
        bit_drift_share=float(bit_drift_sigma / np.std(bit4["cold"], ddof=1)),
        offset_sigma=float(np.std(targets["cold"], ddof=1)),
        target_track=target_track,
        target_drift_sigma=target_drift_sigma,
        sys_sigma=float(np.std(systematic["cold"], ddof=1)),
        sys_track=sys_track,
        sys_drift_sigma=sys_drift_sigma,
        divider_mean=trim.levels["1v2"].divider_mean,
        divider_sigma=trim.levels["1v2"].divider_sigma,
    )


def loop_parameters(loop):
    gain, pole = fit_pole(loop["ota"])
    supply = loop["supply"]
    supply_low = float(supply[0, 1])
    supply_high = float(np.hypot(supply[-1, 1], supply[-1, 2]))
    return model.Loop(
        ota_gain=gain, ota_pole_hz=pole, supply_low=supply_low, supply_high=supply_high,
        gm=loop["gm"], gds=loop["gds"], feedback=loop["feedback"], g_divider=loop["g_divider"],
        g_load=0.0, c_out=COUT, esr=PSRR_ESR)


LIGHT_OHM = 120e3       # 10 uA at 1.2 V
HEAVY_OHM = 600         # 2 mA


def load_regulation(v_light, v_heavy):
    """Output drop over the load change, in V/A, with each load current from its own output."""
    change = v_heavy / HEAVY_OHM - v_light / LIGHT_OHM
    if change <= 0:
        raise BenchError("the heavy load does not draw more than the light one")
    return (v_light - v_heavy) / change


def line_regulation(errors, level):
    """Output change over VIN at a held code, in V/V, from the run-state errors at the VIN points."""
    if len(errors) != len(VIN_POINTS):
        raise BenchError(f"need one error at each of {len(VIN_POINTS)} VIN points")
    return model.GAIN[level] * (errors[-1] - errors[0]) / (VIN_POINTS[-1] - VIN_POINTS[0])


def agreement_db(model_db, transistor_db):
    return abs(model_db - transistor_db)


# BENCH
def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    sim = Simulator(folder, Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"]))
    start = time.time()

    nominal = nominal_sweep(sim, vdd)
    weights = bit_weights(nominal["error"])
    codes = bracket(imbalance_curve(nominal["cal"], weights), weights)
    line = {"codes": codes, "found": nominal_line_load(sim, vdd, codes)}
    source = cal_impedance(sim, vdd)
    trip = latch_trip(sim, vdd, source)
    samples = [sample_run(sim, seed, vdd) for seed in range(1, SAMPLES + 1)]
    trim = trim_parameters(nominal, samples, line, trip, vdd)
    drift = drift_parameters(nominal, samples, trip, trim)

    loop_data = loop_runs(sim)
    loop = loop_parameters(loop_data)
    psrr_transistor, psrr_curve = psrr_run(sim)
    onoise, noise_density = noise_run(sim)

    # DRAWS
    rng = np.random.default_rng(DRAW_SEED)
    vin = rng.uniform(VIN_POINTS[0], VIN_POINTS[-1], DRAWS)
    errors, codes = model.calibrated_error(trim, vin, rng)
    for level in model.LEVELS:
        np.savetxt(folder / f"draws{SUFFIX[level]}.txt", np.column_stack([vin, errors[level], codes]), fmt="%.6g",
                   header="vin_v error_v code")
    figures = model.level_figures(errors)
    psrr_model = float(model.psrr_db(loop, PSRR_FREQ))
    noise_model = model.output_noise(loop, noise_density[:, 0], noise_density[:, 1])

    drift_rng = np.random.default_rng(DRIFT_SEED)
    drift_errors, drift_codes = model.drift_error(drift, DRAWS, drift_rng)
    np.savetxt(folder / "drift_draws.txt",
               np.column_stack([drift_errors["cold", "hot"], drift_errors["hot", "cold"],
                                drift_codes["cold"], drift_codes["hot"]]),
               fmt="%.6g", header="cold_to_hot_error_v hot_to_cold_error_v code_cold code_hot")
    drift_yield, drift_shares = model.drift_yield_pct(drift_errors)
    held = np.concatenate([drift_errors["cold", "hot"], drift_errors["hot", "cold"]])

    found = line["found"]
    load = load_regulation(need(found, "load_light"), need(found, "load_heavy"))
    line_terms = {level: line_regulation([line_error(found, level, index) for index in range(len(VIN_POINTS))], level)
                  for level in model.LEVELS}

    step = sum(trim.bit_weight) / (model.CODES - 1)
    for level in model.LEVELS:
        print(f"yield{SUFFIX[level]}_pct = {figures[level][0]:.2f}")
    print(f"psrr_error_db = {agreement_db(psrr_model, psrr_transistor):.3f}")
    print(f"psrr_model_db = {psrr_model:.2f}")
    print(f"psrr_transistor_db = {psrr_transistor:.2f}")
    for level in model.LEVELS:
        print(f"error_mean{SUFFIX[level]}_mv = {1e3 * float(np.mean(errors[level])):.3f}")
        print(f"error_sigma{SUFFIX[level]}_mv = {1e3 * float(np.std(errors[level])):.3f}")
        print(f"error_worst{SUFFIX[level]}_mv = {1e3 * figures[level][1]:.3f}")
    print(f"clipped_pct = {100 * float(np.mean((codes == 0) | (codes == model.CODES - 1))):.2f}")
    print(f"offset_sigma_mv = {1e3 * trim.offset_sigma:.3f}")
    print(f"step_mv = {1e3 * step:.4f}")
    print(f"span_mv = {1e3 * sum(trim.bit_weight):.3f}")
    print(f"bit_sigma_max_mv = {1e3 * max(trim.bit_sigma):.4f}")
    print(f"latch_trip_mv = {1e3 * trip:.3f}")
    print(f"latch_shift_mv = {1e3 * trim.latch_shift:.4f}")
    for level in model.LEVELS:
        terms = trim.levels[level]
        print(f"sys_mean{SUFFIX[level]}_mv = {1e3 * terms.sys_mean:.4f}")
        print(f"sys_sigma{SUFFIX[level]}_mv = {1e3 * terms.sys_sigma:.4f}")
        print(f"divider_sigma{SUFFIX[level]}_pct = {100 * terms.divider_sigma:.4f}")
        print(f"divider_mean{SUFFIX[level]}_pct = {100 * terms.divider_mean:.4f}")
        print(f"line_regulation{SUFFIX[level]}_mv_per_v = {1e3 * line_terms[level]:.3f}")
    print(f"bit4_1v0_change_pct = {100 * (nominal['bit4_1v0'] / trim.bit_weight[4] - 1):.3f}")
    print(f"load_regulation_ohm = {load:.3f}")
    print(f"ota_gain_db = {20 * math.log10(loop.ota_gain):.2f}")
    print(f"ota_pole_khz = {loop.ota_pole_hz / 1e3:.2f}")
    print(f"supply_low = {loop.supply_low:.4f}")
    print(f"supply_high = {loop.supply_high:.4f}")
    print(f"pass_gm_ms = {1e3 * loop.gm:.3f}")
    print(f"pass_gds_ms = {1e3 * loop.gds:.4f}")
    print(f"noise_model_uv = {1e6 * noise_model:.2f}")
    print(f"noise_transistor_uv = {1e6 * onoise:.2f}")
    print(f"drift_yield_pct = {drift_yield:.2f}")
    for (cal, run), share in drift_shares.items():
        print(f"drift_{cal}_to_{run}_yield_pct = {share:.2f}")
        print(f"drift_{cal}_to_{run}_mean_mv = {1e3 * float(np.mean(drift_errors[cal, run])):.3f}")
    for end in model.ENDS:
        print(f"same_{end}_yield_pct = {model.yield_pct(drift_errors[end, end]):.2f}")
    print(f"drift_worst_mv = {1e3 * float(np.max(np.abs(held))):.3f}")
    for end in model.ENDS:
        terms = getattr(drift, end)
        print(f"step_{end}_mv = {1e3 * sum(terms.bit_weight) / (model.CODES - 1):.4f}")
        print(f"target_{end}_mv = {1e3 * terms.target:.3f}")
        print(f"sys_mean_{end}_mv = {1e3 * terms.sys_mean:.4f}")
    print(f"offset_sigma_cold_mv = {1e3 * drift.offset_sigma:.3f}")
    print(f"target_track = {drift.target_track:.4f}")
    print(f"target_drift_sigma_mv = {1e3 * drift.target_drift_sigma:.4f}")
    print(f"sys_sigma_cold_mv = {1e3 * drift.sys_sigma:.4f}")
    print(f"sys_track = {drift.sys_track:.4f}")
    print(f"sys_drift_sigma_mv = {1e3 * drift.sys_drift_sigma:.4f}")
    print(f"bit4_spread_cold_pct = {100 * drift.bit_spread[4]:.3f}")
    print(f"bit_track = {drift.bit_track:.4f}")
    print(f"bit_drift_share = {drift.bit_drift_share:.4f}")
    print(f"samples = {SAMPLES}")
    print(f"cpu_s = {sim.cpu_s:.1f}")
    print(f"wall_s = {time.time() - start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
