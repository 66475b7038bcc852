import pytest

from measure import core


def write(tmp_path, text):
    path = tmp_path / "point.dat"
    path.write_text(text)
    return path


def test_ac_and_op_columns_are_told_apart(tmp_path):
    path = write(tmp_path, " frequency sense sense slice slice\n 1e6 2e-3 1e-3 4e-3 0\n")
    values = core.read_point(path)
    assert values["sense"] == complex(2e-3, 1e-3)
    assert values["slice"] == complex(4e-3, 0)
    path = write(tmp_path, " x drawn diode\n 0 3e-3 1e-3\n")
    assert core.read_point(path) == {"drawn": 3e-3, "diode": 1e-3}


def test_exact_ratio_reads_zero():
    error, phase = core.ratio_error(16e-3, 1e-3, 16)
    assert error == pytest.approx(0, abs=1e-9)
    assert phase == pytest.approx(0, abs=1e-9)


def test_factor_of_two_either_way():
    assert core.ratio_error(32e-3, 1e-3, 16)[0] == pytest.approx(100)
    assert core.ratio_error(8e-3, 1e-3, 16)[0] == pytest.approx(50)


def test_swapped_sign_reads_two_hundred():
    assert core.ratio_error(-3e-3, 1e-3, 3)[0] == pytest.approx(200)


def test_one_degree_in_quadrature_is_about_one_point_seven_percent():
    turn = complex(0.9998477, 0.0174524)
    error, phase = core.ratio_error(16 * turn, 1, 16)
    assert error == pytest.approx(1.745, abs=0.01)
    assert phase == pytest.approx(1, abs=1e-3)


def test_zero_denominator_and_bad_scale_fail():
    with pytest.raises(core.MeasureError):
        core.ratio_error(1e-3, 0, 16)
    with pytest.raises(core.MeasureError):
        core.ratio_error(1e-3, 1e-3, 0)


def test_missing_garbled_and_short_files_fail(tmp_path):
    with pytest.raises(core.MeasureError):
        core.read_point(tmp_path / "absent.dat")
    with pytest.raises(core.MeasureError):
        core.read_point(write(tmp_path, " x drawn diode\n 0 3e-3 not-a-number\n"))
    with pytest.raises(core.MeasureError):
        core.read_point(write(tmp_path, " x drawn diode\n"))


def test_main_prints_figures_and_refuses_missing_vectors(tmp_path, capsys):
    path = write(tmp_path, " frequency out out in in\n 1e6 16.32 0 1 0\n")
    core.main(["core", str(path), "out", "in", "16", "injector_gain_error_pct"])
    printed = capsys.readouterr().out
    assert "injector_gain_error_pct = 2" in printed
    assert "injector_gain_phase_deg = 0" in printed
    with pytest.raises(core.MeasureError):
        core.main(["core", str(path), "out", "sense", "16", "injector_gain_error_pct"])
    with pytest.raises(core.MeasureError):
        core.main(["core", str(path), "out", "in", "16"])


def test_replica_at_half_the_sense_current(tmp_path, capsys):
    path = write(tmp_path, " v-sweep replica sense\n 0 3.09e-4 6.25e-4\n")
    core.main(["core", str(path), "replica", "sense", "0.5", "replica_ratio_error_pct"])
    printed = capsys.readouterr().out
    assert "replica_ratio_error_pct = 1.12" in printed
    assert "phase" not in printed
    assert core.ratio_error(6.25e-4, 6.25e-4, 0.5)[0] == pytest.approx(100)
    assert core.ratio_error(1.5625e-4, 6.25e-4, 0.5)[0] == pytest.approx(50)
    with pytest.raises(core.MeasureError):
        core.main(["core", str(path), "sense", "replica", "0.5"])
