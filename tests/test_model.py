import importlib.util
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "model"))

import odila_model as model  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model" / "run.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

STEP = 1e-3
BINARY = [STEP * (1 << bit) for bit in range(model.BITS)]
BINARY_142 = [1.42e-3 * (1 << bit) for bit in range(model.BITS)]


GAIN = model.GAIN["1v2"]


def level(**changes):
    values = dict(divider_mean=0.0, divider_sigma=0.0, sys_mean=0.0, sys_sigma=0.0)
    values.update(changes)
    return model.Level(**values)


def trim(low=None, high=None, **changes):
    """Trim terms with the 1.2 V level's terms in low and the 1.0 V level's in high."""
    values = dict(bit_weight=list(BINARY), bit_sigma=[0.0] * model.BITS, offset_sigma=0.0,
                  target=16 * STEP, latch_shift=0.0,
                  levels={"1v2": level(**(low or {})), "1v0": level(**(high or {}))})
    values.update(changes)
    return model.Trim(**values)


# SEARCH
def test_search_lands_on_the_code_below_the_target():
    weights = BINARY
    targets = np.array([0.2, 5.3, 5.99, 16.0, 30.7]) * STEP
    assert list(model.search(targets, weights)) == [0, 5, 5, 16, 30]


def test_search_clips_at_both_ends():
    assert list(model.search(np.array([-3.0, 40.0]) * STEP, BINARY)) == [0, 31]


def test_search_follows_a_doubled_step():
    assert list(model.search(np.array([5.3]) * STEP, [2 * w for w in BINARY])) == [2]


def test_dac_shift_adds_set_bits():
    weights = [1.0, 2.1, 3.9, 8.2, 15.8]
    assert model.dac_shift(0b10101, weights) == pytest.approx(1.0 + 3.9 + 15.8)
    assert model.dac_shift(0b01010, weights) == pytest.approx(2.1 + 8.2)


# CALIBRATED OUTPUT
def test_no_mismatch_gives_exactly_the_nominal_output():
    rng = np.random.default_rng(1)
    errors, codes = model.calibrated_error(trim(), np.full(10, 1.8), rng)
    for name in model.LEVELS:
        assert np.all(errors[name] == 0.0)
    assert np.all(codes == 16)


def test_residual_stays_within_one_step_below_the_target():
    rng = np.random.default_rng(2)
    errors, codes = model.calibrated_error(trim(offset_sigma=3 * STEP), np.full(20000, 1.8), rng)
    inside = (codes > 0) & (codes < 31)
    residual = errors["1v2"][inside] / GAIN
    assert residual.min() > -STEP - 1e-12
    assert residual.max() <= 1e-12
    assert residual.mean() == pytest.approx(-STEP / 2, abs=0.02 * STEP)


def test_offset_beyond_the_span_gives_the_analytic_yield():
    # Only draws whose target lies more than 6.67 mV past either end of the 0 to 31 mV span
    # fail, so the yield is 1 - 2 Phi(-22.17 / 10).
    rng = np.random.default_rng(3)
    sigma = 10 * STEP
    errors, _ = model.calibrated_error(trim(offset_sigma=sigma, target=15.5 * STEP), np.full(200000, 1.8), rng)
    edge = model.SPEC_ERROR / GAIN
    tail = 0.5 * math.erfc((15.5 * STEP + edge) / sigma / math.sqrt(2))
    assert model.yield_pct(errors["1v2"]) == pytest.approx(100 * (1 - 2 * tail), abs=0.15)


def test_divider_and_systematic_terms_scale_the_output():
    rng = np.random.default_rng(4)
    errors, _ = model.calibrated_error(trim(low=dict(divider_mean=0.01, sys_mean=2e-3)), np.full(5, 1.8), rng)
    expected = GAIN * 1.01 * (model.VREF + 2e-3) - model.VOUT["1v2"]
    assert errors["1v2"] == pytest.approx(np.full(5, expected), rel=1e-9)


def test_latch_shift_moves_the_decisions_not_the_residual():
    rng = np.random.default_rng(5)
    _, codes = model.calibrated_error(trim(target=16.4 * STEP, latch_shift=0.8 * STEP), np.full(3, 1.8), rng)
    assert np.all(codes == 17)
    _, codes = model.calibrated_error(trim(target=16.4 * STEP, latch_shift=-0.8 * STEP), np.full(3, 1.8), rng)
    assert np.all(codes == 15)


def test_line_terms_follow_vin():
    rng = np.random.default_rng(6)
    terms = trim(low=dict(line_sys=[-1e-3, 1e-3]), high=dict(line_sys=[0.0, 0.0]),
                 line_vin=[1.62, 1.98], line_target=[0.0, 0.0])
    errors, _ = model.calibrated_error(terms, np.array([1.62, 1.8, 1.98]), rng)
    assert errors["1v2"] == pytest.approx(GAIN * np.array([-1e-3, 0.0, 1e-3]), abs=1e-12)


def test_yield_counts_the_limit_as_inside():
    assert model.yield_pct([0.0, 0.01, -0.01, 0.0101]) == pytest.approx(75.0)


@pytest.mark.parametrize("change", [
    {"bit_weight": BINARY[:4]},
    {"offset_sigma": -1e-3},
    {"low": {"sys_mean": float("nan")}},
    {"bit_weight": [STEP, -2 * STEP, 4 * STEP, 8 * STEP, 16 * STEP]},
    {"line_vin": [1.98, 1.62], "line_target": [0, 0], "low": {"line_sys": [0, 0]}, "high": {"line_sys": [0, 0]}},
])
def test_bad_trim_parameters_fail(change):
    with pytest.raises(model.ModelError):
        model.calibrated_error(trim(**change), np.full(3, 1.8), np.random.default_rng(7))


