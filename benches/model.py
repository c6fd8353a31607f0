import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import deck, model_parameters, step
from model.run import Step, simulate

AMPLITUDE = 0.2
STEP_TIME = 17.578125e-6
STOP = 3.15e-3
STEP_DECK = "benches/step_a.sp"
STEP_FIGURES = ["sum1_cm_error_mv", "sum2_cm_error_mv", "sum1_cm_early_mv", "sum2_cm_early_mv"]
FILTER = model_parameters.BLOCKS + ["aalf_int2_array", "aalf_phases"]


def compute(folder):
    figures, parameters, notes = model_parameters.prepare(folder, "model")

    # the model's step, then the transistors' own at the same corner
    record = simulate(folder / "model", False, Step(AMPLITUDE, STEP_TIME), STOP, parameters=parameters)
    model = step.measure(record, AMPLITUDE, STEP_TIME)
    result = deck.run(deck.ROOT / STEP_DECK, folder / "step_a", STEP_FIGURES, cells=FILTER)
    notes += result.notes
    transistors = step.measure(folder / "step_a" / "step.dat", AMPLITUDE, STEP_TIME)

    error = 100 * (model.corner_hz - transistors.corner_hz) / transistors.corner_hz
    lines = [f"corner_error_pct = {error:.4f}",
             f"model_corner_hz = {model.corner_hz:.4f}",
             f"transistor_corner_hz = {transistors.corner_hz:.4f}",
             f"model_dc_gain_db = {model.dc_gain_db:.5f}",
             f"transistor_dc_gain_db = {transistors.dc_gain_db:.5f}",
             f"dc_gain_error_db = {model.dc_gain_db - transistors.dc_gain_db:.5f}",
             f"model_prefilter_fit_hz = {model.prefilter_hz:.1f}",
             f"transistor_prefilter_fit_hz = {transistors.prefilter_hz:.1f}"]
    lines += [f"{name} = {figures[name]:.6g}" for name in
              ("prefilter_hz", "prefilter_loss_pct", "ota1_gain_db", "ota2_gain_db", "ota1_settle_us",
               "ota2_settle_us")]
    return lines, notes


def main():
    return model_parameters.run_bench("model", compute)


if __name__ == "__main__":
    sys.exit(main())
