"""The model's block simulations: each deck of benches/model/ (and the noise bench, benches/noise.sp)
run through ngspice with the corner's header and the cells' netlist, and its output read back.

A deck here is a plain ngspice deck: the runner writes, in the run folder, the title, `.include` of
$SIGNOFF_HEADER (models, corner, temperature, vdd), of $SIGNOFF_NETLIST (the cells, extracted where
drawn), of the kit's standard cells (im2_core's inverters) and of NAME_params.spice (the parameters the model sets), then the deck's own lines with $ROOT
made the project's root. ngspice runs in batch mode with one thread; a non-zero exit, an `Error` in its
log or a missing output file is a ModelError."""

import os
import re
import subprocess

import numpy as np

from .volterra import ModelError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches", "model")
NOISE_DECK = os.path.join(ROOT, "benches", "noise.sp")
HEADROOM_DECK = os.path.join(ROOT, "benches", "headroom.sp")


def std_cells():
    """The kit's standard cells (SPICE), for im2_core's inverters: a command bench gets only the
    leaf cells in $SIGNOFF_NETLIST."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ModelError("PDK_ROOT is not set: the kit's standard cells can't be found")
    path = os.path.join(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
    if not os.path.isfile(path):
        raise ModelError(f"no {path}")
    return path


def write_deck(src, run_dir, header, netlist, params, name):
    with open(src) as f:
        body = f.read().splitlines()
    if not body:
        raise ModelError(f"{src} is empty")
    title, rest = body[0], body[1:]
    pfile = os.path.join(run_dir, f"{name}_params.spice")
    with open(pfile, "w") as f:
        f.write(f"* parameters of {name}, written by the model\n")
        for k, v in params.items():
            f.write(f".param {k}={v:.9g}\n")
    deck = os.path.join(run_dir, f"{name}.sp")
    with open(deck, "w") as f:
        f.write(title + "\n")
        f.write(f".include {header}\n.include {netlist}\n.include {std_cells()}\n.include {pfile}\n")
        for line in rest:
            f.write(line.replace("$ROOT", ROOT) + "\n")
    return deck


def ngspice(deck, run_dir, name, outputs):
    """Run one deck; fail unless it ends cleanly and writes every file in outputs."""
    for o in outputs:
        p = os.path.join(run_dir, o)
        if os.path.exists(p):
            os.remove(p)
    log = os.path.join(run_dir, f"{name}.log")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as f:
        r = subprocess.run(["ngspice", "-b", deck], cwd=run_dir, stdout=f, stderr=subprocess.STDOUT,
                           env=env)
    with open(log) as f:
        text = f.read()
    if r.returncode != 0:
        raise ModelError(f"{name}: ngspice exited {r.returncode} (see {log})")
    bad = [ln for ln in text.splitlines() if re.match(r"\s*(Error|ERROR)\b", ln)
           or "simulation(s) aborted" in ln or "doAnalyses: " in ln]
    if bad:
        raise ModelError(f"{name}: {bad[0].strip()} (see {log})")
    for o in outputs:
        if not os.path.exists(os.path.join(run_dir, o)):
            raise ModelError(f"{name}: ngspice wrote no {o} (see {log})")
    return log


def run(name, run_dir, header, netlist, params, outputs, src=None):
    """Run one deck; returns its log's path."""
    src = src or os.path.join(DECKS, f"{name}.sp")
    deck = write_deck(src, run_dir, header, netlist, params, name)
    return ngspice(deck, run_dir, name, outputs)


def read_printed(path, names):
    """The figures a deck printed as `name = number` lines in its log; each of names must be there."""
    out = {}
    with open(path) as f:
        for line in f:
            m = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$", line)
            if m:
                try:
                    out[m.group(1)] = float(m.group(2))
                except ValueError:
                    raise ModelError(f"{path}: '{line.strip()}' does not print a number") from None
    missing = [n for n in names if n not in out]
    if missing:
        raise ModelError(f"{path}: no line `{missing[0]} = number`")
    return out


def read_columns(path, names):
    """A wrdata table with a header line into a dict of arrays, refusing anything else."""
    try:
        with open(path) as f:
            header = f.readline().split()
            data = np.loadtxt(f, ndmin=2)
    except (OSError, ValueError) as e:
        raise ModelError(f"{path}: cannot read: {e}") from None
    if data.shape[0] < 1 or data.shape[1] != len(header):
        raise ModelError(f"{path}: {data.shape} does not fit the header {header}")
    cols = dict(zip(header, data.T))
    for n in names:
        if n not in cols:
            raise ModelError(f"{path}: no column {n} (header {header})")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: a value is not a number")
    return cols
