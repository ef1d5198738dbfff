"""Writes the results table of README.md and doc/datasheet.md from a finished sign-off run.

python3 doc/results.py [RUN_FOLDER]   (default build/signoff/meaflick)
"""
import json
import re
import sys
from pathlib import Path

START = "<!-- results: written by doc/results.py -->"
END = "<!-- end of results -->"


def table(run):
    report = json.loads((run / "report.json").read_text())
    rows = (run / "spec" / "table.md").read_text().strip().split("\n")
    if len(rows) < 3 or not rows[0].startswith("| Row |"):
        sys.exit(f"{run}/spec/table.md is not a results table")
    lines = [
        f"From `signoff run signoff/meaflick.toml` (signoff {report['version']}, verdict {report['verdict']}),"
        " simulated on the schematic netlists with estimated wire loads; no figure here comes from an extracted layout"
        " or from the model. Worst is the worst value over the corners and samples that the row covers.",
        "",
        *rows,
    ]
    goals = {name: value for name, value in report.get("figures", {}).items() if name.startswith("vpp_spread")}
    if goals:
        lines += ["", "| Goal | Limit | Value |", "|---|---|---|"]
        lines += [f"| {name} (greatest over least peak output) | at most 1.4125 (3 dB) | {value:.4g} |" for name, value in goals.items()]
    return "\n".join(lines)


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
