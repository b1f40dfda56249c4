"""Results tables from the sign-off run"""

import argparse
import csv
import datetime
import hashlib
import json
import math
import re
import subprocess
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/pll.toml"
RUN = "build/signoff/pll"
RESULTS = "doc/results.rst"
HEADER = ["row", "where", "value", "unit", "netlist"]
BEGIN = "<!-- results begin -->"
END = "<!-- results end -->"
LAYOUT_KEYS = ("layout", "parasitics", "netlist", "extracted")
CORNER_WORD = re.compile(r"^([\w+-]+)")

# figures whose bench is not the whole story
SOURCES = {
    "loop.lock_phase_error_ps": "PPV macromodel around transistors",
    "loop.step_agreement_pct": "model against schematic",
    "ripple.spur_predicted_dbc": "PPV model",
    "ripple.prediction_error_db": "PPV model against schematic",
}
BENCH_SOURCES = {"model": "model", "margin": "model", "logic": "RTL in Icarus", "flow": "routed logic"}


class TablesError(RuntimeError):
    """A configuration or a run that can't be read."""


@dataclass
class Row:
    name: str
    figure: str
    about: str = ""
    unit: str = ""
    min: float = None
    max: float = None
    corners: list = None
    samples: int = 0
    stretch: bool = False
    project: bool = False
    values: list = field(default_factory=list)

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    def margin(self, value):
        """Distance inside the nearer limit, negative outside it."""
        room = []
        if self.min is not None:
            room.append(value - self.min)
        if self.max is not None:
            room.append(self.max - value)
        return min(room) if room else math.inf

    def worst(self, values):
        return min(values, key=self.margin)

    def limit(self):
        unit = self.unit if self.unit in ("", "%") else f" {self.unit}"
        if self.min is not None and self.min == self.max:
            return f"exactly {number(self.min)}{unit}"
        if self.min is not None and self.max is not None:
            return f"{number(self.min)} to {number(self.max)}{unit}"
        if self.max is not None:
            return f"at most {number(self.max)}{unit}"
        return f"at least {number(self.min)}{unit}"


@dataclass
class Configuration:
    corners: list
    rows: list
    benches: dict
    drawn: set


@dataclass
class Run:
    folder: Path
    date: str
    commit: str
    verdict: str
    changed: list
    config: str = CONFIG


def number(value):
    return f"{value:.4g}"


def progress(text):
    print(f"tables: {text}", flush=True)


def load(path, root=ROOT):
    """Rows, corners, benches and drawn cells of a configuration, with its includes."""
    corners, rows, benches, drawn = [], [], {}, set()
    pending = [root / path]
    seen = set()
    while pending:
        file = pending.pop(0)
        if file.resolve() in seen:
            continue
        seen.add(file.resolve())
        try:
            config = tomllib.loads(file.read_text())
        except (OSError, tomllib.TOMLDecodeError) as problem:
            raise TablesError(f"{file}: {problem}") from None
        included = config.get("include", [])
        pending += [root / other for other in ([included] if isinstance(included, str) else included)]
        locked = file.name.endswith(".limits.toml")

        # gather corners, rows, benches and layouts
        corners += [entry["name"] for entry in config.get("corner", []) if entry["name"] not in corners]
        for entry in config.get("spec", []):
            if "figure" not in entry:
                raise TablesError(f"{file}: row {entry.get('name')} names no figure")
            rows.append(Row(entry["name"], entry["figure"], entry.get("about", ""), entry.get("unit", ""),
                            entry.get("min"), entry.get("max"), entry.get("corners"), entry.get("samples", 0),
                            entry.get("stretch", False), project=not locked))
        for entry in config.get("bench", []):
            cells = entry.get("cell", [])
            benches[entry["name"]] = [cells] if isinstance(cells, str) else list(cells)
        library = config.get("library", {})
        if any(key in library for key in LAYOUT_KEYS):
            drawn |= set(library.get("cells", []))
        drawn |= {entry["name"] for entry in config.get("cell", []) if any(key in entry for key in LAYOUT_KEYS)}

    if not rows or not corners:
        raise TablesError(f"{path} and its includes hold no [[spec]] row or no [[corner]]")
    rows.sort(key=lambda row: row.project)
    return Configuration(corners, rows, benches, drawn)


