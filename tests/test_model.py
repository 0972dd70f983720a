"""Tests of the Volterra model (model/): known answers, worked by hand, tight enough to catch a factor
of 2 or a swapped sign; the worse side picked in either order; missing or failed inputs fail."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from model import blocks, netlist
from model.mixer import D2, F1, F_LO, I_RF, phasor, read_d2, read_quad
from model.volterra import (ModelError, Transconductor, coefficients_no_body, dbm_of_gate_amplitude,
                            floor_h3, iip3_amplitude, iip3_dbm, injected_vector, taylor2d, taylor3d)

G1, G2, G3 = 0.03, 0.1, -0.2        # S, S/V, S/V^2: a compressive polynomial device
R = 20.0                            # ohm
TWO_PI = 2 * math.pi


def zero_d2(wa, wb):
    return 0.0


def test_degenerated_cubic_at_dc_by_hand():
    """Resistive degeneration at DC (C = 0): the textbook H1 = g1 / (1 + g1 R) and
    H3 = [g3 (1 + g1 R) - 2 g2^2 R] / (1 + g1 R)^5, worked by hand: 0.01875 S and
    (-0.32 - 0.4) / 10.48576 = -0.068665 S/V^2 (the power 5: i3 (1 + T) = 2 g2 u1 u2 + g3 u1^3 with
    u1 = 1 / (1 + T), u2 = -R g2 / (1 + T)^3)."""
    tc = Transconductor(coefficients_no_body(G1, G2, G3), R, 0.0, 0.0, zero_d2)
    assert tc.h1(0.0) == pytest.approx(0.03 / 1.6, rel=1e-12)
    assert tc.h1(0.0) == pytest.approx(0.01875, rel=1e-12)
    h3 = tc.h3(0.0, 0.0, 0.0)
    assert h3.real == pytest.approx((-0.2 * 1.6 - 2 * 0.01 * 20) / 1.6 ** 5, rel=1e-9)
    assert h3.real == pytest.approx(-0.0686646, rel=1e-5)
    assert abs(h3.imag) < 1e-15


def test_degenerated_cubic_against_a_solved_circuit():
    """The same device solved numerically, i = f(v - i R), and fitted: the kernels agree."""
    v = np.linspace(-0.02, 0.02, 81)
    i = []
    for x in v:
        lo, hi = -5e-3, 5e-3          # i - f(x - i R) increases in i over this span
        for _ in range(200):            # bisection of i - f(x - i R) = 0, increasing in i
            mid = (lo + hi) / 2
            u = x - mid * R
            if mid - (G1 * u + G2 * u ** 2 + G3 * u ** 3) > 0:
                hi = mid
            else:
                lo = mid
        i.append((lo + hi) / 2)
    p = np.polyfit(v, i, 7)[::-1]
    tc = Transconductor(coefficients_no_body(G1, G2, G3), R, 0.0, 0.0, zero_d2)
    assert p[1] == pytest.approx(tc.h1(0.0).real, rel=1e-6)
    assert p[3] == pytest.approx(tc.h3(0.0, 0.0, 0.0).real, rel=1e-3)


def eq11(g1, g2, gmdeg, d2, r, c, w):
    return r * (g2 - gmdeg * d2) / (1 + g1 * r + 1j * w * r * c)


def test_first_line_of_eq_13_when_the_source_is_shorted_at_rf():
    """With C large (w r C >> 1 + g1 r at RF) and no body, H3 is the reference's eq. 13, first line,
    with A2 from eq. 11: g''m1 - (2/3) g'm1 (2 A2(w1, -w2) + A2(w1, w1)), injection included."""
    c, gmdeg = 10e-9, 4e-3
    d_lo, d_2w = 30.0 * np.exp(1j * 0.3), 0.05
    w1, w2 = TWO_PI * 2.42e9, TWO_PI * 2.43e9

    def d2(wa, wb):
        s = wa + wb
        v = d_lo if abs(s) < TWO_PI * 1e9 else d_2w
        return v if s >= 0 else np.conj(v)

    tc = Transconductor(coefficients_no_body(G1, G2, G3), R, c, gmdeg, d2)
    a2_lo = eq11(G1, G2, gmdeg, np.conj(d_lo), R, c, w1 - w2)     # a negative sum: D2 conjugate
    a2_2w = eq11(G1, G2, gmdeg, d_2w, R, c, 2 * w1)
    expect = G3 - 2.0 / 3.0 * G2 * (2 * a2_lo + a2_2w)
    # the model keeps the A1 terms that the first line drops: the source carries A1 = 2e-4 of the gate's
    # RF here (1 / (w r C)), which moves H3 by about 4e-4 of itself; a factor of 2 or a sign moves it by
    # far more than the 1e-3 allowed
    assert tc.h3(w1, w1, -w2) == pytest.approx(expect, rel=1e-3)


