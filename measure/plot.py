"""Spectrum plot of a bitstream record for the datasheet.

Usage: python3 -m measure.plot BITS_TXT PNG [--title TEXT]
"""

import argparse
import sys

import numpy as np

from .spectrum import hann, sndr_db
from .post import SNDR_SAMPLES, TONE_HZ

SAMPLE_RATE = 40e6


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.plot")
    parser.add_argument("bits")
    parser.add_argument("png")
    parser.add_argument("--title", default="benpnp output spectrum")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    bits = np.loadtxt(args.bits)
    length = len(bits)
    window = hann(length)
    spectrum = np.abs(np.fft.rfft(bits * window)) / (np.sum(window) / 2)
    frequency = np.arange(len(spectrum)) * SAMPLE_RATE / length
    # A shorter record cannot resolve the 200 kHz band, so it is plotted without SNDR.
    if length >= SNDR_SAMPLES:
        sndr = sndr_db(bits, SAMPLE_RATE, TONE_HZ)
        label = f"SNDR {sndr:.1f} dB in 200 kHz"
    else:
        label = "too short for SNDR"
    print(f"plotting {length} decisions, {label}")

    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4), dpi=100)
    for axis, span in zip(axes, [(0, SAMPLE_RATE / 2), (9e6, 11e6)]):
        axis.plot(frequency / 1e6, 20 * np.log10(spectrum + 1e-12), linewidth=0.7)
        axis.set_xlim(span[0] / 1e6, span[1] / 1e6)
        axis.set_ylim(-120, 5)
        axis.set_xlabel("frequency (MHz)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("dBFS (Hann)")
    axes[1].axvspan(9.9, 10.1, color="tab:orange", alpha=0.15)
    figure.suptitle(f"{args.title}: {length} samples, {label}")
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
