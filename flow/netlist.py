import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = "rtl/ctrl.sv"
TOP = "ctrl"
PORTS = "CLK RST_N EN_REQ BAND_REQ1 BAND_REQ0 EN BAND1 BAND0 READY BAND_ERR VDD VSS".split()
SUPPLY = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CONSTANT = {"0": "VSS", "1": "VDD"}


class NetlistError(Exception):
    pass


def kit_paths():
    if "PDK_ROOT" not in os.environ:
        raise NetlistError("PDK_ROOT is not set")
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd"
    liberty = library / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    cells = library / "spice/sky130_fd_sc_hd.spice"
    for path in (liberty, cells):
        if not path.is_file():
            raise NetlistError(f"{path} is missing")
    return liberty, cells


def kit_pins(path):
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    pins = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    if not pins:
        raise NetlistError(f"{path} holds no subcircuit")
    return pins


def synthesise(liberty, folder):
    yosys = shutil.which("yosys")
    if yosys is None:
        raise NetlistError("yosys is not on PATH")
    result = Path(folder) / f"{TOP}.json"
    script = "; ".join([
        f"read_liberty -lib {liberty}",
        f"read_slang {SOURCE} --top {TOP}",
        f"hierarchy -check -top {TOP}",
        f"synth -top {TOP} -flatten",
        f"dfflibmap -liberty {liberty} -dont_use *lpflow*",
        f"abc -liberty {liberty} -dont_use *probe* -dont_use *lpflow*",
        "hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO",
        "opt_clean -purge",
        "check -assert",
        f"write_json {result}",
    ])
    log = Path(folder) / "yosys.log"
    run = subprocess.run([yosys, "-q", "-l", str(log), "-p", script], cwd=ROOT,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if run.returncode != 0:
        raise NetlistError(f"yosys failed:\n{log.read_text() if log.exists() else run.stdout}")
    return json.loads(result.read_text())["modules"]


def bit_names(name, entry):
    bits = entry["bits"]
    if len(bits) == 1:
        return [(name, bits[0])]
    if entry.get("upto"):
        raise NetlistError(f"{name} is declared ascending, so its pins would come out reversed")
    offset = entry.get("offset", 0)
    return [(f"{name}{offset + index}", bit) for index, bit in enumerate(bits)]


def net_names(module):
    # ports first, then the first readable name, else n<bit>
    names = {}
    for port, entry in module["ports"].items():
        for name, bit in bit_names(port, entry):
            if bit in names:
                raise NetlistError(f"{name} and {names[bit]} are one net, which a subcircuit cannot show")
            if not isinstance(bit, int):
                raise NetlistError(f"port {name} is tied to a constant")
            names[bit] = name

    taken = {name.lower() for name in names.values()}
    for net in sorted(module["netnames"]):
        entry = module["netnames"][net]
        if entry["hide_name"] or entry.get("upto"):
            continue
        for name, bit in bit_names(net, entry):
            if not isinstance(bit, int) or bit in names or not re.fullmatch(r"[a-z][a-z0-9_]*", name):
                continue
            if name.lower() in taken:
                continue
            names[bit] = name
            taken.add(name.lower())
    return names


def instances(module, library, pins):
    names = net_names(module)
    driven = {bit for entry in module["ports"].values() if entry["direction"] == "input" for bit in entry["bits"]}
    read = {}
    lines = []

    for number, cell in enumerate(sorted(module["cells"]), start=1):
        entry = module["cells"][cell]
        kind = entry["type"]
        if not kind.startswith("sky130_fd_sc_hd__") or kind not in pins:
            raise NetlistError(f"{cell} is a {kind}, which the kit's SPICE lacks")
        directions = {pin: port["direction"] for pin, port in library[kind]["ports"].items()}
        signal = [pin for pin in pins[kind] if pin not in SUPPLY]
        if set(signal) != set(directions):
            raise NetlistError(f"{kind}: kit pins {signal} against Liberty pins {sorted(directions)}")

        instance = f"x{number}"
        nodes = []
        for pin in pins[kind]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
                continue
            bits = entry["connections"].get(pin, [])
            output = directions[pin] == "output"
            if not bits and output:
                nodes.append(f"{instance}_{pin.lower()}")
                continue
            if len(bits) != 1:
                raise NetlistError(f"{cell}/{pin} is unconnected")
            bit = bits[0]
            if isinstance(bit, str):
                if bit not in CONSTANT or output:
                    raise NetlistError(f"{cell}/{pin} is tied to '{bit}'")
                nodes.append(CONSTANT[bit])
                continue
            names.setdefault(bit, f"n{bit}")
            nodes.append(names[bit])
            if output:
                if bit in driven:
                    raise NetlistError(f"net {names[bit]} has two drivers")
                driven.add(bit)
            else:
                read.setdefault(bit, f"{cell}/{pin}")
        lines.append(" ".join([instance, *nodes, kind]))

    outputs = [bit for entry in module["ports"].values() if entry["direction"] == "output" for bit in entry["bits"]]
    for bit in outputs:
        if bit not in driven:
            raise NetlistError(f"output {names[bit]} has no driver")
    for bit, reader in read.items():
        if bit not in driven:
            raise NetlistError(f"net {names[bit]} into {reader} has no driver")
    return lines


def write(path):
    liberty, cells = kit_paths()
    pins = kit_pins(cells)
    with tempfile.TemporaryDirectory() as folder:
        modules = synthesise(liberty, folder)
    module = modules[TOP]

    found = [name for port, entry in module["ports"].items() for name, bit in bit_names(port, entry)]
    if sorted(found) != sorted(PORTS[:-2]):
        raise NetlistError(f"{SOURCE} has ports {found}, not {PORTS[:-2]}")

    body = instances(module, modules, pins)
    text = "\n".join([
        f"* generated by 'python3 flow/netlist.py' from {SOURCE} with Yosys onto sky130_fd_sc_hd (tt Liberty)",
        "* do not edit: rerun the command instead",
        "",
        f".subckt {TOP} {' '.join(PORTS)}",
        *body,
        f".ends {TOP}",
        "",
    ])
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
    return len(body)


if __name__ == "__main__":
    if len(sys.argv) > 2:
        sys.exit("usage: netlist.py [OUTPUT]")
    output = sys.argv[1] if len(sys.argv) == 2 else "cells/ctrl.spice"
    try:
        count = write(output)
    except NetlistError as error:
        sys.exit(f"netlist.py: {error}")
    print(f"{output}: {count} cells")
