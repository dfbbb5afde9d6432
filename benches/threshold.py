#!/usr/bin/env python3
"""Threshold budget: detector slope, comparator threshold and spread, decision errors."""

import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import checks, sparam, threshold, tone, transient  # noqa: E402
from measure.bench import (CODES, emit, environment_value, project_root,  # noqa: E402
                           read_codes, run_dir, run_ngspice, write_params)
from measure.errors import MeasureError  # noqa: E402
from measure.spicedata import read_transient  # noqa: E402

TONE_EMF = tone.emf_from_dbm(-25.0)
SUPPLY_RANGE = (1.62, 1.98)
STEP_DB = 1.0
CODE_PERIOD = 60e-9
CODES_BETWEEN_UPDATES = 15
STROBES = 6
STEP_LEADS_NS = (2, 3, 5, 10)
HOLD_BEFORE = 0.3e-9
STAIR_START_MV = -2.0
STAIR_STEP_MV = 1.0
STAIR_FIRST_STROBE = 210e-9
STAIR_STEPS = 26
STAIR_HOLD_READ = 175e-9
COPIES = 12

# Once the outputs have parted by a tenth of the supply the latch has taken
# over, and a later difference on the inputs no longer changes the decision.
REGENERATION = 0.1

# strobe index of each role in the detector sequence
AFTER_RISE, PEAK, AFTER_FALL, LOW, AGAIN = 1, 2, 3, 4, 5

FET = {"follower": "@m.xdet.xmsf.msky130_fd_pr__nfet_01v8",
       "sink": "@m.xdet.xmsk.msky130_fd_pr__nfet_01v8",
       "hold": "@m.xcmp.xmh.msky130_fd_pr__nfet_01v8",
       "sample": "@m.xcmp.xms.msky130_fd_pr__nfet_01v8",
       "pair": "@m.xcmp.xmip.msky130_fd_pr__pfet_01v8"}
# Levels are read against the IP's VSS, which the comparator sees, and the
# logic pins against the board, which drives them.
BASE = (["v(vdda,vss)", "v(vdet,vss)", "v(d2,vss)", "v(strobe)", "v(upd)", "v(xcmp.vhold,vss)",
         "v(xcmp.vsamp,vss)", "v(xcmp.lift,vss)", "v(xcmp.outp,vss)", "v(xcmp.outn,vss)",
         "v(xdet.g,vss)", "v(vbdet,vss)", "v(vbh,vss)"]
        + [f"{FET['follower']}[vds]", f"{FET['follower']}[vdsat]",
           f"{FET['hold']}[vgs]", f"{FET['hold']}[vth]",
           f"{FET['sample']}[vgs]", f"{FET['sample']}[vth]",
           f"{FET['pair']}[vgs]", f"{FET['pair']}[vth]",
           f"{FET['sink']}[vds]", f"{FET['sink']}[vdsat]"])
SHORT = ["v(vdet,vss)", "v(xcmp.vhold,vss)", "v(strobe)"]
PROBES = ["v(rfout,vss)", "v(xdut.d2,vss)"]


def at(data, name, time):
    return float(np.interp(time, data.scale, data[name]))


def strobe_times(data, vdd, count):
    edges = transient.rising_edges(data.scale, data["v(strobe)"], vdd / 2, name="strobe")
    if len(edges) < count:
        raise MeasureError(f"{len(edges)} strobes seen, expected {count}")
    return edges[:count]


def lead(data, time):
    return threshold.strobe_lead(data.scale, data["v(vdet,vss)"], data["v(xcmp.vhold,vss)"],
                                 time, HOLD_BEFORE)


def step_residues(folder, stems, reference, strobe):
    """Residue of each step run at the strobe, against the undisturbed lead there."""
    residues = {}
    for direction, stem in stems.items():
        for lead_ns in STEP_LEADS_NS:
            run = read_transient(folder / f"{stem}_{lead_ns}.dat", SHORT)
            residues[(direction, lead_ns)] = lead(run, strobe) - reference
    return residues


