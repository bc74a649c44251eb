#!/usr/bin/env python3
"""Writes the whole-macro decks and their check lists: python3 benches/gen_benches.py."""

import os

HERE = os.path.dirname(os.path.abspath(__file__))
PERIOD = 1 / 32768
EDGE = 5e-9
SETUP = 1e-6
ROWS = 16
BITS = 16
DEFAULT_CODE = 2
# a pass at code 1 ends the search on its 16th edge; a search that needs longer shows as errors
SEARCH_CYCLES = 17
HOLD_RELEASE = 15e-6
# hold runs: the rails settle within 10 ms at slow and fast but move 1.8 mV/ms after 50 ms at sf;
# the slope is taken over the last span
HOLD_STOP = 0.5
HOLD_SPAN = 50e-3
GMIN = 1e-15
# vdd minus vnwp at tt, slow and sf (wellbias bench, schematic)
WELL_BIAS_START = 0.24


def checkerboard(row):
    return [(row + bit) % 2 for bit in range(BITS)]


def inverse(bits):
    return [1 - bit for bit in bits]


def word(bits):
    return "".join(str(bit) for bit in reversed(bits))


def edge_time(cycle):
    """Rising edge of a cycle; clk stays low for the first whole period."""
    return PERIOD * (cycle + 1)


class Stimulus:
    """Pin levels as piecewise-linear sources with 5 ns edges, fed through 1 kOhm."""

    def __init__(self):
        self.levels = {}

    def set(self, pin, time, level):
        points = self.levels.setdefault(pin, [(0.0, level)])
        if time == 0.0 and len(points) == 1:
            points[0] = (0.0, level)
        if points[-1][1] == level:
            return
        if time <= points[-1][0]:
            raise ValueError(f"{pin} moves backwards in time")
        points.append((time, level))

    def lines(self):
        text = []
        for pin, points in self.levels.items():
            wave = [f"0 {{{points[0][1]}*vdd}}"]
            for (_, before), (time, level) in zip(points, points[1:]):
                wave.append(f"{time:.9g} {{{before}*vdd}} {time + EDGE:.9g} {{{level}*vdd}}")
            text.append(f"vs_{pin} s_{pin} 0 pwl({' '.join(wave)})")
            text.append(f"rs_{pin} s_{pin} {pin} 1k")
        return text


def supply_current(deck, start, stop):
    """Average supply current over a window, printed in uA."""
    deck.control += [f"meas tran idd avg i(vdd) from={start:.9g} to={stop:.9g}",
                     "let idd_ua = -idd * 1e6", 'echo "idd_ua = $&idd_ua"']


def macro_lines(ft_from_trim):
    pins = ["clk"] + [f"addr{bit}" for bit in range(4)] + [f"din{bit}" for bit in range(BITS)]
    pins += [f"dout{bit}" for bit in range(BITS)] + ["we", "hold_en", "ft0", "ft1", "ft2", "pd0", "pd1"]
    pins += ["trim_start", "trim_done", "trim_code0", "trim_code1", "trim_code2", "vdd", "0"]
    text = [".include ../build/haisram6_trim.spice", ".include ../cells/haisram6_column.spice",
            ".include ../cells/haisram6_array.spice", ".include ../cells/haisram6.spice", "",
            "vdd vdd 0 {vdd}", f"xtop {' '.join(pins)} haisram6", "", "* loads"]
    for bit in range(BITS):
        text.append(f"xload{bit} dout{bit} 0 0 vdd vdd doutb{bit} sky130_fd_sc_hd__inv_1")
    if ft_from_trim:
        text += [f"rft{bit} trim_code{bit} ft{bit} 1k" for bit in range(3)]
    return text


def cell_node(row, bit, name="q"):
    return f"xtop.xarr.xcol{bit}.xcell{row}.{name}"


def preload(data):
    """Stored words, the cells' initial conditions."""
    text = []
    for row, bits in data.items():
        for bit, value in enumerate(bits):
            text.append(f".ic v({cell_node(row, bit)})={{{value}*vdd}} v({cell_node(row, bit, 'qb')})={{{1 - value}*vdd}}")
    return text


