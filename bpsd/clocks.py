#------------------------------------------------------------------------------
# clocks.py  Testbench clock phases, some stretched, as PWL sources
#------------------------------------------------------------------------------
import numpy as np

RISE    = 3e-9           # phase rises after its start
EDGE    = 1e-9
EARLY   = 2e-9           # early phase falls ahead of its phase
CLEAR   = 8e-9           # load reset falls ahead of the next clock
RELEASE = 5e-9           # and rises after ph2 starts


def phase_edges(period, count, stretched=(), length=None):
    """Starts of count phases, ph1 of clock 0 first, and the end of the last.

    Phases whose index is in stretched last length, the others half the period."""
    lengths = np.full(count, period / 2)
    for index in stretched:
        lengths[index] = length
    return np.concatenate(([0.0], np.cumsum(lengths)))


def ph1_end(edges, clock):
    return edges[2 * clock + 1]


def clock_start(edges, clock):
    return edges[2 * clock]


def phase_pwl(edges, first, high, early=False, inverted=False):
    """(time, level) corners of ph1 (first 0) or ph2 (first 1) as PULSE draws them."""
    low, top = (high, 0.0) if inverted else (0.0, high)
    corners = [(0.0, low)]
    for index in range(first, len(edges) - 1, 2):
        start, end = edges[index], edges[index + 1]
        fall = end - (EARLY if early else 0.0)
        corners += [(start + RISE, low), (start + RISE + EDGE, top), (fall, top), (fall + EDGE, low)]
    return corners


def clear_pwl(edges, high):
    """Load reset, high from time zero and in every ph2, low from before each clock into ph2."""
    corners = [(0.0, high)]
    for clock in range(1, (len(edges) - 1) // 2):
        fall = clock_start(edges, clock) - CLEAR
        rise = edges[2 * clock + 1] + RELEASE
        corners += [(fall, high), (fall + EDGE, 0.0), (rise, 0.0), (rise + EDGE, high)]
    return corners


def window_pwl(start, end, level):
    """A pulse of one level from start to end, with the sources' 1 ns edges."""
    return [(0.0, 0.0), (start, 0.0), (start + EDGE, level), (end, level), (end + EDGE, 0.0)]


def clock_pwl(edges, vdd):
    """Corners of every clock source of the SI testbenches, by source name."""
    return {"v1":   phase_pwl(edges, 0, vdd),
            "v1b":  phase_pwl(edges, 0, vdd, inverted=True),
            "v1e":  phase_pwl(edges, 0, vdd, early=True),
            "v1eb": phase_pwl(edges, 0, vdd, early=True, inverted=True),
            "v2":   phase_pwl(edges, 1, vdd),
            "v2b":  phase_pwl(edges, 1, vdd, inverted=True),
            "v2e":  phase_pwl(edges, 1, vdd, early=True),
            "v2eb": phase_pwl(edges, 1, vdd, early=True, inverted=True),
            "vclr": clear_pwl(edges, vdd)}


def alter_lines(sources):
    """ngspice control lines that turn each named source into its PWL corners."""
    lines = []
    for name, corners in sources.items():
        times = [time for time, _ in corners]
        if any(later <= earlier for earlier, later in zip(times, times[1:])):
            raise ValueError(f"{name}: PWL corners out of order")
        values = " ".join(f"{time:.6g} {level:.6g}" for time, level in corners)
        lines.append(f"alter @{name}[pwl] = [ {values} ]")
    return lines
