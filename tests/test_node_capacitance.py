"""pytest cases of layout/node_capacitance.py: a cut-down extraction with known wiring, and
the files it must refuse (a lost node, a garbled value, a cut-off line, no file)."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "node_capacitance.py")
CASES = os.path.join(os.path.dirname(__file__), "cases")


def run(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return values


def test_known_wiring():
    # sums from the case's header; a capacitor counted from both ends would read double
    result = run(os.path.join(CASES, "node_capacitance_good.spice"))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    expected = {"xp": 15, "xn": 15, "bp": 26, "bn": 26, "cp": 7.5, "cn": 7.5, "emp": 30, "emn": 30}
    for node, femtofarads in expected.items():
        assert values[f"wire_{node}_ff"] == pytest.approx(femtofarads, abs=1e-3)
    assert values["coupled_xp_ff"] == pytest.approx(10, abs=1e-3)
    assert values["coupled_bp_ff"] == pytest.approx(33, abs=1e-3)


def test_limit():
    good = os.path.join(CASES, "node_capacitance_good.spice")
    # bases at 26 fF: under 30 passes, under 20 fails on bp and bn alone (emitters are not held)
    assert run(good, "--max", "30").returncode == 0
    result = run(good, "--max", "20")
    assert result.returncode == 1
    assert "bp carries 26.000 fF" in result.stdout
    assert "emp carries" not in result.stdout


def test_missing_node_fails():
    result = run(os.path.join(CASES, "node_capacitance_missing.spice"))
    assert result.returncode == 2
    assert "node xn is missing" in result.stderr
    assert "wire_" not in result.stdout


def test_garbled_value_fails():
    result = run(os.path.join(CASES, "node_capacitance_garbled.spice"))
    assert result.returncode == 2
    assert "7.Se-15" in result.stderr


def test_cut_off_line_fails(tmp_path):
    with open(os.path.join(CASES, "node_capacitance_good.spice")) as handle:
        text = handle.read()
    cut = tmp_path / "cut.spice"
    cut.write_text(text.replace("Cw10 emp vss 3e-14", "Cw10 emp"))
    result = run(str(cut))
    assert result.returncode == 2
    assert "Cw10 emp" in result.stderr


def test_absent_file_fails(tmp_path):
    result = run(str(tmp_path / "clapp_core.spice"))
    assert result.returncode == 2
