"""Tests of flow/flow_report.py, the reader of the wake sequencer's flow reports.

Inputs are in tests/cases/flow/:
    sta_slow.rpt, sta_fast.rpt       written by flow/sta.tcl on the routed design (a run of
                                     flow/run_flow.sh); figures typed in below from those files
    sta_slow_negative.rpt            sta_slow.rpt with its worst setup slack set to -0.2170
    sta_fast_net_derate_3pct.rpt     derates per type, as write_sdc writes them when cell and net
                                     differ; the late net derate is 1.03
    sta_fast_truncated.rpt           cut after the worst setup section
    sta_fast_inf.rpt                 a worst hold slack of INF (no path timed)
    sta_fast_unconstrained.rpt       check_setup reports an unconstrained endpoint
    route_drc_*.rpt                  the router's marker format (clean, three markers, one cut off)
    klayout_*.lyrdb                  KLayout report databases (clean, two items, no rule ran, cut)
    antenna_*.rpt                    flow/drc.tcl's antenna report (0 and 2 nets)
"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import flow_report as fr  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def run(sta=("sta_slow.rpt", "sta_fast.rpt"), route="route_drc_clean.rpt",
        final="route_drc_clean.rpt", klayout="klayout_clean.lyrdb", antenna="antenna_clean.rpt"):
    """Run the program as run_flow.sh does; returns (exit code, stdout lines, stderr)."""
    args = [sys.executable, str(ROOT / "flow" / "flow_report.py"),
            "--route-drc", str(CASES / route), "--final-drc", str(CASES / final),
            "--klayout-drc", str(CASES / klayout), "--antenna", str(CASES / antenna)]
    args += [str(CASES / s) for s in sta]
    p = subprocess.run(args, capture_output=True, text=True)
    return p.returncode, p.stdout.splitlines(), p.stderr


def values(lines):
    out = {}
    for line in lines:
        name, value = line.split(" = ")
        out[name] = float(value)
    return out


def test_known_reports_give_known_figures():
    rc, lines, err = run()
    assert rc == 0, err
    assert [l.split(" = ")[0] for l in lines] == [
        "violations", "period_ns", "derate_pct", "setup_slack_slow_ns", "setup_slack_fast_ns",
        "hold_slack_slow_ns", "hold_slack_fast_ns"]
    v = values(lines)
    assert v["violations"] == 0
    assert v["period_ns"] == pytest.approx(22.73)
    assert v["derate_pct"] == pytest.approx(5.0)
    assert v["setup_slack_slow_ns"] == pytest.approx(4.0316)
    assert v["setup_slack_fast_ns"] == pytest.approx(4.8580)
    assert v["hold_slack_slow_ns"] == pytest.approx(1.8341)
    assert v["hold_slack_fast_ns"] == pytest.approx(0.1434)


def test_corners_in_either_order():
    rc1, a, _ = run(("sta_slow.rpt", "sta_fast.rpt"))
    rc2, b, _ = run(("sta_fast.rpt", "sta_slow.rpt"))
    assert rc1 == rc2 == 0
    assert a == b
    # the corners' setup slacks differ, so a swap would show
    assert values(a)["setup_slack_slow_ns"] != values(a)["setup_slack_fast_ns"]


def test_negative_slack_keeps_its_sign():
    rc, lines, err = run(("sta_fast.rpt", "sta_slow_negative.rpt"))
    assert rc == 0, err
    v = values(lines)
    assert v["setup_slack_slow_ns"] == pytest.approx(-0.2170)
    assert v["setup_slack_fast_ns"] == pytest.approx(4.8580)


def test_derate_is_the_smallest_applied():
    rc, lines, err = run(("sta_slow.rpt", "sta_fast_net_derate_3pct.rpt"))
    assert rc == 0, err
    assert values(lines)["derate_pct"] == pytest.approx(3.0)


def test_derate_grid_defaults_to_none():
    # only the late cell derate set: early and net delays are not derated, so the figure is 0
    lines = [(1, "set_timing_derate -cell_delay -late 1.0500")]
    assert fr.parse_derates(lines, "x") == pytest.approx(0.0)
    # an untyped line covers cell and net delays; a cell_check derate is left out
    lines = [(1, "set_timing_derate -early 0.9000"), (2, "set_timing_derate -late 1.0500"),
             (3, "set_timing_derate -cell_check -late 1.2000")]
    assert fr.parse_derates(lines, "x") == pytest.approx(5.0)


def test_violations_add_up():
    rc, lines, err = run(route="route_drc_three.rpt", klayout="klayout_two.lyrdb",
                         antenna="antenna_two.rpt")
    assert rc == 0, err
    assert values(lines)["violations"] == 3 + 2 + 2
    assert fr.count_router_markers(CASES / "route_drc_three.rpt") == 3
    assert fr.count_klayout_items(CASES / "klayout_two.lyrdb") == 2


@pytest.mark.parametrize("kwargs", [
    dict(sta=("sta_slow.rpt", "sta_fast_truncated.rpt")),
    dict(sta=("sta_slow.rpt", "no_such_report.rpt")),
    dict(sta=("sta_slow.rpt", "sta_slow.rpt")),
    dict(sta=("sta_slow.rpt", "sta_fast_inf.rpt")),
    dict(sta=("sta_slow.rpt", "sta_fast_unconstrained.rpt")),
    dict(route="route_drc_cut.rpt"),
    dict(final="no_such_report.rpt"),
    dict(klayout="klayout_norules.lyrdb"),
    dict(klayout="klayout_cut.lyrdb"),
    dict(antenna="sta_fast.rpt"),
], ids=["truncated", "missing", "same_corner_twice", "inf_slack", "unconstrained",
        "cut_marker", "missing_drc", "drc_never_ran", "cut_lyrdb", "wrong_antenna_file"])
def test_bad_input_fails_and_prints_no_figure(kwargs):
    rc, lines, err = run(**kwargs)
    assert rc != 0
    assert lines == []
    assert "flow_report:" in err


def test_unparsed_line_fails(tmp_path):
    text = (CASES / "sta_fast.rpt").read_text().replace(
        "worst slack min 0.1434", "worst slack min 0.1434\nsomething else")
    p = tmp_path / "sta_fast.rpt"
    p.write_text(text)
    with pytest.raises(fr.ReportError, match="holds 2 lines"):
        fr.parse_sta(p)
