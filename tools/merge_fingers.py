import argparse
import math
import os
import sys
from pathlib import Path

from area_estimate import EstimateError, logical_lines, number

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
TERMINALS = ("drain", "gate", "source", "bulk")
SIDES = ("as", "ad", "ps", "pd")
SUMMED = ("w", "l", "ng", "m") + SIDES


class MergeError(EstimateError):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MergeError(message)


def read_text(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise MergeError(f"no file {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MergeError(f"cannot read {path}: {getattr(error, 'strerror', None) or error}") from None
    if not text.strip():
        raise MergeError(f"{path} is empty")
    return text


def value(parameters, key, source):
    if key not in parameters:
        raise MergeError(f"{source}: no {key}=")
    return number(parameters[key], source)


def count(parameters, key, source):
    figure = number(parameters.get(key, "1"), source)
    if figure != int(figure) or figure < 1:
        raise MergeError(f"{source}: {key}={parameters[key]} is not a whole count")
    return int(figure)


def picometres(length):
    # lengths are keyed to the picometre because 2.38u and 2.38e-6 read one ulp apart
    return round(length * 1e12)


def mos(words, source):
    nodes, parameters = [], {}
    for word in words[1:]:
        if "=" in word:
            key, text = word.split("=", 1)
            if not key or not text:
                raise MergeError(f"{source}: cannot read '{word}'")
            parameters[key.lower()] = text
        elif parameters:
            raise MergeError(f"{source}: '{word}' follows the parameters")
        else:
            nodes.append(word)
    if len(nodes) != 5 or nodes[4].lower() not in MODELS:
        return None
    device = dict(zip(TERMINALS, nodes))
    device.update(name=words[0], model=nodes[4].lower(), parameters=parameters)
    return device


def key(device):
    ends = frozenset((device["drain"].lower(), device["source"].lower()))
    return (device["model"], device["length"], device["gate"].lower(), device["bulk"].lower(), ends)


def read_schematic(path, cell):
    ports, instances, inside = None, [], False
    for line in logical_lines(read_text(path)):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside = words[2:], True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside:
            source = f"{path}: {words[0]}"
            device = mos(words, source) if keyword[0] == "x" else None
            if device is None:
                raise MergeError(f"{source} is no {' or '.join(MODELS)} instance")
            device["width"] = value(device["parameters"], "w", source)
            device["length"] = picometres(value(device["parameters"], "l", source))
            device["fingers"] = count(device["parameters"], "ng", source)
            instances.append(device)
    if ports is None:
        raise MergeError(f"no subcircuit {cell} in {path}")
    if inside:
        raise MergeError(f"{path}: subcircuit {cell} has no .ends")

    seen = {}
    for device in instances:
        if key(device) in seen:
            raise MergeError(f"{path}: {seen[key(device)]} and {device['name']} are alike, so their fingers can't be told apart")
        seen[key(device)] = device["name"]
    return ports, instances


def statements(raw):
    groups = []
    for index, line in enumerate(raw):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not groups:
                raise MergeError(f"line {index + 1}: a continuation line opens the file")
            groups[-1].append(index)
        else:
            groups.append([index])
    return groups


def finger(device, source):
    parameters = device["parameters"]
    if count(parameters, "m", source) != 1:
        raise MergeError(f"{source}: m={parameters['m']} is not merged")
    device["width"] = value(parameters, "w", source)
    device["length"] = picometres(value(parameters, "l", source))
    device["fingers"] = count(parameters, "ng", source)
    device["sides"] = {side: value(parameters, side, source) for side in SIDES}


def read_extraction(path, cell, raw):
    ports, fingers, dummies, inside, closed, stray = None, [], 0, False, False, None
    for indices in statements(raw):
        joined = logical_lines("\n".join(raw[index] for index in indices))
        if not joined:
            continue
        words = joined[0].split()
        keyword = words[0].lower()
        source = f"{path}: {words[0]}"
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell and ports is None:
            ports, inside = words[2:], True
        elif keyword == ".ends" and inside:
            inside, closed = False, True
        elif not inside:
            if keyword != ".end" and stray is None:
                stray = f"{path}: line {indices[0] + 1} ({words[0]}) is of an unknown kind outside {cell}"
        elif keyword[0] == "c":
            continue
        elif keyword[0] == "x" and (device := mos(words, source)) is not None:
            device["lines"] = indices
            if len({device[terminal].lower() for terminal in TERMINALS}) == 1:
                device["dummy"] = True
                dummies += 1
            elif device["drain"].lower() == device["source"].lower():
                raise MergeError(f"{source}: drain and source are both {device['drain']}")
            else:
                finger(device, source)
            fingers.append(device)
        else:
            raise MergeError(f"{path}: line {indices[0] + 1} ({words[0]}) is of an unknown kind")
    if ports is None:
        raise MergeError(f"no subcircuit {cell} in {path}")
    if not closed:
        raise MergeError(f"{path}: subcircuit {cell} has no .ends")
    if stray:
        raise MergeError(stray)
    return ports, fingers, dummies


def figure(quantity):
    return repr(float(quantity))


def merge(instance, group, source):
    name = instance["name"]
    width = math.fsum(device["width"] for device in group)
    if not math.isclose(width, instance["width"], rel_tol=1e-9, abs_tol=0.0):
        raise MergeError(f"{source}: {name} has w={instance['parameters']['w']} in the schematic, {figure(width)} in the extraction")
    fingers = sum(device["fingers"] for device in group)
    if fingers != instance["fingers"]:
        raise MergeError(f"{source}: {name} has ng={instance['fingers']} in the schematic, {fingers} in the extraction")

    # a finger drawn the other way round gives its source side to the merged drain
    sums = {side: [] for side in SIDES}
    turned = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
    for device in group:
        swapped = device["drain"].lower() != instance["drain"].lower()
        for side in SIDES:
            sums[turned[side] if swapped else side].append(device["sides"][side])

    shared = {}
    for device in group:
        for parameter, text in device["parameters"].items():
            if parameter not in SUMMED:
                shared.setdefault(parameter, text)
    for parameter, text in shared.items():
        if any(device["parameters"].get(parameter) != text for device in group):
            raise MergeError(f"{source}: the fingers of {name} disagree on {parameter}")

    length = number(group[0]["parameters"]["l"], source)
    words = [name, *(instance[terminal] for terminal in TERMINALS), instance["model"],
             f"w={figure(width)}", f"l={figure(length)}", f"ng={fingers}"]
    words += [f"{side}={figure(math.fsum(sums[side]))}" for side in SIDES]
    words += [f"{parameter}={text}" for parameter, text in shared.items()]
    return " ".join(words)


def counted(amount, one, many):
    return f"{amount} {one if amount == 1 else many}"


def build(schematic, cell, extracted):
    ports, instances = read_schematic(schematic, cell)
    raw = read_text(extracted).splitlines()
    extracted_ports, fingers, dummies = read_extraction(extracted, cell, raw)
    if [port.lower() for port in extracted_ports] != [port.lower() for port in ports]:
        raise MergeError(f"{extracted}: the ports of {cell} differ from the schematic's")

    groups = {}
    for device in fingers:
        if not device.get("dummy"):
            groups.setdefault(key(device), []).append(device)
    known = {key(instance) for instance in instances}
    for group_key, group in groups.items():
        if group_key not in known:
            names = ", ".join(device["name"] for device in group)
            raise MergeError(f"{extracted}: {names} match no schematic instance")
    merged = []
    for instance in instances:
        if key(instance) not in groups:
            raise MergeError(f"{extracted}: no fingers of {instance['name']}")
        merged.append(merge(instance, groups[key(instance)], extracted))

    dropped = {index for device in fingers for index in device["lines"]}
    first = min(dropped, default=None)
    counts = [counted(len(fingers), "finger", "fingers") + " read",
              counted(len(merged), "device", "devices") + " written",
              counted(dummies, "dummy", "dummies") + " dropped"]
    lines = [f"* generated by tools/merge_fingers.py from {extracted}: {', '.join(counts)}"]
    for index, line in enumerate(raw):
        if index == first:
            lines += merged
        if index not in dropped:
            lines.append(line)
    return "\n".join(lines) + "\n"


def write(path, text):
    output = Path(path)
    partial = output.with_name(output.name + ".partial")
    try:
        output.parent.mkdir(parents=True, exist_ok=True)
        partial.write_text(text)
        os.replace(partial, output)
    except OSError as error:
        partial.unlink(missing_ok=True)
        raise MergeError(f"cannot write {path}: {error.strerror or error}") from None


def main(arguments=None):
    parser = Parser(description="one device for each schematic instance from a finger-by-finger extraction")
    parser.add_argument("--schematic", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("extracted")
    parser.add_argument("output")
    try:
        options = parser.parse_args(arguments)
        write(options.output, build(options.schematic, options.cell, options.extracted))
    except EstimateError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
