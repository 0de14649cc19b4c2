#------------------------------------------------------------------------------
# spectrum.py  Bitstream spectrum, in-band SNDR and sine fit
#------------------------------------------------------------------------------
import numpy as np

from . import BAND_HZ, F_CENTER_HZ, FS_CLOCK_HZ

# Hann main lobe, bins either side of the tone counted as signal
TONE_BINS = 3


def hann_spectrum(samples, fs=FS_CLOCK_HZ):
    """One-sided power per bin, scaled so that a sine of amplitude A sums to A^2/2 over its bins."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 64:
        raise ValueError(f"hann_spectrum: need at least 64 samples, got {samples.size}")
    window = np.hanning(samples.size)
    spectrum = np.fft.rfft((samples - samples.mean()) * window)
    power = 2.0 * np.abs(spectrum) ** 2 / (samples.size * np.sum(window ** 2))
    power[0] /= 2.0
    frequency = np.fft.rfftfreq(samples.size, 1.0 / fs)
    return frequency, power


def band_mask(frequency, center=F_CENTER_HZ, band=BAND_HZ):
    return np.abs(frequency - center) <= band / 2.0


def inband_noise(samples, fs=FS_CLOCK_HZ, center=F_CENTER_HZ, band=BAND_HZ):
    """Total in-band power of a signal that holds no tone."""
    frequency, power = hann_spectrum(samples, fs)
    return power[band_mask(frequency, center, band)].sum()


def sndr(samples, tone_hz, fs=FS_CLOCK_HZ, center=F_CENTER_HZ, band=BAND_HZ):
    """In-band SNDR (dB) and tone power, everything in the band but the tone counted as noise."""
    samples = np.asarray(samples, dtype=float)
    frequency, power = hann_spectrum(samples, fs)
    inband = band_mask(frequency, center, band)
    if not inband.any():
        raise ValueError("sndr: the band holds no bin")
    if abs(tone_hz - center) > band / 2.0:
        raise ValueError(f"sndr: tone {tone_hz:.6g} Hz lies outside the band")
    tone_bin = int(round(tone_hz * samples.size / fs))
    tone = np.zeros_like(inband)
    tone[max(tone_bin - TONE_BINS, 0):tone_bin + TONE_BINS + 1] = True
    signal = power[tone].sum()
    noise = power[inband & ~tone].sum()
    if noise <= 0 or signal <= 0:
        raise ValueError("sndr: zero signal or zero noise in band")
    return 10.0 * np.log10(signal / noise), signal


def sine_fit(samples, tone_hz, fs=FS_CLOCK_HZ):
    """Hann-weighted least-squares fit of offset plus a sine at a known frequency.

    Returns amplitude and phase (radians, of a cosine referenced to the first sample).
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 16:
        raise ValueError(f"sine_fit: need at least 16 samples, got {samples.size}")
    if not np.all(np.isfinite(samples)):
        raise ValueError("sine_fit: samples hold NaN or infinity")
    index = np.arange(samples.size)
    angle = 2.0 * np.pi * tone_hz / fs * index
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(angle)])
    weight = np.sqrt(np.hanning(samples.size + 2)[1:-1])
    (cosine, sine, _), *_ = np.linalg.lstsq(basis * weight[:, None], samples * weight, rcond=None)
    return np.hypot(cosine, sine), np.arctan2(-sine, cosine)


def db_ratio(amplitude, reference):
    """Power ratio of two sine amplitudes in dB."""
    if amplitude <= 0 or reference <= 0:
        raise ValueError("db_ratio: amplitudes must be positive")
    return 20.0 * np.log10(amplitude / reference)
