# ============================================================================
# test_measure.py         Known-answer tests of the waveform measurements
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from hazel import measure
from hazel.measure import MeasureError
from ideal_loop import ideal_loop
from model import decimator
from model.decimator import DecimatorError

CASES = Path(__file__).parent / "cases"


def write(path, text):
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# read_wrdata
# ----------------------------------------------------------------------------

def test_read_wrdata_names_and_values(tmp_path):
    path = write(tmp_path / "a.dat",
                 " time  v(clk)  wp  i(vdd)\n"
                 " 0.0   0.0     0.5  -1e-6\n"
                 " 1e-9  1.8     0.75 -2e-6\n")
    data = measure.read_wrdata(path, ["time", "clk", "wp"])
    assert sorted(data) == ["clk", "i(vdd)", "time", "wp"]
    assert data["clk"].tolist() == [0.0, 1.8]
    assert data["wp"].tolist() == [0.5, 0.75]
    assert data["i(vdd)"][1] == -2e-6


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="No such file"):
        measure.read_wrdata(tmp_path / "absent.dat")


def test_read_wrdata_empty_file(tmp_path):
    with pytest.raises(MeasureError, match="empty"):
        measure.read_wrdata(write(tmp_path / "e.dat", "\n  \n"))


def test_read_wrdata_header_only(tmp_path):
    with pytest.raises(MeasureError, match="no data"):
        measure.read_wrdata(write(tmp_path / "h.dat", "time clk\n"))


def test_read_wrdata_short_row():
    with pytest.raises(MeasureError, match=r"short_row.dat:4: 2 fields, header has 3"):
        measure.read_wrdata(CASES / "short_row.dat")


def test_read_wrdata_not_a_number():
    with pytest.raises(MeasureError, match=r"garbled.dat:3: not a number"):
        measure.read_wrdata(CASES / "garbled.dat")


def test_read_wrdata_nan(tmp_path):
    with pytest.raises(MeasureError, match="finite"):
        measure.read_wrdata(write(tmp_path / "n.dat", "time clk\n0 nan\n"))


def test_read_wrdata_missing_column(tmp_path):
    path = write(tmp_path / "m.dat", "time clk\n0 0\n1 1\n")
    with pytest.raises(MeasureError, match="missing columns wp wn"):
        measure.read_wrdata(path, ["time", "wp", "clk", "wn"])


# ----------------------------------------------------------------------------
# Edges and sampling
# ----------------------------------------------------------------------------

def test_rising_edges_interpolate_and_skip_falls():
    t = np.arange(0.0, 10.0, 1.0)
    v = np.array([0, 1, 2, 1, 0, 0, 4, 4, 0, 0], dtype=float)
    assert measure.rising_edges(t, v, 1.5) == pytest.approx([1.5, 5.375])
    assert measure.falling_edges(t, v, 1.5) == pytest.approx([2.5, 7.625])


def test_rising_edges_of_sine():
    t = np.linspace(0, 3, 3001)
    v = np.sin(2 * np.pi * t)
    assert measure.rising_edges(t, v, 0.5) == pytest.approx([1 / 12, 13 / 12, 25 / 12], abs=1e-6)


def test_sample_linear_and_bounds():
    t = np.array([0.0, 1.0, 3.0])
    v = np.array([0.0, 2.0, -2.0])
    assert measure.sample(t, v, [0.5, 2.0, 3.0]) == pytest.approx([1.0, 0.0, -2.0])
    with pytest.raises(MeasureError):
        measure.sample(t, v, [3.5])
    with pytest.raises(MeasureError):
        measure.sample(t, v, [-0.1, 1.0])


def test_clock_cycles_complete_only():
    period = 1.0
    t = np.arange(0.0, 5.6, 0.01)
    clk = np.where((t % period) >= 0.5, 1.8, 0.0)
    rises, found = measure.clock_cycles(t, clk, 1.8)
    assert found == pytest.approx(period)
    assert rises == pytest.approx([0.495, 1.495, 2.495, 3.495, 4.495])
    assert measure.end_of_phase1(rises, period) == pytest.approx(rises + 0.5 - 30e-9)
    assert measure.mid_phase2(rises, period) == pytest.approx(rises + 0.75)


# ----------------------------------------------------------------------------
# Bits and decimation
# ----------------------------------------------------------------------------

def test_ternary_levels():
    yp = np.array([1.8, 0.0, 0.0, 1.65, 0.17])
    yn = np.array([0.0, 0.0, 1.8, 0.1, 1.7])
    assert measure.ternary(yp, yn, 1.8).tolist() == [1, 0, -1, 1, -1]


@pytest.mark.parametrize("yp, yn", [([1.8, 1.8], [0.0, 1.8]), ([0.9, 0.0], [0.0, 0.0]),
                                    ([0.0, 0.0], [0.0, 1.6])])
