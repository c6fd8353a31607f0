import argparse
import sys
from dataclasses import dataclass

import numpy as np

from measure import MeasurementError, report
from measure.waveform import falling_edges, read_columns, require, value_at

SAMPLE_LEAD = 50e-9
MINIMUM_CLOCKS = 10


@dataclass(frozen=True)
class Integrator2:
    cb: float
    c2: float
    cq: float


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


def integrator2_error(v1, w2, integrator, skip):
    """Integrator 2's error charge per clock, over c2, from its output w2 and its input v1.

    Both are sampled at the end of p1. Integrator 2 does not delay, so each clock
    (cb + cq) w2[n+1] = cb w2[n] + c2 v1[n+1] + error. In the closed loop the same error
    moves v1 by -error / c2 at DC and leaves v2 alone.
    """
    v1 = np.asarray(v1, dtype=float)
    w2 = np.asarray(w2, dtype=float)
    if v1.shape != w2.shape:
        raise MeasurementError("v1 and w2 must be sampled at the same clocks")
    if min(integrator.cb, integrator.c2, integrator.cq) <= 0:
        raise MeasurementError(f"integrator 2 capacitors must be positive, not {integrator}")
    if len(v1) - skip - 1 < MINIMUM_CLOCKS:
        raise MeasurementError(f"truncated record: {len(v1) - skip} clocks after the first {skip}, at least {MINIMUM_CLOCKS + 1} needed")

    later, earlier = slice(skip + 1, None), slice(skip, -1)
    error = (integrator.cb + integrator.cq) * w2[later] - integrator.cb * w2[earlier] - integrator.c2 * v1[later]
    return float(np.mean(error)) / integrator.c2


def measure(path, ratio, skip, integrator=None):
    names = ["time", "v1", "p1"] + (["w2"] if integrator else [])
    columns = require(read_columns(path), names, path)
    time, v1, phase = columns[:3]
    edges = falling_edges(time, phase, 0.5 * phase.max())
    edges = edges[edges - SAMPLE_LEAD >= time[0]]
    samples = value_at(time, v1, edges - SAMPLE_LEAD)
    offset, residual = output_offset(samples, ratio, skip)
    if not integrator:
        return offset, residual
    return offset, residual, integrator2_error(samples, value_at(time, columns[3], edges - SAMPLE_LEAD), integrator, skip)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.offset")
    parser.add_argument("--ratio", type=float, required=True, help="ca / cfb of integrator 1")
    parser.add_argument("--noise-gain", type=float, required=True, help="(cin + cfb) / cfb of integrator 1")
    parser.add_argument("--cb", type=float, required=True, help="cb of integrator 2 in units")
    parser.add_argument("--c2", type=float, required=True, help="c2 of integrator 2 in units")
    parser.add_argument("--cq", type=float, required=True, help="cq of integrator 2 in units")
    parser.add_argument("--ota-gain-db", type=float, required=True, help="least DC gain of OTA1 in dB")
    parser.add_argument("--skip", type=int, default=5, help="clocks after reset release left out of the fit")
    parser.add_argument("--file", default="offset.dat",
                        help="wrdata file in $SIGNOFF_DIR with columns time v1 w2 p1")
    options = parser.parse_args(arguments)

    def compute(folder):
        integrator = Integrator2(options.cb, options.c2, options.cq)
        offset, residual, error = measure(folder / options.file, options.ratio, options.skip, integrator)

        # a shift of v1 leaves OTA1's summing node at -v1 / gain, which integrator 1's charge balance
        # takes through cin and cfb, so v2 moves by -(cin + cfb) / cfb x v1 / gain
        v1_shift = -error
        referred = -options.noise_gain * v1_shift / 10 ** (options.ota_gain_db / 20)
        return [f"output_mv = {(offset + referred) * 1e3:.4f}",
                f"int1_output_mv = {offset * 1e3:.4f}",
                f"drift_residual_uv = {residual * 1e6:.3f}",
                f"int2_v1_mv = {v1_shift * 1e3:.4f}",
                f"int2_output_mv = {referred * 1e3:.6f}"]

    return report("offset", compute)


if __name__ == "__main__":
    sys.exit(main())
