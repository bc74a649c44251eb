#!/usr/bin/env python3
"""Trim bench on a column slice: the search code by code, then the chosen rows written and read with its result."""

import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from gen_benches import GMIN, PERIOD, ROWS, SETUP, Stimulus, edge_time  # noqa: E402
from measure import MeasureError, count_errors, read_values  # noqa: E402
from slots import take_slot  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SEARCH_ROW = 15
STRONGEST_CODE = 5
DEFAULT_CODE = 2
FAILED_CODE = 7
# the slice is data bit 0, where the search's checkerboard (16'hAAAA) holds 0
CHECKERBOARD_BIT = 0
# slice runs started by hand beside a sign-off run share out these slots, so memory stays bounded
SLOTS = int(os.environ.get("TRIM_SLOTS", "8"))
# gate and wire load of the 15 columns that the slice leaves out
OTHER_COLUMNS_WORDLINE = "15f"
OTHER_COLUMNS_FOOTER = "20f"
# input capacitance of the kit's nand3_4 and nand4_4 at tt (Liberty, in fF), for the row drivers that the
# slice leaves out; the Liberty figures are taken at 1.8 V, which overstates the load at 0.55 V
DRIVER_INPUT_FF = {"clk": 8.663 + 8.459, "pul": 8.587 + 8.472, "wq": 8.739}


def kit_cell(name):
    """A kit cell's subcircuit from the PDK, for the dout load that no listed block uses."""
    path = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                        "sky130_fd_sc_hd.spice")
    with open(path) as library:
        return subcircuit(library.read(), name)


def initial_data():
    return {row: row % 2 for row in range(ROWS)}


def subcircuit(text, name):
    """The lines of one .subckt of a netlist, from its .subckt line to its .ends."""
    lines, inside = [], False
    for line in text.split("\n"):
        if line.lower().startswith(f".subckt {name} "):
            inside = True
        if inside:
            lines.append(line.rstrip())
            if line.lower().startswith(".ends"):
                return lines
    raise MeasureError(f"{name} is not in the netlist")


def decoder_slice(decoder, driven):
    """The decoder with the wlb and wl drivers of the driven rows only, renamed haisram6_decoder_slice.

    Every row select stays, so the latches see their whole load. Each row left out has its wlb held at vdd
    and its wl at vss through 1 kOhm, and the inputs of its two drivers stay on clk, pul and wq as
    capacitors.
    """
    if not decoder or not decoder[0].lower().startswith(".subckt haisram6_decoder "):
        raise MeasureError("the decoder subcircuit is missing")
    kept, counts = [decoder[0].replace("haisram6_decoder", "haisram6_decoder_slice", 1)], {}
    for line in decoder[1:-1]:
        words = line.split()
        prefix = next((name for name in ("xwlb", "xwlx", "xwl") if words and words[0].startswith(name)
                       and words[0][len(name):].isdigit()), None)
        if prefix:
            row = int(words[0][len(prefix):])
            counts[row] = counts.get(row, 0) + 1
            if row not in driven:
                continue
        kept.append(line)
    if sorted(counts) != list(range(ROWS)) or set(counts.values()) != {3}:
        raise MeasureError("the decoder does not have three driver cells for each of its rows")
    idle = [row for row in range(ROWS) if row not in driven]
    for row in idle:
        kept += [f"rslice_wlb{row} wlb{row} vdd 1k", f"rslice_wl{row} wl{row} vss 1k"]
    for node, load in DRIVER_INPUT_FF.items():
        kept.append(f"cslice_{node} {node} vss {load * len(idle):.4g}f")
    return kept + [".ends haisram6_decoder_slice"]


