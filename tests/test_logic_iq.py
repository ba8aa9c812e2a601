import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure_harness import CASES, MeasureError, control_block, run_deck  # noqa: E402


def measure_case(name):
    """The iq bench's control block run on tests/cases/logic_iq_NAME.sp."""
    path = CASES / f"logic_iq_{name}.sp"
    lines = path.read_text().splitlines()
    return run_deck("\n".join(lines) + "\n" + control_block("iq") + ".end\n")


def test_logic_share_of_the_last_window():
    figures = measure_case("share")
    assert figures["iq_logic_ua"] == pytest.approx(2.375, rel=1e-3)
    assert figures["iq_ua"] == pytest.approx(18 + 2.375, rel=1e-3)


def test_drift_counts_the_logic_too():
    assert measure_case("share")["iq_drift_ua"] == pytest.approx(2.375 - 1.5, rel=1e-3)


def test_cmp_level_in_the_last_window():
    assert measure_case("share")["cmp_v"] == pytest.approx(0.05, rel=1e-3)


def test_ready_after_the_step_marks_fails():
    with pytest.raises(MeasureError):
        measure_case("late_ready")


def test_logic_without_its_meter_fails():
    with pytest.raises(MeasureError):
        measure_case("no_meter")
