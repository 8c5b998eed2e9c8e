"""Every planted fault in tests/faults/ applies to the tree as it is (patch -p1 --dry-run),
and says in its first lines that it is a deliberate test bug."""
import glob
import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PATCHES = sorted(glob.glob(os.path.join(ROOT, "tests", "faults", "*.patch")))


def test_there_are_faults():
    assert len(PATCHES) >= 4


@pytest.mark.parametrize("path", PATCHES, ids=os.path.basename)
def test_fault_applies_and_says_so(path):
    with open(path) as fh:
        head = fh.read(400).lower()
    assert "deliberate test bug" in head
    proc = subprocess.run(["patch", "-p1", "--dry-run", "-s", "-i", path], cwd=ROOT,
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
