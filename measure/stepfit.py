import math
from dataclasses import dataclass

import numpy as np

from measure import MeasurementError

MINIMUM_SAMPLES = 100
TAU_RANGE = (1e-3, 1e4)


@dataclass(frozen=True)
class StepFit:
    corner_hz: float
    dc_gain_db: float
    gain: float
    prefilter_hz: float
    offset: float
    initial: float
    residual_rms: float
    gain_sigma_db: float
    corner_sigma_hz: float
    a1: float
    a2: float
    iterations: int


def section(a1, a2, signal):
    scale = 1.0 + a1 + a2
    output = [0.0] * len(signal)
    last = before = previous = 0.0
    for n, value in enumerate(signal):
        current = scale * previous - a1 * last - a2 * before
        output[n] = current
        before, last, previous = last, current, value
    return output


def coefficients(theta):
    tau = math.exp(theta[0])
    s1 = math.exp(theta[1])
    s2 = math.exp(theta[2])
    return tau, s1 + s2 - 2.0, 1.0 - s2


def admissible(theta):
    if not np.all(np.isfinite(theta)) or theta[1] > math.log(4.0) or theta[2] > math.log(2.0):
        return False
    tau, a1, a2 = coefficients(theta)
    return TAU_RANGE[0] <= tau <= TAU_RANGE[1] and a2 > -1.0 and 1.0 - a1 + a2 > 0.0


def prefiltered(tau, delta, count):
    return 1.0 - np.exp(-(np.arange(count) + delta) / tau)


def basis(theta, delta, count, offset):
    tau, a1, a2 = coefficients(theta)
    columns = [section(a1, a2, prefiltered(tau, delta, count).tolist())]
    if offset:
        columns.append(section(a1, a2, [1.0] * count))
    columns.append([1.0] * count)
    return np.array(columns).T


def projected(theta, samples, delta, offset):
    if not admissible(theta):
        return None, None
    matrix = basis(theta, delta, len(samples), offset)
    if not np.all(np.isfinite(matrix)):
        return None, None
    weights = np.linalg.lstsq(matrix, samples, rcond=None)[0]
    return samples - matrix @ weights, weights


def starting_points(samples, delta, offset):
    # the section written with cumulative sums is linear in its coefficients and averages noise
    count = len(samples)
    ones = np.ones(count)
    once = delayed(np.cumsum(samples))
    twice = delayed(np.cumsum(np.cumsum(samples)))
    ramp = delayed(np.cumsum(np.cumsum(ones)))
    candidates = []
    for tau in np.geomspace(0.05, 200.0, 31):
        drive = delayed(np.cumsum(np.cumsum(prefiltered(tau, delta, count))))
        regressors = np.column_stack([once, twice, drive, ramp, ones, np.arange(count)])
        norms = np.linalg.norm(regressors, axis=0)
        solution = np.linalg.lstsq(regressors / norms, samples, rcond=None)[0] / norms
        s2, s1 = -solution[0], -solution[1]
        if s1 <= 0.0 or s2 <= 0.0:
            continue
        theta = np.log([tau, s1, s2])
        residual, _ = projected(theta, samples, delta, offset)
        if residual is None:
            continue
        candidates.append((residual @ residual, tuple(theta)))
    if not candidates:
        raise MeasurementError("step fit found no stable starting point")
    chosen = set(theta for _, theta in candidates[::2]) | {min(candidates)[1]}
    return [np.array(theta) for theta in sorted(chosen)]


def delayed(sequence):
    return np.concatenate([[0.0], sequence[:-1]])


def jacobian(theta, samples, delta, offset, residual):
    step = 1e-6
    columns = []
    for index in range(len(theta)):
        shift = np.zeros(len(theta))
        shift[index] = step
        upper, _ = projected(theta + shift, samples, delta, offset)
        lower, _ = projected(theta - shift, samples, delta, offset)
        if upper is None and lower is None:
            raise MeasurementError("step fit left the stable region")
        if upper is None:
            columns.append((residual - lower) / step)
        elif lower is None:
            columns.append((upper - residual) / step)
        else:
            columns.append((upper - lower) / (2 * step))
    return np.array(columns).T


