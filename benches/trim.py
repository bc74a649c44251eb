#!/usr/bin/env python3
"""Trim bench on a column slice: the search code by code, then in the same run the chosen rows written and read
with its result."""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from gen_benches import (EDGE, GMIN, PERIOD, ROWS, SETUP, TIMING_IDLE, TOP_IDLE, WELL_BIAS_START,  # noqa: E402
                         Stimulus, edge_time, idle_levels)
from measure import MeasureError, count_errors, read_values  # noqa: E402
from oplog import OperatingPointError, check as check_log  # noqa: E402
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
METHOD = "gear"
PRUNE = True
KIT = "sky130_fd_sc_hd__"
LIBERTY = os.path.join("sky130A", "libs.ref", "sky130_fd_sc_hd", "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")

# blocks that the slice takes from the top netlist, and the top's nets that the slice names otherwise
TOP_BLOCKS = ("haisram6_timing", "haisram6_decoder", "haisram6_ftbias", "haisram6_wellbias")
TOP_NETS = {"vss": "0", "bl0": "bl", "dout0": "dout"}
DRIVERS = ("xwlb", "xwlx", "xwl")
# the slice's latches under the top's instance names, so that the idle levels reach them
LATCHES = [(f"xla{bit}", f"addr{bit}", f"a{bit}", f"ab{bit}") for bit in range(4)]
LATCHES += [("xld0", "din0", "dq0", "dqb0"), ("xlwe", "we", "wq", "wqb")]
LATCHES += [(f"xlft{bit}", f"ft{bit}", f"c{bit}", f"cb{bit}") for bit in range(3)]
# the pins start as in the idle macro of benches/idle_state.txt, so that its levels hold, but out of hold, and
# move to the first access a microsecond later
START_PINS = {"hold_en": 0, "we": 0, "din0": 0, "pd0": 0, "pd1": 0, "addr0": 0, "addr1": 0, "addr2": 0,
             "addr3": 0, "ft0": 0, "ft1": 1, "ft2": 0}
# idle levels that belong to hold, which the slice never enters
HOLD_NODES = ("xftbias.", "xtiming.pk", "ftb")
# sample and hold of the search's reads: dout charges its held node through a gated conductance, which
# loads dout with nothing, and 1 TOhm gives the op a path to ground
SAMPLE_WIDTH = 100e-9
HOLD_CONDUCTANCE = "100u"
HOLD_CAPACITANCE = "1p"


def logical_lines(text):
    """Netlist lines with '+' continuations joined."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def subcircuit(text, name):
    """The lines of the first .subckt of that name in a netlist, from its .subckt line to its .ends."""
    lines, inside = [], False
    for line in logical_lines(text):
        if line.lower().startswith(f".subckt {name} "):
            inside = True
        if inside:
            lines.append(line)
            if line.lower().startswith(".ends"):
                return lines
    raise MeasureError(f"{name} is not in the netlist")


def subcircuits(text):
    """{name: lines} of every .subckt in a netlist, the first definition of each name."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            current = [line]
            found.setdefault(words[1].lower(), current)
        elif current is not None:
            current.append(line)
            if words and words[0].lower().startswith(".ends"):
                current = None
    return found


def instance(line):
    """(name, nets, cell) of a subcircuit instance line, or None for another line."""
    words = [word for word in line.split() if "=" not in word]
    if len(words) < 3 or not words[0].lower().startswith("x"):
        return None
    return words[0], words[1:-1], words[-1]


def element_nets(line):
    words = line.split()
    if not words or words[0].startswith(("*", ".")):
        return []
    found = instance(line)
    if found:
        return found[1]
    return words[1:3] if words[0][0].lower() in "rcvlbei" else []


def port_names(lines):
    return lines[0].split()[2:]


def subckt_nets(lines):
    nets = set(port_names(lines))
    for line in lines[1:-1]:
        nets.update(element_nets(line))
    return nets


