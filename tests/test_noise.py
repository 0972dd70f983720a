"""Tests of the noise-figure estimate (im2mix.noise) on synthetic frozen-LO noise runs.

Each case writes the files that benches/noise.sp writes (ngspice ASCII raw noise spectra with device
contributions, wrdata tables, conv_gain.txt) into a temporary folder, with densities chosen so that
the noise factor is known by hand.
"""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from im2mix import noise

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
F_RF = np.linspace(2.38e9, 2.42e9, 41)
F_IF = np.linspace(1e6, 20e6, 20)
SRC = ("rrfp", "rrfn")
RF_DEV = "m.xdut.xgm.xm1.msky130_fd_pr__nfet_01v8"
IF_DEV = "r.xdut.xload.xrl1.rbody"
T290 = 290.0 - 273.15


def write_raw(path, freqs, contrib):
    """An ngspice ASCII raw noise file: contrib maps a device to its density^2 (V^2/Hz) per point;
    each device also gets one part (.id or _thermal) equal to its total, as ngspice writes them."""
    names = ["frequency", "inoise_spectrum"]
    cols = [freqs, np.ones_like(freqs)]
    total = np.zeros_like(freqs)
    for dev, s2 in contrib.items():
        s2 = np.broadcast_to(np.asarray(s2, dtype=float), freqs.shape)
        sep = "_" if "." not in dev else "."
        prefix = "onoise_" if "." not in dev else "onoise."
        names += [prefix + dev, prefix + dev + sep + ("thermal" if sep == "_" else "id")]
        cols += [np.sqrt(s2), np.sqrt(s2)]
        total = total + s2
    names.append("onoise_spectrum")
    cols.append(np.sqrt(total))
    with open(path, "w") as f:
        f.write("Title: synthetic\nDate: today\nPlotname: Noise Spectral Density Curves\nFlags: real\n")
        f.write(f"No. Variables: {len(names)}\nNo. Points: {len(freqs)}\nVariables:\n")
        for i, n in enumerate(names):
            f.write(f"\t{i}\t{n}\t{'frequency' if i == 0 else 'voltage-density'}\n")
        f.write("Values:\n")
        for p in range(len(freqs)):
            f.write(f" {p}\t{cols[0][p]:.15e}\n")
            for c in cols[1:]:
                f.write(f"\t{c[p]:.15e}\n")
            f.write("\n")


def write_table(path, x, y):
    np.savetxt(path, np.column_stack([x, np.broadcast_to(y, x.shape)]))


def make_case(d, a=1e-18, b=3e-18, c=(32e-18, 32e-18), g=2.0, h=0.5, phases=None):
    """Source halves a each, RF device b, IF device c[state], flat |H| = h, gains g, flat Z."""
    with open(os.path.join(d, "conv_gain.txt"), "w") as f:
        f.write(f"g_usb {g}\ng_lsb {g}\n")
    for k in (0, 1):
        write_raw(os.path.join(d, f"nrf_{k}"), F_RF,
                  {SRC[0]: a, SRC[1]: a, RF_DEV: b, IF_DEV: 1e-30})
        write_table(os.path.join(d, f"hrf_{k}"), F_RF, h)
        write_raw(os.path.join(d, f"nif_{k}"), F_IF, {IF_DEV: c[k], RF_DEV: 5e-15, SRC[0]: 5e-15})
        write_table(os.path.join(d, f"zif_{k}"), F_IF, 100.0)
    for j in range(8):
        cj = phases[j] if phases is not None else c[0]
        write_raw(os.path.join(d, f"nif_{2 + j}"), F_IF, {IF_DEV: cj, RF_DEV: 5e-15})


def nf_by_hand(a, b, c, g, h, t_k):
    src = 2 * g * g * 2 * a / h ** 2 * 290.0 / t_k    # two halves, two sidebands, at 290 K
    rf = 2 * g * g * b / h ** 2                        # two sidebands
    return 10 * math.log10((src + rf + c) / src)


