"""The logic bench of the wake sequencer: compiles and runs, in Icarus, the self-checking bench
(rtl/tb/tb_wake_seq.sv) at 32 and 44 MHz and the reset test (rtl/tb/tb_wake_seq_reset.sv), each on the
RTL (rtl/wake_seq.sv) and on the synthesised kit-cell netlist (build/logic/wake_seq_syn.v, from
`make logic`, simulated on the kit's functional cell models with unit delays), and prints

    failures = N          failed comparisons with the model, both views and clocks, plus known outputs of
                          the reset test that differ from the header's timing
    compared_cycles = N   the fewest clock cycles compared with the model in any one of the four runs
    reset_unknowns = N    outputs that are x or z at the reset test's checks, both views

Usage: python3 scripts/logic_bench.py [OUTDIR]   (OUTDIR: $SIGNOFF_DIR when set, else build/logic_bench)
Run from the project's root. It exits non-zero, and prints no figure, when a tool, a file or the kit is
missing, the netlist is older than the RTL, a compilation or a simulation fails or times out, or a log
cannot be parsed; comparison failures are figures, and leave the exit status 0.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

RTL = Path("rtl/wake_seq.sv")
NETLIST = Path("build/logic/wake_seq_syn.v")
TB_CHECK = Path("rtl/tb/tb_wake_seq.sv")
TB_RESET = Path("rtl/tb/tb_wake_seq_reset.sv")
CLOCKS_MHZ = (32, 44)          # the ends of the clk window
MAX_PRINT = 20                 # tb_wake_seq prints at most this many MISMATCH lines
RUN_TIMEOUT_S = 600            # a safety only: a run takes well under a second

CHECK_FIELDS = ("clk_mhz", "cycles", "compared_cycles", "compares", "skipped", "failures",
                "ambiguous_releases")
RESET_FIELDS = ("start_unknown", "checks", "unknowns", "wrong")


class BenchError(Exception):
    """A run that did not happen or a log that cannot be read: no figure may be printed."""


def _result_line(text, kind, fields):
    """The one LOGIC_RESULT line of this kind, followed by LOGIC_DONE, as a dict of integers."""
    lines = text.splitlines()
    results = [i for i, l in enumerate(lines) if l.startswith("LOGIC_RESULT")]
    if len(results) != 1:
        raise BenchError(f"expected one LOGIC_RESULT line, found {len(results)}")
    i = results[0]
    if "LOGIC_DONE" not in (l.strip() for l in lines[i + 1:]):
        raise BenchError("no LOGIC_DONE after LOGIC_RESULT: the log is truncated")
    parts = lines[i].split()[1:]
    got = {}
    for p in parts:
        m = re.fullmatch(r"([a-z_]+)=(.*)", p)
        if not m:
            raise BenchError(f"unparsed field {p!r} in {lines[i]!r}")
        got[m.group(1)] = m.group(2)
    if got.get("kind") != kind:
        raise BenchError(f"LOGIC_RESULT of kind {got.get('kind')!r}, expected {kind!r}")
    out = {}
    for f in fields:
        if f not in got:
            raise BenchError(f"LOGIC_RESULT lacks {f}")
        if not re.fullmatch(r"\d+", got[f]):
            raise BenchError(f"LOGIC_RESULT field {f}={got[f]!r} is not a count")
        out[f] = int(got[f])
    extra = set(got) - set(fields) - {"kind"}
    if extra:
        raise BenchError(f"LOGIC_RESULT has unknown fields {sorted(extra)}")
    return out


def parse_check_log(text, clk_mhz):
    """Counts of one run of tb_wake_seq at clk_mhz."""
    r = _result_line(text, "check", CHECK_FIELDS)
    if r["clk_mhz"] != clk_mhz:
        raise BenchError(f"the run was at {r['clk_mhz']} MHz, expected {clk_mhz}")
    if r["compares"] == 0 or r["cycles"] == 0:
        raise BenchError("the run compared nothing")
    if r["compared_cycles"] > r["cycles"]:
        raise BenchError("more cycles compared than run")
    mismatches = sum(1 for l in text.splitlines() if l.startswith("MISMATCH"))
    if mismatches != min(r["failures"], MAX_PRINT):
        raise BenchError(f"{mismatches} MISMATCH lines against failures={r['failures']}")
    return r


def parse_reset_log(text):
    """Counts of one run of tb_wake_seq_reset."""
    r = _result_line(text, "reset", RESET_FIELDS)
    if r["start_unknown"] != 1:
        raise BenchError("the reset test did not start with unknown outputs: it could not run")
    if r["checks"] == 0:
        raise BenchError("the reset test made no check")
    lines = text.splitlines()
    if sum(1 for l in lines if l.startswith("UNKNOWN")) != r["unknowns"]:
        raise BenchError("UNKNOWN lines disagree with unknowns")
    if sum(1 for l in lines if l.startswith("WRONG")) != r["wrong"]:
        raise BenchError("WRONG lines disagree with wrong")
    return r


def combine(checks, resets):
    """The three figures from the check runs and the reset runs (dicts by run name)."""
    if len(checks) != 2 * len(CLOCKS_MHZ) or len(resets) != 2:
        raise BenchError(f"expected {2 * len(CLOCKS_MHZ)} check runs and 2 reset runs, "
                         f"got {len(checks)} and {len(resets)}")
    return {
        "failures": sum(r["failures"] for r in checks.values()) + sum(r["wrong"] for r in resets.values()),
        "compared_cycles": min(r["compared_cycles"] for r in checks.values()),
        "reset_unknowns": sum(r["unknowns"] for r in resets.values()),
    }


def _run(cmd, log, what):
    try:
        p = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                           timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} timed out after {RUN_TIMEOUT_S} s")
    log.write_text(p.stdout)
    if p.returncode != 0:
        raise BenchError(f"{what} failed (exit {p.returncode}); see {log}")
    return p.stdout


def bench(out):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set: the kit's cell models are needed")
    models = Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    kit = [models / "primitives.v", models / "sky130_fd_sc_hd.v"]
    for f in [RTL, TB_CHECK, TB_RESET, NETLIST, *kit]:
        if not f.is_file():
            raise BenchError(f"{f} is missing" + (" (make logic)" if f == NETLIST else ""))
    if NETLIST.stat().st_mtime < RTL.stat().st_mtime:
        raise BenchError(f"{NETLIST} is older than {RTL}: run make logic")

    views = {
        "rtl": ["-Wall", str(RTL)],
        # the kit's functional models; its flops' primitives carry the unit delay
        "syn": ["-DFUNCTIONAL", "-DUNIT_DELAY=#1", str(NETLIST), *map(str, kit)],
    }
    images = {}
    for view, sources in views.items():
        for tb, tag in ((TB_CHECK, "check"), (TB_RESET, "reset")):
            img = out / f"{tag}_{view}.vvp"
            _run(["iverilog", "-g2012", "-o", str(img), str(tb), *sources],
                 out / f"compile_{tag}_{view}.log", f"compiling {tag} on {view}")
            images[tag, view] = img

    checks, resets = {}, {}
    for view in views:
        for mhz in CLOCKS_MHZ:
            name = f"check_{view}_{mhz}"
            text = _run(["vvp", "-n", str(images["check", view]), f"+clk_mhz={mhz}"],
                        out / f"{name}.log", name)
            try:
                checks[name] = parse_check_log(text, mhz)
            except BenchError as e:
                raise BenchError(f"{name}: {e}")
        name = f"reset_{view}"
        text = _run(["vvp", "-n", str(images["reset", view])], out / f"{name}.log", name)
        try:
            resets[name] = parse_reset_log(text)
        except BenchError as e:
            raise BenchError(f"{name}: {e}")
    return checks, resets


def main(argv):
    if len(argv) > 1:
        print("usage: python3 scripts/logic_bench.py [OUTDIR]", file=sys.stderr)
        return 2
    out = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR") or "build/logic_bench")
    out.mkdir(parents=True, exist_ok=True)
    try:
        checks, resets = bench(out)
        figures = combine(checks, resets)
    except BenchError as e:
        print(f"logic bench: {e}", file=sys.stderr)
        return 1
    lines = []
    for name, r in checks.items():
        lines.append(f"# {name}: {r['compared_cycles']} of {r['cycles']} cycles compared, "
                     f"{r['failures']} failed comparisons, {r['ambiguous_releases']} releases near an edge")
    for name, r in resets.items():
        lines.append(f"# {name}: {r['checks']} checks, {r['unknowns']} unknown outputs, "
                     f"{r['wrong']} wrong outputs")
    lines += [f"{k} = {v}" for k, v in figures.items()]
    (out / "logic_summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
