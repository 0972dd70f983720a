# HANDOFF: the quad's floor drawn down (dp and dn short and narrow, the gm_stage-quad join drawn)

Branch wt-layout, from main at 6258bec. Design review H4. Commits, oldest first:

- ff28974: quad and gm_stage dp/dn drawn short and narrow; layout/join.tcl and layout/join.mk (the join
  drawn and extracted); cw_dp, cw_dn in spice/wire_loads.spice set to the drawn join; the layout fault
  patch made again for the new quad script.
- d3d8c72: gm_stage's DC path (s1/s2, collector, Mdeg, vss columns) sized for electromigration; the two
  layout pictures drawn again.
- this file's commit: HANDOFF.md alone.

Every figure below names the command and the commit it ran on. "before" runs were made on a copy of the
worktree at 6258bec (/tmp/wtl/before, /tmp/wtl/before2), "after" runs on a copy at d3d8c72
(/tmp/wtl/after2) unless named otherwise; each copy had `make build` run in it.

## What changed, and why

### quad (layout/quad.tcl)
- The common-centroid order is now top row M6 M5 M4 M3, bottom row M3 M4 M5 M6 (was M3 M5 M6 M4 /
  M4 M6 M5 M3). Each device still has one group in each row at point-symmetric places, so every
  device's centroid is still the array's centre. What changed: dp's devices (M3, M4) now sit in the
  bottom row's left half and the top row's right half, dn's in the other two halves, so each of dp
  and dn needs metal over half a row only, and the array is the mirror image of itself about x = 0
  with dp<->dn and lop<->lon exchanged. Before, dp's groups took the outer columns and dn's the inner
  ones, so dp mirrored into dp and both nets needed full-length tracks.
