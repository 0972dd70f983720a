"""IIP3 of the mixer from two-tone transient records (the `post` script of the two-tone benches).

    python3 -m im2mix.iip3 [DIR]        DIR defaults to $SIGNOFF_DIR

Records: ngspice `wrdata` with wr_singlescale and wr_vecnames, a header line `time vif vgate`
then numeric columns; vif = v(ifp) - v(ifn), vgate the differential RF gate voltage. One pair
of files per drive level TAG: twotone_TAG_p.txt (RF drive as is) and twotone_TAG_n.txt (RF drive
inverted, everything else equal).

Method (coherent grid: LO 2.400 GHz, tones f1 = 2.420 and f2 = 2.430 GHz):
- The last 200 ns of each record (two periods of 10 MHz) is resampled linearly onto 5 ps steps
  (the simulator's steps are not uniform) and transformed with no window: 5 MHz bins, and every
  product of the grid lands on a multiple of 10 MHz.
- Half the complex difference of the p and n spectra keeps the odd orders (gate tones, IF tones,
  IM3); half the sum keeps the even orders (f2 - f1 = 10 MHz, 2 f1 - 2 fLO = 40 MHz), which fall
  on the IM3 bins and are reported as the IM2 leak.
- Input power per tone, dBm referred to 50 ohm: P = Vd^2 / (2 * 50 ohm), Vd the tone's
  differential gate amplitude (odd part of vgate).
- IIP3 per side = P_in + (P_fund - P_IM3) / 2: the lower side with the 20 MHz tone, IM3 at
  10 MHz (2 f1 - f2) and f1's input power; the upper side with the 30 MHz tone, IM3 at 40 MHz
  (2 f2 - f1) and f2's input power. iip3_dbm is the worse (lower) side.
- The floor is the largest odd 5 MHz bin of the odd part of vif below 100 MHz; IM3 within
  10 dB of it on either side is an error, as is any record that cannot be read as above.

Printed, one `name = number` a line: iip3_dbm, iip3_low_dbm, iip3_high_dbm, pin_dbm (per tone,
the mean in dB of the two tones), fund_dbv (IF tone, the mean in dB of the two), im3_low_dbc and
im3_high_dbc (each against its side's IF tone), im2_leak_10_dbc and im2_leak_40_dbc (the even
part on the 10 and 40 MHz bins, against the 20 and 30 MHz tone), floor_dbc (against fund_dbv).
With two levels, these are the higher level's figures, and im3_slope_low and im3_slope_high
(dB of IM3 per dB of input power, from the two levels; 3 for a cubic) are added.
With a conventional copy's pair conv_TAG_[pn].txt (one level, at the same drive within 1 dB), also:
iip3_conv_dbm (its IIP3), injection_gain_db (iip3_dbm less iip3_conv_dbm), and the injected vector
per IM3 side. Each side's IM3 phasor is referred to its gate tones, K = IM3 / (X1^2 conj X2) on the
lower side (2 phi1 - phi2) and IM3 / (X2^2 conj X1) on the upper (2 phi2 - phi1), X the complex gate
tones of that mixer's own record; the injected vector is K_ip - K_conv, printed as
inj_phase_low_deg and inj_phase_high_deg (its angle against -K_conv, -180 to 180: 0 is the phase
that cancels) and inj_ratio_low and inj_ratio_high (|K_ip - K_conv| / |K_conv|: 1 at 0 deg cancels
the whole conventional IM3). Nothing is printed when any check fails: the error goes to stderr and
the exit status is 1.
"""

import os
import re
import sys
import warnings

import numpy as np

