# ============================================================================
# measure.py              Waveform measurements behind the sign-off figures
# ============================================================================

import math

import numpy as np

from model import decimator
from model.decimator import DECIMATION, DecimatorError

# Loop constants
FS         = 0.8       # full scale, V differential
G          = 2.0 / 3   # Cs / CI
C_BRANCH   = 0.4       # OTA2 branch on w[n]
D_BRANCH   = -0.3      # OTA2 branch on w[n-1]

# Timing
EDGE_MARGIN  = 30e-9   # end of phase 1 before the clock falls
MID_PHASE2   = 0.75    # fraction of the period
RAIL_BAND    = 0.10    # logic level tolerance, fraction of vdd
MIN_STEP_V   = 0.1     # smallest step a settling figure accepts
MIN_SETTLED  = 8       # valid samples a start-up record must end with

# Start-up settling
CM_TOLERANCE   = 0.01  # common mode, fraction of its final value
CMFB_TOLERANCE = 5e-3  # CMFB control node, V
AVERAGE_CYCLES = 2     # running-mean window
FINAL_CYCLES   = 16    # cycles at the end of the record that give the final value
GRID_STEPS     = 64    # running-mean points a cycle
LOOP_LIMIT     = 0.02  # recurrence residual of a valid cycle, FS


class MeasureError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Reading ngspice data
# ----------------------------------------------------------------------------

