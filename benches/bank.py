"""Capacitor bank step bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from centerstrobe import bank, spice  # noqa: E402


def main():
    corner = spice.Corner()
    try:
        print(f"bank: {corner.name} corner, {bank.CODES} codes at {bank.FREQUENCY / 1e9:.1f} GHz, "
              f"tank at {corner.vdd / 2:.3f} V", flush=True)
        text = spice.run(corner, "bank", bank.netlist() + spice.control(*bank.control_lines()))
        figures = bank.figures(bank.admittances(bank.currents(text)))
    except (spice.SimulationError, bank.BankError) as failure:
        print(f"bank: failed at the {corner.name} corner: {failure}", file=sys.stderr, flush=True)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
