import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "benches", "oplog.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import oplog  # noqa: E402


def run(*paths, env=None):
    return subprocess.run([sys.executable, SCRIPT, *paths], capture_output=True, text=True, env=env)


def case(name):
    return os.path.join(CASES, name)


def test_a_clean_log_passes():
    result = run(case("oplog_clean.log"))
    assert result.returncode == 0, result.stderr
    oplog.check(case("oplog_clean.log"))


def test_gmin_stepping_that_completes_passes():
    assert run(case("oplog_gmin_stepping_completed.log")).returncode == 0


def test_the_whole_fallback_fails_and_names_it():
    result = run(case("oplog_fallback.log"))
    assert result.returncode == 1
    assert "did not converge" in result.stderr
    assert "Transient op started" in result.stderr


@pytest.mark.parametrize("name", ["oplog_source_stepping_failed.log", "oplog_transient_op.log",
                                  "oplog_gmin_stepping_failed.log"])
def test_any_one_line_of_the_fallback_fails(name):
    result = run(case(name))
    assert result.returncode == 1
    with pytest.raises(oplog.OperatingPointError):
        oplog.check(case(name))


def test_a_missing_log_fails():
    result = run(case("oplog_absent.log"))
    assert result.returncode == 1
    assert "cannot read" in result.stderr


def test_an_empty_log_fails():
    result = run(case("oplog_empty.log"))
    assert result.returncode == 1
    assert "empty" in result.stderr


def test_a_folder_in_place_of_a_log_fails():
    with pytest.raises(oplog.OperatingPointError):
        oplog.check(CASES)


def test_every_log_given_is_checked_in_both_orders():
    assert run(case("oplog_clean.log"), case("oplog_fallback.log")).returncode == 1
    assert run(case("oplog_fallback.log"), case("oplog_clean.log")).returncode == 1
    assert run(case("oplog_clean.log"), case("oplog_gmin_stepping_completed.log")).returncode == 0


def test_without_a_path_the_run_folder_log_is_read(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    assert run(env=environment).returncode == 1
    (tmp_path / "run.log").write_text(open(case("oplog_clean.log")).read())
    assert run(env=environment).returncode == 0
    (tmp_path / "run.log").write_text(open(case("oplog_fallback.log")).read())
    assert run(env=environment).returncode == 1
