import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

from celfvc import flowreport
from celfvc.spice import timed

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow/config.mk"
SESSION = ROOT / "flow/report.tcl"
DESIGN = "asap7/fll_ctrl/base"
TOOLS = ("make", "yosys", "openroad", "klayout")


class BenchError(RuntimeError):
    pass


def flow_home():
    home = os.environ.get("FLOW_HOME", "")
    if not home or not (Path(home) / "Makefile").is_file():
        raise BenchError(f"FLOW_HOME ({home or 'unset'}) holds no OpenROAD flow Makefile")
    return Path(home)


def make(work, log, *targets):
    """Runs the stock flow's Makefile on fll_ctrl in its own work folder."""
    command = ["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", "NUM_CORES=1", *targets]
    environment = dict(os.environ, FLL_CTRL_ROOT=str(ROOT), TMPDIR="/tmp")
    with open(log, "w") as output:
        ran = subprocess.run(command, cwd=work, env=environment, stdout=output, stderr=subprocess.STDOUT)
    if ran.returncode != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(True)[-20:])
        raise BenchError(f"make {' '.join(targets)} stopped with code {ran.returncode} (see {log}):\n{tail}")


def read(path):
    if not path.is_file():
        raise BenchError(f"the flow wrote no {path}")
    return path.read_text(errors="replace")


def run(work):
    for tool in TOOLS:
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not installed")
    work.mkdir(parents=True, exist_ok=True)

    # only the final stage writes the flow's metrics report, which the figures come from
    make(work, work / "route.log", "route", "SKIP_REPORT_METRICS=1")
    make(work, work / "finish.log", "finish")
    print("flow: make lvs not run, because the stock flow's LVS fails as installed, so the routed layout "
          "is not compared with its netlist; make drc (KLayout) not run either")
    make(work, work / "session.log", "run", f"RUN_SCRIPT={SESSION}", "RUN_LOG_NAME_STEM=7_session")

    reports, logs = work / "reports" / DESIGN, work / "logs" / DESIGN
    final = flowreport.final_slacks(read(reports / "6_finish.rpt"))
    violations = flowreport.route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))
    session = flowreport.session_figures(read(logs / "7_session.log"))

    # the session times the same layout, so its worst corner must give the flow's own figure
    for check in ("setup", "hold"):
        corners = min(session[f"{check}_slack_slow_ns"], session[f"{check}_slack_fast_ns"])
        if abs(corners - final[check].ns) > 1e-3:
            raise BenchError(f"{check} slack {corners:.4f} ns over the session's corners against "
                             f"{final[check].ns:.4f} ns in the flow's report")

    print(f"setup_slack_ns = {final['setup'].ns:.4f}")
    print(f"hold_slack_ns = {final['hold'].ns:.4f}")
    print(f"route_violations = {violations}")
    for check in ("setup", "hold"):
        for corner in ("slow", "fast"):
            print(f"{check}_slack_{corner}_ns = {session[f'{check}_slack_{corner}_ns']:.4f}")
    print(f"logic_power_mw = {session['power_w'] * 1e3:.4f}")
    print(f"cells = {session['cells']}")
    print(f"cell_area_um2 = {session['cell_area_um2']:.2f}")
    print(f"core_area_um2 = {session['core_area_um2']:.2f}")
    print(f"flow: worst setup at the {final['setup'].corner} corner, worst hold at the {final['hold'].corner} corner; "
          "power at the typical library (0.70 V, 25 C) with DIV at 250 MHz and a 0.1 activity on other nets")


def main(argv=None):
    parser = argparse.ArgumentParser(description="fll_ctrl through the stock OpenROAD flow")
    parser.add_argument("--work", type=Path, default=None)
    args = parser.parse_args(argv)
    work = args.work or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow-dev")) / "orfs"

    with timed("flow"):
        try:
            run(work.resolve())
        except (BenchError, flowreport.ReportError) as error:
            print(f"flow bench: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
