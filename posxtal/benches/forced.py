"""Forced-sine runs: a 10 MHz sine current in place of the crystal's motional branch, stepped
through several amplitudes in one transient so that each level starts from the last one's state.

At each level we take the fundamental of the pin voltages over the last half microsecond, which
gives the gate amplitude and the circuit's Zc at that amplitude. The regulator's own time
constant is near 15 us, so a level left to settle freely would need tens of microseconds. We
hold VCTL at each level on the regulator's static law from the set-point run instead, and read
the held source's current, which shows how far the free regulator would be from rest.

The bias resistor needs milliseconds to move XI's DC level to the one that a new amplitude
wants, so a preset current into XI pulls it toward XS, the resistor's own equilibrium, through a
2 uS transconductance behind a 0.2 us low pass. XO's DC level integrates any difference between
M1's mean current and its source's on 16 pF, and XI integrates the preset's current, so the pull
alone rings with a period near 8 us once M1 carries several microamps. The preset therefore also
feeds XI with 2 pF times the rate of change of XO's DC level, taken through two 0.3 us low
passes, which damps that loop. It stays on through the windows, because released it leaves XO
drifting by tens of millivolts a microsecond. Its current in each window is printed, and its
10 MHz part is below 0.1% of the motional current.

The buffer's clock edges hold the transient to a step four times finer than the sine alone
needs. Benches that judge only the core's amplitude and current therefore leave the buffer's
supply off, and the centre bench's nominal runs keep it on."""

import dataclasses

import numpy as np

from .. import measure, pierce, spice
from . import common, network, setpoint

FIRST_RAMP = 20e-6
RAMP = 5e-6
WINDOW = 0.5e-6
WINDOW_STEP = 2e-9
XS = "xdut.xcore.xrbias_xs"
VCTL = "xdut.xcore.vctl"


@dataclasses.dataclass
class Level:
    motional_amperes: float
    gate_volts: float
    zc: complex
    core_amperes: float
    supply_amperes: float
    min_drain_volts: float
    gate_dc_volts: float
    drain_dc_volts: float
    held_amperes: float = float("nan")
    preset_amperes: float = float("nan")


def schedule(currents, first_hold, hold):
    """PWL points of the motional current envelope, and each level's end."""
    points, ends, time = [(0.0, 0.0)], [], 0.0
    for index, current in enumerate(currents):
        time += FIRST_RAMP if index == 0 else RAMP
        points.append((time, current))
        time += first_hold if index == 0 else hold
        points.append((time, current))
        ends.append(time)
    return points, ends


def preset():
    """The DC preset's current into XI (see the module's note)."""
    return "\n".join([
        f"bpresetdiff presetdiff 0 v=v({XS})-v(xi)",
        "rpreset presetdiff presetlow 1k",
        "cpreset presetlow 0 200p",
        "bdraincopy draincopy 0 v=v(xo)",
        "rdrainlow draincopy drainmiddle 1k",
        "cdrainmiddle drainmiddle 0 300p",
        "rdrainmiddle drainmiddle drainlow 1k",
        "cdrainlow drainlow 0 300p",
        "bpresetcurrent presetcurrent 0 v=2u*v(presetlow)+2p*ddt(v(drainlow))",
        "bpreset 0 xi i=v(presetgate)*v(presetcurrent)",
    ])


def motional_source():
    """The sine current from XO to XI with the envelope's amplitude.

    A behavioural current source of a sine adds charge to its nodes by the trapezoidal rule over
    steps that follow the waveform, which left about 1e-4 of its amplitude as a DC current into XI
    (24 nA at 0.2 mA) and moved the DC levels against the bias resistor. The source therefore
    copies the current of a capacitor driven by the sine's integral, which the integrator itself
    keeps free of DC."""
    w = 2 * np.pi * pierce.FS
    return "\n".join([
        f"bmotionaldrive motionaldrive 0 v=-v(envelope)*cos({w:.10g}*time)/({w:.10g}*1n)",
        "cmotional motionaldrive motionalsense 1n",
        "vmotionalsense motionalsense 0 0",
        "fmotional xo xi vmotionalsense 1",
    ])


