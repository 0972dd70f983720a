"""The mixer's model at one corner: its block simulations read into the Volterra kernels, IIP3 against
tone spacing, conversion gain and the noise estimate.

Inputs (block simulations, benches/model/ and benches/noise.sp, at the corner and with the cells of
$SIGNOFF_NETLIST, extracted where drawn):
- headroom (the headroom bench's deck, benches/headroom.sp): M1's gate, source and drain voltages and
  vdeg at the IP's own operating point, the LO frozen at its zero crossing and at its peak;
- devices: M1 alone swept in V_G x V_S x V_D about its operating point (the drain over its swing with
  the LO, from the LO's crossing to its peak), fitted to the Taylor coefficients a[l][m][n] (body and
  drain terms in); Mdeg alone at its operating V_DS: r_ds,deg and g_m,deg; one Cdeg plate's capacitance
  at 2.4 GHz, times the netlist's plate count, plus the netlist's wiring C on s1; the bare M1's drain
  capacitance at 2.4 GHz, which with the netlist's wiring C on dp loads the drain besides the quad;
- quad_y: the quad's LO-averaged input admittance Y_q(w) at dp, antiphase at the odd-order frequencies
  (2.41-2.50 GHz), in phase at the even-order ones (5-35 MHz, 4.845-4.925 GHz): M1's drain load;
- d2: D2(w1, -w2) at 10 MHz spacing and D2(w1, w1) from a two-tone transient of im2_injector alone;
  the IM2 path's shape over 1-40 MHz from an .ac of the same circuit carries D2 to other spacings
  (the generator's square law is memoryless and its gates' coupling flat over 2.42-2.46 GHz, so only
  the path from the generator's node x to vdeg depends on the spacing);
- quad: the quad and load's transimpedance G and own IM3 kernel Q3 from a current-driven block two-tone;
- noise: the noise bench's frozen-LO runs, combined by im2mix.noise (an estimate from .noise).

Run time (each deck's header says its settings and the equality run that set them): the decks' transients
are nearly all of the model's time. d2 records 450 ns at 10 ps (gear); quad_y 300 ns at 10 ps
(trapezoidal); each quad run 300 ns at 5 ps (gear); the noise bench's conversion-gain transient 150 ns at
10 ps (gear), read on its last 100 ns. A change of these settings is taken only when a run of the model at
tt reads every figure within 0.1 dB, 0.1 deg and 0.01 of a ratio of the former settings' run.
"""

import math
import os

import numpy as np

from . import blocks, netlist
from .volterra import (ModelError, Transconductor, compressive, dbm_of_gate_amplitude, floor_h3,
                       iip3_amplitude, im3_sides, iip3_dbm, injected_vector, taylor2d, taylor3d)

F1 = 2.420e9                 # the lower tone (LO 2.400 GHz)
F_LO = 2.400e9
DF_REF = 10e6                # the specification's spacing, and the d2 deck's
SPACINGS = (1e6, 2e6, 5e6, 10e6, 20e6, 40e6)
PAV_DBM = -15.0              # the d2 deck's drive, as the two-tone bench
I_RF = 0.5e-3                # the quad deck's tone current a side (about H1 times the two-tone level)
T_WIN = 200e-9               # analysis windows: the last 200 ns
DT = 5e-12
FLOOR_MARGIN = 10.0          # a product must stand 10x (20 dB) over the odd-bin floor to be read
TWO_PI = 2 * math.pi
I_Y = 30e-6                  # the quad_y deck's small tones (A): about 1 mV on dp, well inside linear
# the quad_y deck's tones: offsets (Hz) above 2.4 GHz (antiphase), above 0 and above 4.8 GHz (in phase)
Y_DM = (10e6, 20e6, 30e6, 40e6, 50e6, 70e6, 100e6)
Y_CM_LO = (5e6, 15e6, 25e6, 35e6)
Y_CM_HI = (45e6, 55e6, 65e6, 85e6, 125e6)
M1_STEPS = 9                 # the devices deck's drain steps, each a 9 x 9 V_G x V_S sweep


