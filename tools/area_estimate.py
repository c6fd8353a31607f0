import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# drawn footprints, in um, of the kit devices that the analog cells use
MOS_MARGIN = 0.5
DIFFUSION = 0.62
RESISTOR_HEAD = 1.0
CAP_PITCH_EXTRA = 2.5

# the drawn first-integrator array: 300 units of 11.5 um at a 14 um pitch in 70065 um2, so its
# wiring, switches and ring add 19 % to the bare pitch; the same share is put on every block
WIRING_FACTOR = 70065 / (300 * 14.0 ** 2)

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class EstimateError(RuntimeError):
    pass


def number(text, source):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise EstimateError(f"{source}: cannot read the number '{text}'")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise EstimateError("a continuation line opens the file")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subcircuits(paths):
    subcircuits = {}
    for path in paths:
        current = None
        for line in logical_lines(Path(path).read_text()):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1]
                subcircuits[current] = []
            elif keyword == ".ends":
                current = None
            elif current and keyword[0] == "x":
                subcircuits[current].append((words, f"{path}: {words[0]}"))
    return subcircuits


def instance(words, source):
    parameters = {}
    names = []
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key.lower()] = value
        else:
            names.append(word)
    if not names:
        raise EstimateError(f"{source}: no model name")
    return names[-1], parameters


def um(parameters, key, source):
    if key not in parameters:
        raise EstimateError(f"{source}: no {key}=")
    return number(parameters[key], source) * 1e6


def device_area(model, parameters, source):
    if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        width, length = um(parameters, "w", source), um(parameters, "l", source)
        fingers = int(number(parameters.get("ng", "1"), source))
        along = fingers * length + (fingers + 1) * DIFFUSION + 2 * MOS_MARGIN
        return along * (width / fingers + 2 * MOS_MARGIN)
    if model == "rhigh":
        width, length = um(parameters, "w", source), um(parameters, "l", source)
        return (width + 2 * MOS_MARGIN) * (length + 2 * RESISTOR_HEAD)
    if model == "cap_cmim":
        width, length = um(parameters, "w", source), um(parameters, "l", source)
        return (width + CAP_PITCH_EXTRA) * (length + CAP_PITCH_EXTRA)
    raise EstimateError(f"{source}: no footprint for {model}")


def footprint(name, subcircuits, stack=()):
    if name in stack:
        raise EstimateError(f"{name} instantiates itself")
    if name not in subcircuits:
        raise EstimateError(f"no subcircuit {name}")
    total = 0.0
    for words, source in subcircuits[name]:
        model, parameters = instance(words, source)
        count = int(number(parameters.get("m", "1"), source))
        if model in subcircuits:
            total += count * footprint(model, subcircuits, stack + (name,))
        else:
            total += count * device_area(model, parameters, source)
    return total


def estimate(name, subcircuits):
    return footprint(name, subcircuits) * WIRING_FACTOR


def main(arguments=None):
    parser = argparse.ArgumentParser(description="area estimate of analog cells from their devices")
    parser.add_argument("cells", nargs="+", help="subcircuit names")
    parser.add_argument("--netlists", nargs="+", default=sorted(str(path) for path in (ROOT / "cells").glob("*.spice")))
    options = parser.parse_args(arguments)
    try:
        subcircuits = read_subcircuits(options.netlists)
        for cell in options.cells:
            print(f"{cell}_um2 = {estimate(cell, subcircuits):.0f}")
    except (EstimateError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
