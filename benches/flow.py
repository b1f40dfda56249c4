"""Flow bench: pll_ctrl through the stock OpenROAD flow, the kit's DRC and timing at each corner"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from centerstrobe import flowreport  # noqa: E402
from centerstrobe.blocks import figure  # noqa: E402

WORK = ROOT / "build" / "flow"
BASE = Path("ihp-sg13g2") / "pll_ctrl" / "base"
SDC = ROOT / "flow" / "pll_ctrl.sdc"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typical": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
VIOLATIONS_FOUND = "Violations were detected in the layout"
DRC_DECK = Path("ihp-sg13g2") / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"


class BenchError(Exception):
    """A step of the bench that did not complete."""


def progress(text):
    print(f"flow: {text}", flush=True)


def processor_count():
    """Cores given to the bench, as nproc counts them for the flow, from the affinity and OMP_NUM_THREADS."""
    counted = subprocess.run([tool("nproc")], capture_output=True, text=True)
    if counted.returncode != 0 or not counted.stdout.strip().isdigit():
        raise BenchError(f"nproc gave no core count: {counted.stdout!r} {counted.stderr!r}")
    return int(counted.stdout)


def environment_path(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_dir():
        raise BenchError(f"{name} is not set to a folder")
    return Path(value)


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def read(path):
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path.read_text(errors="replace")


def run(command, log, what, env=None):
    """Run one step, keep its output in a log, and fail on a non-zero exit."""
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT, text=True,
                              env={**os.environ, **(env or {})})
    if done.returncode != 0:
        tail = "\n".join(read(log).splitlines()[-15:])
        raise BenchError(f"{what} stopped with exit status {done.returncode} (log {log}):\n{tail}")


def drc_gds(final, checked, log):
    """Copy of the final GDS for the kit's deck, after checking where its pins lie."""
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    run([python, str(ROOT / "flow" / "drc_gds.py"), str(final), str(checked)], log, "the GDS copy for DRC")
    for line in read(log).splitlines():
        progress(line)


def kit_drc(pdk_root, gds, run_folder, log, merged, *options):
    """Violations of the kit's DRC deck in total and by rule, from its merged report."""
    shutil.rmtree(run_folder, ignore_errors=True)
    deck = pdk_root / DRC_DECK
    cores = processor_count()
    progress(f"running {deck.name} {' '.join(options)} in {cores} parts of {cores} threads")
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    command = [python, str(deck), f"--path={gds}", "--topcell=pll_ctrl", f"--mp={cores}",
               f"--density_thr={cores}", f"--run_dir={run_folder}", *options]
    try:
        run(command, log, "the kit's DRC")
    except BenchError:
        # The deck exits 1 when it finds violations, so only a run that says so goes on to its report.
        if VIOLATIONS_FOUND not in read(log):
            raise
    databases = sorted(run_folder.glob(f"*_{merged}.lyrdb"))
    if len(databases) != 1:
        raise BenchError(f"the DRC run left {len(databases)} reports *_{merged}.lyrdb in {run_folder}, not one")
    by_rule = flowreport.drc_violations(read(databases[0]))
    return sum(by_rule.values()), by_rule


def routed_report(script, results, liberty, report, log, what, extra=None):
    """Run one of the flow's OpenROAD report scripts on the routed block with one Liberty file."""
    platform = environment_path("FLOW_HOME") / "platforms" / "ihp-sg13g2"
    run([tool("openroad"), "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / script)], log, what,
        {"ROUTED_ODB": str(results / "6_final.odb"), "ROUTED_SPEF": str(results / "6_final.spef"),
         "ROUTED_SDC": str(SDC), "ROUTED_LIBERTY": str(platform / "lib" / liberty), "REPORT": str(report),
         **(extra or {})})


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", WORK / "bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        environment_path("FLOW_HOME")
        pdk_root = environment_path("PDK_ROOT")
        for name in ("make", "openroad", "yosys", "klayout"):
            tool(name)

        # run the flow
        progress("running flow/run.sh, about 4 minutes on 2 cores")
        run([str(ROOT / "flow" / "run.sh")], folder / "run.log", "flow/run.sh", {"FLOW_WORK": str(WORK)})
        results = WORK / "results" / BASE
        logs = WORK / "logs" / BASE
        reports = WORK / "reports" / BASE
        progress(f"flow finished, results in {results}")

        # read the routing violations
        route = flowreport.route_violations(read(logs / "5_2_route.log"))
        listed = flowreport.route_report_violations(read(reports / "5_route_drc.rpt"))
        if listed != route:
            raise BenchError(f"the route log gives {route} violations and the router's report lists {listed}")
        progress(f"{route} violations after detailed routing")

        # run the kit's DRC deck on the final GDS
        checked = WORK / "drc" / "pll_ctrl.gds"
        checked.parent.mkdir(parents=True, exist_ok=True)
        drc_gds(results / "6_final.gds", checked, folder / "drc_gds.log")
        drc, by_rule = kit_drc(pdk_root, checked, WORK / "drc" / "run", folder / "drc.log", "full", "--no_density")
        for rule, count in sorted(by_rule.items()):
            progress(f"DRC {rule}: {count}")
        progress(f"{drc} DRC violations outside the density rules")
        density, by_rule = kit_drc(pdk_root, checked, WORK / "drc" / "density", folder / "density.log",
                                   "density", "--density_only")
        for rule, count in sorted(by_rule.items()):
            progress(f"density {rule}: {count}, judged on the whole die")

        # time each corner with its own Liberty alone
        slacks = {}
        for corner in ("slow", "fast"):
            report = folder / f"timing_{corner}.rpt"
            report.unlink(missing_ok=True)
            routed_report("timing.tcl", results, LIBERTY[corner], report, folder / f"timing_{corner}.log",
                          f"timing at {corner}", {"TIMING_CORNER": corner})
            slacks[corner] = flowreport.timing_slacks(read(report), corner)
            progress(f"{corner}: setup slack {slacks[corner]['setup']:.3f} ns, "
                     f"hold slack {slacks[corner]['hold']:.3f} ns")

        # count the cells and estimate the power at typical
        report = folder / "design.rpt"
        report.unlink(missing_ok=True)
        routed_report("design.tcl", results, LIBERTY["typical"], report, folder / "design.log", "the design report")
        text = read(report)
        design = flowreport.design_figures(text)
        power = flowreport.total_power_w(text)
    except (BenchError, flowreport.FlowReportError, OSError) as failure:
        print(f"flow: failed: {failure}", file=sys.stderr, flush=True)
        return 1

    print(f"route_violations = {route}", flush=True)
    print(f"drc_violations = {drc}", flush=True)
    print(f"drc_density_violations = {density}", flush=True)
    for corner in ("slow", "fast"):
        figure(f"setup_slack_{corner}_ns", slacks[corner]["setup"])
        figure(f"hold_slack_{corner}_ns", slacks[corner]["hold"])
    figure("area_um2", design["area_um2"])
    print(f"cell_count = {design['cell_count']}", flush=True)
    figure("power_mw", power * 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
