"""The system bench: `python3 -m im2mix.system`, a command bench of signoff/mixer.toml.

The whole IP (im2_mixer: im2_core, drawn blocks extracted, and wake_seq's kit cells at transistor
level) in two plain ngspice decks, run in $SIGNOFF_DIR through $SIGNOFF_HEADER (models, corner,
temperature, vdd, the run's parameters) and $SIGNOFF_NETLIST (the leaf cells), with the kit's
standard cells:

    benches/system.sp     the wake from a settled power-down, at every run
    benches/reenable.sp   the re-enable after a short power-down (en low for 12, 22 and 32 ns from the
                          awake state, rising late in a 42 MHz clock's high phase), where it runs:
                          with $SIGNOFF_REENABLE (a run parameter) 1, or, without it, at slow_cold
                          (REENABLE_CORNERS), where the specification sets the wake. It takes about
                          four times the wake's time (1,129 s at slow_cold in the CI run of c1c6fe7), so at the
                          other corners it runs outside CI (make reenable-corners): CI's 200
                          CPU-minutes would not hold it there.

Each deck is written as the title, `.include` of the header, of the netlist and of the kit's standard
cells, the deck's own lines with $ROOT made the project's root, and the header's `.param` lines once
more, so that a run's parameters (t_clk, vdd) override the deck's defaults. The two run side by side,
ngspice in batch mode with one thread each.

Printed, one `name = number` a line: every figure the decks echo, with the wake's cm_error_mv,
tone_error_db and preset_released as wake_cm_error_mv, wake_tone_error_db and wake_preset_released,
then the figures of the specification's wake rows:

    cm_error_mv       the worse of wake_cm_error_mv and reenable_cm_error_mv
    tone_error_db     the worse of wake_tone_error_db and reenable_tone_error_db
    preset_released   1 if the wake and every re-enable copy released the preset and raised ready
    reenable_ran      1 if the re-enable deck ran in this run

A failed simulation, an `Error` in a log, a figure missing, printed twice or not a finite number, or a
re-enable deck whose copies were not awake before en fell (reenable_awake = 0) prints nothing but the
reason (stderr) and exits 1.
"""

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

from model.blocks import ngspice, std_cells
from model.volterra import ModelError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WAKE_DECK = os.path.join(ROOT, "benches", "system.sp")
REENABLE_DECK = os.path.join(ROOT, "benches", "reenable.sp")
REENABLE_CORNERS = ("slow_cold",)

WAKE_FIGURES = ("bias_ok_ns", "ok_to_edge_ns", "preset_released", "pre_fall_ns", "ready_rise_ns", "cg_db",
                "tone_error_db", "cm_error_mv", "power_mw", "ref_cm_drift_mv", "ref_tone_drift_db")
REENABLE_FIGURES = ("reenable_awake", "reenable_preset_released", "reenable_tone_error_db",
                    "reenable_cm_error_mv")
# the wake deck's figures that the combined figures replace under their own names
RENAMED = ("cm_error_mv", "tone_error_db", "preset_released")

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")


class BenchError(Exception):
    """A run that can't give the system bench's figures."""


def parse_figures(text, required, where):
    """The `name = number` lines that a deck echoes (ngspice's own measure lines carry more spaces and
    are not read): each required name once, every value finite."""
    figures = {}
    for line in text.splitlines():
        m = FIGURE.match(line.strip())
        if not m:
            continue
        name, value = m.groups()
        if name in figures:
            raise BenchError(f"{where}: {name} printed twice")
        try:
            v = float(value)
        except ValueError:
            raise BenchError(f"{where}: {name} = {value} is not a number") from None
        if not math.isfinite(v):
            raise BenchError(f"{where}: {name} = {value} is not finite")
        figures[name] = v
    missing = [n for n in required if n not in figures]
    if missing:
        raise BenchError(f"{where}: no {', '.join(missing)}")
    return figures


def combine(wake, reenable):
    """The figures printed for the run: the wake's (three renamed wake_*), the re-enable's, and the
    wake rows' figures, the worse of the two decks (reenable None where it did not run)."""
    out = {}
    for k, v in wake.items():
        out["wake_" + k if k in RENAMED else k] = v
    cm, tone, released = wake["cm_error_mv"], wake["tone_error_db"], wake["preset_released"]
    if reenable is not None:
        if reenable["reenable_awake"] != 1:
            raise BenchError("reenable.sp: a copy was not awake (pre low, ready high) before en fell")
        out.update(reenable)
        cm = max(cm, reenable["reenable_cm_error_mv"])
        tone = max(tone, reenable["reenable_tone_error_db"])
        released = min(released, reenable["reenable_preset_released"])
    out["cm_error_mv"] = cm
    out["tone_error_db"] = tone
    out["preset_released"] = released
    out["reenable_ran"] = 0.0 if reenable is None else 1.0
    return out


def reenable_wanted(env):
    """The re-enable runs with the run parameter reenable = 1, or without it at REENABLE_CORNERS."""
    p = env.get("SIGNOFF_REENABLE")
    if p is not None and p != "":
        try:
            return float(p) != 0
        except ValueError:
            raise BenchError(f"SIGNOFF_REENABLE = {p} is not a number") from None
    corner = env.get("SIGNOFF_CORNER")
    if not corner:
        raise BenchError("SIGNOFF_CORNER is not set")
    return corner in REENABLE_CORNERS


def write_deck(src, run_dir, header, netlist, name):
    with open(src) as f:
        lines = f.read().splitlines()
    if not lines:
        raise BenchError(f"{src} is empty")
    with open(header) as f:
        params = [ln for ln in f.read().splitlines() if ln.lower().startswith(".param ")]
    deck = os.path.join(run_dir, f"{name}.sp")
    body = [ln.replace("$ROOT", ROOT) for ln in lines[1:]]
    if body and body[-1].strip().lower() == ".end":
        body = body[:-1]
    with open(deck, "w") as f:
        f.write(lines[0] + "\n")
        f.write(f".include {header}\n.include {netlist}\n.include {std_cells()}\n")
        f.write("\n".join(body) + "\n")
        f.write("* the run's parameters, over the deck's defaults\n" + "\n".join(params) + "\n.end\n")
    return deck


def run(env):
    run_dir, header, netlist = env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    jobs = [("wake", WAKE_DECK, WAKE_FIGURES)]
    if reenable_wanted(env):
        jobs.append(("reenable", REENABLE_DECK, REENABLE_FIGURES))
    decks = [(name, write_deck(src, run_dir, header, netlist, name), req) for name, src, req in jobs]

    def one(job):
        name, deck, req = job
        log = ngspice(deck, run_dir, name, [])
        with open(log) as f:
            return parse_figures(f.read(), req, os.path.basename(deck))

    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        results = list(pool.map(one, decks))
    return combine(results[0], results[1] if len(results) > 1 else None)


def main(argv=None):
    env = dict(os.environ)
    missing = [k for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not env.get(k)]
    if missing:
        print(f"system: {', '.join(missing)} not set (the system bench runs as a signoff command bench)",
              file=sys.stderr)
        return 1
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(env[k]):
            print(f"system: {k} = {env[k]} is not a file", file=sys.stderr)
            return 1
    try:
        figures = run(env)
    except (BenchError, ModelError, OSError) as e:
        print(f"system: {e}", file=sys.stderr)
        return 1
    for k, v in figures.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
