"""Supply ripple rejection from one transient of the whole filter.

After reset release the output moves to its mismatch offset with the
filter's own response, exp(-sigma t) (a cos(wd t) + b sin(wd t)) plus a
constant; for the second-order Butterworth section sigma = wd =
2 pi fc / sqrt(2), 1111 /s at 250 Hz. Over a 3 ms window that tail has a
1 kHz component of about 9% of the offset, which a bare sine fit would
read as ripple. The fit below carries the tail's two terms beside the
1 kHz sine and cosine, a constant and a slope, so the tail is taken out
rather than waited out.
"""
import argparse
import math
import sys

import numpy as np

from measure import MeasurementError, report
from measure.waveform import read_columns, require, value_at

RIPPLE_AMPLITUDE = 0.020
RIPPLE_FREQUENCY = 1e3
WINDOW = 3e-3
POINTS = 6000


def fit_sine(time, value, start, release=None, corner_hz=None,
             length=WINDOW, frequency=RIPPLE_FREQUENCY):
    """Amplitude of the sine at frequency over [start, start + length].

    With release and corner_hz the filter's natural response from release
    is fitted too; without them only a constant and a slope are.
    """
    time = np.asarray(time, dtype=float)
    if start < time[0] or start + length > time[-1]:
        raise MeasurementError(
            f"window {start:.6g} s to {start + length:.6g} s does not fit in the record "
            f"from {time[0]:.6g} s to {time[-1]:.6g} s")

    # resampled on an even grid so that dense solver steps do not weigh more
    grid = np.linspace(start, start + length, POINTS)
    samples = value_at(time, value, grid)
    phase = 2 * math.pi * frequency * grid
    columns = [np.sin(phase), np.cos(phase), np.ones(POINTS), grid - start]
    if corner_hz is not None:
        if release is None or release > start:
            raise MeasurementError("the settling tail needs a release time before the window")
        rate = 2 * math.pi * corner_hz / math.sqrt(2)
        since = grid - release
        # scaled to 1 at the window's start so the columns stay comparable
        decay = np.exp(-rate * (since - (start - release)))
        columns += [decay * np.cos(rate * since), decay * np.sin(rate * since)]
    solution = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)[0]
    return math.hypot(solution[0], solution[1])


def rejection(time, vout, start, release, corner_hz):
    amplitude = fit_sine(time, vout, start, release, corner_hz)
    # a rejection above 160 dB means the supply ripple never reached the circuit
    if amplitude < RIPPLE_AMPLITUDE * 1e-8:
        raise MeasurementError("no 1 kHz component at all: no ripple was applied")
    return 20 * math.log10(RIPPLE_AMPLITUDE / amplitude), amplitude


def measure(path, start, release, corner_hz):
    time, vout = require(read_columns(path), ["time", "vout"], path)
    return rejection(time, vout, start, release, corner_hz)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.ripple")
    parser.add_argument("--window-start", type=float, required=True, help="start of the 3 ms window in s")
    parser.add_argument("--release", type=float, required=True, help="reset release in s")
    parser.add_argument("--corner-hz", type=float, required=True, help="the filter's -3 dB point in Hz")
    parser.add_argument("--file", default="ripple.dat",
                        help="wrdata file in $SIGNOFF_DIR with columns time vout")
    options = parser.parse_args(arguments)

    def compute(folder):
        rejection_db, amplitude = measure(folder / options.file, options.window_start,
                                          options.release, options.corner_hz)
        return [f"rejection_db = {rejection_db:.3f}",
                f"ripple_uv = {amplitude * 1e6:.4f}"]

    return report("ripple", compute)


if __name__ == "__main__":
    sys.exit(main())