def phasor(t, x, f, t_end, span=T_WIN, dt=DT):
    """Complex amplitude of x at frequency f over [t_end - span, t_end), on absolute time: x is
    Re(X exp(j 2 pi f t)). span must hold whole periods of f."""
    cycles = span * f
    if abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles):
        raise ModelError(f"a {span * 1e9:.0f} ns window holds {cycles:.4f} periods of {f / 1e6:.3f} MHz")
    if t[0] > t_end - span + 1e-15 or t[-1] < t_end - 1e-15:
        raise ModelError(f"the record ({t[0]:.3g}..{t[-1]:.3g} s) does not cover the window")
    n = int(round(span / dt))
    grid = t_end - span + dt * np.arange(n)
    xs = np.interp(grid, t, x)
    return 2.0 / n * np.sum(xs * np.exp(-2j * np.pi * f * grid))


def floor_of(t, x, t_end, freqs):
    """The largest amplitude of x on the given (empty) frequencies: the record's numerical floor."""
    return max(abs(phasor(t, x, f, t_end)) for f in freqs)


# ---- reading each block simulation ------------------------------------------------------------------

def read_m1(paths):
    """M1's Taylor coefficients a[l][m][n] of v_g, v_s, v_d from the V_G x V_S x V_D sweep (one file a
    drain step), and its operating current."""
    cols = {"dvg": [], "dvs": [], "dvd": [], "id": []}
    for path in paths:
        c = blocks.read_columns(path, list(cols))
        if len(c["id"]) != 81:
            raise ModelError(f"{path}: {len(c['id'])} points, the 9 x 9 sweep has 81")
        for k in cols:
            cols[k].append(c[k])
    if len(paths) != M1_STEPS:
        raise ModelError(f"{len(paths)} drain steps, the sweep has {M1_STEPS}")
    c = {k: np.concatenate(v) for k, v in cols.items()}
    if len(set(np.round(c["dvd"], 6))) != M1_STEPS:
        raise ModelError("the M1 sweep's drain steps are not distinct")
    a = taylor3d(c["dvg"], c["dvs"], c["dvd"], c["id"], order=3, fit_order=5)
    i0 = a.pop((0, 0, 0))
    return a, i0


def read_deg(path):
    c = blocks.read_columns(path, ["dvd", "dvg", "id"])
    if len(c["id"]) != 81:
        raise ModelError(f"{path}: {len(c['id'])} points, the 9 x 9 sweep has 81")
    a = taylor2d(c["dvd"], c["dvg"], c["id"], order=1, fit_order=3)
    gds, gm = a[(1, 0)], a[(0, 1)]
    if gds <= 0:
        raise ModelError(f"{path}: Mdeg's output conductance {gds} S is not positive")
    return 1.0 / gds, gm


def read_cmim(path, f=2.4e9):
    """One Cdeg plate's capacitance, and the bare M1's drain capacitance (gate and source held), at f."""
    c = blocks.read_columns(path, ["ir", "ii", "idr", "idi"])
    return abs(c["ii"][0]) / (TWO_PI * f), abs(c["idi"][0]) / (TWO_PI * f)


def read_d2(tran_path, ac_path, df=DF_REF):
    """D2(w2, -w1) at the reference spacing (a positive sum, f2 - f1), D2(w1, w1), and the IM2 path's
    shape (frequencies, complex)."""
    c = blocks.read_columns(tran_path, ["time", "vp", "vn", "vdg"])
    t, x, y = c["time"], (c["vp"] - c["vn"]) / 2, c["vdg"]
    t_end = t[-1]
    x1 = phasor(t, x, F1, t_end)
    x2 = phasor(t, x, F1 + df, t_end)
    y_d = phasor(t, y, df, t_end)
    y_2w = phasor(t, y, 2 * F1, t_end)
    fl = floor_of(t, y, t_end, [5e6, 15e6, 25e6, 35e6])
    if abs(y_d) < FLOOR_MARGIN * fl:
        raise ModelError(f"{tran_path}: vdeg's IM2 ({abs(y_d):.3g} V) is within 20 dB of the floor ({fl:.3g} V)")
    # the product at +df (= f2 - f1) has the phase phi2 - phi1: D2(w2, -w1) = Y / (X2 conj X1)
    d2_ref = y_d / (x2 * np.conj(x1))
    d2_2w = 2 * y_2w / x1 ** 2
    a = blocks.read_columns(ac_path, ["frequency", "vr", "vi"])
    shape_f, shape = a["frequency"], a["vr"] + 1j * a["vi"]
    if shape_f.min() > 1e6 * 1.001 or shape_f.max() < 40e6 * 0.999:
        raise ModelError(f"{ac_path}: the IM2 path's shape does not span 1-40 MHz")
    return d2_ref, d2_2w, shape_f, shape, x1


