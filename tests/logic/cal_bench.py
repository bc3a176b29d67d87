# ============================================================================
# cal_bench.py            Calibration logic around the loop model, cocotb
# ============================================================================

import dataclasses
import json
import os

import numpy as np

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge
from cocotb.types import LogicArray

from model import loop, parameters

PERIOD_NS        = 1953.125
FS_V             = 0.8
STEPS            = 7
STEP_CYCLES      = 2048
WINDOW_CYCLES    = 2047
TRIM_START       = 64
DECIMATION       = 128
DATA_WINDOW      = 255
DATA_FULL_SCALE  = 16384
CLEAR_CYCLES     = 4
CLEAR_START      = 4
SYNC_CYCLES_MAX  = 3
RESIDUAL_MAX_V   = 0.5e-3
TIE_BAND_LSB     = 0.1
MEASURE_CYCLES   = 32768
MEASURE_SETTLE   = 512
PROBE_OFFSET_V   = 1e-3
LSB_NOMINAL_V    = 312.5e-6

SEED_LOOP        = 1201
SEED_MEASURE     = 1202

CHECKS = os.environ.get("HAZEL_LOGIC_CHECKS")


# ----------------------------------------------------------------------------
# Check log
# ----------------------------------------------------------------------------

class Checks:

    def __init__(self, dut, test):
        self.dut = dut
        self.test = test
        self.failed = []

    def __call__(self, name, ok, detail=""):
        ok = bool(ok)
        self.dut._log.info("%s %s: %s", "pass" if ok else "FAIL", name, detail)
        if CHECKS:
            with open(CHECKS, "a") as log:
                log.write(json.dumps({"test": self.test, "check": name, "ok": ok, "detail": str(detail)}) + "\n")
        if not ok:
            self.failed.append(name)

    def close(self):
        if CHECKS:
            with open(CHECKS, "a") as log:
                log.write(json.dumps({"test": self.test, "done": True}) + "\n")
        assert not self.failed, f"failed checks: {', '.join(self.failed)}"


# ----------------------------------------------------------------------------
# Model figures
# ----------------------------------------------------------------------------

def triangle(count):
    n = np.arange(1, count + 1)
    return np.minimum(n, count + 1 - n).astype(float)


def model_mean_fs(params, code, x_fs=0.0):
    """Triangle-weighted mean of y at a fixed trim code, after a settling stretch."""
    modulator = loop.Modulator(params, seed=SEED_MEASURE)
    y = np.asarray(modulator.run(np.full(MEASURE_SETTLE + MEASURE_CYCLES, x_fs), trim_code=code), dtype=float)
    weights = triangle(MEASURE_CYCLES)
    return float(np.dot(weights, y[MEASURE_SETTLE:]) / weights.sum())


class Offsets:
    """Input-referred offset per volt of OTA1 offset, and the trim step, both read from the model."""

    def __init__(self):
        self.base = parameters.ideal()
        probe = dataclasses.replace(self.base, ota1_offset_v=PROBE_OFFSET_V)
        self.factor = model_mean_fs(probe, TRIM_START) * FS_V / PROBE_OFFSET_V
        span = model_mean_fs(self.base, 127) - model_mean_fs(self.base, 0)
        self.lsb_v = span * FS_V / 127

    def params(self, offset_v):
        return dataclasses.replace(self.base, ota1_offset_v=offset_v / self.factor)


_offsets = None


def offsets():
    global _offsets
    if _offsets is None:
        _offsets = Offsets()
    return _offsets


# ----------------------------------------------------------------------------
# Reference search
# ----------------------------------------------------------------------------

def next_code(code, mask, too_high):
    return (code & ~mask if too_high else code) | (mask >> 1)


def possible_finals(residual_lsb):
    """Final codes that a search can reach when every decision near a tie may go either way."""
    finals = set()

    def walk(code, mask):
        if not mask:
            finals.add(code)
            return
        r = residual_lsb(code)
        if r > -TIE_BAND_LSB:
            walk(next_code(code, mask, True), mask >> 1)
        if r < TIE_BAND_LSB:
            walk(next_code(code, mask, False), mask >> 1)

    walk(TRIM_START, 1 << (STEPS - 1))
    return finals


