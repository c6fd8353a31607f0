import argparse
import sys

import numpy as np

from measure import MeasurementError, report
from measure.stepfit import MINIMUM_SAMPLES, fit_step
from measure.waveform import clock_period, falling_edges, pulse_widths, read_columns, require, value_at

SAMPLE_LEAD = 50e-9
HOLD_WINDOW = 0.5e-6


def read_record(path):
    return require(read_columns(path), ["time", "vout", "p1"], path)


def measure(path, amplitude, step_time, offset=False):
    return fit_record(*read_record(path), amplitude, step_time, offset, path)


def fit_record(time, vout, phase, amplitude, step_time, offset, path):
    if not time[0] <= step_time < time[-1]:
        raise MeasurementError(f"step time {step_time:.6g} s lies outside the record of {path}")

    edges = falling_edges(time, phase, 0.5 * phase.max())
    edges = edges[(edges > step_time) & (edges - SAMPLE_LEAD >= time[0])]
    if len(edges) < MINIMUM_SAMPLES:
        raise MeasurementError(
            f"truncated record: {len(edges)} p1 falling edges after the step, at least {MINIMUM_SAMPLES} needed")

    period = clock_period(edges)
    samples = value_at(time, vout, edges - SAMPLE_LEAD)
    return fit_step(samples, (edges[0] - step_time) / period, amplitude, 1.0 / period, offset=offset)


def shortest_pulse(time, phase):
    return float(pulse_widths(time, phase, 0.5 * phase.max()).min())


def end_of_p1_change(time, vout, phase, step_time, window=HOLD_WINDOW, lead=SAMPLE_LEAD):
    """Largest peak-to-peak change of the output over the window that ends at each sampling instant.

    The output is read as an ADC would read it, lead before each p1 falling edge after the step, so
    the window covers the last part of p1 and leaves out the edge itself.
    """
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    edges = falling_edges(time, phase, 0.5 * phase.max())
    edges = edges[edges > step_time]
    if len(edges) == 0:
        raise MeasurementError("no p1 falling edge after the step")
    ends = edges - lead
    starts = ends - window
    if starts[0] < time[0]:
        raise MeasurementError(f"the window before the p1 edge at {edges[0]:.6g} s starts before the record")

    worst = 0.0
    for start, end in zip(starts, ends):
        inside = slice(np.searchsorted(time, start, side="right"), np.searchsorted(time, end, side="left"))
        values = np.concatenate([np.interp([start, end], time, vout), vout[inside]])
        worst = max(worst, float(np.ptp(values)))
    return worst


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.step")
    parser.add_argument("--amplitude", type=float, required=True, help="differential input step in V")
    parser.add_argument("--step-time", type=float, required=True, help="time of the input step in s")
    parser.add_argument("--file", default="step.dat", help="wrdata file in $SIGNOFF_DIR with columns time vout p1")
    parser.add_argument("--free-offset", action="store_true",
                        help="fit an output offset that builds up with the filter from the step")
    options = parser.parse_args(arguments)

    def compute(folder):
        path = folder / options.file
        time, vout, phase = read_record(path)
        fit = fit_record(time, vout, phase, options.amplitude, options.step_time, options.free_offset, path)
        return [f"corner_hz = {fit.corner_hz:.4f}",
                f"dc_gain_db = {fit.dc_gain_db:.5f}",
                f"prefilter_hz = {fit.prefilter_hz:.1f}",
                f"fit_residual_mv = {fit.residual_rms * 1e3:.5f}",
                f"p1_width_min_us = {shortest_pulse(time, phase) * 1e6:.5f}",
                f"output_end_change_uv = {end_of_p1_change(time, vout, phase, options.step_time) * 1e6:.4f}"]

    return report("step", compute)


if __name__ == "__main__":
    sys.exit(main())
