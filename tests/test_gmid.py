import math
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import gmid  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
EKV = CASES / "gmid_ekv.csv"
HUMP = CASES / "gmid_hump.csv"

# EKV CASE PARAMETERS
SLOPE_UT = 1.4 * 0.025852
THRESHOLD = 0.45


def close(value, rel=1e-6):
    return pytest.approx(value, rel=rel, abs=0)


def ekv_point(inversion, length):
    """gm/ID, ID/W in A/um and VGS of the synthetic device at F = inversion."""
    gm_id = (1 - math.exp(-inversion)) / inversion / SLOPE_UT
    id_w = 1e-6 / length * inversion ** 2
    vgs = THRESHOLD + 2 * SLOPE_UT * math.log(math.exp(inversion) - 1)
    return gm_id, id_w, vgs


# KNOWN ANSWERS

@pytest.mark.parametrize("length", [1.0, 0.5])
@pytest.mark.parametrize("inversion", [0.7, 2.0, 5.0])
def test_ekv_known_answer(length, inversion):
    table = gmid.Table.read(EKV)
    gm_id, id_w, vgs = ekv_point(inversion, length)
    assert table.lookup(length, gm_id, "id_w") == close(id_w, 2e-3)
    assert table.lookup(length, gm_id, "vgs") == pytest.approx(vgs, abs=1e-3)
    assert table.lookup(length, gm_id, "gm_gds") == close(10 * gm_id, 1e-3)


def test_cgg_per_width():
    table = gmid.Table.read(EKV)
    assert table.lookup(1.0, 15, "cgg_w") == close(5e-15 * 1.0)
    assert table.lookup(0.5, 15, "cgg_w") == close(5e-15 * 0.5)


def test_weak_inversion_branch():
    # Leakage pulls gm/ID down near VGS = 0, so every value is crossed twice.
    table = gmid.Table.read(EKV)
    for inversion in (0.7, 2.0):
        gm_id, _, vgs = ekv_point(inversion, 1.0)
        assert gm_id > 10
        assert table.lookup(1.0, gm_id, "vgs") == pytest.approx(vgs, abs=1e-3)
    assert table.lookup(1.0, 26.0, "vgs") > 0.28


def test_row_order_does_not_matter(tmp_path):
    lines = EKV.read_text().splitlines()
    header = [line for line in lines if line.startswith("#")] + [lines[2]]
    rows = lines[3:]
    reversed_table = tmp_path / "reversed.csv"
    reversed_table.write_text("\n".join(header + rows[::-1]) + "\n")
    forward = gmid.Table.read(EKV)
    backward = gmid.Table.read(reversed_table)
    for gm_id in (8, 15, 22):
        assert backward.lookup(1.0, gm_id, "vgs") == forward.lookup(1.0, gm_id, "vgs")


def test_hump():
    # Before the hump gm/ID falls to 19.67 at VGS 0.43, after it 19.56 is reached at 0.52.
    table = gmid.Table.read(HUMP)
    assert table.lookup(1.0, 5.0, "vgs") == pytest.approx(1.0, abs=1e-6)
    assert 0.39 < table.lookup(1.0, 20.2, "vgs") < 0.40
    assert 0.52 < table.lookup(1.0, 19.3, "vgs") < 0.53
    with pytest.raises(gmid.GmidError, match="hump"):
        table.lookup(1.0, 19.6, "vgs")


def test_lookup_by_name(tmp_path):
    shutil.copy(EKV, tmp_path / "nfet_01v8_lvt_ss_hot.csv")
    gm_id, id_w, _ = ekv_point(2.0, 1.0)
    value = gmid.lookup("sky130_fd_pr__nfet_01v8_lvt", 1, "ss_hot", gm_id, "id_w", tmp_path)
    assert value == close(id_w, 2e-3)


# BAD REQUESTS

def test_unknown_device(tmp_path):
    with pytest.raises(gmid.GmidError, match="unknown device 'nokit'"):
        gmid.lookup("nokit", 1, "tt", 10, "id_w", tmp_path)


def test_unknown_corner(tmp_path):
    with pytest.raises(gmid.GmidError, match="unknown corner"):
        gmid.lookup("nfet_01v8", 1, "warm", 10, "id_w", tmp_path)


def test_unknown_length(tmp_path):
    with pytest.raises(gmid.GmidError, match="no length 3"):
        gmid.lookup("nfet_01v8", 3, "tt", 10, "id_w", tmp_path)
    with pytest.raises(gmid.GmidError, match="no length 2"):
        gmid.Table.read(EKV).lookup(2.0, 10, "id_w")


def test_unknown_column():
    with pytest.raises(gmid.GmidError, match="unknown column"):
        gmid.Table.read(EKV).lookup(1.0, 10, "ft")


@pytest.mark.parametrize("gm_id", [30.0, 0.5, -1.0])
def test_gm_id_outside(gm_id):
    with pytest.raises(gmid.GmidError, match="outside"):
        gmid.Table.read(EKV).lookup(1.0, gm_id, "id_w")


