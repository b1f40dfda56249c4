"""Capacitor bank measurement tests"""

import numpy as np
import pytest

from centerstrobe import bank, spice

OMEGA = 2 * np.pi * bank.FREQUENCY
LINEAR = np.arange(bank.CODES) * 5.0 + 300.0


def with_step(index, share):
    """Ladder whose step from code index is share larger than the mean step, which stays 5 fF."""
    steps = np.full(bank.CODES - 1, 5.0 * (bank.CODES - 1 - (1 + share)) / (bank.CODES - 2))
    steps[index] = 5.0 * (1 + share)
    return 300.0 + np.concatenate([[0.0], np.cumsum(steps)])


def admittance(ladder_ff, q=100.0):
    """Admittance of a ladder of capacitances (fF) with quality factor q."""
    susceptance = OMEGA * np.asarray(ladder_ff) * 1e-15
    return susceptance / q + 1j * susceptance


def views(diff=LINEAR, p=LINEAR, n=LINEAR, q_on=100.0, q_off=400.0):
    result = {"diff": admittance(diff, q_off), "p": admittance(p), "n": admittance(n)}
    result["diff"][-1] = admittance(diff[-1], q_on)
    return result


def log_of(floating, ground_p, ground_n):
    """Log lines that ngspice prints for a two-port of a floating and two grounded admittances a code.

    Each source's printed current flows into its positive node, against the current it feeds."""
    lines = []
    for code in range(bank.CODES):
        for view, (v_p, v_n) in {"diff": (0.5, -0.5), "p": (1, 0), "n": (0, 1)}.items():
            fed_p = floating[code] * (v_p - v_n) + ground_p[code] * v_p
            fed_n = floating[code] * (v_n - v_p) + ground_n[code] * v_n
            for name, fed in zip(bank.sources(code)[view], (fed_p, fed_n)):
                lines.append(f"i({name}) = {-fed.real:.12e},{-fed.imag:.12e}")
    return "\n".join(lines) + "\n"


def test_a_step_30_percent_large_reads_0_3_at_its_index():
    print("bank: step 9 to 10 made 30% larger than the mean")
    deviation, index = bank.step_dnl(with_step(9, 0.3))
    assert deviation == pytest.approx(0.3, abs=1e-9)
    assert index == 9


def test_the_step_is_read_against_the_mean_not_the_first_step():
    print("bank: first step 30% large, later steps read against the mean")
    deviation, index = bank.step_dnl(with_step(0, 0.3))
    assert deviation == pytest.approx(0.3, abs=1e-9)
    assert index == 0
    assert bank.step_dnl(with_step(4, -0.2)) == (pytest.approx(0.2, abs=1e-9), 4)


def test_a_linear_ladder_reads_zero_in_any_unit():
    print("bank: linear ladders in fF and in F")
    assert bank.step_dnl(LINEAR)[0] == pytest.approx(0, abs=1e-12)
    assert bank.step_dnl(LINEAR * 1e-15)[0] == pytest.approx(0, abs=1e-9)


def test_a_non_monotonic_ladder_reads_over_one_step():
    print("bank: step 7 to 8 falls by half a mean step")
    deviation, index = bank.step_dnl(with_step(7, -1.5))
    assert deviation == pytest.approx(1.5, abs=1e-9)
    assert index == 7


def test_a_falling_or_flat_ladder_raises():
    print("bank: ladders that fall or stay flat")
    with pytest.raises(bank.BankError):
        bank.step_dnl(LINEAR[::-1])
    with pytest.raises(bank.BankError):
        bank.step_dnl(np.full(bank.CODES, 300.0))


def test_a_missing_code_or_nan_raises():
    print("bank: 15 codes, 17 codes and a NaN")
    with pytest.raises(bank.BankError):
        bank.step_dnl(LINEAR[:-1])
    with pytest.raises(bank.BankError):
        bank.step_dnl(np.append(LINEAR, 400.0))
    ladder = LINEAR.copy()
    ladder[6] = np.nan
    with pytest.raises(bank.BankError):
        bank.step_dnl(ladder)


