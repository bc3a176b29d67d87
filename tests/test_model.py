# ============================================================================
# test_model.py           Known-answer tests of the behavioural model
# ============================================================================

import ast
import json
import math
from pathlib import Path

import numpy as np
import pytest

from ideal_loop import ideal_loop
from model import calibration, decimator, figures, sweep
from model.loop import (BOLTZMANN, CAPACITOR_SEEDS, KELVIN, GainCurve, ModelError, Modulator, drawn_capacitors,
                        flicker_block)
from model.parameters import DRAWN_SIDES, FS, ParameterError, Parameters, ideal, load, no_mismatch, offset_factor

CASES = Path(__file__).parent / "cases"
LSB = ideal().trim_lsb_v

# model_corner.json holds hand-picked values near ff_hot: a bowed gain curve,
# OTA noise, offsets, mismatched holds and the kit's MIM sigmas at tt, rounded.
CORNER = CASES / "model_corner.json"

# Seeds of the noise tests, longer than the figures' own eight records
NOISE_SEEDS = tuple(range(5101, 5117))


def with_gain(params, gain):
    return params.replace(ota1_gain_curve=((-1.0, gain), (1.0, gain)))


def scaled(params, factor):
    # Every capacitor scaled alike keeps the loop and moves only kT/C
    names = ("cs", "ci", "ch1", "ch2a", "ch2b", "ctrim", "csum")
    changes = {name + side: getattr(params, name + side) * factor for name in names for side in ("_p", "_n")}
    changes.update({name: getattr(params, name) * factor for name in ("cf", "cff", "cc", "cd", "ce", "cy")})
    return params.replace(**changes)


# ----------------------------------------------------------------------------
# Loop against the difference equations
# ----------------------------------------------------------------------------

# Short decimal inputs put some ideal v exactly on a threshold, where rounding decides.
@pytest.mark.parametrize("x", [0.2718281828, -0.5772156649, 0.6180339887, -0.1414213562,
                               0.7071067812, -0.8314159265, 0.0314159265])
def test_ideal_loop_bit_for_bit(x):
    _, w, v, y = ideal_loop(x, 300)

    # The model's gain of 1e9 moves v by about 1e-8, so no ideal v may sit nearer a threshold.
    assert np.min(np.abs(np.abs(v) - 0.5)) > 1e-6
    model = Modulator(ideal(), ktc=False)
    assert np.array_equal(model.run(np.full(300, x)), y.astype(int))


def test_step_and_run_agree():
    x = figures.sine(-6.0, points=512, warm_up=0)
    stepped = Modulator(ideal())
    ran = Modulator(ideal()).run(x)
    assert [stepped.step(value) for value in x] == ran.tolist()
    assert set(ran.tolist()) == {-1, 0, 1}


def test_trim_code_outside_range_raises():
    model = Modulator(ideal())
    for code in (-1, 128, 3.5, True):
        with pytest.raises(ModelError):
            model.step(0.0, code)


def test_w_follows_the_charge_equation_with_finite_gain():
    # F2's equation, with csum on the summing node in both phases
    params = with_gain(ideal(), 1000.0).replace(csum_p=30e-15, csum_n=30e-15)
    model = Modulator(params, ktc=False)
    a = 1000.0
    ci, cs, ch, csum, ctrim = 1.5e-12, 1e-12, 1.5e-12, 30e-15, 7 * 31.25e-15
    ctot = cs + 2 * ch + ctrim + csum
    w, w_previous = 0.0, 0.0
    for x in (0.3, -0.2, 0.5, 0.1, -0.6, 0.0):
        y = model.step(x)
        w_next = ((ci * (1 + 1 / a) + csum / a) * w + ch * w - ch * w_previous + cs * (x - y) * FS) \
            / (ci * (1 + 1 / a) + ctot / a)
        w_previous, w = w, w_next
        assert model.w == pytest.approx(w, rel=1e-9, abs=1e-15)


# ----------------------------------------------------------------------------
# OTA1 gain curve and clipping
# ----------------------------------------------------------------------------

def test_gain_curve_error_integral():
    # 1/A linear in w, so e(w) = w/A0 + k w^2 / 2, given densely because A is interpolated
    points = [(w, 1 / (1e-3 + 5e-4 * w)) for w in np.linspace(-1.0, 1.0, 201)]
    curve = GainCurve(points)
    for w in (-0.8, -0.1, 0.3, 0.95):
        error, inverse = curve.lookup(w)
        assert error == pytest.approx(1e-3 * w + 5e-4 * w**2 / 2, rel=2e-3)
        assert inverse == pytest.approx(1e-3 + 5e-4 * w, rel=1e-3)


