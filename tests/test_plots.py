import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))
import plot_curves  # noqa: E402
from plot_curves import DataError  # noqa: E402
from measure_harness import two_pole_loop  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
LARGEST_PNG = 80_000


def returned_signal(frequency, dc_gain, pole1, pole2):
    """Gain in dB and phase in degrees of the inverting loop, unwrapped as the loop bench does."""
    returned = -dc_gain / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))
    phase = np.degrees(np.unwrap(np.angle(returned)))
    phase -= 360 * np.floor((phase[0] + 180) / 360)
    return 20 * np.log10(np.abs(returned)), phase


def run(argv):
    return plot_curves.main(["--run", "signoff sim test", "--commit", "0000000"] + argv)


def assert_png(path):
    data = path.read_bytes()
    assert data.startswith(PNG_SIGNATURE)
    assert len(data) < LARGEST_PNG


# UNITY GAIN AND PHASE MARGIN

@pytest.mark.parametrize("pole2", [1e6, 2e4])
def test_unity_gain_two_pole(pole2):
    frequency = np.logspace(0, 8, 161)
    gain_db, phase = returned_signal(frequency, 1000, 100, pole2)
    ugf, margin = plot_curves.unity_gain(frequency, gain_db, phase)
    expected_ugf, expected_margin = two_pole_loop(1000, 100, pole2)
    assert ugf == pytest.approx(expected_ugf, rel=1e-3)
    assert margin == pytest.approx(expected_margin, abs=0.1)


def test_unity_gain_takes_last_falling_crossing():
    # 20 dB at 1 Hz, -10 dB at 100 Hz, 10 dB at 10 kHz, -20 dB at 1 MHz, straight in log frequency
    frequency = np.logspace(0, 6, 7)
    gain_db = np.array([20.0, 5.0, -10.0, 0.0, 10.0, -5.0, -20.0])
    phase = np.linspace(180.0, 0.0, 7)
    ugf, margin = plot_curves.unity_gain(frequency, gain_db, phase)
    assert ugf == pytest.approx(10 ** (4 + 10 / 15), rel=1e-9)
    assert margin == pytest.approx(180 - 30 * (4 + 10 / 15), abs=1e-9)


def test_unity_gain_never_crossing_fails():
    frequency = np.logspace(0, 6, 7)
    with pytest.raises(DataError):
        plot_curves.unity_gain(frequency, np.linspace(60.0, 1.0, 7), np.zeros(7))


# LEAST SUPPLY REJECTION

@pytest.mark.parametrize("low, high, worst_hz, worst_db", [
    (45.0, 50.0, 1e3, 45.0),
    (50.0, 45.0, 1e6, 45.0),
])
def test_least_rejection_either_order(low, high, worst_hz, worst_db):
    frequency = np.array([10.0, 1e3, 1e5, 1e6, 1e7])
    psrr_db = np.array([60.0, low, 70.0, high, 65.0])
    assert plot_curves.least_rejection(frequency, psrr_db) == (worst_hz, worst_db)


# LOAD STEP

def step_response(dips):
    """vout on a 0.1 us grid: a start-up dip, a ramp from 1.2 to 1.21 V before the step, then dips."""
    time = np.round(np.arange(0, 1201) * 1e-7, 12)
    corners = [(0, 1.0), (5e-6, 1.2), (15e-6, 1.2), (20e-6, 1.21)]
    for at, level in dips:
        corners += [(at - 1e-6, 1.19), (at, level), (at + 1e-6, 1.19)]
    corners += [(110e-6, 1.19), (120e-6, 1.188)]
    at, level = zip(*corners)
    return time, np.interp(time, at, level)


@pytest.mark.parametrize("dips, lowest, lowest_at", [
    ([(30e-6, 1.15), (60e-6, 1.17)], 1.15, 30e-6),
    ([(30e-6, 1.17), (60e-6, 1.15)], 1.15, 60e-6),
])
def test_load_step_known_answer(dips, lowest, lowest_at):
    time, vout = step_response(dips)
    light, heavy, low, low_time = plot_curves.load_step(time, vout)
    assert light == pytest.approx(1.205, abs=1e-9)
    assert heavy == pytest.approx(1.189, abs=1e-9)
    assert low == pytest.approx(lowest, abs=1e-9)
    assert low_time == pytest.approx(lowest_at, abs=1e-12)


def test_load_step_short_run_fails():
    time, vout = step_response([(30e-6, 1.15)])
    keep = time <= 100e-6
    with pytest.raises(DataError):
        plot_curves.load_step(time[keep], vout[keep])


# READING

