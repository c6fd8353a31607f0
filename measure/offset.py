import argparse
import sys

import numpy as np

from measure import MeasurementError, report
from measure.waveform import falling_edges, read_columns, require, value_at

SAMPLE_LEAD = 50e-9
MINIMUM_CLOCKS = 10


def output_offset(samples, ratio, skip):
    samples = np.asarray(samples, dtype=float)
    if ratio <= 0:
        raise MeasurementError(f"capacitor ratio must be positive, not {ratio}")
    used = samples[skip:]
    if len(used) < MINIMUM_CLOCKS:
        raise MeasurementError(f"truncated record: {len(used)} clocks after the first {skip}, at least {MINIMUM_CLOCKS} needed")

    # the charge error of each clock drives v1 along a straight line while v2 is held at zero, and the
    # closed loop cancels it only when v2 = error charge / cfb, which is ratio times the slope
    clock = np.arange(len(used), dtype=float)
    slope, _ = np.polyfit(clock, used, 1)
    residual = used - np.polyval([slope, _], clock)
    return slope * ratio, float(np.sqrt(np.mean(residual ** 2)))


def measure(path, ratio, skip):
    time, v1, phase = require(read_columns(path), ["time", "v1", "p1"], path)
    edges = falling_edges(time, phase, 0.5 * phase.max())
    edges = edges[edges - SAMPLE_LEAD >= time[0]]
    return output_offset(value_at(time, v1, edges - SAMPLE_LEAD), ratio, skip)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.offset")
    parser.add_argument("--ratio", type=float, required=True, help="ca / cfb of integrator 1")
    parser.add_argument("--skip", type=int, default=5, help="clocks after reset release left out of the fit")
    parser.add_argument("--file", default="offset.dat", help="wrdata file in $SIGNOFF_DIR with columns time v1 p1")
    options = parser.parse_args(arguments)

    def compute(folder):
        offset, residual = measure(folder / options.file, options.ratio, options.skip)
        return [f"output_mv = {offset * 1e3:.4f}",
                f"drift_residual_uv = {residual * 1e6:.3f}"]

    return report("offset", compute)


if __name__ == "__main__":
    sys.exit(main())