class Kit:
    """Port order from the kit cells' .subckt lines and input pins from the kit's Liberty at tt."""

    def __init__(self, netlist_text, liberty=None):
        self.ports = {name: port_names(lines) for name, lines in subcircuits(netlist_text).items()
                      if name.startswith(KIT)}
        self.liberty = liberty or os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), LIBERTY)
        self.library = None
        self.cells = {}

    def port_list(self, cell):
        if cell not in self.ports:
            self.ports[cell] = port_names(kit_cell(cell))
        return self.ports[cell]

    def pins(self, cell):
        """{pin: (direction, capacitance in fF)} of a kit cell's signal pins."""
        if cell in self.cells:
            return self.cells[cell]
        if self.library is None:
            try:
                with open(self.liberty) as handle:
                    self.library = handle.read()
            except OSError as error:
                raise MeasureError(f"cannot read the kit's Liberty {self.liberty}: {error.strerror}")
        start = self.library.find(f'cell ("{cell}")')
        if start < 0:
            raise MeasureError(f"{cell} is not in {self.liberty}")
        end = re.compile(r"\n\s*cell \(").search(self.library, start + 1)
        text = self.library[start:end.start() if end else len(self.library)]
        pins = {}
        for match in re.finditer(r'\n\s*pin \("(\w+)"\) \{(.*?)(?=\n\s*(?:pin|pg_pin) \(|\Z)', text, re.S):
            direction = re.search(r'\n\s*direction : "(\w+)";', match.group(2))
            capacitance = re.search(r"\n\s*capacitance : ([0-9.eE+-]+);", match.group(2))
            if direction:
                pins[match.group(1)] = (direction.group(1), float(capacitance.group(1)) * 1e3 if capacitance else 0.0)
        if not pins:
            raise MeasureError(f"{cell} has no signal pins in {self.liberty}")
        self.cells[cell] = pins
        return pins

    def connections(self, nets, cell):
        """(input nets with their capacitance in fF, output nets) of one kit cell instance."""
        ports = self.port_list(cell)
        if len(ports) != len(nets):
            raise MeasureError(f"{cell} has {len(ports)} ports, but an instance gives {len(nets)} nets")
        pins = self.pins(cell)
        inputs = [(net, pins[port][1]) for port, net in zip(ports, nets) if pins.get(port, ("",))[0] == "input"]
        outputs = [net for port, net in zip(ports, nets) if pins.get(port, ("",))[0] == "output"]
        return inputs, outputs


def kit_cell(name):
    """A kit cell's subcircuit from the PDK, for the dout load that no listed block uses."""
    path = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A", "libs.ref", "sky130_fd_sc_hd",
                        "spice", "sky130_fd_sc_hd.spice")
    try:
        with open(path) as library:
            return subcircuit(library.read(), name)
    except OSError as error:
        raise MeasureError(f"cannot read the kit's cells {path}: {error.strerror}")


def initial_data():
    return {row: row % 2 for row in range(ROWS)}


def driver_row(name):
    for prefix in DRIVERS:
        if name.startswith(prefix) and name[len(prefix):].isdigit():
            return int(name[len(prefix):])
    return None


