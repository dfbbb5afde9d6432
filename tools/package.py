#!/usr/bin/env python3
"""Package ground sweep"""

import argparse
import concurrent.futures
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import sparam, window  # noqa: E402
from measure.bench import BAND, CODES, F_CENTER, run_ngspice  # noqa: E402
from measure.errors import MeasureError  # noqa: E402
from measure.spicedata import read_wrdata  # noqa: E402

GROUND_NH = (0.0, 0.1, 0.2, 0.3, 0.5, 0.7, 1.0)
CORNERS = ("tt", "ff_cold")
RETURNS = ("vss", "board")
GROUND_LINE = "Xgnd vss 0 package_ground"
PORT2_LINE = "Vp2 p2 vss dc 0 ac 0"
S11_MAX_DB = -8.0
K_MIN = 1.0


def base_deck(folder, corner):
    """The sparam bench's flattened deck at one corner, from a signoff run."""
    out = folder / f"sparam_{corner}"
    command = ["signoff", "sim", "signoff/arbtunedlna.toml", "sparam", "--corner", corner,
               "--out", str(out)]
    print(" ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=False)
    (folder / f"sparam_{corner}.log").write_text(done.stdout + done.stderr)
    decks = list(out.glob(f"spec/sparam/{corner}/run.sp"))
    if done.returncode not in (0, 1) or len(decks) != 1:
        raise MeasureError(f"signoff sim of sparam at {corner} left no deck (exit "
                           f"{done.returncode}, see {folder / f'sparam_{corner}.log'})")
    return decks[0]


def variant(deck, place, ground_nh, load_return):
    """Copy the deck with the ground's inductance and the load's return changed."""
    text = deck.read_text()
    for line in (GROUND_LINE, PORT2_LINE, ".include cells.spice"):
        if text.count(line) != 1:
            raise MeasureError(f"{deck}: expected one line {line!r}")

    # ground inductance, a short at zero
    ground = "Vgnd vss 0 0" if ground_nh == 0 else f"{GROUND_LINE} l={ground_nh:g}n"
    text = text.replace(GROUND_LINE, ground)

    # load and port 2 on the board, port voltage against the board
    if load_return == "board":
        text = text.replace(PORT2_LINE, "Vp2 p2 0 dc 0 ac 0")
        text = text.replace("v(rfout,vss)", "v(rfout)")
    text = text.replace(".include cells.spice", f".include {deck.parent / 'cells.spice'}")
    place.mkdir(parents=True, exist_ok=True)
    path = place / "run.sp"
    path.write_text(text)
    return path


def figures(place, load_return):
    """K and abs(delta) over every code, S11 and S21 at the calibrated code."""
    out = "v(rfout,vss)" if load_return == "vss" else "v(rfout)"
    ports = ["v(rfin)", out]
    s21, s11, k_values, delta_values = [], [], [], []
    for code in CODES:
        band = read_wrdata(place / f"band_{code}.dat", ports, ports, single_scale=True)
        sp = sparam.sparams_from_port_voltages(band.scale, band["v(rfin)"], band[out],
                                               band["v(rfin)"], band[out])
        s21.append(sparam.s21_db_at(sp, F_CENTER))
        s11.append(sparam.s11_db_worst(sp, *BAND))
        forward = read_wrdata(place / f"fwd_{code}.dat", ports, ports, single_scale=True)
        reverse = read_wrdata(place / f"rev_{code}.dat", ports, ports, single_scale=True)
        sp = sparam.sparams_from_port_voltages(forward.scale, forward["v(rfin)"], forward[out],
                                               reverse["v(rfin)"], reverse[out])
        k_values.append(sparam.k_min(sp, 1e8, 1e10))
        delta_values.append(sparam.delta_max(sp, 1e8, 1e10))
    return {"k_min": min(k_values), "delta_max": max(delta_values),
            "s11_db": window.figure_over_window(s21, s11, "max").worst,
            "s21_db": window.figure_over_window(s21, s21, "min").worst}


def run_case(deck, folder, corner, ground_nh, load_return):
    place = folder / f"{corner}_{load_return}_{ground_nh:g}nh"
    path = variant(deck, place, ground_nh, load_return)

    # Run with the settings file that signoff wrote for the bench, because the
    # kit's models need its compatibility mode.
    init = folder / f"sparam_{corner}" / "spice"
    if not (init / ".spiceinit").is_file():
        return corner, load_return, ground_nh, {"error": f"{init}/.spiceinit is missing"}
    try:
        run_ngspice(path, place / "run.log", env=dict(os.environ, HOME=str(init)))
        result = figures(place, load_return)
    except MeasureError as error:
        result = {"error": str(error)}
    return corner, load_return, ground_nh, result


def table(results):
    lines = ["| Corner | Load returned to | Ground (nH) | K min | abs(delta) max | S11 (dB) "
             "| S21 (dB) | Meets K > 1 and S11 <= -8 dB |",
             "|---|---|---|---|---|---|---|---|"]
    for corner, load_return, ground_nh, result in results:
        where = "IP's VSS" if load_return == "vss" else "board"
        if "error" in result:
            lines.append(f"| {corner} | {where} | {ground_nh:g} | failed: {result['error']} "
                         f"| | | | no |")
            continue
        meets = result["k_min"] > K_MIN and result["s11_db"] <= S11_MAX_DB
        lines.append(f"| {corner} | {where} | {ground_nh:g} | {result['k_min']:.2f} "
                     f"| {result['delta_max']:.3f} | {result['s11_db']:.1f} "
                     f"| {result['s21_db']:.2f} | {'yes' if meets else 'no'} |")
    return "\n".join(lines)


def largest(results):
    """Largest ground of each return below which every corner meets both figures."""
    limits = {}
    for load_return in RETURNS:
        best = None
        for ground_nh in GROUND_NH:
            cases = [r for c, lr, g, r in results if lr == load_return and g == ground_nh]
            if all("error" not in r and r["k_min"] > K_MIN and r["s11_db"] <= S11_MAX_DB
                   for r in cases):
                best = ground_nh
            else:
                break
        limits[load_return] = best
    return limits


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args()
    folder = args.out.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # flatten the bench at each corner
    decks = {corner: base_deck(folder, corner) for corner in CORNERS}

    # sweep every variant
    cases = [(decks[c], folder, c, g, lr) for c in CORNERS for lr in RETURNS for g in GROUND_NH]
    results = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for result in pool.map(lambda case: run_case(*case), cases):
            corner, load_return, ground_nh, figures_of = result
            print(f"{corner} load on {load_return}, ground {ground_nh:g} nH: {figures_of}",
                  flush=True)
            results.append(result)

    # write the table and the limits
    limits = largest(results)
    text = table(results) + "\n\n" + "\n".join(
        f"Largest ground with the load on the {'IP' if lr == 'vss' else 'board'}'s "
        f"{'VSS' if lr == 'vss' else 'ground'}: "
        f"{'none' if g is None else f'{g:g} nH'}" for lr, g in limits.items()) + "\n"
    (folder / "package.md").write_text(text)
    print(text, flush=True)
    return 1 if any("error" in r for *_, r in results) else 0


if __name__ == "__main__":
    sys.exit(main())
