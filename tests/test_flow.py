import importlib.util
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


def case(name):
    return (CASES / name).read_text()


# ONE CORNER'S TIMING
def test_slow_corner_slacks_and_paths():
    slacks = flow_run.parse_sta(case("flow_sta_slow.txt"))
    assert slacks["setup"] == pytest.approx(297.614)
    assert slacks["hold"] == pytest.approx(0.208)
    assert slacks["setup_path"] == "strobe_rise$_DFFE_NN0P_ to strobe, output port clocked by clk"
    assert "removal check" in slacks["hold_path"]
    assert slacks["hold_path"].startswith("en_sync[1]$_DFF_PN0_ to ss$_DFFE_PN0P_")


def test_fast_corner_slacks():
    slacks = flow_run.parse_sta(case("flow_sta_fast.txt"))
    assert slacks["setup"] == pytest.approx(299.150)
    assert slacks["hold"] == pytest.approx(0.119)


def test_violated_hold_stays_negative():
    slacks = flow_run.parse_sta(case("flow_sta_violated.txt"))
    assert slacks["hold"] == pytest.approx(-0.042)
    assert slacks["setup"] == pytest.approx(297.614)


@pytest.mark.parametrize("name", ["flow_sta_no_hold_path.txt", "flow_sta_garbled.txt", "flow_sta_unconstrained.txt"])
def test_broken_session_raises(name):
    with pytest.raises(flow_run.FlowError):
        flow_run.parse_sta(case(name))


@pytest.mark.parametrize(
    "old, new",
    [
        ("check_setup 1", "check_setup 0"),
        ("worst slack min 0.208", "worst slack min INF"),
        ("worst slack min 0.208", ""),
        ("worst slack min 0.208", "worst slack min 0.208\nworst slack min 0.208"),
        ("worst slack min 0.208", "worst slack min 0.108"),
        ("== setup path\n", "== setup path\n== setup path\n"),
        ("            0.208   slack (MET)", "            0.208   slack"),
    ],
)
def test_edited_session_raises(old, new):
    text = case("flow_sta_slow.txt")
    assert old in text
    with pytest.raises(flow_run.FlowError):
        flow_run.parse_sta(text.replace(old, new, 1))


# WORST OVER CORNERS
# Setup is worst at slow and hold at fast, so each figure must come from its own corner.
@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
@pytest.mark.parametrize("files", [("flow_sta_slow.txt", "flow_sta_fast.txt"), ("flow_sta_fast.txt", "flow_sta_slow.txt")])
def test_worst_over_corners(order, files):
    corners = {corner: flow_run.parse_sta(case(name)) for corner, name in zip(order, files)}
    worst = flow_run.worst_over_corners(corners)
    assert worst["setup"] == pytest.approx(297.614)
    assert worst["hold"] == pytest.approx(0.119)


@pytest.mark.parametrize("order", [("flow_sta_violated.txt", "flow_sta_fast.txt"), ("flow_sta_fast.txt", "flow_sta_violated.txt")])
def test_negative_slack_is_the_worst(order):
    corners = {corner: flow_run.parse_sta(case(name)) for corner, name in zip(("slow", "fast"), order)}
    assert flow_run.worst_over_corners(corners)["hold"] == pytest.approx(-0.042)


def test_no_corner_raises():
    with pytest.raises(flow_run.FlowError):
        flow_run.worst_over_corners({})


def test_session_enables_removal_checks():
    assert "set sta_recovery_removal_checks_enabled 1" in flow_run.STA_SCRIPT
    assert "-path_delay min" in flow_run.STA_SCRIPT


# ROUTING
def route_metrics():
    return json.loads(case("flow_route_metrics.json"))


def test_last_violation_count_is_taken():
    assert flow_run.parse_route_violations(case("flow_route_log.txt"), route_metrics()) == 3


@pytest.mark.parametrize(
    "old, new",
    [
        ("Number of violations = 3.", "Number of violations = 3x."),
        ("Number of violations = 3.", "Number of violations = ."),
        ("[INFO DRT-0199]", "[INFO DRT-0000]"),
    ],
)
def test_broken_route_log_raises(old, new):
    with pytest.raises(flow_run.FlowError):
        flow_run.parse_route_violations(case("flow_route_log.txt").replace(old, new), route_metrics())


@pytest.mark.parametrize("count", [0, 45, None])
def test_route_metrics_must_agree(count):
    metrics = route_metrics()
    metrics["detailedroute__route__drc_errors"] = count
    with pytest.raises(flow_run.FlowError):
        flow_run.parse_route_violations(case("flow_route_log.txt"), metrics)


# DESIGN SIZE
def test_design_counts_and_area():
    design = flow_run.parse_design(json.loads(case("flow_report.json")))
    assert design == {"cells": 258, "registers": 44, "taps": 67, "area_um2": pytest.approx(2404.81)}


@pytest.mark.parametrize("key", ["finish__design__instance__count__stdcell", "finish__design__instance__area__stdcell"])
def test_design_key_missing_raises(key):
    metrics = json.loads(case("flow_report.json"))
    del metrics[key]
    with pytest.raises(flow_run.FlowError):
        flow_run.parse_design(metrics)


# FLOW VARIABLES
def test_make_variables():
    text = "CORNERS: slow fast\nSLOW_LIB_FILES: /pdk/ss.lib\n"
    assert flow_run.parse_make_variables(text, ["CORNERS", "SLOW_LIB_FILES"]) == {
        "CORNERS": ["slow", "fast"],
        "SLOW_LIB_FILES": ["/pdk/ss.lib"],
    }


def test_make_variable_unset_raises():
    with pytest.raises(flow_run.FlowError):
        flow_run.parse_make_variables("CORNERS: slow fast\nFAST_LIB_FILES: \n", ["CORNERS", "FAST_LIB_FILES"])


# WHOLE BENCH
def test_bench_fails_without_flow_results(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow_run, "WORK", tmp_path / "flow")
    monkeypatch.setattr(sys, "argv", ["run.py", "--reuse"])
    assert flow_run.main() == 1
    assert " = " not in capsys.readouterr().out