def test_injected_term_by_hand_catches_a_factor_of_two_and_the_sign():
    """The injection adds (2/3) g'm1 g_m,deg r (2 D2 / (1 + g1 r)) at a low spacing with C = 0 and
    D2(2w) = 0, worked by hand: 2/3 * 0.1 * 0.004 * 20 * 2 * 30 / 1.6 = +0.2 S/V^2, in the sign that
    opposes a compressive g''m1 for D2 > 0."""
    gmdeg = 4e-3

    def d2(wa, wb):
        return 30.0 if abs(wa + wb) < 1.0 else 0.0

    on = Transconductor(coefficients_no_body(G1, G2, G3), R, 0.0, gmdeg, d2)
    # a vanishing spacing: both A2 terms at DC; (w1, w1) is 2 w1 = 0 here too, so D2(2w) is set 0 by
    # evaluating (w, w, -w) at w = 0 with d2 giving 30 for the sum 0: use the kernel's parts instead
    a2_on = on.a2(0.0, 0.0)
    a2_off = on.a2(0.0, 0.0, injected=False)
    # A2 of eq. 11 without the A1 terms is r (g2 - gmdeg D2) / (1 + g1 r); here A1 = g1/(1/R + g1) != 0,
    # so compare the injected difference alone, which has no A1 term
    assert (a2_on - a2_off).real == pytest.approx(-R * gmdeg * 30.0 / 1.6, rel=1e-12)
    assert (a2_on - a2_off).real == pytest.approx(-1.5, rel=1e-12)


def test_iip3_of_a_known_cubic():
    """H1 = 10 mS, H3 = -10 mS/V^2: A^2 = 4/3 V^2, Vd = 2 A = 2.309 V, P = Vd^2 / 100 ohm = 53.3 mW:
    +17.27 dBm (a factor of 2 in Vd would read 6 dB off)."""
    a = iip3_amplitude(0.01, -0.01)
    assert a == pytest.approx(math.sqrt(4 / 3), rel=1e-12)
    assert dbm_of_gate_amplitude(a) == pytest.approx(10 * math.log10(4 * 4 / 3 / 100 / 1e-3), rel=1e-12)
    assert dbm_of_gate_amplitude(a) == pytest.approx(17.27, abs=0.01)


def asymmetric(theta):
    def d2(wa, wb):
        s = wa + wb
        if abs(s) > TWO_PI * 1e9:
            return 0.0
        v = 25.0 * np.exp(1j * theta)
        return v if s >= 0 else np.conj(v)
    return Transconductor(coefficients_no_body(G1, G2, G3), R, 20e-12, 4e-3, d2)


@pytest.mark.parametrize("theta", [0.8, -0.8])
def test_worse_side_in_either_order(theta):
    """A D2 with a phase makes the two IM3 sides unequal; the figure is the lower, whichever it is."""
    tc = asymmetric(theta)
    w1, w2 = TWO_PI * 2.42e9, TWO_PI * 2.43e9
    worst, low, high = iip3_dbm(tc, w1, w2)
    assert abs(low - high) > 0.1
    assert worst == min(low, high)


def test_taylor2d_recovers_a_polynomial_with_body_term():
    rng = np.random.default_rng(7)
    coef = {(m, n): rng.normal() for m in range(4) for n in range(4) if m + n <= 3}
    g = np.arange(-6, 7) * 0.01
    x, y = np.meshgrid(g, g, indexing="ij")
    z = sum(c * x ** m * y ** n for (m, n), c in coef.items()) + 5 * x ** 4 * y - 3 * y ** 5
    fit = taylor2d(x, y, z, order=3, fit_order=5)
    for k, c in coef.items():
        assert fit[k] == pytest.approx(c, rel=1e-6, abs=1e-9)


def test_taylor2d_refuses_too_few_or_bad_samples():
    with pytest.raises(ModelError):
        taylor2d([0, 1], [0, 1], [0, 1])
    with pytest.raises(ModelError):
        taylor2d(np.zeros(100), np.zeros(100), np.full(100, np.nan))


# ---- D2 and the quad, read from synthetic records -----------------------------------------------------

