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


def test_a_tap_given_the_spine_above_rises_to_it():
    layout = draw_core.Layout("test")
    below = draw_core.Spine(layout, 0.0, ["a", "gnd"])
    above = draw_core.Spine(layout, 10.0, ["vin"])
    above.x["vin"].append(3.6)
    row = draw_core.Row(layout, below, below.top + 0.97, 1.0)
    row.tap(2.0, 4.0, "n", up=above)
    assert not below.x and above.x["vin"] == pytest.approx([3.6, 3.1])


# STEP RESISTOR HEADS
def test_clear_x_keeps_away_from_every_via():
    spine = spine_with({"a": [1.0, 3.0], "b": [2.2]})
    assert draw_core.clear_x(spine, 0.0, 2.6) == pytest.approx(1.7)
    assert draw_core.clear_x(spine, 0.0, 5.0) == pytest.approx(5.0)


def test_clear_x_fails_without_room():
    with pytest.raises(ValueError):
        draw_core.clear_x(spine_with({"a": [1.0, 1.8]}), 1.2, 1.4)


# DIVIDER
def divider_rows():
    layout = draw_core.Layout("test")
    spine = draw_core.Spine(layout, 0.0, draw_core.divider_tracks())
    rows, _ = draw_core.divider(layout, spine, spine.top - 0.9)
    return layout, rows


def test_divider_has_fifteen_units_and_two_dummies_of_forty_microns():
    layout, rows = divider_rows()
    bodies = [polygon.bounding_box() for polygon in layout.cell.polygons
              if (polygon.layer, polygon.datatype) == draw_core.RES_MARK]
    assert len(bodies) == 17 == len(rows)
    assert all((x1 - x0) == pytest.approx(40.0) for (x0, _), (x1, _) in bodies)
    assert sorted(draw_core.DIVIDER_ROWS) == list(range(1, 16))


def test_core_holds_the_divider_and_the_step_resistor():
    layout, _ = draw_core.draw()
    lengths = sorted(round(x1 - x0, 3) for polygon in layout.cell.polygons
                     if (polygon.layer, polygon.datatype) == draw_core.RES_MARK
                     for (x0, _), (x1, _) in [polygon.bounding_box()])
    assert lengths == [40.0] * 17 + [draw_core.STEP_LENGTH]


@pytest.mark.parametrize("net", ["tap_1v2", "tap_1v0"])
def test_each_tap_is_common_centroid(net):
    _, rows = divider_rows()
    below = next(units for units, name in draw_core.DIVIDER_TAPS.items() if name == net)
    centres = [rows[row] for row in draw_core.DIVIDER_ROWS]
    lower, upper = centres[:below], centres[below:]
    assert sum(upper) / len(upper) == pytest.approx(sum(lower) / len(lower), abs=draw_core.GRID)


def test_taps_sit_where_the_schematic_has_them():
    ends = {}
    schematic = Path(__file__).resolve().parent.parent / "cells" / "odila_divider.spice"
    for line in schematic.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("XR") and "dummy" not in fields[0]:
            ends[fields[2]] = fields[1]
    units, node, taps = 0, "gnd", {}
    while node in ends:
        node = ends[node]
        units += 1
        if node.startswith("tap"):
            taps[units] = node
    assert units == 15 and node == "vout"
    assert taps == draw_core.DIVIDER_TAPS


@pytest.mark.parametrize("taps", [{10: "tap_1v2", 12: "tap_1v0"}, {10: "tap_1v2", 13: "tap_1v0"}])
def test_columns_never_overlap_and_taps_stay_clear_down_to_their_tracks(taps, monkeypatch):
    monkeypatch.setattr(draw_core, "DIVIDER_TAPS", taps)
    offsets = draw_core.divider_columns()
    taken = Counter()
    for net, side, rows in draw_core.divider_nodes():
        low = -1 if net in taps.values() else min(rows)
        for row in range(low, max(rows) + 1):
            taken[(side, offsets[(net, side)], row)] += 1
    assert max(taken.values()) == 1
    assert offsets[("gnd", "left")] == 0
    assert offsets[("gnd", "right")] > max(offset for (net, side), offset in offsets.items()
                                           if side == "right" and net != "gnd")


@pytest.mark.parametrize("taps, order", [({10: "tap_1v2", 12: "tap_1v0"}, ["tap_1v2", "tap_1v0"]),
                                         ({10: "tap_1v2", 13: "tap_1v0"}, ["tap_1v2", "tap_1v0"]),
                                         ({11: "tap_1v2", 12: "tap_1v0"}, ["tap_1v0", "tap_1v2"])])
def test_the_tap_farther_left_takes_the_higher_track(taps, order, monkeypatch):
    monkeypatch.setattr(draw_core, "DIVIDER_TAPS", taps)
    tracks = draw_core.divider_tracks()
    assert [net for net in tracks if net.startswith("tap")] == order
    assert tracks[-1] == "gnd"