def test_ternary_rejects(yp, yn):
    with pytest.raises(MeasureError):
        measure.ternary(np.array(yp), np.array(yn), 1.8)


def test_sinc2_weights_triangular():
    weights = decimator.sinc2_weights(128)
    assert weights.size == 255
    assert weights.sum() == pytest.approx(1.0)
    assert weights[127] * 128**2 == pytest.approx(128)
    assert weights[0] * 128**2 == pytest.approx(1)


def test_sinc2_mean_window():
    y = np.zeros(300)
    y[-1] = 1
    assert measure.sinc2_mean(y) == pytest.approx(1 / 128**2)
    y = np.zeros(300)
    y[-128] = 1
    assert measure.sinc2_mean(y) == pytest.approx(1 / 128)
    y = np.zeros(300)
    y[-256] = 1
    assert measure.sinc2_mean(y) == 0
    assert measure.sinc2_mean(np.full(255, -0.5)) == pytest.approx(-0.5)


def first_order_bits(u, count):
    state, bits = 0.0, []
    for _ in range(count):
        bit = 1.0 if state >= 0 else -1.0
        state += u - bit
        bits.append(bit)
    return np.array(bits)


@pytest.mark.parametrize("u", [0.3, -0.62, 0.0117])
def test_sinc2_mean_of_first_order_modulator(u):
    bits = first_order_bits(u, 1000)
    assert abs(measure.sinc2_mean(bits) - u) < 2 / 128


def test_sinc2_mean_too_short():
    with pytest.raises(MeasureError):
        measure.sinc2_mean(np.zeros(254))
    with pytest.raises(DecimatorError):
        decimator.sinc2_mean(np.zeros(254))
    assert measure.sinc2_mean(np.ones(7), decimation=4) == pytest.approx(1.0)


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def test_settling_error_of_exponential():
    tau, t0 = 100e-9, 1e-6
    t = np.linspace(0, 5e-6, 50001)
    w = np.where(t < t0, -0.3, -0.3 + 0.8 * (1 - np.exp(-(t - t0) / tau)))
    expected = 100 * np.exp(-8.0) / (1 - np.exp(-(4e-6 - 30e-9 - t0) / tau))
    error = measure.settling_error_pct(t, w, t0, t0 + 800e-9, 4e-6 - 30e-9, t0 - 30e-9)
    assert error == pytest.approx(expected, rel=1e-3)
    falling = measure.settling_error_pct(t, -w, t0, t0 + 800e-9, 4e-6 - 30e-9, t0 - 30e-9)
    assert falling == pytest.approx(expected, rel=1e-3)


def test_settling_rejects_small_step_and_order():
    t = np.linspace(0, 1, 11)
    w = 0.05 * (t > 0.25)
    with pytest.raises(MeasureError, match="under"):
        measure.settling_error_pct(t, w, 0.25, 0.5, 0.9, 0.2)
    with pytest.raises(MeasureError, match="order"):
        measure.settling_error_pct(t, 8 * w, 0.25, 0.95, 0.9, 0.2)


# ----------------------------------------------------------------------------
# Loop recurrences
# ----------------------------------------------------------------------------



def test_loop_residuals_zero_for_ideal_loop():
    x, w, v, y = ideal_loop(0.37, 200)
    res_w, res_v = measure.loop_residuals(x, w, v, y)
    assert np.isnan(res_w[0]) and np.isnan(res_w[-1]) and np.isnan(res_v[0])
    assert np.nanmax(np.abs(res_w)) < 1e-12
    assert np.nanmax(np.abs(res_v)) < 1e-12
    assert np.abs(y).sum() > 50


def test_loop_residuals_signs_and_scale():
    x, w, v, y = ideal_loop(-0.21, 100)
    res_w, res_v = measure.loop_residuals(x + 0.01, w, v, y)
    assert res_w[1:-1] == pytest.approx(np.full(98, -0.01))
    assert res_v[1:] == pytest.approx(np.full(99, -0.01))

    res_w, res_v = measure.loop_residuals(x, w, v + 0.02 * np.arange(100), y)
    assert np.nanmax(np.abs(res_w)) < 1e-12
    assert res_v[1:] == pytest.approx(np.full(99, 0.02))

    res_w, res_v = measure.loop_residuals(x, w + 0.003 * np.arange(100) ** 2, v, y)
    assert res_w[1:-1] == pytest.approx(np.full(98, 0.009))


def test_rms_skips_undefined():
    assert measure.rms([np.nan, 3.0, -4.0, np.nan]) == pytest.approx(np.sqrt(12.5))
    with pytest.raises(MeasureError):
        measure.rms([np.nan])


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

