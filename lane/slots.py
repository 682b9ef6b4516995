"""One pool of ngspice slots for every bench of a sign-off run on this machine: at most `count` ngspice runs of the
lane's Runner at once, whichever bench (`model` or `lane`, any corner) starts them.

Why: signoff starts its benches side by side, and benches `model` and `lane` each run their own fit (three decks at
once) and their own transistor runs (up to four at once) at each of three corners, so that without a shared bound
eighteen to twenty-three ngspice runs shared eight cores (the review of the clean-clone CI at 1f5820c). That costs
memory (a lane-sized run holds about 1.5 GB, an array run about 0.95 GB, on a 24 GB machine) and CPU time: the same
fit took 927 to 1,030 CPU s on a machine at a moderate load and 1,657 to 1,821 CPU s under CI's full load, the
runs slowing each other in the caches and memory. The pool holds the runs to the cores; a run waits for a free slot
before ngspice starts and frees it when ngspice ends. Nothing is kept or shared but the right to run: each run still
simulates everything that it reports.

The slots are `count` lock files in one folder (flock, taken without blocking, tried in turn; a run that finds none
free tries again after POLL_S). A lock is the kernel's: it is freed when its holder ends, however it ends, so a
crashed run leaves no slot taken. The folder is build/ngspice-slots under the project's root (a fault's copy has its
own root, and so its own pool). count: $IGMARA_NGSPICE_SLOTS when set (a whole number of at least 1), else the cores
that this process may use.
"""

import contextlib
import fcntl
import os
import time

from lane import LaneError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SLOTS_DIR = os.path.join(ROOT, "build", "ngspice-slots")
POLL_S = 0.25        # the wait before a run that found every slot taken tries again (a poll, not a limit)


def usable_cores():
    """The cores that this process may use (at least 1)."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return max(1, os.cpu_count() or 1)


def count_from_env(name, env=None):
    """The whole number of at least 1 in ${name}, or None when it is unset or empty; any other value fails."""
    env = os.environ if env is None else env
    v = env.get(name)
    if v is None or v.strip() == "":
        return None
    try:
        n = int(v)
    except ValueError as e:
        raise LaneError(f"${name} = {v!r} is not a whole number") from e
    if n < 1:
        raise LaneError(f"${name} = {v!r}: at least 1")
    return n


def slot_count(env=None):
    """The pool's size: $IGMARA_NGSPICE_SLOTS, else the cores that this process may use. A value that is not a
    whole number of at least 1 fails."""
    n = count_from_env("IGMARA_NGSPICE_SLOTS", env)
    return usable_cores() if n is None else n


def _try(path):
    fd = os.open(path, os.O_CREAT | os.O_RDWR, 0o644)
    try:
        fcntl.flock(fd, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        os.close(fd)
        return None
    return fd


@contextlib.contextmanager
def slot(folder=SLOTS_DIR, count=None, poll_s=POLL_S):
    """Hold one of the pool's slots for the body of the with-statement; yields the slot's number (0 .. count-1).
    Waits while all are taken."""
    n = slot_count() if count is None else count
    if n < 1:
        raise LaneError(f"ngspice slots: {n}, at least 1")
    os.makedirs(folder, exist_ok=True)
    paths = [os.path.join(folder, f"slot{k}.lock") for k in range(n)]
    while True:
        for k, path in enumerate(paths):
            fd = _try(path)
            if fd is None:
                continue
            try:
                yield k
            finally:
                fcntl.flock(fd, fcntl.LOCK_UN)
                os.close(fd)
            return
        time.sleep(poll_s)