def decoder_slice(decoder, driven, kit, prune=True):
    """The decoder with the row drivers of the driven rows only, renamed haisram6_decoder_slice.

    The wlb and wl drivers of every other row go and, with prune, every kit cell that then drives nothing but
    removed cells. Each row left out has its wlb held at vdd and its wl at vss through 1 kOhm, and the
    Liberty input capacitance of the removed cells stays on the nets that still have a driver or come in
    through a port.
    """
    if not decoder or not decoder[0].lower().startswith(".subckt haisram6_decoder "):
        raise MeasureError("the decoder subcircuit is missing")
    ports = set(port_names(decoder))
    cells, counts = {}, {}
    for line in decoder[1:-1]:
        found = instance(line)
        if not found:
            continue
        name, nets, cell = found
        if cell.lower().startswith(KIT):
            cells[name] = kit.connections(nets, cell.lower())
        row = driver_row(name)
        if row is not None:
            counts[row] = counts.get(row, 0) + 1
    if sorted(counts) != list(range(ROWS)) or set(counts.values()) != {3}:
        raise MeasureError("the decoder does not have three driver cells for each of its rows")
    removed = {name for name in cells if driver_row(name) is not None and driver_row(name) not in driven}

    # cells whose outputs feed removed cells alone
    other_users = set(ports)
    for line in decoder[1:-1]:
        found = instance(line)
        if not found or found[0] not in cells:
            other_users.update(element_nets(line))
    while prune:
        users = set(other_users)
        for name, (inputs, _) in cells.items():
            if name not in removed:
                users.update(net for net, _ in inputs)
        idle = {name for name, (_, outputs) in cells.items()
                if name not in removed and outputs and not set(outputs) & users}
        if not idle:
            break
        removed |= idle

    kept_outputs = {net for name, (_, outputs) in cells.items() if name not in removed for net in outputs}
    lost = {net for name in removed for net in cells[name][1]}
    loads = {}
    for name in sorted(removed):
        for net, capacitance in cells[name][0]:
            if net in kept_outputs or net in ports or net not in lost:
                loads[net] = loads.get(net, 0.0) + capacitance
    lines = [decoder[0].replace("haisram6_decoder", "haisram6_decoder_slice", 1)]
    lines += [line for line in decoder[1:-1] if not (instance(line) and instance(line)[0] in removed)]
    for net in sorted(lost & ports, key=natural):
        if re.fullmatch(r"wlb\d+", net):
            lines.append(f"rslice_{net} {net} vdd 1k")
        elif re.fullmatch(r"wl\d+", net):
            lines.append(f"rslice_{net} {net} vss 1k")
        else:
            raise MeasureError(f"the decoder's port {net} loses its driver in the slice")
    for net in sorted(loads, key=natural):
        if loads[net] > 0:
            lines.append(f"cslice_{net} {net} vss {loads[net]:.4g}f")
    return lines + [".ends haisram6_decoder_slice"]


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def pwl(points):
    """A pin's levels as a piecewise-linear wave with 5 ns edges, in the form that Stimulus writes."""
    stimulus = Stimulus()
    stimulus.levels = {"pin": points}
    return stimulus.lines()[0].split(" ", 3)[3]


def top_blocks(top):
    """Instance lines of the blocks that the slice takes from the top, on the slice's nets."""
    lines, seen = [], []
    for line in top[1:-1]:
        found = instance(line)
        if not found:
            continue
        name, nets, cell = found
        if cell in TOP_BLOCKS or (cell == "haisram6_colio" and "bl0" in nets):
            if cell == "haisram6_decoder":
                cell = "haisram6_decoder_slice"
            lines.append(" ".join([name] + [TOP_NETS.get(net, net) for net in nets] + [cell]))
            seen.append(found[2])
    wanted = sorted(TOP_BLOCKS + ("haisram6_colio",))
    if sorted(seen) != wanted:
        raise MeasureError(f"the top netlist instances {sorted(seen)}, not one each of {wanted}")
    return lines


