import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def copy_of_logic(tmp_path):
    """The RTL and both Icarus benches in a folder of their own."""
    for folder in ("rtl", "tb"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    return tmp_path


def run_benches(tree):
    result = subprocess.run(["bash", "tb/run.sh", str(tree / "out")], cwd=tree, capture_output=True, text=True)
    figures = {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", result.stdout, re.M)}
    return result, figures


@pytest.fixture(scope="module")
def clean_run(tmp_path_factory):
    return run_benches(copy_of_logic(tmp_path_factory.mktemp("clean")))


def test_benches_pass_on_the_rtl(clean_run):
    result, figures = clean_run
    assert result.returncode == 0, result.stderr
    assert figures["failures"] == 0 and figures["unknown_outputs"] == 0
    assert figures["cycle_steps"] > 0


def test_reset_test_sees_a_register_without_reset(tmp_path):
    tree = copy_of_logic(tmp_path)
    rtl = tree / "rtl/sasir_ctrl.sv"
    text = rtl.read_text()
    assert text.count("code         <= 2'd2;") == 1
    rtl.write_text(text.replace("code         <= 2'd2;", ""))
    result, figures = run_benches(tree)
    assert result.returncode == 0, result.stderr
    assert figures["unknown_outputs"] > 0


def test_testbench_catches_the_planted_logic_fault(tmp_path):
    tree = copy_of_logic(tmp_path)
    patch = ROOT / "tests/faults/logic_lock_qualifiers.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tree, check=True, capture_output=True)
    result, figures = run_benches(tree)
    assert result.returncode == 0, result.stderr
    assert figures["failures"] > 0


def test_rtl_that_does_not_compile_gives_no_figure(tmp_path):
    tree = copy_of_logic(tmp_path)
    with open(tree / "rtl/sasir_ctrl.sv", "a") as rtl:
        rtl.write("module broken (\n")
    result, figures = run_benches(tree)
    assert result.returncode != 0
    assert figures == {}
