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
        Counter({"s0": 1, "s1": 2, "s2": 4, "s3": 8, "s4": 16, "sh": 1})
    assert gates[0] is None and gates[-1] is None


def test_weighted_bits_share_the_row_centre():
    gates, fingers = unit_fingers()
    centre = (len(gates) - 1) / 2
    for net in ("s1", "s2", "s3", "s4"):
        assert sum(fingers[net]) / len(fingers[net]) == pytest.approx(centre)
