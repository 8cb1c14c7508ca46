"""Circuit impedance Zc at 10 MHz for every trim code: -Re(Zc) at the start-up bias, and the
pulling at the critical bias, where IBIAS is scaled until -Re(Zc) equals Rs.

The start-up pass keeps the kit's pad cells. The critical-bias passes, six runs of 32 codes,
take each pad as its capacitance measured at this corner, which changes the pin load by well
under 0.1% and saves most of the run time."""

import sys

import numpy as np

from .. import pierce, spice
from . import common

FREQUENCY = 10e6
GRID = (0.004, 0.012, 0.035, 0.1, 0.3)
REFINE = 5


def ac_lines(tag):
    return [
        "ac lin 1 10meg 10meg",
        "let zr = real(v(xi) - v(xo))",
        "let zi = imag(v(xi) - v(xo))",
        f'echo "{tag}_re = $&zr"',
        f'echo "{tag}_im = $&zi"',
    ]


def startup_deck(corner):
    control = ["set num_threads=1"]
    for code in common.CODES:
        control += common.trim_alters(corner, code) + ac_lines("startup")
    control += [
        "alter vt4 dc = 0", "alter vt3 dc = 0", "alter vt2 dc = 0", "alter vt1 dc = 0", "alter vt0 dc = 0",
        "alter vt4 dc = {:.4g}".format(corner.vdd),
        "op",
        "let level_xi = v(xi)",
        "let level_xo = v(xo)",
        "alter vxa dc = $&level_xi",
        "alter vxb dc = $&level_xo",
        "ac lin 1 1 1",
        "let rb = 1m / abs(i(vxa)) / 1e6",
        'echo "rbias_startup_mohm = $&rb"',
    ]
    return "\n".join([common.fixture(corner), "iac xo xi dc 0 ac 1", common.rbias_probe(), ".option reltol=1e-4",
                      ".control", *control, ".endc"])


def critical_deck(corner, scales_by_code, pad_farads=None):
    control = ["set num_threads=1"]
    for code, scales in scales_by_code.items():
        control += common.trim_alters(corner, code)
        for scale in scales:
            control += [f"alter ib dc = {scale * 1e-6:.6g}"] + ac_lines("critical")
    return "\n".join([common.fixture(corner, pad_farads=pad_farads), "iac xo xi dc 0 ac 1", ".option reltol=1e-4",
                      ".control", *control, ".endc"])


def critical_search(corner, codes, name, pad_farads):
    """Per code, the IBIAS scale at which -Re(Zc) equals Rs, and Zc there.

    -Re(Zc) rises with IBIAS, though not in proportion: at a small IBIAS the regulator's tail
    can no longer lift VCTL clear of its balance level. So we bracket the crossing on a coarse
    grid and then close in by false position in log-log, keeping the bracket. Every second
    step bisects instead, since false position alone can creep along one end."""
    runs = 0

    def measure(scales_by_code):
        nonlocal runs
        found = spice.values(spice.run(corner, f"{name}_{runs}", critical_deck(corner, scales_by_code, pad_farads)))
        runs += 1
        points = iter(np.array(found["critical_re"]) + 1j * np.array(found["critical_im"]))
        return {code: [next(points) for _ in scales] for code, scales in scales_by_code.items()}

    grid = measure({code: list(GRID) for code in codes})
    brackets = {}
    for code in codes:
        neg_re = [-zc.real for zc in grid[code]]
        above = [i for i, value in enumerate(neg_re) if value >= pierce.RS]
        if not above or above[0] == 0:
            raise RuntimeError(f"code {code}: -Re(Zc) does not cross {pierce.RS} ohm over the IBIAS grid: {np.round(neg_re, 1)}")
        i = above[0]
        brackets[code] = [(GRID[i - 1], grid[code][i - 1]), (GRID[i], grid[code][i])]

    result = {}
    for step in range(REFINE):
        guesses = {}
        for code, ((s0, z0), (s1, z1)) in brackets.items():
            r0, r1 = np.log(-z0.real), np.log(-z1.real)
            weight = 0.5 if step % 2 else (np.log(pierce.RS) - r0) / (r1 - r0)
            guesses[code] = [float(np.exp(np.log(s0) + weight * np.log(s1 / s0)))]
        found = measure(guesses)
        for code in codes:
            scale, zc = guesses[code][0], found[code][0]
            if code not in result or abs(-zc.real - pierce.RS) < abs(-result[code][1].real - pierce.RS):
                result[code] = (scale, zc)
            low, high = brackets[code]
            brackets[code] = [(scale, zc), high] if -zc.real < pierce.RS else [low, (scale, zc)]
    for code, (scale, zc) in result.items():
        if abs(-zc.real / pierce.RS - 1) > 0.02:
            raise RuntimeError(f"code {code}: -Re(Zc) is {-zc.real:.1f} ohm at the end of the search, not {pierce.RS} ohm")
    return result


def main():
    corner = spice.Corner()
    found = spice.values(spice.run(corner, "zc_startup", startup_deck(corner)))
    pad = common.pad_capacitance(corner)
    startup = np.array(found["startup_re"]) + 1j * np.array(found["startup_im"])
    if len(startup) != 32:
        raise RuntimeError(f"expected 32 start-up points, got {len(startup)}")

    found_critical = critical_search(corner, list(common.CODES), "zc_critical", pad)
    critical = np.array([found_critical[code][1] for code in common.CODES])
    scales = {code: found_critical[code][0] for code in common.CODES}

    for code in common.CODES:
        print(f"neg_re_ohm = {-startup[code].real:.4g}")
    trim = pierce.trim_figures(pierce.pulling_ppm(critical.imag))
    print(f"trim_range_ppm = {trim['range']:.4g}")
    print(f"trim_max_step_ppm = {trim['max_step']:.4g}")
    print(f"trim_monotonic = {trim['monotonic']}")

    startup_trim = pierce.trim_figures(pierce.pulling_ppm(startup.imag))
    print(f"startup_trim_range_ppm = {startup_trim['range']:.4g}")
    print(f"startup_trim_max_step_ppm = {startup_trim['max_step']:.4g}")
    print(f"critical_neg_re_ohm = {np.min(-critical.real):.4g}")
    print(f"critical_ibias_na = {min(scales.values()) * 1e3:.4g}")
    print(f"rbias_startup_mohm = {spice.one(found, 'rbias_startup_mohm'):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
