"""CPU of every bench job and planted fault of a sign-off run, from the lines the benches print."""
import re
import sys
from pathlib import Path

LINE = re.compile(r"^(\S.*?) bench: (?:wall [0-9.]+ s, )?CPU ([0-9.]+) s\s*$", re.M)
TOTAL_MINUTES = 180
JOB_MINUTES = 25


def job_cpu(log):
    """CPU seconds from the last bench line of a command log."""
    found = LINE.findall(Path(log).read_text(errors="replace"))
    if not found:
        raise ValueError(f"{log}: no bench CPU line")
    return float(found[-1][1])


def jobs(run):
    """(name, CPU seconds) of every bench job under spec/ and of every fault's rerun."""
    run = Path(run)
    logs = sorted(run.glob("spec/*/*/command.log")) + sorted(run.glob("faults/*/run/spec/*/*/command.log"))
    if not logs:
        raise ValueError(f"{run}: no command.log of any bench job")
    rows = []
    for log in logs:
        parts = log.relative_to(run).parts
        name = "/".join(parts[1:3]) if parts[0] == "spec" else f"fault {parts[1]}: " + "/".join(parts[4:6])
        rows.append((name, job_cpu(log)))
    return rows


def table(rows):
    lines = ["| job | CPU min |", "|---|---|"]
    lines += [f"| {name} | {cpu / 60:.1f}{' (over ' + str(JOB_MINUTES) + ')' if cpu > 60 * JOB_MINUTES else ''} |"
              for name, cpu in rows]
    total = sum(cpu for _, cpu in rows) / 60
    lines.append(f"| every bench job and fault | {total:.1f} of {TOTAL_MINUTES} |")
    return "\n".join(lines), total


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 tools/cpu_table.py build/signoff/NAME")
    try:
        rows = jobs(argv[1])
    except ValueError as error:
        print(f"cpu table: {error}", file=sys.stderr)
        return 1
    text, total = table(rows)
    print(text)
    over = [name for name, cpu in rows if cpu > 60 * JOB_MINUTES]
    print(f"CPU budget: {total:.1f} CPU-minutes in bench jobs and faults against {TOTAL_MINUTES}; "
          f"{len(over)} job(s) over {JOB_MINUTES}" + (f": {', '.join(over)}" if over else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
