import argparse
import sys

import numpy as np

from measure import MeasurementError, report
from measure.waveform import read_columns, require

LOW_FREQUENCY = 100.0
LOOPS = {"loop1.dat": "ota1", "loop2.dat": "ota2", "loop3.dat": "ota1_cm", "loop4.dat": "ota2_cm"}


def margin(frequency, loop_gain, low_frequency=LOW_FREQUENCY):
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop_gain.shape or len(frequency) < 3:
        raise MeasurementError("loop gain and frequency must be one-dimensional, of equal length and at least 3 points")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(loop_gain)):
        raise MeasurementError("loop gain holds NaN or infinite values")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError("frequencies must be positive and rising")
    if not frequency[0] <= low_frequency <= frequency[-1]:
        raise MeasurementError(f"{low_frequency} Hz lies outside the sweep")

    # the return ratio of a negative-feedback loop is positive and real at low frequency
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) > 90:
        raise MeasurementError(f"loop phase is {phase[0]:.1f} deg at the lowest frequency: not negative feedback")

    magnitude = np.abs(loop_gain)
    below = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if len(below) == 0:
        raise MeasurementError("the loop gain never falls through unity in the sweep")
    index = below[0]

    # crossing on a log-log line between the two points
    fraction = np.log(magnitude[index]) / np.log(magnitude[index] / magnitude[index + 1])
    log_frequency = np.log(frequency[index]) + fraction * np.log(frequency[index + 1] / frequency[index])
    unity_hz = float(np.exp(log_frequency))
    unity_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
    low_gain_db = 20 * np.log10(np.interp(np.log(low_frequency), np.log(frequency), magnitude))
    return float(180 + unity_phase), unity_hz, float(low_gain_db)


def measure(path):
    frequency, real, imaginary = require(read_columns(path), ["frequency", "t_re", "t_im"], path)
    return margin(frequency, real + 1j * imaginary)


def figures(name, margin_deg, unity_hz, gain_db):
    return [f"{name}_pm_deg = {margin_deg:.2f}",
            f"{name}_ugf_mhz = {unity_hz / 1e6:.4f}",
            f"{name}_gain_db = {gain_db:.2f}"]


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.loop")
    parser.parse_args(arguments)

    def compute(folder):
        lines = []
        for file, name in LOOPS.items():
            lines += figures(name, *measure(folder / file))
        return lines

    return report("loop", compute)


if __name__ == "__main__":
    sys.exit(main())
