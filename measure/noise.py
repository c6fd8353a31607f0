import math

import numpy as np

from measure import MeasurementError

BOLTZMANN = 1.380649e-23


def band_noise(frequency, density, low, high):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise MeasurementError("noise frequency and density must be one-dimensional, equal and at least two long")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasurementError("noise data hold NaN or infinite values")
    if np.any(frequency <= 0.0) or np.any(np.diff(frequency) <= 0.0):
        raise MeasurementError("noise frequencies must be positive and increasing")
    if np.any(density <= 0.0):
        raise MeasurementError("noise density must be positive")
    if not 0.0 < low < high:
        raise MeasurementError(f"band {low} Hz to {high} Hz is empty")
    if low < frequency[0] or high > frequency[-1]:
        raise MeasurementError(
            f"band {low:.6g} Hz to {high:.6g} Hz lies outside the grid {frequency[0]:.6g} Hz to {frequency[-1]:.6g} Hz")

    inside = (frequency > low) & (frequency < high)
    edges = np.exp(np.interp(np.log([low, high]), np.log(frequency), np.log(density)))
    grid = np.concatenate([[low], frequency[inside], [high]])
    values = np.concatenate([[edges[0]], density[inside], [edges[1]]])
    power = values ** 2
    return math.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid)))


def kt_over_c(capacitance, temperature=300.0):
    capacitance = np.asarray(capacitance, dtype=float)
    if np.any(capacitance <= 0.0) or temperature <= 0.0:
        raise MeasurementError("capacitance and temperature must be positive")
    return np.sqrt(BOLTZMANN * temperature / capacitance)


def root_sum_square(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("root-sum-square needs finite values")
    return math.sqrt(np.sum(values ** 2))


def shaped_band_noise(frequency, density, low, high, gain, points=4001):
    """rms of density times gain(f) from low to high, on a fine log grid between the given points."""
    band_noise(frequency, density, low, high)
    grid = np.geomspace(low, high, points)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density))) * np.abs(gain(grid))
    power = values ** 2
    return math.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid)))


def folded_density(frequency, density, clock, fall=10.0):
    """Flat density in 0 to fs/2 of noise sampled once a clock, from its spectrum above fs/2.

    The sampled sequence holds the spectrum at every k fs +- f, so in the band it is flat with
    density^2 = sum over k >= 1 of 2 S(k fs), which is 2/fs times the integral of S from fs/2 up.
    The spectrum must have fallen by fall from fs to its end, or the sweep stops too early.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if not clock > 0.0:
        raise MeasurementError(f"clock {clock} Hz is not positive")
    if frequency.ndim != 1 or frequency.size < 2 or not frequency[0] <= clock / 2 < clock < frequency[-1]:
        raise MeasurementError(f"sampled-noise spectrum must run from below {clock / 2:.6g} Hz to far above {clock:.6g} Hz")
    rms = band_noise(frequency, density, clock / 2, frequency[-1])
    at_clock = np.exp(np.interp(np.log(clock), np.log(frequency), np.log(density)))
    if density[-1] * fall > at_clock:
        raise MeasurementError(
            f"sampled-noise spectrum has not fallen by {fall:g} from {clock:.6g} Hz to its end at {frequency[-1]:.6g} Hz")
    return math.sqrt(2.0 / clock) * rms
