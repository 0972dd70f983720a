# HANDOFF: wt-bias (M1's bias matched, power per mismatch sample, stale benches)

## What changed
- xschem/bias_gen.sch: the constant-gm core (MP1, MP2, MN1, MN2, Rs) is now 8 copies (mult=8) of its old unit.
  The per-finger current and every node voltage stay the same (checked below). MRRF and MPRF are not changed.
  Why: a DC study (an .op of the conversion deck over the 8 seeds, scratch deck outside the project) split M1's
  spread (-17.9..+16.4 %, one core copy) into three parts. The core's current moved -13.1..+13.6 %, driven
  mainly by MP1 against MP2, whose current ratio the loop doubles. The MPRF/MP2 mirror moved -4.8..+2.6 %.
  M1 against MPRF moved -5.6..+1.1 %. Making MRRF and MPRF 10 times larger (10 times the replica current)
  moved no sample by more than about 2 points, so they were left alone. The cost is 8 x 2 x 16 uA of core current.
- benches/conversion.sp: now prints i_m1_ma, the mean of M1 and M2 from the loads' drop. RL comes from an 8 x 8
  series-parallel array of RL's unit, so that the bare copy's own mismatch draw is 1/8.
- signoff/mixer.toml: two new reported rows, power_mismatch and m1_current_mismatch (stretch, tt, 8 samples).
- benches/ifpole.sp: vb_lo is now read with the LO's sources opened.
- benches/im2_injector_lp.sp: vb_a, vb_3 and vr2 now come from bias_gen instanced in the deck.
- Deleted benches/bias_dc.sp (its loads copied the old block plan) and benches/twotone_conv.sp (twotone
  already runs the conventional copy). I removed the mention in benches/twotone_ports.spice.
  **Still stale, in a file I may not edit:** spice/conv_core.spice line 4 still names twotone_conv.

## Figures (all drawn blocks extracted)
- `signoff sim signoff/mixer.toml conversion --corner tt --samples 8`, run on a copy of the worktree with
  1b6811d's bias_gen:
  - power 8.971..10.281 mW, nominal 9.753
  - M1 1.910..2.273 mA, nominal 2.132 (-10.4..+6.6 %)
  - cg 10.43..11.45 dB, nominal 11.10
- Before the change: the same command at tt nominal read 9.353 mW, 2.132 mA and 11.10 dB. The before-run's
  samples were stopped for time. For the samples before the change, the figures are design review H5/H9
  (CI of 6258bec: 7.75..10.74 mW, cg 9.81..11.92 dB) and the DC study's M1 spread of -17.9..+16.4 %.
- Power cost: +0.40 mW at tt (9.353 -> 9.753 mW, against the 10 mW row). Sample 6 is still over 10 mW
  (10.28 mW).
- headroom and bias_loop, `signoff sim ... --corner C` at each of the 5 corners:
  - every headroom_* and bias_loop_* row is met
  - the figures match the old build's runs to 4 digits
  - vb_lo 1.061-1.333 V, vdeg 1.092-1.208 V
- ifpole at every corner: 142.8-236.1 MHz (>= 40), met.
- powerdown at fast_hot:
  - unpatched: 0.0079 uA, met
  - with rb2_replica_to_vdd applied to a copy (`patch -p1` applies unchanged): 113.5 uA, powerdown_current
    fails as it should
- `signoff run signoff/im2_injector.toml` on the copy: SIGNOFF PASS.

## Not done
- **Conversion at the four corners other than tt, and system at tt, were not run before the deadline.**
  system was started and had not finished.
- Not done: the text fixes of the device notes (quad's vb_lo, Mdeg's vdeg in gm_stage, Rb2 "carries no DC" in
  im2_injector, bias_gen's T lines 8, 12 and 13 that cite bias_dc) and doc/blocks.md. The figures for them are
  in the runs above.
- M1 still spreads -10..+7 %: the rest comes from vdeg's replica mismatch (F3, P4) and M1 against its replica.