def test_yield_of_no_draws_fails():
    with pytest.raises(model.ModelError):
        model.yield_pct([])


# TWO LEVELS
def test_gains_come_from_the_taps():
    assert model.GAIN == {"1v2": 1.5, "1v0": 1.25}
    assert model.VOUT["1v2"] == pytest.approx(1.2, abs=1e-15)
    assert model.VOUT["1v0"] == pytest.approx(1.0, abs=1e-15)


def test_divider_error_at_1v0_moves_that_level_alone():
    # +0.1 % on the 1.0 V tap is 1.25 x 0.8 V x 0.001 = +1.0 mV at the output
    errors, _ = model.calibrated_error(trim(high=dict(divider_mean=1e-3)), np.full(4, 1.8), np.random.default_rng(21))
    assert errors["1v0"] == pytest.approx(np.full(4, 1.0e-3), abs=1e-12)
    assert np.all(errors["1v2"] == 0.0)


def test_divider_error_at_1v2_moves_that_level_alone():
    errors, _ = model.calibrated_error(trim(low=dict(divider_mean=1e-3)), np.full(4, 1.8), np.random.default_rng(22))
    assert errors["1v2"] == pytest.approx(np.full(4, 1.2e-3), abs=1e-12)
    assert np.all(errors["1v0"] == 0.0)


def test_run_state_error_at_1v0_scales_by_its_gain():
    errors, _ = model.calibrated_error(trim(high=dict(sys_mean=1e-3)), np.full(3, 1.8), np.random.default_rng(23))
    assert errors["1v0"] == pytest.approx(np.full(3, 1.25e-3), abs=1e-12)


def test_one_calibration_serves_both_levels():
    # 16.4 mV lands on code 16 and leaves -0.4 mV at the input, -0.6 mV at 1.2 V and -0.5 mV at 1.0 V
    errors, codes = model.calibrated_error(trim(target=16.4 * STEP), np.full(3, 1.8), np.random.default_rng(24))
    assert np.all(codes == 16)
    assert errors["1v2"] == pytest.approx(np.full(3, -0.6e-3), abs=1e-12)
    assert errors["1v0"] == pytest.approx(np.full(3, -0.5e-3), abs=1e-12)


def test_line_terms_of_each_level_follow_vin():
    terms = trim(low=dict(line_sys=[0.0, 0.0]), high=dict(line_sys=[-2e-3, 2e-3]),
                 line_vin=[1.62, 1.98], line_target=[0.0, 0.0])
    errors, _ = model.calibrated_error(terms, np.array([1.62, 1.8, 1.98]), np.random.default_rng(25))
    assert errors["1v0"] == pytest.approx(1.25 * np.array([-2e-3, 0.0, 2e-3]), abs=1e-12)
    assert errors["1v2"] == pytest.approx(np.zeros(3), abs=1e-12)


def test_1v2_draws_take_the_generator_numbers_first():
    # the 1.2 V draws do not depend on the 1.0 V terms
    spread = dict(offset_sigma=4 * STEP, bit_sigma=[0.05 * w for w in BINARY])
    plain = trim(low=dict(sys_sigma=0.5e-3, divider_sigma=2e-3), **spread)
    other = trim(low=dict(sys_sigma=0.5e-3, divider_sigma=2e-3), high=dict(sys_sigma=3e-3, divider_mean=0.01), **spread)
    first, _ = model.calibrated_error(plain, np.full(500, 1.8), np.random.default_rng(26))
    second, _ = model.calibrated_error(other, np.full(500, 1.8), np.random.default_rng(26))
    assert np.array_equal(first["1v2"], second["1v2"])
    assert not np.array_equal(first["1v0"], second["1v0"])


def test_level_figures_keep_each_level_in_either_order():
    good, bad = np.zeros(4), np.array([0.0, 0.0, -0.02, 0.001])
    for low, high in ((good, bad), (bad, good)):
        for errors in ({"1v2": low, "1v0": high}, {"1v0": high, "1v2": low}):
            figures = model.level_figures(errors)
            assert figures["1v2"] == pytest.approx((model.yield_pct(low), model.worst_error(low)))
            assert figures["1v0"] == pytest.approx((model.yield_pct(high), model.worst_error(high)))
    assert model.level_figures({"1v2": good, "1v0": bad})["1v0"] == pytest.approx((75.0, 0.02))


def test_worst_error_is_the_largest_magnitude_in_either_order():
    assert model.worst_error([-4e-3, 1e-3, 2e-3]) == pytest.approx(4e-3)
    assert model.worst_error([2e-3, 1e-3, -4e-3]) == pytest.approx(4e-3)
    assert model.worst_error([4e-3, -1e-3]) == pytest.approx(4e-3)
    assert model.worst_error([-1e-3, 4e-3]) == pytest.approx(4e-3)


@pytest.mark.parametrize("errors", [
    {"1v2": np.zeros(3)},
    {"1v0": np.zeros(3)},
    {"1v2": np.zeros(3), "1v0": np.array([0.0, float("nan")])},
    {"1v2": np.array([]), "1v0": np.zeros(3)},
])
def test_missing_or_bad_level_draws_fail(errors):
    with pytest.raises(model.ModelError):
        model.level_figures(errors)