def ac_sweeps(folder, root, fields):
    print("threshold: AC of every code, whole circuit", file=sys.stderr, flush=True)
    write_params(folder, "threshold_params.sp", fields["corner"], {"tone_emf": f"{TONE_EMF:.6g}"})
    run_ngspice(root / "benches" / "threshold_ac.sp", folder / "threshold_ac.log", folder)
    return read_codes(folder, "tac", PROBES, PROBES)


def tone_level(folder, root, fields):
    """Tone amplitude at d2 at the detector's peak code, and the peak-code offset."""
    sweeps = ac_sweeps(folder, root, fields)
    d2 = [abs(complex(sweep[PROBES[1]][0])) for sweep in sweeps]
    s21 = [float(sparam.db(2 * sweep[PROBES[0]][0] / TONE_EMF)) for sweep in sweeps]
    peak = int(np.argmax(d2))
    for code in CODES:
        emit(f"d2_code{code}_mv", 1e3 * d2[code])
    return d2[peak], peak, threshold.peak_code_offset_db(d2, s21)


def tone_params(folder, fields, amplitude):
    """Parameter file of the tone decks: the corner, d2's tone and the other supply."""
    values = {"amp": f"{amplitude:.6f}", "vdd_other": f"{fields['vdd_other']:g}"}
    write_params(folder, "threshold_params.sp", fields["corner"], values, control=["vdd_other"])


def detector_run(folder, root, fields, vdd):
    print("threshold: detector and comparator on the tone", file=sys.stderr, flush=True)
    tone_params(folder, fields, fields["amp"])
    run_ngspice(root / "benches" / "threshold_det.sp", folder / "threshold_det.log", folder)
    base = read_transient(folder / "det_base.dat", BASE)
    strobes = strobe_times(base, vdd, STROBES)
    level = [at(base, "v(vdet,vss)", time) for time in strobes]

    # slope and settling
    slope = threshold.slope_mv_per_db(level[PEAK], level[LOW], STEP_DB)
    residue = {"rise": level[AFTER_RISE] - level[PEAK], "fall": level[AFTER_FALL] - level[LOW],
               "again": level[AGAIN] - level[PEAK]}

    # hold capture after the update at the peak, and droop until the last strobe
    captured = at(base, "v(xcmp.vhold,vss)", strobes[PEAK] - 1e-9)
    last = at(base, "v(xcmp.vhold,vss)", strobes[AGAIN] - 1e-9)
    droop_rate = (last - captured) / (strobes[AGAIN] - strobes[PEAK])
    droop = droop_rate * CODES_BETWEEN_UPDATES * CODE_PERIOD

    # kickback imbalance from the threshold step to regeneration
    kicks = []
    vbh = at(base, "v(vbh,vss)", strobes[PEAK] - 1e-9)
    for index in (PEAK, AFTER_FALL, LOW):
        start = strobes[index]
        landed = start + transient.rising_edges(
            base.scale[base.scale >= start] - start,
            vbh - base["v(xcmp.lift,vss)"][base.scale >= start], 0.9 * vbh, name="lift")[0]
        decided = threshold.decision_time(base.scale, base["v(xcmp.outp,vss)"],
                                          base["v(xcmp.outn,vss)"], start, 2 * REGENERATION * vdd)
        before = at(base, "v(xcmp.vsamp,vss)", landed) - at(base, "v(xcmp.vhold,vss)", landed)
        after = at(base, "v(xcmp.vsamp,vss)", decided) - at(base, "v(xcmp.vhold,vss)", decided)
        kicks.append(after - before)
    kick = max(kicks, key=abs)

    # supply step and ripple, against the undisturbed run
    reference = {index: lead(base, strobes[index]) for index in range(STROBES)}
    steps = step_residues(folder, {"down": "det_step", "up": "det_up"}, reference[PEAK],
                          strobes[PEAK])
    for (direction, lead_ns), value in steps.items():
        emit(f"e_step_{lead_ns}ns_mv" if direction == "down" else f"e_step_up_{lead_ns}ns_mv",
             1e3 * value)
    ripple_run = read_transient(folder / "det_ripple.dat", SHORT)
    ripple = max((lead(ripple_run, strobes[index]) - reference[index]
                  for index in range(AFTER_RISE, STROBES)), key=abs)
    other = read_transient(folder / "det_other.dat", SHORT)
    other_level = at(other, "v(vdet,vss)", strobes[PEAK])

    # operating margins at the peak
    window = (base.scale >= strobes[PEAK] - 10e-9) & (base.scale < strobes[PEAK] - 1e-9)
    follower = base[f"{FET['follower']}[vds]"] - base[f"{FET['follower']}[vdsat]"]
    sink = base[f"{FET['sink']}[vds]"] - base[f"{FET['sink']}[vdsat]"]
    update = strobes[PEAK] - 25e-9
    tracking = strobes[PEAK] - 5e-9
    # The tail is weak on purpose, so the pair's headroom is read once the tail
    # has settled late in the strobe, not while it is still rising.
    tail_on = strobes[PEAK] + 15e-9
    margins = {
        "follower_margin_mv": float(np.min(follower[window])),
        "sink_margin_mv": float(np.min(sink[window])),
        "hold_switch_od_mv": at(base, f"{FET['hold']}[vgs]", update)
        - at(base, f"{FET['hold']}[vth]", update),
        "sample_switch_od_mv": at(base, f"{FET['sample']}[vgs]", tracking)
        - at(base, f"{FET['sample']}[vth]", tracking),
        "pair_od_mv": abs(at(base, f"{FET['pair']}[vgs]", tail_on))
        - abs(at(base, f"{FET['pair']}[vth]", tail_on)),
    }
    for name, value in margins.items():
        emit(name, 1e3 * value)
    emit("vbdet_mv", 1e3 * at(base, "v(vbdet,vss)", strobes[PEAK]))
    emit("vbh_mv", 1e3 * vbh)
    emit("vdet_low_mv", 1e3 * level[LOW])
    emit("vdet_supply_mv", 1e3 * abs(other_level - level[PEAK]))

    errors = {"residue": max(residue.values(), key=abs), "hold_capture": captured - level[PEAK],
              "droop": droop, "kick": kick, "supply_step": threshold.worst_residue(steps)[1],
              "ripple": ripple}
    return level[PEAK], slope, errors


