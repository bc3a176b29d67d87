# ============================================================================
# sweep.py                DC and sine sweeps of the model, with the MSA
# ============================================================================

import argparse
import os
import sys

import numpy as np

from model import decimator
from model import figures
from model.loop import SEED_CAPACITORS, SEED_NOISE, Modulator
from model.parameters import ParameterError, load
from model.revision import revision

DC_STEPS      = 50                     # 0.02 FS a step, -1.0 to +1.0 FS
DC_CYCLES     = 4096
SINE_DBFS     = (-100, -90, -80, -70, -60, -50, -40, -30, -20, -10, -8, -6, -5, -4, -3,
                 -2.5, -2, -1.5, -1, -0.5, 0)
MSA_DBFS      = np.round(np.arange(-60, 1) * 0.1, 1)
SWEEP_RECORDS = 4


# ----------------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------------

def dc_sweep(params, cycles=DC_CYCLES, seed=SEED_NOISE):
    rows = []
    for x in np.round(np.arange(-DC_STEPS, DC_STEPS + 1) / DC_STEPS, 2).tolist():
        modulator = Modulator(params, seed=seed)
        y = modulator.run(np.full(cycles, x))
        mean = decimator.sinc2_mean(y[-256:])
        rows.append({"x_fs": x, "mean_fs": mean, "error_fs": mean - x,
                     "w_peak_v": modulator.w_peak, "clipped": modulator.clipped})
    return rows


def sine_sweep(params, levels=SINE_DBFS, records=SWEEP_RECORDS):
    rows = []
    for dbfs in levels:
        results = figures.sine_records(params, dbfs, figures.RECORD_SEEDS[:records])
        rows.append({"dbfs": dbfs, "sndr_db": figures.ratio_db(results),
                     "clipped": sum(result[3] for result in results)})
    return rows


def dc_msa(rows):
    """Largest |x| on the grid below which every DC input, of either sign, stays bounded."""
    msa = 0.0
    for magnitude in sorted({abs(row["x_fs"]) for row in rows}):
        if any(row["clipped"] for row in rows if abs(row["x_fs"]) == magnitude):
            break
        msa = magnitude
    return msa


def sine_msa(params, levels=MSA_DBFS, records=SWEEP_RECORDS, capacitor_seed=SEED_CAPACITORS):
    """Highest level of the rising grid below which no sine record clipped, None if the first did"""
    msa = None
    for dbfs in levels:
        results = figures.sine_records(params, dbfs, figures.RECORD_SEEDS[:records],
                                       capacitor_seed=capacitor_seed)
        if any(result[3] for result in results):
            break
        msa = float(dbfs)
    return msa


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def report(source, dc_rows, sine_rows, msa_dc, msa_sine):
    lines = [f"# Model sweeps of {source}, revision {revision()}, python -m model.sweep {source}",
             f"# DC: {DC_CYCLES} cycles a point, sinc2 mean of the last 256 cycles decimated by 128",
             f"# Sines: {figures.POINTS}-point Hann FFTs, tone bin {figures.SIGNAL_CYCLES}, "
             f"{SWEEP_RECORDS} records averaged, kT/C included",
             "# bounded: OTA1's output never reached ota1_clip_v",
             "",
             f"msa_dc_fs      = {msa_dc:.2f}",
             f"msa_sine_dbfs  = {'none' if msa_sine is None else f'{msa_sine:.1f}'}",
             "",
             f"{'x_fs':>7} {'mean_fs':>10} {'error_fs':>10} {'w_peak_v':>9} {'clipped':>8} {'bounded':>8}"]
    for row in dc_rows:
        lines.append(f"{row['x_fs']:+7.2f} {row['mean_fs']:+10.5f} {row['error_fs']:+10.5f} "
                     f"{row['w_peak_v']:9.4f} {row['clipped']:8d} {'yes' if not row['clipped'] else 'no':>8}")
    lines += ["", f"{'dbfs':>7} {'sndr_db':>8} {'clipped':>8} {'bounded':>8}"]
    for row in sine_rows:
        lines.append(f"{row['dbfs']:+7.1f} {row['sndr_db']:8.2f} {row['clipped']:8d} "
                     f"{'yes' if not row['clipped'] else 'no':>8}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="DC and sine sweeps of the model")
    parser.add_argument("parameters", nargs="?", default="ideal", help="JSON file, or ideal")
    parser.add_argument("--out", default="build/model-sweep")
    args = parser.parse_args(argv)
    try:
        params = load(args.parameters)
    except ParameterError as error:
        print(f"model.sweep: {error}", file=sys.stderr)
        return 1

    dc_rows = dc_sweep(params)
    sine_rows = sine_sweep(params)
    msa_dc = dc_msa(dc_rows)
    msa_sine = sine_msa(params)
    text = report(args.parameters, dc_rows, sine_rows, msa_dc, msa_sine)

    os.makedirs(args.out, exist_ok=True)
    name = os.path.splitext(os.path.basename(args.parameters))[0]
    path = os.path.join(args.out, f"{name}.txt")
    with open(path, "w") as handle:
        handle.write(text)
    print(text, end="")
    print(f"written {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
