import argparse
import csv
import io
import math
import os
import re
import sys
from collections import Counter, defaultdict
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import klayout.db as db
import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from matplotlib.lines import Line2D
from matplotlib.patches import Patch
from PIL import Image

from benches import tone as tone_bench
from measure import MeasurementError, model_parameters, step, tone
from measure.waveform import falling_edges
from model.run import STEP_AMPLITUDE, STEP_STOP, STEP_TIME, ModelError, Sine, Step, simulate

DEFAULT_GDS = "build/gds/aalf_int1_array.gds"
ARRAY_CELL = "aalf_int1_array"
RUN_ARRAY = "cells/aalf_int1_array/flat.gds"

CORNERS = {"tt": "tt, 1.2 V, 25 C", "ss_cold": "ss_cold, 1.08 V, -20 C", "ff_hot": "ff_hot, 1.32 V, 85 C"}
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
MARKERS = {"tt": "o", "ss_cold": "v", "ff_hot": "^"}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# magnitude tones, denser near the two corners, with 20000 input updates a period within the tone
# bench's update limits
MAGNITUDE_HZ = np.unique(np.concatenate([np.geomspace(1.0, 4000.0, 22), np.geomspace(20.0, 400.0, 15)]))
UPDATES_PER_PERIOD = 20000
LONGEST_UPDATE_NS = 10000.0
SHORTEST_RECORD = 0.01

# range B's corner is a quarter of range A's, so its transient takes four times as long
SETTLE = {False: tone_bench.SETTLE, True: 4 * tone_bench.SETTLE}

# tones around the clock, none closer to it than 25 Hz so that one folded period fits the record
ALIAS_HZ = np.array([126.0, 126.5, 127.0, 127.5, 127.75, 127.9, 127.95, 127.975,
                     128.025, 128.05, 128.1, 128.25, 128.5, 129.0, 129.5, 130.0]) * 1e3

# a model p1 fall lies this close to the transistors' one when the records share their timing
EDGE_TOLERANCE = 0.1e-6
KICK_CLOCKS = 3
WORKERS = 2


class PlotError(RuntimeError):
    pass


# values.csv

def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"missing file: {path}")
    try:
        with open(path, newline="", encoding="ascii") as file:
            lines = list(csv.reader(file))
    except (UnicodeDecodeError, csv.Error) as error:
        raise MeasurementError(f"garbled {path}: {error}") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise MeasurementError(f"{path} does not begin with the header {','.join(VALUES_HEADER)}")

    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise MeasurementError(f"garbled line {number} in {path}: {len(fields)} fields for {len(VALUES_HEADER)}")
        name, where, text, unit, _ = fields
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"garbled number {text!r} at line {number} in {path}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{name} at {where} is {value} at line {number} in {path}")
        values[name, where] = (value, unit)
    return values


def row_value(values, name, where, unit):
    if (name, where) not in values:
        raise MeasurementError(f"values.csv has no row {name} at {where}")
    value, found = values[name, where]
    if found != unit:
        raise MeasurementError(f"row {name} at {where} is given in {found}, not {unit}")
    return value


# numbers

def relative_db(amplitude, reference):
    if not (math.isfinite(amplitude) and math.isfinite(reference)) or amplitude <= 0 or reference <= 0:
        raise MeasurementError(f"amplitudes {amplitude:.6g} and {reference:.6g} V must be positive")
    return 20 * math.log10(amplitude / reference)


def hold_windows(time, phase, window=step.HOLD_WINDOW, lead=step.SAMPLE_LEAD):
    """Start and end of each window in which an ADC may take the output, one before each p1 fall."""
    phase = np.asarray(phase, dtype=float)
    if phase.max() <= 0:
        raise MeasurementError("p1 never rises in the record")
    ends = falling_edges(time, phase, 0.5 * phase.max()) - lead
    return ends - window, ends


