#!/usr/bin/env python3
"""Supply rejection, S21 less the package-supply gain, from the supply deck's files."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import checks, sparam, window  # noqa: E402
from measure.bench import BAND, F_CENTER, emit, read_codes, run_dir  # noqa: E402


def main():
    folder = run_dir()
    signal = read_codes(folder, "signal", ["v(rfout,vss)"], ["v(rfout,vss)"])
    supply = read_codes(folder, "supply", ["v(rfout,vss)", "v(vdd_pkg)"], ["v(rfout,vss)", "v(vdd_pkg)"])

    # rejection of each code, least over the band
    s21, rejection = [], []
    for code, (sig, sup) in enumerate(zip(signal, supply)):
        checks.same_grid("signal frequency", sig.scale, "supply frequency", sup.scale)
        s21_band = sparam.db(2 * sig["v(rfout,vss)"])
        supply_gain = sparam.db(sup["v(rfout,vss)"] / sup["v(vdd_pkg)"])
        band = checks.band_indices(sig.scale, *BAND)
        rejection.append(float(np.min((s21_band - supply_gain)[band])))
        s21.append(float(s21_band[checks.index_at(sig.scale, F_CENTER)]))
        emit(f"rejection_code{code}_db", rejection[-1])

    # figure at the calibrated code
    emit("rejection_db", window.figure_over_window(s21, rejection, "min").worst)


if __name__ == "__main__":
    main()