def test_flat_curve_of_many_points_matches_the_constant_gain():
    flat = ideal().replace(ota1_gain_curve=tuple((w, 1000.0) for w in (-1.0, -0.3, 0.2, 1.0)))
    x = figures.sine(-6.0, points=600, warm_up=0)
    a = Modulator(with_gain(ideal(), 1000.0), ktc=False)
    b = Modulator(flat, ktc=False)
    for value in x:
        a.step(value)
        b.step(value)
        assert b.w == pytest.approx(a.w, rel=1e-9, abs=1e-12)


def test_clip_above_the_msa_and_clear_recovers():
    params = ideal().replace(ota1_clip_v=1.0)
    model = Modulator(params, ktc=False)
    model.run(np.full(2000, 0.95))
    assert model.clipped > 0
    assert model.w_peak == pytest.approx(1.0)

    model.clear()
    y = model.run(np.full(600, 0.5))
    assert model.clipped == 0
    assert decimator.sinc2_mean(y[-256:]) == pytest.approx(0.5, abs=2e-3)


def test_no_clip_at_half_scale():
    model = Modulator(ideal(), ktc=False)
    model.run(np.full(2000, 0.5))
    assert model.clipped == 0


# ----------------------------------------------------------------------------
# SNDR against the NTF
# ----------------------------------------------------------------------------

def test_sndr_ideal_matches_f2():
    # F2 quotes 84.1 dB at 65536 points. Eight 4096-point records scatter by
    # about 1 dB each, so their mean is held to 1.5 dB.
    assert figures.sndr_db(ideal(), ktc=False) == pytest.approx(84.1, abs=1.5)


def test_noise_alone_matches_the_ntf_integral():
    # With the harmonics taken out, the in-band noise is compared with
    # |NTF|^2 times FS^2/12. The error of a three-level quantizer in this loop
    # is not quite white, which the 2 dB tolerance covers.
    records = figures.sine_records(ideal(), -6.0, ktc=False, harmonics=True)
    reference = figures.sqnr_reference_db()
    assert reference == pytest.approx(86.77, abs=0.05)
    assert figures.ratio_db(records) == pytest.approx(reference, abs=2.0)


def test_ota1_gain_moves_sqnr_as_f2():
    # F2: 84.1 dB with A infinite, 82.3 dB at 1000 and 74.5 dB at 500
    infinite = figures.sndr_db(ideal(), ktc=False)
    at_1000 = figures.sndr_db(with_gain(ideal(), 1000.0), ktc=False)
    at_500 = figures.sndr_db(with_gain(ideal(), 500.0), ktc=False)
    assert infinite > at_1000 > at_500
    assert at_1000 == pytest.approx(82.3, abs=2.0)
    assert at_500 == pytest.approx(74.5, abs=2.0)


def test_ping_pong_mismatch_folds_noise_into_the_band():
    matched = ideal()
    split = matched.replace(ch2a_p=1.5015e-12, ch2a_n=1.5015e-12, ch2b_p=1.4985e-12, ch2b_n=1.4985e-12)
    both = matched.replace(ch2a_p=1.5015e-12, ch2a_n=1.5015e-12, ch2b_p=1.5015e-12, ch2b_n=1.5015e-12)
    quiet = figures.inband_noise(matched, ktc=False)
    assert figures.inband_noise(split, ktc=False) > 1.5 * quiet
    assert figures.inband_noise(both, ktc=False) < 1.5 * quiet


def test_spectrum_scale_and_tone_bins():
    n = np.arange(figures.POINTS)
    y = 0.5 * np.sin(2 * np.pi * figures.SIGNAL_CYCLES * n / figures.POINTS)
    signal, noise = figures.split_band(figures.power_spectrum(y), figures.SIGNAL_CYCLES)
    assert signal == pytest.approx(0.125, rel=1e-6)
    assert noise < 1e-20
    with pytest.raises(figures.FigureError):
        figures.split_band(figures.power_spectrum(y), 2)


# ----------------------------------------------------------------------------
# Capacitor mismatch
# ----------------------------------------------------------------------------

def test_capacitor_seeds_are_eight_named_values():
    assert CAPACITOR_SEEDS == (1713, 9632, 17551, 25470, 33389, 41308, 49227, 57146)