def update_ns(frequency):
    return float(np.clip(1e9 / (frequency * UPDATES_PER_PERIOD), tone_bench.ALIAS_UPDATE_NS, LONGEST_UPDATE_NS))


def magnitude_stop(frequency, range_b):
    """Settling time and a little over one period of the tone, or SHORTEST_RECORD if that is longer."""
    return SETTLE[range_b] + max(1.02 / frequency, SHORTEST_RECORD)


# run records

@dataclass
class Corner:
    name: str
    step_a: tuple
    step_b: tuple
    model_parameters: dict
    tone_parameters: dict
    corner_hz: dict
    gain_db: dict
    alias_db: float
    hold_uv: float
    model_step_a: tuple = None
    model_step_b: tuple = None


def whole_record(path, stop):
    record = step.read_record(path)
    if abs(record[0][-1] - stop) > 1e-6:
        raise MeasurementError(f"{path} ends at {record[0][-1]:.6g} s, not at {stop:.6g} s")
    return record


def read_corner(run, values, name):
    spec = run / "spec"
    corner = Corner(
        name=name,
        step_a=whole_record(spec / "step_a" / name / "step.dat", STEP_STOP[False]),
        step_b=whole_record(spec / "step_b" / name / "step.dat", STEP_STOP[True]),
        model_parameters=model_parameters.read_json(spec / "model" / name / "parameters.json"),
        tone_parameters=model_parameters.read_json(spec / "tone" / name / "parameters.json"),
        corner_hz={letter: row_value(values, f"corner_{letter}", name, "Hz") for letter in "ab"},
        gain_db={letter: row_value(values, f"gain_{letter}", name, "dB") for letter in "ab"},
        alias_db=row_value(values, "alias", name, "dB"),
        hold_uv=row_value(values, "output_hold_a", name, "uV"),
    )

    # the record must give its own row's figure, or the plot would show another run
    time, vout, phase = corner.step_a
    hold = step.end_of_p1_change(time, vout, phase, STEP_TIME) * 1e6
    if abs(hold - corner.hold_uv) > 5e-5 + 1e-3 * corner.hold_uv:
        raise MeasurementError(f"spec/step_a/{name}/step.dat gives an output change of {hold:.4f} uV, "
                               f"the row output_hold_a {corner.hold_uv:.4f} uV")
    return corner


def step_arguments(log):
    if not log.is_file():
        raise MeasurementError(f"missing file: {log}")
    command = log.read_text(errors="replace").splitlines()[:1]
    return dict(re.findall(r"\+(\w+)=(\S+)", command[0])) if command else {}


def reusable_model_step(run, corner):
    """The run's own model step of range A, or None if its step or clock differ from the transistors'."""
    folder = run / "spec" / "model" / corner.name / "model"
    arguments = step_arguments(folder / "step_a.log")
    expected = {"stimulus": "step", "amplitude": STEP_AMPLITUDE, "step_time": STEP_TIME, "stop": STEP_STOP[False]}
    for key, value in expected.items():
        text = arguments.get(key)
        if text is None:
            return None, f"its log gives no {key}"
        if isinstance(value, str) and text != value:
            return None, f"its {key} is {text}"
        if not isinstance(value, str) and not math.isclose(float(text), value, rel_tol=1e-9):
            return None, f"its {key} is {text}, not {value!r}"

    record = whole_record(folder / "step_a.dat", STEP_STOP[False])
    model_edges = falling_edges(record[0], record[2], 0.5)
    time, _, phase = corner.step_a
    edges = falling_edges(time, phase, 0.5 * phase.max())
    edges = edges[edges > STEP_TIME]
    if len(model_edges) < 2 or not len(edges):
        return None, "one of the records has no p1 fall after the step"
    index = np.clip(np.searchsorted(model_edges, edges), 1, len(model_edges) - 1)
    offset = np.minimum(np.abs(model_edges[index] - edges), np.abs(model_edges[index - 1] - edges)).max()
    if offset > EDGE_TOLERANCE:
        return None, f"its p1 falls lie up to {offset * 1e9:.0f} ns from the transistors'"

    first = model_edges[model_edges > STEP_TIME][0]
    note = (f"range A model step of {corner.name} reused from the run: each transistor p1 fall lies within "
            f"{offset * 1e9:.0f} ns of a model one; the first after the step falls at {first * 1e6:.2f} us "
            f"in the model and {edges[0] * 1e6:.2f} us in the transistors")
    return record, note


