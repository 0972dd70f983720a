"""The knob study: what each knob of the retune does to the injected vector, and what it costs.

For each knob, a small change is applied to a copy of the cells' netlist (the netlist the model reads,
$SIGNOFF_NETLIST, extracted where drawn) or to a copy of a model deck, and the model (model/mixer.py) is
evaluated with it. Only the block simulations that the change touches are run again; the corner's other
records are reused from a base run of the model (the records `python3 -m model` leaves in its run folder:
the model bench's folder of a sign-off run, or build/signoff/mixer.sim.model/). A stage is reused only
when its inputs are the base run's: its parameters (within TOL) and the cells and deck it includes.

    headroom  always run (seconds): the operating point, through a copy of the headroom deck that also
              prints the supply current and vr2 at the LO's crossing (the power estimate and vr2's pass
              device's drop)
    devices   rerun when its parameters (operating point, M1/Mdeg/Cdeg sizes) differ from the base's
    d2        rerun when gm_stage, im2_injector or bias_gen differ, or M1's drain voltage
    quad_y, quad_bare, quad_conv, quad_inj
              rerun when quad or if_load differ, the deck differs (the LO's swing), vb_lo differs (the
              decks' only use of bias_gen is vb_lo; the headroom run reads it), or their parameters
              (M1's current, M1's second-order currents) differ

The model's noise runs are not made (the noise cost is an estimate; see doc/knob_study.md).

    python3 scripts/knob_study.py run --base DIR --corner tt --out /scratch/knobs [--knobs a,b] [-j 3]
    python3 scripts/knob_study.py table --out /scratch/knobs --md doc/knob_study.md [--check FILE]

`run` writes, per corner and knob, OUT/CORNER/KNOB/results.txt (`name = number` lines, as the model
prints them, with the knob's measured change and the cost probes) and OUT/CORNER/base/results.txt.
`table` reads them and writes the generated table. Any failed simulation or unreadable record fails.
"""

import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

TEMPS = {"tt": 27.0, "slow_cold": -40.0, "slow_hot": 85.0, "fast_cold": -40.0, "fast_hot": 85.0}
VDD_NOM = 1.8
LO_HALF = 0.447                  # the headroom deck's LO peak a side (V), the 3 dBm LO
VLO = 0.894                      # the quad decks' LO source amplitude (V)
TOL_V = 20e-6                    # operating-point voltages within 20 uV are the same
TOL_REL = 1e-5                   # other parameters within 1e-5 relative
TOL_DEG = 0.01
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


class StudyError(Exception):
    """A run or record of the study that can't be used."""


# ---- arithmetic (tested in tests/test_knob_study.py) ---------------------------------------------------

def wrap_deg(x):
    """An angle difference in (-180, 180]."""
    y = math.fmod(x + 180.0, 360.0)
    if y <= 0:
        y += 360.0
    return y - 180.0


ANGLES = ("inj_phase_low_deg", "inj_phase_high_deg", "injected_term_phase_deg", "floor_phase_deg",
          "h3_uninjected_phase_deg")


def slope(run_a, run_b, key, x_a, x_b):
    """The per-unit change of figure key between two runs whose knob stood at x_a and x_b: the same
    whichever run is named first. Angles are differenced on the circle."""
    if key not in run_a or key not in run_b:
        raise StudyError(f"no figure {key} in both runs")
    dx = x_b - x_a
    if not dx or not math.isfinite(dx):
        raise StudyError(f"the knob did not move ({x_a} to {x_b})")
    d = run_b[key] - run_a[key]
    if key in ANGLES:
        d = wrap_deg(d)
    return d / dx


def parse_results(text, what="results", need=()):
    """`name = number` lines (the model's output form) into a dict; any other non-blank line after the
    first `name = number` line, a repeated name, a non-number, or a missing figure of need fails."""
    out = {}
    started = False
    for line in text.splitlines():
        if not line.strip():
            continue
        m = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*", line)
        if not m:
            if started:
                raise StudyError(f"{what}: unparsed line '{line.strip()}'")
            continue                  # the model's one banner line
        started = True
        name, val = m.group(1), m.group(2)
        try:
            v = float(val)
        except ValueError:
            raise StudyError(f"{what}: '{line.strip()}' is not a number") from None
        if not math.isfinite(v):
            raise StudyError(f"{what}: '{line.strip()}' is not finite")
        if name in out:
            raise StudyError(f"{what}: {name} printed twice")
        out[name] = v
    if not out:
        raise StudyError(f"{what}: no `name = number` line")
    missing = [k for k in need if k not in out]
    if missing:
        raise StudyError(f"{what}: no {missing[0]}")
    return out


def read_results(path, need=()):
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise StudyError(f"{path}: {e}") from None
    return parse_results(text, path, need)


def write_results(path, res):
    with open(path, "w") as f:
        for k, v in res.items():
            f.write(f"{k} = {v:.6g}\n")


# ---- netlist edits --------------------------------------------------------------------------------------

def subckt_span(text, name):
    """(start, end) character offsets of .subckt name .. .ends."""
    m = re.search(rf"^\.subckt {re.escape(name)}\b.*?^\.ends\b[^\n]*\n", text, re.M | re.S | re.I)
    if not m:
        raise StudyError(f"no .subckt {name}")
    return m.start(), m.end()


def subckt_text(text, name):
    a, b = subckt_span(text, name)
    return text[a:b]


def edit_lines(text, cell, match, change, expect):
    """Apply change(line) -> line to each line of .subckt cell that match(tokens) accepts; exactly
    expect lines must match."""
    a, b = subckt_span(text, cell)
    lines = text[a:b].split("\n")
    n = 0
    for i, line in enumerate(lines):
        tok = line.split()
        if tok and not line.startswith((".", "*", "+")) and match(tok):
            lines[i] = change(line)
            n += 1
    if n != expect:
        raise StudyError(f"{cell}: {n} lines matched, {expect} expected")
    return text[:a] + "\n".join(lines) + text[b:]


