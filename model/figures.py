# ============================================================================
# figures.py              SNDR, dynamic range and sinc2 means of the model
# ============================================================================

import math

import numpy as np

from model import decimator
from model.loop import F_CLOCK, SEED_CAPACITORS, SEED_NOISE, TRIM_CENTRE, Modulator

# Record
POINTS        = 4096
OSR           = 64
SIGNAL_CYCLES = 5         # prime, 625 Hz, so harmonics 2 to 6 fall in the band
WARM_UP       = 1024
RECORDS       = 8
RECORD_SEEDS  = tuple(SEED_NOISE + 7919 * k for k in range(RECORDS))
DC_BINS       = 2         # bins 0 and 1 carry the window's DC leakage
SIGNAL_SIDE   = 1         # a coherent Hann tone spreads over one bin either side

# DC means, as the transistor benches read them
DC_CYCLES = 300

# Reference NTF, coefficients of z^-k
NTF_NUMERATOR   = (1.0, -3.0, 3.0, -1.0)
NTF_DENOMINATOR = (1.0, -1.6, 0.7)


class FigureError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Inputs and spectra
# ----------------------------------------------------------------------------

def amplitude_fs(dbfs):
    return 10 ** (dbfs / 20)


def sine(dbfs, points=POINTS, cycles=SIGNAL_CYCLES, warm_up=WARM_UP, phase=0.0):
    n = np.arange(-warm_up, points)
    return amplitude_fs(dbfs) * np.sin(2 * np.pi * cycles * n / points + phase)


def band_bins(points=POINTS, osr=OSR):
    return points // (2 * osr)


def power_spectrum(y):
    # One-sided, scaled so that a sine of amplitude a sums to a^2/2 over its bins.
    y = np.asarray(y, dtype=float)
    window = np.hanning(y.size + 1)[:-1]
    spectrum = np.abs(np.fft.rfft(y * window))**2
    spectrum *= 2 / (y.size * np.sum(window**2))
    spectrum[0] /= 2
    return spectrum


def refill(band, bins, neighbours):
    band[bins] = np.mean(band[neighbours])


def split_band(spectrum, signal_bin, points=POINTS, osr=OSR, harmonics=False):
    """Signal power and in-band noise power, with the DC and tone bins refilled from their neighbours.

    With harmonics the bins of every in-band harmonic are refilled too, which leaves the noise alone.
    """
    top = band_bins(points, osr)
    if not (DC_BINS <= signal_bin - SIGNAL_SIDE - 2 and signal_bin + SIGNAL_SIDE + 2 <= top):
        raise FigureError(f"tone bin {signal_bin} leaves no noise bins around it in a band of {top}")
    band = spectrum[:top + 3].copy()
    low, high = signal_bin - SIGNAL_SIDE, signal_bin + SIGNAL_SIDE
    signal = float(np.sum(band[low:high + 1]))
    centres = [signal_bin * k for k in range(1, top // signal_bin + 1)] if harmonics else [signal_bin]
    for centre in centres:
        low, high = centre - SIGNAL_SIDE, centre + SIGNAL_SIDE
        refill(band, slice(low, high + 1), [low - 1, high + 1])
    refill(band, slice(0, DC_BINS), [DC_BINS, DC_BINS + 1])
    return signal, float(np.sum(band[:top + 1]))


# ----------------------------------------------------------------------------
# SNDR and dynamic range
# ----------------------------------------------------------------------------

def sine_records(params, dbfs, seeds=RECORD_SEEDS, ktc=True, points=POINTS, cycles=SIGNAL_CYCLES,
                 harmonics=False, capacitor_seed=SEED_CAPACITORS):
    """Signal and in-band noise power of each record (FS^2), its bitstream and its clipped cycles."""
    results = []
    for seed in seeds:
        # Each record also starts the tone at its own phase, so records differ without noise.
        phase = 2 * np.pi * np.random.default_rng(seed).random()
        x = sine(dbfs, points, cycles, phase=phase)
        modulator = Modulator(params, seed=seed, capacitor_seed=capacitor_seed, ktc=ktc)
        y = modulator.run(x)[-points:]
        signal, noise = split_band(power_spectrum(y), cycles, points, harmonics=harmonics)
        results.append((signal, noise, y, modulator.clipped))
    return results


def ratio_db(records):
    signal = np.mean([record[0] for record in records])
    noise = np.mean([record[1] for record in records])
    return 10 * math.log10(signal / noise)


def sndr_db(params, dbfs=-6.0, seeds=RECORD_SEEDS, ktc=True, capacitor_seed=SEED_CAPACITORS):
    return ratio_db(sine_records(params, dbfs, seeds, ktc, capacitor_seed=capacitor_seed))


def inband_noise(params, dbfs=-60.0, seeds=RECORD_SEEDS, ktc=True, capacitor_seed=SEED_CAPACITORS):
    records = sine_records(params, dbfs, seeds, ktc, capacitor_seed=capacitor_seed)
    return float(np.mean([record[1] for record in records]))


def dr_db(params, seeds=RECORD_SEEDS, ktc=True, capacitor_seed=SEED_CAPACITORS):
    """In-band noise at -60 dBFS against a 0 dBFS sine"""
    return 10 * math.log10(0.5 / inband_noise(params, -60.0, seeds, ktc, capacitor_seed))


def worst_seed(figures, name):
    """Capacitor seed and figure of the lowest name over a mapping of seed to figures"""
    if not figures:
        raise FigureError("no capacitor seed was run")
    seed = min(figures, key=lambda key: figures[key][name])
    return seed, figures[seed][name]


# ----------------------------------------------------------------------------
# Quantization noise through the NTF
# ----------------------------------------------------------------------------

def ntf_power(f, fs=F_CLOCK):
    z = np.exp(-2j * np.pi * np.asarray(f) / fs)
    numerator = sum(a * z**k for k, a in enumerate(NTF_NUMERATOR))
    denominator = sum(b * z**k for k, b in enumerate(NTF_DENOMINATOR))
    return np.abs(numerator / denominator)**2


def sqnr_reference_db(dbfs=-6.0, osr=OSR, step=1.0, fs=F_CLOCK, points=200001):
    # White quantization error of variance step^2/12 over 0 to fs/2, shaped by |NTF|^2
    f = np.linspace(0, fs / (2 * osr), points)
    shaped = np.sum((ntf_power(f[1:], fs) + ntf_power(f[:-1], fs)) / 2 * np.diff(f))
    noise = step**2 / 12 * shaped / (fs / 2)
    return 10 * math.log10(amplitude_fs(dbfs)**2 / 2 / noise)


# ----------------------------------------------------------------------------
# DC means
# ----------------------------------------------------------------------------

def sinc2_dc(params, x_fs, cycles=DC_CYCLES, trim_code=TRIM_CENTRE, seed=SEED_NOISE, ktc=True):
    """Sinc2 mean over the last 256 cycles, decimated by 128, as post.py reads the transistors."""
    modulator = Modulator(params, seed=seed, ktc=ktc)
    y = modulator.run(np.full(cycles, float(x_fs)), trim_code)
    return decimator.sinc2_mean(y[-256:]), modulator
