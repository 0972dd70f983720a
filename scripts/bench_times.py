#!/usr/bin/env python3
"""Print each bench's run time from a sign-off run's folders (design review R9, H8).

signoff leaves one folder per bench, corner and sample under build/signoff/NAME/spec/BENCH/RUN. A deck
bench writes run.log.cmd when the run starts and run.log (and post.log, for a post script) last; a
command bench (the model, the logic, the flow) writes command.log.cmd and command.log. A planted fault
leaves build/signoff/NAME/faults/FAULT/ with patch.log.cmd written first and run.log last (its patch,
build and rerun of the rows it aims at). The time of a run is the span between its first and last file;
a bench's figures are its number of runs, the sum (CPU time, one thread a run; a fault's build may use
more) and the longest single run. Exits non-zero if no run is found, or if a run's start file has no end
file beside it (a run that did not finish is not a time).
"""
import os
import sys

STARTS = ("run.log.cmd", "command.log.cmd", "patch.log.cmd")
ENDS = {"run.log.cmd": ("run.log", "post.log"), "command.log.cmd": ("command.log",),
        "patch.log.cmd": ("run.log",)}


class TimeError(Exception):
    """A run folder with a start file and no end file."""


def run_seconds(folder):
    """Seconds from the run's start file to its last end file; None if the folder holds no run."""
    for start in STARTS:
        s = os.path.join(folder, start)
        if os.path.exists(s):
            ends = [os.path.join(folder, f) for f in ENDS[start]]
            ends = [f for f in ends if os.path.exists(f)]
            if not ends:
                raise TimeError(f"{folder}: {start} with no {' or '.join(ENDS[start])}")
            return max(os.path.getmtime(f) for f in ends) - os.path.getmtime(s)
    return None


def collect(top):
    """Rows (config, bench, runs, sum_s, longest_s) for every config folder under top."""
    rows = []
    for cfg in sorted(os.listdir(top)) if os.path.isdir(top) else []:
        if ".sim." in cfg:
            continue
        groups = []
        spec = os.path.join(top, cfg, "spec")
        if os.path.isdir(spec):
            for bench in sorted(os.listdir(spec)):
                bdir = os.path.join(spec, bench)
                if os.path.isdir(bdir):
                    groups.append((bench, [os.path.join(bdir, r) for r in sorted(os.listdir(bdir))]))
        faults = os.path.join(top, cfg, "faults")
        if os.path.isdir(faults):
            for fault in sorted(os.listdir(faults)):
                groups.append(("fault:" + fault, [os.path.join(faults, fault)]))
        for name, folders in groups:
            times = [run_seconds(f) for f in folders if os.path.isdir(f)]
            times = [t for t in times if t is not None]
            if times:
                rows.append((cfg, name, len(times), sum(times), max(times)))
    return rows


def main(top):
    try:
        rows = collect(top)
    except TimeError as e:
        print(f"bench_times: {e}", file=sys.stderr)
        return 1
    if not rows:
        print("bench_times: no sign-off runs under %s" % top, file=sys.stderr)
        return 1
    print("%-12s %-32s %5s %12s %12s" % ("config", "bench", "runs", "sum_cpu_s", "longest_s"))
    for cfg, bench, n, total, longest in rows:
        print("%-12s %-32s %5d %12.0f %12.0f" % (cfg, bench, n, total, longest))
    print("%-12s %-32s %5d %12.0f" % ("all", "", sum(r[2] for r in rows), sum(r[3] for r in rows)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff"))
