import functools
import math
from concurrent.futures import ThreadPoolExecutor

import pytest

import measure_harness as harness
from measure_harness import MeasureError, two_pole_loop

BENCH_NAMES = ("startup", "trim", "iq", "core", "loop", "psrr", "dropout", "loadstep", "noise",
               "latch", "drift", "clamp", "level", "fall", "divider")
BOLTZMANN = 1.380649e-23
ROOM_K = 300.15


@functools.lru_cache(maxsize=None)
def measure(bench, case):
    return harness.measure(bench, case)


def case_names(table):
    return [row[0] for row in table]


def within(value, rel=0.01):
    return pytest.approx(value, rel=rel, abs=0)


# STARTUP

# case, settle_us, inrush_ma, vout_v, ready time in us
STARTUP = [
    # back above 1.188 V at 316 us, after the overshoot had ended at 138 us
    ("startup_late_dip", 316 - 10, 40.0, (1.202 + 1.206) / 2, 240 + 0.1 * 0.8 / 1.8),
    # back under 1.212 V at 361 us, after the dip had ended at 136 us
    ("startup_late_overshoot", 361 - 10, 40.0, (1.195 + 1.19) / 2, 180 + 0.1 * 0.8 / 1.8),
    # still outside at the last point, 520 us
    ("startup_unsettled", 520 - 10, 10.0, 1.17, 240 + 0.1 * 0.8 / 1.8),
]


@pytest.mark.parametrize("case, settle, inrush, vout, ready", STARTUP, ids=case_names(STARTUP))
def test_startup(case, settle, inrush, vout, ready):
    figures = measure("startup", case)
    # one 50 ns step of slack, as the last point outside the band comes just before the crossing
    assert figures["settle_us"] == pytest.approx(settle, abs=0.06)
    assert figures["inrush_ma"] == within(inrush)
    assert figures["vout_v"] == within(vout, 1e-4)
    assert 1e6 * figures["ready_time"] == within(ready, 1e-4)


def test_startup_ready_us_printed():
    assert measure("startup", "startup_late_dip")["ready_us"] == within(240.044)


def test_startup_band_follows_the_level():
    # at 1.0 V the band is 0.99 to 1.01 V, which the output leaves last at 200 us
    figures = measure("startup", "startup_1v0")
    assert figures["nominal_v"] == 1.0
    assert figures["settle_us"] == pytest.approx(200 - 10, abs=0.06)
    assert figures["vout_v"] == within(1.004, 1e-4)
    assert figures["inrush_ma"] == within(6.0)


# case, output at the ready edge, final output
READY_EDGE = [
    # below the final value at the edge
    ("startup_late_dip", 1.2, (1.202 + 1.206) / 2),
    # above the final value at the edge
    ("startup_late_overshoot", 1.2, (1.195 + 1.19) / 2),
    ("startup_unsettled", 1.17, 1.17),
]


@pytest.mark.parametrize("case, at_ready, final", READY_EDGE, ids=case_names(READY_EDGE))
def test_startup_ready_edge_error(case, at_ready, final):
    expected = 100 * abs(at_ready - final) / final
    assert measure("startup", case)["ready_error_pct"] == pytest.approx(expected, abs=1e-3)


# TRIM

# case, error_precal_mv, error_mv, error_signed_mv, trim_code, output at 1.0 V
TRIM = [
    ("trim_high", 1000 * (1.2123 - 1.2), 1000 * (1.2008 - 1.2), 1000 * (1.2008 - 1.2), 0b10110, 1.0033),
    ("trim_low", 1000 * (1.2 - 1.1862), 1000 * (1.2 - 1.1993), 1000 * (1.1993 - 1.2), 0b00011, 0.9955),
]


@pytest.mark.parametrize("case, error_precal, error, signed, code, vout_1v0", TRIM, ids=case_names(TRIM))
def test_trim(case, error_precal, error, signed, code, vout_1v0):
    figures = measure("trim", case)
    assert figures["error_precal_mv"] == within(error_precal)
    assert figures["error_mv"] == within(error)
    assert figures["error_signed_mv"] == within(signed)
    assert figures["trim_code"] == code
    assert figures["error_1v0_mv"] == within(1000 * abs(vout_1v0 - 1.0))
    assert figures["error_1v0_signed_mv"] == within(1000 * (vout_1v0 - 1.0))


# LEVEL CHANGES

