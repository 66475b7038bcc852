"""Current ratios of the drawn core's block benches, from ngspice wrdata files."""

import argparse
import math

from measure.common import MeasureError, read_vectors, run, run_path


def read_point(path):
    # a header and one row, each vector's value at that point
    vectors = read_vectors(path)
    if len(vectors["scale"]) != 1:
        raise MeasureError(f"{path}: expected a header and one row")
    return {name: values[0] for name, values in vectors.items() if name != "scale"}


def ratio_error(numerator, denominator, scale):
    # error of numerator / (scale * denominator) against 1, in percent, and its phase in degrees
    if scale <= 0:
        raise MeasureError(f"scale {scale} is not positive")
    if denominator == 0 or not all(map(math.isfinite, (abs(numerator), abs(denominator)))):
        raise MeasureError("ratio of a zero or non-finite current")
    ratio = complex(numerator) / (scale * complex(denominator))
    return 100 * abs(ratio - 1), math.degrees(math.atan2(ratio.imag, ratio.real))


def main(argv):
    parser = argparse.ArgumentParser(prog="measure.core")
    parser.add_argument("groups", nargs="+", metavar="FILE NUMERATOR DENOMINATOR SCALE FIGURE")
    args = parser.parse_args(argv[1:])
    if len(args.groups) % 5:
        raise MeasureError("arguments come in groups of file, numerator, denominator, scale and figure")

    for start in range(0, len(args.groups), 5):
        path, numerator, denominator, scale, figure = args.groups[start:start + 5]
        values = read_point(run_path(path))
        for name in (numerator, denominator):
            if name not in values:
                raise MeasureError(f"{path}: no vector {name}")
        try:
            scale = float(scale)
        except ValueError as error:
            raise MeasureError(f"scale {scale!r} is not a number") from error
        error, phase = ratio_error(values[numerator], values[denominator], scale)
        print(f"{figure} = {error:.6g}")
        if isinstance(values[numerator], complex) or isinstance(values[denominator], complex):
            print(f"{figure.removesuffix('_error_pct')}_phase_deg = {phase:.6g}")


if __name__ == "__main__":
    run(main)
