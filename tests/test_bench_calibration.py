# ============================================================================
# test_bench_calibration.py  Calibration bench deck, figures and search
# ============================================================================

import os

import numpy as np
import pytest

from hazel import bench_calibration as bench
from hazel import blocks, post
from hazel.measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def netlist(tmp_path):
    # every leaf cell of the deck's includes, as a sign-off netlist holds them
    names = ["bias", "clkgen", "dac_decoder", "ota1", "cmfb", "ota2", "tgate", "tgate_small", "nswitch",
             "bootstrap_switch", "caps_int1", "comparator", "trim_dac"]
    path = tmp_path / "cells.spice"
    path.write_text("".join(f".subckt {name} a b\n.ends\n" for name in names))
    return str(path)


def test_deck_is_the_trim_step_deck_with_short_and_both_pins(tmp_path):
    deck = blocks.build_deck(post.TRIM_DECK, "/run/header.spice", netlist(tmp_path), bench.SETTINGS)
    lines = deck.splitlines()
    assert lines[1] == ".include /run/header.spice"
    params = " ".join(line for line in lines if line.startswith(".param"))
    for setting in ("short=1", "xin_a=0.5", "xin_b=-0.9", "maxstep=20n"):
        assert setting in params
    assert deck.count(".tran") == 1 and deck.count("\nrun\n") == 1
    assert ".subckt integrator1" in deck and ".subckt summer" in deck


def test_cases_read_both_pins_at_code_64():
    schedule = post.trim_schedule()
    assert [schedule[bench.CASES[side]][1] for side in ("pos", "neg")] == [64, 64]
    assert bench.PINS_FS == {"pos": 0.5, "neg": -0.9}


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

SCHEDULE = {"a": (10, 64), "b": (18, 64), "c": (26, 0), "d": (34, 127)}


def write_run(directory, d2, count=41, period=1.953125e-6, vdd=1.8):
    # w follows each case's second difference through its window, read late in phase 1
    w = np.full(count, 0.7)
    for case, (first, _) in SCHEDULE.items():
        n = np.arange(min(6, max(count - first, 0)))
        w[first:first + n.size] = 0.5 * d2[case] * n ** 2
    samples = [(0.0, 0.0, 0.0, 0.0)]
    for cycle in range(count):
        for fraction in np.linspace(0, 1, 40, endpoint=False):
            clk = vdd if fraction < 0.5 else 0.0
            samples.append(((cycle + 1 + fraction) * period, clk, w[cycle] / 2, -w[cycle] / 2))
    with open(os.path.join(directory, "trim_step.dat"), "w") as handle:
        handle.write("time clk wp wn\n")
        for row in samples:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_offset_and_trim_step_from_known_second_differences(tmp_path):
    g = 2 / 3
    write_run(tmp_path, {"a": g * 3e-3, "b": g * -1e-3, "c": g * (3e-3 - 64 * 300e-6),
                         "d": g * (3e-3 + 63 * 300e-6)})
    offsets, trim_lsb = bench.measure(str(tmp_path), 1.8, SCHEDULE)
    assert offsets["pos"] == pytest.approx(3e-3, rel=1e-3)
    assert offsets["neg"] == pytest.approx(-1e-3, rel=1e-3)
    assert trim_lsb == pytest.approx(300e-6, rel=1e-3)


def test_swapped_trim_cases_fail(tmp_path):
    write_run(tmp_path, {"a": 0.0, "b": 0.0, "c": 1e-3, "d": -1e-3})
    with pytest.raises(MeasureError):
        bench.measure(str(tmp_path), 1.8, SCHEDULE)


def test_missing_run_fails(tmp_path):
    with pytest.raises((MeasureError, OSError)):
        bench.measure(str(tmp_path), 1.8, SCHEDULE)


def test_short_run_fails(tmp_path):
    write_run(tmp_path, {case: 0.0 for case in SCHEDULE}, count=30)
    with pytest.raises(MeasureError, match="too few"):
        bench.measure(str(tmp_path), 1.8, SCHEDULE)


def test_garbled_run_fails(tmp_path):
    (tmp_path / "trim_step.dat").write_text("time clk wp wn\n0 1.8 nan\n")
    with pytest.raises((MeasureError, ValueError)):
        bench.measure(str(tmp_path), 1.8, SCHEDULE)


def test_worst_keeps_the_sign_in_both_orders():
    assert bench.worst([0.1e-3, -0.3e-3]) == -0.3e-3
    assert bench.worst([-0.3e-3, 0.1e-3]) == -0.3e-3
    assert bench.worst([0.4e-3, -0.2e-3]) == 0.4e-3


# ----------------------------------------------------------------------------
# Search on the model
# ----------------------------------------------------------------------------

def test_search_cancels_both_pin_offsets():
    offsets = {"pos": 9.3e-3, "neg": 9.4e-3}
    searches = bench.calibrate(offsets, 300e-6, 27.0)
    figures = bench.figures(offsets, 300e-6, searches)
    assert abs(figures["offset_after_mv"]) <= 0.5
    assert figures["offset_before_mv"] == pytest.approx(9.4)
    # A positive offset needs a code below 64, at about 64 - 9.3 mV / 0.3 mV
    assert 31 <= figures["code_min"] <= figures["code_max"] <= 34


def test_search_follows_the_offset_sign():
    # -6.1 mV is 20.3 steps, so the highest code that leaves the mean negative is 84
    low = bench.calibrate({"pos": -6.1e-3, "neg": -6.1e-3}, 300e-6, -40.0)
    assert [search.code for search in low.values()] == [84, 84]
