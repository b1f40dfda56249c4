"""Logic bench: pll_ctrl in Icarus around the analog model, and its reset test"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from centerstrobe import logic  # noqa: E402

RTL = ["rtl/pll_ctrl_pkg.sv", "rtl/pll_ctrl.sv"]
BENCH = ["tb/analog_model.sv", *RTL, "tb/pll_ctrl_tb.sv"]
RESET = ["tb/pll_ctrl_reset_tb.sv", *RTL]
INCLUDE = "logic_params.svh"


class BenchError(Exception):
    """A step of the bench that did not complete."""


def progress(text):
    print(f"logic: {text}", flush=True)


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def compile_run(folder, name, sources):
    """Compile one simulation with Icarus, run it, and return its output."""
    image = folder / f"{name}.vvp"
    command = [tool("iverilog"), "-g2012", "-I", str(folder), "-o", str(image)]
    command += [str(ROOT / source) for source in sources]
    built = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        raise BenchError(f"{name} did not compile:\n{built.stderr.strip()}")
    progress(f"{name} compiled")

    ran = subprocess.run([tool("vvp"), "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(ran.stdout + ran.stderr)
    for line in logic.progress_lines(ran.stdout):
        progress(line)
    if ran.returncode != 0:
        raise BenchError(f"{name} stopped with exit status {ran.returncode}:\n{ran.stderr.strip()}")
    return ran.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        # write the model's figures for the bench
        from model import logic_params
        parameters = logic_params.parameters()
        (folder / INCLUDE).write_text(logic.include_text(parameters))
        progress(f"model figures written to {folder / INCLUDE}")

        # run the bench and the reset test
        bench = logic.bench_summary(compile_run(folder, "bench", BENCH))
        unknown = logic.reset_summary(compile_run(folder, "reset", RESET))
    except (ImportError, BenchError, logic.LogicError, OSError) as failure:
        print(f"logic: failed: {failure}", file=sys.stderr, flush=True)
        return 1

    print(f"failures = {bench['failures']}", flush=True)
    print(f"cases_run = {bench['cases_run']}", flush=True)
    print(f"unknown_outputs = {unknown}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
