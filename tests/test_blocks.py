# ============================================================================
# test_blocks.py          Known-answer tests of the block-simulation helpers
# ============================================================================

import math
import os
from pathlib import Path

import numpy as np
import pytest

from hazel import blocks
from hazel.blocks import BlockError

CASES = Path(__file__).parent / "cases"
KT27  = blocks.BOLTZMANN * 300.15


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def write(path, text):
    path.write_text(text)
    return str(path)


@pytest.fixture
def deck_tree(tmp_path):
    (tmp_path / "circuits").mkdir()
    (tmp_path / "benches").mkdir()
    write(tmp_path / "circuits" / "leaf.spice", ".subckt leaf a b\nR1 a b 1k\n.ends leaf\n")
    write(tmp_path / "circuits" / "upper.spice",
          ".include leaf.spice\n.subckt upper a b\nX1 a b leaf\n.ends upper\n")
    netlist = write(tmp_path / "cells.spice", ".subckt leaf a b\nR1 a b 2k\n.ends leaf\n")
    template = write(tmp_path / "benches" / "top.sp",
                     "Title of the deck\n.lib /kit/models.lib tt\n.param vdd=1.8\n"
                     ".include ../circuits/upper.spice\n.include ../circuits/leaf.spice\n"
                     ".param xin=0.25 short=0\nX1 a 0 upper\n.end\n")
    return tmp_path, template, netlist


def test_deck_inlines_levels_and_drops_leaves(deck_tree):
    root, template, netlist = deck_tree
    deck = blocks.build_deck(template, "/run/header.spice", netlist, {"xin": -0.5})
    lines = deck.splitlines()
    assert lines[0] == "Title of the deck"
    assert lines[1] == ".include /run/header.spice"
    assert lines[2] == f".include {netlist}"
    assert ".subckt upper a b" in lines
    assert "R1 a b 1k" not in lines
    assert not any(line.startswith((".lib", ".param vdd")) for line in lines)
    assert ".param xin=-0.5 short=0" in lines


def test_deck_mismatch_seed_ahead_of_header(deck_tree):
    _, template, netlist = deck_tree
    lines = blocks.build_deck(template, "/run/header.spice", netlist, mismatch_seed=5).splitlines()
    assert lines[1:5] == [".option seed=5", ".include /run/header.spice", ".param MC_MM_SWITCH=1",
                          f".include {netlist}"]


def test_deck_unknown_parameter_fails(deck_tree):
    _, template, netlist = deck_tree
    with pytest.raises(BlockError, match="trim"):
        blocks.build_deck(template, "/run/header.spice", netlist, {"trim": 127})


def test_deck_missing_include_fails(deck_tree):
    root, template, netlist = deck_tree
    (root / "circuits" / "leaf.spice").unlink()
    with pytest.raises(BlockError):
        blocks.build_deck(template, "/run/header.spice", netlist)


def test_deck_partly_extracted_file_fails(deck_tree):
    root, template, netlist = deck_tree
    write(root / "circuits" / "leaf.spice",
          ".subckt leaf a b\nR1 a b 1k\n.ends leaf\n.subckt other a b\nR1 a b 1k\n.ends other\n")
    with pytest.raises(BlockError, match="only some"):
        blocks.build_deck(template, "/run/header.spice", netlist)


def test_deck_param_reads_plain_value(tmp_path):
    deck = write(tmp_path / "ramp.sp", "Title\n.param tstart  = 60u\n.param tsettle = 150.3125u\n"
                 "* tsettle = 9 in a comment\nV1 a 0 pwl(0 0 {tsettle} 1)\n.end\n")
    assert blocks.deck_param(deck, "tsettle") == pytest.approx(150.3125e-6, rel=1e-12)
    assert blocks.deck_param(deck, "tstart") == pytest.approx(60e-6, rel=1e-12)


@pytest.mark.parametrize("text", ["Title\n.param tend = 1m\n", "Title\n.param tsettle = 1m tsettle = 2m\n",
                                  "Title\n.param tsettle = {tstart + 1u}\n", "Title\n.param tsettle = 1.5q\n"])
