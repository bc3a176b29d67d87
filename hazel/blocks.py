# ============================================================================
# blocks.py               Block simulations behind the model parameters
# ============================================================================

import ast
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

    return "\n".join(deck_head(source[0], header, mismatch_seed) + [f".include {netlist}"] + body) + "\n"


def deck_head(title, header, mismatch_seed=None):
    # The first seed option that ngspice reads is the one it draws with, so it goes ahead of
    # the header, and the mismatch switch after it.
    head = [title]
    if mismatch_seed is not None:
        head.append(f".option seed={int(mismatch_seed)}")
    head.append(f".include {header}")
    if mismatch_seed is not None:
        head.append(".param MC_MM_SWITCH=1")
    return head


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


def print_figures(figures):
    # one "name = value" line a figure, the form that signoff reads from a command
    for name, value in figures.items():
        print(f"{name} = {value:.6e}")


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

MIM = re.compile(r"^\s*(X\w+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+w=(\S+)\s+l=(\S+)(.*)$",
                 re.IGNORECASE)
MULTIPLIER = re.compile(r"(?:^|\s)(?:m|mult)\s*=", re.IGNORECASE)


def schematic_units(path):
    """MIM instances of a schematic, name to (top net, bottom net, w, l)"""
    found = {}
    for line in read_text(path).splitlines():
        match = MIM.match(line)
        if match:
            name = match.group(1)
            try:
                w, l = float(match.group(4)), float(match.group(5))
            except ValueError:
                raise BlockError(f"{path}: {name} has a garbled size") from None
            if MULTIPLIER.search(match.group(6).split("$")[0]):
                raise BlockError(f"{path}: {name} has a multiplier, which the mismatch reader does not take")
            found[name.lower()] = (match.group(2).lower(), match.group(3).lower(), w, l)
    return found


def schematic_mims(path):
    return {name: (w, l) for name, (_, _, w, l) in schematic_units(path).items()}


def units_between(path, top, bottom):
    # every unit of one capacitor, by the plates that it joins
    sizes = [(w, l) for t, b, w, l in schematic_units(path).values() if (t, b) == (top, bottom)]
    if not sizes:
        raise BlockError(f"{path}: no MIM unit from {top} to {bottom}")
    return sizes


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


# ----------------------------------------------------------------------------
# Kit MIM mismatch
# ----------------------------------------------------------------------------

MIM_CELL    = "sky130_fd_pr__cap_mim_m3_1"
KIT_INCLUDE = re.compile(r"^\s*\.include\s+[\"']?([^\"'\s]+)[\"']?\s*$", re.IGNORECASE)
ASSIGNMENT  = re.compile(r"(?:^|(?<=[\s,]))([A-Za-z_]\w*)\s*=(?!=)")
CAP_VALUE   = re.compile(r"(?:^|\s)c\s*=\s*(.+)$", re.IGNORECASE)

# A sign-off mismatch sample turns this switch on after the header. The process draw
# stays as the header sets it.
MISMATCH_ON = {"mc_mm_switch": 1.0}

OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
             ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}
FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "abs": abs}


