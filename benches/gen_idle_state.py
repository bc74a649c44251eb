#!/usr/bin/env python3
"""Writes benches/idle_state.txt, the logic level of every node of the idle macro, from a run at tt.

The whole-macro benches start from uic. A node without an initial condition starts at 0 V, and at the
cold corners the kit's nand registers then sit near their metastable point for tens of microseconds,
while the charge of every node that rises to VDD couples vnwp some 0.28 V above its level. So the benches
start every node at the level that it settles to here.
"""

import os
import subprocess
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from gen_benches import GMIN, HERE, PERIOD, checkerboard, inverse, macro_lines, preload, stated_state  # noqa: E402

ROOT = os.path.dirname(HERE)
OUTPUT = os.path.join(HERE, "idle_state.txt")
VDD = 0.6
SETTLE = PERIOD * 0.8
# nodes that each bench sets itself: the array's data and rails, and the hold enables
SET_BY_BENCH = ("xtop.xarr.", "rails.", "xtop.hld", "xtop.vnwp")
LEAF_CELLS = ["haisram6_bitcell", "haisram6_rails", "haisram6_colio", "haisram6_inlatch", "haisram6_wellbias",
              "haisram6_decoder", "haisram6_timing", "haisram6_ftbias"]


def read_raw(path):
    """{vector name: values} of an ngspice binary raw file."""
    with open(path, "rb") as raw:
        names, count, points = [], 0, 0
        while True:
            line = raw.readline().decode("latin-1")
            if not line:
                raise ValueError(f"{path} ends before its data")
            if line.startswith("No. Variables:"):
                count = int(line.split(":")[1])
            elif line.startswith("No. Points:"):
                points = int(line.split(":")[1])
            elif line.startswith("Variables:"):
                names = [raw.readline().decode("latin-1").split()[1] for _ in range(count)]
            elif line.startswith("Binary:"):
                break
        data = numpy.fromfile(raw, dtype=numpy.float64, count=count * points)
    if not names or data.size != count * points:
        raise ValueError(f"{path} holds {data.size} values, not {count} vectors of {points} points")
    data = data.reshape(points, count)
    return {name: data[:, index] for index, name in enumerate(names)}


def levels_of(finals, vdd, stated):
    """Logic level of each node within a tenth of the supply of a rail; stated and bench-set nodes stay out."""
    levels = {}
    for name, volts in finals.items():
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else None
        if not node or "#" in node or not node.startswith("xtop.") or node in stated:
            continue
        if any(part in node for part in SET_BY_BENCH):
            continue
        if not numpy.isfinite(volts):
            raise ValueError(f"{node} has no value")
        if volts < 0.1 * vdd:
            levels[node] = 0
        elif volts > 0.9 * vdd:
            levels[node] = 1
    return levels


def deck():
    data = {row: inverse(checkerboard(row)) for row in range(16)}
    header = [".lib " + os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined",
                                     "sky130.lib.spice") + " tt",
              ".temp 25", f".param vdd={VDD}", f".option gmin={GMIN:g}",
              f".include {os.path.join(ROOT, 'build', 'sky130_fd_sc_hd_junctions.spice')}"]
    header += [f".include {os.path.join(ROOT, 'cells', cell + '.spice')}" for cell in LEAF_CELLS]
    body = [line.replace("../", ROOT + "/") for line in macro_lines(ft_from_trim=False)]
    body += ["vs_clk s_clk 0 0", "rs_clk s_clk clk 1k", "vs_hold hold_en 0 {vdd}", "vs_start trim_start 0 {vdd}"]
    body += [f"vs_{pin} {pin} 0 0" for pin in ["we", "pd0", "pd1", "ft0", "ft2"]
             + [f"addr{bit}" for bit in range(4)] + [f"din{bit}" for bit in range(16)]]
    body += ["vs_ft1 ft1 0 {vdd}"] + preload(data) + stated_state(hold=True, idle=False)
    control = [".control", "set num_threads=1", f"tran 100n {SETTLE:.6g} 0 0.2u uic", "write idle.raw", ".endc", ".end"]
    return "\n".join(["haisram6 idle macro at tt for the benches' initial state"] + header + body + control) + "\n"


def main():
    folder = os.path.join(ROOT, "build", "idle_state")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "idle.sp"), "w") as handle:
        handle.write(deck())
    # the settings of signoff/haisram6.toml, without which the kit's binned models take many minutes to read
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\nset skywaterpdk\nset ng_nomodcheck\noption klu\n")
    done = subprocess.run(["ngspice", "-b", "-o", "idle.log", "idle.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": folder})
    if done.returncode != 0:
        print(f"gen_idle_state: ngspice failed, see {folder}/idle.log", file=sys.stderr)
        return 1
    vectors = read_raw(os.path.join(folder, "idle.raw"))
    stated = {line.split("(")[1].split(")")[0] for line in stated_state(hold=True, idle=False)}
    levels = levels_of({name: values[-1] for name, values in vectors.items()}, VDD, stated)
    with open(OUTPUT, "w") as handle:
        handle.write(f"# generated by benches/gen_idle_state.py from the idle macro at tt after {SETTLE * 1e6:.3g} us;"
                     " do not edit\n")
        handle.writelines(f"{node} {level}\n" for node, level in sorted(levels.items()))
    print(f"idle state: {len(levels)} nodes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