def set_param(line, key, fn):
    """Replace key=value on one line by key=fn(value) (plain numbers only)."""
    m = re.search(rf"(\s{key}=)([-+0-9.eE]+)(?=\s|$)", line)
    if not m:
        raise StudyError(f"no plain {key}= on '{line[:80]}'")
    v = fn(float(m.group(2)))
    return line[:m.start(2)] + f"{v:.6g}" + line[m.end(2):]


def nets(*want):
    """Match an element line whose nets (the tokens before the model) are exactly want, in order."""
    def f(tok):
        return tuple(tok[1:1 + len(want)]) == want
    return f


def model_is(name, *want_nets):
    def f(tok):
        return name in tok and (not want_nets or tuple(tok[1:1 + len(want_nets)]) in want_nets)
    return f


def named(*names):
    def f(tok):
        return tok[0] in names
    return f


def scale(k):
    return lambda v: v * k


# Each knob: name, title, what is changed, the kind of block it is in, and edit(text) -> text; decks:
# model decks and their replaced text (the LO's swing). measure: which figure reads the knob's change in
# its own unit (a model or headroom figure), or a fixed change (value, unit). area_um2: the drawn area
# added, an estimate from the changed devices' sizes (MIM at 2 fF/um2 not needed: the plate area).
NFET = "sky130_fd_pr__nfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"


def _m1_current(t):
    return edit_lines(t, "bias_gen", named("XMPRF"), lambda l: set_param(l, "w", scale(1.1)), 1)


def _cdeg(t):
    k = math.sqrt(1.1)
    return edit_lines(t, "gm_stage", lambda tok: MIM in tok and set(tok[1:3]) in ({"s1", "vss"}, {"s2", "vss"}),
                      lambda l: set_param(set_param(l, "w", scale(k)), "l", scale(k)), 18)


def _mdeg_w(t):
    t = edit_lines(t, "gm_stage", lambda tok: NFET in tok and tok[2] == "vdeg",
                   lambda l: set_param(l, "w", scale(1.1)), 48)
    return edit_lines(t, "bias_gen", named("XMRDG1", "XMRDG2"), lambda l: set_param(l, "w", scale(1.1)), 2)


def _vdeg(t):
    return edit_lines(t, "bias_gen", named("XRX"), lambda l: set_param(l, "l", scale(1.1)), 1)


def _m1a_current(t):
    return edit_lines(t, "bias_gen", named("XMPA"), lambda l: set_param(l, "w", scale(1.1)), 1)


def _rb1(t):
    return edit_lines(t, "im2_injector", nets("x", "vdd", "vss"), lambda l: set_param(l, "l", scale(1.1)), 1)


def _r1(t):
    return edit_lines(t, "im2_injector", nets("y", "vb_3", "vss"), lambda l: set_param(l, "l", scale(1.1)), 1)


def _c1(t):
    k = math.sqrt(1.1)
    return edit_lines(t, "im2_injector", nets("y", "x"),
                      lambda l: set_param(set_param(l, "w", scale(k)), "l", scale(k)), 2)


def _c2(t):
    k = math.sqrt(1.1)
    return edit_lines(t, "im2_injector", nets("vdeg", "vss", MIM),
                      lambda l: set_param(set_param(l, "w", scale(k)), "l", scale(k)), 1)


def _m3a(t):
    t = edit_lines(t, "im2_injector", lambda tok: NFET in tok and tok[2] == "y",
                   lambda l: set_param(l, "w", scale(1.1)), 8)
    return edit_lines(t, "bias_gen", named("XMR3D"), lambda l: set_param(l, "w", scale(1.1)), 1)


def _r2(t):
    t = edit_lines(t, "im2_injector", nets("vdeg", "vr2", "vss"), lambda l: set_param(l, "l", scale(1.1)), 1)
    return edit_lines(t, "bias_gen", named("XRR2A", "XRR2B", "XRR2C", "XRR2D"),
                      lambda l: set_param(l, "l", scale(1.1)), 4)


def _quad_w(t):
    return edit_lines(t, "quad", lambda tok: NFET in tok and tok[2] in ("lop", "lon"),
                      lambda l: set_param(l, "w", scale(1.1)), 64)


def _vb_lo(t):
    return edit_lines(t, "bias_gen", named("XMPLO"), lambda l: set_param(l, "w", scale(1.25)), 1)


def _c_dp(t):
    a, b = subckt_span(t, "gm_stage")
    body = t[a:b]
    i = body.rfind(".ends")
    add = "Cknob_dp dp vss 20f\nCknob_dn dn vss 20f\n"
    return t[:a] + body[:i] + add + body[i:] + t[b:]


def _same(t):
    return t


