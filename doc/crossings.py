"""Writes doc/crossings.md from the runs that `make crossings` leaves in build/crossings.

python3 doc/crossings.py [RUN_FOLDER] [TARGET]   (default build/crossings doc/crossings.md)
"""
import csv
import re
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = Path("crossings/crossings.toml")

BENCH_LINE = re.compile(r"(?P<bench>\w+) (?P<corner>\w+)(?: \w+=\S+)*: (?P<text>.*)")
FIGURES = re.compile(r"\w+=\S+(?:, \w+=\S+)*")
ROW_LINE = re.compile(r"row (?P<row>\w+), (?P<status>met|missed|not measured)(?: on the (?P<netlist>\w+))?: (?P<text>.*)")
FOOTER = "Not a sign-off."


class RunError(Exception):
    pass


def read_log(path, benches, rows):
    if not path.is_file():
        raise RunError(f"{path} is missing, so that crossing was not run")
    outputs = {}
    statuses = {}
    footer = False
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        row = ROW_LINE.fullmatch(line)
        bench = BENCH_LINE.fullmatch(line)
        if row and row["row"] in rows:
            if row["row"] in statuses:
                raise RunError(f"{path}:{number}: row {row['row']} is reported twice")
            statuses[row["row"]] = row["status"]
        elif bench and bench["bench"] in benches:
            outputs[bench["bench"]] = bench["text"]
        elif line.startswith(FOOTER):
            footer = True
        else:
            raise RunError(f"{path}:{number}: cannot read {line!r}")
    if not footer:
        raise RunError(f"{path} has no closing line, so the run did not finish")
    for name in benches:
        if name not in outputs:
            raise RunError(f"{path} holds no line from the bench {name}")
    for name in rows:
        if name not in statuses:
            raise RunError(f"{path} holds no verdict on the row {name}")
    return outputs, statuses


def read_values(path):
    if not path.is_file():
        raise RunError(f"{path} is missing")
    with path.open(newline="") as stream:
        # a row with conditions is recorded under its crossing and its conditions (ss_hot band=0)
        return {(entry["row"], entry["where"].split()[0]): entry for entry in csv.DictReader(stream)}


def read_status(path, statuses):
    try:
        code = int(path.read_text())
    except (OSError, ValueError):
        raise RunError(f"{path} holds no exit status") from None
    failed = any(status != "met" for status in statuses.values())
    if code not in (0, 1) or (code == 1) != failed:
        raise RunError(f"signoff sim exited with {code}, which its row verdicts do not explain")


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def provenance(decks):
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--", "cells", str(CONFIG), *decks],
                             capture_output=True, text=True, check=True)
    paths = sorted(line[3:] for line in changed.stdout.splitlines())
    text = f"commit {head.stdout.strip()}"
    if paths:
        text += " with uncommitted changes in " + ", ".join(paths)
    return text


def build(runs):
    config = tomllib.loads(CONFIG.read_text())
    corners = config["corner"]
    benches = [bench["name"] for bench in config["bench"]]
    decks = [bench["deck"] for bench in config["bench"]]
    rows = {row["name"]: row for row in config["spec"]}
    version = (runs / "version").read_text().strip() if (runs / "version").is_file() else None
    if not version:
        raise RunError(f"{runs}/version is missing, so the signoff that ran is unknown")

    # verdicts and values at each crossing
    cells = {name: [] for name in rows}
    silent = {}
    netlists = set()
    for corner in corners:
        name = corner["name"]
        outputs, statuses = read_log(runs / f"{name}.log", benches, rows)
        read_status(runs / f"{name}.status", statuses)
        values = read_values(runs / name / "spec" / "values.csv")
        for bench, text in outputs.items():
            if not FIGURES.fullmatch(text):
                silent.setdefault((bench, text), []).append(name)
        for row, status in statuses.items():
            entry = values.get((row, name))
            if (entry is None) != (status == "not measured"):
                raise RunError(f"row {row} at {name} is {status}, which its values.csv does not bear out")
            if entry is None:
                cells[row].append(("no value (fails)", True))
                continue
            netlists.add(entry["netlist"])
            value = f"{float(entry['value']):.4g}"
            cells[row].append((value, False) if status == "met" else (f"{value} (missed)", True))

    # document
    missed = [name for name, row_cells in cells.items() if any(failed for _, failed in row_cells)]
    source = "schematic netlists" if netlists <= {"schematic"} else "netlists " + ", ".join(sorted(netlists))
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    if drawn:
        source = (f"{', '.join(drawn)} extracted from the drawn layout ({CONFIG} [[cell]]) and the other"
                  f" blocks' {source}")
        scope = "the extracted cells with the parasitics their [[cell]] entry names"
    else:
        scope = "never from an extracted layout"
    lines = [
        "# Crossings",
        "",
        "<!-- written by doc/crossings.py from `make crossings`; edit the generator, not this file -->",
        "",
        "Each block's shortest bench runs once at each crossing of process with temperature, supply and the"
        f" passives, outside CI. The figures come from the {source} (`signoff sim` of {CONFIG},"
        f" {version}, on {provenance(decks)}), {scope}. A row is judged by signoff at each"
        " crossing, and a bench that prints no figure fails its rows.",
        "",
        "| Crossing | Process | Supply (V) | Temperature (C) | Resistors | Capacitors |",
        "|---|---|---|---|---|---|",
    ]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g}"
                     f" | {corner.get('res', 'typical')} | {corner.get('cap', 'typical')} |")
    lines += [
        "",
        "| Figure | Row | Limit | Unit | " + " | ".join(corner["name"] for corner in corners) + " |",
        "|---" * (4 + len(corners)) + "|",
    ]
    for name, row in rows.items():
        lines.append(f"| {row['figure']} | {row.get('about', name)} | {limit_text(row)} | {row.get('unit', '')} | "
                     + " | ".join(text for text, _ in cells[name]) + " |")
    lines.append("")
    if missed:
        lines.append(f"{len(missed)} of {len(rows)} rows fail at one crossing or more: {', '.join(missed)}.")
    else:
        lines.append(f"Every one of the {len(rows)} rows is met at every crossing.")
    for (bench, text), where in silent.items():
        places = "every crossing" if len(where) == len(corners) else ", ".join(where)
        lines.append(f"The bench {bench} gave no figures at {places} ({text}).")
    return "\n".join(lines) + "\n", missed


def main():
    runs = Path(sys.argv[1] if len(sys.argv) > 1 else "build/crossings")
    target = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/crossings.md")
    try:
        text, missed = build(runs)
    except (RunError, KeyError, OSError, subprocess.CalledProcessError) as error:
        sys.exit(f"crossings: {error}; {target} was not written")
    target.write_text(text)
    print(f"wrote {target}")
    if missed:
        sys.exit(f"crossings: {len(missed)} rows fail at some crossing ({', '.join(missed)})")


if __name__ == "__main__":
    main()
