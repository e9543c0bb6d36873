# ------------------------------------------------------------------------------
# test_tones.py   Tone fits and envelopes
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from measure import tones
from measure.wrdata import MeasureError


def test_two_tones_separate():
    time = np.arange(0, 20e-9, 2e-12)
    wave = 0.3 + 0.8 * np.cos(2 * np.pi * 5.8e9 * time + 0.4) + 0.05 * np.sin(2 * np.pi * 5.6e9 * time)
    dc, amplitudes = tones.fit(time, wave, [5.8e9, 5.6e9], 5e-9, 10e-9)
    assert dc == pytest.approx(0.3, abs=1e-3)
    assert abs(amplitudes[0]) == pytest.approx(0.8, rel=1e-3)
    assert np.angle(amplitudes[0]) == pytest.approx(0.4, abs=1e-2)
    assert abs(amplitudes[1]) == pytest.approx(0.05, rel=1e-2)


def test_envelope_follows_a_step():
    time = np.arange(0, 60e-9, 2e-12)
    amplitude = np.where(time < 30e-9, 0.1, 0.9)
    centres, amplitudes, _ = tones.envelope(time, amplitude * np.sin(2 * np.pi * 5.8e9 * time), [5.8e9], 5e-9, 1e-9, 0, time[-1])
    assert amplitudes[centres < 25e-9, 0] == pytest.approx(0.1, rel=1e-2)
    assert amplitudes[centres > 35e-9, 0] == pytest.approx(0.9, rel=1e-2)


def test_window_outside_run_fails():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        tones.fit(time, np.zeros_like(time), 5.8e9, 0.5e-9, 2e-9)
