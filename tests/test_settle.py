import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "settle.py"


def run(*args):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                            capture_output=True, text=True, cwd=ROOT)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result.returncode, figures, result.stdout


# slow ramps 0 to vdd over 10 us from the edge at 40.05 us, so it enters the 10% band at 49 us
@pytest.mark.parametrize("case", ["settle_fast_slow.txt", "settle_slow_fast.txt"])
def test_worst_in_either_order(case):
    code, figures, output = run(CASES / case)
    assert code == 0
    assert figures["settle_us"] == pytest.approx(8.95, abs=0.02)
    assert "v(xtrim.slow)" in output


def test_latch_output_timed_from_falling_edge():
    code, figures, _ = run(CASES / "settle_fast_slow.txt")
    assert code == 0
    assert figures["latch_settle_us"] == pytest.approx(2.75, abs=0.02)


def test_latch_output_from_rising_edge_when_asked():
    # with no falling group the latch output counts from the rising edge at 40.05 us
    code, figures, _ = run(CASES / "settle_fast_slow.txt", "--falling", "^none$")
    assert code == 0
    assert figures["settle_us"] == pytest.approx(17.75, abs=0.02)
    assert "latch_settle_us" not in figures


def test_wider_band_settles_earlier():
    code, figures, _ = run(CASES / "settle_fast_slow.txt", "--band", "0.2")
    assert code == 0
    assert figures["settle_us"] == pytest.approx(7.95, abs=0.02)


@pytest.mark.parametrize("case", ["settle_garbled.txt", "settle_short_row.txt", "settle_missing.txt",
                                  "settle_time_backwards.txt"])
def test_bad_input_fails(case):
    code, figures, _ = run(CASES / case)
    assert code != 0
    assert "settle_us" not in figures


def test_missing_clock_fails():
    code, _, _ = run(CASES / "settle_fast_slow.txt", "--clock", "v(nothing)")
    assert code != 0


# we settles 3.55 us after the edge at 40.05 us and dips to half the rail when the latches open at 55.05 us
def test_disturbance_after_falling_edge_ignored():
    code, figures, output = run(CASES / "settle_kickback.txt")
    assert code == 0
    assert figures["settle_us"] == pytest.approx(3.55, abs=0.02)


# late is still ramping at the falling edge and enters the band at 56.65 us
def test_unsettled_at_falling_edge_timed_through():
    code, figures, output = run(CASES / "settle_late.txt")
    assert code == 0
    assert figures["settle_us"] == pytest.approx(16.6, abs=0.02)
    assert "v(xtrim.late)" in output


# stuck sits at half the rail from 40.1 us to 75 us, so the window of the edge at 40.05 us counts whole
def test_signal_unsettled_at_next_edge_counts_the_period():
    code, figures, output = run(CASES / "settle_stuck.txt")
    assert code == 0
    assert figures["settle_us"] == pytest.approx(30.0, abs=0.02)
    assert "edge at 40.050 us" in output


# settle_fast_slow with one row printed twice, as wrdata does for two points closer than its digits
def test_repeated_time_point_read_once():
    code, figures, _ = run(CASES / "settle_repeated_time.txt")
    assert code == 0
    assert figures["settle_us"] == pytest.approx(8.95, abs=0.02)


# settle_fast_slow with one clock sample rung up to 0.66 V, which must not widen the rail
def test_clock_overshoot_keeps_the_rail():
    code, figures, _ = run(CASES / "settle_clock_overshoot.txt")
    assert code == 0
    assert figures["settle_us"] == pytest.approx(8.95, abs=0.02)
