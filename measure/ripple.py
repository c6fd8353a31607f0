"""Supply ripple rejection from one transient of the whole filter.

After reset release the output moves to its mismatch offset with the
filter's own response, exp(-sigma t) (a cos(wd t) + b sin(wd t)) plus a
constant; for the second-order Butterworth section sigma = wd =
2 pi fc / sqrt(2), 1111 /s at 250 Hz. Over a 3 ms window that tail has a
1 kHz component of about 9% of the offset, which a bare sine fit would
read as ripple. The fit below carries the tail's two terms beside the
1 kHz sine and cosine, a constant and a slope, so the tail is taken out
rather than waited out.

The summing nodes' common mode settles after release too, as exp(-t/tau)
with tau = (CA/Cfb) clocks for integrator 1 and CB/(C2 + CQ) clocks for
integrator 2. Mismatch converts part of it to the differential output,
where it has a 1 kHz component of its own, so each such tail is a column
of the fit as well.
"""
import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from measure import MeasurementError, report
from measure.waveform import read_columns, require, value_at

RIPPLE_AMPLITUDE = 0.020
RIPPLE_FREQUENCY = 1e3
WINDOW = 3e-3
POINTS = 6000


@dataclass(frozen=True)
class WindowFit:
    amplitude: float
    constant: float


def fit_window(time, value, start, release=None, corner_hz=None, tails=(),
               length=WINDOW, frequency=RIPPLE_FREQUENCY):
    """Sine amplitude at frequency over [start, start + length], and the constant.

    With release and corner_hz the filter's natural response from release
    is fitted too; without them only a constant and a slope are. tails
    holds the time constants in s of common-mode tails, exp(-t/tau). The
    constant is the level at the window's middle with every tail gone.
    """
    time = np.asarray(time, dtype=float)
    if start < time[0] or start + length > time[-1]:
        raise MeasurementError(
            f"window {start:.6g} s to {start + length:.6g} s does not fit in the record "
            f"from {time[0]:.6g} s to {time[-1]:.6g} s")
    for tau in tails:
        if not math.isfinite(tau) or tau <= 0:
            raise MeasurementError(f"tail time constant {tau} s is not positive")

    # resampled on an even grid so that dense solver steps do not weigh more
    grid = np.linspace(start, start + length, POINTS)
    samples = value_at(time, value, grid)
    phase = 2 * math.pi * frequency * grid
    columns = [np.sin(phase), np.cos(phase), np.ones(POINTS), grid - (start + length / 2)]
    if corner_hz is not None:
        if release is None or release > start:
            raise MeasurementError("the settling tail needs a release time before the window")
        rate = 2 * math.pi * corner_hz / math.sqrt(2)
        since = grid - release
        # scaled to 1 at the window's start so the columns stay comparable
        decay = np.exp(-rate * (since - (start - release)))
        columns += [decay * np.cos(rate * since), decay * np.sin(rate * since)]
    columns += [np.exp(-(grid - start) / tau) for tau in tails]
    solution = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)[0]
    return WindowFit(math.hypot(solution[0], solution[1]), float(solution[2]))


def fit_sine(time, value, start, release=None, corner_hz=None, tails=(),
             length=WINDOW, frequency=RIPPLE_FREQUENCY):
    return fit_window(time, value, start, release, corner_hz, tails, length, frequency).amplitude


def tail_constants(clock_period, ratios):
    if not clock_period > 0:
        raise MeasurementError(f"clock period {clock_period} s is not positive")
    if any(not ratio > 0 for ratio in ratios):
        raise MeasurementError(f"tail capacitor ratios {list(ratios)} must be positive")
    return [ratio * clock_period for ratio in ratios]


def rejection(time, vout, start, release, corner_hz, tails=()):
    fit = fit_window(time, vout, start, release, corner_hz, tails)
    # a rejection above 160 dB means the supply ripple never reached the circuit
    if fit.amplitude < RIPPLE_AMPLITUDE * 1e-8:
        raise MeasurementError("no 1 kHz component at all: no ripple was applied")
    return 20 * math.log10(RIPPLE_AMPLITUDE / fit.amplitude), fit.amplitude, fit.constant


def measure(path, start, release, corner_hz, tails=()):
    time, vout = require(read_columns(path), ["time", "vout"], path)
    return rejection(time, vout, start, release, corner_hz, tails)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.ripple")
    parser.add_argument("--window-start", type=float, required=True, help="start of the 3 ms window in s")
    parser.add_argument("--release", type=float, required=True, help="reset release in s")
    parser.add_argument("--corner-hz", type=float, required=True, help="the filter's -3 dB point in Hz")
    parser.add_argument("--clock-period", type=float, required=True, help="filter clock period in s")
    parser.add_argument("--tail-ratio", type=float, action="append", required=True,
                        help="common-mode tail time constant in clocks (CA/Cfb, CB/(C2 + CQ)); repeat for each")
    parser.add_argument("--file", default="ripple.dat",
                        help="wrdata file in $SIGNOFF_DIR with columns time vout")
    options = parser.parse_args(arguments)

    def compute(folder):
        tails = tail_constants(options.clock_period, options.tail_ratio)
        rejection_db, amplitude, constant = measure(folder / options.file, options.window_start,
                                                    options.release, options.corner_hz, tails)
        return [f"rejection_db = {rejection_db:.3f}",
                f"ripple_uv = {amplitude * 1e6:.4f}",
                f"output_dc_mv = {constant * 1e3:.4f}"]

    return report("ripple", compute)


if __name__ == "__main__":
    sys.exit(main())