def spread_run(folder, root, fields, vdd, level):
    """Trip points of mismatch copies of the comparator on a staircase."""
    print("threshold: comparator copies with mismatch", file=sys.stderr, flush=True)
    header = Path(fields["corner"][0]).read_text()
    if "MC_MM_SWITCH=0" not in header and "MC_MM_SWITCH=1" not in header:
        raise MeasureError("the corner header sets no MC_MM_SWITCH: cannot switch mismatch on")
    mismatch = folder / "header_mismatch.spice"
    mismatch.write_text(header.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"))
    write_params(folder, "threshold_params.sp", [mismatch, fields["corner"][1]],
                 {"level": f"{level:.6f}"})
    run_ngspice(root / "benches" / "threshold_mc.sp", folder / "threshold_mc.log", folder)
    names = [f"v(better{copy},vss)" for copy in range(COPIES)]
    holds = [f"v(xcmp{copy}.vhold,vss)" for copy in range(COPIES)]
    data = read_transient(folder / "mc_trips.dat", ["v(stair,vss)", "v(strobe)"] + holds + names)
    captured = float(np.mean([at(data, hold, STAIR_HOLD_READ) for hold in holds])
                     - at(data, "v(stair,vss)", STAIR_HOLD_READ))
    trips = []
    for name in names:
        decided = [at(data, name, STAIR_FIRST_STROBE + step * CODE_PERIOD + 15e-9) > vdd / 2
                   for step in range(STAIR_STEPS)]
        if not any(decided):
            raise MeasureError(f"{name}: no step of the staircase tripped the comparator")
        first = decided.index(True)
        if first == 0:
            raise MeasureError(f"{name}: tripped at the first step, below the staircase's range")
        trips.append(STAIR_START_MV + STAIR_STEP_MV * (first - 0.5))
    for copy, value in enumerate(trips):
        emit(f"trip_copy{copy}_mv", value)
    return float(np.mean(trips)), threshold.offset_sigma_mv(trips), captured


def every_code(folder, root, fields, vdd):
    """Supply steps of both directions before the strobe, at each code's tone level."""
    d2 = [abs(complex(sweep[PROBES[1]][0])) for sweep in ac_sweeps(folder, root, fields)]
    records = []
    for code in CODES:
        print(f"threshold: supply steps at code {code}, d2 {1e3 * d2[code]:.1f} mV",
              file=sys.stderr, flush=True)
        place = folder / f"code_{code}"
        place.mkdir(exist_ok=True)
        tone_params(place, fields, d2[code])
        run_ngspice(root / "benches" / "threshold_step.sp", place / "threshold_step.log", place)
        base = read_transient(place / "det_base.dat", SHORT)
        strobe = strobe_times(base, vdd, PEAK + 1)[PEAK]
        steps = step_residues(place, {"down": "det_down", "up": "det_up"}, lead(base, strobe),
                              strobe)
        for (direction, lead_ns), value in steps.items():
            emit(f"{direction}_code{code}_{lead_ns}ns_mv", 1e3 * value)
            records.append((code, lead_ns, direction, 1e3 * value))
        _, value = threshold.worst_residue(steps)
        emit(f"worst_code{code}_mv", 1e3 * value)

    # table for the summary over corners
    with open(folder / "steps.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "lead_ns", "direction", "residue_mv"])
        writer.writerows(records)
    emit("peak_code", int(np.argmax(d2)))
    emit("worst_mv", threshold.worst_residue(
        {(code, lead_ns, direction): value for code, lead_ns, direction, value in records})[1])


def main():
    folder = run_dir()
    root = project_root()
    vdd = checks.real_number("SIGNOFF_VDD", environment_value("SIGNOFF_VDD"))
    other = SUPPLY_RANGE[1] if abs(vdd - SUPPLY_RANGE[0]) < abs(vdd - SUPPLY_RANGE[1]) \
        else SUPPLY_RANGE[0]
    fields = {"corner": [environment_value("SIGNOFF_HEADER"),
                         environment_value("SIGNOFF_NETLIST")], "vdd_other": other}

    # The sweep over every code runs outside CI and leaves the budget to the CI bench.
    if sys.argv[1:] == ["--every-code"]:
        every_code(folder, root, fields, vdd)
        return
    if sys.argv[1:]:
        raise MeasureError(f"unknown arguments {sys.argv[1:]}: only --every-code is known")

    amplitude, peak_code, offset_db = tone_level(folder, root, fields)
    level, slope, errors = detector_run(folder, root, dict(fields, amp=amplitude), vdd)
    h_mv, sigma_mv, stair_capture = spread_run(folder, root, fields, vdd, level)

    # The staircase's trip points already hold the pedestal of a clean update,
    # so only the detector's extra capture error counts as a decision error.
    emit("hold_capture_tone_mv", 1e3 * errors["hold_capture"])
    emit("hold_capture_stair_mv", 1e3 * stair_capture)
    errors["hold_capture"] -= stair_capture
    errors_mv = {name: 1e3 * value for name, value in errors.items()}
    e_mv = threshold.error_sum_mv(errors_mv)
    margin, bound = threshold.budget(h_mv, sigma_mv, e_mv, slope, offset_db)

    emit("d2_peak_mv", 1e3 * amplitude)
    emit("peak_code", peak_code)
    emit("vdet_mv", 1e3 * level)
    emit("slope_mv_db", slope)
    emit("h_mv", h_mv)
    emit("sigma_mv", sigma_mv)
    for name, value in errors_mv.items():
        emit(f"e_{name}_mv", value)
    emit("e_mv", e_mv)
    emit("peak_offset_db", offset_db)
    emit("h_margin_mv", margin)
    emit("loss_bound_db", bound)


if __name__ == "__main__":
    main()
