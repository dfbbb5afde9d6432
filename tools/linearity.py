#!/usr/bin/env python3
"""Model linearity and calibration over wide tank offsets."""

import argparse
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.bench import CODES, F_CENTER  # noqa: E402
from measure.calloss import cal_loss_db  # noqa: E402
from measure.checks import index_at  # noqa: E402
from measure.intercept import (FUNDAMENTAL_TOLERANCE, IM3_SLOPE, SLOPE_TOLERANCE,  # noqa: E402
                               input_p1db, search_code, slopes, worse_intercept)
from measure.modelsweep import (code_tone_levels, offset_centres, read_model_params,  # noqa: E402
                                single_tone_sweep, two_tone_sweep)
from measure.vamodel import MODE_NAMES, MODES, TWO_TONES, compile_model, model_s21  # noqa: E402

CONFIG = "signoff/arbtunedlna.toml"
LIMITS = "signoff/arbtunedlna.limits.toml"
# The low-gain sweeps run 10 dB higher, because the shunt lifts the IIP3 by
# about as much. Do not take them higher: from -35 to +5 dBm the top levels drove
# the tt fit far past compression and its two-tone transient stopped on a timestep.
LOWEST_DBM = {0: -50.0, 1: -40.0}
TWO_TONE_LEVELS = {mode: [low + 2.0 * index for index in range(21)]
                   for mode, low in LOWEST_DBM.items()}
SINGLE_TONE_LEVELS = {mode: [low + 0.5 * index for index in range(81)]
                      for mode, low in LOWEST_DBM.items()}
OFFSETS_PERCENT = list(range(-15, 16))
CAL_TONE_DBM = -25.0
THRESHOLDS_DB = (0.0, 0.33)
LOSS_LIMIT_DB = 1.0
AC_GRID = (2.43e9, 2.44e9, 2.45e9)
WORKERS = 2
SIDE_NAMES = ("lower", "upper")

printing = threading.Lock()


def say(corner, text):
    with printing:
        print(f"[{corner}] {text}", flush=True)


def sign_off_corners():
    with open(ROOT / LIMITS, "rb") as handle:
        corners = [corner["name"] for corner in tomllib.load(handle).get("corner", [])]
    if not corners:
        raise MeasureError(f"{LIMITS}: no corners")
    return corners


def commit_name():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True, check=True).stdout.strip()
    return head + (" with uncommitted changes" if dirty else "")


def bench_command(corner, folder, schematic=False):
    return (["signoff", "sim", CONFIG, "model", "--corner", corner, "--samples", "0"]
            + (["--schematic"] if schematic else []) + ["--out", str(folder)])


def run_bench(corner, folder, skip, schematic):
    """Fit the model at one corner, or read an earlier fit with --skip-bench."""
    params_path = folder / "spec" / "model" / corner / "model_params.json"
    if skip:
        say(corner, f"model bench not rerun, reading {params_path}")
        return read_model_params(params_path), "not rerun"

    # Clear the folder so that no earlier fit is read. signoff refuses an --out
    # folder with files of its own, so the log goes beside it.
    if folder.exists():
        shutil.rmtree(folder)
    folder.parent.mkdir(parents=True, exist_ok=True)
    log_path = folder.parent / "bench.log"
    command = bench_command(corner, folder, schematic)
    say(corner, "model bench: " + " ".join(command))
    start = time.monotonic()
    with open(log_path, "w") as log:
        done = subprocess.run(command, cwd=ROOT, stdout=log,
                              stderr=subprocess.STDOUT, check=False)
    rows = [line for line in log_path.read_text().splitlines() if line.startswith("row ")]
    for row in rows:
        say(corner, row)
    if done.returncode != 0:
        raise MeasureError(f"the model bench at {corner} exited with {done.returncode} "
                           f"(see {log_path})")
    say(corner, f"model bench done in {time.monotonic() - start:.0f} s")
    return read_model_params(params_path), "; ".join(rows)


