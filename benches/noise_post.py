#!/usr/bin/env python3
"""Noise figure at 2.44 GHz, referred to a 290 K source, from the noise deck's files."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import checks, noise, sparam, window  # noqa: E402
from measure.bench import CODES, F_CENTER, emit, read_codes, run_dir  # noqa: E402
from measure.errors import MeasureError  # noqa: E402


def main():
    folder = run_dir()
    corner_temp = os.environ.get("SIGNOFF_TEMP")
    if corner_temp is None:
        raise MeasureError("SIGNOFF_TEMP is not set")
    ports, source_k = noise.deck_source(folder, float(corner_temp))
    gains = read_codes(folder, "gain", ["v(rfout,vss)"], ["v(rfout,vss)"])

    # figure of each code
    nf, s21 = [], []
    for code, gain in zip(CODES, gains):
        result = noise.code_noise_figure(folder, code, ports, source_k, gain["v(rfout,vss)"],
                                         gain.scale, "rfin", "rfout,vss")
        nf.append(result.nf_db_at(F_CENTER))
        s21.append(float(sparam.db(2 * gain["v(rfout,vss)"][checks.index_at(gain.scale, F_CENTER)])))
        emit(f"nf_code{code}_db", nf[-1])

    # figure at the calibrated code
    emit("nf_db", window.figure_over_window(s21, nf, "max").worst)


if __name__ == "__main__":
    main()