T_WIN = 200e-9            # analysis window: the last 200 ns, two periods of 10 MHz
DT = 5e-12                # resampling step: 2.42 GHz has about 41 points a period
N = round(T_WIN / DT)     # 40000 points, bins of 1 / T_WIN = 5 MHz
F_BIN = 1 / T_WIN
F1, F2 = 2.420e9, 2.430e9                  # RF tones (LO 2.400 GHz)
F_IF1, F_IF2 = 20e6, 30e6                  # IF tones
F_IM3_LOW, F_IM3_HIGH = 10e6, 40e6         # 2 f1 - f2 and 2 f2 - f1 at the IF
F_FLOOR_MAX = 100e6       # the floor: odd 5 MHz bins below this
FLOOR_MARGIN_DB = 10.0    # IM3 must stand this far above the floor
R_REF = 50.0              # input power referred to 50 ohm
SPAN_TOL = 1e-12          # 1 ps: time spans that agree to this are the same span
MIN_LEVEL_STEP_DB = 3.0   # two levels closer than this give no slope
INVERSION_RATIO = 0.1     # the n record's gate tones must be the p record's inverted to 20 dB
TINY = 1e-30              # V: an exactly zero leak or floor prints as -600 dBV, not -inf
COLUMNS = ("time", "vif", "vgate")
RECORD = re.compile(r"^(twotone|conv)_(.+)_([pn])\.txt$")
PIN_MATCH_DB = 1.0        # the conventional copy's gate drive must be within this of the injected one's


class RecordError(Exception):
    """A record that can't be measured: missing, garbled, too short, or IM3 under the floor."""


def read_record(path):
    """Return time, vif, vgate of one wrdata record, refusing anything that is not one."""
    try:
        with open(path) as f:
            header = f.readline().split()
            if sorted(header) != sorted(COLUMNS):
                raise RecordError(f"{path}: header {header} is not the columns {list(COLUMNS)}")
            with warnings.catch_warnings():     # an empty body is reported below, not warned
                warnings.simplefilter("ignore", UserWarning)
                data = np.loadtxt(f, ndmin=2, comments=None)
    except OSError as e:
        raise RecordError(f"{path}: cannot read: {e.strerror or e}") from None
    except ValueError as e:
        raise RecordError(f"{path}: garbled data: {e}") from None
    if data.shape[0] < 2 or data.shape[1] != len(COLUMNS):
        raise RecordError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                          f"expected rows of {len(COLUMNS)}")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: non-finite values")
    t, vif, vgate = (data[:, header.index(name)] for name in COLUMNS)
    if np.any(np.diff(t) <= 0):
        raise RecordError(f"{path}: time is not strictly increasing "
                          f"(row {int(np.argmax(np.diff(t) <= 0)) + 3} of the file)")
    return t, vif, vgate


def spectrum(t, x, t_start):
    """Peak amplitude spectrum (complex, 5 MHz bins) of x over [t_start, t_start + T_WIN)."""
    grid = t_start + DT * np.arange(N)
    return np.fft.rfft(np.interp(grid, t, x)) * 2 / N


def bin_of(f):
    return round(f / F_BIN)


def dbv(a):
    return 20 * np.log10(a)


def dbm(vd):
    """Power of a tone of differential amplitude vd in dBm referred to R_REF."""
    return 10 * np.log10(vd ** 2 / (2 * R_REF) / 1e-3)


