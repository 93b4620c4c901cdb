"""Figures of the crossings runs"""

import argparse
import dataclasses
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "crossings" / "lahsh.toml"
FIGURE = re.compile(r"^([a-z0-9_]+) += +([-+0-9.eE]+|nan|inf)\s*$", re.I)
ROW = re.compile(r"^row (\w[\w.+-]*), (met|missed|measured|not measured)( on the schematic)?: (.*)$")
LIMIT = re.compile(r"\((at (?:least|most) [^)]*|no limit)\)")


@dataclasses.dataclass
class Run:
    """Outcome of one bench at one crossing"""

    corner: str
    bench: str
    figures: dict = dataclasses.field(default_factory=dict)
    rows: dict = dataclasses.field(default_factory=dict)
    failures: list = dataclasses.field(default_factory=list)
    netlist: str = "schematic"


def rows_of(config=CONFIG):
    """Every [[spec]] row of a configuration and its includes, by name."""
    config = pathlib.Path(config)
    data = tomllib.loads(config.read_text())
    found = {}
    if "include" in data:
        found.update(rows_of(ROOT / data["include"]))
    for entry in data.get("spec", []):
        found[entry["name"]] = entry
    return found


def number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def read_signoff(run, text, code):
    """Figures and row verdicts from the output of signoff sim."""
    label = f"{run.bench} {run.corner}: "
    lines = [line for line in text.splitlines() if line.startswith(label)]
    if not lines:
        run.failures.append("signoff printed no figures for this bench and corner")
    for line in lines:
        body = line[len(label):]
        if "failed" in body or "no line" in body:
            run.failures.append(body)
            continue
        for word in body.split(", "):
            name, _, value = word.partition("=")
            if number(value) is None:
                run.failures.append(f"{name} has no value ({value or 'empty'})")
            else:
                run.figures[name] = number(value)
    for line in text.splitlines():
        if line.startswith("Not a sign-off.") and "Schematic of" not in line:
            run.netlist = "extracted"
        found = ROW.match(line)
        if found:
            limit = LIMIT.search(found.group(4))
            run.rows[found.group(1)] = (found.group(2) + (found.group(3) or ""), limit.group(1) if limit else "")
    if code != 0 and not run.failures and not any(status.startswith("missed") for status, _ in run.rows.values()):
        run.failures.append(f"signoff sim exited with {code}")


def read_unit(run, text, code):
    """Figures printed by make unit_one, and its failure lines."""
    for line in text.splitlines():
        found = FIGURE.match(line.strip())
        if found:
            value = number(found.group(2))
            if value is None:
                run.failures.append(f"{found.group(1)} = {found.group(2)}")
            else:
                run.figures[found.group(1)] = value
        elif line.startswith("unit:") and not line.startswith("unit: running"):
            run.failures.append(line[len("unit: "):])
    if code != 0 and not run.failures:
        run.failures.append(f"make unit_one exited with {code}")
    if not run.figures and not run.failures:
        run.failures.append("no figure was printed")


def read(build, corner, bench):
    """One run's outcome from its log and exit code; a missing file is a failure."""
    run = Run(corner, bench)
    folder = pathlib.Path(build) / corner
    log, code_file = folder / f"{bench}.log", folder / f"{bench}.rc"
    if not code_file.is_file() or not log.is_file():
        run.failures.append("not run")
        return run
    code_text = code_file.read_text().strip()
    if not code_text.lstrip("-").isdigit():
        run.failures.append(f"exit code unreadable ({code_text or 'empty'})")
        code = 1
    else:
        code = int(code_text)
    text = log.read_text(errors="replace")
    if bench.startswith("unit_"):
        read_unit(run, text, code)
    else:
        read_signoff(run, text, code)
    return run


def lines_of(run, rows):
    """Table lines (figure, value, limit, status) for one run."""
    found = []
    for name, value in run.figures.items():
        matched = [row for row in rows.values() if row.get("figure") == f"{run.bench}.{name}"]
        for row in matched:
            status, limit = run.rows.get(row["name"], ("not judged", ""))
            if row.get("stretch"):
                status += " (stretch)"
            found.append((name, f"{value:.5g}", f"{row['name']}: {limit}" if limit else row["name"], status))
        if not matched:
            found.append((name, f"{value:.5g}", "", f"measured on the {run.netlist}"))
    for failure in run.failures:
        found.append(("", "", "", f"FAILED: {failure}"))
    return found


def bad(status):
    """A failed run, a missed binding row or a row that signoff did not judge; a stretch row gates nothing"""
    if status.startswith("FAILED"):
        return True
    return status.startswith(("missed", "not judged", "not measured")) and not status.endswith("(stretch)")


def show(arguments):
    run = read(arguments.build, arguments.corner, arguments.bench)
    for figure, value, limit, status in lines_of(run, rows_of()):
        if figure:
            print(f"crossings: {run.corner} {run.bench}: {figure} = {value}" + f" [{limit}, {status}]" * bool(limit))
        else:
            print(f"crossings: {run.corner} {run.bench}: {status}")
    return 0


def summary(arguments):
    rows = rows_of()
    benches = arguments.signoff.split() + [f"unit_{name}" for name in arguments.unit.split()]
    corners = arguments.corners.split()
    if not corners or not benches:
        print("crossings: no corner or no bench to report", file=sys.stderr)
        return 1
    table = []
    for corner in corners:
        for bench in benches:
            run = read(arguments.build, corner, bench)
            table += [(corner, bench, *line) for line in lines_of(run, rows)]
    headings = ("Crossing", "Bench", "Figure", "Value", "Row limit", "Status")
    print("\n| " + " | ".join(headings) + " |")
    print("|" + "---|" * len(headings))
    for line in table:
        print("| " + " | ".join(line) + " |")
    failed = [line for line in table if bad(line[5])]
    print(f"\ncrossings: {len(table)} lines, {len(failed)} failed or missed")
    for line in failed:
        print(f"crossings: {line[0]} {line[1]} {line[2] or ''} {line[5]}".replace("  ", " "))
    return 1 if failed else 0


def main(argv):
    parser = argparse.ArgumentParser(description="figures of the crossings runs")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("show", help="one run's figures")
    one.add_argument("build")
    one.add_argument("corner")
    one.add_argument("bench")
    every = commands.add_parser("summary", help="the table of every run")
    every.add_argument("build")
    every.add_argument("--corners", required=True)
    every.add_argument("--signoff", default="")
    every.add_argument("--unit", default="")
    arguments = parser.parse_args(argv[1:])
    return show(arguments) if arguments.command == "show" else summary(arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
