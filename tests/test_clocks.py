#------------------------------------------------------------------------------
# test_clocks.py  PWL clock phases against the testbenches' PULSE sources
#------------------------------------------------------------------------------
import numpy as np
import pytest

from bpsd.clocks import alter_lines, clear_pwl, clock_pwl, phase_edges, phase_pwl, ph1_end, window_pwl

PERIOD = 100e-9
VDD = 3.3


def pulse_corners(low, high, delay, width, period, clocks):
    """Corners of an ngspice PULSE source with 1 ns edges, over a number of periods."""
    corners = [(0.0, low)]
    for clock in range(clocks):
        start = delay + clock * period
        corners += [(start, low), (start + 1e-9, high), (start + 1e-9 + width, high),
                    (start + 2e-9 + width, low)]
    return corners


def level(corners, instants):
    times, values = zip(*corners)
    return np.interp(instants, times, values)


def compare(corners, expected, stop):
    instants = np.linspace(0.0, stop, 20001)
    assert level(corners, instants) == pytest.approx(level(expected, instants), abs=1e-9)


def test_uniform_phases_match_pulse_sources():
    clocks = 6
    edges = phase_edges(PERIOD, 2 * clocks)
    stop = clocks * PERIOD - 10e-9
    half = PERIOD / 2
    compare(phase_pwl(edges, 0, VDD), pulse_corners(0, VDD, 3e-9, half - 4e-9, PERIOD, clocks), stop)
    compare(phase_pwl(edges, 0, VDD, inverted=True),
            pulse_corners(VDD, 0, 3e-9, half - 4e-9, PERIOD, clocks), stop)
    compare(phase_pwl(edges, 0, VDD, early=True), pulse_corners(0, VDD, 3e-9, half - 6e-9, PERIOD, clocks), stop)
    compare(phase_pwl(edges, 1, VDD), pulse_corners(0, VDD, half + 3e-9, half - 4e-9, PERIOD, clocks), stop)
    compare(phase_pwl(edges, 1, VDD, early=True, inverted=True),
            pulse_corners(VDD, 0, half + 3e-9, half - 6e-9, PERIOD, clocks), stop)
    compare(clear_pwl(edges, VDD), pulse_corners(VDD, 0, PERIOD - 8e-9, half + 12e-9, PERIOD, clocks), stop)


def test_stretched_phases_move_later_edges():
    edges = phase_edges(PERIOD, 10, (7, 8), 150e-9)
    assert edges[7] == pytest.approx(350e-9)
    assert ph1_end(edges, 4) == pytest.approx(650e-9)
    ph2 = level(phase_pwl(edges, 1, VDD), [360e-9, 480e-9, 502e-9, 640e-9])
    ph1 = level(phase_pwl(edges, 0, VDD), [360e-9, 480e-9, 502e-9, 640e-9])
    assert list(ph2) == pytest.approx([VDD, VDD, 0, 0])
    assert list(ph1) == pytest.approx([0, 0, 0, VDD])


def test_load_reset_follows_stretched_ph2():
    edges = phase_edges(PERIOD, 10, (7, 8), 150e-9)
    clear = level(clear_pwl(edges, VDD), [340e-9, 360e-9, 480e-9, 495e-9, 600e-9])
    assert list(clear) == pytest.approx([0, VDD, VDD, 0, 0])


def test_alter_lines():
    edges = phase_edges(PERIOD, 4)
    lines = alter_lines(clock_pwl(edges, VDD) | {"iinp": window_pwl(110e-9, 209e-9, 25e-6)})
    assert len(lines) == 10
    assert lines[-1] == "alter @iinp[pwl] = [ 0 0 1.1e-07 0 1.11e-07 2.5e-05 2.09e-07 2.5e-05 2.1e-07 0 ]"
    with pytest.raises(ValueError):
        alter_lines({"v1": [(0.0, 0.0), (2e-9, 1.0), (1e-9, 0.0)]})
