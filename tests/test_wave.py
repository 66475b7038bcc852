import numpy as np
import pytest

from measure import wave
from measure.common import MeasureError


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data)
    return path


TIME = np.linspace(0, 10e-6, 20001)


def test_settling_time_of_an_exponential():
    # 1.5 V final, tau 0.5 us from 1 us: inside 1% after tau ln(100)
    vout = np.where(TIME < 1e-6, 0.0, 1.5 * (1 - np.exp(-(TIME - 1e-6) / 0.5e-6)))
    settle = wave.settling_time(TIME, vout, 1e-6, 0.01, 0.5e-6)
    assert settle == pytest.approx(0.5e-6 * np.log(100), rel=0.01)


def test_wake_counts_from_the_enable_edge(tmp_path):
    enable = np.where(TIME < 2e-6, 0.0, 1.8)
    vout = np.where(TIME < 2e-6, 0.0, 1.5 * (1 - np.exp(-(TIME - 2e-6) / 0.25e-6)))
    path = write_table(tmp_path / "wake.dat", {"time": TIME, "v(en)": enable, "v(vout)": vout})
    assert wave.wake(path)["t_wake_us"] == pytest.approx(0.25 * np.log(100), rel=0.01)


def test_never_settled_fails():
    vout = 1.5 + 0.1 * np.sin(2 * np.pi * 1e6 * TIME)
    with pytest.raises(MeasureError):
        wave.settling_time(TIME, vout, 0.0, 0.01, 0.5e-6)


def test_tone_amplitude_picks_the_named_tone():
    values = 0.7 + 0.010 * np.sin(2 * np.pi * 1e6 * TIME) + 0.020 * np.sin(2 * np.pi * 2e6 * TIME)
    assert wave.tone_amplitude(TIME, values, 1e6, 3e-6, 8e-6) == pytest.approx(0.010, rel=1e-3)
    assert wave.tone_amplitude(TIME, values, 2e6, 3e-6, 8e-6) == pytest.approx(0.020, rel=1e-3)


def test_burst_rejection_of_a_known_ratio(tmp_path):
    enable = np.where(TIME < 0.5e-6, 0.0, 1.8)
    vin = 1.85 + 0.01 * np.sin(2 * np.pi * 1e6 * TIME)
    vout = 1.5 + 0.001 * np.sin(2 * np.pi * 1e6 * TIME + 1.0)
    reference = vout + 0.01 * np.sin(2 * np.pi * 1e6 * TIME) + np.where(TIME < 4.5e-6, -0.02, 0.0)
    columns = {"time": TIME, "v(en)": enable, "v(vin)": vin, "v(vout)": vout, "v(xdut.xcore.xffrc.r)": reference}
    figures = wave.burst(write_table(tmp_path / "burst.dat", columns))
    assert figures["burst_psrr_db"] == pytest.approx(20.0, abs=0.05)
    # r carries the ripple and sits 20 mV under vout for the first of the window's 5 us
    assert figures["reference_offset_mv"] == pytest.approx(4.0, abs=0.05)


def test_burst_without_the_reference_fails(tmp_path):
    enable = np.where(TIME < 0.5e-6, 0.0, 1.8)
    vin = 1.85 + 0.01 * np.sin(2 * np.pi * 1e6 * TIME)
    path = write_table(tmp_path / "burst.dat", {"time": TIME, "v(en)": enable, "v(vin)": vin, "v(vout)": vin - 0.35})
    with pytest.raises(MeasureError):
        wave.burst(path)


def load_step_table(tmp_path, dip, rise, power_good=None):
    load = np.interp(TIME, [0, 2e-6, 3e-6, 6e-6, 7e-6, 10e-6], [1e-4, 1e-4, 2e-2, 2e-2, 1e-4, 1e-4])
    vout = np.full_like(TIME, 1.5)
    vout -= dip * np.exp(-((TIME - 3e-6) / 0.2e-6) ** 2)
    vout += rise * np.exp(-((TIME - 7e-6) / 0.2e-6) ** 2)
    if power_good is None:
        power_good = np.full_like(TIME, 1.85)
    columns = {"time": TIME, "v(vout)": vout, "i(vload)": load, "v(vin)": np.full_like(TIME, 1.85), "v(pg)": power_good}
    return write_table(tmp_path / "step.dat", columns)