def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit) as failure:
        run(["psrr", str(tmp_path / "psrr.png"), f"tt={tmp_path / 'missing.txt'}"])
    assert "missing.txt" in str(failure.value.code)
    assert not (tmp_path / "psrr.png").exists()


BAD_DATA = {
    "empty": "",
    "one row": " 1.0e+01  5.0e+01 \n",
    "text": " 1.0e+01  5.0e+01 \n 1.2e+01  psrr \n",
    "three columns": " 1.0e+01  5.0e+01 \n 1.2e+01  5.0e+01  7.0e+00 \n",
    "not finite": " 1.0e+01  5.0e+01 \n 1.2e+01  nan \n",
    "two sweeps": " 1.0e+01  5.0e+01 \n 1.2e+01  5.0e+01 \n\n 1.0e+01  5.0e+01 \n 1.2e+01  5.0e+01 \n",
}


@pytest.mark.parametrize("text", BAD_DATA.values(), ids=BAD_DATA.keys())
def test_bad_psrr_data_fails(tmp_path, text):
    data = tmp_path / "psrr.txt"
    data.write_text(text)
    with pytest.raises(SystemExit) as failure:
        run(["psrr", str(tmp_path / "psrr.png"), f"tt={data}"])
    assert str(data) in str(failure.value.code)


def test_garbled_case_fails(tmp_path):
    with pytest.raises(SystemExit) as failure:
        run(["loop", str(tmp_path / "loop.png"), f"2 mA={CASES / 'plot_garbled.txt'}"])
    assert "plot_garbled.txt:4" in str(failure.value.code)


def test_scale_columns_differ_fails(tmp_path):
    data = tmp_path / "loop.txt"
    data.write_text(" 1.0e+00  6.0e+01  1.0e+00  1.8e+02 \n 1.2e+00  6.0e+01  1.3e+00  1.8e+02 \n")
    with pytest.raises(SystemExit):
        run(["loop", str(tmp_path / "loop.png"), f"2 mA={data}"])


def test_failure_exits_non_zero(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPTS / "plot_curves.py"), "--run", "test", "--commit", "0",
                             "loadstep", str(tmp_path / "loadstep.png"), str(tmp_path / "missing.txt")],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "missing.txt" in result.stderr


# KNOWN DATA

def test_loop_case_crossing():
    frequency, (gain_db, phase) = plot_curves.read_wrdata(CASES / "plot_loop.txt", 2)
    ugf, margin = plot_curves.unity_gain(frequency, gain_db, phase)
    expected_ugf, expected_margin = two_pole_loop(1000, 100, 1e6)
    assert ugf == pytest.approx(expected_ugf, rel=1e-3)
    assert margin == pytest.approx(expected_margin, abs=0.1)


def test_load_step_case_levels():
    time, (vout, load) = plot_curves.read_wrdata(CASES / "plot_loadstep.txt", 2)
    assert plot_curves.load_step(time, vout) == pytest.approx((1.205, 1.189, 1.15, 21e-6), rel=1e-9)
    assert load[0] == pytest.approx(10e-6) and load[-1] == pytest.approx(2e-3)


@pytest.mark.parametrize("argv", [
    ["psrr", "{png}", f"tt={CASES / 'plot_psrr.txt'}", f"ss_cold={CASES / 'plot_psrr.txt'}"],
    ["loop", "{png}", f"2 mA={CASES / 'plot_loop.txt'}"],
    ["loadstep", "{png}", str(CASES / "plot_loadstep.txt")],
], ids=["psrr", "loop", "loadstep"])
def test_case_plots(tmp_path, argv):
    png = tmp_path / "doc" / "curve.png"
    run([png.as_posix() if word == "{png}" else word for word in argv])
    assert_png(png)


def test_share_within_counts_the_limit_as_inside():
    assert plot_curves.share_within(np.array([0.0, 0.01, -0.01, 0.0101]), 0.01) == pytest.approx(75.0)


def test_model_draws_case():
    errors = plot_curves.read_draws(CASES / "plot_model_draws.txt")
    assert errors.size == 200
    assert plot_curves.share_within(errors, 10e-3) == pytest.approx(99.0)


@pytest.mark.parametrize("text", ["", "1.8 0.001 16\n" * 50, "1.8 0.001\n" * 200, "1.8 nan 16\n" * 200, "1.8 x 16\n" * 200])
def test_bad_model_draws_fail(tmp_path, text):
    path = tmp_path / "draws.txt"
    path.write_text(text)
    with pytest.raises(DataError):
        plot_curves.read_draws(path)


def test_model_case_plots(tmp_path):
    png = tmp_path / "model.png"
    run(["model", str(png), f"tt={CASES / 'plot_model_draws.txt'}"])
    assert png.exists() and png.stat().st_size < 80_000
