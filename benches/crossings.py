"""Crossing runs"""

import argparse
import datetime
import json
import re
import shutil
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
RECORDS = ROOT / "build" / "crossings"
DOCUMENT = ROOT / "doc" / "crossings.rst"
ORDER = ("divider", "startup", "vco_ends", "pump")
WATCHED = ("benches", "centerstrobe", "circuits", "signoff")
FIGURE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*([-+0-9.eEinfa]+)\s*$", re.IGNORECASE | re.MULTILINE)
ROW = re.compile(r"^row (\w[\w.+-]*), (.+?): (.*)$", re.MULTILINE)

DESCRIPTION = {
    "slow_cold": "ss, 1.14 V, -40 C, passives wcs",
    "fast_hot_low": "ff, 1.14 V, 125 C, passives bcs",
    "slow_fast_passives": "ss, 1.14 V, 125 C, passives bcs",
    "fast_slow_passives": "ff, 1.26 V, -40 C, passives wcs",
}

ABOUT = {
    "divider": "The divider bench starts div8 in its worst illegal state and finds the highest input "
               "frequency, up to 13 GHz, at which the buffer and both TSPC stages still divide.",
    "startup": "The startup bench starts the bias and the oscillator from en with every node discharged.",
    "vco_ends": "The end-band run sweeps only the highest and the lowest band over the tune window, so it "
                "checks the output range and not the band overlap or the gain.",
    "pump": "The pump bench runs one sample with no mismatch, so its static phase error is printed and "
            "not judged. Its net vctl current is given at 0.30 V and then at 0.85 V.",
}

# one pump sample, no mismatch
EXTRA = {"pump": ["--samples", "0"]}


def progress(text):
    print(f"crossings: {text}", flush=True)


class CrossingError(RuntimeError):
    """A record or a configuration that can't be read."""


def crossings():
    config = tomllib.loads((ROOT / CONFIG).read_text())
    names = [entry["name"] for entry in config.get("corner", [])]
    if unknown := [name for name in names if name not in DESCRIPTION]:
        raise CrossingError(f"{CONFIG} holds corners with no description here: {', '.join(unknown)}")
    return names


def benches():
    """Bench commands of the configuration, by name, with its include followed."""
    found, path = {}, ROOT / CONFIG
    while path:
        config = tomllib.loads(path.read_text())
        found |= {entry["name"]: entry.get("command", "") for entry in config.get("bench", [])}
        path = ROOT / config["include"] if "include" in config else None
    return found


def absent(bench, available):
    """Why a bench can't run here, or an empty string."""
    if bench not in available:
        return f"{CONFIG} and signoff/pll.toml have no bench named {bench}"
    script = next((word for word in available[bench].split() if word.endswith(".py")), "")
    if script and not (ROOT / script).exists():
        return f"{script} is not in this tree yet"
    return ""


def commit():
    head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode:
        raise CrossingError("git rev-parse failed: " + head.stderr.strip())
    changed = subprocess.run(["git", "status", "--porcelain", "--", *WATCHED], cwd=ROOT,
                             capture_output=True, text=True).stdout.split("\n")
    dirty = [line[3:] for line in changed if line.strip()]
    return head.stdout.strip(), dirty


def run(bench, corner):
    """One signoff sim of one bench at one crossing, kept under build/crossings."""
    folder = RECORDS / bench / corner
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    revision, dirty = commit()
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, *EXTRA.get(bench, [])]
    progress(f"{bench} at {corner}: {' '.join(command)}")
    began = datetime.datetime.now(datetime.timezone.utc)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    ended = datetime.datetime.now(datetime.timezone.utc)

    # keep what the run left
    spec = ROOT / "build" / "signoff" / f"crossings.sim.{bench}" / "spec"
    for source in (spec / "values.csv", spec / "table.md", spec / bench / corner / "command.log"):
        if source.exists():
            shutil.copy(source, folder / source.name)
    (folder / "signoff.log").write_text(done.stdout + done.stderr)
    record = {"bench": bench, "corner": corner, "command": " ".join(command), "exit": done.returncode,
              "commit": revision, "uncommitted": dirty, "started": began.isoformat(timespec="seconds"),
              "minutes": round((ended - began).total_seconds() / 60, 1)}
    (folder / "record.json").write_text(json.dumps(record, indent=1) + "\n")
    progress(f"{bench} at {corner}: exit {done.returncode} after {record['minutes']} min")
    return record


def figures(text):
    """name = number lines of a bench log, every value of a name in printed order."""
    found = {}
    for match in FIGURE.finditer(text):
        found.setdefault(match[1], []).append(match[2])
    return {name: ", ".join(values) for name, values in found.items()}


def read(bench, corner):
    """The kept record of a run, or None where there is none."""
    folder = RECORDS / bench / corner
    if not (folder / "record.json").exists():
        return None
    record = json.loads((folder / "record.json").read_text())
    output = (folder / "signoff.log").read_text()
    log = folder / "command.log"
    record["figures"] = figures(log.read_text()) if log.exists() else {}
    record["rows"] = [(name, status, text) for name, status, text in ROW.findall(output)]
    record["fault"] = fault(record, output)
    return record


def fault(record, output):
    """Plain words for a run that failed, or an empty string."""
    if record["exit"] == 0:
        return ""
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    failed = [line for line in lines if "failed" in line or "error" in line.lower()]
    if failed:
        return "failed: " + failed[0]
    missed = [f"{name} {status}" for name, status, _ in record.get("rows", []) if not status.startswith("met")]
    if missed:
        return "ran to its end, " + "; ".join(missed)
    return "failed: " + lines[-1] if lines else f"signoff sim exited with {record['exit']} and printed nothing"


