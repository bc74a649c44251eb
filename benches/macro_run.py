#!/usr/bin/env python3
"""Whole-macro deck run as a command bench, so that only a few such runs hold memory at once."""

import argparse
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import MeasureError, read_values  # noqa: E402
from oplog import OperatingPointError, check as check_log  # noqa: E402
from slots import ROOT, take_slot  # noqa: E402

# a whole-macro run holds about 4.5 GB, so three of them and five slice runs fit in 24 GB
SLOTS = int(os.environ.get("MACRO_SLOTS", "3"))
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I)
TROUBLE = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|timestep too small|"
                     r"no such command|unable to open input file|^too (few|many) parameters for subcircuit", re.I)
# a measure that finds nothing prints no value, and the bench's post decides whether that is a failure (a read
# that never crosses is booked at its whole window)
FAILED_MEASURE = re.compile(r"^\s*error:\s*measure\b|\bmeas\w*\s+\w+\s+\S+.*failed!", re.I)
ANALYSIS = re.compile(r"^\s*\.?(tran|op|dc|ac|noise|pz|sens|tf)\b", re.I)


def deck_text(deck, header, netlist):
    """The deck with the corner's header and the listed cells ahead of its own, its includes made absolute."""
    with open(deck) as source:
        lines = source.read().split("\n")
    if not lines or not lines[0].strip() or lines[0].startswith("."):
        raise MeasureError(f"{deck} has no title line")
    here = os.path.dirname(os.path.abspath(deck))
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match:
            path = os.path.normpath(os.path.join(here, match.group(1).strip('"')))
            if not os.path.isfile(path):
                raise MeasureError(f"{deck} includes {match.group(1)}, which is missing")
            line = f".include {path}"
        out.append(line)
    return "\n".join(out) + "\n"


def troubles(log_text):
    """Lines of an ngspice log that void its run."""
    return [line.strip() for line in log_text.split("\n") if TROUBLE.search(line) and not FAILED_MEASURE.search(line)]


def solves_operating_point(text):
    """Whether a deck asks ngspice for an operating point, which every analysis but a transient from uic does."""
    analyses = [line.split() for line in text.split("\n") if ANALYSIS.match(line)]
    return any(words[0].lstrip(".").lower() != "tran" or "uic" not in (word.lower() for word in words)
               for words in analyses)


def check_operating_point(text, log_path):
    if solves_operating_point(text):
        try:
            check_log(log_path)
        except OperatingPointError as error:
            raise MeasureError(str(error))


def run(deck, post, folder):
    text = deck_text(deck, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    deck_path, log_path = os.path.join(folder, "run.sp"), os.path.join(folder, "run.log")
    with open(deck_path, "w") as handle:
        handle.write(text)
    slot = take_slot("macro_slots", SLOTS)
    try:
        done = subprocess.run(["ngspice", "-b", "-o", log_path, deck_path], cwd=folder,
                              capture_output=True, text=True)
    finally:
        slot.close()
    with open(log_path, errors="replace") as log:
        found = troubles(log.read())
    if done.returncode != 0 or found:
        raise MeasureError(f"ngspice failed on {deck} (exit {done.returncode}): {'; '.join(found[:3])}")
    check_operating_point(text, log_path)
    for name, value in read_values(log_path).items():
        print(f"{name} = {value:.9g}")
    if post:
        result = subprocess.run(post, shell=True, cwd=ROOT, capture_output=True, text=True)
        sys.stdout.write(result.stdout)
        if result.returncode != 0:
            raise MeasureError(f"{post} failed: {result.stderr.strip()[-300:]}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--post", default="")
    arguments = parser.parse_args(argv)
    try:
        run(arguments.deck, arguments.post, os.environ["SIGNOFF_DIR"])
    except (MeasureError, KeyError, OSError) as error:
        print(f"macro_run: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
