import os
import subprocess
import sys

import numpy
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


# waveforms

VDD = 0.6
STEP = 0.01e-6


def signal(*corners):
    """Piecewise-linear wave through (time in us, volts) corners, sampled every 10 ns up to 100 us."""
    time = numpy.arange(0, 100e-6 + STEP / 2, STEP)
    points = numpy.array(corners, dtype=float)
    return time, numpy.interp(time, points[:, 0] * 1e-6, points[:, 1])


def pulses(*spans, start_high=False, edge=0.1):
    """A rail-to-rail wave high over each (rise, fall) span in us, with edges of 0.1 us."""
    corners = [(0, VDD if start_high else 0)]
    for rise, fall in spans:
        corners += [(rise, 0), (rise + edge, VDD), (fall, VDD), (fall + edge, 0)]
    return corners


def waves_of(**nodes):
    waves = {}
    for node, corners in nodes.items():
        time, volts = signal(*corners)
        waves["time"] = time
        waves[f"v({node.replace('__', '.')})"] = volts
    return waves


CLOCK = pulses((10, 25), (40, 55), (70, 85))
EDGES = [{"name": "e0", "kind": "edge", "expect": "10.05e-6"}, {"name": "e1", "kind": "edge", "expect": "40.05e-6"}]


def edges_of(waves):
    return measure.clock_edges(EDGES, waves, VDD)


def test_crossings_are_interpolated_and_keep_their_direction():
    time, volts = signal((0, 0), (10, 0.6), (20, 0))
    assert measure.crossings(time, volts, 0.15, "rise") == pytest.approx([2.5e-6])
    assert measure.crossings(time, volts, 0.15, "fall") == pytest.approx([17.5e-6])
    assert measure.crossings(time, volts, 0.15) == pytest.approx([2.5e-6, 17.5e-6])


def test_clock_edges_pair_each_listed_edge_with_the_next_rise():
    edges = edges_of(waves_of(clk=CLOCK))
    assert edges["e0"] == pytest.approx((10.05e-6, 40.05e-6))
    assert edges["e1"] == pytest.approx((40.05e-6, 70.05e-6))


def test_a_listed_edge_without_a_clock_edge_fails():
    with pytest.raises(measure.MeasureError):
        measure.clock_edges([{"name": "e0", "kind": "edge", "expect": "20e-6"}], waves_of(clk=CLOCK), VDD)
    with pytest.raises(measure.MeasureError):
        measure.clock_edges(EDGES, {"time": numpy.arange(3.0)}, VDD)


def test_start_bias_is_taken_at_the_first_edge():
    waves = waves_of(clk=CLOCK, xtop__vnwp=[(0, 0.30), (10.05, 0.32), (40, 0.45)])
    assert measure.start_bias(edges_of(waves), waves, VDD) == pytest.approx(0.28, abs=1e-4)


# cycle

def cycle_waves(first_reopen, second_reopen, first_up, second_up):
    return waves_of(clk=CLOCK, xtop__len=pulses((first_reopen, 40.05), (second_reopen, 70.05), start_high=True),
                    xtop__wlb3=[(0, VDD), (11, VDD), (11.1, 0), (first_up - 0.1, 0), (first_up, VDD)],
                    xtop__wlb5=[(0, VDD), (41, VDD), (41.1, 0), (second_up - 0.1, 0), (second_up, VDD)],
                    **{f"xtop__wlb{row}": [(0, VDD)] for row in range(16) if row not in (3, 5)})


def test_cycle_takes_the_latest_reopen_and_wlb_in_both_orders():
    waves = cycle_waves(18, 52, 25, 50)
    reopen, back, unclosed, open_rows, rowless = measure.cycle_times(edges_of(waves), waves, VDD)
    # len rises through half vdd 0.05 us into its edge, wlb through 90 % 0.09 us into its edge
    assert reopen == pytest.approx(12.0e-6, abs=0.02e-6)
    assert back == pytest.approx(14.94e-6, abs=0.02e-6)
    assert (unclosed, open_rows, rowless) == (0, 0, 0)
    waves = cycle_waves(24, 46, 20, 58)
    reopen, back, _, _, _ = measure.cycle_times(edges_of(waves), waves, VDD)
    assert reopen == pytest.approx(14.0e-6, abs=0.02e-6)
    assert back == pytest.approx(17.94e-6, abs=0.02e-6)


def test_latches_that_stay_closed_and_a_row_left_open_are_lower_bounds():
    waves = cycle_waves(18, 52, 25, 50)
    waves["v(xtop.len)"] = signal(*pulses((18, 40.05), start_high=True))[1]
    waves["v(xtop.wlb5)"] = signal((0, VDD), (41, VDD), (41.1, 0))[1]
    reopen, back, unclosed, open_rows, rowless = measure.cycle_times(edges_of(waves), waves, VDD)
    assert reopen == pytest.approx(30.0e-6, abs=0.02e-6)
    assert back == pytest.approx(100e-6 - 40.05e-6, abs=0.02e-6)
    assert (unclosed, open_rows, rowless) == (1, 1, 0)


def test_a_cycle_without_a_row_is_counted_and_a_missing_row_fails():
    waves = cycle_waves(18, 52, 25, 50)
    waves["v(xtop.wlb5)"] = signal((0, VDD))[1]
    assert measure.cycle_times(edges_of(waves), waves, VDD)[4] == 1
    del waves["v(xtop.wlb7)"]
    with pytest.raises(measure.MeasureError):
        measure.cycle_times(edges_of(waves), waves, VDD)


