import numpy as np
import pytest

from measure.common import MeasureError
from model import error, noise, psrr
from model.cancellation_yield import draw_ratios, rejection_of_ratio
from model.bench import closed_loop
from model.readers import nodeset_lines, operating_point
from measure.common import read_vectors


def test_line_transfer_without_cancellation():
    # 1 mS of line current into 9 mS of output admittance and 1 mS of capacitor: 20 dB
    transfer = psrr.line_transfer(1e-3, 9e-3, 1e-3, 0, 0)
    assert psrr.rejection_db(transfer) == pytest.approx(20.0)


def test_cancellation_subtracts():
    # 90 % of the line current removed gives 20 dB more; added, it would give 5.6 dB less
    transfer = psrr.line_transfer(1e-3, 10e-3, 0, 0.9e-3, 0)
    assert psrr.rejection_db(transfer) == pytest.approx(40.0)


def test_cancellation_loads_output():
    transfer = psrr.line_transfer(1e-3, 10e-3, 0, 0, 10e-3)
    assert psrr.rejection_db(transfer) == pytest.approx(26.0206, abs=1e-3)


def test_injector_gain_and_admittance():
    gain = psrr.injector_gain(np.array([16e-3]), np.array([1e-3]))
    assert gain[0] == pytest.approx(1.0)
    assert psrr.cancellation_admittance(gain, 1e-3)[0] == pytest.approx(16e-3)


def test_loop_gain():
    # closed output admittance 11 times the open one with no capacitor: T = 10
    assert psrr.loop_gain(11e-3, 1e-3, 0) == pytest.approx(10.0)


def test_rejection_fails_on_zero():
    with pytest.raises(MeasureError):
        psrr.rejection_db(np.array([0.0]))


def test_corner_of_high_pass_and_low_pass():
    frequency = np.logspace(1, 7, 121)
    high_pass = 1j * frequency / 7e3 / (1 + 1j * frequency / 7e3)
    assert psrr.corner_frequency(frequency, high_pass, 1e6) == pytest.approx(7e3, rel=0.02)
    low_pass = 1 / (1 + 1j * frequency / 2e3)
    assert psrr.corner_frequency(frequency, low_pass, 10) == pytest.approx(2e3, rel=0.02)


def test_corner_ignores_peaking_above_reference():
    # a high-pass at 9 kHz with a lead that doubles the gain near 10 MHz
    frequency = np.logspace(1, 7, 121)
    response = (1j * frequency / 9e3 / (1 + 1j * frequency / 9e3)) * (1 + 1j * frequency / 10e6)
    assert psrr.corner_frequency(frequency, response, 1e6) == pytest.approx(9e3, rel=0.03)


def test_corner_outside_sweep_fails():
    frequency = np.logspace(1, 3, 21)
    with pytest.raises(MeasureError):
        psrr.corner_frequency(frequency, np.ones(21), 1e3)


def test_at_frequency_interpolates_and_bounds():
    frequency = np.array([1e5, 1e6, 1e7])
    assert psrr.at_frequency(frequency, [10.0, 20.0, 30.0], 1e6) == pytest.approx(20.0)
    with pytest.raises(MeasureError):
        psrr.at_frequency(frequency, [10.0, 20.0, 30.0], 2e7)


def test_flat_noise_integrates_over_band():
    frequency = np.logspace(1, 5, 81)
    density = np.full(81, 1e-7)
    assert noise.integrated_noise(frequency, density, 10, 1e5) == pytest.approx(1e-7 * np.sqrt(1e5 - 10), rel=1e-3)


def test_noise_currents_add_as_powers():
    density = noise.output_noise_density([np.array([3e-9]), np.array([4e-9])], np.array([1e-3]))
    assert density[0] == pytest.approx(5e-6)


def test_noise_band_not_covered_fails():
    with pytest.raises(MeasureError):
        noise.integrated_noise(np.logspace(2, 5, 31), np.ones(31), 10, 1e5)


def test_output_error_signs():
    # a positive offset raises vout; a larger divider ratio lowers it
    assert error.output_error(7.5e-3, 0.5) == pytest.approx(1.0)
    assert error.output_error(0.0, 0.505) == pytest.approx(-0.990099, rel=1e-5)


