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
                            iip3_amplitude, iip3_dbm, taylor2d)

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
    t = np.arange(0, 450e-9, 2e-12)
    w1, w2, wd = TWO_PI * F1, TWO_PI * (F1 + 10e6), TWO_PI * 10e6
    x1, x2 = amp * np.exp(1j * 0.4), amp * np.exp(-1j * 1.1)
    x = np.real(x1 * np.exp(1j * w1 * t) + x2 * np.exp(1j * w2 * t))
    y = 0.9 + np.real(d2 * x1 * np.conj(x2) * np.exp(1j * wd * t)
                      + d2_2w * x1 ** 2 / 2 * np.exp(2j * w1 * t))
    write_table(tmp_path / "d2_tran.txt", ["time", "vp", "vn", "vdg"], [t, x, -x, y])
    f = np.arange(1, 41) * 1e6
    shape = 1 / (1 + 1j * f / 20e6)
    write_table(tmp_path / "d2_ac.txt", ["frequency", "vr", "vi"], [f, shape.real, shape.imag])
    return tmp_path / "d2_tran.txt", tmp_path / "d2_ac.txt"


@pytest.mark.parametrize("phase", [math.radians(40), math.radians(-40)])
def test_d2_read_in_both_signs_of_phase(tmp_path, phase):
    d2 = 30.0 * np.exp(1j * phase)
    tr, ac = synthetic_d2(tmp_path, d2)
    got, got_2w, f, shape, _ = read_d2(str(tr), str(ac))
    assert abs(got) == pytest.approx(30.0, rel=2e-3)
    assert np.angle(got) == pytest.approx(phase, abs=2e-3)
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
