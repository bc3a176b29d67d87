# ============================================================================
# bench_model.py          Model bench, block simulations then SNDR and DR
# ============================================================================

import json
import math
import os
import sys
import time

import model.figures
import model.sweep
from hazel import blocks
from hazel.blocks import BlockError
from hazel.measure import MeasureError
from model.figures import FigureError
from model.loop import CAPACITOR_SEEDS
from model.parameters import DRAWN_SIDES, Parameters, ParameterError

# Named mismatch seeds of the comparator run and the MIM check. The header leaves the kit's
# mismatch off, and a later MC_MM_SWITCH turns it on with the seed given ahead of the header.
SEED_COMPARATOR = 1
SEED_MIM_CHECK  = 1

GAIN_DECK   = os.path.join(blocks.BENCHES, "ota_gain.sp")
CAPS_DECK   = os.path.join(blocks.ROOT, "benches", "caps_transfer.sp")
RAMP_START  = "tsettle" # the gain deck's parameter where its ramp starts
OTA2_SPAN_V = 0.4       # OTA2 output swing that its gain is read over, differential

# MIM check, units of each size
CHECK_UNITS = 200
CHECK_SIZES = {"unit": ("caps_int1.spice", "XU12"), "trim": ("trim_dac.spice", "XCP0")}

# Integrator capacitors as the transfer deck prints them, in fF
CAPS_PRINTED = ("cs", "ci", "ch1", "ch2a", "ch2b")

# SNDR and DR are taken at code 64, where the trim injects nothing, so the trim step bears on
# neither and the design value stands in for it. The calibration bench measures the step of
# every mismatch sample.
TRIM_LSB_DESIGN_V = 20e-3 / 64


