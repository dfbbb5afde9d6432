"""Model parameters shared by the model's tests"""

import numpy as np

TRIM_F0 = 2.44e9 * np.linspace(1.13, 0.88, 16)


def parameters(**changes):
    params = {"k1": 2.0, "f01": 2.44e9, "q1": 3.0, "c31": 0.0,
              "k1_lg": 0.5, "f01_lg": 2.6e9, "q1_lg": 1.2, "c31_lg": 0.0,
              "k2": 1.5, "q2": 5.0, "k2_tilt": 0.8, "q2_tilt": -1.1, "c32": 0.0}
    params.update({f"f02_{code}": float(f0) for code, f0 in enumerate(TRIM_F0)})
    params.update(changes)
    return params