def slice_lines(driven):
    with open(os.environ["SIGNOFF_NETLIST"]) as netlist:
        decoder = decoder_slice(subcircuit(netlist.read(), "haisram6_decoder"), driven)
    lines = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {os.path.join(ROOT, 'cells', 'haisram6_column.spice')}", ""]
    lines += kit_cell("sky130_fd_sc_hd__inv_1") + [""] + decoder + ["", "vdd vdd 0 {vdd}"]
    latched = [(f"addr{bit}", f"a{bit}", f"ab{bit}") for bit in range(4)]
    latched += [("din0", "dq0", "dqb0"), ("we", "wq", "wqb")]
    latched += [(f"ft{bit}", f"c{bit}", f"cb{bit}") for bit in range(3)]
    lines += ["vs_own s_own 0 0", "rs_own s_own own 1k", "vs_trim_start s_trim_start 0 {vdd}",
              "rs_trim_start s_trim_start trim_start 1k", "xsel own trim_start sel selb vnwp vdd 0 haisram6_inselect"]
    for pin, true, complement in latched:
        lines.append(f"xl_{pin} {pin} 0 sel selb len lenb {true} {complement} vnwp vdd 0 haisram6_inlatch")
    rows = range(ROWS)
    wordlines = " ".join(f"wl{row}" for row in rows) + " " + " ".join(f"wlb{row}" for row in rows)
    lines += ["xwell vnwp vdd 0 haisram6_wellbias",
              "xtiming clk wq hold_en pd0 pd1 ftb pul wrp wrpb wde wdeb rde rdeb pdis hld hldb len lenb vnwp vdd 0 "
              "haisram6_timing",
              f"xdec a0 a1 a2 a3 ab0 ab1 ab2 ab3 wq clk pul {wordlines} vnwp vdd 0 haisram6_decoder_slice",
              "xftbias c0 c1 c2 cb0 cb1 cb2 wrp wrpb hld hldb ftb vnwp vdd 0 haisram6_ftbias",
              f"xcol bl {wordlines} wrp wrpb hld hldb ftb vnwp vdd 0 haisram6_column",
              "xio bl dq0 dqb0 pdis wde wdeb rde rdeb dout vnwp vdd 0 haisram6_colio",
              "xload dout 0 0 vnwp vdd doutb sky130_fd_sc_hd__inv_1",
              f"cwftb ftb 0 {OTHER_COLUMNS_FOOTER}"]
    for row in rows:
        lines += [f"cwwl{row} wl{row} 0 {OTHER_COLUMNS_WORDLINE}", f"cwwlb{row} wlb{row} 0 {OTHER_COLUMNS_WORDLINE}"]
    wave = f"pulse(0 {{vdd}} {PERIOD:.9g} 5n 5n {PERIOD / 2 - 5e-9:.9g} {PERIOD:.9g})"
    lines += [f"vs_clk s_clk 0 {wave}", "rs_clk s_clk clk 1k"]
    return lines


