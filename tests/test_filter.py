"""Loop filter measurement tests"""

import math

import numpy as np
import pytest

from centerstrobe import filter, spice

VALUES = dict(r1_ohm=20e3, c1_f=24e-12, c2_f=0.42e-12, r3_ohm=8e3, c3_f=7e-15)


def ideal_table(values=VALUES, frequencies=(1e6, 1e7, 1e8, 1e9), swap=False):
    """The AC table that ngspice writes for ideal parts, source currents into the positive pin."""
    rows = []
    for f in frequencies:
        s = 2j * math.pi * f
        arm = values["r1_ohm"] + 1 / (s * values["c1_f"])
        zero = (1 / (s * values["c1_f"])) / arm
        into_vctl = s * values["c2_f"] + 1 / arm + 1 / values["r3_ohm"]
        into_vtune = s * values["c3_f"] + 1 / values["r3_ohm"]
        columns = [-into_vctl, 1 / values["r3_ohm"] + 0j, zero, -into_vtune]
        if swap:
            columns[0], columns[3] = columns[3], columns[0]
        rows.append(" ".join(f"{x:.10e}" for value in columns for x in (value.real, value.imag)))
    header = "frequency " + " ".join(f"{name} {name}" for name in filter.COLUMNS)
    return header + "\n" + "\n".join(f"{f:.10e} {row}" for f, row in zip(frequencies, rows)) + "\n"


def test_ideal_parts_come_back():
    print("filter: an ideal R1, C1, C2, R3 and C3 are read back from their AC table")
    found = filter.solve(filter.read_table(ideal_table()))
    for name, value in VALUES.items():
        assert found[name] == pytest.approx(value, rel=1e-6), name


def test_unequal_parts_keep_their_places():
    print("filter: doubled C1 and halved C2 come back in their own places")
    values = dict(VALUES, c1_f=48e-12, c2_f=0.21e-12, r1_ohm=10e3)
    found = filter.solve(filter.read_table(ideal_table(values)))
    for name, value in values.items():
        assert found[name] == pytest.approx(value, rel=1e-6), name


def test_swapped_drives_fail():
    print("filter: vctl and vtune drives swapped gives no positive values")
    with pytest.raises(spice.SimulationError):
        filter.solve(filter.read_table(ideal_table(swap=True)))


def test_file_is_read_from_disk(tmp_path):
    print("filter: the table is read from a file")
    path = tmp_path / "filter_ac.txt"
    path.write_text(ideal_table())
    assert filter.solve(filter.read_table(path))["c1_f"] == pytest.approx(24e-12, rel=1e-6)


@pytest.mark.parametrize("damage", ["no_rows", "short_row", "nan", "wrong_header", "no_third_pole_row", "text"])
def test_garbled_tables_fail(damage):
    print(f"filter: a table with {damage.replace('_', ' ')} fails")
    text = ideal_table()
    lines = text.splitlines()
    if damage == "no_rows":
        text = lines[0]
    elif damage == "short_row":
        text = "\n".join(lines[:2] + [lines[2].rsplit(" ", 1)[0]] + lines[3:])
    elif damage == "nan":
        text = text.replace(lines[1].split()[3], "nan", 1)
    elif damage == "wrong_header":
        text = text.replace("v(xdriven.zero)", "v(zero)")
    elif damage == "no_third_pole_row":
        text = ideal_table(frequencies=(1e6, 1e7, 1e8))
    else:
        text = text.replace(lines[2].split()[1], "oops", 1)
    with pytest.raises(spice.SimulationError):
        filter.solve(filter.read_table(text))


def test_deck_drives_both_copies():
    print("filter: the deck drives vctl of one copy and vtune of the other")
    text = filter.deck(0.576, "table.txt")
    assert "vctl_drive driven_vctl 0 dc 0.576000 ac 1" in text
    assert "vtune_drive held_vtune 0 dc 0.576000 ac 1" in text
    assert text.count("loop_filter") == 2
    assert np.all([column in text for column in filter.COLUMNS])
