# ============================================================================
# test_bench_calibration.py  Calibration bench deck, figures and search
# ============================================================================

import os

import numpy as np
import pytest

from hazel import bench_calibration as bench
from hazel.measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def offset_deck():
    with open(os.path.join(ROOT, bench.DECK)) as handle:
        return handle.read()


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_deck_takes_cells_from_the_netlist_and_levels_from_circuits():
    deck = bench.build_deck(offset_deck(), "/root", "/run/header.spice", "/run/cells.spice", bench.cases())
    lines = deck.splitlines()
    assert lines[1] == ".include /run/header.spice"
    assert lines[2] == ".include /run/cells.spice"
    includes = [line for line in lines if line.startswith(".include")]
    assert ".include /root/circuits/integrator1.spice" in includes
    assert ".include /root/circuits/summer.spice" in includes
    assert not any("bias.spice" in line or "clkgen.spice" in line for line in includes)
    assert deck.count("\nrun\n") == 4
    assert "alterparam xin=-0.9" in deck and "alterparam trim=127" in deck and "alterparam trim=0" in deck


def test_deck_keeps_the_20_ns_step():
    deck = bench.build_deck(offset_deck(), "/root", "h", "n", bench.cases()).splitlines()
    assert ".tran 5n {tstop} 0 20n uic" in deck
    assert not any(line.startswith(".option") for line in deck)


def test_every_case_runs_with_short_at_both_pins():
    runs = bench.cases()
    assert ("offset_pos", 0.5, 64) in runs
    assert ("offset_neg", -0.9, 64) in runs
    assert {name for name, _, _ in runs} == {"offset_pos", "offset_neg", "trim_0", "trim_127"}


def test_deck_without_control_section_fails():
    text = offset_deck().split(".control")[0]
    with pytest.raises(bench.BenchError):
        bench.build_deck(text, "/root", "h", "n", bench.cases())


def test_deck_missing_a_level_fails():
    text = offset_deck().replace(".include ../circuits/summer.spice", "")
    with pytest.raises(bench.BenchError):
        bench.build_deck(text, "/root", "h", "n", bench.cases())


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def write_run(directory, name, d2w, cycles=12, period=1.953125e-6, vdd=1.8):
    # w steps by a constant second difference once a cycle, read late in phase 1
    samples = []
    w = 0.0
    slope = 0.0
    for n in range(cycles):
        for fraction in np.linspace(0, 1, 40, endpoint=False):
            t = (n + fraction) * period
            clk = vdd if fraction < 0.5 else 0.0
            samples.append((t, clk, w / 2, -w / 2))
        slope += d2w
        w += slope
    with open(os.path.join(directory, name), "w") as handle:
        handle.write("time clk wp wn\n")
        for row in samples:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_offset_and_trim_step_from_known_second_differences(tmp_path):
    g = 2 / 3
    write_run(tmp_path, "offset_pos.dat", g * 3e-3)
    write_run(tmp_path, "offset_neg.dat", g * -1e-3)
    write_run(tmp_path, "trim_0.dat", g * (3e-3 - 64 * 300e-6))
    write_run(tmp_path, "trim_127.dat", g * (3e-3 + 63 * 300e-6))
    offsets, trim_lsb = bench.measure(str(tmp_path), 1.8)
    assert offsets["pos"] == pytest.approx(3e-3, rel=1e-3)
    assert offsets["neg"] == pytest.approx(-1e-3, rel=1e-3)
    assert trim_lsb == pytest.approx(300e-6, rel=1e-3)


def test_swapped_trim_runs_fail(tmp_path):
    write_run(tmp_path, "offset_pos.dat", 0.0)
    write_run(tmp_path, "offset_neg.dat", 0.0)
    write_run(tmp_path, "trim_0.dat", 1e-3)
    write_run(tmp_path, "trim_127.dat", -1e-3)
    with pytest.raises(MeasureError):
        bench.measure(str(tmp_path), 1.8)


def test_missing_run_fails(tmp_path):
    write_run(tmp_path, "offset_pos.dat", 0.0)
    with pytest.raises((MeasureError, OSError)):
        bench.measure(str(tmp_path), 1.8)


def test_garbled_run_fails(tmp_path):
    for name in ("offset_pos.dat", "offset_neg.dat", "trim_0.dat", "trim_127.dat"):
        (tmp_path / name).write_text("time clk wp wn\n0 1.8 nan\n")
    with pytest.raises((MeasureError, ValueError)):
        bench.measure(str(tmp_path), 1.8)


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