def linearity(corner, osdi, params, folder, mode):
    code = params["code"]
    name = MODE_NAMES[mode]
    two_tone_levels, single_tone_levels = TWO_TONE_LEVELS[mode], SINGLE_TONE_LEVELS[mode]
    say(corner, f"{name}: two-tone sweep at code {code}, {len(two_tone_levels)} levels")
    sweep = two_tone_sweep(osdi, params, code, two_tone_levels, folder, mode)
    side, worse = worse_intercept(two_tone_levels, sweep.fundamentals_dbm, sweep.products_dbm)
    say(corner, f"{name}: IIP3 {worse.iip3_dbm:.2f} dBm ({SIDE_NAMES[side]} side), IM3 slope "
                f"{worse.im3_slope:.3f} from {worse.first_dbm:g} to {worse.last_dbm:g} dBm")

    say(corner, f"{name}: single-tone sweep at code {code}, {len(single_tone_levels)} levels")
    gains = single_tone_sweep(osdi, params, code, single_tone_levels, folder, mode)
    p1db = input_p1db(single_tone_levels, gains)
    s21 = model_s21(osdi, params, [code], AC_GRID, folder, mode)[code]
    ac_gain = 20 * np.log10(abs(s21[index_at(np.array(AC_GRID), F_CENTER)]))
    say(corner, f"{name}: P1dB {p1db:.2f} dBm, small-signal gain {ac_gain:.2f} dB")
    return {"sweep": sweep, "side": side, "intercept": worse, "gains": gains, "p1db": p1db,
            "ac_gain": ac_gain}


def calibration(corner, osdi, params, folder):
    rows = []
    at_center = index_at(np.array(AC_GRID), F_CENTER)
    for percent in OFFSETS_PERCENT:
        shifted = offset_centres(params, percent / 100)
        levels = code_tone_levels(osdi, shifted, CAL_TONE_DBM, folder)
        s21 = model_s21(osdi, shifted, CODES, AC_GRID, folder)
        s21_db = [20 * np.log10(abs(s21[code][at_center])) for code in CODES]
        best = int(np.argmax(s21_db))
        row = {"percent": percent, "levels": levels, "s21_db": s21_db, "best": best,
               "edge": best in (CODES[0], CODES[-1]), "kept": {}}
        for threshold in THRESHOLDS_DB:
            kept = search_code(levels, threshold)
            row["kept"][threshold] = (kept, cal_loss_db(s21_db, kept))
        rows.append(row)
        kept_text = ", ".join(f"{threshold:g} dB keeps {kept} ({loss:.2f} dB)"
                              for threshold, (kept, loss) in row["kept"].items())
        say(corner, f"offset {percent:+d}%: best code {best}, {kept_text}")
    return rows


def measure_corner(corner, osdi, out, skip, schematic):
    folder = out / corner
    result = {"corner": corner}
    try:
        result["params"], result["bench"] = run_bench(corner, folder / "bench", skip, schematic)
        model_folder = folder / "model"
        model_folder.mkdir(parents=True, exist_ok=True)
        result["modes"] = {}
        for mode in MODES:
            result["modes"][mode] = linearity(corner, osdi, result["params"], model_folder, mode)
        result["calibration"] = calibration(corner, osdi, result["params"], model_folder)
    except (MeasureError, OSError) as error:
        result["error"] = str(error)
        say(corner, f"FAILED: {error}")
    return result


def flags(row, threshold):
    kept, loss = row["kept"][threshold]
    marks = []
    if loss > LOSS_LIMIT_DB:
        marks.append(f"loss above {LOSS_LIMIT_DB:g} dB")
    if row["edge"]:
        marks.append(f"best code {row['best']} at the end of the range")
    return marks


