import os
import re
import subprocess
import sys

import numpy
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import trim  # noqa: E402
from oplog import OperatingPointError  # noqa: E402

BLOCKS = ["haisram6_bitcell", "haisram6_rails", "haisram6_colio", "haisram6_inlatch", "haisram6_wellbias",
          "haisram6_decoder", "haisram6_timing", "haisram6_ftbias"]


def read(path):
    with open(path) as handle:
        return handle.read()


def kit(text=""):
    return trim.Kit(text + read(os.path.join(CASES, "trim_kit.spice")), os.path.join(CASES, "trim_kit.lib"))


def present_netlist():
    """The listed blocks as signoff gathers them, without the top."""
    return "\n".join(read(os.path.join(ROOT, "cells", f"{block}.spice")) for block in BLOCKS)


def new_netlist():
    return read(os.path.join(CASES, "trim_new_ports.spice"))


# search result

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
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "trim.py")],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "trim_code" not in result.stdout


def search_blocks():
    accesses = trim.Sequence(trim.initial_data(), trim.driven_rows([0]))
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


def test_largest_ftb_keeps_the_search_and_the_verification_apart():
    values = {"ftb3": 0.2, "ftb9": 0.3, "vftb12": 0.1, "vftb14": 0.15, "r4": 0.6}
    assert trim.largest_ftb(values, 0) == 0.3
    assert trim.largest_ftb(values, 0, 5) == 0.2
    assert trim.largest_ftb(values, 12, prefix="v") == 0.15
    assert trim.largest_ftb(values, 13, prefix="v") == 0.15
    assert trim.largest_ftb(values, 15, prefix="v") is None


def test_a_row_without_a_driver_is_refused():
    accesses = trim.Sequence(trim.initial_data(), {15})
    with pytest.raises(trim.MeasureError):
        accesses.access(3, 2, write=1)


# one run for the search and the verification

def level_at(points, time):
    level = points[0][1]
    for when, value in points:
        if when <= time:
            level = value
    return level


def test_each_verification_takes_over_the_pins_without_a_step():
    plan = trim.Plan([0], untrimmed=False)
    decisions = trim.decisions_of(plan.blocks)
    assert len(plan.verifications) == len(plan.blocks)
    for code, (start, branch) in enumerate(plan.verifications):
        decided = decisions[code][0]
        assert start == plan.blocks[code][1] + 1
        moved = False
        for pin, points in plan.search.stimulus.levels.items():
            assert level_at(branch.stimulus.levels[pin], decided) == level_at(points, decided), (code, pin)
            own = [when for when, _ in branch.stimulus.levels[pin] if when > decided]
            assert not own or min(own) >= trim.edge_time(start - 1) + trim.SETUP - 1e-12
            moved |= branch.stimulus.levels[pin] != points
        assert moved
        found = trim.choose_code([False] * code + [True])
        assert level_at(branch.stimulus.levels["ft0"], branch_time(branch, start)) == found & 1
        assert level_at(branch.stimulus.levels["ft2"], branch_time(branch, start)) == (found >> 2) & 1
        assert all(check["name"].startswith("v") for check in branch.checks)
        assert min(time for time, _ in branch.measures) > decided


def branch_time(branch, cycle):
    return trim.edge_time(cycle - 1) + trim.SETUP + 1e-6


def test_the_run_is_one_transient_that_ends_when_done_rises():
    plan = trim.Plan([0], untrimmed=False)
    control = plan.control(0.6)
    assert "resume" not in control
    assert [line for line in control if line.startswith("stop ")] == ["stop when v(done) > 0.5"]
    assert [line for line in control if line.startswith("tran ")] == [f"tran 100n {plan.stop():.9g} 0 0.2u"]
    assert control.index("stop when v(done) > 0.5") < control.index(f"tran 100n {plan.stop():.9g} 0 0.2u")
    run = control.index(f"tran 100n {plan.stop():.9g} 0 0.2u")
    assert all(index > run for index, line in enumerate(control) if line.startswith("meas "))
    # the code is taken from the selector that rose, the lowest of two only if it came last
    for code in range(6):
        chose = control.index(f"meas tran chose{code} max v(sel{code})")
        assert control[control.index(f"if chose{code} gt 0.5") + 1] == f"let passed = {code}"
        assert chose < control.index('echo "search_passed = $&passed"')
    assert control.index("if chose1 gt 0.5") < control.index("if chose4 gt 0.5")


