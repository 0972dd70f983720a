"""Tests of the two-tone IIP3 extraction (im2mix.iip3), on synthetic records written at test time.

Each record imitates an ngspice wrdata file of the two-tone bench: a header `time vif vgate`,
time points with jittered (non-uniform) steps, vgate carrying the two RF tones and vif the IF
products already mixed to the IF grid, plus LO feedthrough and a seeded numerical floor. The
n record has the RF drive inverted: odd-order terms change sign, even-order terms do not.
Records go to tests/cases/iip3/<test>/, which each test empties first.
"""

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from im2mix import iip3  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "iip3")
T_STOP = 210e-9           # records a little longer than the 200 ns window
SIGMA = 3e-6              # V rms: the seeded floor added to vif at each time point (about -150 dBV a bin)
LO_FEEDTHROUGH = 5e-3     # V at 2.4 and 4.8 GHz in vif, the same in p and n (even in the RF)


def dbm(vd):
    return 10 * math.log10(vd ** 2 / (2 * 50) / 1e-3)


def case_dir(name):
    path = os.path.join(CASES, name)
    shutil.rmtree(path, ignore_errors=True)
    os.makedirs(path)
    return path


def jittered_time(t_stop, seed):
    """Time points from 0 to t_stop with steps drawn between 1 and 3 ps."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(1e-12, 3e-12, int(t_stop / 2e-12))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t * (t_stop / t[-1])


def tone(t, amp, f, phase=0.0):
    return amp * np.cos(2 * np.pi * f * t + phase)


def write_record(path, t, vif, vgate):
    """An ngspice wrdata file as wr_singlescale and wr_vecnames write it."""
    with open(path, "w") as f:
        f.write(" time            vif             vgate          \n")
        np.savetxt(f, np.column_stack((t, vif, vgate)), fmt=" %.8e")


def level(vd1, vd2, fund_low, fund_high, im3_low, im3_high, even_10=0.0, even_40=0.0,
          gate_even=0.0):
    """Amplitudes (V) of one drive level: gate tones, IF tones, IM3 and even-order terms."""
    return dict(vd1=vd1, vd2=vd2, fund_low=fund_low, fund_high=fund_high, im3_low=im3_low,
                im3_high=im3_high, even_10=even_10, even_40=even_40, gate_even=gate_even)


def cubic_level(vd, a1, a3, gain=2 / math.pi):
    """y = a1 x + a3 x^3 driven by two tones of amplitude vd, mixed to the IF with gain."""
    fund = gain * (a1 * vd + 9 / 4 * a3 * vd ** 3)
    im3 = gain * 3 / 4 * a3 * vd ** 3
    return level(vd, vd, fund, fund, im3, im3)


def write_level(directory, tag, lv, seed=1, t_stop_p=T_STOP, t_stop_n=T_STOP, prefix="twotone"):
    """The p and n records of one level; signed amplitudes keep the sign of the cubic."""
    for side, sign, t_stop in (("p", 1, t_stop_p), ("n", -1, t_stop_n)):
        t = jittered_time(t_stop, seed * 10 + (side == "n"))
        rng = np.random.default_rng(seed * 10 + 5 + (side == "n"))
        gp1, gp2 = lv.get("gate_phase1", 0.3), lv.get("gate_phase2", -1.1)
        vgate = (sign * (tone(t, lv["vd1"], 2.420e9, gp1) + tone(t, lv["vd2"], 2.430e9, gp2))
                 + tone(t, lv["gate_even"], 2.420e9, 1.2) + tone(t, lv["gate_even"], 2.430e9, 2.0))
        odd = (tone(t, lv["fund_low"], 20e6, 0.7) + tone(t, lv["fund_high"], 30e6, 1.9)
               + tone(t, lv["im3_low"], 10e6, lv.get("im3_phase_low", 2 * 0.7 - 1.9))
               + tone(t, lv["im3_high"], 40e6, lv.get("im3_phase_high", 2 * 1.9 - 0.7)))
        even = (tone(t, lv["even_10"], 10e6, 0.4) + tone(t, lv["even_40"], 40e6, -2.2)
                + tone(t, LO_FEEDTHROUGH, 2.4e9, 0.5) + tone(t, LO_FEEDTHROUGH, 4.8e9, 1.0))
        vif = sign * odd + even + rng.normal(0, SIGMA, t.size)
        write_record(os.path.join(directory, f"{prefix}_{tag}_{side}.txt"), t, vif, vgate)


def run(directory, env=None, args=None):
    """Run the module as the bench does; return exit status, figures and stderr."""
    result = subprocess.run([sys.executable, "-m", "im2mix.iip3"] + ([directory] if args is None
                            else args), cwd=ROOT, capture_output=True, text=True, env=env)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def expect_failure(directory, *words):
    rc, figures, err = run(directory)
    assert rc != 0
    assert "iip3_dbm" not in figures
    assert "iip3: error:" in err
    for word in words:
        assert word in err, err
    return err


# A cubic with a known intercept: A_IP3^2 = 4/3 |a1/a3| = 1 V^2, so IIP3 = +10 dBm in 50 ohm.
A1, A3 = 1.0, -4 / 3
IIP3_TRUE = dbm(math.sqrt(4 / 3 * abs(A1 / A3)))
VD = math.sqrt(2 * 50 * 1e-3 * 10 ** (-20 / 10))    # -20 dBm per tone: IM3 at -60 dBc


def test_cubic_known_intercept():
    d = case_dir("cubic")
    write_level(d, "m20", cubic_level(VD, A1, A3))
    rc, f, err = run(d)
    assert rc == 0, err
    assert IIP3_TRUE == pytest.approx(10.0, abs=1e-9)
    # the formula reads the compressed fundamental: 9/4 a3 Vd^2 = -0.3 %, 0.013 dB of IIP3
    assert f["iip3_dbm"] == pytest.approx(IIP3_TRUE, abs=0.05)
    assert f["iip3_low_dbm"] == pytest.approx(IIP3_TRUE, abs=0.05)
    assert f["iip3_high_dbm"] == pytest.approx(IIP3_TRUE, abs=0.05)
    assert f["pin_dbm"] == pytest.approx(-20.0, abs=0.01)
    assert f["im3_low_dbc"] == pytest.approx(-60.0, abs=0.05)
    assert f["im3_high_dbc"] == pytest.approx(-60.0, abs=0.05)
    assert f["fund_dbv"] == pytest.approx(20 * math.log10(2 / math.pi * VD), abs=0.05)
    assert f["floor_dbc"] < -80
    assert f["im2_leak_10_dbc"] < -80 and f["im2_leak_40_dbc"] < -80
    assert set(f) == {"iip3_dbm", "iip3_low_dbm", "iip3_high_dbm", "pin_dbm", "fund_dbv",
                      "im3_low_dbc", "im3_high_dbc", "im2_leak_10_dbc", "im2_leak_40_dbc",
                      "floor_dbc"}


def test_expansive_cubic_reads_the_same_intercept():
    d = case_dir("cubic_expansive")
    write_level(d, "m20", cubic_level(VD, A1, -A3))
    rc, f, err = run(d)
    assert rc == 0, err
    assert f["iip3_dbm"] == pytest.approx(IIP3_TRUE, abs=0.05)


SIDES = dict(vd1=0.03, vd2=0.02, fund_low=0.020, fund_high=0.025, im3_low=2e-5, im3_high=5e-5)
SWAPPED = dict(vd1=0.02, vd2=0.03, fund_low=0.025, fund_high=0.020, im3_low=5e-5, im3_high=2e-5)


@pytest.mark.parametrize("amps", [SIDES, SWAPPED], ids=["upper_worse", "lower_worse"])
def test_unequal_sides_pick_the_worse(amps):
    d = case_dir("sides_" + ("upper_worse" if amps is SIDES else "lower_worse"))
    write_level(d, "m20", level(**amps))
    rc, f, err = run(d)
    assert rc == 0, err
    low = dbm(amps["vd1"]) + 10 * math.log10(amps["fund_low"] / amps["im3_low"])
    high = dbm(amps["vd2"]) + 10 * math.log10(amps["fund_high"] / amps["im3_high"])
    assert abs(low - high) > 5
    assert f["iip3_low_dbm"] == pytest.approx(low, abs=0.05)
    assert f["iip3_high_dbm"] == pytest.approx(high, abs=0.05)
    assert f["iip3_dbm"] == pytest.approx(min(low, high), abs=0.05)
    assert f["im3_low_dbc"] == pytest.approx(
        20 * math.log10(amps["im3_low"] / amps["fund_low"]), abs=0.05)
    assert f["im3_high_dbc"] == pytest.approx(
        20 * math.log10(amps["im3_high"] / amps["fund_high"]), abs=0.05)
    assert f["pin_dbm"] == pytest.approx((dbm(amps["vd1"]) + dbm(amps["vd2"])) / 2, abs=0.01)


def test_even_orders_do_not_move_the_intercept():
    d_plain, d_even = case_dir("even_absent"), case_dir("even_present")
    lv = cubic_level(VD, A1, A3)
    write_level(d_plain, "m20", lv)
    # even-order terms 30 and 25 dB under the tones, far above IM3 (-60 dBc), same sign in p and n;
    # on the gate too, 26 dB under each tone (0.4 dB of input power if the odd part were not taken)
    write_level(d_even, "m20", dict(lv, even_10=lv["fund_low"] * 10 ** (-30 / 20),
                                    even_40=lv["fund_high"] * 10 ** (-25 / 20),
                                    gate_even=VD * 0.05))
    rc, plain, err = run(d_plain)
    assert rc == 0, err
    rc, even, err = run(d_even)
    assert rc == 0, err
    for name in ("iip3_dbm", "iip3_low_dbm", "iip3_high_dbm", "pin_dbm", "im3_low_dbc",
                 "im3_high_dbc"):
        assert even[name] == pytest.approx(plain[name], abs=0.01)
    assert even["im2_leak_10_dbc"] == pytest.approx(-30, abs=0.05)
    assert even["im2_leak_40_dbc"] == pytest.approx(-25, abs=0.05)


def floor_amplitude():
    """The floor of the seeded records, read by the module's own level measurement."""
    d = case_dir("floor_probe")
    write_level(d, "m20", cubic_level(VD, A1, A3))
    m = iip3.measure_level(os.path.join(d, "twotone_m20_p.txt"),
                           os.path.join(d, "twotone_m20_n.txt"))
    return m["floor"]


