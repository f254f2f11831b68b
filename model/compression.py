"""Model compression bench at one corner: the fitted model's own 140 GHz compression sweep against the
closed-form 1 dB point that the model bench prints."""

import sys

import numpy as np

from dband.compression import compression_point
from dband.io import read_table, report, run_deck
from dband.tone import dbm, step_fundamentals, stepped
from model import fit
from model.bench import PERIOD, FREQUENCY, compile_model, environment, fitted, model_deck, source_amplitude

# available input power round the closed-form input 1 dB point: three linear steps, then 1 dB apart
LINEAR_DB = [-25.0, -22.0, -19.0]
NEAR_DB = np.arange(-10.0, 6.01, 1.0)

# periods a step, periods read at its end, steps a period
SWEEP_PERIODS = 30
SWEEP_READ = 10
STEPS_PER_PERIOD = 80


def sweep(folder, header, osdi, card, levels):
    """Output power against available input power, a step each, and the output 1 dB point."""
    tone, length = stepped([source_amplitude(level) for level in levels], FREQUENCY, SWEEP_PERIODS)
    body = f"""ven ensrc 0 {{ven}}
ren ensrc en 1k
bsource source 0 v = {tone}
rsource source rfin 50
rload rfout 0 50"""
    step = PERIOD / STEPS_PER_PERIOD
    control = f"tran {step:.6g} {len(levels) * length:.10g} 0 {step:.6g}\nwrdata sweep.txt v(rfout)"
    run_deck(folder, "model_sweep", model_deck(header, "Model compression sweep at 140 GHz", osdi, card, body, control))
    _, data = read_table(folder / "sweep.txt")
    outputs = step_fundamentals(data[:, 0], data[:, 1], FREQUENCY, length, len(levels), SWEEP_READ)
    output_dbm = np.array([dbm(value) for value in outputs])
    np.savetxt(folder / "model_compression.csv", np.column_stack([levels, output_dbm, output_dbm - levels]),
               delimiter=",", header="pin_dbm,pout_dbm,gain_db", comments="")
    gain, ip1db, op1db, _ = compression_point(levels, output_dbm - levels, len(LINEAR_DB), 0.1)
    return op1db, ip1db, gain


def main(arguments):
    folder, header, netlist, corner = environment()
    values, _, card = fitted(folder, header, netlist, corner, "model_compression")
    closed_op1db, closed_ip1db = fit.compression_points(values)

    osdi = compile_model(folder)
    levels = closed_ip1db + np.concatenate([LINEAR_DB, NEAR_DB])
    op1db, ip1db, gain = sweep(folder, header, osdi, card, levels)
    return {"op1db_dbm": op1db, "ip1db_dbm": ip1db, "gain_db": gain, "op1db_closed_dbm": closed_op1db,
            "op1db_error_db": abs(op1db - closed_op1db)}


if __name__ == "__main__":
    sys.exit(report(main))