def read_netlist(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")


def top_netlist(netlist_text):
    """The haisram6 subcircuit of the simulated netlist, or of the project's top netlist where it has none."""
    try:
        return subcircuit(netlist_text, "haisram6")
    except MeasureError:
        return subcircuit(read_netlist(os.path.join(ROOT, "cells", "haisram6.spice")), "haisram6")


class Slice:
    """The slice's circuit for one set of driven rows."""

    def __init__(self, netlist_text, driven, kit=None, prune=True):
        self.driven = set(driven)
        self.definitions = subcircuits(read_netlist(os.path.join(ROOT, "cells", "haisram6_column.spice")))
        self.definitions.update(subcircuits(netlist_text))
        kit = kit or Kit(netlist_text)
        decoder = self.definitions.get("haisram6_decoder")
        self.decoder = decoder_slice(decoder or [], self.driven, kit, prune)
        self.definitions["haisram6_decoder_slice"] = self.decoder
        rows = range(ROWS)
        wordlines = " ".join(f"wl{row}" for row in rows) + " " + " ".join(f"wlb{row}" for row in rows)
        self.instances = ["xsel own trim_start sel selb vnwp vdd 0 haisram6_inselect"]
        self.instances += [f"{name} {pin} 0 sel selb len lenb {true} {complement} vnwp vdd 0 haisram6_inlatch"
                           for name, pin, true, complement in LATCHES]
        self.instances += top_blocks(top_netlist(netlist_text))
        self.instances += [f"xcol bl {wordlines} wrp wrpb hld hldb ftb vnwp vdd 0 haisram6_column",
                           "xload dout 0 0 vnwp vdd doutb sky130_fd_sc_hd__inv_1"]

    def lines(self):
        lines = kit_cell("sky130_fd_sc_hd__inv_1") + [""] + self.decoder + ["", "vdd vdd 0 {vdd}"]
        lines += ["vs_own s_own 0 0", "rs_own s_own own 1k", "vs_trim_start s_trim_start 0 {vdd}",
                  "rs_trim_start s_trim_start trim_start 1k"]
        lines += self.instances + [f"cwftb ftb 0 {OTHER_COLUMNS_FOOTER}"]
        for row in range(ROWS):
            lines += [f"cwwl{row} wl{row} 0 {OTHER_COLUMNS_WORDLINE}",
                      f"cwwlb{row} wlb{row} 0 {OTHER_COLUMNS_WORDLINE}"]
        wave = f"pulse(0 {{vdd}} {PERIOD:.9g} 5n 5n {PERIOD / 2 - 5e-9:.9g} {PERIOD:.9g})"
        return lines + [f"vs_clk s_clk 0 {wave}", "rs_clk s_clk clk 1k"]

    def has_node(self, path):
        """Whether a node such as xtiming.xrload0.q exists in the slice."""
        parts = path.split(".")
        scope = self.instances
        nets = {net for line in scope for net in element_nets(line)}
        for depth, part in enumerate(parts):
            if depth == len(parts) - 1:
                return part in nets
            found = next((instance(line) for line in scope if instance(line) and instance(line)[0] == part), None)
            if not found or found[2].lower() not in self.definitions:
                return False
            lines = self.definitions[found[2].lower()]
            scope, nets = lines[1:-1], subckt_nets(lines)
        return False


def rest_state(circuit, levels, data, vdd):
    """The slice at rest: the idle macro's levels on the slice's own nodes, with the stored cells, rails,
    bitline, wordlines and enables stated, each clamped through the operating point, and vnwp as a node set.

    Node sets alone still fell back at sf, because the load cells of the replicas flip or stay metastable
    once Newton's method lets them go, so every logic node is held as an initial condition instead.
    """
    nodes = {}
    for node, level in levels.items():
        if not node.startswith("xtop.") or node.startswith("xtop.xarr."):
            continue
        name = node[len("xtop."):]
        name = TOP_NETS.get(name, name)
        if name.startswith(HOLD_NODES) or name in START_PINS or name in ("own", "trim_start", "clk"):
            continue
        if circuit.has_node(name):
            nodes[name] = level
    stated = {"xcol.vvdd": 1, "xcol.vgnd": 0, "bl": 0, "ftb": 0, "hld": 0, "hldb": 1}
    required = set(stated)
    for prefix, table in (("", TOP_IDLE), ("xtiming.", TIMING_IDLE)):
        for name, level, kept in table:
            stated[prefix + name] = level
            if kept:
                required.add(prefix + name)
    for row in range(ROWS):
        stated[f"wl{row}"] = 0
        stated[f"wlb{row}"] = 1
        stated[f"xdec.wlx{row}"] = 1
        stated[f"xcol.xcell{row}.q"] = data[row]
        stated[f"xcol.xcell{row}.qb"] = 1 - data[row]
        required.update((f"wl{row}", f"wlb{row}", f"xcol.xcell{row}.q", f"xcol.xcell{row}.qb"))
    for name, pin, true, complement in LATCHES:
        level = START_PINS[pin]
        stated.update({true: level, complement: 1 - level, f"{name}.m": level, f"{name}.x": level})
    missing = sorted(name for name in stated if not circuit.has_node(name))
    lost = [name for name in missing if name in required]
    if lost:
        raise MeasureError(f"the slice has none of the nodes {', '.join(lost[:5])}")
    nodes.update((name, level) for name, level in stated.items() if name not in missing)
    lines = [f".ic v({name})={{{nodes[name]}*vdd}}" for name in sorted(nodes, key=natural)]
    return lines + [f".nodeset v(vnwp)={vdd - WELL_BIAS_START:.4g}"]


class Sequence:
    """Accesses of the slice cycle by cycle, with what every read and cell must hold."""

    def __init__(self, data, driven, prefix=""):
        self.driven = set(driven)
        self.stimulus = Stimulus()
        self.data = dict(data)
        self.cycle = 0
        self.prefix = prefix
        # (latest time that it reads, control line) of every measure
        self.measures = []
        self.checks = []
        self.ftb = []
        for pin, level in START_PINS.items():
            self.stimulus.set(pin, 0.0, level)

    def access(self, row, code, write=None, expect=None):
        if row not in self.driven:
            raise MeasureError(f"row {row} has no driver in the slice")
        time = SETUP if self.cycle == 0 else edge_time(self.cycle - 1) + SETUP
        for bit in range(4):
            self.stimulus.set(f"addr{bit}", time, (row >> bit) & 1)
        for bit in range(3):
            self.stimulus.set(f"ft{bit}", time, (code >> bit) & 1)
        self.stimulus.set("we", time, 0 if write is None else 1)
        if self.cycle == 0:
            self.stimulus.set("pd0", time, 1)
        sample = edge_time(self.cycle + 1) - SETUP
        if write is not None:
            self.stimulus.set("din0", time, write)
            self.data[row] = write
            name = f"{self.prefix}ftb{self.cycle}"
            self.ftb.append((self.cycle, name))
            self.measures.append((sample, f"meas tran {name} max v(ftb) from={edge_time(self.cycle):.9g} "
                                          f"to={sample:.9g}"))
        if expect is not None:
            self.check(f"{self.prefix}r{self.cycle}", "dout", sample, expect)
        self.cycle += 1

    def check(self, name, node, time, expect):
        self.measures.append((time, f"meas tran {name} find v({node}) at={time:.9g}"))
        self.checks.append({"name": name, "kind": "bit", "expect": str(expect), "node": node, "time": time})

    def check_cells(self, tag):
        time = edge_time(self.cycle) - SETUP
        for row, value in self.data.items():
            self.check(f"{self.prefix}s{tag}_{row}", f"xcol.xcell{row}.q", time, value)


def search_accesses(accesses):
    """The search's accesses for every code, and the checks that decide each code."""
    board = CHECKERBOARD_BIT
    blocks = []
    for code in range(STRONGEST_CODE + 1):
        checks = len(accesses.checks)
        first = accesses.cycle
        accesses.access(SEARCH_ROW, STRONGEST_CODE, write=1 - board)
        accesses.access(SEARCH_ROW, code, write=board)
        accesses.access(SEARCH_ROW, code, expect=board)
        accesses.access(SEARCH_ROW, code, write=1 - board)
        accesses.access(SEARCH_ROW, code, expect=1 - board)
        blocks.append((first, accesses.cycle, accesses.checks[checks:]))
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


def largest_ftb(values, first, end=None, prefix=""):
    pattern = re.compile(rf"{re.escape(prefix)}ftb(\d+)$")
    ftb = [value for key, value in values.items()
           if pattern.match(key) and int(pattern.match(key).group(1)) >= first
           and (end is None or int(pattern.match(key).group(1)) < end)]
    return max(ftb) if ftb else None


def driven_rows(rows):
    """The rows whose drivers the slice carries: the search's row and the rows that are verified."""
    return {SEARCH_ROW, *rows}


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


class Plan:
    """The whole run: the default rows where asked, the search, and the verification after each possible pass.

    The pins of the cycle after a decision are already set when the decision falls, so each verification
    starts one cycle later, and that cycle is the next code's first write, the inverse checkerboard with
    the strongest code, which leaves every cell as it was.
    """

    def __init__(self, rows, untrimmed):
        self.rows = rows
        self.search = self.start(untrimmed)
        self.default = list(self.search.checks)
        self.blocks = search_accesses(self.search)
        self.search.access(SEARCH_ROW, STRONGEST_CODE, write=1 - CHECKERBOARD_BIT)
        self.verifications = []
        for code in range(len(self.blocks)):
            branch = self.start(untrimmed, prefix="v")
            search_accesses_until(branch, code)
            branch.access(SEARCH_ROW, STRONGEST_CODE, write=1 - CHECKERBOARD_BIT)
            branch.measures, branch.checks, branch.ftb = [], [], []
            start = branch.cycle
            written_and_read(branch, choose_code([False] * code + [True]), rows)
            self.verifications.append((start, branch))

    def start(self, untrimmed, prefix=""):
        accesses = Sequence(initial_data(), driven_rows(self.rows), prefix)
        if untrimmed:
            written_and_read(accesses, DEFAULT_CODE, self.rows, tag="d")
        return accesses

    def stop(self):
        return max(max(time for time, _ in branch.measures) for _, branch in self.verifications) + SETUP

    def finishes(self):
        """End of the run after a pass at each code, and after the last code without a pass."""
        ends = [max(time for time, _ in branch.measures) + SETUP / 2 for _, branch in self.verifications]
        return ends, decisions_of(self.blocks)[-1][0] + SETUP / 2

    def pins(self):
        """Each pin as the search's wave until a pass, and the chosen verification's wave from then on."""
        lines = []
        for pin, points in self.search.stimulus.levels.items():
            waves = [points] + [branch.stimulus.levels[pin] for _, branch in self.verifications]
            if all(wave == points for wave in waves):
                lines += [f"vs_{pin} s_{pin} 0 {pwl(points)}", f"rs_{pin} s_{pin} {pin} 1k"]
                continue
            lines += [f"vs_{pin}_{index} s_{pin}_{index} 0 {pwl(wave)}" for index, wave in enumerate(waves)]
            terms = " + ".join(f"v(sel{code})*(v(s_{pin}_{code + 1})-v(s_{pin}_0))"
                               for code in range(len(self.verifications)))
            lines += [f"bs_{pin} s_{pin} 0 v = v(s_{pin}_0) + {terms}", f"rs_{pin} s_{pin} {pin} 1k"]
        return lines

    def decision(self, vdd):
        """The search's decision in the circuit: each read held from its sample time, a pass per code, the
        selector of the first pass rising at its decision, and done rising at the end of the run.
        """
        half = f"{vdd / 2:.9g}"
        lines = [".model choice sw vt=0.5 vh=0 ron=1m roff=1T", "vone one 0 1"]
        for code, (decided, _) in enumerate(decisions_of(self.blocks)):
            terms = []
            for check in self.blocks[code][2]:
                name, when = check["name"], check["time"]
                lines += [f"vsample_{name} sample_{name} 0 {window(when - SAMPLE_WIDTH, when)}",
                          f"bheld_{name} 0 held_{name} i = {HOLD_CONDUCTANCE}*v(sample_{name})"
                          f"*(v({check['node']})-v(held_{name}))",
                          f"cheld_{name} held_{name} 0 {HOLD_CAPACITANCE}",
                          f"rheld_{name} held_{name} 0 1T"]
                terms.append(f"u(v(held_{name})-{half})" if int(check["expect"]) else f"u({half}-v(held_{name}))")
            earlier = "".join(f"*(1-v(pass{tried}))" for tried in range(code))
            # the switch keeps the held nodes out of the pins' matrix rows, where a behavioural source's zero
            # derivatives tied them in and took some 24 Newton iterations per step
            lines += [f"bpass{code} pass{code} 0 v = {'*'.join(terms)}",
                      f"vready{code} ready{code} 0 {rising(decided)}",
                      f"bfirst{code} first{code} 0 v = v(ready{code})*v(pass{code}){earlier}",
                      f"schosen{code} chosen{code} one first{code} 0 choice",
                      f"rchosen{code} chosen{code} 0 1Meg",
                      f"vdecide{code} decide{code} 0 {rising(decided + EDGE)}",
                      f"bsel{code} sel{code} 0 v = v(decide{code})*v(chosen{code})"]
        ends, unpassed = self.finishes()
        lines += [f"vfinish{code} finish{code} 0 {rising(end)}" for code, end in enumerate(ends)]
        lines.append(f"vfinish_none finish_none 0 {rising(unpassed)}")
        chosen = " + ".join(f"v(sel{code})*v(finish{code})" for code in range(len(ends)))
        none = "*".join(f"(1-v(pass{code}))" for code in range(len(ends)))
        return lines + [f"bdone done 0 v = {chosen} + {none}*v(finish_none)"]

    def saves(self):
        nodes = {"dout", "ftb", "done"} | {f"sel{code}" for code in range(len(self.verifications))}
        for _, branch in self.verifications:
            nodes.update(check["node"] for check in branch.checks)
        return sorted(nodes, key=natural)

    def control(self, vdd):
        """The .control lines: one run until done rises, the code whose selector rose, and the measures of
        the search up to that code and of its verification.
        """
        codes = range(len(self.verifications))
        # a step of 1 us can jump across the end of a write pulse and swap every cell of the column
        lines = ["set num_threads=1", "stop when v(done) > 0.5", f"tran 100n {self.stop():.9g} 0 0.2u"]
        lines += [f"meas tran chose{code} max v(sel{code})" for code in codes]
        lines.append("let passed = -1")
        for code in codes:
            lines += [f"if chose{code} gt 0.5", f"let passed = {code}", "end"]
        lines += ['echo "search_passed = $&passed"', "let reach = passed", "if passed lt 0",
                  f"let reach = {codes[-1]}", "end"]
        waiting = sorted(self.search.measures)
        for code, (time, _) in enumerate(decisions_of(self.blocks)):
            lines += [f"if reach ge {code}"] + [line for when, line in waiting if when <= time] + ["end"]
            waiting = [(when, line) for when, line in waiting if when > time]
        for code, (_, branch) in enumerate(self.verifications):
            lines += [f"if passed eq {code}"] + [line for _, line in sorted(branch.measures)] + ["end"]
        return lines

    def deck(self, circuit, vdd):
        lines = ["haisram6 trim: column slice with the drivers of its accessed rows, i/o, timing and footer bias",
                 f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
                 f".include {os.path.join(ROOT, 'cells', 'haisram6_column.spice')}", ""]
        lines += circuit.lines() + self.pins() + self.decision(vdd)
        lines += rest_state(circuit, idle_levels(), initial_data(), vdd)
        # the default gmin across every junction on vnwp outweighs the well bias at 0 C
        lines.append(f".option gmin={GMIN:g}")
        # the trapezoidal rule rings at 0.2 us steps and flipped the dout keeper at the end of a read
        lines.append(f".option method={METHOD}")
        lines += [f".save {' '.join('v(' + node + ')' for node in self.saves())}", ".control"]
        lines += self.control(vdd) + [".endc", ".end", ""]
        return "\n".join(lines)


def window(start, stop):
    """A 0 to 1 gate, fully open at start and shut at stop, with 5 ns edges."""
    return f"pwl(0 0 {start - EDGE:.9g} 0 {start:.9g} 1 {stop - EDGE:.9g} 1 {stop:.9g} 0)"


def rising(time):
    return f"pwl(0 0 {time:.9g} 0 {time + EDGE:.9g} 1)"


def search_accesses_until(accesses, code):
    """The search's accesses for codes 0 to code, as search_accesses makes them."""
    board = CHECKERBOARD_BIT
    for tried in range(code + 1):
        accesses.access(SEARCH_ROW, STRONGEST_CODE, write=1 - board)
        accesses.access(SEARCH_ROW, tried, write=board)
        accesses.access(SEARCH_ROW, tried, expect=board)
        accesses.access(SEARCH_ROW, tried, write=1 - board)
        accesses.access(SEARCH_ROW, tried, expect=1 - board)


def simulate(name, text):
    folder = os.environ["SIGNOFF_DIR"]
    deck_path, log_path = os.path.join(folder, f"{name}.sp"), os.path.join(folder, f"{name}.log")
    with open(deck_path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", "-o", log_path, deck_path], capture_output=True, text=True, cwd=folder)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on {name}, see {log_path}")
    check_log(log_path)
    return read_values(log_path)


def nominal():
    with open(os.environ["SIGNOFF_HEADER"]) as header:
        return "MC_MM_SWITCH=1" not in header.read()


def run(rows, untrimmed):
    """Figures of one sample: the search's pass per code, the found code's verification, and the default rows."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    plan = Plan(rows, untrimmed)
    circuit = Slice(read_netlist(os.environ["SIGNOFF_NETLIST"]), driven_rows(rows), prune=PRUNE)
    values = simulate("trim", plan.deck(circuit, vdd))
    passes, searched = judge_search(plan.blocks, values, vdd)
    passed = passes.index(True) if True in passes else -1
    if values.get("search_passed") != passed:
        raise MeasureError(f"the run switched after code {values.get('search_passed')}, the reads pass code {passed}")
    default = count_errors(plan.default, values, vdd) if plan.default else None
    if passed < 0:
        return FAILED_CODE, searched, default
    start, branch = plan.verifications[passed]
    errors, margin = count_errors(branch.checks, values, vdd)
    return choose_code(passes), (errors, margin, largest_ftb(values, start, prefix="v")), default


def main():
    rows = [int(row) for row in os.environ.get("TRIM_ROWS", "0").split()]
    slot = take_slot("slice_slots", SLOTS)  # noqa: F841, released when the process ends
    try:
        untrimmed = os.environ.get("SIGNOFF_CORNER") == "tt" and nominal()
        found, (errors, margin, ftb), default = run(rows, untrimmed)
    except OperatingPointError as error:
        print("op_converged = 0")
        print(f"trim: {error}", file=sys.stderr)
        return 1
    except (MeasureError, KeyError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print("op_converged = 1")
    print(f"trim_code = {found}")
    if found == FAILED_CODE:
        # the part flags a failed trim and has no code to write with; the figures are the strongest code's
        print("rows_verified = 0")
        print("write_ok = 0")
    else:
        print(f"rows_verified = {len(rows)}")
        print(f"write_ok = {int(errors == 0)}")
    print(f"write_errors = {errors}")
    print(f"margin_mv = {margin * 1e3:.2f}")
    print(f"ftb_mv = {ftb * 1e3:.2f}")
    if default is not None:
        errors, margin = default
        print(f"default_ok = {int(errors == 0)}")
        print(f"default_margin_mv = {margin * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
