"""Tests of the knob study's own arithmetic (scripts/knob_study.py): the per-unit slope from two known
runs in both orders, angles differenced on the circle, and a missing or garbled model output that must
fail."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import knob_study as ks  # noqa: E402

RUN_A = {"inj_phase_low_deg": 5.0, "inj_ratio_low": 0.80, "floor_iip3_dbm": 7.0}
RUN_B = {"inj_phase_low_deg": 11.0, "inj_ratio_low": 0.95, "floor_iip3_dbm": 6.5}


def test_slope_per_unit_by_hand():
    """The knob moved 0.2 (mA): +6 deg, +0.15 of ratio, -0.5 dB: 30 deg, 0.75 and -2.5 dB a unit."""
    assert ks.slope(RUN_A, RUN_B, "inj_phase_low_deg", 2.0, 2.2) == pytest.approx(30.0, rel=1e-9)
    assert ks.slope(RUN_A, RUN_B, "inj_ratio_low", 2.0, 2.2) == pytest.approx(0.75, rel=1e-9)
    assert ks.slope(RUN_A, RUN_B, "floor_iip3_dbm", 2.0, 2.2) == pytest.approx(-2.5, rel=1e-9)


def test_slope_is_the_same_in_both_orders():
    for key in RUN_A:
        ab = ks.slope(RUN_A, RUN_B, key, 2.0, 2.2)
        ba = ks.slope(RUN_B, RUN_A, key, 2.2, 2.0)
        assert ab == pytest.approx(ba, rel=1e-12)
    # a negative step: the sign of the slope follows the knob, not the order of the runs
    assert ks.slope(RUN_A, RUN_B, "inj_ratio_low", 2.2, 2.0) == pytest.approx(-0.75, rel=1e-9)


def test_angle_difference_across_180_deg():
    """+170 to -170 deg is +20 deg, not -340; and back, -20."""
    a, b = {"inj_phase_high_deg": 170.0}, {"inj_phase_high_deg": -170.0}
    assert ks.slope(a, b, "inj_phase_high_deg", 0.0, 1.0) == pytest.approx(20.0, abs=1e-9)
    assert ks.slope(b, a, "inj_phase_high_deg", 0.0, 1.0) == pytest.approx(-20.0, abs=1e-9)
    assert ks.wrap_deg(180.0) == pytest.approx(180.0)
    assert ks.wrap_deg(-180.0) == pytest.approx(180.0)


def test_a_knob_that_did_not_move_fails():
    with pytest.raises(ks.StudyError):
        ks.slope(RUN_A, RUN_B, "inj_ratio_low", 1.0, 1.0)


def test_a_figure_missing_from_one_run_fails():
    with pytest.raises(ks.StudyError):
        ks.slope(RUN_A, {"inj_ratio_low": 1.0}, "floor_iip3_dbm", 0.0, 1.0)


MODEL_OUT = ("model: Volterra kernels (the reference's Section 2) from block simulations at this corner\n"
             "iip3_dbm = 14.0413\ninj_phase_low_deg = 5.6484\ninj_ratio_low = 0.8689\n")


def test_model_output_parsed():
    r = ks.parse_results(MODEL_OUT, need=("iip3_dbm", "inj_ratio_low"))
    assert r == {"iip3_dbm": 14.0413, "inj_phase_low_deg": 5.6484, "inj_ratio_low": 0.8689}


@pytest.mark.parametrize("text", [
    "",                                                    # nothing printed (the model failed)
    "model: ngspice exited 1\n",                           # only the reason
    MODEL_OUT.replace("0.8689", "nan"),                    # not a finite number
    MODEL_OUT.replace("5.6484", "5.6.484"),                # not a number
    MODEL_OUT + "Traceback (most recent call last):\n",    # a crash after the figures
    MODEL_OUT + "iip3_dbm = 1.0\n",                        # a figure printed twice
])
def test_garbled_model_output_fails(text):
    with pytest.raises(ks.StudyError):
        ks.parse_results(text, need=("iip3_dbm",))


def test_a_missing_figure_fails():
    with pytest.raises(ks.StudyError):
        ks.parse_results(MODEL_OUT, need=("floor_iip3_dbm",))


def test_a_missing_results_file_fails(tmp_path):
    with pytest.raises(ks.StudyError):
        ks.read_results(str(tmp_path / "results.txt"))


CELLS = """.subckt im2_injector x y vdd vss
X23 x vdd vss sky130_fd_pr__res_high_po_1p41 l=20.5
X2 y x sky130_fd_pr__cap_mim_m3_1 l=22.6 w=22.6
.ends im2_injector
"""


def test_an_edit_changes_exactly_its_devices():
    out = ks._rb1(CELLS)
    assert "l=22.55" in out and "l=22.6 w=22.6" in out


def test_an_edit_that_finds_nothing_fails():
    with pytest.raises(ks.StudyError):
        ks._r1(CELLS)