LO_K = 10 ** (1 / 20)            # +1 dB of LO swing
KNOBS = [
    dict(name="m1_current", title="M1's current", kind="gm_stage", edit=_m1_current,
         what="bias_gen MPRF W 120 -> 132 um (+10 %, 30 fingers)", unit="mA", measure="i_m1_ma", area_um2=12 * 0.5),
    dict(name="cdeg", title="Cdeg", kind="gm_stage", edit=_cdeg,
         what="gm_stage's 18 Cdeg plates 30 x 30 -> 31.46 x 31.46 um (+10 % C)", unit="pF",
         measure="c_deg_pf", area_um2=18 * (1.1 - 1) * 900),
    dict(name="mdeg_w", title="Mdeg's width", kind="gm_stage", edit=_mdeg_w,
         what="Mdeg fingers 4 -> 4.4 um (W 96 -> 105.6 um a side), its replica MRDG1/2 with it (+10 %)",
         unit="um", measure=("w", 9.6), area_um2=2 * 9.6 * 0.15 + 2 * 1.92 * 0.15),
    dict(name="vdeg", title="vdeg", kind="gm_stage", edit=_vdeg,
         what="bias_gen RX L 40 -> 44 um (vb_ref, and vdeg after it, up)", unit="V", measure="hr_vdeg_v",
         area_um2=0.69 * 4),
    dict(name="m1a_current", title="M1a's current", kind="injector", edit=_m1a_current,
         what="bias_gen MPA W 72 -> 79.2 um (+10 %, 18 fingers)", unit="%", measure=("pct", 10.0),
         area_um2=8 * 0.5),
    dict(name="rb1", title="Rb1", kind="injector", edit=_rb1, what="Rb1 L 20.5 -> 22.55 um (+10 %)",
         unit="%", measure=("pct", 10.0), area_um2=1.41 * 2.05),
    dict(name="r1", title="R1", kind="injector", edit=_r1, what="R1 L 41.5 -> 45.65 um (+10 %)",
         unit="%", measure=("pct", 10.0), area_um2=0.69 * 4.15),
    dict(name="c1", title="C1", kind="injector", edit=_c1, what="C1's two plates 22.6 -> 23.7 um square (+10 %)",
         unit="%", measure=("pct", 10.0), area_um2=2 * 0.1 * 22.6 ** 2),
    dict(name="c2", title="C2", kind="injector", edit=_c2, what="C2 24.5 -> 25.7 um square (+10 %)",
         unit="%", measure=("pct", 10.0), area_um2=0.1 * 24.5 ** 2),
    dict(name="m3a", title="M3a's gain", kind="injector", edit=_m3a,
         what="M3a's 8 devices W 1 -> 1.1 um, its replica MR3D with it (+10 % gm at the same vdeg)",
         unit="%", measure=("pct", 10.0), area_um2=0.9 * 0.15),
    dict(name="r2", title="R2", kind="injector", edit=_r2,
         what="R2 L 20 -> 22 um, its replica RR2A-D with it (+10 %)", unit="%", measure=("pct", 10.0),
         area_um2=1.41 * 2 * 5),
    dict(name="quad_w", title="the quad's width", kind="quad", edit=_quad_w,
         what="the quad's 64 switch fingers 5.25 -> 5.775 um (W 84 -> 92.4 um a switch; junction areas as drawn)",
         unit="um", measure=("w", 8.4), area_um2=64 * 0.525 * 0.15),
    dict(name="vb_lo", title="vb_lo", kind="quad", edit=_vb_lo, what="bias_gen MPLO W 12 -> 15 um (+25 %)",
         unit="V", measure="hr_vb_lo_v", area_um2=3 * 0.5),
    dict(name="lo_swing", title="the LO's swing at the quad's gates", kind="quad", edit=_same,
         what="the LO's amplitude +1 dB in the model's decks (quad, quad_y: vlo 0.894 -> 1.003 V; headroom's "
              "peak 0.447 -> 0.502 V)", unit="dB", measure=("db", 1.0), area_um2=0.0,
         decks={"quad": ("vlo=0.894", f"vlo={VLO * LO_K:.4f}"), "quad_y": ("vlo=0.894", f"vlo={VLO * LO_K:.4f}"),
                "headroom": ("0.447", f"{LO_HALF * LO_K:.4f}")}),
    dict(name="c_dp", title="the capacitance at dp/dn", kind="gm_stage", edit=_c_dp,
         what="20 fF more from dp and from dn to vss (gm_stage)", unit="fF", measure=("c", 20.0),
         area_um2=0.0),
]
KNOB = {k["name"]: k for k in KNOBS}


# ---- the staged run --------------------------------------------------------------------------------------

def read_params(path):
    out = {}
    with open(path) as f:
        for line in f:
            m = re.match(r"^\.param (\w+)=(\S+)$", line.strip())
            if m:
                out[m.group(1)] = float(m.group(2))
    if not out:
        raise StudyError(f"{path}: no .param line")
    return out


def params_equal(a, b):
    if set(a) != set(b):
        return False
    for k in a:
        x, y = a[k], b[k]
        if k.endswith("_p"):
            if abs(wrap_deg(x - y)) > TOL_DEG and (abs(a.get(k[:-2] + "_a", 1)) > 0):
                return False
        elif k in ("vg0", "vs0", "vd0", "dvd_half", "vdeg0"):
            if abs(x - y) > TOL_V:
                return False
        elif abs(x - y) > TOL_REL * max(abs(x), abs(y), 1e-30):
            return False
    return True


def patched_deck(src, out_dir, name, replace, probe=False):
    """A copy of a deck with text replaced (each must be found); probe: the headroom deck also prints
    the supply current and vr2 at the crossing state."""
    with open(src) as f:
        text = f.read()
    for old, new in replace:
        if old not in text:
            raise StudyError(f"{src}: no '{old}' to replace")
        text = text.replace(old, new)
    if probe:
        anchor = 'echo "vdeg_v = $&vdx"\n'
        if anchor not in text:
            raise StudyError(f"{src}: no vdeg_v line to put the probes after")
        text = text.replace(anchor, anchor + 'let isup = -1e3 * i(vdd)\necho "supply_cross_ma = $&isup"\n'
                            'let vr2x = v(xdut.vr2)\necho "vr2_v = $&vr2x"\n'
                            'let vbdx = v(xdut.vb_deg)\necho "vb_deg_v = $&vbdx"\n')
    path = os.path.join(out_dir, f"{name}_deck.sp")
    with open(path, "w") as f:
        f.write(text)
    return path


class Stage:
    """Counts what ran and what was reused."""

    def __init__(self, log):
        self.log = log
        self.ran, self.reused = [], []

    def note(self, name, ran, secs=0.0):
        (self.ran if ran else self.reused).append(name)
        with open(self.log, "a") as f:
            f.write(f"{name}: {'ran' if ran else 'reused'} {secs:.0f} s\n")