# BAD TABLES

def test_missing_table(tmp_path):
    with pytest.raises(gmid.GmidError, match="not found"):
        gmid.lookup("pfet_01v8", 1, "tt", 10, "id_w", tmp_path)


def test_garbled_table():
    with pytest.raises(gmid.GmidError, match="not numeric"):
        gmid.Table.read(CASES / "gmid_garbled.csv")


def test_short_row():
    with pytest.raises(gmid.GmidError, match="fields"):
        gmid.Table.read(CASES / "gmid_short_row.csv")


@pytest.mark.parametrize("text", ["", "# comment only\n", "l,w,vgs\n1,2,0.1\n1,2,0.2\n",
                                  "nan\n"])
def test_empty_or_headless_table(tmp_path, text):
    path = tmp_path / "bad.csv"
    path.write_text(text)
    with pytest.raises(gmid.GmidError):
        gmid.Table.read(path)


# DECK AND SWEEP OUTPUT

def test_deck_polarity():
    nfet = gmid.deck("nfet_01v8_lvt", "ss_cold", "kit.lib")
    pfet = gmid.deck("pfet_01v8", "ff_cold", "kit.lib")
    assert ".lib kit.lib ss\n.temp -40\n" in nfet
    assert "dc vg 0 1.8 0.01" in nfet and "vd d 0 0.6\n" in nfet
    assert "dc vg 0 -1.8 -0.01" in pfet and "vd d 0 -0.6\n" in pfet
    assert ".option num_threads=1" in pfet
    assert pfet.count("sky130_fd_pr__pfet_01v8 w=5 l=") == 6
    assert "ad=1.45 as=1.45 pd=10.58 ps=10.58" in pfet
    assert "@m.xl4.msky130_fd_pr__pfet_01v8[cgg]" in pfet
    with pytest.raises(gmid.GmidError, match="nokit"):
        gmid.deck("nokit", "tt", "kit.lib")


def test_missing_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(gmid.GmidError, match="kit library not found"):
        gmid.model_library()


def fake_sweep(path, device, value, points=None):
    lengths = gmid.DEVICES[device][1]
    points = points or round(gmid.VGS_MAX / gmid.VGS_STEP) + 1
    names = [gmid.probe_name(device, index, quantity)
             for index in range(len(lengths)) for quantity in gmid.PROBES]
    lines = [" ".join(["v-sweep"] + names)]
    for k in range(points):
        lines.append(" ".join([f"{-k * gmid.VGS_STEP:g}"] + [value(q) for _ in lengths
                                                              for q in gmid.PROBES]))
    path.write_text("\n".join(lines) + "\n")


def test_parse_sweep_pfet(tmp_path):
    raw = {"id": "-2e-6", "gm": "4e-5", "gds": "1e-6", "cgg": "1e-14", "cgs": "-6e-15",
           "cgd": "-1e-16", "cgso": "1e-15", "cgdo": "2e-15", "cgbo": "0", "vth": "-0.9"}
    path = tmp_path / "sweep.txt"
    fake_sweep(path, "pfet_01v8_lvt", raw.get)
    rows = gmid.parse_sweep(path, "pfet_01v8_lvt")
    assert len(rows) == 3 * 181
    row = dict(zip(gmid.COLUMNS, rows[181 + 10]))
    assert row["l"] == 0.5 and row["vgs"] == pytest.approx(0.1)
    assert row["id"] == 2e-6 and row["id_w"] == close(0.4e-6)
    assert row["gm_id"] == close(20) and row["gm_gds"] == close(40)
    assert row["cgg"] == close(1.3e-14)
    assert row["cgs"] == close(7e-15) and row["cgd"] == close(2.1e-15)
    assert row["vth"] == 0.9


def test_parse_sweep_bad(tmp_path):
    path = tmp_path / "sweep.txt"
    with pytest.raises(gmid.GmidError, match="missing"):
        gmid.parse_sweep(path, "nfet_01v8")
    fake_sweep(path, "nfet_01v8", lambda quantity: "1e-6", points=100)
    with pytest.raises(gmid.GmidError, match="bad sweep data"):
        gmid.parse_sweep(path, "nfet_01v8")
    fake_sweep(path, "nfet_01v8", lambda quantity: "nan")
    with pytest.raises(gmid.GmidError, match="bad sweep data"):
        gmid.parse_sweep(path, "nfet_01v8")
    fake_sweep(path, "pfet_01v8_lvt", lambda quantity: "1e-6")
    with pytest.raises(gmid.GmidError, match="columns"):
        gmid.parse_sweep(path, "nfet_01v8")


def test_make_rules_match():
    rules = (Path(__file__).resolve().parent.parent / "mk" / "gmid.mk").read_text()
    settings = dict(line.split(" := ", 1) for line in rules.splitlines() if " := " in line)
    assert settings["GMID_DEVICES"].split() == list(gmid.DEVICES)
    assert settings["GMID_CORNERS"].split() == list(gmid.CORNERS)