def test_a_code_is_measured_only_up_to_the_chosen_one():
    plan = trim.Plan([0], untrimmed=False)
    control = plan.control(0.6)
    zero, one = plan.blocks[0][2]
    later = plan.blocks[3][2][1]["name"]
    measured = next(index for index, line in enumerate(control) if line.startswith(f"meas tran {later} "))
    assert [line for line in control[:measured] if line.startswith("if reach")][-1] == "if reach ge 3"
    first = next(index for index, line in enumerate(control) if line.startswith(f"meas tran {one['name']} "))
    assert control.index("if reach ge 0") < first < control.index("if reach ge 1")
    assert control.index("let reach = 5") < control.index("if reach ge 0")
    for code in range(6):
        start = control.index(f"if passed eq {code}")
        assert control[start + 1].startswith("meas tran v")
        assert start > control.index("if reach ge 5")


# the decision in the circuit

def circuit_values(lines, reads, time):
    """Every node of the decision lines at a time, with each held node at its read's made-up value."""
    waves, expressions, switches = {}, {}, {}
    threshold = float(re.search(r"^\.model choice sw vt=(\S+) ", "\n".join(lines), re.M).group(1))
    for line in lines:
        words = line.split()
        if words[0].startswith("v") and "pwl(" in line:
            numbers = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
            waves[words[1]] = list(zip(numbers[::2], numbers[1::2]))
        elif words[0].startswith("v"):
            waves[words[1]] = [(0.0, float(words[3]))]
        elif words[0].startswith("b") and " v = " in line:
            expressions[words[1]] = line.split(" v = ", 1)[1]
        elif words[0].startswith("s"):
            switches[words[1]] = (words[2], words[3])

    def value(node):
        if node in waves:
            return float(numpy.interp(time, *zip(*waves[node])))
        if node in switches:
            closed = value(switches[node][1]) > threshold
            return value(switches[node][0]) if closed else 0.0
        if node.startswith("held_"):
            return reads[node[len("held_"):]]
        expression = re.sub(r"v\((\w+)\)", r'value("\1")', expressions[node])
        return eval(expression, {"value": value, "u": lambda level: float(level > 0)})
    return value


def decided(plan, reads, vdd=0.6):
    """The selectors just after each decision, and done as a function of time."""
    lines = plan.decision(vdd)
    times = [time for time, _ in trim.decisions_of(plan.blocks)]
    selectors = [circuit_values(lines, reads, time + 20e-9)(f"sel{code}") for code, time in enumerate(times)]
    return selectors, lambda time: circuit_values(lines, reads, time)("done")


def ends_at(plan, done, end):
    """Whether done stays low at every decision and end before this one, and rises 10 ns after it."""
    ends, unpassed = plan.finishes()
    earlier = [time for time in ends + [unpassed] + [time for time, _ in trim.decisions_of(plan.blocks)]
               if time < end - 1e-9]
    return all(done(time + 10e-9) == 0 for time in earlier) and done(end - 10e-9) == 0 and done(end + 10e-9) == 1


def made_up_reads(plan, passing, vdd=0.6):
    reads = {}
    for code, (_, _, checks) in enumerate(plan.blocks):
        for check in checks:
            right = code in passing
            reads[check["name"]] = (int(check["expect"]) if right else 1 - int(check["expect"])) * (vdd - 0.1) + 0.05
    return reads


def test_a_pass_at_code_zero_selects_its_verification_and_ends_it():
    plan = trim.Plan([0], untrimmed=False)
    selectors, done = decided(plan, made_up_reads(plan, {0, 2}))
    assert selectors == [1, 0, 0, 0, 0, 0]
    assert ends_at(plan, done, plan.finishes()[0][0])


def test_the_first_of_two_passes_wins_in_both_orders():
    plan = trim.Plan([0], untrimmed=False)
    ends, _ = plan.finishes()
    selectors, done = decided(plan, made_up_reads(plan, {1, 3}))
    assert selectors == [0, 1, 0, 0, 0, 0]
    assert ends_at(plan, done, ends[1])
    selectors, done = decided(plan, made_up_reads(plan, {3, 4}))
    assert selectors == [0, 0, 0, 1, 0, 0]
    assert ends_at(plan, done, ends[3])
    assert not ends_at(plan, done, ends[4])


