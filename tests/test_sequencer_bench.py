import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "sequencer" / "run.py"
RTL = ROOT / "rtl" / "sequencer.sv"
PATCH = ROOT / "tests" / "faults" / "latency_not_subtracted.patch"
SHORT_RUNS = 100

spec = importlib.util.spec_from_file_location("sequencer_run", SCRIPT)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

# (text in rtl/sequencer.sv, replacement)
VARIANTS = {
    "lsb_first": ("frame      <= {frame[6:0], 1'b0};\n            frame_left <= frame_left - 4'd1;\n"
                  "            scan_out   <= frame[7];",
                  "frame      <= {1'b0, frame[7:1]};\n            frame_left <= frame_left - 4'd1;\n"
                  "            scan_out   <= frame[0];"),
    "stale_pg": ("end else if (!en) begin\n            pg_meta     <= 1'b0;",
                 "end else if (1'b0) begin\n            pg_meta     <= 1'b0;"),
    "timeout_at_254": ("count_full = count == 8'd255;", "count_full = count == 8'd254;"),
    "en_from_one_flop": ("en      <= tm_sync;", "en      <= tm_meta;"),
    "scan_out_not_reset": ("frame_left <= 4'd0;\n            scan_out   <= 1'b0;\n        end else if (start) begin",
                           "frame_left <= 4'd0;\n        end else if (start) begin"),
}


def variant(tmp_path, name):
    before, after = VARIANTS[name]
    text = RTL.read_text()
    assert text.count(before) == 1, f"{name}: the RTL no longer holds the text that this variant changes"
    path = tmp_path / f"{name}.sv"
    path.write_text(text.replace(before, after))
    return path


def figures(capsys, tmp_path, rtl=RTL, runs=None):
    arguments = ["--rtl", str(rtl), "--out", str(tmp_path / "out")]
    if runs:
        arguments += ["--runs", str(runs)]
    bench.main(arguments)
    found = re.findall(r"^(\w+) = (\d+)$", capsys.readouterr().out, re.M)
    return {name: int(value) for name, value in found}


# figure lines

def test_figure_reads_the_last_line():
    assert bench.figure("seed 1\nfailures = 7\n", "failures") == 7
    assert bench.figure("failures = 2\nfailures = 13\n", "failures") == 13
    assert bench.figure("failures = 13\nfailures = 2\n", "failures") == 2


def test_figure_missing_fails():
    with pytest.raises(bench.BenchError, match="no failures line"):
        bench.figure("unknown_outputs = 0\n", "failures")
    with pytest.raises(bench.BenchError):
        bench.figure("", "failures")


@pytest.mark.parametrize("line", ["failures = ", "failures = 1.5", "failures = x", "failures = -1", "failures = 3 runs"])
def test_figure_garbled_fails(line):
    with pytest.raises(bench.BenchError, match="garbled"):
        bench.figure(line + "\n", "failures")


# the benches on the design and on known-bad copies

def test_design_passes(capsys, tmp_path):
    assert figures(capsys, tmp_path) == {"failures": 0, "unknown_outputs": 0}


def test_latency_fault_fails_the_bench(capsys, tmp_path):
    patched = tmp_path / "patched"
    (patched / "rtl").mkdir(parents=True)
    (patched / "rtl" / "sequencer.sv").write_text(RTL.read_text())
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(PATCH)], cwd=patched, check=True,
                   capture_output=True)
    result = figures(capsys, tmp_path, patched / "rtl" / "sequencer.sv", SHORT_RUNS)
    assert result["failures"] > 0
    assert result["unknown_outputs"] == 0


@pytest.mark.parametrize("name", ["lsb_first", "stale_pg", "timeout_at_254", "en_from_one_flop"])
def test_wrong_design_fails_the_bench(capsys, tmp_path, name):
    assert figures(capsys, tmp_path, variant(tmp_path, name), SHORT_RUNS)["failures"] > 0


def test_register_without_reset_is_unknown(capsys, tmp_path):
    result = figures(capsys, tmp_path, variant(tmp_path, "scan_out_not_reset"), SHORT_RUNS)
    assert result["unknown_outputs"] > 0
    assert result["failures"] > 0


def test_broken_source_exits_nonzero(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text(RTL.read_text()[: len(RTL.read_text()) // 2])
    done = subprocess.run([sys.executable, str(SCRIPT), "--rtl", str(broken), "--out", str(tmp_path / "out")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert " = " not in done.stdout
