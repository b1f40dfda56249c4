"""Capacitor bank admittance and step linearity"""

import re

import numpy as np

CODES = 16
BITS = 4
FREQUENCY = 6.4e9
VIEWS = ("diff", "p", "n")
CURRENT = re.compile(r"^\s*i\((\w+)\)\s*=\s*(\S+)\s*,\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


class BankError(ValueError):
    """A bank measurement that is missing, garbled or gives no step."""


def sources(code):
    """Drive sources of one code by view: the source on tank_p, then the one on tank_n."""
    return {"diff": (f"vdiff_p{code}", f"vdiff_n{code}"), "p": (f"vside_p{code}", f"vrest_n{code}"),
            "n": (f"vrest_p{code}", f"vside_n{code}")}


def netlist():
    """Bench body: three banks a code, one driven across the tank and one from each side.

    Every tank node sits at {vdd}/2. The differential view drives 0.5 V on each side in opposite
    phase, and a side view drives 1 V on its own side with the other side held at AC ground."""
    drives = {"diff": ("ac 0.5", "ac 0.5 180"), "p": ("ac 1", "ac 0"), "n": ("ac 0", "ac 1")}

    # feed the supply and both band levels
    lines = ["* supply and band levels", "vsupply vdd 0 {vdd}", "vband_on band_on 0 {vdd}",
             "vband_off band_off 0 0"]

    # place the three views of every code
    for code in range(CODES):
        bands = " ".join("band_on" if code >> bit & 1 else "band_off" for bit in range(BITS))
        lines.append(f"* code {code}")
        for view in VIEWS:
            positive, negative = sources(code)[view]
            lines += [f"{positive} {view}_p{code} 0 dc {{vdd/2}} {drives[view][0]}",
                      f"{negative} {view}_n{code} 0 dc {{vdd/2}} {drives[view][1]}",
                      f"x{view}{code} {view}_p{code} {view}_n{code} {bands} vdd 0 capbank"]
    return "\n".join(lines) + "\n"


def control_lines(frequency=FREQUENCY):
    """Analysis and prints: one AC point, and the complex current of every drive source."""
    # print 12 digits, because one step is only about 1.5% of the tank capacitance
    lines = ["set numdgt=12", f"ac lin 1 {frequency:.6e} {frequency:.6e}"]
    for code in range(CODES):
        for view in VIEWS:
            lines += [f"print i({name})" for name in sources(code)[view]]
    return lines


def currents(text):
    """Complex current of every drive source, from the printed lines of a log.

    Every source must appear exactly once with two finite numbers."""
    expected = {name for code in range(CODES) for view in VIEWS for name in sources(code)[view]}

    # read each source once
    found = {}
    for match in CURRENT.finditer(text):
        name = match[1].lower()
        if name not in expected:
            continue
        if name in found:
            raise BankError(f"the current of {name} is printed twice")
        try:
            value = complex(float(match[2]), float(match[3]))
        except ValueError:
            raise BankError(f"the current of {name} reads '{match[2]},{match[3]}'") from None
        if not np.isfinite(value):
            raise BankError(f"the current of {name} is not finite")
        found[name] = value

    # check that none is left out
    missing = sorted(expected - set(found))
    if missing:
        raise BankError(f"{len(missing)} source currents not in the log, first {missing[0]}")
    return found


def admittances(found):
    """Admittance (S) of each view by code, from the source currents.

    ngspice counts a source's current into its positive node, so a source that feeds a load reads
    negative. The differential view has 1 V across the tank and half the difference of the two
    currents flowing through it."""
    result = {view: np.zeros(CODES, dtype=complex) for view in VIEWS}
    for code in range(CODES):
        names = sources(code)
        result["diff"][code] = (found[names["diff"][1]] - found[names["diff"][0]]) / 2
        result["p"][code] = -found[names["p"][0]]
        result["n"][code] = -found[names["n"][1]]
    return result


def capacitance(admittance, frequency=FREQUENCY):
    """Capacitance (F) of an admittance read at frequency."""
    return np.imag(admittance) / (2 * np.pi * frequency)


def quality(admittance):
    """Q of a capacitive admittance, which must have a positive real and imaginary part."""
    admittance = complex(admittance)
    if not (np.isfinite(admittance) and admittance.real > 0 and admittance.imag > 0):
        raise BankError(f"admittance {admittance:.4g} S is not a lossy capacitance")
    return admittance.imag / admittance.real


def step_dnl(ladder):
    """Worst step deviation from the mean step, in mean steps, and the code where that step starts."""
    ladder = np.asarray(ladder, dtype=float)
    if ladder.shape != (CODES,):
        raise BankError(f"a ladder holds {CODES} codes, not {ladder.size}")
    if not np.all(np.isfinite(ladder)):
        raise BankError("a ladder holds values that are not finite")
    steps = np.diff(ladder)
    mean = steps.mean()
    if not mean > 0:
        raise BankError(f"the mean step is {mean:.4g}, so the capacitance does not grow with the code")
    deviation = np.abs(steps / mean - 1)
    worst = int(np.argmax(deviation))
    return float(deviation[worst]), worst


def figures(admittance, say=print):
    """Printed figures of the bank from the admittance of each view."""
    # find the worst step of each view
    ladders = {view: capacitance(admittance[view]) for view in VIEWS}
    dnl = {view: step_dnl(ladders[view]) for view in VIEWS}
    for view in VIEWS:
        deviation, code = dnl[view]
        say(f"bank: {view} view rises from {ladders[view][0] * 1e15:.2f} to {ladders[view][-1] * 1e15:.2f} fF, "
            f"worst step {code} to {code + 1} off the mean by {deviation:.4f} steps")
    worst = max(VIEWS, key=lambda view: dnl[view][0])

    # collect the figures
    result = {"step_dnl_lsb": dnl[worst][0]}
    for code in range(CODES):
        result[f"c_code{code}_ff"] = ladders["diff"][code] * 1e15
    result["step_mean_ff"] = np.mean(np.diff(ladders["diff"])) * 1e15
    result["step_dnl_p_lsb"] = dnl["p"][0]
    result["step_dnl_n_lsb"] = dnl["n"][0]
    result["q_all_on"] = quality(admittance["diff"][CODES - 1])
    result["q_all_off"] = quality(admittance["diff"][0])
    return result
