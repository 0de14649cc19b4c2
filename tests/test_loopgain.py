#------------------------------------------------------------------------------
# test_loopgain.py  Pair loop gain and phase margin on known loops
#------------------------------------------------------------------------------
import numpy as np
import pytest

from bpsd.loopgain import loop_figures, pair_loop


def side_loops(matrix):
    """Each side's loop gain with the other side closed."""
    (pp, pn), (np_, nn) = matrix
    return pp - pn * np_ / (1 + nn), nn - np_ * pn / (1 + pp)


def test_pair_loop_is_trace_of_rank_one_matrix():
    rng = np.random.default_rng(3)
    for _ in range(20):
        column = rng.normal(size=2) + 1j * rng.normal(size=2)
        row = rng.normal(size=2) + 1j * rng.normal(size=2)
        matrix = np.outer(column, row)
        plus, minus = side_loops(matrix)
        assert pair_loop(plus, minus) == pytest.approx(np.trace(matrix))
        # the return difference of the whole loop
        assert 1 + pair_loop(plus, minus) == pytest.approx(np.linalg.det(np.eye(2) + matrix))


def test_pair_loop_of_symmetric_pair_is_common_mode_loop():
    common = 2.4 * np.exp(-0.3j)
    half = common / (2 + common)
    assert pair_loop(half, half) == pytest.approx(common)


def two_pole(gain, first, second, frequency):
    return gain / (1 + 1j * frequency / first) / (1 + 1j * frequency / second)


def test_margin_of_two_pole_loop():
    frequency = np.logspace(4, 10, 241)
    low, margin, unity = loop_figures(frequency, two_pole(100.0, 1e5, 1e8, frequency))

    # the crossing from a fine grid
    fine = np.logspace(6, 8, 200001)
    loop = two_pole(100.0, 1e5, 1e8, fine)
    k = np.argmin(abs(abs(loop) - 1))
    assert low == pytest.approx(two_pole(100.0, 1e5, 1e8, 1e4))
    assert unity == pytest.approx(fine[k], rel=0.01)
    assert margin == pytest.approx(180 + np.degrees(np.angle(loop[k])), abs=0.3)


def test_loop_below_unity_has_no_margin():
    frequency = np.logspace(4, 10, 241)
    low, margin, unity = loop_figures(frequency, two_pole(0.9, 1e6, 1e8, frequency))
    assert abs(low) < 1 and margin is None and unity is None


def test_loop_without_crossing_is_refused():
    frequency = np.logspace(4, 6, 41)
    with pytest.raises(ValueError):
        loop_figures(frequency, np.full(41, 10.0 + 0j))


def test_peaking_loop_has_margin_at_its_crossings():
    frequency = np.logspace(4, 10, 241)
    damping, natural = 0.2, 2e7
    loop = 0.9 / (1 + 2j * damping * frequency / natural - (frequency / natural) ** 2)
    low, margin, unity = loop_figures(frequency, loop)

    fine = np.logspace(6, 9, 300001)
    dense = 0.9 / (1 + 2j * damping * fine / natural - (fine / natural) ** 2)
    crossings = np.nonzero(np.diff(np.abs(dense) >= 1))[0]
    expected = min(180 + np.degrees(np.angle(dense[k])) for k in crossings)
    assert abs(low) < 1
    assert margin == pytest.approx(expected, abs=0.5)
