"""Figures of the wake sequencer's OpenROAD flow, read from the reports that flow/run_flow.sh leaves.

Prints exactly these lines on stdout (signoff's bench `flow` turns them into flow.NAME):

    violations = N            router DRC markers after route and on 6_final.odb, KLayout DRC items,
                              nets that break the antenna rule: their sum
    period_ns = X             the clock period that STA read from the SDC (report_clock_properties)
    derate_pct = X            the smallest on-chip-variation derate that STA holds, early or late,
                              on cell or net delays, at either corner (from its write_sdc)
    setup_slack_slow_ns = X   worst setup slack (report_worst_slack -max) at the slow corner
    setup_slack_fast_ns = X   ... at the fast corner
    hold_slack_slow_ns = X    worst hold slack (report_worst_slack -min) at the slow corner
    hold_slack_fast_ns = X    ... at the fast corner

Each timing report names its own corner; the two may come in either order. The program exits non-zero
(and prints nothing on stdout) on a missing file, a missing or repeated section, a line it cannot parse,
a number that is not finite, a corner missing or given twice, or periods that differ between corners.

Usage: python3 flow/flow_report.py --route-drc R --final-drc F --klayout-drc L --antenna A STA STA
"""

import argparse
import math
import re
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

CORNERS = ("slow", "fast")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SECTION = re.compile(r"^== (.+) ==$")


class ReportError(Exception):
    """A report that is missing, incomplete or holds a line this program cannot read."""


def read_text(path):
    p = Path(path)
    if not p.is_file():
        raise ReportError(f"{path}: no such report")
    return p.read_text()


