"""Writes the results table of README.md and doc/datasheet.md from a finished sign-off run.

python3 doc/results.py [RUN_FOLDER]   (default build/signoff/meaflick)
"""
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

BLOCKS = ("results", "characteristics", "model", "technique")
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
              if extracted else "on the schematic netlists, the core without wire loads and drv, bias and buf with"
              " estimated wire loads")
    lines = [
        f"From `signoff run signoff/meaflick.toml` (signoff {report['version']}, verdict {report['verdict']}),"
        f" simulated {source}. model_bw and psd_mask compare the model with the transistors, ctrl_bench and ctrl_reset"
        " come from Icarus, and the flow rows from OpenROAD. Worst is the worst value over the corners and samples"
        " that the row covers.",
        "",
        *rows,
    ]
    goals = {name: value for name, value in report.get("figures", {}).items() if name.startswith("vpp_spread")}
    if goals:
        lines += ["", "| Goal | Limit | Value |", "|---|---|---|"]
        lines += [f"| {name} (greatest over least peak output) | at most 1.4125 (3 dB) | {value:.4g} |" for name, value in goals.items()]
    return "\n".join(lines)


CONFIG = Path("signoff/meaflick.toml")
CORNERS = ("tt", "ss_cold", "ff_hot")
PER_CODE = [
    ("Centre frequency", "fc_b{}", "GHz", "core"),
    ("-10 dB bandwidth", "bw_b{}", "MHz", "core"),
    ("Lower -10 dB edge", "flo_b{}", "GHz", "core"),
    ("Sidelobe suppression", "sls_b{}", "dB", "core"),
    ("Rise-to-fall ratio, 10 to 90%", "rf_b{}", "", "core"),
    ("Peak differential output", "vpp_b{}", "mVpp", "core"),
]
SINGLE = [
    ("Centre-frequency spread under 100 mVpp ripple", "ripple_fc", "%", "core"),
    ("Peak spread under 100 mVpp ripple", "ripple_vpp", "dB", "core"),
    ("Energy per pulse at 10 MHz", "energy", "pJ", "core"),
    ("Bias settling to 1% after EN or power-up", "startup", "us", "schematic (bias)"),
    ("Supply current with EN low", "sleep", "uA", "core"),
    ("Buffer reference IBUF", "ibuf", "uA", "schematic (bias)"),
    ("Open-loop gain A_OL", "a_ol", "", "core"),
    ("Fall with SW1 over fall with SW1 open", "sw1_share", "", "core"),
    ("Tail mirrors' Vds - Vdsat with B above 90%, VDD - 50 mV", "tail_margin", "mV", "core"),
    ("Tank common mode error at tail-on", "cm_settle", "mV", "core"),
    ("Model -10 dB bandwidth error", "model_bw", "%", "model against core"),
    ("10 MHz train line margin to -41.3 dBm/MHz", "psd_mask", "dB", "model"),
    ("10 MHz train line margin to -41.3 dBm/MHz", "psd_mask_tran", "dB", "core"),
    ("Controller slack, slow corner, 5% derate", "flow_slow", "ns", "routed layout"),
    ("Controller slack, fast corner, 5% derate", "flow_fast", "ns", "routed layout"),
]


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts) + (" (stretch)" if spec.get("stretch") else "")


