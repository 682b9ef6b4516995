"""lane/slots.py: the machine-wide pool of ngspice slots."""

import subprocess
import sys
import threading
import time

import pytest

from lane import LaneError
from lane.slots import slot, slot_count


def _hold_all(folder, count, workers, hold_s=0.3):
    """workers threads each take a slot and hold it hold_s; returns (the most held at once, the slots' numbers)."""
    lock = threading.Lock()
    state = {"now": 0, "most": 0, "numbers": []}

    def work():
        with slot(folder, count, poll_s=0.02) as k:
            with lock:
                state["now"] += 1
                state["most"] = max(state["most"], state["now"])
                state["numbers"].append(k)
            time.sleep(hold_s)
            with lock:
                state["now"] -= 1

    ts = [threading.Thread(target=work) for _ in range(workers)]
    for t in ts:
        t.start()
    for t in ts:
        t.join()
    return state["most"], state["numbers"]


def test_no_more_runs_at_once_than_slots(tmp_path):
    most, numbers = _hold_all(str(tmp_path), 2, 5)
    assert most == 2                                  # two at once, never three, and all five ran
    assert len(numbers) == 5 and set(numbers) <= {0, 1}
    most, numbers = _hold_all(str(tmp_path / "b"), 3, 3)
    assert most == 3 and sorted(numbers) == [0, 1, 2]   # three slots: nobody waits, each its own


def test_a_slot_held_by_another_process_is_taken_and_freed_when_it_ends(tmp_path):
    code = ("import fcntl, os, sys, time; fd = os.open(sys.argv[1], os.O_CREAT | os.O_RDWR); "
            "fcntl.flock(fd, fcntl.LOCK_EX); print('held', flush=True); time.sleep(float(sys.argv[2]))")
    p = subprocess.Popen([sys.executable, "-c", code, str(tmp_path / "slot0.lock"), "0.6"], stdout=subprocess.PIPE,
                         text=True)
    assert p.stdout.readline().strip() == "held"
    with slot(str(tmp_path), 2, poll_s=0.02) as k:
        assert k == 1                                 # slot 0 is the other process's
    t0 = time.monotonic()
    with slot(str(tmp_path), 1, poll_s=0.02) as k:    # one slot: wait until the other process has ended
        assert k == 0 and p.poll() is not None
    assert time.monotonic() - t0 > 0.2
    p.wait()


def test_slot_count():
    assert slot_count({"IGMARA_NGSPICE_SLOTS": "3"}) == 3
    assert slot_count({"IGMARA_NGSPICE_SLOTS": "12"}) == 12
    assert slot_count({}) >= 1
    for bad in ("0", "-2", "two", "1.5"):
        with pytest.raises(LaneError):
            slot_count({"IGMARA_NGSPICE_SLOTS": bad})


def test_the_lane_s_runner_holds_a_slot_while_ngspice_runs(tmp_path, monkeypatch):
    """Every ngspice run of the Runner (the fit's decks and the lane's runs) holds one slot of the pool while it runs:
    with one slot, two runs started together run one after the other."""
    import contextlib
    import os
    from lane import runner, slots
    h = tmp_path / "empty.sp"
    h.write_text("* nothing\n")
    folder = str(tmp_path / "slots")
    monkeypatch.setattr(runner, "slot", lambda: slots.slot(folder, 1, poll_s=0.02))
    spans = {}

    def one(name):
        r = runner.Runner(str(tmp_path / "runs" / name), str(h), str(h), [], 1.8, 0.6, 1.8)
        r.includes = lambda: ""
        t0 = time.monotonic()
        r.run(name, "R1 a 0 1k\nV1 a 0 1\n.control\nshell sleep 1\nop\n.endc")
        spans[name] = (t0, time.monotonic())

    ts = [threading.Thread(target=one, args=(n,)) for n in ("a", "b")]
    for t in ts:
        t.start()
    for t in ts:
        t.join()
    (a0, a1), (b0, b1) = spans.values()
    assert max(a1, b1) - min(a0, b0) > 1.6     # one after the other: each at least 1 s (side by side: about 1.1 s)
    assert os.path.isfile(os.path.join(folder, "slot0.lock"))