class D2:
    """D2(wa, wb) for the kernels: near the spacing, the measured value carried along the IM2 path's
    shape; near 2 w1, the measured D2(w1, w1); conjugate for negative sums (a real system)."""

    def __init__(self, d2_ref, d2_2w, shape_f, shape, df_ref=DF_REF):
        self.ref, self.two_w = d2_ref, d2_2w
        self.f, self.shape = shape_f, shape
        self.at_ref = self.path(df_ref)

    def path(self, f):
        if f < self.f.min() * 0.999 or f > self.f.max() * 1.001:
            raise ModelError(f"D2 is not known at {f / 1e6:.3f} MHz")
        return np.interp(f, self.f, self.shape.real) + 1j * np.interp(f, self.f, self.shape.imag)

    def __call__(self, wa, wb):
        s = (wa + wb) / TWO_PI
        f = abs(s)
        if f < 100e6:
            v = self.ref * self.path(f) / self.at_ref
        elif abs(f - 2 * F1) < 200e6:
            v = self.two_w
        else:
            raise ModelError(f"D2 is not known at {f / 1e6:.1f} MHz")
        return v if s >= 0 else np.conj(v)


def read_quad(path, irf=I_RF, df=DF_REF):
    """The quad and load's transimpedance at each tone and IM3 kernels, lower and upper side."""
    c = blocks.read_columns(path, ["time", "vif"])
    t, v = c["time"], c["vif"]
    t_end = t[-1]
    x1 = x2 = -1j * irf            # sin(w t) = Re(-j exp(j w t)): the dp side's tones
    f_if1, f_if2 = F1 - F_LO, F1 + df - F_LO
    fl_lo, fl_hi = 2 * f_if1 - f_if2, 2 * f_if2 - f_if1
    v1, v2 = phasor(t, v, f_if1, t_end), phasor(t, v, f_if2, t_end)
    vl, vh = phasor(t, v, fl_lo, t_end), phasor(t, v, fl_hi, t_end)
    fl = floor_of(t, v, t_end, [5e6, 15e6, 25e6, 35e6])
    g1, g2 = v1 / x1, v2 / x2
    q3l = vl / (0.75 * x1 ** 2 * np.conj(x2))
    q3h = vh / (0.75 * x2 ** 2 * np.conj(x1))
    above = min(abs(vl), abs(vh)) >= FLOOR_MARGIN * fl
    return {"g1": g1, "g2": g2, "q3l": q3l, "q3h": q3h, "floor_v": fl, "above": above,
            "im3_low_dbc": 20 * math.log10(abs(vl) / abs(v1)),
            "im3_high_dbc": 20 * math.log10(abs(vh) / abs(v2))}


def read_quad_y(path, iy=I_Y):
    """The quad's LO-averaged input admittance at dp, Y_q = -I / V (I drawn from dp), at the quad_y
    deck's tones: a DrainLoad. Each tone must stand 20 dB over the record's floor."""
    c = blocks.read_columns(path, ["time", "vdp", "vdn"])
    t, vdp, vdn = c["time"], c["vdp"], c["vdn"]
    t_end = t[-1]
    x = -1j * iy                  # sin(w t) = Re(-j exp(j w t))
    dm, cm = (vdp - vdn) / 2, (vdp + vdn) / 2
    # empty bins: odd multiples of 5 MHz above 2.4 GHz (antiphase), multiples of 10 MHz (in phase)
    fl_dm = floor_of(t, dm, t_end, [F_LO + 15e6, F_LO + 35e6, F_LO + 45e6])
    fl_cm = floor_of(t, cm, t_end, [20e6, 30e6, 2 * F_LO + 50e6, 2 * F_LO + 70e6])
    bands = {}
    for name, sig, fl, base, offs in (("dm", dm, fl_dm, F_LO, Y_DM), ("cm_lo", cm, fl_cm, 0.0, Y_CM_LO),
                                      ("cm_hi", cm, fl_cm, 2 * F_LO, Y_CM_HI)):
        fs = np.array([base + o for o in offs])
        vs = np.array([phasor(t, sig, f, t_end) for f in fs])
        if np.min(np.abs(vs)) < FLOOR_MARGIN * fl:
            raise ModelError(f"{path}: a {name} tone of dp ({np.min(np.abs(vs)):.3g} V) is within 20 dB "
                             f"of the record's floor ({fl:.3g} V)")
        bands[name] = (fs, -x / vs)
    return DrainLoad(bands)