def test_deck_param_missing_repeated_or_garbled_fails(tmp_path, text):
    deck = write(tmp_path / "ramp.sp", text)
    with pytest.raises(BlockError):
        blocks.deck_param(deck, "tsettle")


def test_deck_param_missing_deck_fails(tmp_path):
    with pytest.raises(BlockError):
        blocks.deck_param(str(tmp_path / "absent.sp"), "tsettle")


# ----------------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------------

def test_figures_read_once_each():
    text = "noise\nalpha = 1.5e-3\n beta = -2\nalpha_db = 7\n"
    assert blocks.parse_figures(text, ["alpha", "beta"]) == {"alpha": 1.5e-3, "beta": -2.0}


@pytest.mark.parametrize("text", ["alpha = 1\nalpha = 2\n", "beta = 1\n", "alpha = nan\n",
                                  "alpha = 1.0.2\n", "alpha = 3 volts\n"])
def test_figures_missing_repeated_or_garbled_fail(text):
    with pytest.raises(BlockError):
        blocks.parse_figures(text, ["alpha"])


def test_ngspice_log_error_fails(tmp_path, monkeypatch):
    # A stand-in for ngspice that exits 0 but prints an error line
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\necho 'Error: no such vector vod'\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    with pytest.raises(BlockError, match="no such vector"):
        blocks.run_ngspice("title\n.end\n", str(tmp_path), "deck")


# ----------------------------------------------------------------------------
# Gain curve and offset
# ----------------------------------------------------------------------------

def ramp(gain0=5000.0, limit=1.3, offset=2e-4, points=600):
    # An output ramp through tanh-shaped saturation, vid from the inverse
    vod = np.linspace(-0.999 * limit, 0.999 * limit, points)
    vid = offset + limit / gain0 * np.arctanh(vod / limit)
    return vod, vid


def test_gain_curve_known_answer():
    vod, vid = ramp()
    curve, clip = blocks.gain_curve(vod, vid)
    w = np.array([point[0] for point in curve])
    gain = np.array([point[1] for point in curve])
    assert np.all(np.diff(w) > 0)
    expected = 5000.0 * (1 - (w / 1.3) ** 2)
    error = np.abs(gain / expected - 1)
    assert np.max(error[np.abs(w) < 1.2]) < 0.005
    assert np.max(error) < 0.05
    assert w[0] < -0.9 and w[-1] > 0.9
    assert 1.2 < clip < 1.3


def test_gain_curve_catches_factor_of_two():
    vod, vid = ramp()
    curve, _ = blocks.gain_curve(vod, vid / 2)
    assert blocks.gain_at(curve, 0.0) == pytest.approx(10000.0, rel=0.01)


def test_gain_curve_falling_ramp_fails():
    vod, vid = ramp()
    with pytest.raises(BlockError, match="ramp up"):
        blocks.gain_curve(vod[::-1], vid[::-1])


def test_gain_curve_short_swing_fails():
    vod, vid = ramp(limit=0.8)
    with pytest.raises(BlockError, match="not \\+-0.9"):
        blocks.gain_curve(vod, vid)


def test_clip_takes_the_nearer_side():
    vod, vid = ramp(limit=1.3)
    # gain collapses past +1.0 V on the positive side only
    cut = vod > 1.0
    vid = vid.copy()
    vid[cut] = vid[cut][0] + np.cumsum(np.full(np.count_nonzero(cut), 1e-3))
    _, clip = blocks.gain_curve(vod, vid)
    assert 1.0 <= clip < 1.06
    _, clip = blocks.gain_curve(-vod[::-1], -vid[::-1])
    assert 1.0 <= clip < 1.06


def test_lowest_gain_in_both_orders():
    assert blocks.lowest_gain([(-0.5, 10.0), (0.0, 30.0), (0.5, 20.0)], 0.6) == 10.0
    assert blocks.lowest_gain([(-0.5, 20.0), (0.0, 30.0), (0.5, 10.0)], 0.6) == 10.0
    assert blocks.lowest_gain([(-0.5, 20.0), (0.0, 30.0), (0.7, 10.0)], 0.6) == 20.0