@pytest.mark.parametrize("side", ["im3_low", "im3_high"])
def test_im3_near_the_floor_fails(side):
    floor = floor_amplitude()
    lv = cubic_level(VD, A1, A3)
    d = case_dir(f"floor_5db_{side}")
    write_level(d, "m20", dict(lv, **{side: floor * 10 ** (5 / 20)}))
    expect_failure(d, side, "floor")
    d = case_dir(f"floor_15db_{side}")
    write_level(d, "m20", dict(lv, **{side: floor * 10 ** (15 / 20)}))
    rc, f, err = run(d)
    assert rc == 0, err


def test_no_im3_fails():
    d = case_dir("no_im3")
    write_level(d, "m20", cubic_level(VD, A1, 0.0))
    expect_failure(d, "floor")


def test_slope_of_a_cubic_is_three():
    high, low = cubic_level(VD * math.sqrt(10), A1, A3), cubic_level(VD, A1, A3)  # -10, -20 dBm
    # the higher level's intercept from the method's formula: its fundamental is compressed 3 %
    iip3_high_level = dbm(high["vd1"]) + 10 * math.log10(abs(high["fund_low"] / high["im3_low"]))
    assert iip3_high_level < IIP3_TRUE - 0.1
    for name, tags in (("slope_ab", ("a", "b")), ("slope_ba", ("b", "a"))):
        d = case_dir(name)
        # the first tag is the higher level in one case, the lower in the other
        write_level(d, tags[0], high, seed=1)
        write_level(d, tags[1], low, seed=2)
        rc, f, err = run(d)
        assert rc == 0, err
        assert f["im3_slope_low"] == pytest.approx(3.0, abs=0.01)
        assert f["im3_slope_high"] == pytest.approx(3.0, abs=0.01)
        assert f["pin_dbm"] == pytest.approx(-10.0, abs=0.01)      # the higher level's figures
        assert f["iip3_dbm"] == pytest.approx(iip3_high_level, abs=0.03)