def idle_levels():
    """{node: level} of the idle macro from benches/idle_state.txt, or {} before that file exists."""
    path = os.path.join(HERE, "idle_state.txt")
    if not os.path.exists(path):
        return {}
    levels = {}
    with open(path) as table:
        for line in table:
            if line.startswith("#") or not line.strip():
                continue
            node, level = line.split()
            if level not in ("0", "1"):
                raise ValueError(f"{path}: {node} has level {level}")
            levels[node] = int(level)
    return levels


# idle levels of the enables and replica nodes, by the name each has in the top netlist or the timing block;
# a node marked kept must exist, and the others are stated only while the netlist still has them
TOP_IDLE = (("pdis", 1, True), ("len", 1, True), ("rde", 0, True), ("rdeb", 1, True), ("go", 0, True),
            ("kon", 1, True), ("konb", 0, True), ("lenb", 0, False), ("wrp", 0, False), ("wrpb", 1, False),
            ("wde", 0, False), ("wdeb", 1, False))
TIMING_IDLE = (("rwlb", 1, True), ("rwl", 0, True), ("rs", 0, True), ("rwlx", 1, False), ("endst", 1, True),
               ("done", 0, True), ("wrq", 0, False), ("wrqb", 1, False), ("wvvdd", 1, False), ("wvgnd", 0, False),
               ("wbl", 0, False), ("zrq", 1, False), ("zrqb", 0, False), ("zvvdd", 1, False), ("zvgnd", 0, False),
               ("zbl", 0, False))
NETLISTS = {"xtop.": "haisram6.spice", "xtop.xtiming.": "haisram6_timing.spice", "xtop.xdec.": "haisram6_decoder.spice"}


def netlist_nodes(prefix):
    """Every name on the element lines of one block, which holds all of its nodes."""
    path = os.path.join(os.path.dirname(HERE), "cells", NETLISTS[prefix])
    names = set()
    with open(path) as netlist:
        for line in netlist:
            if line.startswith(("*", ".")) or not line.strip():
                continue
            names.update(token.lower() for token in line.split()[1:] if "=" not in token)
    return names


def block_of(node):
    """The block whose own node this is, or None for a node deeper than the blocks in NETLISTS."""
    prefix, _, name = node.rpartition(".")
    prefix += "."
    return (prefix, name) if prefix in NETLISTS else None


def missing_nodes(nodes, present):
    """Nodes of the blocks in NETLISTS that the netlists do not have."""
    return sorted(node for node in nodes if block_of(node) and block_of(node)[1] not in present[block_of(node)[0]])


def stated_state(hold=False, idle=True, start="op"):
    """Initial conditions that hold the macro idle with clk low.

    Rails at the supply, bitlines pre-discharged, every row and the replica row off, the pulse logic idle and,
    with idle, every other node at its level from benches/idle_state.txt. With hold, the hold enables start
    asserted. With start "op" ngspice clamps these nodes while it solves the operating point, and vnwp gets a
    nodeset only, so that it settles at its own level at each corner.
    """
    levels = {}
    for column in range(BITS):
        levels[f"xtop.xarr.xcol{column}.vvdd"] = 1
        levels[f"xtop.xarr.xcol{column}.vgnd"] = 0
        levels[f"xtop.bl{column}"] = 0
    present = {prefix: netlist_nodes(prefix) for prefix in NETLISTS}
    for row in range(ROWS):
        levels[f"xtop.wlb{row}"] = 1
        levels[f"xtop.wl{row}"] = 0
        if f"wlx{row}" in present["xtop.xdec."]:
            levels[f"xtop.xdec.wlx{row}"] = 1
    for prefix, table in (("xtop.", TOP_IDLE), ("xtop.xtiming.", TIMING_IDLE)):
        for name, level, kept in table:
            if name in present[prefix]:
                levels[prefix + name] = level
            elif kept:
                raise ValueError(f"{prefix}{name} is stated but not in the netlist")
    levels["xtop.hld"] = int(hold)
    levels["xtop.hldb"] = 1 - int(hold)
    # every other node at its idle level, so that no register starts metastable and the nodes that rise to
    # vdd at the start do not couple vnwp away from its level
    if idle:
        table = idle_levels()
        stale = missing_nodes(table, present)
        if stale:
            raise ValueError(f"idle_state.txt names {len(stale)} nodes that the netlist lacks ({stale[0]} ...); "
                             "run make idle-state")
        levels = table | levels
    lines = [f".ic v({node})={{{level}*vdd}}" for node, level in levels.items()]
    # from uic the kit models' internal body nodes, which no .ic reaches, start at 0 V and charge the wells
    # towards vdd within a nanosecond, and the well bias then needs about 0.6 ms at slow to pull vnwp back
    if start == "uic":
        return lines + [f".ic v(xtop.vnwp)={{vdd-{WELL_BIAS_START:g}}}"]
    return lines + [f".nodeset v(xtop.vnwp)={{vdd-{WELL_BIAS_START:g}}}"]


