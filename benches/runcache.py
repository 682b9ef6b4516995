"""Reuse of an identical ngspice run: the model's fit decks, which benches `model` and `lane` both run at each corner.

Bench `model` and bench `lane` fit the same model at the same corner from the same block simulations
(model/fit.py), and a fault that changes one cell (the ODT's legs, say) changes only the decks that use that
cell. A run is therefore kept under a key of everything that decides its result, and a later run with the same key
takes the kept files instead of simulating again. The key (run_key) is a SHA-256 over:

    KEY_VERSION, the .spiceinit text (the project's path replaced), the deck's body (comment lines and blank lines
    dropped, each .include replaced by its file's content), every top-level line of the included files (the corner
    header's kit includes, .option, .temp, .param, the fixture's .param lines), and the text of each subcircuit that
    the deck uses, followed through the subcircuits it instantiates (kit devices, which the header's kit files
    define, are covered by the header's lines).

A file's path never enters the key, so a copy of the project (a fault's) finds the runs of the original; a comment
never enters it. An instance whose subcircuit is neither defined in the included files nor a kit device
(sky130_fd_pr__*) puts the whole of the included text in the key, so that nothing that a run reads is left out. A
missing include, or a .subckt without its .ends, raises CacheKeyError: no key, no reuse.

The store (Store) keeps each run's files (its log, its stderr, its waveform files) in a folder named by its key,
written to a temporary folder and renamed when complete; a lock file a key makes a second process with the same run
wait for the first instead of simulating it twice. Nothing here is committed: the store lives under build/.
"""

import fcntl
import hashlib
import os
import re
import shutil
import tempfile

KEY_VERSION = "igmara-runcache-1"
KIT_PREFIX = "sky130_fd_pr__"


class CacheKeyError(Exception):
    """A deck whose inputs can't be read completely: it gets no key."""


def _logical_lines(text):
    """SPICE lines with '+' continuations joined, comment and blank lines dropped, trailing '$ ...' or ';' comments
    kept as text (they are rare in this project, and keeping them only makes the key stricter)."""
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def _resolve(name, base_dirs):
    name = name.strip().strip("'\"")
    if os.path.isabs(name):
        return name if os.path.isfile(name) else None
    for d in base_dirs:
        p = os.path.join(d, name)
        if os.path.isfile(p):
            return p
    return None


def expand(text, base_dirs, seen=None):
    """Logical lines of text with every .include replaced by its file's lines (recursively, each file's own folder
    searched first). .lib lines are kept as they are (the kit's, named by a path that the header fixes). Raises
    CacheKeyError on an include that is not found or that includes itself."""
    seen = set() if seen is None else seen
    out = []
    for ln in _logical_lines(text):
        m = re.match(r"(?i)\.include\s+(\S+)", ln)
        if not m:
            out.append(ln)
            continue
        path = _resolve(m.group(1), base_dirs)
        if path is None:
            raise CacheKeyError(f"include {m.group(1)} not found in {base_dirs}")
        real = os.path.realpath(path)
        if real.startswith("/opt/") or real.startswith("/usr/"):
            # an installed file (the kit's models): its path stands for its content
            out.append(f".include {real}")
            continue
        if real in seen:
            raise CacheKeyError(f"include {path} includes itself")
        with open(path) as f:
            sub = f.read()
        out += expand(sub, [os.path.dirname(path)] + list(base_dirs), seen | {real})
    return out


def split_subckts(lines):
    """({name: [lines]}, top-level lines) of expanded logical lines. Raises CacheKeyError on a .subckt left open or
    an .ends with no .subckt."""
    subs, top, cur, name = {}, [], None, None
    for ln in lines:
        low = ln.lower()
        if low.startswith(".subckt"):
            if cur is not None:
                raise CacheKeyError(f".subckt {name} has no .ends before the next .subckt")
            parts = ln.split()
            if len(parts) < 2:
                raise CacheKeyError(f"garbled line {ln!r}")
            name, cur = parts[1].lower(), [ln]
        elif low.startswith(".ends"):
            if cur is None:
                raise CacheKeyError(f".ends with no .subckt: {ln!r}")
            cur.append(ln)
            subs.setdefault(name, []).extend(cur)
            cur, name = None, None
        elif cur is not None:
            cur.append(ln)
        else:
            top.append(ln)
    if cur is not None:
        raise CacheKeyError(f".subckt {name} has no .ends")
    return subs, top


