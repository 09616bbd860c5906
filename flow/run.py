import argparse
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sairamp import flow_reports  # noqa: E402

NUM_CORES = 2
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


def fail(message, log=None):
    if log is not None and log.is_file():
        sys.stderr.write("".join(log.read_text(errors="replace").splitlines(True)[-30:]))
    sys.exit(f"flow: {message}")


def run_logged(command, log, cwd, env=None):
    with open(log, "w") as out:
        return subprocess.run(command, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT).returncode


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("sources", nargs="+", type=Path)
    sources = [path.resolve() for path in parser.parse_args().sources]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        fail("missing source " + " ".join(missing))

    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    if not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not hold OpenROAD-flow-scripts")
    liberty = Path(pdk_root, "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib")

    # FRESH WORK FOLDER
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build") / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # RTL TO FINISHED LAYOUT
    sdc = ROOT / "flow/constraint.sdc"
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={ROOT}/flow/config.mk",
               f"WORK_HOME={work}", f"VERILOG_FILES={' '.join(map(str, sources))}",
               f"SDC_FILE={sdc}", f"NUM_CORES={NUM_CORES}", "finish"]
    flow_log = work / "flow.log"
    if run_logged(command, flow_log, work) != 0:
        fail(f"the OpenROAD flow failed (log {flow_log})", flow_log)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow CPU time: {cpu.ru_utime + cpu.ru_stime:.0f} s")

    logs = work / "logs/ihp-sg13g2/sairamp/base"
    results = work / "results/ihp-sg13g2/sairamp/base"

    # ONE CORNER AT A TIME
    # Each session reads one corner's Liberty with the project's SDC and the flow's extraction.
    slacks = {}
    for corner, library in CORNERS.items():
        env = dict(os.environ, FLOW_LIBERTY=str(liberty / library), FLOW_ODB=str(results / "6_final.odb"),
                   FLOW_SDC=str(sdc), FLOW_SPEF=str(results / "6_final.spef"))
        sta_log = work / f"sta_{corner}.log"
        if run_logged(["openroad", "-exit", "-no_init", str(ROOT / "flow/sta.tcl")], sta_log, work, env) != 0:
            fail(f"STA at the {corner} corner failed (log {sta_log})", sta_log)
        try:
            slacks[corner] = flow_reports.worst_slacks(flow_reports.read(sta_log))
        except flow_reports.ReportError as error:
            fail(f"{corner} corner: {error}")

    try:
        violations = flow_reports.route_violations(flow_reports.read(logs / "5_2_route.log"))
        cells = flow_reports.cell_count(flow_reports.read(logs / "6_report.json"))
    except flow_reports.ReportError as error:
        fail(str(error))

    # FIGURES
    print(f"cells = {cells}")
    print(f"route_violations = {violations}")
    for corner, (setup, hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")


if __name__ == "__main__":
    main()
