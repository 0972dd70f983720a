"""What the model reads from the cells' netlist ($SIGNOFF_NETLIST, extracted where drawn): M1's and
Mdeg's fingers, the Cdeg plates and the extracted capacitance on M1's source node and on its drain.

Extracted devices are renumbered and have no source port to hold (design review E3), so devices are
found by their nets: in gm_stage, M1 is the nfet with its gate on rfp between dp and s1, Mdeg the nfet
with its gate on vdeg between s1 and vss, Cdeg the MIM plates from s1 to vss; wiring capacitors are the
C lines on s1 (each counted whole, whatever net its other end is on: the other ends are supplies or
nets that are quiet at RF next to s1, an estimate that errs towards more C)."""

import re

from .volterra import ModelError

NFET = "sky130_fd_pr__nfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    """A SPICE number: 8.57e-15, 30, 1.46p, 2meg."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-zA-Z]*", text.strip())
    if not m:
        raise ModelError(f"'{text}' is not a number")
    return float(m.group(1)) * UNITS.get((m.group(2) or "").lower(), 1.0)


def subckt_lines(text, name):
    """The element lines of one .subckt (continuations joined), or ModelError."""
    lines, cur, inside = [], None, False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if inside and cur is not None:
                cur += " " + line[1:].strip()
            continue
        if cur is not None and inside:
            lines.append(cur)
            cur = None
        low = line.lower()
        if low.startswith(".subckt"):
            inside = low.split()[1] == name.lower()
            continue
        if low.startswith(".ends"):
            if inside:
                return lines
            continue
        if inside:
            cur = line
    raise ModelError(f"no complete .subckt {name} in the netlist")


def params(tokens):
    """key=value tokens (values with quotes or expressions are kept as text)."""
    out = {}
    for t in tokens:
        if "=" in t:
            k, v = t.split("=", 1)
            out[k.lower()] = v.strip("'\"")
    return out


def one_size(sizes, count, what):
    """(w, l, count) where every device found has one size; ModelError if none or several."""
    if not sizes:
        raise ModelError(f"no {what}")
    if len(sizes) > 1:
        raise ModelError(f"the {what} have several sizes {sorted(sizes)}")
    (w, l), = sizes
    return w, l, count


def fingers(lines, gate, ends):
    """(w, l, count) of the nfets with this gate between the two nets `ends`: one finger's width, the
    length, and the number of fingers (nf times mult times m, summed). Fails on mixed sizes."""
    sizes, count = set(), 0
    for line in lines:
        tok = line.split()
        if not tok[0].lower().startswith("x") or NFET not in tok:
            continue
        i = tok.index(NFET)
        if i != 5:
            continue
        d, g, s = tok[1], tok[2], tok[3]
        if g != gate or {d, s} != set(ends):
            continue
        p = params(tok[i + 1:])
        try:
            w, l = number(p["w"]), number(p["l"])
            nf = int(number(p.get("nf", "1")))
            mult = int(number(p.get("mult", "1"))) * int(number(p.get("m", "1")))
        except KeyError as e:
            raise ModelError(f"an nfet on {gate} has no {e}: {line}") from None
        sizes.add((round(w / nf, 6), round(l, 6)))
        count += nf * mult
    return one_size(sizes, count, f"nfet fingers with their gate on {gate} between {ends[0]} and {ends[1]}")


def plates(lines, a, b):
    """(w, l, count) of the MIM plates between nets a and b. Fails on mixed sizes."""
    sizes, count = set(), 0
    for line in lines:
        tok = line.split()
        if MIM not in tok or tok.index(MIM) != 3 or {tok[1], tok[2]} != {a, b}:
            continue
        p = params(tok[4:])
        w, l = number(p["w"]), number(p["l"])
        mult = int(number(p.get("mf", "1"))) * int(number(p.get("m", "1")))
        sizes.add((round(w, 6), round(l, 6)))
        count += mult
    return one_size(sizes, count, f"MIM plates between {a} and {b}")


def wiring_c(lines, net):
    """The sum of the C lines on a net (F)."""
    total = 0.0
    for line in lines:
        tok = line.split()
        if tok[0][0] in "cC" and net in tok[1:3]:
            total += number(tok[3])
    return total


def gm_stage(text):
    """M1, Mdeg, Cdeg and the wiring capacitance on s1 and on dp, from the netlist's gm_stage."""
    lines = subckt_lines(text, "gm_stage")
    return {
        "m1": fingers(lines, "rfp", ("dp", "s1")),
        "deg": fingers(lines, "vdeg", ("s1", "vss")),
        "cdeg": plates(lines, "s1", "vss"),
        "c_wire_s1": wiring_c(lines, "s1"),
        "c_wire_dp": wiring_c(lines, "dp"),
    }
