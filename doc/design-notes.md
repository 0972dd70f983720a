# Design notes

Each design failure met while building pec-im2-mixer: what failed, its cause, its fix. Figures name the
run that showed them (`signoff sim signoff/CONFIG.toml BENCH --corner C`, schematic, unless said).

## First cut at typical

1. **Zero RF drive in a two-tone deck.** A scratch two-tone deck showed no tone at the gates. Cause: the
   deck's sign parameter was called `sgn`, which is ngspice's built-in sign function, so `{sgn*vd}`
   evaluated to 0. Fix: the benches call it `rfsign`.

2. **Two-tone floor too high after the preset release.** With the record starting 50 ns after the
   release, the odd 5 MHz bins next to the tones read -71 dBc and IM3 (-60 dBc) came within 10 dB of
   them (scratch prototype, tt). Cause: the injector's high-pass (C1 (Rb1 + R1) = 50 ns) settles for
   several time constants after any step, and the slowly changing vdeg modulates the fundamentals.
   Fix: the record is the last 200 ns of 450 ns (250 ns after the release); the floor then read
   -95 dBc. The design review's run-time budget (R9) allows it: about 15 s of CPU a record at tt.

3. **IM3 cancellation sharp in the IM2 generator's current.** Sweeping vb_a in the scratch prototype at
   tt gave IIP3 +6.3 dBm without injection, +10.6 dBm at 98 uA in M1a, +13.4 dBm at about 60 uA, and
   less again at 50 uA (the injection overshoots, then undershoots). Cause: the cancellation condition
   (the reference's eq. 15) fixes |D2|, which goes with M1a's g'_m, and the phase at 10 MHz, which the
   C1-R1 high-pass and the C2 low-pass set. Fix: M1a, M2a at about 62 uA and C2 = 1.4 pF (both sides of
   IM3 equal): +14.4 dBm in the prototype, with Cdeg raised to 12.2 pF (note 4).

4. **Cdeg below the review's rule.** The first Cdeg (66 x 66 um, 8.75 pF) gave w r_ds Cdeg = 7.7 against
   5 (1 + gm1 r_ds) = 9.1 (r_ds = 59 ohm, gm1 = 14.1 mS from the operating point at tt). Cause: the
   plan's "about 8-10 pF" assumed r_ds about 80 ohm. Fix: 78 x 78 um, 12.2 pF (10.9 against 9.1); the
   rule then holds for any r_ds above 46 ohm. The prototype's IIP3 rose from +13.9 to +14.4 dBm.

5. **IF pole bench read Cdeg's zero.** Driving the RF gates with the quad held, |V_IF/V_gate| rose from
   2 MHz to a peak near 100 MHz and the -3 dB search read 1.4 GHz (run at tt). Cause: at low frequency
   r_ds degenerates M1 and above 1/(2 pi r_ds Cdeg) it does not, a zero in the same decade as the IF
   pole. Fix: the bench drives a differential AC current into the quad's sources (dp, dn) and reads the
   transimpedance to the IF: 97 MHz at tt.

6. **The IM2 path collapsed when fed from bias_gen.** The injector's band-pass peaked at 1.8 MHz with an
   upper -3 dB point of 3.5 MHz, against 2.7-38.8 MHz for the same leaf cell on ideal bias sources
   (injector bench at tt on the first bias_gen). Cause: the IM2 voltage at vdeg is common-mode and the
   bias outputs were not quiet at 1-40 MHz: vdeg reached vb_deg through Rb2, vb_deg moved the M1
   replica and so vb_rf, vb_rf moved the RF gates' common mode through RG, and Cc carried that into
   M1a/M2a: a loop around the injector. With 20 pF on each bias output in a scratch run the band-pass
   came back (3.0-34.4 MHz). Fix: bias_gen's outputs are decoupled and its replicas no longer carry
   vb_deg into vb_rf (see the bias_gen notes below).

7. **The preset switch does not conduct at slow_cold.** The first transmission gate (nfet W=4, pfet
   W=8, pfet well at vdd) measured 38 kohm from y to vb_3 at slow_cold (R1 = 22 kohm there), against
   R_on <= R1/10 (design review R7). Cause: with vb_3 at 0.9 V and a 1.62 V supply, the nfet's V_GS is
   0.72 V against a threshold raised by body effect, and the pfet's well at vdd adds 0.7 V of reverse
   body bias. Fixes tried (injector bench for R_on and a scratch release run for the step at y, both at
   slow_cold and tt): the pfet's well tied to vb_3 (its own n-well, no body effect): 6.2 kohm; pfet
   W=40: 2.7 kohm, but y then stepped by -126 mV at release; n=p=16: 6.1 kohm, -13 mV. A larger gate
   conducts but injects more charge into y, whose fast capacitance is small (C1 in series with node x).
   Chosen: nfet W=8, pfet W=24 with its well on vb_3; the row stays open while R_on is above R1/10 at
   slow_cold (see signoff/pending).

8. **Wake too slow at slow_cold: C1's charge and the LO couplings had to come through weak bias
   outputs.** In the system bench at slow_cold, 130 ns after enable vb_3 was 0.49 V (final 0.90 V),
   vb_deg and vdeg sat at vdd and vb_lo at 1.07 V (final 1.51 V); cm_error_mv read 101 mV and
   tone_error_db 1.35 dB (scratch probe of the system bench). Cause: in power-down x sits at vdd and y
   (through the preset) at vb_3 = vss; at enable C1's voltage moves by about 1.6 V, and during the
   preset that charge (3.2 pC) has to come from vb_3, whose diode branch can only sink and whose mirror
   copy sources 24 uA; vb_lo likewise had to charge the LO's 2 pF couplings from about 30 uA. Fix:
   bias_gen parks vb_3 and vb_lo at vdd in power-down (pfets MU4, MU2; their diodes opened by MSW3 and
   MSWLO, so no current flows), so C1 moves by only about 0.2 V and both nodes only fall at enable,
   through their diodes. The same probe then read cm_error_mv 10.6 mV and tone_error_db 0.14 dB.
   Power-down current at fast_hot: 4.5 nA.

9. **IIP3 at tt fell from +11.3 to +7.0 dBm with the final bias_gen.** Cause: the vb_deg replica
   (I3a about 111 uA, chosen so that Mdeg stays in triode at slow_hot) puts vdeg at 1.20 V at tt, where
   Mdeg is deeper in triode (r_ds 45 ohm, g_m,deg 2.5 mS), so the injected term (g_m,deg r_ds D2 in the
   reference's eq. 11) is weaker. vdeg cannot simply be lowered: it follows vdd (vr2 - I3a R2), and R2
   20% larger raised IIP3 at tt to +7.8 dBm but cut the slow_hot conversion gain from 11.3 to 10.0 dB
   (40% larger: 5.6 dB, Mdeg saturated); scratch variants of the twotone and conversion benches. Fix:
   M1a/M2a (and their replica) W=5 at the same current, which raises g'_m1a at lower V_ov, and C2 from
   1.4 to 2.3 pF to balance the two IM3 sides: +11.0/+11.8 dBm (lower/upper) at tt. A Mdeg gate bias
   that follows the threshold rather than vdd is the better cure; not built.

10. **bias_startup regressed at slow_hot (92.8 to 153.7 ns from the end of the supply ramp) after
    notes 8 and 9.** The mirror copy that feeds the M1 replica (MPRF) left saturation at the end of
    the ramp: vb_rf stood at 1.56 V because vb_deg (the replica Mdeg gates) was 0.18 V low, and vb_deg
    was low because vb_3 was 15 mV high and the 1:4 M3a replica turned that into 88 mV through 4 R2
    (startup bench at slow_hot, waveforms probed in a scratch copy). vb_3 was slow because the
    injector's y, still settling through C1 after the preset's release, pulls on it through R1, and a
    1:4 diode (3 kohm) gives way. Fix: the vb_3 diode and the vb_deg replica are 1:1 with M3a (R2
    replica = R2), four times lower impedance at vb_3, for about 0.17 mA more: 96.8 ns at slow_hot;
    the system bench's cm_error_mv at slow_cold fell from 17.5 to 13.4 mV.
    It also moved vdeg and cut IIP3 at tt from +11.3 to +8.3 dBm (sign-off run); retuned in scratch
    variants of the twotone bench: M1a's current from 75 to 105 uA (MPA 14 fingers) and C2 from 2.3 to
    1.8 pF gave +10.4/+11.4 dBm (lower/upper side) at tt, with slow_hot conversion gain 11.5 dB.

11. **Wake common mode still 13 mV at slow_cold (limit 10 mV).** Three recorded attempts: the first
    bias_gen read 103 mV; parking vb_3 and vb_lo at vdd (note 8) 17.5 mV; the 1:1 vb_3 replica (note
    10) 13.4 mV (system bench at slow_cold). What is left: at the preset's release (141.7 ns after
    enable) x is still 21 mV from final and y 10 mV above vb_3; after the release y settles with the
    high-pass time constant C1 (R1 + Rb1) = 50 ns and moves vdeg through M3a, which is 27 mV low at
    250 ns and shifts the transconductor's current. Not fixed yet; candidates: a shorter high-pass time
    constant with the phase moved to C2 (costs injector low-pass margin), or a Mdeg bias that does not
    follow y's tail. The row stays open in signoff/pending with its best figure.

## Blocks built by the helpers (their failures, as reported by each)

bias_gen (constant-gm mirror, start-up, bias_ok, power-down):

- An L=0.15 pfet leaks 0.44 uA per 10 um at fast_hot with V_SG = 0: every pfet is L >= 0.25.
- The M1 replica's current was 20% low at a larger V_DS than M1; a quad-replica cascode fixed it but
  made vb_rf wait for the slow vb_lo. Back to a plain diode, with 11 mirror fingers (1.23 mA at tt).
- tau of vb_lo was 61 ns with a 10.6 kohm resistor setting the replica common source; a 12 x 5 um diode
  gives 20 ns at tt.
- The start-up kick overshot 6x; a weak kick and doubled core fingers cured it.
- With I3a at 136 uA, vdeg at slow_hot was 0.85 V and Mdeg saturated (settle 552 ns); I3a 111 uA.
- bias_ok taken from the start-up node read high at 0.6 V on a fast_hot supply ramp (ready rose, then
  the sequence reset): a separate run detector now makes it; its pull-down, four L=8 nfets in series
  (two of L=20 fail the operating point at ss), with 50 fF to hold the node against ramp coupling.
- nfet_01v8 W=0.42 with L=15 or 20 fails the operating point at ss (singular matrix); L=8 works.

wake_seq (logic, synthesis, d_cosim view):

- Yosys scripts read no environment variable: the make fragment links the kit's Liberty into build/.
- iopadmap left pre and ready undriven until the kit cells' pin directions were read
  (read_liberty -lib first).
- The d_cosim view was 0.9 ns late against the transistor cells: adc_bridge's default 1 ns delay; set
  to 1 ps. Separate in_low/in_high thresholds could pass a clock edge through "unknown", which Verilog
  counts as two edges: both thresholds are vdd/2.

IIP3 extraction:

- A scratch cubic written with `^` in a B-source made no IM3: ngspice evaluates x^3 as |x|^3 for
  negative x. Test signals are built in Python; decks write x*x*x.

12. **The start-up bench judged bias_gen against stale copies of its loads.** The first startup deck
    carried hand copies of gm_stage, quad, if_load and the injector; by the end of the first cut they
    no longer matched the leaf cells (a transmission gate of nfet W=4/pfet W=8 with the well on vdd,
    C2 2.3 pF, no wire loads) and it read bias_startup 60 ns worst (CI run of 0d7ce27). Cause: the
    same circuit written twice. Fix: startup simulates im2_mixer itself, with the quiet bench ports.
    It then reads 159 ns at slow_hot from the end of the supply ramp (46-59 ns from enable at every
    corner; within 100 ns at the other four corners from the ramp). Cause, not fixed yet: bias_ok rises
    at 1.12 V on the ramp and the preset is released at 1.29 V (pre falls 798 ns into the 1 us ramp),
    so the injector's high-pass (C1 (R1 + Rb1) = 50 ns) is still settling to the rising supply when
    the ramp ends, and through vb_3 and the vb_deg replica it moves vb_rf and the M1 replica's mirror
    current. A supply-level condition on bias_ok (hold the preset until vdd is near its final value)
    is the candidate. The row stays open in signoff/pending.

## Corners, noise and headroom (schematic; `signoff sim` of the benches named, each at the corner named)

13. **Injection tracked nothing: vdeg followed the supply (design review D1).** vdeg = vr2 - I3a R2 with
    vr2 near vdd moved Mdeg's r_ds and so the injected term with supply and threshold. Fix (attempt 1 of
    the tracking): bias_gen makes vb_ref = V_GS(diode at Mdeg's length) + I R_x with I from the
    constant-gm core, so r_ds goes as Rs; an OTA regulator drives vr2 so that a replica of the injector's
    output branch (R2 || Rb2 and M3a copies) sits at vb_ref; the injector returns R2 and Rb2 to vr2.
    bias_loop: vdeg within 3-6 mV of vb_ref, phase margin 67-69 deg, gain margin 21-22 dB at every corner.
14. **Regulator faults met on the way.** The Miller capacitor (1 pF) dragged vr2 below ground at wake and
    o1 took 200 ns to slew (system, slow_cold): Cc 0.4 pF and a 64 uA tail. Then a 45-50 mV offset at
    the slow corners: the mirror load (W=4) needed 1.3 V of V_SG at -20 C and left the input pair in
    triode; W=16 load and a W=120 pass device fixed it.
15. **The gain of injection stays under 3 dB away from tt (attempts 2 and 3).** Sweeps of R_x and the
    M1a current at tt and slow_cold (twotone) and of a forced vdeg at every corner showed the optimum vdeg
    at 1.0 (fast_cold) to 1.2 V (tt, slow) and the two IM3 sides unequal at the slow corners (D2's phase).
    C2 1.8 -> 1.2 pF centred the band-pass near 10 MHz (both sides alike at tt); M3a at half current and
    twice the width left vr2 room at 1.62 V. Result: +9.1 dBm at tt (gain 3.4 dB), +2.4 to +8.5 dBm
    elsewhere with gains of -1.3 to 2.2 dB. Pending, with this analysis.
16. **Headroom at 1.62 V and 85 C (D3, E2).** Fix: M1/M2 W=200 (gm/I up, so RL 330 ohm and a smaller
    drop), the quad's gate bias lowered (common-source replica on nfet_01v8_lvt). headroom: at least
    0.19 V for M1 and 0.21 V for the quad at every corner, and 0.09 V at ss, 1.62 V, 85 C, res low.
17. **The headroom bench first read vb_lo with the LO's DC sources pulling it** (1.41 V against 1.04 V):
    the sources are opened for that operating point.
18. **Noise figure 15.2 dB at tt (D10).** Fix: M1 wider (above), the benches' coupling 2 -> 4 pF.
    noise: 11.8 dB at tt, 13.4 dB at slow_hot (worst). 10 pF read 0.35 dB better but the RF gates could
    not settle for the wake (M1 replica at 45 uA charging 20 pF); a follower on vb_rf offset M1's current
    by 30% at the slow corners and was removed; the M1 replica now runs 1:10 at 180 uA.
19. **Quad on-resistance 30.7 ohm at fast_hot after vb_lo was lowered:** switches W=96.

The layout helpers' failures (DRC rules met in Magic, generator traps) are in their commit messages and
in the scripts' comments; the layouts pass DRC and LVS (signoff run signoff/BLOCK.toml).
20. **The regulated vdeg missed vb_ref by 35-47 mV with the injector extracted, and the headroom
    bench's bare M1 read 8% off the real current (fast_cold).** Cause: the kit's nfet model scales the
    corner's V_t shift by (0.035 * 7 / w + 0.965) with w the instance's whole width, so an nf=8 device of
    W=8 gets a fifth of the shift that eight 1 um devices get; the layout extracts as separate fingers,
    while bias_gen's replicas were nf devices: at ss and ff the M3a replica carried 18-21% other current
    than M3a (a bare-device op at slow_cold and fast_hot; tt agrees within 1%). Fix: the replicas of
    drawn devices (MR3, MR3D for M3a; MRRF for M1), M3a in its schematic, and the headroom bench's bare
    copies are written as the layout extracts them, separate fingers with mult. bias_loop and headroom
    with the three drawn blocks extracted: vdeg within 0.3-3.8 mV of vb_ref, the bare M1 within -4.7 to
    +0.6% of the load's current, at every corner; im2_injector still passes LVS.

## Drawn blocks in the sign-off run (extracted; `signoff sim` of twotone at tt with the layout keys)

21. **With the blocks extracted the injection stopped cancelling: IIP3 +3.7 dBm at tt against +4.8 for
    the conventional mixer (injection gain -1.1 dB; +8.7 dBm and 3.4 dB on the schematic).** Each block
    extracted alone: im2_injector +8.4 dBm (gain 2.6 dB), gm_stage +6.5 (1.0 dB), quad +5.2 (-0.1 dB).
    The IM3 bins' phase against 2 phi(f1) - phi(f2) (the odd part of the IF record) shows why: the
    injected term (the IP's IM3 vector less the conventional copy's) stands at about 45 deg whatever its
    depth, while the conventional mixer's own IM3 turned from 188 deg (schematic blocks) to 148 deg with
    gm_stage and quad extracted (their parasitics at the RF and 2 f nodes), 100 deg from opposition.
    Attempt 1, depth and Mdeg bias (bias_gen MPA W 36-108, MP3 W 12-36, R_x L 34-46): best +4.4 dBm;
    less injection was always better. Attempt 2, the injector's phase (C2 W 14-36 um, about 0.4-2.6 pF,
    and MP3 W 6-48 with the injector schematic): the low-pass turns the two IM3 sides oppositely and moved
    neither far; best +4.7 dBm with the injection nearly off. Attempt 3, M1's current (MPRF W 72-120):
    the core's own IM3 turns with it, 121, 134, 148, 162, 174 deg, towards the injection's opposite; at
    W=120 (M1 about 2.25 mA) IIP3 is +5.18 dBm against +4.94 conventional. Taken: MPRF W=120 with RL
    scaled to 0.8 (242 ohm) to keep the drop; power rises by about 1.6 mW. A full cancellation needs the
    injected term turned by about 50 deg more, which the RF path through Mdeg and Cdeg (w r Cdeg = 3.7,
    design review R5) sets, or M1's current beyond the power limit: a gm_stage redesign, for the model to
    size (IIP3 against Cdeg, Mdeg and M1's bias), not done here.
    The sign-off run of 52ef25e (all rows, drawn blocks extracted) read IIP3 +5.85 dBm at tt and +0.39
    to +8.89 dBm over the corners (conventional +2.56 to +7.42), injection gain -2.2 to +2.1 dB, and
    +1.20 to +7.63 dBm over the eight mismatch samples at tt: with the cancellation detuned the residual
    follows vdeg, which M3a's replica mismatch moves (design review F3). Listed in signoff/pending.
22. **bias_startup gave no value with gm_stage extracted:** the start-up bench still probed M1's drain
    current through an @m device name (design review E3); the probe, which fed no row, is gone.
23. **The latest-phase wake rows missed their own phase check (28.8 ns against 29):** bias_ok rose 1.4 ns
    later with the extracted blocks and the raised M1 current; t_clk set again (13.5 and 15.9 ns), which
    `signoff sim system --at t_clk=...` reads as 30.2 ns to the next edge, cm 2.9 / 3.4 mV.
24. **The vr2 regulator misses its 10 mV at ss, 1.62 V, 85 C with res low (11.1 mV; `make crossings`).**
    Cause: vb_ref is highest there and the pass device MPASS is left about 40 mV, so it runs in triode
    and the loop gain falls to 14 dB (design review F1, F2). Not mended: the cure (less drop across
    R2 || Rb2, or a lower vb_ref there) moves the injection depth, which is open (pending:
    crossing_regulator_headroom).
25. **The model reads IIP3 -0.02 dBm at slow_cold against 0 (python3 -m model, drawn blocks extracted,
    `signoff sim` of the model bench on 268a4d4; tt +4.26, slow_hot +3.44, fast_cold +3.60, fast_hot
    +9.06 dBm; the transistors' two-tone, signoff run of 52ef25e, +5.85 at tt and +0.39 at slow_cold).**
    Cause: the quad and load's own IM3 dominates, not the transconductor's. The model's floor term
    (quad, if_load and bias_gen's vb_lo alone, driven at dp/dn by M1's current and two tones, LO as the
    benches run it) refers to the gate at -0.30 dBm at slow_cold and +3.75 at tt, while gm_stage with its
    injection alone reads +6.5 and +10.5 dBm. The quad's kernel Q3 is the same at 0.25 and 0.5 mA a tone
    (a cubic, not compression); it is 4 dB larger on the extracted quad than on its schematic.
    What was tried, on the model's block records (slow_cold unless named): (1) the injection's depth
    (D2 x 0 to 1.5) and phase (-40 to +40 deg): best +0.04 dBm, at 1.25-1.5 times today's D2 and today's
    phase; (2) the quad's switch width on its schematic: W = 48 um halves Q3 (-7 dB of IM3, conversion
    transimpedance up 1%), W = 192 um raises it 3 dB, so the switches' capacitance at dp, not their
    overdrive, sets it; a smaller LO (-3 dB) lowers Q3 by 4 dB, a larger one (+3 dB) raises it 4 dB;
    (3) vb_lo moved by -0.2, +0.2 and +0.4 V: Q3 +0.4, -0.4 and -1.3 dB, but +0.2 V already leaves the
    quad's headroom row (50 mV at the LO peak) with nothing. Not taken: W = 48 um doubles the switch's
    on-resistance, against the quad's own 30 ohm row (18.5-23.1 ohm now; the row's reason: at most 4.6%
    of the RF current diverted); a quad of W about 64-80 um with a re-drawn layout is the way the model
    points to, not done here. Listed in signoff/pending (mixer:spec:iip3_model).
    The mechanism, on the quad's schematic at slow_cold: 50 fF more on dp and dn raises Q3 by 3.2 dB, so
    the RF current lost into the switches' common-source capacitance, through their current-dependent
    g_m, is what makes the IM3 (the extracted quad has about 75 fF on dp against the schematic's 25 fF of
    wire estimate). The model's floor deck drives dp and dn with M1's current from bench current sources,
    without M1's own drain capacitance: adding an estimate of it (100 fF a side) at tt raises Q3 by 3.7 dB
    and moves the model's IIP3 from +4.26 to +2.13 dBm, 3.7 dB from the transistors' +5.85, so the
    transistors' gm stage and quad do not simply add as the model adds them; the model keeps the bare
    drive, and its floor is the quad's own, as the plan defines it.
26. **The second circuit fault first had no model row to fail:** the model's IIP3 is carried by the quad's
    floor, so a C1 or R1 a decade off moves it by 1-1.4 dB only (on the model at tt: C1 / 10 turns D2
    by +55 deg and cuts it to a third; R1 / 10 by +36 deg). The row model_injection_phase now holds the
    injected term within 45 deg of the own H3's opposite at every corner, which the injection's tuning
    is for (2 to 18 deg over the corners); C1 a decade small turns it by about 55 deg.
27. **The quad's switches narrowed from W = 96 to 84 um (16 fingers of 5.25 um) for the model's IIP3 at
    slow_cold.** With the quad's capacitance at dp and dn setting its own IM3 (note 25), the switches are
    made as narrow as the quad's 30 ohm on-resistance row allows: extracted, 28.1 ohm worst (24.4 at 96;
    80 um once read 30.7 at fast_hot), DRC, LVS and the layout fault unchanged (`signoff run
    signoff/quad.toml` on a copy: PASS). The model on the drawn blocks (`signoff sim` of the model bench
    on a copy with W = 84): +0.02 dBm at slow_cold (was -0.02) and +4.82 dBm at tt (was +4.26); the
    quad's floor term -0.24 and +4.28 dBm. The row is met by 0.02 dB at slow_cold: a thin margin, which
    the quad's floor sets; the headroom bench's bare quad copy follows (w_q = 84).
