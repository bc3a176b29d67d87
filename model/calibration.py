# ============================================================================
# calibration.py          Start-up offset search run on the model
# ============================================================================

import dataclasses

import numpy as np

from model import decimator
from model.loop import F_CLOCK, SEED_CAPACITORS, SEED_NOISE, TRIM_CENTRE, Modulator

BITS         = 7
STAGE_CYCLES = 1024
STEP_CYCLES  = 2048
SEARCH_TIME  = BITS * STEP_CYCLES / F_CLOCK   # 28.0 ms


@dataclasses.dataclass(frozen=True)
class Step:
    bit: int
    code: int        # code run during the step, bit under test set
    result: int      # sinc2 output at the end of the step, in LSB of y
    kept: bool


@dataclasses.dataclass(frozen=True)
class Search:
    code: int
    steps: tuple
    offset_before_v: float    # input-referred, trim at code 64
    residual_v: float         # input-referred, at the final code
    cycles: int

    @property
    def trajectory(self):
        return [step.code for step in self.steps]


def sinc2_integer_weights(stage=STAGE_CYCLES):
    # Integer taps of two cascaded boxcars, as the logic accumulates them
    return np.rint(decimator.sinc2_weights(stage) * stage**2).astype(np.int64)


def search(params, seed=SEED_NOISE, capacitor_seed=SEED_CAPACITORS, ktc=True):
    """SAR on the trim code with short asserted, so x = 0 and only the offset and the trim act.

    Each step clears both sinc2 stages at its start and reads them on its last cycle, so the
    2047-cycle window covers the step's cycles 1 to 2047 and never the previous code.
    """
    modulator = Modulator(params, seed=seed, capacitor_seed=capacitor_seed, ktc=ktc)
    weights = sinc2_integer_weights()
    shorted = np.zeros(STEP_CYCLES)
    code = 0
    steps = []
    for bit in reversed(range(BITS)):
        code |= 1 << bit
        y = modulator.run(shorted, code)
        result = int(np.dot(weights, y[-weights.size:].astype(np.int64)))

        # A positive mean says the trim is too high for the offset.
        kept = result <= 0
        steps.append(Step(bit, code, result, kept))
        if not kept:
            code &= ~(1 << bit)

    offset = modulator.offset_input_v()
    return Search(code=code, steps=tuple(steps), offset_before_v=offset,
                  residual_v=offset + (code - TRIM_CENTRE) * params.trim_lsb_v,
                  cycles=BITS * STEP_CYCLES)
