#!/usr/bin/env python3
"""Fails a run whose ngspice log shows that its operating point did not converge."""

import os
import re
import sys

# ngspice falls back to a transient operating point once gmin and source stepping have failed, and says so
# only in these notes, so the bench itself must refuse the result
FALLBACK = re.compile(r"transient op started|stepping failed", re.I)


class OperatingPointError(Exception):
    pass


def fallback_lines(text):
    return [line.strip() for line in text.split("\n") if FALLBACK.search(line)]


def check(path):
    """Raise unless the log exists, holds something, and shows no failed step towards its operating point."""
    try:
        with open(path, errors="replace") as log:
            text = log.read()
    except OSError as error:
        raise OperatingPointError(f"cannot read {path}: {error.strerror}")
    if not text.strip():
        raise OperatingPointError(f"{path} is empty")
    found = fallback_lines(text)
    if found:
        raise OperatingPointError(f"the operating point of {path} did not converge: {'; '.join(found[-3:])}")


def main(argv=None):
    paths = (sys.argv[1:] if argv is None else argv) or [os.path.join(os.environ.get("SIGNOFF_DIR", "."),
                                                                       "run.log")]
    try:
        for path in paths:
            check(path)
    except OperatingPointError as error:
        print(f"oplog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