def test_one_level_prints_no_slope():
    d = case_dir("one_level")
    write_level(d, "m20", cubic_level(VD, A1, A3))
    rc, f, err = run(d)
    assert rc == 0, err
    assert "im3_slope_low" not in f and "im3_slope_high" not in f


def test_levels_too_close_fail():
    d = case_dir("levels_close")
    write_level(d, "a", cubic_level(VD, A1, A3), seed=1)
    write_level(d, "b", cubic_level(VD * 10 ** (-1 / 20), A1, A3), seed=2)
    expect_failure(d, "apart")


def test_three_levels_fail():
    d = case_dir("three_levels")
    for seed, tag in enumerate(("a", "b", "c"), start=1):
        write_level(d, tag, cubic_level(VD / 10 ** (seed / 2), A1, A3), seed=seed)
    expect_failure(d, "levels")


def test_truncated_record_fails():
    d = case_dir("truncated")
    write_level(d, "m20", cubic_level(VD, A1, A3), t_stop_p=150e-9, t_stop_n=150e-9)
    expect_failure(d, "shorter than the 200 ns window")


def test_pair_with_different_spans_fails():
    d = case_dir("spans")
    write_level(d, "m20", cubic_level(VD, A1, A3), t_stop_n=T_STOP + 10e-9)
    expect_failure(d, "share its time span")