def test_output_error_sigma():
    assert error.output_error_sigma(3e-3, 2e-3, 0.5) == pytest.approx(100 * np.hypot(0.004, 0.004))


def test_sigma_needs_samples():
    with pytest.raises(MeasureError):
        error.sample_sigma([1.0, 2.0])


def test_wrdata_complex_columns(tmp_path):
    path = tmp_path / "loop_line.dat"
    path.write_text(" frequency y_sc y_sc gain\n 1e6 2e-3 -1e-4 0.5\n 2e6 3e-3 -2e-4 0.6\n")
    vectors = read_vectors(str(path))
    assert vectors["scale"][1] == 2e6
    assert vectors["y_sc"][0] == complex(2e-3, -1e-4)
    assert vectors["gain"][1] == 0.6


@pytest.mark.parametrize("text", ["", " frequency y_sc y_sc\n 1e6 2e-3\n", " frequency y\n 1e6 nan\n",
                                  " frequency y\n 1e6 abc\n"])
def test_wrdata_garbled_fails(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_vectors(str(path))


def test_wrdata_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_vectors(str(tmp_path / "none.dat"))


def test_yield_draws_follow_samples():
    samples = np.array([0.98 + 0.01j, 1.0 - 0.01j, 1.02 + 0.0j, 0.99 + 0.02j, 1.01 - 0.02j])
    drawn = draw_ratios(samples, 20000, np.random.default_rng(1))
    assert np.mean(drawn) == pytest.approx(np.mean(samples), abs=2e-3)
    assert np.std(drawn.real) == pytest.approx(np.std(samples.real, ddof=1), rel=0.05)


def test_yield_rejection_of_exact_cancellation():
    # c = 1 removes the whole conductance current, leaving the loop's own share of the line current
    nominal = {"line": 2e-3, "output": 20e-3, "capacitor": 0, "sense_line": 1e-3, "sense_output": -1e-3,
               "conductance": 1e-3}
    assert rejection_of_ratio(np.array([1.0]), nominal)[0] == pytest.approx(-20 * np.log10(1e-3 / 19e-3))


RAW = """Title: op
Date: today
Plotname: Operating Point
Flags: real
No. Variables: 4
No. Points: 1
Variables:
\t0\tv(vout)\tvoltage
\t1\tv(m.xpass1.xm1.msky130_fd_pr__pfet_01v8#body)\tvoltage
\t2\tvsupply#branch\tcurrent
\t3\tv(xffrc.r)\tvoltage
Values:
 0\t1.5004567090e+00
\t1.7e+00
\t-2.1e-02
\t1.4990000000e+00
"""


def test_operating_point_keeps_node_voltages(tmp_path):
    path = tmp_path / "loop_op.raw"
    path.write_text(RAW)
    voltages = operating_point(str(path))
    assert voltages == {"vout": 1.500456709, "xffrc.r": 1.499}
    assert nodeset_lines(voltages) == ".nodeset v(vout)=1.500456709\n.nodeset v(xffrc.r)=1.499\n"


@pytest.mark.parametrize("text", ["", RAW.replace("No. Points: 1", "No. Points: 2"),
                                  RAW.replace("1.4990000000e+00", "nan"), RAW.split("Values:")[0] + "Values:\n 0\t1.5\n"])
def test_operating_point_garbled_fails(tmp_path, text):
    path = tmp_path / "bad.raw"
    path.write_text(text)
    with pytest.raises(MeasureError):
        operating_point(str(path))


def test_operating_point_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        operating_point(str(tmp_path / "none.raw"))


@pytest.mark.parametrize("vout, vinj, fb", [(1.12, 1.12, 0.56), (1.5, 0.0002, 0.75), (1.5, 1.5, 0.765)])
def test_open_loop_block_fails(vout, vinj, fb):
    with pytest.raises(MeasureError):
        closed_loop({"vout_dc": vout, "vinj_dc": vinj, "fb_dc": fb, "vref_dc": 0.75}, "block")


def test_closed_loop_block_passes():
    closed_loop({"vout_dc": 1.5005, "vinj_dc": 1.5005, "fb_dc": 0.7502, "vref_dc": 0.75}, "block")