def test_offset_known_answer_and_sign():
    vod, vid = ramp(offset=3e-4)
    assert blocks.offset_at_zero(vod, vid) == pytest.approx(3e-4, abs=1e-7)
    vod, vid = ramp(offset=-3e-4)
    assert blocks.offset_at_zero(vod, vid) == pytest.approx(-3e-4, abs=1e-7)


def test_offset_without_single_crossing_fails():
    with pytest.raises(BlockError):
        blocks.offset_at_zero([0.1, 0.2, 0.3], [0, 1, 2])


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def noise_record(white=1.5e-15, flicker=1.3e-11, gain0=4.0, pole=1e6):
    freq = np.logspace(0, 9, 181)
    density = white + flicker / freq
    gain2 = gain0**2 / (1 + (freq / pole) ** 2)
    return freq, np.sqrt(density * gain2), np.sqrt(density)


def test_noise_known_answer():
    figures = blocks.noise_figures(*noise_record())
    assert figures["white_density_v2hz"] == pytest.approx(1.5e-15, rel=1e-3)
    assert figures["flicker_k_v2"] == pytest.approx(1.3e-11, rel=1e-3)
    # a single pole's noise bandwidth is pi/2 times the pole
    assert figures["white_v2"] == pytest.approx(1.5e-15 * math.pi / 2 * 1e6, rel=0.01)
    assert figures["noise_gain"] == pytest.approx(4.0, rel=1e-3)


def test_noise_catches_factor_of_two():
    freq, onoise, inoise = noise_record(white=3e-15)
    figures = blocks.noise_figures(freq, onoise, inoise)
    assert figures["white_v2"] == pytest.approx(3e-15 * math.pi / 2 * 1e6, rel=0.01)
    freq, onoise, inoise = noise_record(pole=2e6)
    assert blocks.noise_figures(freq, onoise, inoise)["white_v2"] == pytest.approx(
        1.5e-15 * math.pi * 1e6, rel=0.01)


def test_noise_poor_fit_fails():
    freq, onoise, inoise = noise_record()
    inoise = inoise * (1 + 0.8 * (freq > 1e3) * (freq < 3e3))
    with pytest.raises(BlockError, match="fit"):
        blocks.noise_figures(freq, onoise, inoise)


def test_noise_short_or_garbled_record_fails():
    freq, onoise, inoise = noise_record()
    with pytest.raises(BlockError):
        blocks.noise_figures(freq[:100], onoise[:100], inoise[:100])
    with pytest.raises(BlockError):
        blocks.noise_figures(freq[::-1], onoise[::-1], inoise[::-1])
    bad = inoise.copy()
    bad[50] = 0
    with pytest.raises(BlockError):
        blocks.noise_figures(freq, onoise, bad)


def test_resistor_check():
    good = math.sqrt(4 * KT27 * 5e3)
    assert blocks.resistor_error(27, [good, good]) < 1e-9
    assert blocks.resistor_error(27, [good * math.sqrt(2)]) == pytest.approx(1.0)
    assert blocks.resistor_error(-40, [good]) == pytest.approx(300.15 / 233.15 - 1)
    with pytest.raises(BlockError):
        blocks.resistor_error(27, [])


def nominal_caps(cs=1e-12):
    params = {"temp_c": 27.0}
    for name, value in (("cs", cs), ("ci", 1.5e-12), ("ch1", 1.5e-12), ("ch2a", 1.5e-12),
                        ("ch2b", 1.5e-12), ("ctrim", 0.21875e-12), ("csum", 0.7e-12)):
        params[f"{name}_p"] = params[f"{name}_n"] = value
    return params


def test_inband_noise_known_answer():
    figures = blocks.inband_noise(nominal_caps(), 4e-9, 1e-11)
    factor = (1 + 1.5 + 1.5 + 0.21875) / 1
    assert figures["capacitor_factor"] == pytest.approx(factor)
    assert figures["ota1_thermal_inband_v2"] == pytest.approx(4e-9 * factor**2 / 64)
    assert figures["ota1_flicker_inband_v2"] == pytest.approx(1e-11 * factor**2 * math.log(4e3 / 125))
    # the plan's kT/C formula, 2 sides x 2kT/Cs x (1 + 2/g) at g = 2/3, plus the trim
    assert figures["ktc_inband_v2"] == pytest.approx(4 * KT27 / 1e-12 * (4 + 0.21875) / 64)


