"""Start-up envelope model of posxtal: its parameters, their fit from block results, and its run.

The model (model/posxtal.va) integrates three slow states: the gate amplitude under the crystal's
envelope equation, the regulator's current behind its one pole, and XI's DC level behind the bias
resistor's time constant. Each parameter here comes from a block simulation at the bench's corner,
and the functions below read like the equations of the Verilog-A module, so that the steady state
can be solved here and compared with the transient.
"""

import dataclasses
import shutil
import subprocess
from pathlib import Path

import numpy as np
from scipy import optimize, special

from . import describing, pierce, spice

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "posxtal.osdi"
START_AMPLITUDE = 1e-3
RUN = 20e-3
STEP = 10e-6
# squegging: after the envelope first reaches 90% of its steady value it never falls below DIP of
# that value, and over the last SETTLED of the run it stays within BAND of it
DIP = 0.5
SETTLED = 5e-3
BAND = 0.05
# the regulator's static law holds its log current below the start-up value by a soft minimum
SOFTNESS = 4
# a switched run's settling band, and how near its steady amplitude a segment must end before a switch
SETTLING_BAND = 0.02
SETTLED_ERROR = 1e-3


@dataclasses.dataclass
class Parameters:
    c1: float
    c2: float
    c3: float
    loss_start: float
    loss_set: float
    current_start: float
    current_set: float
    slope_start: float
    slope_set: float
    amplitude_set: float
    regulator_gain: float
    regulator_tau: float
    gate_current_slope: float
    gate_shift_factor: float
    gate_tau: float
    gate_scale_up: float
    gate_scale_down: float

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if not isinstance(value, (int, float)) or not np.isfinite(value):
                raise ValueError(f"model parameter {field.name} is {value!r}")
        positive = ("c1", "c2", "c3", "current_start", "current_set", "slope_start", "slope_set",
                    "amplitude_set", "regulator_gain", "regulator_tau", "gate_tau", "gate_scale_up",
                    "gate_scale_down")
        for name in positive:
            if getattr(self, name) <= 0:
                raise ValueError(f"model parameter {name} must be positive, not {getattr(self, name):.4g}")
        if self.current_set >= self.current_start:
            raise ValueError("the regulated current must lie below the start-up current")


# equations of the model

def bessel_ratio(x):
    """2 I1(x) / (x I0(x)), the fundamental Gm of an exponential device over its small-signal gm."""
    x = np.asarray(x, dtype=float)
    safe = np.where(x > 1e-9, x, 1.0)
    return np.where(x > 1e-9, 2 * special.i1e(safe) / safe / special.i0e(safe), 1.0)


def log_bessel_i0(x):
    x = np.asarray(x, dtype=float)
    return np.log(special.i0e(x)) + np.abs(x)


def weight(p, current_source):
    """Where a source current lies between the start-up and the regulated one, in its logarithm."""
    return np.clip(np.log(current_source / p.current_start) / np.log(p.current_set / p.current_start), 0, 1)


def slope(p, current_source):
    """n UT at a source current."""
    return p.slope_start + (p.slope_set - p.slope_start) * weight(p, current_source)


def loss(p, current_source):
    """The network's loss at a source current."""
    return p.loss_start + (p.loss_set - p.loss_start) * weight(p, current_source)


def network_neg_re(gm, c1, c2, c3, loss, frequency=pierce.FS):
    """-Re(Zc) of the lossy Pierce form with the gain device's Gm."""
    w = 2 * np.pi * frequency
    ct2 = c1 * c2 + c3 * (c1 + c2)
    return gm * c1 * c2 / ((gm * c3) ** 2 + w ** 2 * ct2 ** 2) - loss


def regulated_current(p, amplitude):
    """The regulator's static law: the source current at a gate amplitude."""
    log_regulated = np.log(p.current_set / p.current_start) - p.regulator_gain * (amplitude / p.amplitude_set - 1)
    z = -SOFTNESS * log_regulated
    return p.current_start * np.exp(-(np.maximum(z, 0) + np.log1p(np.exp(-np.abs(z)))) / SOFTNESS)