class DrainLoad:
    """The quad's input admittance Y_q(w) at M1's drain, from its three bands: antiphase (dm) about the
    RF tones and their IM3, in phase (cm) about the IM2 products near DC and near 2 f_LO (the even-order
    currents are common to dp and dn, the odd-order ones opposite). Linear in frequency between the
    tones and a short way past the end ones (EXTEND); conjugate at negative frequencies (a real system).
    c_extra (F): the drain's own capacitance besides the quad's input (M1's drain junction and overlap
    and gm_stage's wiring on dp), whose current does not enter the quad."""

    EXTEND = 35e6

    def __init__(self, bands, c_extra=0.0):
        self.bands = bands
        self.c_extra = c_extra

    def with_extra(self, c_extra):
        return DrainLoad(self.bands, c_extra)

    def band(self, f):
        if f < 1e9:
            return "cm_lo"
        return "dm" if f < 3.6e9 else "cm_hi"

    def y_q(self, w):
        f = abs(w) / TWO_PI
        fs, ys = self.bands[self.band(f)]
        if f < fs[0] - self.EXTEND and not (self.band(f) == "cm_lo"):
            raise ModelError(f"Y_q is not known at {f / 1e6:.1f} MHz")
        if f > fs[-1] + self.EXTEND:
            raise ModelError(f"Y_q is not known at {f / 1e6:.1f} MHz")
        if f <= fs[0] and self.band(f) == "cm_lo":
            v = ys[0]                 # flat below the lowest tone: the switches' conductance
        else:
            i = min(max(np.searchsorted(fs, f) - 1, 0), len(fs) - 2)
            v = ys[i] + (ys[i + 1] - ys[i]) * (f - fs[i]) / (fs[i + 1] - fs[i])
        return v if w >= 0 else np.conj(v)

    def y_d(self, w):
        """The drain node's whole admittance: Y_q and the drain's own capacitance."""
        return self.y_q(w) + 1j * w * self.c_extra


# ---- the corner ---------------------------------------------------------------------------------------