def normalise_name(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def read_wrdata(path, wanted=()):
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if not lines:
        raise MeasureError(f"{path}: empty file")

    names = [normalise_name(name) for name in lines[0].split()]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names")
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: not a finite number")
        rows.append(row)

    missing = [name for name in wanted if name not in names]
    if missing:
        raise MeasureError(f"{path}: missing columns {' '.join(missing)}")

    table = np.array(rows)
    return {name: table[:, index] for index, name in enumerate(names)}


# ----------------------------------------------------------------------------
# Edges and sampling
# ----------------------------------------------------------------------------

def crossings(t, v, level, rising=True):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if rising:
        index = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    else:
        index = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def rising_edges(t, v, level):
    return crossings(t, v, level, rising=True)


def falling_edges(t, v, level):
    return crossings(t, v, level, rising=False)


def sample(t, v, instants):
    t = np.asarray(t, dtype=float)
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if instants.size and (instants.min() < t[0] or instants.max() > t[-1]):
        raise MeasureError("sample instant outside the record")
    return np.interp(instants, t, np.asarray(v, dtype=float))


def clock_cycles(t, clk, vdd):
    rises = rising_edges(t, clk, vdd / 2)
    if rises.size < 2:
        raise MeasureError("fewer than two rising clock edges")
    period = float(np.median(np.diff(rises)))
    complete = rises[rises + period <= t[-1]]
    return complete, period


def end_of_phase1(rises, period):
    return rises + period / 2 - EDGE_MARGIN


def mid_phase2(rises, period):
    return rises + MID_PHASE2 * period


# ----------------------------------------------------------------------------
# Bits and decimation
# ----------------------------------------------------------------------------

def logic_levels(y, vdd):
    y = np.asarray(y, dtype=float)
    high = np.abs(y - vdd) <= RAIL_BAND * vdd
    low = np.abs(y) <= RAIL_BAND * vdd
    return high, low


def ternary(yp, yn, vdd):
    yp_high, yp_low = logic_levels(yp, vdd)
    yn_high, yn_low = logic_levels(yn, vdd)
    if not np.all((yp_high | yp_low) & (yn_high | yn_low)):
        raise MeasureError("bit sample away from both rails")
    if np.any(yp_high & yn_high):
        raise MeasureError("yp and yn both high")
    return yp_high.astype(int) - yn_high.astype(int)


def sinc2_mean(y, decimation=DECIMATION):
    try:
        return decimator.sinc2_mean(y, decimation)
    except DecimatorError as error:
        raise MeasureError(str(error)) from None


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def settling_error_pct(t, w, t_step, t_read, t_final, t_before):
    if not t_before < t_step < t_read < t_final:
        raise MeasureError("settling instants out of order")
    w_before, w_read, w_final = sample(t, w, [t_before, t_read, t_final])
    step = w_final - w_before
    if abs(step) < MIN_STEP_V:
        raise MeasureError(f"step of {step:.4g} V is under {MIN_STEP_V} V")
    return 100 * abs(w_read - w_final) / abs(step)


# ----------------------------------------------------------------------------
# Loop recurrences
# ----------------------------------------------------------------------------

def loop_residuals(x, w, v, y, g=G, c=C_BRANCH, d=D_BRANCH):
    # Full-length arrays, NaN where a recurrence needs a sample outside
    # the record: res_w has none at either end, res_v none at the start.
    x, w, v, y = (np.asarray(a, dtype=float) for a in (x, w, v, y))
    res_w = np.full(w.size, np.nan)
    res_v = np.full(v.size, np.nan)

    # OTA1, w[n+1] = 2 w[n] - w[n-1] + g (x[n] - y[n])
    res_w[1:-1] = (w[2:] - 2 * w[1:-1] + w[:-2]) / g - (x[1:-1] - y[1:-1])

    # OTA2, v[n] = x[n] + (c w[n] + d w[n-1]) / g + (v[n-1] - y[n-1])
    res_v[1:] = v[1:] - x[1:] - (c * w[1:] + d * w[:-1]) / g - (v[:-1] - y[:-1])
    return res_w, res_v


def rms(values):
    values = np.asarray(values, dtype=float)
    values = values[np.isfinite(values)]
    if values.size == 0:
        raise MeasureError("no defined values for an rms")
    return float(np.sqrt(np.mean(values**2)))


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

def startup_time(instants, valid, min_settled=MIN_SETTLED):
    instants = np.asarray(instants, dtype=float)
    valid = np.asarray(valid, dtype=bool)
    if valid.size == 0 or not valid[-1]:
        raise MeasureError("record ends in an invalid state")
    invalid = np.nonzero(~valid)[0]
    first = invalid[-1] + 1 if invalid.size else 0
    if valid.size - first < min_settled:
        raise MeasureError(f"only {valid.size - first} valid samples at the end, need {min_settled}")
    return float(instants[first])


def supply_clock_cycles(t, clk, supply, vdd):
    # The clock driver ramps with the supply, so its edges are taken at half the supply of the
    # moment, and only from where the supply has passed half its final value and the clock
    # buffers switch cleanly. Below that a crossing near zero volts can be numerical noise.
    t = np.asarray(t, dtype=float)
    supply = np.asarray(supply, dtype=float)
    rises = rising_edges(t, np.asarray(clk, dtype=float) - supply / 2, 0.0)
    powered = rising_edges(t, supply, vdd / 2)
    if powered.size:
        rises = rises[rises >= powered[0]]
    if rises.size < 2:
        raise MeasureError("fewer than two rising clock edges with the supply up")
    period = float(np.median(np.diff(rises)))
    if np.any(np.abs(np.diff(rises) - period) > 0.01 * period):
        raise MeasureError("clock edges are not evenly spaced")
    complete = rises[rises + period <= t[-1]]
    return complete, period


def decisions(yp, yn, vdd):
    # ternary() for a record that starts unpowered, NaN where the bits are no valid level
    yp_high, yp_low = logic_levels(yp, vdd)
    yn_high, yn_low = logic_levels(yn, vdd)
    valid = (yp_high | yp_low) & (yn_high | yn_low) & ~(yp_high & yn_high)
    y = yp_high.astype(float) - yn_high.astype(float)
    y[~valid] = np.nan
    return y


def integral(t, v, instants):
    # Area under the linearly interpolated waveform from t[0], exact at any instant
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if t.size < 2 or np.any(np.diff(t) < 0):
        raise MeasureError("time does not increase through the record")
    slack = 1e-9 * (t[-1] - t[0])
    if instants.size and (instants.min() < t[0] - slack or instants.max() > t[-1] + slack):
        raise MeasureError("integration instant outside the record")
    instants = np.clip(instants, t[0], t[-1])
    area = np.concatenate([[0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)])
    index = np.clip(np.searchsorted(t, instants, side="right") - 1, 0, t.size - 2)
    value = np.interp(instants, t, v)
    return area[index] + (instants - t[index]) * (v[index] + value) / 2


def running_mean(t, v, window, instants):
    instants = np.asarray(instants, dtype=float)
    return (integral(t, v, instants + window / 2) - integral(t, v, instants - window / 2)) / window


def settling_instant(t, v, period, tolerance, relative=False, final_cycles=FINAL_CYCLES,
                     average_cycles=AVERAGE_CYCLES, steps=GRID_STEPS):
    # The switched branches and the ping-pong pairs repeat every two cycles, so a running mean
    # over two cycles removes their ripple and leaves the settling. The final value is the mean
    # over the last final_cycles, and it must not drift between their two halves.
    t = np.asarray(t, dtype=float)
    window = average_cycles * period
    span = final_cycles * period
    if t.size < 2 or t[-1] - t[0] < span + window:
        raise MeasureError(f"record shorter than {final_cycles + average_cycles} cycles")

    # Final value and drift
    end = t[-1]
    areas = integral(t, v, [end - span, end - span / 2, end])
    final = (areas[2] - areas[0]) / span
    limit = tolerance * abs(final) if relative else tolerance
    if not limit > 0:
        raise MeasureError(f"final value {final:.4g} V gives no tolerance band")
    drift = (areas[2] - 2 * areas[1] + areas[0]) / (span / 2)
    if abs(drift) > limit / 2:
        raise MeasureError(f"still drifts by {drift:.4g} V over the last {final_cycles} cycles")

    # Last exit from the band
    grid = np.arange(t[0] + window / 2, end - window / 2, period / steps)
    deviation = running_mean(t, v, window, grid) - final
    outside = np.nonzero(~(np.abs(deviation) <= limit))[0]
    if outside.size == 0:
        return float(grid[0]), float(final)
    last = outside[-1]
    if grid[last] >= end - span:
        raise MeasureError(f"outside {limit:.4g} V of its final {final:.4g} V "
                           f"in the last {final_cycles} cycles")
    level = math.copysign(limit, deviation[last])
    fraction = (level - deviation[last]) / (deviation[last + 1] - deviation[last])
    return float(grid[last] + fraction * (grid[last + 1] - grid[last])), float(final)


def loop_valid(res_w, res_v, limit=LOOP_LIMIT):
    # Validity of each cycle for startup_time(). The first cycle has no residual and the
    # last no res_w, so each is judged on what it has. A NaN is invalid.
    res_w = np.asarray(res_w, dtype=float)
    res_v = np.asarray(res_v, dtype=float)
    valid = np.ones(res_w.size, dtype=bool)
    valid[0] = False
    valid[1:-1] &= np.abs(res_w[1:-1]) <= limit
    valid[1:] &= np.abs(res_v[1:]) <= limit
    return valid


# ----------------------------------------------------------------------------
# Summer impulse response and trim step
# ----------------------------------------------------------------------------

def impulse_response(v, w, g=G, taps=4, threshold=1e-3):
    # The bench ramps w by g delta a cycle from cycle k0, so each first
    # difference of v is one tap of H times delta.
    v = np.asarray(v, dtype=float)
    w = np.asarray(w, dtype=float)
    started = np.nonzero(np.abs(w) > threshold)[0]
    if started.size == 0:
        raise MeasureError("w never leaves zero")
    k0 = int(started[0])
    if k0 < 1 or k0 + taps > v.size:
        raise MeasureError(f"ramp starts at cycle {k0}, record has {v.size} cycles")
    delta = w[k0] / g
    return np.array([(v[k0 + j - 1] - v[k0 + j - 2]) / delta for j in range(1, taps + 1)])


def second_difference(w):
    w = np.asarray(w, dtype=float)
    return w[2:] - 2 * w[1:-1] + w[:-2]