def gate_target(p, amplitude, current_source):
    """XI's DC level, relative to its start-up level, at which M1 carries the source's current."""
    n_ut = slope(p, current_source)
    return p.gate_current_slope * np.log(current_source / p.current_start) \
        - p.gate_shift_factor * n_ut * log_bessel_i0(amplitude / n_ut)


def steady_neg_re(p, amplitude):
    """-Re(Zc) with every state but the amplitude at rest."""
    current = regulated_current(p, amplitude)
    n_ut = slope(p, current)
    gm = current / n_ut * bessel_ratio(amplitude / n_ut)
    return network_neg_re(gm, p.c1, p.c2, p.c3, loss(p, current))


def steady_amplitude(p, rs=pierce.RS):
    """The amplitude at which the model's -Re(Zc) falls through rs."""
    grid = np.geomspace(START_AMPLITUDE, 3 * p.amplitude_set, 400)
    excess = np.array([steady_neg_re(p, a) for a in grid]) - rs
    if excess[0] <= 0:
        raise ValueError(f"the model gives {excess[0] + rs:.1f} ohm at {START_AMPLITUDE * 1e3:g} mV, no more than Rs")
    falls = np.flatnonzero((excess[:-1] > 0) & (excess[1:] <= 0))
    if len(falls) != 1:
        raise ValueError(f"the model's -Re(Zc) falls through Rs {len(falls)} times")
    k = falls[0]
    return float(optimize.brentq(lambda a: steady_neg_re(p, a) - rs, grid[k], grid[k + 1], xtol=1e-9))


# fits from block results

def slope_from_compression(gm_small, gm_large, amplitude):
    """n UT of an exponential device whose Gm at a gate amplitude is gm_large, and gm_small with
    no swing, at the same mean current."""
    if not (gm_small > 0 and gm_large > 0 and amplitude > 0):
        raise ValueError(f"compression needs positive Gm and amplitude, got {gm_small}, {gm_large}, {amplitude}")
    target = gm_large / gm_small
    if not 0.02 < target < 0.999:
        raise ValueError(f"Gm ratio {target:.4g} at {amplitude * 1e3:.1f} mV is outside an exponential device's range")
    x = optimize.brentq(lambda x: bessel_ratio(x) - target, 1e-6, 500, xtol=1e-12)
    return float(amplitude / x)


def capacitances(y, frequency=pierce.FS):
    """C1, C2 and C3 of a two-port (y11, y12, y21, y22) between XI, XO and ground."""
    w = 2 * np.pi * frequency
    y11, y12, _, y22 = (complex(value) for value in y)
    c3 = -y12.imag / w
    c1, c2 = y11.imag / w - c3, y22.imag / w - c3
    if min(c1, c2, c3) <= 0:
        raise ValueError(f"two-port gives C1 {c1:.3g}, C2 {c2:.3g}, C3 {c3:.3g} F")
    return c1, c2, c3


def loss_fit(y, c1, c2, c3, gm_values):
    """The loss that makes the Pierce form match the two-port's -Re(Zc) over gm_values, least squares."""
    gm_values = np.asarray(gm_values, dtype=float)
    exact = np.array([-pierce.zc_with_gm(*y, gm).real for gm in gm_values])
    lossless = network_neg_re(gm_values, c1, c2, c3, 0.0)
    return float(np.mean(lossless - exact))


def network_error(y, c1, c2, c3, loss, gm_values):
    """Largest difference between the Pierce form and the two-port's -Re(Zc) over gm_values."""
    gm_values = np.asarray(gm_values, dtype=float)
    exact = np.array([-pierce.zc_with_gm(*y, gm).real for gm in gm_values])
    return float(np.max(np.abs(network_neg_re(gm_values, c1, c2, c3, loss) - exact)))


def set_range(y_set):
    """Half to twice the Gm that Rs needs from the two-port at the regulated bias."""
    needed = describing.needed_gm(y_set)
    return np.geomspace(needed / 2, 2 * needed, 9)


def network_fit(y_start, y_set, gm_low, gm_high):
    """C1, C2, C3 from the two-port at the regulated bias, and the loss at each bias: at the
    start-up bias over Gm from gm_low to gm_high, the range that the start-up level and M1's
    small-signal gm span, and at the regulated bias over half to twice the Gm that Rs needs."""
    c1, c2, c3 = capacitances(y_set)
    loss_set = loss_fit(y_set, c1, c2, c3, set_range(y_set))
    loss_start = loss_fit(y_start, c1, c2, c3, np.geomspace(gm_low, gm_high, 9))
    return c1, c2, c3, loss_start, loss_set