def test_level_clean():
    figures = measure("level", "level_clean")
    assert figures["settle_up_us"] == pytest.approx(50 * 0.188 / 0.206, abs=0.06)
    assert figures["inrush_up_ma"] == within(6.0)
    assert figures["overshoot_up_pct"] == within(100 * 0.006 / 1.2)
    assert figures["ready_up_fall_us"] == within(2.5 + 0.1 / 1.8, 1e-3)
    assert figures["ready_up_us"] == within(110 + 0.1 * 0.8 / 1.8, 1e-4)
    assert figures["ready_after_settle_up_us"] == pytest.approx(110.044 - 45.631, abs=0.07)
    assert figures["ready_up_end_frac"] == within(1.0)
    assert figures["settle_down_us"] == pytest.approx(95.0, abs=0.06)
    assert figures["undershoot_down_pct"] == within(0.5)
    assert figures["ready_down_min_frac"] == within(1.0)


def test_level_early_ready():
    figures = measure("level", "level_early_ready")
    assert figures["settle_up_us"] == pytest.approx(200 * 0.188 / 0.199, abs=0.06)
    assert figures["inrush_up_ma"] == within(9.0)
    assert figures["overshoot_up_pct"] == within(100 * -0.001 / 1.2)
    assert figures["ready_after_settle_up_us"] == pytest.approx(80.044 - 200 * 0.188 / 0.199, abs=0.07)
    assert figures["settle_down_us"] == pytest.approx(60.0, abs=0.06)
    assert figures["undershoot_down_pct"] == within(2.0)
    assert figures["ready_down_min_frac"] == pytest.approx(0, abs=1e-6)


def test_level_without_output_fails():
    with pytest.raises(MeasureError):
        measure("level", "level_no_output")


# LIGHT-LOAD FALL

# case, fall_ms, resting level
FALL = [
    ("fall_linear", 17.0 * 0.178 / 0.188, 1.012),
    ("fall_low_rest", 10.0 * 0.185 / 0.195, 1.005),
]


@pytest.mark.parametrize("case, fall, rest", FALL, ids=case_names(FALL))
def test_fall(case, fall, rest):
    figures = measure("fall", case)
    assert figures["fall_ms"] == within(fall, 1e-3)
    assert figures["vout_end"] == within(rest, 1e-5)
    assert figures["vout_before"] == within(1.2, 1e-5)


def test_fall_that_never_comes_fails():
    with pytest.raises(MeasureError):
        measure("fall", "fall_none")


# DIVIDER

# case, ratio at lvl low, ratio at lvl high, current at 1.2 V in uA
DIVIDER = [
    ("divider_low_tap_first", 0.6, 0.9, 2.0),
    ("divider_high_tap_first", 0.9, 0.6, 3.0),
]


@pytest.mark.parametrize("case, low, high, current", DIVIDER, ids=case_names(DIVIDER))
def test_divider(case, low, high, current):
    figures = measure("divider", case)
    assert figures["ratio_1v2"] == within(low, 1e-6)
    assert figures["ratio_1v0"] == within(high, 1e-6)
    assert figures["current_ua"] == within(current, 1e-6)


def test_divider_garbled_feedback_fails():
    with pytest.raises(MeasureError):
        measure("divider", "divider_garbled")


# QUIESCENT CURRENT

# case, iq_ua late, iq_ua early, ready_us
IQ = [
    ("iq_rising", (31 + 2 * 33 + 31) / 4, (30 + 31) / 2, 300 + 0.1 * 0.8 / 1.8),
    ("iq_falling", (39 + 35) / 2, (41 + 39) / 2, 420 + 0.1 * 0.8 / 1.8),
]


@pytest.mark.parametrize("case, late, early, ready", IQ, ids=case_names(IQ))
def test_iq(case, late, early, ready):
    figures = measure("iq", case)
    assert figures["iq_ua"] == within(late)
    assert figures["ready_us"] == within(ready, 1e-4)


@pytest.mark.parametrize("case, late, early, ready", IQ, ids=case_names(IQ))
def test_iq_drift_sign(case, late, early, ready):
    assert measure("iq", case)["iq_drift_ua"] == within(late - early)


# CORE

def one_pole_db(gain, pole_hz, frequency):
    return 20 * math.log10(gain) - 10 * math.log10(1 + (frequency / pole_hz) ** 2)


# case, offset_mv, span_down_mv, span_up_mv, OTA gain, OTA pole in Hz
CORE = [
    ("core_positive", 2.5, 17.0, 15 * 1.0, 3162.2777, 1e3),
    ("core_negative", -3.5, 12.0, 15 * 0.9, 316.22777, 5.0),
]