def test_startup_time_after_last_invalid():
    instants = np.arange(20) * 2.0
    valid = np.array([0, 0, 1, 1, 0, 1] + [1] * 14, dtype=bool)
    assert measure.startup_time(instants, valid) == 10.0
    valid = np.array([1, 1, 0, 0, 0, 0] + [1] * 14, dtype=bool)
    assert measure.startup_time(instants, valid) == 12.0
    assert measure.startup_time(instants, np.ones(20, dtype=bool)) == 0.0


@pytest.mark.parametrize("valid", [[0] * 20, [0] * 5 + [1] * 14 + [0], [0] * 13 + [1] * 7])
def test_startup_time_rejects(valid):
    with pytest.raises(MeasureError):
        measure.startup_time(np.arange(20.0), np.array(valid, dtype=bool))


def ramped_clock(period, count, ramp, vdd=1.8, step=None):
    # Clock of 2 % edges whose high level follows a supply ramp from zero
    step = step or period / 50
    t = np.arange(0.0, count * period + step / 2, step)
    supply = vdd * np.clip(t / ramp, 0, 1)
    phase = t / period - np.floor(t / period)
    unit = np.clip(np.minimum(phase / 0.02, (0.52 - phase) / 0.02), 0, 1)
    return t, supply * unit, supply


def test_supply_clock_cycles_from_half_supply():
    t, clk, supply = ramped_clock(1.0, 12, ramp=2.6)
    rises, period = measure.supply_clock_cycles(t, clk, supply, 1.8)
    assert period == pytest.approx(1.0)
    assert rises == pytest.approx(np.arange(2, 11) + 0.01, abs=1e-4)


def test_supply_clock_cycles_ignore_noise_before_the_supply():
    t, clk, supply = ramped_clock(1.0, 12, ramp=2.6)
    clk[1:6] = [1e-6, -1e-6, 1e-6, -1e-6, 1e-6]
    rises, _ = measure.supply_clock_cycles(t, clk, supply, 1.8)
    assert rises[0] == pytest.approx(2.01, abs=1e-4)


def test_supply_clock_cycles_uneven_or_absent():
    t, clk, supply = ramped_clock(1.0, 12, ramp=2.6)
    late = (t > 6.0) & (t < 6.2)
    clk[late] = 0.0
    with pytest.raises(MeasureError, match="evenly"):
        measure.supply_clock_cycles(t, clk, supply, 1.8)
    with pytest.raises(MeasureError, match="fewer than two"):
        measure.supply_clock_cycles(t, np.zeros(t.size), supply, 1.8)


def test_decisions_mark_invalid_bits():
    yp = np.array([1.8, 0.0, 0.0, 0.9, 1.8, 0.05])
    yn = np.array([0.0, 0.0, 1.8, 0.0, 1.8, 1.75])
    y = measure.decisions(yp, yn, 1.8)
    assert y[[0, 1, 2, 5]].tolist() == [1.0, 0.0, -1.0, -1.0]
    assert np.isnan(y[3]) and np.isnan(y[4])


def test_integral_exact_between_samples():
    t = np.array([0.0, 1.0, 3.0])
    v = np.array([0.0, 2.0, 0.0])
    assert measure.integral(t, v, [0.0, 0.5, 1.0, 2.0, 3.0]) == pytest.approx([0.0, 0.25, 1.0, 2.5, 3.0])
    with pytest.raises(MeasureError, match="outside"):
        measure.integral(t, v, [3.1])
    with pytest.raises(MeasureError, match="increase"):
        measure.integral(t[::-1], v, [1.0])


def test_running_mean_of_ramp_and_ripple():
    t = np.linspace(0.0, 10.0, 1001)
    assert measure.running_mean(t, 3 * t, 2.0, [1.0, 4.37, 9.0]) == pytest.approx([3.0, 13.11, 27.0])
    ripple = 0.5 + np.sin(2 * np.pi * t) + 0.3 * np.sin(np.pi * t)
    assert measure.running_mean(t, ripple, 2.0, [1.0, 3.33, 7.9]) == pytest.approx(0.5, abs=1e-12)


def settling_wave(period=1.0, count=48, final=0.45, start=0.0, t0=3.0, tau=2.0, ripple=0.02, step=None):
    # An exponential approach from start to final from t0, under a ripple at the clock
    # rate and half of it that is far larger than 1 % of final.
    step = step or period / 40
    t = np.arange(0.0, count * period + step / 2, step)
    v = np.where(t < t0, start, final + (start - final) * np.exp(-np.maximum(t - t0, 0) / tau))
    v = v + ripple * (np.sin(2 * np.pi * t / period) + np.sin(np.pi * t / period))
    return t, v


