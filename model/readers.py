import numpy as np

from measure.common import MeasureError


def read_wrdata(path):
    # wrdata with wr_singlescale and wr_vecnames: a scale column, then one column for a real
    # vector or two of the same name (real, imaginary) for a complex one
    try:
        with open(path) as handle:
            names = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if len(names) < 2 or data.shape[0] < 1 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: expected a header of names and rows of the same length")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: data is not finite")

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


def vector(vectors, name, path):
    if name not in vectors:
        raise MeasureError(f"{path}: no vector {name}")
    return vectors[name]


def same_frequencies(first, second, what):
    if first.shape != second.shape or not np.allclose(first, second, rtol=1e-9):
        raise MeasureError(f"{what}: sweeps are on different frequencies")
