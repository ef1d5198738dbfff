import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from flow.netlist import PORTS, SUPPLY, NetlistError, kit_pins

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "cells" / "ctrl.spice"


def kit_spice():
    return Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def generate(output, **environment):
    return subprocess.run([sys.executable, "flow/netlist.py", str(output)], cwd=ROOT,
                          env={**os.environ, **environment}, capture_output=True, text=True)


def instances():
    return [line.split() for line in COMMITTED.read_text().splitlines() if line.startswith("x")]


def test_yosys_is_installed():
    assert shutil.which("yosys"), "yosys is not on PATH, so cells/ctrl.spice cannot be rebuilt"


def test_rebuilt_netlist_equals_committed(tmp_path):
    first = generate(tmp_path / "first.spice")
    assert first.returncode == 0, first.stderr
    second = generate(tmp_path / "second.spice")
    assert second.returncode == 0, second.stderr
    assert (tmp_path / "first.spice").read_text() == (tmp_path / "second.spice").read_text()
    assert (tmp_path / "first.spice").read_text() == COMMITTED.read_text()


def test_header_names_source_and_ports():
    lines = COMMITTED.read_text().splitlines()
    assert "generated" in lines[0] and "rtl/ctrl.sv" in lines[0] and "flow/netlist.py" in lines[0]
    assert "do not edit" in lines[1]
    assert f".subckt ctrl {' '.join(PORTS)}" in lines
    assert lines[-1] == ".ends ctrl"


def test_instances_match_kit_subcircuits():
    pins = kit_pins(kit_spice())
    cells = instances()
    assert len(cells) > 40
    for words in cells:
        name, nodes, cell = words[0], words[1:-1], words[-1]
        assert cell.startswith("sky130_fd_sc_hd__") and cell in pins, f"{name}: {cell} is not a kit cell"
        assert len(nodes) == len(pins[cell]), f"{name}: {len(nodes)} nodes for {len(pins[cell])} pins"
        for pin, node in zip(pins[cell], nodes):
            if pin in SUPPLY:
                assert node == SUPPLY[pin], f"{name}/{pin} on {node}"


def test_every_port_is_used():
    used = {node for words in instances() for node in words[1:-1]}
    assert set(PORTS) <= used


def test_constant_comes_from_tie_cell():
    ties = [words for words in instances() if words[-1] == "sky130_fd_sc_hd__conb_1"]
    assert len(ties) == 1
    hi = ties[0][1:-1][kit_pins(kit_spice())["sky130_fd_sc_hd__conb_1"].index("HI")]
    readers = [words for words in instances() if words is not ties[0] and hi in words[1:-1]]
    assert readers, "the tie cell drives nothing"


def test_kit_pin_order_is_read_across_continuation_lines(tmp_path):
    spice = tmp_path / "cells.spice"
    spice.write_text(".subckt sky130_fd_sc_hd__buf_2 A VGND\n+ VNB VPB VPWR X\nX0 X A VGND VNB n w=1 l=1\n.ends\n")
    assert kit_pins(spice) == {"sky130_fd_sc_hd__buf_2": ["A", "VGND", "VNB", "VPB", "VPWR", "X"]}


def test_garbled_kit_spice_fails(tmp_path):
    spice = tmp_path / "cells.spice"
    spice.write_text("* no subcircuit here\nX0 a b c d n w=1 l=1\n")
    with pytest.raises(NetlistError, match="no subcircuit"):
        kit_pins(spice)


def test_missing_kit_fails(tmp_path):
    run = generate(tmp_path / "ctrl.spice", PDK_ROOT=str(tmp_path / "nokit"))
    assert run.returncode != 0
    assert "is missing" in run.stderr
    assert not (tmp_path / "ctrl.spice").exists()
