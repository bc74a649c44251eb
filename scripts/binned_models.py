#!/usr/bin/env python3
"""Loads netlists with the kit's binned models in ngspice and fails on any error it reports.

The sign-off runs use the kit's continuous models, whose bins reach 1 mm a finger, while the binned library
that most chip testbenches include stops at 100 um a finger and refuses a wider device with "could not find
a valid modelname". Every subcircuit that holds kit devices or kit cells of its own is placed once, so every
device size is loaded without the whole macro. Names that a later netlist defines again (an extracted cell
beside its schematic) get a suffix in that netlist's copy.
"""

import argparse
import os
import re
import subprocess
import sys
import tempfile

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBRARY = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "ngspice", "sky130.lib.spice")
INIT = ["set ngbehavior=hsa", "set skywaterpdk", "set ng_nomodcheck", "option klu"]
TITLE = "* binned model check"
LOADED = "binned_models: loaded"
SHOWN = "binned_models: shown"
ERROR = re.compile(r"error|could not find a valid modelname|fatal", re.IGNORECASE)


class NetlistError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {stripped}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def target(words):
    names = [word for word in words[1:] if "=" not in word]
    if not names:
        raise NetlistError(f"instance without a subcircuit: {' '.join(words)}")
    return names[-1]


def read_netlist(path):
    """{name: (ports, instance lines)} of every subcircuit in the file"""
    with open(path) as handle:
        lines = logical_lines(handle.read())
    subckts = {}
    current = None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}: .subckt {words[1]} inside {current}")
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt without a name")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            subckts[current] = (ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(f"{path}: .ends outside a subcircuit")
            current = None
        elif current is not None and words[0][0] in "xm":
            subckts[current][1].append(words)
    if current is not None:
        raise NetlistError(f"{path}: {current} has no .ends")
    return subckts


def is_kit_device(name):
    return name.startswith("sky130_fd_pr__")


def is_transistor(name):
    return is_kit_device(name) and "fet" in name


def transistor_count(name, subckts, counting=()):
    """transistors in one placement of a subcircuit, m= not multiplied, as ngspice lists them"""
    if name in counting:
        raise NetlistError(f"{name} contains itself")
    count = 0
    for words in subckts[name][1]:
        if words[0].startswith("m"):
            count += 1
            continue
        inner = target(words)
        if is_transistor(inner):
            count += 1
        elif is_kit_device(inner):
            continue
        elif inner in subckts:
            count += transistor_count(inner, subckts, counting + (name,))
        else:
            raise NetlistError(f"{name}: {words[0]} places {inner}, which no netlist defines")
    return count


def holds_kit_parts(body, kit_cells):
    return any(words[0].startswith("m") or is_kit_device(target(words)) or target(words) in kit_cells
               for words in body)


def renamed_copy(path, renames):
    """the file's logical lines with each renamed subcircuit renamed where defined and placed"""
    with open(path) as handle:
        lines = logical_lines(handle.read())
    out = []
    for line in lines:
        words = line.split()
        if words[0] in (".subckt", ".ends") or words[0].startswith("x"):
            words = [renames.get(word, word) for word in words]
        out.append(" ".join(words))
    return "\n".join(out) + "\n"


def write_deck(folder, netlists, kit_cell_files, corner, library):
    """writes the run folder and returns the placed subcircuits and the transistors ngspice must list"""
    subckts = {}
    kit_cells = set()
    for path in kit_cell_files:
        cells = read_netlist(path)
        subckts.update(cells)
        kit_cells.update(cells)

    includes = [os.path.abspath(path) for path in kit_cell_files]
    placed = []
    for index, path in enumerate(netlists):
        own = read_netlist(path)
        renames = {name: f"{name}__{index}" for name in own if name in subckts}
        for name, (ports, body) in own.items():
            new_name = renames.get(name, name)
            body = [[renames.get(word, word) for word in words] for words in body]
            subckts[new_name] = (ports, body)
            if holds_kit_parts(body, kit_cells):
                placed.append(new_name)
        if renames:
            copy = os.path.abspath(os.path.join(folder, f"{index}_{os.path.basename(path)}"))
            with open(copy, "w") as handle:
                handle.write(renamed_copy(path, renames))
            includes.append(copy)
        else:
            includes.append(os.path.abspath(path))

    if not placed:
        raise NetlistError("no subcircuit with kit devices to load")
    expected = sum(transistor_count(name, subckts) for name in placed)
    if expected == 0:
        raise NetlistError("no transistor to load")

    deck = [TITLE, f'.lib "{library}" {corner}']
    deck += [f'.include "{path}"' for path in includes]
    for number, name in enumerate(placed):
        ports = " ".join(f"n{number}_{port}" for port in subckts[name][0])
        deck.append(f"xplace{number} {ports} {name}")
    deck += [".control", f"echo {LOADED}", "show m : nf", f"echo {SHOWN}", "quit", ".endc", ".end"]
    with open(os.path.join(folder, "binned.sp"), "w") as handle:
        handle.write("\n".join(deck) + "\n")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(INIT) + "\n")
    return placed, expected


