import argparse
import sys

from measure import MeasurementError, report
from measure.loop import measure

# the boost loop of each side of each OTA, broken at the boost amplifier's output
SIDES = {"ota1": ("boost1p.dat", "boost1n.dat"), "ota2": ("boost2p.dat", "boost2n.dat")}


def worst(results):
    """Return the name and (margin, unity, gain) of the loop with the smallest phase margin."""
    if not results:
        raise MeasurementError("no boost loop was measured")
    name = min(results, key=lambda key: results[key][0])
    return name, results[name]


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.boost")
    parser.parse_args(arguments)

    def compute(folder):
        lines = []
        for ota, files in SIDES.items():
            results = {}
            for side, file in zip("pn", files):
                results[side] = measure(folder / file)
                lines.append(f"{ota}_boost{side}_pm_deg = {results[side][0]:.2f}")
            _, (margin_deg, unity_hz, gain_db) = worst(results)
            lines += [f"{ota}_boost_pm_deg = {margin_deg:.2f}",
                      f"{ota}_boost_ugf_mhz = {unity_hz / 1e6:.4f}",
                      f"{ota}_boost_gain_db = {gain_db:.2f}"]
        return lines

    return report("boost", compute)


if __name__ == "__main__":
    sys.exit(main())
