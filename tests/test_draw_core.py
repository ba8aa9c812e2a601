import sys
from collections import Counter, defaultdict
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import draw_core  # noqa: E402


def spine_with(extents, nets=None):
    spine = draw_core.Spine(draw_core.Layout("test"), 0.0, nets or list(extents))
    for net, xs in extents.items():
        spine.x[net].extend(xs)
    return spine


# TRACK PACKING
def test_disjoint_nets_share_a_track():
    assert spine_with({"a": [0, 5], "c": [3, 7], "b": [6, 9]}).packed() == {"a": 0, "c": 1, "b": 0}


def test_nets_closer_than_the_gap_keep_their_own_tracks():
    for extents in ({"a": [0, 5], "b": [5.5, 9]}, {"b": [5.5, 9], "a": [0, 5]}):
        plan = spine_with(extents).packed()
        assert plan["a"] != plan["b"]


def test_bottom_nets_take_the_lowest_tracks():
    plan = spine_with({"a": [0, 5], "ground": [0, 20], "b": [6, 9]}).packed(bottom=["ground"])
    assert plan == {"a": 0, "b": 0, "ground": 1}


def test_a_net_with_no_via_fails():
    with pytest.raises(ValueError):
        spine_with({"a": [0, 5]}, nets=["a", "b"]).packed()


# DAC UNIT ROW
def unit_fingers():
    strips, gates = draw_core.dac_array()
    fingers = defaultdict(list)
    for i, gate in enumerate(gates):
        if gate is not None:
            fingers[strips[i] if strips[i] != "gnd" else strips[i + 1]].append(i)
    return gates, fingers


def test_each_bit_has_its_binary_weight_of_units():
    gates, fingers = unit_fingers()
    assert Counter({net: len(index) for net, index in fingers.items()}) == \
        Counter({"c0": 1, "c1": 2, "c2": 4, "c3": 8, "c4": 16, "ch": 1})
    assert gates[0] is None and gates[-1] is None


def test_weighted_bits_share_the_row_centre():
    gates, fingers = unit_fingers()
    centre = (len(gates) - 1) / 2
    for net in ("c1", "c2", "c3", "c4"):
        assert sum(fingers[net]) / len(fingers[net]) == pytest.approx(centre)


# CASCODES
def test_every_unit_has_two_microns_of_cascode():
    _, fingers = unit_fingers()
    for bit, w, count in draw_core.CASCODES:
        assert w * count == pytest.approx(2.0 * len(fingers[f"c{bit}"]))


def test_cascode_sources_face_the_units_at_both_ends():
    assert draw_core.cascode_strips(0, 1) == ["c0", "s0"]
    assert draw_core.cascode_strips(3, 4) == ["c3", "s3", "c3", "s3", "c3"]


def test_raised_strips_reach_the_spine_above():
    layout = draw_core.Layout("test")
    below = draw_core.Spine(layout, 0.0, ["a", "b", "g"])
    above = draw_core.Spine(layout, 10.0, ["b"])
    row = draw_core.Row(layout, below, below.top + 0.97, 2.0)
    row.above = above
    row.mos(2.0, 2.0, 0.5, ["a", "b", "a"], ["g", "g"], raised=("b",))
    assert set(below.x) == {"a", "g"} and len(below.x["a"]) == 2
    assert set(above.x) == {"b"}


# STEP RESISTOR HEADS
def test_clear_x_keeps_away_from_every_via():
    spine = spine_with({"a": [1.0, 3.0], "b": [2.2]})
    assert draw_core.clear_x(spine, 0.0, 2.6) == pytest.approx(1.7)
    assert draw_core.clear_x(spine, 0.0, 5.0) == pytest.approx(5.0)


def test_clear_x_fails_without_room():
    with pytest.raises(ValueError):
        draw_core.clear_x(spine_with({"a": [1.0, 1.8]}), 1.2, 1.4)