def test_inband_ktc_halves_with_double_cs():
    single = blocks.inband_noise(nominal_caps(1e-12), 0, 0)["ktc_inband_v2"]
    params = nominal_caps(2e-12)
    for name in ("ci", "ch1", "ch2a", "ch2b", "ctrim"):
        for side in "pn":
            params[f"{name}_{side}"] *= 2
    assert blocks.inband_noise(params, 0, 0)["ktc_inband_v2"] == pytest.approx(single / 2)


# ----------------------------------------------------------------------------
# Schematic capacitors and values
# ----------------------------------------------------------------------------

def test_summer_and_trim_capacitors_from_the_schematics():
    summer = blocks.pick_mims(Path(blocks.CIRCUITS) / "summer.spice", blocks.SUMMER_MIMS)
    assert summer["cf_p"] == [(11.03, 11.03)]
    assert summer["cd_n"] == [(5.15, 5.15)]
    trim = blocks.pick_mims(Path(blocks.CIRCUITS) / "trim_dac.spice", blocks.TRIM_MIMS)
    assert trim["ctrim_p"] == [(3.8, 3.8)] * 7


def test_capacitor_missing_or_garbled_fails():
    with pytest.raises(BlockError, match="XCfp"):
        blocks.pick_mims(CASES / "summer_missing_cf.spice", blocks.SUMMER_MIMS)
    with pytest.raises(BlockError, match="garbled"):
        blocks.schematic_mims(CASES / "summer_garbled_size.spice")


def test_mim_deck_sums_units():
    deck = blocks.mim_deck("title", "/run/header.spice", {"ctrim_p": [(3.8, 3.8)] * 7})
    assert deck.count("sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8") == 7
    assert 'echo "ctrim_p = $&value"' in deck


@pytest.mark.parametrize("text, value", [("8f", 8e-15), ("1.5p", 1.5e-12), ("10Meg", 1e7),
                                         ("2.5e-3", 2.5e-3), ("3k", 3e3)])
def test_spice_values(text, value):
    assert blocks.spice_value(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["8ff", "pf", "1.2.3n", ""])
def test_garbled_spice_values_fail(text):
    with pytest.raises(BlockError):
        blocks.spice_value(text)


def test_wire_load_from_the_integrator():
    loads = blocks.wire_load(Path(blocks.CIRCUITS) / "integrator1.spice", ["Cws1p", "Cws1n"])
    assert loads == {"Cws1p": pytest.approx(8e-15), "Cws1n": pytest.approx(8e-15)}
    with pytest.raises(BlockError, match="Cwxx"):
        blocks.wire_load(Path(blocks.CIRCUITS) / "integrator1.spice", ["Cwxx"])


def test_deck_line_replaced_or_missing_fails(deck_tree):
    _, template, netlist = deck_tree
    deck = blocks.build_deck(template, "/run/header.spice", netlist,
                             replacements={"X1 a 0 upper": "X1 b 0 upper"})
    assert "X1 b 0 upper" in deck.splitlines()
    with pytest.raises(BlockError, match="to replace"):
        blocks.build_deck(template, "/run/header.spice", netlist,
                          replacements={".tran 5n 1u": ".tran 5n 2u"})


# ----------------------------------------------------------------------------
# Bench environment
# ----------------------------------------------------------------------------

def test_corner_needs_every_variable():
    from hazel import bench_model
    environ = {"SIGNOFF_CORNER": "tt", "SIGNOFF_DIR": "/run", "SIGNOFF_HEADER": "/run/h.spice",
               "SIGNOFF_NETLIST": "/run/c.spice", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}
    assert bench_model.Corner(environ).temp_c == 27.0
    for name in environ:
        with pytest.raises(BlockError, match=name):
            bench_model.Corner({key: value for key, value in environ.items() if key != name})
    with pytest.raises(BlockError, match="not a number"):
        bench_model.Corner({**environ, "SIGNOFF_TEMP": "hot"})


