import argparse
import math
import sys

import numpy as np

from measure import MeasurementError, run_folder
from measure.waveform import read_columns, require, value_at

RIPPLE_AMPLITUDE = 0.020
RIPPLE_FREQUENCY = 1e3
WINDOW = 3e-3
POINTS = 6000


def fit_sine(time, value, start, length=WINDOW, frequency=RIPPLE_FREQUENCY):
    time = np.asarray(time, dtype=float)
    if start < time[0] or start + length > time[-1]:
        raise MeasurementError(
            f"window {start:.6g} s to {start + length:.6g} s does not fit in the record "
            f"from {time[0]:.6g} s to {time[-1]:.6g} s")

    # resampled on an even grid so that dense solver steps do not weigh more
    grid = np.linspace(start, start + length, POINTS)
    samples = value_at(time, value, grid)
    phase = 2 * math.pi * frequency * grid
    regressors = np.column_stack([np.sin(phase), np.cos(phase), np.ones(POINTS), grid - start])
    solution = np.linalg.lstsq(regressors, samples, rcond=None)[0]
    return math.hypot(solution[0], solution[1])


def rejection(time, rippled, quiet, start):
    amplitude = fit_sine(time, np.asarray(rippled) - np.asarray(quiet), start)
    # a rejection above 160 dB means the supply ripple never reached the circuit
    if amplitude < RIPPLE_AMPLITUDE * 1e-8:
        raise MeasurementError("the runs with and without ripple are identical: no ripple was applied")
    return 20 * math.log10(RIPPLE_AMPLITUDE / amplitude), amplitude


def measure(path, start):
    time, rippled, quiet = require(read_columns(path), ["time", "vout_ripple", "vout_quiet"], path)
    return rejection(time, rippled, quiet, start)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.ripple")
    parser.add_argument("--window-start", type=float, required=True, help="start of the 3 ms window in s")
    parser.add_argument("--file", default="ripple.dat",
                        help="wrdata file in $SIGNOFF_DIR with columns time vout_ripple vout_quiet")
    options = parser.parse_args(arguments)

    try:
        folder = run_folder()
        rejection_db, amplitude = measure(folder / options.file, options.window_start)
    except MeasurementError as error:
        print(f"ripple: {error}", file=sys.stderr)
        return 1

    print(f"rejection_db = {rejection_db:.3f}")
    print(f"ripple_uv = {amplitude * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