def levenberg_marquardt(theta, samples, delta, offset, max_iterations):
    residual, _ = projected(theta, samples, delta, offset)
    total = residual @ residual
    exact = 1e-24 * (samples @ samples)
    damping = 1e-3
    for iteration in range(1, max_iterations + 1):
        matrix = jacobian(theta, samples, delta, offset, residual)
        normal = matrix.T @ matrix
        gradient = matrix.T @ residual
        scale = np.diag(np.diag(normal) + 1e-12 * np.trace(normal))

        while True:
            trial = theta - np.linalg.solve(normal + damping * scale, gradient)
            trial[0] = np.clip(trial[0], *np.log(TAU_RANGE))
            step = trial - theta
            trial_residual, _ = projected(trial, samples, delta, offset)
            if trial_residual is not None and trial_residual @ trial_residual < total:
                break
            damping *= 4.0
            # no step lowers the cost any more, so the minimum is reached to rounding
            if damping > 1e12:
                return theta, iteration

        theta = trial
        residual = trial_residual
        previous, total = total, trial_residual @ trial_residual
        damping = max(damping / 3.0, 1e-12)
        if total <= exact or np.max(np.abs(step)) < 1e-9 or previous - total <= 1e-14 * previous:
            return theta, iteration

    raise MeasurementError(f"step fit did not converge in {max_iterations} iterations")


def relative_magnitude(frequency, a1, a2, prefilter_hz, fs):
    z = np.exp(-2j * np.pi * np.asarray(frequency) / fs)
    section_gain = abs(1.0 + a1 + a2) / np.abs(1.0 + a1 * z + a2 * z * z)
    return section_gain / np.sqrt(1.0 + (np.asarray(frequency) / prefilter_hz) ** 2)


def corner_frequency(a1, a2, prefilter_hz, fs):
    half_power = 1.0 / math.sqrt(2.0)
    grid = np.geomspace(fs * 1e-7, fs / 2, 4001)
    below = np.flatnonzero(relative_magnitude(grid, a1, a2, prefilter_hz, fs) < half_power)
    if below.size == 0:
        raise MeasurementError("fitted response does not fall 3 dB below half the sampling rate")
    if below[0] == 0:
        raise MeasurementError("fitted response is 3 dB down at the lowest frequency")

    low, high = math.log(grid[below[0] - 1]), math.log(grid[below[0]])
    for _ in range(60):
        middle = 0.5 * (low + high)
        if relative_magnitude(math.exp(middle), a1, a2, prefilter_hz, fs) < half_power:
            high = middle
        else:
            low = middle
    return math.exp(0.5 * (low + high))


def chain_corner(theta, fs):
    tau, a1, a2 = coefficients(theta)
    return corner_frequency(a1, a2, fs / (2 * math.pi * tau), fs)


def cost(theta, samples, delta, offset):
    residual, _ = projected(theta, samples, delta, offset)
    return residual @ residual


