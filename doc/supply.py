"""Writes doc/supply.md from the pulse bench swept over the supply (make supply).

python3 doc/supply.py RUN_FOLDER TARGET
"""
import math
import re
import sys
from pathlib import Path

import numpy as np

LINE = re.compile(r"^pulse tt band=(?P<band>[0-9.]+) vdd=(?P<vdd>[0-9.]+): (?P<figures>.+)$")
FIGURE = re.compile(r"(\w+)=([-+0-9.eE]+)")
SUPPLIES = (1.62, 1.71, 1.8, 1.89, 1.98)
CODES = (0, 1, 2)


def read(folder):
    log = folder / "run.log"
    if not log.is_file():
        sys.exit(f"{log} is missing")
    status = (folder / "status").read_text().strip()
    points = {}
    for line in log.read_text().splitlines():
        found = LINE.match(line)
        if not found:
            continue
        figures = {name: float(value) for name, value in FIGURE.findall(found["figures"])}
        points[(int(float(found["band"])), float(found["vdd"]))] = figures
    missing = [(code, vdd) for code in CODES for vdd in SUPPLIES if (code, vdd) not in points]
    if missing:
        sys.exit(f"{log}: no figures for {missing} (signoff sim exit {status})")
    return points


def slope(points, code, name, transform=lambda value: value):
    supplies = np.array(SUPPLIES)
    values = np.array([transform(points[(code, vdd)][name]) for vdd in SUPPLIES])
    return float(np.polyfit(supplies, values, 1)[0])


def write(points, target, version):
    lines = [
        "# Supply sweep",
        "",
        f"Written by doc/supply.py from `make supply` ({version}): the pulse bench at tt on each code, with the"
        " supply at five points from 1.62 to 1.98 V, the core extracted from its drawn layout (capacitance only) and"
        " drv, bias and buf as schematics. The run is outside CI. Pushing is the slope of a straight-line fit over the"
        " five points.",
        "",
        "| Code | VDD (V) | fc (GHz) | bw (MHz) | Peak (mVpp) | Sidelobes (dB) | rise_fall |",
        "|---|---|---|---|---|---|---|",
    ]
    for code in CODES:
        for vdd in SUPPLIES:
            figures = points[(code, vdd)]
            lines.append(f"| {code} | {vdd:.2f} | {figures['fc_ghz']:.4f} | {figures['bw_mhz']:.0f} |"
                         f" {figures['vpp_mv']:.0f} | {figures['sls_db']:.1f} | {figures['rise_fall']:.2f} |")
    lines += ["", "| Code | fc pushing (MHz/V) | Peak against supply (dB/V) |", "|---|---|---|"]
    for code in CODES:
        pushing = slope(points, code, "fc_ghz") * 1e3
        peak = slope(points, code, "vpp_mv", lambda value: 20 * math.log10(value))
        lines.append(f"| {code} | {pushing:.0f} | {peak:.2f} |")
    Path(target).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 doc/supply.py RUN_FOLDER TARGET")
    folder = Path(sys.argv[1])
    version_file = folder / "version"
    version = version_file.read_text().strip() if version_file.is_file() else "version not recorded"
    write(read(folder), sys.argv[2], version)
