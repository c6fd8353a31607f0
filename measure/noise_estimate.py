import argparse
import math
import os
import sys

from measure import MeasurementError, report
from measure.noise import band_noise, kt_over_c, root_sum_square
from measure.waveform import read_columns, require

LOW = 0.5
HIGH = 250.0
CLOCK = 128e3
UNIT_CAPACITANCE = 200e-15

# OTA1's summing node sits at vcmi + en in every transfer, so (Cin + Cfb) en of charge enters CA each clock
NOISE_GAIN = 2.0

# Cin, Cfb, C2 and CQ on both sides, each sampled in both phases. C2 and CQ are counted as if they sat at
# the filter input, which overstates their share.
SAMPLED_CAPACITORS = 16


def ota_noise(frequency, density, low=LOW, high=HIGH, gain=NOISE_GAIN):
    return gain * band_noise(frequency, density, low, high)


def ktc_noise(capacitance=UNIT_CAPACITANCE, count=SAMPLED_CAPACITORS, temperature=300.0,
              clock=CLOCK, low=LOW, high=HIGH):
    if count < 1 or clock <= 0.0 or not 0.0 < low < high < clock / 2:
        raise MeasurementError(f"kT/C band {low} Hz to {high} Hz does not fit under half the {clock} Hz clock")

    # sampled noise folds flat into 0 to fs/2
    per_capacitor = float(kt_over_c(capacitance, temperature))
    return math.sqrt(count * per_capacitor ** 2 * (high - low) / (clock / 2))


def estimate(ota_path, prefilter_path, temperature, low=LOW, high=HIGH):
    ota_frequency, ota_density = require(read_columns(ota_path), ["frequency", "ota_density"], ota_path)
    prefilter_frequency, prefilter_density = require(
        read_columns(prefilter_path), ["frequency", "prefilter_density"], prefilter_path)
    parts = {
        "ota_uvrms": ota_noise(ota_frequency, ota_density, low, high),
        "ktc_uvrms": ktc_noise(temperature=temperature, low=low, high=high),
        "prefilter_uvrms": band_noise(prefilter_frequency, prefilter_density, low, high),
    }
    total = root_sum_square(list(parts.values()))
    return total, parts


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.noise_estimate")
    parser.add_argument("--ota", default="ota_noise.dat",
                        help="wrdata file in $SIGNOFF_DIR with columns frequency ota_density")
    parser.add_argument("--prefilter", default="prefilter_noise.dat",
                        help="wrdata file in $SIGNOFF_DIR with columns frequency prefilter_density")
    parser.add_argument("--low", type=float, default=LOW, help="band start in Hz")
    parser.add_argument("--high", type=float, default=HIGH, help="band end in Hz")
    options = parser.parse_args(arguments)

    def compute(folder):
        celsius = os.environ.get("SIGNOFF_TEMP")
        if celsius is None:
            raise MeasurementError("SIGNOFF_TEMP is not set")
        try:
            temperature = float(celsius) + 273.15
        except ValueError:
            raise MeasurementError(f"SIGNOFF_TEMP is not a number: {celsius!r}") from None
        total, parts = estimate(folder / options.ota, folder / options.prefilter,
                                temperature, options.low, options.high)
        return (["note: input_uvrms is an estimate from OTA1 .noise times a noise gain of 2, kT/C of the "
                 "sampled capacitors and the prefilter's rhigh .noise, not a simulation of the clocked filter",
                 f"input_uvrms = {total * 1e6:.3f}"]
                + [f"{name} = {value * 1e6:.3f}" for name, value in parts.items()])

    return report("noise_estimate", compute)


if __name__ == "__main__":
    sys.exit(main())
