#!/usr/bin/env python3
"""Print each bench's run time from a sign-off run's folders (design review R9).

signoff leaves one folder per bench, corner and sample under build/signoff/NAME/spec/BENCH/RUN, with
run.log.cmd written when the run starts and run.log (and post.log, for a post script) last written when
it ends. The time of a run is the span between the two; a bench's figures are its number of runs, the
sum (CPU time, one thread a run) and the longest single run. Exits non-zero if no run is found.
"""
import os
import sys


def run_seconds(folder):
    start = os.path.join(folder, "run.log.cmd")
    ends = [os.path.join(folder, f) for f in ("run.log", "post.log")]
    ends = [f for f in ends if os.path.exists(f)]
    if not os.path.exists(start) or not ends:
        return None
    return max(os.path.getmtime(f) for f in ends) - os.path.getmtime(start)


def main(top):
    rows = []
    for cfg in sorted(os.listdir(top)) if os.path.isdir(top) else []:
        spec = os.path.join(top, cfg, "spec")
        if ".sim." in cfg or not os.path.isdir(spec):
            continue
        for bench in sorted(os.listdir(spec)):
            bdir = os.path.join(spec, bench)
            if not os.path.isdir(bdir):
                continue
            times = [run_seconds(os.path.join(bdir, r)) for r in sorted(os.listdir(bdir))]
            times = [t for t in times if t is not None]
            if times:
                rows.append((cfg, bench, len(times), sum(times), max(times)))
    if not rows:
        print("bench_times: no sign-off runs under %s" % top, file=sys.stderr)
        return 1
    print("%-10s %-14s %5s %12s %12s" % ("config", "bench", "runs", "sum_cpu_s", "longest_s"))
    for cfg, bench, n, total, longest in rows:
        print("%-10s %-14s %5d %12.0f %12.0f" % (cfg, bench, n, total, longest))
    print("%-10s %-14s %5d %12.0f" % ("all", "", sum(r[2] for r in rows), sum(r[3] for r in rows)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff"))
