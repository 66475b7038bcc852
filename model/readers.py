import numpy as np

from measure.common import MeasureError


def vector(vectors, name, path):
    if name not in vectors:
        raise MeasureError(f"{path}: no vector {name}")
    return vectors[name]


def same_frequencies(first, second, what):
    if first.shape != second.shape or not np.allclose(first, second, rtol=1e-9):
        raise MeasureError(f"{what}: sweeps are on different frequencies")