def test_known_noise_factor(tmp_path):
    make_case(tmp_path)
    res = noise.measure(str(tmp_path), T290)
    # F = (64 + 96 + 32) / 64 = 3, so 4.771 dB; without the lower sideband it would read 5.44 dB
    assert res["nf_dsb_db"] == pytest.approx(10 * math.log10(3.0), abs=1e-6)
    assert res["nf_dsb_db"] == pytest.approx(nf_by_hand(1e-18, 3e-18, 32e-18, 2.0, 0.5, 290.0), abs=1e-6)
    assert res["share_source_pct"] == pytest.approx(100 / 3, abs=1e-6)
    assert res["share_gm_stage_pct"] == pytest.approx(50.0, abs=1e-6)
    assert res["share_load_pct"] == pytest.approx(100 / 6, abs=1e-6)


def test_source_referred_to_290_k(tmp_path):
    make_case(tmp_path)
    res = noise.measure(str(tmp_path), 580.0 - 273.15)
    # the source's share halves at twice 290 K: F = (32 + 96 + 32) / 32 = 5
    assert res["nf_dsb_db"] == pytest.approx(10 * math.log10(5.0), abs=1e-6)


def test_gain_scales_if_side_only(tmp_path):
    # twice the conversion gain: the RF side and source grow 4x, the IF side does not
    make_case(tmp_path, g=4.0)
    res = noise.measure(str(tmp_path), T290)
    assert res["nf_dsb_db"] == pytest.approx(nf_by_hand(1e-18, 3e-18, 32e-18, 4.0, 0.5, 290.0), abs=1e-6)
    assert res["nf_dsb_db"] < 10 * math.log10(3.0) - 0.3


def test_states_averaged_in_either_order(tmp_path):
    make_case(tmp_path, c=(16e-18, 48e-18))
    one = noise.measure(str(tmp_path), T290)
    make_case(tmp_path, c=(48e-18, 16e-18))
    other = noise.measure(str(tmp_path), T290)
    assert one["nf_dsb_db"] == pytest.approx(10 * math.log10(3.0), abs=1e-6)
    assert other["nf_dsb_db"] == pytest.approx(one["nf_dsb_db"], abs=1e-9)


def test_phase_average(tmp_path):
    # IF side over the eight phases: mean 96e-18, so F = (64 + 96 + 96) / 64 = 4
    make_case(tmp_path, phases=[32e-18, 160e-18] * 4)
    res = noise.measure(str(tmp_path), T290)
    assert res["nf_phase_avg_db"] == pytest.approx(10 * math.log10(4.0), abs=1e-6)
    assert res["nf_dsb_db"] == pytest.approx(10 * math.log10(3.0), abs=1e-6)


def test_contributions_that_do_not_add_up_fail(tmp_path):
    make_case(tmp_path)
    path = tmp_path / "nrf_0"
    text = path.read_text().splitlines()
    # rename the RF device's total: its part then stands as a device of its own and counts twice
    names_at = text.index("Variables:") + 1
    row = next(i for i in range(names_at, names_at + 10) if text[i].split()[1] == "onoise." + RF_DEV)
    text[row] = text[row].replace("onoise." + RF_DEV, "onoise.other_device")
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(noise.NoiseError):
        noise.measure(str(tmp_path), T290)


def test_missing_file_fails(tmp_path):
    make_case(tmp_path)
    os.remove(tmp_path / "nif_5")
    with pytest.raises(noise.NoiseError):
        noise.measure(str(tmp_path), T290)


def test_truncated_raw_fails(tmp_path):
    make_case(tmp_path)
    path = tmp_path / "nrf_1"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(noise.NoiseError):
        noise.measure(str(tmp_path), T290)


def test_garbled_gain_fails(tmp_path):
    make_case(tmp_path)
    (tmp_path / "conv_gain.txt").write_text("g_usb two\ng_lsb 2\n")
    with pytest.raises(noise.NoiseError):
        noise.measure(str(tmp_path), T290)


def test_command_line_fails_without_temperature(tmp_path):
    make_case(tmp_path)
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_TEMP"}
    run = subprocess.run([sys.executable, "-m", "im2mix.noise", str(tmp_path)], cwd=ROOT, env=env,
                         capture_output=True, text=True)
    assert run.returncode == 1 and run.stdout == ""
    run = subprocess.run([sys.executable, "-m", "im2mix.noise", str(tmp_path), "--temp", str(T290)],
                         cwd=ROOT, env=env, capture_output=True, text=True)
    assert run.returncode == 0
    assert "nf_dsb_db = 4.7712" in run.stdout