class Slice:
    """One deck of accesses on the slice, with what every read and cell must hold."""

    def __init__(self, data, driven):
        self.driven = set(driven)
        self.stimulus = Stimulus()
        self.data = dict(data)
        self.cycle = 0
        # (latest time that it reads, control line) of every measure
        self.measures = []
        self.checks = []
        self.saves = {"dout", "ftb"}
        for pin in ("hold_en", "we", "din0"):
            self.stimulus.set(pin, 0.0, 0)
        self.stimulus.set("pd0", 0.0, 1)
        self.stimulus.set("pd1", 0.0, 0)

    def access(self, row, code, write=None, expect=None):
        if row not in self.driven:
            raise MeasureError(f"row {row} has no driver in the slice")
        time = 0.0 if self.cycle == 0 else edge_time(self.cycle - 1) + SETUP
        for bit in range(4):
            self.stimulus.set(f"addr{bit}", time, (row >> bit) & 1)
        for bit in range(3):
            self.stimulus.set(f"ft{bit}", time, (code >> bit) & 1)
        self.stimulus.set("we", time, 0 if write is None else 1)
        sample = edge_time(self.cycle + 1) - SETUP
        if write is not None:
            self.stimulus.set("din0", time, write)
            self.data[row] = write
            self.measures.append((sample, f"meas tran ftb{self.cycle} max v(ftb) from={edge_time(self.cycle):.9g} "
                                          f"to={sample:.9g}"))
        if expect is not None:
            self.check(f"r{self.cycle}", "dout", sample, expect)
        self.cycle += 1

    def check(self, name, node, time, expect):
        self.measures.append((time, f"meas tran {name} find v({node}) at={time:.9g}"))
        self.saves.add(node)
        self.checks.append({"name": name, "kind": "bit", "expect": str(expect)})

    def check_cells(self, tag):
        time = edge_time(self.cycle) - SETUP
        for row, value in self.data.items():
            self.check(f"s{tag}_{row}", f"xcol.xcell{row}.q", time, value)

    def deck(self, initial, decisions=()):
        """The deck, paused at each decision and resumed only while one of its checks fails.

        A decision is the time of its last check and the (name, expected bit) of its checks, so a search
        ends at its first passing code, as the search logic does.
        """
        stop = edge_time(self.cycle) + PERIOD / 2
        threshold = float(os.environ["SIGNOFF_VDD"]) / 2
        lines = ["haisram6 trim: column slice with the drivers of its accessed rows, i/o, timing and footer bias"]
        lines += slice_lines(self.driven) + self.stimulus.lines()
        for row, value in initial.items():
            lines.append(f".ic v(xcol.xcell{row}.q)={{{value}*vdd}} v(xcol.xcell{row}.qb)={{{1 - value}*vdd}}")
        # the default gmin across every junction on vnwp outweighs the well bias at 0 C
        lines.append(f".option gmin={GMIN:g}")
        lines += [f".save {' '.join('v(' + node + ')' for node in sorted(self.saves))}",
                  ".control", "set num_threads=1", "let going = 1"]
        waiting = sorted(self.measures)
        for index, (time, checks) in enumerate(list(decisions) + [(stop, None)]):
            pause = [f"stop when time > {time:.9g}"] if checks else []
            if index == 0:
                # a step of 1 us can jump across the end of a write pulse and swap every cell of the column
                lines += pause + [f"tran 100n {stop:.9g} 0 0.2u"]
            else:
                lines += ["if going", "delete all"] + pause + ["resume", "end"]
            lines += ["if going"] + [line for when, line in waiting if when <= time]
            waiting = [(when, line) for when, line in waiting if when > time]
            if checks:
                passed = " and ".join(f"({name} {'gt' if expect else 'lt'} {threshold:.9g})"
                                      for name, expect in checks)
                lines += [f"if {passed}", "let going = 0", "end"]
            lines += ["end"]
        lines += [".endc", ".end", ""]
        return "\n".join(lines)


def simulate(name, accesses, initial, decisions=()):
    deck_path = os.path.join(os.environ["SIGNOFF_DIR"], f"{name}.sp")
    log_path = os.path.join(os.environ["SIGNOFF_DIR"], f"{name}.log")
    with open(deck_path, "w") as handle:
        handle.write(accesses.deck(initial, decisions))
    result = subprocess.run(["ngspice", "-b", "-o", log_path, deck_path], capture_output=True, text=True,
                            cwd=os.environ["SIGNOFF_DIR"])
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on {name}, see {log_path}")
    return read_values(log_path)


def search_accesses(accesses):
    """The search's accesses for every code, and the checks that decide each code."""
    board = CHECKERBOARD_BIT
    blocks = []
    for code in range(STRONGEST_CODE + 1):
        accesses.checks = []
        first = accesses.cycle
        accesses.access(SEARCH_ROW, STRONGEST_CODE, write=1 - board)
        accesses.access(SEARCH_ROW, code, write=board)
        accesses.access(SEARCH_ROW, code, expect=board)
        accesses.access(SEARCH_ROW, code, write=1 - board)
        accesses.access(SEARCH_ROW, code, expect=1 - board)
        blocks.append((first, accesses.cycle, accesses.checks))
    accesses.checks = []
    return blocks


def decisions_of(blocks):
    return [(edge_time(last) - SETUP, [(check["name"], int(check["expect"])) for check in checks])
            for _, last, checks in blocks]