@pytest.mark.parametrize("dip, rise", [(0.080, 0.030), (0.030, 0.080)])
def test_load_step_keeps_each_edge_apart(tmp_path, dip, rise):
    figures = wave.load_step(load_step_table(tmp_path, dip, rise))
    assert figures["undershoot_mv"] == pytest.approx(dip * 1e3, rel=0.01)
    assert figures["overshoot_mv"] == pytest.approx(rise * 1e3, rel=0.01)
    assert figures["pg_low_edges"] == 0


def pg_low_between(start, stop):
    return np.where((TIME > start) & (TIME < stop), 0.0, 1.85)


@pytest.mark.parametrize("start, stop, edges", [
    (3.0e-6, 3.2e-6, 1),
    (7.0e-6, 7.1e-6, 1),
    (0.2e-6, 0.4e-6, 0),
])
def test_load_step_counts_pg_falling_on_an_edge(tmp_path, start, stop, edges):
    path = load_step_table(tmp_path, 0.05, 0.05, pg_low_between(start, stop))
    assert wave.load_step(path)["pg_low_edges"] == edges


def test_load_step_counts_both_edges(tmp_path):
    power_good = np.minimum(pg_low_between(3.0e-6, 3.2e-6), pg_low_between(7.0e-6, 7.1e-6))
    assert wave.load_step(load_step_table(tmp_path, 0.05, 0.05, power_good))["pg_low_edges"] == 2


@pytest.mark.parametrize("level, edges", [(1.2, 0), (0.7, 1)])
def test_load_step_pg_threshold_is_half_of_vin(tmp_path, level, edges):
    power_good = np.where((TIME > 7.0e-6) & (TIME < 7.1e-6), level, 1.85)
    assert wave.load_step(load_step_table(tmp_path, 0.05, 0.05, power_good))["pg_low_edges"] == edges


def test_load_step_counts_a_pg_that_never_rose(tmp_path):
    assert wave.load_step(load_step_table(tmp_path, 0.05, 0.05, np.zeros_like(TIME)))["pg_low_edges"] == 2


@pytest.mark.parametrize("name", ["v(pg)", "v(vin)"])
def test_load_step_without_pg_or_vin_fails(tmp_path, name):
    table = wave.read_table(load_step_table(tmp_path, 0.05, 0.05))
    del table[name]
    with pytest.raises(MeasureError):
        wave.load_step(write_table(tmp_path / "short.dat", table))


def test_missing_column_and_garbled_file_fail(tmp_path):
    path = write_table(tmp_path / "wake.dat", {"time": TIME, "v(vout)": TIME})
    with pytest.raises(MeasureError):
        wave.wake(path)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(vout)\n0 1\nnot a number\n")
    with pytest.raises(MeasureError):
        wave.read_table(garbled)
    with pytest.raises(MeasureError):
        wave.read_table(tmp_path / "absent.dat")


def step_burst_table(tmp_path, power_good):
    # ripple rejection is 20 dB from 4 us on and 6 dB before, so a window counted from
    # time zero instead of the step would read low
    load = np.interp(TIME, [0, 1e-6, 2e-6, 10e-6], [1e-4, 1e-4, 1e-2, 1e-2])
    vin = 1.85 + 0.01 * np.sin(2 * np.pi * 1e6 * TIME)
    gain = np.where(TIME < 4e-6, 0.5, 0.1)
    vout = 1.5 + gain * 0.01 * np.sin(2 * np.pi * 1e6 * TIME)
    columns = {"time": TIME, "v(vin)": vin, "v(vout)": vout, "i(vload)": load, "v(pg)": power_good}
    return write_table(tmp_path / "step.dat", columns)


