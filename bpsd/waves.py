#------------------------------------------------------------------------------
# waves.py  Sampling of transient waveforms
#------------------------------------------------------------------------------
import numpy as np


def held(time, wave, instants):
    """Values of a waveform at the given instants, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise ValueError(f"instants {instants.min():.4g}..{instants.max():.4g} s lie outside "
                         f"the waveform {time[0]:.4g}..{time[-1]:.4g} s")
    return np.interp(instants, time, np.asarray(wave, dtype=float))


def clock_instants(first, period, count):
    """count instants spaced one period apart from first."""
    return first + period * np.arange(count)


def crossings(time, wave, level, rising=True):
    """Instants at which a waveform crosses a level in one direction."""
    wave = np.asarray(wave, dtype=float) - level
    if rising:
        index = np.nonzero((wave[:-1] < 0) & (wave[1:] >= 0))[0]
    else:
        index = np.nonzero((wave[:-1] > 0) & (wave[1:] <= 0))[0]
    fraction = wave[index] / (wave[index] - wave[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])
