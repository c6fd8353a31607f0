import re
import sys
from pathlib import Path

ROW = re.compile(r"^row (\S+), ([^:]+): (.*)$")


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


def table(folder, runs, header):
    lines = [header.rstrip("\n") + "\n\n| row | run | verdict | figure |\n|---|---|---|---|\n"]
    for run in runs:
        log = Path(folder) / f"{run}.log"
        if not log.is_file():
            raise TableError(f"missing log: {log}")
        for name, verdict, figure in rows(log.read_text(errors="replace"), run):
            lines.append(f"| {name} | {run} | {verdict} | {figure} |\n")
    return "".join(lines)


def main(arguments):
    if len(arguments) < 3:
        print("usage: rows_table.py HEADER FOLDER RUN ...", file=sys.stderr)
        return 2
    try:
        header = Path(arguments[0])
        if not header.is_file():
            raise TableError(f"missing header: {header}")
        sys.stdout.write(table(arguments[1], arguments[2:], header.read_text()))
    except TableError as error:
        print(f"rows_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