def read_values(path, configuration):
    """Fill each row's values with (value, corner, where) from a values.csv."""
    if not path.exists():
        raise TablesError(f"{path} is missing; run signoff run {CONFIG} first")
    named = {row.name: row for row in configuration.rows}
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADER:
        raise TablesError(f"{path}: the first line is not {','.join(HEADER)}")
    for index, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise TablesError(f"{path} line {index}: {len(line)} fields, not {len(HEADER)}")
        name, where, text, _, _ = line
        if name not in named:
            raise TablesError(f"{path} line {index}: no row {name!r} in the configuration")
        try:
            value = float(text)
        except ValueError:
            raise TablesError(f"{path} line {index}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise TablesError(f"{path} line {index}: {text!r} is not a finite number")
        corner = CORNER_WORD.match(where)
        if not corner or corner[1] not in configuration.corners:
            raise TablesError(f"{path} line {index}: {where!r} names no corner of the configuration")
        named[name].values.append((value, corner[1], where))


def source(row, configuration):
    if row.figure in SOURCES:
        return SOURCES[row.figure]
    if row.bench in BENCH_SOURCES:
        return BENCH_SOURCES[row.bench]
    extracted = [cell for cell in configuration.benches.get(row.bench, []) if cell in configuration.drawn]
    return "schematic" + f", {', '.join(extracted)} extracted" * bool(extracted)


def figure_at(row, corner):
    """Table text for a row at one corner."""
    if row.corners and corner not in row.corners:
        return "not required"
    found = [value for value, where, _ in row.values if where == corner]
    if not found:
        return "not measured"
    text = number(row.worst(found))
    if row.samples and len(found) > 1:
        text += f" (worst of {len(found)} samples)"
    return text


def status(row, corners):
    required = [corner for corner in corners if not row.corners or corner in row.corners]
    missing = [corner for corner in required if not any(where == corner for _, where, _ in row.values)]
    if len(missing) == len(required):
        word = "not measured"
    elif any(row.margin(value) < 0 for value, _, _ in row.values):
        word = "missed"
    elif missing:
        word = "not measured at " + ", ".join(missing)
    else:
        word = "met"
    return word + " (stretch)" * row.stretch


def describe(folder, root=ROOT):
    """Date, commit, verdict and the inputs changed since the run in folder."""
    values = folder / "spec" / "values.csv"
    report = folder / "report.json"
    if not report.exists():
        raise TablesError(f"{report} is missing; only a whole signoff run leaves one")
    try:
        content = json.loads(report.read_text())
        verdict, inputs = content["verdict"], content["inputs"]
    except (json.JSONDecodeError, KeyError, TypeError) as problem:
        raise TablesError(f"{report} can't be read: {problem}") from None

    # name the commit
    head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=root, capture_output=True, text=True)
    if head.returncode:
        raise TablesError("git rev-parse failed: " + head.stderr.strip())
    status_lines = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                                  capture_output=True, text=True).stdout.splitlines()
    dirty = {line[3:].strip() for line in status_lines}

    # compare the run's inputs with the tree
    changed = []
    for name, digest in inputs.items():
        if name.startswith("build/"):
            continue
        path = root / name
        now = hashlib.sha256(path.read_bytes()).hexdigest() if path.is_file() else None
        if now != digest or name in dirty:
            changed.append(name)
    moment = datetime.datetime.fromtimestamp(values.stat().st_mtime, datetime.timezone.utc)
    return Run(folder, moment.strftime("%Y-%m-%d %H:%M UTC"), head.stdout.strip(), verdict, sorted(changed))


def run_sentence(run):
    text = f"``signoff run {run.config}``, finished {run.date} on commit {run.commit} with the verdict SIGNOFF {run.verdict}"
    if run.changed:
        shown = ", ".join(run.changed[:6]) + (f" and {len(run.changed) - 6} more" if len(run.changed) > 6 else "")
        text += f". The run read other versions of these files than the commit holds: {shown}"
    return text + "."


def label(row):
    return row.name + " (project row)" * row.project


def rst(configuration, run):
    lines = [
        "..",
        "   Generated by doc/tables.py from the last sign-off run. Do not edit by hand.",
        "",
        "Results",
        "=======",
        "",
        *textwrap.wrap(f"Every figure below comes from {run_sentence(run)}", 100),
        "",
        "Each corner shows the worst figure of the row there, and the worst sample where the row runs",
        "mismatch samples. A row that the run gave no figure for says so. The source column tells you",
        "whether the figure comes from the model, the schematic or an extracted layout.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Limit",
        *[f"     - {corner}" for corner in configuration.corners],
        "     - Status",
        "     - Source",
        "     - Bench",
    ]
    for row in configuration.rows:
        lines += [f"   * - {label(row)}", f"     - {row.limit()}"]
        lines += [f"     - {figure_at(row, corner)}" for corner in configuration.corners]
        lines += [f"     - {status(row, configuration.corners)}", f"     - {source(row, configuration)}",
                  f"     - {row.bench}"]
    return "\n".join(lines) + "\n"


def markdown(configuration, run):
    corners = configuration.corners
    lines = [
        f"Figures from {run_sentence(run).replace('``', '`')}",
        "",
        "| Row | Limit | " + " | ".join(corners) + " | Status | Source |",
        "|---" * (len(corners) + 4) + "|",
    ]
    for row in configuration.rows:
        cells = [label(row), row.limit(), *(figure_at(row, corner) for corner in corners),
                 status(row, corners), source(row, configuration)]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def replace_block(text, block):
    """Text with what lies between the markers replaced by block."""
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise TablesError(f"the README needs exactly one {BEGIN} followed by one {END}")
    start = text.index(BEGIN) + len(BEGIN)
    return text[:start] + "\n" + block + "\n" + text[text.index(END):]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/results.rst from the last sign-off run.")
    parser.add_argument("--config", default=CONFIG, help="the sign-off configuration")
    parser.add_argument("--run", default=RUN, help="the folder of the sign-off run")
    parser.add_argument("--output", default=RESULTS, help="the reStructuredText table")
    parser.add_argument("--readme", help="also replace the results block of this README")
    options = parser.parse_args(argv)

    # read the configuration and the run
    configuration = load(options.config)
    progress(f"{len(configuration.rows)} rows at {', '.join(configuration.corners)} from {options.config}")
    folder = ROOT / options.run
    read_values(folder / "spec" / "values.csv", configuration)
    run = describe(folder)
    run.config = options.config
    measured = sum(bool(row.values) for row in configuration.rows)
    progress(f"{measured} of {len(configuration.rows)} rows measured, run of {run.date} on commit {run.commit}")

    # write the tables
    output = ROOT / options.output
    output.write_text(rst(configuration, run))
    progress(f"wrote {options.output}")
    if options.readme:
        readme = ROOT / options.readme
        readme.write_text(replace_block(readme.read_text(), markdown(configuration, run)))
        progress(f"replaced the results block of {options.readme}")
    if run.changed:
        progress(f"{len(run.changed)} inputs of the run differ from the commit")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TablesError as problem:
        print(f"tables: failed: {problem}", file=sys.stderr)
        sys.exit(1)