def run_one(base_dir, corner, knob, out_root):
    """The model at one corner with one knob changed (knob None: the base, only its headroom probe
    run and every record reused). Writes OUT/CORNER/NAME/results.txt."""
    from model import blocks, netlist
    from model.mixer import (F1, DF_REF, I_RF, I_Y, M1_STEPS, read_m1, read_records, transconductor,
                             second_order_drive, evaluate)
    from model.volterra import ModelError

    name = knob["name"] if knob else "base"
    out = os.path.join(out_root, corner, name)
    os.makedirs(out, exist_ok=True)
    for f in ("results.txt", "stages.txt"):
        if os.path.exists(os.path.join(out, f)):
            os.remove(os.path.join(out, f))
    st = Stage(os.path.join(out, "stages.txt"))
    # ngspice's settings for the kit's models, as signoff gives its runs (ngspice reads .spiceinit from
    # the folder it runs in): HSPICE-compatible parameter handling, one thread
    with open(os.path.join(out, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    header = os.path.join(base_dir, "header.spice")
    with open(os.path.join(base_dir, "cells.spice")) as f:
        base_text = f.read()
    text = knob["edit"](base_text) if knob else base_text
    if knob and knob["kind"] != "quad" and knob["name"] != "lo_swing" and text == base_text:
        raise StudyError(f"{name}: the edit changed nothing")
    cells = os.path.join(out, "cells.spice")
    with open(cells, "w") as f:
        f.write(text)
    decks = (knob or {}).get("decks", {})

    def changed(*cellnames):
        return any(subckt_text(text, c) != subckt_text(base_text, c) for c in cellnames)

    def copy_base(files):
        for fn in files:
            shutil.copy(os.path.join(base_dir, fn), os.path.join(out, fn))

    try:
        geo = netlist.gm_stage(text)
        t0 = time.time()
        hr_src = patched_deck(blocks.HEADROOM_DECK, out, "headroom",
                              [decks["headroom"]] if "headroom" in decks else [], probe=True)
        log = blocks.run("headroom", out, header, cells, {}, [], src=hr_src)
        op = blocks.read_printed(log, ["vg_m1_v", "s1_v", "dp_cross_v", "dp_peak_v", "vdeg_v", "vb_lo_v",
                                       "supply_cross_ma", "vr2_v", "vb_deg_v", "i_m1_ma", "m1_margin_v",
                                       "quad_margin_v", "mdeg_margin_v"])
        st.note("headroom", True, time.time() - t0)
        vd0 = 0.5 * (op["dp_cross_v"] + op["dp_peak_v"])
        dvd_half = 0.5 * (op["dp_peak_v"] - op["dp_cross_v"])
        (w1, l1, n1), (wd, ld, nd), (wc, lc, nc) = geo["m1"], geo["deg"], geo["cdeg"]
        m1_files = [f"m1_{k}.txt" for k in range(M1_STEPS)]
        dev_p = {"vg0": op["vg_m1_v"], "vs0": op["s1_v"], "vd0": vd0, "dvd_half": dvd_half,
                 "vdeg0": op["vdeg_v"], "w_m1": w1, "l_m1": l1, "n_m1": n1, "w_deg": wd, "l_deg": ld,
                 "n_deg": nd, "w_cdeg": wc, "l_cdeg": lc}
        if knob is None or params_equal(dev_p, read_params(os.path.join(base_dir, "devices_params.spice"))):
            copy_base(m1_files + ["deg.txt", "cmim.txt"])
            st.note("devices", False)
        else:
            t0 = time.time()
            blocks.run("devices", out, header, cells, dev_p, m1_files + ["deg.txt", "cmim.txt"])
            st.note("devices", True, time.time() - t0)
        _, i0 = read_m1([os.path.join(out, f) for f in m1_files])
        d2_p = {"vd0": vd0, "pav_dbm": -15.0}
        if knob is None or (not changed("gm_stage", "im2_injector", "bias_gen")
                            and params_equal(d2_p, read_params(os.path.join(base_dir, "d2_params.spice")))):
            copy_base(["d2_tran.txt", "d2_ac.txt"])
            st.note("d2", False)
        else:
            t0 = time.time()
            blocks.run("d2", out, header, cells, d2_p, ["d2_tran.txt", "d2_ac.txt"])
            st.note("d2", True, time.time() - t0)
        # the quad decks: their circuit is quad, if_load and bias_gen's vb_lo (bias_gen's other outputs
        # reach only wire_loads' capacitors there), and the deck itself
        base_hr = read_results(os.path.join(out_root, corner, "base", "results.txt"), ["hr_vb_lo_v"]) \
            if knob else None
        quad_same = knob is None or (not changed("quad", "if_load") and "quad" not in decks
                                     and abs(op["vb_lo_v"] - base_hr["hr_vb_lo_v"]) <= TOL_V)
        qy_p = {"i0": i0, "iy": I_Y}
        if quad_same and params_equal(qy_p, read_params(os.path.join(base_dir, "quad_y_params.spice"))):
            copy_base(["quad_y.txt"])
            st.note("quad_y", False)
        else:
            src = os.path.join(blocks.DECKS, "quad_y.sp")
            if "quad_y" in decks:
                src = patched_deck(src, out, "quad_y", [decks["quad_y"]])
            t0 = time.time()
            blocks.run("quad_y", out, header, cells, qy_p, ["quad_y.txt"], src=src)
            st.note("quad_y", True, time.time() - t0)
        rec = read_records(out, geo, quads=False)
        tc = transconductor(rec)
        for kind, inj in (("bare", None), ("conv", False), ("inj", True)):
            p = dict({"i0": i0, "irf": I_RF}, **second_order_drive(tc, inj))
            bp = read_params(os.path.join(base_dir, f"quad_{kind}_params.spice"))
            if knob is None and not params_equal(p, bp):
                raise StudyError(f"the base's records give quad_{kind} parameters {p}, its run used {bp}")
            if quad_same and params_equal(p, bp):
                copy_base([f"quad_{kind}.txt"])
                st.note(f"quad_{kind}", False)
                continue
            src = os.path.join(blocks.DECKS, "quad.sp")
            if "quad" in decks:
                src = patched_deck(src, out, "quad", [decks["quad"]])
            t0 = time.time()
            blocks.run(f"quad_{kind}", out, header, cells, p, ["quad_tran.txt"], src=src)
            os.replace(os.path.join(out, "quad_tran.txt"), os.path.join(out, f"quad_{kind}.txt"))
            st.note(f"quad_{kind}", True, time.time() - t0)
        res = evaluate(**read_records(out, geo), noise=False)
    except ModelError as e:
        raise StudyError(f"{corner} {name}: {e}") from None
    for k in ("vdeg_v", "vb_lo_v", "supply_cross_ma", "vr2_v", "vb_deg_v", "i_m1_ma", "m1_margin_v",
              "quad_margin_v", "mdeg_margin_v", "vg_m1_v", "dp_cross_v", "dp_peak_v"):
        res[f"hr_{k}"] = op[k]
    res["stages_ran"] = len(st.ran)
    write_results(os.path.join(out, "results.txt"), res)
    return name, st.ran


def cmd_run(args):
    base = os.path.abspath(args.base)
    for f in ("cells.spice", "header.spice", "d2_tran.txt", "quad_inj.txt", "devices_params.spice"):
        if not os.path.isfile(os.path.join(base, f)):
            raise StudyError(f"the base run {base} has no {f}")
    with open(os.path.join(base, "header.spice")) as f:
        head = f.read()
    if not re.search(rf"^\* {re.escape(args.corner)}\s*$", head, re.M):
        raise StudyError(f"the base run's header is not the corner {args.corner}")
    names = args.knobs.split(",") if args.knobs else [k["name"] for k in KNOBS]
    for n in names:
        if n not in KNOB:
            raise StudyError(f"no knob {n} (knobs: {', '.join(KNOB)})")
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    run_one(base, args.corner, None, args.out)
    # the base, re-evaluated from its own records, must print what the base run printed
    cmdlog = os.path.join(base, "command.log")
    if os.path.isfile(cmdlog):
        printed = read_results(cmdlog)
        mine = read_results(os.path.join(args.out, args.corner, "base", "results.txt"))
        for k in ("iip3_dbm", "inj_phase_low_deg", "inj_phase_high_deg", "inj_ratio_low", "floor_iip3_dbm"):
            if abs(printed[k] - mine[k]) > 1e-3 * max(1.0, abs(printed[k])):
                raise StudyError(f"the base re-evaluated reads {k} = {mine[k]}, its run printed {printed[k]}")
    failed = []
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as ex:
        futs = {ex.submit(run_one, base, args.corner, KNOB[n], args.out): n for n in names}
        for fu in concurrent.futures.as_completed(futs):
            n = futs[fu]
            try:
                _, ran = fu.result()
                print(f"{args.corner} {n}: ran {', '.join(ran)}", flush=True)
            except StudyError as e:
                failed.append(n)
                print(f"{args.corner} {n}: FAILED: {e}", flush=True)
                with open(os.path.join(args.out, args.corner, n, "failed.txt"), "w") as f:
                    f.write(str(e) + "\n")
    if failed:
        raise StudyError(f"knobs failed at {args.corner}: {', '.join(failed)}")


# ---- the transistors' check: one two-tone run with the knob changed ----------------------------------------

def cmd_check(args):
    """The two-tone bench's deck as a sign-off run wrote it (BASE/run.sp, self-contained but for its
    cells.spice), run with the knob's edit on a copy of its cells, then the bench's own post-processing
    (python3 -m im2mix.iip3). Writes OUT/post.log."""
    knob = KNOB.get(args.knob)
    if knob is None:
        raise StudyError(f"no knob {args.knob}")
    if knob.get("decks"):
        raise StudyError(f"{args.knob} changes the model's decks, not the cells: no two-tone copy for it here")
    out = os.path.abspath(args.out)
    os.makedirs(out, exist_ok=True)
    with open(os.path.join(args.twotone_base, "cells.spice")) as f:
        text = f.read()
    with open(os.path.join(out, "cells.spice"), "w") as f:
        f.write(knob["edit"](text))
    shutil.copy(os.path.join(args.twotone_base, "run.sp"), os.path.join(out, "run.sp"))
    with open(os.path.join(out, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    with open(os.path.join(out, "run.log"), "w") as f:
        r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, stdout=f, stderr=subprocess.STDOUT,
                           env=dict(os.environ, OMP_NUM_THREADS="1"))
    if r.returncode != 0:
        raise StudyError(f"two-tone with {args.knob}: ngspice exited {r.returncode} (see {out}/run.log)")
    with open(os.path.join(out, "post.log"), "w") as f:
        r = subprocess.run([sys.executable, "-m", "im2mix.iip3", out], cwd=ROOT, stdout=f,
                           stderr=subprocess.STDOUT)
    if r.returncode != 0:
        raise StudyError(f"two-tone with {args.knob}: the post-processing failed (see {out}/post.log)")
    print(f"wrote {out}/post.log")


TT_KEYS = ("inj_phase_low_deg", "inj_phase_high_deg", "inj_ratio_low", "inj_ratio_high", "iip3_dbm",
           "iip3_conv_dbm")


def check_lines(spec, out_root):
    """KNOB:BASE_POST_LOG:KNOB_POST_LOG -> the markdown lines comparing the transistors' per-unit
    change with the model's."""
    try:
        name, base_log, knob_log = spec.split(":")
    except ValueError:
        raise StudyError(f"--check {spec}: KNOB:BASE_POST_LOG:KNOB_POST_LOG expected") from None
    k = KNOB.get(name)
    if k is None:
        raise StudyError(f"--check: no knob {name}")
    tb, tk = read_results(base_log, TT_KEYS), read_results(knob_log, TT_KEYS)
    mb = read_results(os.path.join(out_root, "tt", "base", "results.txt"), NEED)
    mk = read_results(os.path.join(out_root, "tt", name, "results.txt"), NEED)
    dx = knob_delta(k, mb, mk)
    lines = [f"{k['title']} ({k['what']}; {dx:+.4g} {k['unit']} on the model's records), at tt: the "
             f"two-tone bench's figures (base {base_log}; with the change {knob_log}) beside the model's, "
             f"each per unit of the knob ({k['unit']}). The transistors' step is taken as the model's.", "",
             "| figure | transistors base | transistors changed | transistors / unit | model / unit |",
             "|---|---|---|---|---|"]
    for key in TT_KEYS:
        t_sl = slope(tb, tk, key, 0.0, dx)
        m_sl = slope(mb, mk, key, 0.0, dx)
        lines.append(f"| {key} | {tb[key]:.4g} | {tk[key]:.4g} | {t_sl:+.4g} | {m_sl:+.4g} |")
    return lines


# ---- mismatch: the probes per sample -----------------------------------------------------------------------

M3A = ("x1", "x4", "x7", "x8", "x14", "x17", "x18", "x19")     # M3a's eight devices, as extracted
SAMPLE_PROBES = (
    'let isup = -1e3 * i(vdd)\necho "supply_cross_ma = $&isup"\n'
    'let vr2x = v(xdut.vr2)\necho "vr2_v = $&vr2x"\n'
    'let vbdx = v(xdut.vb_deg)\necho "vb_deg_v = $&vbdx"\n'
    'let vbax = v(xdut.vb_a)\necho "vb_a_v = $&vbax"\n'
    'let vb3x = v(xdut.vb_3)\necho "vb_3_v = $&vb3x"\n'
    'let vrfx = v(xdut.vb_rf)\necho "vb_rf_v = $&vrfx"\n'
    'let i1a = 1e3 * @m.xdut.xinj.x11.msky130_fd_pr__nfet_01v8[id]\necho "i_m1a_ma = $&i1a"\n'
    'let i2a = 1e3 * @m.xdut.xinj.x3.msky130_fd_pr__nfet_01v8[id]\necho "i_m2a_ma = $&i2a"\n'
    'let i3a = 1e3 * (' + " + ".join(f"@m.xdut.xinj.{d}.msky130_fd_pr__nfet_01v8[id]" for d in M3A)
    + ')\necho "i_m3a_ma = $&i3a"\n')


def cmd_samples(args):
    """The headroom bench's mismatch samples as signoff wrote them (DIR/tt_sample_N/run.sp, from
    `signoff sim signoff/mixer.toml headroom --corner tt --samples 8`), each run again, one at a time,
    with probes at the LO's crossing: supply current, vr2, the bias lines and the injector's currents
    (M1a, M2a, M3a's eight devices). Writes OUT/sample_N.txt."""
    os.makedirs(args.out, exist_ok=True)
    n = 0
    for k in range(1, 9):
        src = os.path.join(args.headroom_dir, f"tt_sample_{k}", "run.sp")
        if not os.path.isfile(src):
            raise StudyError(f"no {src}")
        d = os.path.join(args.out, f"sample_{k}")
        os.makedirs(d, exist_ok=True)
        shutil.copy(os.path.join(os.path.dirname(src), "cells.spice"), os.path.join(d, "cells.spice"))
        with open(src) as f:
            text = f.read()
        anchor = 'echo "vdeg_v = $&vdx"\n'
        if anchor not in text:
            raise StudyError(f"{src}: no vdeg_v line")
        with open(os.path.join(d, "run.sp"), "w") as f:
            f.write(text.replace(anchor, anchor + SAMPLE_PROBES))
        with open(os.path.join(d, ".spiceinit"), "w") as f:
            f.write(SPICEINIT)
        with open(os.path.join(d, "run.log"), "w") as f:
            r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=d, stdout=f, stderr=subprocess.STDOUT)
        with open(os.path.join(d, "run.log")) as f:
            log = f.read()
        if r.returncode != 0:
            raise StudyError(f"sample {k}: ngspice exited {r.returncode}")
        res = {}
        for m in re.finditer(r"^(\w+) = (\S+)\s*$", log, re.M):
            res[m.group(1)] = float(m.group(2))
        need = ("vdeg_v", "supply_cross_ma", "i_m1a_ma", "i_m3a_ma", "vr2_v", "i_m1_ma")
        if any(x not in res for x in need):
            raise StudyError(f"sample {k}: a probe printed nothing ({[x for x in need if x not in res]})")
        write_results(os.path.join(args.out, f"sample_{k}.txt"), res)
        n += 1
    print(f"{n} samples written to {args.out}")


# ---- the table --------------------------------------------------------------------------------------------

NEED = ("inj_phase_low_deg", "inj_phase_high_deg", "inj_ratio_low", "inj_ratio_high", "floor_iip3_dbm",
        "iip3_dbm", "iip3_conv_dbm", "cg_db", "i_m1_ma", "c_deg_pf", "hr_vdeg_v", "hr_vb_lo_v",
        "hr_supply_cross_ma", "hr_vr2_v")


def knob_delta(knob, base, run):
    """The knob's change in its own unit: a measured figure's difference, or the fixed change."""
    m = knob["measure"]
    if isinstance(m, str):
        return run[m] - base[m]
    return m[1]


PRESET_NS = 68.0                 # 5 Rb1 C1 at slow_hot (a bare-device .op and .ac; README's clk row)
PRESET_MAX_NS = 68.7             # 3T at 42 MHz less dfrtp_1's removal time (design note 29)
NF_GM_SHARE = 0.77               # gm_stage's share of the noise at tt (model run of the base, share_gm_stage)


def table_rows(out_root, corner):
    base = read_results(os.path.join(out_root, corner, "base", "results.txt"), NEED)
    rows = []
    for k in KNOBS:
        p = os.path.join(out_root, corner, k["name"], "results.txt")
        if not os.path.exists(p):
            rows.append((k, None, None))
            continue
        run = read_results(p, NEED)
        rows.append((k, base, run))
    return base, rows


def fmt(x, nd=2):
    return f"{x:+.{nd}f}"


def sample_lines(probe_dir, records):
    """Per sample: M1's current and power (conversion bench), the probes at the LO's crossing (the
    headroom deck's samples run again with probes: `samples`), and the injected vector (the two-tone pair
    bench's samples: `make mismatch-pair`; records of a run before the pair became its own bench hold them
    under twotone/)."""
    pair = "twotone_pair" if os.path.isdir(os.path.join(records, "twotone_pair")) else "twotone"
    lines = [f"M1's current and power: the conversion bench's samples ({records}/conversion/tt_sample_N/run.log); "
             f"the injected vector and IIP3: the two-tone pair's ({records}/{pair}/tt_sample_N/post.log); "
             f"vdeg, vr2, vb_3, M1a's, M2a's and M3a's currents at the LO's crossing: the headroom bench's samples "
             f"(`signoff sim signoff/mixer.toml headroom --corner tt --samples 8 -j 1`) run again with probes "
             f"(`scripts/knob_study.py samples`, {probe_dir}). The same seeds (1 to 8) in each.", "",
             "| sample | M1 mA (conversion) | power mW | vdeg mV | vr2 mV | vb_3 mV | M1a uA | M2a uA | M3a uA (8) | "
             "vector low | vector high | IIP3 / conventional dBm |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for n in range(1, 9):
        d = read_results(os.path.join(probe_dir, f"sample_{n}.txt"),
                         ("vdeg_v", "vr2_v", "vb_3_v", "i_m1a_ma", "i_m2a_ma", "i_m3a_ma"))
        with open(os.path.join(records, "conversion", f"tt_sample_{n}", "run.log")) as f:
            c = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)\s*$", f.read(), re.M)}
        if "i_m1_ma" not in c or "power_mw" not in c:
            raise StudyError(f"conversion sample {n}: no i_m1_ma or power_mw")
        t = read_results(os.path.join(records, pair, f"tt_sample_{n}", "post.log"), TT_KEYS)
        lines.append(f"| {n} | {c['i_m1_ma']:.3f} | {c['power_mw']:.2f} | {1e3 * d['vdeg_v']:.1f} | "
                     f"{1e3 * d['vr2_v']:.1f} | {1e3 * d['vb_3_v']:.1f} | {1e3 * d['i_m1a_ma']:.1f} | "
                     f"{1e3 * d['i_m2a_ma']:.1f} | {1e3 * d['i_m3a_ma']:.1f} | {t['inj_ratio_low']:.3f} at "
                     f"{t['inj_phase_low_deg']:+.1f} | {t['inj_ratio_high']:.3f} at {t['inj_phase_high_deg']:+.1f} | "
                     f"{t['iip3_dbm']:+.2f} / {t['iip3_conv_dbm']:+.2f} |")
    return lines


def cmd_table(args):
    commit = subprocess.run(["git", "-C", ROOT, "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip() or "unknown"
    corners = [c for c in ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
               if os.path.isfile(os.path.join(args.out, c, "base", "results.txt"))]
    if "tt" not in corners:
        raise StudyError(f"{args.out}: no tt base results")
    lines = [
        "<!-- generated by scripts/knob_study.py (make knobs); do not edit by hand -->",
        f"# The knob study (generated by scripts/knob_study.py, `make knobs`, on commit {commit})",
        "",
        "Each row: one knob changed by the step named, the model (model/mixer.py, its block simulations run "
        "again only where the change reaches them, the corner's other records reused from the base run "
        "named below) evaluated with it. Slopes are per unit of the knob's own change (the unit column): "
        "d angle (deg) and d ratio of the injected vector per IM3 side (low: 2 f1 - f2, high: 2 f2 - f1), "
        "the floor's own IIP3 (floor_iip3_dbm) and the model's IIP3 per unit; the model's absolute angle "
        "is not trusted (design note 33), its change per unit is what the table gives.",
        "",
    ] + ([args.about, ""] if args.about else [])
    for c in corners:
        base, rows = table_rows(args.out, c)
        lines += [f"## {c}", "",
                  f"Base (the model's records re-evaluated without noise): injected vector "
                  f"{base['inj_ratio_low']:.3f} at {base['inj_phase_low_deg']:+.1f} deg (low), "
                  f"{base['inj_ratio_high']:.3f} at {base['inj_phase_high_deg']:+.1f} deg (high); "
                  f"floor {base['floor_iip3_dbm']:+.2f} dBm; IIP3 {base['iip3_dbm']:+.2f} dBm "
                  f"(conventional {base['iip3_conv_dbm']:+.2f}); M1 {base['i_m1_ma']:.3f} mA; "
                  f"vdeg {base['hr_vdeg_v']:.4f} V; vb_lo {base['hr_vb_lo_v']:.4f} V.", "",
                  "| knob | step | unit | step in unit | d angle low / unit | d angle high / unit | "
                  "d ratio low / unit | d ratio high / unit | d floor dBm / unit | d IIP3 dBm / unit | "
                  "d CG dB / unit | d supply mA / unit | d vr2 mV / unit | blocks rerun |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for k, b, r in rows:
            if r is None:
                lines.append(f"| {k['title']} | {k['what']} | {k['unit']} | not run | | | | | | | | | | |")
                continue
            dx = knob_delta(k, b, r)
            sl = {key: slope(b, r, key, 0.0, dx) for key in
                  ("inj_phase_low_deg", "inj_phase_high_deg", "inj_ratio_low", "inj_ratio_high",
                   "floor_iip3_dbm", "iip3_dbm", "cg_db", "hr_supply_cross_ma", "hr_vr2_v")}
            with open(os.path.join(args.out, c, k["name"], "stages.txt")) as f:
                ran = [ln.split(":")[0] for ln in f if ": ran" in ln]
            lines.append(
                f"| {k['title']} | {k['what']} | {k['unit']} | {dx:+.4g} | {fmt(sl['inj_phase_low_deg'])} | "
                f"{fmt(sl['inj_phase_high_deg'])} | {fmt(sl['inj_ratio_low'], 3)} | "
                f"{fmt(sl['inj_ratio_high'], 3)} | {fmt(sl['floor_iip3_dbm'])} | {fmt(sl['iip3_dbm'])} | "
                f"{fmt(sl['cg_db'], 3)} | {fmt(sl['hr_supply_cross_ma'], 3)} | "
                f"{fmt(1e3 * sl['hr_vr2_v'], 2)} | {' '.join(ran)} |")
        lines.append("")
    # costs at the step, tt
    base, rows = table_rows(args.out, "tt")
    lines += ["## Costs of each step (tt runs; estimates named)", "",
              "Power: 9.72 mW nominal (conversion bench) plus 1.8 V times the change of the core's supply "
              "current at the LO's crossing (the headroom deck's copy with a supply probe), an estimate; "
              "limit 10 mW. Conversion gain at fast_hot: 9.68 dB plus the model's change of cg_db at the "
              "corner named (fast_hot where run, else tt), an estimate; limit 8 dB. NF at slow_hot: 12.78 dB "
              "plus, for the knobs that move M1's current, 10 log10 of gm_stage's noise share (0.77 at tt) "
              "scaled by the inverse of the model's gm1 change, an estimate (no noise run made); limit 14 dB. "
              "Preset: 5 Rb1 C1 = 68.0 ns at slow_hot scaled by Rb1 and C1 (limit 68.7 ns). Area: the "
              "changed devices' drawn area (plates, channels and resistor bodies), an estimate without "
              "spacing. vr2: the change of vr2 at tt; vr2's pass device (MPASS, from vdd) is short of drop at the crossing "
              "(ss, 1.62 V, 85 C, res low), so a knob that raises vr2, or the current drawn from it (M3a's), makes "
              "that worse. The LO's swing costs the LO's driver, not the core (not in the power column).", "",
              "| knob | power mW | CG fast_hot dB | NF slow_hot dB | preset ns | area um2 | vr2 mV change | "
              "vdeg mV change | M1 mA change |", "|---|---|---|---|---|---|---|---|---|"]
    fh = None
    if "fast_hot" in corners:
        _, fh_rows = table_rows(args.out, "fast_hot")
        fh = {k["name"]: (b, r) for k, b, r in fh_rows}
    for k, b, r in rows:
        if r is None:
            lines.append(f"| {k['title']} | not run | | | | | | | |")
            continue
        p = 9.72 + VDD_NOM * (r["hr_supply_cross_ma"] - b["hr_supply_cross_ma"])
        if fh and fh.get(k["name"], (None, None))[1] is not None:
            fb, fr = fh[k["name"]]
            cg = 9.68 + fr["cg_db"] - fb["cg_db"]
            cgs = f"{cg:.2f}"
        else:
            cgs = f"{9.68 + r['cg_db'] - b['cg_db']:.2f} (tt change)"
        nf = 12.78
        if abs(r["gm1_ms"] - b["gm1_ms"]) > 1e-3 * b["gm1_ms"]:
            nf = 12.78 + 10 * math.log10(1 - NF_GM_SHARE + NF_GM_SHARE * b["gm1_ms"] / r["gm1_ms"])
        pre = PRESET_NS * (1.1 if k["name"] in ("rb1", "c1") else 1.0)
        lines.append(f"| {k['title']} | {p:.2f} | {cgs} | {nf:.2f} | {pre:.1f}"
                     f"{' (over)' if pre > PRESET_MAX_NS else ''} | {k['area_um2']:.0f} | "
                     f"{1e3 * (r['hr_vr2_v'] - b['hr_vr2_v']):+.1f} | {1e3 * (r['hr_vdeg_v'] - b['hr_vdeg_v']):+.1f} | "
                     f"{r['i_m1_ma'] - b['i_m1_ma']:+.3f} |")
    lines.append("")
    if args.check:
        lines += ["## The model against the transistors", ""] + check_lines(args.check, args.out) + [""]
    if args.samples:
        lines += ["## Mismatch at tt (the 8 fixed-seed samples)", ""] + sample_lines(args.samples, args.records) + [""]
    with open(args.md, "w") as f:
        f.write("\n".join(lines))
    print(f"wrote {args.md}")


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run")
    r.add_argument("--base", required=True)
    r.add_argument("--corner", required=True, choices=sorted(TEMPS))
    r.add_argument("--out", required=True)
    r.add_argument("--knobs", default="")
    r.add_argument("-j", "--jobs", type=int, default=3)
    t = sub.add_parser("table")
    t.add_argument("--out", required=True)
    t.add_argument("--md", required=True)
    t.add_argument("--about", default="", help="a line naming the base run and what was left out")
    t.add_argument("--check", default="")
    t.add_argument("--samples", default="", help="the `samples` output folder")
    t.add_argument("--records", default="", help="a sign-off run's spec folder (conversion, twotone samples)")
    c = sub.add_parser("check")
    c.add_argument("--knob", required=True)
    c.add_argument("--twotone-base", required=True)
    c.add_argument("--out", required=True)
    m = sub.add_parser("samples")
    m.add_argument("--headroom-dir", required=True)
    m.add_argument("--out", required=True)
    a = ap.parse_args(argv[1:])
    if getattr(a, "jobs", 1) > 3:
        print("knob_study: at most 3 simulations at a time", file=sys.stderr)
        return 1
    try:
        {"run": cmd_run, "table": cmd_table, "check": cmd_check, "samples": cmd_samples}[a.cmd](a)
    except StudyError as e:
        print(f"knob_study: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
