import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from measure import model_parameters, tone
from model.run import Sine, simulate

AMPLITUDE = 0.25
SIGNAL_HZ = 50.0
ALIAS_HZ = 127.95e3
STOP = 0.061
SETTLE = 0.02

# 156 input updates a period of the alias tone, 20000 of the signal
ALIAS_UPDATE_NS = 50.0
SIGNAL_UPDATE_NS = 1000.0


def compute(folder):
    figures, parameters, notes = model_parameters.prepare(folder, "tone")

    signal_record = simulate(folder / "model", False, Sine(AMPLITUDE, SIGNAL_HZ, SIGNAL_UPDATE_NS), STOP,
                             parameters=parameters)
    alias_record = simulate(folder / "model", False, Sine(AMPLITUDE, ALIAS_HZ, ALIAS_UPDATE_NS), STOP,
                            parameters=parameters)
    signal = tone.measure(signal_record, SIGNAL_HZ, SETTLE)
    alias = tone.measure(alias_record, ALIAS_HZ, SETTLE)

    lines = [f"alias_rejection_db = {tone.rejection_db(signal, alias):.4f}",
             f"signal_gain_db = {20 * np.log10(signal / AMPLITUDE):.5f}",
             f"alias_gain_db = {20 * np.log10(alias / AMPLITUDE):.4f}",
             f"prefilter_hz = {figures['prefilter_hz']:.6g}",
             f"prefilter_alias_db = {figures['prefilter_alias_db']:.6g}",
             f"first_order_error_db = {figures['first_order_error_db']:.6g}",
             f"prefilter_loss_pct = {figures['prefilter_loss_pct']:.6g}",
             f"ota1_gain_db = {figures['ota1_gain_db']:.6g}",
             f"ota2_gain_db = {figures['ota2_gain_db']:.6g}",
             f"ota1_gain_100hz_db = {figures['ota1_gain_100hz_db']:.6g}",
             f"ota2_gain_100hz_db = {figures['ota2_gain_100hz_db']:.6g}",
             f"ota1_settle_us = {figures['ota1_settle_us']:.6g}",
             f"ota2_settle_us = {figures['ota2_settle_us']:.6g}",
             f"output_cm_v = {parameters['output_cm_v']:.6g}"]
    return lines, notes


def main():
    return model_parameters.run_bench("tone", compute)


if __name__ == "__main__":
    sys.exit(main())
