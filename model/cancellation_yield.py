import argparse
import glob
import os

import numpy as np

from measure.common import MeasureError, load_columns, run
from model import psrr

LIMIT_DB = 24.0


def read_named(path):
    names, data = load_columns(path)
    return {name: data[:, index] for index, name in enumerate(names)}


def complex_column(table, name, path):
    if f"{name}_real" not in table or f"{name}_imag" not in table:
        raise MeasureError(f"{path}: no column {name}")
    return table[f"{name}_real"][0] + 1j * table[f"{name}_imag"][0]


def draw_ratios(samples, draws, generator):
    """Cancellation ratios drawn from a normal distribution in the complex plane with the mean and
    covariance of the block samples."""
    points = np.column_stack([samples.real, samples.imag])
    if len(points) < 3:
        raise MeasureError("a spread needs three or more samples")
    drawn = generator.multivariate_normal(points.mean(axis=0), np.cov(points, rowvar=False), size=draws)
    return drawn[:, 0] + 1j * drawn[:, 1]


def rejection_of_ratio(ratio, nominal):
    """PSRR at 1 MHz with the cancellation ratio c: Y_c,line = c g_ds, and Y_c,out follows it in
    the nominal proportion y_s,out / y_s,line."""
    cancel_line = ratio * nominal["conductance"]
    cancel_output = cancel_line * nominal["sense_output"] / nominal["sense_line"]
    transfer = psrr.line_transfer(nominal["line"], nominal["output"], nominal["capacitor"],
                                  cancel_line, cancel_output)
    return psrr.rejection_db(transfer)


def corner_yield(folder, draws, seed):
    nominal_path = os.path.join(folder, "model_nominal.dat")
    samples_path = os.path.join(folder, "model_samples.dat")
    table = read_named(nominal_path)
    nominal = {name: complex_column(table, name, nominal_path)
               for name in ("line", "output", "capacitor", "sense_line", "sense_output", "conductance")}
    samples = read_named(samples_path)
    ratios = samples["ratio_real"] + 1j * samples["ratio_imag"]
    rejection = rejection_of_ratio(draw_ratios(ratios, draws, np.random.default_rng(seed)), nominal)
    return {
        "samples": len(ratios),
        "ratio_mean_pct": 100 * abs(ratios.mean()),
        "ratio_sigma_pct": 100 * np.std(np.abs(ratios), ddof=1),
        "yield_pct": 100 * np.mean(rejection >= LIMIT_DB),
        "median_db": np.median(rejection),
        "lowest_db": rejection.min(),
        "percentile_0p1_db": np.percentile(rejection, 0.1),
    }


def main(argv):
    parser = argparse.ArgumentParser(prog="model.cancellation_yield")
    parser.add_argument("--draws", type=int, default=10000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("runs", nargs="+", help="signoff sim --out folders of the model bench")
    args = parser.parse_args(argv[1:])

    print(f"{args.draws} draws a corner, seed {args.seed}")
    print("corner samples ratio_mean_pct ratio_sigma_pct yield_pct median_db percentile_0p1_db lowest_db")
    for run_folder in args.runs:
        corners = sorted(glob.glob(os.path.join(run_folder, "spec", "model", "*", "model_samples.dat")))
        if not corners:
            raise MeasureError(f"{run_folder}: no model run")
        for path in corners:
            folder = os.path.dirname(path)
            figures = corner_yield(folder, args.draws, args.seed)
            print(os.path.basename(folder), figures["samples"],
                  " ".join(f"{figures[name]:.3f}" for name in
                           ("ratio_mean_pct", "ratio_sigma_pct", "yield_pct", "median_db",
                            "percentile_0p1_db", "lowest_db")))


if __name__ == "__main__":
    run(main)