def judge_search(blocks, values, vdd):
    """Pass or fail of each code in turn up to the first pass, and the last tried code's figures."""
    passes, last = [], None
    for first, end, checks in blocks:
        errors, margin = count_errors(checks, values, vdd)
        last = errors, margin, largest_ftb(values, first, end)
        passes.append(errors == 0)
        if errors == 0:
            break
    return passes, last


def largest_ftb(values, first, end=None):
    ftb = [value for key, value in values.items()
           if key.startswith("ftb") and int(key[3:]) >= first and (end is None or int(key[3:]) < end)]
    return max(ftb) if ftb else None


def driven_rows(rows):
    """The rows whose drivers the slice carries: the search's row and the rows that are verified."""
    return {SEARCH_ROW, *rows}


def search(rows, untrimmed):
    """The search in one run, paused at its first passing code.

    Untrimmed, the rows are first written and read with the default code, as an untrimmed part does, and
    their errors and margin come back beside the search's.
    """
    vdd = float(os.environ["SIGNOFF_VDD"])
    accesses = Slice(initial_data(), driven_rows(rows))
    default = None
    if untrimmed:
        written_and_read(accesses, DEFAULT_CODE, rows, tag="d")
        default, accesses.checks = accesses.checks, []
    blocks = search_accesses(accesses)
    # the last code needs no pause, since the run ends there
    values = simulate("search", accesses, initial_data(), decisions_of(blocks)[:-1])
    passes, last = judge_search(blocks, values, vdd)
    if default is not None:
        default = count_errors(default, values, vdd)
    return passes, last, default


def choose_code(passes):
    """The search's result from its pass or fail per code, in the order it tries them."""
    for code, passed in enumerate(passes):
        if passed:
            return min(code + 1, STRONGEST_CODE)
    return FAILED_CODE


def written_and_read(accesses, code, rows, tag=""):
    """Both polarities written and read in each row given, every cell checked after each row's first write."""
    for row in rows:
        flipped = 1 - accesses.data[row]
        restored = accesses.data[row]
        accesses.access(row, code, write=flipped)
        accesses.check_cells(f"{tag}{row}a")
        accesses.access(row, code, expect=flipped)
        accesses.access(row, code, write=restored)
        accesses.access(row, code, expect=restored)
    accesses.check_cells(f"{tag}end")


def verify(name, code, rows):
    """Errors, worst margin and largest ftb of the rows written and read with one code."""
    accesses = Slice(initial_data(), driven_rows(rows))
    written_and_read(accesses, code, rows)
    values = simulate(name, accesses, initial_data())
    errors, margin = count_errors(accesses.checks, values, float(os.environ["SIGNOFF_VDD"]))
    return errors, margin, largest_ftb(values, 0)


def nominal():
    with open(os.environ["SIGNOFF_HEADER"]) as header:
        return "MC_MM_SWITCH=1" not in header.read()


def main():
    rows = [int(row) for row in os.environ.get("TRIM_ROWS", "0").split()]
    slot = take_slot("slice_slots", SLOTS)  # noqa: F841, released when the process ends
    try:
        untrimmed = os.environ.get("SIGNOFF_CORNER") == "tt" and nominal()
        passes, searched, default = search(rows, untrimmed)
        found = choose_code(passes)
        print(f"trim_code = {found}")
        if found == FAILED_CODE:
            # the part flags a failed trim and has no code to write with; the figures are the strongest code's
            errors, margin, ftb = searched
            print("rows_verified = 0")
            print("write_ok = 0")
        else:
            errors, margin, ftb = verify("trimmed", found, rows)
            print(f"rows_verified = {len(rows)}")
            print(f"write_ok = {int(errors == 0)}")
        print(f"write_errors = {errors}")
        print(f"margin_mv = {margin * 1e3:.2f}")
        print(f"ftb_mv = {ftb * 1e3:.2f}")
        if default is not None:
            errors, margin = default
            print(f"default_ok = {int(errors == 0)}")
            print(f"default_margin_mv = {margin * 1e3:.2f}")
    except (MeasureError, KeyError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