def write_table(path, names, cols):
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        for row in zip(*cols):
            f.write(" ".join(f"{v:.12e}" for v in row) + "\n")


def synthetic_d2(tmp_path, d2, d2_2w=0.05 + 0.02j, amp=0.02):
    """A record of a known second-order system: D2(w2, -w1) = d2 at the positive difference f2 - f1,
    whose product has the phase phi2 - phi1 (X2 conj X1); the tones start at different phases (0.4 and
    -1.1 rad) so that the product read as X1 conj X2 is 2 (phi2 - phi1) = -3 rad off."""
    t = np.arange(0, 450e-9, 2e-12)
    w1, w2, wd = TWO_PI * F1, TWO_PI * (F1 + 10e6), TWO_PI * 10e6
    x1, x2 = amp * np.exp(1j * 0.4), amp * np.exp(-1j * 1.1)
    x = np.real(x1 * np.exp(1j * w1 * t) + x2 * np.exp(1j * w2 * t))
    y = 0.9 + np.real(d2 * x2 * np.conj(x1) * np.exp(1j * wd * t)
                      + d2_2w * x1 ** 2 / 2 * np.exp(2j * w1 * t))
    write_table(tmp_path / "d2_tran.txt", ["time", "vp", "vn", "vdg"], [t, x, -x, y])
    f = np.arange(1, 41) * 1e6
    shape = 1 / (1 + 1j * f / 20e6)
    write_table(tmp_path / "d2_ac.txt", ["frequency", "vr", "vi"], [f, shape.real, shape.imag])
    return tmp_path / "d2_tran.txt", tmp_path / "d2_ac.txt"


@pytest.mark.parametrize("phase", [math.radians(40), math.radians(-40)])
def test_d2_read_in_both_signs_of_phase(tmp_path, phase):
    """D2 read back to 0.2 % and 2 mrad: a conjugated phase reference reads it 3 rad off, a conjugated
    D2 80 degrees off, a factor of 2 or a swapped sign (180 degrees) far outside."""
    d2 = 30.0 * np.exp(1j * phase)
    tr, ac = synthetic_d2(tmp_path, d2)
    got, got_2w, f, shape, _ = read_d2(str(tr), str(ac))
    assert abs(got) == pytest.approx(30.0, rel=2e-3)
    assert np.angle(got) == pytest.approx(phase, abs=2e-3)
    assert got == pytest.approx(d2, rel=3e-3)
    assert got_2w == pytest.approx(0.05 + 0.02j, rel=5e-3)
    model = D2(got, got_2w, f, shape)
    w1, w2 = TWO_PI * F1, TWO_PI * (F1 + 20e6)
    # at 20 MHz the path's shape moves it by (1 + j 0.5) / (1 + j 1)
    expect = got * (1 + 0.5j) / (1 + 1j)
    assert model(w1, -w2) == pytest.approx(np.conj(expect), rel=1e-3)
    assert model(w2, -w1) == pytest.approx(expect, rel=1e-3)


def test_d2_under_the_floor_fails(tmp_path):
    tr, ac = synthetic_d2(tmp_path, 0.0)
    with pytest.raises(ModelError):
        read_d2(str(tr), str(ac))


def test_quad_floor_kernels_from_a_known_cubic(tmp_path):
    """A memoryless cubic of the current after an ideal mixer: the IF holds (2/pi) k1 i and the IM3
    (3/4)(2/pi) k3 i1^2 conj(i2) at 10 MHz: read back G = (2/pi) k1 and Q3 = (2/pi) k3."""
    t = np.arange(0, 300e-9, 2e-12)
    k1, k3 = 250.0, -4.0e7
    i1 = i2 = -1j * I_RF
    f1, f2 = F1 - F_LO, F1 + 10e6 - F_LO
    base = (2 / np.pi) * (k1 * (i1 * np.exp(2j * np.pi * f1 * t) + i2 * np.exp(2j * np.pi * f2 * t))
                          + 0.75 * k3 * (i1 ** 2 * np.conj(i2) * np.exp(2j * np.pi * (2 * f1 - f2) * t)
                                         + i2 ** 2 * np.conj(i1) * np.exp(2j * np.pi * (2 * f2 - f1) * t)))
    write_table(tmp_path / "quad_tran.txt", ["time", "vif"], [t, np.real(base)])
    q = read_quad(str(tmp_path / "quad_tran.txt"))
    assert q["g1"] == pytest.approx(2 / np.pi * k1, rel=1e-3)
    assert q["q3l"] == pytest.approx(2 / np.pi * k3, rel=1e-3)
    assert q["q3h"] == pytest.approx(2 / np.pi * k3, rel=1e-3)
    assert q["above"]


