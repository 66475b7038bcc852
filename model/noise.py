import numpy as np

from measure.common import MeasureError


def output_noise_density(current_densities, admittance):
    """e_out = sqrt(sum i_n^2) / |Y_total|: uncorrelated noise currents into vout over its
    closed-loop admittance, in V/sqrt(Hz)."""
    power = sum(np.abs(density) ** 2 for density in current_densities)
    return np.sqrt(power) / np.abs(admittance)


def integrated_noise(frequency, density, low, high):
    """v_rms = sqrt(integral of e_out^2 df) from low to high, trapezoids on the sweep points."""
    frequency = np.asarray(frequency)
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasureError(f"noise sweep does not cover {low:g} to {high:g} Hz")
    band = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    power = np.asarray(density)[band] ** 2
    return np.sqrt(np.trapezoid(power, frequency[band]))