def test_step_burst_counts_from_the_load_step(tmp_path):
    path = step_burst_table(tmp_path, np.full_like(TIME, 1.85))
    # the step crosses half way at 1.5 us, so the window is 4.5 to 9.5 us
    assert wave.step_burst(path)["step_burst_psrr_db"] == pytest.approx(20.0, abs=0.05)


def test_step_burst_fails_when_pg_falls(tmp_path):
    power_good = np.where((TIME > 3e-6) & (TIME < 3.5e-6), 0.0, 1.85)
    with pytest.raises(MeasureError):
        wave.step_burst(step_burst_table(tmp_path, power_good))


def test_step_burst_without_pg_fails(tmp_path):
    table = wave.read_table(step_burst_table(tmp_path, np.full_like(TIME, 1.85)))
    del table["v(pg)"]
    path = write_table(tmp_path / "no_pg.dat", table)
    with pytest.raises(MeasureError):
        wave.step_burst(path)


def test_load_step_without_settled_time_before_the_fall_fails(tmp_path):
    table = wave.read_table(load_step_table(tmp_path, 0.05, 0.05))
    time = table["time"]
    keep = (time < 4.9e-6) | (time > 6.1e-6)
    short = {name: values[keep] for name, values in table.items()}
    with pytest.raises(wave.MeasureError):
        wave.load_step(write_table(tmp_path / "gap.dat", short))


def restart_table(tmp_path, power_good=None, tau=0.25e-6):
    # en high at 0.5 us, low from 3 to 4 us, high again; vout rises with tau from each edge
    enable = np.where((TIME < 0.5e-6) | ((TIME >= 3e-6) & (TIME < 4e-6)), 0.0, 1.8)
    vout = np.where(TIME < 0.5e-6, 0.0, 1.5 * (1 - np.exp(-(TIME - 0.5e-6) / 0.25e-6)))
    vout = np.where(TIME >= 3.01e-6, 0.0, vout)
    vout = np.where(TIME >= 4e-6, 1.5 * (1 - np.exp(-(TIME - 4e-6) / tau)), vout)
    if power_good is None:
        power_good = np.where((vout > 1.44) & (enable > 0.9), 1.85, 0.0)
    columns = {"time": TIME, "v(en)": enable, "v(vin)": np.full_like(TIME, 1.85), "v(vout)": vout, "v(pg)": power_good}
    return write_table(tmp_path / "restart.dat", columns)


def test_restart_of_a_clean_macro(tmp_path):
    figures = wave.en_restart(restart_table(tmp_path, tau=0.4e-6))
    assert figures["pg_outside_ns"] == 0
    assert figures["t_rewake_us"] == pytest.approx(0.4 * np.log(100), rel=0.01)


def test_restart_counts_a_stale_pg(tmp_path):
    # 35 ns of pg from the second en edge, while vout is still near 0 V
    stale = (TIME >= 4e-6) & (TIME < 4.035e-6)
    power_good = np.where(stale, 1.85, 0.0)
    path = restart_table(tmp_path, power_good)
    assert wave.en_restart(path)["pg_outside_ns"] == pytest.approx(35, abs=1)


def test_restart_counts_pg_above_the_window(tmp_path):
    table = wave.read_table(restart_table(tmp_path))
    table["v(vout)"] = np.where((TIME > 8e-6) & (TIME < 8.02e-6), 1.58, table["v(vout)"])
    table["v(pg)"] = np.full_like(TIME, 1.85)
    table["v(pg)"][TIME < 8e-6] = 0.0
    assert wave.en_restart(write_table(tmp_path / "over.dat", table))["pg_outside_ns"] == pytest.approx(20, abs=1)


