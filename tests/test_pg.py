import numpy as np
import pytest

from measure import pg
from measure.common import MeasureError
from measure.wave import read_table
from tests.test_wave import restart_table, write_table

TIME = np.linspace(0, 6e-6, 12001)
SUPPLY = 1.85


def wake_table(tmp_path, vout=None, power_good=None, enable_at=0.5e-6):
    enable = np.where(TIME < enable_at, 0.0, 1.8)
    if vout is None:
        vout = np.where(TIME < enable_at, 0.0, 1.5 * (1 - np.exp(-(TIME - enable_at) / 0.2e-6)))
    if power_good is None:
        power_good = np.where(TIME > 2e-6, SUPPLY, 0.0)
    columns = {"time": TIME, "v(en)": enable, "v(vin)": np.full_like(TIME, SUPPLY), "v(vout)": vout, "v(pg)": power_good}
    return write_table(tmp_path / "wake.dat", columns)


def high_between(*spans):
    level = np.zeros_like(TIME)
    for start, stop in spans:
        level[(TIME >= start) & (TIME < stop)] = SUPPLY
    return level


def test_clean_wake_up(tmp_path):
    figures = pg.wake_loads(wake_table(tmp_path))
    assert figures["pg_rising_edges"] == 1
    assert figures["pg_outside_ns"] == 0
    assert figures["vout_peak_v"] == pytest.approx(1.5, abs=1e-3)


def test_pg_that_rises_twice(tmp_path):
    power_good = high_between((1.0e-6, 1.2e-6), (2.0e-6, 6.1e-6))
    assert pg.wake_loads(wake_table(tmp_path, power_good=power_good))["pg_rising_edges"] == 2


def test_overshoot_under_a_high_pg(tmp_path):
    # vout above 1.575 V from 1.0 to 1.1 us while pg is high from 0.95 us
    vout = np.where(TIME < 0.5e-6, 0.0, 1.5)
    vout = np.where((TIME >= 1.0e-6) & (TIME < 1.1e-6), 1.62, vout)
    power_good = high_between((0.95e-6, 6.1e-6))
    figures = pg.wake_loads(wake_table(tmp_path, vout, power_good))
    assert figures["pg_outside_ns"] == pytest.approx(100, abs=1)
    assert figures["vout_peak_v"] == pytest.approx(1.62, abs=1e-3)
    assert figures["pg_rising_edges"] == 1


def test_peak_before_en_is_left_out(tmp_path):
    vout = np.where(TIME < 0.5e-6, 1.7, 1.52)
    vout = np.where(TIME < 0.1e-6, 0.0, vout)
    assert pg.wake_loads(wake_table(tmp_path, vout))["vout_peak_v"] == pytest.approx(1.52, abs=1e-3)


@pytest.mark.parametrize("level, edges", [(0.6 * SUPPLY, 2), (0.4 * SUPPLY, 1)])
def test_pg_edges_are_read_at_half_of_vin(tmp_path, level, edges):
    power_good = high_between((2.0e-6, 6.1e-6))
    power_good[(TIME >= 1.0e-6) & (TIME < 1.2e-6)] = level
    assert pg.wake_loads(wake_table(tmp_path, power_good=power_good))["pg_rising_edges"] == edges


def test_pg_high_before_en_fails(tmp_path):
    with pytest.raises(MeasureError):
        pg.wake_loads(wake_table(tmp_path, power_good=high_between((0.2e-6, 6.1e-6))))


@pytest.mark.parametrize("name", ["v(pg)", "v(vin)", "v(en)"])
def test_wake_without_a_column_fails(tmp_path, name):
    table = pg.read_table(wake_table(tmp_path))
    del table[name]
    with pytest.raises(MeasureError):
        pg.wake_loads(write_table(tmp_path / "short.dat", table))


def test_garbled_table_fails(tmp_path):
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(en) v(vin) v(vout) v(pg)\n0 0 1.85 0 0\n1e-9 0 1.85 nan 0\n")
    with pytest.raises(MeasureError):
        pg.wake_loads(garbled)