# model runs

@dataclass(frozen=True)
class Job:
    key: tuple
    folder: Path
    range_b: bool
    stimulus: object
    stop: float
    parameters: tuple
    settle: float = None


def run_job(job):
    record = simulate(job.folder, job.range_b, job.stimulus, job.stop, parameters=dict(job.parameters))
    if isinstance(job.stimulus, Step):
        return step.read_record(record)
    amplitude = tone.measure(record, job.stimulus.frequency, job.settle)
    record.unlink()
    return amplitude


def run_jobs(jobs, workers):
    """Run the jobs on workers threads, each a model run, and return their results by key.

    The first job of each build runs alone, because simulate compiles into a folder of the build's
    name and two jobs that find it missing at once would both write there.
    """
    firsts, rest, seen = [], [], set()
    for job in jobs:
        build = (job.folder, job.range_b, job.parameters)
        (rest if build in seen else firsts).append(job)
        seen.add(build)

    results = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for group in (firsts, rest):
            futures = [pool.submit(run_job, job) for job in group]
            try:
                for job, future in zip(group, futures):
                    results[job.key] = future.result()
            except BaseException:
                for future in futures:
                    future.cancel()
                raise
    return results


def frozen(parameters):
    return tuple(sorted(parameters.items()))


def model_jobs(work, corners):
    jobs = []
    for corner in corners:
        folder = work / corner.name
        parameters = frozen(corner.model_parameters)
        jobs.append(Job(("step", corner.name, True), folder / "step", True, Step(STEP_AMPLITUDE, STEP_TIME),
                        STEP_STOP[True], parameters))
        if corner.model_step_a is None:
            jobs.append(Job(("step", corner.name, False), folder / "step", False,
                            Step(STEP_AMPLITUDE, STEP_TIME), STEP_STOP[False], parameters))
        for range_b in (False, True):
            for frequency in MAGNITUDE_HZ:
                jobs.append(Job(("magnitude", corner.name, range_b, frequency), folder / "magnitude", range_b,
                                Sine(tone_bench.AMPLITUDE, float(frequency), update_ns(frequency)),
                                magnitude_stop(frequency, range_b), parameters, SETTLE[range_b]))

        # the alias tones and their 50 Hz reference as the tone bench runs them
        parameters = frozen(corner.tone_parameters)
        jobs.append(Job(("signal", corner.name), folder / "alias", False,
                        Sine(tone_bench.AMPLITUDE, tone_bench.SIGNAL_HZ, tone_bench.SIGNAL_UPDATE_NS),
                        tone_bench.STOP, parameters, tone_bench.SETTLE))
        for frequency in ALIAS_HZ:
            jobs.append(Job(("alias", corner.name, frequency), folder / "alias", False,
                            Sine(tone_bench.AMPLITUDE, float(frequency), tone_bench.ALIAS_UPDATE_NS),
                            tone_bench.STOP, parameters, tone_bench.SETTLE))
    return jobs


# drawn array

PLATE_LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0),
    "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0), "topvia2": (133, 0), "topmetal2": (134, 0),
    "mim": (36, 0), "vmim": (129, 0),
}
STACK = ["diffusion", "cont", "metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5",
         "topvia1", "topmetal1", "topvia2", "topmetal2"]
PIN_DATATYPE = 25
SUPPLIES = ("vss", "vdd")


@dataclass(frozen=True)
class Unit:
    x: float
    y: float
    size: float
    top: str
    bottom: str

    @property
    def dummy(self):
        return self.top == self.bottom or self.top in SUPPLIES or self.bottom in SUPPLIES


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"missing file: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasurementError(f"cannot read {path}: {str(error).splitlines()[0]}") from None
    return layout