def measure_level(p_path, n_path):
    """Amplitudes and figures of one drive level, from its two records."""
    tp, vif_p, vgate_p = read_record(p_path)
    tn, vif_n, vgate_n = read_record(n_path)
    if abs(tp[0] - tn[0]) > SPAN_TOL or abs(tp[-1] - tn[-1]) > SPAN_TOL:
        raise RecordError(f"{p_path} spans {tp[0]:.6g}..{tp[-1]:.6g} s but {n_path} spans "
                          f"{tn[0]:.6g}..{tn[-1]:.6g} s: the pair must share its time span")
    for t, path in ((tp, p_path), (tn, n_path)):
        if t[-1] - t[0] < T_WIN - SPAN_TOL:
            raise RecordError(f"{path}: record of {(t[-1] - t[0]) * 1e9:.3f} ns is shorter "
                              f"than the {T_WIN * 1e9:.0f} ns window")
    t_start = tp[-1] - T_WIN
    if_p, if_n = spectrum(tp, vif_p, t_start), spectrum(tn, vif_n, t_start)
    g_p, g_n = spectrum(tp, vgate_p, t_start), spectrum(tn, vgate_n, t_start)
    if_odd_c, g_odd_c = (if_p - if_n) / 2, (g_p - g_n) / 2
    if_odd, if_even = abs(if_odd_c), abs(if_p + if_n) / 2
    g_odd, g_even = abs(g_odd_c), abs(g_p + g_n) / 2

    k1, k2 = bin_of(F1), bin_of(F2)
    if g_even[k1] > INVERSION_RATIO * g_odd[k1] or g_even[k2] > INVERSION_RATIO * g_odd[k2]:
        raise RecordError(f"{p_path}, {n_path}: the gate tones of the n record are not the "
                          f"p record's inverted (even part above {INVERSION_RATIO} of the odd)")
    odd_bins = np.arange(1, bin_of(F_FLOOR_MAX), 2)
    m = dict(vd1=g_odd[k1], vd2=g_odd[k2],
             fund_low=if_odd[bin_of(F_IF1)], fund_high=if_odd[bin_of(F_IF2)],
             im3_low=if_odd[bin_of(F_IM3_LOW)], im3_high=if_odd[bin_of(F_IM3_HIGH)],
             even_10=max(if_even[bin_of(F_IM3_LOW)], TINY),
             even_40=max(if_even[bin_of(F_IM3_HIGH)], TINY),
             floor=max(if_odd[odd_bins].max(), TINY))
    for side in ("im3_low", "im3_high"):
        if not m[side] > m["floor"] * 10 ** (FLOOR_MARGIN_DB / 20):
            raise RecordError(f"{p_path}, {n_path}: {side} {dbv(m[side]):.1f} dBV is within "
                              f"{FLOOR_MARGIN_DB:.0f} dB of the floor {dbv(m['floor']):.1f} dBV")
    m["pin1"], m["pin2"] = dbm(m["vd1"]), dbm(m["vd2"])
    # the IM3 phasors referred to their gate tones (X1, X2 complex): IM3 / (X1^2 conj X2) on the lower
    # side (2 phi1 - phi2), IM3 / (X2^2 conj X1) on the upper (2 phi2 - phi1): the mixer's complex
    # third-order transfer at each side, whatever the tones' phases and (to the cube) their levels
    x1, x2 = g_odd_c[k1], g_odd_c[k2]
    m["k3_low"] = if_odd_c[bin_of(F_IM3_LOW)] / (x1 ** 2 * np.conj(x2))
    m["k3_high"] = if_odd_c[bin_of(F_IM3_HIGH)] / (x2 ** 2 * np.conj(x1))
    fund_dbv = (dbv(m["fund_low"]) + dbv(m["fund_high"])) / 2
    iip3_low = m["pin1"] + (dbv(m["fund_low"]) - dbv(m["im3_low"])) / 2
    iip3_high = m["pin2"] + (dbv(m["fund_high"]) - dbv(m["im3_high"])) / 2
    m["figures"] = {
        "iip3_dbm": min(iip3_low, iip3_high),
        "iip3_low_dbm": iip3_low,
        "iip3_high_dbm": iip3_high,
        "pin_dbm": (m["pin1"] + m["pin2"]) / 2,
        "fund_dbv": fund_dbv,
        "im3_low_dbc": dbv(m["im3_low"]) - dbv(m["fund_low"]),
        "im3_high_dbc": dbv(m["im3_high"]) - dbv(m["fund_high"]),
        "im2_leak_10_dbc": dbv(m["even_10"]) - dbv(m["fund_low"]),
        "im2_leak_40_dbc": dbv(m["even_40"]) - dbv(m["fund_high"]),
        "floor_dbc": dbv(m["floor"]) - fund_dbv,
    }
    return m


