#------------------------------------------------------------------------------
# test_model.py  Loop model: transfer functions, clipping, SNDR
#------------------------------------------------------------------------------
import numpy as np
import pytest

from bpsd import model


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return model.build(folder), folder


def test_ntf_and_stf_at_zero_error(built):
    noise, signal = model.impulse_responses(*built)
    assert noise[:6] == pytest.approx([1, 0, 2, 0, 1, 0], abs=1e-12)
    assert signal[:4] == pytest.approx([0, 0, 1, 0], abs=1e-12)


def ntf_at_fs4(noise):
    return abs(np.sum(noise * (-1j) ** np.arange(noise.size)))


def test_ntf_notch_fills_with_settling_error(built):
    ideal, _ = model.impulse_responses(*built, length=400)
    degraded, _ = model.impulse_responses(*built, length=400, eps_s_1=0.004, eps_s_2=0.004)
    assert ntf_at_fs4(ideal) < 1e-9
    assert ntf_at_fs4(degraded) > 1e-4


def test_overload_clips_states_and_bits_stay_bounded(built):
    executable, folder = built
    data = model.run(executable, folder, "overload", clocks=4000, amplitude=10 ** (3 / 20),
                     frequency=2.51e6, j_1=4.0, j_2=5.0)
    assert set(np.unique(data[:, 0])) <= {-1.0, 1.0}
    assert np.abs(data[:, [1, 2]]).max() <= 4.0 + 1e-12
    assert np.abs(data[:, [3, 4]]).max() <= 5.0 + 1e-12
    assert np.abs(data[:, 3]).max() == pytest.approx(5.0)


def test_sndr_near_ideal_at_minus_6_dbfs(built):
    tone = model.coherent_tone(2.504e6, 16384)
    value, peaks = model.tone_run(*built, -6.0, tone, clocks=16384)
    assert value > 80.0
    assert peaks[2] == pytest.approx(3.0, abs=0.4)


def test_memory_error_costs_sndr(built):
    tone = model.coherent_tone(2.504e6, 16384)
    ideal, _ = model.tone_run(*built, -6.0, tone, clocks=16384)
    degraded, _ = model.tone_run(*built, -6.0, tone, clocks=16384,
                                 eps_s_1=0.004, eps_s_2=0.004)
    assert ideal - degraded > 6.0


def test_missing_executable_fails(tmp_path):
    with pytest.raises((model.ModelError, OSError)):
        model.run(tmp_path / "absent", tmp_path, clocks=10)
