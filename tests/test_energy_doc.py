import importlib.util

from conftest import ROOT

spec = importlib.util.spec_from_file_location("energy_doc", ROOT / "doc" / "energy.py")
energy_doc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(energy_doc)


def figures(total_tt):
    blocks = {f"epp_{block}_pj": 1.0 for block, _, _ in energy_doc.BLOCKS}
    return {corner: {**blocks, "epp_pj": total_tt if corner == "tt" else 40.0} for corner in energy_doc.CORNERS}


def test_limit_sentence_follows_the_tt_total():
    assert "The total at tt meets the limit of 65 pJ." in energy_doc.table(figures(55.0), "v", False)
    assert "The total at tt misses the limit of 65 pJ." in energy_doc.table(figures(72.8), "v", False)
    assert "misses" in energy_doc.table(figures(65.1), "v", False)


def test_core_named_as_run():
    assert "the core's schematic" in energy_doc.table(figures(60.0), "v", False)
    assert "extracted" not in energy_doc.table(figures(60.0), "v", False)
    assert "the core extracted from its drawn layout" in energy_doc.table(figures(60.0), "v", True)


def test_totals_in_corner_order():
    text = energy_doc.table(figures(72.8), "v", False)
    assert "| total at the IP's supply pins | 65 | 72.8 | 40.0 | 40.0 |" in text