def mode_record(mode, measured, code):
    """Text record of one gain mode's two-tone and single-tone sweeps."""
    sweep, worse = measured["sweep"], measured["intercept"]
    lines = [f"-- {MODE_NAMES[mode]}"]

    # two-tone sweep
    lines.append(f"two-tone at {TWO_TONES[0] / 1e9:g} and {TWO_TONES[1] / 1e9:g} GHz, "
                 f"code {code}, output powers into 50 ohm")
    lines.append("level_dbm fund_lower_dbm fund_upper_dbm im3_lower_dbm im3_upper_dbm "
                 "iip3_lower_dbm iip3_upper_dbm")
    for index, level in enumerate(sweep.levels_dbm):
        fundamental = [sweep.fundamentals_dbm[side][index] for side in (0, 1)]
        product = [sweep.products_dbm[side][index] for side in (0, 1)]
        per_level = [level + (f - p) / 2 for f, p in zip(fundamental, product)]
        lines.append(f"{level:g} " + " ".join(f"{value:.3f}"
                                              for value in fundamental + product + per_level))
    for side in (0, 1):
        im3 = slopes(sweep.levels_dbm, sweep.products_dbm[side])
        fundamental = slopes(sweep.levels_dbm, sweep.fundamentals_dbm[side])
        lines.append(f"im3_slope_{SIDE_NAMES[side]} " + " ".join(f"{s:.3f}" for s in im3))
        lines.append(f"fund_slope_{SIDE_NAMES[side]} "
                     + " ".join(f"{s:.3f}" for s in fundamental))
    lines.append(f"iip3_dbm = {worse.iip3_dbm:.3f} ({SIDE_NAMES[measured['side']]} side, mean "
                 f"over {worse.first_dbm:g} to {worse.last_dbm:g} dBm where the IM3 slope is "
                 f"{IM3_SLOPE:g} +- {SLOPE_TOLERANCE:g} and the fundamental's 1 +- "
                 f"{FUNDAMENTAL_TOLERANCE:g})")
    lines.append(f"iip3_region_slopes = IM3 {worse.im3_slope:.3f}, fundamental "
                 f"{worse.fundamental_slope:.3f}")

    # single-tone sweep
    lines.append("single-tone at 2.44 GHz: level_dbm gain_db compression_db")
    gains = measured["gains"]
    for level, gain in zip(SINGLE_TONE_LEVELS[mode], gains):
        lines.append(f"{level:g} {gain:.4f} {gains[0] - gain:.4f}")
    lines.append(f"p1db_dbm = {measured['p1db']:.3f}")
    lines.append(f"ac_gain_db = {measured['ac_gain']:.4f} (lowest tone level "
                 f"{gains[0]:.4f} dB)")
    return lines


def text_record(results, header):
    lines = list(header)
    for result in results:
        corner = result["corner"]
        lines += ["", f"== {corner}"]
        if "error" in result and "params" not in result:
            lines.append(f"FAILED before any model run: {result['error']}")
            continue
        lines.append(f"model bench: {result['bench']}")
        lines += [f"param {key} = {value!r}" for key, value in result["params"].items()]
        if "error" in result:
            lines.append(f"FAILED: {result['error']}")
        for mode, measured in result.get("modes", {}).items():
            lines += mode_record(mode, measured, result["params"]["code"])
        if "calibration" not in result:
            continue

        # calibration search
        lines.append(f"calibration at {CAL_TONE_DBM:g} dBm: offset_percent, tone level of "
                     f"codes 0..15 (dBV), S21 of codes 0..15 at 2.44 GHz (dB)")
        for row in result["calibration"]:
            lines.append(f"offset {row['percent']:+d} levels "
                         + " ".join(f"{value:.3f}" for value in row["levels"]))
            lines.append(f"offset {row['percent']:+d} s21 "
                         + " ".join(f"{value:.3f}" for value in row["s21_db"]))
            for threshold, (kept, loss) in row["kept"].items():
                marks = flags(row, threshold)
                lines.append(f"offset {row['percent']:+d} threshold {threshold:g} dB: best "
                             f"{row['best']} ({max(row['s21_db']):.3f} dB), kept {kept}, "
                             f"loss {loss:.3f} dB"
                             + (" FLAG " + ", ".join(marks) if marks else ""))
    return lines