def gate_dc_fit(start_level, set_level, slope_start, slope_set, current_start, current_set):
    """gate_current_slope and gate_shift_factor from XI's DC shift, relative to no swing at the
    start-up current, at two forced levels: (amplitude, shift) at the start-up current and at the
    regulated one."""
    (a_start, shift_start), (a_set, shift_set) = start_level, set_level
    class_c_start = slope_start * log_bessel_i0(a_start / slope_start)
    if class_c_start <= 0:
        raise ValueError("no class-C shift at the start-up level")
    factor = float(-shift_start / class_c_start)
    class_c_set = slope_set * log_bessel_i0(a_set / slope_set)
    current_slope = float((shift_set + factor * class_c_set) / np.log(current_set / current_start))
    return current_slope, factor


def gate_rate(p, error):
    """Rate of XI's DC level toward its target, for error = target - level."""
    error = np.asarray(error, dtype=float)
    scale = np.where(error > 0, p.gate_scale_up, p.gate_scale_down)
    return scale * np.sinh(error / scale) / p.gate_tau


def resistor_fit(volts, amperes, span=0.2):
    """The bias resistor's DC curve as a two-way exponential about its equilibrium. volts is XI's
    level with XO held, amperes the current that the resistor drives into XI. Returns XI's
    equilibrium level, the small-signal conductance, and the voltages over which the current grows
    e-fold as I = g s sinh(e / s) with XI below (e > 0) and above its equilibrium, each fitted
    over span."""
    volts, amperes = np.asarray(volts, dtype=float), np.asarray(amperes, dtype=float)
    if volts.ndim != 1 or volts.shape != amperes.shape or len(volts) < 9 or not np.all(np.isfinite(amperes)):
        raise ValueError("the resistor's curve needs nine points or more")
    if np.any(np.diff(volts) <= 0):
        raise ValueError("the resistor's curve must be swept upward")
    falls = np.flatnonzero((amperes[:-1] > 0) & (amperes[1:] <= 0))
    if len(falls) != 1:
        raise ValueError("the resistor's current does not fall through zero once as XI rises")
    k = falls[0]
    equilibrium = volts[k] + amperes[k] / (amperes[k] - amperes[k + 1]) * (volts[k + 1] - volts[k])
    error = equilibrium - volts
    if error[0] < span or error[-1] > -span:
        raise ValueError(f"the curve does not reach {span:g} V either side of XI's equilibrium")
    conductance = float((amperes[k] - amperes[k + 1]) / (volts[k + 1] - volts[k]))
    if conductance <= 0:
        raise ValueError("the resistor does not restore XI's level")

    def scale_on(side):
        e, i = error[side], amperes[side]

        def misfit(log_scale):
            s = np.exp(log_scale)
            return float(np.sum((conductance * s * np.sinh(e / s) - i) ** 2))

        found = optimize.minimize_scalar(misfit, bounds=(np.log(1e-3), np.log(10.0)), method="bounded")
        return float(np.exp(found.x))

    up = scale_on((error > 0) & (error <= span))
    down = scale_on((error < 0) & (error >= -span))
    return float(equilibrium), conductance, up, down


def regulator_gain_of_gain_device(core_gain, core_current, gain_current):
    """The regulator's gain on M1's current, -d ln I_M1 / d ln A, from its gain on the core's
    current: the rest of the core draws a fixed current, so both move by the same amperes."""
    if not 0 < gain_current <= core_current:
        raise ValueError(f"M1's current {gain_current:.3g} A must be positive and within the core's {core_current:.3g} A")
    return core_gain * core_current / gain_current