def test_capacitance_and_q_of_a_known_admittance():
    print("bank: 10 fF with Q 50 at 6.4 GHz")
    value = admittance(10.0, 50.0)
    assert bank.capacitance(value) == pytest.approx(10e-15, rel=1e-9)
    assert bank.quality(value) == pytest.approx(50, rel=1e-9)
    for wrong in (-value.conjugate(), value.conjugate(), complex(np.nan, 1e-3), 1j * value.imag):
        with pytest.raises(bank.BankError):
            bank.quality(wrong)


def test_admittance_of_each_view_from_the_printed_currents():
    print("bank: 10 fF across the tank, 4 fF on tank_p and 8 fF on tank_n")
    floating, ground_p, ground_n = (np.full(bank.CODES, 1j * OMEGA * c * 1e-15) for c in (10.0, 4.0, 8.0))
    found = bank.admittances(bank.currents(log_of(floating, ground_p, ground_n)))
    assert bank.capacitance(found["diff"]) * 1e15 == pytest.approx(np.full(bank.CODES, 13.0), rel=1e-9)
    assert bank.capacitance(found["p"]) * 1e15 == pytest.approx(np.full(bank.CODES, 14.0), rel=1e-9)
    assert bank.capacitance(found["n"]) * 1e15 == pytest.approx(np.full(bank.CODES, 18.0), rel=1e-9)


def test_a_missing_garbled_doubled_or_nan_current_raises():
    print("bank: logs with one source current left out, garbled, printed twice or NaN")
    floating = admittance(LINEAR)
    text = log_of(floating, floating * 0, floating * 0)
    line = next(line for line in text.splitlines() if line.startswith("i(vside_n9)"))
    bank.currents(text)
    for broken in (text.replace(line + "\n", ""), text.replace(line, "i(vside_n9) = 1.2.3e-4,5e-3"),
                   text + line + "\n", text.replace(line, "i(vside_n9) = nan,5e-3"),
                   text.replace(line, "i(vside_n9) = -1e-4"), ""):
        with pytest.raises(bank.BankError):
            bank.currents(broken)


def test_every_code_sets_its_own_band_bits():
    print("bank: band0 is the code's least significant bit")
    lines = bank.netlist().splitlines()
    for code in range(bank.CODES):
        for view in bank.VIEWS:
            instance = next(line.split() for line in lines if line.startswith(f"x{view}{code} "))
            assert instance[3:7] == ["band_on" if code >> bit & 1 else "band_off" for bit in range(bank.BITS)]
            assert instance[7:] == ["vdd", "0", "capbank"]


def test_the_drives_sit_at_half_the_supply_and_every_current_is_printed():
    print("bank: drive sources and the prints of the control block")
    body = bank.netlist()
    printed = " ".join(bank.control_lines())
    for code in range(bank.CODES):
        for view in bank.VIEWS:
            for name in bank.sources(code)[view]:
                assert sum(line.startswith(f"{name} ") and "dc {vdd/2}" in line for line in body.splitlines()) == 1
                assert f"print i({name})" in printed
    assert "ac lin 1 6.400000e+09 6.400000e+09" in printed


@pytest.mark.parametrize("worst", ["diff", "p", "n"])
def test_the_worst_view_sets_the_figure(worst):
    print(f"bank: the {worst} view holds the largest step")
    ladders = {view: with_step(3, 0.1) for view in bank.VIEWS}
    ladders[worst] = with_step(11, 0.4)
    figures = bank.figures(views(**ladders), say=lambda text: None)
    assert figures["step_dnl_lsb"] == pytest.approx(0.4, abs=1e-9)
    assert figures["step_dnl_p_lsb"] == pytest.approx(0.4 if worst == "p" else 0.1, abs=1e-9)
    assert figures["step_dnl_n_lsb"] == pytest.approx(0.4 if worst == "n" else 0.1, abs=1e-9)