- dp and dn: one narrow metal2 track each over its half row, on the row's inner edge (next to the gate
  buses). That puts it 2.3 um from the nearest IF track; before, the gap was 0.4 um over the whole row.
  The bottom-row and top-row tracks of each net are joined across the row gap by short risers at
  x = -1.53 / +1.53 um (where the gm stage's dp/dn risers are). The two risers must cross once: dp
  crosses on metal3 and dn on metal4. That is the only place where the drawing is not a mirror image.
  The same risers carry on down on metal3 to the ports dp and dn on the block's bottom edge. The metal3
  trunks that dp and dn had at both row ends are gone. The IF tracks and their end trunks stay
  (ifp/ifn trunks are now the same on both sides; port ifn is on the right inner trunk).
- Width rule (say the rule): the kit's electromigration limits from its technology LEF
  ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__max.tlef, Iavg_max at
  Tj = 90 C): metal1/metal2 2.8 mA/um, metal3/metal4 6.8 mA/um, 0.29 mA per via1 cut, 0.48 mA per
  via2 or via3 cut. The design current is I_SIDE = 3.4 mA a side. Measured after the redraw: 2.21 mA
  at tt (model's i_m1_ma), 3.01 mA at fast_hot (model), and 3.28 mA at fast_hot from the headroom
  bench's load reading at the LO peak. 3.4 mA covers the worst of these by 4 %. A half-row track carries at most I/2, so it is 0.61 um wide (it was 0.86). The riser
  below the bottom row carries all of I: 0.5 um of metal3. The crossing risers carry I/2: 0.4 um. Each
  row junction has 4 via2 cuts, plus 4 via3 cuts for dn's metal4 (counted in the GDS). Each source
  stripe's via1 carries at most about 0.2 mA.
- Block size went from 43.17 x 25.82 um to 37.46 x 25.77 um (quad.area_um2 965.16, limit 2000).

### gm_stage (layout/gm_stage.tcl)
- dp/dn drain straps: 0.65 um wide (were 0.8). s1/s2 moved to the finger's outer edges. dp and dn are
  placed so that the dp-dn gap is twice the dp-s1 gap, because dp-dn coupling loads the differential
  pair twice: dp-s1 gap 0.475 um (was 0.3), dp-dn gap 0.95 um (was 0.3). The dp and dn risers are
  0.5 um, each joined to its strap by a row of 8 via2 cuts under a metal3 pad. Before, a single
  0.28 um via2 cut carried the whole 2.2 mA, 4.6 times the kit's limit. The risers are still mirror
  images: both span from the dn strap to the top edge, as before.
- The DC path is sized to the same rule. This was found while sizing dp/dn, and it is in this file, so
  it was fixed here (commit d3d8c72). Each side's current runs from M1's sources through s1 (s2), a via
  stack to the metal4 collector, a via stack to Mdeg's drain strap, then Mdeg's source strap and the
  vss columns. Before, it passed through one via2 cut and one via3 cut at each stack, and 4 via1 cuts
  from Mdeg's source strap to each vss column, with 0.8 um straps at the 2.8 mA/um limit at tt. Now
  the straps are 1.22 um, each stack has 3 x 3 via2 and 3 x 3 via3 cuts, there are 36 via1 cuts over
  a metal1 band to each vss column, and the columns are 1.25 um wide. The stacks stay 1.6 um from the
  MIM arrays (capm.11; see the design notes below).

### The join (layout/join.tcl, layout/join.mk; spice/wire_loads.spice)
- The quad abuts the gm stage's top edge, on the same axis. Its dp/dn ports meet the gm stage's dp/dn
  risers end to end (same x, same width, both metal3), so the join draws no metal of its own.
  layout/join.tcl reads the two built GDS files, places them, and extracts three things flat in one run
  with one extraction style (capacitance and coupling): the placed pair, gm_stage alone, and quad alone.
  The join is each net's total in the pair less the two blocks' totals. It writes build/layout/join.txt
  and build/layout/join.gds. `make layouts` runs it through layout/join.mk (seconds).
- Figure (`make layouts` on d3d8c72, build/layout/join.txt): dp 99.681 fF in the pair against 55.712
  (gm_stage) + 44.003 (quad), so the join is -0.034 fF. dn: -0.032 fF. Slightly below zero: the
  abutting metal shields a little. So cw_dp and cw_dn are now 0 (were a 25 fF estimate each), with a
  comment that names the script and the run.
- The make fragment fails the build if cw_dp or cw_dn in the wire-load file differs from the drawn
  join by more than 0.05 fF (a join below zero counts as 0). Tried with cw_dp = 25f: the build fails
  with "join: cw_dp in spice/wire_loads.spice (25 fF) is not the drawn join (0 fF, ...)".
- Nothing else in wire_loads.spice changed. Its header now says that the gm_stage-quad join alone is
  drawn.
- Placed this way, with no top-level layout: the quad's 11 um of riser from its bottom row to its
  bottom edge (past the RLO resistors, which reach 12.9 um below the array's axis) is counted in the
  quad's own extraction.

### Fault patches
- tests/faults/quad_m6_drain.patch made again for the new quad script (same one-line slip: M6's drain
  on ifn), with its header kept. `patch -p1 --dry-run` applies all four patches in tests/faults/ to
  the worktree at d3d8c72, c1_decade_small among them. See the sign-off section for its run.

## Figures

### 1. Capacitance on dp and dn, before and after (tt)

Magic's extracted wiring (`signoff extract signoff/quad.toml`, likewise gm_stage; sum of all C lines
on the net in build/extracted/CELL.spice):

| block, net | before (6258bec) | after (d3d8c72) |
|---|---|---|
| quad dp / dn | 66.66 / 64.89 fF | 44.00 / 43.84 fF |
| gm_stage dp / dn | 59.58 / 59.57 fF | 55.71 / 55.71 fF (55.30 at ff28974) |
| join (cw_dp / cw_dn) | 25 / 25 fF (estimate) | 0 / 0 fF (drawn; -0.034 / -0.032 extracted) |

Quad dp after, by neighbour: ifp 15.19, ifn 15.97, lop 3.99, lon 5.18, dn 1.81, vss 1.69, vb_lo 0.17 fF
(before: ifp 25.31, ifn 18.76, lop 4.90, lon 4.89, dn 5.49, vss 6.92, vb_lo 0.39). Most of what is left
is the generated devices' own metal1/li1 source stripes beside their drain stripes (dp to ifp/ifn) and
beside the gate pads and straps (dp to lop/lon). The hand-drawn metal that dp adds is now one 0.61 um
half-row track per row and the risers. This split was read from the geometry and the before/after
difference; it was not extracted separately. The 22.7 fF that dp lost is the hand-drawn metal that was
removed. In gm_stage, the remaining 39.8 fF from dp to s1 is likewise M1's own drain stripes between
its source stripes (20 units x 2 sides x 5 um); moving the straps changed it by 0.3 fF.

The switches' own junctions, gate overlap and channel, against the wiring. This is an ngspice
operating point and AC run of the extracted quad, written for this measurement and not committed (decks
in /tmp/wtl/cdp/c_*.sp). Set-up: tt models; dp and dn fed 2.25 mA DC each, AC +1/-1 A at 2.42 GHz;
ifp/ifn at 1.255 V; vb_lo 1.2 V; LO at its crossing (lop = lon = 1.2 V) or peak (1.647 / 0.753 V). The
figure is C = Im(2 / (v_dp - v_dn)) / omega: dp's effective capacitance with dp-dn coupling counted
twice. Run once with the netlist as extracted, and once with its Cw lines removed:

| LO | devices alone | wiring, before | wiring, after | total before (+ cw_dp 25 fF) | total after (cw_dp 0) |
|---|---|---|---|---|---|
| crossing (dp at 0.378 V) | 173.9 fF | 71.3 fF | 45.7 fF | 270.2 fF | 219.7 fF |
| peak (dp at 0.708 V) | 136.2 fF | 71.3 fF | 45.8 fF | 232.5 fF | 182.0 fF |

dp's load is now 50.5 fF less, 19 % of the total at the crossing. About 80 % of what remains is the
switches' own capacitance, which the wiring cannot touch.

### 2. The model's floor, before and after

Command: `signoff sim signoff/mixer.toml model --corner C -j 1 --out build/signoff/m_C` (before
without --out), one corner at a time, at most two at once. Figures read from the run's
spec/model/C/command.log.

| corner | floor_iip3_dbm before | after | quad_im3_low_dbc before | after | model iip3_dbm before | after |
|---|---|---|---|---|---|---|
| tt | +4.2787 | **+6.4514** | -46.86 | -51.20 | +4.8199 | +7.1231 |
| slow_cold | -0.2438 | **+1.1182** | -35.77 | -38.49 | +0.0221 | +1.3243 |
| fast_hot | (+9.9, design review H4; not run here) | **+11.9083** | (not run) | -62.19 | (+9.32, README) | +10.9573 |
| slow_hot | (not run here) | **+5.4993** | (not run) | -47.45 | (+3.84, README) | +5.4933 |
| fast_cold | (not run here) | **+7.0193** | (not run) | -54.69 | (+4.43, README) | +7.0735 |

At ff28974, before the gm_stage DC-path change, tt read floor +6.4517 and iip3 +7.1240 dBm
(/tmp/wtl/after). d3d8c72 moved them by 0.001 dB.

The floor now runs from +1.12 dBm (slow_cold) to +11.91 dBm (fast_hot), against -0.24 to +9.9 dBm
before. It rose by 2.17 dB at tt and 1.36 dB at slow_cold. The quad's IM3 fell by 4.3 dB and 2.7 dB
respectively, about what note 25's 3.2 dB per 50 fF predicts for 50.5 fF less. The stretch target of
at least +8 dBm at every corner is **not met**: it is met at fast_hot only. It misses by 6.9 dB at
slow_cold, 2.5 dB at slow_hot, 1.5 dB at tt and 1.0 dB at fast_cold.

Why the drawing cannot reach it: about 80 % of dp's remaining load is the switches' own capacitance
(table 1). Taking away all of the remaining 46 fF of wiring would, at note 25's slope, gain about 1.5 dB
of floor: about +2.6 dBm at slow_cold. The floor at slow_cold is set by the switches' own capacitance
and their g_m there. The knobs that remain are the quad's width against its 30 ohm row (note 25: W = 48
halves Q3 but doubles R_on), the LO level, and vb_lo; they are for the knob study, not this layout. The
model's own iip3_dbm row (at least 0 at every corner) rose: slow_cold +0.02 -> +1.32 dBm.

