import argparse
import sys

from measure import MeasurementError, report
from measure.loop import figures, measure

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
            _, result = worst(results)
            lines += figures(f"{ota}_boost", *result)
        return lines

    return report("boost", compute)


if __name__ == "__main__":
    sys.exit(main())
