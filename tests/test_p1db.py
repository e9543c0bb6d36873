# ------------------------------------------------------------------------------
# test_p1db.py   Compression point from a ramp
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from measure import p1db
from measure.wrdata import MeasureError


def ramp(knee_dbm=10.0, slope=0.5, loss_db=1.0, low=0.0, high=16.0, cycles=900):
    """Gain flat at -loss_db up to the knee, then falling by slope dB per dB."""
    time = np.arange(0, cycles / p1db.TONE, 1 / p1db.TONE / 40)
    power = low + (high - low) * time / time[-1]
    source_amplitude = np.sqrt(8 * p1db.RESISTANCE * 1e-3 * 10 ** (power / 10))
    gain_db = -loss_db - slope * np.clip(power - knee_dbm, 0, None)
    tone = np.sin(2 * np.pi * p1db.TONE * time)
    return time, source_amplitude * tone, 0.5 * source_amplitude * 10 ** (gain_db / 20) * tone


def test_known_compression_point():
    found, _, gain = p1db.compression(*ramp(knee_dbm=10.0, slope=0.5))
    assert found == pytest.approx(12.0, abs=0.15)
    assert gain == pytest.approx(-1.0, abs=0.05)


def test_steeper_compression_comes_earlier():
    assert p1db.compression(*ramp(knee_dbm=10.0, slope=1.0))[0] == pytest.approx(11.0, abs=0.15)


def test_expansion_never_compresses():
    with pytest.raises(MeasureError):
        p1db.compression(*ramp(slope=-0.5))


def test_falling_ramp_fails():
    time, source, output = ramp()
    with pytest.raises(MeasureError):
        p1db.compression(time, source[::-1], output[::-1])


def test_slowly_falling_ramp_fails():
    with pytest.raises(MeasureError):
        p1db.compression(*ramp(low=16.0, high=0.0))


def test_scattered_rising_ramp_passes():
    time, source, output = ramp()
    cycle = np.floor(time * p1db.TONE)
    scatter = 1 + 0.0012 * np.where(cycle % 2 == 0, 1.0, -1.0)
    assert p1db.compression(time, source * scatter, output * scatter)[0] == pytest.approx(12.0, abs=0.15)
