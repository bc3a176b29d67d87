# ============================================================================
# loop.py                 Charge-form modulator loop, one clock cycle a step
# ============================================================================

import math

import numpy as np

from model.parameters import FS

# Loop constants
F_CLOCK     = 512e3     # Hz
THRESHOLD_V = 0.2       # comparator thresholds on v/2
TRIM_CENTRE = 64
TRIM_CODES  = 128
BOLTZMANN   = 1.380649e-23
KELVIN      = 273.15

# Seeds
SEED_CAPACITORS  = 1713
SEED_NOISE       = 2039
CAPACITOR_SEEDS  = (1713, 9632, 17551, 25470, 33389, 41308, 49227, 57146)

# Noise generation
NOISE_BLOCK   = 4096
FLICKER_BLOCK = 65536
CURVE_POINTS  = 2049

# Mismatch draws, in this order, each capacitor on each side, with the summer's
# shared nominal that a ping-pong member takes
DRAWN = (("cs", None), ("ci", None), ("ch1", None), ("ch2a", None), ("ch2b", None), ("ctrim", None),
         ("cf", "cf"), ("cff", "cff"), ("cc", "cc"), ("cda", "cd"), ("cdb", "cd"),
         ("cea", "ce"), ("ceb", "ce"), ("cy", "cy"))


class ModelError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------

def drawn_capacitors(params, seed):
    # A draw is made even at zero sigma to keep the order.
    rng = np.random.default_rng(seed)
    values = {}
    for name, summer in DRAWN:
        sides = []
        for side in ("_p", "_n"):
            nominal = getattr(params, summer) if summer else getattr(params, name + side)
            sigma = params.cap_sigma[name + side]
            sides.append(nominal * (1 + sigma * rng.standard_normal()))
        values[name] = tuple(sides)
    return values


def flicker_block(rng, k, count, fs=F_CLOCK):
    # One-sided S(f) = K/f from fs/count up, none at DC and at fs/2.
    f = np.fft.rfftfreq(count, 1 / fs)
    scale = np.zeros(f.size)
    scale[1:-1] = np.sqrt(k / f[1:-1] * (fs / count) * count**2 / 4)
    spectrum = scale * (rng.standard_normal(f.size) + 1j * rng.standard_normal(f.size))
    return np.fft.irfft(spectrum, count)


class Source:

    def __init__(self, rng, sigma=0.0, flicker_k=0.0):
        self.rng = rng
        self.sigma = sigma
        self.flicker_k = flicker_k
        self.values = []
        self.index = 0
        self.silent = sigma == 0 and flicker_k == 0

    def refill(self):
        count = FLICKER_BLOCK if self.flicker_k else NOISE_BLOCK
        block = self.sigma * self.rng.standard_normal(count)
        if self.flicker_k:
            block += flicker_block(self.rng, self.flicker_k, count)
        self.values = block.tolist()
        self.index = 0

    def next(self):
        if self.silent:
            return 0.0
        if self.index == len(self.values):
            self.refill()
        value = self.values[self.index]
        self.index += 1
        return value


# ----------------------------------------------------------------------------
# OTA1 transfer
# ----------------------------------------------------------------------------

class GainCurve:
    """Input error e(w), the integral of 1/A(w) from w = 0, and A(w)."""

    def __init__(self, curve):
        w = np.array([point[0] for point in curve])
        gain = np.array([point[1] for point in curve])
        self.constant = bool(np.all(gain == gain[0]))
        self.gain0 = float(gain[0])
        self.low = float(w[0])
        self.high = float(w[-1])
        grid = np.linspace(self.low, self.high, CURVE_POINTS)
        inverse = 1 / np.interp(grid, w, gain)
        error = np.concatenate(([0.0], np.cumsum(np.diff(grid) * (inverse[1:] + inverse[:-1]) / 2)))
        error -= np.interp(0.0, grid, error)
        self.step = (self.high - self.low) / (CURVE_POINTS - 1)
        self.inverse = inverse.tolist()
        self.error = error.tolist()

    def lookup(self, w):
        # Past the ends the end gain holds.
        position = (w - self.low) / self.step
        if position <= 0:
            return self.error[0] + (w - self.low) * self.inverse[0], self.inverse[0]
        if position >= CURVE_POINTS - 1:
            return self.error[-1] + (w - self.high) * self.inverse[-1], self.inverse[-1]
        i = int(position)
        fraction = position - i
        error = self.error[i] + fraction * (self.error[i + 1] - self.error[i])
        inverse = self.inverse[i] + fraction * (self.inverse[i + 1] - self.inverse[i])
        return error, inverse

    def gain(self, w):
        return 1 / self.lookup(w)[1]


# ----------------------------------------------------------------------------
# Modulator
# ----------------------------------------------------------------------------

