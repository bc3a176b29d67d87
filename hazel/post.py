# ============================================================================
# post.py                 Sign-off figures from the bench data files
# ============================================================================

import os
import sys

import numpy as np

from hazel import blocks, measure
from hazel.measure import FS, G, MeasureError

RECORD_BITS     = 256
TRIM_DECK       = os.path.join(blocks.ROOT, "benches", "trim_step.sp")
TRIM_CASES      = ("a", "b", "c", "d")
TRIM_READ       = 6       # cycles read, so four second differences
TRIM_CENTRE     = 64
TRIM_LOW        = 0
TRIM_HIGH       = 127
SETTLE_READ     = 800e-9
IMPULSE_IDEAL   = np.array([0.4, 0.5, 0.6, 0.7])

# Start-up common modes: name, nodes averaged, tolerance, relative to the final value
STARTUP_COMMON_MODES = [
    ("ota1_input",  ("s1p", "s1n"), measure.CM_TOLERANCE,   True),
    ("ota1_output", ("wp", "wn"),   measure.CM_TOLERANCE,   True),
    ("ota1_cmfb",   ("cmfb1",),     measure.CMFB_TOLERANCE, False),
    ("ota2_input",  ("s2p", "s2n"), measure.CM_TOLERANCE,   True),
    ("ota2_output", ("op", "on"),   measure.CM_TOLERANCE,   True),
    ("ota2_cmfb",   ("cmfb2",),     measure.CMFB_TOLERANCE, False),
]


class Bench:

    def __init__(self, directory, vdd):
        self.directory = directory
        self.vdd = vdd

    def read(self, name, columns):
        return measure.read_wrdata(os.path.join(self.directory, name), ["time", *columns])

    def cycles(self, data):
        return measure.clock_cycles(data["time"], data["clk"], self.vdd)


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def modulator(bench):
    data = bench.read("modulator.dat", ["clk", "yp", "yn", "wp", "wn", "op", "on", "inp", "inn", "xtag"])
    t = data["time"]
    rises, period = bench.cycles(data)
    if rises.size < RECORD_BITS + 2:
        raise MeasureError(f"{rises.size} complete cycles, need {RECORD_BITS + 2}")

    # Decisions and loop states over the record, with one cycle either side for the residuals.
    # The cycles before it cover start-up and clear, where both latches may still be high.
    record = rises[-(RECORD_BITS + 2):]
    decide = measure.mid_phase2(record, period)
    settle = measure.end_of_phase1(record, period)
    y = measure.ternary(measure.sample(t, data["yp"], decide), measure.sample(t, data["yn"], decide), bench.vdd)
    x = (measure.sample(t, data["inp"], settle) - measure.sample(t, data["inn"], settle)) / FS
    w = (measure.sample(t, data["wp"], settle) - measure.sample(t, data["wn"], settle)) / FS
    v = 2 * (measure.sample(t, data["op"], settle) - measure.sample(t, data["on"], settle)) / FS
    xin = float(np.median(data["xtag"]))

    # Figures over the last record
    mean_fs = measure.sinc2_mean(y[-RECORD_BITS:])
    res_w, res_v = measure.loop_residuals(x, w, v, y)
    return {
        "mean_fs":         mean_fs,
        "error_fs":        mean_fs - xin,
        "loop_w_error_fs": measure.rms(res_w[-RECORD_BITS:]),
        "loop_v_error_fs": measure.rms(res_v[-RECORD_BITS:]),
        "cycles":          float(rises.size),
    }


def settling(bench):
    data = bench.read("settling.dat", ["clk", "wp", "wn"])
    t = data["time"]
    falls = measure.falling_edges(t, data["clk"], bench.vdd / 2)
    rises = measure.rising_edges(t, data["clk"], bench.vdd / 2)

    # Longest clock-low interval
    intervals = []
    for t0 in falls:
        later = rises[rises > t0]
        if later.size:
            intervals.append((later[0] - t0, t0, later[0]))
    if not intervals:
        raise MeasureError("no clock-low interval closed by a rising edge")
    _, t0, t1 = max(intervals)

    w = data["wp"] - data["wn"]
    t_before = t0 - measure.EDGE_MARGIN
    t_read = t0 + SETTLE_READ
    t_final = t1 - measure.EDGE_MARGIN
    w_before, w_final = measure.sample(t, w, [t_before, t_final])
    return {
        "error_pct": measure.settling_error_pct(t, w, t0, t_read, t_final, t_before),
        "step_v":    w_final - w_before,
    }


