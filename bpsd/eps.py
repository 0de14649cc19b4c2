#------------------------------------------------------------------------------
# eps.py  SI error extraction from held cell and resonator outputs
#------------------------------------------------------------------------------
import numpy as np


def _clean(values, least, what):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise ValueError(f"{what}: need at least {least} held values, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{what}: held values hold NaN or infinity")
    return values


def pole_error(held_values, skip=2):
    """eps_g + eps_q from the free response of an integrator (pole at 1 - 2 eps)."""
    values = _clean(held_values, skip + 3, "pole_error")[skip:]
    previous, current = values[:-1], values[1:]
    energy = np.dot(previous, previous)
    if energy == 0:
        raise ValueError("pole_error: free response is zero")
    pole = np.dot(current, previous) / energy
    return (1.0 - pole) / 2.0


def settling_error(first_short, first_long):
    """eps_s from the first held output at the normal phase length against a three times longer one."""
    if first_long == 0 or not np.isfinite(first_long) or not np.isfinite(first_short):
        raise ValueError("settling_error: long-phase response is zero or not finite")
    if np.sign(first_short) != np.sign(first_long):
        raise ValueError("settling_error: the two responses have opposite signs")
    return 1.0 - first_short / first_long


def resonator_fit(held_values, eps_s, skip=1, offset=False):
    """eps_res and eps_mem from a resonator's free response.

    The denominator is 1 - (2 eps_res + 4 eps_s) z^-1 + (1 - 4 eps_mem) z^-2. Only settling error
    adds to the z^-1 term, so eps_s is taken from its own measurement, not from eps_mem. With
    offset, the fit also takes a constant input, which mismatch leaves on a real resonator.
    """
    values = _clean(held_values, skip + 6, "resonator_fit")[skip:]
    target = values[2:]
    columns = [values[1:-1], values[:-2]] + ([np.ones(target.size)] if offset else [])
    basis = np.column_stack(columns)
    if np.linalg.matrix_rank(basis) < len(columns):
        raise ValueError("resonator_fit: response too short or degenerate for an AR(2) fit")
    (first, second, *_), *_ = np.linalg.lstsq(basis, target, rcond=None)
    eps_res = (first - 4.0 * eps_s) / 2.0
    eps_mem = (1.0 + second) / 4.0
    return eps_res, eps_mem


def ramp_ahead(values):
    """Next value of an integrator's offset ramp, straight on from its last two values."""
    values = _clean(values, 2, "ramp_ahead")
    return 2.0 * values[-1] - values[-2]