Caution for the retune (design review P1): the floor fell while the injection was not touched. The
model's injected term is unchanged: injected_over_own 1.553 at tt, 2.004 at slow_cold, phase 8.3 and
14.9 deg, the same before and after. The transistors' two-tone was **not** run after the redraw, so
whether the injection now over-cancels is not known.

### 3. Conversion, headroom and on-resistance after the redraw

`signoff sim signoff/mixer.toml conversion headroom --corner C --samples 0 -j 1` on d3d8c72
(mismatch samples left out; the if_offset row was not judged):

| figure | limit | tt | fast_hot |
|---|---|---|---|
| conversion cg_db | >= 8 | 11.281 (README before: 11.10) | 9.682 (README before: 9.56) |
| headroom_m1 (V) | >= 0.05 | 0.2626 | 0.1640 |
| headroom_quad (V) | >= 0.05 | 0.4198 | 0.5173 |
| headroom_mdeg_triode (V) | >= 0.02 | 0.1873 | 0.2412 |
| headroom_bare_copy (%) | -5 to +5 | -1.33 | **-4.77** |
| power_mw (conversion) | | 9.348 | 14.365 |
| i_m1_ma (headroom) | | 2.282 | 3.275 |

All held. headroom_bare_copy sits 0.23 % inside its limit at fast_hot. It is not moved by this work: the
same bench on the before copy (`signoff sim signoff/mixer.toml headroom --corner fast_hot --samples 0
-j 1` in /tmp/wtl/before, 6258bec) prints every headroom figure identical to the last digit (-4.7741 %,
i_m1_ma 3.2754). The headroom figures are DC levels, which the wiring capacitance does not change.