@pytest.mark.parametrize("case, offset, span_down, span_up, gain, pole", CORE, ids=case_names(CORE))
def test_core(case, offset, span_down, span_up, gain, pole):
    figures = measure("core", case)
    assert figures["offset_mv"] == within(offset)
    assert figures["gain_db"] == within(one_pole_db(gain, pole, 10), 1e-4)
    assert figures["span_down_mv"] == within(span_down)
    assert figures["span_up_mv"] == within(span_up)


# LOOP

def corner_hz(pole_hz):
    """Where a one-pole response is 3 dB under its value at 1 Hz."""
    target = 1 + (1 / pole_hz) ** 2
    return pole_hz * math.sqrt(target * 10 ** 0.3 - 1)


# case, second loop pole in Hz, OTA pole in Hz
LOOP = [
    ("loop_high_margin", 1e6, 2e3),
    ("loop_low_margin", 2e4, 300.0),
]


@pytest.mark.parametrize("case, pole2, ota_pole", LOOP, ids=case_names(LOOP))
def test_loop(case, pole2, ota_pole):
    figures = measure("loop", case)
    ugf, margin = two_pole_loop(1000, 100, pole2)
    assert figures["ugf_hz"] == within(ugf)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["ota_pole_hz"] == within(corner_hz(ota_pole))
    assert figures["pole_ratio"] == within(corner_hz(ota_pole) / ugf)


def test_loop_margins_apart():
    assert two_pole_loop(1000, 100, 1e6)[1] == pytest.approx(84.4, abs=0.1)
    assert two_pole_loop(1000, 100, 2e4)[1] == pytest.approx(25.3, abs=0.1)


# SUPPLY REJECTION

# case, frequency of the worst point; either way the worst gain is 0.02
PSRR = [
    ("psrr_low_bump_worse", 1e3),
    ("psrr_high_bump_worse", 1e6),
]


@pytest.mark.parametrize("case, worst_hz", PSRR, ids=case_names(PSRR))
def test_psrr(case, worst_hz):
    figures = measure("psrr", case)
    assert figures["psrr_min_db"] == pytest.approx(-20 * math.log10(0.02), abs=0.05)
    assert figures["psrr_min_hz"] == within(worst_hz)


# DROPOUT

DROPOUT = [
    ("dropout_150mv", 150.0),
    ("dropout_260mv", 260.0),
    # 1.2 - 0.3 (1.5 - vin)^2 = 0.99 * 1.2 at vin = 1.5 - sqrt(0.012 / 0.3)
    ("dropout_soft_knee", 1000 * (1.5 - math.sqrt(0.012 / 0.3) - 0.99 * 1.2)),
]


@pytest.mark.parametrize("case, dropout", DROPOUT, ids=case_names(DROPOUT))
def test_dropout(case, dropout):
    assert measure("dropout", case)["dropout_mv"] == within(dropout)


def test_dropout_output_never_falls():
    with pytest.raises(MeasureError):
        measure("dropout", "dropout_flat")["dropout_mv"]


# LOAD STEP

SOURCE_OHM = 5


def behind_source(volts, amps):
    return volts - SOURCE_OHM * amps


# case, output at 10 uA, lowest point after the step, output at 2 mA, output at 1 mA, time of
# the lowest point
LOADSTEP = [
    ("loadstep_undershoot", behind_source(1.202, 10e-6), behind_source(1.153, 2e-3),
     behind_source((1.196 + 1.194) / 2, 2e-3), behind_source(1.2, 1e-3), 21e-6),
    ("loadstep_late_dip", behind_source(1.205, 10e-6), behind_source(1.16, 2e-3),
     behind_source(1.2, 2e-3), behind_source(1.207, 1e-3), 60e-6),
]


@pytest.mark.parametrize("case, light, low, heavy, mid, low_time", LOADSTEP,
                         ids=case_names(LOADSTEP))
def test_loadstep(case, light, low, heavy, mid, low_time):
    figures = measure("loadstep", case)
    assert figures["vout_light"] == pytest.approx(light, abs=1e-5)
    assert figures["vout_heavy"] == pytest.approx(heavy, abs=1e-5)
    assert figures["vout_mid"] == pytest.approx(mid, abs=1e-5)
    assert figures["undershoot_mv"] == within(1000 * (light - low))
    assert figures["shift_mv"] == within(1000 * (light - heavy))
    assert figures["t_low"] == within(low_time)


@pytest.mark.parametrize("case", ["loadstep_no_output", "loadstep_garbled"])
def test_loadstep_bad_input_fails(case):
    with pytest.raises(MeasureError):
        harness.measure("loadstep", case)


# NOISE

# case, resistance seen from the output
NOISE = [
    ("noise_500k", 500e3),
    ("noise_125k", 125e3),
]


