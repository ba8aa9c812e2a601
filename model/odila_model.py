"""Behavioural model of ODILA: output after calibration, supply rejection and output noise."""

import math
from dataclasses import dataclass, field

import numpy as np

BITS = 5
CODES = 1 << BITS
GAIN = 1.5          # divider, 1 : 2
VREF = 0.8
VOUT = GAIN * VREF
SPEC_ERROR = 10e-3  # calibrated output error, V


class ModelError(Exception):
    pass


@dataclass
class Trim:
    """Offset, trim DAC and search, all referred to the OTA input in volts."""

    bit_weight: list            # mean run-state shift of each bit, LSB first
    bit_sigma: list             # mismatch spread of each bit's shift
    offset_sigma: float         # spread of the offset that calibration sees
    target: float               # DAC shift that cancels the offset of a nominal part
    latch_shift: float          # latch trip point over the OTA gain, as a DAC shift
    sys_mean: float             # run-state error at the exact crossing
    sys_sigma: float            # its spread (pass device against the OTA loads)
    divider_mean: float         # ratio error of the divider
    divider_sigma: float
    line_vin: list = field(default_factory=list)      # VIN points of the line terms
    line_target: list = field(default_factory=list)   # nominal target shift against VIN
    line_sys: list = field(default_factory=list)      # nominal run-state error against VIN

    def check(self):
        if len(self.bit_weight) != BITS or len(self.bit_sigma) != BITS:
            raise ModelError(f"need {BITS} bit weights and spreads")
        values = list(self.bit_weight) + list(self.bit_sigma) + [
            self.offset_sigma, self.target, self.latch_shift, self.sys_mean, self.sys_sigma,
            self.divider_mean, self.divider_sigma] + list(self.line_target) + list(self.line_sys)
        if not all(math.isfinite(v) for v in values):
            raise ModelError("a trim parameter is not a finite number")
        if min(self.bit_sigma) < 0 or self.offset_sigma < 0 or self.sys_sigma < 0 or self.divider_sigma < 0:
            raise ModelError("a spread is negative")
        if not all(w > 0 for w in self.bit_weight):
            raise ModelError("the DAC shift must rise with every bit")
        if not len(self.line_vin) == len(self.line_target) == len(self.line_sys):
            raise ModelError("line terms need one value at each VIN point")
        if list(self.line_vin) != sorted(self.line_vin):
            raise ModelError("VIN points must rise")


# TRIM
def dac_shift(codes, weights):
    """Run-state shift of each code: the sum of the weights of its set bits."""
    codes = np.asarray(codes)
    weights = np.asarray(weights)
    bits = (codes[..., None] >> np.arange(BITS)) & 1
    return (bits * weights).sum(axis=-1)


def search(target, weights):
    """5-bit successive approximation, MSB first.

    A trial bit is kept while the DAC shift does not pass the target, which is where the
    latch sees the OTA output still above its mirror node. The fixed half unit is part of
    the target, so the search lands on the nearest code.
    """
    target = np.asarray(target, dtype=float)
    weights = np.asarray(weights, dtype=float)
    code = np.zeros(target.shape, dtype=int)
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        below = dac_shift(trial, weights) <= target
        code = np.where(below, trial, code)
    return code


def calibrated_error(trim, vin, rng):
    """Output error after calibration of one draw at each VIN, in volts.

    VOUT = 1.5 (1 + d_div)(VREF + V_os,res + V_sys)
    """
    trim.check()
    draws = len(vin)
    weights = np.asarray(trim.bit_weight) + rng.standard_normal((draws, BITS)) * np.asarray(trim.bit_sigma)
    line_target = np.interp(vin, trim.line_vin, trim.line_target) if trim.line_vin else 0.0
    line_sys = np.interp(vin, trim.line_vin, trim.line_sys) if trim.line_vin else 0.0

    target = trim.target + line_target + trim.offset_sigma * rng.standard_normal(draws)
    code = search(target + trim.latch_shift, weights)
    v_os_res = dac_shift(code, weights) - target
    v_sys = trim.sys_mean + line_sys + trim.sys_sigma * rng.standard_normal(draws)
    d_div = trim.divider_mean + trim.divider_sigma * rng.standard_normal(draws)

    vout = GAIN * (1 + d_div) * (VREF + v_os_res + v_sys)
    return vout - VOUT, code


def yield_pct(errors, limit=SPEC_ERROR):
    errors = np.asarray(errors)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ModelError("no finite draws")
    return 100.0 * np.mean(np.abs(errors) <= limit)


# LOOP AND SUPPLY
@dataclass
class Loop:
    """Small-signal parameters of the regulator at one load."""

    ota_gain: float        # OTA gain from vfb to the pass gate, V/V
    ota_pole_hz: float     # OTA output pole with the pass gate on it
    supply_low: float      # share of vin at the pass gate at low frequency
    supply_high: float     # same, above the OTA pole (gate capacitance to vin)
    gm: float              # pass device
    gds: float
    feedback: float        # divider ratio vfb / vout
    g_divider: float       # divider conductance
    g_load: float          # load conductance (0 for a current sink)
    c_out: float
    esr: float

    def check(self):
        values = [self.ota_gain, self.ota_pole_hz, self.supply_low, self.supply_high, self.gm,
                  self.gds, self.feedback, self.g_divider, self.g_load, self.c_out, self.esr]
        if not all(math.isfinite(v) for v in values):
            raise ModelError("a loop parameter is not a finite number")
        if min(self.ota_gain, self.ota_pole_hz, self.gm, self.gds, self.feedback, self.c_out) <= 0:
            raise ModelError("gain, pole, gm, gds, feedback and capacitor must be positive")


def ota(loop, s):
    return loop.ota_gain / (1 + s / (2 * math.pi * loop.ota_pole_hz))


def gate_supply(loop, s):
    """Share of vin at the pass gate: the loads at low frequency, the gate capacitance above the pole."""
    wp = 2 * math.pi * loop.ota_pole_hz
    return (loop.supply_low + loop.supply_high * s / wp) / (1 + s / wp)


def output_admittance(loop, s):
    capacitor = s * loop.c_out / (1 + s * loop.c_out * loop.esr)
    return loop.g_load + loop.g_divider + loop.gds + capacitor


def loop_gain(loop, s):
    return loop.gm * loop.feedback * ota(loop, s) / output_admittance(loop, s)


def psrr_db(loop, freq):
    """Supply rejection, -20 log |vout / vin|.

    vout / vin = (gm (1 - k(s)) + gds) / (Y_out(s) + gm beta A(s))
    """
    loop.check()
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    through = loop.gm * (1 - gate_supply(loop, s)) + loop.gds
    ratio = through / (output_admittance(loop, s) + loop.gm * loop.feedback * ota(loop, s))
    return -20 * np.log10(np.abs(ratio))


def output_noise(loop, freq, input_density):
    """RMS output noise from the input-referred density of the core through the closed loop."""
    loop.check()
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(input_density, dtype=float)
    if freq.shape != density.shape or freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise ModelError("noise density needs rising frequencies, one value each")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ModelError("noise density must be finite and not negative")
    gain = loop_gain(loop, 2j * math.pi * freq)
    closed = np.abs(gain / (1 + gain)) / loop.feedback
    power = (density * closed) ** 2
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(freq))))
