"""The lane's ngspice runner: each deck in a folder of its own under the bench's run folder, the corner's header and
the cells' netlists included ahead of it, every run simulated (nothing is kept for reuse), and the figures that a
deck prints read back. The model's fit runs its decks through it (model/fit.py takes it as an argument)."""

import os
import re
import subprocess

from lane import LaneError
from lane.slots import slot

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""


class Runner:
    """Writes and runs ngspice decks in their own folders under the lane's run folder, each while it holds a slot of
    the machine's pool of ngspice runs (lane/slots.py). `cpu` holds the CPU seconds (user and system) of each run by
    name."""

    def __init__(self, folder, header, netlist, standins, vdd, vddq, vdd2):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.standins = standins
        self.vdd, self.vddq, self.vdd2 = vdd, vddq, vdd2
        self.cpu = {}
        os.makedirs(folder, exist_ok=True)

    def includes(self):
        return "\n".join(f".include {p}" for p in self.include_files())

    def include_files(self):
        """The files that includes() names, in its order."""
        files = [self.header, self.netlist]
        files += [os.path.join(ROOT, "spice", "standin", n) for n in
                  (["common.sp"] + [f"{c}.sp" for c in self.standins] if self.standins else [])]
        return files + [os.path.join(ROOT, "fixture", "dq_link.sp"), os.path.join(ROOT, "spice", "igmara_rx.sp")]

    def run(self, name, body):
        """Run one deck in its own folder to its end; returns (folder, its stdout and stderr). Every run is
        simulated: no bench takes another's results, and nothing is kept for reuse. No run is stopped after a time:
        the bench's `minutes` in signoff/igmara.toml is the one wall-clock bound."""
        return self._run(name, body)

    def _run(self, name, body):
        d = os.path.join(self.folder, name)
        os.makedirs(d, exist_ok=True)
        with open(os.path.join(d, ".spiceinit"), "w") as f:
            f.write(SPICEINIT.format(root=ROOT))
        deck = os.path.join(d, "run.sp")
        with open(deck, "w") as f:
            f.write(f"* igmara lane: {name}\n{self.includes()}\n{body}\n.end\n")
        logpath = os.path.join(d, "run.log")
        errpath = os.path.join(d, "run.err")
        # stdout and stderr to files of their own: written to one file, ngspice's unbuffered notes on stderr land in
        # the middle of its buffered stdout lines (seen: "vref_c26_mvNote: vcb2: dc value used for op ...")
        # each run holds one slot of the machine's pool (lane/slots.py) while ngspice runs: benches `model` and `lane`
        # at every corner start their runs side by side, and the pool holds them to the cores
        with slot(), open(logpath, "w") as out, open(errpath, "w") as err:
            p = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=d, stdout=out, stderr=err)
            _, status, ru = os.wait4(p.pid, 0)
            p.returncode = os.waitstatus_to_exitcode(status)
        self.cpu[name] = ru.ru_utime + ru.ru_stime
        with open(logpath) as f:
            log = f.read()
        with open(errpath) as f:
            log += f.read()
        bad = [ln for ln in log.splitlines()
               if re.match(r"\s*(error|Error|ERROR)\b", ln) or "fatal" in ln.lower()
               or "simulation(s) aborted" in ln or "doAnalyses" in ln or "Timestep too small" in ln]
        if p.returncode != 0 or bad:
            raise LaneError(f"ngspice run {name} failed (exit {p.returncode}): {'; '.join(bad[:3]) or 'see ' + d}")
        return d, log

    def run_bench_deck(self, name, deck_path, params=None):
        """Run one of the project's bench decks at this corner, as signoff runs it: its title dropped, the corner
        header and the cells included ahead of it, simulated here (run). params: deck
        parameters to set, {name: value}, each on the deck's own `.param name = value` line (set_deck_params).
        Returns its printed figures."""
        with open(os.path.join(ROOT, deck_path)) as f:
            lines = f.read().splitlines()
        body = "\n".join(ln for ln in lines[1:] if ln.strip().lower() != ".end")
        if params:
            body = set_deck_params(body, params)
        _, log = self.run(name, body)
        return figures(log)


def set_deck_params(body, params):
    """The deck text with each parameter of params ({name: value}) set on its `.param name = value` line; a name
    that has no such line, or more than one, raises LaneError (a parameter set nowhere must not pass silently)."""
    lines = body.split("\n")
    for name, value in params.items():
        pat = re.compile(r"\s*\.param\s+" + re.escape(name) + r"\s*=\s*\S+\s*$", re.IGNORECASE)
        hits = [k for k, ln in enumerate(lines) if pat.match(ln)]
        if len(hits) != 1:
            raise LaneError(f"deck parameter {name}: {len(hits)} lines '.param {name} = ...' in the deck, not one")
        lines[hits[0]] = f".param {name} = {value}"
    return "\n".join(lines)


def figures(log):
    out = {}
    for ln in log.splitlines():
        m = re.match(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", ln)
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    return out


def strip_cells(netlist, standins, folder):
    """The cells' netlist less the subcircuits that stand-ins replace (development runs only)."""
    if not standins:
        return netlist
    with open(netlist) as f:
        text = f.read()
    for c in standins:
        text = re.sub(rf"(?ims)^\.subckt\s+{c}\b.*?^\.ends\b[^\n]*\n", "", text)
    os.makedirs(folder, exist_ok=True)
    out = os.path.join(folder, "cells_standin.spice")
    with open(out, "w") as f:
        f.write(text)
    return out
