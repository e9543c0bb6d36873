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


def test_fit_samples_on_uneven_steps():
    # About 14 uneven samples a period, where fit() would read the tone low
    steps = 12.5e-12 * (0.75 + 0.25 * np.sin(np.arange(1600)))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    wave = 0.3 + 2e5 * time + 1.5 * np.cos(2 * np.pi * 5.8e9 * time - 0.4) + 0.2 * np.cos(4 * np.pi * 5.8e9 * time)
    start, stop = 5e-9, time[-1]
    level, found, slope = tones.fit_samples(time, wave, [5.8e9, 11.6e9], start, stop, slope=True)
    assert abs(found[0]) == pytest.approx(1.5, rel=1e-4) and np.angle(found[0]) == pytest.approx(-0.4, abs=1e-3)
    assert abs(found[1]) == pytest.approx(0.2, rel=1e-3)
    assert slope == pytest.approx(2e5, rel=1e-3)
    assert level == pytest.approx(0.3 + 2e5 * (start + stop) / 2, abs=1e-4)
    assert abs(tones.fit(time, wave, 5.8e9, start, stop)[1][0]) < 1.49


def test_fit_samples_window_outside_run_fails():
    time = np.linspace(0, 1e-9, 200)
    with pytest.raises(MeasureError):
        tones.fit_samples(time, np.sin(time), 5.8e9, 0.5e-9, 2e-9)