def window_steps(ends, step=WINDOW_STEP):
    """A source whose PWL corners fall every step inside each measuring window. ngspice stops at
    each corner, so the windows are integrated at that step while the rest runs at 8 ns."""
    times = [0.0]
    for end in ends:
        times += list(np.arange(end - WINDOW - 4 * step, end + step / 2, step))
    values = " ".join(f"{t:.10g} {1e-3 * (k % 2):g}" for k, t in enumerate(times))
    return f"vsteps steps 0 pwl({values})\nrsteps steps 0 1meg"


def control_hold(ends, controls):
    """VCTL held at each level's value of the regulator's static law for the whole level, through
    a source whose current shows how far the free regulator would be from rest."""
    points, start = [], 0.0
    for end, control in zip(ends, controls):
        points += [(start + 1e-8 if start else 0.0, control), (end, control)]
        start = end
    return f"vcontrol {VCTL} 0 pwl({' '.join(f'{t:.8g} {v:.5g}' for t, v in points)})"


def deck(corner, pad, currents, first_hold, hold, controls, code=common.CENTRE, buffer=True):
    points, ends = schedule(currents, first_hold, hold)
    pwl = " ".join(f"{t:.6g} {i:.6g}" for t, i in points)
    vectors = "v(xi) v(xo) i(vdd) i(vddb) v(envelope) i(vcontrol) v(presetcurrent)"
    return "\n".join([
        common.fixture(corner, code=code, pad=pad, buffer="{vdd}" if buffer else "0"),
        f"venvelope envelope 0 pwl({pwl})",
        "vpresetgate presetgate 0 dc 1",
        preset(),
        motional_source(),
        window_steps(ends),
        control_hold(ends, controls),
        ".option reltol=1e-4 method=trap",
        ".control",
        "set num_threads=1",
        f"save v(clk) {vectors}",
        f"tran 8n {ends[-1]:.6g} 0 8n",
        f"wrdata forced.txt {vectors}",
        ".endc",
    ]), ends


def levels(corner, path, currents, ends):
    data = spice.table(path)
    time, xi, xo, idd, iddb = data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7]
    control, presets = data[:, 11], data[:, 13]
    found = []
    for current, end in zip(currents, ends):
        start = end - WINDOW
        inside = (time >= start) & (time <= end)
        gate = measure.fundamental(time, xi, pierce.FS, start, end)
        difference = measure.fundamental(time, xi - xo, pierce.FS, start, end)
        # the motional current is current * sin(w t), whose complex amplitude is -j current
        zc = difference / (-1j * current)
        held, preset_current = float(np.mean(control[inside])), float(np.mean(presets[inside]))
        found.append(Level(current, abs(gate), zc, -np.mean(idd[inside]), -np.mean(idd[inside] + iddb[inside]),
                           float(np.min(xo[inside])), float(np.mean(xi[inside])), float(np.mean(xo[inside])),
                           held, preset_current))
    return found


def crossing(found, rs=pierce.RS):
    """Interpolated state where -Re(Zc) falls through rs as the amplitude grows."""
    for low, high in zip(found, found[1:]):
        a, b = -low.zc.real - rs, -high.zc.real - rs
        if a >= 0 > b:
            weight = a / (a - b)
            point = {field.name: getattr(low, field.name) + weight * (getattr(high, field.name) - getattr(low, field.name))
                     for field in dataclasses.fields(Level)}
            # the regulated current moves by tens of percent between levels, so it is
            # interpolated in its logarithm, and the buffer's share apart from it
            core = np.exp(np.log(low.core_amperes) + weight * (np.log(high.core_amperes) - np.log(low.core_amperes)))
            point["supply_amperes"] = core + point["supply_amperes"] - point["core_amperes"]
            point["core_amperes"] = float(core)
            return point
    table = ", ".join(f"{lv.gate_volts * 1e3:.0f} mV: {-lv.zc.real:.0f} ohm" for lv in found)
    raise RuntimeError(f"-Re(Zc) does not fall through {rs} ohm over the levels ({table})")


def levels_around(corner, pad, factors, code=common.CENTRE):
    """Levels placed around this corner's set point: their gate amplitudes, the motional
    currents that give them, and VCTL at each from the set-point run."""
    centre, _, control_at = setpoint.predict(corner)
    gates = [centre * factor for factor in factors]
    currents = network.motional_for_gate(corner, pad, gates, code=code)
    return gates, currents, [control_at(volts) for volts in gates]
