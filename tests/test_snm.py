import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "benches", "snm.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import snm  # noqa: E402


def run(path):
    return subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


# step inverters on a 1 V supply: each lobe is a rectangle, so the square is known
def test_ideal_inverters_give_half_the_supply():
    result = run(os.path.join(CASES, "snm_ideal_half.txt"))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["snm_mv"] == pytest.approx(500, abs=2)


def test_skewed_inverters_pick_the_smaller_lobe():
    values = figures(run(os.path.join(CASES, "snm_skew_a_low.txt")).stdout)
    assert values["snm_lobe_a_mv"] == pytest.approx(300, abs=2)
    assert values["snm_lobe_b_mv"] == pytest.approx(500, abs=2)
    assert values["snm_mv"] == pytest.approx(300, abs=2)


def test_smaller_lobe_in_the_other_order():
    values = figures(run(os.path.join(CASES, "snm_skew_a_high.txt")).stdout)
    assert values["snm_lobe_a_mv"] == pytest.approx(500, abs=2)
    assert values["snm_lobe_b_mv"] == pytest.approx(300, abs=2)
    assert values["snm_mv"] == pytest.approx(300, abs=2)


# two buffers instead of inverters: one crossing and no second lobe
def test_monostable_pair_has_no_margin():
    curve = [(k / 100, k / 100 * 0.5) for k in range(101)]
    assert snm.snm(curve, curve) == pytest.approx(0, abs=1e-3)


# y = 1 - x is its own mirror, so the curves coincide and enclose nothing
def test_straight_line_has_no_lobe():
    line = [(k / 200, 1 - k / 200) for k in range(201)]
    assert snm.snm(line, line) == pytest.approx(0, abs=1e-6)


def test_missing_file_fails():
    result = run(os.path.join(CASES, "snm_absent.txt"))
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout


def test_garbled_file_fails():
    result = run(os.path.join(CASES, "snm_garbled.txt"))
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout


def test_short_file_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text(" 0 0.6 0 0.6\n 0.6 0 0.6 0\n")
    result = run(str(path))
    assert result.returncode != 0


def test_nan_fails(tmp_path):
    text = open(os.path.join(CASES, "snm_ideal_half.txt")).read().replace("5.0000000000e-01", "nan", 1)
    path = tmp_path / "nan.txt"
    path.write_text(text)
    assert run(str(path)).returncode != 0


def test_empty_environment_path_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=env)
    assert result.returncode != 0
