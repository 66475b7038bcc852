"""Power-good figures from ngspice wrdata tables."""

import numpy as np

from measure import wave
from measure.common import MeasureError, run, run_path
from measure.wave import column, crossing, read_table, time_outside_window


def rising_edges(time, signal, level, after):
    high = signal > level
    edges = np.nonzero(~high[:-1] & high[1:])[0]
    return int(np.count_nonzero(time[edges + 1] > after))


def wake_loads(path):
    table = read_table(path)
    time = column(table, "time")
    enable = column(table, "v(en)")
    vout = column(table, "v(vout)")
    power_good = column(table, "v(pg)")
    supply = column(table, "v(vin)")
    t_en = crossing(time, enable, 0.5 * np.max(enable))

    # pg is driven on vin and read at half of it
    pg_high = power_good > 0.5 * supply
    if np.any(pg_high[time <= t_en]):
        raise MeasureError("pg is high before en rises")
    figures = {
        "pg_rising_edges": rising_edges(time, power_good - 0.5 * supply, 0.0, t_en),
        "pg_outside_ns": time_outside_window(time, vout, pg_high) * 1e9,
        "vout_peak_v": float(np.max(vout[time > t_en])),
    }

    # lead of the first pg rise over the last time vout was outside the window before it
    if figures["pg_rising_edges"] > 0:
        t_pg = crossing(time, power_good - 0.5 * supply, 0.0, after=t_en)
        outside = (vout < 1.425) | (vout > 1.575)
        before = np.nonzero(outside & (time < t_pg))[0]
        if before.size == 0:
            raise MeasureError("vout was never outside the window before pg rose")
        figures["pg_margin_ns"] = (t_pg - time[before[-1]]) * 1e9
    return figures


def pg_fall_delay(path):
    table = read_table(path)
    time = column(table, "time")
    vout = column(table, "v(vout)")
    power_good = column(table, "v(pg)")
    supply = column(table, "v(vin)")
    t_settled = crossing(time, vout, 1.45)
    if not np.all(power_good[-10:] < 0.5 * supply[-10:]):
        raise MeasureError("pg is still high at the end of the run")
    t_leave = crossing(time, vout, 1.425, rising=False, after=t_settled)
    margin = power_good - 0.5 * supply
    if np.max(margin[(time > t_settled) & (time < t_leave)], initial=-1.0) <= 0:
        raise MeasureError("pg was not high before vout left the window")
    t_pg = crossing(time, margin, 0.0, rising=False, after=t_settled)
    return {"pg_fall_delay_ns": (t_pg - t_leave) * 1e9}


def en_restart(path):
    table = read_table(path)
    figures = wave.restart_figures(table)
    time = column(table, "time")
    vout = column(table, "v(vout)")
    supply = column(table, "v(vin)")
    _, t_again = wave.restart_edges(time, column(table, "v(en)"))
    t_inside = crossing(time, vout, 1.425, after=t_again)

    # pg waits for the window to hold, so a comparator that wakes with a stale state is read
    # at its own output, from the second en until vout first reaches the window
    window = (column(table, "v(xdut.xcore.uv_ok)") > 0.5 * supply) & (column(table, "v(xdut.xcore.ov_ok)") > 0.5 * supply)
    span = (time >= t_again) & (time <= t_inside)
    figures["window_stale_ns"] = time_outside_window(time[span], vout[span], window[span]) * 1e9
    return figures


FIGURES = {
    "wake_loads": wake_loads,
    "pg_fall_delay": pg_fall_delay,
    "en_restart": en_restart,
}


def main(argv):
    if len(argv) != 3 or argv[1] not in FIGURES:
        raise MeasureError(f"usage: python3 -m measure.pg {{{','.join(FIGURES)}}} FILE")
    for name, value in FIGURES[argv[1]](run_path(argv[2])).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    run(main)
