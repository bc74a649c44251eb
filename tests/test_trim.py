import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import trim  # noqa: E402


def test_first_passing_code_plus_one():
    assert trim.choose_code([False, False, True]) == 3
    assert trim.choose_code([True]) == 1


def test_first_pass_wins_over_a_later_one_in_both_orders():
    assert trim.choose_code([False, True, False, True]) == 2
    assert trim.choose_code([False, False, False, True, True]) == 4


def test_result_is_capped_at_the_strongest_code():
    assert trim.choose_code([False] * 4 + [True]) == 5
    assert trim.choose_code([False] * 5 + [True]) == 5


def test_no_pass_gives_seven():
    assert trim.choose_code([False] * 6) == 7
    assert trim.choose_code([]) == 7


def test_search_row_holds_the_checkerboard_of_bit_zero():
    # 16'hAAAA holds 0 in bit 0
    assert trim.CHECKERBOARD_BIT == 0xAAAA & 1


def test_without_a_corner_the_bench_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "trim.py")],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