def injected_vector(ip, conv):
    """The injected vector per IM3 side: the IP's referred IM3 phasor less the conventional copy's.
    Its angle against the opposite of the conventional one (0 cancels; -180..180 deg) and its size
    over the conventional one (1 at 0 deg cancels the whole)."""
    out = {}
    for side in ("low", "high"):
        k_ip, k_conv = ip[f"k3_{side}"], conv[f"k3_{side}"]
        inj = k_ip - k_conv
        out[f"inj_phase_{side}_deg"] = float(np.degrees(np.angle(inj / -k_conv)))
        out[f"inj_ratio_{side}"] = float(abs(inj) / abs(k_conv))
    return out


def find_levels(directory, prefix="twotone"):
    """Tags of the record pairs PREFIX_TAG_[pn].txt in directory, each with both its files."""
    try:
        names = os.listdir(directory)
    except OSError as e:
        raise RecordError(f"{directory}: cannot list: {e.strerror or e}") from None
    found = {}
    for name in names:
        match = RECORD.match(name)
        if match and match[1] == prefix:
            found.setdefault(match[2], set()).add(match[3])
    if not found:
        if prefix != "twotone":
            return []
        raise RecordError(f"{directory}: no twotone_TAG_p.txt / twotone_TAG_n.txt records")
    for tag, sides in sorted(found.items()):
        for side in "pn":
            if side not in sides:
                raise RecordError(f"{directory}: missing file {prefix}_{tag}_{side}.txt")
    if len(found) > 2:
        raise RecordError(f"{directory}: {len(found)} levels {sorted(found)}; one or two expected")
    return sorted(found)


def analyse(directory):
    """The printed figures, from one level or, with the slopes, from two."""
    levels = [measure_level(os.path.join(directory, f"twotone_{tag}_p.txt"),
                            os.path.join(directory, f"twotone_{tag}_n.txt"))
              for tag in find_levels(directory)]
    levels.sort(key=lambda m: m["figures"]["pin_dbm"])
    figures = dict(levels[-1]["figures"])
    if len(levels) == 2:
        lo, hi = levels
        for side, pin in (("low", "pin1"), ("high", "pin2")):
            step = hi[pin] - lo[pin]
            if step < MIN_LEVEL_STEP_DB:
                raise RecordError(f"{directory}: the two levels are {step:.2f} dB apart on the "
                                  f"{side} side; a slope needs {MIN_LEVEL_STEP_DB:.0f} dB or more")
            key = f"im3_{side}"
            figures[f"im3_slope_{side}"] = (dbv(hi[key]) - dbv(lo[key])) / step
    conv = find_levels(directory, "conv")
    if conv:
        if len(conv) != 1:
            raise RecordError(f"{directory}: {len(conv)} levels of conv_ records; one expected")
        c = measure_level(os.path.join(directory, f"conv_{conv[0]}_p.txt"),
                          os.path.join(directory, f"conv_{conv[0]}_n.txt"))
        if abs(c["figures"]["pin_dbm"] - figures["pin_dbm"]) > PIN_MATCH_DB:
            raise RecordError(f"{directory}: the conventional copy is driven at "
                              f"{c['figures']['pin_dbm']:.2f} dBm, the injected mixer at "
                              f"{figures['pin_dbm']:.2f} dBm: not comparable")
        figures["iip3_conv_dbm"] = c["figures"]["iip3_dbm"]
        figures["injection_gain_db"] = figures["iip3_dbm"] - c["figures"]["iip3_dbm"]
        figures.update(injected_vector(levels[-1], c))
    for name, value in figures.items():
        if not np.isfinite(value):
            raise RecordError(f"{directory}: {name} is not finite")
    return figures


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) > 1:
        print("usage: python3 -m im2mix.iip3 [DIR]", file=sys.stderr)
        return 2
    directory = args[0] if args else os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("iip3: error: no DIR given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = analyse(directory)
    except RecordError as e:
        print(f"iip3: error: {e}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