def test_each_capacitor_side_draws_with_its_own_sigma():
    sigma = {**no_mismatch(), "ci_p": 1e-3, "cda_n": 4e-3}
    params = ideal().replace(cap_sigma=sigma)
    spread = {"ci": [], "cda": [], "cdb": []}
    for seed in range(400):
        drawn = drawn_capacitors(params, seed)
        assert drawn["ci"][1] == params.ci_n and drawn["cs"] == (params.cs_p, params.cs_n)
        assert drawn["cda"][0] == params.cd and drawn["cdb"] == (params.cd, params.cd)
        spread["ci"].append(drawn["ci"][0] / params.ci_p - 1)
        spread["cda"].append(drawn["cda"][1] / params.cd - 1)
    assert np.std(spread["ci"]) == pytest.approx(1e-3, rel=0.1)
    assert np.std(spread["cda"]) == pytest.approx(4e-3, rel=0.1)


def test_capacitor_seed_moves_the_figures_only_with_mismatch():
    matched = ideal()
    assert figures.sndr_db(matched, ktc=False, capacitor_seed=CAPACITOR_SEEDS[0]) == \
        figures.sndr_db(matched, ktc=False, capacitor_seed=CAPACITOR_SEEDS[1])
    spread = matched.replace(cap_sigma={key: 2e-3 for key in DRAWN_SIDES})
    assert figures.sndr_db(spread, ktc=False, capacitor_seed=CAPACITOR_SEEDS[0]) != \
        figures.sndr_db(spread, ktc=False, capacitor_seed=CAPACITOR_SEEDS[1])


@pytest.mark.parametrize("order", [(1, 2, 3), (3, 2, 1), (2, 3, 1)])
def test_worst_seed_in_any_order(order):
    values = {1: {"dr_db": 81.2}, 2: {"dr_db": 80.4}, 3: {"dr_db": 82.0}}
    assert figures.worst_seed({seed: values[seed] for seed in order}, "dr_db") == (2, 80.4)


def test_worst_seed_of_nothing_fails():
    with pytest.raises(figures.FigureError):
        figures.worst_seed({}, "dr_db")


def test_sine_msa_on_a_coarse_grid():
    # The ideal loop's sine MSA is -1.4 dBFS on the 0.1 dB grid.
    levels = (-6.0, -3.0, -1.0, 0.0, 1.0)
    assert sweep.sine_msa(ideal(), levels=levels, records=2, capacitor_seed=CAPACITOR_SEEDS[3]) == -3.0
    assert sweep.sine_msa(ideal(), levels=(3.0, 2.0), records=2) is None


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def thermal_noise(params):
    # In-band noise at -60 dBFS less the same records without kT/C
    quantization = figures.inband_noise(params, seeds=NOISE_SEEDS, ktc=False)
    return figures.inband_noise(params, seeds=NOISE_SEEDS) - quantization


def test_ktc_noise_known_answer():
    # 2 sides x 2 events x kT/C of Cs, both holds and the trim, over OSR, in FS^2.
    # Sixteen records give about 0.25 dB of scatter. Caps scaled by 1/4 keep the
    # dither-dependent quantization share small, and 0.75 dB still catches a factor of 2.
    params = scaled(ideal(), 0.25)
    kt = BOLTZMANN * (27 + KELVIN)
    switched = 0.25 * (1e-12 + 3e-12 + 7 * 31.25e-15)
    expected = 4 * kt * switched / (0.25e-12)**2 / figures.OSR / FS**2
    assert 10 * math.log10(thermal_noise(params) / expected) == pytest.approx(0.0, abs=0.75)


def test_doubling_kt_over_c_adds_3_db():
    # Both routes: halving every capacitor, and doubling the temperature in kelvin
    base = scaled(ideal(-48.15), 0.25)
    reference = thermal_noise(base)
    halved = 10 * math.log10(thermal_noise(scaled(base, 0.5)) / reference)
    hotter = 10 * math.log10(thermal_noise(base.replace(temp_c=2 * (-48.15 + KELVIN) - KELVIN)) / reference)
    assert halved == pytest.approx(3.01, abs=0.5)
    assert hotter == pytest.approx(3.01, abs=0.5)


