"""Calibration logic co-simulation tests"""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "cal_cosim_smoke.cir"
LIBRARY = ROOT / "build" / "cal_cosim.so"
SOURCES = [ROOT / "rtl" / "cal_fsm.sv", ROOT / "rtl" / "cal_cosim.v",
           ROOT / "cosim" / "cal_shim.cpp"]
BUILD_COMMAND = ["make", "cosim"]

HALF = 0.9
PERIOD = 20e-9
FIRST_CLOCK_EDGE = 10e-9
READY_TIME = 115e-9
EN_TO_DONE_CYCLES = 56
EDGES_TO_DONE = 55
EDGES_TO_DET_EN = 3
SETTLE_CYCLES = 4
CYCLES_PER_CODE = 3
CODE_COUNT = 16
SETTLE_CODE = 8
EXPECTED_BEST = 6
LG_SYNC_EDGES = 3


def require(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not on PATH")


@pytest.fixture(scope="session")
def library():
    require("ngspice")
    require("verilator")
    stale = not LIBRARY.exists() or any(
        source.stat().st_mtime > LIBRARY.stat().st_mtime for source in SOURCES
    )
    if stale:
        print(f"building {LIBRARY.relative_to(ROOT)}")
        result = subprocess.run(BUILD_COMMAND, cwd=ROOT, capture_output=True, text=True)
        assert result.returncode == 0 and LIBRARY.exists(), (
            result.stdout[-3000:] + result.stderr[-3000:]
        )
    return LIBRARY


def run_deck(folder, *defines):
    output = folder / "waves.txt"
    command = ["ngspice", "-b", "-D", f"outfile={output}"]
    for define in defines:
        command += ["-D", define]
    command.append(str(DECK.relative_to(ROOT)))
    print(" ".join(command))

    # Run from the root, because the d_cosim library path is relative. A
    # library that fails to load is not fatal to ngspice (the outputs stay
    # low), so the log is checked for it.
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert "failed to load" not in log and "Cannot open" not in log, log[-3000:]
    assert result.returncode == 0, log[-3000:]
    assert output.exists(), log[-3000:]
    return read_waves(output)


def read_waves(path):
    lines = path.read_text().splitlines()
    names = [name[2:-1] if name.startswith("v(") else name for name in lines[0].split()]
    waves = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        assert len(fields) == len(names), f"{path}:{number}: {line!r}"
        for name, field in zip(names, fields):
            waves[name].append(float(field))
    assert len(waves["time"]) > 1000, f"{path}: only {len(waves['time'])} rows"
    return waves


def crossings(time, values, rising=True):
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if (rising and before < HALF <= after) or (not rising and before >= HALF > after):
            fraction = (HALF - before) / (after - before)
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found


def code_at(waves, when):
    time = waves["time"]
    index = min(range(len(time)), key=lambda i: abs(time[i] - when))
    return round(waves["codev"][index])


def code_runs(waves, start, stop):
    """Return (code, duration) pairs, each run lasting to the next run."""
    runs = []
    for when, value in zip(waves["time"], waves["codev"]):
        if not start <= when <= stop:
            continue
        code = round(value)
        if not runs or runs[-1][0] != code:
            runs.append((code, when))
    ends = [first for _, first in runs[1:]] + [stop]
    return [(code, end - first) for (code, first), end in zip(runs, ends)]


def first_edge_after(when):
    edge = FIRST_CLOCK_EDGE
    while edge <= when:
        edge += PERIOD
    return edge


@pytest.fixture(scope="module")
def smoke(library, tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("cal_smoke"))


@pytest.fixture(scope="module")
def no_ready(library, tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("cal_no_ready"), "noready")


def test_synthesisable():
    require("yosys")
    result = subprocess.run(
        ["yosys", "-q", "-p", "read_verilog -sv rtl/cal_fsm.sv; synth -top cal_fsm"],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stdout + result.stderr


def test_lint_clean():
    require("verilator")
    result = subprocess.run(
        ["verilator", "--lint-only", "-Wall", "--top-module", "cal_cosim"]
        + [str(source.relative_to(ROOT)) for source in SOURCES],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stdout + result.stderr


def test_done_time(smoke):
    time = smoke["time"]
    en_rise = crossings(time, smoke["en"])[0]
    done_rises = crossings(time, smoke["done"])
    assert len(done_rises) == 1, done_rises
    done_rise = done_rises[0]
    assert abs(done_rise - en_rise - EN_TO_DONE_CYCLES * PERIOD) <= PERIOD, (
        done_rise, en_rise)

    # Check the exact edge, allowing 1 ns for the bridges and d_cosim
    expected = first_edge_after(READY_TIME) + (EDGES_TO_DONE - 1) * PERIOD
    assert expected <= done_rise <= expected + 1e-9, (done_rise, expected)

    later = [value for when, value in zip(time, smoke["done"]) if when > done_rise + 1e-9]
    assert min(later) > HALF


def test_final_code_is_best(smoke):
    done_rise = crossings(smoke["time"], smoke["done"])[0]
    runs = code_runs(smoke, done_rise + 1e-9, smoke["time"][-1])
    assert [code for code, _ in runs] == [EXPECTED_BEST], runs


def test_det_en_window(smoke):
    time = smoke["time"]
    rises = crossings(time, smoke["det_en"])
    falls = crossings(time, smoke["det_en"], rising=False)
    done_rise = crossings(time, smoke["done"])[0]
    assert len(rises) == 1 and len(falls) == 1, (rises, falls)
    assert abs(falls[0] - done_rise) < 0.5e-9, (falls, done_rise)

    expected = first_edge_after(READY_TIME) + (EDGES_TO_DET_EN - 1) * PERIOD
    assert expected <= rises[0] <= expected + 1e-9, (rises, expected)


def test_code_sequence(smoke):
    time = smoke["time"]
    det_rise = crossings(time, smoke["det_en"])[0]
    done_rise = crossings(time, smoke["done"])[0]

    # Drop the sub-nanosecond codes seen while the bridge edges ramp
    runs = [run for run in code_runs(smoke, det_rise, done_rise + PERIOD)
            if run[1] >= 5e-9]
    codes = [code for code, _ in runs]
    assert codes == [SETTLE_CODE] + list(range(CODE_COUNT)) + [EXPECTED_BEST], runs

    assert abs(runs[0][1] - SETTLE_CYCLES * PERIOD) < 2e-9, runs[0]
    for code, duration in runs[1:-1]:
        assert abs(duration - CYCLES_PER_CODE * PERIOD) < 2e-9, (code, duration)


def test_strobe_once_per_code(smoke):
    time = smoke["time"]
    rises = crossings(time, smoke["strobe"])
    falls = crossings(time, smoke["strobe"], rising=False)
    assert len(rises) == CODE_COUNT and len(falls) == CODE_COUNT, (rises, falls)
    for code, (rise, fall) in enumerate(zip(rises, falls)):
        assert abs(fall - rise - PERIOD) < 1e-9, (code, rise, fall)
        assert code_at(smoke, rise - PERIOD / 2) == code, rise
        assert code_at(smoke, fall + PERIOD / 2) == code, fall


def test_upd_tracks_during_settle(smoke):
    time = smoke["time"]
    det_rise = crossings(time, smoke["det_en"])[0]
    rise = crossings(time, smoke["upd"])[0]
    fall = crossings(time, smoke["upd"], rising=False)[0]
    assert abs(rise - det_rise) < 1e-9, (rise, det_rise)
    assert abs(fall - rise - SETTLE_CYCLES * PERIOD) < 2e-9, (rise, fall)
    assert code_at(smoke, rise + PERIOD / 2) == SETTLE_CODE


def test_upd_once_per_accepted_code(smoke):
    time = smoke["time"]

    # Skip the tracking pulse of the settle wait
    rises = crossings(time, smoke["upd"])[1:]
    falls = crossings(time, smoke["upd"], rising=False)[1:]
    strobe_falls = crossings(time, smoke["strobe"], rising=False)
    assert len(rises) == EXPECTED_BEST + 1 and len(falls) == len(rises), (rises, falls)

    # Check each pulse follows strobe and keeps its code applied
    accepted = []
    for rise, fall in zip(rises, falls):
        assert abs(fall - rise - PERIOD) < 1e-9, (rise, fall)
        assert min(abs(rise - edge) for edge in strobe_falls) < 0.5e-9, rise
        code = code_at(smoke, rise + 1e-9)
        assert code_at(smoke, fall - 1e-9) == code, (rise, fall)
        accepted.append(code)
    assert accepted == list(range(EXPECTED_BEST + 1)), accepted


def test_no_ready_no_search(no_ready):
    time = no_ready["time"]
    assert crossings(time, no_ready["en"]), "en never rose"
    assert max(no_ready["ready"]) < HALF
    for signal in ("done", "det_en", "strobe", "upd"):
        assert max(no_ready[signal]) < HALF, signal

    # Skip the first clock edge, before which Verilator has not applied reset
    codes = {round(value) for when, value in zip(time, no_ready["codev"])
             if when > FIRST_CLOCK_EDGE + 2e-9}
    assert codes == {SETTLE_CODE}, codes


def test_lg_passed_after_done(smoke):
    time = smoke["time"]
    done_rise = crossings(time, smoke["done"])[0]
    lg_rise = crossings(time, smoke["lg"])[0]
    lg_fall = crossings(time, smoke["lg"], rising=False)[0]
    assert lg_rise < done_rise < lg_fall, (lg_rise, done_rise, lg_fall)

    # LG rises in the search, so lg_core waits for the edge after done
    rises = crossings(time, smoke["lg_core"])
    falls = crossings(time, smoke["lg_core"], rising=False)
    assert len(rises) == 1 and len(falls) == 1, (rises, falls)
    expected_rise = done_rise + PERIOD
    assert expected_rise - 1e-9 <= rises[0] <= expected_rise + 1e-9, (rises, expected_rise)

    # LG falls after done, so lg_core follows through the synchroniser
    expected_fall = first_edge_after(lg_fall) + (LG_SYNC_EDGES - 1) * PERIOD
    assert expected_fall <= falls[0] <= expected_fall + 1e-9, (falls, expected_fall)


def test_no_ready_no_lg(no_ready):
    assert crossings(no_ready["time"], no_ready["lg"]), "lg never rose"
    assert max(no_ready["lg_core"]) < HALF