def test_inband_ratios_against_ktc():
    figures = blocks.inband_noise(nominal_caps(), 4e-9, 1e-11)
    assert figures["ota1_thermal_over_ktc"] == pytest.approx(
        figures["ota1_thermal_inband_v2"] / figures["ktc_inband_v2"])
    assert figures["ota1_flicker_over_ktc"] == pytest.approx(
        figures["ota1_flicker_inband_v2"] / figures["ktc_inband_v2"])


# ----------------------------------------------------------------------------
# Kit MIM mismatch
# ----------------------------------------------------------------------------

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "continuous"


def kit_header(tmp_path, cap="nom", files=None, switch=0):
    # the lines of a sign-off header that bear on the MIM model
    files = files or [KIT / f"parameters_cap_{cap}.spice", KIT / "models_global.spice",
                      KIT / "models_capacitors.spice"]
    lines = ["* corner", f".param MC_MM_SWITCH={switch}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {path}" for path in files]
    return write(tmp_path / f"header_{cap}.spice", "\n".join(lines) + "\n")


def test_kit_mim_term_at_nominal_and_high_capacitance(tmp_path):
    kit = blocks.Kit(kit_header(tmp_path))
    assert kit.value("sw_mm_cmim") == pytest.approx(4.7e-3)
    assert kit.value("sw_cap_mim_dw") == pytest.approx(0.15e-6)
    assert kit.mim(15.66, 15.66) == pytest.approx(2e-15 * 15.81**2)
    assert kit.sigma(15.66, 15.66) == pytest.approx(4.7e-3 / 15.81)
    assert kit.sigma(3.8, 3.8) == pytest.approx(4.7e-3 / 3.95)
    assert kit.parallel_sigma([(15.66, 15.66)] * 3) == pytest.approx(4.7e-3 / 15.81 / math.sqrt(3))
    high = blocks.Kit(kit_header(tmp_path, "high"))
    assert high.sigma(15.66, 15.66) == pytest.approx(4.7e-3 / 15.905)


def test_kit_header_switch_off_still_gives_the_sample_sigma(tmp_path):
    kit = blocks.Kit(kit_header(tmp_path, switch=0))
    assert kit.sigma(5, 5) == pytest.approx(4.7e-3 / 5.15)


def test_parallel_sigma_weights_each_unit_by_its_capacitance(tmp_path):
    kit = blocks.Kit(kit_header(tmp_path))
    big, small = kit.mim(15.66, 15.66), kit.mim(3.8, 3.8)
    expected = math.hypot(big * kit.sigma(15.66, 15.66), small * kit.sigma(3.8, 3.8)) / (big + small)
    assert kit.parallel_sigma([(15.66, 15.66), (3.8, 3.8)]) == pytest.approx(expected)
    assert kit.parallel_sigma([(3.8, 3.8), (15.66, 15.66)]) == pytest.approx(expected)


def test_kit_coefficient_is_read_not_typed(tmp_path):
    # the same kit with the MIM matching constant doubled
    text = (KIT / "models_global.spice").read_text()
    assert "+ sw_mm_cmim = 4.700e-03" in text
    doubled = write(tmp_path / "models_global.spice", text.replace("+ sw_mm_cmim = 4.700e-03", "+ sw_mm_cmim = 9.400e-03"))
    header = kit_header(tmp_path, files=[KIT / "parameters_cap_nom.spice", doubled, KIT / "models_capacitors.spice"])
    assert blocks.Kit(header).sigma(15.66, 15.66) == pytest.approx(2 * 4.7e-3 / 15.81)


def test_model_sigmas_of_every_drawn_capacitor(tmp_path):
    from hazel import bench_model
    from model.parameters import DRAWN_SIDES
    sigma = bench_model.cap_sigma(blocks.Kit(kit_header(tmp_path)))
    assert sorted(sigma) == sorted(DRAWN_SIDES)
    unit = 4.7e-3 / 15.81
    for side in "pn":
        assert sigma[f"cs_{side}"] == pytest.approx(unit / math.sqrt(2))
        for name in ("ci", "ch1", "ch2a", "ch2b"):
            assert sigma[f"{name}_{side}"] == pytest.approx(unit / math.sqrt(3))
        assert sigma[f"ctrim_{side}"] == pytest.approx(4.7e-3 / 3.95 / math.sqrt(7))
        for name, size in (("cf", 11.03), ("cff", 7.76), ("cc", 5.97), ("cda", 5.15), ("cdb", 5.15),
                           ("cea", 11.03), ("ceb", 11.03), ("cy", 7.76)):
            assert sigma[f"{name}_{side}"] == pytest.approx(4.7e-3 / (size + 0.15))