def array_units(path, cell=ARRAY_CELL):
    """Each cmim unit of the drawn array with the nets of its plates, traced by KLayout's LayoutToNetlist.

    The trace joins the metal stack, the MIM top plates through Vmim, and the switches' source and drain
    areas (Activ less GatPoly) through their contacts, and names nets from the pin texts (datatype 25).
    A net without a text is named by the labelled nets that its switches reach, as 'to a, b'.
    """
    layout = read_layout(path)
    if not layout.has_cell(cell):
        raise MeasurementError(f"{path} has no cell {cell}")
    top = layout.cell(cell)

    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name, (number, datatype) in PLATE_LAYERS.items():
        index = layout.find_layer(number, datatype)
        layers[name] = netlist.make_layer(index if index is not None else layout.layer(number, datatype), name)
    layers["diffusion"] = layers["activ"] - layers["gatpoly"]
    netlist.register(layers["diffusion"], "diffusion")
    channels = layers["activ"] & layers["gatpoly"]

    for name in STACK + ["gatpoly", "mim", "vmim"]:
        netlist.connect(layers[name])
    for lower, upper in zip(STACK, STACK[1:]):
        netlist.connect(layers[lower], layers[upper])
    netlist.connect(layers["cont"], layers["gatpoly"])
    netlist.connect(layers["mim"], layers["vmim"])
    netlist.connect(layers["vmim"], layers["topmetal1"])

    labelled = 0
    for name in STACK:
        if name not in PLATE_LAYERS:
            continue
        index = layout.find_layer(PLATE_LAYERS[name][0], PIN_DATATYPE)
        if index is not None:
            texts = netlist.make_text_layer(index, name + "_pin")
            netlist.connect(layers[name], texts)
            labelled += 1
    if not labelled:
        raise MeasurementError(f"{path} holds no pin texts on datatype {PIN_DATATYPE}")
    netlist.extract_netlist()

    def net_at(layer, box):
        centre = box.center()
        net = netlist.probe_net(layers[layer], db.DPoint(centre.x * layout.dbu, centre.y * layout.dbu))
        if net is None:
            raise MeasurementError(f"no {layer} net at {centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f} um")
        return net.expanded_name()

    # switches, each a channel with a source or drain area on both sides
    areas = db.Region()
    for polygon in layers["diffusion"].each():
        areas.insert(polygon)
    reach = defaultdict(set)
    for channel in channels.each():
        ends = [net_at("diffusion", area.bbox()) for area in areas.interacting(db.Region(channel)).each()]
        if len(ends) == 2:
            first, second = ends
            reach[first].add(second)
            reach[second].add(first)

    def name_of(net):
        if not net.startswith("$"):
            return net
        known = sorted(other for other in reach[net] if not other.startswith("$"))
        return "to " + ", ".join(known) if known else "unlabelled"

    units = []
    index = layout.find_layer(*PLATE_LAYERS["mim"])
    plates = db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()
    for plate in plates.each():
        box = plate.bbox()
        units.append(Unit(box.center().x * layout.dbu, box.center().y * layout.dbu, box.width() * layout.dbu,
                          name_of(net_at("mim", box)), name_of(net_at("metal5", box))))
    if not units:
        raise MeasurementError(f"{path} holds no MIM (36/0) in {cell}")
    return units


def same_drawing(first, second, cell=ARRAY_CELL):
    """True when both files draw the same polygons on every layer of the trace."""
    shapes = []
    for path in (first, second):
        layout = read_layout(path)
        top = layout.cell(cell) if layout.has_cell(cell) else (layout.top_cells() or [None])[0]
        if top is None:
            raise MeasurementError(f"{path} holds no cell")
        shapes.append((layout, top))
    for number, datatype in PLATE_LAYERS.values():
        regions = []
        for layout, top in shapes:
            index = layout.find_layer(number, datatype)
            regions.append(db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region())
        if not (regions[0] ^ regions[1]).is_empty():
            return False
    return True


