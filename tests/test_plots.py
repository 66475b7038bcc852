import os

import matplotlib.pyplot as plt
import numpy as np
import pytest

from measure.common import MeasureError
from plots import plot

# half-decade steps from 100 Hz to 100 MHz, 1 MHz is the ninth point
FREQUENCY = np.logspace(2, 8, 13)
REJECTION = 80.0 - 5.0 * np.arange(13)
TIME = np.linspace(0, 10e-6, 2001)

EXTRACTED = "* gate_driver, extracted by Magic\n.subckt gate_driver vin vss a g ncas\n.ends\n" \
    "* sense_slice, extracted by Magic\n.subckt sense_slice vin g gf vout sx cg so\n.ends\n" \
    "* injector, extracted by Magic\n.subckt injector vin vss vout sn z f vb vbc pbias\n.ends\n" \
    "* bias\n.subckt bias vin vss nbias pbias ncas pcas\n.ends\n"
SCHEMATIC = "* bias\n.subckt bias vin vss nbias pbias ncas pcas\n.ends\n* divider\n.subckt divider vout vss uv fb ov\n.ends\n"


def write_table(path, columns):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" " + "  ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]))
    return str(path)


def write_text(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)
    return str(path)


def test_rejection_read_back_at_its_frequency(tmp_path):
    path = write_table(tmp_path / "psrr.dat", {"frequency": FREQUENCY, "rejection": REJECTION})
    frequency, rejection = plot.read_rejection(path)
    assert rejection[np.isclose(frequency, 1e6)] == pytest.approx([40.0])
    assert rejection[np.isclose(frequency, 1e2)] == pytest.approx([80.0])


def test_swapped_columns_fail(tmp_path):
    path = write_table(tmp_path / "psrr.dat", {"rejection": REJECTION, "frequency": FREQUENCY})
    with pytest.raises(MeasureError, match="psrr.dat"):
        plot.read_rejection(path)


def test_short_sweep_fails(tmp_path):
    path = write_table(tmp_path / "psrr.dat", {"frequency": FREQUENCY[:-2], "rejection": REJECTION[:-2]})
    with pytest.raises(MeasureError, match="covers"):
        plot.read_rejection(path)


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("text", [
    "",
    " frequency  rejection\n",
    " frequency  rejection\n 1e2 80\n 1e5 abc\n 1e8 10\n",
    " frequency  rejection\n 1e2 80\n 1e5 nan\n 1e8 10\n",
    " frequency  gain\n 1e2 80\n 1e8 10\n",
])
def test_garbled_rejection_fails_naming_the_file(tmp_path, text):
    path = write_text(tmp_path / "psrr.dat", text)
    with pytest.raises(MeasureError, match="psrr.dat"):
        plot.read_rejection(path)


@pytest.mark.parametrize("header", ["", "# model\n", "frequency rejection\n"])
def test_model_read_back_at_its_frequency(tmp_path, header):
    rows = "".join(f"{frequency:.6e} {rejection:.3f}\n" for frequency, rejection in zip(FREQUENCY[2:11], REJECTION[2:11]))
    frequency, rejection = plot.read_model(write_text(tmp_path / "model_psrr.dat", header + rows))
    assert rejection[np.isclose(frequency, 1e6)] == pytest.approx([40.0])


@pytest.mark.parametrize("text", [
    "",
    "40 1e6\n35 1e7\n70 1e3\n",
    "70 1e3\n40 1e6\n35 1e7\n",
    "1e3 abc\n1e6 40\n1e7 35\n",
    "1e3 70\n1e6 40 1\n1e7 35\n",
    "1e3 70\n1e6 40\n",
])
def test_garbled_model_fails_naming_the_file(tmp_path, text):
    path = write_text(tmp_path / "model_psrr.dat", text)
    with pytest.raises(MeasureError, match="model_psrr.dat"):
        plot.read_model(path)


