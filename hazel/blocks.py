# ============================================================================
# blocks.py               Block simulations behind the model parameters
# ============================================================================

import math
import os
import re
import subprocess

import numpy as np

from hazel import measure
from hazel.measure import MeasureError

ROOT      = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES   = os.path.join(ROOT, "benches", "model")
CIRCUITS  = os.path.join(ROOT, "circuits")

# Loop and record constants
FS_HZ     = 512e3
OSR       = 64
FFT_SIZE  = 4096
BOLTZMANN = 1.380649e-23

# Gain curve
CURVE_STEP_V  = 0.05   # bin width of the curve on w
CURVE_SPAN_V  = 0.9    # least coverage either side of zero
DIFF_SPAN     = 2      # samples either side of each central difference
CLIP_FRACTION = 0.01   # gain, against mid-swing, where the output has reached its limit

# Noise
# The kit's flicker slope is not exactly 1/f, so K/f misses the OTA1 density by up to 24 %
# over the fit band at tt.
FLICKER_BAND    = (100.0, 100e3) # fit of S = white + K/f, Hz
FIT_TOLERANCE   = 0.35           # worst relative misfit the noise fit accepts
RESISTOR_OHM    = 5e3            # two 10 kohm in parallel
RESISTOR_TOLERANCE = 0.005       # of the density squared

TRIM_UNITS = 7


class BlockError(MeasureError):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCKT  = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
PARAM   = re.compile(r"^\s*\.param\s", re.IGNORECASE)
VDD     = re.compile(r"^\s*\.param\s+vdd\s*=\s*[-+0-9.eE]+\s*$", re.IGNORECASE)
LIB     = re.compile(r"^\s*\.lib\s", re.IGNORECASE)


def subckt_names(text):
    return {name.lower() for name in SUBCKT.findall(text)}


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise BlockError(f"{path}: {error.strerror}") from None


def expand(path, cells, seen):
    # A file whose subcircuits the netlist holds is dropped, a level above is inlined
    # with its own includes treated the same way.
    lines = []
    for line in read_text(path).splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        target = os.path.normpath(os.path.join(os.path.dirname(path), match.group(1)))
        defined = subckt_names(read_text(target))
        if not defined:
            raise BlockError(f"{target}: no subcircuit")
        if defined <= cells:
            continue
        if defined & cells:
            raise BlockError(f"{target}: only some of {' '.join(sorted(defined))} in the netlist")
        if target not in seen:
            seen.add(target)
            lines.extend(expand(target, cells, seen))
    return lines


def deck_param(path, name):
    # A plain value that the deck's own .param lines give name, such as tsettle = 150.3125u
    pattern = re.compile(rf"(?<![\w.]){re.escape(name)}\s*=\s*(\S+)", re.IGNORECASE)
    found = []
    for line in read_text(path).splitlines():
        if PARAM.match(line):
            found.extend(pattern.findall(line))
    if len(found) != 1:
        raise BlockError(f"{path}: {name} is set {len(found)} times, expected once")
    return spice_value(found[0])


def set_params(lines, overrides):
    left = dict(overrides)
    result = []
    for line in lines:
        if PARAM.match(line):
            for name in list(left):
                pattern = re.compile(rf"(?<![\w.]){re.escape(name)}\s*=\s*[^\s]+", re.IGNORECASE)
                line, count = pattern.subn(f"{name}={left[name]}", line)
                if count:
                    del left[name]
        result.append(line)
    if left:
        raise BlockError(f"no .param line sets {' '.join(sorted(left))}")
    return result


def replace_lines(lines, replacements):
    left = dict(replacements)
    result = []
    for line in lines:
        if line.strip() in left:
            line = left.pop(line.strip())
        result.append(line)
    if left:
        raise BlockError(f"no line '{next(iter(left))}' to replace")
    return result


def build_deck(template, header, netlist, overrides=None, mismatch_seed=None, replacements=None):
    cells = subckt_names(read_text(netlist))
    if not cells:
        raise BlockError(f"{netlist}: no subcircuit")
    source = read_text(template).splitlines()
    if not source or not source[0].strip():
        raise BlockError(f"{template}: no title line")

    body = []
    for line in expand(template, cells, {os.path.normpath(template)})[1:]:
        if LIB.match(line) or VDD.match(line):
            continue
        body.append(line)
    body = set_params(body, overrides or {})
    body = replace_lines(body, replacements or {})

    # The first seed option that ngspice reads is the one it draws with, so it goes ahead of
    # the header, and the mismatch switch after it.
    head = [source[0]]
    if mismatch_seed is not None:
        head.append(f".option seed={int(mismatch_seed)}")
    head.append(f".include {header}")
    if mismatch_seed is not None:
        head.append(".param MC_MM_SWITCH=1")
    head.append(f".include {netlist}")
    return "\n".join(head + body) + "\n"


