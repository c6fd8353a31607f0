import math

import numpy as np

from measure import MeasurementError
from measure.step import SAMPLE_LEAD, read_record
from measure.waveform import clock_period, falling_edges, value_at


def samples(time, vout, phase):
    """The output 50 ns before each p1 falling edge, where an ADC takes it, and the clock period."""
    time = np.asarray(time, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if phase.max() <= 0:
        raise MeasurementError("p1 never rises in the record")
    edges = falling_edges(time, phase, 0.5 * phase.max())
    edges = edges[edges - SAMPLE_LEAD >= time[0]]
    if len(edges) < 3:
        raise MeasurementError(f"only {len(edges)} p1 falling edges in the record")

    period = clock_period(edges)
    instants = edges - SAMPLE_LEAD
    return instants, value_at(time, vout, instants), period


def folded(frequency, rate):
    """Frequency at which a tone lands in a sequence sampled at rate."""
    if not (math.isfinite(frequency) and frequency > 0 and math.isfinite(rate) and rate > 0):
        raise MeasurementError(f"a tone of {frequency} Hz sampled at {rate} Hz")
    return abs(frequency - rate * round(frequency / rate))


def amplitude(instants, values, period, frequency, settle):
    """Peak amplitude at the folded frequency, fitted over a whole number of its periods after settle.

    The fit holds a cosine, a sine and a constant. Over whole periods of evenly spaced samples it
    equals one bin of a discrete Fourier transform, so tones at other frequencies leave it alone.
    """
    instants = np.asarray(instants, dtype=float)
    values = np.asarray(values, dtype=float)
    tone = folded(frequency, 1.0 / period)
    if tone < 1e-9 / period:
        raise MeasurementError(f"{frequency} Hz lands on DC when sampled every {period:.6g} s")

    kept = instants >= settle
    start = int(np.argmax(kept)) if kept.any() else len(instants)
    available = len(instants) - start
    cycles = math.floor(available * period * tone + 1e-9)
    if cycles < 1:
        raise MeasurementError(
            f"the record after {settle:.6g} s holds {available} samples, less than one period of {tone:.6g} Hz")
    count = int(round(cycles / (period * tone)))
    count = min(count, available)

    window = instants[start:start + count]
    phase = 2 * math.pi * tone * (window - window[0])
    columns = np.column_stack([np.cos(phase), np.sin(phase), np.ones(count)])
    weights = np.linalg.lstsq(columns, values[start:start + count], rcond=None)[0]
    return float(math.hypot(weights[0], weights[1]))


def measure(path, frequency, settle):
    """Output amplitude of a model record at a tone's frequency, folded by the filter clock."""
    instants, values, period = samples(*read_record(path))
    return amplitude(instants, values, period, frequency, settle)


def rejection_db(signal, alias):
    if not (math.isfinite(signal) and math.isfinite(alias)) or signal <= 0 or alias <= 0:
        raise MeasurementError(f"output amplitudes {signal:.6g} and {alias:.6g} V must be positive")
    return 20 * math.log10(signal / alias)