28. **The planted fault rb2_replica_to_vdd no longer applied** (its patch, "Hunk #1 FAILED", in the fault
    stage of the signoff run of 111fef5): it patched a label of bias_gen's label-only schematic, which was
    redrawn with wires (design review D6). The patch now replaces the Rb2 replica's wire to the vr2 rail
    with a vdd label; on a copy of the project, `signoff sim` of powerdown reads 113.5 uA at fast_hot
    against 1 uA, so the row fails as it should.
29. **clk's window of 32-44 MHz left the preset no room at 44 MHz** (found by the logic bench's reading of
    the sequencer's timing; design review G1): a release of the reset inside dfrtp_1's removal window
    just after an edge may let that edge count, so the preset lasts 3T less up to 2.72 ns (the kit's
    Liberty at ss, -40 C, 1.60 V, 2.5 ns edges), and 3T = 68.2 ns at 44 MHz only just covers 5 Rb1 C1 =
    68 ns. Fix: the window is 32-42 MHz (3T = 71.4 ns) with clk edges of 2.5 ns or faster; the RTL is
    unchanged. Worked out from the Liberty, not simulated.

## The instruments, the floor and M1's bias (drawn blocks extracted)

30. **The conventional copy could not be dropped from the two-tone bench's mismatch samples.** The plan
    was an ngspice netlist `.if (MC_MM_SWITCH == 0)` around the copy (the kit sets MC_MM_SWITCH = 1 in its
    mismatch sections). Cause: any netlist `.if` in a deck with the kit's models, even `.if (1)`, makes
    ngspice lose the kit's parameters ("Undefined parameter [rrdl]", "[cp1f]", ...; a plain .op of the
    twotone deck, with and without the block, with and without hsa behaviour). Fix: none; the copy stays in
    every run, so each sample also carries the injected vector.
