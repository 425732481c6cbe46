"""Single-bin gain and SNDR on records with known answers."""

import numpy as np
import pytest

from measure.spectrum import single_bin, sndr_db, tone_gain_db
from measure.waveform import WaveformError

RATE = 40e6
TONE = 10.078125e6


def tone(length, amplitude, phase=0.3):
    n = np.arange(length)
    return amplitude * np.cos(2 * np.pi * TONE / RATE * n + phase)


def test_single_bin_returns_amplitude():
    assert abs(single_bin(tone(512, 0.37), 129)) == pytest.approx(0.37, rel=1e-9)


def test_doubled_gain_reads_six_db_more():
    reference = tone(512, 0.25)
    assert tone_gain_db(reference, 0.25) == pytest.approx(0.0, abs=1e-9)
    assert tone_gain_db(2 * reference, 0.25) == pytest.approx(20 * np.log10(2), abs=1e-9)


def test_gain_uses_last_points():
    record = np.concatenate([np.full(100, 5.0), tone(512, 0.5)])
    assert tone_gain_db(record, 0.5) == pytest.approx(0.0, abs=1e-9)


def test_short_record_fails():
    with pytest.raises(WaveformError, match="need 512"):
        tone_gain_db(tone(500, 0.5), 0.5)


def test_sndr_of_tone_in_white_noise():
    rng = np.random.default_rng(7)
    length = 65536
    amplitude, target = 0.5, 45.0
    # white noise whose share in 200 kHz of 20 MHz gives the target SNDR
    sigma = np.sqrt(amplitude ** 2 / 2 / 10 ** (target / 10) * (RATE / 2) / 200e3)
    record = tone(length, amplitude) + rng.normal(0, sigma, length)
    assert sndr_db(record, RATE, TONE) == pytest.approx(target, abs=0.5)
    # twice the noise power reads 3 dB less
    record = tone(length, amplitude) + rng.normal(0, sigma * np.sqrt(2), length)
    assert sndr_db(record, RATE, TONE) == pytest.approx(target - 3.01, abs=0.5)


def test_sndr_off_bin_fails():
    with pytest.raises(WaveformError, match="not on a bin"):
        sndr_db(tone(2000, 0.5), RATE, TONE)
