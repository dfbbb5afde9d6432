#!/usr/bin/env python3
"""Supply rejection, S21 less the package-supply gain, from the supply deck's files."""

import sys
from pathlib import Path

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
        rejection.append(sparam.supply_rejection_db(sig.scale, sig["v(rfout,vss)"], sup.scale,
                                                    sup["v(rfout,vss)"], sup["v(vdd_pkg)"], *BAND))
        s21.append(float(sparam.db(2 * sig["v(rfout,vss)"][checks.index_at(sig.scale, F_CENTER)])))
        emit(f"rejection_code{code}_db", rejection[-1])

    # figure at the calibrated code
    emit("rejection_db", window.figure_over_window(s21, rejection, "min").worst)


if __name__ == "__main__":
    main()
