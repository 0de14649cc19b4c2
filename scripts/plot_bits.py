#!/usr/bin/env python3
#------------------------------------------------------------------------------
# plot_bits.py  Spectrum and fitted tone of a modulator bitstream
#------------------------------------------------------------------------------
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bpsd import BAND_HZ, F_CENTER_HZ, FS_CLOCK_HZ  # noqa: E402
from bpsd.spectrum import hann_spectrum, sine_fit  # noqa: E402

SETTLE = 64
TONE_HZ = 2.51e6
INPUT_FS = 10 ** (-6 / 20)


def main(bits_file, picture, title="Whole modulator, tt, si_int2 extracted"):
    bits = np.loadtxt(bits_file)
    if bits.ndim != 1 or bits.size < SETTLE + 64 or not set(np.unique(bits)) <= {-1.0, 1.0}:
        sys.exit(f"plot_bits: {bits_file} is not a +-1 bitstream of at least {SETTLE + 64} clocks")
    record = bits[SETTLE:]
    amplitude, phase = sine_fit(record, TONE_HZ)
    frequency, power = hann_spectrum(record)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 6))
    top.plot(frequency / 1e6, 10 * np.log10(np.maximum(power, 1e-12) / 0.5), lw=0.8)

    # band, notch and tone
    top.axvspan((F_CENTER_HZ - BAND_HZ / 2) / 1e6, (F_CENTER_HZ + BAND_HZ / 2) / 1e6,
                color="tab:green", alpha=0.3, label="30 kHz band")
    top.axvline(F_CENTER_HZ / 1e6, color="tab:green", lw=0.8, ls="--", label="notch, fs/4")
    top.axvline(TONE_HZ / 1e6, color="tab:red", lw=0.8, ls=":", label="tone, 2.51 MHz")
    top.legend(loc="lower left", fontsize="small")
    top.set_xlabel("Frequency (MHz)")
    top.set_ylabel("Power (dBFS)")
    top.set_xlim(0, FS_CLOCK_HZ / 2e6)
    top.set_title(f"{title}: {record.size} clocks, Hann window")
    top.grid(alpha=0.3)

    clocks = np.arange(record.size)
    fitted = amplitude * np.cos(2 * np.pi * TONE_HZ / FS_CLOCK_HZ * clocks + phase)
    bottom.step(clocks[:80], record[:80], where="post", lw=0.8, label="bits")
    bottom.plot(clocks[:80], fitted[:80], lw=1.2,
                label=f"fit {20 * np.log10(amplitude / INPUT_FS):+.2f} dB re input")
    bottom.set_xlabel("Clock after settling")
    bottom.set_ylabel("Output (FS)")
    bottom.legend(loc="upper right")
    bottom.grid(alpha=0.3)

    figure.tight_layout()
    pathlib.Path(picture).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(picture, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_bits.py BITS_FILE PICTURE")
    main(sys.argv[1], sys.argv[2])
