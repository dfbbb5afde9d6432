"""gm/ID table lookup tests"""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import gmid  # noqa: E402
from gmid import GmidError, lookup  # noqa: E402


# Synthetic table. gm/ID rises to a peak of 20 at VGS = 0.1 V and then falls
# linearly, so a target of 19 has a weak-side answer (0.05 V) and a strong-side
# answer (0.15 V). ID/W is exponential in VGS and the other columns are linear,
# so the interpolated row is exact.
def synthetic_row(vgs):
    gm_id = 18.0 + 20.0 * vgs if vgs < 0.1 else 20.0 - 20.0 * (vgs - 0.1)
    return (vgs, 1e-6 * 10 ** (2 * vgs), gm_id, 1e10 * (1 + vgs),
            50.0 - 40.0 * vgs, 0.05 + 0.2 * vgs, 0.5 + 0.01 * vgs)


def write_table(folder, device="nfet", corner="tt", length_um=0.15, vsb=0.0, body=None):
    path = Path(folder) / gmid.table_name(device, corner, length_um, vsb)
    if body is None:
        rows = [synthetic_row(step / 10) for step in range(11)]
        body = ",".join(gmid.COLUMNS) + "\n" + "".join(
            ",".join(f"{value:.10g}" for value in row) + "\n" for row in rows)
    path.write_text(f"{gmid.HEADER_TAG}\n# device=synthetic\n{body}")
    return path


def test_known_answer(tmp_path):
    write_table(tmp_path)
    row = lookup("nfet", "tt", 0.15, 0.0, 11.0, table_dir=tmp_path)
    expected = synthetic_row(0.55)
    assert row["vgs"] == pytest.approx(0.55, rel=1e-9)
    assert row["id_per_w"] == pytest.approx(1e-6 * 10 ** 1.1, rel=1e-9)
    assert row["gm_id"] == pytest.approx(11.0)
    assert row["ft_hz"] == pytest.approx(expected[3], rel=1e-9)
    assert row["gm_gds"] == pytest.approx(expected[4], rel=1e-9)
    assert row["vdsat"] == pytest.approx(expected[5], rel=1e-9)
    assert row["vth"] == pytest.approx(expected[6], rel=1e-9)


def test_strong_inversion_side(tmp_path):
    write_table(tmp_path)
    row = lookup("nfet", "tt", 0.15, 0.0, 19.0, table_dir=tmp_path)
    assert row["vgs"] == pytest.approx(0.15, rel=1e-9)
    assert row["id_per_w"] == pytest.approx(1e-6 * 10 ** 0.3, rel=1e-9)


def test_grid_point_and_aliases(tmp_path):
    write_table(tmp_path, device="pfet", corner="ss_cold", length_um=1.0, vsb=0.6)
    for name in ("pfet", "pfet_01v8", "sky130_fd_pr__pfet_01v8"):
        row = lookup(name, "ss_cold", 1.0, -0.6, 10.0, table_dir=tmp_path)
        assert row["vgs"] == pytest.approx(0.6, rel=1e-9)
        assert row["id_per_w"] == pytest.approx(1e-6 * 10 ** 1.2, rel=1e-9)


@pytest.mark.parametrize("gm_id", [25.0, 1.0, math.nan])
def test_off_branch_refused(tmp_path, gm_id):
    write_table(tmp_path)
    with pytest.raises(GmidError, match="outside the strong-inversion branch"):
        lookup("nfet", "tt", 0.15, 0.0, gm_id, table_dir=tmp_path)


def test_missing_table(tmp_path):
    with pytest.raises(GmidError, match="missing.*gmid.py sweep"):
        lookup("nfet", "tt", 0.15, 0.0, 10.0, table_dir=tmp_path)


