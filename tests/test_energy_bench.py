"""The energy bench wires the four blocks apart, so it must wire them as cells/meaflick.spice does."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def element_lines(lines):
    found = set()
    for line in lines:
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        if words[0][0].lower() in "xc":
            found.add(tuple(words))
    return found


def normalise(words, supplies):
    nodes = [w.lower() for w in words[1:]]
    nodes = ["0" if n == "vss" else n for n in nodes]
    nodes = ["vdd" if n in supplies else n for n in nodes]
    return (words[0].lower(),) + tuple(nodes)


def product_top():
    lines = (ROOT / "cells" / "meaflick.spice").read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt meaflick "))
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    return {normalise(words, {"vdd"}) for words in element_lines(lines[start + 1:end])}


def energy_blocks():
    lines = (ROOT / "benches" / "energy.sp").read_text().splitlines()
    supplies = {"vdd_drv", "vdd_bias", "vdd_core", "vdd_buf", "vdd"}
    wanted = {"xdrv", "xbias", "xcore", "xbuf"}
    return {normalise(words, supplies) for words in element_lines(lines)
            if words[0].lower() in wanted or words[0].lower().startswith("cw_")}


def test_energy_bench_wires_the_blocks_as_the_top_level():
    assert energy_blocks() == product_top()


def test_energy_bench_gives_each_block_its_own_ammeter():
    text = (ROOT / "benches" / "energy.sp").read_text().lower()
    for block in ("drv", "bias", "core", "buf"):
        assert f"vm_{block} vdd vdd_{block} 0" in text