def test_phasor_refuses_a_window_of_broken_periods():
    t = np.linspace(0, 300e-9, 1000)
    with pytest.raises(ModelError):
        phasor(t, np.sin(t), 7e6, 300e-9)


# ---- missing or failed inputs ---------------------------------------------------------------------------

def test_missing_record_fails(tmp_path):
    with pytest.raises(ModelError):
        read_quad(str(tmp_path / "quad_tran.txt"))


def test_truncated_record_fails(tmp_path):
    t = np.arange(0, 100e-9, 2e-12)
    write_table(tmp_path / "quad_tran.txt", ["time", "vif"], [t, np.sin(t * 1e8)])
    with pytest.raises(ModelError):
        read_quad(str(tmp_path / "quad_tran.txt"))


def test_printed_figures_garbled_or_missing_fail(tmp_path):
    p = tmp_path / "headroom.log"
    p.write_text("vg_m1_v = 0.82\ns1_v = abc\n")
    with pytest.raises(ModelError):
        blocks.read_printed(str(p), ["vg_m1_v", "s1_v"])
    p.write_text("vg_m1_v = 0.82\n")
    with pytest.raises(ModelError):
        blocks.read_printed(str(p), ["vg_m1_v", "s1_v"])
    p.write_text("vg_m1_v = 0.82\ns1_v = 0.033\n")
    assert blocks.read_printed(str(p), ["vg_m1_v", "s1_v"]) == {"vg_m1_v": 0.82, "s1_v": 0.033}


def test_failed_block_simulation_fails(tmp_path, monkeypatch):
    """A deck that ngspice can't run is a ModelError, not a figure."""
    deck = tmp_path / "broken.sp"
    deck.write_text("broken\nr1 a 0 {undefined_param}\n.control\nop\nwrdata out.txt v(a)\n.endc\n.end\n")
    with pytest.raises(ModelError):
        blocks.ngspice(str(deck), str(tmp_path), "broken", ["out.txt"])


def test_block_simulation_without_its_output_fails(tmp_path):
    deck = tmp_path / "quiet.sp"
    deck.write_text("quiet\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")
    with pytest.raises(ModelError):
        blocks.ngspice(str(deck), str(tmp_path), "quiet", ["out.txt"])


