# ============================================================================
# decimator.py            Sinc2 decimator of the bitstream
# ============================================================================

import numpy as np

DECIMATION = 128


class DecimatorError(ValueError):
    pass


def sinc2_weights(decimation=DECIMATION):
    stage = np.ones(decimation)
    return np.convolve(stage, stage) / decimation**2


def sinc2_mean(y, decimation=DECIMATION):
    y = np.asarray(y, dtype=float)
    weights = sinc2_weights(decimation)
    if y.size < weights.size:
        raise DecimatorError(f"sinc2 needs {weights.size} samples, record has {y.size}")
    return float(np.dot(weights, y[-weights.size:]))
