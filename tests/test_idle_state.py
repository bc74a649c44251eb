import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import gen_benches  # noqa: E402
import gen_idle_state  # noqa: E402
from measure import MeasureError  # noqa: E402


def test_levels_near_the_rails_are_kept_and_the_rest_left_out():
    finals = {"v(xtop.xtrim.q)": 0.59, "v(xtop.xtrim.qn)": 0.01, "v(xtop.xio0.fpmid)": 0.14,
              "v(xtop.xdec.row3)": 0.55, "time": 2e-5, "v(xtop.xtrim.x1.a_27_47#)": 0.6, "v(dout0)": 0.6}
    assert gen_idle_state.levels_of(finals, 0.6, set()) == {"xtop.xtrim.q": 1, "xtop.xtrim.qn": 0,
                                                            "xtop.xdec.row3": 1}


def test_stated_and_bench_set_nodes_stay_out():
    finals = {"v(xtop.wlb0)": 0.6, "v(xtop.xarr.xcol0.xcell0.q)": 0.6, "v(xtop.hldb)": 0.0,
              "v(xtop.xtiming.xwrails.hgate)": 0.0, "v(xtop.vnwp)": 0.0, "v(xtop.len)": 0.6}
    assert gen_idle_state.levels_of(finals, 0.6, {"xtop.wlb0"}) == {"xtop.len": 1}


def test_a_missing_value_or_a_short_raw_file_fails(tmp_path):
    with pytest.raises(ValueError):
        gen_idle_state.levels_of({"v(xtop.len)": math.nan}, 0.6, set())
    raw = tmp_path / "short.raw"
    raw.write_bytes(b"Title: nokit\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n"
                    b"Binary:\n" + bytes(16))
    with pytest.raises(MeasureError):
        gen_idle_state.read_raw(str(raw))
    with pytest.raises(MeasureError):
        gen_idle_state.read_raw(str(tmp_path / "absent.raw"))


def stated(lines):
    return {line.split("(")[1].split(")")[0]: line.split("=", 1)[1] for line in lines if line.startswith(".ic")}


def test_the_operating_point_start_clamps_the_idle_macro_and_only_guesses_vnwp():
    lines = gen_benches.stated_state(hold=True)
    nodes = stated(lines)
    assert nodes["xtop.len"] == "{1*vdd}" and nodes["xtop.rde"] == "{0*vdd}" and nodes["xtop.hldb"] == "{0*vdd}"
    assert "xtop.vnwp" not in nodes
    assert ".nodeset v(xtop.vnwp)={vdd-0.24}" in lines
    assert ".ic v(xtop.vnwp)={vdd-0.24}" in gen_benches.stated_state(start="uic")


def test_a_kept_node_or_an_idle_level_missing_from_the_netlist_fails(monkeypatch):
    monkeypatch.setattr(gen_benches, "TOP_IDLE", gen_benches.TOP_IDLE + (("nokit_enable", 1, True),))
    with pytest.raises(ValueError):
        gen_benches.stated_state(idle=False)
    monkeypatch.undo()
    monkeypatch.setattr(gen_benches, "TIMING_IDLE", gen_benches.TIMING_IDLE + (("nokit_latch", 1, False),))
    assert "xtop.xtiming.nokit_latch" not in stated(gen_benches.stated_state(idle=False))
    levels = gen_benches.idle_levels() | {"xtop.xtiming.nokit_latch": 1}
    monkeypatch.setattr(gen_benches, "idle_levels", lambda: levels)
    with pytest.raises(ValueError):
        gen_benches.stated_state()


def test_nodes_below_the_checked_blocks_pass():
    present = {prefix: gen_benches.netlist_nodes(prefix) for prefix in gen_benches.NETLISTS}
    assert gen_benches.missing_nodes(["xtop.xtrim.nokit", "xtop.len", "xtop.xtiming.endst"], present) == []
    assert gen_benches.missing_nodes(["xtop.nokit", "xtop.xdec.wlx3"], present) == ["xtop.nokit"]
