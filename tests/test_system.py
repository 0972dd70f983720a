"""Tests of the system bench's runner (im2mix.system): reading the decks' figures, the worse of the
wake and the re-enable, where the re-enable runs, and the decks it writes. No simulation runs here: the
logs are typed in, and the decks are written to tests/cases/system/<test>/, which each test empties first.
"""

import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from im2mix import system  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "system")

# a wake log as ngspice writes it: measure lines (more spaces, an "at="), then the deck's echoes
WAKE_LOG = """pre_hi              =  1.620000e+00 at=  1.200000e-07
bias_ok_ns = 25.9
ok_to_edge_ns = 3.1
preset_released = 1
pre_fall_ns = 141.9
ready_rise_ns = 204.4
cg_db = 11.18
tone_error_db = 0.088
cm_error_mv = 5.2
power_mw = 6.25
ref_cm_drift_mv = 0.037
ref_tone_drift_db = 0.0006
"""


def wake(**over):
    f = system.parse_figures(WAKE_LOG, system.WAKE_FIGURES, "wake")
    f.update(over)
    return f


def reenable(cm, tone, released=1.0, awake=1.0):
    return {"reenable_awake": awake, "reenable_preset_released": released,
            "reenable_cm_error_mv": cm, "reenable_tone_error_db": tone, "reenable32_cm_error_mv": cm}


def case_dir(name):
    path = os.path.join(CASES, name)
    shutil.rmtree(path, ignore_errors=True)
    os.makedirs(path)
    return path


def test_parse_reads_echoes_not_measures():
    f = system.parse_figures(WAKE_LOG, system.WAKE_FIGURES, "wake")
    assert f["cm_error_mv"] == 5.2 and f["bias_ok_ns"] == 25.9
    assert "pre_hi" not in f


@pytest.mark.parametrize("text, says", [
    (WAKE_LOG.replace("cm_error_mv = 5.2\n", ""), "no cm_error_mv"),
    (WAKE_LOG.replace("cm_error_mv = 5.2", "cm_error_mv = 5.2x"), "not a number"),
    (WAKE_LOG.replace("cm_error_mv = 5.2", "cm_error_mv = nan"), "not finite"),
    (WAKE_LOG + "cm_error_mv = 1.0\n", "printed twice"),
    ("", "no bias_ok_ns"),
])
def test_parse_fails_on_a_missing_or_garbled_figure(text, says):
    with pytest.raises(system.BenchError, match=says):
        system.parse_figures(text, system.WAKE_FIGURES, "wake")


@pytest.mark.parametrize("w_cm, r_cm", [(5.2, 31.6), (31.6, 5.2)])
def test_common_mode_is_the_worse_of_the_two_in_both_orders(w_cm, r_cm):
    out = system.combine(wake(cm_error_mv=w_cm), reenable(r_cm, 0.1))
    assert out["cm_error_mv"] == 31.6
    assert out["wake_cm_error_mv"] == w_cm and out["reenable_cm_error_mv"] == r_cm


@pytest.mark.parametrize("w_tone, r_tone", [(0.088, 0.45), (0.45, 0.088)])
def test_tone_is_the_worse_of_the_two_in_both_orders(w_tone, r_tone):
    out = system.combine(wake(tone_error_db=w_tone), reenable(1.0, r_tone))
    assert out["tone_error_db"] == 0.45


@pytest.mark.parametrize("w_rel, r_rel", [(1.0, 0.0), (0.0, 1.0)])
def test_preset_released_needs_both(w_rel, r_rel):
    out = system.combine(wake(preset_released=w_rel), reenable(1.0, 0.1, released=r_rel))
    assert out["preset_released"] == 0 and out["wake_preset_released"] == w_rel


def test_without_the_reenable_the_wake_alone():
    out = system.combine(wake(), None)
    assert out["cm_error_mv"] == 5.2 and out["tone_error_db"] == 0.088 and out["reenable_ran"] == 0
    assert not any(k.startswith("reenable_") and k != "reenable_ran" for k in out)


def test_a_reenable_not_awake_before_en_fell_fails():
    with pytest.raises(system.BenchError, match="not awake"):
        system.combine(wake(), reenable(1.0, 0.1, awake=0.0))


@pytest.mark.parametrize("env, wanted", [
    ({"SIGNOFF_CORNER": "slow_cold"}, True),
    ({"SIGNOFF_CORNER": "slow_hot"}, False),
    ({"SIGNOFF_CORNER": "tt"}, False),
    ({"SIGNOFF_CORNER": "fast_hot"}, False),
    ({"SIGNOFF_CORNER": "slow_cold", "SIGNOFF_REENABLE": "0"}, False),
    ({"SIGNOFF_CORNER": "tt", "SIGNOFF_REENABLE": "1"}, True),
])
def test_where_the_reenable_runs(env, wanted):
    assert system.reenable_wanted(env) is wanted


@pytest.mark.parametrize("env", [{}, {"SIGNOFF_CORNER": "tt", "SIGNOFF_REENABLE": "yes"}])
def test_reenable_choice_fails_without_a_corner_or_on_a_garbled_parameter(env):
    with pytest.raises(system.BenchError):
        system.reenable_wanted(env)


def test_the_deck_written_takes_the_runs_parameters_last():
    d = case_dir("deck")
    src = os.path.join(d, "src.sp")
    with open(src, "w") as f:
        f.write("title line\n.include $ROOT/benches/wake_ref.spice\n.param t_clk=5n\n.end\n")
    header = os.path.join(d, "header.spice")
    with open(header, "w") as f:
        f.write("* corner\n.include /models.spice\n.temp -20\n.param vdd=1.62\n.param t_clk=7.1n\n")
    netlist = os.path.join(d, "cells.spice")
    open(netlist, "w").close()
    deck = open(system.write_deck(src, d, header, netlist, "wake")).read().splitlines()
    assert deck[0] == "title line"
    assert deck[1] == f".include {header}" and deck[2] == f".include {netlist}"
    assert f".include {ROOT}/benches/wake_ref.spice" in deck
    assert deck.index(".param t_clk=7.1n") > deck.index(".param t_clk=5n")
    assert deck[-1] == ".end" and deck.count(".end") == 1


def test_main_fails_outside_signoff():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    r = subprocess.run([sys.executable, "-m", "im2mix.system"], cwd=ROOT, env=env, capture_output=True,
                       text=True)
    assert r.returncode == 1 and "SIGNOFF_DIR" in r.stderr and not r.stdout
