import importlib.util
import math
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


def trim(**changes):
    values = dict(bit_weight=list(BINARY), bit_sigma=[0.0] * model.BITS, offset_sigma=0.0,
                  target=16 * STEP, latch_shift=0.0, sys_mean=0.0, sys_sigma=0.0,
                  divider_mean=0.0, divider_sigma=0.0)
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
    assert np.all(errors == 0.0)
    assert np.all(codes == 16)


def test_residual_stays_within_one_step_below_the_target():
    rng = np.random.default_rng(2)
    errors, codes = model.calibrated_error(trim(offset_sigma=3 * STEP), np.full(20000, 1.8), rng)
    inside = (codes > 0) & (codes < 31)
    residual = errors[inside] / model.GAIN
    assert residual.min() > -STEP - 1e-12
    assert residual.max() <= 1e-12
    assert residual.mean() == pytest.approx(-STEP / 2, abs=0.02 * STEP)


def test_offset_beyond_the_span_gives_the_analytic_yield():
    # Only draws whose target lies more than 6.67 mV past either end of the 0 to 31 mV span
    # fail, so the yield is 1 - 2 Phi(-22.17 / 10).
    rng = np.random.default_rng(3)
    sigma = 10 * STEP
    errors, _ = model.calibrated_error(trim(offset_sigma=sigma, target=15.5 * STEP), np.full(200000, 1.8), rng)
    edge = model.SPEC_ERROR / model.GAIN
    tail = 0.5 * math.erfc((15.5 * STEP + edge) / sigma / math.sqrt(2))
    assert model.yield_pct(errors) == pytest.approx(100 * (1 - 2 * tail), abs=0.15)


def test_divider_and_systematic_terms_scale_the_output():
    rng = np.random.default_rng(4)
    errors, _ = model.calibrated_error(trim(divider_mean=0.01, sys_mean=2e-3), np.full(5, 1.8), rng)
    expected = model.GAIN * 1.01 * (model.VREF + 2e-3) - model.VOUT
    assert errors == pytest.approx(np.full(5, expected), rel=1e-9)


def test_latch_shift_moves_the_decisions_not_the_residual():
    rng = np.random.default_rng(5)
    _, codes = model.calibrated_error(trim(target=16.4 * STEP, latch_shift=0.8 * STEP), np.full(3, 1.8), rng)
    assert np.all(codes == 17)
    _, codes = model.calibrated_error(trim(target=16.4 * STEP, latch_shift=-0.8 * STEP), np.full(3, 1.8), rng)
    assert np.all(codes == 15)


def test_line_terms_follow_vin():
    rng = np.random.default_rng(6)
    terms = trim(line_vin=[1.62, 1.98], line_target=[0.0, 0.0], line_sys=[-1e-3, 1e-3])
    errors, _ = model.calibrated_error(terms, np.array([1.62, 1.8, 1.98]), rng)
    assert errors == pytest.approx(model.GAIN * np.array([-1e-3, 0.0, 1e-3]), abs=1e-12)


def test_yield_counts_the_limit_as_inside():
    assert model.yield_pct([0.0, 0.01, -0.01, 0.0101]) == pytest.approx(75.0)


@pytest.mark.parametrize("change", [
    {"bit_weight": BINARY[:4]},
    {"offset_sigma": -1e-3},
    {"sys_mean": float("nan")},
    {"bit_weight": [STEP, -2 * STEP, 4 * STEP, 8 * STEP, 16 * STEP]},
    {"line_vin": [1.98, 1.62], "line_target": [0, 0], "line_sys": [0, 0]},
])
def test_bad_trim_parameters_fail(change):
    with pytest.raises(model.ModelError):
        model.calibrated_error(trim(**change), np.full(3, 1.8), np.random.default_rng(7))


def test_yield_of_no_draws_fails():
    with pytest.raises(model.ModelError):
        model.yield_pct([])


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


