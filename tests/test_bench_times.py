"""Tests of scripts/bench_times.py on folder trees the test writes, with set file times."""
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import bench_times  # noqa: E402


def touch(path, t):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write("x\n")
    os.utime(path, (t, t))


def tree(tmp_path):
    top = tmp_path / "signoff"
    touch(str(top / "mixer/spec/twotone/tt/run.log.cmd"), 1000)
    touch(str(top / "mixer/spec/twotone/tt/run.log"), 1600)
    touch(str(top / "mixer/spec/twotone/tt/post.log"), 1700)          # post ends the run: 700 s
    touch(str(top / "mixer/spec/twotone/fast_hot/run.log.cmd"), 1000)
    touch(str(top / "mixer/spec/twotone/fast_hot/run.log"), 1300)     # 300 s
    touch(str(top / "mixer/spec/model/tt/command.log.cmd"), 2000)
    touch(str(top / "mixer/spec/model/tt/command.log"), 2400)         # a command bench: 400 s
    touch(str(top / "mixer/faults/c1/patch.log.cmd"), 3000)
    touch(str(top / "mixer/faults/c1/run.log"), 3900)                 # a fault's patch to its rerun: 900 s
    touch(str(top / "mixer.sim.twotone/spec/twotone/tt/run.log.cmd"), 0)   # a signoff sim: not counted
    touch(str(top / "mixer.sim.twotone/spec/twotone/tt/run.log"), 99999)
    return str(top)


def test_sums_longest_commands_and_faults(tmp_path):
    rows = {(c, b): (n, s, m) for c, b, n, s, m in bench_times.collect(tree(tmp_path))}
    assert rows[("mixer", "twotone")] == (2, 1000, 700)
    assert rows[("mixer", "model")] == (1, 400, 400)
    assert rows[("mixer", "fault:c1")] == (1, 900, 900)
    assert not any(".sim." in c for c, _ in rows)


def test_unfinished_run_fails(tmp_path):
    top = tree(tmp_path)
    touch(os.path.join(top, "mixer/spec/system/tt/run.log.cmd"), 5000)   # started, never ended
    r = subprocess.run([sys.executable, os.path.join(os.path.dirname(__file__), "..", "scripts",
                                                     "bench_times.py"), top], capture_output=True, text=True)
    assert r.returncode == 1 and "no run.log" in r.stderr


def test_no_runs_fails(tmp_path):
    assert bench_times.main(str(tmp_path / "nothing")) == 1


def test_prints_total(tmp_path, capsys):
    assert bench_times.main(tree(tmp_path)) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[-1].split()[:3] == ["all", "4", "2300"]


if __name__ == "__main__":
    sys.exit(pytest.main([__file__]))
