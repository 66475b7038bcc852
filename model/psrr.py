import numpy as np

from measure.common import MeasureError

# sense slice to pass array
K = 16


def injector_gain(injected, sensed):
    """H_inj = i_inj / (K i_sense), from the injector's and the sense slice's currents."""
    return injected / (K * sensed)


def cancellation_admittance(gain, sense_admittance):
    """Y_c = K H_inj y_s, the current that the injector takes from vout per volt of excitation."""
    return K * gain * sense_admittance


def line_transfer(line, output, capacitor, cancel_line, cancel_output):
    """v_out / v_in = (Y_line - Y_c,line) / (Y_out + Y_cap + Y_c,out), Norton sum at vout.

    Y_line is the loop block's short-circuit line admittance and Y_out its output admittance
    with the loop closed; the injector removes Y_c,line of the line current and, through the
    sense current's own dependence on vout, loads vout with Y_c,out.
    """
    return (line - cancel_line) / (output + capacitor + cancel_output)


def loop_gain(output_closed, output_open, capacitor):
    """T = (Y_out - Y_open) / (Y_open + Y_cap), the feedback's share of the output admittance."""
    return (output_closed - output_open) / (output_open + capacitor)


def cancellation_ratio(cancel_line, conductance):
    """c = Y_c,line / g_ds, the injector's current against the pass array's output-conductance
    current that it replicates; 1 cancels that current exactly."""
    return cancel_line / conductance


def rejection_db(transfer):
    magnitude = np.abs(transfer)
    if np.any(magnitude <= 0) or not np.all(np.isfinite(magnitude)):
        raise MeasureError("line transfer is zero or not finite")
    return -20 * np.log10(magnitude)


def at_frequency(frequency, values, target):
    # log interpolation of a figure between the two sweep points around target
    frequency = np.asarray(frequency)
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(f"{target:g} Hz is outside the sweep")
    return np.interp(np.log10(target), np.log10(frequency), np.asarray(values))


def corner_frequency(frequency, response, reference):
    """Frequency nearest below reference (a high-pass) or above it (a low-pass) at which |H| falls
    to 1/sqrt(2) of |H(reference)|; reference is the sweep's first or last point for a low-pass
    or a high-pass read from the top, or any point of the pass band."""
    frequency = np.asarray(frequency)
    magnitude = np.abs(np.asarray(response))
    start = int(np.argmin(np.abs(np.log(frequency / reference))))
    level = magnitude[start] / np.sqrt(2)
    rising = start > 0 and magnitude[0] < level
    steps = range(start, 0, -1) if rising else range(start, len(frequency) - 1)
    for index in steps:
        neighbour = index - 1 if rising else index + 1
        if magnitude[neighbour] < level:
            share = (magnitude[index] - level) / (magnitude[index] - magnitude[neighbour])
            exponent = np.log10(frequency[index]) + share * np.log10(frequency[neighbour] / frequency[index])
            return 10 ** exponent
    raise MeasureError("no corner inside the sweep")
