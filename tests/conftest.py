"""Shared test set-up: the post scripts' folder on the path, and a writer of
wrdata-style files (header of vector names, then rows) in a run folder."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))


@pytest.fixture
def rundir(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


@pytest.fixture
def write_dat(rundir):
    def write(name, columns):
        names = list(columns)
        data = np.column_stack([np.asarray(columns[n], dtype=float) for n in names])
        with open(rundir / name, "w") as fh:
            fh.write(" ".join(names) + "\n")
            for row in data:
                fh.write(" ".join(f"{x:.9e}" for x in row) + "\n")
        return rundir / name
    return write
