"""Start-up from 1 mV of gate swing on the envelope model, with every parameter fitted from block
simulations at this corner.

The set-point runs give the regulator's static law and gain. The networks of the centre code and
code 31 at the start-up bias and at the budget current give C1, C2, C3, the loss and M1's
small-signal gm at both currents. One forced-sine run holds a level at the set point on the law and one at the
start-up VCTL, and M1's compression there against its small-signal gm gives n UT, hence M1's
current, at both. The same levels give XI's DC shift under the swing. The regulator's pole comes
from VCTL released near its law on the set-point circuit, and XI's time constant and its
two-way exponential from the bias resistor's DC curve at the regulated levels and the
capacitance at XI."""

import argparse
import dataclasses
import sys

import numpy as np

from .. import describing, measure, model, pierce, spice
from . import common, forced, loop, network, regulation, setpoint

# the start-up level's amplitude relative to the set point, where M1 at its start-up current is
# well into compression and far from triode
START_LEVEL = 0.6
RELEASE = 5e-6
RELEASE_STOP = 65e-6
RELEASE_OFFSET = 0.01
# the first guess of n UT, in thermal voltages, places the start-up level's motional current
SLOPE_GUESS = 1.5
# Code 31, the largest load, gives the least -Re(Zc) at every corner. The model runs there too, with
# its own network and the centre code's gain device and regulator.
CODES = (31,)
# The recorded start-up (make startup-record) adds code 0, the smallest load, fitted as code 31 is.
RECORD_CODES = (0, 31)
LONG_RUN = 100e-3
# the bias resistor's DC curve about the regulated levels
RESISTOR_SWEEP = 0.3
RESISTOR_STEP = 0.005


@dataclasses.dataclass
class Fit:
    parameters: model.Parameters
    by_code: dict
    levels: list
    figures: dict


def startup_state(corner, pad):
    """Core current, XI's DC level and VCTL at the start-up bias with no swing."""
    body = "\n".join([
        common.fixture(corner, pad=pad, buffer="0"), ".control", "set num_threads=1", "op",
        "let idd = -i(vdd)", "let gate = v(xi)", f"let control = v({forced.VCTL})",
        'echo "startup_idd = $&idd"', 'echo "startup_gate = $&gate"', 'echo "startup_control = $&control"', ".endc"])
    found = spice.values(spice.run(corner, "startup_state", body))
    return spice.one(found, "startup_idd"), spice.one(found, "startup_gate"), spice.one(found, "startup_control")


def motional_for(y, gm, gate_volts):
    """Motional current amplitudes that give these gate amplitudes with the gain device at gm."""
    y11, y12, _, y22 = y
    z = np.linalg.inv(np.array([[y11, y12], [y12 + gm, y22]]))
    return [volts / abs(z[0, 0] - z[0, 1]) for volts in gate_volts]


def release_deck(corner, amplitude, control):
    """The set-point circuit at the set point's amplitude, VCTL held just above control until
    RELEASE and then free."""
    gate = f"vxi xi 0 dc {setpoint.GATE_DC} sin({setpoint.GATE_DC} {amplitude:.6g} {pierce.FS:.7g} 0 0 0)"
    held = control + RELEASE_OFFSET
    return "\n".join([
        *setpoint.circuit(corner, None, gate=gate),
        f"vholdgate holdgate 0 pwl(0 1 {RELEASE:g} 1 {RELEASE + 1e-8:.8g} 0)",
        f"bhold 0 {setpoint.CONTROL} i=v(holdgate)*100u*({held:.6g}-v({setpoint.CONTROL}))",
        ".control",
        "set num_threads=1",
        f"save v({setpoint.CONTROL})",
        f"tran 8n {RELEASE_STOP:g} 0 8n",
        f"wrdata release.txt v({setpoint.CONTROL})",
        ".endc",
    ])


def regulator_tau(corner, amplitude, control):
    spice.run(corner, "startup_release", release_deck(corner, amplitude, control))
    data = spice.table(corner.folder / "release.txt")
    time, value = loop.cycle_mean(data[:, 0], data[:, 1], RELEASE, RELEASE_STOP)
    return model.exponential_fit(time, value)


def bias_curve(corner, gate_dc, drain_dc):
    """The bias resistor's DC curve with XO held at drain_dc: XI's level and the current that the
    resistor drives into XI, over RESISTOR_SWEEP either side of gate_dc."""
    body = "\n".join([
        f".param vdd={corner.vdd:.4g}", "vdd vdd 0 {vdd}", common.rbias_probe(), ".control", "set num_threads=1",
        f"alter vxb dc = {drain_dc:.4g}",
        f"dc vxa {gate_dc - RESISTOR_SWEEP:.4g} {gate_dc + RESISTOR_SWEEP:.4g} {RESISTOR_STEP:g}",
        "wrdata rbias_curve.txt i(vxa)", ".endc"])
    spice.run(corner, "startup_rbias", body)
    data = spice.table(corner.folder / "rbias_curve.txt")
    # i(vxa) flows from XI's node into the source, which is the current the resistor drives into XI
    return data[:, 0], data[:, 1]