def test_a_code_passes_only_with_both_reads_right():
    plan = trim.Plan([0], untrimmed=False)
    reads = made_up_reads(plan, {2})
    for check in plan.blocks[2][2]:
        wrong = dict(reads)
        wrong[check["name"]] = 0.6 - wrong[check["name"]]
        selectors, _ = decided(plan, wrong)
        assert selectors == [0] * 6
    # a read within a few millivolts of half the supply is decided by which side it is on
    reads[plan.blocks[2][2][1]["name"]] = 0.302
    assert decided(plan, reads)[0] == [0, 0, 1, 0, 0, 0]
    reads[plan.blocks[2][2][1]["name"]] = 0.298
    assert decided(plan, reads)[0] == [0] * 6


def test_no_pass_ends_the_run_after_the_last_code():
    plan = trim.Plan([0], untrimmed=False)
    selectors, done = decided(plan, made_up_reads(plan, set()))
    assert selectors == [0] * 6
    ends, unpassed = plan.finishes()
    assert ends_at(plan, done, unpassed)
    assert unpassed == pytest.approx(trim.decisions_of(plan.blocks)[-1][0] + trim.SETUP / 2)
    assert ends[0] == pytest.approx(max(time for time, _ in plan.verifications[0][1].measures) + trim.SETUP / 2)
    assert ends == sorted(ends) and ends[0] < unpassed


def test_each_read_is_held_from_its_own_measure_time():
    plan = trim.Plan([0], untrimmed=False)
    lines = plan.decision(0.6)
    for _, _, checks in plan.blocks:
        for check in checks:
            gate = f"sample_{check['name']}"
            at = check["time"]
            assert circuit_values(lines, {}, at - 50e-9)(gate) == 1
            assert circuit_values(lines, {}, at - 150e-9)(gate) == 0
            assert circuit_values(lines, {}, at + 1e-9)(gate) == 0
            assert f"bheld_{check['name']} 0 held_{check['name']} i = 100u*v({gate})" \
                   f"*(v(dout)-v(held_{check['name']}))" in lines
    # the decision reads dout and drives none of the slice's nodes
    assert not [line for line in lines if "dout" in line.split()[1:3]]
    decision = trim.decisions_of(plan.blocks)[1][0]
    reads = made_up_reads(plan, {1})
    assert circuit_values(lines, reads, decision - 1e-9)("sel1") == 0
    assert circuit_values(lines, reads, decision + 7.5e-9)("sel1") == pytest.approx(0.5, abs=1e-3)
    assert circuit_values(lines, reads, decision + 10e-9)("sel1") == 1


