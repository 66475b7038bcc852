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


def corner_frequency(frequency, magnitude, rising=True):
    """Frequency at which |H| crosses 1/sqrt(2) of its value at the top (rising, a high-pass)
    or at the bottom (falling, a low-pass) of the sweep."""
    magnitude = np.abs(np.asarray(magnitude))
    reference = magnitude[-1] if rising else magnitude[0]
    level = reference / np.sqrt(2)
    above = magnitude >= level
    crossings = np.nonzero(above[1:] != above[:-1])[0]
    if len(crossings) == 0:
        raise MeasureError("no corner inside the sweep")
    index = crossings[0]
    low, high = magnitude[index], magnitude[index + 1]
    share = (level - low) / (high - low)
    exponent = np.log10(frequency[index]) + share * np.log10(frequency[index + 1] / frequency[index])
    return 10 ** exponent