def test_flicker_block_variance():
    # Sum of K/f over the bins from fs/N to fs/2
    rng = np.random.default_rng(11)
    count = 4096
    blocks = [flicker_block(rng, 1e-10, count) for _ in range(200)]
    expected = 1e-10 * sum(1 / k for k in range(1, count // 2))
    assert np.var(np.concatenate(blocks)) == pytest.approx(expected, rel=0.05)


def test_noise_sources_draw_apart():
    plain = Modulator(ideal())
    noisy = Modulator(ideal().replace(ota1_white_v2=1e-9, ota2_flicker_k=1e-12))
    assert [plain.charge1.next() for _ in range(5000)] == [noisy.charge1.next() for _ in range(5000)]
    assert noisy.noise1.next() != 0.0 and plain.noise1.next() == 0.0


def test_ota1_white_noise_reaches_the_input_with_the_capacitor_factor():
    white = 1e-8
    params = ideal().replace(ota1_white_v2=white)
    noise = figures.inband_noise(params, seeds=NOISE_SEEDS, ktc=False) \
        - figures.inband_noise(ideal(), seeds=NOISE_SEEDS, ktc=False)
    # The noise is held from phase 2 into phase 1, so CI's share enters as a first
    # difference and adds about 0.4 dB in the band, inside the tolerance.
    expected = white * offset_factor(params)**2 / figures.OSR / FS**2
    assert 10 * math.log10(noise / expected) == pytest.approx(0.0, abs=0.75)


# ----------------------------------------------------------------------------
# Offset and trim
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cs", [1e-12, 0.9e-12])
def test_ota1_offset_reaches_the_input_times_the_capacitor_factor(cs):
    offset = 2e-3
    params = ideal().replace(cs_p=cs, cs_n=cs, csum_p=25e-15, csum_n=25e-15, ota1_offset_v=offset)
    factor = (cs + 3e-12 + 7 * 31.25e-15) / cs
    assert offset_factor(params) == pytest.approx(factor)
    mean, _ = figures.sinc2_dc(params, 0.0, ktc=False)
    assert mean == pytest.approx(offset * factor / FS, rel=0.02)
    assert abs(mean - offset / FS) > 0.5 * offset / FS


def test_trim_polarity_and_step():
    params = ideal()
    high, _ = figures.sinc2_dc(params, 0.0, trim_code=127, ktc=False)
    low, _ = figures.sinc2_dc(params, 0.0, trim_code=0, ktc=False)
    assert high == pytest.approx(63 * LSB / FS, rel=0.02)
    assert low == pytest.approx(-64 * LSB / FS, rel=0.02)


def test_sinc2_dc_reuses_the_bench_mean():
    mean, model = figures.sinc2_dc(ideal(), 0.25, ktc=False)
    y = Modulator(ideal(), ktc=False).run(np.full(figures.DC_CYCLES, 0.25))
    assert mean == decimator.sinc2_mean(y[-256:])
    assert mean == pytest.approx(0.25, abs=1e-3)


# ----------------------------------------------------------------------------
# Calibration search
# ----------------------------------------------------------------------------

def search_at(offset_input_v, params=None):
    params = params or ideal()
    return calibration.search(params.replace(ota1_offset_v=offset_input_v / offset_factor(params)))


@pytest.mark.parametrize("offset", [19.5e-3, -19.5e-3, 0.16e-3, -0.16e-3,
                                    -10 * LSB, 27 * LSB, 10.5 * LSB, -0.5 * LSB])
def test_search_residual_within_half_a_millivolt(offset):
    result = search_at(offset)
    assert result.offset_before_v == pytest.approx(offset, rel=1e-9)
    assert abs(result.residual_v) <= 0.5e-3
    assert result.steps[0].code == 64
    assert len(result.steps) == calibration.BITS
    assert result.cycles == 14336
    assert calibration.SEARCH_TIME == pytest.approx(28.0e-3)


@pytest.mark.parametrize("offset", [18e-3, -18e-3])
def test_search_code_stays_inside_4_to_123(offset):
    result = search_at(offset)
    assert 4 <= result.code <= 123
    assert abs(result.residual_v) <= 0.5e-3


def test_search_decides_as_the_logic():
    result = search_at(5e-3)
    code = 0
    for step in result.steps:
        code |= 1 << step.bit
        assert step.code == code
        assert step.kept == (step.result <= 0)
        if not step.kept:
            code &= ~(1 << step.bit)
    assert code == result.code

    # Positive offset, so the trim must come down from 64: 5 mV is 16 LSB
    assert result.code == 64 - 16 or result.code == 64 - 17


def test_search_on_the_corner_case():
    result = search_at(-12e-3, Parameters.from_json(CORNER))
    assert abs(result.residual_v) <= 0.5e-3


def test_integer_sinc2_weights():
    weights = calibration.sinc2_integer_weights()
    assert weights.size == 2047
    assert weights.sum() == 1024**2
    assert weights[1023] == 1024


# ----------------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------------

def test_dc_msa_in_both_orders():
    rows = [{"x_fs": x, "clipped": int(abs(x) > 0.85)} for x in (-0.9, -0.86, -0.84, 0.0, 0.84, 0.86)]
    assert sweep.dc_msa(rows) == 0.84
    assert sweep.dc_msa(rows[::-1]) == 0.84
    rows[2]["clipped"] = 1
    assert sweep.dc_msa(rows) == 0.0
    assert sweep.dc_msa(rows[::-1]) == 0.0


def test_dc_sweep_points_and_bounds():
    rows = sweep.dc_sweep(ideal())
    assert [row["x_fs"] for row in rows][:3] == [-1.0, -0.98, -0.96]
    assert len(rows) == 101
    middle = [row for row in rows if abs(row["x_fs"]) <= 0.5]
    assert all(row["clipped"] == 0 and abs(row["error_fs"]) < 2e-3 for row in middle)
    assert rows[0]["clipped"] > 0 and rows[-1]["clipped"] > 0


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def test_corner_case_reads_and_round_trips(tmp_path):
    params = Parameters.from_json(CORNER)
    assert params.temp_c == 85.0
    assert params.ota1_gain_curve[2] == (0.0, 5200.0)
    path = tmp_path / "again.json"
    path.write_text(json.dumps(params.to_dict()))
    assert Parameters.from_json(path) == params
    assert load("ideal") == ideal()


def corner_dict():
    return json.loads(CORNER.read_text())


@pytest.mark.parametrize("name, value, message", [
    ("cs_p", "1p", "not a number"),
    ("ci_n", float("nan"), "not finite"),
    ("ota2_gain", float("inf"), "not finite"),
    ("ch1_p", -1.5e-12, "outside"),
    ("ch2a_n", 0.0, "outside"),
    ("temp_c", 500.0, "outside"),
    ("cap_sigma", 3e-4, "not a mapping"),
    ("cap_sigma", {**no_mismatch(), "ci_p": "3e-4"}, "not a number"),
    ("cap_sigma", {**no_mismatch(), "ci_p": 0.2}, "outside"),
    ("cap_sigma", {key: 0.0 for key in DRAWN_SIDES if key != "cy_n"}, "no sigma for cy_n"),
    ("cap_sigma", {**no_mismatch(), "cd_p": 0.0}, "unknown capacitors cd_p"),
    ("trim_lsb_v", 0.3, "outside"),
    ("comparator_offset_v", [1e-3], "not a pair"),
    ("ota1_gain_curve", [[-0.9, 1000.0], [0.5, 1000.0]], "needs"),
    ("ota1_gain_curve", [[0.9, 1000.0], [-0.9, 1000.0]], "increasing"),
    ("ota1_gain_curve", [[-0.9, 1000.0], [0.9, "high"]], "not a number"),
    ("ota1_clip_v", 0.0, "outside"),
])
def test_garbled_field_raises(name, value, message):
    data = corner_dict()
    data[name] = value
    with pytest.raises(ParameterError, match=message):
        Parameters.from_dict(data)


def test_missing_and_unknown_fields_raise():
    data = corner_dict()
    del data["csum_n"]
    with pytest.raises(ParameterError, match="missing fields: csum_n"):
        Parameters.from_dict(data)
    data = corner_dict()
    data["ota3_gain"] = 1e3
    with pytest.raises(ParameterError, match="unknown fields: ota3_gain"):
        Parameters.from_dict(data)


def test_garbled_and_absent_files_raise(tmp_path):
    with pytest.raises(ParameterError, match="not JSON"):
        Parameters.from_json(CASES / "model_garbled.json")
    with pytest.raises(ParameterError, match="No such file"):
        Parameters.from_json(tmp_path / "absent.json")
    with pytest.raises(ParameterError, match="mapping"):
        Parameters.from_dict([1, 2])


def test_sweep_command_fails_on_a_garbled_file(capsys):
    assert sweep.main([str(CASES / "model_garbled.json"), "--out", "/nonexistent"]) == 1
    assert "not JSON" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Package boundary
# ----------------------------------------------------------------------------

def test_model_imports_nothing_of_the_measurement_package():
    for path in sorted((Path(__file__).parent.parent / "model").glob("*.py")):
        tree = ast.parse(path.read_text())
        for node in ast.walk(tree):
            if isinstance(node, ast.Import):
                names = [alias.name for alias in node.names]
            elif isinstance(node, ast.ImportFrom):
                names = [node.module or ""]
            else:
                continue
            assert not any(name.split(".")[0] == "hazel" for name in names), f"{path.name}: {names}"
