"""Merge the extracted fingers of each transistor"""

import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(ValueError):
    """An extracted netlist that can't be read."""


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        line = line.split("$", 1)[0].rstrip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


def schematic_ports(path, cell):
    for line in logical_lines(Path(path).read_text()):
        fields = line.split()
        if fields[0].lower() == ".subckt" and fields[1] == cell:
            return fields[2:]
    raise NetlistError(f"no subcircuit {cell} in {path}")


def merge(text, cell, ports):
    """Netlist of cell with the schematic's port order, one instance per set of parallel fingers."""
    lines = logical_lines(text)
    header = [line for line in lines if line.lower().startswith(".subckt")]
    if len(header) != 1 or not any(line.lower() == ".ends" for line in lines):
        raise NetlistError("expected exactly one subcircuit")
    extracted_ports = header[0].split()[2:]
    if sorted(extracted_ports) != sorted(ports):
        raise NetlistError(f"ports {extracted_ports} differ from the schematic's {ports}")

    # keep labelled names, rename the rest, whose extracted names hold characters that ngspice reads badly
    names = {port: port for port in ports}

    def net(name):
        if name not in names:
            if re.fullmatch(r"[a-z]\w*", name) and not re.fullmatch(r"net\d+", name):
                names[name] = name
            else:
                names[name] = f"net{len(names)}"
        return names[name]

    # Magic writes its elements in no fixed order, so sort them to keep the netlist the same each run
    groups = defaultdict(lambda: {"w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "ng": 0})
    others, capacitors = [], []
    for line in sorted(lines, key=lambda line: (line[0].upper() != "X", line.split()[1:3], line)):
        fields = line.split()
        kind = fields[0][0].upper()
        if fields[0].lower() in (".subckt", ".ends"):
            continue
        if kind == "C":
            if len(fields) != 4:
                raise NetlistError(f"unreadable capacitor: {line}")
            capacitors.append((net(fields[1]), net(fields[2]), value(fields[3])))
        elif kind == "X" and len(fields) > 5 and fields[5] in MOS:
            drain, gate, source, bulk = (net(name) for name in fields[1:5])
            params = dict(field.split("=", 1) for field in fields[6:])
            if "m" in {key.lower() for key in params} or "ng" in params:
                raise NetlistError(f"finger already merged: {line}")
            # one orientation for every finger of a pair of nets
            if drain > source:
                drain, source = source, drain
                params["ad"], params["as"] = params["as"], params["ad"]
                params["pd"], params["ps"] = params["ps"], params["pd"]
            group = groups[(fields[5], drain, gate, source, bulk, params["l"])]
            for key in ("w", "ad", "as", "pd", "ps"):
                group[key] += value(params[key])
            group["ng"] += 1
        elif kind == "X":
            model = next((index for index, field in enumerate(fields) if "=" in field), len(fields)) - 1
            if model < 2:
                raise NetlistError(f"unreadable instance: {line}")
            others.append(" ".join([fields[0]] + [net(name) for name in fields[1:model]] + fields[model:]))
        else:
            raise NetlistError(f"unexpected element: {line}")

    out = [f"* {cell}, extracted, parallel fingers merged by layout/merge_fingers.py", f".subckt {cell} {' '.join(ports)}"]
    out += others
    for index, ((model, drain, gate, source, bulk, length), group) in enumerate(sorted(groups.items())):
        out.append(f"xm{index} {drain} {gate} {source} {bulk} {model} w={group['w']:.6g} l={length} ng={group['ng']} "
                   f"ad={group['ad']:.6g} as={group['as']:.6g} pd={group['pd']:.6g} ps={group['ps']:.6g} pre_layout=0")
    for index, (first, second, farads) in enumerate(capacitors):
        out.append(f"cw{index} {first} {second} {farads:.6g}")

    # resistor bodies come out as nets of capacitors alone, so give them a DC path
    wired = set(ports) | {name for key in groups for name in key[1:5]}
    wired |= {name for line in others for name in line.split()[1:]}
    floating = sorted({name for first, second, _ in capacitors for name in (first, second)} - wired)
    out += [f"rfloat{index} {name} 0 1e15" for index, name in enumerate(floating)]
    out.append(".ends")
    return "\n".join(out) + "\n"


def main(fingers="build/pex/capbank_fingers.spice", merged="build/pex/capbank.spice", cell="capbank"):
    ports = schematic_ports(ROOT / f"circuits/{cell}.sp", cell)
    text = Path(fingers).read_text()
    Path(merged).write_text(merge(text, cell, ports))
    print(f"merge_fingers: wrote {merged}")


if __name__ == "__main__":
    main(*sys.argv[1:])
