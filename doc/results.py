"""Writes the results table of README.md and doc/datasheet.md from a finished sign-off run.

python3 doc/results.py [RUN_FOLDER]   (default build/signoff/meaflick)
"""
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

START = "<!-- results: written by doc/results.py -->"
END = "<!-- end of results -->"
CROSSINGS = Path("doc/crossings.md")
LIMITS = Path("signoff/meaflick.limits.toml")


def table(run):
    report = json.loads((run / "report.json").read_text())
    rows = (run / "spec" / "table.md").read_text().strip().split("\n")
    if len(rows) < 3 or not rows[0].startswith("| Row |"):
        sys.exit(f"{run}/spec/table.md is not a results table")
    extracted = (run / "cells" / "core" / "flat.spice").is_file()
    source = ("with the core extracted from its drawn layout (capacitance only) and drv, bias and buf as schematics"
              " with estimated wire loads, so signoff calls every row's netlist a schematic"
              if extracted else "on the schematic netlists with estimated wire loads")
    lines = [
        f"From `signoff run signoff/meaflick.toml` (signoff {report['version']}, verdict {report['verdict']}),"
        f" simulated {source}; no figure here comes from the model. Worst is the worst value over the corners and"
        " samples that the row covers.",
        "",
        *rows,
    ]
    goals = {name: value for name, value in report.get("figures", {}).items() if name.startswith("vpp_spread")}
    if goals:
        lines += ["", "| Goal | Limit | Value |", "|---|---|---|"]
        lines += [f"| {name} (greatest over least peak output) | at most 1.4125 (3 dB) | {value:.4g} |" for name, value in goals.items()]
    lines += ["", *margins(run), "", *technique(run), "", crossings()]
    return "\n".join(lines)


def margins(run):
    values = {}
    for entry in csv.DictReader((run / "spec" / "values.csv").open()):
        if re.fullmatch(r"fc_b[0-2]", entry["row"]):
            values[(entry["row"], entry["where"].split()[0])] = float(entry["value"])
    if not values:
        sys.exit(f"{run}/spec/values.csv has no fc rows")
    lines = ["The extracted core's centre frequencies at each corner, with the least margin to a limit:", "",
             "| Centre frequency | Limits (GHz) | tt (GHz) | ss_cold (GHz) | ff_hot (GHz) | Least margin |",
             "|---|---|---|---|---|---|"]
    limits = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    for code in range(3):
        low, high = limits[f"fc_b{code}"]["min"], limits[f"fc_b{code}"]["max"]
        centre = round((low + high) / 2, 3)
        found = [values.get((f"fc_b{code}", corner)) for corner in ("tt", "ss_cold", "ff_hot")]
        if None in found:
            sys.exit(f"{run}/spec/values.csv lacks fc_b{code} at a corner")
        margin = min(min(value - low, high - value) / centre * 100 for value in found)
        lines.append(f"| code {code} | {low:.2f} to {high:.2f} | " + " | ".join(f"{value:.3f}" for value in found)
                     + f" | {margin:.1f}% of {centre:g} GHz |")
    return lines


def figures(path):
    if not path.is_file():
        sys.exit(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            found[match[1]] = float(match[2])
    return found


def technique(run):
    lines = ["The technique at each corner, from core_tb (the core with its bias and drivers) and the pulse bench in the"
             " same run. A_OL is fitted from the envelope's growth, the fall ratio is the 90 to 10% fall with SW1 over"
             " the fall with SW1 held open, and the tail margin is the mirror's Vds - Vdsat in the burst.", "",
             "| Corner | Code | A_OL | Rise (ns) | Fall (ns) | Fall, SW1 open (ns) | Fall ratio | Tail margin (mV)"
             " | Tank (mVpp) | Output (mVpp) | env_gate | cm_err (mV) |",
             "|---" * 12 + "|"]
    for corner in ("tt", "ss_cold", "ff_hot"):
        for code in range(3):
            core = figures(run / "spec" / "core_tb" / f"{corner}_band_{code}" / "post.log")
            pulse = figures(run / "spec" / "pulse" / f"{corner}_band_{code}" / "post.log")
            try:
                cells = [core["a_ol"], core["rise_ns"], core["fall_ns"], core["fall_open_ns"], core["fall_ratio"],
                         core["tail_margin_mv"], pulse["tank_vpp_mv"], pulse["vpp_mv"], pulse["env_gate"],
                         pulse["cm_err_mv"]]
            except KeyError as missing:
                sys.exit(f"{run}: {corner} code {code} lacks {missing}")
            lines.append(f"| {corner} | {code} | " + " | ".join(f"{value:.0f}" if abs(value) >= 100 else f"{value:.3g}" for value in cells) + " |")
    return lines


def crossings():
    text = CROSSINGS.read_text()
    summary = [line for line in text.splitlines() if "rows fail at one crossing" in line or "is met at every" in line]
    if len(summary) != 1:
        sys.exit(f"{CROSSINGS} has no summary line")
    return (f"Crossings (doc/crossings.md, `make crossings`, outside CI): {summary[0]}")


def replace(path, text):
    old = path.read_text()
    pattern = re.compile(re.escape(START) + ".*?" + re.escape(END), re.S)
    if not pattern.search(old):
        sys.exit(f"{path} has no results markers")
    path.write_text(pattern.sub(lambda _: f"{START}\n{text}\n{END}", old))


if __name__ == "__main__":
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/meaflick")
    text = table(run)
    for name in ("README.md", "doc/datasheet.md"):
        replace(Path(name), text)