def fit(corner, pad, law_factors=(1.0,), codes=CODES):
    """The model's parameters at this corner. law_factors places forced levels on the regulator's
    law relative to the set point, one of them 1.0, and they are returned with the fit. codes are
    the loads that get their own networks beside the centre code's."""
    if 1.0 not in law_factors:
        raise ValueError("the fit needs the forced level at the set point")

    # regulator's static law
    amplitude_set, control_budget, near, controls, sweep = setpoint.solve(corner)
    core_gain = setpoint.gain(near, controls, sweep)

    def control_at(volts):
        return measure.bounded_interp(volts, near, controls, extend=1.0)

    # start-up state and networks
    start_idd, start_gate, start_control = startup_state(corner, pad)
    starts = network_at(corner, pad, 1.0, "startup_network_start", codes)
    sets = network_at(corner, pad, setpoint.BUDGET_AMPERES / start_idd, "startup_network_set", codes)
    y_start, y_set = starts[common.CENTRE], sets[common.CENTRE]
    gm_start = (y_start[2] - y_start[1]).real
    gm_set = (y_set[2] - y_set[1]).real

    # forced levels: on the law, then the start-up VCTL
    law_gates = [amplitude_set * factor for factor in law_factors]
    law_currents = motional_for(y_set, describing.needed_gm(y_set), law_gates)
    ut = regulation.thermal_voltage(corner.temp)
    start_gate_volts = START_LEVEL * amplitude_set
    guess = gm_start * model.bessel_ratio(start_gate_volts / (SLOPE_GUESS * ut))
    start_current = motional_for(y_start, guess, [start_gate_volts])[0]
    currents = law_currents + [start_current]
    held = [control_at(volts) for volts in law_gates] + [start_control]
    text, ends = forced.deck(corner, pad, currents, first_hold=14e-6, hold=14e-6, controls=held, buffer=False)
    spice.run(corner, "startup_forced", text)
    found = forced.levels(corner, corner.folder / "forced.txt", currents, ends)
    set_level, start_level = found[law_factors.index(1.0)], found[-1]

    # M1's n UT and current at both bias points
    gm_set_level = regulation.effective_gm(y_set, set_level.zc)
    gm_start_level = regulation.effective_gm(y_start, start_level.zc)
    if gm_set_level is None or gm_start_level is None:
        raise RuntimeError("a forced level's -Re(Zc) lies below the network's own loss")
    slope_set = model.slope_from_compression(gm_set, gm_set_level, set_level.gate_volts)
    slope_start = model.slope_from_compression(gm_start, gm_start_level, start_level.gate_volts)
    current_set, current_start = gm_set * slope_set, gm_start * slope_start
    gain = model.regulator_gain_of_gain_device(core_gain, setpoint.BUDGET_AMPERES, current_set)

    # network form
    c1, c2, c3, loss_start, loss_set = model.network_fit(y_start, y_set, gm_start_level, gm_start)

    # XI's DC level
    gate_current_slope, gate_shift_factor = model.gate_dc_fit(
        (start_level.gate_volts, start_level.gate_dc_volts - start_gate),
        (set_level.gate_volts, set_level.gate_dc_volts - start_gate),
        slope_start, slope_set, current_start, current_set)
    volts, amperes = bias_curve(corner, set_level.gate_dc_volts, set_level.drain_dc_volts)
    equilibrium, conductance, scale_up, scale_down = model.resistor_fit(volts, amperes)
    gate_tau = y_set[0].imag / (2 * np.pi * pierce.FS) / conductance

    control_free, tau = regulator_tau(corner, amplitude_set, control_at(amplitude_set))

    parameters = model.Parameters(c1=c1, c2=c2, c3=c3, loss_start=loss_start, loss_set=loss_set,
                                  current_start=current_start, current_set=current_set,
                                  slope_start=slope_start, slope_set=slope_set,
                                  amplitude_set=amplitude_set, regulator_gain=gain, regulator_tau=tau,
                                  gate_current_slope=gate_current_slope, gate_shift_factor=gate_shift_factor,
                                  gate_tau=gate_tau, gate_scale_up=scale_up, gate_scale_down=scale_down)
    figures = {
        "core_gain": core_gain,
        "control_law_mv": control_at(amplitude_set) * 1e3,
        "control_free_mv": control_free * 1e3,
        "startup_core_ua": start_idd * 1e6,
        "overhead_set_ua": (setpoint.BUDGET_AMPERES - current_set) * 1e6,
        "overhead_start_ua": (start_idd - current_start) * 1e6,
        "gm_start_us": gm_start * 1e6,
        "gm_set_us": gm_set * 1e6,
        "network_error_start_ohm": model.network_error(y_start, c1, c2, c3, loss_start,
                                                       np.geomspace(gm_start_level, gm_start, 9)),
        "network_error_set_ohm": model.network_error(y_set, c1, c2, c3, loss_set, model.set_range(y_set)),
        "network_neg_re_start_ohm": -pierce.zc_with_gm(*y_start, gm_start).real,
        "model_neg_re_start_ohm": float(model.network_neg_re(gm_start, c1, c2, c3, loss_start)),
        "bias_resistance_mohm": 1e-6 / conductance,
        "bias_equilibrium_offset_mv": (equilibrium - set_level.gate_dc_volts) * 1e3,
        "set_level_mv": set_level.gate_volts * 1e3,
        "start_level_mv": start_level.gate_volts * 1e3,
        "start_level_neg_re_ohm": -start_level.zc.real,
        "set_level_neg_re_ohm": -set_level.zc.real,
    }
    by_code = {}
    for code in codes:
        c1, c2, c3, loss_start, loss_set = model.network_fit(starts[code], sets[code], gm_start_level, gm_start)
        by_code[code] = dataclasses.replace(parameters, c1=c1, c2=c2, c3=c3, loss_start=loss_start, loss_set=loss_set)
    return Fit(parameters, by_code, found[:-1], figures)