31. **A two-tone run at tt with a 5 ps step did not finish within signoff's 30 minutes on this machine**
    (`signoff sim` of twotone at tt, twice, machine busy and then nearly idle). Fix: the two-tone, slope and
    conversion decks step at most 10 ps (gear). At tt with 10 ps: IIP3 +6.197 dBm, conventional +5.252,
    injected vector 1.154 at +43.4 deg (low) and 1.151 at +35.6 deg (high), against +6.25 and +5.24 dBm
    with 5 ps (sign-off run of 111fef5, the same circuit) and the vector read by hand from the CI run of
    6258bec (1.15 at +42, 1.14 at +35); conversion 11.10 dB, 9.352 mW and 0.0106 mV against 11.0986,
    9.3526 and 0.0105 with 5 ps. 20 ps read +5.41 dBm (0.8 dB off) and was not taken; KLU gave no gain
    (17.9 against 18.2 CPU-minutes a run); the system bench at 10 ps read a wake common mode of 1.71 mV
    against 1.03 (more than 0.1 mV apart) and took as long (8.5 CPU-minutes), so it stays at 5 ps. The
    twotone bench's time-out is 45 minutes: a run takes about 18 CPU-minutes with the machine busy.
32. **The quad's dp and dn carried 67 fF of wiring against a 25 fF estimate, and the join another 25 fF
    (design review H4).** Cause: dp's devices took both ends of each row, so dp and dn each ran four
    full-row metal2 tracks 0.4 um from the IF tracks and metal3 trunks at both row ends. Fix: a
    common-centroid order (M6 M5 M4 M3 over M3 M4 M5 M6) that keeps every centroid at the array's centre
    but puts each of dp's and dn's devices in half a row; half-row tracks sized to the kit's
    electromigration limits (technology LEF: metal1/2 2.8 mA/um, metal3/4 6.8 mA/um, 0.29 mA a via1 cut,
    0.48 mA a via2/via3 cut; 3.4 mA a side against 3.28 mA measured at fast_hot), 2.3 um from the IF
    tracks; risers to the bottom edge, where the gm stage abuts (layout/join.tcl places and extracts the
    pair: the join is 0 fF, which spice/wire_loads.spice now holds, and the build fails if they part).
    Extracted dp 66.7 -> 44.0 fF in the quad, 59.6 -> 55.7 fF in gm_stage; the switches' own junctions,
    overlap and channel are 174 fF of dp's 220 fF at 2.42 GHz. The model's floor (model.floor_iip3_dbm,
    `signoff sim` of the model bench at each corner on the redraw, before the new model): tt +4.28 ->
    +6.45, slow_cold -0.24 -> +1.12 dBm; slow_hot +5.50, fast_cold +7.02, fast_hot +11.91 dBm after. The
    stretch (+8 dBm at every corner) is unmet: the switches now set it, and no more wiring can be cut.
    Met on the way: LVS shorted ifp to ifn (a port label left on the trunk that is now ifp); the first
    join found two dp nets (the quad placed in Magic's default units, not um); moving gm_stage's s1 via
    stack broke capm.11 (kept 1.6 um from the MIM layer); gm_stage's DC path ran each side's 2.2 mA
    through one via2 and one via3 cut (0.48 mA each), now 3 x 3 cut stacks, 1.22 um straps and 36 via1
    cuts to each vss column.
33. **The model's own H3 sat at the schematic's phase while the transistors' had turned (design review
    H1).** Cause: M1's drain was held at a DC value. Fix: M1 swept in V_G x V_S x V_D (9 x 9 x 9, across
    dp's LO swing), its drain loaded by the quad's LO-averaged input admittance (benches/model/quad_y.sp,
    with M1's drain junction and gm_stage's dp wiring), the kernels re-derived with the drain's KCL, and
    the quad deck run three times (bare; carrying M1's second-order currents with D2 = 0; and injected).
    With it the uninjected IIP3 lands within 2 dB of the transistors' conventional copy at every corner
    (model / twotone, the model on the blocks before the dp/dn redraw: tt +5.41 / +5.24, slow_cold +2.82 /
    +2.66, slow_hot +5.19 / +4.77, fast_cold +4.34 / +3.74, fast_hot +8.13 / +7.23 dBm). The injected
    vector's angle does not: at tt +5 / +2 deg against the transistors' +42 / +35 (then) and +32 / +24
    (after the redraw, note 34). Three attempts at tt: (1) the drain's 211 fF inside the quad decks: the
    quad's IM3 grew 4.5 dB and the angle went to -44 deg, not taken; (2) M1's coefficients averaged over
    the drain's LO swing: under 1 deg, not taken; (3) the quad carrying M1's second-order currents: taken.
    The injected term alone has the transistors' phase (+11 against +10 deg); what is off is the
    conventional IM3's. A cause not tried: the LO-periodic image conversion at dp. Open (signoff/pending).
    Also fixed: read_d2 divided the +df product by X1 conj X2; it is X2 conj X1 (H6), and the floor now
    fails rather than falls back when the quad's IM3 is under the record's floor (P3).
34. **After the dp/dn redraw the transistors still cancel nothing at slow_cold** (`signoff sim` of twotone,
    this revision less the bias change, one corner each): tt +7.63 dBm (conventional +5.29, gain 2.34 dB,
    vector 1.09 at +32.5 deg low, 1.07 at +24.5 high); slow_cold +1.34 (conventional +3.27, gain -1.93,
    1.41 at +80.5 / 1.38 at +59.3); fast_hot +8.66 (+7.43, gain 1.23, 0.27 at +18.6 / 0.28 at +26.8). The
    redraw turned the vector about 10 deg towards cancelling at tt; at slow_cold it is too deep and too far
    round, at fast_hot too shallow. This is the retune's work (the knob study first), not done here.
35. **M1's current spread with bias_gen's mismatch (-17.9 to +16.4 % over the 8 samples at tt; design
    review H5, H9).** Cause, from .op runs of the conversion deck over the 8 seeds: the constant-gm core's
    own current moved -13 to +14 %, mostly MP1 against MP2; M1 against its replica moved only -5.6 to
    +1.1 %, and replica and mirror (MRRF, MPRF) ten times larger moved no sample by more than about 2
    points. Fix: the core (MP1, MP2, MN1, MN2, Rs) is eight copies of its unit, every node voltage as
    before. Over the 8 samples at tt (`signoff sim` of conversion): M1's current 1.910-2.273 mA (-10.4 to
    +6.6 % of 2.132), power 8.97-10.28 mW (was 7.75-10.74), conversion gain 10.43-11.45 dB; power at tt
    +0.40 mW (9.75 mW nominal). Sample 6 still draws 10.28 mW; the rest of the spread is vdeg's replicas
    (F3, later) and M1 against its replica.