def instance_subckt(line):
    """The subcircuit that an X line instantiates (lower case), or None for any other line. Quoted and braced
    parameter expressions (xschem writes nrd='0.29 / W') are taken out before the line is split."""
    if not line[:1] in ("x", "X"):
        return None
    bare = re.sub(r"'[^']*'|\{[^}]*\}|\"[^\"]*\"", "", line)
    toks = [t for t in bare.split() if "=" not in t and t.lower() != "params:"]
    if len(toks) < 2:
        raise CacheKeyError(f"garbled instance line {line!r}")
    return toks[-1].lower()


def run_key(spiceinit, body, include_files, root):
    """The key of a run: the deck's body and the files that the Runner includes ahead of it (see the module's
    docstring). root: the project's root (its path is taken out of the .spiceinit text, and is searched for the
    body's relative includes)."""
    pool = []
    for p in include_files:
        if not os.path.isfile(p):
            raise CacheKeyError(f"include {p} not found")
        with open(p) as f:
            pool += expand(f.read(), [os.path.dirname(p), root])
    body_lines = expand(body, [root])
    subs, top = split_subckts(pool + body_lines)
    wanted = [instance_subckt(ln) for ln in top]
    used, queue, whole = set(), [w for w in wanted if w], False
    while queue:
        n = queue.pop()
        if n in used:
            continue
        if n not in subs:
            if not n.startswith(KIT_PREFIX):
                whole = True
            continue
        used.add(n)
        queue += [w for w in (instance_subckt(ln) for ln in subs[n][1:-1]) if w]
    h = hashlib.sha256()

    def add(tag, lines):
        h.update(tag.encode())
        for ln in lines:
            h.update(ln.encode())
            h.update(b"\n")

    add("version", [KEY_VERSION])
    add("spiceinit", [spiceinit.replace(root, "<root>")])
    add("top", top)
    for n in sorted(used):
        add("subckt " + n, subs[n])
    if whole:
        add("whole", pool + body_lines)
    return h.hexdigest()


class Store:
    """Kept runs under folder, one sub-folder a key."""

    def __init__(self, folder):
        self.folder = folder

    def _dir(self, key):
        return os.path.join(self.folder, key)

    def lock(self, key):
        """An exclusive lock for this key (a file object; close it to release). Blocks while another process holds
        it."""
        os.makedirs(self.folder, exist_ok=True)
        f = open(os.path.join(self.folder, key + ".lock"), "w")
        fcntl.flock(f, fcntl.LOCK_EX)
        return f

    def fetch(self, key, dest):
        """Copy a kept run's files into dest; returns the dict of its record (meta.txt: name = value lines), or None
        when the key is not kept."""
        src = self._dir(key)
        meta = os.path.join(src, "meta.txt")
        if not os.path.isfile(meta):
            return None
        rec = {}
        with open(meta) as f:
            for ln in f:
                k, sep, v = ln.partition(" = ")
                if not sep:
                    raise CacheKeyError(f"{meta}: garbled line {ln!r}")
                rec[k.strip()] = v.strip()
        os.makedirs(dest, exist_ok=True)
        for n in os.listdir(src):
            if n != "meta.txt":
                shutil.copy2(os.path.join(src, n), os.path.join(dest, n))
        return rec

    def keep(self, key, src, files, record):
        """Keep the named files of src with a record (dict of str), written whole or not at all."""
        os.makedirs(self.folder, exist_ok=True)
        tmp = tempfile.mkdtemp(prefix=key[:12] + ".", dir=self.folder)
        for n in files:
            shutil.copy2(os.path.join(src, n), os.path.join(tmp, n))
        with open(os.path.join(tmp, "meta.txt"), "w") as f:
            for k, v in record.items():
                f.write(f"{k} = {v}\n")
        dst = self._dir(key)
        if os.path.isdir(dst):
            shutil.rmtree(tmp)
            return
        os.rename(tmp, dst)