def test_the_worst_is_taken_whichever_side_holds_it():
    print("bank: 0.2 and 0.35 on the two sides, in both orders")
    small, large = with_step(5, 0.2), with_step(8, -0.35)
    first = bank.figures(views(p=small, n=large), say=lambda text: None)
    second = bank.figures(views(p=large, n=small), say=lambda text: None)
    assert first["step_dnl_lsb"] == second["step_dnl_lsb"] == pytest.approx(0.35, abs=1e-9)
    assert (first["step_dnl_p_lsb"], first["step_dnl_n_lsb"]) == (pytest.approx(0.2), pytest.approx(0.35))
    assert (second["step_dnl_p_lsb"], second["step_dnl_n_lsb"]) == (pytest.approx(0.35), pytest.approx(0.2))


def test_figures_of_a_known_bank():
    print("bank: differential ladder from 300 fF in 5 fF steps, Q 60 all on and 800 all off")
    figures = bank.figures(views(q_on=60.0, q_off=800.0), say=lambda text: None)
    assert figures["c_code0_ff"] == pytest.approx(300.0, rel=1e-9)
    assert figures["c_code15_ff"] == pytest.approx(375.0, rel=1e-9)
    assert figures["step_mean_ff"] == pytest.approx(5.0, rel=1e-9)
    assert figures["q_all_on"] == pytest.approx(60.0, rel=1e-9)
    assert figures["q_all_off"] == pytest.approx(800.0, rel=1e-9)
    assert list(figures)[0] == "step_dnl_lsb"
    assert [name for name in figures if name.startswith("c_code")] == [f"c_code{k}_ff" for k in range(16)]


IDEAL_BANK = """
.subckt capbank tank_p tank_n band0 band1 band2 band3 vdd vss
cfixed tank_p tank_n 200f
cground_p tank_p vss 20f
cground_n tank_n vss 40f
{bits}
.ends capbank
"""


def ideal_bank(units, ron):
    # switch by a behavioural resistor, because ngspice's sw element stays open in an AC run
    bits = []
    for bit, unit in enumerate(units):
        bits += [f"cplate_p{bit} tank_p plate_p{bit} {unit}f", f"cplate_n{bit} tank_n plate_n{bit} {unit}f",
                 f"rswitch{bit} plate_p{bit} plate_n{bit} r={{v(band{bit}) > vdd/2 ? {ron} : 1e12}}",
                 f"rbias_p{bit} plate_p{bit} vss 1e9", f"rbias_n{bit} plate_n{bit} vss 1e9"]
    return IDEAL_BANK.format(bits="\n".join(bits))


def test_the_bench_deck_reads_an_ideal_bank(tmp_path):
    print("bank: ngspice on a bank of ideal capacitors and switches, bit 3 at 9 units")
    units, ron = (10, 20, 40, 90), 20.0
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")
    netlist.write_text(ideal_bank(units, ron))
    corner = spice.Corner({"SIGNOFF_CORNER": "typical", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27",
                           "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                           "SIGNOFF_DIR": str(tmp_path)})
    text = spice.run(corner, "bank", bank.netlist() + spice.control(*bank.control_lines()))
    figures = bank.figures(bank.admittances(bank.currents(text)), say=print)

    # expect each on bit's two plates in series, 5, 10, 20 and 45 fF across the tank
    branches = [[1 / (2 / (1j * OMEGA * unit * 1e-15) + ron) if code >> bit & 1 else 0
                 for bit, unit in enumerate(units)] for code in range(bank.CODES)]
    switched = np.array([sum(row) for row in branches])
    diff = 1j * OMEGA * (200 + 60 / 4) * 1e-15 + switched
    expected = bank.capacitance(diff) * 1e15
    assert [figures[f"c_code{code}_ff"] for code in range(bank.CODES)] == pytest.approx(expected, rel=1e-6)
    assert figures["c_code15_ff"] - figures["c_code0_ff"] == pytest.approx(80.0, rel=0.01)
    assert figures["step_dnl_lsb"] == pytest.approx(10 / (80 / 15) - 1, rel=0.01)
    assert figures["step_dnl_p_lsb"] == pytest.approx(figures["step_dnl_lsb"], rel=1e-3)
    assert figures["q_all_on"] == pytest.approx(diff[-1].imag / diff[-1].real, rel=1e-3)
    assert figures["q_all_off"] > 1e4
