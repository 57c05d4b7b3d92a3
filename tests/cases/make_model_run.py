#!/usr/bin/env python3
"""Writes tests/cases/model_run/CORNER/parameters.json and figures.json, a stand-in for the model bench's
run folders that the datasheet script is tested on. The values are typed in from the block figures of a
clean-clone run and the model's document; they are a test input and come from no model run."""

import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sustrim import model  # noqa: E402
from sustrim.datasheet import parameters_text  # noqa: E402

OUT = Path(__file__).resolve().parent / "model_run"
NOTE = "test input written by tests/cases/make_model_run.py from typed-in values, not a run"
VREF = 1.2
PERIOD = 1 / 28e6
MIM_SIGMA = 0.0047 / 1.5
OVERDRIVES = (25e-6, 1e-4, 1e-3, 1e-2, 1e-1)
LEVELS = (0.0, 0.3, 0.6, 0.9, 1.2)

# corner: temperature, unit and top-plate capacitance, decision at 25 uV (moderate, low-noise), low-noise
# noise, residual offsets (A moderate, B moderate, A low-noise), tracking tau at LEVELS, race window, trim
# range, half-step ratio
CORNERS = {
    "tt": (27, 5.4e-15, 0.80e-12, (1.125e-9, 1.107e-9), 0.169e-3, (0.63e-3, -0.32e-3, 0.31e-3),
           (0.1153e-9, 0.1180e-9, 0.1376e-9, 0.2101e-9, 0.2327e-9), 2.04e-12, 21.11e-3, 0.502),
    "ss_cold": (-20, 5.9e-15, 0.85e-12, (2.285e-9, 2.157e-9), 0.147e-3, (1.10e-3, -0.45e-3, 0.52e-3),
                (0.1383e-9, 0.1442e-9, 0.1712e-9, 0.3722e-9, 0.2625e-9), 2.53e-12, 22.13e-3, 0.503),
    "ss_hot": (110, 5.9e-15, 0.85e-12, (1.716e-9, 1.719e-9), 0.178e-3, (0.78e-3, -0.40e-3, 0.44e-3),
               (0.1481e-9, 0.1585e-9, 0.2091e-9, 0.3245e-9, 0.2848e-9), 3.04e-12, 20.70e-3, 0.503),
    "ff_hot": (110, 4.9e-15, 0.75e-12, (0.818e-9, 0.807e-9), 0.201e-3, (0.66e-3, -0.29e-3, 0.35e-3),
               (0.0970e-9, 0.1048e-9, 0.1586e-9, 0.1879e-9, 0.2047e-9), 1.94e-12, 20.74e-3, 0.502),
}


def decision(at_25uv):
    fastest = 0.35 * at_25uv
    span = math.log(OVERDRIVES[-1] / OVERDRIVES[0])
    return tuple((volts, fastest + (at_25uv - fastest) * math.log(OVERDRIVES[-1] / volts) / span)
                 for volts in OVERDRIVES)


def parameters(index, corner):
    temp, unit, parasitic, times, noise_ln, residual, taus, window, trim_range, half = CORNERS[corner]
    units = np.array(model.UNITS)
    nets_p, nets_n = model.draw_arrays(units, units, unit, MIM_SIGMA, np.random.default_rng(100 + index))
    array_p, array_n = model.Array(nets_p, parasitic), model.Array(nets_n, parasitic)
    shift = 4 * model.lsb(VREF) * model.attenuation(array_p)
    return model.Parameters(
        vref=VREF, temp_c=float(temp), array_p=array_p, array_n=array_n,
        a_mod=model.Comparator(shift + residual[0], 2 * noise_ln, decision(times[0])),
        b_mod=model.Comparator(-shift + residual[1], 2 * noise_ln, decision(1.02 * times[0])),
        a_ln=model.Comparator(residual[2], noise_ln, decision(times[1])),
        race_window=window, decision_budget=PERIOD / 2, tracking=tuple(zip(LEVELS, taus)),
        trim_step=1.2e-3, trim_range=trim_range, half_ratio=half)


def main():
    for index, corner in enumerate(CORNERS):
        params = parameters(index, corner)
        _, figures = model.sine_run(params, np.random.default_rng(7))
        folder = OUT / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "parameters.json").write_text(parameters_text(params, NOTE))
        printed = {"note": NOTE, "sndr_db": round(figures["sndr_db"], 2), "sfdr_db": round(figures["sfdr_db"], 2),
                   "enob": round(figures["enob"], 3), "word_errors": figures["word_errors"],
                   "metastable": figures["metastable"]}
        (folder / "figures.json").write_text(json.dumps(printed, indent=1) + "\n")
        print(f"{corner}: sndr_db = {printed['sndr_db']}")


if __name__ == "__main__":
    main()
