import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from measure import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_INIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

INCLUDE = re.compile(r"^\s*\.include\s+['\"]?([^'\"\s]+)['\"]?\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
END = re.compile(r"^\s*\.end\s*$", re.IGNORECASE)
SIM_ARGS = re.compile(r'(sim_args\s*=\s*\[\s*")([^"]+)("\s*\])', re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# lines of an ngspice log that void a run
FAILURES = [
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"\bfatal\b", re.IGNORECASE),
    re.compile(r"aborted", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"\bfailed!", re.IGNORECASE),
    re.compile(r"no such (vector|variable)", re.IGNORECASE),
    re.compile(r"unknown subckt", re.IGNORECASE),
]
FALLBACK = re.compile(r"transient op started", re.IGNORECASE)


class DeckResult(dict):
    """Figures of one run, by name, with the run's notes and the path of its log."""

    def __init__(self, figures, notes, log):
        super().__init__(figures)
        self.notes = notes
        self.log = log


def subcircuits(text):
    return {match.group(1).lower() for match in map(SUBCKT.match, text.splitlines()) if match}


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"missing {what}: {path}")
    return path.read_text()


def environment_path(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set: run this inside a signoff command bench")
    return Path(value)


def kit_root():
    return Path(os.environ.get("PDK_ROOT") or "/opt/pdk")


def expand(path, root, defined, trail=()):
    path = Path(path)
    if path in trail:
        raise MeasurementError(f"{path} includes itself")
    lines = []
    for line in read_text(path, "deck").splitlines():
        include = INCLUDE.match(line)
        if include and "$ROOT" in include.group(1):
            target = Path(include.group(1).replace("$ROOT", str(root)))
            names = subcircuits(read_text(target, "include"))
            # a cell that the netlist holds, perhaps extracted, must not be defined a second time
            if names and names <= defined:
                continue
            if names & defined:
                shared = ", ".join(sorted(names & defined))
                raise MeasurementError(f"{target} defines {shared} beside cells that the netlist lacks")
            lines += expand(target, root, defined, trail + (path,))
        elif END.match(line):
            continue
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return lines


def link_cosim(lines, folder):
    """Point each d_cosim sim_args at a short lower-case link in the run folder.

    ngspice lower-cases sim_args and expands no variables, and a missing file leaves only a
    warning with the logic's outputs held, so the file is checked here.
    """
    count = 0
    result = []
    for line in lines:
        match = SIM_ARGS.search(line)
        if match:
            target = Path(match.group(2))
            if not target.is_file():
                raise MeasurementError(f"missing d_cosim model {target}: build it first (make rtl)")
            count += 1
            link = Path(folder) / f"cosim{count}.vvp"
            if link.is_symlink() or link.exists():
                link.unlink()
            link.symlink_to(target.resolve())
            line = SIM_ARGS.sub(lambda found: f"{found.group(1)}./{link.name}{found.group(3)}", line)
        result.append(line)
    return result


def assemble(deck, folder, root=ROOT, header=None, netlist=None, kit=None, cells=()):
    """Write the bench deck as one run deck in folder, for the corner that header names.

    cells lists the blocks that the netlist must hold, so that none falls back to its schematic.
    """
    deck = Path(deck)
    folder = Path(folder)
    header = Path(header) if header else environment_path("SIGNOFF_HEADER")
    netlist = Path(netlist) if netlist else environment_path("SIGNOFF_NETLIST")
    kit_cells = Path(kit) if kit else kit_root() / KIT_CELLS
    read_text(header, "corner header")
    defined = subcircuits(read_text(netlist, "netlist"))
    missing = [cell for cell in cells if cell.lower() not in defined]
    if missing:
        raise MeasurementError(f"the netlist {netlist} lacks {', '.join(missing)}")

    text = read_text(deck, "deck").splitlines()
    if not text or not text[0].strip() or text[0].lstrip().startswith("."):
        raise MeasurementError(f"{deck} has no title line")

    lines = [text[0], f".include {header}", f".include {netlist}"]
    # the netlist of a command bench holds no kit cells, that of a deck bench the ones it uses
    if not defined & subcircuits(read_text(kit_cells, "kit cell library")):
        lines.append(f".include {kit_cells}")

    folder.mkdir(parents=True, exist_ok=True)
    body = expand(deck, root, defined)[1:]
    lines += link_cosim(body, folder)
    lines.append(".end")

    path = folder / f"{deck.stem}.run.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def check_log(text, log):
    for number, line in enumerate(text.splitlines(), start=1):
        if any(pattern.search(line) for pattern in FAILURES):
            raise MeasurementError(f"ngspice failed in {log}, line {number}: {line.strip()}")


def figures(text, log):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            continue
        if not math.isfinite(number):
            raise MeasurementError(f"{name} is {value} in {log}")
        found.setdefault(name, []).append(number)
    return found


def run(deck, folder, names, root=ROOT, header=None, netlist=None, kit=None, cells=()):
    """Assemble deck in folder, run ngspice there and return the figures it printed.

    names lists the figures the deck must print, each once. Raises MeasurementError on an
    ngspice error, an aborted analysis, a missing, repeated or non-finite figure.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = assemble(deck, folder, root, header, netlist, kit, cells)

    # the kit's PSP models are loaded by its .spiceinit, which reads PDK_ROOT and PDK
    init = kit_root() / KIT_INIT
    if not init.is_file():
        raise MeasurementError(f"missing kit .spiceinit: {init}")
    shutil.copyfile(init, folder / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit_root()), SPICE_USERINIT_DIR=str(folder))

    log = folder / f"{Path(deck).stem}.log"
    executable = shutil.which("ngspice")
    if executable is None:
        raise MeasurementError("ngspice is not on the PATH")
    with open(log, "w") as output:
        completed = subprocess.run([executable, "-b", path.name], cwd=folder, env=environment,
                                   stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    check_log(text, log)
    if completed.returncode != 0:
        raise MeasurementError(f"ngspice exited with code {completed.returncode}, log in {log}")

    found = figures(text, log)
    result = {}
    for name in names:
        values = found.get(name)
        if not values:
            raise MeasurementError(f"{Path(deck).name} printed no {name}, log in {log}")
        if len(values) > 1:
            raise MeasurementError(f"{Path(deck).name} printed {name} {len(values)} times, log in {log}")
        result[name] = values[0]
    for name, values in found.items():
        if name not in result and len(values) == 1:
            result[name] = values[0]

    notes = []
    if FALLBACK.search(text):
        notes.append(f"{Path(deck).name}: an operating point converged only by the transient fallback")
    return DeckResult(result, notes, log)