Quad on-resistance (row switch_on_resistance, at most 30 ohm; `signoff run signoff/quad.toml -j 1` on
d3d8c72): tt 21.48, slow_cold 19.82, slow_hot **28.11**, fast_cold 15.10, fast_hot 28.01 ohm. The
devices are unchanged and it reads the same as note 27's 28.1 ohm; the extraction is capacitance only,
so wire resistance does not enter it. gm_stage_gm (at least 19.6 mS; `signoff run
signoff/gm_stage.toml -j 1`): tt 27.42, slow_cold 30.82, slow_hot 26.33, fast_cold 27.73, fast_hot
23.13 mS.

## Sign-off runs and the planted fault

- `signoff run signoff/quad.toml -j 1` in the worktree at d3d8c72: **SIGNOFF PASS** (lock, drc, lvs, pex,
  spec, faults; 31 s). quad.area_um2 965.16, quad.wiring_fF 147.3 (all nets).
- `signoff run signoff/gm_stage.toml -j 1` in the worktree at d3d8c72: **SIGNOFF PASS** (40 s).
  gm_stage.area_um2 26319.
- The planted fault: a fresh copy of d3d8c72 (`git archive`), with `patch -p1 <
  tests/faults/quad_m6_drain.patch` applied, then `make build` and `signoff run signoff/quad.toml -j 1`:
  **SIGNOFF FAIL**, exit 1. lvs fails with "in the layout, port ifp lacks 1 nfet_01v8 source/drain; in
  the layout, port ifn also has 1 nfet_01v8 source/drain". In the clean run above, the faults stage
  applies the same patch and passes (the fault is caught).
- tests/faults/c1_decade_small.patch (not touched) applies to d3d8c72 with `patch -p1 --dry-run`, and
  so do the other two patches in tests/faults/.
