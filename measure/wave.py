"""Transient figures from ngspice wrdata tables (set wr_singlescale, set wr_vecnames)."""

import numpy as np

from measure.common import MeasureError, load_columns, run, run_path


def read_table(path):
    names, data = load_columns(path, least_rows=2)
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: scale is not rising")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name}; have {', '.join(table)}")
    return table[name]


def crossing(time, values, level, rising=True, after=None):
    above = values >= level
    edges = np.nonzero(~above[:-1] & above[1:])[0] if rising else np.nonzero(above[:-1] & ~above[1:])[0]
    if after is not None:
        edges = edges[time[edges + 1] > after]
    if edges.size == 0:
        direction = "rising" if rising else "falling"
        raise MeasureError(f"no {direction} crossing of {level:g}")
    index = edges[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def settling_time(time, values, start, band, final_window):
    # last time outside the band around the final value, counted from start
    tail = time >= time[-1] - final_window
    final = np.mean(values[tail])
    outside = np.nonzero((np.abs(values - final) > band * abs(final)) & (time >= start))[0]
    if outside.size == 0:
        return 0.0
    index = outside[-1]
    if index + 1 >= time.size:
        raise MeasureError("still outside the band at the end of the run")
    return time[index + 1] - start


def tone_amplitude(time, values, frequency, start, stop):
    # single-bin DFT over whole periods of a uniformly resampled window
    periods = np.floor((stop - start) * frequency)
    if periods < 1:
        raise MeasureError("window holds less than one period")
    stop = start + periods / frequency
    if start < time[0] or stop > time[-1]:
        raise MeasureError("window is outside the run")
    samples = int(periods * 200)
    grid = start + np.arange(samples) * (stop - start) / samples
    resampled = np.interp(grid, time, values)
    phasor = np.exp(-2j * np.pi * frequency * grid)
    return 2 * np.abs(np.sum(resampled * phasor)) / samples


def wake(path):
    table = read_table(path)
    time = column(table, "time")
    enable = column(table, "v(en)")
    vout = column(table, "v(vout)")
    t_en = crossing(time, enable, 0.5 * np.max(enable))
    settle = settling_time(time, vout, t_en, 0.01, 0.5e-6)
    return {"t_wake_us": settle * 1e6}


def rejection_after(table, start, delay=3e-6):
    time = column(table, "time")
    window = (start + delay, start + delay + 5e-6)
    ripple_in = tone_amplitude(time, column(table, "v(vin)"), 1e6, *window)
    ripple_out = tone_amplitude(time, column(table, "v(vout)"), 1e6, *window)
    if ripple_out <= 0:
        raise MeasureError("no ripple at the output")
    return 20 * np.log10(ripple_in / ripple_out)


def burst(path):
    table = read_table(path)
    enable = column(table, "v(en)")
    time = column(table, "time")
    t_en = crossing(time, enable, 0.5 * np.max(enable))

    # the replica's drain reference must already sit on vout when the window opens; r carries
    # the supply ripple, so its offset is the mean over the window's whole periods
    grid = np.linspace(t_en + 3e-6, t_en + 8e-6, 5001)
    offset = np.interp(grid, time, column(table, "v(xdut.xcore.xffrc.r)") - column(table, "v(vout)"))
    return {
        "burst_psrr_db": rejection_after(table, t_en),
        "reference_offset_mv": 1e3 * abs(np.mean(offset)),
    }


def step_burst(path):
    table = read_table(path)
    time = column(table, "time")
    load = column(table, "i(vload)")
    t_step = crossing(time, load, 0.5 * (np.min(load) + np.max(load)))
    power_good = column(table, "v(pg)")
    if np.min(power_good[time >= t_step]) < 0.5 * np.max(power_good):
        raise MeasureError("pg fell during the step, so the case does not apply")
    return {"step_burst_psrr_db": rejection_after(table, t_step)}


def load_step(path):
    table = read_table(path)
    time = column(table, "time")
    load = column(table, "i(vload)")
    vout = column(table, "v(vout)")
    power_good = column(table, "v(pg)")
    supply = column(table, "v(vin)")
    half = 0.5 * (np.min(load) + np.max(load))
    t_rise = crossing(time, load, half, rising=True)
    t_fall = crossing(time, load, half, rising=False, after=t_rise)
    settled_rise = (time > t_rise - 1.5e-6) & (time < t_rise - 0.5e-6)
    settled_fall = (time > t_fall - 1.5e-6) & (time < t_fall - 0.5e-6)
    during_rise = (time > t_rise - 0.5e-6) & (time < t_fall - 0.5e-6)
    during_fall = time > t_fall - 0.5e-6
    if not (during_rise.any() and during_fall.any() and settled_rise.any() and settled_fall.any()):
        raise MeasureError("steps leave no time to settle")

    # pg is driven on vin; an edge counts if pg is below half of vin at any time during it,
    # so a pg that never rose counts both edges
    pg_low = power_good < 0.5 * supply
    pg_falls = sum(bool(np.any(pg_low[edge])) for edge in (during_rise, during_fall))

    return {
        "undershoot_mv": (np.mean(vout[settled_rise]) - np.min(vout[during_rise])) * 1e3,
        "overshoot_mv": (np.max(vout[during_fall]) - np.mean(vout[settled_fall])) * 1e3,
        "pg_low_edges": pg_falls,
    }


def time_outside_window(time, vout, high, low_edge=1.425, high_edge=1.575, resolution=0.05e-9):
    # both signals interpolated onto a fine grid, so that a pulse between two solver steps still counts
    grid = np.arange(time[0], time[-1], resolution)
    level = np.interp(grid, time, vout)
    flagged = np.interp(grid, time, high.astype(float)) > 0.5
    outside = (level < low_edge) | (level > high_edge)
    return np.count_nonzero(flagged & outside) * resolution


def restart_edges(time, enable):
    # en falling after the first wake-up, and rising again
    half = 0.5 * np.max(enable)
    t_first = crossing(time, enable, half)
    t_drop = crossing(time, enable, half, rising=False, after=t_first)
    return t_drop, crossing(time, enable, half, after=t_drop)


def en_restart(path):
    return restart_figures(read_table(path))


def restart_figures(table):
    time = column(table, "time")
    vout = column(table, "v(vout)")
    power_good = column(table, "v(pg)")
    supply = column(table, "v(vin)")
    t_drop, t_again = restart_edges(time, column(table, "v(en)"))
    if np.min(vout[(time > t_drop) & (time < t_again)]) > 1.425:
        raise MeasureError("vout never left the window while en was low")

    # pg is driven on vin
    pg_high = power_good > 0.5 * supply
    return {
        "pg_outside_ns": time_outside_window(time, vout, pg_high) * 1e9,
        "t_rewake_us": settling_time(time, vout, t_again, 0.01, 0.5e-6) * 1e6,
    }


def release_end(time, load):
    # the release ends where the load comes within 1 % of the step from its final value
    high, low = np.max(load), np.min(load)
    if high - low < 0.1 * high or load[-1] > low + 0.01 * (high - low):
        raise MeasureError("no load release in the run")
    return crossing(time, load, low + 0.01 * (high - low), rising=False)


def early_and_late(table, t_end, name):
    # rejection 3 to 8 us and 50 to 55 us after an event, and the lower of the two
    early = rejection_after(table, t_end, 3e-6)
    late = rejection_after(table, t_end, 50e-6)
    return {f"{name}_early_db": early, f"{name}_late_db": late, f"{name}_psrr_db": min(early, late)}


def release_burst(edge_path, ramp_path):
    figures = {}
    for case, path in (("edge", edge_path), ("ramp", ramp_path)):
        table = read_table(path)
        t_end = release_end(column(table, "time"), column(table, "i(vload)"))
        figures.update(early_and_late(table, t_end, f"release_{case}"))
    return figures


def step_ends(time, level):
    # ends of the step down and of the later step up, where the level comes within 1 % of the
    # step from its new value
    high, low = np.max(level), np.min(level)
    if high - low < 0.01:
        raise MeasureError("no line step in the run")
    down = crossing(time, level, low + 0.01 * (high - low), rising=False)
    up = crossing(time, level, high - 0.01 * (high - low), rising=True, after=down)
    return down, up


def line_step(path):
    table = read_table(path)
    time = column(table, "time")
    figures = {}
    for case, t_end in zip(("down", "up"), step_ends(time, column(table, "v(level)"))):
        figures.update(early_and_late(table, t_end, f"line_{case}"))
    return figures


def wake_step(path):
    table = read_table(path)
    time = column(table, "time")
    enable = column(table, "v(en)")
    load = column(table, "i(vload)")
    t_en = crossing(time, enable, 0.5 * np.max(enable))
    if np.max(load) - np.min(load) < 1e-3:
        raise MeasureError("no load step in the run")
    t_step = crossing(time, load, 0.5 * (np.min(load) + np.max(load)))
    if t_step > t_en + 3e-6:
        raise MeasureError("the load step comes after the window")
    return {"wake_step_psrr_db": rejection_after(table, t_en)}


FIGURES = {
    "wake": (wake, 1),
    "burst": (burst, 1),
    "step_burst": (step_burst, 1),
    "load_step": (load_step, 1),
    "release_burst": (release_burst, 2),
    "en_restart": (en_restart, 1),
    "line_step": (line_step, 1),
    "wake_step": (wake_step, 1),
}


def main(argv):
    if len(argv) < 2 or argv[1] not in FIGURES or len(argv) != 2 + FIGURES[argv[1]][1]:
        raise MeasureError(f"usage: python3 -m measure.wave {{{','.join(FIGURES)}}} FILE [FILE]")
    figure, _ = FIGURES[argv[1]]
    for name, value in figure(*(run_path(path) for path in argv[2:])).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    run(main)