# figures

def caption(figure, source):
    figure.text(0.01, 0.01, f"generated by tools/datasheet_plots.py from {source}", fontsize=7, color="0.35")


def corner_handles():
    return [Line2D([], [], color=COLOURS[name], label=label) for name, label in CORNERS.items()]


def sampled(record):
    instants, values, _ = tone.samples(*record)
    return instants, values


def step_figure(corners, run_name):
    figure, axes = plt.subplots(1, 2, figsize=(7, 4.5), dpi=100)
    for axis, range_b in zip(axes, (False, True)):
        stop = STEP_STOP[range_b] * 1e3
        inset = axis.inset_axes([0.4, 0.1, 0.56, 0.45])
        zoomed = []
        for corner in corners:
            for record, style in ((corner.step_b if range_b else corner.step_a, "-"),
                                  (corner.model_step_b if range_b else corner.model_step_a, (0, (3, 2)))):
                instants, values = sampled(record)
                for where in (axis, inset):
                    where.plot(instants * 1e3, values * 1e3, color=COLOURS[corner.name], linestyle=style,
                               linewidth=1.2 if style == "-" else 1.0)
                zoomed.append(values[instants * 1e3 >= 0.6 * stop] * 1e3)
        low, high = min(map(np.min, zoomed)), max(map(np.max, zoomed))
        axis.set_xlim(0, stop)
        axis.set_ylim(-5, 230)
        inset.set_xlim(0.6 * stop, stop)
        inset.set_ylim(low - 0.1 * (high - low), high + 0.1 * (high - low))
        inset.set_title("end of the step", fontsize=7, pad=2)
        inset.tick_params(labelsize=7)
        inset.grid(True, color="0.9")
        axis.set_title(f"range {'B' if range_b else 'A'}, corner {'62.5' if range_b else '250'} Hz", fontsize=10)
        axis.set_xlabel("time (ms)")
        axis.grid(True, color="0.9")
    axes[0].set_ylabel(f"output at the ADC instants (mV), {STEP_AMPLITUDE * 1e3:.0f} mV step")
    handles = corner_handles() + [Line2D([], [], color="0.3", label="transistors"),
                                  Line2D([], [], color="0.3", linestyle=(0, (3, 2)), label="model")]
    axes[0].legend(handles=handles, loc="upper left", fontsize=7)
    caption(figure, run_name)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return figure


def magnitude_figure(corners, magnitudes, run_name):
    figure, axes = plt.subplots(1, 2, figsize=(7, 4.5), dpi=100, gridspec_kw={"width_ratios": [3, 2]})
    for axis in axes:
        for corner in corners:
            for range_b in (False, True):
                gains = [magnitudes[corner.name, range_b, frequency] for frequency in MAGNITUDE_HZ]
                axis.semilogx(MAGNITUDE_HZ, gains, color=COLOURS[corner.name], linewidth=1.0,
                              linestyle="--" if range_b else "-")
            for letter in "ab":
                gain = corner.gain_db[letter]
                axis.plot(corner.corner_hz[letter], gain - 10 * math.log10(2), MARKERS[corner.name],
                          color=COLOURS[corner.name], markerfacecolor="none", markersize=7)
                axis.plot(MAGNITUDE_HZ[0], gain, MARKERS[corner.name], color=COLOURS[corner.name],
                          markerfacecolor="none", markersize=7)
        axis.set_xlabel("frequency (Hz)")
        axis.grid(True, which="both", color="0.9")
    axes[0].set_ylabel("gain (dB)")
    axes[0].set_ylim(-80, 5)
    axes[0].set_title("model, tones through its prefilter", fontsize=10)
    axes[1].set_xlim(MAGNITUDE_HZ[0] * 0.8, 400)
    axes[1].set_ylim(-3.6, 0.4)
    axes[1].set_title("near 0 and -3 dB", fontsize=10)
    handles = corner_handles() + [
        Line2D([], [], color="0.3", label="range A"),
        Line2D([], [], color="0.3", linestyle="--", label="range B"),
        Line2D([], [], color="0.3", marker="o", markerfacecolor="none", linestyle="none",
               label="transistors' fit: corner at -3 dB\nand DC gain (at 1 Hz)")]
    axes[0].legend(handles=handles, loc="lower left", fontsize=8)
    caption(figure, run_name)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return figure