- Magic DRC in the build: quad 0, gm_stage 0.
- Not run: `signoff run` on signoff/mixer.toml, .ci/run, twotone (per the brief's rules and time).

## Design notes (worded for doc/design-notes.md)

- **The quad's dp and dn carried 67 fF of wiring against a 25 fF estimate, and the join another 25 fF
  (design review H4).** Cause: dp's devices took both ends of each row, so dp and dn each ran four
  full-row metal2 tracks 0.4 um from the IF tracks and metal3 trunks at both row ends. Fix: an order
  that keeps every device's centroid at the array's centre but puts each of dp's and dn's devices in
  half a row (the array mirrors dp into dn). The tracks are now half-row, narrow to the electromigration
  limit, and 2.3 um from the IF tracks. Short risers at the gm stage's riser places take dp and dn to
  the bottom edge, where the gm stage abuts. Extracted dp 66.7 -> 44.0 fF; the join is drawn at 0 fF.
  The model's floor rose by 2.2 dB at tt and 1.4 dB at slow_cold.
- **In the redrawn quad, LVS first shorted ifp to ifn** (`signoff extract`: "the ports ifp and ifn are
  shorted"). Cause: both sides were given the same trunk order (ifn inner, ifp outer), but the ifn port
  label stayed on the right outer trunk, which is now ifp. Fix: ifn's label on the right inner trunk.
- **The first join extraction found two dp nets**, the gm stage's and the quad's. Cause: layout/join.tcl
  placed the quad with getcell in Magic's default units, not internal ones, so the quad did not sit on
  the gm stage's edge. Fix: the placement is given in um; the pair then extracts one dp and one dn.
- **Moving gm_stage's s1 via stack 0.5 um towards its Cdeg array broke Magic's capm.11 (MIM to
  unrelated metal3).** Fix: the stack's metal3 is kept 1.6 um from the MIM layer (centre at xs + 0.1).
- **The gm stage's DC path was under-sized for electromigration.** One via2 cut and one via3 cut
  (0.48 mA each, per the kit's technology LEF) carried a side's 2.2 mA at every s1/s2 stack; 4 via1
  cuts carried it from Mdeg's source strap to each vss column; the 0.8 um straps sat at the
  2.8 mA/um limit at tt. Fix: straps 1.22 um, 3 x 3 cut stacks, 36 via1 cuts, for 3.4 mA a side.

## Open, for the lead

- The stretch target (floor at least +8 dBm at every corner) is unmet at tt (+6.45), slow_cold
  (+1.12), slow_hot (+5.50) and fast_cold (+7.02). The best figures are in table 2. The wiring is no
  longer what sets it (section 2). This is a finding for the knob study, and it belongs on
  signoff/pending's list if the lead makes it a row.
- The transistors' two-tone was not run after the redraw. The floor fell about 1.4-2.2 dB with the
  injection unchanged; twotone at tt, slow_cold and fast_hot will show whether the injection is now
  too deep (design review P1).
- The before figures at fast_hot, slow_hot and fast_cold were not run here. The before column quotes
  design review H4 and the README's model row (runs on main, not on this branch).
- headroom_bare_copy reads -4.77 % at fast_hot, before and after alike, 0.23 % inside its ±5 % limit:
  a thin margin that this work neither made nor mended.
- signoff/mixer.toml needs no change: the layout keys already point at the rebuilt GDS, and
  layout/join.tcl is built by `make layouts` through its own make fragment (LAYOUTS). No other
  configuration was changed; signoff/quad.toml and signoff/gm_stage.toml are unchanged.
- For doc/design-notes.md: the five notes above. For doc/design_review.rst: H4 (dp/dn drawn, the join
  drawn, the floor per corner), with the runs named here. For the README table: the model row's
  figures.
- The electromigration rule (the kit's technology LEF limits, 3.4 mA a side) is applied to dp/dn and
  to the gm stage's DC path. It was not applied to the quad's IF tracks and trunks (0.86 um metal2
  tracks, each carrying at most half a side's current in normal switching), nor to im2_injector.
- The dp-dn crossing in the quad (dp on metal3, dn on metal4) is the one departure from mirror
  symmetry. It extracts dp 44.00 against dn 43.84 fF.
