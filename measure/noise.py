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