def test_kit_missing_file_or_cell_or_parameter_fails(tmp_path):
    with pytest.raises(BlockError, match="nokit"):
        blocks.Kit(kit_header(tmp_path, files=[tmp_path / "nokit" / "models_capacitors.spice"]))
    with pytest.raises(BlockError, match="defines sky130_fd_pr__cap_mim_m3_1"):
        blocks.Kit(kit_header(tmp_path, files=[KIT / "parameters_cap_nom.spice", KIT / "models_global.spice"]))
    kit = blocks.Kit(kit_header(tmp_path, files=[KIT / "parameters_cap_nom.spice", KIT / "models_capacitors.spice"]))
    with pytest.raises(BlockError, match="sw_mm_cmim"):
        kit.sigma(15.66, 15.66)


def test_kit_garbled_expression_fails(tmp_path):
    text = (KIT / "models_global.spice").read_text().replace("+ sw_mm_cmim = 4.700e-03", "+ sw_mm_cmim = 4.7e-03*")
    garbled = write(tmp_path / "models_global.spice", text)
    header = kit_header(tmp_path, files=[KIT / "parameters_cap_nom.spice", garbled, KIT / "models_capacitors.spice"])
    with pytest.raises(BlockError, match="not an expression"):
        blocks.Kit(header).sigma(15.66, 15.66)


@pytest.mark.parametrize("text, draw, value", [
    ("{1+2*3}", 0.0, 7.0),
    ("2**3 - -1", 0.0, 9.0),
    ("sqrt(16)/ 2", 0.0, 2.0),
    ("1e-3 + AGAUSS(0, 2e-3, 2)", 1.0, 2e-3),
    ("GAUSS(10, 0.1, 1)", -1.0, 9.0),
    ("{a*B}", 0.0, 6.0),
])
def test_spice_expressions(text, draw, value):
    names = {"a": 2.0, "b": 3.0}
    assert blocks.spice_expression(text, names.__getitem__, draw) == pytest.approx(value)


@pytest.mark.parametrize("text", ["1 +", "unif(0, 1)", "'1'", "a.b", "sqrt(1, 2)"])
def test_spice_expression_outside_the_reader_fails(text):
    with pytest.raises(BlockError):
        blocks.spice_expression(text, lambda name: 1.0, 0.0)


def test_statements_join_continuations_and_drop_comments(tmp_path):
    path = write(tmp_path / "kit.spice", ".param\n+ a = 1 ; comment = 5\n* note\n+ b = {a + 2} c=3\n.subckt x n1 n2 m=1\n.ends\n")
    found = list(blocks.statements(path))
    assert found[0].split() == [".param", "a", "=", "1", "b", "=", "{a", "+", "2}", "c=3"]
    assert blocks.assignments(found[0][len(".param"):]) == {"a": "1", "b": "{a + 2}", "c": "3"}


# ----------------------------------------------------------------------------
# Units and the mismatch check
# ----------------------------------------------------------------------------

def test_drawn_units_from_the_schematics():
    units = blocks.drawn_units()
    assert units["cs_p"] == [(15.66, 15.66)] * 2
    assert units["ch2b_n"] == [(15.66, 15.66)] * 3
    assert units["ctrim_n"] == [(3.8, 3.8)] * 7
    assert units["cdb_p"] == [(5.15, 5.15)]
    assert units["ceb_n"] == [(11.03, 11.03)]