def statements(path):
    # Each statement with its continuation lines, comments dropped
    current = []
    for line in read_text(path).splitlines():
        text = re.split(r";|\s\$", line.strip(), maxsplit=1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if current:
                current.append(text[1:])
            continue
        if current:
            yield " ".join(current)
        current = [text]
    if current:
        yield " ".join(current)


def assignments(text):
    # name = expression pairs, whose expressions may hold spaces
    starts = list(ASSIGNMENT.finditer(text))
    pairs = {}
    for index, match in enumerate(starts):
        end = starts[index + 1].start() if index + 1 < len(starts) else len(text)
        pairs[match.group(1).lower()] = text[match.end():end].strip()
    return pairs


def spice_expression(text, lookup, draw):
    """Value of a kit expression. Names go through lookup, agauss and gauss take draw."""
    source = text.replace("{", "(").replace("}", ")").lower().strip()
    try:
        tree = ast.parse(source, mode="eval")
    except SyntaxError:
        raise BlockError(f"'{text}' is not an expression that the kit reader takes") from None

    def evaluate(node):
        if isinstance(node, ast.Constant) and type(node.value) in (int, float):
            return float(node.value)
        if isinstance(node, ast.Name):
            return lookup(node.id)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](evaluate(node.left), evaluate(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = evaluate(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords:
            name, values = node.func.id, [evaluate(argument) for argument in node.args]
            if name in FUNCTIONS and len(values) == 1:
                return FUNCTIONS[name](values[0])
            if name == "agauss" and len(values) == 3:
                return values[0] + values[1] / values[2] * draw
            if name == "gauss" and len(values) == 3:
                return values[0] * (1 + values[1] / values[2] * draw)
        raise BlockError(f"'{text}' holds a term that the kit reader does not take")

    return evaluate(tree.body)


class Kit:
    """Global parameters and the MIM subcircuit of a sign-off header and the kit files that it includes"""

    def __init__(self, header):
        self.parameters = {}
        self.defaults = None
        self.local = {}
        self.value_text = None
        files = [header]
        for line in read_text(header).splitlines():
            match = KIT_INCLUDE.match(line)
            if match:
                files.append(os.path.join(os.path.dirname(header), match.group(1)))
        for path in files:
            self.read(path)
        if self.defaults is None:
            raise BlockError(f"{header}: no file that it includes defines {MIM_CELL}")
        if self.value_text is None:
            raise BlockError(f"{MIM_CELL} has no capacitor with a value c = ...")

    def read(self, path):
        cell = None
        for text in statements(path):
            fields = text.split()
            keyword = fields[0].lower()
            if keyword == ".subckt":
                cell = fields[1].lower() if len(fields) > 1 else ""
                if cell == MIM_CELL:
                    if self.defaults is not None:
                        raise BlockError(f"{path}: {MIM_CELL} is defined a second time")
                    self.defaults = assignments(" ".join(fields[2:]))
            elif keyword == ".ends":
                cell = None
            elif keyword == ".param" and cell is None:
                self.parameters.update(assignments(text[len(fields[0]):]))
            elif keyword == ".param" and cell == MIM_CELL:
                self.local.update(assignments(text[len(fields[0]):]))
            elif cell == MIM_CELL and keyword.startswith("c"):
                match = CAP_VALUE.search(text)
                if match:
                    self.value_text = match.group(1).strip()

    def value(self, name, seen=()):
        # Global parameters are taken with every random function at its nominal.
        name = name.lower()
        if name in MISMATCH_ON:
            return MISMATCH_ON[name]
        if name not in self.parameters:
            raise BlockError(f"the kit sets no parameter {name}")
        if name in seen:
            raise BlockError(f"the kit's parameter {name} refers to itself")
        return spice_expression(self.parameters[name], lambda other: self.value(other, seen + (name,)), 0.0)

    def mim(self, w, l, draw=0.0):
        """Capacitance of one instance, its local draw at draw standard deviations"""
        given = {name: spice_expression(text, self.value, 0.0) for name, text in self.defaults.items()}
        given.update(w=float(w), l=float(l))
        scope = {}

        def lookup(name):
            if name in given:
                return given[name]
            if name not in scope and name in self.local:
                scope[name] = spice_expression(self.local[name], lookup, draw)
            return scope[name] if name in scope else self.value(name)

        return spice_expression(self.value_text, lookup, draw)

    def sigma(self, w, l):
        """Relative sigma of one instance"""
        nominal, up, down = self.mim(w, l), self.mim(w, l, 1.0), self.mim(w, l, -1.0)
        if not nominal > 0:
            raise BlockError(f"the kit's {MIM_CELL} of {w} x {l} um is not positive")
        if abs(up + down - 2 * nominal) > 1e-9 * nominal:
            raise BlockError(f"the kit's {MIM_CELL} is not linear in its draw")
        return up / nominal - 1

    def parallel_sigma(self, sizes):
        """Relative sigma of units in parallel, each with its own draw"""
        nominal = [self.mim(w, l) for w, l in sizes]
        spread = [c * self.sigma(w, l) for c, (w, l) in zip(nominal, sizes)]
        return math.sqrt(sum(s * s for s in spread)) / sum(nominal)


# ----------------------------------------------------------------------------
# Units of every capacitor that the model draws
# ----------------------------------------------------------------------------

ARRAY_PLATES = {"cs": "cs", "ci": "ci", "ch1": "ch1", "ch2a": "ch2a", "ch2b": "ch2b"}
SUMMER_UNITS = {"cf": "XCf", "cff": "XCff", "cc": "XCc", "cda": "XCda", "cdb": "XCdb",
                "cea": "XCea", "ceb": "XCeb", "cy": "XCy"}


def drawn_units():
    """Unit sizes of each capacitor side of the model, from the schematics"""
    array = os.path.join(CIRCUITS, "caps_int1.spice")
    units = {}
    for side in "pn":
        for name, plate in ARRAY_PLATES.items():
            units[f"{name}_{side}"] = units_between(array, f"{plate}{side}_t", f"{plate}{side}_b")
        units[f"ctrim_{side}"] = pick_mims(os.path.join(CIRCUITS, "trim_dac.spice"),
                                           {"trim": TRIM_MIMS[f"ctrim_{side}"]})["trim"]
        for name, instance in SUMMER_UNITS.items():
            units[f"{name}_{side}"] = pick_mims(os.path.join(CIRCUITS, "summer.spice"),
                                                {"unit": [instance + side]})["unit"]
    return units


# ----------------------------------------------------------------------------
# Mismatch check against the simulator
# ----------------------------------------------------------------------------

CONFIDENCE = 0.999


def mismatch_deck(title, header, sizes, count, seed):
    # count units of each size, every top plate on its own source at vcmi and the bottom
    # plates of one size on one AC source, so a single AC point reads every unit
    lines = deck_head(title, header, seed)
    for name, (w, l) in sizes.items():
        lines.append(f"Vb_{name} b_{name} 0 0.8 ac 1")
        for index in range(count):
            lines.append(f"Vt_{name}_{index} t_{name}_{index} 0 0.45")
            lines.append(f"XC_{name}_{index} t_{name}_{index} b_{name} {MIM_CELL} w={w} l={l}")
    lines += [".control", "ac lin 1 1meg 1meg"]
    for name in sizes:
        for index in range(count):
            lines.append(f"let value = 1e15*imag(vt_{name}_{index}#branch)/(2*pi*1e6)")
            lines.append(f'echo "{name}_{index}_ff = $&value"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def relative_sigma(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(values > 0):
        raise BlockError("relative sigma needs two or more positive values")
    return float(np.std(values, ddof=1) / np.mean(values))


def chi2_cdf(x, dof):
    # regularized lower incomplete gamma P(dof/2, x/2), series below a + 1, continued fraction above
    a, x = dof / 2, x / 2
    if x <= 0:
        return 0.0
    scale = math.exp(-x + a * math.log(x) - math.lgamma(a))
    if x < a + 1:
        term = total = 1 / a
        n = 1
        while abs(term) > 1e-15 * abs(total):
            term *= x / (a + n)
            total += term
            n += 1
        return total * scale
    tiny = 1e-300
    b = x + 1 - a
    c, d = 1 / tiny, 1 / b
    fraction = d
    for n in range(1, 10000):
        step = -n * (n - a)
        b += 2
        d = step * d + b
        d = tiny if abs(d) < tiny else d
        c = b + step / c
        c = tiny if abs(c) < tiny else c
        d = 1 / d
        fraction *= d * c
        if abs(d * c - 1) < 1e-15:
            break
    return 1 - scale * fraction


def chi2_quantile(probability, dof):
    if not 0 < probability < 1 or dof < 1:
        raise BlockError(f"no chi-square quantile at {probability} with {dof} degrees of freedom")
    low, high = 0.0, dof + 20 * math.sqrt(dof) + 50
    for _ in range(200):
        middle = (low + high) / 2
        if chi2_cdf(middle, dof) < probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def sigma_band(count, confidence=CONFIDENCE):
    """Two-sided band of measured over true sigma for count samples of a Gaussian"""
    dof = count - 1
    tail = (1 - confidence) / 2
    return (math.sqrt(chi2_quantile(tail, dof) / dof), math.sqrt(chi2_quantile(1 - tail, dof) / dof))


def mismatch_check(text, sizes, count, kit, confidence=CONFIDENCE):
    """Measured and kit relative sigma of each size, failing outside the chi-square band"""
    low, high = sigma_band(count, confidence)
    figures = {}
    for name, (w, l) in sizes.items():
        values = parse_figures(text, [f"{name}_{index}_ff" for index in range(count)])
        measured = relative_sigma(list(values.values()))
        expected = kit.sigma(w, l)
        figures[f"mim_sigma_{name}_measured"] = measured
        figures[f"mim_sigma_{name}_kit"] = expected
        if not low * expected <= measured <= high * expected:
            raise BlockError(f"{count} units of {w} x {l} um measure a relative sigma of {100 * measured:.4f} %, "
                             f"outside {100 * low * expected:.4f} % to {100 * high * expected:.4f} %, the "
                             f"{100 * confidence:g} % band around the {100 * expected:.4f} % that the model takes")
    figures["mim_sigma_band_low"] = low
    figures["mim_sigma_band_high"] = high
    return figures