class Deck:
    def __init__(self, title):
        self.title = title
        self.stimulus = Stimulus()
        self.measures = []
        self.checks = []
        self.saves = set()
        self.waves = set()
        self.control = []

    def record(self, *nodes):
        """Nodes written to waves.raw in the run folder for the timing figures."""
        self.waves.update(nodes)
        self.saves.update(nodes)

    def probe(self, name, node, time, kind="bit", expect=""):
        self.measures.append(f".meas tran {name} find v({node}) at={time:.9g}")
        self.saves.add(node)
        if kind:
            self.checks.append({"name": name, "kind": kind, "expect": expect})

    def write(self, stem, body, stop, step="100n", largest="1u", start=""):
        lines = [self.title, f"* generated by benches/gen_benches.py; edit the generator, not this deck", ""]
        lines += body + ["", "* pins"] + self.stimulus.lines() + ["", "* measurements"] + self.measures
        # the analysis runs inside .control, since ngspice -b runs a .tran card a second time after .endc
        lines += ["", f".save {' '.join('v(' + node + ')' for node in sorted(self.saves))} i(vdd)",
                  ".control", "set num_threads=1", f"tran {step} {stop:.9g} 0 {largest} {start}".rstrip()]
        if self.waves:
            lines.append(f"write waves.raw {' '.join('v(' + node + ')' for node in sorted(self.waves))}")
        lines += self.control
        lines += [".endc", ".end", ""]
        with open(os.path.join(HERE, f"{stem}.sp"), "w") as deck:
            deck.write("\n".join(lines))
        if self.checks:
            with open(os.path.join(HERE, f"{stem}.checks.csv"), "w") as table:
                table.write("# generated by benches/gen_benches.py\n")
                table.write("name,kind,expect\n")
                for check in self.checks:
                    table.write(f"{check['name']},{check['kind']},{check['expect']}\n")


class Sequencer:
    """Drives one access per clock cycle and books what each read must return."""

    def __init__(self, deck, trim_start=1):
        self.deck = deck
        self.cycle = 0
        pins = deck.stimulus
        pins.set("trim_start", 0.0, trim_start)
        for pin in ("we", "hold_en"):
            pins.set(pin, 0.0, 0)
        # pd = 1: pd = 0 ends before a slow write of 1 completes, and longer pulses let the rails drift
        pins.set("pd0", 0.0, 1)
        pins.set("pd1", 0.0, 0)
        self.address(0.0, 0)
        self.data(0.0, [0] * BITS)

    def address(self, time, row):
        for bit in range(4):
            self.deck.stimulus.set(f"addr{bit}", time, (row >> bit) & 1)

    def data(self, time, bits):
        for bit, value in enumerate(bits):
            self.deck.stimulus.set(f"din{bit}", time, value)

    def present_time(self):
        """Pins move just after the previous rising edge, as a system clocked on that edge does."""
        return 0.0 if self.cycle == 0 else edge_time(self.cycle - 1) + SETUP

    def access(self, row, write=None, expect=None, trim_start=None):
        time = self.present_time()
        self.address(time, row)
        self.deck.stimulus.set("we", time, 0 if write is None else 1)
        if write is not None:
            self.data(time, write)
        if trim_start is not None:
            self.deck.stimulus.set("trim_start", time, trim_start)
        self.deck.checks.append({"name": f"e{self.cycle}", "kind": "edge",
                                 "expect": f"{edge_time(self.cycle) + EDGE / 2:.9g}"})
        if expect is not None:
            sample = edge_time(self.cycle + 1) - SETUP
            for bit, value in enumerate(expect):
                self.deck.probe(f"r{self.cycle}_b{bit}", f"dout{bit}", sample, expect=value)
            self.deck.checks.append({"name": f"read{self.cycle}", "kind": "read",
                                     "expect": f"e{self.cycle}:{''.join(str(value) for value in expect)}"})
        self.cycle += 1

    def clock(self):
        wave = f"pulse(0 {{vdd}} {PERIOD:.9g} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.9g} {PERIOD:.9g})"
        return [f"vs_clk s_clk 0 {wave}", "rs_clk s_clk clk 1k"]


