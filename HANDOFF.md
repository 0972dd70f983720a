# HANDOFF: the model sees the drain (design review H1, H6, P1, P3)

Branch wt-model. Figures come from the model's own code at ac3c6a5 (the second-order quad runs), run on
block records in build/mrun/CORNER/ (the headers are copies of the signoff run folder's header.spice, the
netlist is its cells.spice) through `python3 -m model --no-noise`, then the quad deck's runs through
build/mrun/rerun_quads.py (the same calls simulate() makes) and read with mixer.read_records + evaluate.
This was not one `signoff sim` per corner; the signoff bench was run only at fast_cold under the fault (below).

## What changed
1. H6: read_d2 now divides by X2 conj X1 (the +df product). Its test has tones that start at 0.4 and -1.1 rad
   and a known D2 of +-40 deg, so a conjugated reference, a conjugated D2, a factor of 2 or a flipped sign
   all fail it. The D class still gives conj for negative sums.
2. P3: floor_terms raises ModelError when the quad's IM3 sits less than 20 dB above the record's floor,
   and there is no fallback bound any more (tests cover it). Every corner run read above the floor
   (quad_im3_above_floor = 1), so the drive was left as it was.
3. H1: devices.sp sweeps M1 over V_G x V_S x V_D: 9 x 9 x 9 points, and the drain spans the dp swing
   from dp_cross_v to dp_peak_v. The fit is taylor3d, with a test on a known polynomial. The bare M1's
   drain C at 2.4 GHz and gm_stage's wiring C on dp load the drain as c_extra. The new deck quad_y.sp
   gives the quad's LO-averaged Y_q. It uses antiphase tones at 2.41-2.50 GHz and in-phase tones at
   5-35 MHz and at 4.845-4.925 GHz, on offsets chosen so that no tone lands on another's image.
   Transconductor solves the kernels order by order with the drain's KCL; its docstring writes out the
   equations. Tests: with the drain held and no drain terms it matches the old formulas; a finite drain
   load worked by hand; the worse side in either order.
4. New printed figures: iip3_conv_dbm, inj_phase_low/high_deg, inj_ratio_low/high and floor_iip3_dbm
   (from the bare quad). Each has a hand-worked test, including a sign slip and a swapped side.
5. A new mechanism, read from the quad's own block runs. The quad deck runs three times: bare, then
   carrying M1's second-order currents as computed by the kernels (f2-f1, 2f1, 2f2, f1+f2, in phase on
   dp and dn), once with D2 = 0 and once with D2 injected. The IM3 of the conventional mixer and of the
   IP take the matching run.

## Figures (model) against the transistors (twotone.iip3_conv_dbm from the signoff run of 111fef5)
| corner | iip3_conv model / twotone | inj angle low/high (model) | ratio low/high | iip3_dbm |
|---|---|---|---|---|
| tt | +5.41 / +5.24 | +5.2 / +1.6 (twotone +42 / +35) | 0.78 / 0.79 (1.15 / 1.14) | +11.77 |
| slow_cold | +2.82 / +2.66 | +15.6 / -2.6 | 1.01 / 1.03 | +8.54 |
| slow_hot | +5.19 / +4.77 | +17.7 / -2.8 | 0.70 / 0.72 | +9.29 |
| fast_cold | +4.34 / +3.74 | -3.2 / +12.0 | 0.42 / 0.43 | +6.65 |
| fast_hot | +8.13 / +7.23 | +9.8 / +23.1 | 0.24 / 0.25 | +9.22 |
The conventional IIP3 is within 2 dB at all five corners (the worst gap is +0.90 dB, at fast_hot).
The injected-vector angle is still about 37 deg short of the transistors at tt, so that target is open.
The twotone per-corner vectors (/work/runs/twotone_vectors.txt) had not appeared, and the other corners
were not compared. The model's IIP3 of the IP (+6.6 to +11.8 dBm) is well above the transistors (+6.25 at
tt): the model is optimistic about the injection, and that is a defect of the model.

## Attempts on the injected-vector angle (tt)
- Step 3's model as built (drain loaded, bare quad floor): conv +4.05 dBm, angle -38 / -40 deg, 0.53.
  The floor (16 x H1 at -105 deg) sets the frame. The injected term against H1 (+11 deg) matches the
  transistors' (+10 deg); the conventional H3 is what is off.
- Attempt 1, with the drain's C (211 fF) inside the quad decks: the floor grew by 4.5 dB (Q3), angle
  -44 deg. Rejected.
- Attempt 2, M1's coefficients averaged over the drain's LO swing: changed by less than 1 deg. Not taken.
- Attempt 3, the quad carrying M1's second-order currents (taken, item 5): conv +5.41, angle +5 / +2 deg,
  ratio 0.78. Still 37 deg short. Open, with these figures.

## Planted fault c1_decade_small (fast_cold, on a copy with the patch, `signoff sim signoff/mixer.toml model --corner fast_cold`)
injected_term_phase_deg -52.3 (row model_injection_phase fails, as it should), inj_phase_low/high -57.4 /
+66.3, inj_ratio 0.11, iip3_dbm +4.51, iip3_conv_dbm +4.34 (unchanged). Without the fault the same figures
are -3.2 / +12.0, 0.42 and +6.65.

## Run time
CPU per corner without noise, under a loaded machine (/usr/bin/time): 260-475 s for the headroom,
devices, d2, quad and quad_y decks, plus about 2 min for the two extra quad runs. That comes to about
7-10 CPU-min a corner, against the aim of 3. Not reduced.

## Open
- The angle target (within 20 deg) is missed. Candidate mechanism, not tried: the LO-periodic (image)
  conversion at dp.
- signoff/mixer.toml was not changed. The bench is invoked as before.
- The model at other spacings reuses the quad's 10 MHz second-order runs.