def fall_table(tmp_path, power_good):
    # vout at 1.5 V, falls at 0.1 V/us from 3 us and crosses 1.425 V at 3.75 us
    vout = np.where(TIME < 1e-6, 1.5 * TIME / 1e-6, 1.5)
    vout = np.where(TIME > 3e-6, 1.5 - 0.1e6 * (TIME - 3e-6), vout)
    columns = {"time": TIME, "v(vin)": np.full_like(TIME, SUPPLY), "v(vout)": vout, "v(pg)": power_good}
    return write_table(tmp_path / "fall.dat", columns)


@pytest.mark.parametrize("fall, delay", [(3.90e-6, 150), (3.70e-6, -50)])
def test_pg_fall_delay_keeps_its_sign(tmp_path, fall, delay):
    path = fall_table(tmp_path, high_between((1.5e-6, fall)))
    assert pg.pg_fall_delay(path)["pg_fall_delay_ns"] == pytest.approx(delay, abs=1)


def test_pg_that_never_falls_fails(tmp_path):
    with pytest.raises(MeasureError):
        pg.pg_fall_delay(fall_table(tmp_path, high_between((1.5e-6, 6.1e-6))))


def test_pg_that_never_rose_fails(tmp_path):
    with pytest.raises(MeasureError):
        pg.pg_fall_delay(fall_table(tmp_path, np.zeros_like(TIME)))


def test_usage_error_fails():
    with pytest.raises(MeasureError):
        pg.main(["pg", "no_such_figure", "file.dat"])


def test_margin_counts_from_the_last_ring_outside(tmp_path):
    # vout rings out of the window until 1.4 us, pg rises at 2 us
    vout = np.where(TIME < 0.5e-6, 0.0, 1.5)
    vout = np.where((TIME >= 1.3e-6) & (TIME < 1.4e-6), 1.41, vout)
    figures = pg.wake_loads(wake_table(tmp_path, vout))
    assert figures["pg_margin_ns"] == pytest.approx(600, abs=2)


def test_no_margin_without_a_pg_rise(tmp_path):
    figures = pg.wake_loads(wake_table(tmp_path, power_good=np.zeros_like(TIME)))
    assert figures["pg_rising_edges"] == 0
    assert "pg_margin_ns" not in figures


def restart_with_window(tmp_path, stale):
    # test_wave's restart: en high at 0.5 us, low from 3 to 4 us; the comparators read vout
    # after 20 ns, and a stale pair reads inside for its first 35 ns after the second en
    table = read_table(restart_table(tmp_path))
    time, vout = table["time"], table["v(vout)"]
    judged = np.interp(time - 20e-9, time, vout)
    uv_ok = np.where((judged > 1.44) & (table["v(en)"] > 0.9), 1.85, 0.0)
    ov_ok = np.where(table["v(en)"] > 0.9, 1.85, 0.0)
    if stale:
        uv_ok = np.where((time >= 4e-6) & (time < 4.035e-6), 1.85, uv_ok)
    table["v(xdut.xcore.uv_ok)"] = uv_ok
    table["v(xdut.xcore.ov_ok)"] = ov_ok
    return write_table(tmp_path / "window.dat", table)


@pytest.mark.parametrize("stale, stale_ns", [(False, 0), (True, 35)])
def test_restart_reads_a_stale_window(tmp_path, stale, stale_ns):
    figures = pg.en_restart(restart_with_window(tmp_path, stale))
    assert figures["window_stale_ns"] == pytest.approx(stale_ns, abs=1)
    assert figures["pg_outside_ns"] == 0


def test_stale_window_of_the_first_wake_is_left_out(tmp_path):
    table = read_table(restart_with_window(tmp_path, False))
    time = table["time"]
    table["v(xdut.xcore.uv_ok)"] = np.where((time >= 0.5e-6) & (time < 0.55e-6), 1.85, table["v(xdut.xcore.uv_ok)"])
    assert pg.en_restart(write_table(tmp_path / "first.dat", table))["window_stale_ns"] == 0


@pytest.mark.parametrize("name", ["v(xdut.xcore.uv_ok)", "v(xdut.xcore.ov_ok)"])
def test_restart_without_a_comparator_fails(tmp_path, name):
    table = read_table(restart_with_window(tmp_path, True))
    del table[name]
    with pytest.raises(MeasureError):
        pg.en_restart(write_table(tmp_path / "short.dat", table))