class Corner:

    def __init__(self, environ=os.environ):
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.directory = environ["SIGNOFF_DIR"]
            self.header = environ["SIGNOFF_HEADER"]
            self.netlist = environ["SIGNOFF_NETLIST"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp_c = float(environ["SIGNOFF_TEMP"])
        except KeyError as error:
            raise BlockError(f"{error.args[0]} is not set") from None
        except ValueError:
            raise BlockError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
        self.times = {}

    def run(self, template, name, overrides=None, mismatch_seed=None, replacements=None):
        start = time.monotonic()
        deck = blocks.build_deck(template, self.header, self.netlist, overrides, mismatch_seed,
                                 replacements)
        text = blocks.run_ngspice(deck, self.directory, name)
        self.times[name] = time.monotonic() - start
        return text

    def data(self, name, columns):
        return blocks.read_data(self.directory, name, columns)


# ----------------------------------------------------------------------------
# Block simulations
# ----------------------------------------------------------------------------

def amplifiers(corner):
    corner.run(GAIN_DECK, "ota_gain")
    data = corner.data("ota_gain.dat", ["time", "vod1", "vid1", "vod2", "vid2"])
    ramp = data["time"] >= blocks.deck_param(GAIN_DECK, RAMP_START)
    curve, clip = blocks.gain_curve(data["vod1"][ramp], data["vid1"][ramp])
    curve2, _ = blocks.gain_curve(data["vod2"][ramp], data["vid2"][ramp], span=OTA2_SPAN_V)

    # The gain deck's feedback goes to OTA1's inn as CI goes to s1p, so the summing-node
    # difference s1p - s1n at zero output is minus the gate difference there. It carries
    # the ramp's own input of some tens of microvolts.
    offset = -blocks.offset_at_zero(data["vod1"][ramp], data["vid1"][ramp])
    return {
        "ota1_gain_curve": [list(point) for point in curve],
        "ota1_clip_v":     clip,
        "ota2_gain":       blocks.lowest_gain(curve2, OTA2_SPAN_V),
        "ota1_offset_v":   offset,
    }, {
        "ota1_gain_min_db":  20 * math.log10(blocks.lowest_gain(curve, blocks.CURVE_SPAN_V)),
        "ota1_gain_mid_db":  20 * math.log10(blocks.gain_at(curve, 0.0)),
        "ota2_gain_min_db":  20 * math.log10(blocks.lowest_gain(curve2, OTA2_SPAN_V)),
    }


def noise(corner):
    text = corner.run(os.path.join(blocks.BENCHES, "ota_noise.sp"), "ota_noise")
    gate = blocks.parse_figures(text, ["ota1_input_cap_p", "ota1_input_cap_n"])

    check = corner.data("resistor_noise.dat", ["frequency", "onoise_spectrum"])
    error = blocks.resistor_error(corner.temp_c, check["onoise_spectrum"])
    if error > blocks.RESISTOR_TOLERANCE:
        raise BlockError(f"two 10 kohm resistors read {100 * error:.2f} % off 4kT x 5 kohm")

    figures = {"noise_check_error": error}
    for amplifier in ("ota1", "ota2"):
        data = corner.data(f"{amplifier}_noise.dat", ["frequency", "onoise_spectrum", "inoise_spectrum"])
        result = blocks.noise_figures(data["frequency"], data["onoise_spectrum"], data["inoise_spectrum"])
        for name, value in result.items():
            figures[f"{amplifier}_{name}"] = value

    # csum holds the input devices and the integrator's wire estimate
    wire = blocks.wire_load(os.path.join(blocks.CIRCUITS, "integrator1.spice"), ["Cws1p", "Cws1n"])
    parameters = {
        "ota1_white_v2":  figures["ota1_white_v2"],
        "ota2_white_v2":  figures["ota2_white_v2"],
        "ota1_flicker_k": figures["ota1_flicker_k_v2"],
        "ota2_flicker_k": figures["ota2_flicker_k_v2"],
        "csum_p":         gate["ota1_input_cap_p"] + wire["Cws1p"],
        "csum_n":         gate["ota1_input_cap_n"] + wire["Cws1n"],
    }
    return parameters, figures


def transfer_capacitors(text):
    # Signed effective capacitances, charge onto the node that each one dumps into less the
    # charge onto the other node, so the model's ratios are the caps_transfer row's.
    wanted = [f"{name}_{side}_ff" for name in CAPS_PRINTED for side in "pn"]
    values = blocks.parse_figures(text, wanted)
    return {name[:-3]: values[name] * 1e-15 for name in wanted}


def capacitors(corner):
    parameters = transfer_capacitors(corner.run(CAPS_DECK, "caps_transfer"))

    # trim units and the summer from their schematics, at the corner's MIM model
    sizes = blocks.pick_mims(os.path.join(blocks.CIRCUITS, "trim_dac.spice"), blocks.TRIM_MIMS)
    sizes.update(blocks.pick_mims(os.path.join(blocks.CIRCUITS, "summer.spice"), blocks.SUMMER_MIMS))
    start = time.monotonic()
    deck = blocks.mim_deck("Hazel-Sigma trim and summer capacitors", corner.header, sizes)
    text = blocks.run_ngspice(deck, corner.directory, "schematic_caps")
    corner.times["schematic_caps"] = time.monotonic() - start
    values = blocks.parse_figures(text, sorted(sizes))
    parameters["ctrim_p"] = values["ctrim_p"]
    parameters["ctrim_n"] = values["ctrim_n"]
    for name in ("cf", "cff", "cc", "cd", "ce", "cy"):
        parameters[name] = 0.5 * (values[f"{name}_p"] + values[f"{name}_n"])
    return parameters


def comparators(corner, mismatch_seed):
    text = corner.run(os.path.join(blocks.ROOT, "benches", "comparator.sp"), "comparator",
                      mismatch_seed=mismatch_seed)
    values = blocks.parse_figures(text, ["threshold_high_mv", "threshold_low_mv"])
    return {"comparator_offset_v": [values["threshold_high_mv"] * 1e-3, values["threshold_low_mv"] * 1e-3]}


def cap_sigma(kit):
    """Relative sigma of each capacitor side that the model draws, from the kit's expression"""
    units = blocks.drawn_units()
    return {name: kit.parallel_sigma(units[name]) for name in DRAWN_SIDES}


def check_sizes():
    sizes = {}
    for name, (circuit, instance) in CHECK_SIZES.items():
        found = blocks.schematic_mims(os.path.join(blocks.CIRCUITS, circuit))
        if instance.lower() not in found:
            raise BlockError(f"{circuit} has no MIM instance {instance}")
        sizes[name] = found[instance.lower()]
    return sizes


def mim_check(corner, kit):
    # The kit's draw on CHECK_UNITS units of each size, against the sigma that the model takes
    sizes = check_sizes()
    start = time.monotonic()
    deck = blocks.mismatch_deck("Hazel-Sigma MIM mismatch check", corner.header, sizes, CHECK_UNITS,
                                SEED_MIM_CHECK)
    text = blocks.run_ngspice(deck, corner.directory, "mim_check")
    corner.times["mim_check"] = time.monotonic() - start
    return blocks.mismatch_check(text, sizes, CHECK_UNITS, kit)


# ----------------------------------------------------------------------------
# Model figures
# ----------------------------------------------------------------------------

def seed_figures(params, seed):
    # A seed that clips at the lowest level of the MSA grid has no DR at the MSA.
    dr = model.figures.dr_db(params, capacitor_seed=seed)
    figures = {"sndr_db": model.figures.sndr_db(params, capacitor_seed=seed), "dr_db": dr}
    msa = model.sweep.sine_msa(params, capacitor_seed=seed)
    if msa is not None:
        figures.update(msa_dbfs=msa, dr_msa_db=dr + msa)
    return figures


def model_figures(params, seeds=CAPACITOR_SEEDS):
    """Figures of every capacitor seed, the worst of each over the seeds, and the seeds without an MSA"""
    per_seed = {seed: seed_figures(params, seed) for seed in seeds}
    figures = {}
    for seed, values in per_seed.items():
        for name, value in values.items():
            figures[f"{name}_seed_{seed}"] = value

    # The MSA figures stand only when every seed has one, because a seed that clips is the worst.
    clipped = [seed for seed, values in per_seed.items() if "msa_dbfs" not in values]
    names = ("sndr_db", "dr_db") if clipped else ("sndr_db", "dr_db", "msa_dbfs", "dr_msa_db")
    for name in names:
        seed, value = model.figures.worst_seed(per_seed, name)
        figures[name] = value
        figures[f"{name}_worst_seed"] = float(seed)
    return figures, clipped


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def summary(parameters):
    # every scalar parameter as a figure, the curve, the comparator pair and the sigmas by their parts
    figures = {name: value for name, value in parameters.items() if isinstance(value, float)}
    figures["ota1_gain_curve_points"] = float(len(parameters["ota1_gain_curve"]))
    figures["comparator_offset_upper_v"] = parameters["comparator_offset_v"][0]
    figures["comparator_offset_lower_v"] = parameters["comparator_offset_v"][1]
    for name, sigma in parameters["cap_sigma"].items():
        figures[f"cap_sigma_{name}"] = sigma
    return figures


def main():
    start = time.monotonic()
    try:
        corner = Corner()
        kit = blocks.Kit(corner.header)
        parameters = {"temp_c": corner.temp_c, "cap_sigma": cap_sigma(kit)}
        figures = mim_check(corner, kit)

        values, extra = amplifiers(corner)
        parameters.update(values)
        figures.update(extra)
        values, extra = noise(corner)
        parameters.update(values)
        figures.update(extra)
        parameters.update(capacitors(corner))
        parameters["trim_lsb_v"] = TRIM_LSB_DESIGN_V
        parameters.update(comparators(corner, SEED_COMPARATOR))
        figures.update(blocks.inband_noise(parameters, parameters["ota1_white_v2"],
                                           parameters["ota1_flicker_k"]))

        path = os.path.join(corner.directory, "parameters.json")
        with open(path, "w") as handle:
            json.dump(parameters, handle, indent=1)
        params = Parameters.from_json(path)

        model_start = time.monotonic()
        values, clipped = model_figures(params)
        figures.update(values)
        figures["seconds_model"] = time.monotonic() - model_start
    except (BlockError, MeasureError, ParameterError, FigureError) as error:
        print(f"hazel.bench_model: {error}", file=sys.stderr)
        return 1

    print("note: OTA noise is an estimate from .noise, because ngspice has no periodic noise analysis")
    print(f"note: comparator thresholds with the kit's mismatch on, seed {SEED_COMPARATOR}")
    print(f"note: MIM check on {CHECK_UNITS} units of each size, seed {SEED_MIM_CHECK}, "
          f"{100 * blocks.CONFIDENCE:g} % chi-square band")
    print("note: trim step at its design value, because code 64 injects nothing")
    print(f"note: sndr_db, dr_db and dr_msa_db are the worst of capacitor seeds "
          f"{' '.join(str(seed) for seed in CAPACITOR_SEEDS)}")
    print("note: dr_db is referred to a 0 dBFS sine, dr_msa_db to the MSA of the same seed")
    if clipped:
        print(f"note: capacitor seeds {' '.join(str(seed) for seed in clipped)} clip at "
              f"{model.sweep.MSA_DBFS[0]:.1f} dBFS, the lowest level of the MSA grid, so no MSA is given")
    print(f"note: parameters in {path}")
    blocks.print_figures(summary(parameters))
    blocks.print_figures({f"seconds_{name}": seconds for name, seconds in corner.times.items()})
    blocks.print_figures(figures)
    print(f"seconds_bench = {time.monotonic() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
