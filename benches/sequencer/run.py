"""Sequencer bench and reset test in Icarus, printed as signoff figures."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
RTL = ROOT / "rtl" / "sequencer.sv"
DEFAULT_SEED = 1
DEFAULT_RUNS = 400

# name, sources ahead of the RTL, figure
BENCHES = (
    ("sequencer_bench", [HERE / "sequencer_bench.sv", HERE / "sequencer_model.sv"], "failures"),
    ("reset_test", [HERE / "reset_test.sv"], "unknown_outputs"),
)


class BenchError(Exception):
    pass


def figure(text, name):
    """The value of the last "name = N" line, which must be a whole number."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{re.escape(name)}\s*=", line)]
    if not lines:
        raise BenchError(f"no {name} line in the output")
    found = re.fullmatch(rf"{re.escape(name)}\s*=\s*(\d+)", lines[-1])
    if not found:
        raise BenchError(f"garbled figure line {lines[-1]!r}")
    return int(found.group(1))


def simulate(name, sources, out, plusargs):
    image = out / f"{name}.vvp"
    log = out / f"{name}.log"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), *map(str, sources)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode:
        log.write_text(done.stdout + done.stderr)
        raise BenchError(f"iverilog failed on {name}: {(done.stdout + done.stderr).strip()[:2000]}")
    done = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BenchError(f"vvp exited with {done.returncode} on {name}, see {log}")
    return done.stdout


def main(argv):
    parser = argparse.ArgumentParser(prog="benches/sequencer/run.py")
    parser.add_argument("--rtl", type=Path, default=RTL)
    parser.add_argument("--out", type=Path)
    parser.add_argument("--seed", type=int, default=DEFAULT_SEED)
    parser.add_argument("--runs", type=int, default=DEFAULT_RUNS)
    args = parser.parse_args(argv)

    # signoff gives every run its own folder
    out = args.out or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sequencer")
    out.mkdir(parents=True, exist_ok=True)
    plusargs = [f"+seed={args.seed}", f"+runs={args.runs}"]

    figures = []
    for name, sources, figure_name in BENCHES:
        text = simulate(name, [*sources, args.rtl], out, plusargs)
        figures.append((figure_name, figure(text, figure_name)))
        for line in text.splitlines():
            if not line.startswith(figure_name):
                print(f"{name}: {line}")
    for figure_name, value in figures:
        print(f"{figure_name} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BenchError as error:
        print(f"sequencer bench: {error}", file=sys.stderr)
        sys.exit(1)