@pytest.mark.parametrize("case, resistance", NOISE, ids=case_names(NOISE))
def test_noise(case, resistance):
    density = 4 * BOLTZMANN * ROOM_K * resistance
    expected = 1e6 * math.sqrt(density * (100e3 - 10))
    assert measure("noise", case)["noise_uvrms"] == within(expected, 0.02)


# LATCH

LATCH_CASES = ("latch_positive", "latch_negative", "latch_clipped",
               "latch_clipped_low_common_mode")
CLIPPED_CASES = ("latch_clipped", "latch_clipped_low_common_mode")

# offset figure and the input common mode of its search, in V
LATCH_FIGURES = {
    "offset_mv": 1.0,
    "offset_cm0p7_mv": 0.7,
    "offset_cm1p3_mv": 1.3,
    "offset_cm0p5_mv": 0.5,
    "offset_ota_source_mv": 1.0,
}


@pytest.fixture(scope="module")
def latch():
    # The whole-bench runs take most of this file's time, so they share the two cores.
    def run(case):
        try:
            return harness.run_bench("latch", case)
        except MeasureError as error:
            return error

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip(LATCH_CASES, pool.map(run, LATCH_CASES)))


def latch_figures(latch, case):
    result = latch[case]
    if isinstance(result, MeasureError):
        raise result
    return result


# case, offset_mv at 1 V common mode, its slope in mV/V of common mode, hysteresis as the
# width of the band in mV
LATCH = [
    ("latch_positive", 7.3, 5.0, 2.0),
    ("latch_negative", -11.6, -8.0, 1.0),
]


@pytest.mark.parametrize("case, offset, slope, band", LATCH, ids=case_names(LATCH))
@pytest.mark.parametrize("name", LATCH_FIGURES)
def test_latch_offset(latch, case, offset, slope, band, name):
    planted = offset + slope * (LATCH_FIGURES[name] - 1.0)
    # The search stops at a 0.125 mV window, so its midpoint is within 0.0625 mV.
    assert latch_figures(latch, case)[name] == pytest.approx(planted, abs=0.07)


@pytest.mark.parametrize("case, offset, slope, band", LATCH, ids=case_names(LATCH))
def test_latch_planted_offsets_apart(case, offset, slope, band):
    # The common modes of a case get offsets that differ from each other and from zero, so a
    # figure taken from another search, halved or doubled, or with its sign swapped, fails.
    planted = [offset + slope * (cm - 1.0) for cm in sorted(set(LATCH_FIGURES.values()))]
    assert all(abs(value) > 1 for value in planted)
    assert all(abs(a - b) > 0.5 for i, a in enumerate(planted) for b in planted[i + 1:])


@pytest.mark.parametrize("case, offset, slope, band", LATCH, ids=case_names(LATCH))
def test_latch_hysteresis(latch, case, offset, slope, band):
    assert latch_figures(latch, case)["hysteresis_mv"] == pytest.approx(band, abs=0.14)


@pytest.mark.parametrize("case", CLIPPED_CASES)
def test_latch_clipped_search_fails(latch, case):
    error = latch[case]
    assert isinstance(error, MeasureError)
    assert "error: an offset search ended at the edge of its window" in error.lines
    figures = harness.parse(error.output)
    assert not any(name in figures for name in LATCH_FIGURES)


# TRIM DRIFT

# case, code_cold, code_hot, balance codes at -40 C and 85 C; the output moves 1 mV a code
DRIFT = [
    ("drift_cold_to_hot", 10, 14, 10.3, 14.6),
    ("drift_hot_to_cold", 20, 17, 20.8, 17.1),
]


@pytest.mark.parametrize("case, code_cold, code_hot, balance_cold, balance_hot", DRIFT,
                         ids=case_names(DRIFT))
def test_drift(case, code_cold, code_hot, balance_cold, balance_hot):
    figures = measure("drift", case)
    assert figures["code_cold"] == code_cold
    assert figures["code_hot"] == code_hot
    assert figures["same_cold_mv"] == within(abs(code_cold - balance_cold))
    assert figures["same_hot_mv"] == within(abs(code_hot - balance_hot))
    assert figures["drift_cold_to_hot_mv"] == within(abs(code_cold - balance_hot))
    assert figures["drift_hot_to_cold_mv"] == within(abs(code_hot - balance_cold))
    assert figures["drift_error_mv"] == within(max(abs(code_cold - balance_hot),
                                                   abs(code_hot - balance_cold)))


# case, code range at -40 C and at 85 C in mV; 31 codes of 1 mV at -40 C
CODE_RANGE = [
    ("drift_cold_to_hot", 31.0, 31.0),
    ("drift_growing_step", 31.0, 31.0 * 1.3),
    ("drift_shrinking_step", 31.0, 31.0 * 0.9),
]


