import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import cycle  # noqa: E402
from settle import DataError  # noqa: E402

VDD = 0.6
ACCESSES = [("read1", 0, False, 1), ("write0", 1, True, 0)]
STEP = 0.01e-6
END = 70e-6


def ramp(points):
    """Piecewise-linear levels through (us, fraction of vdd) corners."""
    def level(moment):
        us = moment * 1e6
        if us <= points[0][0]:
            return points[0][1] * VDD
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if us <= t1:
                return (v0 + (v1 - v0) * (us - t0) / (t1 - t0)) * VDD
        return points[-1][1] * VDD
    return level


def pulse(up, down, edge=0.02):
    return [(0, 0), (up - edge, 0), (up + edge, 1), (down - edge, 1), (down + edge, 0)]


def waves(**changes):
    """Two accesses with known figures: a read of 1 on row 0 from 10 us, a write of 0 on row 1 from 40 us."""
    shapes = {
        "v(clk)": pulse(10, 25) + [(40 - 0.02, 0), (40 + 0.02, 1), (55 - 0.02, 1), (55 + 0.02, 0)],
        "v(go)": pulse(11, 14) + [(41 - 0.02, 0), (41 + 0.02, 1), (46 - 0.02, 1), (46 + 0.02, 0)],
        # len falls at the edges and is half up at 18 us and 52 us
        "v(len)": [(0, 1), (10.3, 1), (10.7, 0), (17, 0), (19, 1), (40.3, 1), (40.7, 0), (51, 0), (53, 1)],
        "v(rde)": pulse(11.5, 15),
        # wlb0 half down at 12 us and at 90% at 20 us; wlb1 half down at 42 us and at 90% at 58 us
        "v(wlb0)": [(0, 1), (11.5, 1), (12.5, 0), (14, 0), (22, 1)],
        "v(wlb1)": [(0, 1), (41.5, 1), (42.5, 0), (46, 0), (62, 1)],
        "v(wl0)": [(0, 0)],
        # wl1 at 90% at 44 us
        "v(wl1)": [(0, 0), (42, 0), (44, 0.9), (45, 1), (47, 1), (48, 0)],
        "v(bl)": [(0, 0), (11.5, 0), (12.5, 0.5), (13.5, 1), (16, 1), (17, 0)],
        "v(blw)": [(0, 0), (12, 0), (13, 0.5), (14, 1), (16, 1), (17, 0)],
        "v(xtim.rbl)": [(0, 0), (12, 0), (13.5, 0.5), (15, 1), (16, 1), (17, 0)],
        # dout at 90% at 13 us, keep at 10% at 13.2 us; the weak column 13.6 us and 14 us
        "v(dout)": [(0, 0), (12, 0), (13, 0.9), (13.1, 1)],
        "v(xio.keep)": [(0, 1), (12.2, 1), (13.2, 0.1), (13.3, 0)],
        "v(doutw)": [(0, 0), (12.6, 0), (13.6, 0.9), (13.7, 1)],
        "v(xiow.keep)": [(0, 1), (13, 1), (14, 0.1), (14.1, 0)],
        "v(xtim.wflip)": [(0, 0), (45, 0), (46, 1), (52, 1), (53, 0)],
        "v(xcol.xcell1.q)": [(0, 1), (44, 1), (45, 0)],
        "v(xweak.xcell1.q)": [(0, 1), (44.5, 1), (45.5, 0)],
        "v(vnwp)": [(0, 0.5)],
        "v(vdd)": [(0, 1)],
    }
    shapes.update(changes)
    count = int(round(END / STEP)) + 1
    time = [index * STEP for index in range(count)]
    return time, {name: [ramp(points)(moment) for moment in time] for name, points in shapes.items()}


def figures(**changes):
    time, signals = waves(**changes)
    return dict(cycle.cycle_figures(time, signals, ACCESSES))


