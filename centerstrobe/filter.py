"""Loop filter values from its netlist"""

import math

import numpy as np

from centerstrobe import spice

PRESET_SHARE = 0.48
ZERO_HZ = 1e6
THIRD_POLE_HZ = 1e9
COLUMNS = ("i(vctl_drive)", "i(vtune_hold)", "v(xdriven.zero)", "i(vtune_drive)")


def deck(volts, table):
    """Two copies of the filter: one driven at vctl with vtune held, one driven at vtune with vctl held."""
    return "\n".join([
        "* driven at vctl, vtune held",
        f"vctl_drive driven_vctl 0 dc {volts:.6f} ac 1",
        f"vtune_hold driven_vtune 0 dc {volts:.6f} ac 0",
        "xdriven driven_vctl driven_vtune 0 loop_filter",
        "",
        "* driven at vtune, vctl held",
        f"vctl_hold held_vctl 0 dc {volts:.6f} ac 0",
        f"vtune_drive held_vtune 0 dc {volts:.6f} ac 1",
        "xheld held_vctl held_vtune 0 loop_filter",
        "",
        spice.control(f"ac dec 1 {ZERO_HZ:g} {THIRD_POLE_HZ:g}", f"wrdata {table} {' '.join(COLUMNS)}"),
    ])


def read_table(path):
    """Complex columns of an AC wrdata file by name, with the frequency column."""
    text = path.read_text() if hasattr(path, "read_text") else str(path)
    lines = text.strip().splitlines()
    if len(lines) < 2:
        raise spice.SimulationError("the filter's AC table is empty")
    names = lines[0].split()
    expected = ["frequency"] + [name for column in COLUMNS for name in (column, column)]
    if names != expected:
        raise spice.SimulationError(f"the filter's AC table has the columns {names}, not {expected}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise spice.SimulationError(f"the filter's AC table is garbled: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise spice.SimulationError("the filter's AC table has short or non-finite rows")
    columns = {"frequency": data[:, 0]}
    for index, column in enumerate(COLUMNS):
        columns[column] = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
    return columns


def row_at(columns, frequency):
    index = int(np.argmin(np.abs(np.log(columns["frequency"] / frequency))))
    if not math.isclose(columns["frequency"][index], frequency, rel_tol=1e-3):
        raise spice.SimulationError(f"the filter's AC table has no row at {frequency:g} Hz")
    return {name: values[index] for name, values in columns.items()}


def solve(columns):
    """R1, C1, C2, R3 and C3 from the two driven copies.

    The zero node divides the drive as 1 / (1 + jw R1 C1), and the rest of the vctl admittance,
    with the R3 current taken off, is jw (C2 + C1 v(zero))."""
    near_zero = row_at(columns, ZERO_HZ)
    w = 2 * math.pi * ZERO_HZ
    zero = near_zero["v(xdriven.zero)"]
    admittance = -near_zero["i(vctl_drive)"] - near_zero["i(vtune_hold)"]
    r3 = 1 / near_zero["i(vtune_hold)"].real
    c1 = -admittance.real / (w * zero.imag)
    if not c1 > 0:
        raise spice.SimulationError(f"the filter's AC run gives C1 of {c1:.3g} F")
    c2 = admittance.imag / w - c1 * zero.real
    r1 = ((1 - zero) / zero).imag / (w * c1)

    # read the vtune node alone at the third pole's frequency
    far = row_at(columns, THIRD_POLE_HZ)
    c3 = (-far["i(vtune_drive)"]).imag / (2 * math.pi * THIRD_POLE_HZ)
    values = dict(r1_ohm=float(r1), c1_f=float(c1), c2_f=float(c2), r3_ohm=float(r3), c3_f=float(c3))
    bad = [name for name, value in values.items() if not (math.isfinite(value) and value > 0)]
    if bad:
        raise spice.SimulationError("the filter's AC run gives no positive " + ", ".join(bad))
    return values


def values(corner):
    """R1, C1, C2, R3 and C3 of circuits/loop_filter.sp at the corner, at the preset tune level.

    C2 and C3 hold only the filter's own plates, resistor ends and wire estimates. The pump,
    preset and varactor inputs are added by the caller."""
    table = corner.folder / "filter_ac.txt"
    spice.run(corner, "filter_ac", deck(PRESET_SHARE * corner.vdd, table))
    return solve(read_table(table))
