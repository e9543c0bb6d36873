# ------------------------------------------------------------------------------
# tones.py   Tone phasors and envelopes from transient waves
# ------------------------------------------------------------------------------
import numpy as np

from .wrdata import MeasureError


def uniform(time, wave, start, stop, points):
    """The wave resampled on an even grid of the given number of points."""
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15 or stop <= start:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    grid = np.linspace(start, stop, points, endpoint=False)
    return grid, np.interp(grid, time, wave)


def fit(time, wave, frequencies, start, stop, per_period=32):
    """DC level and complex peak amplitude of each tone (cosine at t = 0), by least squares over the window."""
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    points = int(np.ceil((stop - start) * frequencies.max() * per_period))
    grid, samples = uniform(time, wave, start, stop, max(points, 8))
    columns = [np.ones_like(grid)]
    for frequency in frequencies:
        columns += [np.cos(2 * np.pi * frequency * grid), np.sin(2 * np.pi * frequency * grid)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    return solution[0], solution[1::2] - 1j * solution[2::2]


def envelope(time, wave, frequencies, window, step, start, stop):
    """Tone amplitudes and DC level over sliding windows, given at each window's centre."""
    count = int(np.floor((stop - start - window) / step + 1e-6)) + 1
    if count < 1:
        raise MeasureError("no window fits between start and stop")
    ends = start + window + step * np.arange(count)
    fits = [fit(time, wave, frequencies, end - window, end) for end in ends]
    return ends - window / 2, np.array([np.abs(tones) for _, tones in fits]), np.array([dc for dc, _ in fits])


def fit_samples(time, wave, frequencies, start, stop, slope=False):
    """DC level, complex peak amplitude of each tone and, if asked, the slope
    in units per second, by least squares on the solver's own samples.

    A trapezoidal run at 12.5 ps holds about 14 samples a period, where the
    even grid of fit() would read a tone some 1.7% low from straight lines
    between them."""
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    inside = (time >= start) & (time <= stop)
    if stop <= start or start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    if np.count_nonzero(inside) < 4 * len(frequencies) + 4:
        raise MeasureError(f"too few samples between {start:.4g} and {stop:.4g} s")
    grid, samples = time[inside], wave[inside]
    columns = [np.ones_like(grid)] + ([grid - (start + stop) / 2] if slope else [])
    for frequency in frequencies:
        columns += [np.cos(2 * np.pi * frequency * grid), np.sin(2 * np.pi * frequency * grid)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    tones = solution[-2 * len(frequencies)::2] - 1j * solution[-2 * len(frequencies) + 1::2]
    return (solution[0], tones, solution[1]) if slope else (solution[0], tones)
