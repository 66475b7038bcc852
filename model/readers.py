import numpy as np

from measure.common import MeasureError, load_columns


def read_wrdata(path):
    # wrdata with wr_singlescale and wr_vecnames: a scale column, then one column for a real
    # vector or two of the same name (real, imaginary) for a complex one
    names, data = load_columns(path)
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
