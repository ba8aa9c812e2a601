"""Behavioural model of ODILA: output after calibration, supply rejection and output noise."""

import math
from dataclasses import dataclass, field

import numpy as np

BITS = 5
CODES = 1 << BITS
VREF = 0.8
UNITS = 15                          # divider units from vout to ground
LEVELS = ("1v2", "1v0")             # lvl low, lvl high
TAP = {"1v2": 10, "1v0": 12}        # units below each level's tap
GAIN = {level: UNITS / TAP[level] for level in LEVELS}
VOUT = {level: GAIN[level] * VREF for level in LEVELS}
SPEC_ERROR = 10e-3                  # calibrated output error, V


class ModelError(Exception):
    pass


@dataclass
class Level:
    """Terms of one output level, referred to the OTA input in volts."""

    divider_mean: float         # ratio error of the level's tap
    divider_sigma: float
    sys_mean: float             # run-state error at the exact crossing
    sys_sigma: float            # its spread (pass device against the OTA loads)
    line_sys: list = field(default_factory=list)      # nominal run-state error against VIN

    def values(self):
        return [self.divider_mean, self.divider_sigma, self.sys_mean, self.sys_sigma] + list(self.line_sys)


@dataclass
class Trim:
    """Offset, trim DAC and search, all referred to the OTA input in volts. Calibration
    compares the OTA with vref on both inputs, so one code serves both levels, and only the
    divider and the run state belong to a level."""

    bit_weight: list            # mean run-state shift of each bit, LSB first
    bit_sigma: list             # mismatch spread of each bit's shift
    offset_sigma: float         # spread of the offset that calibration sees
    target: float               # DAC shift that cancels the offset of a nominal part
    latch_shift: float          # latch trip point over the OTA gain, as a DAC shift
    levels: dict                # Level of each output level
    line_vin: list = field(default_factory=list)      # VIN points of the line terms
    line_target: list = field(default_factory=list)   # nominal target shift against VIN

    def check(self):
        if len(self.bit_weight) != BITS or len(self.bit_sigma) != BITS:
            raise ModelError(f"need {BITS} bit weights and spreads")
        if sorted(self.levels) != sorted(LEVELS):
            raise ModelError("need the terms of exactly the levels " + ", ".join(LEVELS))
        values = list(self.bit_weight) + list(self.bit_sigma) + [
            self.offset_sigma, self.target, self.latch_shift] + list(self.line_target)
        for level in self.levels.values():
            values += level.values()
        if not all(math.isfinite(v) for v in values):
            raise ModelError("a trim parameter is not a finite number")
        spreads = [self.offset_sigma] + list(self.bit_sigma)
        spreads += [term for level in self.levels.values() for term in (level.sys_sigma, level.divider_sigma)]
        if min(spreads) < 0:
            raise ModelError("a spread is negative")
        if not all(w > 0 for w in self.bit_weight):
            raise ModelError("the DAC shift must rise with every bit")
        lengths = {len(self.line_vin), len(self.line_target)} | {len(level.line_sys) for level in self.levels.values()}
        if len(lengths) != 1:
            raise ModelError("line terms need one value at each VIN point, at each level")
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


def output_error(gain, d_div, v_os_res, v_sys):
    """VOUT - G VREF, with VOUT = G (1 + d_div)(VREF + V_os,res + V_sys)."""
    return gain * (1 + d_div) * (VREF + v_os_res + v_sys) - gain * VREF


def calibrated_error(trim, vin, rng):
    """Output error after calibration of one draw at each VIN, in volts, at each level with
    the code that the draw's one calibration found. Errors are keyed by level."""
    trim.check()
    draws = len(vin)
    weights = np.asarray(trim.bit_weight) + rng.standard_normal((draws, BITS)) * np.asarray(trim.bit_sigma)
    line_target = np.interp(vin, trim.line_vin, trim.line_target) if trim.line_vin else 0.0

    target = trim.target + line_target + trim.offset_sigma * rng.standard_normal(draws)
    code = search(target + trim.latch_shift, weights)
    v_os_res = dac_shift(code, weights) - target

    errors = {}
    for name in LEVELS:
        level = trim.levels[name]
        line_sys = np.interp(vin, trim.line_vin, level.line_sys) if trim.line_vin else 0.0
        v_sys = level.sys_mean + line_sys + level.sys_sigma * rng.standard_normal(draws)
        d_div = level.divider_mean + level.divider_sigma * rng.standard_normal(draws)
        errors[name] = output_error(GAIN[name], d_div, v_os_res, v_sys)
    return errors, code


def finite_draws(errors):
    errors = np.asarray(errors)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ModelError("no finite draws")
    return errors


def yield_pct(errors, limit=SPEC_ERROR):
    return 100.0 * np.mean(np.abs(finite_draws(errors)) <= limit)


def worst_error(errors):
    """Largest magnitude of the output errors."""
    return float(np.max(np.abs(finite_draws(errors))))


