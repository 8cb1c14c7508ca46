"""Regulated amplitude of the envelope model against the transistors at the centre code.

The fit's forced-sine run carries three levels around the set point with VCTL held on the
regulator's law, as the centre bench places them, and their crossing of Rs is the transistors'
amplitude. The model, fitted in the same run, is integrated until it settles."""

import sys

import numpy as np

from .. import model, spice
from . import common, forced, startup

LEVEL_FACTORS = (0.99, 1.0, 1.01)
RUN = 30e-3
SETTLED = 2e-3


def main():
    corner = spice.Corner()
    pad = common.pad_cell(corner)
    result = startup.fit(corner, pad, law_factors=LEVEL_FACTORS)
    startup.print_parameters(result)

    for level in result.levels:
        print(f"level_gate_mv = {level.gate_volts * 1e3:.5g}")
        print(f"level_neg_re_ohm = {-level.zc.real:.5g}")
    transistors = forced.crossing(result.levels)["gate_volts"]

    time, amplitude, _, _ = model.run_model(result.parameters, corner.folder, run=RUN)
    settled = float(np.mean(amplitude[time >= time[-1] - SETTLED]))
    steady = model.steady_amplitude(result.parameters)
    if abs(settled / steady - 1) > 1e-3:
        raise RuntimeError(f"the model's run ends at {settled * 1e3:.2f} mV, not at its steady {steady * 1e3:.2f} mV")
    print(f"transistor_amplitude_mv = {transistors * 1e3:.5g}")
    print(f"model_amplitude_mv = {settled * 1e3:.5g}")
    print(f"amplitude_error_pct = {abs(settled / transistors - 1) * 100:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
