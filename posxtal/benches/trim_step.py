"""A trim code change while the oscillator runs, on the envelope model fitted at this corner.

The model starts from 1 mV at the centre code and settles there. The network then switches to
code 31's, to code 0's and back to the centre code's, each held long enough to settle. At each
switch the gate amplitude steps with the network's transfer from the motional branch, and the
regulator brings it back to the new code's steady amplitude. The bench prints that step, the
envelope's least and greatest value after the switch, and its settling time to within 2%."""

import sys

import numpy as np

from .. import model, spice
from . import common, startup

SEQUENCE = (common.CENTRE, 31, 0, common.CENTRE)
SEGMENT = 50e-3


def report(prefix, labels, segments, folder):
    """Runs the segments, writes the envelope to PREFIX_envelope.txt and prints each switch's
    figures under PREFIX_FROM_to_TO_. A switch whose envelope does not settle is printed as failed.
    Returns 1 when one failed, else 0."""
    runs = model.run_segments(segments, folder)
    envelope = np.vstack([np.column_stack(run[:2]) for run in runs])
    np.savetxt(folder / f"{prefix}_envelope.txt", envelope, fmt="%.8g")

    before = model.steady_amplitude(segments[0].parameters)
    ended = runs[0][1][-1]
    print(f"{prefix}_{labels[0]}_steady_mv = {before * 1e3:.5g}")
    if abs(ended / before - 1) > model.SETTLED_ERROR:
        raise RuntimeError(f"the first segment ends at {ended * 1e3:.3f} mV, not settled at {before * 1e3:.3f} mV")

    failed = 0
    for index in range(1, len(segments)):
        name = f"{prefix}_{labels[index - 1]}_to_{labels[index]}"
        time, amplitude = runs[index][:2]
        try:
            final = model.steady_amplitude(segments[index].parameters)
            low, high = model.excursion(amplitude, final)
            settling = model.settling_time(time, amplitude, final)
        except ValueError as error:
            print(f"{name}_failed: {error}")
            failed = 1
            continue
        print(f"{name}_steady_mv = {final * 1e3:.5g}")
        print(f"{name}_step_pct = {(amplitude[0] / runs[index - 1][1][-1] - 1) * 100:.4g}")
        print(f"{name}_low_pct = {low * 100:.4g}")
        print(f"{name}_high_pct = {high * 100:.4g}")
        print(f"{name}_settling_ms = {settling * 1e3:.4g}")
    return failed


def main():
    corner = spice.Corner()
    pad = common.pad_cell(corner)
    result = startup.fit(corner, pad, codes=startup.RECORD_CODES)
    startup.print_parameters(result)

    by_code = {common.CENTRE: result.parameters, **result.by_code}
    segments = [model.Segment(by_code[code], SEGMENT) for code in SEQUENCE]
    return report("trim", [str(code) for code in SEQUENCE], segments, corner.folder)


if __name__ == "__main__":
    sys.exit(main())