def exponential_fit(time, value):
    """Final value and time constant of value = final + step exp(-t / tau), least squares. A time
    constant beyond the span of the data is refused, since its final value is then a guess."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if len(time) < 5 or time.shape != value.shape or not np.all(np.isfinite(value)):
        raise ValueError("an exponential fit needs five samples or more")
    span = time[-1] - time[0]

    def curve(t, final, step, tau):
        return final + step * np.exp(-(t - time[0]) / tau)

    guess = (value[-1], value[0] - value[-1], span / 3)
    (final, step, tau), _ = optimize.curve_fit(curve, time, value, p0=guess, maxfev=2000)
    if not 0 < tau < span or step == 0:
        raise ValueError(f"time constant {tau:.3g} s does not lie inside the {span:.3g} s of data")
    return float(final), float(tau)


# run and measures

def deck(p, folder, osdi=OSDI, run=RUN, start=START_AMPLITUDE, initial=None):
    """The ngspice deck that runs the model from start volts of gate swing, or from the state
    initial (amplitude, control, gate) when it is given."""
    values = " ".join(f"{field.name}={getattr(p, field.name):.8g}" for field in dataclasses.fields(p))
    if initial is None:
        current = regulated_current(p, start)
        initial = (start, float(np.log(current / p.current_start)), float(gate_target(p, start, current)))
    start, control, gate = initial
    return "\n".join([
        "posxtal start-up envelope",
        ".control",
        f"pre_osdi {osdi}",
        ".endc",
        f".model envelope posxtal_envelope rs={pierce.RS:g} lm={pierce.LM:g} frequency={pierce.FS:.8g} {values}",
        "nenvelope amplitude control gate envelope",
        f".ic v(amplitude)={start:.10g} v(control)={control:.10g} v(gate)={gate:.10g}",
        ".options reltol=1e-6 abstol=1e-15",
        ".control",
        "set num_threads=1",
        f"tran {STEP:g} {run:g} 0 {STEP:g} uic",
        f"wrdata {folder}/envelope_run.txt v(amplitude) v(control) v(gate)",
        ".endc",
        ".end",
        "",
    ])


def run_model(p, folder, osdi=OSDI, run=RUN, start=START_AMPLITUDE, initial=None):
    """Time, gate amplitude, log of the source current over the start-up one, and XI's DC level."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not installed")
    if not Path(osdi).is_file():
        raise RuntimeError(f"{osdi} is missing: run make model")
    folder = Path(folder)
    path = folder / "envelope.sp"
    path.write_text(deck(p, folder.resolve(), osdi, run, start, initial))
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=600)
    output = done.stdout + done.stderr
    (folder / "envelope.log").write_text(output)
    if done.returncode != 0 or spice.ERROR.search(output):
        raise RuntimeError(f"the envelope run failed, see {folder / 'envelope.log'}")
    data = np.loadtxt(folder / "envelope_run.txt", ndmin=2)
    if data.shape[1] != 6 or len(data) < 10:
        raise RuntimeError("the envelope run wrote no waveform")
    time = data[:, 0]
    keep = np.concatenate([[True], np.diff(time) > 0])
    return time[keep], data[keep, 1], data[keep, 3], data[keep, 5]


def t90(time, amplitude, final):
    """First time the amplitude reaches 90% of final, linear between samples."""
    time, amplitude = np.asarray(time, dtype=float), np.asarray(amplitude, dtype=float)
    if not final > 0:
        raise ValueError("t90 needs a positive final amplitude")
    above = np.flatnonzero(amplitude >= 0.9 * final)
    if len(above) == 0:
        raise ValueError(f"the envelope does not reach 90% of {final * 1e3:.1f} mV within {time[-1] * 1e3:.1f} ms")
    k = above[0]
    if k == 0:
        raise ValueError("the envelope starts above 90% of its final value")
    fraction = (0.9 * final - amplitude[k - 1]) / (amplitude[k] - amplitude[k - 1])
    return float(time[k - 1] + fraction * (time[k] - time[k - 1]))


def squegging(time, amplitude, final, dip=DIP, settled=SETTLED, band=BAND):
    """1 when the envelope, after first reaching 90% of final, falls below dip times final, or
    leaves band of final over the last settled seconds of the run; else 0. An envelope that never
    reaches 90% has not started, which t90 reports, and counts here as squegging too."""
    time, amplitude = np.asarray(time, dtype=float), np.asarray(amplitude, dtype=float)
    if time[-1] - time[0] <= settled:
        raise ValueError("the run is shorter than the settled window")
    above = np.flatnonzero(amplitude >= 0.9 * final)
    if len(above) == 0:
        return 1
    after = amplitude[above[0]:]
    late = amplitude[time >= time[-1] - settled]
    fell = np.min(after) < dip * final
    wanders = np.max(np.abs(late / final - 1)) > band
    return int(fell or wanders)


