import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("crossings_doc", ROOT / "doc" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

BENCHES = ["drv_tb", "core_tb"]
ROWS = ["drv_errors", "core_fc", "ibuf"]


def test_log_gives_each_row_its_verdict(cases):
    outputs, statuses = crossings.read_log(cases / "crossings_good.log", BENCHES, ROWS)
    assert statuses == {"drv_errors": "met", "core_fc": "not measured", "ibuf": "missed"}
    assert outputs["drv_tb"] == "t_data_go_ps=453, errors=0"
    assert crossings.FIGURES.fullmatch(outputs["drv_tb"])
    assert not crossings.FIGURES.fullmatch(outputs["core_tb"])


@pytest.mark.parametrize("name, message", [
    ("crossings_garbled.log", "cannot read"),
    ("crossings_no_row.log", "no verdict on the row ibuf"),
    ("crossings_no_bench.log", "no line from the bench core_tb"),
    ("crossings_cut.log", "did not finish"),
    ("crossings_absent.log", "not run"),
])
def test_bad_log_fails(cases, name, message):
    with pytest.raises(crossings.RunError, match=message):
        crossings.read_log(cases / name, BENCHES, ROWS)


@pytest.mark.parametrize("code, statuses", [
    ("0", {"ibuf": "missed"}),
    ("1", {"ibuf": "met"}),
    ("2", {"ibuf": "missed"}),
    ("", {"ibuf": "met"}),
])
def test_exit_status_must_match_the_verdicts(tmp_path, code, statuses):
    (tmp_path / "status").write_text(code)
    with pytest.raises(crossings.RunError):
        crossings.read_status(tmp_path / "status", statuses)


def test_exit_status_that_matches_passes(tmp_path):
    (tmp_path / "status").write_text("1\n")
    crossings.read_status(tmp_path / "status", {"ibuf": "missed", "drv_errors": "met"})
    (tmp_path / "status").write_text("0\n")
    crossings.read_status(tmp_path / "status", {"drv_errors": "met"})
