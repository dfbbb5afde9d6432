#!/usr/bin/env python3
"""Noise figure at 2.44 GHz, referred to a 290 K source, from the noise deck's files."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import checks, noise, sparam, window  # noqa: E402
from measure.bench import CODES, F_CENTER, emit, read_codes, run_dir  # noqa: E402
from measure.errors import MeasureError  # noqa: E402
from measure.spicedata import read_log_values  # noqa: E402


def main():
    folder = run_dir()
    corner_temp = os.environ.get("SIGNOFF_TEMP")
    if corner_temp is None:
        raise MeasureError("SIGNOFF_TEMP is not set")
    ports = noise.read_noise_ports(folder / "run.sp")
    dtemp = read_log_values(folder / "source_dtemp.txt", ["source_dtemp"])["source_dtemp"]
    source_k = noise.source_temp_k(float(corner_temp), dtemp)
    gains = read_codes(folder, "gain", ["v(rfout,vss)"], ["v(rfout,vss)"])

    # figure of each code
    nf, s21 = [], []
    for code, gain in zip(CODES, gains):
        freq, inoise, onoise = noise.read_noise_wrdata(folder / f"noise_{code}.dat",
                                                         single_scale=True)
        result = noise.noise_figure(freq, inoise, onoise, rs_ohm=ports.resistance,
                                    source_temp_k=source_k, in_port=ports.in_port,
                                    out_port=ports.out_port, expected_in="rfin",
                                    expected_out="rfout,vss", forward_gain=gain["v(rfout,vss)"],
                                    gain_freq=gain.scale)
        nf.append(result.nf_db_at(F_CENTER))
        s21.append(float(sparam.db(2 * gain["v(rfout,vss)"][checks.index_at(gain.scale, F_CENTER)])))
        emit(f"nf_code{code}_db", nf[-1])

    # figure at the calibrated code
    emit("nf_db", window.figure_over_window(s21, nf, "max").worst)


if __name__ == "__main__":
    main()
