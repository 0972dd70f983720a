"""DSB noise figure of the mixer from frozen-LO .noise runs (the `post` script of the noise bench).

    python3 -m im2mix.noise [DIR] [--temp CELSIUS]

DIR defaults to $SIGNOFF_DIR, the temperature to $SIGNOFF_TEMP (the bench's temperature, at which
the simulator made the source's noise). ngspice has no periodic noise analysis, so this is an
estimate from .noise at the two switch states of the LO (the specification's method); it says so.

Inputs, written by benches/noise.sp in DIR:
- conv_gain.txt: lines `g_usb G` and `g_lsb G`, the transient conversion gain (V/V, differential gate
  to differential IF) of the upper sideband at 20 MHz IF and the lower sideband at 10 MHz IF.
- nrf_S (S = 0, 1: the two switch states), ngspice ASCII raw files of a .noise run over the RF band
  fLO - 20 MHz .. fLO + 20 MHz with each device's output noise density (V/sqrt(Hz)) at the IF node.
- hrf_S: wrdata of |V_IF / V_gate| (frozen, differential) on the same RF frequencies.
- nif_S (S = 0 .. 9): .noise runs over the IF band 1-20 MHz; 0 and 1 the two switch states, 2-9
  eight LO phases of a half period.
- zif_S (S = 0, 1): wrdata of |V_IF| for a unit differential current into the quad's sources over the
  IF band: the shape of the conversion gain over the IF (the IF pole).

Method, for each IF frequency f and switch state S:
- each RF-side device d (everything but the quad, the load and the LO's source resistors) is referred
  to the gates, S_g,d(f_rf) = onoise_d(f_rf)^2 / |H_S(f_rf)|^2, and brought to the IF with the
  conversion gain of its sideband: G_u(f)^2 S_g,d(fLO + f) + G_l(f)^2 S_g,d(fLO - f), where
  G_u(f) = g_usb |Z_S(f)| / |Z_S(20 MHz)| and G_l(f) = g_lsb |Z_S(f)| / |Z_S(10 MHz)|;
- each IF-side device is read at f from nif_S;
- the two states' output noise densities are averaged; the source's share (the bench's 25 ohm halves
  rrfp and rrfn) is referred to 290 K (times 290 / T); F(f) = total / source; F is averaged over the
  IF grid (linear) and printed in dB as nf_dsb_db.
- nf_phase_avg_db: the same with the IF side averaged over the eight phases (2-9) instead of the two
  states (the RF side stays the two-state one), reported so that the quad's noise in transitions shows.
Each file's device contributions must add up (in power) to its onoise_spectrum within 2%, so a device
left out of the classification is an error, not a lower figure.

Printed, one `name = number` a line: nf_dsb_db, nf_phase_avg_db, the share in percent of the two-state
output noise of the source (at 290 K), gm_stage, the injector, bias_gen, the quad, the load and the
rest, and the conversion gains g_usb_db, g_lsb_db. On any error nothing is printed, the reason goes to
stderr and the exit status is 1.
"""

import os
import sys

import numpy as np

F_LO = 2.4e9
T_REF = 290.0                 # K: the source temperature that the definition of F takes
SUM_TOL = 0.02                # device contributions must add up to onoise_spectrum within 2%
F_IF_USB, F_IF_LSB = 20e6, 10e6
SOURCE = ("rrfp", "rrfn")     # the bench's 50 ohm differential source, as two 25 ohm halves
IF_SIDE = (".xquad.", ".xload.")
LO_SOURCE = ("rfzp", "rfzn")  # the LO's own 25 ohm source resistance in the frozen runs
GROUPS = (("gm_stage", ".xgm."), ("injector", ".xinj."), ("bias", ".xbias."),
          ("quad", ".xquad."), ("load", ".xload."))
N_PHASES = 8


class NoiseError(Exception):
    """An input that can't be used: missing, garbled, inconsistent."""


