"""Tests of scripts/logic_bench.py's log parsing and figures, on logs in tests/cases/logic/ (its README
says which run wrote each and which were edited to break them)."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import logic_bench as lb  # noqa: E402

CASES = ROOT / "tests" / "cases" / "logic"


def read(name):
    return (CASES / name).read_text()


def test_known_passing_check_log():
    r = lb.parse_check_log(read("check_pass_32.txt"), 32)
    assert r["failures"] == 0
    assert r["compared_cycles"] == 8312
    assert r["cycles"] == 8314


def test_known_failing_check_log_counts_all_failures():
    # 1414 failures of which 20 are printed: the count is the result line's, not the printed lines'
    r = lb.parse_check_log(read("check_fault_44.txt"), 44)
    assert r["failures"] == 1414
    assert r["compared_cycles"] == 7598


def test_check_log_at_the_wrong_clock_fails():
    with pytest.raises(lb.BenchError):
        lb.parse_check_log(read("check_pass_32.txt"), 44)


@pytest.mark.parametrize("name", ["check_truncated.txt", "check_garbled.txt"])
def test_broken_check_logs_fail(name):
    with pytest.raises(lb.BenchError):
        lb.parse_check_log(read(name), 44 if "truncated" in name else 32)


def test_check_log_cut_before_done_fails():
    text = read("check_pass_32.txt").replace("LOGIC_DONE", "")
    with pytest.raises(lb.BenchError):
        lb.parse_check_log(text, 32)


def test_printed_mismatches_must_agree_with_the_count():
    # one MISMATCH line dropped from the failing log: the log is inconsistent
    lines = read("check_fault_44.txt").splitlines()
    text = "\n".join(lines[1:])
    with pytest.raises(lb.BenchError):
        lb.parse_check_log(text, 44)


def test_empty_log_fails():
    with pytest.raises(lb.BenchError):
        lb.parse_check_log("", 32)
    with pytest.raises(lb.BenchError):
        lb.parse_reset_log("")


def test_known_reset_logs():
    ok = lb.parse_reset_log(read("reset_pass.txt"))
    assert (ok["unknowns"], ok["wrong"], ok["checks"]) == (0, 0, 20)
    bad = lb.parse_reset_log(read("reset_fault.txt"))
    assert (bad["unknowns"], bad["wrong"]) == (0, 2)


def test_reset_test_that_did_not_start_unknown_fails():
    with pytest.raises(lb.BenchError):
        lb.parse_reset_log(read("reset_start_known.txt"))


def test_reset_log_of_the_wrong_kind_fails():
    with pytest.raises(lb.BenchError):
        lb.parse_reset_log(read("check_pass_32.txt"))


def _runs(compared, failures, unknowns, wrong):
    checks = {f"c{i}": {"compared_cycles": c, "failures": f} for i, (c, f) in enumerate(zip(compared, failures))}
    resets = {f"r{i}": {"unknowns": u, "wrong": w} for i, (u, w) in enumerate(zip(unknowns, wrong))}
    return checks, resets


@pytest.mark.parametrize("compared", [(500, 120, 300, 400), (400, 300, 120, 500)])
def test_figures_take_the_fewest_compared_cycles_in_either_order(compared):
    f = lb.combine(*_runs(compared, (0, 3, 0, 5), (1, 0), (0, 2)))
    assert f == {"failures": 10, "compared_cycles": 120, "reset_unknowns": 1}


def test_figures_need_every_run():
    with pytest.raises(lb.BenchError):
        lb.combine(*_runs((500, 120, 300), (0, 0, 0), (0, 0), (0, 0)))
    with pytest.raises(lb.BenchError):
        lb.combine(*_runs((500, 120, 300, 400), (0, 0, 0, 0), (0,), (0,)))


def test_a_bench_that_cannot_run_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)  # no RTL, bench or netlist here
    assert lb.main([str(tmp_path / "out")]) != 0
    assert "=" not in capsys.readouterr().out