def test_missing_file_is_named(tmp_path):
    run = tmp_path / "run"
    write_text(run / "spec" / "psrr" / "tt_iload_0.01" / "psrr.dat", "")
    with pytest.raises(MeasureError, match="spec/psrr/ss_hot/psrr.dat"):
        plot.find([str(run)], "psrr", "ss_hot", "psrr.dat")
    with pytest.raises(MeasureError, match="spec/psrr/tt/psrr.dat"):
        plot.find([str(run)], "psrr", "tt", "psrr.dat")


def test_file_in_two_run_folders_fails(tmp_path):
    for name in ("first", "second"):
        write_text(tmp_path / name / "spec" / "wake" / "tt" / "wake.dat", "")
    with pytest.raises(MeasureError, match="more than one"):
        plot.find([str(tmp_path / "first"), str(tmp_path / "second")], "wake", "tt", "wake.dat")


@pytest.mark.parametrize("cells, source", [
    (EXTRACTED, "schematic with the drawn core extracted"),
    (SCHEMATIC, "schematic"),
    ("* injector, extracted by Magic\n.subckt injector vin vss\n.ends\n" + SCHEMATIC, "schematic with injector extracted"),
])
def test_source_is_read_from_the_run(tmp_path, cells, source):
    write_text(tmp_path / "cells.spice", cells)
    assert plot.netlist_source(str(tmp_path / "psrr.dat")) == source


@pytest.mark.parametrize("cells", ["* the cells\n.subckt bias vin vss\n.ends\n", "* bias\n", None])
def test_unknown_source_fails(tmp_path, cells):
    if cells is not None:
        write_text(tmp_path / "cells.spice", cells)
    with pytest.raises(MeasureError, match="cells.spice"):
        plot.netlist_source(str(tmp_path / "psrr.dat"))


def step_columns(rise, fall):
    load = np.interp(TIME, [0, rise - 0.5e-6, rise + 0.5e-6, fall - 0.5e-6, fall + 0.5e-6, 10e-6],
                     [1e-4, 1e-4, 2e-2, 2e-2, 1e-4, 1e-4])
    return {"time": TIME, "v(vout)": np.full_like(TIME, 1.5), "v(vin)": np.full_like(TIME, 1.85),
            "v(pg)": np.full_like(TIME, 1.85), "i(vload)": load}


def wake_columns(enabled):
    enable = np.where(TIME < enabled, 0.0, 1.8)
    vout = np.where(TIME < enabled, 0.0, 1.5 * (1 - np.exp(-(TIME - enabled) / 0.3e-6)))
    return {"time": TIME, "v(en)": enable, "v(vout)": vout, "v(pg)": np.where(vout > 1.425, 1.85, 0.0)}


def write_run(run, cells=EXTRACTED, model=False):
    for corner in plot.PSRR_CORNERS:
        folder = run / "spec" / "psrr" / corner
        write_table(folder / "psrr.dat", {"frequency": FREQUENCY, "rejection": REJECTION})
        write_text(folder / "cells.spice", cells)
        if model:
            rows = "".join(f"{f:.6e} {r:.3f}\n" for f, r in zip(FREQUENCY[2:11], REJECTION[2:11] + 1))
            write_text(run / "spec" / "model" / corner / "model_psrr.dat", rows)
    for corner in plot.STEP_CORNERS:
        folder = run / "spec" / "load_step" / corner
        write_table(folder / "load_step.dat", step_columns(3e-6, 7e-6))
        write_text(folder / "cells.spice", cells)
    for corner in plot.WAKE_CORNERS:
        folder = run / "spec" / "wake" / corner
        write_table(folder / "wake.dat", wake_columns(0.2e-6))
        write_text(folder / "cells.spice", cells)