36. **The latest-phase wake rows lost their phase after bias_gen's core became eight copies of its unit**
    (`signoff sim` of system at slow_cold, t_clk = 13.5n: ok_to_edge 5.36 ns against 29). Cause: the
    start-up circuit's fixed current charges eight times the core's capacitance, so bias_ok rises 50.75 ns
    after enable (about 45.9 before) and 51.70 ns at slow_hot (48.3 before; `signoff sim` of system at
    slow_hot with t_clk = 9.5n, a first guess that read 0.42 ns to the next edge). Fix: t_clk 7.1n at
    slow_cold and 8.0n at slow_hot, each worked out from its own run so that an edge falls about 1 ns
    before bias_ok; neither was simulated again at the new value. In those runs the wake's common mode read
    7.64 mV at slow_cold and 7.87 mV at slow_hot (limit 10; 3.40 and 4.08 before) and the tone 0.13 and
    0.09 dB: the slower start eats the wake's margin.
    Simulated since (`signoff sim` of system at each corner with its t_clk): slow_cold at 7.1n reads 30.21
    ns from bias_ok to the edge, common mode 5.03 mV, tone 0.085 dB; slow_hot at 8.0n 30.17 ns, 5.50 mV,
    0.066 dB; both release the preset.
37. **CI did not finish inside its 120-minute cut** (the clean-clone run of 8a2ced4 here took 133 minutes
    and 889 CPU-minutes with the machine shared; design review H8). Where the time went, from that run's
    table (now with the command benches and faults, which it had left out): twotone 22,923 s over 13
    runs, system 9,582 over 7, the model 7,968 over 5, startup 7,060 over 5, conversion 5,090 over 13,
    slope 1,375, the fault c1_decade_small 767. Cuts, each shown at tt with `signoff sim` of the bench
    (busy machine, one thread a run) against the figures before:
    - startup: its "stopped" clock in the ramp runs was a zero pulse of 2 ns period, a breakpoint every
      nanosecond: 92,000 steps in the 21 us ramp. A period of 1 s: 1,100 steps, every figure equal. Its
      settling time is now the interpolated last crossing into the 2% band (it was the last step outside,
      quantised to the step), and runs 1 and 2 step at most 1 ns: settle_ns 36.15 against 36.11 ns with
      0.25 ns (36.03 with the old measure); 5 minutes a corner against about 23.
    - twotone and slope: the records 150-350 ns in place of 250-450 (two time constants of C1 (Rb1 + R1)
      after the release in place of four): IIP3 +7.659 against +7.635 dBm, conventional +5.284 against
      +5.280, vector 1.076 at +32.4 / 1.062 at +24.6 deg against 1.084 at +32.4 / 1.070 at +24.1.
      100-300 ns read +7.27 dBm (not settled) and was not taken. Trapezoidal integration at most 15 ps in
      place of gear at 10 ps: +7.722 / +5.297 dBm, 1.078 at +31.8 / 1.075 at +24.3 deg, 15 minutes a run
      against 19; trapezoidal at 20 ps read +7.36 dBm (not taken). The angles move by up to 0.6 deg between
      these runs, about the resolution that the record's floor gives the difference of two IM3 phasors;
      the dB figures within 0.07. slope at tt: 2.964 / 2.990 against 3.114 / 3.152 with gear at 10 ps and
      3.00 / 3.04 with gear at 5 ps, so trapezoidal at 15 ps sits nearer the 5 ps figures. At the far
      corners with both cuts: slow_cold +1.408 dBm (conventional +3.271, vector 1.40 at +80.0 / 1.35 at
      +58.8 deg) and fast_hot +8.748 (+7.515, 0.28 at +19.5 / 0.28 at +26.8) against +1.339 (+3.279, 1.41
      at +80.7 / 1.38 at +59.0) and +8.660 (+7.401, 0.27 at +18.6 / 0.28 at +26.4) in the CI run of 8a2ced4.
      slow_hot +5.476 (+4.935) and fast_cold +6.520 (+3.843) against +5.394 (+4.949) and +6.536 (+3.864);
      two mismatch samples at tt +6.022 and +6.749 against +5.922 and +6.628.
    - conversion: its record's point count (40,000) was written for a 5 ps step, so since the 10 ps step
      (note 31) it had averaged 50-450 ns, the preset and its release included. The count now follows
      the step, and the record is 150-250 ns (two periods of 20 MHz): cg 11.2771 dB, 9.7476 mW, -0.6555 mV,
      2.1300 mA against 11.2784, 9.7492, -0.6556 and 2.1304 with 250-450 ns; 4 minutes against 7.
    - system: trapezoidal integration at most 8 ps in place of gear at 5 ps, and its windows' points from
      the step: cm_error_mv, tone_error_db and ok_to_edge_ns equal within 0.001 mV, 0.0001 dB and 0.001
      ns at tt (2.204 against 2.204 mV; it also ran there at t_clk 7.1n and 8.0n, no gear run beside), slow_cold at t_clk = 7.1n (5.031 against
      5.030 mV), slow_hot at 8.0n (5.502 against 5.502), fast_hot (0.653 against 0.653) and fast_cold
      (0.532 against 0.532); about 17 minutes a run against 26. Trapezoidal at 10 ps stopped at tt with
      "timestep too small" on the reference's preset source in all three clock phases and was not taken.
    - twotone split in two benches: the locked rows (IIP3 at typical and in the 8 mismatch samples) run
      the IP alone (benches/twotone.sp, about half a run's time); the gain of injection, the conventional
      IIP3 and the injected vector at every corner run the IP beside its conventional copy
      (benches/twotone_pair.sp), as the specification's way to weigh allows. The IP alone at tt reads
      +7.702 dBm against the pair's +7.722 (7 minutes a run against 15). The cost: CI no longer prints the gain of injection in each mismatch sample;
      `make mismatch-pair` runs the pair over the 8 samples outside CI (about 2 CPU-hours; the last such
      records are those of the CI run of 8a2ced4, which the knob study read, note 38).
    - the model: its decks' own cuts are note 39.
38. **No retune of the listed knobs cancels the whole uninjected IM3 at every corner inside the limits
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
    dp from the quad's input. Then a depth set by a bias that tracks M1's g''m over the corners. Neither change was
    simulated.
    Left out for the budget: slow_hot and fast_cold; at slow_cold and fast_hot all but M1's current, vdeg
    and C2; the noise runs and the crossing (NF, power, gain and vr2's cost are estimates, said so in the
    table); each knob one way only (secants). Failure met on the way: ngspice run outside signoff without `set ngbehavior=hsa` stopped at the first
    .op on bias_gen's nfets ("Fatal: Dsub = -0.197 is negative"). Fix: the study writes signoff's
    ngspice settings (hsa, ng_nomodcheck, one thread) as .spiceinit in each run folder.
39. **The model bench took about 20 CPU-minutes a corner and CI no longer finished inside its cut (design
    review H8).** Cause: every block simulation is a transient bound by its step (5 ps in the quad, quad_y
    and noise decks, 10 ps in d2), with 100-250 ns of settling before a 200 ns record. Fix, taken only where
    the model at tt read every figure within 0.1 dB / 0.1 deg / 0.01 of the former run: the noise bench's
    gain transient 150 ns at 10 ps on a 100 ns window, quad_y trapezoidal at 10 ps; about 13-14 CPU-minutes
    a corner idle (an estimate from step counts; 11.0 CPU-minutes measured at tt with the machine
    loaded, against 21.8 before). Shown at tt and fast_cold on the final cut, at slow_cold on a first cut. Not fixed: d2's 450 ns at 10 ps and the quad runs' 300 ns at 5 ps (about 9.6 of those
    minutes) move the injected vector's or the floor's phase by more than 0.1 deg with any cut tried; a cut
    of the quad runs that held at tt (250 ns) failed at fast_cold.

## The sequencer's clock in power-down (`signoff sim` of the benches named, drawn blocks extracted)

40. **Power-down drew 5.24 uA at fast_hot with the clock running at 42 MHz, against 1 uA** (powerdown at
    fast_hot, run with the clock stopped and running; the row had passed at 0.0079 uA because the bench
    held clk low, a condition that the specification does not give). Cause: clk went straight to the CLK
    pins of wake_seq's six dfrtp_1 flops; en low holds them in reset, but each flop's own clock inverters
    switch at every edge (logic 5.238 uA of the 5.244). The figure moved by under 3 % with a 50 ps or 10 ps
    maximum step (5.15, 5.09 uA). Fix: the flops are clocked by clk & en (one and2_0 in the kit-cell
    netlist): 0.0094 uA running and 0.0080 uA stopped. Met on the way:
    - An edge that the gate makes as en rises with clk high comes, in the IP, while bias_ok still holds
      the flops in reset. The logic bench's release sweep by en with bias_ok high put that edge on the
      release itself, and the RTL counted it (672 failures at 32 and 44 MHz). The bench's model now takes
      the gated edge as an edge, so a release on it may count it or not, as a release within 3 ns of an
      edge already may (releases near an edge: 186 at 32 MHz, were 78).
    - The bench drove en and bias_ok low at time 0, where rst_n's fall raced the start of the flops'
      process; before the gate, the first clock edge reset them anyway, now none does until en rises
      (4 unknown outputs on the RTL at the start). The bench now drives them at 1 ns. make logic-bench:
      0 failures; the planted fault wake_seq_one_sync_stage, its patch made again on the new RTL, reads
      5697.
    - The gate adds to the clock's delay: clk's pin to pre reads 0.87 ns at slow_cold at the latest phase
      (system, t_clk = 7.1n: pre falls 175.58 ns and ready rises 238.08 ns after enable, 30.21 ns from
      bias_ok to the edge as before). make flow: setup slack 3.99 / 4.86 ns and hold slack 1.86 / 0.145
      ns at slow / fast (4.03 / 4.86 and 1.83 / 0.14 before); OpenSTA's clock-gating checks on the gate
      fall under the SDC's set_max_delay and hold false path from en.

## A re-enable after a short power-down (`signoff sim` of the system bench, drawn blocks extracted)

41. **A re-enable after en was low for 12 to 32 ns missed the wake's common-mode row: 18.33 / 30.00 /
    35.56 mV at slow_cold against 10 mV** (the system bench's re-enable deck: from the awake state, en low
    for 12, 22 and 32 ns, then rising 10.9 ns after a rising edge of a 42 MHz clock with 2.5 ns edges;
    tone 0.29 / 0.45 / 0.52 dB; the wake from a settled power-down read 5.20 mV). The specification sets
    no shortest time for en to stay low. Cause: bias_ok stood high through en's low time (okr, held by
    COK, falls only through four long nMOS), so rst_n = en & bias_ok released as en rose, and the clock
    gate's edge at that rise counted: pre fell 62.9 ns after en, while bias_gen, whose outputs en had
    parked, was only starting. Fix, in two steps:
    - MOKD (nfet 0.42/0.15, gate enb) pulls okr down with the power-down: bias_ok falls 1.9 ns after en
      (1.8 ns at slow_hot), so every enable waits for a fresh bias_ok and a whole preset after it. That met
      slow_cold (4.67 / 5.78 / 9.54 mV) but not slow_hot (6.00 / 8.76 / 11.99 mV; signoff sim of system
      at both slow corners).
    - What was left: vb_rf was parked by a 0.42 um nfet (MK1) against the M1 replica, RG and the gates'
      4 pF couplings, so after 32 ns it still stood 0.29 V from rest, and the restarted mirror overshot it
      by 0.34 V (a run by hand of the re-enable deck's circuit at slow_hot, with a copy waking from a
      settled power-down at the same clock phase beside it, node voltages against the settled
      reference). rfp carried that to the injector's gates, which are AC-coupled to it, so x and C1 were
      off their final values when pre fell, and the coupling network's slow recovery after the release
      carried the error into the window (C1's node y still 19 to 7 mV low over 210-320 ns). MK1 at W = 2
      parks vb_rf within about 10 ns: 0.02 / 0.16 / 0.47 mV at slow_hot in the same run by hand. Tried
      beside it in that run: MPD1 (vbp's park) at W = 2 alone read 6.44 / 11.84 / 13.02 mV, and both
      together 2.62 / 2.12 / 0.55 mV.
    - Met on the way: any `.if` in a deck made ngspice lose the kit's parameters ("Undefined parameter
      [rrdl]", the rescap files after the resistor models), so the re-enable runs as a second deck under
      a command bench (im2mix/system.py) rather than as a conditional part of one deck; and trapezoidal
      integration stopped with "timestep too small" on the settled reference's pre node (a 0 V source
      through 50 ohm into a kit inverter's few fF) once the re-enable's clock edges were in the run; that
      source now drives pre straight.
    - Final circuit (MOKD, MK1 at W = 2; signoff sim of system at slow_cold and slow_hot, and make
      reenable-corners at tt, fast_cold and fast_hot): re-enable common mode 0.70 / 1.85 / 2.23 mV at
      slow_cold, 0.14 / 0.13 / 0.46 at slow_hot, 0.28 / 0.75 / 1.81 at tt, 0.17 / 0.27 / 0.36 at
      fast_cold, 0.23 / 0.36 / 0.46 at fast_hot; tone at most 0.038 dB; bias_ok falls 2.0 ns after en
      at slow_cold (0.73 ns at fast_cold). The wake from a settled power-down reads as before (5.22 mV at
      slow_cold; 30.08 ns from bias_ok to the edge at the latest phase, bias_ok 0.13 ns later than
      without MOKD).
    - CI runs the re-enable at slow_cold only, where the specification sets the wake: with it at both
      slow corners the clean-clone CI run of cf56f36 took 202.5 CPU-minutes (37.7 min on 8 cores), over
      CI's 200; a re-enable run takes about 19 to 24 CPU-minutes (c1c6fe7's and cf56f36's runs). make reenable-corners runs slow_hot, tt and
      the fast corners outside CI.
    - What the change does elsewhere (the clean-clone CI run of c1c6fe7 against that of 196864d): the gain
      of injection reads +2.42 / -1.86 / +0.54 / +2.66 / +1.23 dB at tt / slow_cold / slow_hot /
      fast_cold / fast_hot (was +2.43 / -1.86 / +0.54 / +2.68 / +1.23), the IIP3 beside the conventional
      copy within 0.01 dB; both new devices are off while en is high. Every mismatch sample moved, though
      (not traced; the likely cause is that the samples' draws follow the netlist's devices, one of which
      is new): the IIP3 samples at tt now read
      +3.88 to +8.63 dBm, two under +5 (were +3.68 to +8.17, one), power 8.91-10.41 mW, two over 10
      (signoff/pending, rows iip3_mismatch and power_mismatch).