def alias_figure(corners, aliases, run_name):
    figure, axis = plt.subplots(figsize=(7, 4.5), dpi=100)
    for corner in corners:
        gains = [aliases[corner.name, frequency] for frequency in ALIAS_HZ]
        marked = aliases[corner.name, tone_bench.ALIAS_HZ]
        axis.plot(ALIAS_HZ / 1e3, gains, "-", marker=MARKERS[corner.name], markersize=4, color=COLOURS[corner.name],
                  label=f"{CORNERS[corner.name]}: {-marked:.1f} dB below at {tone_bench.ALIAS_HZ / 1e3:g} kHz")
        axis.plot(tone_bench.ALIAS_HZ / 1e3, marked, MARKERS[corner.name], markersize=9, color=COLOURS[corner.name],
                  markerfacecolor="none")
    axis.axvline(tone_bench.ALIAS_HZ / 1e3, color="0.5", linestyle=":", linewidth=1)
    axis.axhline(-20, color="tab:orange", linestyle="--", linewidth=1.2, label="specification: at least 20 dB below")
    axis.set_xlabel("input tone (kHz), read at its folded frequency |f - 128 kHz|")
    axis.set_ylabel("gain relative to the 50 Hz gain (dB)")
    axis.set_title("range A alias response, model with its prefilter", fontsize=10)
    axis.set_xlim(ALIAS_HZ[0] / 1e3 - 0.1, ALIAS_HZ[-1] / 1e3 + 0.1)
    axis.set_ylim(top=-15)
    axis.grid(True, color="0.9")
    axis.legend(loc="lower center", fontsize=8)
    caption(figure, run_name)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return figure


def kick_figure(corner, run_name):
    time, vout, phase = corner.step_a
    starts, ends = hold_windows(time, phase)
    period = np.median(np.diff(ends))
    shown = (time >= ends[-1] - KICK_CLOCKS * period - 0.5e-6) & (time <= ends[-1] + 0.2e-6)
    t = time[shown]

    # each point less the output at the next sampling instant, the last one for points after it
    following = np.minimum(np.searchsorted(ends, t), len(ends) - 1)
    change = vout[shown] - np.interp(ends[following], time, vout)

    figure, axes = plt.subplots(3, 1, figsize=(7, 4.5), dpi=100, sharex=True,
                                gridspec_kw={"height_ratios": [3, 2, 1.2]})
    axes[0].plot(t * 1e6, change * 1e3, color=COLOURS[corner.name], linewidth=1)
    axes[0].set_ylim(1.1 * change.min() * 1e3, -0.6 * change.min() * 1e3)
    axes[0].set_ylabel("output (mV)")
    axes[1].plot(t * 1e6, change * 1e6, color=COLOURS[corner.name], linewidth=1)
    axes[1].set_ylim(-0.5, 0.5)
    axes[1].set_ylabel("output (uV)")
    axes[2].plot(t * 1e6, phase[shown], color="0.3", linewidth=1)
    axes[2].set_ylabel("p1 (V)")
    axes[2].set_xlabel("time (us)")
    for axis in axes:
        for start, end in zip(starts, ends):
            if end >= t[0]:
                axis.axvspan(start * 1e6, end * 1e6, color="tab:green", alpha=0.3, linewidth=0)
        axis.grid(True, color="0.9")
    axes[2].set_xlim(t[0] * 1e6, t[-1] * 1e6)
    axes[0].set_title(f"range A step, {CORNERS[corner.name]}: output less its value at the next ADC instant",
                      fontsize=9)
    axes[0].legend(handles=[Patch(color="tab:green", alpha=0.3,
                                  label=f"ADC window, 0.5 us ending 50 ns before p1 falls\n"
                                        f"output change within it at most {corner.hold_uv:.3f} uV")],
                   loc="upper center", fontsize=8, framealpha=1)
    caption(figure, run_name)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return figure