@pytest.mark.parametrize("change", [
    {"levels": {"1v2": level()}},
    {"levels": {"1v2": level(), "1v0": level(), "1v8": level()}},
    {"high": {"divider_sigma": -1e-3}},
    {"high": {"sys_mean": float("inf")}},
    {"line_vin": [1.62, 1.98], "line_target": [0, 0], "low": {"line_sys": [0, 0]}},
    {"line_vin": [1.62, 1.98], "line_target": [0, 0], "low": {"line_sys": [0, 0]}, "high": {"line_sys": [0, 0, 0]}},
])
def test_bad_level_terms_fail(change):
    with pytest.raises(model.ModelError):
        model.calibrated_error(trim(**change), np.full(3, 1.8), np.random.default_rng(27))



# TEMPERATURE DRIFT
def end(temp, weights=BINARY, target=16 * STEP, **changes):
    values = dict(temp=temp, bit_weight=list(weights), target=target, latch_shift=0.0, sys_mean=0.0)
    values.update(changes)
    return model.End(**values)


def drift(cold=None, hot=None, **changes):
    values = dict(cold=cold or end(-40), hot=hot or end(85), bit_spread=[0.0] * model.BITS, bit_track=1.0,
                  bit_drift_share=0.0, offset_sigma=0.0, target_track=1.0, target_drift_sigma=0.0,
                  sys_sigma=0.0, sys_track=1.0, sys_drift_sigma=0.0, divider_mean=0.0, divider_sigma=0.0)
    values.update(changes)
    return model.Drift(**values)


def test_equal_ends_give_exactly_the_calibrated_residual():
    spread = [0.05, 0.04, 0.03, 0.02, 0.01]
    terms = dict(target=16.3 * STEP, latch_shift=0.2 * STEP, sys_mean=1e-3)
    same = drift(cold=end(-40, **terms), hot=end(85, **terms), bit_spread=spread, offset_sigma=4 * STEP,
                 sys_sigma=0.5e-3, divider_mean=1e-3, divider_sigma=2e-3)
    errors, codes = model.drift_error(same, 5000, np.random.default_rng(11))
    assert np.array_equal(errors["cold", "hot"], errors["cold", "cold"])
    assert np.array_equal(errors["hot", "cold"], errors["hot", "hot"])
    assert np.array_equal(codes["cold"], codes["hot"])

    # the cold end draws the same parts as calibrated_error
    low = dict(sys_mean=terms["sys_mean"], sys_sigma=0.5e-3, divider_mean=1e-3, divider_sigma=2e-3)
    calibrated = trim(bit_sigma=[share * weight for share, weight in zip(spread, BINARY)], offset_sigma=4 * STEP,
                      target=terms["target"], latch_shift=terms["latch_shift"], low=low)
    reference, reference_codes = model.calibrated_error(calibrated, np.full(5000, 1.8), np.random.default_rng(11))
    assert np.array_equal(codes["cold"], reference_codes)
    assert errors["cold", "cold"] == pytest.approx(reference["1v2"], abs=1e-15)


def test_hot_weights_half_as_large_again():
    # 10.2 mV calibrates to code 10 at 1 mV a code, worth 15 mV at the hot end, and to code 6
    # at 1.5 mV a code, worth 6 mV at the cold end
    hot = end(85, weights=[1.5 * w for w in BINARY], target=10.2 * STEP)
    errors, codes = model.drift_error(drift(cold=end(-40, target=10.2 * STEP), hot=hot), 4, np.random.default_rng(12))
    assert np.all(codes["cold"] == 10)
    assert np.all(codes["hot"] == 6)
    assert errors["cold", "hot"] == pytest.approx(np.full(4, GAIN * (0.5 * 10 - 0.2) * STEP), abs=1e-12)
    assert errors["hot", "cold"] == pytest.approx(np.full(4, GAIN * (6 - 10.2) * STEP), abs=1e-12)
    assert errors["cold", "cold"] == pytest.approx(np.full(4, GAIN * -0.2 * STEP), abs=1e-12)


def test_hot_target_follows_the_cold_deviation():
    terms = drift(cold=end(-40, target=16 * STEP), hot=end(85, target=15 * STEP), offset_sigma=5 * STEP,
                  target_track=0.5)
    errors, codes = model.drift_error(terms, 2000, np.random.default_rng(13))
    shift = model.dac_shift(codes["cold"], BINARY)
    cold_target = shift - errors["cold", "cold"] / GAIN
    hot_target = 15 * STEP + 0.5 * (cold_target - 16 * STEP)
    assert errors["cold", "hot"] / GAIN == pytest.approx(shift - hot_target, abs=1e-12)


def test_hot_bit_mismatch_follows_the_cold_one():
    # with no tracking the hot weights are exactly the nominal ones
    terms = drift(bit_spread=[0.1] * model.BITS, bit_track=0.0)
    errors, codes = model.drift_error(terms, 500, np.random.default_rng(14))
    assert np.all(codes["hot"] == 16)
    assert np.all(errors["hot", "hot"] == 0.0)
    expected = GAIN * (model.dac_shift(codes["cold"], BINARY) - 16 * STEP)
    assert errors["cold", "hot"] == pytest.approx(expected, abs=1e-12)
    assert np.std(errors["cold", "cold"]) > 0


@pytest.mark.parametrize("name", ["target_drift_sigma", "sys_drift_sigma"])
def test_drift_spread_moves_the_held_output(name):
    errors, _ = model.drift_error(drift(**{name: 2e-3}), 40000, np.random.default_rng(15))
    change = errors["cold", "hot"] - errors["cold", "cold"]
    assert np.std(change) == pytest.approx(GAIN * 2e-3, rel=0.02)
    assert np.mean(change) == pytest.approx(0.0, abs=0.05e-3)