def test_n_record_not_inverted_fails():
    d = case_dir("not_inverted")
    write_level(d, "m20", cubic_level(VD, A1, A3))
    shutil.copy(os.path.join(d, "twotone_m20_p.txt"), os.path.join(d, "twotone_m20_n.txt"))
    expect_failure(d, "not the p record's inverted")


def test_missing_n_file_fails():
    d = case_dir("missing_n")
    write_level(d, "m20", cubic_level(VD, A1, A3))
    os.remove(os.path.join(d, "twotone_m20_n.txt"))
    expect_failure(d, "missing file twotone_m20_n.txt")


def test_no_records_fail():
    expect_failure(case_dir("empty"), "no twotone_TAG_p.txt")


def test_missing_directory_fails():
    expect_failure(os.path.join(CASES, "does_not_exist"), "cannot list")


def test_unreadable_file_fails():
    d = case_dir("unreadable")
    write_level(d, "m20", cubic_level(VD, A1, A3))
    os.remove(os.path.join(d, "twotone_m20_p.txt"))
    os.mkdir(os.path.join(d, "twotone_m20_p.txt"))      # a directory where the file should be
    expect_failure(d, "cannot read")


def garble(path, edit):
    with open(path) as f:
        lines = f.read().splitlines()
    with open(path, "w") as f:
        f.write("\n".join(edit(lines)) + "\n")


def replace_line(i, text):
    return lambda lines: lines[:i] + [text] + lines[i + 1:]


GARBLES = {
    "non_numeric": (replace_line(500, " 1.00000000e-09  abc  0.0"), "garbled"),
    "missing_column": (replace_line(500, " 1.00000000e-09  1.0e-03"), "garbled"),
    "wrong_header": (replace_line(0, " time vif"), "header"),
    "renamed_column": (replace_line(0, " time v(ifp) vgate"), "header"),
    "no_header": (lambda lines: lines[1:], "header"),
    "swapped_time": (lambda lines: lines[:500] + [lines[501], lines[500]] + lines[502:],
                     "not strictly increasing"),
    "nan": (replace_line(500, " 1.00000000e-09  nan  0.0"), "non-finite"),
    "header_only": (lambda lines: lines[:1], "rows"),
    "binary": (None, "garbled"),          # bytes that are not text, written below
}