def startup(bench):
    columns = ["vddn", "clk", "yp", "yn", "inp", "inn", "wp", "wn", "op", "on",
               "s1p", "s1n", "cmfb1", "s2p", "s2n", "cmfb2"]
    data = bench.read("startup.dat", columns)
    t = data["time"]
    ramp = measure.rising_edges(t, data["vddn"], 0.05 * bench.vdd)
    if ramp.size == 0 or data["vddn"][0] >= 0.05 * bench.vdd:
        raise MeasureError("vddn does not ramp up from below 5 % of vdd")
    rises, period = measure.supply_clock_cycles(t, data["clk"], data["vddn"], bench.vdd)

    # Common modes of both OTAs
    settled = {}
    for name, nodes, tolerance, relative in STARTUP_COMMON_MODES:
        level = np.mean([data[node] for node in nodes], axis=0)
        try:
            settled[name], _ = measure.settling_instant(t, level, period, tolerance, relative)
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None

    # First cycle that follows the loop
    decide = measure.mid_phase2(rises, period)
    read = measure.end_of_phase1(rises, period)
    yp, yn = (measure.sample(t, data[name], decide) for name in ("yp", "yn"))
    y = measure.decisions(yp, yn, bench.vdd)
    x = (measure.sample(t, data["inp"], read) - measure.sample(t, data["inn"], read)) / FS
    w = (measure.sample(t, data["wp"], read) - measure.sample(t, data["wn"], read)) / FS
    v = 2 * (measure.sample(t, data["op"], read) - measure.sample(t, data["on"], read)) / FS
    res_w, res_v = measure.loop_residuals(x, w, v, y)
    try:
        loop = measure.startup_time(decide, measure.loop_valid(res_w, res_v))
    except MeasureError as error:
        raise MeasureError(f"loop recurrences: {error}") from None

    common_mode = max(settled.values())
    figures = {"time_us":        (max(common_mode, loop) - ramp[0]) * 1e6,
               "common_mode_us": (common_mode - ramp[0]) * 1e6,
               "loop_us":        (loop - ramp[0]) * 1e6}
    figures.update({f"{name}_us": (instant - ramp[0]) * 1e6 for name, instant in settled.items()})
    return figures


def summer_impulse(bench):
    data = bench.read("summer.dat", ["clk", "op", "on", "wp", "wn"])
    t = data["time"]
    rises, period = bench.cycles(data)
    settle = measure.end_of_phase1(rises, period)
    w = measure.sample(t, data["wp"], settle) - measure.sample(t, data["wn"], settle)
    v = 2 * (measure.sample(t, data["op"], settle) - measure.sample(t, data["on"], settle))

    taps = measure.impulse_response(v, w)
    figures = {f"h{j}": tap for j, tap in enumerate(taps, start=1)}
    figures["impulse_error"] = float(np.max(np.abs(taps - IMPULSE_IDEAL)))
    return figures


def trim_schedule(deck=TRIM_DECK):
    """First cycle of each case's read and its trim code, from the trim_step deck's own schedule."""
    first = int(blocks.deck_param(deck, "first"))
    segment = int(blocks.deck_param(deck, "segment"))
    if first < 0 or segment < TRIM_READ:
        raise MeasureError(f"{deck}: reads from cycle {first} every {segment} cycles")
    return {case: (first + index * segment, int(blocks.deck_param(deck, f"trim_{case}")))
            for index, case in enumerate(TRIM_CASES)}


def mean_second_differences(bench, name, starts):
    """Mean second difference of w over each case's six cycles, read at the end of phase 1."""
    data = bench.read(name, ["clk", "wp", "wn"])
    t = data["time"]
    rises, period = bench.cycles(data)
    result = {}
    for case, first in starts.items():
        if first < 0 or rises.size < first + TRIM_READ:
            raise MeasureError(f"{name}: {rises.size} complete cycles, too few to read case {case} "
                               f"from cycle {first}")
        settle = measure.end_of_phase1(rises[first:first + TRIM_READ], period)
        w = measure.sample(t, data["wp"], settle) - measure.sample(t, data["wn"], settle)
        result[case] = float(np.mean(measure.second_difference(w)))
    return result


def trim_cases(bench, schedule=None):
    """Second difference of each case of the trim_step record, its codes checked."""
    schedule = trim_schedule() if schedule is None else schedule
    codes = tuple(schedule[case][1] for case in TRIM_CASES)
    if codes != (TRIM_CENTRE, TRIM_CENTRE, TRIM_LOW, TRIM_HIGH):
        raise MeasureError(f"trim_step cases run codes {codes}, expected 64, 64, 0 and 127")
    return mean_second_differences(bench, "trim_step.dat", {case: first for case, (first, _) in schedule.items()})


def trim_lsb(d2):
    return (d2["d"] - d2["c"]) / (TRIM_HIGH - TRIM_LOW) / G


def trim_step(bench, schedule=None):
    d2 = trim_cases(bench, schedule)

    # Case b starts from a clear long after the power-up, so it carries the settled offset.
    offset = d2["b"]
    return {
        "d2w_code0_mv":    d2["c"] * 1e3,
        "d2w_code64_mv":   offset * 1e3,
        "d2w_code127_mv":  d2["d"] * 1e3,
        "d2w_startup_mv":  (d2["a"] - offset) * 1e3,
        "trim_lsb_uv":     trim_lsb(d2) * 1e6,
        "trim_high_mv":    (d2["d"] - offset) / G * 1e3,
        "trim_low_mv":     (d2["c"] - offset) / G * 1e3,
    }


BENCHES = {
    "modulator":      modulator,
    "settling":       settling,
    "startup":        startup,
    "summer_impulse": summer_impulse,
    "trim_step":      trim_step,
}


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m hazel.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        directory = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        print(f"hazel.post: {error.args[0]} is not set", file=sys.stderr)
        return 2
    except ValueError:
        print("hazel.post: SIGNOFF_VDD is not a number", file=sys.stderr)
        return 2

    try:
        figures = BENCHES[argv[0]](Bench(directory, vdd))
    except MeasureError as error:
        print(f"hazel.post {argv[0]}: {error}", file=sys.stderr)
        return 1
    blocks.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