def expected_instant(limit, final=0.45, start=0.0, t0=3.0, tau=2.0, window=2.0):
    # The running mean over the window scales the exponential by sinh(x)/x, x = window/(2 tau).
    x = window / (2 * tau)
    return t0 + tau * np.log(abs(start - final) * np.sinh(x) / x / limit)


@pytest.mark.parametrize("start", [0.0, 0.9])
def test_settling_instant_relative(start):
    t, v = settling_wave(start=start)
    instant, final = measure.settling_instant(t, v, 1.0, 0.01, relative=True)
    assert final == pytest.approx(0.45, abs=1e-5)
    assert instant == pytest.approx(expected_instant(0.0045, start=start), abs=2e-4)


def test_settling_instant_absolute_and_tolerance_scale():
    t, v = settling_wave(final=0.58, tau=1.5)
    instant, _ = measure.settling_instant(t, v, 1.0, 5e-3)
    assert instant == pytest.approx(expected_instant(5e-3, final=0.58, tau=1.5), abs=2e-4)
    looser, _ = measure.settling_instant(t, v, 1.0, 10e-3)
    assert instant - looser == pytest.approx(1.5 * np.log(2), abs=2e-4)


def test_settling_instant_settled_throughout():
    t = np.linspace(0.0, 48.0, 1921)
    instant, final = measure.settling_instant(t, np.full(t.size, 0.8), 1.0, 0.01, relative=True)
    assert instant == pytest.approx(1.0) and final == pytest.approx(0.8)


def test_settling_instant_late_excursion():
    t, v = settling_wave()
    v = v + np.where((t > 27.0) & (t < 29.0), 0.02, 0.0)
    instant, _ = measure.settling_instant(t, v, 1.0, 0.01, relative=True)
    assert instant == pytest.approx(29.5375, abs=1e-3)


def test_settling_instant_never_settles():
    t, v = settling_wave()
    wander = v + 0.01 * np.sin(2 * np.pi * t / 7.0)
    with pytest.raises(MeasureError, match="last 16 cycles"):
        measure.settling_instant(t, wander, 1.0, 0.01, relative=True)
    drifting = v + 0.02 * t / 48
    with pytest.raises(MeasureError, match="drifts"):
        measure.settling_instant(t, drifting, 1.0, 0.01, relative=True)
    with pytest.raises(MeasureError, match="no tolerance"):
        measure.settling_instant(t, np.zeros(t.size), 1.0, 0.01, relative=True)
    with pytest.raises(MeasureError, match="shorter"):
        measure.settling_instant(t[t < 17.5], v[t < 17.5], 1.0, 0.01, relative=True)


def test_loop_valid_per_cycle():
    res_w = np.array([np.nan, 0.5, 0.0, 0.019, -0.021, 0.0, 0.0, np.nan])
    res_v = np.array([np.nan, 0.0, np.nan, -0.019, 0.0, 0.0, 0.02, 0.3])
    assert measure.loop_valid(res_w, res_v).tolist() == [False, False, False, True, False, True, True, False]
    res_v[-1] = 0.0
    valid = measure.loop_valid(res_w, res_v)
    assert valid[-1] and measure.startup_time(np.arange(8.0), valid, min_settled=3) == 5.0


# ----------------------------------------------------------------------------
# Impulse response and second difference
# ----------------------------------------------------------------------------

def summer_sequences(delta, k0, count, c=0.4, d=-0.3, g=2 / 3):
    n = np.arange(count)
    w = np.where(n >= k0, (n - k0 + 1) * g * delta, 0.0)
    w_previous = np.concatenate([[0.0], w[:-1]])
    v = np.cumsum((c * w + d * w_previous) / g)
    return v, w


def test_impulse_response_ideal():
    v, w = summer_sequences(0.06, 3, 10)
    assert measure.impulse_response(v, w) == pytest.approx([0.4, 0.5, 0.6, 0.7])


def test_impulse_response_other_branches_and_noise():
    v, w = summer_sequences(-0.05, 4, 10, c=0.5, d=-0.2)
    w[:4] = [0.0, 0.0009, -0.0009, 0.0]
    assert measure.impulse_response(v, w) == pytest.approx([0.5, 0.8, 1.1, 1.4])


def test_impulse_response_rejects():
    with pytest.raises(MeasureError):
        measure.impulse_response(np.zeros(10), np.zeros(10))
    v, w = summer_sequences(0.06, 0, 10)
    with pytest.raises(MeasureError):
        measure.impulse_response(v, w)
    v, w = summer_sequences(0.06, 8, 10)
    with pytest.raises(MeasureError):
        measure.impulse_response(v, w)


def test_second_difference_of_parabola():
    n = np.arange(8.0)
    assert measure.second_difference(0.5 * 0.013 * n**2 + 0.2 * n - 1) == pytest.approx(np.full(6, 0.013))
