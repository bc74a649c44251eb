"""Memory slots shared by the benches of one project, held with file locks until the process ends."""

import fcntl
import os
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def take_slot(pool, count):
    """Hold one of count slots of the pool, waiting for one to free."""
    if count < 1:
        raise ValueError(f"the pool {pool} needs at least one slot, not {count}")
    folder = os.path.join(ROOT, "build", pool)
    os.makedirs(folder, exist_ok=True)
    while True:
        for slot in range(count):
            handle = open(os.path.join(folder, f"slot{slot}"), "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                return handle
            except OSError:
                handle.close()
        time.sleep(1)