# ----------------------------------------------------------------------------
# ngspice runs and their figures
# ----------------------------------------------------------------------------

ERROR_LINE = re.compile(r"^\s*error\b", re.IGNORECASE | re.MULTILINE)
NUMBER     = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def run_ngspice(deck, directory, name):
    path = os.path.join(directory, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    log = os.path.join(directory, f"{name}.log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", path], cwd=directory, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    text = read_text(log)
    if status != 0:
        raise BlockError(f"{name}: ngspice exited with {status}, see {log}")
    error = ERROR_LINE.search(text)
    if error:
        line = text[error.start():].splitlines()[0].strip()
        raise BlockError(f"{name}: {line}")
    return text


def parse_figures(text, names):
    figures = {}
    for name in names:
        pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.MULTILINE)
        found = pattern.findall(text)
        if len(found) != 1:
            raise BlockError(f"{name}: printed {len(found)} times, expected once")
        if not re.fullmatch(NUMBER, found[0]):
            raise BlockError(f"{name}: '{found[0]}' is not a number")
        value = float(found[0])
        if not math.isfinite(value):
            raise BlockError(f"{name}: not finite")
        figures[name] = value
    return figures


# ----------------------------------------------------------------------------
# Gain curve
# ----------------------------------------------------------------------------

def gain_curve(vod, vid, step=CURVE_STEP_V, span=CURVE_SPAN_V):
    # Incremental gain of one ramp, binned on the output: a central difference over
    # 2 DIFF_SPAN samples, the median of each bin, the bins sorted by w.
    vod = np.asarray(vod, dtype=float)
    vid = np.asarray(vid, dtype=float)
    if vod.size != vid.size or vod.size < 4 * DIFF_SPAN + 2:
        raise BlockError("gain curve needs equal records of more than a few samples")
    k = DIFF_SPAN
    dout = vod[2 * k:] - vod[:-2 * k]
    din = vid[2 * k:] - vid[:-2 * k]
    w = vod[k:-k]
    rising = dout > 0
    if np.count_nonzero(rising) < 0.5 * dout.size:
        raise BlockError("output does not ramp up over most of the record")
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = dout / din
    keep = rising & (din > 0) & np.isfinite(gain)
    w, gain = w[keep], gain[keep]

    low, high = float(np.min(vod)), float(np.max(vod))
    if low > -span or high < span:
        raise BlockError(f"output covers {low:.3f} V to {high:.3f} V, not +-{span} V")

    edges = np.arange(math.floor(low / step) * step, high + step, step)
    curve = []
    for left, right in zip(edges[:-1], edges[1:]):
        inside = (w >= left) & (w < right)
        if np.count_nonzero(inside) >= 3:
            curve.append((float(np.median(w[inside])), float(np.median(gain[inside]))))
    if not curve:
        raise BlockError("no bin of the gain curve holds three samples")

    mid = gain_at(curve, 0.0)
    if mid <= 0:
        raise BlockError("gain at w = 0 is not positive")

    # The limit is the first w either side of zero where the gain has fallen to
    # CLIP_FRACTION of mid-swing, else the end of the ramp.
    points = np.array(curve)
    upper = points[(points[:, 0] > 0) & (points[:, 1] < CLIP_FRACTION * mid), 0]
    lower = points[(points[:, 0] < 0) & (points[:, 1] < CLIP_FRACTION * mid), 0]
    clip_high = float(upper.min()) if upper.size else high
    clip_low = float(-lower.max()) if lower.size else -low
    clip = min(clip_high, clip_low)
    if clip < span:
        raise BlockError(f"output limit {clip:.3f} V is inside +-{span} V")
    inside = [(w, g) for w, g in curve if abs(w) <= clip]
    return inside, clip


def gain_at(curve, w):
    points = np.array(curve, dtype=float)
    return float(np.interp(w, points[:, 0], points[:, 1]))


