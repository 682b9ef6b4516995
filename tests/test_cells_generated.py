"""Each generated cell (cells/gen/NAME.py) is what its generator writes: a schematic edited by hand, or a generator
changed and not rerun, fails here."""
import filecmp
import glob
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GENERATORS = sorted(g for g in glob.glob(os.path.join(ROOT, "cells", "gen", "*.py"))
                    if os.path.basename(g) != "xsch.py")


def test_there_are_generators():
    assert len(GENERATORS) >= 5


@pytest.mark.parametrize("gen", GENERATORS, ids=[os.path.basename(g)[:-3] for g in GENERATORS])
def test_generated_cell_is_current(gen, tmp_path):
    name = os.path.basename(gen)[:-3]
    subprocess.run([sys.executable, gen, str(tmp_path)], check=True)
    for ext in (".sch", ".sym"):
        committed = os.path.join(ROOT, "cells", name + ext)
        assert os.path.isfile(committed), f"{committed} is missing"
        assert filecmp.cmp(committed, tmp_path / (name + ext), shallow=False), f"{name}{ext} differs from its generator"