def judge(log, expected):
    """problems in an ngspice log of the deck, none when every one of the expected transistors loaded"""
    lines = log.splitlines()
    problems = []
    told = set()
    for index, line in enumerate(lines):
        if index in told or not ERROR.search(line):
            continue
        # ngspice gives the refused device and the reason on the two lines after "Error on line"
        parts = [line.strip()]
        for following in range(index + 1, min(index + 3, len(lines))):
            text = lines[following].strip()
            if text.startswith("m."):
                parts.append(text.split()[0])
                told.add(following)
            elif "modelname" in text:
                parts.append(text)
                told.add(following)
        problems.append(" ".join(parts))

    if not any(line.startswith("Circuit:") and TITLE in line for line in lines):
        problems.append("ngspice never named the deck's circuit")
    if LOADED not in lines or SHOWN not in lines:
        problems.append("ngspice did not reach the end of the control block")
        return problems
    start = lines.index(LOADED)
    end = lines.index(SHOWN)
    if end < start:
        problems.append("the control block's lines are out of order")
        return problems

    shown = 0
    for line in lines[start + 1:end]:
        words = line.split()
        if words and words[0] == "device":
            shown += len(words) - 1
    if shown != expected:
        problems.append(f"ngspice listed {shown} transistors, {expected} expected")
    return problems


def check(netlists, kit_cell_files, corner, library, ngspice, folder):
    placed, expected = write_deck(folder, netlists, kit_cell_files, corner, library)
    try:
        # not in batch mode, which refuses a deck without an analysis
        result = subprocess.run([ngspice, "binned.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True)
    except OSError as error:
        return placed, expected, [f"cannot run {ngspice}: {error}"]
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "binned.log"), "w") as handle:
        handle.write(log)
    problems = judge(log, expected)
    if result.returncode != 0:
        problems.append(f"ngspice exited with {result.returncode}")
    return placed, expected, problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlists", nargs="+")
    parser.add_argument("--kit-cells", action="append", default=[],
                        help="netlist of the kit's standard cells that the netlists place")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--library", default=LIBRARY)
    parser.add_argument("--ngspice", default="ngspice")
    parser.add_argument("--work", help="run folder, kept (default: a temporary one)")
    args = parser.parse_args(argv)

    for path in args.netlists + args.kit_cells + [args.library]:
        if not os.path.isfile(path):
            print(f"binned_models: {path} does not exist", file=sys.stderr)
            return 1

    try:
        if args.work:
            os.makedirs(args.work, exist_ok=True)
            placed, expected, problems = check(args.netlists, args.kit_cells, args.corner, args.library,
                                               args.ngspice, args.work)
        else:
            with tempfile.TemporaryDirectory(prefix="binned_models_") as folder:
                placed, expected, problems = check(args.netlists, args.kit_cells, args.corner, args.library,
                                                   args.ngspice, folder)
    except NetlistError as error:
        print(f"binned_models: {error}", file=sys.stderr)
        return 1

    for problem in problems:
        print(f"binned_models: {problem}", file=sys.stderr)
    if problems:
        print(f"binned_models: FAIL at {args.corner}, {len(placed)} subcircuits", file=sys.stderr)
        return 1
    print(f"binned_models: {len(placed)} subcircuits and {expected} transistors load at {args.corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