@pytest.mark.parametrize("kind", sorted(GARBLES))
def test_garbled_record_fails(kind):
    d = case_dir(f"garbled_{kind}")
    write_level(d, "m20", cubic_level(VD, A1, A3))
    edit, word = GARBLES[kind]
    path = os.path.join(d, "twotone_m20_n.txt")
    if kind == "binary":
        with open(path, "rb") as f:
            data = f.read()
        with open(path, "wb") as f:
            f.write(data[:300] + b"\xff\xfe\x00" + data[300:])
    else:
        garble(path, edit)
    err = expect_failure(d, word)
    assert "twotone_m20_n.txt" in err


def test_dir_from_signoff_dir():
    d = case_dir("from_env")
    write_level(d, "m20", cubic_level(VD, A1, A3))
    rc, f, err = run(None, env=dict(os.environ, SIGNOFF_DIR=d), args=[])
    assert rc == 0, err
    assert f["iip3_dbm"] == pytest.approx(IIP3_TRUE, abs=0.05)
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    rc, f, err = run(None, env=env, args=[])
    assert rc != 0 and "SIGNOFF_DIR" in err and not f


# The conventional copy (conv_TAG_[pn].txt) in the same run: its IIP3 and the gain of injection.
A3_CONV = 4 * A3          # 4 times the cubic term: the intercept 6.02 dB lower, +3.98 dBm


def read_intercept(lv):
    """The intercept that the formula reads from a level's amplitudes (compressed fundamental)."""
    return dbm(lv["vd1"]) + 10 * math.log10(abs(lv["fund_low"] / lv["im3_low"]))


def test_injection_gain_known():
    d = case_dir("injection_gain")
    write_level(d, "m20", cubic_level(VD, A1, A3))
    write_level(d, "m20", cubic_level(VD, A1, A3_CONV), seed=2, prefix="conv")
    rc, f, err = run(d)
    assert rc == 0, err
    assert f["iip3_dbm"] == pytest.approx(IIP3_TRUE, abs=0.05)
    # the conventional copy's stronger cubic compresses its fundamental by 2.4 %: 0.05 dB lower
    conv_read = read_intercept(cubic_level(VD, A1, A3_CONV))
    gain_read = read_intercept(cubic_level(VD, A1, A3)) - conv_read
    assert conv_read == pytest.approx(IIP3_TRUE - 10 * math.log10(4), abs=0.1)
    assert f["iip3_conv_dbm"] == pytest.approx(conv_read, abs=0.02)
    assert f["injection_gain_db"] == pytest.approx(gain_read, abs=0.02)


def test_injection_gain_negative_when_injection_hurts():
    # the same two records with the roles exchanged: the gain changes sign
    d = case_dir("injection_gain_negative")
    write_level(d, "m20", cubic_level(VD, A1, A3_CONV))
    write_level(d, "m20", cubic_level(VD, A1, A3), seed=2, prefix="conv")
    rc, f, err = run(d)
    assert rc == 0, err
    gain_read = read_intercept(cubic_level(VD, A1, A3_CONV)) - read_intercept(cubic_level(VD, A1, A3))
    assert gain_read < -5.9
    assert f["injection_gain_db"] == pytest.approx(gain_read, abs=0.02)


def test_conventional_copy_missing_its_pair_fails():
    d = case_dir("conv_half")
    write_level(d, "m20", cubic_level(VD, A1, A3))
    write_level(d, "m20", cubic_level(VD, A1, A3_CONV), seed=2, prefix="conv")
    os.remove(os.path.join(d, "conv_m20_n.txt"))
    expect_failure(d, "conv_m20_n.txt")


def test_conventional_copy_at_another_drive_fails():
    d = case_dir("conv_other_drive")
    write_level(d, "m20", cubic_level(VD, A1, A3))
    write_level(d, "m20", cubic_level(VD * 2, A1, A3_CONV), seed=2, prefix="conv")
    expect_failure(d, "not comparable")


# ---- the injected vector (the IP's IM3 phasor less the conventional copy's, per side) ----------------