def summary_sentences(results, threshold):
    sentences = []
    for result in results:
        if "calibration" not in result:
            continue
        over = [row["percent"] for row in result["calibration"]
                if row["kept"][threshold][1] > LOSS_LIMIT_DB]
        edge = [row["percent"] for row in result["calibration"] if row["edge"]]
        worst = max(row["kept"][threshold][1] for row in result["calibration"])
        text = f"At {result['corner']} the largest loss is {worst:.2f} dB"
        text += (f", and it exceeds {LOSS_LIMIT_DB:g} dB at offsets of {spans(over)}"
                 if over else f", within {LOSS_LIMIT_DB:g} dB at every offset")
        if edge:
            centre = max(result["calibration"][OFFSETS_PERCENT.index(0)]["s21_db"])
            lowest = min(max(row["s21_db"]) for row in result["calibration"] if row["edge"])
            text += (f". The best code is at the end of the range at offsets of {spans(edge)}, "
                     f"where the best S21 falls to {lowest:.2f} dB against {centre:.2f} dB "
                     f"with no offset.")
        else:
            text += ". The best code is inside the range at every offset."
        sentences.append(text)
    return sentences


def spans(percents):
    groups, start = [], None
    for index, percent in enumerate(percents):
        if start is None:
            start = percent
        if index + 1 == len(percents) or percents[index + 1] != percent + 1:
            groups.append(f"{start:+d}%" if start == percent else f"{start:+d}% to {percent:+d}%")
            start = None
    return ", ".join(groups)