def test_restart_without_a_drop_of_en_fails(tmp_path):
    table = wave.read_table(restart_table(tmp_path))
    table["v(en)"] = np.where(TIME < 0.5e-6, 0.0, 1.8)
    with pytest.raises(MeasureError):
        wave.en_restart(write_table(tmp_path / "no_drop.dat", table))


def test_restart_without_pg_fails(tmp_path):
    table = wave.read_table(restart_table(tmp_path))
    del table["v(pg)"]
    with pytest.raises(MeasureError):
        wave.en_restart(write_table(tmp_path / "no_pg.dat", table))
def release_table(path, fall, early_gain, late_gain):
    # 20 to 10 mA from 2 us; the rejection is early_gain's until 30 us after the release and
    # late_gain's from then on, with 6 dB during the release and the first 2 us after it
    time = np.linspace(0, fall + 60e-6, int((fall + 60e-6) / 5e-9) + 1)
    end = 2e-6 + fall
    load = np.interp(time, [0, 2e-6, end, time[-1]], [2e-2, 2e-2, 1e-2, 1e-2])
    vin = 1.75 + 0.01 * np.sin(2 * np.pi * 1e6 * time)
    gain = np.where(time < end + 2e-6, 0.5, np.where(time < end + 30e-6, early_gain, late_gain))
    vout = 1.5 + gain * 0.01 * np.sin(2 * np.pi * 1e6 * time + 0.3)
    columns = {"time": time, "v(vin)": vin, "v(vout)": vout, "i(vload)": load, "v(pg)": np.full_like(time, 1.75)}
    return write_table(path, columns)


@pytest.mark.parametrize("edge_gains, ramp_gains", [((0.1, 0.01), (0.02, 0.05)), ((0.01, 0.1), (0.05, 0.02))])
def test_release_burst_reads_each_window_from_the_end_of_the_release(tmp_path, edge_gains, ramp_gains):
    edge = release_table(tmp_path / "edge.dat", 1e-6, *edge_gains)
    ramp = release_table(tmp_path / "ramp.dat", 100e-6, *ramp_gains)
    figures = wave.release_burst(edge, ramp)
    for case, gains in (("edge", edge_gains), ("ramp", ramp_gains)):
        early, late = (-20 * np.log10(gain) for gain in gains)
        assert figures[f"release_{case}_early_db"] == pytest.approx(early, abs=0.05)
        assert figures[f"release_{case}_late_db"] == pytest.approx(late, abs=0.05)
        assert figures[f"release_{case}_psrr_db"] == pytest.approx(min(early, late), abs=0.05)


def test_release_burst_without_a_release_fails(tmp_path):
    edge = release_table(tmp_path / "edge.dat", 1e-6, 0.1, 0.1)
    table = wave.read_table(edge)
    table["i(vload)"] = np.full_like(table["time"], 2e-2)
    flat = write_table(tmp_path / "flat.dat", table)
    with pytest.raises(MeasureError):
        wave.release_burst(edge, flat)


def test_release_burst_run_too_short_for_the_late_window_fails(tmp_path):
    edge = release_table(tmp_path / "edge.dat", 1e-6, 0.1, 0.1)
    table = wave.read_table(edge)
    short = {name: values[table["time"] < 50e-6] for name, values in table.items()}
    with pytest.raises(MeasureError):
        wave.release_burst(edge, write_table(tmp_path / "short.dat", short))


def test_main_needs_both_release_files(tmp_path):
    edge = release_table(tmp_path / "edge.dat", 1e-6, 0.1, 0.1)
    with pytest.raises(MeasureError):
        wave.main(["wave", "release_burst", str(edge)])


