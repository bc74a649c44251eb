import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import macro_run  # noqa: E402
from measure import MeasureError  # noqa: E402


def test_the_header_and_cells_come_first_and_includes_become_absolute(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "top.spice").write_text(".subckt top a\n.ends\n")
    (tmp_path / "benches").mkdir()
    deck = tmp_path / "benches" / "deck.sp"
    deck.write_text("nokit deck\n.include ../cells/top.spice\nx1 a top\n.end\n")
    lines = macro_run.deck_text(str(deck), "/h.spice", "/n.spice").split("\n")
    assert lines[:3] == ["nokit deck", ".include /h.spice", ".include /n.spice"]
    assert lines[3] == f".include {tmp_path / 'cells' / 'top.spice'}"
    assert lines[4] == "x1 a top"


def test_a_missing_include_or_title_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("nokit deck\n.include ../cells/none.spice\n")
    with pytest.raises(MeasureError):
        macro_run.deck_text(str(deck), "/h", "/n")
    deck.write_text(".include x.spice\n")
    with pytest.raises(MeasureError):
        macro_run.deck_text(str(deck), "/h", "/n")
    with pytest.raises(OSError):
        macro_run.deck_text(str(tmp_path / "absent.sp"), "/h", "/n")


def test_errors_void_a_run_but_figures_and_failed_measures_do_not():
    log = "\n".join(["errors = 3", "Error: no such vector xtop.bl0", "r1_b0 = 5.0e-01",
                     "Error: measure  t1_b0  when(WHEN) : out of interval",
                     ".meas tran t1_b0 when v(dout0)= 2.75e-01 rise= last from=6.1e-05 to=9.2e-05 failed!",
                     "doAnalyses: TRAN:  Timestep too small"])
    found = macro_run.troubles(log)
    assert found == ["Error: no such vector xtop.bl0", "doAnalyses: TRAN:  Timestep too small"]
    assert macro_run.troubles("errors = 0\ngmin_s = 1e-15\nr1_b0 = 0.6") == []


CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def test_only_a_transient_from_uic_skips_the_operating_point():
    assert not macro_run.solves_operating_point("nokit deck\n.control\ntran 100n 1m 0 0.2u uic\n.endc\n")
    assert not macro_run.solves_operating_point("nokit deck\n.tran 1u 2m UIC\n.end\n")
    assert macro_run.solves_operating_point("nokit deck\n.control\ntran 20u 0.002 0 20u\n.endc\n")
    assert macro_run.solves_operating_point("nokit deck\n.control\nop\ntran 1u 1m uic\n.endc\n")
    assert macro_run.solves_operating_point("nokit deck\n.control\ntran 1u 1m uic\ndc vsweep 0 1 1m\n.endc\n")
    assert not macro_run.solves_operating_point("nokit deck\n.options reltol=1e-4\nmeas tran x find v(a) at=1u\n")


def test_a_deck_with_an_operating_point_fails_on_the_fallback():
    deck = "nokit deck\n.control\ntran 20u 0.002 0 20u\n.endc\n"
    macro_run.check_operating_point(deck, os.path.join(CASES, "oplog_clean.log"))
    for name in ("oplog_fallback.log", "oplog_transient_op.log", "oplog_empty.log", "oplog_absent.log"):
        with pytest.raises(MeasureError):
            macro_run.check_operating_point(deck, os.path.join(CASES, name))


def test_a_deck_from_uic_is_not_held_to_its_log():
    macro_run.check_operating_point("nokit deck\n.control\ntran 1u 1m 0 1u uic\n.endc\n",
                                    os.path.join(CASES, "oplog_absent.log"))
