# ============================================================================
# bench_calibration.py    Start-up offset calibration on a mismatch sample
# ============================================================================

import os
import sys

from hazel import blocks, post
from hazel.measure import MeasureError
from model import calibration, parameters

# R3: the pins stay live while short is asserted, at the two ends of the range that matter.
# The trim_step deck runs the offset at both pin settings (cases a and b) and the trim codes
# 0 and 127 (cases c and d) in one transient.
PINS_FS  = {"pos": 0.5, "neg": -0.9}
CASES    = {"pos": "a", "neg": "b"}
SETTINGS = {"short": 1, "xin_a": PINS_FS["pos"], "xin_b": PINS_FS["neg"], "maxstep": "20n"}


# ----------------------------------------------------------------------------
# Deck and figures
# ----------------------------------------------------------------------------

def simulate(directory, header, netlist):
    deck = blocks.build_deck(post.TRIM_DECK, header, netlist, SETTINGS)
    blocks.run_ngspice(deck, directory, "trim_step")


def measure(directory, vdd, schedule=None):
    d2 = post.trim_cases(post.Bench(directory, vdd), schedule)
    offsets = {side: d2[case] / post.G for side, case in CASES.items()}
    trim_lsb = post.trim_lsb(d2)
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

    try:
        simulate(directory, header, netlist)
        offsets, trim_lsb = measure(directory, vdd)
    except (MeasureError, OSError) as error:
        print(f"bench_calibration: {error}", file=sys.stderr)
        return 1

    searches = calibrate(offsets, trim_lsb, temp_c)
    for side, search in searches.items():
        print(f"trajectory_{side}: {' '.join(str(code) for code in search.trajectory)} -> {search.code}")
    blocks.print_figures(figures(offsets, trim_lsb, searches))
    return 0


if __name__ == "__main__":
    sys.exit(main())
