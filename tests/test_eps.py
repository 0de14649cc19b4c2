#------------------------------------------------------------------------------
# test_eps.py  SI error extraction against Table 1 sequences
#------------------------------------------------------------------------------
import numpy as np
import pytest

from bpsd.eps import pole_error, ramp_ahead, resonator_fit, settling_error

TOLERANCE = 0.02e-2


def cell(sample, stored, eps_gq, eps_s):
    """Second-generation memory cell: inverting, eps_g,q on transfer, eps_s as memory of the old value."""
    return -(1.0 - eps_s) * sample / (1.0 + eps_gq) + eps_s * stored


def integrator_response(eps_gq, eps_s, clocks=24, pulse=1.0):
    """Held output of cell A after each sampling phase, for a one-clock input pulse."""
    cell_a = cell_b = 0.0
    held = []
    for clock in range(clocks):
        drive = pulse if clock == 0 else 0.0
        cell_a = cell(drive + cell_b, cell_a, eps_gq, eps_s)
        cell_b = cell(cell_a, cell_b, eps_gq, eps_s)
        held.append(cell_a)
    return np.array(held)


def measure(eps_gq, eps_s):
    short = integrator_response(eps_gq, eps_s)
    long = integrator_response(eps_gq, 0.0)
    return pole_error(short), settling_error(short[0], long[0])


@pytest.mark.parametrize("eps_gq, eps_s", [(0.0005, 0.001), (0.002, 0.0), (0.0, 0.003),
                                           (0.003, 0.001), (0.001, 0.004)])
def test_integrator_parts_recovered(eps_gq, eps_s):
    found_gq, found_s = measure(eps_gq, eps_s)
    assert found_gq == pytest.approx(eps_gq, abs=TOLERANCE)
    assert found_s == pytest.approx(eps_s, abs=TOLERANCE)


def test_pole_alone_hides_settling():
    # the free-response pole sees eps_g + eps_q only, so settling needs its own run
    found_gq, found_s = measure(0.002, 0.003)
    assert found_gq + found_s == pytest.approx(0.005, abs=TOLERANCE)
    assert found_gq == pytest.approx(0.002, abs=TOLERANCE)


def test_factor_of_two_caught():
    # the integrator pole moves by twice the cell error; the extraction must halve it once only
    found_gq, _ = measure(0.004, 0.0)
    assert found_gq == pytest.approx(0.004, abs=TOLERANCE)
    assert abs(found_gq - 0.002) > 5 * TOLERANCE
    assert abs(found_gq - 0.008) > 5 * TOLERANCE


def test_pole_sign():
    # a growing response gives a negative error, never its magnitude
    growing = 1.01 ** np.arange(12)
    assert pole_error(growing) == pytest.approx(-0.005, rel=1e-9)


def resonator_response(eps_res, eps_mem, eps_s, clocks=40):
    first = -(2.0 * eps_res + 4.0 * eps_s)
    second = 1.0 - 4.0 * eps_mem
    held = [0.0, 1.0]
    for _ in range(clocks - 2):
        held.append(-first * held[-1] - second * held[-2])
    return np.array(held)


@pytest.mark.parametrize("eps_res, eps_mem, eps_s", [(0.01, 0.003, 0.001), (-0.005, 0.001, 0.0),
                                                     (0.002, 0.004, 0.002)])
def test_resonator_fit(eps_res, eps_mem, eps_s):
    found_res, found_mem = resonator_fit(resonator_response(eps_res, eps_mem, eps_s), eps_s)
    assert found_res == pytest.approx(eps_res, abs=1e-9)
    assert found_mem == pytest.approx(eps_mem, abs=1e-9)


def test_resonator_fit_with_constant_input():
    held = resonator_response(0.004, 0.002, 0.001)
    first, second = -(2 * 0.004 + 4 * 0.001), 1 - 4 * 0.002
    shifted = [held[0], held[1]]
    for _ in range(38):
        shifted.append(-first * shifted[-1] - second * shifted[-2] + 0.05)
    plain, _ = resonator_fit(np.array(shifted), 0.001)
    found_res, found_mem = resonator_fit(np.array(shifted), 0.001, offset=True)
    assert found_res == pytest.approx(0.004, abs=1e-9)
    assert found_mem == pytest.approx(0.002, abs=1e-9)
    assert abs(plain - 0.004) > 1e-4


def test_resonator_settling_not_taken_as_loop_error():
    # eps_mem must not be subtracted from the z^-1 term: only eps_s is
    held = resonator_response(0.013, 0.002, 0.0)
    found_res, _ = resonator_fit(held, 0.0)
    assert found_res == pytest.approx(0.013, abs=1e-9)


def test_garbled_inputs_fail():
    with pytest.raises(ValueError):
        pole_error([1.0, 1.0])
    with pytest.raises(ValueError):
        pole_error([1.0, np.nan, 1.0, 1.0, 1.0, 1.0])
    with pytest.raises(ValueError):
        pole_error(np.zeros(10))
    with pytest.raises(ValueError):
        settling_error(1.0, 0.0)
    with pytest.raises(ValueError):
        settling_error(-1.0, 1.0)
    with pytest.raises(ValueError):
        resonator_fit(np.zeros(20), 0.0)


def test_ramp_ahead():
    clocks = np.arange(4)
    assert ramp_ahead(0.3 - 0.02 * clocks) == pytest.approx(0.3 - 0.02 * 4, abs=1e-12)
    with pytest.raises(ValueError):
        ramp_ahead([1.0])


def integrator_run(drives, eps_gq, settling):
    """Held output of cell A for a drive and a settling error in each clock."""
    cell_a = cell_b = 0.0
    held = []
    for drive, eps_s in zip(drives, settling):
        cell_a = cell(drive + cell_b, cell_a, eps_gq, eps_s)
        cell_b = cell(cell_a, cell_b, eps_gq, eps_s)
        held.append(cell_a)
    return np.array(held)


@pytest.mark.parametrize("eps_gq, eps_s, offset", [(0.0005, 0.001, 0.01), (0.002, 0.003, -0.02),
                                                   (0.001, 0.0, 0.005)])
def test_integrator_settling_with_ramp_taken_ahead(eps_gq, eps_s, offset):
    # the pulse run takes its pulse in clock 1, the long run in clock 3 with full settling,
    # and both carry the same input offset from clock 0
    drives = np.full(6, offset)
    short = integrator_run(drives + (np.arange(6) == 1), eps_gq, np.full(6, eps_s))
    long = integrator_run(drives + (np.arange(6) == 3), eps_gq, np.where(np.arange(6) == 3, 0.0, eps_s))
    offsets = long[1:3]
    found = settling_error(short[1] - offsets[0], long[3] - ramp_ahead(offsets))
    assert found == pytest.approx(eps_s, abs=TOLERANCE)

    # an offset of 0.5 % of the pulse or more shows when it is not taken out
    assert abs(settling_error(short[1], long[3]) - eps_s) > TOLERANCE