def simulate(run_dir, header, netlist_path, temp_c, noise=True):
    """Every block simulation of one corner, then the model. Returns an ordered dict of figures."""
    with open(netlist_path) as f:
        geo = netlist.gm_stage(f.read())
    # the operating point: the headroom bench's, read from the IP's own core (its labelled nets)
    log = blocks.run("headroom", run_dir, header, netlist_path, {}, [], src=blocks.HEADROOM_DECK)
    op = blocks.read_printed(log, ["vg_m1_v", "s1_v", "dp_cross_v", "dp_peak_v", "vdeg_v"])
    vd0 = 0.5 * (op["dp_cross_v"] + op["dp_peak_v"])
    dvd_half = 0.5 * (op["dp_peak_v"] - op["dp_cross_v"])
    if not dvd_half > 0:
        raise ModelError(f"dp at the LO's peak ({op['dp_peak_v']} V) is not above its crossing "
                         f"({op['dp_cross_v']} V)")
    (w1, l1, n1), (wd, ld, nd), (wc, lc, nc) = geo["m1"], geo["deg"], geo["cdeg"]
    m1_files = [f"m1_{k}.txt" for k in range(M1_STEPS)]
    blocks.run("devices", run_dir, header, netlist_path,
               {"vg0": op["vg_m1_v"], "vs0": op["s1_v"], "vd0": vd0, "dvd_half": dvd_half,
                "vdeg0": op["vdeg_v"],
                "w_m1": w1, "l_m1": l1, "n_m1": n1, "w_deg": wd, "l_deg": ld, "n_deg": nd,
                "w_cdeg": wc, "l_cdeg": lc},
               m1_files + ["deg.txt", "cmim.txt"])
    _, i0 = read_m1([os.path.join(run_dir, f) for f in m1_files])
    blocks.run("d2", run_dir, header, netlist_path, {"vd0": vd0, "pav_dbm": PAV_DBM},
               ["d2_tran.txt", "d2_ac.txt"])
    blocks.run("quad_y", run_dir, header, netlist_path, {"i0": i0, "iy": I_Y}, ["quad_y.txt"])
    rec = read_records(run_dir, geo, quads=False)
    tc = transconductor(rec)
    # the quad: bare (its own IM3), then carrying M1's second-order currents without and with injection
    for kind, drive in (("bare", second_order_drive(tc, None)), ("conv", second_order_drive(tc, False)),
                        ("inj", second_order_drive(tc, True))):
        blocks.run(f"quad_{kind}", run_dir, header, netlist_path, dict({"i0": i0, "irf": I_RF}, **drive),
                   ["quad_tran.txt"], src=os.path.join(blocks.DECKS, "quad.sp"))
        os.replace(os.path.join(run_dir, "quad_tran.txt"), os.path.join(run_dir, f"quad_{kind}.txt"))
    return evaluate(**read_records(run_dir, geo), run_dir=run_dir, header=header,
                    netlist_path=netlist_path, temp_c=temp_c, noise=noise)


def read_records(run_dir, geo, quads=True):
    """The model's inputs from the block simulations' records in run_dir (as simulate leaves them);
    quads=False: all but the quad deck's three runs."""
    nc = geo["cdeg"][2]
    a, i0 = read_m1([os.path.join(run_dir, f"m1_{k}.txt") for k in range(M1_STEPS)])
    r_deg, gm_deg = read_deg(os.path.join(run_dir, "deg.txt"))
    c_plate, c_m1d = read_cmim(os.path.join(run_dir, "cmim.txt"))
    d2_ref, d2_2w, shape_f, shape, _ = read_d2(os.path.join(run_dir, "d2_tran.txt"),
                                                 os.path.join(run_dir, "d2_ac.txt"))
    load = read_quad_y(os.path.join(run_dir, "quad_y.txt")).with_extra(c_m1d + geo["c_wire_dp"])
    rec = {"a": a, "i0": i0, "r_deg": r_deg, "gm_deg": gm_deg, "c_src": nc * c_plate + geo["c_wire_s1"],
           "c_deg": nc * c_plate, "d2": D2(d2_ref, d2_2w, shape_f, shape), "load": load}
    if quads:
        for kind in ("bare", "conv", "inj"):
            rec[f"q_{kind}"] = read_quad(os.path.join(run_dir, f"quad_{kind}.txt"))
    return rec


def transconductor(rec):
    """The half circuit's kernels from the records: M1, Mdeg, Cdeg, D2 and the quad's admittance."""
    load = rec["load"]
    return Transconductor(rec["a"], rec["r_deg"], rec["c_src"], rec["gm_deg"], rec["d2"], y_d=load.y_d,
                          y_out=load.y_q)


def second_order_drive(tc, injected, irf=I_RF, df=DF_REF):
    """The quad deck's parameters for M1's second-order currents (those that enter the quad, in phase on
    dp and dn) at the deck's tone level: the tones of irf drawn at dp are M1's at gate amplitudes
    X = -j irf / H1 (sin(w t) = Re(-j exp(j w t))), and its second-order currents are
    H2(w2, -w1) X2 conj X1 at f2 - f1, H2(w1, w1) X1^2 / 2 at 2 f1, H2(w2, w2) X2^2 / 2 at 2 f2 and
    H2(w1, w2) X1 X2 at f1 + f2. injected: D2 in (True), D2 = 0 (False), or None: no second-order
    currents (the bare quad)."""
    names = ("i2d", "i2a", "i2b", "i2s")
    if injected is None:
        return {k: 0.0 for n in names for k in (f"{n}_a", f"{n}_p")}
    w1, w2 = TWO_PI * F1, TWO_PI * (F1 + df)
    x1, x2 = -1j * irf / tc.h1_out(w1), -1j * irf / tc.h1_out(w2)

    def h2(wa, wb):
        return tc.out(wa + wb) * tc.h2(wa, wb, injected)[0]
    phasors = (h2(w2, -w1) * x2 * np.conj(x1), h2(w1, w1) * x1 ** 2 / 2, h2(w2, w2) * x2 ** 2 / 2,
               h2(w1, w2) * x1 * x2)
    out = {}
    for n, p in zip(names, phasors):
        out[f"{n}_a"] = abs(p)
        out[f"{n}_p"] = math.degrees(np.angle(p))
    return out