def array_figure(units, gds, run_name):
    counts = Counter((unit.top, unit.bottom) for unit in units if not unit.dummy)
    palette = ["#9ecae1", "#fdae6b", "tab:green", "tab:purple", "tab:red", "tab:brown", "tab:olive", "tab:cyan"]
    if len(counts) > len(palette):
        raise PlotError(f"{len(counts)} signal plate pairs, more than the {len(palette)} colours")
    pairs = sorted(counts, key=lambda pair: (-counts[pair], pair))
    colour = dict(zip(pairs, palette))

    figure, axis = plt.subplots(figsize=(7, 4.5), dpi=100)
    for unit in units:
        fill = "0.82" if unit.dummy else colour[unit.top, unit.bottom]
        axis.add_patch(plt.Rectangle((unit.x - unit.size / 2, unit.y - unit.size / 2), unit.size, unit.size,
                                     facecolor=fill, edgecolor="0.4", linewidth=0.4))
    handles = [Patch(facecolor=colour[pair], edgecolor="0.4", label=f"{pair[0]} / {pair[1]}: {counts[pair]}")
               for pair in pairs]
    dummies = sum(unit.dummy for unit in units)
    dummy_nets = sorted({net for unit in units if unit.dummy for net in (unit.top, unit.bottom)})
    handles.append(Patch(facecolor="0.82", edgecolor="0.4", label=f"dummy, {', '.join(dummy_nets)}: {dummies}"))

    # centroids of the pairs that hold more than one unit
    for pair in pairs:
        if counts[pair] > 1:
            members = [unit for unit in units if (unit.top, unit.bottom) == pair and not unit.dummy]
            axis.plot(np.mean([unit.x for unit in members]), np.mean([unit.y for unit in members]), "X",
                      markersize=7, color=colour[pair], markeredgecolor="black")
    handles.append(Line2D([], [], marker="X", color="0.7", markeredgecolor="black", linestyle="none",
                          markersize=8, label="centroid"))

    xs = [unit.x for unit in units]
    ys = [unit.y for unit in units]
    size = max(unit.size for unit in units)
    axis.set_xlim(min(xs) - size, max(xs) + size)
    axis.set_ylim(min(ys) - size, max(ys) + size)
    axis.set_aspect("equal")
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    axis.set_title("first-integrator array, cmim units by plate nets", fontsize=10)
    axis.legend(handles=handles, title="top / bottom plate: units", title_fontsize=8, fontsize=7,
                loc="upper left", bbox_to_anchor=(1.03, 1.0), borderaxespad=0)
    figure.text(0.99, 0.12, f"'to a, b': a net without a pin text,\nnamed by the nets its switches reach\n\n"
                f"drawn array {gds},\nthe same polygons as the run's own,\nnets traced by KLayout's LayoutToNetlist",
                fontsize=7, ha="right", va="bottom", color="0.35")
    caption(figure, run_name)
    figure.subplots_adjust(left=0.08, right=0.63, bottom=0.1, top=0.95)
    return figure


def rendered(figure):
    """The figure as PNG bytes on a palette of 256 colours, which keeps each plot near a third of its size."""
    drawn = io.BytesIO()
    figure.savefig(drawn, format="png", dpi=100)
    plt.close(figure)
    drawn.seek(0)
    image = Image.open(drawn).convert("RGB").quantize(colors=256, dither=Image.Dither.NONE)
    packed = io.BytesIO()
    image.save(packed, format="png", optimize=True)
    return packed.getvalue()