def lowest_gain(curve, span):
    values = [g for w, g in curve if abs(w) <= span]
    if not values:
        raise BlockError(f"no gain point within +-{span} V")
    return float(min(values))


def offset_at_zero(vod, vid):
    # Input difference where the output crosses zero, the amplifier's offset with the
    # feedback network as loaded
    vod = np.asarray(vod, dtype=float)
    vid = np.asarray(vid, dtype=float)
    index = np.nonzero((vod[:-1] < 0) & (vod[1:] >= 0))[0]
    if index.size != 1:
        raise BlockError(f"output crosses zero upward {index.size} times, expected once")
    i = int(index[0])
    fraction = -vod[i] / (vod[i + 1] - vod[i])
    return float(vid[i] + fraction * (vid[i + 1] - vid[i]))


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def integrate(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))


def noise_figures(freq, onoise, inoise, band=FLICKER_BAND):
    # onoise and inoise are densities in V/rtHz as ngspice gives them. The fit of
    # S = white + K/f is weighted to relative error over the band. The sampled white
    # variance is the output noise less its 1/f part, over the low-frequency noise gain.
    freq = np.asarray(freq, dtype=float)
    out = np.asarray(onoise, dtype=float) ** 2
    density = np.asarray(inoise, dtype=float) ** 2
    if freq.size < 10 or not np.all(np.diff(freq) > 0):
        raise BlockError("noise record needs ten or more rising frequencies")
    if np.any(density <= 0) or np.any(out <= 0):
        raise BlockError("noise density not positive")
    if freq[0] > band[0] or freq[-1] < 100 * band[1]:
        raise BlockError("noise record does not span the fit band and the amplifier's bandwidth")

    fit = (freq >= band[0]) & (freq <= band[1])
    matrix = np.column_stack([1 / density[fit], 1 / (freq[fit] * density[fit])])
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones(np.count_nonzero(fit)), rcond=None)
    if white <= 0 or flicker < 0:
        raise BlockError(f"noise fit gives white {white:.3g} and K {flicker:.3g}")
    misfit = float(np.max(np.abs((white + flicker / freq[fit]) / density[fit] - 1)))
    if misfit > FIT_TOLERANCE:
        raise BlockError(f"noise fit misses the density by {100 * misfit:.0f} %")

    gain2 = out / density
    low = gain2[fit][:3]
    if np.ptp(low) > 0.01 * np.mean(low):
        raise BlockError("noise gain not flat at the lowest frequencies")
    gain0 = float(np.mean(low))
    thermal_out = out - flicker / freq * gain2
    sampled = integrate(freq, thermal_out) / gain0
    return {
        "white_density_v2hz": float(white),
        "flicker_k_v2":       float(flicker),
        "white_v2":           sampled,
        "noise_bandwidth_hz": sampled / float(white),
        "noise_gain":         math.sqrt(gain0),
        "fit_misfit":         misfit,
    }


def resistor_error(temp_c, onoise, ohms=RESISTOR_OHM):
    expected = 4 * BOLTZMANN * (temp_c + 273.15) * ohms
    onoise = np.atleast_1d(np.asarray(onoise, dtype=float))
    if onoise.size == 0 or not np.all(np.isfinite(onoise)):
        raise BlockError("resistor check has no finite density")
    return float(np.max(np.abs(onoise ** 2 / expected - 1)))


def inband_noise(params, ota1_white_v2, ota1_flicker_k):
    # Input-referred in-band figures of the design review, finding R5. OTA1 noise reaches the
    # input through the factor of finding R4, once a cycle, white noise spreads evenly
    # to fs/2, and 1/f noise counts from the first bin of a 4096-point record to the band edge.
    # kT/C follows the noise budget of the plan, 2 sides x 2kT/Cs x (sum of the sampled
    # capacitors over Cs).
    factor = capacitor_factor(params)
    band = FS_HZ / (2 * OSR)
    cs = 0.5 * (params["cs_p"] + params["cs_n"])
    sampled = 0.5 * (params["ch1_p"] + params["ch1_n"]) + 0.25 * (
        params["ch2a_p"] + params["ch2a_n"] + params["ch2b_p"] + params["ch2b_n"])
    sampled += cs + 0.5 * (params["ctrim_p"] + params["ctrim_n"])
    kt = BOLTZMANN * (params["temp_c"] + 273.15)
    thermal = ota1_white_v2 * factor**2 / OSR
    flicker = ota1_flicker_k * factor**2 * math.log(band / (FS_HZ / FFT_SIZE))
    ktc = 2 * 2 * kt * sampled / cs**2 / OSR
    return {
        "ota1_thermal_inband_v2": thermal,
        "ota1_flicker_inband_v2": flicker,
        "ktc_inband_v2":          ktc,
        "ota1_thermal_over_ktc":  thermal / ktc,
        "ota1_flicker_over_ktc":  flicker / ktc,
        "capacitor_factor":       factor,
    }


