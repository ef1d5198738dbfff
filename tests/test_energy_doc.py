import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("energy_doc", ROOT / "doc" / "energy.py")
energy_doc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(energy_doc)
LIMIT = energy_doc.energy_limit()


def figures(total_tt):
    blocks = {f"epp_{block}_pj": 1.0 for block, _, _ in energy_doc.BLOCKS}
    return {corner: {**blocks, "epp_pj": total_tt if corner == "tt" else 40.0} for corner in energy_doc.CORNERS}


def test_limit_sentence_follows_the_tt_total():
    assert "The total at tt meets the limit of 65 pJ." in energy_doc.table(figures(55.0), "v", False, LIMIT)
    assert "The total at tt misses the limit of 65 pJ." in energy_doc.table(figures(72.8), "v", False, LIMIT)
    assert "misses" in energy_doc.table(figures(65.1), "v", False, LIMIT)


def test_core_named_as_run():
    assert "the core's schematic" in energy_doc.table(figures(60.0), "v", False, LIMIT)
    assert "extracted" not in energy_doc.table(figures(60.0), "v", False, LIMIT)
    assert "the core extracted from its drawn layout" in energy_doc.table(figures(60.0), "v", True, LIMIT)


def test_totals_in_corner_order():
    text = energy_doc.table(figures(72.8), "v", False, LIMIT)
    assert "| total at the IP's supply pins | 65 | 72.8 | 40.0 | 40.0 |" in text


def test_limit_from_the_locked_copy():
    assert LIMIT == 65


@pytest.mark.parametrize("name", ["limits_no_energy.toml", "limits_energy_no_max.toml"])
def test_limits_without_the_energy_bound_fail(cases, name):
    with pytest.raises(SystemExit, match="no single energy row"):
        energy_doc.energy_limit(cases / name)
