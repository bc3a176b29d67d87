# ============================================================================
# ideal_loop.py           Ideal loop sequences for the tests
# ============================================================================

import numpy as np


def ideal_loop(x, count, g=2 / 3, c=0.4, d=-0.3):
    """x, w, v and y of the ideal loop for a DC input x, all in FS."""
    w = np.zeros(count + 1)
    v = np.zeros(count)
    y = np.zeros(count)
    for n in range(count):
        w_previous = w[n - 1] if n else 0.0
        v_previous = v[n - 1] if n else 0.0
        y_previous = y[n - 1] if n else 0.0
        v[n] = x + (c * w[n] + d * w_previous) / g + (v_previous - y_previous)
        y[n] = 1.0 if v[n] > 0.5 else (-1.0 if v[n] < -0.5 else 0.0)
        w[n + 1] = 2 * w[n] - w_previous + g * (x - y[n])
    return np.full(count, x), w[:count], v, y
