import json
import math
import sys
from pathlib import Path

from measure import MeasurementError, deck, run_folder
from model.run import ModelError, write_parameters

BLOCKS = ["aalf_prefilter", "aalf_int1_array", "aalf_ota", "aalf_cmfb", "aalf_bias"]

PREFILTER_DECK = "benches/prefilter.sp"
GAIN_DECK = "benches/ota_gain.sp"
SETTLE_DECK = "benches/settle.sp"

PREFILTER_FIGURES = ["prefilter_hz", "prefilter_alias_db", "first_order_error_db", "prefilter_loss_pct"]
GAIN_FIGURES = ["ota1_gain_db", "ota2_gain_db", "ota1_gain_100hz_db", "ota2_gain_100hz_db", "vcmo_v"]
SETTLE_FIGURES = ["ota1_settle_us", "ota2_settle_us"]

# each parameter with the block figure it comes from, its scale and the range a working block can give
PARAMETERS = {
    "prefilter_hz": ("prefilter_hz", 1.0, 100.0, 64e3),
    "prefilter_loss": ("prefilter_loss_pct", 0.01, 0.0, 0.1),
    "ota1_gain_db": ("ota1_gain_db", 1.0, 0.0, 200.0),
    "ota2_gain_db": ("ota2_gain_db", 1.0, 0.0, 200.0),
    "ota1_settle_us": ("ota1_settle_us", 1.0, 1e-3, 100.0),
    "ota2_settle_us": ("ota2_settle_us", 1.0, 1e-3, 100.0),
    "output_cm_v": ("vcmo_v", 1.0, 0.0, 1.32),
}

# the gains are read at 10 Hz and checked against 100 Hz
LOW_HZ = 10.0
HIGH_HZ = 100.0
DROOP_DB = 0.1


def check(parameters):
    """Return the parameters as floats, raising on a missing, extra, non-finite or unphysical one."""
    if not isinstance(parameters, dict):
        raise MeasurementError(f"model parameters must be a dict, not {type(parameters).__name__}")
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise MeasurementError(f"model parameter missing: {', '.join(missing)}")
    extra = [name for name in parameters if name not in PARAMETERS]
    if extra:
        raise MeasurementError(f"unknown model parameter: {', '.join(extra)}")

    checked = {}
    for name, (_, _, low, high) in PARAMETERS.items():
        value = parameters[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise MeasurementError(f"model parameter {name} is not a number: {value!r}")
        value = float(value)
        if not math.isfinite(value):
            raise MeasurementError(f"model parameter {name} is {value}")
        # open bounds, since a loss of exactly zero means that no sampling capacitor was loaded
        if not low < value < high:
            raise MeasurementError(f"model parameter {name} = {value:.6g} lies outside {low:g} to {high:g}")
        checked[name] = value
    return checked


def droop_db(low_db, high_db):
    """How far the gain at LOW_HZ lies below the dc gain of one pole through both readings.

    The output pole of OTA2 with its 1 pF load sits near 200 Hz at ss_cold, so the 100 Hz reading
    falls by up to 0.8 dB while the 10 Hz one is flat to 0.01 dB.
    """
    if not (math.isfinite(low_db) and math.isfinite(high_db)):
        raise MeasurementError(f"gain readings {low_db} and {high_db} dB")
    ratio = 10 ** ((low_db - high_db) / 10)
    # a gain that rises with frequency by more than rounding, or falls faster than one pole, is no dc gain
    if ratio < 10 ** (-0.001 / 10) or ratio >= (HIGH_HZ / LOW_HZ) ** 2:
        raise MeasurementError(f"gain is {low_db:.6g} dB at {LOW_HZ:g} Hz and {high_db:.6g} dB at {HIGH_HZ:g} Hz, "
                               "not one pole's roll-off")
    ratio = max(ratio, 1.0)
    inverse_pole = (ratio - 1) / (HIGH_HZ ** 2 - ratio * LOW_HZ ** 2)
    return 10 * math.log10(1 + inverse_pole * LOW_HZ ** 2)


def from_figures(figures):
    """The model's parameters from the block decks' figures, by figure name."""
    for name in ("ota1", "ota2"):
        low = figures.get(f"{name}_gain_db")
        high = figures.get(f"{name}_gain_100hz_db")
        if low is None or high is None:
            raise MeasurementError(f"{name} gain at {LOW_HZ:g} Hz and {HIGH_HZ:g} Hz are both needed")
        droop = droop_db(low, high)
        if droop > DROOP_DB:
            raise MeasurementError(f"{name} gain at {LOW_HZ:g} Hz lies {droop:.3g} dB below its dc gain")

    parameters = {}
    for name, (figure, scale, _, _) in PARAMETERS.items():
        if figure not in figures:
            raise MeasurementError(f"block figure {figure} is missing")
        parameters[name] = scale * figures[figure]
    return check(parameters)


def simulate_blocks(folder, root=deck.ROOT):
    """Run the prefilter, gain and settling decks in folders of their own; their figures and notes."""
    folder = Path(folder)
    figures = {}
    notes = []
    for path, names in ((PREFILTER_DECK, PREFILTER_FIGURES), (GAIN_DECK, GAIN_FIGURES),
                        (SETTLE_DECK, SETTLE_FIGURES)):
        result = deck.run(Path(root) / path, folder / Path(path).stem, names, root=root, cells=BLOCKS)
        figures.update({name: result[name] for name in names})
        notes += result.notes
    return figures, notes


def write_json(path, parameters):
    Path(path).write_text(json.dumps(check(parameters), indent=2, sort_keys=True) + "\n")


def read_json(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"missing file: {path}")
    try:
        parameters = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise MeasurementError(f"{path} is not JSON: {error}") from None
    return check(parameters)


def prepare(folder, bench):
    """Block simulations at the bench's corner, written into folder as the model's parameters."""
    figures, notes = simulate_blocks(folder / "blocks")
    parameters = from_figures(figures)
    write_json(folder / "parameters.json", parameters)
    write_parameters(folder / "aalf_model_parameters.svh", parameters,
                     f"model parameters from the block decks of the {bench} bench in this folder")
    return figures, parameters, notes


def run_bench(bench, compute):
    """Print the figures that compute finds in the run folder, or one error line and no figure."""
    try:
        lines, notes = compute(run_folder())
    except (MeasurementError, ModelError, ArithmeticError, ValueError, OSError) as error:
        print(f"{bench}: {type(error).__name__}: {error}".splitlines()[0], file=sys.stderr)
        return 1
    for note in notes:
        print(f"{bench}: note: {note}", file=sys.stderr)
    for line in lines:
        print(line)
    return 0
