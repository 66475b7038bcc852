import csv
import subprocess
import sys
from pathlib import Path

CONFIG = "signoff/moire_rail.toml"
CORNER = "tt"

RUNS = [
    ("system", []),
    ("wake", []),
    ("psrr", ["--samples", "0", "--at", "iload=0.01"]),
]

FIGURES = [
    ("system", "function", "output error after pg", "%"),
    ("system", "count", "count against the power-good delay", "clocks"),
    ("wake", "wake_up", "wake-up, en to Vout within 1 %, 10 mA", "us"),
    ("psrr", "psrr_1mhz", "supply rejection at 1 MHz, 10 mA", "dB"),
]


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: no row and value columns")
        for line in reader:
            values[line["row"]] = float(line["value"])
    return values


def figure(values, row, path):
    if row not in values:
        raise ValueError(f"{path}: no value for {row}")
    return values[row]


def main(out="build/demo"):
    values = {}
    for bench, options in RUNS:
        folder = Path(out) / bench
        # a missed row exits 1 too, so the run is judged by the figures it left
        subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--out", str(folder)]
                       + options, check=False)
        path = folder / "spec" / "values.csv"
        if not path.is_file():
            print(f"demo: {bench} left no figures in {path}", file=sys.stderr)
            return 1
        values[bench] = (read_values(path), path)

    print()
    print(f"moire-rail at {CORNER}, schematic with the drawn core extracted")
    try:
        for bench, row, label, unit in FIGURES:
            bench_values, path = values[bench]
            print(f"  {label:45s} {figure(bench_values, row, path):10.4g} {unit}")
    except ValueError as error:
        print(f"demo: {error}", file=sys.stderr)
        return 1
    print("Not a sign-off: single runs at one corner. Only `signoff run` ending SIGNOFF PASS signs off.")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
