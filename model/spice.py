"""Running the model's block simulations: decks on signoff's header and netlist, in
ngspice, in the run folder; and reading what they wrote.

A command bench gets $SIGNOFF_HEADER (the corner's models, seed, temperature and
parameters) and $SIGNOFF_NETLIST (the cells as signoff simulates them: the ladder
extracted from its layout, the other blocks as schematics). Each deck here includes
both, and nothing else of the kit or of the cells. ngspice runs with one thread (the
decks say `set num_threads=1`) in the run folder, where a .spiceinit loads the kit's
compiled device models as signoff's own runs do. A run that ngspice ends with an error,
or whose log names an error, fails the bench: nothing is printed from it.
"""
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
from common import TraceError  # noqa: E402  (shared with the post scripts)

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
# words in an ngspice log that void a run. "singular matrix" is not one of them: ngspice
# warns of it at the first try of an operating point and then finds the point by gmin
# stepping ("Dynamic gmin stepping completed"), as the whole-DAC decks of lin and func do in
# signoff's own runs; a point that is not found shows as "stepping failed" or one of the
# others, and the figures' own checks (holds, drift, the model's taps against the run's)
# come after.
LOG_ERRORS = ("error", "timestep too small", "aborted", "stepping failed", "no convergence",
              "not found", "unknown subckt", "cannot", "fatal")


class SimError(Exception):
    """A block simulation that failed or left no usable output."""


def environment():
    """The command bench's inputs from signoff: header, netlist, run folder, temperature."""
    env = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        if not os.environ.get(key):
            raise SimError(f"${key} is not set: run the model through signoff")
        env[key] = os.environ[key]
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(env[key]):
            raise SimError(f"${key}: {env[key]} is missing")
    env["SIGNOFF_SEED"] = os.environ.get("SIGNOFF_SEED", "")
    return env


def spiceinit(folder):
    """Write the run folder's .spiceinit: the kit's OSDI models and standard-cell path."""
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    lines = ["set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI:
        path = os.path.join(kit, "libs.tech", "ngspice", "osdi", name)
        if not os.path.isfile(path):
            raise SimError(f"the kit's {path} is missing")
        lines.append(f"osdi {path}")
    with open(os.path.join(folder, ".spiceinit"), "w") as fh:
        fh.write("\n".join(lines) + "\n")


def compose(title, body, env):
    """A deck: its title, signoff's header and netlist, then `body` (circuit and control).
    $ROOT in the body is the project's root, as in signoff's own decks."""
    if ".end" not in body.lower().split():
        raise SimError(f"deck {title!r} has no .end")
    return "\n".join([title,
                      f".include {env['SIGNOFF_HEADER']}",
                      f".include {env['SIGNOFF_NETLIST']}",
                      body.replace("$ROOT", ROOT)]) + "\n"


def deck_body(path):
    """A committed deck template without its title line."""
    with open(path if os.path.isabs(path) else os.path.join(ROOT, path)) as fh:
        text = fh.read()
    return text.split("\n", 1)[1]


def log_errors(text_log):
    """The lines of an ngspice log that void its run (LOG_ERRORS)."""
    return [ln for ln in text_log.splitlines() if any(w in ln.lower() for w in LOG_ERRORS)]


def run(name, text, folder, timeout=900):
    """Write folder/name.sp, run ngspice on it there (log name.log); fail on any error."""
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as fh:
        fh.write(text)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as out:
        try:
            proc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out,
                                  stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired as exc:
            raise SimError(f"{name}: ngspice ran past {timeout} s") from exc
    with open(log, errors="replace") as fh:
        text_log = fh.read()
    bad = log_errors(text_log)
    if proc.returncode != 0 or bad:
        raise SimError(f"{name}: ngspice exit {proc.returncode}; "
                       f"{bad[0].strip() if bad else 'see ' + log}")
    return text_log


def read_table(path, columns):
    """A wrdata file (wr_singlescale, wr_vecnames) as {column: array}; see benches/post/common.py."""
    from common import load
    try:
        return load(path, columns)
    except TraceError as exc:
        raise SimError(str(exc)) from exc


def read_values(path):
    """`name = number` lines (ngspice print or echo) as {name: float}; a missing file, or a
    line with '=' whose value is not a finite number, fails (benches/post/common.py)."""
    from common import read_values as common_read_values
    try:
        return common_read_values(path)
    except TraceError as exc:
        raise SimError(str(exc)) from exc