@pytest.mark.parametrize("body, message", [
    ("vgs,gm_id,id_per_w,ft_hz,gm_gds,vdsat,vth\n0,1,1,1,1,1,1\n0.1,1,1,1,1,1,1\n",
     "column header"),
    (",".join(gmid.COLUMNS) + "\n0,1e-6,20,1e9,10,0.1,0.5\n0.1,1e-6,19,x,10,0.1,0.5\n",
     "not a number"),
    (",".join(gmid.COLUMNS) + "\n0,1e-6,20,1e9,10,0.1,0.5\n0.1,1e-6,19,1e9,10\n",
     "fields, expected 7"),
    (",".join(gmid.COLUMNS) + "\n0,1e-6,20,1e9,10,0.1,0.5\n0,1e-6,19,1e9,10,0.1,0.5\n",
     "not strictly increasing"),
    ("", "no column header"),
    (",".join(gmid.COLUMNS) + "\n0,1e-6,20,1e9,10,0.1,0.5\n", "fewer than 2"),
], ids=["swapped-header", "text-field", "short-row", "repeated-vgs", "empty", "one-row"])
def test_garbled_table(tmp_path, body, message):
    write_table(tmp_path, body=body)
    with pytest.raises(GmidError, match=message):
        lookup("nfet", "tt", 0.15, 0.0, 19.5, table_dir=tmp_path)


@pytest.mark.parametrize("device, corner, length_um, vsb, message", [
    ("nmos", "tt", 0.15, 0.0, "unknown device"),
    ("nfet_03v3", "tt", 0.15, 0.0, "unknown device"),
    ("nfet", "nokit", 0.15, 0.0, "unknown corner"),
    ("nfet", "ss", 0.15, 0.0, "unknown corner"),
    ("nfet", "tt", 0.3, 0.0, "L 0.3 is not tabulated"),
    ("nfet", "tt", 0.15, 0.3, "VSB 0.3 is not tabulated"),
])
def test_request_refused(tmp_path, device, corner, length_um, vsb, message):
    write_table(tmp_path)
    with pytest.raises(GmidError, match=message):
        lookup(device, corner, length_um, vsb, 10.0, table_dir=tmp_path)


def test_command_line(tmp_path, capsys):
    write_table(tmp_path)
    status = gmid.main(["lookup", "nfet", "tt", "0.15", "--vsb", "0", "--gm-id", "11",
                        "--tables", str(tmp_path)])
    output = capsys.readouterr().out
    assert status == 0
    assert "vgs      = 0.5500 V" in output
    assert "(12.59 uA/um)" in output

    status = gmid.main(["lookup", "nfet", "nokit", "0.15", "--gm-id", "11",
                        "--tables", str(tmp_path)])
    assert status == 2
    assert "unknown corner 'nokit'" in capsys.readouterr().err


def test_deck_geometry():
    deck = gmid.build_deck("ss_hot", "data")
    devices = [line for line in deck.splitlines() if line.startswith("XM")]
    assert len(devices) == 20
    for line in devices:
        for name in ("ad=", "as=", "pd=", "ps="):
            assert name in line
    assert "set num_threads=1" in deck
    assert deck.count(".lib ") == 1
    assert ".temp 85" in deck


def test_project_tables():
    for corner in gmid.CORNERS:
        for length_um in gmid.LENGTHS_UM:
            for vsb in gmid.VSB_VALUES:
                for gm_id in (4.0, 15.0):
                    row = lookup("nfet", corner, length_um, vsb, gm_id)
                    assert 0.2 < row["vgs"] < 1.8
                    assert 1e-9 < row["id_per_w"] < 1e-3
                    assert 1e8 < row["ft_hz"] < 2e11


def test_corner_of_process_and_temperature():
    assert gmid.corner_of("ss", 85) == "ss_hot"
    assert gmid.corner_of("FF", -40.0) == "ff_cold"
    assert gmid.corner_of("tt", 27) == "tt"
    with pytest.raises(gmid.GmidError, match="no table for process 'tt' at 85"):
        gmid.corner_of("tt", 85)
    with pytest.raises(gmid.GmidError, match="no table"):
        gmid.corner_of("nokit", 27)