def write_all(images, out):
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name, data in images.items():
        path = out / name
        partial = path.with_name(f".{name}.partial")
        partial.write_bytes(data)
        os.replace(partial, path)
        written.append(path)
    return written


# main

def build(options):
    run = Path(options.run)
    if not run.is_dir():
        raise MeasurementError(f"missing run folder: {run}")
    values = read_values(run / "spec" / "values.csv")
    corners = [read_corner(run, values, name) for name in CORNERS]

    gds = Path(options.gds)
    if not same_drawing(gds, run / RUN_ARRAY):
        raise MeasurementError(f"{gds} is not the array that the run extracted ({run / RUN_ARRAY})")
    units = array_units(gds)

    for corner in corners:
        corner.model_step_a, note = reusable_model_step(run, corner)
        print(note if corner.model_step_a is not None else f"range A model step of {corner.name} run again: {note}")

    jobs = model_jobs(Path(options.work), corners)
    print(f"{len(jobs)} model runs on {options.workers} threads")
    results = run_jobs(jobs, options.workers)

    magnitudes, aliases = {}, {}
    for corner in corners:
        corner.model_step_b = results["step", corner.name, True]
        if corner.model_step_a is None:
            corner.model_step_a = results["step", corner.name, False]
        for range_b in (False, True):
            for frequency in MAGNITUDE_HZ:
                magnitudes[corner.name, range_b, frequency] = relative_db(
                    results["magnitude", corner.name, range_b, frequency], tone_bench.AMPLITUDE)
        signal = results["signal", corner.name]
        for frequency in ALIAS_HZ:
            aliases[corner.name, frequency] = relative_db(results["alias", corner.name, frequency], signal)

        # the 127.95 khz point must give the run's alias row, or the model is not the run's
        rejection = -aliases[corner.name, tone_bench.ALIAS_HZ]
        if abs(rejection - corner.alias_db) > 1e-3:
            raise MeasurementError(f"the model gives {rejection:.4f} dB at {tone_bench.ALIAS_HZ:g} Hz for "
                                   f"{corner.name}, the row alias {corner.alias_db:.4f} dB")
        print(f"{corner.name}: alias {rejection:.4f} dB (row {corner.alias_db:.4f}), "
              f"model gain at {MAGNITUDE_HZ[0]:g} Hz {magnitudes[corner.name, False, MAGNITUDE_HZ[0]]:.4f} dB "
              f"in range A and {magnitudes[corner.name, True, MAGNITUDE_HZ[0]]:.4f} dB in range B")

    # the corner whose kick reaches furthest into the sampling window
    kick = max(corners, key=lambda corner: corner.hold_uv)
    return {
        "datasheet_step.png": rendered(step_figure(corners, options.run_name)),
        "datasheet_magnitude.png": rendered(magnitude_figure(corners, magnitudes, options.run_name)),
        "datasheet_alias.png": rendered(alias_figure(corners, aliases, options.run_name)),
        "datasheet_output_kick.png": rendered(kick_figure(kick, options.run_name)),
        "datasheet_array.png": rendered(array_figure(units, options.gds, options.run_name)),
    }


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 tools/datasheet_plots.py")
    parser.add_argument("--run", required=True, help="folder that signoff run left")
    parser.add_argument("--run-name", required=True, help="the run as the captions name it")
    parser.add_argument("--out", default="doc", help="folder for the PNGs")
    parser.add_argument("--gds", default=DEFAULT_GDS, help="the drawn first-integrator array")
    parser.add_argument("--work", default="build/datasheet_plots", help="folder for the model runs")
    parser.add_argument("--workers", type=int, default=WORKERS, help="model runs at once")
    options = parser.parse_args(arguments)
    if options.workers < 1:
        parser.error("--workers must be at least 1")

    try:
        images = build(options)
        written = write_all(images, Path(options.out))
    except (MeasurementError, ModelError, PlotError, OSError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}: {path.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