def window_result(codes):
    return float(np.dot(triangle(WINDOW_CYCLES), np.asarray(codes[-WINDOW_CYCLES:], dtype=float)))


def sinc2_data(codes):
    return int(np.dot(triangle(DATA_WINDOW), np.asarray(codes[-DATA_WINDOW:], dtype=float)))


# ----------------------------------------------------------------------------
# Harness
# ----------------------------------------------------------------------------

class Harness:
    """The model runs one step at each falling edge, after the logic's outputs are read, so the logic
    samples yp and yn half a cycle later, as it does behind the comparators' strobe."""

    def __init__(self, dut, params):
        self.dut = dut
        self.params = params
        self.modulator = loop.Modulator(params, seed=SEED_LOOP)
        self.pin = lambda n: 0.0
        self.codes = []
        self.trim = []
        self.short = []
        self.clear = []
        self.done = []
        self.valid = []
        self.data = []
        self.unknown = 0
        self.model_clears = 0

    async def reset(self):
        dut = self.dut
        cocotb.start_soon(Clock(dut.clk, PERIOD_NS, unit="ns").start())
        dut.rst_n.value = 0
        dut.yp.value = 0
        dut.yn.value = 0
        for _ in range(3):
            await FallingEdge(dut.clk)
        dut.rst_n.value = 1

    def read(self, signal, signed=False):
        value = signal.value
        if not value.is_resolvable:
            self.unknown += 1
            return 0
        if isinstance(value, LogicArray):
            return value.to_signed() if signed else value.to_unsigned()
        return int(value)

    async def run(self, cycles):
        dut = self.dut
        for _ in range(cycles):
            await FallingEdge(dut.clk)
            trim = self.read(dut.trim)
            short = self.read(dut.short)
            clear = self.read(dut.clear)
            self.trim.append(trim)
            self.short.append(short)
            self.clear.append(clear)
            self.done.append(self.read(dut.cal_done))
            self.valid.append(self.read(dut.data_valid))
            self.data.append(self.read(dut.data, signed=True))

            if clear:
                self.modulator.clear()
                self.model_clears += 1
            x = 0.0 if short else self.pin(len(self.codes))
            y = int(self.modulator.step(x, trim_code=trim))
            dut.yp.value = int(y == 1)
            dut.yn.value = int(y == -1)
            self.codes.append(y)

    def cal_end(self):
        return self.done.index(1) if 1 in self.done else None

    def clear_pulses(self, start=0):
        edges = []
        for n in range(max(start, 1), len(self.clear)):
            if self.clear[n] and not self.clear[n - 1]:
                length = 0
                while n + length < len(self.clear) and self.clear[n + length]:
                    length += 1
                edges.append((n, length))
        return edges


# ----------------------------------------------------------------------------
# Calibration checks
# ----------------------------------------------------------------------------