@pytest.mark.parametrize("text", ["@a 1\n@a 2\n", "@a nan\n", "@a 1,0\n"])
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
    assert bench.line_regulation([1e-3, 1.1e-3, 1.36e-3]) == pytest.approx(1.5e-3, rel=1e-9)
    assert bench.line_regulation([1.36e-3, 1.1e-3, 1e-3]) == pytest.approx(-1.5e-3, rel=1e-9)


def test_line_regulation_needs_every_vin_point():
    with pytest.raises(bench.BenchError):
        bench.line_regulation([1e-3, 1.36e-3])


def test_agreement_is_the_same_in_both_orders():
    assert bench.agreement_db(54.0, 56.5) == pytest.approx(2.5)
    assert bench.agreement_db(56.5, 54.0) == pytest.approx(2.5)


def synthetic_runs(offsets, step=1.42e-3, error0=-22e-3, slope=0.041, sys_extra=()):
    """Nominal and sample runs of an ideal binary DAC, with known offsets in codes."""
    codes = np.arange(32)
    nominal = {"error": {code: error0 + step * code for code in bench.BIT_CODES},
               "ratio": 1.5, "cal": slope * (16.0 - codes)}
    samples = []
    for index, offset in enumerate(offsets):
        extra = sys_extra[index] if sys_extra else 0.0
        samples.append({"error": {code: error0 - step * offset + extra + step * code for code in bench.BIT_CODES},
                        "ratio": 1.5 * (1 + 0.001 * (index % 2)),
                        "cal16": slope * (16.0 + offset - 16)})
    line = {"codes": (16, 17), "found": {}}
    for index in range(len(bench.VIN_POINTS)):
        for code_step in (0, 1):
            line["found"][f"cal_v{index}_c{code_step}"] = [slope * (16.0 - 16 - code_step)]
            line["found"][f"run_v{index}_c{code_step}"] = [error0 + step * (16 + code_step), 1.5]
    return nominal, samples, line


def test_trim_parameters_recover_known_offsets():
    offsets = [-3.0, -1.0, 0.0, 1.0, 3.0]
    nominal, samples, line = synthetic_runs(offsets)
    trim_terms = bench.trim_parameters(nominal, samples, line, 0.0, 1.8)
    assert trim_terms.bit_weight == pytest.approx([1.42e-3 * (1 << bit) for bit in range(5)], rel=1e-9)
    assert trim_terms.offset_sigma == pytest.approx(1.42e-3 * np.std(offsets, ddof=1), rel=1e-6)
    assert trim_terms.target == pytest.approx(16 * 1.42e-3, rel=1e-9)
    assert trim_terms.sys_mean == pytest.approx(-22e-3 + 16 * 1.42e-3, abs=1e-9)
    assert trim_terms.sys_sigma == pytest.approx(0.0, abs=1e-9)
    assert trim_terms.divider_sigma == pytest.approx(np.std([0, 1e-3, 0, 1e-3, 0], ddof=1), rel=1e-6)
    assert trim_terms.line_sys == pytest.approx([0.0, 0.0, 0.0], abs=1e-12)


def test_trim_parameters_keep_the_run_state_spread_apart():
    offsets = [-2.0, 0.0, 2.0, 0.0]
    extra = [1e-3, -1e-3, 1e-3, -1e-3]
    nominal, samples, line = synthetic_runs(offsets, sys_extra=extra)
    trim_terms = bench.trim_parameters(nominal, samples, line, 0.0, 1.8)
    assert trim_terms.sys_sigma == pytest.approx(np.std(extra, ddof=1), rel=1e-6)
    assert trim_terms.offset_sigma == pytest.approx(1.42e-3 * np.std(offsets, ddof=1), rel=1e-6)


def test_latch_trip_above_mir_stops_the_search_early():
    nominal, samples, line = synthetic_runs([0.0, 1.0])
    high = bench.trim_parameters(nominal, samples, line, 0.0205, 1.8)
    low = bench.trim_parameters(nominal, samples, line, -0.0205, 1.8)
    assert high.latch_shift == pytest.approx(-0.5 * 1.42e-3, rel=1e-6)
    assert low.latch_shift == pytest.approx(0.5 * 1.42e-3, rel=1e-6)
