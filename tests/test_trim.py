import os
import subprocess
import sys

import pytest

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


def search_blocks():
    accesses = trim.Slice(trim.initial_data(), trim.driven_rows([0]))
    return accesses, trim.search_accesses(accesses)


def test_each_code_is_decided_by_its_two_reads_in_order():
    _, blocks = search_blocks()
    assert len(blocks) == trim.STRONGEST_CODE + 1
    for first, end, checks in blocks:
        assert end - first == 5
        assert [int(check["expect"]) for check in checks] == [trim.CHECKERBOARD_BIT, 1 - trim.CHECKERBOARD_BIT]


def search_values(passing_code, vdd=0.6):
    """Read values of a search whose reads first match at passing_code, and ftb rising with the code."""
    _, blocks = search_blocks()
    values = {}
    for code, (first, _, checks) in enumerate(blocks):
        if passing_code is not None and code > passing_code:
            break
        good = code == passing_code
        for check in checks:
            level = int(check["expect"]) if good else 1 - int(check["expect"])
            values[check["name"]] = level * (vdd - 0.1) + 0.05
        values[f"ftb{first + 1}"] = 0.01 * (code + 1)
    return blocks, values


def test_search_stops_at_the_first_pass():
    blocks, values = search_values(2)
    passes, (errors, margin, ftb) = trim.judge_search(blocks, values, 0.6)
    assert passes == [False, False, True]
    assert errors == 0
    assert abs(margin - 0.25) < 1e-9
    assert abs(ftb - 0.03) < 1e-9


def test_search_without_a_pass_reports_the_strongest_code():
    blocks, values = search_values(None)
    passes, (errors, margin, ftb) = trim.judge_search(blocks, values, 0.6)
    assert passes == [False] * 6
    assert trim.choose_code(passes) == 7
    assert errors == 2
    assert margin < 0
    assert abs(ftb - 0.06) < 1e-9


def test_search_with_a_missing_read_fails():
    blocks, values = search_values(3)
    del values[blocks[1][2][1]["name"]]
    with pytest.raises(trim.MeasureError):
        trim.judge_search(blocks, values, 0.6)


def test_the_run_pauses_on_reads_that_match_their_bits(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "0.6")
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/nonexistent"))
    monkeypatch.setattr(trim, "kit_cell", lambda name: [])
    monkeypatch.setattr(trim, "slice_lines", lambda driven: [])
    accesses, blocks = search_blocks()
    deck = accesses.deck(trim.initial_data(), trim.decisions_of(blocks)[:-1])
    control = deck[deck.index(".control"):]
    zero, one = blocks[0][2]
    assert f"if ({zero['name']} lt 0.3) and ({one['name']} gt 0.3)" in control
    assert control.count("stop when time") == 5
    assert control.count("resume") == 5
    # the reads of a code are measured before its decision, and a later code's only after a resume
    assert control.index(f"meas tran {one['name']} ") < control.index(f"if ({zero['name']} lt")
    later = blocks[1][2][0]["name"]
    assert control.index("resume") < control.index(f"meas tran {later} ")


DECODER = os.path.join(HERE, "..", "cells", "haisram6_decoder.spice")


def decoder_lines():
    with open(DECODER) as netlist:
        return trim.subcircuit(netlist.read(), "haisram6_decoder")


def test_slice_decoder_keeps_the_drivers_of_the_driven_rows_only():
    lines = trim.decoder_slice(decoder_lines(), {0, 15})
    assert lines[0].startswith(".subckt haisram6_decoder_slice ")
    assert lines[-1] == ".ends haisram6_decoder_slice"
    cells = [line.split()[-1] for line in lines if line.startswith("x")]
    assert cells.count("sky130_fd_sc_hd__nand4_1") == 16
    assert cells.count("sky130_fd_sc_hd__inv_4") == 16
    # a nand2_8 each for wlb and wl of the two driven rows, their inv_16 and the inv_16 on wq
    assert cells.count("sky130_fd_sc_hd__nand2_8") == 4
    assert cells.count("sky130_fd_sc_hd__inv_16") == 3
    names = {line.split()[0] for line in lines if line.strip()}
    assert {"xwlb0", "xwlx15", "xwl15"} <= names and not {"xwlb1", "xwlx14", "xwl7"} & names


def test_slice_decoder_holds_idle_rows_off_and_keeps_their_load():
    lines = trim.decoder_slice(decoder_lines(), {15})
    ties = [line.split() for line in lines if line.startswith("rslice_")]
    assert ["rslice_wlb3", "wlb3", "vdd", "1k"] in ties and ["rslice_wl3", "wl3", "vss", "1k"] in ties
    assert len(ties) == 30
    loads = {line.split()[1]: float(line.split()[3].rstrip("f")) for line in lines if line.startswith("cslice_")}
    # fifteen rows of nand3_4 and nand4_4 inputs on clk, about 17 fF a row
    assert loads["clk"] == pytest.approx(15 * 17.122, rel=1e-3)
    assert loads["wq"] == pytest.approx(15 * 8.739, rel=1e-3)


def test_slice_decoder_refuses_a_damaged_decoder():
    lines = decoder_lines()
    with pytest.raises(trim.MeasureError):
        trim.decoder_slice([line for line in lines if not line.startswith("xwlx7 ")], {15})
    with pytest.raises(trim.MeasureError):
        trim.decoder_slice(lines[1:], {15})
    with pytest.raises(trim.MeasureError):
        trim.subcircuit("\n".join(lines), "haisram6_timing")


def test_a_row_without_a_driver_is_refused():
    accesses = trim.Slice(trim.initial_data(), {15})
    with pytest.raises(trim.MeasureError):
        accesses.access(3, 2, write=1)
