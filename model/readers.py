import numpy as np

from measure.common import MeasureError


def vector(vectors, name, path):
    if name not in vectors:
        raise MeasureError(f"{path}: no vector {name}")
    return vectors[name]


def same_frequencies(first, second, what):
    if first.shape != second.shape or not np.allclose(first, second, rtol=1e-9):
        raise MeasureError(f"{what}: sweeps are on different frequencies")


def operating_point(path):
    # an ngspice ascii raw file of one operating point: its node voltages by name, without the
    # branch currents and the devices' own internal nodes (named with '#')
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        values = [float(lines[values_at + k].split()[-1]) for k in range(count)]
    except (OSError, StopIteration, ValueError, IndexError) as reason:
        raise MeasureError(f"{path}: not an operating point of ngspice ({reason})") from reason
    if points != 1 or not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: expected one point of finite values")
    voltages = {name[2:-1]: value for name, value in zip(names, values)
                if name.startswith("v(") and name.endswith(")") and "#" not in name}
    if not voltages:
        raise MeasureError(f"{path}: no node voltages")
    return voltages


def nodeset_lines(voltages):
    return "".join(f".nodeset v({node})={value:.10g}\n" for node, value in sorted(voltages.items()))
