# ============================================================================
# bench_calibration.py    Start-up offset calibration on a mismatch sample
# ============================================================================

import os
import re
import subprocess
import sys

from hazel import post
from hazel.measure import MeasureError
from model import calibration, parameters

DECK         = "benches/offset.sp"
LEVELS       = ("integrator1", "summer")
TRIM_CENTRE  = 64
TRIM_LOW     = 0
TRIM_HIGH    = 127

# R3: the pins stay live while short is asserted, at the two ends of the range that matter
PINS_FS = {"pos": 0.5, "neg": -0.9}

INCLUDE = re.compile(r"^\.include\s+\.\./circuits/(\w+)\.spice\s*$")
PARAM   = re.compile(r"^\.param\s")


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def cases():
    """(name, xin, trim) of every run, one ngspice process for all of them."""
    runs = [(f"offset_{side}", xin, TRIM_CENTRE) for side, xin in PINS_FS.items()]
    runs += [(f"trim_{code}", PINS_FS["pos"], code) for code in (TRIM_LOW, TRIM_HIGH)]
    return runs


def build_deck(text, root, header, netlist, runs):
    """The offset bench's circuit with the configuration's models and cells, and one run a case."""
    lines = text.splitlines()
    body = []
    levels = set()
    for line in lines[1:]:
        if line.strip().lower().startswith(".control"):
            break
        match = INCLUDE.match(line.strip())
        if match:
            # Leaf cells come from the configuration's netlist, levels above from circuits/
            if match.group(1) in LEVELS:
                levels.add(match.group(1))
                body.append(f".include {os.path.join(root, 'circuits', match.group(1) + '.spice')}")
            continue
        body.append(line)
    else:
        raise BenchError(f"{DECK}: no .control section")
    if levels != set(LEVELS):
        raise BenchError(f"{DECK}: includes {sorted(levels)}, expected {sorted(LEVELS)}")
    if not any(PARAM.match(line) and "xin=" in line and "trim=" in line for line in body):
        raise BenchError(f"{DECK}: no .param line with xin and trim")

    control = [".control", "save clk wp wn", "set wr_singlescale", "set wr_vecnames"]
    for name, xin, trim in runs:
        control += [f"alterparam xin={xin}", f"alterparam trim={trim}", "reset", "run",
                    f"wrdata {name}.dat clk wp wn"]
    control += [".endc", "", ".end"]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body, *control]) + "\n"


def simulate(directory, deck):
    path = os.path.join(directory, "calibration.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    log = os.path.join(directory, "calibration.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], cwd=directory, stdout=handle,
                                stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0 or re.search(r"^\s*Error", text, re.MULTILINE):
        raise BenchError(f"ngspice failed on {path}, see {log}")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def measure(directory, vdd):
    bench = post.Bench(directory, vdd)
    offsets = {side: post.offset(bench, f"offset_{side}.dat")["offset_mv"] * 1e-3 for side in PINS_FS}
    d2w = {code: post.offset(bench, f"trim_{code}.dat")["d2w_mv"] * 1e-3 for code in (TRIM_LOW, TRIM_HIGH)}
    trim_lsb = (d2w[TRIM_HIGH] - d2w[TRIM_LOW]) / (TRIM_HIGH - TRIM_LOW) / post.G
    if not trim_lsb > 0:
        raise MeasureError(f"trim step {trim_lsb * 1e6:.1f} uV is not positive")
    return offsets, trim_lsb


def calibrate(offsets, trim_lsb, temp_c):
    """The model's search for each pin setting, its OTA1 offset set to give the measured one."""
    nominal = parameters.ideal(temp_c).replace(trim_lsb_v=trim_lsb)
    factor = parameters.offset_factor(nominal)
    return {side: calibration.search(nominal.replace(ota1_offset_v=offset / factor))
            for side, offset in offsets.items()}


def worst(values):
    return max(values, key=abs)


def figures(offsets, trim_lsb, searches):
    result = {
        "offset_before_mv": worst(offsets.values()) * 1e3,
        "offset_after_mv":  worst(search.residual_v for search in searches.values()) * 1e3,
        "trim_lsb_uv":      trim_lsb * 1e6,
        "code_min":         min(search.code for search in searches.values()),
        "code_max":         max(search.code for search in searches.values()),
    }
    for side, search in searches.items():
        result[f"offset_before_{side}_mv"] = offsets[side] * 1e3
        result[f"offset_after_{side}_mv"] = search.residual_v * 1e3
        result[f"code_{side}"] = search.code
    return result


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main():
    try:
        directory = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as error:
        print(f"bench_calibration: {error.args[0]} is not set", file=sys.stderr)
        return 2
    except ValueError:
        print("bench_calibration: SIGNOFF_VDD or SIGNOFF_TEMP is not a number", file=sys.stderr)
        return 2

    root = os.getcwd()
    try:
        with open(os.path.join(root, DECK)) as handle:
            deck = build_deck(handle.read(), root, header, netlist, cases())
        simulate(directory, deck)
        offsets, trim_lsb = measure(directory, vdd)
    except (BenchError, MeasureError, OSError) as error:
        print(f"bench_calibration: {error}", file=sys.stderr)
        return 1

    searches = calibrate(offsets, trim_lsb, temp_c)
    for side, search in searches.items():
        print(f"trajectory_{side}: {' '.join(str(code) for code in search.trajectory)} -> {search.code}")
    for name, value in figures(offsets, trim_lsb, searches).items():
        print(f"{name} = {value:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