def read_raw(path):
    """Read an ngspice ASCII raw file: return {name: array} of its real vectors."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise NoiseError(f"{path}: cannot read: {e.strerror or e}") from None
    try:
        nvar = npts = None
        i = 0
        while i < len(lines):
            line = lines[i]
            if line.startswith("No. Variables:"):
                nvar = int(line.split(":")[1])
            elif line.startswith("No. Points:"):
                npts = int(line.split(":")[1])
            elif line.startswith("Flags:") and "complex" in line:
                raise NoiseError(f"{path}: complex data, expected a noise spectrum")
            elif line.startswith("Variables:"):
                break
            i += 1
        if nvar is None or npts is None or i == len(lines):
            raise NoiseError(f"{path}: not an ngspice ASCII raw file (no header)")
        names = [lines[i + 1 + k].split()[1] for k in range(nvar)]
        j = i + 1 + nvar
        if lines[j].strip() != "Values:":
            raise NoiseError(f"{path}: no Values: section after {nvar} variables")
        tokens = " ".join(lines[j + 1:]).split()
    except (IndexError, ValueError) as e:
        raise NoiseError(f"{path}: garbled header: {e}") from None
    if len(tokens) != npts * (nvar + 1):
        raise NoiseError(f"{path}: {len(tokens)} numbers, expected {npts} points of {nvar} values")
    try:
        data = np.array(tokens, dtype=float).reshape(npts, nvar + 1)[:, 1:]
    except ValueError as e:
        raise NoiseError(f"{path}: garbled values: {e}") from None
    if npts < 2 or not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: {npts} points or non-finite values")
    return {name.lower(): data[:, k] for k, name in enumerate(names)}


def read_table(path):
    """Read a wrdata file of one real vector: return (x, y)."""
    try:
        data = np.loadtxt(path, ndmin=2, comments=None,
                          skiprows=1 if _has_header(path) else 0)
    except OSError as e:
        raise NoiseError(f"{path}: cannot read: {e.strerror or e}") from None
    except ValueError as e:
        raise NoiseError(f"{path}: garbled data: {e}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: expected two finite columns, got shape {data.shape}")
    return data[:, 0], data[:, 1]


def _has_header(path):
    with open(path) as f:
        first = f.readline().split()
    try:
        [float(x) for x in first]
        return False
    except ValueError:
        return True


def read_gains(path):
    gains = {}
    try:
        with open(path) as f:
            for line in f:
                parts = line.split()
                if not parts:
                    continue
                if len(parts) != 2 or parts[0] not in ("g_usb", "g_lsb"):
                    raise NoiseError(f"{path}: unexpected line {line.strip()!r}")
                gains[parts[0]] = float(parts[1])
    except OSError as e:
        raise NoiseError(f"{path}: cannot read: {e.strerror or e}") from None
    except ValueError as e:
        raise NoiseError(f"{path}: garbled number: {e}") from None
    for key in ("g_usb", "g_lsb"):
        if key not in gains or not np.isfinite(gains[key]) or gains[key] <= 0:
            raise NoiseError(f"{path}: {key} missing or not a positive gain")
    return gains["g_usb"], gains["g_lsb"]


def device_spectra(raw, path):
    """Split a noise run into {device: density^2}, checking that they add up to the total."""
    if "frequency" not in raw or "onoise_spectrum" not in raw:
        raise NoiseError(f"{path}: no frequency or onoise_spectrum vector")
    # ngspice names a top-level element's contribution onoise_NAME and a subcircuit device's
    # onoise.NAME; a device's own parts (thermal, 1overf, id, rd, ...) follow its name after _ or .
    names = [n for n in raw if n[:7] in ("onoise_", "onoise.") and n not in ("onoise_spectrum", "onoise_total")]
    totals = [n for n in names
              if not any(m != n and (n.startswith(m + "_") or n.startswith(m + ".")) for m in names)]
    if not totals:
        raise NoiseError(f"{path}: no device contributions (run .noise with a summary point count)")
    dev = {n[7:]: raw[n] ** 2 for n in totals}
    total = raw["onoise_spectrum"] ** 2
    s = sum(dev.values())
    if np.any(total <= 0) or np.max(np.abs(s / total - 1)) > SUM_TOL:
        raise NoiseError(f"{path}: the device contributions add up to "
                         f"{np.max(np.abs(s / total - 1)) * 100:.1f}% off the total noise")
    return raw["frequency"], dev


def side(name):
    """'source', 'if' or 'rf' for a device name of the noise run."""
    if name in SOURCE:
        return "source"
    if any(tag in name for tag in IF_SIDE) or name in LO_SOURCE:
        return "if"
    return "rf"


def group(name):
    if side(name) == "source":
        return "source"
    for label, tag in GROUPS:
        if tag in name:
            return label
    return "other"


def at(x, y, xq, what):
    """y at the frequencies xq, which must lie on the grid x (to 1 kHz)."""
    idx = np.searchsorted(x, xq)
    idx = np.clip(idx, 0, len(x) - 1)
    lo = np.clip(idx - 1, 0, len(x) - 1)
    best = np.where(np.abs(x[lo] - xq) < np.abs(x[idx] - xq), lo, idx)
    if np.any(np.abs(x[best] - xq) > 1e3):
        raise NoiseError(f"{what}: frequencies {xq[np.abs(x[best] - xq) > 1e3][:3]} are not on its grid")
    return y[best]


def measure(d, temp_c):
    t_k = temp_c + 273.15
    if not np.isfinite(t_k) or t_k <= 0:
        raise NoiseError(f"temperature {temp_c} C is not a temperature")
    g_usb, g_lsb = read_gains(os.path.join(d, "conv_gain.txt"))

    def path(stem, k):
        return os.path.join(d, f"{stem}_{k}")

    f_if = None
    per_state = []            # per state: {device: output density^2 at the IF grid}
    for k in (0, 1):
        f_rf, dev_rf = device_spectra(read_raw(path("nrf", k)), path("nrf", k))
        fh, h = read_table(path("hrf", k))
        if len(fh) != len(f_rf) or np.max(np.abs(fh - f_rf)) > 1e3:
            raise NoiseError(f"{path('hrf', k)}: its frequencies are not those of {path('nrf', k)}")
        if np.any(h <= 0):
            raise NoiseError(f"{path('hrf', k)}: a zero gate-to-IF transfer")
        fi, dev_if = device_spectra(read_raw(path("nif", k)), path("nif", k))
        fz, z = read_table(path("zif", k))
        if f_if is None:
            f_if = fi
        if len(fi) != len(f_if) or np.max(np.abs(fi - f_if)) > 1e3 or len(fz) != len(fi) \
                or np.max(np.abs(fz - fi)) > 1e3:
            raise NoiseError(f"state {k}: the IF grids of nif, zif and state 0 differ")
        if f_if.min() <= 0 or F_LO + f_if.max() > f_rf.max() + 1e3 or F_LO - f_if.max() < f_rf.min() - 1e3:
            raise NoiseError(f"state {k}: IF grid {f_if.min()}..{f_if.max()} Hz not covered by the RF band")
        z_u = at(fz, z, np.array([F_IF_USB]), path("zif", k))[0]
        z_l = at(fz, z, np.array([F_IF_LSB]), path("zif", k))[0]
        g_u = g_usb * z / z_u
        g_l = g_lsb * z / z_l
        h_u = at(f_rf, h, F_LO + f_if, path("hrf", k))
        h_l = at(f_rf, h, F_LO - f_if, path("hrf", k))
        out = {}
        for name, s in dev_rf.items():
            if side(name) == "if":
                continue
            s_u = at(f_rf, s, F_LO + f_if, path("nrf", k)) / h_u ** 2
            s_l = at(f_rf, s, F_LO - f_if, path("nrf", k)) / h_l ** 2
            out[name] = g_u ** 2 * s_u + g_l ** 2 * s_l
        for name, s in dev_if.items():
            if side(name) == "if":
                out[name] = s
        per_state.append(out)
    names = sorted(set(per_state[0]) | set(per_state[1]))
    if set(per_state[0]) != set(per_state[1]):
        raise NoiseError("the two switch states list different devices")
    mean = {n: 0.5 * (per_state[0][n] + per_state[1][n]) for n in names}
    src = [n for n in names if side(n) == "source"]
    if len(src) != len(SOURCE):
        raise NoiseError(f"source resistors {SOURCE} not both found (found {src})")
    s_src = sum(mean[n] for n in src) * T_REF / t_k
    s_rf = sum(mean[n] for n in names if side(n) == "rf")
    s_if = sum(mean[n] for n in names if side(n) == "if")
    if np.any(s_src <= 0):
        raise NoiseError("the source makes no noise at the IF")
    f_two = (s_src + s_rf + s_if) / s_src

    # IF side averaged over eight LO phases of a half period
    s_if_ph = np.zeros_like(f_if)
    for k in range(2, 2 + N_PHASES):
        fi, dev_if = device_spectra(read_raw(path("nif", k)), path("nif", k))
        if len(fi) != len(f_if) or np.max(np.abs(fi - f_if)) > 1e3:
            raise NoiseError(f"{path('nif', k)}: its IF grid differs")
        s_if_ph += sum(s for n, s in dev_if.items() if side(n) == "if") / N_PHASES
    f_ph = (s_src + s_rf + s_if_ph) / s_src

    total = s_src + s_rf + s_if
    shares = {"source": s_src}
    for n in names:
        g = group(n)
        if g == "source":
            continue
        shares[g] = shares.get(g, 0) + mean[n]
    res = {
        "nf_dsb_db": 10 * np.log10(np.mean(f_two)),
        "nf_phase_avg_db": 10 * np.log10(np.mean(f_ph)),
        "g_usb_db": 20 * np.log10(g_usb),
        "g_lsb_db": 20 * np.log10(g_lsb),
    }
    for label in ("source", "gm_stage", "injector", "bias", "quad", "load", "other"):
        res[f"share_{label}_pct"] = 100 * np.mean(shares.get(label, 0 * total) / total)
    return res


def main(argv):
    args = list(argv[1:])
    temp = os.environ.get("SIGNOFF_TEMP")
    if "--temp" in args:
        i = args.index("--temp")
        if i + 1 >= len(args):
            print("noise: --temp needs a value", file=sys.stderr)
            return 1
        temp = args[i + 1]
        del args[i:i + 2]
    d = args[0] if args else os.environ.get("SIGNOFF_DIR")
    if not d:
        print("noise: no DIR given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    if temp is None:
        print("noise: no temperature (--temp or SIGNOFF_TEMP)", file=sys.stderr)
        return 1
    try:
        res = measure(d, float(temp))
    except (NoiseError, ValueError) as e:
        print(f"noise: {e}", file=sys.stderr)
        return 1
    print("noise figure: an estimate from .noise at both switch states (frozen LO)")
    for k, v in res.items():
        print(f"{k} = {v:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
