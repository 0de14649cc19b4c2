#------------------------------------------------------------------------------
# test_spectrum.py  Spectrum, SNDR and sine fit on known signals
#------------------------------------------------------------------------------
import numpy as np
import pytest

from bpsd import FS_CLOCK_HZ
from bpsd.spectrum import db_ratio, hann_spectrum, inband_noise, sine_fit, sndr

SAMPLES = 16384
RANDOM = np.random.default_rng(20261220)


def tone(amplitude, frequency, count=SAMPLES, phase=0.3):
    return amplitude * np.cos(2 * np.pi * frequency / FS_CLOCK_HZ * np.arange(count) + phase)


def test_tone_power_known():
    frequency = 2.51e6
    _, power = hann_spectrum(tone(0.5, frequency))
    assert power.sum() == pytest.approx(0.5 ** 2 / 2, rel=1e-3)


def test_tone_power_factor_of_two():
    _, small = hann_spectrum(tone(0.25, 2.51e6))
    _, large = hann_spectrum(tone(0.5, 2.51e6))
    assert 10 * np.log10(large.sum() / small.sum()) == pytest.approx(6.02, abs=0.01)


def test_sndr_of_tone_in_white_noise():
    frequency = 2.5 * 1e6 + 6 * FS_CLOCK_HZ / SAMPLES
    noise_rms = 1e-3
    signal = tone(0.5, frequency) + RANDOM.normal(0, noise_rms, SAMPLES)
    # the tone's seven bins are left out of the noise
    frequency_bin = FS_CLOCK_HZ / SAMPLES
    noise_bins = np.sum(np.abs(np.arange(SAMPLES // 2 + 1) * frequency_bin - 2.5e6) <= 15e3) - 7
    noise = noise_rms ** 2 / (FS_CLOCK_HZ / 2) * frequency_bin * noise_bins
    expected = 10 * np.log10((0.5 ** 2 / 2) / noise)
    measured, power = sndr(signal, frequency)
    assert measured == pytest.approx(expected, abs=0.5)
    assert power == pytest.approx(0.5 ** 2 / 2, rel=0.01)


def shaped_noise(zero_hz, count=SAMPLES):
    """White noise through a double pair of zeros at +-zero_hz, as a fourth-order NTF."""
    white = RANDOM.normal(0, 1, count + 8)
    cosine = np.cos(2 * np.pi * zero_hz / FS_CLOCK_HZ)
    section = np.array([1.0, -2 * cosine, 1.0])
    kernel = np.convolve(section, section)
    return np.convolve(white, kernel, mode="valid")[:count]


def test_notch_at_center_against_off_center():
    at_center = inband_noise(shaped_noise(2.5e6))
    off_center = inband_noise(shaped_noise(2.3e6))
    assert 10 * np.log10(off_center / at_center) > 40


def test_sine_fit_amplitude_and_phase():
    amplitude, phase = sine_fit(tone(0.5, 2.51e6, count=256, phase=0.7), 2.51e6)
    assert amplitude == pytest.approx(0.5, rel=1e-6)
    assert phase == pytest.approx(0.7, abs=1e-6)


def test_sine_fit_on_bitstream_levels():
    # a 1-bit stream whose local mean follows the tone, as a modulator gives
    count = 256
    wanted = tone(0.5, 2.51e6, count=count)
    bits = np.where(RANDOM.uniform(-1, 1, count) < wanted, 1.0, -1.0)
    amplitude, _ = sine_fit(bits, 2.51e6)
    assert db_ratio(amplitude, 0.5) == pytest.approx(0.0, abs=2.0)
    assert abs(db_ratio(amplitude, 0.25)) > 3.0


def test_sign_of_db_ratio():
    assert db_ratio(0.25, 0.5) == pytest.approx(-6.02, abs=0.01)
    assert db_ratio(0.5, 0.25) == pytest.approx(6.02, abs=0.01)


def test_garbled_input_fails():
    with pytest.raises(ValueError):
        sine_fit(np.array([1.0, np.nan] * 20), 2.51e6)
    with pytest.raises(ValueError):
        sine_fit(np.ones(4), 2.51e6)
    with pytest.raises(ValueError):
        sndr(tone(0.5, 2.51e6), 2.6e6)
    with pytest.raises(ValueError):
        hann_spectrum(np.ones(10))
