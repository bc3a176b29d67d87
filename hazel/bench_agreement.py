# ============================================================================
# bench_agreement.py      Model sinc2 mean against the transistors
# ============================================================================

import json
import os
import sys
import time

import model.figures
from hazel import bench_model, blocks, post
from hazel.blocks import BlockError
from hazel.measure import MeasureError
from model.figures import FigureError
from model.parameters import Parameters, ParameterError, no_mismatch

XIN        = -0.5
CLEAR_EDGES = 4       # clock edges that the modulator deck holds under clear


def block_parameters(corner):
    # The transistor run has no device noise and no mismatch, so the model gets neither, and
    # the comparators are read with the kit's mismatch off.
    parameters = {"temp_c": corner.temp_c, "cap_sigma": no_mismatch(),
                  "trim_lsb_v": bench_model.TRIM_LSB_DESIGN_V}
    values, _ = bench_model.amplifiers(corner)
    parameters.update(values)
    values, _ = bench_model.noise(corner)
    parameters.update(values)
    for name in ("ota1_white_v2", "ota2_white_v2", "ota1_flicker_k", "ota2_flicker_k"):
        parameters[name] = 0.0
    parameters.update(bench_model.capacitors(corner))
    parameters.update(bench_model.comparators(corner, None))
    return parameters


def main():
    start = time.monotonic()
    try:
        corner = bench_model.Corner()
        parameters = block_parameters(corner)
        path = os.path.join(corner.directory, "parameters.json")
        with open(path, "w") as handle:
            json.dump(parameters, handle, indent=1)
        params = Parameters.from_json(path)

        corner.run(os.path.join(blocks.ROOT, "benches", "modulator.sp"), "modulator", {"xin": XIN})
        transistors = post.modulator(post.Bench(corner.directory, corner.vdd))
        cycles = int(transistors["cycles"]) - CLEAR_EDGES
        model_mean, _ = model.figures.sinc2_dc(params, XIN, cycles=cycles, ktc=False)
    except (BlockError, MeasureError, ParameterError, FigureError) as error:
        print(f"hazel.bench_agreement: {error}", file=sys.stderr)
        return 1

    print(f"note: transistors and model at xin = {XIN}, the model without noise or mismatch, "
          f"parameters in {path}")
    blocks.print_figures({
        "error_fs":            model_mean - transistors["mean_fs"],
        "model_mean_fs":       model_mean,
        "transistor_mean_fs":  transistors["mean_fs"],
        "transistor_error_fs": transistors["error_fs"],
        "model_cycles":        float(cycles),
    })
    blocks.print_figures({f"seconds_{name}": seconds for name, seconds in corner.times.items()})
    print(f"seconds_bench = {time.monotonic() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