def test_step_edges_are_read_in_order(tmp_path):
    write_table(tmp_path / "spec" / "load_step" / "tt" / "load_step.dat", step_columns(2e-6, 6e-6))
    for corner in plot.STEP_CORNERS[1:]:
        write_table(tmp_path / "spec" / "load_step" / corner / "load_step.dat", step_columns(3e-6, 8e-6))
    for corner in plot.STEP_CORNERS:
        write_text(tmp_path / "spec" / "load_step" / corner / "cells.spice", SCHEMATIC)
    waves = plot.load_step([str(tmp_path)])["waves"]
    assert waves["tt"][3:] == pytest.approx((2e-6, 6e-6), rel=1e-3)
    assert waves["ss_hot"][3:] == pytest.approx((3e-6, 8e-6), rel=1e-3)


def test_step_that_never_falls_fails(tmp_path):
    columns = step_columns(3e-6, 7e-6)
    columns["i(vload)"] = np.interp(TIME, [0, 2.5e-6, 3.5e-6, 10e-6], [1e-4, 1e-4, 2e-2, 2e-2])
    path = write_table(tmp_path / "spec" / "load_step" / "tt" / "load_step.dat", columns)
    with pytest.raises(MeasureError, match=str(path)):
        plot.load_step([str(tmp_path)])


def test_wake_without_pg_fails(tmp_path):
    columns = wake_columns(0.2e-6)
    del columns["v(pg)"]
    path = write_table(tmp_path / "spec" / "wake" / "tt" / "wake.dat", columns)
    write_text(tmp_path / "spec" / "wake" / "tt" / "cells.spice", SCHEMATIC)
    with pytest.raises(MeasureError, match="v\\(pg\\)"):
        plot.load_wake([str(tmp_path)])


def test_plots_are_drawn_and_small(tmp_path):
    write_run(tmp_path / "run")
    out = tmp_path / "plots"
    plot.main(["plot", "--run", "0123abcd", "--no-model", "--out", str(out), str(tmp_path / "run")])
    for name in ("psrr.png", "load_step.png", "wake.png"):
        assert 0 < os.path.getsize(out / name) <= plot.MAX_BYTES


def test_missing_model_fails_unless_left_out(tmp_path):
    write_run(tmp_path / "run")
    with pytest.raises(MeasureError, match="model_psrr.dat"):
        plot.main(["plot", "--run", "0123abcd", "--out", str(tmp_path / "plots"), str(tmp_path / "run")])
    assert not (tmp_path / "plots").exists()


def test_model_drawn_when_present(tmp_path):
    write_run(tmp_path / "run", model=True)
    plot.main(["plot", "--run", "0123abcd", "--out", str(tmp_path / "plots"), str(tmp_path / "run")])
    assert os.path.getsize(tmp_path / "plots" / "psrr.png") > 0


def test_runs_on_different_netlists_fail(tmp_path):
    write_run(tmp_path / "run")
    write_text(tmp_path / "run" / "spec" / "psrr" / "ff_hot" / "cells.spice", SCHEMATIC)
    with pytest.raises(MeasureError, match="disagree"):
        plot.main(["plot", "--run", "0123abcd", "--no-model", "--out", str(tmp_path / "plots"), str(tmp_path / "run")])


@pytest.mark.parametrize("commit", ["HEAD", "12345", "0123abcz"])
def test_run_must_be_a_commit(tmp_path, commit):
    write_run(tmp_path / "run")
    with pytest.raises(MeasureError, match="commit"):
        plot.main(["plot", "--run", commit, "--no-model", "--out", str(tmp_path / "plots"), str(tmp_path / "run")])


def test_folder_that_signoff_did_not_write_fails(tmp_path):
    with pytest.raises(MeasureError, match="not a signoff run folder"):
        plot.main(["plot", "--run", "0123abcd", "--no-model", str(tmp_path)])


def test_plot_over_the_size_limit_fails(tmp_path):
    figure, axis = plt.subplots(figsize=plot.SIZE)
    axis.plot(FREQUENCY, REJECTION)
    path = tmp_path / "big.png"
    with pytest.raises(MeasureError, match="over the 100 byte limit"):
        plot.save(figure, str(path), limit=100)
    assert not path.exists()
