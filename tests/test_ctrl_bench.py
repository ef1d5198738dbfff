import os
import shutil
import subprocess

from conftest import ROOT


def run_bench(tree, out, path=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(out))
    if path is not None:
        environment["PATH"] = path
    return subprocess.run(["bash", "rtl/bench.sh"], cwd=tree, env=environment,
                          capture_output=True, text=True, timeout=300)


def copy_tree(tmp_path):
    tree = tmp_path / "tree"
    shutil.copytree(ROOT / "rtl", tree / "rtl")
    return tree


def figures(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["failures", "reset_x"]
    return [int(line.split(" = ")[1]) for line in lines]


def test_clean_controller_passes(tmp_path):
    assert figures(run_bench(ROOT, tmp_path / "run")) == [0, 0]


def test_ready_with_band_is_caught(tmp_path):
    tree = copy_tree(tmp_path)
    patch = (ROOT / "tests" / "faults" / "ready_with_band.patch").read_text()
    subprocess.run(["patch", "-p1"], cwd=tree, input=patch, text=True, check=True, capture_output=True)
    failures, reset_x = figures(run_bench(tree, tmp_path / "run"))
    assert failures > 0
    assert reset_x == 0


def test_register_without_reset_is_caught(tmp_path):
    tree = copy_tree(tmp_path)
    ctrl = tree / "rtl" / "ctrl.sv"
    text = ctrl.read_text()
    assert "      count_q    <= 7'd0;\n" in text
    ctrl.write_text(text.replace("      count_q    <= 7'd0;\n", "", 1))
    _, reset_x = figures(run_bench(tree, tmp_path / "run"))
    assert reset_x > 0


def test_garbled_controller_fails(tmp_path):
    tree = copy_tree(tmp_path)
    ctrl = tree / "rtl" / "ctrl.sv"
    text = ctrl.read_text()
    ctrl.write_text(text[: len(text) // 2])
    result = run_bench(tree, tmp_path / "run")
    assert result.returncode != 0
    assert "failures =" not in result.stdout
    assert "did not compile" in result.stderr


def test_missing_figure_line_fails(tmp_path):
    tree = copy_tree(tmp_path)
    bench = tree / "rtl" / "tb" / "ctrl_tb.sv"
    text = bench.read_text()
    assert '$display("failures = %0d", failures);' in text
    bench.write_text(text.replace('$display("failures = %0d", failures);', "", 1))
    result = run_bench(tree, tmp_path / "run")
    assert result.returncode != 0
    assert "failures =" not in result.stdout
    assert "one expected" in result.stderr


def test_bench_ending_early_fails(tmp_path):
    tree = copy_tree(tmp_path)
    bench = tree / "rtl" / "tb" / "ctrl_tb.sv"
    text = bench.read_text()
    assert "MAX_CLOCKS = 150000;" in text
    bench.write_text(text.replace("MAX_CLOCKS = 150000;", "MAX_CLOCKS = 1000;", 1))
    result = run_bench(tree, tmp_path / "run")
    assert result.returncode != 0
    assert "failures =" not in result.stdout
    assert "ended early" in result.stderr


def test_missing_simulator_fails(tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    for tool in ["bash", "mkdir", "cat", "tail", "grep"]:
        (tools / tool).symlink_to(shutil.which(tool))
    result = run_bench(ROOT, tmp_path / "run", path=str(tools))
    assert result.returncode != 0
    assert "iverilog not found" in result.stderr