def markdown_record(results, commit, elapsed, skip, schematic=False):
    corners = [result["corner"] for result in results]
    lines = ["## Model linearity and calibration over wide tank offsets", "",
             "`make linearity` fits the model at each sign-off corner with the model bench "
             "(`" + " ".join(bench_command("CORNER", "build/verify/linearity/CORNER/bench",
                                           schematic))
             + "`, two corners at a time) and then simulates the fitted model alone in ngspice "
             f"(`python3 tools/linearity.py{' --schematic' if schematic else ''} --out "
             f"build/verify/linearity`). This run was on the tree of commit {commit} and took "
             f"{elapsed / 60:.1f} minutes on two cores.", ""]
    if schematic:
        lines += ["The model was fitted to the schematic, not to the extracted layout.", ""]
    if skip:
        lines += ["The model bench was not rerun for this record. The parameters were read "
                  "from an earlier run in the same folders.", ""]

    # linearity table
    high, low = (f"{LOWEST_DBM[mode]:g} to {LOWEST_DBM[mode] + 40:g} dBm" for mode in MODES)
    lines += ["The two-tone sweep places tones at 2.435 and 2.445 GHz, equal levels a tone in "
              f"2 dB steps, from {high} in high gain and from {low} in low gain, at the "
              "calibrated code, which the logic keeps in low gain. The IIP3 is the mean of the "
              "levels' own extrapolations over the lowest run of levels in which the IM3 product "
              f"rises with a slope of {IM3_SLOPE:g} +- {SLOPE_TOLERANCE:g} and the fundamental "
              f"with a slope of 1 +- {FUNDAMENTAL_TOLERANCE:g}, on the worse side. "
              "The P1dB comes from a single tone at 2.44 GHz over the same span in 0.5 dB steps, "
              "against the gain at its lowest level. Both figures are modelled.", "",
              "| Corner | Mode | Code | Gain (dB) | IIP3 (dBm, modelled) | Slope region (dBm) | "
              "IM3 slope | P1dB (dBm, modelled) | IIP3 less P1dB (dB) |",
              "|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        for mode in MODES:
            measured = result.get("modes", {}).get(mode)
            if measured is None:
                lines.append(f"| {result['corner']} | {MODE_NAMES[mode]} | | | not measured | | "
                             f"| not measured | |")
                continue
            worse = measured["intercept"]
            lines.append(f"| {result['corner']} | {MODE_NAMES[mode]} | {result['params']['code']} "
                         f"| {measured['ac_gain']:.2f} | {worse.iip3_dbm:.1f} | "
                         f"{worse.first_dbm:g} to {worse.last_dbm:g} | {worse.im3_slope:.2f} | "
                         f"{measured['p1db']:.1f} | {worse.iip3_dbm - measured['p1db']:.1f} |")
    failed = [result for result in results if "error" in result]
    if failed:
        lines.append("")
        lines += [f"The run at {result['corner']} failed: {result['error']}" for result in failed]

    # calibration tables
    lines += ["", "The calibration search runs on the model with every trim centre f02_N scaled "
              "by 1 + x, for x from -15% to +15% in 1% steps. Each code's output amplitude at "
              f"2.44 GHz for the {CAL_TONE_DBM:g} dBm tone comes from one transient of all sixteen "
              "codes, so it includes compression. The search keeps code 0, then each later code "
              "whose level exceeds the held level by more than the threshold, as the calibration "
              "logic does. The detector is not in the model, so the threshold is given in dB of "
              "output level. It is 0 dB, and 0.33 dB for the comparator threshold h over the "
              "detector slope. The threshold bench at tt at 1.62 V gives 9.75 mV over 31.0 mV/dB "
              "(`signoff sim signoff/arbtunedlna.toml threshold --corner tt` on commit e17e2f4), "
              "which is 0.31 dB, so 0.33 dB errs on the harsh side. The loss is the best code's "
              "small-signal S21 at 2.44 GHz less the kept code's. Each cell gives the kept code, the best code and the loss "
              f"in dB. A loss above the specification's {LOSS_LIMIT_DB:g} dB, or a best code of 0 "
              "or 15 (the trim range no longer covers the tank), is in bold."]
    for threshold in THRESHOLDS_DB:
        lines += ["", f"Threshold {threshold:g} dB:", "",
                  "| Offset | " + " | ".join(corners) + " |",
                  "|---|" + "---|" * len(corners)]
        for index, percent in enumerate(OFFSETS_PERCENT):
            cells = []
            for result in results:
                if "calibration" not in result:
                    cells.append("not run")
                    continue
                row = result["calibration"][index]
                kept, loss = row["kept"][threshold]
                cell = f"{kept} / {row['best']}, {loss:.2f}"
                cells.append(f"**{cell}**" if flags(row, threshold) else cell)
            lines.append(f"| {percent:+d}% | " + " | ".join(cells) + " |")
        lines += [""] + summary_sentences(results, threshold)
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/verify/linearity")
    parser.add_argument("--skip-bench", action="store_true",
                        help="read the fits of an earlier run instead of rerunning the model bench")
    parser.add_argument("--schematic", action="store_true",
                        help="fit the model to the schematic instead of the extracted layout")
    args = parser.parse_args()
    out = (ROOT / args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()

    # compile the model once
    corners = sign_off_corners()
    commit = commit_name()
    print(f"linearity: corners {', '.join(corners)}, commit {commit}", flush=True)
    osdi = compile_model(ROOT / "model" / "lna.va", out)

    # fit and sweep each corner, two at a time
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda corner: measure_corner(corner, osdi, out, args.skip_bench,
                                                              args.schematic), corners))
    elapsed = time.monotonic() - start

    # write the records
    header = [f"model linearity and calibration search, commit {commit}",
              f"corners {' '.join(corners)}, {elapsed:.0f} s on {WORKERS} workers",
              "levels are dBm available from the 50-ohm source; outputs are dBm into 50 ohm"]
    if args.skip_bench:
        header.append("the model bench was not rerun; parameters come from an earlier run")
    if args.schematic:
        header.append("the model was fitted to the schematic")
    (out / "linearity.txt").write_text("\n".join(text_record(results, header)) + "\n")
    (out / "verification.md").write_text("\n".join(markdown_record(results, commit, elapsed,
                                                                   args.skip_bench,
                                                                   args.schematic)) + "\n")
    print(f"linearity: records in {out / 'linearity.txt'} and {out / 'verification.md'}, "
          f"{elapsed:.0f} s", flush=True)
    failed = [result["corner"] for result in results if "error" in result]
    if failed:
        print(f"linearity: FAILED at {', '.join(failed)}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
