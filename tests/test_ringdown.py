"""Ring-down and tone fits on synthetic rings of known loss and frequency."""

import numpy as np
import pytest

from measure.ringdown import fit_ringdown
from measure.tonefit import fit_tone
from measure.waveform import WaveformError

RATE = 40e6


def ring(d, f0, length=200, amplitude=0.2, offset=0.004, phase=0.0):
    n = np.arange(length)
    return amplitude * (1 - d) ** (n / 2) * np.cos(2 * np.pi * f0 / RATE * n + phase) + offset


@pytest.mark.parametrize("d", [0.001, 0.004, 0.008, -0.002])
def test_loss_is_recovered(d):
    fitted, f0, offset = fit_ringdown(ring(d, 10e6), RATE)
    assert fitted == pytest.approx(d, abs=2e-5)
    assert f0 == pytest.approx(10e6, rel=1e-4)
    assert offset == pytest.approx(0.004, abs=1e-6)


def test_doubled_loss_is_seen():
    assert fit_ringdown(ring(0.008, 10e6), RATE)[0] == pytest.approx(2 * fit_ringdown(ring(0.004, 10e6), RATE)[0], rel=1e-3)


def test_shifted_resonance_is_recovered():
    _, f0, _ = fit_ringdown(ring(0.004, 10.03e6, phase=0.7), RATE)
    assert f0 == pytest.approx(10.03e6, rel=5e-4)


def test_one_sample_ring_reads_twenty_mhz():
    # a path sequence that feeds back after one sample instead of two
    n = np.arange(200)
    y = 0.2 * 0.998 ** n * (-1.0) ** n
    _, f0, _ = fit_ringdown(y, RATE)
    assert f0 == pytest.approx(20e6, rel=1e-3)


def test_swapped_path_phase_is_not_a_resonance():
    # path 0 goes F, H, S instead of F, S, H: its stored value returns one sample early
    roles = lambda n, k: (n + k) % 3 if k else [0, 2, 1][n % 3]
    stored = [0.0, 0.0, 0.0]
    y = [0.2, 0.0]
    for n in range(2, 200):
        feedback = [k for k in range(3) if roles(n, k) == 0]
        y.append(stored[feedback[0]] if len(feedback) == 1 else 0.0)
        for k in range(3):
            if roles(n, k) == 1:
                stored[k] = -0.998 * y[-1]
    with pytest.raises(WaveformError, match="zero crossings"):
        fit_ringdown(np.array(y), RATE)


def test_flat_record_fails():
    with pytest.raises(WaveformError):
        fit_ringdown(np.full(100, 0.01), RATE)


def test_short_record_fails():
    with pytest.raises(WaveformError, match="too few"):
        fit_ringdown(ring(0.004, 10e6)[:10], RATE)


@pytest.mark.parametrize("d", [0.001, 0.004, 0.008])
def test_tone_fit_splits_tone_from_ring(d):
    n = np.arange(400)
    forced = 0.08 * np.cos(2 * np.pi * 129 / 512 * n + 1.3)
    ring_part = 0.05 * (1 - d) ** (n / 2) * np.cos(np.pi * n / 2 + 0.4)
    amplitude, radius = fit_tone(forced + ring_part + 0.002, RATE, 10.078125e6)
    assert amplitude == pytest.approx(0.08, rel=1e-4)
    assert 1 - radius ** 2 == pytest.approx(d, abs=1e-4)


def test_plain_dft_would_fail_where_fit_holds():
    # the ring leaks into bin 129 of a short record; the fit must not
    n = np.arange(256)
    record = 0.01 * np.cos(2 * np.pi * 129 / 512 * n) + 0.2 * 0.9995 ** n * np.cos(np.pi * n / 2)
    amplitude, _ = fit_tone(record, RATE, 10.078125e6)
    assert amplitude == pytest.approx(0.01, rel=1e-3)