# switches between parameter sets while the model runs

@dataclasses.dataclass
class Segment:
    """A stretch of a run with its own parameters. gate_reference is XI's level with no swing at
    the start-up current, to which the gate state is relative, so that a segment fitted at
    another supply takes over XI's absolute level."""

    parameters: Parameters
    duration: float
    gate_reference: float = 0.0


def gain_device_gm(p, amplitude, control, gate):
    """M1's fundamental Gm in a state of the model, as the module computes it."""
    current_source = p.current_start * np.exp(control)
    n_ut = slope(p, current_source)
    target = gate_target(p, amplitude, current_source)
    current = current_source * np.exp(min(gate - target, 0.0) / n_ut)
    return float(current / n_ut * bessel_ratio(amplitude / n_ut))


def gate_transfer(c1, c2, c3, gm, frequency=pierce.FS):
    """Gate amplitude per motional current amplitude of the lossless Pierce network, in ohms."""
    w = 2 * np.pi * frequency
    ct2 = c1 * c2 + c3 * (c1 + c2)
    return float(c2 / np.hypot(w * ct2, gm * c3))


def carry_state(before, after, state):
    """The state that segment after starts from, given the state at the end of segment before.

    The crystal's motional current cannot jump, so the gate amplitude moves by the ratio of the
    two networks' transfers at M1's Gm. The source current and XI's absolute level are kept."""
    amplitude, control, gate = state
    p, q = before.parameters, after.parameters
    gm = gain_device_gm(p, amplitude, control, gate)
    amplitude *= gate_transfer(q.c1, q.c2, q.c3, gm) / gate_transfer(p.c1, p.c2, p.c3, gm)
    control += np.log(p.current_start / q.current_start)
    gate += before.gate_reference - after.gate_reference
    return float(amplitude), float(control), float(gate)


def run_segments(segments, folder, osdi=OSDI, start=START_AMPLITUDE):
    """Runs the segments in turn, the first from start volts of gate swing and each next one from
    the state that the last one ended in. Returns one (time, amplitude, control, gate) per
    segment, its time counted from the first segment's start."""
    runs, state, offset = [], None, 0.0
    for index, segment in enumerate(segments):
        if index:
            state = carry_state(segments[index - 1], segment, state)
        time, amplitude, control, gate = run_model(segment.parameters, folder, osdi, segment.duration, start, state)
        runs.append((time + offset, amplitude, control, gate))
        state = (float(amplitude[-1]), float(control[-1]), float(gate[-1]))
        offset += float(time[-1])
    return runs


def excursion(amplitude, final):
    """The least and the greatest amplitude relative to final, less one."""
    amplitude = np.asarray(amplitude, dtype=float)
    if not final > 0 or len(amplitude) == 0:
        raise ValueError("an excursion needs samples and a positive final amplitude")
    return float(np.min(amplitude) / final - 1), float(np.max(amplitude) / final - 1)


def settling_time(time, amplitude, final, band=SETTLING_BAND, settled=SETTLED):
    """Time from the first sample until the amplitude stays within band of final, linear between
    samples. The last settled seconds must lie inside the band, or the run has not settled."""
    time, amplitude = np.asarray(time, dtype=float), np.asarray(amplitude, dtype=float)
    if not final > 0:
        raise ValueError("settling needs a positive final amplitude")
    if time[-1] - time[0] <= settled:
        raise ValueError("the run is shorter than the settled window")
    error = amplitude / final - 1
    outside = np.abs(error) > band
    if np.any(outside[time >= time[-1] - settled]):
        raise ValueError(f"the envelope is not within {band:.0%} of {final * 1e3:.2f} mV over the run's last "
                         f"{settled * 1e3:g} ms")
    if not np.any(outside):
        return 0.0
    k = np.flatnonzero(outside)[-1]
    edge = band * np.sign(error[k])
    fraction = (edge - error[k]) / (error[k + 1] - error[k])
    return float(time[k] + fraction * (time[k + 1] - time[k]) - time[0])