def test_units_of_a_missing_capacitor_or_with_a_multiplier_fail(tmp_path):
    with pytest.raises(BlockError, match="chxp_t"):
        blocks.units_between(Path(blocks.CIRCUITS) / "caps_int1.spice", "chxp_t", "chxp_b")
    path = write(tmp_path / "array.spice", "XU1 t b sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=2\n")
    with pytest.raises(BlockError, match="multiplier"):
        blocks.units_between(path, "t", "b")


def test_mismatch_deck_seeds_and_reads_every_unit():
    deck = blocks.mismatch_deck("title", "/run/header.spice", {"unit": (15.66, 15.66), "trim": (3.8, 3.8)}, 30, 7)
    lines = deck.splitlines()
    assert lines[:4] == ["title", ".option seed=7", ".include /run/header.spice", ".param MC_MM_SWITCH=1"]
    assert deck.count("sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66") == 30
    assert deck.count("sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8") == 30
    assert 'echo "trim_29_ff = $&value"' in lines


@pytest.mark.parametrize("probability, dof, value", [(0.005, 23, 9.2604), (0.995, 23, 44.1813),
                                                     (0.005, 99, 66.5101), (0.995, 99, 138.9868),
                                                     (0.975, 1, 5.0239)])
def test_chi2_quantiles(probability, dof, value):
    assert blocks.chi2_quantile(probability, dof) == pytest.approx(value, abs=1e-3)


def test_chi2_cdf_two_degrees_closed_form():
    for x in (0.1, 1.0, 3.0, 12.0):
        assert blocks.chi2_cdf(x, 2) == pytest.approx(1 - math.exp(-x / 2), rel=1e-12)


def test_sigma_band_and_bad_arguments():
    low, high = blocks.sigma_band(24, 0.99)
    assert (low, high) == (pytest.approx(math.sqrt(9.2604 / 23), abs=1e-4), pytest.approx(math.sqrt(44.1813 / 23), abs=1e-4))
    with pytest.raises(BlockError):
        blocks.sigma_band(1)
    with pytest.raises(BlockError):
        blocks.chi2_quantile(1.0, 5)


def test_relative_sigma_known_answer():
    assert blocks.relative_sigma([99.0, 101.0]) == pytest.approx(math.sqrt(2) / 100)
    with pytest.raises(BlockError):
        blocks.relative_sigma([100.0])
    with pytest.raises(BlockError):
        blocks.relative_sigma([100.0, -1.0])


class FixedKit:
    def __init__(self, sigma):
        self.value = sigma

    def sigma(self, w, l):
        return self.value


def unit_lines(name, values):
    return "".join(f"{name}_{index}_ff = {value:.9g}\n" for index, value in enumerate(values))


def spread(count, sigma, nominal=500.0):
    # values of exactly the given sample relative sigma
    normal = np.random.default_rng(3).standard_normal(count)
    normal = (normal - normal.mean()) / normal.std(ddof=1)
    return nominal * (1 + sigma * normal)


def test_mismatch_check_passes_the_kit_value_and_catches_a_factor_of_two():
    sizes = {"unit": (15.66, 15.66)}
    text = unit_lines("unit", spread(200, 3e-4))
    figures = blocks.mismatch_check(text, sizes, 200, FixedKit(3e-4))
    assert figures["mim_sigma_unit_measured"] == pytest.approx(3e-4, rel=1e-4)
    assert figures["mim_sigma_unit_kit"] == 3e-4
    with pytest.raises(BlockError, match="outside"):
        blocks.mismatch_check(text, sizes, 200, FixedKit(6e-4))
    with pytest.raises(BlockError, match="outside"):
        blocks.mismatch_check(text, sizes, 200, FixedKit(1.5e-4))


def test_mismatch_check_missing_or_garbled_unit_fails():
    sizes = {"unit": (15.66, 15.66)}
    values = spread(24, 3e-4)
    with pytest.raises(BlockError, match="unit_23_ff"):
        blocks.mismatch_check(unit_lines("unit", values[:23]), sizes, 24, FixedKit(3e-4))
    garbled = unit_lines("unit", values).replace("unit_5_ff = ", "unit_5_ff = nan")
    with pytest.raises(BlockError, match="unit_5_ff"):
        blocks.mismatch_check(garbled, sizes, 24, FixedKit(3e-4))