def characteristics(run):
    specs = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    specs.update({row["name"]: row for row in tomllib.loads(CONFIG.read_text()).get("spec", [])})
    values = {}
    for entry in csv.DictReader((run / "spec" / "values.csv").open()):
        if entry["value"] != "":
            values.setdefault(entry["row"], []).append((entry["where"].split()[0], float(entry["value"])))

    def line(label, row, unit, source):
        found = values.get(row)
        if not found:
            sys.exit(f"{run}/spec/values.csv has no values for {row}")
        typical = [value for corner, value in found if corner == "tt"]
        numbers = [value for _, value in found]
        typ = f"{sum(typical) / len(typical):.4g}" if typical else "not run"
        corners = sorted({corner for corner, _ in found}, key=lambda name: CORNERS.index(name) if name in CORNERS else 9)
        return (f"| {label} | {row} | {min(numbers):.4g} | {typ} | {max(numbers):.4g} | {unit} |"
                f" {limit_text(specs[row])} | {', '.join(corners)} | {source} |")

    lines = [f"Minimum, typical (tt) and maximum over the corners and codes that each row covers, from the sign-off run"
             f" of the results below. Mismatch samples are left out here and shown with their rows under Results.", "",
             "| Parameter | Row | Min | Typ | Max | Unit | Limit | Corners | Source |", "|---|---|---|---|---|---|---|---|---|"]
    netlist = "extracted core" if (run / "cells" / "core" / "flat.spice").is_file() else "schematic"
    for label, pattern, unit, source in PER_CODE:
        for code in range(3):
            lines.append(line(f"{label}, code {code}", pattern.format(code), unit, source.replace("core", netlist)))
    for label, row, unit, source in SINGLE:
        lines.append(line(label, row, unit, source.replace("core", netlist)))
    return "\n".join(lines)


def model_figures(run, corner, code):
    for name in (f"{corner}_band_{code}", f"{corner}_band_{code}.0"):
        path = run / "spec" / "model" / name / "command.log"
        if path.is_file():
            return figures(path)
    sys.exit(f"{run}: no model run at {corner} code {code}")


def model(run):
    lines = ["## Model", "",
             "The model (model/) builds each burst from the start-up and decay equations of \"Energy-Efficient"
             " Low-Complexity CMOS Pulse Generator for Multiband UWB Impulse Radio\" (Section III). The envelope grows"
             " as exp(t (A_OL - 1) / (2 R_T C)) from the kick's swing, passes the tail to the top current at LVL with"
             " the comparator's fitted delay and the tail's fitted lag, moves toward the top current's limit at the"
             " fitted time constant until the recorded end, and decays as exp(-t / (2 R_D C)), on a carrier at"
             " 1 / (2 pi sqrt(L C)), through the buffer's fitted gain into the antenna. The model bench fits A_OL,"
             " R_T, R_D, C, the kick, the top current's limit and LVL's timing from block runs of the core at the"
             " same corner and code (each figure's source is in model_figures.csv), and compares its -10 dB bandwidth with"
             " one transistor burst of the whole transmitter in the same run. The figures are from the sign-off run"
             " of the results below. Pushing and peak against supply come from the block runs at two supplies, and"
             " the jitter is an estimate (see below).", "",
             "| Corner | Code | A_OL | R_T (ohm) | R_D (ohm) | C (pF) | Kick (mV) | Level (mV) | Kick over level | bw model (MHz) |"
             " bw transistors (MHz) | bw error (%) | Line margin, model (dB) | Line margin, transistors (dB) |"
             " Pushing (MHz/V) | Peak (dB/V) | Jitter estimate (fs) |",
             "|---" * 17 + "|"]
    keys = ["a_ol", "rt_ohm", "rd_ohm", "c_pf", "kick_mv", "level_mv", "kick_level", "bw_model_mhz", "bw_tran_mhz", "bw_err_pct",
            "psd_margin_db", "psd_tran_margin_db", "pushing_mhz_per_v", "peak_db_per_v", "jitter_fs_estimate"]
    for corner in CORNERS:
        for code in range(3):
            found = model_figures(run, corner, code)
            try:
                cells = [found[key] for key in keys]
            except KeyError as missing:
                sys.exit(f"{run}: the model at {corner} code {code} lacks {missing}")
            lines.append(f"| {corner} | {code} | " + " | ".join(f"{value:.0f}" if abs(value) >= 100 else f"{value:.3g}" for value in cells) + " |")
    return "\n".join(lines)