def test_command_without_its_environment_fails(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    r = subprocess.run([sys.executable, "-m", "model"], cwd=root, env=env, capture_output=True, text=True)
    assert r.returncode == 1
    assert r.stdout == ""


GM_STAGE = """
.subckt gm_stage rfp rfn dp dn vdeg vb_rf vss
X3 s1 rfp dp vss sky130_fd_pr__nfet_01v8 ad=1.55 pd=10.62 as=0.825 ps=5.33 w=5 l=0.15
X5 dp rfp s1 vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=1.55 ps=10.62 w=5 l=0.15
X1 vss vdeg s1 vss sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X0 s2 vdeg vss vss sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X14 s1 vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X15 s1 vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
XM9 dp rfp s1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' mult=1 m=1
C1 s1 vss 10f
C2 dn s1 2.5f
C3 dn dp 1f
.ends gm_stage
"""


def test_netlist_reads_fingers_plates_and_wiring():
    g = netlist.gm_stage(GM_STAGE)
    assert g["m1"] == (5.0, 0.15, 4)
    assert g["deg"] == (4.0, 0.15, 1)
    assert g["cdeg"] == (30.0, 30.0, 2)
    assert g["c_wire_s1"] == pytest.approx(12.5e-15)


def test_netlist_without_gm_stage_fails():
    with pytest.raises(ModelError):
        netlist.gm_stage(".subckt quad a b\n.ends quad\n")


# ---- the drain loaded by the quad (design review H1) --------------------------------------------------

def test_taylor3d_recovers_a_polynomial_with_drain_terms():
    rng = np.random.default_rng(11)
    coef = {(l, m, n): rng.normal() for l in range(4) for m in range(4) for n in range(4) if l + m + n <= 3}
    g = np.arange(-4, 5) * 0.015
    d = np.arange(-4, 5) * 0.04
    x, y, w = np.meshgrid(g, g, d, indexing="ij")
    z = sum(c * x ** l * y ** m * w ** n for (l, m, n), c in coef.items()) + 4 * x ** 2 * w ** 2 - 2 * w ** 5
    fit = taylor3d(x, y, w, z, order=3, fit_order=5)
    for k, c in coef.items():
        assert fit[k] == pytest.approx(c, rel=1e-6, abs=1e-9)
    # the drain's coefficients are not swapped with the source's
    assert fit[(0, 0, 1)] == pytest.approx(coef[(0, 0, 1)], rel=1e-9)
    assert fit[(0, 1, 0)] == pytest.approx(coef[(0, 1, 0)], rel=1e-9)


def old_kernels(a, r, c, gm_deg, d2):
    """The drain-held model's kernels as they were written before the drain was loaded: A1, A2, H3."""
    def y(w):
        return 1 / r + 1j * w * c

    def a1(w):
        return a[(1, 0)] / (y(w) - a[(0, 1)])

    def a2(wa, wb):
        n2 = a[(2, 0)] + a[(1, 1)] * (a1(wa) + a1(wb)) / 2 + a[(0, 2)] * a1(wa) * a1(wb)
        return (n2 - gm_deg * d2(wa, wb)) / (y(wa + wb) - a[(0, 1)])

    def h3(w1, w2, w3):
        ws = (w1, w2, w3)
        b1 = [a1(w) for w in ws]
        others = [(1, 2), (0, 2), (0, 1)]
        b2 = [a2(ws[i], ws[j]) for i, j in others]
        n3 = (a[(3, 0)] + a[(2, 1)] * sum(b1) / 3
              + a[(1, 2)] * sum(b1[i] * b1[j] for i, j in others) / 3 + a[(0, 3)] * b1[0] * b1[1] * b1[2]
              + a[(1, 1)] * sum(b2) / 3 + 2 * a[(0, 2)] * sum(b1[k] * b2[k] for k in range(3)) / 3)
        wt = w1 + w2 + w3
        return n3 * y(wt) / (y(wt) - a[(0, 1)])
    return a1, a2, h3


def test_loaded_kernels_reduce_to_the_drain_held_ones():
    """Y_d infinite (held) and every a[l][m][n > 0] zero: the new kernels are the old ones, with a body
    term and a source capacitance; a very large finite Y_d reads the same to 1e-6."""
    rng = np.random.default_rng(3)
    a2d = {(m, n): rng.normal() * 0.05 for m in range(4) for n in range(4) if 0 < m + n <= 3}
    a2d[(1, 0)], a2d[(0, 1)] = 0.03, -0.036
    a3d = {(m, n, 0): v for (m, n), v in a2d.items()}
    for k in [(l, m, n) for l in range(4) for m in range(4) for n in range(1, 4) if l + m + n <= 3]:
        a3d[k] = 0.0
    d2 = asymmetric(0.5).d2
    w1, w2 = TWO_PI * 2.42e9, TWO_PI * 2.43e9
    o1, o2, o3 = old_kernels(a2d, R, 20e-12, 4e-3, d2)
    for tc in (Transconductor(a2d, R, 20e-12, 4e-3, d2), Transconductor(a3d, R, 20e-12, 4e-3, d2),
               Transconductor(a3d, R, 20e-12, 4e-3, d2, y_d=lambda w: 1e9 + 0j)):
        assert tc.a1(w1) == pytest.approx(o1(w1), rel=1e-6)
        assert tc.a2(w1, -w2) == pytest.approx(o2(w1, -w2), rel=1e-6)
        assert tc.a2(w1, w1) == pytest.approx(o2(w1, w1), rel=1e-6)
        assert tc.h3(w1, w1, -w2) == pytest.approx(o3(w1, w1, -w2), rel=1e-6)
        assert tc.h3(w2, w2, -w1) == pytest.approx(o3(w2, w2, -w1), rel=1e-6)


def test_finite_drain_load_by_hand():
    """i = g v_g + gd v_d + k v_g v_d into a drain load Y (i = -Y v_d), the source grounded (r tiny,
    no source terms): i = g v / (1 + (gd + k v) / Y), so with c = k / (Y + gd):
    H1 = g Y / (Y + gd), H2 = -H1 c, H3 = H1 c^2. For g = 20 mS, gd = 2 mS, k = 50 mS/V, Y = 20 mS
    (real): H1 = 18.1818 mS, H2 = -41.3223 mS/V, H3 = +93.9144 mS/V^2; with Y = 20 + j 10 mS the same
    formula, complex. A sign slip in the drain's KCL reads H1 = g Y / (Y - gd) = 22.2 mS."""
    g, gd, k = 0.02, 0.002, 0.05
    a = {key: 0.0 for key in [(l, m, n) for l in range(4) for m in range(4) for n in range(4)
                              if 0 < l + m + n <= 3]}
    a[(1, 0, 0)], a[(0, 0, 1)], a[(1, 0, 1)] = g, gd, k
    w = TWO_PI * 2.42e9
    tc = Transconductor(a, 1e-9, 0.0, 0.0, zero_d2, y_d=lambda w: 0.02 + 0j)
    assert tc.h1(w) == pytest.approx(0.0181818, rel=1e-5)
    assert tc.h2(w, w)[0] == pytest.approx(-0.0413223, rel=1e-5)
    assert tc.h3(w, w, -w) == pytest.approx(0.0939144, rel=1e-5)
    assert tc.u1(w)[2] == pytest.approx(-0.0181818 / 0.02, rel=1e-5)
    y = 0.02 + 0.01j
    tc = Transconductor(a, 1e-9, 0.0, 0.0, zero_d2, y_d=lambda w: y if w >= 0 else np.conj(y))
    h1 = g * y / (y + gd)
    c = k / (y + gd)
    assert tc.h1(w) == pytest.approx(h1, rel=1e-9)
    assert tc.h2(w, w)[0] == pytest.approx(-h1 * c, rel=1e-9)
    # at (w, w, w) every order sees the same Y (all sums positive), so the memoryless expansion holds
    assert tc.h3(w, w, w) == pytest.approx(h1 * c ** 2, rel=1e-9)


@pytest.mark.parametrize("theta", [0.8, -0.8])
def test_worse_side_in_either_order_with_a_loaded_drain(theta):
    base = asymmetric(theta)
    a = {k: 0.0 for k in [(l, m, n) for l in range(4) for m in range(4) for n in range(4)
                          if 0 < l + m + n <= 3]}
    for (m, n), v in coefficients_no_body(G1, G2, G3).items():
        a[(m, n, 0)] = v
    a[(0, 0, 1)], a[(1, 0, 1)], a[(2, 0, 1)] = 1e-3, 0.02, -0.05
    tc = Transconductor(a, R, 20e-12, 4e-3, base.d2, y_d=lambda w: 0.03 + 1j * w * 60e-15)
    w1, w2 = TWO_PI * 2.42e9, TWO_PI * 2.43e9
    worst, low, high = iip3_dbm(tc, w1, w2)
    assert abs(low - high) > 0.1
    assert worst == min(low, high)


# ---- the printed figures: the conventional intercept, the injected vector, the floor ------------------

class Stub:
    """Kernels set by hand: H1 on both tones, H3 of each side with and without injection."""

    def __init__(self, h1, off, on):
        self.h1, self.off, self.on = h1, off, on          # off/on: {"low": H3, "high": H3}

    def h1_out(self, w):
        return self.h1

    def h3_out(self, wa, wb, wc, injected=True):
        side = "low" if wa == W1 else "high"
        return (self.on if injected else self.off)[side]


W1, W2 = TWO_PI * 2.42e9, TWO_PI * 2.43e9


def test_conventional_intercept_by_hand():
    """H1 = 10 mS, H3(D2 = 0) = -10 mS/V^2 on the low side and -5 on the high: the conventional IIP3 is
    the low side's +17.27 dBm (the high reads +20.28); injection's H3 (-2 mS/V^2) does not enter it."""
    tc = Stub(0.01, {"low": -0.01, "high": -0.005}, {"low": -0.002, "high": -0.002})
    worst, low, high = iip3_dbm(tc, W1, W2, injected=False)
    assert low == pytest.approx(17.27, abs=0.01)
    assert high == pytest.approx(17.27 + 10 * math.log10(2), abs=0.01)
    assert worst == low
    # the other side the worse: the figure follows it
    tc = Stub(0.01, {"low": -0.005, "high": -0.01}, {"low": -0.002, "high": -0.002})
    assert iip3_dbm(tc, W1, W2, injected=False)[0] == pytest.approx(17.27, abs=0.01)


def test_injected_vector_by_hand():
    """Low side: H3(D2 = 0) = 2 at 150 deg, the injected part 1 at 150 + 180 + 40 deg: +40 deg, ratio 0.5.
    High side: H3(D2 = 0) = 1 at -170 deg, the injected part 1.5 at 10 - 25 deg: -25 deg, ratio 1.5.
    A sign slip (against H3 instead of its opposite) reads 180 deg off; a swapped side reads the other's
    figures."""
    def p(mag, deg):
        return mag * np.exp(1j * math.radians(deg))
    off = {"low": p(2, 150), "high": p(1, -170)}
    on = {"low": off["low"] + p(1, 370), "high": off["high"] + p(1.5, -15)}
    (ph_l, r_l), (ph_h, r_h) = injected_vector(Stub(0.01, off, on), W1, W2)
    assert ph_l == pytest.approx(40.0, abs=1e-9)
    assert r_l == pytest.approx(0.5, rel=1e-12)
    assert ph_h == pytest.approx(-25.0, abs=1e-9)
    assert r_h == pytest.approx(1.5, rel=1e-12)


def test_injected_vector_takes_the_floor_into_its_frame():
    """The floor adds to both H3s: the vector itself is unchanged, its frame is the opposite of the
    whole conventional H3. H1 = 10 mS, G = 100 ohm, Q3 = -j 1e4 V/A^3: the floor term is
    Q3 H1^3 / G = -j 1e-4 S/V^2; on H3(D2 = 0) = -1e-4 (real) the total is -1e-4 (1 + j), at 45 deg
    from the own H3; an injected part of +1e-4 (real, opposite the own H3) reads -45 deg, ratio 0.7071."""
    off = {"low": -1e-4 + 0j, "high": -1e-4 + 0j}
    on = {"low": 0j, "high": 0j}
    q3, g = -1j * 1e4, 100.0
    fl = floor_h3(q3, g, 0.01, 0.01)
    assert fl == pytest.approx(-1e-4j, rel=1e-12)
    (ph_l, r_l), (ph_h, r_h) = injected_vector(Stub(0.01, off, on), W1, W2, ((q3, g), (q3, g)))
    assert ph_l == pytest.approx(-45.0, abs=1e-9)
    assert r_l == pytest.approx(1 / math.sqrt(2), rel=1e-12)
    assert (ph_h, r_h) == pytest.approx((ph_l, r_l))
    # the floor alone as an intercept: |H3| = 1e-4 on H1 = 10 mS is 20 dB over the +17.27 dBm of 1e-2
    assert dbm_of_gate_amplitude(iip3_amplitude(0.01, fl)) == pytest.approx(37.27, abs=0.01)


def test_floor_under_the_record_fails_rather_than_falls_back():
    from model.mixer import floor_terms
    q = {"above": False, "im3_low_dbc": -95.0, "im3_high_dbc": -96.0, "floor_v": 1e-7,
         "q3l": 1.0, "q3h": 1.0, "g1": 1.0, "g2": 1.0}
    with pytest.raises(ModelError):
        floor_terms(q)
    q["above"] = True
    assert floor_terms(q) == ((1.0, 1.0), (1.0, 1.0))


def test_quad_without_im3_fails_the_floor(tmp_path):
    """A record with tones and no IM3: read, but marked under the floor, and the floor then fails."""
    from model.mixer import floor_terms
    t = np.arange(0, 300e-9, 2e-12)
    f1, f2 = F1 - F_LO, F1 + 10e6 - F_LO
    v = 0.1 * np.sin(2 * np.pi * f1 * t) + 0.1 * np.sin(2 * np.pi * f2 * t) + 1e-9 * np.sin(2 * np.pi * 5e6 * t)
    write_table(tmp_path / "quad_tran.txt", ["time", "vif"], [t, v])
    q = read_quad(str(tmp_path / "quad_tran.txt"))
    assert not q["above"]
    with pytest.raises(ModelError):
        floor_terms(q)


def synthetic_quad_y(tmp_path, y_of_f, iy=30e-6, drop=None):
    """dp and dn for the quad_y deck's tones drawn through a known admittance: V = -I / Y."""
    from model.mixer import Y_CM_HI, Y_CM_LO, Y_DM
    t = np.arange(0, 300e-9, 2e-12)
    vdp = np.full_like(t, 0.55)
    vdn = np.full_like(t, 0.55)
    x = -1j * iy
    for base, offs, sign in ((F_LO, Y_DM, -1), (0.0, Y_CM_LO, 1), (2 * F_LO, Y_CM_HI, 1)):
        for o in offs:
            f = base + o
            if drop is not None and abs(f - drop) < 1:
                continue
            v = np.real(-x / y_of_f(f) * np.exp(2j * np.pi * f * t))
            vdp = vdp + v
            vdn = vdn + sign * v
    write_table(tmp_path / "quad_y.txt", ["time", "vdp", "vdn"], [t, vdp, vdn])
    return str(tmp_path / "quad_y.txt")


def test_quad_admittance_read_back(tmp_path):
    """Y_q = 30 mS + j w 80 fF (antiphase), 25 mS at low frequencies, 20 mS + j w 120 fF at 2 f_LO:
    read at each tone and between them; conjugate at negative frequencies; the band by parity."""
    from model.mixer import read_quad_y

    def y(f):
        if f < 1e9:
            return 0.025 + 0j
        if f < 3.6e9:
            return 0.03 + 1j * TWO_PI * f * 80e-15
        return 0.02 + 1j * TWO_PI * f * 120e-15
    load = read_quad_y(synthetic_quad_y(tmp_path, y))
    for f in (2.42e9, 2.43e9, 2.41e9, 2.44e9, 4.85e9, 4.84e9, 10e6, 1e6):
        assert load.y_q(TWO_PI * f) == pytest.approx(y(f), rel=2e-3)
        assert load.y_q(-TWO_PI * f) == pytest.approx(np.conj(y(f)), rel=2e-3)
    # the drain's own capacitance adds to Y_d, not to Y_q
    ld = load.with_extra(100e-15)
    w = TWO_PI * 2.42e9
    assert ld.y_d(w) - ld.y_q(w) == pytest.approx(1j * w * 100e-15, rel=1e-12)
    with pytest.raises(ModelError):
        load.y_q(TWO_PI * 3.0e9)


def test_quad_admittance_with_a_missing_tone_fails(tmp_path):
    from model.mixer import read_quad_y
    path = synthetic_quad_y(tmp_path, lambda f: 0.03 + 0j, drop=F_LO + 20e6)
    with pytest.raises(ModelError):
        read_quad_y(path)


def test_second_order_drive_by_hand():
    """The quad deck's second-order currents at the tone level irf: X = -j irf / H1, so with H1 = 25 mS
    (real) and irf = 0.5 mA, X = -j 0.02 V; H2 = 0.1 S/V^2 at every pair (the drain's part Y_q / Y_d = 1):
    at f2 - f1, H2 X2 conj X1 = 0.1 * 4e-4 = 40 uA at 0 deg; at 2 f1 and 2 f2, H2 X^2 / 2 = 20 uA at
    180 deg; at f1 + f2, H2 X1 X2 = 40 uA at 180 deg. A factor of 2 or a conjugate slip moves these."""
    from model.mixer import second_order_drive

    class H2Stub:
        def h1_out(self, w):
            return 0.025

        def out(self, w):
            return 1.0

        def h2(self, wa, wb, injected=True):
            return (0.1 * (1.0 if injected else 0.5), None)

    d = second_order_drive(H2Stub(), True, irf=0.5e-3)
    assert d["i2d_a"] == pytest.approx(40e-6, rel=1e-12)
    assert d["i2d_p"] == pytest.approx(0.0, abs=1e-9)
    assert d["i2a_a"] == pytest.approx(20e-6, rel=1e-12)
    assert abs(d["i2a_p"]) == pytest.approx(180.0, abs=1e-9)
    assert d["i2b_a"] == pytest.approx(20e-6, rel=1e-12)
    assert d["i2s_a"] == pytest.approx(40e-6, rel=1e-12)
    assert abs(d["i2s_p"]) == pytest.approx(180.0, abs=1e-9)
    assert second_order_drive(H2Stub(), False, irf=0.5e-3)["i2d_a"] == pytest.approx(20e-6, rel=1e-12)
    assert set(second_order_drive(H2Stub(), None).values()) == {0.0}


def test_injected_vector_with_its_own_conventional_floor():
    """The quad's term differs between the injected and the conventional mixer: H3 = -1 (both, in units
    of 1e-4), floor +0.5 j injected, 0 conventional: the vector is +0.5 j against +1: +90 deg, 0.5."""
    off = {"low": -1e-4 + 0j, "high": -1e-4 + 0j}
    q_on, q_off, g = 0.5j * 1e4, 0.0, 100.0
    (ph_l, r_l), _ = injected_vector(Stub(0.01, off, off), W1, W2, ((q_on, g), (q_on, g)),
                                     ((q_off, g), (q_off, g)))
    assert ph_l == pytest.approx(90.0, abs=1e-9)
    assert r_l == pytest.approx(0.5, rel=1e-12)
