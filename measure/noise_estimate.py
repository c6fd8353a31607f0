import argparse
import math
import os
import sys

import numpy as np

from measure import MeasurementError, report
from measure.noise import band_noise, folded_density, kt_over_c, root_sum_square, shaped_band_noise
from measure.waveform import read_columns, require

LOW = 0.5
HIGH = 250.0
CLOCK = 128e3
UNIT_CAPACITANCE = 200e-15

# capacitors in units, as in the integrator arrays
CA = 115.0
CB = 58.0
CIN = CFB = C2 = CQ = 1.0

# Cin, Cfb, C2 and CQ on both sides, each sampled in both phases. C2 and CQ are counted as if they sat at
# the filter input, which overstates their share.
SAMPLED_CAPACITORS = 16

# Each OTA's summing node sits at its noise e in every phase. With the charge equations of the two
# integrators (e1 in OTA1's transfer, e2 in OTA2's transfer, h2 in OTA2's hold, when cfb samples v2)
# the noise at the filter input is
#     cin vin = (cin + cfb) e1 + ca (1 - 1/z) (e1 + e2) + (ca / c2) (1 - 1/z) ((cb + cq) z - cb) h2
# OTA1's noise enters integrator 1 as charge and sits on v1 as well, OTA2's lands on v1, which the loop
# refers to the input through ca (1 - 1/z) / cin, about 2 pi f ca / (fs cin).


def unit_delay(frequency, clock=CLOCK):
    return np.exp(-2j * np.pi * np.asarray(frequency, dtype=float) / clock)


def ota1_gain(frequency, clock=CLOCK):
    return np.abs(CIN + CFB + CA * (1 - unit_delay(frequency, clock))) / CIN


def ota2_transfer_gain(frequency, clock=CLOCK):
    return np.abs(CA * (1 - unit_delay(frequency, clock))) / CIN


def ota2_hold_gain(frequency, clock=CLOCK):
    delay = unit_delay(frequency, clock)
    return np.abs(CA * (1 - delay) * ((CB + CQ) / delay - CB)) / (C2 * CIN)


def ota2_gain(frequency, clock=CLOCK):
    """OTA2's in-band noise, which is the same in its transfer and in its hold phase."""
    delay = unit_delay(frequency, clock)
    return np.abs(CA * (1 - delay) * (1 + ((CB + CQ) / delay - CB) / C2)) / CIN


def ota_noise(frequency, density, gain, low=LOW, high=HIGH, clock=CLOCK):
    return shaped_band_noise(frequency, density, low, high, lambda f: gain(f, clock))


def folded_noise(spectra, low=LOW, high=HIGH, clock=CLOCK):
    """In-band input noise of the broadband noise that each sampled summing node folds down.

    spectra maps a gain function to the (frequency, density) of the summing node it applies to.
    """
    power = 0.0
    for gain, (frequency, density) in spectra.items():
        flat = folded_density(frequency, density, clock)
        grid = np.array([low, high])
        power += shaped_band_noise(grid, np.full(2, flat), low, high, lambda f: gain(f, clock)) ** 2
    return math.sqrt(power)


def ktc_noise(capacitance=UNIT_CAPACITANCE, count=SAMPLED_CAPACITORS, temperature=300.0,
              clock=CLOCK, low=LOW, high=HIGH):
    if count < 1 or clock <= 0.0 or not 0.0 < low < high < clock / 2:
        raise MeasurementError(f"kT/C band {low} Hz to {high} Hz does not fit under half the {clock} Hz clock")

    # sampled noise folds flat into 0 to fs/2
    per_capacitor = float(kt_over_c(capacitance, temperature))
    return math.sqrt(count * per_capacitor ** 2 * (high - low) / (clock / 2))


def spectrum(path, name):
    return require(read_columns(path), ["frequency", name], path)


def estimate(folder, temperature, low=LOW, high=HIGH, clock=CLOCK):
    folder = os.fspath(folder)
    ota1 = spectrum(os.path.join(folder, "ota_noise.dat"), "ota_density")
    ota2 = spectrum(os.path.join(folder, "ota2_noise.dat"), "ota2_density")
    prefilter = spectrum(os.path.join(folder, "prefilter_noise.dat"), "prefilter_density")
    sampled = {
        ota1_gain: spectrum(os.path.join(folder, "sum1_transfer.dat"), "sum_density"),
        ota2_transfer_gain: spectrum(os.path.join(folder, "sum2_transfer.dat"), "sum_density"),
        ota2_hold_gain: spectrum(os.path.join(folder, "sum2_hold.dat"), "sum_density"),
    }
    parts = {
        "ota1_uvrms": ota_noise(*ota1, ota1_gain, low, high, clock),
        "ota2_uvrms": ota_noise(*ota2, ota2_gain, low, high, clock),
        "folded_uvrms": folded_noise(sampled, low, high, clock),
        "ktc_uvrms": ktc_noise(temperature=temperature, clock=clock, low=low, high=high),
        "prefilter_uvrms": band_noise(*prefilter, low, high),
    }
    total = root_sum_square(list(parts.values()))
    return total, parts


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.noise_estimate")
    parser.add_argument("--low", type=float, default=LOW, help="band start in Hz")
    parser.add_argument("--high", type=float, default=HIGH, help="band end in Hz")
    parser.add_argument("--clock", type=float, default=CLOCK, help="filter clock in Hz")
    options = parser.parse_args(arguments)

    def compute(folder):
        celsius = os.environ.get("SIGNOFF_TEMP")
        if celsius is None:
            raise MeasurementError("SIGNOFF_TEMP is not set")
        try:
            temperature = float(celsius) + 273.15
        except ValueError:
            raise MeasurementError(f"SIGNOFF_TEMP is not a number: {celsius!r}") from None
        total, parts = estimate(folder, temperature, options.low, options.high, options.clock)
        return (["note: input_uvrms is an estimate, not a simulation of the clocked filter: .noise of both "
                 "OTAs through the loop's charge equations, their broadband summing-node noise folded by "
                 "sampling, kT/C of the sampled capacitors and the prefilter's rhigh .noise",
                 f"input_uvrms = {total * 1e6:.3f}"]
                + [f"{name} = {value * 1e6:.3f}" for name, value in parts.items()])

    return report("noise_estimate", compute)


if __name__ == "__main__":
    sys.exit(main())