def test_worse_direction_is_the_drift_yield():
    # 16 mV at the cold end: 24 mV of hot DAC shift (+12 mV out), or at the hot end 10.67 mV
    # of cold shift (-8 mV out)
    larger = [1.5 * w for w in BINARY]
    hot_larger = drift(hot=end(85, weights=larger))
    errors, _ = model.drift_error(hot_larger, 10, np.random.default_rng(16))
    worst, shares = model.drift_yield_pct(errors)
    assert shares == {("cold", "hot"): 0.0, ("hot", "cold"): 100.0}
    assert worst == 0.0

    cold_larger = drift(cold=end(-40, weights=larger))
    errors, _ = model.drift_error(cold_larger, 10, np.random.default_rng(16))
    worst, shares = model.drift_yield_pct(errors)
    assert shares == {("cold", "hot"): 100.0, ("hot", "cold"): 0.0}
    assert worst == 0.0


def test_drift_yield_picks_the_lower_share_in_either_order():
    good, bad = np.zeros(4), np.array([0.0, 0.0, 0.02, 0.0])
    assert model.drift_yield_pct({("cold", "hot"): bad, ("hot", "cold"): good})[0] == pytest.approx(75.0)
    assert model.drift_yield_pct({("cold", "hot"): good, ("hot", "cold"): bad})[0] == pytest.approx(75.0)


@pytest.mark.parametrize("errors", [
    {("cold", "hot"): np.zeros(3)},
    {("cold", "hot"): np.zeros(3), ("hot", "cold"): np.array([0.0, float("nan"), 0.0])},
    {("cold", "hot"): np.zeros(3), ("hot", "cold"): np.array([])},
])
def test_missing_or_bad_drift_draws_fail(errors):
    with pytest.raises(model.ModelError):
        model.drift_yield_pct(errors)


@pytest.mark.parametrize("change", [
    {"cold": end(-40, weights=BINARY[:4])},
    {"hot": end(85, weights=BINARY + [STEP])},
    {"hot": end(85, target=float("nan"))},
    {"cold": end(-40, weights=[STEP, -2 * STEP, 4 * STEP, 8 * STEP, 16 * STEP])},
    {"cold": end(85), "hot": end(-40)},
    {"bit_spread": [0.0] * 4},
    {"bit_spread": [0.0, 0.0, -0.1, 0.0, 0.0]},
    {"target_track": float("nan")},
    {"sys_drift_sigma": -1e-3},
    {"bit_track": float("inf")},
])
def test_bad_drift_parameters_fail(change):
    with pytest.raises(model.ModelError):
        model.drift_error(drift(**change), 3, np.random.default_rng(17))

# SUPPLY REJECTION AND NOISE
def loop(**changes):
    values = dict(ota_gain=30.0, ota_pole_hz=300e3, supply_low=0.9, supply_high=0.9, gm=0.02,
                  gds=1e-3, feedback=2 / 3, g_divider=0.0, g_load=0.0, c_out=1e-6, esr=0.1)
    values.update(changes)
    return model.Loop(**values)


def test_psrr_at_low_frequency():
    # (gm (1 - k) + gds) / (gds + gm beta A) = 0.003 / 0.401
    assert model.psrr_db(loop(), 1e-3) == pytest.approx(20 * math.log10(0.401 / 0.003), abs=1e-3)


def test_psrr_improves_as_the_gate_follows_vin():
    better = model.psrr_db(loop(supply_low=0.99, supply_high=0.99), 1e-3)
    assert better - model.psrr_db(loop(), 1e-3) == pytest.approx(20 * math.log10(0.003 / 0.0012), abs=1e-3)


def test_psrr_at_high_frequency_is_set_by_the_capacitor_and_esr():
    # far above the OTA pole: (gm (1 - k_high) + gds) / (gds + 1 / ESR)
    value = model.psrr_db(loop(), 1e9)
    assert value == pytest.approx(20 * math.log10((1e-3 + 10.0) / 0.003), abs=0.05)


def test_output_noise_of_a_flat_density_with_a_high_loop_gain():
    high = loop(ota_gain=1e6, ota_pole_hz=1e12)
    freq = np.linspace(10, 100e3, 2001)
    density = np.full(freq.size, 10e-9)
    expected = 10e-9 * 1.5 * math.sqrt(100e3 - 10)
    assert model.output_noise(high, freq, density) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("freq, density", [
    ([10.0, 5.0], [1e-8, 1e-8]),
    ([10.0, 20.0], [1e-8, float("nan")]),
    ([10.0, 20.0], [1e-8]),
])
def test_bad_noise_density_fails(freq, density):
    with pytest.raises(model.ModelError):
        model.output_noise(loop(), np.array(freq), np.array(density))


def test_bad_loop_parameters_fail():
    with pytest.raises(model.ModelError):
        model.psrr_db(loop(gm=0.0), 1e3)


# BLOCK-RUN OUTPUT
def test_tagged_lines_are_read():
    found = bench.parse_tagged("Note: x\n@run16 -2.5e-3 1.5\n@cal16 0.17\n")
    assert found == {"run16": [-2.5e-3, 1.5], "cal16": [0.17]}
    assert bench.need(found, "run16", 2) == [-2.5e-3, 1.5]


@pytest.mark.parametrize("text", ["@a 1\n@a 2\n", "@a nan\n", "@a 1,0\n", "@1v0_run16 -2e-3 1.25x\n"])
def test_garbled_tagged_lines_fail(text):
    with pytest.raises(bench.BenchError):
        bench.parse_tagged(text)


