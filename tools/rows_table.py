import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

ROW = re.compile(r"^row (\S+), ([^:]+): (.*)$")
NO_VALUE = re.compile(r"^(\d+) of (\d+) runs gave no value\b")
SAMPLE_FOLDER = re.compile(r"^(\w+)_sample_(\d+)$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
STOPPED = re.compile(r"(?m)^\s*(Error\b|error:)|simulation\(s\) aborted|Timestep too small")
COMMIT = re.compile(r"^(\S.*?) (\d{4}-\d\d-\d\d)$")

ROWS_HEADING = "| row | run | verdict | figure |"
RUNS_HEADING = "| run | commit | date |"
FROM_LOG = "from its log"
CARRIED = "carried, log not kept"


class TableError(ValueError):
    pass


def rows(text, run):
    found = []
    for line in text.splitlines():
        match = ROW.match(line.strip())
        if match:
            name, verdict, detail = match.groups()
            verdict = verdict.replace(" on the schematic", "")
            detail = detail.removesuffix(f" at {run}").replace("|", "/")
            found.append((name, verdict, detail))
    if not found:
        raise TableError(f"no row verdict for {run} in its log")
    return found


def sampled_rows(config):
    path = Path(config)
    if not path.is_file():
        raise TableError(f"missing configuration: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"unreadable configuration {path}: {error}") from None
    found = {}
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        found |= sampled_rows(name)
    for spec in data.get("spec", []):
        if spec.get("samples") and "." in spec.get("figure", ""):
            found[spec["name"]] = (spec["figure"], spec.get("unit", ""))
    return found


def sample_values(folder, run, figure):
    bench, quantity = figure.split(".", 1)
    printed = re.compile(rf"(?im)^\s*{re.escape(quantity)}\s*=\s*({NUMBER})(?!\S)")
    values, stopped = {}, []
    for sample in sorted((Path(folder) / run / "spec" / bench).glob("*_sample_*")):
        match = SAMPLE_FOLDER.match(sample.name)
        if not match:
            continue
        label = f"{match[1]} sample {match[2]}"
        log = sample / "run.log"
        text = log.read_text(errors="replace") if log.is_file() else ""
        post = sample / "post.log"
        numbers = [float(number) for number in printed.findall(text)]
        if post.is_file():
            numbers += [float(number) for number in printed.findall(post.read_text(errors="replace"))]
        if not text or STOPPED.search(text) or not numbers or not all(map(math.isfinite, numbers)):
            stopped.append(label)
        else:
            values[label] = numbers
    return values, stopped


def spread(folder, run, detail, figure, unit):
    failed, total = map(int, NO_VALUE.match(detail).groups())
    values, stopped = sample_values(folder, run, figure)
    if len(stopped) != failed or len(values) + len(stopped) != total:
        raise TableError(f"the sample folders of {run} hold {len(values)} runs with {figure} and {len(stopped)} "
                         f"without, where its log counts {failed} of {total} runs with no value")
    if not values:
        return "; no sample gave a value"
    numbers = [number for found in values.values() for number in found]
    return f"; {len(values)} samples gave values from {min(numbers):.6g} to {max(numbers):.6g} {unit}".rstrip()


def run_rows(folder, run, sampled):
    log = Path(folder) / f"{run}.log"
    if not log.is_file():
        raise TableError(f"missing log: {log}")
    found = []
    for name, verdict, figure in rows(log.read_text(errors="replace"), run):
        if verdict == "not measured" and name in sampled and NO_VALUE.match(figure):
            figure += spread(folder, run, figure, *sampled[name])
        found.append((name, verdict, figure))
    return found


def cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def section(lines, heading, path):
    starts = [index for index, line in enumerate(lines) if line.startswith(heading)]
    if len(starts) != 1 or starts[0] + 1 >= len(lines) or not lines[starts[0] + 1].startswith("|---"):
        raise TableError(f"no single table '{heading}' in {path}")
    found = []
    for line in lines[starts[0] + 2:]:
        if not line.startswith("|"):
            break
        found.append(cells(line))
    return found


def earlier(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"missing table to carry rows from: {path}")
    lines = path.read_text().splitlines()
    kept = {}
    for found in section(lines, RUNS_HEADING, path):
        if len(found) not in (3, 4) or not COMMIT.match(f"{found[1]} {found[2]}"):
            raise TableError(f"garbled run line in {path}: {' | '.join(found)}")
        kept[found[0]] = {"commit": f"{found[1]} {found[2]}", "rows": []}
    for found in section(lines, ROWS_HEADING, path):
        if len(found) != 4 or found[1] not in kept:
            raise TableError(f"garbled row in {path}: {' | '.join(found)}")
        kept[found[1]]["rows"].append((found[0], found[2], found[3]))
    if empty := [run for run, held in kept.items() if not held["rows"]]:
        raise TableError(f"{path} lists runs with no rows: {' '.join(empty)}")
    return kept


def commit_of(folder, run):
    path = Path(folder) / f"{run}.commit"
    text = path.read_text().strip()
    if not COMMIT.match(text):
        raise TableError(f"garbled commit file {path}: {text!r}")
    return text


def table(folder, runs, header, config=None, carry=None):
    sampled = sampled_rows(config) if config else {}
    kept = earlier(carry) if carry else None
    lines = [header.rstrip("\n") + "\n\n" + ROWS_HEADING + "\n|---|---|---|---|\n"]
    listed, waiting = [], []
    for run in runs:
        if kept is None or (Path(folder) / f"{run}.commit").is_file():
            found = run_rows(folder, run, sampled)
            if kept is not None:
                listed.append((run, commit_of(folder, run), FROM_LOG))
        elif run in kept:
            found = kept[run]["rows"]
            listed.append((run, kept[run]["commit"], CARRIED))
        else:
            waiting.append(run)
            continue
        lines += [f"| {name} | {run} | {verdict} | {figure} |\n" for name, verdict, figure in found]
    if kept is None:
        return "".join(lines)

    if any(source == CARRIED for *_, source in listed):
        lines.append("\nThe runs marked carried were not run again, and their logs are not kept. Their rows are\n"
                     "copied from the table before, with the commit and date of the run that made them.\n")
    lines.append("\n" + RUNS_HEADING + " rows |\n|---|---|---|---|\n")
    for run, commit, source in listed:
        lines.append(f"| {run} | {' | '.join(COMMIT.match(commit).groups())} | {source} |\n")
    if waiting:
        lines.append(f"\nNot run yet: {' '.join(waiting)}\n")
    return "".join(lines)


def main(arguments):
    parser = argparse.ArgumentParser(prog="rows_table.py")
    parser.add_argument("header")
    parser.add_argument("folder")
    parser.add_argument("runs", nargs="+")
    parser.add_argument("--config", help="signoff configuration whose sampled rows get the spread of the samples")
    parser.add_argument("--carry", help="table written before, whose rows stand for runs with no log")
    try:
        options = parser.parse_args(arguments)
    except SystemExit as stop:
        return 2 if stop.code else 0
    try:
        header = Path(options.header)
        if not header.is_file():
            raise TableError(f"missing header: {header}")
        sys.stdout.write(table(options.folder, options.runs, header.read_text(), options.config, options.carry))
    except TableError as error:
        print(f"rows_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