def test_known_cycle():
    result = figures()
    assert result["well_bias_mv"] == pytest.approx(300, abs=1)
    assert result["read1_wlb_us"] == pytest.approx(2.0, abs=0.02)
    assert result["read1_pulse_us"] == pytest.approx(4.0, abs=0.02)
    assert result["read1_len_us"] == pytest.approx(8.0, abs=0.02)
    assert result["read1_wlb_up_us"] == pytest.approx(11.2, abs=0.02)
    assert result["read1_rbl_us"] == pytest.approx(3.5, abs=0.02)
    assert result["read1_access_us"] == pytest.approx(2.0 + 0.5 / 0.9, abs=0.02)
    assert result["read1_access_weak_us"] == pytest.approx(2.6 + 0.5 / 0.9, abs=0.02)
    assert result["access_us"] == pytest.approx(2.0 + 0.5 / 0.9, abs=0.02)
    assert result["read1_bl_us"] == pytest.approx(2.5, abs=0.02)
    assert result["read1_ratio"] == pytest.approx(1.4, abs=0.02)
    assert result["read1_margin_us"] == pytest.approx(5.0 - 3.2, abs=0.02)
    assert result["read1_bl_weak_us"] == pytest.approx(3.0, abs=0.02)
    assert result["read1_margin_weak_us"] == pytest.approx(5.0 - 4.0, abs=0.02)
    assert result["write0_wl_us"] == pytest.approx(4.0, abs=0.02)
    assert result["write0_flip_us"] == pytest.approx(5.0, abs=0.02)
    assert result["write0_replica_flip_us"] == pytest.approx(5.5, abs=0.02)
    assert result["write0_margin_us"] == pytest.approx(0.5, abs=0.02)
    assert result["write0_wl_fall_us"] == pytest.approx(1.9, abs=0.02)
    assert result["write0_wlb_up_us"] == pytest.approx(20.4, abs=0.02)
    assert result["cycle_us"] == pytest.approx(20.4, abs=0.02)
    assert (result["second_pulses"], result["overlaps"], result["errors"]) == (0, 0, 0)


def test_latest_flip_and_settle_in_both_orders():
    # the drawn column flips after the weak one, and dout settles after its keeper
    result = figures(**{"v(xcol.xcell1.q)": [(0, 1), (45.5, 1), (46.5, 0)],
                        "v(xio.keep)": [(0, 1), (11.8, 1), (12.8, 0.1), (12.9, 0)]})
    assert result["write0_flip_us"] == pytest.approx(6.0, abs=0.02)
    assert result["write0_margin_us"] == pytest.approx(0.0, abs=0.02)
    assert result["read1_margin_us"] == pytest.approx(5.0 - 3.0, abs=0.02)


def test_second_pulse_and_early_row_are_counted():
    go = pulse(11, 14) + [(20 - 0.02, 0), (20 + 0.02, 1), (21 - 0.02, 1), (21 + 0.02, 0),
                          (41 - 0.02, 0), (41 + 0.02, 1), (46 - 0.02, 1), (46 + 0.02, 0)]
    # row 0 still on when row 1 opens
    result = figures(**{"v(go)": go, "v(wlb0)": [(0, 1), (11.5, 1), (12.5, 0), (44, 0), (50, 1)]})
    assert result["second_pulses"] == 1
    assert result["overlaps"] == 1


def test_lost_data_and_missing_edge_are_errors():
    result = figures(**{"v(dout)": [(0, 0)], "v(xweak.xcell1.q)": [(0, 1)]})
    assert result["errors"] >= 3
    # a wordline that never falls is timed to the next edge, a lower bound
    result = figures(**{"v(wlb0)": [(0, 1)]})
    assert result["read1_wlb_us"] == pytest.approx(30.0, abs=0.02)
    assert result["errors"] >= 2
    # a wordline left up after the pulse
    result = figures(**{"v(wl1)": [(0, 0), (42, 0), (44, 0.9), (45, 1)]})
    assert result["write0_wl_fall_us"] == pytest.approx(70.0 - 40.0 - 6.0, abs=0.1)
    assert result["errors"] >= 1


def test_dout_held_from_the_read_before():
    # dout high from the start, with a dip in the read that must be timed from its last rise
    result = figures(**{"v(dout)": [(0, 1)], "v(xio.keep)": [(0, 0)]})
    assert result["read1_access_us"] == pytest.approx(0.0, abs=0.02)
    assert result["read1_margin_us"] == pytest.approx(5.0, abs=0.02)
    result = figures(**{"v(dout)": [(0, 1), (11, 1), (11.5, 0.2), (12, 0.2), (13, 1)]})
    assert result["read1_access_us"] == pytest.approx(2.0 + 0.3 / 0.8, abs=0.02)
    assert result["errors"] == 0


def test_missing_column_fails():
    time, signals = waves()
    del signals["v(rde)"]
    with pytest.raises(DataError):
        cycle.cycle_figures(time, signals, ACCESSES)


def test_garbled_table_fails(capsys):
    path = os.path.join(HERE, "cases", "settle_garbled.txt")
    assert cycle.main([path]) == 1
    assert "cycle:" in capsys.readouterr().err