@pytest.mark.parametrize("case, cold, hot", CODE_RANGE, ids=case_names(CODE_RANGE))
def test_drift_code_range(case, cold, hot):
    figures = measure("drift", case)
    assert figures["code_range_cold_mv"] == within(cold)
    assert figures["code_range_hot_mv"] == within(hot)
    assert figures["code_value_change_pct"] == pytest.approx(100 * (hot / cold - 1), abs=0.1)


def test_drift_without_temperature_fails():
    with pytest.raises(MeasureError, match="did not move with the temperature"):
        harness.measure("drift", "drift_no_temperature")


# CURRENT CLAMP

# case, clamp_min_ma, clamp_max_ma, limit_clamped_v (least over the sweep), limit_free_v (the
# free point, where each case holds vout at 1.2 V)
CLAMP = [
    ("clamp_sag", 6.0, 7.5, 1.8 - 0.1 * 1.2, 0.01 + 0.02 * 1.2),
    ("clamp_rise", 5.6, 7.9, 1.5, 0.05 - 0.03 * 1.2),
    # extremes inside the sweep, at 0.6 V
    ("clamp_mid_peak", 6.0, 6 + 4 * 0.6 * 0.6, 1.0, 0.3 - 0.5 * 0.6 * 0.6),
]


@pytest.mark.parametrize("case, low, high, clamped, free", CLAMP, ids=case_names(CLAMP))
def test_clamp(case, low, high, clamped, free):
    figures = measure("clamp", case)
    assert figures["clamp_min_ma"] == within(low, 1e-4)
    assert figures["clamp_max_ma"] == within(high, 1e-4)
    assert figures["limit_clamped_v"] == within(clamped, 1e-4)
    assert figures["limit_free_v"] == within(free, 1e-4)


@pytest.mark.parametrize("case", ["clamp_no_free", "clamp_garbled"])
def test_clamp_bad_input_fails(case):
    with pytest.raises(MeasureError):
        harness.measure("clamp", case)


# HARNESS

@pytest.mark.parametrize("bench", BENCH_NAMES)
def test_each_bench_has_one_control_block(bench):
    block = harness.control_block(bench).splitlines()
    assert block[0].strip() == ".control" and block[-1].strip() == ".endc"
    assert not any(line.strip() in (".control", ".endc") for line in block[1:-1])


def test_parse_print_and_meas_lines():
    output = ("inrush_ma = 2.500000e+01\n"
              "vout_v              =  1.204005e+00 from=  5.100000e-04 to=  5.200000e-04\n"
              "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
              "offset_mv = -3.500000e+00\n")
    figures = harness.parse(output)
    assert dict(figures) == {"inrush_ma": 25.0, "vout_v": 1.204005, "offset_mv": -3.5}


def test_parse_missing_and_garbled_figures():
    figures = harness.parse("gain_db = nan\nspan_up_mv = -inf\n")
    with pytest.raises(MeasureError, match="not printed"):
        figures["offset_mv"]
    with pytest.raises(MeasureError, match="nan"):
        figures["gain_db"]
    with pytest.raises(MeasureError, match="inf"):
        figures["span_up_mv"]


def test_error_lines():
    assert harness.errors("error_mv = 8.0e-01\nerror_precal_mv = 1.2e+01\n") == []
    for line in ("Error: measure  vin_edge  when(WHEN) : out of interval",
                 "error: an offset search ended at the edge of its window",
                 "Warning: no such vector vout",
                 "Warning from checkvalid: vector vout is not available or has zero length.",
                 "Warning: 'rload vin' is not a valid resistor instance line, ignored!",
                 " meas tran bad when v(vout)=5 failed!",
                 "Error: RHS \"bad*2\" invalid"):
        assert harness.errors("vout_v = 1.2\n" + line + "\n") == [line.strip()]


def test_case_without_the_bench_nodes_fails():
    with pytest.raises(MeasureError):
        measure("startup", "trim_high")


def test_missing_case_or_bench_fails():
    with pytest.raises(MeasureError, match="no case deck"):
        harness.measure("startup", "startup_nokit")
    with pytest.raises(MeasureError, match="no bench"):
        harness.measure("nokit", "startup_late_dip")


def test_garbled_deck_fails():
    deck = "garbled\nVsupply vin 0 1.8\nRload vin\n.control\nop\nprint v(vout)\n.endc\n.end\n"
    with pytest.raises(MeasureError):
        harness.run_deck(deck)


def test_missing_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasureError, match="did not run"):
        harness.run_deck("empty\n.end\n")
