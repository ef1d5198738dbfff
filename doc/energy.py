"""Writes the energy breakdown of doc/datasheet.md from the energy bench (make energy).

python3 doc/energy.py RUN_LOG
"""
import re
import sys
import tomllib
from pathlib import Path

START = "<!-- energy: written by doc/energy.py -->"
END = "<!-- end of energy -->"
LINE = re.compile(r"^energy (?P<corner>\w+) band=0\.0: (?P<figures>.+)$")
FIGURE = re.compile(r"(\w+)=([-+0-9.eE]+)")
CORNERS = ("tt", "ss_cold", "ff_hot")
LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "meaflick.limits.toml"
BLOCKS = (("drv", "drv, with the switch gates it drives", 5), ("bias", "bias, buffer reference and ILVL", 5),
          ("core", "core: tail with its kick, pair, level", 14), ("buf", "buf", 27))


def read(log):
    found = {}
    for line in log.read_text().splitlines():
        match = LINE.match(line)
        if match:
            found[match["corner"]] = {name: float(value) for name, value in FIGURE.findall(match["figures"])}
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        sys.exit(f"{log}: no energy figures at {', '.join(missing)}")
    return found


def energy_limit(path=LIMITS):
    rows = [row for row in tomllib.loads(path.read_text()).get("spec", []) if row.get("name") == "energy"]
    if len(rows) != 1 or "max" not in rows[0]:
        sys.exit(f"{path}: no single energy row with a max")
    return rows[0]["max"]


def table(found, version, extracted, limit):
    core = "the core extracted from its drawn layout (capacitance only)" if extracted else "the core's schematic"
    verdict = "meets" if found["tt"]["epp_pj"] <= limit else "misses"
    lines = [f"From `make energy` ({version}): the energy bench, ten bursts on code 0 at 10 MHz with each block's"
             f" supply apart, {core} and the other blocks as schematics. The run is outside CI. The budget is the"
             f" plan's. The total at tt {verdict} the limit of {limit:g} pJ.", "",
             "| Block | Budget (pJ) | tt (pJ) | ss_cold (pJ) | ff_hot (pJ) |", "|---|---|---|---|---|"]
    for block, name, budget in BLOCKS:
        lines.append(f"| {name} | {budget} | " + " | ".join(f"{found[corner][f'epp_{block}_pj']:.1f}" for corner in CORNERS) + " |")
    lines.append(f"| total at the IP's supply pins | {limit:g} | " + " | ".join(f"{found[corner]['epp_pj']:.1f}" for corner in CORNERS) + " |")
    return "\n".join(lines)


def replace(path, text):
    old = path.read_text()
    pattern = re.compile(re.escape(START) + ".*?" + re.escape(END), re.S)
    if not pattern.search(old):
        sys.exit(f"{path} has no energy markers")
    path.write_text(pattern.sub(lambda _: f"{START}\n{text}\n{END}", old))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 doc/energy.py RUN_LOG")
    log = Path(sys.argv[1])
    if not log.is_file():
        sys.exit(f"{log} is missing")
    version_file = log.parent / "version"
    version = version_file.read_text().strip() if version_file.is_file() else "version not recorded"
    extracted = (log.parent / "run" / "cells" / "core" / "flat.spice").is_file()
    replace(Path("doc/datasheet.md"), table(read(log), version, extracted, energy_limit()))