def floor_terms(q):
    """The quad's floor as the kernel pair for im3_sides. The quad's IM3 must stand 20 dB over the
    record's floor on both sides: a floor that can't be read fails (no bound stands in for it)."""
    if not q["above"]:
        raise ModelError(f"the quad's IM3 ({q['im3_low_dbc']:.1f}, {q['im3_high_dbc']:.1f} dBc) is within "
                         f"20 dB of its record's floor ({q['floor_v']:.3g} V): the floor term can't be read")
    return ((q["q3l"], q["g1"]), (q["q3h"], q["g2"]))


def evaluate(a, i0, r_deg, gm_deg, c_src, c_deg, d2, load, q_bare, q_conv, q_inj, run_dir=None,
             header=None, netlist_path=None, temp_c=None, noise=True):
    """The figures of one corner. q_bare: the quad deck bare; q_conv, q_inj: carrying M1's second-order
    currents for D2 = 0 and for the injected D2. The IP's IM3 takes the quad's IM3 of q_inj, the
    conventional mixer's that of q_conv, the floor alone (floor_iip3_dbm) that of q_bare."""
    tc = Transconductor(a, r_deg, c_src, gm_deg, d2, y_d=load.y_d, y_out=load.y_q)
    q = q_bare
    w1 = TWO_PI * F1
    res = {}
    w2 = TWO_PI * (F1 + DF_REF)
    floor = floor_terms(q_inj)
    floor_conv = floor_terms(q_conv)
    floor_bare = floor_terms(q_bare)
    worst, low, high = iip3_dbm(tc, w1, w2, floor)
    res["iip3_dbm"] = worst
    res["iip3_low_dbm"] = low
    res["iip3_high_dbm"] = high
    # the conventional mixer (D2 = 0), the quad's floor in: the two-tone bench's conventional copy
    conv, conv_low, conv_high = iip3_dbm(tc, w1, w2, floor_conv, injected=False)
    res["iip3_conv_dbm"] = conv
    res["iip3_conv_low_dbm"] = conv_low
    res["iip3_conv_high_dbm"] = conv_high
    # the injected vector per side in the two-tone bench's frame (floor in both)
    (ph_l, r_l), (ph_h, r_h) = injected_vector(tc, w1, w2, floor, floor_conv)
    res["inj_phase_low_deg"] = ph_l
    res["inj_phase_high_deg"] = ph_h
    res["inj_ratio_low"] = r_l
    res["inj_ratio_high"] = r_h
    # the transconductor alone, uninjected, and the quad's own intercept, for the budget
    h1a, h1b, h3l, h3h = im3_sides(tc, w1, w2)
    res["iip3_gm_stage_dbm"] = min(dbm_of_gate_amplitude(iip3_amplitude(h1a, h3l)),
                                   dbm_of_gate_amplitude(iip3_amplitude(h1b, h3h)))
    _, _, h3u, h3uh = im3_sides(tc, w1, w2, injected=False)
    res["iip3_uninjected_dbm"] = min(dbm_of_gate_amplitude(iip3_amplitude(h1a, h3u)),
                                     dbm_of_gate_amplitude(iip3_amplitude(h1b, h3uh)))
    sign, ph = compressive(tc, w1, w2)
    res["h3_uninjected_sign"] = sign
    res["h3_uninjected_compressive"] = 1 if sign < 0 else 0
    res["h3_uninjected_phase_deg"] = ph
    inj = h3l - h3u
    # the injected term's phase against the opposite of the own H3: 0 is exact cancellation's phase
    res["injected_term_phase_deg"] = math.degrees(np.angle(inj / -h3u))
    res["injected_over_own"] = abs(inj) / abs(h3u)
    fl = floor_h3(floor_bare[0][0], floor_bare[0][1], h1a, h1b)
    res["floor_iip3_dbm"] = dbm_of_gate_amplitude(iip3_amplitude(h1a, fl))
    res["floor_phase_deg"] = math.degrees(np.angle(fl / h1a))
    res["quad_im3_above_floor"] = 1 if all(x["above"] for x in (q_bare, q_conv, q_inj)) else 0
    # conversion gain: differential gate (2 A) to differential IF (G H1 A)
    res["cg_db"] = 20 * math.log10(abs(q["g1"] * h1a) / 2)
    for df in SPACINGS:
        w2s = TWO_PI * (F1 + df)
        res[f"iip3_{df / 1e6:g}mhz_dbm"] = iip3_dbm(tc, w1, w2s, floor)[0]
    # inputs, for the record
    a3 = tc.a
    res["gm1_ms"] = 1e3 * a3[(1, 0, 0)]
    res["gm1_prime_ms_per_v"] = 1e3 * a3[(2, 0, 0)]
    res["gm1_second_ms_per_v2"] = 1e3 * a3[(3, 0, 0)]
    res["body_ratio"] = -a3[(0, 1, 0)] / a3[(1, 0, 0)]
    res["gds1_ms"] = 1e3 * a3[(0, 0, 1)]
    res["a101_ms_per_v"] = 1e3 * a3[(1, 0, 1)]
    res["a201_ms_per_v2"] = 1e3 * a3[(2, 0, 1)]
    res["a102_ms_per_v2"] = 1e3 * a3[(1, 0, 2)]
    res["h3_uninjected_conv_phase_deg"] = math.degrees(np.angle(h3u / h1a))
    if load is not None:
        res["yq_rf_ms"] = 1e3 * abs(load.y_q(w1))
        res["yq_rf_phase_deg"] = math.degrees(np.angle(load.y_q(w1)))
        res["yq_if_ms"] = 1e3 * abs(load.y_q(TWO_PI * DF_REF))
        res["yq_2w_ms"] = 1e3 * abs(load.y_q(2 * w1 + TWO_PI * DF_REF))
        res["yq_2w_phase_deg"] = math.degrees(np.angle(load.y_q(2 * w1 + TWO_PI * DF_REF)))
        res["c_drain_extra_ff"] = 1e15 * load.c_extra
    res["i_m1_ma"] = 1e3 * i0
    res["r_deg_ohm"] = r_deg
    res["gm_deg_ms"] = 1e3 * gm_deg
    res["c_deg_pf"] = 1e12 * c_deg
    res["c_source_pf"] = 1e12 * c_src
    res["w_r_c"] = w1 * r_deg * c_src
    res["d2_mag"] = abs(d2.ref)
    res["d2_phase_deg"] = math.degrees(np.angle(d2.ref))
    res["d2_2w_mag"] = abs(d2.two_w)
    res["quad_im3_low_dbc"] = q["im3_low_dbc"]
    res["h1_ms"] = 1e3 * abs(h1a)
    if noise:
        from im2mix import noise as nz
        blocks.run("noise", run_dir, header, netlist_path, {},
                   ["conv_gain.txt"] + [f"nrf_{k}" for k in (0, 1)] + [f"hrf_{k}" for k in (0, 1)]
                   + [f"nif_{k}" for k in range(10)] + [f"zif_{k}" for k in (0, 1)],
                   src=blocks.NOISE_DECK)
        try:
            n = nz.measure(run_dir, temp_c)
        except nz.NoiseError as e:
            raise ModelError(f"noise: {e}") from None
        res["nf_dsb_db"] = n["nf_dsb_db"]
        res["nf_phase_avg_db"] = n["nf_phase_avg_db"]
        for k, v in n.items():
            if k.startswith("share_"):
                res[f"noise_{k}"] = v
    return res
