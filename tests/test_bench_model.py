# ============================================================================
# test_bench_model.py     Model bench against the capacitor row's figures
# ============================================================================

import json
from pathlib import Path

import pytest

from hazel import bench_model, blocks
from hazel.blocks import BlockError
from model import figures, sweep
from model.loop import CAPACITOR_SEEDS, Modulator
from model.parameters import Parameters, no_mismatch

CASES    = Path(__file__).parent / "cases"
TRANSFER = CASES / "caps_transfer_tt.txt"
PRINTED  = 1e-5    # six printed digits of a ratio and of two capacitances near 1.5 pF


def worst(values):
    return max(values, key=abs)


def deck_figures(names):
    return blocks.parse_figures(TRANSFER.read_text(), names)


# ----------------------------------------------------------------------------
# Integrator capacitors
# ----------------------------------------------------------------------------

def test_transfer_capacitors_give_the_rows_figures():
    caps = {name: value * 1e15 for name, value in bench_model.transfer_capacitors(TRANSFER.read_text()).items()}
    rows = deck_figures(["ch1_error_ff", "ch2_error_ff", "ch2_pair_error_ff"])
    assert worst([caps["ch1_p"] - caps["ci_p"], caps["ch1_n"] - caps["ci_n"]]) == \
        pytest.approx(rows["ch1_error_ff"], abs=0.01)
    assert worst([caps["ch2a_p"] - caps["ci_n"], caps["ch2b_p"] - caps["ci_n"],
                  caps["ch2a_n"] - caps["ci_p"], caps["ch2b_n"] - caps["ci_p"]]) == \
        pytest.approx(rows["ch2_error_ff"], abs=0.01)
    assert worst([caps["ch2a_p"] - caps["ch2b_p"], caps["ch2a_n"] - caps["ch2b_n"]]) == \
        pytest.approx(rows["ch2_pair_error_ff"], abs=0.01)


def test_each_ch2_member_meets_the_ci_of_the_other_side():
    caps = bench_model.transfer_capacitors(TRANSFER.read_text())
    ratios = deck_figures(["ch2a_over_ci_p", "ch2b_over_ci_n", "ch1_over_ci_p", "cs_over_ci_n"])
    assert caps["ch2a_p"] / caps["ci_n"] == pytest.approx(ratios["ch2a_over_ci_p"], abs=PRINTED)
    assert caps["ch2b_n"] / caps["ci_p"] == pytest.approx(ratios["ch2b_over_ci_n"], abs=PRINTED)
    assert caps["ch1_p"] / caps["ci_p"] == pytest.approx(ratios["ch1_over_ci_p"], abs=PRINTED)
    assert caps["cs_n"] / caps["ci_n"] == pytest.approx(ratios["cs_over_ci_n"], abs=PRINTED)

    # the pairing matters by more than the print: CI differs by 0.24 fF between the sides
    assert abs(caps["ch2a_p"] / caps["ci_p"] - ratios["ch2a_over_ci_p"]) > 10 * PRINTED


def test_model_integrator_takes_the_deck_ratios():
    data = json.loads((CASES / "model_corner.json").read_text())
    data.update(bench_model.transfer_capacitors(TRANSFER.read_text()), cap_sigma=no_mismatch())
    modulator = Modulator(Parameters.from_dict(data))
    ratios = deck_figures([f"{name}_over_ci_{side}" for name in ("cs", "ch1", "ch2a", "ch2b") for side in "pn"])
    mean = {name: (ratios[f"{name}_over_ci_p"] + ratios[f"{name}_over_ci_n"]) / 2
            for name in ("cs", "ch1", "ch2a", "ch2b")}
    assert modulator.cs / modulator.ci == pytest.approx(mean["cs"], abs=PRINTED)
    assert modulator.ch1 / modulator.ci == pytest.approx(mean["ch1"], abs=PRINTED)
    assert modulator.ch2[0] / modulator.ci == pytest.approx(mean["ch2a"], abs=PRINTED)
    assert modulator.ch2[1] / modulator.ci == pytest.approx(mean["ch2b"], abs=PRINTED)


def test_model_bench_took_the_rows_capacitors_at_tt():
    # Both recorded at tt from the same drawn core, one by the model bench and one by the row's bench
    model_run = blocks.parse_figures((CASES / "model_caps_tt.txt").read_text(),
                                     [f"{name}_{side}" for name in bench_model.CAPS_PRINTED for side in "pn"])
    row_run = bench_model.transfer_capacitors(TRANSFER.read_text())
    assert set(model_run) == set(row_run)
    for name, value in row_run.items():
        assert model_run[name] == pytest.approx(value, abs=1e-20)


def test_missing_or_garbled_transfer_figure_fails():
    text = TRANSFER.read_text()
    with pytest.raises(BlockError, match="ch2b_n_ff"):
        bench_model.transfer_capacitors(text.replace("ch2b_n_ff = ", "ch2b_n = "))
    with pytest.raises(BlockError, match="ci_p_ff"):
        bench_model.transfer_capacitors(text.replace("ci_p_ff = 1563.88", "ci_p_ff = 1563.88.1"))


# ----------------------------------------------------------------------------
# MIM check and model figures
# ----------------------------------------------------------------------------

def test_check_sizes_from_the_schematics():
    assert bench_model.check_sizes() == {"unit": (15.66, 15.66), "trim": (3.8, 3.8)}
    assert bench_model.CHECK_UNITS >= 24


TABLE = {
    11: {"sndr_db": 75.2, "dr_db": 81.9, "msa_dbfs": -1.5, "dr_msa_db": 80.4},
    12: {"sndr_db": 74.6, "dr_db": 81.4, "msa_dbfs": -1.4, "dr_msa_db": 80.0},
    13: {"sndr_db": 75.8, "dr_db": 81.0, "msa_dbfs": -1.7, "dr_msa_db": 79.3},
}