def number(text, where):
    if not re.fullmatch(NUMBER, text):
        raise ReportError(f"{where}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise ReportError(f"{where}: '{text}' is not finite")
    return value


def sections(text, path, expected):
    """Split a report into its '== name ==' sections, in the order given by expected, with a last 'end'.

    Returns {name: [lines]} with blank lines dropped. A missing, repeated, unknown or misplaced
    section, text before the first heading or after 'end', fails."""
    found = {}
    order = []
    current = None
    for n, line in enumerate(text.splitlines(), 1):
        m = SECTION.match(line.strip())
        if m:
            name = m.group(1)
            if name in found:
                raise ReportError(f"{path}:{n}: section '{name}' repeated")
            if current == "end":
                raise ReportError(f"{path}:{n}: section '{name}' after 'end'")
            found[name] = []
            order.append(name)
            current = name
            continue
        if not line.strip():
            continue
        if current is None:
            raise ReportError(f"{path}:{n}: text before the first section: {line.strip()!r}")
        if current == "end":
            raise ReportError(f"{path}:{n}: text after 'end': {line.strip()!r}")
        found[current].append((n, line.rstrip()))
    want = list(expected) + ["end"]
    if order != want:
        missing = [s for s in want if s not in found]
        if missing:
            raise ReportError(f"{path}: missing section(s) {', '.join(missing)} (truncated?)")
        raise ReportError(f"{path}: sections {order}, expected {want}")
    return found


def key_values(lines, path, keys):
    """Lines 'key = value'; every line must be one of keys, each key exactly once."""
    out = {}
    for n, line in lines:
        m = re.fullmatch(r"\s*(\w+) = (.+?)\s*", line)
        if not m or m.group(1) not in keys:
            raise ReportError(f"{path}:{n}: unparsed line {line.strip()!r}")
        if m.group(1) in out:
            raise ReportError(f"{path}:{n}: '{m.group(1)}' given twice")
        out[m.group(1)] = (n, m.group(2))
    for k in keys:
        if k not in out:
            raise ReportError(f"{path}: no '{k} = ...' line")
    return out


# ---- timing --------------------------------------------------------------------------------------

STA_SECTIONS = ("flow timing report", "clocks", "derates", "worst setup", "worst hold",
                "check_setup", "electrical")


def parse_clocks(lines, path):
    """report_clock_properties: a header, a rule, and one row for the clock clk."""
    period = None
    for n, line in lines:
        s = line.strip()
        if re.fullmatch(r"Clock\s+Period\s+Waveform", s) or re.fullmatch(r"-+", s):
            continue
        fields = s.split()
        if len(fields) == 4 and fields[0] == "clk":
            if period is not None:
                raise ReportError(f"{path}:{n}: clock clk listed twice")
            period = number(fields[1], f"{path}:{n}")
            number(fields[2], f"{path}:{n}")
            number(fields[3], f"{path}:{n}")
            continue
        raise ReportError(f"{path}:{n}: unparsed line in clocks {s!r}")
    if period is None:
        raise ReportError(f"{path}: no clock clk in the clocks section")
    if period <= 0:
        raise ReportError(f"{path}: clock period {period} is not positive")
    return period


def parse_derates(lines, path):
    """set_timing_derate lines as OpenSTA's write_sdc writes them back.

    Without -cell_delay, -net_delay or -cell_check a line sets cell and net delays; without -rise or
    -fall, both; without -clock or -data, both. Every (early or late, cell or net, rise or fall, clock
    or data) starts at 1.0 (no derate). Returns the smallest derate in percent over all of them:
    (1 - factor) early, (factor - 1) late. cell_check derates are read and left out of the figure."""
    grid = {(el, kind, rf, pt): 1.0
            for el in ("early", "late") for kind in ("cell_delay", "net_delay")
            for rf in ("rise", "fall") for pt in ("clock", "data")}
    seen = False
    for n, line in lines:
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            raise ReportError(f"{path}:{n}: unparsed line in derates {line.strip()!r}")
        flags = words[1:-1]
        factor = number(words[-1], f"{path}:{n}")
        known = {"-early", "-late", "-cell_delay", "-net_delay", "-cell_check",
                 "-rise", "-fall", "-clock", "-data"}
        if any(f not in known for f in flags) or len(flags) != len(set(flags)):
            raise ReportError(f"{path}:{n}: unparsed derate {line.strip()!r} (object lists are not read)")
        el = [e for e in ("early", "late") if "-" + e in flags]
        if len(el) != 1:
            raise ReportError(f"{path}:{n}: a derate names one of -early, -late: {line.strip()!r}")
        kinds = [k for k in ("cell_delay", "net_delay", "cell_check") if "-" + k in flags]
        kinds = kinds or ["cell_delay", "net_delay"]
        rfs = [r for r in ("rise", "fall") if "-" + r in flags] or ["rise", "fall"]
        pts = [p for p in ("clock", "data") if "-" + p in flags] or ["clock", "data"]
        for kind in kinds:
            if kind == "cell_check":
                continue
            for rf in rfs:
                for pt in pts:
                    grid[(el[0], kind, rf, pt)] = factor
        seen = True
    if not seen:
        raise ReportError(f"{path}: no set_timing_derate in the derates section")
    pct = [100.0 * ((1.0 - f) if key[0] == "early" else (f - 1.0)) for key, f in grid.items()]
    return min(pct)


def parse_worst(lines, path, kind):
    if len(lines) != 1:
        raise ReportError(f"{path}: the worst {kind} section holds {len(lines)} lines, expected 1")
    n, line = lines[0]
    m = re.fullmatch(rf"\s*worst slack {kind} (\S+)\s*", line)
    if not m:
        raise ReportError(f"{path}:{n}: unparsed line {line.strip()!r}")
    return number(m.group(1), f"{path}:{n}")


def parse_sta(path):
    text = read_text(path)
    sec = sections(text, path, STA_SECTIONS)
    head = key_values(sec["flow timing report"], path, ("corner", "liberty", "rcx_rules"))
    corner = head["corner"][1]
    if corner not in CORNERS:
        raise ReportError(f"{path}:{head['corner'][0]}: corner '{corner}', expected one of {CORNERS}")
    for name in ("check_setup", "electrical"):
        if sec[name]:
            n, line = sec[name][0]
            raise ReportError(f"{path}:{n}: {name} is not clean: {line.strip()!r}")
    return {
        "corner": corner,
        "period_ns": parse_clocks(sec["clocks"], path),
        "derate_pct": parse_derates(sec["derates"], path),
        "setup_slack_ns": parse_worst(sec["worst setup"], path, "max"),
        "hold_slack_ns": parse_worst(sec["worst hold"], path, "min"),
    }


# ---- DRC -----------------------------------------------------------------------------------------

def count_router_markers(path):
    """Markers of the detailed router's DRC report (detailed_route -output_drc, drt::check_drc):
    each is 'violation type: T', then a 'srcs:' line and a 'bbox = ... on Layer L' line. An empty
    file is a clean design; a marker without its bbox line (a cut file) fails."""
    text = read_text(path)
    count = 0
    expect = None
    for n, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s:
            continue
        if expect is None and s.startswith("violation type:"):
            expect = "srcs"
        elif expect == "srcs" and s.startswith("srcs:"):
            expect = "bbox"
        elif expect == "bbox" and re.fullmatch(r"bbox = \(.*\) - \(.*\) on Layer \S+", s):
            expect = None
            count += 1
        else:
            raise ReportError(f"{path}:{n}: unparsed line {s!r}")
    if expect is not None:
        raise ReportError(f"{path}: the last marker is cut off (truncated?)")
    return count


def count_klayout_items(path):
    """Items (violations) of a KLayout report database; one with no rule category did not run."""
    text = read_text(path)
    try:
        root = ET.fromstring(text)
    except ET.ParseError as e:
        raise ReportError(f"{path}: not a KLayout report database ({e})") from None
    categories = root.findall("./categories//category")
    if root.tag != "report-database" or not categories:
        raise ReportError(f"{path}: no rule category: the DRC deck did not run")
    items = root.find("items")
    if items is None:
        raise ReportError(f"{path}: no <items> element")
    return len(items.findall("item"))


def parse_antenna(path):
    sec = sections(read_text(path), path, ("antenna",))
    kv = key_values(sec["antenna"], path, ("odb", "violating_nets"))
    n, value = kv["violating_nets"]
    if not re.fullmatch(r"\d+", value):
        raise ReportError(f"{path}:{n}: violating_nets '{value}' is not a count")
    return int(value)


# ---- figures -------------------------------------------------------------------------------------

def figures(route_drc, final_drc, klayout_drc, antenna, sta_reports):
    corners = {}
    for path in sta_reports:
        r = parse_sta(path)
        if r["corner"] in corners:
            raise ReportError(f"{path}: corner '{r['corner']}' given twice")
        corners[r["corner"]] = r
    missing = [c for c in CORNERS if c not in corners]
    if missing:
        raise ReportError(f"no timing report for corner(s) {', '.join(missing)}")
    periods = {corners[c]["period_ns"] for c in CORNERS}
    if len(periods) != 1:
        raise ReportError(f"the corners read different clock periods: {sorted(periods)}")
    counts = {
        "route_drc": count_router_markers(route_drc),
        "final_drc": count_router_markers(final_drc),
        "klayout_drc": count_klayout_items(klayout_drc),
        "antenna_nets": parse_antenna(antenna),
    }
    out = {
        "violations": sum(counts.values()),
        "period_ns": periods.pop(),
        "derate_pct": min(corners[c]["derate_pct"] for c in CORNERS),
        "setup_slack_slow_ns": corners["slow"]["setup_slack_ns"],
        "setup_slack_fast_ns": corners["fast"]["setup_slack_ns"],
        "hold_slack_slow_ns": corners["slow"]["hold_slack_ns"],
        "hold_slack_fast_ns": corners["fast"]["hold_slack_ns"],
    }
    return out, counts


def format_lines(out):
    lines = [f"violations = {out['violations']}"]
    for k in ("period_ns", "derate_pct", "setup_slack_slow_ns", "setup_slack_fast_ns",
              "hold_slack_slow_ns", "hold_slack_fast_ns"):
        lines.append(f"{k} = {round(out[k], 4):g}")
    return lines


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--route-drc", required=True, help="the flow's 5_route_drc.rpt")
    ap.add_argument("--final-drc", required=True, help="drt::check_drc markers on 6_final.odb")
    ap.add_argument("--klayout-drc", required=True, help="the flow's 6_drc.lyrdb")
    ap.add_argument("--antenna", required=True, help="flow/drc.tcl's antenna report")
    ap.add_argument("sta", nargs=2, help="the two timing reports of flow/sta.tcl, in any order")
    args = ap.parse_args(argv)
    try:
        out, counts = figures(args.route_drc, args.final_drc, args.klayout_drc, args.antenna, args.sta)
    except ReportError as e:
        print(f"flow_report: {e}", file=sys.stderr)
        return 1
    print("flow_report: " + ", ".join(f"{k} {v}" for k, v in counts.items()), file=sys.stderr)
    print("\n".join(format_lines(out)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
