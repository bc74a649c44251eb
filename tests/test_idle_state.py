import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import gen_idle_state  # noqa: E402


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
    with pytest.raises(ValueError):
        gen_idle_state.read_raw(str(raw))
    with pytest.raises(OSError):
        gen_idle_state.read_raw(str(tmp_path / "absent.raw"))
