"""Datasheet plots drawn from the benches' own run folders."""

import argparse
import os
import re

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

from measure.common import MeasureError, run
from measure.wave import crossing, read_table

PSRR_CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
STEP_CORNERS = ["tt", "ss_hot", "ff_hot"]
WAKE_CORNERS = ["tt", "ss_hot"]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:cyan", "ff_hot": "tab:orange"}

# binding rows of the specification, frequency in Hz and rejection in dB
PSRR_LIMITS = [(1e6, 24), (1e4, 45)]
WAKE_LIMIT = 3e-6

DRAWN_CORE = {"sense_slice", "injector", "gate_driver"}
MAX_BYTES = 100_000
SIZE = (6.4, 4.0)
DPI = 100


def find(run_folders, bench, corner, name):
    relative = os.path.join("spec", bench, corner, name)
    found = [os.path.join(folder, relative) for folder in run_folders if os.path.isfile(os.path.join(folder, relative))]
    if not found:
        raise MeasureError(f"missing {relative} in {', '.join(run_folders)}")
    if len(found) > 1:
        raise MeasureError(f"{relative} is in more than one run folder: {', '.join(found)}")
    return found[0]


def columns(path, names):
    table = read_table(path)
    for name in names:
        if name not in table:
            raise MeasureError(f"{path}: no column {name}, have {', '.join(table)}")
    return [table[name] for name in names]


def check_frequency(path, frequency, low, high):
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency is not positive and rising")
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise MeasureError(f"{path}: covers {frequency[0]:g} to {frequency[-1]:g} Hz, not {low:g} to {high:g} Hz")


def read_rejection(path):
    frequency, rejection = columns(path, ["frequency", "rejection"])
    check_frequency(path, frequency, 1e2, 1e8)
    return frequency, rejection


def is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read_model(path):
    # two columns, frequency in Hz then rejection in dB, with at most one header line
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip() and not line.lstrip().startswith("#")]
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from error
    if lines and not any(is_number(word) for word in lines[0]):
        lines = lines[1:]
    try:
        data = np.array([[float(word) for word in words] for words in lines])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != 2:
        raise MeasureError(f"{path}: expected two columns and two or more rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: data is not finite")
    check_frequency(path, data[:, 0], 1e3, 1e7)
    return data[:, 0], data[:, 1]


def netlist_source(data_path):
    # signoff heads each subckt of a run's cells.spice with its name, and adds how it was extracted
    path = os.path.join(os.path.dirname(data_path), "cells.spice")
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from error
    cells, extracted = set(), set()
    for index, line in enumerate(lines):
        if not line.lower().startswith(".subckt"):
            continue
        name = line.split()[1]
        heading = lines[index - 1] if index > 0 else ""
        if heading == f"* {name}":
            cells.add(name)
        elif heading.startswith(f"* {name}, extracted"):
            cells.add(name)
            extracted.add(name)
        else:
            raise MeasureError(f"{path}: cannot tell whether {name} is schematic or extracted")
    if not cells:
        raise MeasureError(f"{path}: no cells")
    if not extracted:
        return "schematic"
    if extracted == DRAWN_CORE:
        return "schematic with the drawn core extracted"
    return "schematic with " + ", ".join(sorted(extracted)) + " extracted"


def common_source(paths):
    sources = {netlist_source(path) for path in paths}
    if len(sources) > 1:
        raise MeasureError(f"runs of one plot disagree on the netlist ({'; '.join(sorted(sources))}): {', '.join(paths)}")
    return sources.pop()


def load_psrr(run_folders, with_model):
    curves, models, paths = {}, {}, []
    for corner in PSRR_CORNERS:
        path = find(run_folders, "psrr", corner, "psrr.dat")
        curves[corner] = read_rejection(path)
        paths.append(path)
        if with_model:
            models[corner] = read_model(find(run_folders, "model", corner, "model_psrr.dat"))
    return {"curves": curves, "models": models, "source": common_source(paths)}


def edge(path, time, values, rising=True, after=None):
    level = 0.5 * (np.min(values) + np.max(values))
    try:
        return crossing(time, values, level, rising=rising, after=after)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from error


def load_step(run_folders):
    waves, paths = {}, []
    for corner in STEP_CORNERS:
        path = find(run_folders, "load_step", corner, "load_step.dat")
        time, vout, current = columns(path, ["time", "v(vout)", "i(vload)"])
        rise = edge(path, time, current)
        fall = edge(path, time, current, rising=False, after=rise)
        waves[corner] = (time, vout, current, rise, fall)
        paths.append(path)
    return {"waves": waves, "source": common_source(paths)}


def load_wake(run_folders):
    waves, paths = {}, []
    for corner in WAKE_CORNERS:
        path = find(run_folders, "wake", corner, "wake.dat")
        time, enable, vout, power_good = columns(path, ["time", "v(en)", "v(vout)", "v(pg)"])
        waves[corner] = (time, enable, vout, power_good, edge(path, time, enable))
        paths.append(path)
    return {"waves": waves, "source": common_source(paths)}


def heading(figure, title, source):
    figure.suptitle(f"{title}\n{source}", fontsize=9)


def footnote(figure, commit):
    figure.text(0.01, 0.01, f"ngspice through signoff at commit {commit}", fontsize=6, color="0.4")