def capacitor_factor(params):
    # (Cs + Ch1 + Ch2 + Ctrim)/Cs, the capacitors switched onto the summing node. csum stays
    # on the node in both phases, so it is left out.
    factors = []
    for side in "pn":
        total = sum(params[f"{name}_{side}"] for name in ("cs", "ch1", "ctrim"))
        total += 0.5 * (params[f"ch2a_{side}"] + params[f"ch2b_{side}"])
        factors.append(total / params[f"cs_{side}"])
    return float(np.mean(factors))


# ----------------------------------------------------------------------------
# Schematic capacitors
# ----------------------------------------------------------------------------

MIM = re.compile(r"^\s*(X\w+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+w=(\S+)\s+l=(\S+)",
                 re.IGNORECASE)


def schematic_mims(path):
    found = {}
    for line in read_text(path).splitlines():
        match = MIM.match(line)
        if match:
            try:
                w, l = float(match.group(4)), float(match.group(5))
            except ValueError:
                raise BlockError(f"{path}: {match.group(1)} has a garbled size") from None
            found[match.group(1).lower()] = (w, l)
    return found


def pick_mims(path, wanted):
    # wanted maps a parameter name to the instances that it sums, one side
    found = schematic_mims(path)
    picked = {}
    for name, instances in wanted.items():
        missing = [i for i in instances if i.lower() not in found]
        if missing:
            raise BlockError(f"{path}: no MIM instance {' '.join(missing)}")
        picked[name] = [found[i.lower()] for i in instances]
    return picked


SUMMER_MIMS = {
    "cf_p":  ["XCfp"],  "cf_n":  ["XCfn"],
    "cff_p": ["XCffp"], "cff_n": ["XCffn"],
    "cc_p":  ["XCcp"],  "cc_n":  ["XCcn"],
    "cd_p":  ["XCdap"], "cd_n":  ["XCdan"],
    "ce_p":  ["XCeap"], "ce_n":  ["XCean"],
    "cy_p":  ["XCyp"],  "cy_n":  ["XCyn"],
}
TRIM_MIMS = {
    "ctrim_p": [f"XCP{i}" for i in range(TRIM_UNITS)],
    "ctrim_n": [f"XCN{i}" for i in range(TRIM_UNITS)],
}


def mim_deck(title, header, sizes):
    # Each set of units in parallel between a source at vcmi and one at vcm, with 1 V of AC
    # on the bottom plate of one set at a time
    lines = [title, f".include {header}"]
    names = sorted(sizes)
    for name in names:
        lines.append(f"Vt_{name} t_{name} 0 0.45")
        lines.append(f"Vb_{name} b_{name} 0 0.8 ac 0")
        for index, (w, l) in enumerate(sizes[name]):
            lines.append(f"XC{index}_{name} t_{name} b_{name} sky130_fd_pr__cap_mim_m3_1 w={w} l={l}")
    lines.append(".control")
    lines.append("let omega = 2*pi*1e6")
    for name in names:
        lines.append(f"alter @vb_{name}[acmag] = 1")
        lines.append("ac lin 1 1meg 1meg")
        lines.append(f"let value = mag(vt_{name}#branch)/omega")
        lines.append(f'echo "{name} = $&value"')
        lines.append(f"alter @vb_{name}[acmag] = 0")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}
VALUE  = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumk]?)$", re.IGNORECASE)


def spice_value(text):
    match = VALUE.match(text.strip())
    if not match:
        raise BlockError(f"'{text}' is not a SPICE value")
    return float(match.group(1)) * SUFFIX[match.group(2).lower()]


def wire_load(path, names):
    # Plain capacitors by instance name, for example Cws1p s1p vss 8f
    found = {}
    for line in read_text(path).splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0] in names:
            found[fields[0]] = spice_value(fields[3])
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError(f"{path}: no capacitor {' '.join(missing)}")
    return found


def read_data(directory, name, columns):
    return measure.read_wrdata(os.path.join(directory, name), columns)