def uncertainties(theta, weights, samples, delta, offset, fs, rms):
    # sigma of gain and corner from the residual, floored at the nine digits that wrdata prints
    count = len(samples)
    noise = max(rms * math.sqrt(count / (count - len(theta) - len(weights))), 1e-9 * abs(weights[0]))
    step = 1e-6
    columns = []
    for index in range(len(theta)):
        shift = np.zeros(len(theta))
        shift[index] = step
        upper = basis(theta + shift, delta, count, offset) @ weights
        lower = basis(theta - shift, delta, count, offset) @ weights
        columns.append((upper - lower) / (2 * step))
    matrix = np.column_stack(columns + [basis(theta, delta, count, offset)])
    norms = np.linalg.norm(matrix, axis=0)
    if not np.all(norms > 0.0):
        return math.inf, math.inf
    _, singular, right = np.linalg.svd(matrix / norms, full_matrices=False)
    if singular[-1] < 1e-10 * singular[0]:
        return math.inf, math.inf
    covariance = noise ** 2 * (right.T / singular ** 2) @ right / np.outer(norms, norms)

    gain_sigma_db = 20 / math.log(10) * math.sqrt(covariance[3, 3]) / abs(weights[0])

    slope = []
    for index in range(len(theta)):
        shift = np.zeros(len(theta))
        shift[index] = 1e-5
        slope.append((chain_corner(theta + shift, fs) - chain_corner(theta - shift, fs)) / 2e-5)
    slope = np.array(slope)
    corner_sigma_hz = math.sqrt(slope @ covariance[:3, :3] @ slope)
    return gain_sigma_db, corner_sigma_hz


def fit_step(samples, delta, amplitude, fs, offset=True, max_residual=0.01, max_gain_sigma_db=0.02,
             max_corner_sigma=0.001, max_iterations=200):
    # inputs
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1:
        raise MeasurementError("step samples must be one-dimensional")
    if len(samples) < MINIMUM_SAMPLES:
        raise MeasurementError(f"truncated record: {len(samples)} samples, at least {MINIMUM_SAMPLES} needed")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("step samples hold NaN or infinite values")
    # the divider restarts the filter clock a few bench clocks after reset release, when the step comes
    if not 0.0 < delta <= 8.0:
        raise MeasurementError(f"delay from the step to the first sample is {delta:.4g} clocks, outside 0 to 8")
    if amplitude == 0.0 or not math.isfinite(amplitude):
        raise MeasurementError(f"step amplitude {amplitude} is not usable")
    if not fs > 0.0:
        raise MeasurementError(f"sampling rate {fs} is not positive")
    if np.ptp(samples) == 0.0:
        raise MeasurementError("step samples are constant: no response in the record")

    # the prefilter pole and a fast section pole can trade places, so starts across the range are refined
    fits = [levenberg_marquardt(start, samples, delta, offset, max_iterations)
            for start in starting_points(samples, delta, offset)]
    theta, iterations = min(fits, key=lambda fit: cost(fit[0], samples, delta, offset))
    residual, weights = projected(theta, samples, delta, offset)
    tau, a1, a2 = coefficients(theta)
    prefilter_hz = fs / (2 * math.pi * tau)
    corner_hz = chain_corner(theta, fs)

    # quality
    span = np.ptp(samples)
    rms = math.sqrt(residual @ residual / len(samples))
    if rms > max_residual * span:
        raise MeasurementError(
            f"step fit residual {rms * 1e3:.4g} mV rms is too large against a {span * 1e3:.4g} mV response")

    gain = float(weights[0] / amplitude)
    if gain <= 0.0:
        raise MeasurementError(f"step response is inverted: DC gain {gain:.4g}")

    gain_sigma_db, corner_sigma_hz = uncertainties(theta, weights, samples, delta, offset, fs, rms)
    if gain_sigma_db > max_gain_sigma_db:
        raise MeasurementError(
            f"DC gain is not determined by the record: sigma {gain_sigma_db:.3g} dB"
            + (" (the free offset takes the place of the gain)" if offset else ""))
    if corner_sigma_hz > max_corner_sigma * corner_hz:
        raise MeasurementError(f"corner is not determined by the record: sigma {corner_sigma_hz:.3g} Hz")

    return StepFit(
        corner_hz=corner_hz,
        dc_gain_db=20 * math.log10(gain),
        gain=gain,
        prefilter_hz=prefilter_hz,
        offset=float(weights[1]) if offset else 0.0,
        initial=float(weights[-1]),
        residual_rms=rms,
        gain_sigma_db=gain_sigma_db,
        corner_sigma_hz=corner_sigma_hz,
        a1=a1,
        a2=a2,
        iterations=iterations,
    )