def function_deck():
    """Search, then both patterns in rows 0, 1 and 15 while 13 rows keep opposite data."""
    deck = Deck("haisram6 function: trim search, then both patterns in rows 0, 1 and 15")
    data = {row: inverse(checkerboard(row)) for row in range(ROWS)}
    data[15] = checkerboard(15)
    sequence = Sequencer(deck)

    # hold, then a write and read back
    deck.stimulus.set("hold_en", 0.0, 1)
    deck.stimulus.set("hold_en", HOLD_RELEASE, 0)
    sequence.access(1, write=checkerboard(1))
    sequence.access(1, expect=checkerboard(1))
    sequence.access(2, expect=data[2])

    # trim search
    sequence.access(3, trim_start=0)
    for _ in range(SEARCH_CYCLES - 1):
        sequence.access(3)

    # both patterns, with opposite words in successive writes
    final = {0: inverse(checkerboard(0)), 1: inverse(checkerboard(1)), 15: checkerboard(15)}
    for first in (True, False):
        words = {0: checkerboard(0), 1: checkerboard(1), 15: inverse(checkerboard(15))}
        if not first:
            words = {row: inverse(bits) for row, bits in words.items()}
        for row in (0, 1, 15):
            sequence.access(row, write=words[row])
        for row in (0, 1, 15):
            sequence.access(row, expect=words[row])
    stop = edge_time(sequence.cycle) + PERIOD / 2

    # stored words at the end
    for row in range(ROWS):
        expected = final.get(row, data[row])
        for bit in range(BITS):
            deck.probe(f"s{row}_b{bit}", cell_node(row, bit), stop - SETUP, expect=expected[bit])
    deck.probe("trim_done_end", "trim_done", stop - SETUP, expect=1)
    for bit in range(3):
        deck.probe(f"trim_code{bit}_end", f"trim_code{bit}", stop - SETUP, kind=None)
    deck.checks.append({"name": "trim_code0_end trim_code1_end trim_code2_end", "kind": "not7", "expect": ""})

    deck.record("clk", "xtop.vnwp", "xtop.len", "xtop.rde", *[f"xtop.wlb{row}" for row in range(ROWS)],
                *[f"dout{bit}" for bit in range(BITS)])
    body = macro_lines(ft_from_trim=True) + ["", "* clock"] + sequence.clock() + ["", "* stored data"]
    body += preload(data) + ["", "* idle macro"] + stated_state(hold=True)
    # a step of 1 us can jump across the end of a write pulse and swap every cell of a column
    # trapezoidal integration rang at the end of the last read at tt and flipped all eight dout keepers
    # holding 1 within one step; gear gave the same value for every other figure of the deck
    body = low_gmin(deck, body) + [".option method=gear"]
    deck.write("function", body, stop, largest="0.2u")
    return sequence.cycle


def read_access_deck():
    """Reads rows 0 and 15 in turn, so every dout bit moves both ways."""
    deck = Deck("haisram6 read_access: reads of 0 and 1 in every bit from rows 0 and 15")
    data = {0: checkerboard(0), 15: inverse(checkerboard(0))}
    sequence = Sequencer(deck)
    for pin, level in zip(("ft0", "ft1", "ft2"), (0, 1, 0)):
        deck.stimulus.set(pin, 0.0, level)
    previous = [0] * BITS
    for index, row in enumerate((0, 15, 0, 15, 0)):
        cycle = sequence.cycle
        sequence.access(row, expect=data[row])
        if index == 0:
            previous = data[row]
            continue
        for bit in range(BITS):
            if data[row][bit] == previous[bit]:
                continue
            direction = "rise" if data[row][bit] else "fall"
            name = f"t{cycle}_b{bit}"
            deck.measures.append(f".meas tran {name} when v(dout{bit})={{vdd/2}} {direction}=last "
                                 f"from={edge_time(cycle):.9g} to={edge_time(cycle + 1):.9g}")
            deck.checks.append({"name": name, "kind": "cross", "expect": f"e{cycle}"})
        previous = data[row]
    # a bit that has not crossed by the next edge is booked at the whole period, a lower bound
    deck.checks.append({"name": "window", "kind": "window", "expect": f"{PERIOD:.9g}"})
    stop = edge_time(sequence.cycle) + PERIOD / 2
    body = macro_lines(ft_from_trim=False) + ["", "* clock"] + sequence.clock() + ["", "* stored data"]
    body += preload({row: bits for row, bits in data.items()}) + ["", "* idle macro"] + stated_state()
    deck.record("clk", "xtop.vnwp", "xtop.rde", *[f"dout{bit}" for bit in range(BITS)])
    deck.write("read_access", low_gmin(deck, body), stop, largest="0.2u")