class Modulator:
    """Differential charge-form loop. Voltages in V differential, x and y in FS."""

    def __init__(self, params, seed=SEED_NOISE, capacitor_seed=SEED_CAPACITORS, ktc=True):
        self.params = params
        self.seed = seed
        self.capacitor_seed = capacitor_seed
        self.capacitors = drawn_capacitors(params, capacitor_seed)

        # The loop carries the p/n mean of every capacitor, because each plate
        # moves between levels centred on vcm or vcmi on both sides and the
        # common mode of every branch charge cancels. The ping-pong members stay apart.
        mean = {name: 0.5 * sum(sides) for name, sides in self.capacitors.items()}
        self.cs, self.ci, self.ch1 = mean["cs"], mean["ci"], mean["ch1"]
        self.ch2 = (mean["ch2a"], mean["ch2b"])
        self.ctrim = mean["ctrim"]
        self.csum = params.mean("csum")
        self.cf, self.cff, self.cc, self.cy = mean["cf"], mean["cff"], mean["cc"], mean["cy"]
        self.cd = (mean["cda"], mean["cdb"])
        self.ce = (mean["cea"], mean["ceb"])

        # Summing nodes, phase 1 and phase 2
        self.ct1 = self.ci + self.csum
        self.ct2 = tuple(self.ct1 + self.cs + self.ch1 + ch2 + self.ctrim for ch2 in self.ch2)
        self.ct_summer = tuple(self.cf + self.cff + self.cc + cd + ce + self.cy
                               for cd, ce in zip(self.cd, self.ce))

        self.curve = GainCurve(params.ota1_gain_curve)
        self.clip = params.ota1_clip_v
        self.gain2 = params.ota2_gain
        self.upper = THRESHOLD_V + params.comparator_offset_v[0]
        self.lower = -THRESHOLD_V + params.comparator_offset_v[1]
        self.offset = params.ota1_offset_v

        # Noise, kT/C as charge on each summing node. Counted per side and
        # cycle: two events for every switched capacitor (its sampling and
        # its transfer), so 4kTC differential. CI and csum are never sampled.
        # The OTA noise figures are estimates from .noise, drawn once a cycle
        # and held from phase 2 through the next phase 1.
        kt = BOLTZMANN * (params.temp_c + KELVIN) if ktc else 0.0
        self.ktc = ktc
        # Each source draws from its own stream, so turning one on leaves the others alone.
        streams = [np.random.default_rng(child) for child in np.random.SeedSequence(seed).spawn(4)]
        ktc1 = 4 * kt * (self.cs + self.ch1 + sum(self.ch2) / 2 + self.ctrim)
        ktc2 = 4 * kt * (self.cf + self.cff + self.cc + sum(self.cd) / 2 + sum(self.ce) / 2 + self.cy)
        self.charge1 = Source(streams[0], math.sqrt(ktc1))
        self.charge2 = Source(streams[1], math.sqrt(ktc2))
        self.noise1 = Source(streams[2], math.sqrt(params.ota1_white_v2), params.ota1_flicker_k)
        self.noise2 = Source(streams[3], math.sqrt(params.ota2_white_v2), params.ota2_flicker_k)

        self.cycle = 0
        self.y = 0
        self.vh = 0.0
        self.clear()

    # ------------------------------------------------------------------------

    def clear(self):
        self.w = 0.0
        self.w_previous = 0.0
        self.charge = 0.0
        self.w_peak = 0.0
        self.clipped = 0

    @property
    def w_fs(self):
        return self.w / FS

    @property
    def v_fs(self):
        return 2 * self.vh / FS

    def offset_factor(self):
        # Ct2 - Ct1 over Cs, averaged over the two members of the pair
        return (self.cs + self.ch1 + sum(self.ch2) / 2 + self.ctrim) / self.cs

    def offset_input_v(self):
        return self.offset * self.offset_factor()

    def trim_v(self, code):
        if isinstance(code, bool) or int(code) != code or not 0 <= code < TRIM_CODES:
            raise ModelError(f"trim code {code!r} outside 0 to {TRIM_CODES - 1}")
        return (code - TRIM_CENTRE) * self.params.trim_lsb_v

    def step(self, x_fs, trim_code=TRIM_CENTRE):
        return self.advance(x_fs * FS, self.trim_v(trim_code))

    def run(self, x, trim_code=TRIM_CENTRE):
        trim = self.trim_v(trim_code)
        x = np.asarray(x, dtype=float) * FS
        return np.array([self.advance(value, trim) for value in x.tolist()], dtype=int)

    # ------------------------------------------------------------------------

    def advance(self, x, trim):
        # The member that sampled in the previous cycle gives its charge now.
        member = self.cycle & 1 ^ 1
        w, w_previous = self.w, self.w_previous

        # Phase 1, OTA2 sums v[n]/2
        charge = (self.cff * x + self.cc * w - self.cd[member] * w_previous
                  + self.ce[member] * self.vh - self.cy * self.y * FS + self.charge2.next())
        ct = self.ct_summer[member]
        vh = (charge + ct * self.noise2.next()) / (self.cf + ct / self.gain2)

        # Comparators at the end of phase 1
        y = 1 if vh > self.upper else (-1 if vh < self.lower else 0)

        # Phase 2, OTA1 takes Cs, the holds and the trim
        offset = self.offset + self.noise1.next()
        ct = self.ct2[member]
        total = (self.charge + self.cs * (y * FS - x - trim) - self.ch1 * w
                 + self.ch2[member] * w_previous + self.charge1.next())
        target = ct * offset - total
        if self.curve.constant:
            w_next = target / (self.ci + ct / self.curve.gain0)
            error = w_next / self.curve.gain0
        else:
            w_next = target / (self.ci + ct * self.curve.lookup(w)[1])
            for _ in range(2):
                error, inverse = self.curve.lookup(w_next)
                w_next -= (self.ci * w_next + ct * error - target) / (self.ci + ct * inverse)
            error = self.curve.lookup(w_next)[0]
        summing = offset - error

        # Past its limit OTA1's output stops and the summing node keeps the charge.
        if abs(w_next) > self.clip:
            w_next = math.copysign(self.clip, w_next)
            summing = (total + self.ci * w_next) / ct
            self.clipped += 1

        # Phase 1 of the next cycle keeps CI and csum on the node
        self.charge = self.ct1 * summing - self.ci * w_next
        self.w_previous, self.w = w, w_next
        self.w_peak = max(self.w_peak, abs(w_next))
        self.vh, self.y = vh, y
        self.cycle += 1
        return y
