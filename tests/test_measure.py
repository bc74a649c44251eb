import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import measure  # noqa: E402

CASES = os.path.join(HERE, "cases")


def case(name):
    return os.path.join(CASES, name)


def run(*args):
    return subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "measure.py"), *args],
                          capture_output=True, text=True)


# errors

def test_function_log_has_one_error_and_its_margin():
    values = measure.read_values(case("measure_function.log"))
    checks = measure.read_checks(case("measure_function.checks.csv"))
    errors, margin = measure.count_errors(checks, values, 0.6)
    # s2_b0 at 0.40 V reads as 1 where 0 was stored
    assert errors == 1
    assert margin == pytest.approx(-0.10)


def test_code_seven_is_an_error():
    checks = [{"name": "a b c", "kind": "not7", "expect": ""}]
    assert measure.count_errors(checks, {"a": 0.6, "b": 0.6, "c": 0.6}, 0.6)[0] == 1
    assert measure.count_errors(checks, {"a": 0.6, "b": 0.0, "c": 0.6}, 0.6)[0] == 0


def test_threshold_follows_the_supply():
    checks = [{"name": "x", "kind": "bit", "expect": "1"}]
    assert measure.count_errors(checks, {"x": 0.26}, 0.55)[0] == 1
    assert measure.count_errors(checks, {"x": 0.29}, 0.55)[0] == 0


def test_worst_margin_in_both_orders():
    checks = [{"name": "a", "kind": "bit", "expect": "1"}, {"name": "b", "kind": "bit", "expect": "0"}]
    assert measure.count_errors(checks, {"a": 0.55, "b": 0.10}, 0.6)[1] == pytest.approx(0.20)
    assert measure.count_errors(checks, {"a": 0.40, "b": 0.02}, 0.6)[1] == pytest.approx(0.10)


def test_errors_command_prints_the_figure():
    result = run("errors", "--checks", case("measure_function.checks.csv"), "--log",
                 case("measure_function.log"), "--vdd", "0.6")
    assert result.returncode == 0
    assert "errors = 1" in result.stdout


def test_missing_value_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("r0_b0 = 0.59\n")
    result = run("errors", "--checks", case("measure_function.checks.csv"), "--log", str(log), "--vdd", "0.6")
    assert result.returncode != 0


def test_missing_log_and_garbled_checks_fail(tmp_path):
    assert run("errors", "--checks", case("measure_function.checks.csv"), "--log",
               str(tmp_path / "none.log"), "--vdd", "0.6").returncode != 0
    garbled = tmp_path / "bad.csv"
    garbled.write_text("name,kind,expect\nr0_b0,sometimes,1\n")
    assert run("errors", "--checks", str(garbled), "--log", case("measure_function.log"),
               "--vdd", "0.6").returncode != 0


def test_conflicting_values_fail(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("x = 1.0\nx = 2.0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_values(str(log))


# access

def test_access_is_the_latest_crossing_after_its_own_edge():
    values = measure.read_values(case("measure_access.log"))
    checks = measure.read_checks(case("measure_access.checks.csv"))
    assert measure.worst_access(checks, values) == (pytest.approx(4.0e-6), 0)


def test_access_worst_in_both_orders():
    edges = [{"name": "e1", "kind": "edge", "expect": "0"}]
    crossings = [{"name": "a", "kind": "cross", "expect": "e1"}, {"name": "b", "kind": "cross", "expect": "e1"}]
    assert measure.worst_access(edges + crossings, {"a": 1e-6, "b": 3e-6})[0] == pytest.approx(3e-6)
    assert measure.worst_access(edges + crossings, {"a": 3e-6, "b": 1e-6})[0] == pytest.approx(3e-6)


def test_crossing_before_its_edge_fails():
    checks = [{"name": "e1", "kind": "edge", "expect": "5e-6"}, {"name": "a", "kind": "cross", "expect": "e1"}]
    with pytest.raises(measure.MeasureError):
        measure.worst_access(checks, {"a": 1e-6})


def test_access_command_prints_microseconds():
    result = run("access", "--checks", case("measure_access.checks.csv"), "--log", case("measure_access.log"))
    assert result.returncode == 0
    assert "access_us = 4.0000" in result.stdout
    assert "unfinished_reads = 0" in result.stdout


def test_a_read_that_never_crosses_counts_as_the_window():
    checks = [{"name": "e1", "kind": "edge", "expect": "30e-6"}, {"name": "w", "kind": "window", "expect": "2e-5"},
              {"name": "a", "kind": "cross", "expect": "e1"}, {"name": "b", "kind": "cross", "expect": "e1"}]
    assert measure.worst_access(checks, {"a": 31e-6}) == (pytest.approx(2e-5), 1)
    assert measure.worst_access(checks, {"b": 31e-6}) == (pytest.approx(2e-5), 1)
    assert measure.worst_access(checks, {"a": 31e-6, "b": 33e-6}) == (pytest.approx(3e-6), 0)


def test_a_missing_crossing_without_a_window_fails():
    checks = [{"name": "e1", "kind": "edge", "expect": "0"}, {"name": "a", "kind": "cross", "expect": "e1"}]
    with pytest.raises(measure.MeasureError):
        measure.worst_access(checks, {})


def test_two_windows_or_a_negative_one_fail():
    base = [{"name": "e1", "kind": "edge", "expect": "0"}, {"name": "a", "kind": "cross", "expect": "e1"}]
    for windows in (["1e-5", "2e-5"], ["-1e-5"]):
        checks = base + [{"name": f"w{index}", "kind": "window", "expect": value} for index, value in enumerate(windows)]
        with pytest.raises(measure.MeasureError):
            measure.worst_access(checks, {"a": 1e-6})


# rails

def rails(top_start, top_end, bottom_start, bottom_end):
    return {"vvdd0_a": top_start, "vvdd0_b": top_end, "vgnd0_a": bottom_start, "vgnd0_b": bottom_end}


def test_rail_droops_have_the_right_sign():
    droop_vdd, droop_gnd, slope = measure.rail_figures(rails(0.52, 0.52, 0.07, 0.07), 0.6, 1, 1.0)
    assert droop_vdd == [pytest.approx(80.0)]
    assert droop_gnd == [pytest.approx(70.0)]
    assert slope == pytest.approx(0.0)


def test_rail_slope_takes_the_fastest_rail_in_both_orders():
    assert measure.rail_figures(rails(0.520, 0.518, 0.070, 0.0705), 0.6, 1, 1.0)[2] == pytest.approx(2.0)
    assert measure.rail_figures(rails(0.520, 0.5205, 0.070, 0.072), 0.6, 1, 1.0)[2] == pytest.approx(2.0)


def test_moving_rails_fail(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("vvdd0_a = 0.52\nvvdd0_b = 0.50\nvgnd0_a = 0.07\nvgnd0_b = 0.07\n")
    result = run("rails", "--log", str(log), "--vdd", "0.6", "--columns", "1")
    assert result.returncode != 0
    assert "rail_slope_mv_per_ms = 20" in result.stdout


def test_rails_without_supply_fail():
    assert run("rails", "--log", case("measure_function.log"), "--columns", "1").returncode != 0