def cell(text):
    return text.replace("|", "/").replace("\n", " ")


def table(bench, names, records):
    """list-table lines of one bench over the crossings."""
    shown = []
    for record in records.values():
        if record:
            shown += [name for name in record["figures"] if name not in shown]
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Figure"]
    lines += [f"     - {name}" for name in names]
    for figure in shown:
        lines.append(f"   * - {figure}")
        for name in names:
            record = records[name]
            value = record["figures"].get(figure, "not measured") if record else "not run"
            lines.append(f"     - {value}")
    lines.append("   * - Rows")
    for name in names:
        record = records[name]
        rows = ", ".join(f"{row} {status}" for row, status, _ in record["rows"]) if record else ""
        lines.append(f"     - {cell(rows) or 'none judged'}" if record else "     - not run")
    lines.append("   * - Outcome")
    for name in names:
        record = records[name]
        if not record:
            lines.append("     - not run")
        elif record["fault"]:
            lines.append(f"     - {cell(record['fault'])}")
        elif record["rows"]:
            lines.append("     - ran to its end, every judged row met")
        else:
            lines.append("     - ran to its end, no row judged")
    lines.append("   * - Run")
    for name in names:
        record = records[name]
        if record:
            # Leave the runner out of the uncommitted changes, because it changes no figure.
            extra = " with uncommitted changes" if set(record["uncommitted"]) - {"benches/crossings.py"} else ""
            lines.append(f"     - {record['started'][:16].replace('T', ' ')} UTC, commit "
                         f"{record['commit']}{extra}, {record['minutes']} min")
        else:
            lines.append("     - not run")
    return lines + [""]


def write(names, wanted):
    """doc/crossings.rst from every kept record."""
    lines = [
        "..",
        "   Generated by benches/crossings.py from the runs under build/crossings. Do not edit by hand.",
        "",
        "Crossing runs",
        "=============",
        "",
        "The sign-off corners pair slow transistors with a hot, low supply and fast transistors with a",
        "cold, high supply, and skew the passives with the transistors. The crossings below take the",
        "other combinations that the specification's ranges allow, and each block's shortest bench is",
        "run once at each of them on the schematic. They are run outside CI by",
        "``python3 benches/crossings.py`` from benches/crossings.toml, which includes signoff/pll.toml",
        "and adds these corners.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Transistors, supply, temperature, passives",
    ]
    for name in names:
        lines += [f"   * - {name}", f"     - {DESCRIPTION[name]}"]
    lines += ["", "Results", "-------", "",
              "Each figure comes from the schematic of the bench's cells, with the kit's junction areas and",
              "estimated wire loads, and each row is judged by signoff against its sign-off limit.", ""]
    available = benches()
    failures = []
    for bench in wanted:
        lines += [bench, "~" * len(bench), "", *textwrap.wrap(ABOUT[bench], 100), ""]
        if reason := absent(bench, available):
            lines += [f"Not run, because {reason}.", ""]
            failures.append((bench, "every crossing", f"not run, because {reason}"))
            continue
        records = {name: read(bench, name) for name in names}
        if not any(records.values()):
            lines += ["Not run at any crossing yet.", ""]
            failures.append((bench, "every crossing", "not run yet"))
            continue
        lines += table(bench, names, records)
        failures += [(bench, name, "not run yet") for name, record in records.items() if not record]
        failures += [(bench, name, record["fault"]) for name, record in records.items() if record and record["fault"]]

    # list what failed or was left out
    lines += ["Failures and gaps", "-----------------", ""]
    if failures:
        lines += [".. list-table::", "   :header-rows: 1", "", "   * - Bench", "     - Crossing", "     - What happened"]
        for bench, name, text in failures:
            lines += [f"   * - {bench}", f"     - {name}", f"     - {cell(text)}"]
    else:
        lines.append("Every bench ran to its end at every crossing and met each row that it is judged by.")
    DOCUMENT.write_text("\n".join(lines) + "\n")
    progress(f"wrote {DOCUMENT.relative_to(ROOT)}")


def main():
    parser = argparse.ArgumentParser(description="Run the short benches at the crossings, one run at a time.")
    parser.add_argument("--bench", action="append", choices=ORDER, help="only these benches")
    parser.add_argument("--corner", action="append", help="only these crossings")
    parser.add_argument("--again", action="store_true", help="run again where a record is kept")
    parser.add_argument("--write", action="store_true", help="only write doc/crossings.rst from the kept records")
    options = parser.parse_args()
    names = crossings()
    if unknown := [name for name in options.corner or [] if name not in names]:
        parser.error(f"no crossing {', '.join(unknown)}; there are {', '.join(names)}")
    wanted = options.bench or list(ORDER)
    available = benches()

    # run what has no record yet
    failed = 0
    if not options.write:
        for bench in wanted:
            if reason := absent(bench, available):
                progress(f"{bench}: not run, because {reason}")
                failed += 1
                continue
            for name in options.corner or names:
                if read(bench, name) and not options.again:
                    progress(f"{bench} at {name}: kept from an earlier run")
                    continue
                failed += run(bench, name)["exit"] != 0

    write(names, list(ORDER))
    if failed:
        progress(f"{failed} runs failed or missed a row")
    return int(failed > 0)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CrossingError, OSError, json.JSONDecodeError, tomllib.TOMLDecodeError) as problem:
        print(f"crossings: failed: {problem}", file=sys.stderr)
        sys.exit(2)
