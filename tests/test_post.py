# ============================================================================
# test_post.py            Known-answer tests of the sign-off posts
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hazel import post
from hazel.measure import MeasureError
from ideal_loop import ideal_loop as full_ideal_loop

ROOT   = Path(__file__).resolve().parents[1]
CASES  = Path(__file__).parent / "cases"
PERIOD = 1.953125e-6
FIRST  = 2e-6
VDD    = 1.8
FS     = 0.8
G      = 2 / 3
FIGURE = re.compile(r"^(\w+) = (-?\d\.\d{6}e[+-]\d{2})$")


# ----------------------------------------------------------------------------
# Synthetic records
# ----------------------------------------------------------------------------

def write_wrdata(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    header = " ".join(name if name == "time" else f"v({name})" for name in names)
    np.savetxt(path, table, fmt="%.12e", header=header, comments="")


def cycle_record(count, held=None, bits=None, constant=None, vdd=VDD):
    # Breakpoints of each cycle after its rising edge. Held states are
    # flat around the end of phase 1 and take their phase-2 value from
    # the clock's fall, bits change at the strobe and hold through phase 2.
    held, bits, constant = held or {}, bits or {}, constant or {}
    offsets = np.array([0, 2e-9, 40e-9, PERIOD / 2 - 10e-9, PERIOD / 2,
                        PERIOD / 2 + 2e-9, PERIOD / 2 + 40e-9, PERIOD - 10e-9])
    phase1 = np.array([0, 0, 1, 1, 1, 0, 0, 0], dtype=bool)
    clock = np.array([0, 1, 1, 1, 1, 0, 0, 0]) * vdd

    starts = FIRST + PERIOD * np.arange(count)
    time = np.concatenate([[0.0], (starts[:, None] + offsets).ravel(), [starts[-1] + PERIOD + 20e-9]])
    columns = {"time": time, "clk": np.concatenate([[0.0], np.tile(clock, count), [0.0]])}

    for name, (first, second) in held.items():
        first = np.broadcast_to(first, count)
        second = np.broadcast_to(second, count)
        per_cycle = np.where(phase1, first[:, None], second[:, None]).ravel()
        columns[name] = np.concatenate([[second[0]], per_cycle, [second[-1]]])
    for name, levels in bits.items():
        previous = np.concatenate([[0.0], levels[:-1]])
        per_cycle = np.where(offsets <= PERIOD / 2, previous[:, None], levels[:, None]).ravel()
        columns[name] = np.concatenate([[0.0], per_cycle, [levels[-1]]])
    for name, value in constant.items():
        columns[name] = np.full(time.size, value)
    return columns


def run_post(bench, directory, monkeypatch, capsys, vdd=VDD):
    monkeypatch.setenv("SIGNOFF_DIR", str(directory))
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    status = post.main([bench])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        match = FIGURE.match(line)
        assert match, line
        figures[match[1]] = float(match[2])
    return status, figures, captured.err


def failed_post(bench, case, record, directory, monkeypatch, capsys):
    # A garbled file, no file or the given record, and the post must fail with no figure
    if case == "garbled":
        shutil.copy(CASES / "garbled.dat", directory / f"{bench}.dat")
    elif case != "absent":
        write_wrdata(directory / f"{bench}.dat", record)
    status, figures, error = run_post(bench, directory, monkeypatch, capsys)
    assert status != 0
    assert figures == {}
    return error


def sinc2_by_hand(y):
    weights = [min(k + 1, 255 - k) for k in range(255)]
    return sum(weight * bit for weight, bit in zip(weights, y[-255:])) / 128**2


# ----------------------------------------------------------------------------
# modulator
# ----------------------------------------------------------------------------

def ideal_loop(x, count):
    _, w, v, y = full_ideal_loop(x, count, g=G)
    return w, v, y


def modulator_record(xin, count=300, x_error=0.0, drop=None, vdd=VDD):
    w, v, y = ideal_loop(xin, count)
    x = xin + np.broadcast_to(x_error, count)
    columns = cycle_record(
        count,
        held={"wp": (0.8 + w * FS / 2, 0.8 + w * FS / 2 + 0.05),
              "wn": (0.8 - w * FS / 2, 0.8 - w * FS / 2 - 0.05),
              "op": (0.8 + v * FS / 4, 0.8),
              "on": (0.8 - v * FS / 4, 0.8),
              "inp": (0.8 + x * FS / 2, 0.8 - 0.2),
              "inn": (0.8 - x * FS / 2, 0.8 + 0.2)},
        bits={"yp": vdd * (y > 0), "yn": vdd * (y < 0)},
        constant={"xtag": xin}, vdd=vdd)
    columns.pop(drop, None)
    return columns, y


@pytest.mark.parametrize("xin", [0.25, -0.5, 0.2371])
def test_modulator_ideal_loop(tmp_path, monkeypatch, capsys, xin):
    columns, y = modulator_record(xin)
    write_wrdata(tmp_path / "modulator.dat", columns)
    status, figures, _ = run_post("modulator", tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["cycles"] == 300
    assert figures["mean_fs"] == pytest.approx(sinc2_by_hand(y), abs=1e-6)
    assert abs(figures["error_fs"]) < 0.01
    assert figures["error_fs"] == pytest.approx(figures["mean_fs"] - xin, abs=1e-6)
    assert figures["loop_w_error_fs"] < 1e-6
    assert figures["loop_v_error_fs"] < 1e-6


def test_modulator_input_error_scale(tmp_path, monkeypatch, capsys):
    columns, _ = modulator_record(0.25, x_error=0.01)
    write_wrdata(tmp_path / "modulator.dat", columns)
    status, figures, _ = run_post("modulator", tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["loop_w_error_fs"] == pytest.approx(0.01, rel=1e-4)
    assert figures["loop_v_error_fs"] == pytest.approx(0.01, rel=1e-4)


def test_modulator_errors_only_over_the_last_record(tmp_path, monkeypatch, capsys):
    early = np.where(np.arange(300) < 40, 0.3, 0.0)
    columns, _ = modulator_record(0.2371, x_error=early)
    write_wrdata(tmp_path / "modulator.dat", columns)
    status, figures, _ = run_post("modulator", tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["loop_w_error_fs"] < 1e-6
    assert figures["loop_v_error_fs"] < 1e-6


def test_modulator_other_supply(tmp_path, monkeypatch, capsys):
    columns, _ = modulator_record(-0.5, vdd=1.62)
    write_wrdata(tmp_path / "modulator.dat", columns)
    status, figures, _ = run_post("modulator", tmp_path, monkeypatch, capsys, vdd=1.62)
    assert status == 0
    assert abs(figures["error_fs"]) < 0.01
    status, _, error = run_post("modulator", tmp_path, monkeypatch, capsys, vdd=1.98)
    assert status != 0 and "rail" in error


@pytest.mark.parametrize("case", ["too_few", "drop", "garbled", "both_high", "absent"])
def test_modulator_failures(tmp_path, monkeypatch, capsys, case):
    columns, y = modulator_record(0.25, count=200 if case == "too_few" else 300,
                                  drop="xtag" if case == "drop" else None)
    if case == "both_high":
        index = np.nonzero(columns["yn"] == 0.0)[0][-50]
        columns["yp"][index - 3:index + 3] = VDD
        columns["yn"][index - 3:index + 3] = VDD
    error = failed_post("modulator", case, columns, tmp_path, monkeypatch, capsys)
    assert error.strip()


def test_missing_environment(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.main(["modulator"]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD")
    assert post.main(["settling"]) != 0
    assert post.main(["nobench"]) != 0


def test_command_line(tmp_path):
    columns, _ = modulator_record(0.25)
    write_wrdata(tmp_path / "modulator.dat", columns)
    env = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}
    done = subprocess.run([sys.executable, "-m", "hazel.post", "modulator"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert "cycles = 3.000000e+02" in done.stdout.splitlines()
    (tmp_path / "modulator.dat").unlink()
    done = subprocess.run([sys.executable, "-m", "hazel.post", "modulator"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and "modulator.dat" in done.stderr


# ----------------------------------------------------------------------------
# settling
# ----------------------------------------------------------------------------

def settling_record(lows, creep=2e-6):
    # A clock of normal cycles with some low intervals stretched. In each
    # stretched interval w steps by its amplitude with its time constant
    # and then creeps by creep volts a ns, so the instants all matter.
    edges, t = [], 2000
    for low, amplitude, tau in lows:
        for _ in range(3):
            edges.append((t, t + 976, None))
            t += 1953
        edges.append((t, t + 976, (low, amplitude, tau)))
        t += 976 + low
    edges.append((t, t + 976, None))
    time_ns = np.arange(0, t + 1953 + 1)
    clk = np.zeros(time_ns.size)
    w = np.full(time_ns.size, -0.4)
    for rise, fall, stretched in edges:
        clk[rise:fall] = VDD
        clk[rise:rise + 2] = VDD * np.arange(2) / 2
        clk[fall:fall + 2] = VDD * (1 - np.arange(2) / 2)
        if stretched:
            low, amplitude, tau = stretched
            start, end = fall + 1, fall + 1 + low
            span = time_ns[start:end] - start
            w[start:end] = w[start - 1] + amplitude * (1 - np.exp(-span / tau)) + creep * span
            w[end:] = w[end - 1]
    return {"time": time_ns * 1e-9, "clk": clk, "wp": 0.8 + w / 2, "wn": 0.8 - w / 2}


def expected_settling(low, amplitude, tau, creep=2e-6):
    final = amplitude * (1 - np.exp(-(low - 30) / tau)) + creep * (low - 30)
    read = amplitude * (1 - np.exp(-800 / tau)) + creep * 800
    return 100 * abs(read - final) / abs(final), final


@pytest.mark.parametrize("lows", [[(6000, 0.8, 100), (3000, 0.4, 200)],
                                  [(3000, 0.4, 200), (6000, -0.8, 100)]])
def test_settling_longest_low(tmp_path, monkeypatch, capsys, lows):
    write_wrdata(tmp_path / "settling.dat", settling_record(lows))
    status, figures, _ = run_post("settling", tmp_path, monkeypatch, capsys)
    assert status == 0
    longest = max(lows)
    error_pct, step_v = expected_settling(*longest)
    assert figures["error_pct"] == pytest.approx(error_pct, rel=1e-3)
    assert figures["step_v"] == pytest.approx(step_v, rel=1e-4)


def test_settling_failures(tmp_path, monkeypatch, capsys):
    record = settling_record([(6000, 0.05, 100)])
    write_wrdata(tmp_path / "settling.dat", record)
    status, _, error = run_post("settling", tmp_path, monkeypatch, capsys)
    assert status != 0 and "under" in error
    record = settling_record([(6000, 0.8, 100)])
    record.pop("wn")
    write_wrdata(tmp_path / "settling.dat", record)
    status, _, error = run_post("settling", tmp_path, monkeypatch, capsys)
    assert status != 0 and "wn" in error


# ----------------------------------------------------------------------------
# startup
# ----------------------------------------------------------------------------

RAMP = 5e-6

# Common mode: nodes, final value, start, t0, tau, relative tolerance
STARTUP_SETTLING = {
    "ota1_input":  (("s1p", "s1n"), 0.44, 0.0,  4.5e-6, 1.5e-6, True),
    "ota1_output": (("wp", "wn"),   0.81, 1.6,  4.5e-6, 2.0e-6, True),
    "ota1_cmfb":   (("cmfb1",),     0.58, 0.0,  2.0e-6, 1.0e-6, False),
    "ota2_input":  (("s2p", "s2n"), 0.45, 0.0,  4.5e-6, 1.0e-6, True),
    "ota2_output": (("op", "on"),   0.80, 0.0,  2.0e-6, 2.0e-6, True),
    "ota2_cmfb":   (("cmfb2",),     0.57, 0.0,  2.0e-6, 0.5e-6, False),
}


def startup_grid(count):
    # 32 points a cycle and the clock's edges, the same in every cycle
    offsets = np.unique(np.concatenate([np.arange(32) * PERIOD / 32, [2e-9, PERIOD / 2, PERIOD / 2 + 2e-9]]))
    return np.concatenate([(PERIOD * np.arange(count)[:, None] + offsets).ravel(), [count * PERIOD]])


def approach(t, final, start, t0, tau):
    return np.where(t < t0, start, final + (start - final) * np.exp(-np.maximum(t - t0, 0) / tau))


def settled_instant(final, start, t0, tau, relative):
    # Where the two-cycle running mean of approach() comes within the tolerance
    limit = 0.01 * final if relative else 5e-3
    x = PERIOD / tau
    return t0 + tau * np.log(abs(start - final) * np.sinh(x) / x / limit)


def startup_record(count=64, loop_from=4, settling=None, ripple=0.02):
    # Clock from t = 0 at the supply's level, the loop on its recurrences from cycle
    # loop_from, and every common mode an exponential under a ripple at the clock rate
    # and half of it, which the running mean must remove.
    settling = {**STARTUP_SETTLING, **(settling or {})}
    t = startup_grid(count)
    vdd = VDD * np.clip(t / RAMP, 0, 1)
    phase = t / PERIOD - np.floor(t / PERIOD)
    edge = 2e-9 / PERIOD
    clk = vdd * np.clip(np.minimum(phase / edge, (0.5 + edge - phase) / edge), 0, 1)
    cycle = np.minimum(np.floor(t / PERIOD + 1e-9).astype(int), count - 1)
    ripple_wave = ripple * (np.sin(2 * np.pi * t / PERIOD) + np.sin(np.pi * t / PERIOD))

    x, w, v, y = full_ideal_loop(0.25, count, g=G)
    w = w.copy()
    w[:max(loop_from - 1, 0)] += 0.3 * (-1.0) ** np.arange(max(loop_from - 1, 0))
    bit_level = np.where(np.arange(count) < 2, VDD / 2, VDD)
    columns = {"time": t, "vddn": vdd, "clk": clk,
               "yp": (bit_level * (y > 0))[cycle], "yn": (bit_level * (y < 0))[cycle],
               "inp": np.full(t.size, 0.8 + x[0] * FS / 2), "inn": np.full(t.size, 0.8 - x[0] * FS / 2)}
    differential = {"wp": w * FS / 2, "wn": -w * FS / 2, "op": v * FS / 4, "on": -v * FS / 4,
                    "s1p": 0.02 * w, "s1n": -0.02 * w, "s2p": 0.02 * v, "s2n": -0.02 * v}
    for nodes, final, start, t0, tau, _ in settling.values():
        level = approach(t, final, start, t0, tau) + ripple_wave
        for node in nodes:
            columns[node] = level + differential.get(node, np.zeros(count))[cycle]
    return columns


def startup_expected(loop_from=4, settling=None):
    settling = {**STARTUP_SETTLING, **(settling or {})}
    ramp_point = 0.05 * RAMP
    instants = {name: settled_instant(*values[1:]) - ramp_point for name, values in settling.items()}
    loop = loop_from * PERIOD + 1e-9 + 0.75 * PERIOD - ramp_point
    return instants, loop


def check_startup(figures, loop_from=4, settling=None):
    instants, loop = startup_expected(loop_from, settling)
    for name, instant in instants.items():
        assert figures[f"{name}_us"] == pytest.approx(instant * 1e6, abs=2e-3), name
    assert figures["loop_us"] == pytest.approx(loop * 1e6, abs=2e-3)
    assert figures["common_mode_us"] == pytest.approx(max(instants.values()) * 1e6, abs=2e-3)
    assert figures["time_us"] == pytest.approx(max(*instants.values(), loop) * 1e6, abs=2e-3)


def test_startup_common_mode_tail_after_clear(tmp_path, monkeypatch, capsys):
    # The loop is valid from cycle 3, just after a clear released at 4.5 us, while
    # OTA1's output common mode comes down from the supply until about 27 us.
    settling = {"ota1_output": (("wp", "wn"), 0.81, 1.6, 4.5e-6, 5e-6, True)}
    write_wrdata(tmp_path / "startup.dat", startup_record(loop_from=3, settling=settling))
    status, figures, _ = run_post("startup", tmp_path, monkeypatch, capsys)
    assert status == 0
    check_startup(figures, loop_from=3, settling=settling)
    assert figures["time_us"] == pytest.approx(figures["ota1_output_us"])
    assert figures["time_us"] > figures["loop_us"] + 15


@pytest.mark.parametrize("loop_from", [5, 13])
def test_startup_loop_valid_from_known_cycle(tmp_path, monkeypatch, capsys, loop_from):
    write_wrdata(tmp_path / "startup.dat", startup_record(loop_from=loop_from))
    status, figures, _ = run_post("startup", tmp_path, monkeypatch, capsys)
    assert status == 0
    check_startup(figures, loop_from=loop_from)
    if loop_from == 13:
        assert figures["time_us"] == pytest.approx(figures["loop_us"])


@pytest.mark.parametrize("taus", [(6e-6, 3e-6), (3e-6, 6e-6)])
def test_startup_later_ota_wins(tmp_path, monkeypatch, capsys, taus):
    settling = {"ota1_input": (("s1p", "s1n"), 0.44, 0.0, 4.5e-6, taus[0], True),
                "ota2_output": (("op", "on"), 0.80, 0.0, 4.5e-6, taus[1], True)}
    write_wrdata(tmp_path / "startup.dat", startup_record(settling=settling))
    status, figures, _ = run_post("startup", tmp_path, monkeypatch, capsys)
    assert status == 0
    check_startup(figures, settling=settling)
    later = "ota1_input" if taus[0] > taus[1] else "ota2_output"
    assert figures["time_us"] == pytest.approx(figures[f"{later}_us"])


def test_startup_other_supply(tmp_path, monkeypatch, capsys):
    record = startup_record()
    for name in ("vddn", "clk", "yp", "yn"):
        record[name] = record[name] * 1.62 / VDD
    write_wrdata(tmp_path / "startup.dat", record)
    status, figures, _ = run_post("startup", tmp_path, monkeypatch, capsys, vdd=1.62)
    assert status == 0
    check_startup(figures)


@pytest.mark.parametrize("case, reason", [("absent", "No such file"), ("garbled", "not a number"),
                                          ("drop", "missing columns cmfb2"),
                                          ("truncated", "ota1_input: still drifts"),
                                          ("never", "ota2_input: outside .* last 16 cycles"),
                                          ("drift", "ota1_cmfb: still drifts"),
                                          ("loop_end", "loop recurrences: record ends"),
                                          ("no_ramp", "does not ramp")])
def test_startup_failures(tmp_path, monkeypatch, capsys, case, reason):
    record = startup_record(count=20 if case == "truncated" else 64)
    t = record["time"]
    if case == "drop":
        record.pop("cmfb2")
    if case == "never":
        wander = 0.01 * np.sin(2 * np.pi * t / (8 * PERIOD))
        record["s2p"] = record["s2p"] + wander
        record["s2n"] = record["s2n"] + wander
    if case == "drift":
        record["cmfb1"] = record["cmfb1"] + 0.02 * t / t[-1]
    if case == "loop_end":
        late = t >= t[-1] - 2 * PERIOD
        record["op"][late] += 0.025
        record["on"][late] -= 0.025
    if case == "no_ramp":
        record["vddn"] = np.full(t.size, VDD)
    error = failed_post("startup", case, record, tmp_path, monkeypatch, capsys)
    assert re.search(reason, error), error


# ----------------------------------------------------------------------------
# summer_impulse
# ----------------------------------------------------------------------------

def summer_record(c, d, delta=0.06, k0=3, count=10):
    n = np.arange(count)
    w = np.where(n >= k0, (n - k0 + 1) * G * delta, 0.0)
    w_previous = np.concatenate([[0.0], w[:-1]])
    v = np.cumsum((c * w + d * w_previous) / G)
    return cycle_record(count, held={"wp": (0.8 + w / 2, 0.8 + w / 2), "wn": (0.8 - w / 2, 0.8 - w / 2),
                                     "op": (0.8 + v / 4, 0.8), "on": (0.8 - v / 4, 0.8)})


@pytest.mark.parametrize("c, d, taps, worst", [(0.4, -0.3, [0.4, 0.5, 0.6, 0.7], 0.0),
                                               (0.45, -0.3, [0.45, 0.6, 0.75, 0.9], 0.2),
                                               (0.3, -0.15, [0.3, 0.45, 0.6, 0.75], 0.1)])
def test_summer_impulse(tmp_path, monkeypatch, capsys, c, d, taps, worst):
    write_wrdata(tmp_path / "summer.dat", summer_record(c, d))
    status, figures, _ = run_post("summer_impulse", tmp_path, monkeypatch, capsys)
    assert status == 0
    assert [figures[f"h{j}"] for j in range(1, 5)] == pytest.approx(taps, abs=1e-6)
    assert figures["impulse_error"] == pytest.approx(worst, abs=1e-6)


def test_summer_impulse_needs_a_ramp(tmp_path, monkeypatch, capsys):
    write_wrdata(tmp_path / "summer.dat", summer_record(0.4, -0.3, delta=0.0))
    status, _, error = run_post("summer_impulse", tmp_path, monkeypatch, capsys)
    assert status != 0 and "w never" in error


# ----------------------------------------------------------------------------
# trim_step
# ----------------------------------------------------------------------------

SCHEDULE = {"a": (10, 64), "b": (18, 64), "c": (26, 0), "d": (34, 127)}


def trim_record(d2, schedule=SCHEDULE, count=40, junk=0.9):
    # w follows a parabola of the case's second difference through each read window and
    # holds a wild value everywhere else.
    w = np.full(count, junk)
    for case, (first, _) in schedule.items():
        n = np.arange(6)
        w[first:first + 6] = 0.02 + 0.5 * d2[case] * n ** 2 - 0.001 * n
    return cycle_record(count, held={"wp": (0.8 + w / 2, 0.8 + w / 2 + 0.1), "wn": (0.8 - w / 2, 0.8)})


KNOWN = {"a": -0.8e-3, "b": 0.2e-3, "c": -13.3e-3, "d": 13.1e-3}


def test_trim_step(tmp_path, monkeypatch, capsys):
    write_wrdata(tmp_path / "trim_step.dat", trim_record(KNOWN))
    status, figures, _ = run_post("trim_step", tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["d2w_code0_mv"] == pytest.approx(-13.3, abs=1e-5)
    assert figures["d2w_code64_mv"] == pytest.approx(0.2, abs=1e-5)
    assert figures["d2w_code127_mv"] == pytest.approx(13.1, abs=1e-5)
    assert figures["d2w_startup_mv"] == pytest.approx(-1.0, abs=1e-5)
    assert figures["trim_lsb_uv"] == pytest.approx(26.4e-3 / 127 / G * 1e6, rel=1e-5)
    assert figures["trim_high_mv"] == pytest.approx(12.9 / G, rel=1e-5)
    assert figures["trim_low_mv"] == pytest.approx(-13.5 / G, rel=1e-5)


def test_trim_step_reads_the_deck_schedule():
    assert post.trim_schedule() == SCHEDULE


def test_trim_step_moves_with_its_schedule(tmp_path):
    # A schedule two cycles later reads other cycles of the same record.
    later = {case: (first + 2, code) for case, (first, code) in SCHEDULE.items()}
    write_wrdata(tmp_path / "trim_step.dat", trim_record(KNOWN, later, count=42))
    bench = post.Bench(tmp_path, VDD)
    assert post.trim_cases(bench, later) == pytest.approx(KNOWN, abs=1e-8)
    assert post.trim_cases(bench, SCHEDULE)["b"] != pytest.approx(KNOWN["b"], abs=1e-5)


def test_trim_step_schedule_from_a_deck(tmp_path):
    deck = (ROOT / "benches" / "trim_step.sp").read_text()
    changed = tmp_path / "trim_step.sp"
    changed.write_text(deck.replace(".param first=10 segment=8", ".param first=12 segment=9"))
    assert post.trim_schedule(str(changed))["d"] == (39, 127)
    changed.write_text(deck.replace(".param first=10 segment=8", ".param segment=8"))
    with pytest.raises(MeasureError):
        post.trim_schedule(str(changed))


def test_trim_step_failures(tmp_path, monkeypatch, capsys):
    status, _, error = run_post("trim_step", tmp_path, monkeypatch, capsys)
    assert status != 0 and "trim_step.dat" in error
    record = trim_record(KNOWN)
    cut = record["time"] < FIRST + 38 * PERIOD
    write_wrdata(tmp_path / "trim_step.dat", {name: values[cut] for name, values in record.items()})
    status, _, error = run_post("trim_step", tmp_path, monkeypatch, capsys)
    assert status != 0 and "too few" in error
    (tmp_path / "trim_step.dat").write_text("time clk wp wn\n0 0 0.8\n")
    status, _, _ = run_post("trim_step", tmp_path, monkeypatch, capsys)
    assert status != 0


@pytest.mark.parametrize("codes", [(64, 64, 127, 0), (0, 64, 64, 127), (64, 64, 0, 126)])
def test_trim_step_refuses_other_codes(tmp_path, codes):
    schedule = {case: (SCHEDULE[case][0], code) for case, code in zip("abcd", codes)}
    write_wrdata(tmp_path / "trim_step.dat", trim_record(KNOWN))
    with pytest.raises(MeasureError, match="codes"):
        post.trim_cases(post.Bench(tmp_path, VDD), schedule)


def test_offset_is_no_bench_of_its_own(tmp_path, monkeypatch, capsys):
    status, _, error = run_post("offset", tmp_path, monkeypatch, capsys)
    assert status == 2 and "usage" in error