def network_at(corner, pad, scale, name, codes=CODES):
    """The two-ports of the centre code and of codes with IBIAS scaled from 1 uA."""
    return network.admittances(corner, [common.CENTRE, *codes], 1e-6 * scale, name=name, pad=pad)


PRINTED = {
    "c1": ("c1_pf", 1e12), "c2": ("c2_pf", 1e12), "c3": ("c3_pf", 1e12),
    "loss_start": ("loss_start_ohm", 1), "loss_set": ("loss_set_ohm", 1),
    "current_start": ("current_start_ua", 1e6), "current_set": ("current_set_ua", 1e6),
    "slope_start": ("slope_start_mv", 1e3), "slope_set": ("slope_set_mv", 1e3),
    "amplitude_set": ("amplitude_set_mv", 1e3), "regulator_gain": ("regulator_gain", 1),
    "regulator_tau": ("regulator_tau_us", 1e6), "gate_current_slope": ("gate_current_slope_mv", 1e3),
    "gate_shift_factor": ("gate_shift_factor", 1), "gate_tau": ("gate_tau_us", 1e6),
    "gate_scale_up": ("gate_scale_up_mv", 1e3), "gate_scale_down": ("gate_scale_down_mv", 1e3),
}


NETWORK = ("c1", "c2", "c3", "loss_start", "loss_set")


def print_parameters(result, prefix=""):
    for field in dataclasses.fields(result.parameters):
        name, scale = PRINTED[field.name]
        print(f"{prefix}{name} = {getattr(result.parameters, field.name) * scale:.5g}")
    for code, parameters in result.by_code.items():
        for field in NETWORK:
            name, scale = PRINTED[field]
            print(f"{prefix}code{code}_{name} = {getattr(parameters, field) * scale:.5g}")
    for name, value in result.figures.items():
        print(f"{prefix}{name} = {value:.5g}")


def start(parameters, folder, name, prefix=""):
    """Runs the model from 1 mV, writes its first 20 ms to name and prints its figures, each name
    after prefix.

    Squegging is judged on a run of LONG_RUN, so that a slow but clean start has settled by the
    end of it, and t90 comes from that run too where the first one ends short of it."""
    final = model.steady_amplitude(parameters)
    time, amplitude, _, _ = model.run_model(parameters, folder)
    np.savetxt(folder / name, np.column_stack([time, amplitude]), fmt="%.8g")
    long_time, long_amplitude, _, _ = model.run_model(parameters, folder, run=LONG_RUN)
    if np.max(amplitude) < 0.9 * final:
        time, amplitude = long_time, long_amplitude
    print(f"{prefix}steady_amplitude_mv = {final * 1e3:.5g}")
    print(f"{prefix}end_amplitude_mv = {long_amplitude[-1] * 1e3:.5g}")
    print(f"{prefix}peak_amplitude_mv = {np.max(long_amplitude) * 1e3:.5g}")
    print(f"{prefix}squegging = {model.squegging(long_time, long_amplitude, final)}")
    print(f"{prefix}t90_ms = {model.t90(time, amplitude, final) * 1e3:.5g}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", action="store_true",
                        help="add code 0 and print each code's figures under its own names")
    arguments = parser.parse_args(argv)
    corner = spice.Corner()
    pad = common.pad_cell(corner)
    result = fit(corner, pad, codes=RECORD_CODES if arguments.record else CODES)
    print_parameters(result)

    # The sign-off run prints every code's figures under the same names, so that each is judged
    # against the row. The record names them by code, and a code whose run fails is printed as
    # failed while the other codes still run.
    runs = [(common.CENTRE, result.parameters), *sorted(result.by_code.items())]
    failed = 0
    for code, parameters in runs:
        name = "envelope.txt" if code == common.CENTRE else f"envelope_code{code}.txt"
        if not arguments.record:
            start(parameters, corner.folder, name)
            continue
        try:
            start(parameters, corner.folder, name, f"code{code}_")
        except (ValueError, RuntimeError) as error:
            print(f"code{code}_failed: {error}")
            failed = 1
    return failed


if __name__ == "__main__":
    sys.exit(main())
