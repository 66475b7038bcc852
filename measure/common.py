"""Shared by the bench measurements."""

import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def run_path(name):
    # post scripts start in the project root, the deck wrote into its run folder
    if os.path.isabs(name):
        return name
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


def run(main):
    # a figure that cannot be measured must fail the bench, never print a value
    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


def load_columns(path, least_rows=1):
    # a line of names, then rows of numbers, one column a name, every value finite
    try:
        with open(path) as handle:
            names = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if len(names) < 2 or data.shape[0] < least_rows or data.shape[1] != len(names):
        raise MeasureError(f"{path}: expected a header of names and {least_rows} or more rows of its length")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: data is not finite")
    return names, data


def read_vectors(path, least_rows=1):
    # wrdata with wr_singlescale and wr_vecnames: a scale column, then one column for a real
    # vector or two of the same name (real, imaginary) for a complex one
    names, data = load_columns(path, least_rows)
    vectors = {"scale": data[:, 0]}
    index = 1
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            vectors[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            vectors[name] = data[:, index]
            index += 1
    return vectors
