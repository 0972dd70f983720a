# HANDOFF: the knob study (branch wt-knobs)

Every figure below comes from runs on the circuits of ff81aef (the branch's base, whose circuits equal
8a2ced4's); the scripts that made them are at the commits named. No circuit, bench, model/, signoff/ file or
shared document was edited. signoff/mixer.toml is unchanged.

## What changed

- `scripts/knob_study.py` (new). Subcommands:
  - `run --base DIR --corner C --out OUT [-j 3] [--knobs ...]`: each knob applied to a copy of the model's
    netlist (the `cells.spice` a model run leaves) or, for the LO's swing, to copies of the model's decks.
    The model's staged functions (model.blocks.run, model.mixer read_m1 / read_records / transconductor /
    second_order_drive / evaluate) are imported, not edited. A block run is redone only when its inputs differ
    from the base run's: its parameters (20 uV on the operating point, 1e-5 relative otherwise) or the cells it
    includes (d2: gm_stage, im2_injector, bias_gen; quad decks: quad, if_load, and vb_lo read from the headroom
    run). Otherwise the base's record is copied. headroom always runs (seconds), through a copy of the deck
    that also prints the supply current, vr2 and vb_deg at the LO's crossing. Noise runs are not made.
    Before any knob runs, the base is evaluated again from its own records, and the run fails unless it
    reproduces the base run's printed IIP3, vector and floor. Each corner's base did.
  - `check --knob K --twotone-base DIR --out OUT`: the two-tone bench's deck as the sign-off run wrote it,
    with the knob's edit on a copy of its cells, then `python3 -m im2mix.iip3`.
  - `samples --headroom-dir DIR --out OUT`: the headroom bench's 8 mismatch samples (from `signoff sim
    ... headroom --samples 8`) run again with probes: supply, vr2, vb_3, and M1a's, M2a's and M3a's currents.
  - `table`: writes doc/knob_study.md from the results. Its first lines say that it is generated and name
    the generator and the commit.
- `Makefile`: target `knobs` (with comment; KNOB_BASE, KNOB_OUT, KNOB_CORNERS, KNOB_CORNER_KNOBS,
  KNOB_CHECK, KNOB_TABLE_ARGS), outside CI.
- `tests/test_knob_study.py`: 16 short tests. They cover the per-unit slope worked by hand, the same slope
  in both orders and with a negative step, angles differenced across +-180 deg, a knob that did not move,
  a missing figure, garbled model output (empty, only the reason, nan, a non-number, a traceback after the
  figures, a figure printed twice), a missing results file, and an edit that finds no device. All of them
  pass (`/work/ci/build/venv/bin/python3 -m pytest -q tests/test_knob_study.py`: 16 passed; this worktree
  has no build/venv, so I ran the CI clone's venv. I did not run the whole test suite).
- `doc/knob_study.md` (generated).

## Commands and commits

- Base records: the model bench's folders of the clean-clone partial sign-off run of 8a2ced4,
  /work/ci/build/signoff/mixer/spec/model/{tt,slow_cold,fast_hot}/. Read only; never rerun.
- tt, every knob (script at 4262b5d):
  `python3 scripts/knob_study.py run --base /work/ci/build/signoff/mixer/spec/model/tt --corner tt --out /work/runs/knobs/out -j 3`
- slow_cold and fast_hot, side by side with one simulation each (script at 4262b5d):
  `... run --base .../model/$c --corner $c --out /work/runs/knobs/out -j 1 --knobs m1_current,vdeg,c2,m3a,c_dp`.
  I stopped each of these runs (their own PIDs) once its c2 knob was done, to stay within the budget, so
  m3a and c_dp are not finished at those corners.
- The two-tone check (tt, M1's current): `python3 scripts/knob_study.py check --knob m1_current --twotone-base /work/ci/build/signoff/mixer/spec/twotone/tt --out /work/runs/knobs/check_m1_current`.
  It took 25 minutes of wall time with the machine busy.
- Mismatch: `signoff sim signoff/mixer.toml headroom --corner tt --samples 8 -j 1 --out /work/runs/knobs/mm_hr`,
  then `python3 scripts/knob_study.py samples --headroom-dir /work/runs/knobs/mm_hr/spec/headroom --out /work/runs/knobs/mm_probe`.
  The nominal probe values (below) come from the same probes on that run's tt deck, run by hand in
  /work/runs/knobs/mm_nom_probe.
- The table (7eecedb): `python3 scripts/knob_study.py table --out /work/runs/knobs/out --md doc/knob_study.md --check m1_current:/work/ci/build/signoff/mixer/spec/twotone/tt/post.log:/work/runs/knobs/check_m1_current/post.log --samples /work/runs/knobs/mm_probe --records /work/ci/build/signoff/mixer/spec --about "..."`.
- Budget: 208 CPU-minutes of model block runs (summed from each run's stages.txt), 25 for the two-tone
  check, about 2 for the mismatch probes, and a few minutes of the stopped m3a runs: about 240 in all. At
  most three of my simulations ran at once.

## Results (the model per unit of each knob; doc/knob_study.md holds every column)

Steps: +10 % of the device unless named. "per step" is the change for that step.

At tt (model; injected vector 0.87 at +5.6 deg low, 0.85 at +2.9 deg high; transistors 1.08 at +32 / 1.07 at +24):

| knob | angle low / high per step (deg) | ratio per step | floor IIP3 per step | main cost per step |
|---|---|---|---|---|
| M1's current (+0.172 mA) | +1.9 / +1.6 (transistors: -3.8 / -3.6) | -0.002 / +0.003 (transistors -0.063 / -0.045) | +0.97 dB | +0.61 mW (10.32 mW: over the limit), CG fast_hot +0.22 dB, NF -0.17 dB (est.) |
| Cdeg (+1.63 pF) | -0.4 / -0.5 | -0.007 | -0.05 dB | 1620 um2 of MIM |
| Mdeg's width with its replica | +0.3 / -0.2 | -0.02 | 0 | none seen |
| vdeg (+27.6 mV) | -0.0 / +0.1 | -0.083 / -0.081 | -0.02 dB | vr2 +32 mV (worse at the crossing) |
| M1a's current | 0 / 0 | -0.06 | 0 | +0.04 mW |
| Rb1 | +0.1 / -0.1 | +0.02 | 0 | preset 74.8 ns > 68.7 ns: over the limit (1.0 % of Rb1 C1 is all the room left) |
| R1 | +1.2 / -1.2 | +0.02 | 0 | area 3 um2 |
| C1 | +1.3 / -1.3 | +0.01 | 0 | preset over, as Rb1 |
| C2 | +1.3 / -1.3 | -0.01 | 0 | 60 um2 |
| M3a's gain with its replica | -0.2 / +0.2 | +0.12 | 0 | vr2 +41 mV (worse at the crossing) |
| R2 with its replica | +1.2 / -1.2 | +0.05 | 0 | vr2 +18 mV (worse) |
| the quad's width (+8.4 um) | +0.8 / +0.7 | 0 | -0.12 dB | small |
| vb_lo (+16.5 mV, MPLO +25 %) | +0.2 / +0.2 | +0.007 | +0.09 dB | +0.07 mW |
| the LO's swing (+1 dB) | -2.3 / -1.9 | -0.00 / -0.01 | -0.52 dB | the LO driver's; CG +0.16 dB |
| 20 fF at dp and dn | +0.2 / +0.2 | 0 | 0 | none: the model sees dp's C only in M1's drain load, not in the quad decks' floor (the mechanism of design note 25 is outside it) |

At slow_cold and fast_hot (model):
- M1's current turns the vector by -1.4 / -5.2 deg per mA at slow_cold and by +13 / +14 deg per mA at
  fast_hot. At tt the model reads +11 / +9.
- vdeg: ratio -4.4 per V (slow_cold), -3.0 (tt), -0.73 (fast_hot). Relative to each corner's ratio that is
  about -3 to -4 per V everywhere. It also turns the sides: slow_cold -8.0 / +4.2 deg per V.
- C2: +-0.16 deg per % (slow_cold), +-0.10 (fast_hot), sides opposite.

The model against the transistors (the two-tone check, tt, MPRF +10 %):
- Transistors: IIP3 +7.63 -> +8.17 dBm, conventional +5.28 -> +5.15, injection gain 2.35 -> 3.02 dB.
  Vector 1.084 at +32.4 -> 1.021 at +28.7 deg (low), 1.070 at +24.1 -> 1.026 at +20.5 (high).
- Per mA of M1's current (the model's +0.172 mA step is taken for both): transistors -22.0 / -21.0 deg and
  -0.37 / -0.26 of ratio; model +11.3 / +9.2 deg and -0.01 / +0.02.
- **The model's angle slope has the wrong sign for the knob with the largest angle effect.** Its per-unit
  angles are not trusted for gm_stage and bias knobs either. The size slopes agree better across corners:
  the model's ratio per corner is 1.08 / 0.87 / 0.24 (slow_cold / tt / fast_hot) against the transistors'
  1.41 / 1.08 / 0.27.

Costs, and how each was estimated:
- Power at tt: 9.72 mW plus 1.8 V times the change of the core's supply current at the LO's crossing
  (an estimate). M1's current costs 1.95 mA of supply per mA, i.e. 3.5 mW per mA. The conversion bench's
  samples show the same slope: 3.6 mW per mA.
- Conversion gain at fast_hot: the model's change at fast_hot where it was run, else the tt change added to
  9.68 dB (an estimate).
- NF at slow_hot: estimated from gm_stage's noise share (0.77) and the model's gm1 change. No noise run
  was made; slow_hot was not run.
- Preset: 5 Rb1 C1 = 68.0 ns at slow_hot scaled with Rb1 and C1, against 68.7 ns.
- Area: drawn bodies only.
- vr2 at the crossing (ss, 1.62 V, 85 C, res low, already 1.1 mV short): the pass device lacks drop there,
  so a higher vr2, or more current from vr2, makes it worse. That covers vdeg up (+1.15 V of vr2 per V),
  M3a's gain (+41 mV per step, and more current), R2 (+18 mV). vdeg down, i.e. deeper injection by vdeg,
  helps. I did not simulate the crossing.

Mismatch at tt (8 fixed-seed samples; nominal probe values: vdeg 1124.3 mV, vr2 1374.7 mV, M1a = M2a
123.6 uA, M3a 64.2 uA):
- Per sample: vdeg 1030-1150 mV, vr2 1281-1379 mV, M3a 52-72 uA, M1a 113-132 uA, M2a 113-145 uA. From the
  sign-off run's records: M1 (conversion) 1.907-2.252 mA, power 8.96-10.21 mW, vector 0.86-2.13 at +30 to
  +36 deg (low).
- The vector's size spreads, its angle hardly. The deepest sample (8, 2.13) has the largest M3a current
  (72 uA) and the lowest vdeg (1030 mV). The shallowest (7, 0.86) has the smallest M3a current (52 uA) and
  the second-highest M1 current.
- vdeg - vr2 follows M3a's current at about 4 kohm (R2 || Rb2): -203 mV at 52 uA, -284 mV at 72 uA. So
  vdeg's spread has two parts. One is vr2's own spread, about +-50 mV: the regulator's reference (RX,
  MDREF 1 x 0.15 um, MPREF) and its pair MA1/MA2. The other is M3a's current against its replica MR3D
  (8 x 1 um against one 1 um device).
- I read these attributions from the probes. I made no per-device mismatch runs.
- M1's current spread is bias_gen's core and M1 against its replica (design note 35). M1a/M2a's spread
  (+-12 %) leaves no mark on the ratio column.

## Design note (worded for doc/design-notes.md)

37. **No retune of the listed knobs cancels the whole uninjected IM3 at every corner inside the limits
    (knob study: `make knobs`, doc/knob_study.md; the model's block runs at tt for every knob, slow_cold
    and fast_hot for three; one two-tone run at tt).**
    To cancel, the injected vector must stand at 0 deg with a ratio of 1 on both sides. The transistors
    read it at +32 / +24 deg and 1.08 (tt), +81 / +59 and 1.41 (slow_cold), and +19 / +26 and 0.27
    (fast_hot). Three things would have to move, and none does inside the limits:
    (1) A common rotation of 19 to 81 deg, different at each corner. Only the RF side turns both IM3 sides
    the same way. The one knob that does so on transistors is M1's current: -21 deg per mA at tt, the
    opposite sign to the model's +10. Turning tt alone by -28 deg needs about +1.3 mA, which costs 4.6 mW
    against 0.28 mW of margin; sample 6 already draws 10.21 mW. Even the 10 % step checked (+0.6 mW) fails
    the power row. The model's other rotators are far too weak or barred:
    - the LO's swing: -2.1 deg per dB, and an on-chip divider can only lower it, which turns the wrong way;
    - Cdeg: -0.26 deg per pF, so about +100 pF of MIM;
    - vb_lo: wrong sign, and the quad's headroom stops it first (design note 25);
    - the quad's width: +0.1 deg per um.
    (2) A depth that varies by a factor of 5 over the corners: -29 % at slow_cold, x3.7 at fast_hot. The
    depth knobs change the depth by a fixed ratio at every corner: vdeg about -3.5 per V relative, M3a's
    gain +1.4 % per %, R2, M1a's current. So a corner-dependent depth needs a bias that tracks the
    conventional IM3, and vdeg cannot supply x3.7 at fast_hot inside Mdeg's triode region. Rb1 and C1 are
    barred as well: 5 Rb1 C1 has 1 % of room at 42 MHz.
    (3) Sides that differ by 8 deg at tt and 22 deg at slow_cold. Only the IM2 path's phase turns the sides
    apart: R1, C1, C2 and R2 at about +-0.12 deg per %, so about 33 % of C2 or R1 for 4 deg. That part is
    within reach.
    Cause: the conventional IM3 is not the transconductor's own H3. The quad and load's floor is as large
    as the own H3 at tt (model: floor +7.3 dBm, uninjected transconductor +7.7 dBm) and sits 79 deg from
    it (floor phase -100 deg). The injected term, made in M1, tracks M1's own H3 (the model puts it at +10
    deg from the own H3's opposite at tt, +17 at slow_cold, +3 at fast_hot). It cannot track a sum whose
    phase and size follow the quad.
    Change of the circuit that would: make the conventional IM3 the transconductor's own, with the quad
    and load's floor at least 10 dB under it at every corner. Less capacitance at dp and dn in the
    switches (notes 25, 27, 32; the 30 ohm on-resistance row bounds the width), or a stage that isolates
    dp from the quad's input. Then a depth set by a bias that tracks M1's g''m over the corners. I did not
    simulate either change.
    Failure met on the way: ngspice run outside signoff without `set ngbehavior=hsa` stopped at the first
    .op on bias_gen's nfets ("Fatal: Dsub = -0.197 is negative"). Fix: the study writes signoff's
    ngspice settings (hsa, ng_nomodcheck, one thread) as .spiceinit in each run folder.

## Left out for the budget (about 250 CPU-minutes) or time

- slow_hot and fast_cold: no knob run.
- slow_cold and fast_hot: only M1's current, vdeg and C2 finished. M3a's gain and the dp/dn capacitance
  were stopped unfinished. Cdeg, Mdeg's width, M1a's current, Rb1, R1, C1, R2, the quad's width, vb_lo
  and the LO's swing were not run there.
- The model's noise runs (NF is an estimate), the conversion bench per knob (power and gain are estimates),
  and the crossing (the vr2 cost is qualitative).
- The two-tone check covers only M1's current. The LO's swing changes the decks, not the cells, and
  `check` does not support it.
- Each knob is one-sided (+step), so the slopes are secants and no curvature was measured.
- doc/knob_study.md names scratch paths (/work/runs/knobs, /work/ci/build/...) as the records' places.
  They are not in the repository.

## Open

- The retune's direction (design note 37): the floor first, then a corner-tracking depth; or a power
  budget for M1's current, which the limit does not give.
- The model's angle slope for M1's current has the wrong sign against the transistors (design note 33's
  gap shows in slopes too). Listed as a miss for pending:
  "model_knob_slope: the model turns the injected vector by +11 deg per mA of M1's current at tt, the
  transistors by -22".