async def calibrate(dut, check, harness, offset_v=None):
    await harness.reset()
    await harness.run(STEPS * STEP_CYCLES + SYNC_CYCLES_MAX + 4)

    end = harness.cal_end()
    check("cal_done_rises", end is not None, f"cal_done at cycle {end}")
    if end is None:
        return None
    check("calibration_time", STEPS * STEP_CYCLES <= end <= STEPS * STEP_CYCLES + SYNC_CYCLES_MAX,
          f"{end} cycles after rst_n, {end * PERIOD_NS * 1e-6:.3f} ms")
    check("short_during_calibration", all(harness.short[:end]) and not harness.short[end], "")
    check("no_data_during_calibration", not any(harness.valid[:end]) and not any(harness.data[:end]), "")
    check("known_outputs", harness.unknown == 0, f"{harness.unknown} unknown reads")

    first_low = harness.clear.index(0) if 0 in harness.clear else None
    check("clear_after_reset", harness.clear[0] == 1 and first_low == CLEAR_START, f"clear low from cycle {first_low}")
    check("no_clear_during_calibration", not harness.clear_pulses(start=1)
          or harness.clear_pulses(start=1)[0][0] >= end, "")

    # steps, one trim code each
    groups = []
    for n in range(end):
        if groups and groups[-1][0] == harness.trim[n]:
            groups[-1][1].append(harness.codes[n])
        else:
            groups.append((harness.trim[n], [harness.codes[n]]))
    trials = [code for code, _ in groups]
    lengths = [len(codes) for _, codes in groups]
    final = harness.trim[end]
    check("trim_starts_at_64", trials[:1] == [TRIM_START], f"trials {trials}")
    check("seven_steps", len(groups) == STEPS, f"lengths {lengths}")
    check("step_length", len(groups) == STEPS and all(n == STEP_CYCLES for n in lengths[1:])
          and STEP_CYCLES <= lengths[0] <= STEP_CYCLES + SYNC_CYCLES_MAX, f"lengths {lengths}")

    # decisions against the sinc2 of the codes that each step saw
    code, mask, expected = TRIM_START, 1 << (STEPS - 1), [TRIM_START]
    for _, codes in groups[:STEPS]:
        code = next_code(code, mask, window_result(codes) > 0)
        mask >>= 1
        expected.append(code)
    check("search_follows_sinc2", trials + [final] == expected, f"trials {trials} final {final}, reference {expected}")

    if offset_v is None:
        return final

    # decisions against the model's own offset
    model = offsets()
    residual_lsb = lambda code: (offset_v + (code - TRIM_START) * model.lsb_v) / model.lsb_v
    finals = sorted(possible_finals(residual_lsb))
    check("final_code", final in finals, f"final {final}, possible {finals}")

    residual_v = model_mean_fs(harness.params, final) * FS_V
    check("residual", abs(residual_v) <= RESIDUAL_MAX_V,
          f"offset {offset_v * 1e3:+.4f} mV, code {final}, residual {residual_v * 1e3:+.4f} mV")
    return final


def harness_for(dut, offset_v):
    return Harness(dut, offsets().params(offset_v))


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

LSB = LSB_NOMINAL_V
CASES_MV = {
    "plus_19mv5":    19.5,
    "minus_19mv5":   -19.5,
    "plus_0mv16":    0.16,
    "minus_0mv16":   -0.16,
    "plus_half":     0.5 * LSB * 1e3,
    "minus_half":    -0.5 * LSB * 1e3,
    "plus_31_half":  31.5 * LSB * 1e3,
    "minus_40_half": -40.5 * LSB * 1e3,
    "tie_at_64":     0.0,
    "tie_at_80":     -16 * LSB * 1e3,
}


@cocotb.test()
@cocotb.parametrize(case=list(CASES_MV))
async def offset(dut, case):
    check = Checks(dut, f"offset_{case}")
    offset_v = CASES_MV[case] * 1e-3
    dut._log.info("offset factor %.4f, trim step %.2f uV", offsets().factor, offsets().lsb_v * 1e6)
    await calibrate(dut, check, harness_for(dut, offset_v), offset_v)
    check.close()


@cocotb.test()
async def shorted_pins(dut):
    """Pins at +0.5 FS during calibration, which short must keep off the loop."""
    check = Checks(dut, "shorted_pins")
    offset_v = 7.3e-3
    harness = harness_for(dut, offset_v)
    harness.pin = lambda n: 0.5
    await calibrate(dut, check, harness, offset_v)
    check.close()


