"""The model bench: `python3 -m model [--no-noise]`, a command bench of signoff/mixer.toml.

Runs the block simulations of one corner in $SIGNOFF_DIR, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST
(the cells, extracted where drawn), evaluates the Volterra model (model.volterra, the reference's
Section 2) and the noise estimate, and prints one `name = number` a line:

    iip3_dbm            IIP3 at 10 MHz spacing, the worse side (model.iip3_dbm)
    iip3_conv_dbm       the same for the conventional mixer (D2 = 0), the quad's floor in
    inj_phase_low_deg, inj_phase_high_deg  the injected vector [H3_total - H3_total(D2 = 0)] against the
                        opposite of H3_total(D2 = 0), floor in both, at 2 w1 - w2 and 2 w2 - w1 (0 cancels)
    inj_ratio_low, inj_ratio_high  its size over |H3_total(D2 = 0)|
    floor_iip3_dbm      the quad and load's own IM3 alone, referred to the gate
    nf_dsb_db           DSB noise figure over a 1-20 MHz IF, an estimate from .noise (model.nf_dsb_db)
    nf_phase_avg_db     the same with the quad's noise averaged over eight LO phases (reported)
    cg_db               conversion gain, differential gate to differential IF, 20 MHz IF
    iip3_<N>mhz_dbm     IIP3 at N MHz spacing, 1 to 40 MHz
    h3_uninjected_sign  -1: the transconductor's own H3 is compressive (injection can cancel it), +1 not;
    h3_uninjected_compressive  1 when it is compressive, else 0
    injected_term_phase_deg  the injected term of H3 against the opposite of the own H3 (0: it cancels)
    ... and the inputs (gm1, g'm1, g''m1, body ratio, M1's drain terms, the quad's input admittance
    Y_q, r_ds,deg, g_m,deg, Cdeg, D2) for the record.

Any failed simulation or unreadable output prints nothing but the reason (stderr) and exits 1.
"""

import os
import sys

from .mixer import simulate
from .volterra import ModelError


def main(argv):
    noise = "--no-noise" not in argv[1:]
    env = {k: os.environ.get(k) for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")}
    missing = [k for k, v in env.items() if not v]
    if missing:
        print(f"model: {', '.join(missing)} not set (the model runs as a signoff command bench)",
              file=sys.stderr)
        return 1
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(env[k]):
            print(f"model: {k} = {env[k]} is not a file", file=sys.stderr)
            return 1
    try:
        res = simulate(env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                       float(env["SIGNOFF_TEMP"]), noise=noise)
    except (ModelError, ValueError, OSError) as e:
        print(f"model: {e}", file=sys.stderr)
        return 1
    print("model: Volterra kernels (the reference's Section 2) from block simulations at this corner; "
          "the noise figure is an estimate from .noise at both switch states")
    for k, v in res.items():
        print(f"{k} = {v:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