def average_current_deck():
    """Writes and reads in alternate cycles; half the bits change between successive writes."""
    deck = Deck("haisram6 average_current: alternate writes and reads, data activity 0.5")
    sequence = Sequencer(deck)
    for pin, level in zip(("ft0", "ft1", "ft2"), (0, 1, 0)):
        deck.stimulus.set(pin, 0.0, level)
    word_now = [0] * BITS
    start_cycle = 2
    for cycle in range(10):
        row = (3 * cycle) % ROWS
        flips = [(bit // (1 + cycle % 2) + cycle) % 2 for bit in range(BITS)]
        word_now = [value ^ flip for value, flip in zip(word_now, flips)]
        sequence.access(row, write=word_now)
        sequence.access(row)
    stop = edge_time(sequence.cycle)
    supply_current(deck, edge_time(start_cycle), stop)
    body = macro_lines(ft_from_trim=False) + ["", "* clock"] + sequence.clock() + ["", "* stored data"]
    body += preload({row: checkerboard(row) for row in range(ROWS)}) + ["", "* idle macro"] + stated_state()
    deck.record("clk", "xtop.vnwp")
    deck.write("average_current", low_gmin(deck, body), stop)


def standby_deck(stem, hold):
    """Idle macro with the rails settled, half the columns all ones and half all zeros."""
    title = f"haisram6 {stem}: idle macro with hold_en {'high' if hold else 'low'}, mixed column data"
    deck = Deck(title)
    sequence = Sequencer(deck)
    deck.stimulus.set("hold_en", 0.0, 1 if hold else 0)
    for pin, level in zip(("ft0", "ft1", "ft2"), (0, 1, 0)):
        deck.stimulus.set(pin, 0.0, level)
    data = {row: [1 if bit < 8 else 0 for bit in range(BITS)] for row in range(ROWS)}
    for column in range(BITS):
        for rail in ("vvdd", "vgnd"):
            node = f"xtop.xarr.xcol{column}.{rail}"
            deck.probe(f"{rail}{column}_a", node, HOLD_STOP - HOLD_SPAN, kind=None)
            deck.probe(f"{rail}{column}_b", node, HOLD_STOP, kind=None)
    supply_current(deck, HOLD_STOP - HOLD_SPAN, HOLD_STOP)
    body = macro_lines(ft_from_trim=False) + ["", "* clock held low", "vs_clk s_clk 0 0", "rs_clk s_clk clk 1k"]
    body += ["", "* stored data"] + preload(data) + ["", "* idle macro"] + stated_state(hold, start="uic")
    hold_run(deck, stem, body)


def low_gmin(deck, body):
    # ngspice's default gmin of 1 pS across every junction outweighs a column's leakage at 0 C, and across
    # the thousands of diffusions on vnwp it would carry more than the well bias draws at 0 C
    deck.control.append(f'echo "gmin_s = {GMIN:g}"')
    return body + ["", f".option gmin={GMIN:g}"]


def hold_run(deck, stem, body):
    # the operating point in hold ran past 8 minutes at every corner, so the rails settle in a transient
    # from the stated state instead, and the figures count only once the rail slope is small
    deck.write(stem, low_gmin(deck, body), HOLD_STOP, step="1u", largest="10m", start="uic")


def retention_deck():
    """Data left in hold at the bench supply, then every stored bit probed."""
    deck = Deck("haisram6 retention: data held with hold_en at the bench supply")
    sequence = Sequencer(deck)
    deck.stimulus.set("hold_en", 0.0, 1)
    data = {row: checkerboard(row) for row in range(ROWS)}
    for row in range(ROWS):
        for bit in range(BITS):
            deck.probe(f"s{row}_b{bit}", cell_node(row, bit), HOLD_STOP, expect=data[row][bit])
    body = macro_lines(ft_from_trim=False) + ["", "* clock held low", "vs_clk s_clk 0 0", "rs_clk s_clk clk 1k"]
    body += ["", "* stored data"] + preload(data) + ["", "* idle macro"] + stated_state(hold=True, start="uic")
    hold_run(deck, "retention", body)


def hold_ratio_deck():
    """The array idle twice over, with and without hold, each on its own supply."""
    deck = Deck("haisram6 hold_ratio: array standby current without and with hold_en, mixed column data")
    body = [".include ../cells/haisram6_column.spice", ".include ../cells/haisram6_array.spice", ""]
    span = 1e-3
    stop = 2e-3
    for copy, hold in (("h", 1), ("a", 0)):
        lines = [f"v{copy}dd {copy}vdd 0 {{vdd}}",
                 f"vs{copy}_hld s{copy}_hld 0 {{{hold}*vdd}}", f"rs{copy}_hld s{copy}_hld {copy}hld 1k",
                 f"vs{copy}_hldb s{copy}_hldb 0 {{{1 - hold}*vdd}}", f"rs{copy}_hldb s{copy}_hldb {copy}hldb 1k",
                 f"vs{copy}_wrpb s{copy}_wrpb 0 {{vdd}}", f"rs{copy}_wrpb s{copy}_wrpb {copy}wrpb 1k",
                 f"rs{copy}_wrp {copy}wrp 0 1k", f"rs{copy}_ftb s{copy}_hld {copy}ftb 1k",
                 f"v{copy}well {copy}welldd 0 {{vdd}}", f"x{copy}well {copy}vnwp {copy}welldd 0 haisram6_wellbias",
                 f"vs{copy}_wlb s{copy}_wlb 0 {{vdd}}"]
        for row in range(ROWS):
            lines.append(f"rs{copy}_wl{row} {copy}wl{row} 0 1k")
            lines.append(f"rs{copy}_wlb{row} s{copy}_wlb {copy}wlb{row} 1k")
        for bit in range(BITS):
            lines.append(f"rs{copy}_bl{bit} {copy}bl{bit} 0 1k")
        ports = [f"{copy}bl{bit}" for bit in range(BITS)] + [f"{copy}wl{row}" for row in range(ROWS)]
        ports += [f"{copy}wlb{row}" for row in range(ROWS)]
        ports += [f"{copy}{name}" for name in ("wrp", "wrpb", "hld", "hldb", "ftb", "vnwp", "vdd")] + ["0"]
        lines.append(f"x{copy}arr {' '.join(ports)} haisram6_array")
        for row in range(ROWS):
            for bit in range(BITS):
                value = 1 if bit < 8 else 0
                node = f"x{copy}arr.xcol{bit}.xcell{row}"
                lines.append(f".ic v({node}.q)={{{value}*vdd}} v({node}.qb)={{{1 - value}*vdd}}")
        deck.control.append(f"meas tran i{copy} avg i(v{copy}dd) from={stop - span:.9g} to={stop:.9g}")
        body += lines + [""]
    deck.control += ["let ratio = ia / ih", 'echo "ratio = $&ratio"']
    deck.saves.update({"avdd", "hvdd"})
    deck.write("hold_ratio", low_gmin(deck, body), stop, step="20u", largest="20u")
    with open(os.path.join(HERE, "hold_ratio.sp")) as handle:
        text = handle.read().replace(" i(vdd)\n", " i(vhdd) i(vadd)\n")
    with open(os.path.join(HERE, "hold_ratio.sp"), "w") as handle:
        handle.write(text)


def main():
    cycles = function_deck()
    read_access_deck()
    average_current_deck()
    standby_deck("standby", hold=True)
    retention_deck()
    hold_ratio_deck()
    print(f"function bench: {cycles} cycles")


if __name__ == "__main__":
    main()