@pytest.mark.parametrize("seeds", [(11, 12, 13), (13, 12, 11)])
def test_model_figures_take_the_worst_seed_of_each(monkeypatch, seeds):
    monkeypatch.setattr(bench_model, "seed_figures", lambda params, seed: dict(TABLE[seed]))
    result, clipped = bench_model.model_figures(None, seeds)
    assert clipped == []
    assert (result["sndr_db"], result["sndr_db_worst_seed"]) == (74.6, 12.0)
    assert (result["dr_db"], result["dr_db_worst_seed"]) == (81.0, 13.0)
    assert (result["msa_dbfs"], result["dr_msa_db"]) == (-1.7, 79.3)
    for seed in seeds:
        assert result[f"dr_db_seed_{seed}"] == TABLE[seed]["dr_db"]


def test_dr_at_the_msa_is_dr_plus_the_msa(monkeypatch):
    monkeypatch.setattr(sweep, "sine_msa", lambda params, capacitor_seed: -1.5)
    monkeypatch.setattr(figures, "sndr_db", lambda params, capacitor_seed: 75.0)
    monkeypatch.setattr(figures, "dr_db", lambda params, capacitor_seed: 81.25)
    assert bench_model.seed_figures(None, CAPACITOR_SEEDS[0])["dr_msa_db"] == 79.75


def test_a_seed_that_clips_leaves_out_the_msa_figures(monkeypatch):
    # The sndr row must still read a figure when a fault makes the loop clip.
    table = {11: dict(TABLE[11]), 12: {"sndr_db": 60.1, "dr_db": 70.3}}
    monkeypatch.setattr(bench_model, "seed_figures", lambda params, seed: table[seed])
    result, clipped = bench_model.model_figures(None, (11, 12))
    assert clipped == [12]
    assert (result["sndr_db"], result["dr_db"]) == (60.1, 70.3)
    assert "msa_dbfs" not in result and "dr_msa_db" not in result
    assert result["msa_dbfs_seed_11"] == -1.5


def test_seed_without_an_msa(monkeypatch):
    monkeypatch.setattr(sweep, "sine_msa", lambda params, capacitor_seed: None)
    monkeypatch.setattr(figures, "sndr_db", lambda params, capacitor_seed: 60.0)
    monkeypatch.setattr(figures, "dr_db", lambda params, capacitor_seed: 70.0)
    assert bench_model.seed_figures(None, CAPACITOR_SEEDS[0]) == {"sndr_db": 60.0, "dr_db": 70.0}


# ----------------------------------------------------------------------------
# Transfer deck on an array of known capacitors
# ----------------------------------------------------------------------------

PORTS = ("csp_t csp_b cip_t cip_b ch1p_t ch1p_b ch2ap_t ch2ap_b ch2bp_t ch2bp_b "
         "csn_t csn_b cin_t cin_b ch1n_t ch1n_b ch2an_t ch2an_b ch2bn_t ch2bn_b vss")

# Plain capacitors in fF: Ch1 p 1 fF high, three couplings that the transfer
# phases see, and two onto the idle member, which must see none
KNOWN = {
    ("csp_t", "csp_b"): 1000, ("csn_t", "csn_b"): 1000,
    ("cip_t", "cip_b"): 1500, ("cin_t", "cin_b"): 1500,
    ("ch1p_t", "ch1p_b"): 1501, ("ch1n_t", "ch1n_b"): 1500,
    ("ch2ap_t", "ch2ap_b"): 1500, ("ch2an_t", "ch2an_b"): 1500,
    ("ch2bp_t", "ch2bp_b"): 1500, ("ch2bn_t", "ch2bn_b"): 1500,
    ("ch1p_b", "cin_t"): 0.3,
    ("ch2ap_b", "cip_t"): 0.4,
    ("cip_b", "ch2an_t"): 0.2,
    ("cip_b", "ch2bp_b"): 30, ("cip_t", "ch2bp_t"): 30,
}


def test_transfer_deck_known_answer(tmp_path):
    lines = [f".subckt caps_int1 {PORTS}"]
    lines += [f"C{index} {a} {b} {value}f" for index, ((a, b), value) in enumerate(KNOWN.items())]
    lines += [".ends caps_int1"]
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(lines) + "\n")
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")

    deck = blocks.build_deck(bench_model.CAPS_DECK, str(header), str(netlist))
    values = blocks.parse_figures(blocks.run_ngspice(deck, str(tmp_path), "caps_transfer"),
                                  ["ci_p_a_ff", "ci_p_b_ff", "ci_p_ff", "ch1_p_ff", "ch2a_p_ff", "cs_p_ff",
                                   "ch1_error_ff", "ch2_error_ff", "ch2_pair_error_ff"])
    assert values["ci_p_a_ff"] == pytest.approx(1500.2, abs=1e-3)
    assert values["ci_p_b_ff"] == pytest.approx(1500.0, abs=1e-3)
    assert values["ci_p_ff"] == pytest.approx(1500.1, abs=1e-3)
    assert values["ch1_p_ff"] == pytest.approx(1500.7, abs=1e-3)
    assert values["ch2a_p_ff"] == pytest.approx(1499.6, abs=1e-3)
    assert values["cs_p_ff"] == pytest.approx(1000.0, abs=1e-3)
    assert values["ch1_error_ff"] == pytest.approx(0.6, abs=1e-3)
    assert values["ch2_error_ff"] == pytest.approx(-0.4, abs=1e-3)
    assert values["ch2_pair_error_ff"] == pytest.approx(-0.4, abs=1e-3)