def level_figures(errors, limit=SPEC_ERROR):
    """Yield and worst error of each level's draws, keyed by level."""
    missing = [level for level in LEVELS if level not in errors]
    if missing:
        raise ModelError("no draws at " + ", ".join(missing))
    return {level: (yield_pct(errors[level], limit), worst_error(errors[level])) for level in LEVELS}


# TEMPERATURE DRIFT
ENDS = ("cold", "hot")


@dataclass
class End:
    """Nominal trim terms at one temperature end, referred to the OTA input in volts."""

    temp: float
    bit_weight: list            # nominal run-state shift of each bit, LSB first
    target: float               # nominal DAC shift that cancels the offset
    latch_shift: float
    sys_mean: float             # mean run-state error at the exact crossing

    def check(self):
        if len(self.bit_weight) != BITS:
            raise ModelError(f"need {BITS} bit weights at each temperature end")
        values = list(self.bit_weight) + [self.temp, self.target, self.latch_shift, self.sys_mean]
        if not all(math.isfinite(v) for v in values):
            raise ModelError("a temperature-end parameter is not a finite number")
        if not all(w > 0 for w in self.bit_weight):
            raise ModelError("the DAC shift must rise with every bit at each temperature end")


@dataclass
class Drift:
    """Trim terms at both temperature ends, at 1.2 V. A draw's relative bit mismatch, its deviation
    from the nominal target and from the mean run-state error at the hot end follow those at the cold end."""

    cold: End
    hot: End
    bit_spread: list            # relative spread of each bit's weight at the cold end
    bit_track: float            # hot relative bit mismatch per cold one
    bit_drift_share: float      # spread of the hot one about that, in shares of bit_spread
    offset_sigma: float         # spread of the cold target
    target_track: float         # hot target deviation per cold one
    target_drift_sigma: float   # spread of the hot target about that
    sys_sigma: float            # spread of the cold run-state error
    sys_track: float
    sys_drift_sigma: float
    divider_mean: float
    divider_sigma: float

    def check(self):
        self.cold.check()
        self.hot.check()
        if self.cold.temp >= self.hot.temp:
            raise ModelError("the cold end must lie below the hot end")
        if len(self.bit_spread) != BITS:
            raise ModelError(f"need {BITS} bit spreads")
        spreads = list(self.bit_spread) + [self.bit_drift_share, self.offset_sigma, self.target_drift_sigma,
                                           self.sys_sigma, self.sys_drift_sigma, self.divider_sigma]
        values = spreads + [self.bit_track, self.target_track, self.sys_track, self.divider_mean]
        if not all(math.isfinite(v) for v in values):
            raise ModelError("a drift parameter is not a finite number")
        if min(spreads) < 0:
            raise ModelError("a spread is negative")


def drift_error(drift, draws, rng):
    """Output error of each draw calibrated at one end and run at either end with the code held.

    Errors are keyed by (calibration end, run end), codes by calibration end. The draws take
    the generator's numbers in the order calibrated_error does, so that the cold end of a
    drift set with the cold terms of a Trim gives the same parts at 1.2 V.
    """
    drift.check()
    ends = {"cold": drift.cold, "hot": drift.hot}
    spread = np.asarray(drift.bit_spread)
    bits = rng.standard_normal((draws, BITS)) * spread
    offset = drift.offset_sigma * rng.standard_normal(draws)
    sys = drift.sys_sigma * rng.standard_normal(draws)
    d_div = drift.divider_mean + drift.divider_sigma * rng.standard_normal(draws)

    relative = {"cold": bits,
                "hot": drift.bit_track * bits + drift.bit_drift_share * spread * rng.standard_normal((draws, BITS))}
    weights = {end: np.asarray(ends[end].bit_weight) * (1 + relative[end]) for end in ENDS}
    target = {"cold": drift.cold.target + offset,
              "hot": drift.hot.target + drift.target_track * offset
              + drift.target_drift_sigma * rng.standard_normal(draws)}
    v_sys = {"cold": drift.cold.sys_mean + sys,
             "hot": drift.hot.sys_mean + drift.sys_track * sys
             + drift.sys_drift_sigma * rng.standard_normal(draws)}

    errors, codes = {}, {}
    for cal in ENDS:
        codes[cal] = search(target[cal] + ends[cal].latch_shift, weights[cal])
        for run in ENDS:
            v_os_res = dac_shift(codes[cal], weights[run]) - target[run]
            errors[cal, run] = output_error(GAIN["1v2"], d_div, v_os_res, v_sys[run])
    return errors, codes


def drift_yield_pct(errors, limit=SPEC_ERROR):
    """Yield of the worse direction, and the yield of each, calibrated at one end and run at the other."""
    directions = (("cold", "hot"), ("hot", "cold"))
    missing = [pair for pair in directions if pair not in errors]
    if missing:
        raise ModelError("no draws for " + ", ".join(f"{cal} to {run}" for cal, run in missing))
    shares = {pair: yield_pct(errors[pair], limit) for pair in directions}
    return min(shares.values()), shares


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
