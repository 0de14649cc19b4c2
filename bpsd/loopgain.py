#------------------------------------------------------------------------------
# loopgain.py  Loop gain and phase margin from Tian probes
#------------------------------------------------------------------------------
import math

import numpy as np


def pair_loop(plus, minus):
    """Loop gain of a loop broken at both sides of a pair, from each side's
    loop gain with the other side closed.

    The loop matrix must have rank one, as it has where every path back to
    the pair runs through one node. Its loop gain is then the trace, and each
    side's loop gain with the other side closed is its diagonal element over
    one plus the other's."""
    plus, minus = np.asarray(plus), np.asarray(minus)
    return (plus + minus + 2 * plus * minus) / (1 - plus * minus)


def loop_figures(frequency, gain):
    """Complex loop gain at the lowest frequency, then the phase margin in
    degrees and the unity-gain frequency, both None where the loop gain stays
    at or below 1 over the whole sweep.

    The margin is the least over every unity crossing, which also covers a
    loop that starts below 1 and peaks above it near its crossover."""
    frequency, gain = np.asarray(frequency, dtype=float), np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 2 or gain.shape != frequency.shape:
        raise ValueError("loop_figures: need a loop gain at two frequencies or more")
    if not np.all(np.isfinite(gain)):
        raise ValueError("loop_figures: loop gain is not finite")
    magnitude = np.abs(gain)
    if not np.any(magnitude > 1):
        return gain[0], None, None
    if magnitude[-1] >= 1:
        raise ValueError(f"loop_figures: no unity-gain crossing up to {frequency[-1]:.3g} Hz")

    phase = np.unwrap(np.angle(gain))
    above = magnitude >= 1
    crossings = np.nonzero(above[:-1] != above[1:])[0] + 1
    worst = None
    for k in crossings:
        # interpolate on log magnitude between the two points around the crossing
        share = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
        margin = 180.0 + math.degrees(phase[k - 1] + share * (phase[k] - phase[k - 1]))
        if worst is None or margin < worst[0]:
            worst = (margin, frequency[k - 1] * (frequency[k] / frequency[k - 1]) ** share)
    return gain[0], worst[0], worst[1]
