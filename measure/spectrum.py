"""Single-bin DFT gain and in-band SNDR."""

import numpy as np

from .waveform import WaveformError


def hann(length):
    """Periodic Hann window."""
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(length) / length)


def single_bin(record, bin_index):
    """Complex amplitude of the Hann-windowed record at one DFT bin.

    A sinusoid of amplitude A exactly on the bin returns magnitude A.
    """
    record = np.asarray(record, dtype=float)
    window = hann(len(record))
    phasor = np.exp(-2j * np.pi * bin_index * np.arange(len(record)) / len(record))
    return 2 * np.sum(window * record * phasor) / np.sum(window)


def tone_gain_db(record, amplitude, bin_index=129, length=512):
    """Gain in dB of the last length points of record against a tone of the given amplitude."""
    if len(record) < length:
        raise WaveformError(f"{len(record)} samples, need {length}")
    return 20 * np.log10(abs(single_bin(record[-length:], bin_index)) / amplitude)


def sndr_db(record, sample_rate, signal_hz, centre_hz=10e6, bandwidth_hz=200e3):
    """SNDR in the band around centre_hz, Hann window, signal on an exact bin.

    The signal is the three bins of the Hann main lobe. The noise of the
    other in-band bins is scaled up to the whole band.
    """
    record = np.asarray(record, dtype=float)
    length = len(record)
    if length < 256:
        raise WaveformError(f"{length} samples are too few for an SNDR")
    resolution = sample_rate / length
    signal_bin = signal_hz / resolution
    if abs(signal_bin - round(signal_bin)) > 1e-6:
        raise WaveformError(f"signal at {signal_hz} Hz is not on a bin of a {length}-point record")
    signal_bin = int(round(signal_bin))

    # window and power per bin
    spectrum = np.fft.rfft((record - record.mean()) * hann(length))
    power = np.abs(spectrum) ** 2

    # band bins and signal lobe
    low = int(np.ceil((centre_hz - bandwidth_hz / 2) / resolution))
    high = int(np.floor((centre_hz + bandwidth_hz / 2) / resolution))
    band = np.arange(low, high + 1)
    lobe = np.arange(signal_bin - 1, signal_bin + 2)
    if not set(lobe) <= set(band):
        raise WaveformError("signal lobe is not inside the band")
    noise_bins = np.setdiff1d(band, lobe)
    if len(noise_bins) < 3:
        raise WaveformError("fewer than three noise bins in band; use a longer record")

    signal = power[lobe].sum()
    noise = power[noise_bins].sum() * len(band) / len(noise_bins)
    return 10 * np.log10(signal / noise)