def line_table(path, gains):
    # 1.80 V stepping to 1.75 V from 2 to 3 us and back from 60 to 61 us; the four gains hold from
    # 2 us after each step's end to 30 us after it, then until the next event, with 6 dB elsewhere
    time = np.linspace(0, 117e-6, int(117e-6 / 5e-9) + 1)
    level = np.interp(time, [0, 2e-6, 3e-6, 60e-6, 61e-6, time[-1]], [1.80, 1.80, 1.75, 1.75, 1.80, 1.80])
    gain = np.full_like(time, 0.5)
    for end, early, late in ((3e-6, gains[0], gains[1]), (61e-6, gains[2], gains[3])):
        gain = np.where((time > end + 2e-6) & (time < end + 30e-6), early, gain)
        gain = np.where((time >= end + 30e-6) & (time < end + 57e-6), late, gain)
    vin = level + 0.01 * np.sin(2 * np.pi * 1e6 * time)
    vout = 1.5 + gain * 0.01 * np.sin(2 * np.pi * 1e6 * time - 0.4)
    return write_table(path, {"time": time, "v(level)": level, "v(vin)": vin, "v(vout)": vout})


@pytest.mark.parametrize("gains", [(0.1, 0.01, 0.02, 0.05), (0.01, 0.1, 0.05, 0.02)])
def test_line_step_reads_each_window_after_each_step(tmp_path, gains):
    figures = wave.line_step(line_table(tmp_path / "line.dat", gains))
    down_early, down_late, up_early, up_late = (-20 * np.log10(gain) for gain in gains)
    assert figures["line_down_early_db"] == pytest.approx(down_early, abs=0.05)
    assert figures["line_down_late_db"] == pytest.approx(down_late, abs=0.05)
    assert figures["line_up_early_db"] == pytest.approx(up_early, abs=0.05)
    assert figures["line_up_late_db"] == pytest.approx(up_late, abs=0.05)
    assert figures["line_down_psrr_db"] == pytest.approx(min(down_early, down_late), abs=0.05)
    assert figures["line_up_psrr_db"] == pytest.approx(min(up_early, up_late), abs=0.05)


def test_line_step_without_a_step_fails(tmp_path):
    table = wave.read_table(line_table(tmp_path / "line.dat", (0.1, 0.1, 0.1, 0.1)))
    table["v(level)"] = np.full_like(table["time"], 1.80)
    with pytest.raises(MeasureError):
        wave.line_step(write_table(tmp_path / "flat.dat", table))


def test_line_step_without_the_step_up_fails(tmp_path):
    table = wave.read_table(line_table(tmp_path / "line.dat", (0.1, 0.1, 0.1, 0.1)))
    table = {name: values[table["time"] < 59e-6] for name, values in table.items()}
    with pytest.raises(MeasureError):
        wave.line_step(write_table(tmp_path / "short.dat", table))


def wake_step_table(path, step_at):
    enable = np.where(TIME < 0.2e-6, 0.0, 1.8)
    load = np.interp(TIME, [0, step_at, step_at + 1e-6, TIME[-1]], [0, 0, 19.9e-3, 19.9e-3])
    vin = 1.75 + 0.01 * np.sin(2 * np.pi * 1e6 * TIME)
    gain = np.where(TIME < 2.5e-6, 0.3, 0.05)
    vout = 1.5 + gain * 0.01 * np.sin(2 * np.pi * 1e6 * TIME + 0.7)
    return write_table(path, {"time": TIME, "v(en)": enable, "v(vin)": vin, "v(vout)": vout, "i(vload)": load})


def test_wake_step_reads_from_en(tmp_path):
    figures = wave.wake_step(wake_step_table(tmp_path / "wake_step.dat", 1e-6))
    assert figures["wake_step_psrr_db"] == pytest.approx(-20 * np.log10(0.05), abs=0.05)


def test_wake_step_with_the_step_after_the_window_fails(tmp_path):
    with pytest.raises(MeasureError):
        wave.wake_step(wake_step_table(tmp_path / "late.dat", 6e-6))


def test_wake_step_without_a_load_column_fails(tmp_path):
    table = wave.read_table(wake_step_table(tmp_path / "wake_step.dat", 1e-6))
    del table["i(vload)"]
    with pytest.raises(MeasureError):
        wave.wake_step(write_table(tmp_path / "no_load.dat", table))