# read margin

READS = [{"name": "read0", "kind": "read", "expect": "e0:10"}, {"name": "read1", "kind": "read", "expect": "e1:01"}]


def read_waves(first_fall, second_fall):
    """Two reads: dout0 reads 1 then 0, dout1 reads 0 then 1, with slow 2 us ramps."""
    return waves_of(clk=CLOCK, xtop__rde=pulses((11, first_fall - 0.05), (41, second_fall - 0.05)),
                    dout0=[(0, 0), (12, 0), (14, VDD), (42, VDD), (44, 0)],
                    dout1=[(0, VDD), (13, VDD), (15, 0), (41, 0), (43, VDD)])


def test_margin_is_from_the_last_bit_at_90_or_10_percent_to_rde_falling():
    waves = read_waves(20, 50)
    margin, unsettled, undriven = measure.read_margins(READS, edges_of(waves), waves, VDD)
    # read0: dout1 passes 10 % at 14.8 us and rde falls at 20 us; read1: dout0 at 43.8, rde at 50
    assert margin == pytest.approx(5.2e-6, abs=0.02e-6)
    assert (unsettled, undriven) == (0, 0)


def test_margin_takes_the_worst_read_in_both_orders():
    waves = read_waves(30, 46)
    assert measure.read_margins(READS, edges_of(waves), waves, VDD)[0] == pytest.approx(2.2e-6, abs=0.02e-6)
    waves = read_waves(17, 50)
    assert measure.read_margins(READS, edges_of(waves), waves, VDD)[0] == pytest.approx(2.2e-6, abs=0.02e-6)


def test_a_bit_settling_after_rde_gives_a_negative_margin():
    waves = read_waves(14, 50)
    assert measure.read_margins(READS, edges_of(waves), waves, VDD)[0] == pytest.approx(-0.8e-6, abs=0.02e-6)


def test_a_bit_that_stops_short_of_90_percent_is_unsettled():
    waves = read_waves(20, 50)
    waves["v(dout0)"] = signal((0, 0), (12, 0), (14, 0.5), (42, 0.5), (44, 0))[1]
    margin, unsettled, _ = measure.read_margins(READS, edges_of(waves), waves, VDD)
    assert unsettled == 1
    assert margin == pytest.approx(20e-6 - 40.05e-6, abs=0.02e-6)


def test_a_read_without_rde_is_booked_at_its_edge():
    waves = read_waves(20, 50)
    waves["v(xtop.rde)"] = signal(*pulses((11, 19.95)))[1]
    margin, unsettled, undriven = measure.read_margins(READS, edges_of(waves), waves, VDD)
    # read1 settles at 43.8 us, 3.75 us after its edge
    assert margin == pytest.approx(-3.75e-6, abs=0.02e-6)
    assert (unsettled, undriven) == (0, 1)


def test_garbled_reads_and_a_missing_dout_fail():
    waves = read_waves(20, 50)
    for expect in ("e0:1x", "e0:", "e9:10"):
        with pytest.raises(measure.MeasureError):
            measure.read_margins([{"name": "read0", "kind": "read", "expect": expect}], edges_of(waves), waves, VDD)
    with pytest.raises(measure.MeasureError):
        measure.read_margins([{"name": "read0", "kind": "read", "expect": "e0:101"}], edges_of(waves), waves, VDD)
    with pytest.raises(measure.MeasureError):
        measure.read_margins([], edges_of(waves), waves, VDD)


# raw files and the command

def write_raw(path, waves):
    names = ["time"] + [name for name in waves if name != "time"]
    head = ["Title: nokit", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
            f"No. Points: {waves['time'].size}", "Variables:"]
    head += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)] + ["Binary:"]
    data = numpy.column_stack([waves[name] for name in names]).astype(numpy.float64)
    path.write_bytes(("\n".join(head) + "\n").encode() + data.tobytes())


def test_raw_files_read_back_and_short_ones_fail(tmp_path):
    waves = read_waves(20, 50)
    write_raw(tmp_path / "waves.raw", waves)
    back = measure.read_raw(str(tmp_path / "waves.raw"))
    assert numpy.array_equal(back["v(dout1)"], waves["v(dout1)"])
    (tmp_path / "short.raw").write_bytes((tmp_path / "waves.raw").read_bytes()[:-8])
    with pytest.raises(measure.MeasureError):
        measure.read_raw(str(tmp_path / "short.raw"))


def test_margin_command_prints_the_figure_and_fails_on_a_fallback(tmp_path):
    write_raw(tmp_path / "waves.raw", read_waves(20, 50))
    checks = tmp_path / "reads.csv"
    checks.write_text("name,kind,expect\n" + "".join(f"{row['name']},{row['kind']},{row['expect']}\n"
                                                     for row in EDGES + READS))
    log = tmp_path / "run.log"
    log.write_text("Using KLU as Direct Linear Solver\ngmin_s = 1e-15\n")
    arguments = ["margin", "start", "--checks", str(checks), "--log", str(log), "--raw", str(tmp_path / "waves.raw"),
                 "--vdd", "0.6"]
    result = run(*arguments)
    assert result.returncode == 1
    assert "read_margin_us = 5.2" in result.stdout
    assert "xtop.vnwp" in result.stderr
    log.write_text("Warning: source stepping failed\nNote: Transient op started\n")
    result = run(*arguments)
    assert result.returncode == 1
    assert "read_margin_us" not in result.stdout