def test_the_deck_is_one_gear_run_from_a_clamped_rest_state(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setattr(trim, "kit_cell", lambda name: [f".subckt {name} A VGND VNB VPB VPWR Y", ".ends"])
    circuit = trim.Slice(present_netlist(), trim.driven_rows([0]), kit(present_netlist()))
    deck = trim.Plan([0], untrimmed=True).deck(circuit, 0.55).split("\n")
    assert deck[0].startswith("haisram6 trim")
    assert ".option method=gear" in deck
    assert sum(line.startswith("tran ") for line in deck) == 1
    assert sum(line.startswith(".ic ") for line in deck) > 100
    assert ".nodeset v(vnwp)=0.31" in deck and sum(line.startswith(".nodeset") for line in deck) == 1
    saved = next(line for line in deck if line.startswith(".save")).split()
    assert "v(dout)" in saved and "v(ftb)" in saved and "v(xcol.xcell15.q)" in saved
    assert len(saved) == 1 + 2 + 16 + 1 + 6
    assert "v(done)" in saved and "v(sel0)" in saved and "v(sel5)" in saved
    assert not [line for line in deck if line.startswith("vsel")]
    assert "bfirst2 first2 0 v = v(ready2)*v(pass2)*(1-v(pass0))*(1-v(pass1))" in deck
    assert "schosen2 chosen2 one first2 0 choice" in deck and "bsel2 sel2 0 v = v(decide2)*v(chosen2)" in deck
    assert sum(line.startswith("bheld_") for line in deck) == 12
    assert "bs_we s_we 0 v = v(s_we_0) + v(sel0)*(v(s_we_1)-v(s_we_0))" in " ".join(deck)


def fake_values(plan, passing, verify_errors=0, vdd=0.6):
    values = {}
    for code, (first, _, checks) in enumerate(plan.blocks[:passing + 1 if passing >= 0 else None]):
        values[f"ftb{first + 1}"] = 0.05 * (code + 1)
        for check in checks:
            good = code == passing
            values[check["name"]] = (int(check["expect"]) if good else 1 - int(check["expect"])) * vdd
    for check in plan.default:
        values[check["name"]] = int(check["expect"]) * vdd
    if passing >= 0:
        start, branch = plan.verifications[passing]
        for index, check in enumerate(branch.checks):
            wrong = index < verify_errors
            values[check["name"]] = (1 - int(check["expect"]) if wrong else int(check["expect"])) * vdd
        values[f"vftb{start}"] = 0.08
        values[f"vftb{start + 2}"] = 0.09
    values["search_passed"] = passing
    return values


@pytest.fixture
def bench(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "0.6")
    monkeypatch.setattr(trim, "Slice", lambda *args, **keywords: None)
    monkeypatch.setattr(trim.Plan, "deck", lambda self, circuit, vdd: "")

    def use(passing, verify_errors=0, error=None, untrimmed=True):
        def simulate(name, text):
            if error:
                raise error
            plan = trim.Plan([0], untrimmed)
            return fake_values(plan, passing, verify_errors)
        monkeypatch.setattr(trim, "simulate", simulate)
        monkeypatch.setattr(trim, "read_netlist", lambda path: "")
        monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    return use


def test_the_verification_of_the_passing_code_gives_the_figures(bench):
    bench(2)
    found, (errors, margin, ftb), default = trim.run([0], untrimmed=True)
    assert found == 3
    assert errors == 0 and margin == pytest.approx(0.3)
    assert ftb == pytest.approx(0.09)
    assert default == (0, pytest.approx(0.3))
    bench(0, verify_errors=2)
    found, (errors, _, _), _ = trim.run([0], untrimmed=True)
    assert found == 1 and errors == 2


def test_no_pass_gives_the_strongest_codes_figures(bench):
    bench(-1)
    found, (errors, _, ftb), _ = trim.run([0], untrimmed=True)
    assert found == trim.FAILED_CODE
    assert errors == 2
    assert ftb == pytest.approx(0.3)


def test_a_run_that_switched_after_another_code_fails(bench, monkeypatch):
    bench(1)
    original = trim.simulate

    def shifted(name, text):
        values = original(name, text)
        values["search_passed"] = 2
        return values
    monkeypatch.setattr(trim, "simulate", shifted)
    with pytest.raises(trim.MeasureError):
        trim.run([0], untrimmed=True)


def test_a_run_without_the_chosen_code_fails(bench, monkeypatch):
    bench(0)
    original = trim.simulate

    def unreported(name, text):
        values = original(name, text)
        del values["search_passed"]
        return values
    monkeypatch.setattr(trim, "simulate", unreported)
    with pytest.raises(trim.MeasureError):
        trim.run([0], untrimmed=True)


def test_a_fallback_fails_the_bench_and_says_so(bench, monkeypatch, capsys):
    bench(1, error=OperatingPointError("the operating point of trim.log did not converge"))
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")
    monkeypatch.setattr(trim, "take_slot", lambda pool, count: None)
    assert trim.main() == 1
    output = capsys.readouterr()
    assert "op_converged = 0" in output.out and "trim_code" not in output.out
    assert "did not converge" in output.err


def test_a_converged_run_prints_its_figures(bench, monkeypatch, capsys):
    bench(4, untrimmed=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")
    monkeypatch.setattr(trim, "take_slot", lambda pool, count: None)
    assert trim.main() == 0
    lines = capsys.readouterr().out.split("\n")
    assert lines[:3] == ["op_converged = 1", "trim_code = 5", "rows_verified = 1"]
    assert "write_ok = 1" in lines and "ftb_mv = 90.00" in lines


# the slice's blocks from the top netlist

def test_the_blocks_come_from_the_present_top():
    top = trim.subcircuit(read(os.path.join(ROOT, "cells", "haisram6.spice")), "haisram6")
    lines = {line.split()[0]: line for line in trim.top_blocks(top)}
    assert sorted(lines) == ["xdec", "xftbias", "xio0", "xtiming", "xwell"]
    assert lines["xio0"] == "xio0 bl dq0 dqb0 pdis wde wdeb rde rdeb kon konb dout vnwp vdd 0 haisram6_colio"
    assert lines["xdec"].startswith("xdec a0 a1 a2 a3 ab0 ab1 ab2 ab3 wq go wl0 ")
    assert lines["xdec"].endswith(" wlb15 vnwp vdd 0 haisram6_decoder_slice")
    assert " go " in lines["xtiming"] and " kon konb " in lines["xtiming"] and " vss " not in lines["xtiming"]


def test_the_blocks_follow_the_new_ports():
    lines = {line.split()[0]: line for line in trim.top_blocks(trim.subcircuit(new_netlist(), "haisram6"))}
    assert lines["xtiming"] == ("xtiming clk wq hold_en pd0 pd1 ftb go wrp wrpb wde wdeb rde rdeb kon konb pdis hld "
                                "hldb len lenb vnwp vdd 0 haisram6_timing")
    assert lines["xio0"] == "xio0 bl dq0 dqb0 pdis wde wdeb rde rdeb kon konb dout vnwp vdd 0 haisram6_colio"
    assert lines["xdec"].startswith("xdec a0 a1 a2 a3 ab0 ab1 ab2 ab3 wq go wl0 ")


def test_a_top_without_one_of_the_blocks_is_refused():
    top = trim.subcircuit(new_netlist(), "haisram6")
    with pytest.raises(trim.MeasureError):
        trim.top_blocks([line for line in top if not line.startswith("xftbias ")])
    doubled = top[:-1] + ["xtiming2 " + next(line for line in top if line.startswith("xtiming "))[8:]] + top[-1:]
    with pytest.raises(trim.MeasureError):
        trim.top_blocks(doubled)


def test_the_top_comes_from_the_netlist_where_it_is():
    # the made-up top has no trim search and the project's top has one
    assert not [line for line in trim.top_netlist(new_netlist()) if line.startswith("xtrim ")]
    assert [line for line in trim.top_netlist(present_netlist()) if line.startswith("xtrim ")]


# the decoder's rows that the slice leaves out

def present_decoder():
    return trim.subcircuit(read(os.path.join(ROOT, "cells", "haisram6_decoder.spice")), "haisram6_decoder")


def loads(lines):
    return {line.split()[1]: float(line.split()[3].rstrip("f")) for line in lines if line.startswith("cslice_")}


def test_slice_decoder_keeps_the_drivers_of_the_driven_rows_only():
    lines = trim.decoder_slice(present_decoder(), {0, 15}, kit(), prune=False)
    assert lines[0].startswith(".subckt haisram6_decoder_slice ")
    assert lines[-1] == ".ends haisram6_decoder_slice"
    cells = [line.split()[-1] for line in lines if line.startswith("x")]
    assert cells.count("sky130_fd_sc_hd__nand4_2") == 16
    assert cells.count("sky130_fd_sc_hd__inv_4") == 16
    assert cells.count("sky130_fd_sc_hd__nor2_4") == 16
    # a nand2_8 each for wlb and wl of the two driven rows, their inv_16 and the inv_16 on wq
    assert cells.count("sky130_fd_sc_hd__nand2_8") == 4
    assert cells.count("sky130_fd_sc_hd__inv_16") == 3
    names = {line.split()[0] for line in lines if line.strip()}
    assert {"xwlb0", "xwlx15", "xwl15"} <= names and not {"xwlb1", "xwlx14", "xwl7"} & names


def test_slice_decoder_holds_idle_rows_off_and_keeps_their_load():
    lines = trim.decoder_slice(present_decoder(), {15}, kit(), prune=False)
    ties = [line.split() for line in lines if line.startswith("rslice_")]
    assert ["rslice_wlb3", "wlb3", "vdd", "1k"] in ties and ["rslice_wl3", "wl3", "vss", "1k"] in ties
    assert len(ties) == 30
    found = loads(lines)
    # fifteen rows of two nand2_8 a inputs on go
    assert found["go"] == pytest.approx(15 * 2 * 16.933, rel=1e-3)
    # the selects of a row left out keep their inv_4 and nor2_4 and carry the drivers' b inputs
    assert found["row3"] == pytest.approx(17.205, rel=1e-3)
    assert found["rw3"] == pytest.approx(17.205, rel=1e-3)
    assert "row15" not in found and "rw15" not in found and "wlx3" not in found
    assert "wq" not in found and "wqb" not in found


def test_pruned_decoder_drops_the_row_selects_and_keeps_their_load_on_the_latches():
    lines = trim.decoder_slice(present_decoder(), {0, 15}, kit())
    cells = [line.split()[-1] for line in lines if line.startswith("x")]
    assert cells.count("sky130_fd_sc_hd__nand4_2") == 2 and cells.count("sky130_fd_sc_hd__inv_4") == 2
    assert cells.count("sky130_fd_sc_hd__nor2_4") == 2
    names = {line.split()[0] for line in lines if line.startswith("x")}
    assert names == {f"{prefix}{row}" for prefix in ("xsel", "xrow", "xrw", "xwlb", "xwlx", "xwl")
                     for row in (0, 15)} | {"xwqb"}
    found = loads(lines)
    assert found["go"] == pytest.approx(14 * 2 * 16.933, rel=1e-3)
    # the inv_16 on wq stays for the two kept row selects and carries the other fourteen nor2_4 b inputs
    assert found["wqb"] == pytest.approx(14 * 8.687, rel=1e-3)
    assert "wq" not in found
    # each address line feeds eight nand4_2 row selects, seven of them left out, on pins that differ by row
    assert 7 * 4.29 < found["a0"] < 7 * 4.44 and 7 * 4.29 < found["ab3"] < 7 * 4.44
    assert not any(net.startswith(("row", "rw")) for net in found)
    assert set(found) == {"go", "wqb"} | {f"a{bit}" for bit in range(4)} | {f"ab{bit}" for bit in range(4)}
    assert len([line for line in lines if line.startswith("rslice_")]) == 28


def test_pruned_decoder_with_the_new_ports():
    decoder = trim.subcircuit(new_netlist(), "haisram6_decoder")
    lines = trim.decoder_slice(decoder, {0, 15}, kit())
    names = {line.split()[0] for line in lines if line.startswith("x")}
    assert names == {f"{prefix}{row}" for prefix in ("xsel", "xrow", "xrws", "xrw", "xwlb", "xwlx", "xwl")
                     for row in (0, 15)}
    found = loads(lines)
    assert found["go"] == pytest.approx(14 * (8.537 + 8.537), rel=1e-3)
    assert found["wq"] == pytest.approx(14 * 2.324, rel=1e-3)
    assert set(found) == {"go", "wq"} | {f"a{bit}" for bit in range(4)} | {f"ab{bit}" for bit in range(4)}
    assert len([line for line in lines if line.startswith("rslice_")]) == 28


def test_decoder_with_the_new_ports_unpruned_loads_its_inner_selects():
    decoder = trim.subcircuit(new_netlist(), "haisram6_decoder")
    found = loads(trim.decoder_slice(decoder, {15}, kit(), prune=False))
    assert found["go"] == pytest.approx(15 * 2 * 8.537, rel=1e-3)
    assert found["row4"] == pytest.approx(8.83, rel=1e-3)
    assert found["rw4"] == pytest.approx(8.83, rel=1e-3)
    assert "wq" not in found


def test_slice_decoder_refuses_a_damaged_decoder():
    lines = present_decoder()
    with pytest.raises(trim.MeasureError, match="three driver cells"):
        trim.decoder_slice([line for line in lines if not line.startswith("xwlx7 ")], {15}, kit())
    with pytest.raises(trim.MeasureError, match="subcircuit is missing"):
        trim.decoder_slice(lines[1:], {15}, kit())
    with pytest.raises(trim.MeasureError, match="haisram6_timing is not in"):
        trim.subcircuit("\n".join(lines), "haisram6_timing")
    with pytest.raises(trim.MeasureError, match="buf_16 is not in"):
        trim.decoder_slice([line.replace("sky130_fd_sc_hd__inv_16", "sky130_fd_sc_hd__buf_16") for line in lines],
                           {15}, kit())


def test_a_kit_cell_with_the_wrong_port_count_is_refused():
    lines = present_decoder()
    damaged = [line.replace(" vss vss vnwp vdd wlx3 ", " vss vnwp vdd wlx3 ") for line in lines]
    assert damaged != lines
    with pytest.raises(trim.MeasureError, match="nand2_8 has 7 ports, but an instance gives 6"):
        trim.decoder_slice(damaged, {15}, kit())


def test_liberty_pins_and_their_direction():
    pins = kit().pins("sky130_fd_sc_hd__nand4_4")
    assert pins["D"] == ("input", pytest.approx(8.739))
    assert pins["A"][1] < pins["D"][1]
    assert pins["Y"][0] == "output"
    pins = kit().pins("sky130_fd_sc_hd__nand2_8")
    assert pins["A"] == ("input", pytest.approx(16.933)) and pins["B"] == ("input", pytest.approx(17.205))
    assert pins["Y"] == ("output", 0.0)
    pins = kit().pins("sky130_fd_sc_hd__nor2_4")
    assert pins["A"] == ("input", pytest.approx(8.733)) and pins["B"] == ("input", pytest.approx(8.687))
    with pytest.raises(trim.MeasureError):
        trim.Kit("", os.path.join(CASES, "trim_absent.lib")).pins("sky130_fd_sc_hd__nand4_4")


# state at rest

def present_slice():
    text = present_netlist()
    return trim.Slice(text, trim.driven_rows([0]), kit(text))


def rest(circuit, data=None):
    lines = trim.rest_state(circuit, trim.idle_levels(), data or trim.initial_data(), 0.55)
    found = {}
    for line in lines:
        node, value = line.split(" v(", 1)[1].split(")=")
        found[node] = value
    return found


def test_rest_state_state_the_cells_rails_and_enables():
    found = rest(present_slice())
    assert found["xcol.xcell3.q"] == "{1*vdd}" and found["xcol.xcell3.qb"] == "{0*vdd}"
    assert found["xcol.xcell4.q"] == "{0*vdd}"
    assert found["xcol.vvdd"] == "{1*vdd}" and found["xcol.vgnd"] == "{0*vdd}"
    assert found["wl15"] == "{0*vdd}" and found["wlb15"] == "{1*vdd}" and found["bl"] == "{0*vdd}"
    assert found["hld"] == "{0*vdd}" and found["hldb"] == "{1*vdd}" and found["ftb"] == "{0*vdd}"
    assert found["go"] == "{0*vdd}" and found["kon"] == "{1*vdd}" and found["konb"] == "{0*vdd}"
    assert found["xtiming.endst"] == "{1*vdd}" and found["xtiming.done"] == "{0*vdd}"
    assert found["xtiming.rwlb"] == "{1*vdd}" and found["xtiming.rwl"] == "{0*vdd}"
    assert found["xdec.wlx15"] == "{1*vdd}" and "xdec.wlx3" not in found
    assert "pul" not in found
    assert found["vnwp"] == "0.31"


def test_rest_state_follow_the_stored_data_in_both_orders():
    data = {row: 1 - row % 2 for row in range(16)}
    found = rest(present_slice(), data)
    assert found["xcol.xcell3.q"] == "{0*vdd}" and found["xcol.xcell4.q"] == "{1*vdd}"


def test_rest_state_take_the_idle_levels_onto_the_slice():
    found = rest(present_slice())
    levels = trim.idle_levels()
    assert found["xtiming.rwlbon"] == f"{{{levels['xtop.xtiming.rwlbon']}*vdd}}"
    assert found["xio0.keep"] == f"{{{levels['xtop.xio0.keep']}*vdd}}"
    assert found["c1"] == "{1*vdd}" and found["cb1"] == "{0*vdd}" and found["wq"] == "{0*vdd}"
    # held or absent in the slice: hold levels, pins, other columns, the search and the rows left out
    assert not [node for node in found if node.startswith(("xftbias.", "xio1", "xtrim", "xarr", "own"))]
    assert "xdec.rowb0" in found and "xdec.rowb3" not in found and "xdec.wlx3" not in found
    assert "xtiming.pk" not in found


def test_rest_state_need_the_column():
    circuit = present_slice()
    circuit.instances = [line for line in circuit.instances if not line.startswith("xcol ")]
    with pytest.raises(trim.MeasureError, match="xcol"):
        rest(circuit)


def test_rest_state_need_the_stored_end_state(monkeypatch):
    circuit = present_slice()
    timing = circuit.definitions["haisram6_timing"]
    monkeypatch.setitem(circuit.definitions, "haisram6_timing",
                        [timing[0]] + [line.replace(" endst ", " endx2 ") for line in timing[1:]])
    with pytest.raises(trim.MeasureError, match="xtiming.endst"):
        rest(circuit)


def test_node_names_are_checked_through_the_hierarchy():
    circuit = present_slice()
    assert circuit.has_node("xtiming.xrload0.q")
    assert circuit.has_node("xcol.xcell7.qb")
    assert not circuit.has_node("xtiming.xrload0.nowhere")
    assert not circuit.has_node("xdec.wlx3")
    assert circuit.has_node("xdec.wlx15")