def vector_level(vd1, vd2, k3_low, k3_high, gate_phase1, gate_phase2, fund=0.2):
    """A level whose IM3 phasors are K X1^2 conj(X2) (low) and K X2^2 conj(X1) (high): K the mixer's
    complex third-order transfer at that side, X = vd exp(j phase) the gate tones."""
    x1 = vd1 * np.exp(1j * gate_phase1)
    x2 = vd2 * np.exp(1j * gate_phase2)
    im3_l = k3_low * x1 ** 2 * np.conj(x2)
    im3_h = k3_high * x2 ** 2 * np.conj(x1)
    lv = level(vd1, vd2, fund, fund, abs(im3_l), abs(im3_h))
    lv.update(gate_phase1=gate_phase1, gate_phase2=gate_phase2,
              im3_phase_low=float(np.angle(im3_l)), im3_phase_high=float(np.angle(im3_h)))
    return lv


# V/V^3, the conventional copy's K on each side: IM3 about -60 dBc at -20 dBm a tone
K_CONV_LOW = 6.0 * np.exp(1j * math.radians(148))
K_CONV_HIGH = 7.5 * np.exp(1j * math.radians(-120))


def injected(k_conv, ratio, angle_deg):
    """The IP's K: the conventional one plus a vector of ratio |K_conv| at angle_deg from -K_conv."""
    return k_conv + ratio * (-k_conv) * np.exp(1j * math.radians(angle_deg))


def write_pair(d, ratio_low, angle_low, ratio_high, angle_high):
    # the IP and its conventional copy see different gate phases and levels (0.5 dB apart): the
    # vector must be referred to each mixer's own gate tones, to the cube of their amplitudes
    ip = vector_level(VD, VD * 0.97, injected(K_CONV_LOW, ratio_low, angle_low),
                      injected(K_CONV_HIGH, ratio_high, angle_high), 0.3, -1.1)
    conv = vector_level(VD * 10 ** (0.5 / 20), VD * 0.95, K_CONV_LOW, K_CONV_HIGH, 1.4, 0.2)
    write_level(d, "m20", ip)
    write_level(d, "m20", conv, seed=2, prefix="conv")


def test_injected_vector_known():
    # a different vector on each side, so that a swapped side shows
    d = case_dir("injected_vector")
    write_pair(d, 0.8, 40.0, 1.3, -25.0)
    rc, f, err = run(d)
    assert rc == 0, err
    assert f["inj_phase_low_deg"] == pytest.approx(40.0, abs=0.5)
    assert f["inj_ratio_low"] == pytest.approx(0.8, rel=0.01)
    assert f["inj_phase_high_deg"] == pytest.approx(-25.0, abs=0.5)
    assert f["inj_ratio_high"] == pytest.approx(1.3, rel=0.01)


def test_injected_vector_cancelling_reads_zero():
    # a vector equal and opposite to the conventional IM3: angle 0, ratio 1 on both sides
    d = case_dir("injected_vector_cancel")
    write_pair(d, 0.9, 0.0, 0.9, 0.0)
    rc, f, err = run(d)
    assert rc == 0, err
    for side in ("low", "high"):
        assert f[f"inj_phase_{side}_deg"] == pytest.approx(0.0, abs=0.5)
        assert f[f"inj_ratio_{side}"] == pytest.approx(0.9, rel=0.01)


def test_injected_vector_adding_reads_180():
    # a vector in phase with the conventional IM3 adds to it: 180 deg (a sign slip would read 0)
    d = case_dir("injected_vector_adds")
    write_pair(d, 0.5, 180.0, 0.5, 180.0)
    rc, f, err = run(d)
    assert rc == 0, err
    for side in ("low", "high"):
        assert abs(f[f"inj_phase_{side}_deg"]) == pytest.approx(180.0, abs=0.5)
        assert f[f"inj_ratio_{side}"] == pytest.approx(0.5, rel=0.01)
    assert f["injection_gain_db"] < 0


def test_no_conventional_copy_prints_no_vector():
    d = case_dir("injected_vector_none")
    write_level(d, "m20", cubic_level(VD, A1, A3))
    rc, f, err = run(d)
    assert rc == 0, err
    assert not any(k.startswith("inj_") for k in f)