def test_missing_or_short_figure_fails():
    found = bench.parse_tagged("@run0 1 2\n")
    with pytest.raises(bench.BenchError):
        bench.need(found, "run16", 2)
    with pytest.raises(bench.BenchError):
        bench.need(found, "run0", 3)


def test_table_is_read(tmp_path):
    path = tmp_path / "ota.txt"
    path.write_text(" 10 28.0 0.01\n 100 27.9 0.1\n")
    assert bench.read_table(path, 3).shape == (2, 3)


@pytest.mark.parametrize("text", ["", " 10 28.0\n 100 27.9\n", " 10 28.0 x\n 100 1 1\n", " 10 nan 0\n 100 1 1\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "ota.txt"
    path.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.read_table(path, 3)


def test_missing_table_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_table(tmp_path / "none.txt", 2)


def test_ngspice_errors_fail_the_block_run():
    log = "Circuit: x\nError: no such vector foo\n"
    with pytest.raises(bench.BenchError):
        bench.check_log(log, "run")
    bench.check_log("Circuit: x\n@a 1\n", "run")


# PARAMETER EXTRACTION
def test_shift_at_a_level_of_a_falling_line():
    curve = bench.imbalance_curve(0.041 / 1.42e-3 * (16.3 * 1.42e-3 - 1.42e-3 * np.arange(32)), BINARY_142)
    assert bench.shift_at(curve, 0.0) == pytest.approx(16.3 * 1.42e-3, rel=1e-9)
    assert bench.shift_at(curve, 0.041 * 20) == pytest.approx(-3.7 * 1.42e-3, rel=1e-9)
    assert bench.shift_at(curve, -0.041 * 20) == pytest.approx(36.3 * 1.42e-3, rel=1e-9)


def test_curve_of_a_dac_out_of_code_order():
    # bit 3 has 4 units and bit 4 has 20: the shift is out of code order, the imbalance still
    # falls with the shift
    weights = [1.42e-3 * units for units in (1, 2, 4, 4, 20)]
    shift = model.dac_shift(np.arange(32), weights)
    curve = bench.imbalance_curve(0.041 / 1.42e-3 * (14.5 * 1.42e-3 - shift), weights)
    assert bench.shift_at(curve, 0.0) == pytest.approx(14.5 * 1.42e-3, rel=1e-9)
    lower, upper = bench.bracket(curve, weights)
    # no code gives 12 to 19 units
    assert model.dac_shift(lower, weights) == pytest.approx(11 * 1.42e-3)
    assert model.dac_shift(upper, weights) == pytest.approx(20 * 1.42e-3)


def test_rising_imbalance_fails():
    with pytest.raises(bench.BenchError):
        bench.imbalance_curve(0.041 * (np.arange(32) - 16.3), BINARY_142)


def test_short_imbalance_sweep_fails():
    with pytest.raises(bench.BenchError):
        bench.imbalance_curve(0.041 * (16.3 - np.arange(31)), BINARY_142)


def test_pole_of_a_single_pole_response():
    freq = np.logspace(1, 7, 121)
    response = 28.0 / (1 + 1j * freq / 300e3)
    table = np.column_stack([freq, response.real, response.imag])
    gain, pole = bench.fit_pole(table)
    assert gain == pytest.approx(28.0, rel=1e-6)
    assert pole == pytest.approx(300e3, rel=0.01)


def test_load_regulation_of_a_known_drop():
    # 1.21 V at 10.08 uA and 1.19 V at 1.983 mA: 20 mV over 1.973 mA
    expected = 0.02 / (1.19 / 600 - 1.21 / 120e3)
    assert bench.load_regulation(1.21, 1.19) == pytest.approx(expected, rel=1e-9)
    assert bench.load_regulation(1.21, 1.19) == pytest.approx(10.14, abs=0.01)


def test_load_regulation_keeps_its_sign():
    assert bench.load_regulation(1.19, 1.21) == pytest.approx(-0.02 / (1.21 / 600 - 1.19 / 120e3), rel=1e-9)


def test_load_regulation_with_swapped_loads_fails():
    with pytest.raises(bench.BenchError):
        bench.load_regulation(1.2, 0.001)


def test_line_regulation_from_the_end_points():
    # 0.36 mV more at the input over 0.36 V is 1.5 mV/V at the output
    assert bench.line_regulation([1e-3, 1.1e-3, 1.36e-3], "1v2") == pytest.approx(1.5e-3, rel=1e-9)
    assert bench.line_regulation([1.36e-3, 1.1e-3, 1e-3], "1v2") == pytest.approx(-1.5e-3, rel=1e-9)


def test_line_regulation_at_1v0_takes_its_own_gain():
    assert bench.line_regulation([1e-3, 1.1e-3, 1.36e-3], "1v0") == pytest.approx(1.25e-3, rel=1e-9)


def test_line_regulation_needs_every_vin_point():
    with pytest.raises(bench.BenchError):
        bench.line_regulation([1e-3, 1.36e-3], "1v2")


def test_agreement_is_the_same_in_both_orders():
    assert bench.agreement_db(54.0, 56.5) == pytest.approx(2.5)
    assert bench.agreement_db(56.5, 54.0) == pytest.approx(2.5)


def synthetic_runs(offsets, step=1.42e-3, error0=-22e-3, slope=0.041, sys_extra=(), shift_1v0=0.0,
                   line_1v0=(0.0, 0.0, 0.0)):
    """Nominal and sample runs of an ideal binary DAC, with known offsets in codes. At 1.0 V the
    run-state error is shift_1v0 higher, and line_1v0 higher again at each VIN point."""
    codes = np.arange(32)
    nominal = {"error": {code: error0 + step * code for code in bench.BIT_CODES},
               "ratio": 1.5, "cal": slope * (16.0 - codes)}
    samples = []
    for index, offset in enumerate(offsets):
        extra = sys_extra[index] if sys_extra else 0.0
        error = {code: error0 - step * offset + extra + step * code for code in bench.BIT_CODES}
        samples.append({"error": error,
                        "mid_error": {"1v2": error[16], "1v0": error[16] + shift_1v0},
                        "ratio": {"1v2": 1.5 * (1 + 0.001 * (index % 2)), "1v0": 1.25 * (1 - 0.002 * (index % 2))},
                        "cal16": slope * (16.0 + offset - 16)})
    line = {"codes": (16, 17), "found": {}}
    for index in range(len(bench.VIN_POINTS)):
        for code_step in (0, 1):
            line["found"][f"cal_v{index}_c{code_step}"] = [slope * (16.0 - 16 - code_step)]
            line["found"][f"run_v{index}_c{code_step}"] = [error0 + step * (16 + code_step), 1.5]
        line["found"][f"1v0_run_v{index}"] = [error0 + step * 16 + shift_1v0 + line_1v0[index], 1.25]
    return nominal, samples, line


def test_trim_parameters_recover_known_offsets():
    offsets = [-3.0, -1.0, 0.0, 1.0, 3.0]
    nominal, samples, line = synthetic_runs(offsets)
    trim_terms = bench.trim_parameters(nominal, samples, line, 0.0, 1.8)
    assert trim_terms.bit_weight == pytest.approx([1.42e-3 * (1 << bit) for bit in range(5)], rel=1e-9)
    assert trim_terms.offset_sigma == pytest.approx(1.42e-3 * np.std(offsets, ddof=1), rel=1e-6)
    assert trim_terms.target == pytest.approx(16 * 1.42e-3, rel=1e-9)
    low = trim_terms.levels["1v2"]
    assert low.sys_mean == pytest.approx(-22e-3 + 16 * 1.42e-3, abs=1e-9)
    assert low.sys_sigma == pytest.approx(0.0, abs=1e-9)
    assert low.divider_sigma == pytest.approx(np.std([0, 1e-3, 0, 1e-3, 0], ddof=1), rel=1e-6)
    assert low.line_sys == pytest.approx([0.0, 0.0, 0.0], abs=1e-12)


def test_trim_parameters_take_each_level_from_its_own_runs():
    offsets = [-3.0, -1.0, 0.0, 1.0, 3.0]
    extra = [0.4e-3, -0.2e-3, 0.0, 0.1e-3, -0.3e-3]
    nominal, samples, line = synthetic_runs(offsets, sys_extra=extra, shift_1v0=0.7e-3,
                                            line_1v0=(-0.2e-3, 0.05e-3, 0.3e-3))
    trim_terms = bench.trim_parameters(nominal, samples, line, 0.0, 1.8)
    low, high = trim_terms.levels["1v2"], trim_terms.levels["1v0"]
    assert high.sys_mean - low.sys_mean == pytest.approx(0.7e-3, abs=1e-12)
    assert high.sys_sigma == pytest.approx(np.std(extra, ddof=1), rel=1e-9)
    assert high.divider_mean == pytest.approx(np.mean([0, -2e-3, 0, -2e-3, 0]), rel=1e-9)
    assert low.divider_mean == pytest.approx(np.mean([0, 1e-3, 0, 1e-3, 0]), rel=1e-9)
    # referred to the corner's own supply, 1.8 V, the middle point
    assert high.line_sys == pytest.approx([-0.25e-3, 0.0, 0.25e-3], abs=1e-12)
    assert low.line_sys == pytest.approx([0.0, 0.0, 0.0], abs=1e-12)
    assert trim_terms.offset_sigma == pytest.approx(1.42e-3 * np.std(offsets, ddof=1), rel=1e-6)


def test_trim_parameters_without_a_1v0_line_point_fail():
    nominal, samples, line = synthetic_runs([0.0, 1.0])
    del line["found"]["1v0_run_v2"]
    with pytest.raises(bench.BenchError):
        bench.trim_parameters(nominal, samples, line, 0.0, 1.8)


def test_trim_parameters_keep_the_run_state_spread_apart():
    offsets = [-2.0, 0.0, 2.0, 0.0]
    extra = [1e-3, -1e-3, 1e-3, -1e-3]
    nominal, samples, line = synthetic_runs(offsets, sys_extra=extra)
    trim_terms = bench.trim_parameters(nominal, samples, line, 0.0, 1.8)
    assert trim_terms.levels["1v2"].sys_sigma == pytest.approx(np.std(extra, ddof=1), rel=1e-6)
    assert trim_terms.offset_sigma == pytest.approx(1.42e-3 * np.std(offsets, ddof=1), rel=1e-6)


def test_latch_trip_above_mir_stops_the_search_early():
    nominal, samples, line = synthetic_runs([0.0, 1.0])
    high = bench.trim_parameters(nominal, samples, line, 0.0205, 1.8)
    low = bench.trim_parameters(nominal, samples, line, -0.0205, 1.8)
    assert high.latch_shift == pytest.approx(-0.5 * 1.42e-3, rel=1e-6)
    assert low.latch_shift == pytest.approx(0.5 * 1.42e-3, rel=1e-6)


# DRIFT TERMS FROM THE RUNS
def test_tracking_through_zero():
    cold = np.array([1.0, -1.0, 2.0, -2.0])
    rest = np.array([0.1, 0.1, -0.1, -0.1])
    slope, sigma = bench.tracking(cold, 0.5 * cold + rest, centred=False)
    assert slope == pytest.approx(0.5, rel=1e-12)
    assert sigma == pytest.approx(math.sqrt(0.04 / 3), rel=1e-12)


def test_tracking_about_the_means():
    cold = np.array([1.0, -1.0, 2.0, -2.0])
    rest = np.array([0.1, 0.1, -0.1, -0.1])
    slope, sigma = bench.tracking(cold + 3.0, 0.5 * cold + rest - 7.0, centred=True)
    assert slope == pytest.approx(0.5, rel=1e-12)
    assert sigma == pytest.approx(math.sqrt(0.04 / 2), rel=1e-12)


@pytest.mark.parametrize("cold, hot", [
    ([1.0, 2.0, 3.0], [1.0, 2.0]),
    ([1.0, -1.0], [1.0, -1.0]),
    ([0.0, 0.0, 0.0], [1.0, 2.0, 3.0]),
    ([1.0, float("nan"), 3.0], [1.0, 2.0, 3.0]),
])
def test_tracking_without_a_fit_fails(cold, hot):
    with pytest.raises(bench.BenchError):
        bench.tracking(cold, hot, centred=True)


END_STEP = {"cold": 1.40e-3, "hot": 2.10e-3}
END_ERROR0 = {"cold": -21e-3, "hot": -23e-3}


def drift_runs(deviations, bit_mismatch, sys_extra, target_track=0.8, bit_scale=1.1, bit_track=0.83,
               sys_track=0.5, slope=0.041):
    """Nominal and sample runs at the corner and both temperature ends, with known target
    deviations (V), relative bit-4 mismatch and run-state errors."""
    nominal, samples, line = synthetic_runs([0.0] * len(deviations))
    codes = np.arange(32)
    nominal["ends"] = {end: {"error": {code: END_ERROR0[end] + END_STEP[end] * code for code in bench.BIT_CODES},
                             "ratio": 1.5, "cal": slope * (16.0 - codes)} for end in model.ENDS}
    for sample, deviation, mismatch, extra in zip(samples, deviations, bit_mismatch, sys_extra):
        sample["error"][16] += 16 * 1.42e-3 * mismatch
        values = {"cold": (deviation, bit_scale * mismatch, extra),
                  "hot": (target_track * deviation, bit_track * bit_scale * mismatch, sys_track * extra)}
        sample["ends"] = {}
        for end, (offset, relative, run_extra) in values.items():
            step = END_STEP[end]
            weight = 16 * step * (1 + relative)
            target = 16 * step + offset
            error0 = END_ERROR0[end] + 16 * step + run_extra - target
            sample["ends"][end] = {"error": {0: error0, 16: error0 + weight},
                                   "cal16": -slope * (weight - target) / step}
    return nominal, samples, bench.trim_parameters(nominal, samples, line, 0.0, 1.8)


def test_drift_parameters_recover_known_terms():
    deviations = [-4e-3, -1e-3, 0.5e-3, 2e-3, 3.5e-3]
    mismatch = [0.05, -0.1, 0.0, 0.08, -0.02]
    extra = [0.2e-3, -0.1e-3, 0.0, 0.3e-3, -0.4e-3]
    nominal, samples, trim_terms = drift_runs(deviations, mismatch, extra)
    terms = bench.drift_parameters(nominal, samples, 0.0205, trim_terms)
    for end in model.ENDS:
        ends = getattr(terms, end)
        step = END_STEP[end]
        assert ends.bit_weight == pytest.approx([step * (1 << bit) for bit in range(5)], rel=1e-9)
        assert ends.target == pytest.approx(16 * step, rel=1e-9)
        assert ends.latch_shift == pytest.approx(-0.5 * step, rel=1e-6)
    assert terms.cold.sys_mean == pytest.approx(END_ERROR0["cold"] + 16 * END_STEP["cold"] + np.mean(extra), abs=1e-12)
    assert terms.target_track == pytest.approx(0.8, rel=1e-9)
    assert terms.target_drift_sigma == pytest.approx(0.0, abs=1e-12)
    assert terms.offset_sigma == pytest.approx(np.std(deviations, ddof=1), rel=1e-9)
    assert terms.sys_track == pytest.approx(0.5, rel=1e-9)
    assert terms.sys_drift_sigma == pytest.approx(0.0, abs=1e-12)
    assert terms.sys_sigma == pytest.approx(np.std(extra, ddof=1), rel=1e-9)
    assert terms.bit_track == pytest.approx(0.83, rel=1e-9)
    assert terms.bit_drift_share == pytest.approx(0.0, abs=1e-9)
    assert terms.bit_spread[4] == pytest.approx(1.1 * np.std(mismatch, ddof=1), rel=1e-9)
    assert terms.bit_spread[:4] == pytest.approx([0.0] * 4, abs=1e-12)


def test_drift_parameters_without_a_cold_spread_fail():
    nominal, samples, trim_terms = drift_runs([0.0] * 4, [0.05, -0.05, 0.1, 0.0], [0.0] * 4)
    with pytest.raises(bench.BenchError):
        bench.drift_parameters(nominal, samples, 0.0, trim_terms)


class TaggedRuns:
    """Stands in for the simulator: every echoed tag gets a plausible value."""

    def __init__(self, drop=(), bias=(1.2, 1.0)):
        self.drop = drop
        self.bias = dict(zip(("cold_bias", "hot_bias"), bias))
        self.control = ""

    def run(self, name, body, control, seed=None):
        self.control = control
        lines = []
        for tag in re.findall(r"echo @(\w+)", control):
            if tag in self.drop:
                continue
            code = re.search(r"(\d+)$", tag)
            if "run" in tag:
                lines.append(f"@{tag} {-0.02 + 1e-3 * int(code.group(1))} 1.5")
            elif "cal" in tag:
                lines.append(f"@{tag} {0.04 * (16 - int(code.group(1)))}")
            else:
                lines.append(f"@{tag} {self.bias.get(tag, 1.1)}")
        return bench.parse_tagged("\n".join(lines), name)


def test_sample_run_reads_both_ends_in_order():
    runs = TaggedRuns()
    sample = bench.sample_run(runs, 1, 1.62)
    assert sample["ends"]["hot"]["error"] == pytest.approx({0: -0.02, 16: -0.004})
    assert sample["ends"]["cold"]["cal16"] == pytest.approx(0.0)
    control = runs.control
    assert control.index("option temp = -40") < control.index("@cold_run0") < control.index("option temp = 85")
    assert control.index("option temp = 85") < control.index("@hot_run0")
    assert "alter Vsupply dc=1.8" in control


def test_nominal_sweep_reads_both_ends():
    nominal = bench.nominal_sweep(TaggedRuns(), 1.8)
    for end in model.ENDS:
        assert nominal["ends"][end]["cal"].size == model.CODES
        assert bench.bit_weights(nominal["ends"][end]["error"]) == pytest.approx([1e-3 * (1 << bit) for bit in range(5)])


@pytest.mark.parametrize("tag", ["hot_cal16", "cold_run16", "hot_bias", "1v0_run16"])
def test_sample_run_with_a_missing_end_value_fails(tag):
    with pytest.raises(bench.BenchError):
        bench.sample_run(TaggedRuns(drop=(tag,)), 1, 1.8)


@pytest.mark.parametrize("tag", ["cold_cal31", "hot_run8", "cold_bias", "1v0_run0", "1v0_run16"])
def test_nominal_sweep_with_a_missing_end_value_fails(tag):
    with pytest.raises(bench.BenchError):
        bench.nominal_sweep(TaggedRuns(drop=(tag,)), 1.8)


def test_ends_at_one_temperature_fail():
    with pytest.raises(bench.BenchError):
        bench.sample_run(TaggedRuns(bias=(1.1, 1.1)), 1, 1.8)


# LEVEL PIN
def test_lvl_is_driven_low_through_a_kit_buffer():
    lines = bench.controls("run").splitlines()
    assert "Vlvl slvl 0 {0*vdd}" in lines
    assert "Xlvl alvl 0 0 vin vin lvl sky130_fd_sc_hd__buf_2" in lines


def test_regulator_takes_every_pin_of_odila_analog():
    header = next(line for line in (ROOT / "cells" / "odila_analog.spice").read_text().splitlines()
                  if line.startswith(".subckt odila_analog"))
    pins = ["0" if pin == "gnd" else pin for pin in header.split()[2:]]
    dut = next(line for line in bench.regulator(1.8, "", vfb="vfb").splitlines() if line.startswith("Xdut "))
    assert dut.split()[1:-1] == pins


def test_sample_run_reads_1v0_at_mid_code_in_run():
    runs = TaggedRuns()
    sample = bench.sample_run(runs, 1, 1.62)
    assert sample["mid_error"] == pytest.approx({"1v2": -0.004, "1v0": -0.004})
    assert sample["ratio"] == pytest.approx({"1v2": 1.5, "1v0": 1.5})
    control = runs.control.splitlines()
    steps = ("alter Vlvl dc=1.62", "echo @1v0_run16 $&e $&r", "alter Vlvl dc=0")
    high, reading, low = (control.index(line) for line in steps)
    assert control.index("echo @run16 $&e $&r") < high < reading < low < control.index("alter Vcal dc=1.62")
    assert control[:reading].count("alter Vcal dc=1.62") == 0
    assert "alter Vb4 dc=1.6200" in control[high:reading]


def test_line_run_sets_lvl_at_each_vin():
    runs = TaggedRuns()
    found = bench.nominal_line_load(runs, 1.8, (16, 17))
    control = runs.control.splitlines()
    for index, vin in enumerate(bench.VIN_POINTS):
        reading = control.index(f"echo @1v0_run_v{index} $&e $&r")
        assert control[reading - 4] == f"alter Vlvl dc={vin}"
        assert control[reading + 1] == "alter Vlvl dc=0"
        assert bench.line_error(found, "1v0", index) == pytest.approx(-0.02 + 1e-3 * index)
    assert control.index("alter Vlvl dc=0", reading) < control.index("echo @load_light $&v")


@pytest.mark.parametrize("tag", ["1v0_run_v1", "cal_v2_c1", "run_v0_c0"])
def test_line_run_with_a_missing_value_fails(tag):
    with pytest.raises(bench.BenchError):
        bench.nominal_line_load(TaggedRuns(drop=(tag,)), 1.8, (16, 17))


def test_nominal_sweep_reads_bit4_at_1v0():
    runs = TaggedRuns()
    nominal = bench.nominal_sweep(runs, 1.8)
    assert nominal["bit4_1v0"] == pytest.approx(16e-3)
    control = runs.control
    assert control.index("@cal31") < control.index("alter Vlvl dc=1.8") < control.index("@1v0_run0")
    assert control.index("@1v0_run16") < control.index("alter Vlvl dc=0") < control.index("option temp = -40")
