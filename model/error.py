import numpy as np

from measure.common import MeasureError

VREF = 0.75
BETA = 0.5


def output_error(offset, beta, vref=VREF, beta_design=BETA):
    """e = (vref + V_os) / beta / (vref / beta_design) - 1, in percent."""
    return 100 * ((1 + offset / vref) * (beta_design / beta) - 1)


def output_error_sigma(offset_sigma, beta_sigma, beta, vref=VREF):
    """sigma_e = sqrt((sigma_os / vref)^2 + (sigma_beta / beta)^2), in percent, to first order."""
    return 100 * np.hypot(offset_sigma / vref, beta_sigma / beta)


def sample_sigma(values):
    values = np.asarray(values, dtype=float)
    if len(values) < 3:
        raise MeasureError("a sigma needs three or more samples")
    return np.std(values, ddof=1)