@cocotb.test()
async def overload(dut):
    """1.0 FS drives the loop past its MSA, and a step back to 0.5 FS must recover."""
    check = Checks(dut, "overload")
    harness = harness_for(dut, 0.0)
    await calibrate(dut, check, harness)
    end = harness.cal_end()
    harness.model_clears_at_end = harness.model_clears
    step_up = len(harness.codes)
    step_down = step_up + 4 * STEP_CYCLES
    harness.pin = lambda n: 1.0 if n < step_down else 0.5
    await harness.run(4 * STEP_CYCLES + 8 * STEP_CYCLES)

    pulses = harness.clear_pulses(start=end)
    over = [p for p in pulses if step_up <= p[0] < step_down]
    after = [p for p in pulses if p[0] >= step_down]
    check("clear_at_overload", len(over) >= 1, f"{len(over)} pulses at 1.0 FS")
    check("clear_pulse_length", all(length == CLEAR_CYCLES for _, length in pulses), f"{pulses[:4]}")
    check("model_cleared", harness.model_clears > harness.model_clears_at_end, f"{harness.model_clears} cycles")
    settled = step_down + 2 * STEP_CYCLES
    check("no_clear_once_settled", not [p for p in after if p[0] >= settled], f"{len(after)} pulses after the step")

    strobes = [n for n in range(settled, len(harness.valid)) if harness.valid[n]]
    values = np.array([harness.data[n] for n in strobes], dtype=float) / DATA_FULL_SCALE
    mean = float(values.mean()) if values.size else float("nan")
    check("recovers_to_half_scale", values.size >= 8 and abs(mean - 0.5) < 0.01,
          f"{values.size} outputs, mean {mean:.5f} FS")
    check.close()


@cocotb.test()
async def msa(dut):
    """DC and a sine at 0.85 FS, just inside the MSA, must never be cleared."""
    check = Checks(dut, "msa")
    harness = harness_for(dut, 0.0)
    await calibrate(dut, check, harness)
    end = harness.cal_end()
    start = len(harness.codes)
    sine_from = start + 8 * STEP_CYCLES
    tone = 13 / 4096
    harness.pin = lambda n: 0.85 if n < sine_from else 0.85 * np.sin(2 * np.pi * tone * (n - sine_from))
    await harness.run(16 * STEP_CYCLES)

    pulses = harness.clear_pulses(start=end)
    check("no_false_clear", not pulses, f"{len(pulses)} pulses")
    strobes = [n for n in range(start + STEP_CYCLES, sine_from) if harness.valid[n]]
    values = np.array([harness.data[n] for n in strobes], dtype=float) / DATA_FULL_SCALE
    mean = float(values.mean()) if values.size else float("nan")
    check("converts_at_msa", values.size >= 8 and abs(mean - 0.85) < 0.01, f"mean {mean:.5f} FS")
    check.close()


@cocotb.test()
async def data_output(dut):
    """Decimated sinc2 output against the same filter applied to the codes that the logic saw."""
    check = Checks(dut, "data_output")
    offset_v = 4.1e-3
    harness = harness_for(dut, offset_v)
    harness.pin = lambda n: 0.25
    await calibrate(dut, check, harness)
    end = harness.cal_end()
    await harness.run(12 * DECIMATION)

    strobes = [n for n in range(end, len(harness.valid)) if harness.valid[n]]
    spacing = sorted(set(np.diff(strobes).tolist()))
    check("first_valid", strobes[:1] == [end + 2 * DECIMATION], f"first at {strobes[0] - end if strobes else None}")
    check("valid_spacing", spacing == [DECIMATION], f"spacing {spacing}")
    check("valid_one_cycle", all(not harness.valid[n + 1] for n in strobes if n + 1 < len(harness.valid)), "")
    mismatches = [(n, harness.data[n], sinc2_data(harness.codes[:n])) for n in strobes
                  if harness.data[n] != sinc2_data(harness.codes[:n])]
    check("data_is_sinc2", strobes and not mismatches, f"{len(strobes)} outputs, mismatches {mismatches[:3]}")
    changes = [n for n in range(end + 2 * DECIMATION, len(harness.data)) if harness.data[n] != harness.data[n - 1]]
    check("data_changes_with_valid", all(harness.valid[n] for n in changes), f"{len(changes)} changes")
    check("cal_done_held", all(harness.done[end:]) and not any(harness.short[end:]), "")
    check("trim_held", len(set(harness.trim[end:])) == 1, f"codes {sorted(set(harness.trim[end:]))}")

    values = np.array([harness.data[n] for n in strobes], dtype=float) / DATA_FULL_SCALE
    residual_fs = model_mean_fs(harness.params, harness.trim[end], 0.0)
    mean = float(values.mean()) if values.size else float("nan")
    check("data_level", values.size and abs(mean - 0.25 - residual_fs) < 0.005,
          f"mean {mean:.5f} FS, expected {0.25 + residual_fs:.5f}")
    check.close()