def margins(run):
    values = {}
    for entry in csv.DictReader((run / "spec" / "values.csv").open()):
        if re.fullmatch(r"fc_b[0-2]", entry["row"]):
            values[(entry["row"], entry["where"].split()[0])] = float(entry["value"])
    if not values:
        sys.exit(f"{run}/spec/values.csv has no fc rows")
    lines = ["The centre frequencies at each corner, with the least margin to a limit:", "",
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
             " the fall with SW1 held open, and the tail margin is the least of the two mirrors' Vds - Vdsat while B is"
             " above 90% of its swing at VDD - 50 mV. The level is the pulse bench's reference core's settled envelope"
             " over 1.2; env_gate and lvl_env are the tank's envelope when SW2 opens and when LVL rises over it.", "",
             "| Corner | Code | A_OL | Rise (ns) | Fall (ns) | Fall, SW1 open (ns) | Fall ratio | Tail margin (mV)"
             " | Tank (mVpp) | Output (mVpp) | Level (mV) | LVL (ns) | lvl_env | env_gate | lvl_end (ns) | cm_err (mV) |",
             "|---" * 16 + "|"]
    for corner in ("tt", "ss_cold", "ff_hot"):
        for code in range(3):
            core = figures(run / "spec" / "core_tb" / f"{corner}_band_{code}" / "post.log")
            pulse = figures(run / "spec" / "pulse" / f"{corner}_band_{code}" / "post.log")
            try:
                cells = [core["a_ol"], core["rise_ns"], core["fall_ns"], core["fall_open_ns"], core["fall_ratio"],
                         core["tail_margin_mv"], pulse["tank_vpp_mv"], pulse["vpp_mv"], pulse["level_mv"],
                         pulse.get("lvl_ns", float("nan")), pulse.get("lvl_env", float("nan")), pulse["env_gate"],
                         pulse["lvl_end_ns"], pulse["cm_err_mv"]]
            except KeyError as missing:
                sys.exit(f"{run}: {corner} code {code} lacks {missing}")
            lines.append(f"| {corner} | {code} | " + " | ".join(f"{value:.0f}" if abs(value) >= 100 else f"{value:.3g}" for value in cells) + " |")
    return lines


def crossings():
    text = CROSSINGS.read_text()
    summary = [line for line in text.splitlines() if "rows fail at one crossing" in line or "is met at every" in line]
    if len(summary) != 1:
        sys.exit(f"{CROSSINGS} has no summary line")
    return (f"Crossings (doc/crossings.md, `make crossings`, outside CI, run on the clamped core and not yet on this one):"
            f" {summary[0]}")


def train_spreads(run):
    phases, peaks = [], []
    for corner in CORNERS:
        for code in range(3):
            found = figures(run / "spec" / "train" / f"{corner}_band_{code}" / "post.log")
            try:
                phases.append(found["phase_spread_deg"])
                peaks.append(found["peak_spread_db"])
            except KeyError as missing:
                sys.exit(f"{run}: the train at {corner} code {code} lacks {missing}")
    return (f"Over the ones of the train bench (13 bursts at 10 MHz) the carrier phase at the peak spreads"
            f" {min(phases):.2g} to {max(phases):.2g} degrees and the peaks {min(peaks):.2g} to {max(peaks):.2g} dB"
            f" over the nine corners and codes (same run).")


def replace(path, block, text):
    start, end = f"<!-- {block}: written by doc/results.py -->", f"<!-- end of {block} -->"
    old = path.read_text()
    pattern = re.compile(re.escape(start) + ".*?" + re.escape(end), re.S)
    if not pattern.search(old):
        sys.exit(f"{path} has no {block} markers")
    path.write_text(pattern.sub(lambda _: f"{start}\n{text}\n{end}", old))


if __name__ == "__main__":
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/meaflick")
    results = table(run) + "\n\n" + train_spreads(run)
    replace(Path("README.md"), "results", results)
    replace(Path("doc/datasheet.md"), "results", results)
    replace(Path("doc/datasheet.md"), "characteristics", characteristics(run))
    replace(Path("doc/datasheet.md"), "model", model(run))
    replace(Path("doc/datasheet.md"), "technique", "\n".join([*margins(run), "", *technique(run), "", crossings()]))
