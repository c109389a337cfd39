import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from celfvc.spice import timed

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl/fll_ctrl.sv"]
TESTBENCH = ROOT / "tests/logic/fll_ctrl_tb.sv"
CASES = ROOT / "tests/cases"
HARNESS = ROOT / "tests/logic"
RESET_BENCH = ROOT / "tests/reset/fll_ctrl_reset_tb.sv"


class BenchError(RuntimeError):
    pass


def tally(results_xml, results_lines):
    """Failed checks and cases from cocotb's results file and the cases' own lines.

    A case that cocotb ran but that wrote no line of its own (a crash, a time-out) counts as
    one failure; so does a line for a case that cocotb does not list.
    """
    if not results_xml.exists():
        raise BenchError(f"no results file {results_xml}")
    try:
        root = ElementTree.parse(results_xml).getroot()
    except ElementTree.ParseError as error:
        raise BenchError(f"unreadable results file {results_xml}: {error}") from error
    ran = {}
    for testcase in root.iter("testcase"):
        failed = testcase.find("failure") is not None or testcase.find("error") is not None
        ran[testcase.get("name")] = failed
    if not ran:
        raise BenchError("the results file lists no case")

    reported = {}
    for number, line in enumerate(results_lines, 1):
        try:
            entry = json.loads(line)
            reported[entry["case"]] = (int(entry["checks"]), list(entry["failed"]))
        except (ValueError, KeyError, TypeError) as error:
            raise BenchError(f"garbled case line {number}: {line!r}") from error

    failures, misses = 0, []
    for name, crashed in ran.items():
        if name not in reported:
            failures += 1
            misses.append(f"{name}: no result")
            continue
        checks, failed = reported[name]
        if checks == 0:
            failures += 1
            misses.append(f"{name}: no check")
        failures += len(failed)
        misses += [f"{name}: {label}" for label in failed]
        if crashed and not failed:
            failures += 1
            misses.append(f"{name}: ended in an error")
    for name in reported:
        if name not in ran:
            failures += 1
            misses.append(f"{name}: not in the results file")
    return failures, len(ran), misses


def run_cases(work, testcase=None):
    if not shutil.which("iverilog"):
        raise BenchError("iverilog is not installed")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError("cocotb is not installed") from error

    work.mkdir(parents=True, exist_ok=True)
    results_lines = work / "cases.jsonl"
    results_xml = work / "results.xml"
    for stale in (results_lines, results_xml):
        stale.unlink(missing_ok=True)

    runner = get_runner("icarus")
    try:
        runner.build(sources=[TESTBENCH, *SOURCES], hdl_toplevel="fll_ctrl_tb", build_dir=work / "build",
                     timescale=("1ns", "1ps"), always=True, log_file=work / "build.log")
    except (SystemExit, Exception) as error:
        raise BenchError(f"fll_ctrl does not compile: {error} (see {work / 'build.log'})") from error

    # the runner hands its own sys.path to the simulator's python
    for folder in (str(ROOT), str(CASES), str(HARNESS)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    try:
        runner.test(test_module="logic_cases", hdl_toplevel="fll_ctrl_tb", build_dir=work / "build",
                    test_dir=work, results_xml=str(results_xml), testcase=testcase, seed=1,
                    extra_env={"LOGIC_RESULTS": str(results_lines)},
                    log_file=work / "cases.log")
    except (SystemExit, Exception) as error:
        raise BenchError(f"the logic cases did not run: {error} (see {work / 'cases.log'})") from error

    lines = results_lines.read_text().splitlines() if results_lines.exists() else []
    return tally(results_xml, lines)


def parse_reset(text):
    found = re.findall(r"^reset_unknowns = (\d+)$", text, re.MULTILINE)
    if len(found) != 1 or "reset test done" not in text:
        raise BenchError("the reset test printed no single result")
    return int(found[0])


def run_reset(work, sources=SOURCES):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not installed")
    work.mkdir(parents=True, exist_ok=True)
    image = work / "reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(RESET_BENCH), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"the reset test does not compile:\n{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=work)
    (work / "reset.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"the reset test stopped with code {ran.returncode}")
    return parse_reset(ran.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description="fll_ctrl's self-checking cases and reset test")
    parser.add_argument("--work", type=Path, default=None)
    parser.add_argument("--case", default=None, help="run one case while designing")
    args = parser.parse_args(argv)
    work = args.work or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    work = work.resolve()

    with timed("logic"):
        try:
            failures, cases, misses = run_cases(work / "cases", args.case)
            for miss in misses:
                print(f"failed: {miss}")
            unknowns = run_reset(work / "reset")
        except BenchError as error:
            print(f"logic bench: {error}", file=sys.stderr)
            return 1

        print(f"failures = {failures}")
        print(f"cases = {cases}")
        print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
