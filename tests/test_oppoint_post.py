"""Tests of the operating-point post-script on synthetic runs."""

import csv
import importlib.util
import pathlib
import sys

import numpy as np
import pytest

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path[:0] = [str(ROOT)]

from measure import MeasureError  # noqa: E402
from tools import gmid  # noqa: E402
from tools.gmid import GmidError  # noqa: E402

NAMES = ["stack", "v(rfin,vss)", "v(xdut.vb1,vss)", "v(xdut.d1,vss)", "v(xdut.s2,vss)",
         "v(xdut.vb2,vss)", "v(xdut.d2,vss)", "v(xdut.vdda,vss)"]

# stack levels with unequal gate drives, so that a swap of M1 and M2 shows
LEVELS = {"stack": 2.5e-3, "v(rfin,vss)": 0.03, "v(xdut.vb1,vss)": 1.01,
          "v(xdut.d1,vss)": 0.6, "v(xdut.s2,vss)": 0.62, "v(xdut.vb2,vss)": 1.42,
          "v(xdut.d2,vss)": 1.78, "v(xdut.vdda,vss)": 1.8}


def load_post():
    spec = importlib.util.spec_from_file_location("oppoint_post",
                                                  ROOT / "benches" / "oppoint_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def table_vdsat(corner, vgs):
    """vdsat of the table row at exactly this VGS."""
    path = ROOT / "gmid" / f"nfet_01v8_{corner}_L0.15_vsb0.0.csv"
    rows = csv.DictReader(line for line in path.read_text().splitlines()
                          if not line.startswith("#"))
    for row in rows:
        if abs(float(row["vgs"]) - vgs) < 1e-9:
            return float(row["vdsat"])
    raise AssertionError(f"no row at {vgs} V in {path}")


def write_run(folder, levels, ramp=None):
    t = np.arange(0, 1e-6 + 1e-15, 200e-12)
    columns = {name: np.full_like(t, value) for name, value in levels.items()}
    if ramp:
        name, volts = ramp
        columns[name] = columns[name] + volts * t / 1e-6
    header = "time " + " ".join(NAMES)
    table = np.column_stack([t] + [columns[name] for name in NAMES])
    np.savetxt(folder / "oppoint.dat", table, fmt="%.10e", header=header, comments="")


def run_post(folder, corner, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    process, temperature = gmid.CORNERS.get(corner, (corner, 27.0))
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setenv("SIGNOFF_PROCESS", process)
    monkeypatch.setenv("SIGNOFF_TEMP", f"{temperature:g}")
    load_post().main()
    values = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
def test_known_levels(tmp_path, monkeypatch, capsys, corner):
    print(f"operating point at {corner}", file=sys.stderr)
    write_run(tmp_path, LEVELS)
    values = run_post(tmp_path, corner, monkeypatch, capsys)

    # M1 at 0.98 V and M2 at 0.80 V, both on table rows
    vdsat1 = table_vdsat(corner, 0.98)
    vdsat2 = table_vdsat(corner, 0.80)
    assert vdsat1 > vdsat2
    assert values["stack_ma"] == pytest.approx(2.5, rel=1e-9)
    assert values["d1_v"] == pytest.approx(0.6, rel=1e-9)
    assert values["g2_v"] == pytest.approx(1.42, rel=1e-9)
    assert values["m1_vdsat_mv"] == pytest.approx(1e3 * vdsat1, rel=1e-6)
    assert values["m2_vdsat_mv"] == pytest.approx(1e3 * vdsat2, rel=1e-6)
    assert values["m1_margin_mv"] == pytest.approx(1e3 * (0.57 - vdsat1), rel=1e-6)
    assert values["m2_margin_mv"] == pytest.approx(1e3 * (1.16 - vdsat2), rel=1e-6)
    assert values["g2_headroom_mv"] == pytest.approx(380.0, rel=1e-6)


def test_corners_read_their_own_tables(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, LEVELS)
    typical = run_post(tmp_path, "tt", monkeypatch, capsys)
    cold = run_post(tmp_path, "ss_cold", monkeypatch, capsys)
    assert typical["m1_vdsat_mv"] != pytest.approx(cold["m1_vdsat_mv"], rel=1e-3)


def test_missing_and_garbled_runs(tmp_path, monkeypatch, capsys):
    with pytest.raises(MeasureError, match="oppoint.dat: no such file"):
        run_post(tmp_path, "tt", monkeypatch, capsys)
    write_run(tmp_path, LEVELS)
    path = tmp_path / "oppoint.dat"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].rsplit(maxsplit=1)[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="8 columns, expected 9"):
        run_post(tmp_path, "tt", monkeypatch, capsys)


def test_unsettled_level_is_refused(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, LEVELS, ramp=("v(xdut.d1,vss)", 0.1))
    with pytest.raises(MeasureError, match="d1.* still moves"):
        run_post(tmp_path, "tt", monkeypatch, capsys)


def test_gate_drive_off_the_table_is_refused(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, dict(LEVELS, **{"v(xdut.vb2,vss)": 3.0}))
    with pytest.raises(MeasureError, match="M2: VGS"):
        run_post(tmp_path, "tt", monkeypatch, capsys)


def test_unknown_corner_is_refused(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, LEVELS)
    with pytest.raises(GmidError, match="no table for process 'nokit'"):
        run_post(tmp_path, "nokit", monkeypatch, capsys)