def save(figure, path, limit=MAX_BYTES):
    figure.savefig(path, dpi=DPI, metadata={"Software": "plots/plot.py through make plots"})
    plt.close(figure)
    size = os.path.getsize(path)
    if size > limit:
        os.remove(path)
        raise MeasureError(f"{path}: {size} bytes, over the {limit} byte limit")
    return size


def draw_psrr(data, commit, path):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, (frequency, rejection) in data["curves"].items():
        axis.semilogx(frequency, rejection, color=COLOURS[corner], linewidth=1.1, label=corner)
    for corner, (frequency, rejection) in data["models"].items():
        axis.semilogx(frequency, rejection, color=COLOURS[corner], linewidth=1.0, linestyle="--")
    if data["models"]:
        axis.plot([], [], color="0.3", linestyle="--", label="model")

    # limits as a bar an octave either side of their frequency
    for frequency, floor in PSRR_LIMITS:
        axis.plot([frequency / 2, frequency * 2], [floor, floor], color="black", linewidth=3, solid_capstyle="butt")
        axis.annotate(f"min {floor} dB", (frequency / 2, floor + 1.5), fontsize=7)

    axis.axhline(0, color="0.5", linewidth=0.6)
    axis.set_xlim(1e2, 1e8)
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("supply rejection (dB)", fontsize=8)
    heading(figure, "Supply rejection at 10 mA", data["source"])
    axis.tick_params(labelsize=7)
    axis.grid(True, which="major", linewidth=0.4)
    axis.legend(fontsize=7, ncol=2, loc="lower left")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footnote(figure, commit)
    return save(figure, path)


def draw_load_step(data, commit, path):
    figure, axes = plt.subplots(2, 2, sharey="row", figsize=(SIZE[0], 4.6))

    # each edge in a window of its own, so the undershoot and overshoot are not squeezed
    for column, name in enumerate(["0.1 to 20 mA", "20 to 0.1 mA"]):
        for corner, (time, vout, current, *edges) in data["waves"].items():
            shown = (time >= edges[column] - 1.5e-6) & (time <= edges[column] + 4.5e-6)
            axes[0, column].plot(time[shown] * 1e6, vout[shown], color=COLOURS[corner], linewidth=1.0, label=corner)
            axes[1, column].plot(time[shown] * 1e6, current[shown] * 1e3, color=COLOURS[corner], linewidth=1.0)
        axes[0, column].set_title(name, fontsize=8)
        axes[1, column].set_xlabel("time (us)", fontsize=8)
    axes[0, 0].set_ylabel("vout (V)", fontsize=8)
    axes[1, 0].set_ylabel("load (mA)", fontsize=8)
    for axis in axes.flat:
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.4)
    axes[0, 1].legend(fontsize=7, loc="lower right")
    heading(figure, "Load step with 1 us edges", data["source"])
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footnote(figure, commit)
    return save(figure, path)


def draw_wake(data, commit, path):
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(SIZE[0], 5.0))
    for corner, (time, enable, vout, power_good, enabled) in data["waves"].items():
        for axis, values in zip(axes, (enable, vout, power_good)):
            axis.plot(time * 1e6, values, color=COLOURS[corner], linewidth=1.0, label=corner)
        axes[1].axvline((enabled + WAKE_LIMIT) * 1e6, color=COLOURS[corner], linewidth=0.8, linestyle=":")
    axes[1].plot([], [], color="0.3", linewidth=0.8, linestyle=":", label="en + 3 us")
    for axis, label in zip(axes, ("en (V)", "vout (V)", "pg (V)")):
        axis.set_ylabel(label, fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.4)
    axes[1].legend(fontsize=7, loc="lower right")
    axes[-1].set_xlabel("time (us)", fontsize=8)
    heading(figure, "Wake-up from en at 10 mA", data["source"])
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footnote(figure, commit)
    return save(figure, path)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m plots.plot")
    parser.add_argument("runs", nargs="+", help="folders that signoff wrote (build/signoff/moire_rail or a --out folder)")
    parser.add_argument("--run", required=True, help="commit hash of the run, printed in a footnote")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--no-model", action="store_true", help="draw supply rejection without the model's curves")
    options = parser.parse_args(argv[1:])
    if not re.fullmatch(r"[0-9a-f]{7,40}(-dirty)?", options.run):
        raise MeasureError(f"--run {options.run} is not a commit hash")
    for folder in options.runs:
        if not os.path.isdir(os.path.join(folder, "spec")):
            raise MeasureError(f"{folder} is not a signoff run folder (no spec folder)")

    # every file is read before any plot is drawn, so a bad one leaves the old plots in place
    psrr = load_psrr(options.runs, not options.no_model)
    step = load_step(options.runs)
    wake = load_wake(options.runs)

    os.makedirs(options.out, exist_ok=True)
    sizes = {
        "psrr.png": draw_psrr(psrr, options.run, os.path.join(options.out, "psrr.png")),
        "load_step.png": draw_load_step(step, options.run, os.path.join(options.out, "load_step.png")),
        "wake.png": draw_wake(wake, options.run, os.path.join(options.out, "wake.png")),
    }
    for name, size in sizes.items():
        print(f"{os.path.join(options.out, name)}: {size} bytes")


if __name__ == "__main__":
    run(main)
