#!/usr/bin/env python3
"""CI's CPU seconds by bench and corner, sampled from the machine's processes while CI runs (.ci/run starts it).

    cpu_by_bench.py watch FILE PID  every PERIOD_S, the own CPU time (user + system, /proc/PID/stat) of each process
                                    that descends from PID (CI's shell) and where it belongs; FILE is rewritten
                                    after each sample with the largest figure seen for each process (its CPU time
                                    never falls)
    cpu_by_bench.py table FILE      the figures of FILE summed by where they belong, largest first

Where a process belongs: the folder of its signoff run, from $SIGNOFF_DIR in its environment (a command bench and the
ngspice runs that it starts) or else from its working folder (a deck that signoff runs in the point's folder): the
part after .../spec/ is "BENCH POINT" (a point is a corner, or a corner and a mismatch sample), after .../faults/
"fault NAME" (with "BENCH POINT" where its copy's run names one). Anything else is "outside signoff: COMMAND" (the build, make test, signoff itself). A sampled figure
misses what a process spent after its last sample, and a process that lives less than one period is not seen at
all: the table is a lower bound of each part, and its total is compared with the run's own CPU time (bash's `times`)
by whoever reads it.
"""

import json
import os
import sys
import time

PERIOD_S = 5.0
TICK = os.sysconf("SC_CLK_TCK")


def belongs(signoff_dir, cwd, comm):
    """The part of CI that a process belongs to (see the module's docstring)."""
    for path in (signoff_dir, cwd):
        if not path:
            continue
        parts = [p for p in path.split("/") if p]
        if "faults" in parts:
            i = parts.index("faults")
            if i + 1 < len(parts):
                rest = parts[i + 2:]
                if "spec" in rest and rest.index("spec") + 2 < len(rest):
                    j = rest.index("spec")
                    return f"fault {parts[i + 1]}: {rest[j + 1]} {rest[j + 2]}"
                return f"fault {parts[i + 1]}"
        if "spec" in parts:
            i = parts.index("spec")
            if i + 2 < len(parts):
                return f"{parts[i + 1]} {parts[i + 2]}"
            if i + 1 < len(parts):
                return parts[i + 1]
    return f"outside signoff: {comm}"


def _read(path, mode="r"):
    with open(path, mode) as f:
        return f.read()


def descendants(parents, root):
    """The pids whose chain of parents ({pid: parent pid}) reaches root, root itself included."""
    out = set()
    for pid in parents:
        p, seen = pid, set()
        while p in parents and p not in seen:
            if p == root:
                out.add(pid)
                break
            seen.add(p)
            p = parents[p]
        if p == root:
            out.add(pid)
    return out


def sample(proc="/proc", root=None):
    """{pid: (where it belongs, CPU seconds)} of the processes that can be read now (one that ends while it is read
    is left out); with root, only those that descend from it."""
    procs = {}
    for name in os.listdir(proc):
        if not name.isdigit():
            continue
        d = os.path.join(proc, name)
        try:
            stat = _read(os.path.join(d, "stat"))
            env = _read(os.path.join(d, "environ"), "rb")
            cwd = os.readlink(os.path.join(d, "cwd"))
        except OSError:
            continue
        # comm is in parentheses and may hold spaces: the fields after it are counted from its closing one
        comm = stat[stat.index("(") + 1:stat.rindex(")")]
        fields = stat[stat.rindex(")") + 2:].split()
        ppid = int(fields[1])                              # field 4 of stat
        ticks = int(fields[11]) + int(fields[12])          # utime, stime (fields 14 and 15 of stat)
        sdir = ""
        for item in env.split(b"\0"):
            if item.startswith(b"SIGNOFF_DIR="):
                sdir = item[len(b"SIGNOFF_DIR="):].decode(errors="replace")
        procs[int(name)] = (ppid, belongs(sdir, cwd, comm), ticks / TICK)
    keep = set(procs) if root is None else descendants({p: v[0] for p, v in procs.items()}, root)
    keep.discard(os.getpid())
    return {p: procs[p][1:] for p in keep}


def merge(seen, now):
    """seen updated with a new sample: each process's largest CPU figure, and where it belonged when first seen."""
    for pid, (where, cpu) in now.items():
        key = str(pid)
        if key in seen and seen[key][0] == where:
            seen[key][1] = max(seen[key][1], cpu)
        elif key in seen:
            # a pid used again by another process: keep both
            seen[f"{key}.{len(seen)}"] = [where, cpu]
        else:
            seen[key] = [where, cpu]
    return seen


def table(seen):
    """[(where, CPU seconds, processes)] summed by where they belong, largest first."""
    sums = {}
    for entry in seen.values():
        if not (isinstance(entry, list) and len(entry) == 2 and isinstance(entry[0], str)
                and isinstance(entry[1], (int, float))):
            raise ValueError(f"not a sampled process: {entry!r}")
        s = sums.setdefault(entry[0], [0.0, 0])
        s[0] += entry[1]
        s[1] += 1
    return sorted(((w, c, n) for w, (c, n) in sums.items()), key=lambda r: (-r[1], r[0]))


def main(argv):
    if not ((len(argv) == 4 and argv[1] == "watch" and argv[3].isdigit()) or (len(argv) == 3 and argv[1] == "table")):
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    path = argv[2]
    if argv[1] == "watch":
        seen, root = {}, int(argv[3])
        while True:
            merge(seen, sample(root=root))
            tmp = path + ".tmp"
            with open(tmp, "w") as f:
                json.dump(seen, f)
            os.replace(tmp, path)
            time.sleep(PERIOD_S)
    with open(path) as f:
        seen = json.load(f)
    if not isinstance(seen, dict) or not seen:
        raise ValueError(f"{path}: no sampled process")
    rows = table(seen)
    total = sum(c for _, c, _ in rows)
    print(f"CPU s by part of CI, sampled every {PERIOD_S:g} s (a lower bound of each part): {total:.0f} CPU s in all")
    for where, cpu, n in rows:
        if cpu >= 1:
            print(f"  {cpu:9.0f}  {where}  ({n} processes)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
