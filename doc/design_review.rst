Design review: every finding and the run that covers it
=======================================================

One table of every finding raised on this IP: the architecture's review (R1-R9, "pec-im2-mixer: design
review of the architecture"), the second review of the plan (S1-S3, its cases 1-3), the review of the
first cut (D1-D10, same document, "Review of the first cut"), the review of the plan for the remaining
work (E1-E5, "Review of the plan for the remaining work") and the fresh reader's review of the Mdeg
gate reference change (F1-F5, below the table) and the findings met while building the model, the logic's bench, the flow and
the datasheet (G1-G8), and the review of the drawn core and of the plan for the retune (H1-H9, P1-P5,
"Review of the drawn core" and "Review of the plan for the retune"). "CI" is ``bash .ci/run`` on a clean clone, which runs
``signoff run`` whole on each configuration in ``signoff/``; a row named there is a row of that
configuration. "Open" means the finding is not yet handled; its item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 6 30 34 25

   * - id
     - sev
     - case
     - fix, or reason for none
     - covered by
   * - R1
     - high
     - power-down current through R2 (0.4 mA against 1 uA)
     - R2 and Rb2 return to vr2, which bias_gen's regulator leaves unpowered in power-down; every bias
       output parks at vss; no Rb2 preset
     - ``mixer.toml`` row powerdown_current (fast_hot) and powerdown_by_block_agrees; planted fault
       rb2_replica_to_vdd (bias_gen's Rb2 replica to vdd) must fail powerdown_current, in CI (its patch
       made again for the redrawn schematic, design note 28)
   * - R2
     - high
     - headroom budgeted at the benign temperature
     - M1 W=200 and RL 330 ohm (less drop for the same gain), vb_lo lowered
     - ``headroom`` bench, rows headroom_m1, headroom_quad, headroom_mdeg_triode at every corner, in CI;
       the crossing ss, 1.62 V, 85 C, res low in ``make crossings`` (doc/crossings.md)
   * - R3
     - high
     - even-order products on both IM3 bins
     - each level two records with the RF drive inverted (odd orders from the half difference); IM3 within
       10 dB of the floor fails
     - ``tests/test_iip3.py`` (make test, in CI); ``twotone`` prints im2_leak_10_dbc, im2_leak_40_dbc;
       ``slope`` rows im3_slope_low/high at tt
   * - R4
     - high
     - the model's inputs in the wrong frame
     - the model (``python3 -m model``): M1 alone swept V_G x V_S with its drain held (body term in),
       Mdeg alone, D2 from a two-tone of im2_injector alone, eq. 13's first line with eq. 11 kept in full
       (A1 and the full source impedance), Vd = 2 A, and a floor term for the quad and load
     - ``tests/test_model.py`` (hand-worked degenerated cubic, eq. 13's first line, the injected term by
       hand, IIP3 of a known cubic, D2 in both signs); the ``model`` bench at every corner and the goal
       iip3_model_error_db (+4.82 dBm model against +6.25 transistors at tt, signoff run of 111fef5),
       in CI
   * - R5
     - med
     - Cdeg below the paper's assumption
     - not met on this revision: with Mdeg widened to W=96 for headroom (D3), r_ds,deg is about 15 ohm at
       tt (``headroom`` at tt, schematic: 27.3 mV over Mdeg at 1.80 mA), so w r Cdeg = 3.7 against
       5 (1 + gm1 r) = 7.0 with Cdeg 16.4 pF; meeting it needs about 31 pF a side. The model, from Mdeg
       alone at its extracted operating point, reads r_ds,deg 15.5-22.8 ohm and w r C 3.6-6.7 over the
       corners (source node 15.4-19.2 pF with the extracted wiring). Conversion gain keeps
       its margin (``system`` cg_db 11.6-12.0 dB at every corner, schematic) and the model is to keep the
       full source impedance r/(1 + j w r Cdeg)
     - ``mixer.toml`` rows conversion_gain and function at every corner, in CI
   * - R6
     - high
     - the noise estimate reads RF noise through the IF capacitor
     - RF-side noise referred to the gates and brought to the IF with the conversion gain per sideband;
       load and quad read at the IF
     - the model runs the noise bench's deck and its combination (``tests/test_noise.py``: a known noise
       factor); locked row noise_figure (model, every corner: 9.8-12.8 dB, signoff run of 111fef5), in
       CI
   * - R7
     - high
     - the preset does not work at slow_cold
     - transmission gate across R1 on low-threshold devices (D5)
     - ``injector`` row preset_switch (R1/R_on >= 10) at every corner; wake rows, in CI
   * - R8
     - high
     - a supply ramp with en high never resets the sequencer
     - wake_seq resets asynchronously while en or bias_ok is low
     - ``startup`` (supply ramp, enable edge, 20 ns en-low pulse), rows bias_startup, in CI; the Icarus
       reset test (``logic`` bench, row logic_reset: registers unknown, en high, bias_ok low, on the RTL
       and the kit-cell netlist), in CI
   * - R9
     - med
     - the sign-off run had no time budget
     - one thread a run, 5 ps steps, slope at tt only
     - CI prints each bench's run count and CPU time (``scripts/bench_times.py``); the overrun of the
       30-minute aim is recorded in the README with its cause
   * - S1
     - high
     - the IP could ship with the preset never released
     - ``system`` simulates im2_mixer as shipped and prints preset_released
     - row wake_preset_released at every corner, in CI
   * - S2
     - med
     - a drifting run end taken as the final value
     - a second, enabled copy of im2_core in the same transient gives the final values
     - rows wake_reference_steady_cm and wake_reference_steady_tone, in CI
   * - S3
     - med
     - a faster clock cuts the preset short
     - clk stated as a window, 32 to 42 MHz (E5, G1)
     - the port tables (README, doc/blocks.md, spice/im2_mixer.spice, rtl/wake_seq.sv); the ``logic``
       bench runs the sequencer at 32 and 44 MHz in Icarus; no transistor run at the fast end
   * - D1
     - high
     - the cancellation works at typical only
     - Mdeg's gate reference vb_ref = V_GS + I R_x from the constant-gm core, held on vdeg by a regulator
       on vr2 that senses a replica of the injector's output branch (design notes 13-15)
     - rows iip3_corners (>= 0 dBm, every corner: +1.41 dBm worst, extracted, CI run of 347b90f), injection_gain (>= 3 dB,
       every corner: open, -1.86 to +2.68 dB extracted, same run; design notes 21 and 38, pending),
       bias_loop_* rows, in CI
   * - D2
     - high
     - the IP is not awake at 250 ns when hot
     - the regulated Mdeg gate reference and the 1:10 M1 replica: cm error 0.3-4.1 mV, tone within
       0.06 dB at every corner (extracted)
     - rows wake_common_mode_every_corner and wake_tone_every_corner (``system`` at every corner), in CI
   * - D3
     - high
     - quad out of saturation at slow_hot
     - M1 W=200, RL 330 ohm, vb_lo lowered, quad W=96 (84 since design note 27)
     - rows headroom_m1 and headroom_quad (>= 50 mV) at every corner, in CI; the crossing in
       ``make crossings``
   * - D4
     - med
     - bias_startup from the supply ramp
     - the M1 replica 1:10 at 180 uA and the regulated vdeg
     - rows bias_startup from the ramp (``startup``), in CI
   * - D5
     - med
     - preset switch at slow_cold (R1/R_on 4.5)
     - low-threshold transmission gate (nfet W=4, pfet W=12 L=0.35)
     - row preset_switch (R1/R_on >= 10; 18.8 at worst, schematic), in CI
   * - D6
     - low
     - the leaf schematics have no wires
     - every leaf drawn with wires: gm_stage, quad, im2_injector, and bias_gen and if_load (supply rails
       top and bottom, the core's mirrors symmetric, start-up and power-down groups titled); their
       netlists are the same circuit as before (same devices, parameters and net names, pin order; text
       identical but for the sch_path line, compared against the previous revision's)
     - counting the wires in each .sch (gm_stage 70, im2_injector 49, quad 35, bias_gen 319, if_load 16)
   * - D7
     - low
     - two document folders
     - one folder doc/; this table
     - this file
   * - D8
     - med
     - the whole-IP bench runs the sequencer through ideal bridges
     - ``system`` runs im2_mixer with wake_seq's synthesised kit cells at transistor level, as
       ``startup`` does; the d_cosim view (spice/wake_seq_cosim.spice) and benches/seq_demo.sp are gone
     - every ``system`` row (function, wake, power, latest clock phase) at every corner, in CI; at tt
       before CI: preset released, cm 1.04 mV, cg 11.03 dB, power 9.39 mW
   * - D9
     - info
     - injection's benefit narrow in tone spacing
     - the model prints IIP3 at 1, 2, 5, 10, 20 and 40 MHz spacing (D2 carried by the IM2 path's
       shape from an .ac of the injector): within 1.7 dB of the 10 MHz figure at every corner
       (signoff run of 111fef5; doc/datasheet.md)
     - the ``model`` bench at every corner, in CI (printed, no row)
   * - D10
     - high
     - noise figure over its limit at typical
     - M1 W=200, RL 330 ohm, the benches' RF match 4 pF (design note 18)
     - the model's noise estimate, locked row noise_figure (<= 14 dB) at every corner, in CI
   * - E1
     - high
     - the noise target leaves slow_hot no room
     - sized against slow_hot (note 18)
     - locked row noise_figure (model) at slow_hot: 12.8 dB, in CI
   * - E2
     - high
     - the worst headroom point is measured nowhere
     - the crossing ss, 1.62 V, 85 C, res low named and run
     - ``make crossings`` (corner ss_hot_1v62_rlow, doc/crossings.md); not in CI
   * - E3
     - high
     - extraction breaks the headroom prints
     - headroom from labelled nets, V_DSAT from a bare kit device at the same current; conversion has no
       device probes
     - ``headroom`` bench and row headroom_bare_copy, in CI
   * - E4
     - high
     - a schematic-only fault in a drawn block is no fault
     - the circuit fault sits in bias_gen, which stays schematic (rb2_replica_to_vdd); the layout fault
       quad_m6_drain patches quad's layout script
     - faults rb2_replica_to_vdd (``mixer.toml``) and quad_m6_drain (``quad.toml``, fails LVS), in CI
   * - E5
     - med
     - the wake depends on the clock phase
     - clk stated as a window; system run with bias_ok rising 1 ns after a clock edge
     - rows wake_late_clock_* at slow_cold and slow_hot (``system`` with ``t_clk`` set; the row
       wake_late_clock_phase_* shows the run is at the latest phase), in CI
   * - F1
     - high
     - the regulator's pass device drops out at ss, res low, 85 C, 1.62 V: vdd - vr2 = 43 mV against
       216 mV needed, DC loop gain 2.6 dB, vdeg 18.5 mV from vb_ref (reader's bench); the drop across
       R2 || Rb2 is 0.24 V at tt, not the 0.18 V of the schematic's note
     - open. ``make crossings`` reads the same case at ss_hot_1v62_rlow: loop gain 14 dB, vdeg 11.1 mV
       from vb_ref (the row holds 10); the reader's fix (M3a's current down, MP3 W=16) moves the injection
       depth, which is being retuned on the extracted blocks
     - crossing ss_hot_1v62_rlow in ``make crossings`` (doc/crossings.md); pending row
       crossing_regulator_headroom
   * - F2
     - med
     - the OTA's input device MA1 leaves saturation at ss, res low, 1.62 V (22 mV at -20 C, 58 mV at
       85 C): regulation error 16-23 mV (reader's bench)
     - open, with F1. ``make crossings`` reads 7.8 mV at ss_cold_1v62_plow and 11.1 mV at
       ss_hot_1v62_rlow
     - the same crossings; pending row crossing_regulator_headroom
   * - F3
     - med
     - replica mismatch is not corrected: vdeg - vb_deg has sigma 21.4 mV over 30 seeds at tt (I3a
       against its replica, sigma 8.5%), so Mdeg's r_ds spreads by sigma 11%, wider than its corner spread
     - open: larger-area M3a and replicas, or sensing the real vdeg, would fix it; not done
     - ``mixer.toml`` row iip3_mismatch (8 fixed-seed samples at tt): +1.39 to +7.93 dBm extracted (111fef5),
       4 under +5: open, pending
   * - F4
     - low
     - the wake misses 250 ns with 10 pF RF couplings (303 ns at ss, -20 C); the schematic's note said
       10 pF and a vb_rf park at vdd that the netlist does not have
     - the benches' match is 4 pF (benches/rf_match.spice; the reader reads 134 ns there); the stale notes
       in bias_gen are corrected
     - rows wake_common_mode (slow_cold) and wake_common_mode_every_corner, in CI
   * - G1
     - med
     - the sequencer's header counted the preset as 3T after bias_ok: a release inside dfrtp_1's removal
       window may let that edge count, so the preset is 3T less up to 2.72 ns (kit Liberty, ss, -40 C,
       1.60 V, 2.5 ns edges), and at 44 MHz 3T = 68.2 ns leaves nothing over 5 Rb1 C1 = 68 ns
     - clk's window narrowed to 32-42 MHz (3T = 71.4 ns, 0.7 ns spare), clk edges of 2.5 ns or faster; the
       RTL is unchanged
     - the port tables (README, doc/blocks.md, doc/datasheet.md, spice/im2_mixer.spice, rtl/wake_seq.sv);
       worked out from the Liberty, not simulated
   * - G2
     - low
     - the flow times its own synthesis (with clock and port buffers), not the netlist that the transistor
       benches simulate (scripts/synth_wake_seq.ys)
     - open: both come from the same RTL and map onto sky130_fd_sc_hd; no equivalence check between them
     - ``flow`` and ``logic`` benches, each on its own netlist
   * - G3
     - low
     - the flow's fast corner is the kit's ff_n40C_1v95 Liberty: hold is judged at 1.95 V, not the IP's
       1.98 V (the kit has no Liberty above it)
     - none possible with the kit's views; hold slack 0.14 ns at fast
     - ``flow`` bench, row hold_slack_fast
   * - G4
     - low
     - stale size and current notes in bias_gen's schematic (finger counts, replica currents, a vr2 switch
       that is gone, the enbuf and vbn fan-out lists, the power-down title)
     - corrected from the netlist and an .op of im2_core at tt on this revision (MPLO 22.8 uA, MPA 141.5
       uA, MP3 47.6 uA); text only, the netlist compared equal
     - reading the schematic against build/xschem/bias_gen.spice
   * - G5
     - high
     - the model's IIP3 missed 0 dBm at slow_cold (-0.02 dBm): the quad and load's own IM3 sets the floor
       (-0.30 dBm referred to the gate there), which the injection does not reach
     - the quad's switches narrowed to W = 84 um, as far as their 30 ohm on-resistance row allows (28.1
       ohm): the capacitance at the common source, which makes the quad's IM3, falls (design notes 25,
       27); met by a thin margin, +0.02 dBm at slow_cold
     - ``model`` bench, locked row iip3_model at every corner (+0.02 to +9.32 dBm, signoff run of
       111fef5), in CI
   * - G6
     - low
     - the model's conversion gain reads 0.9-1.3 dB above the transistors' at every corner
     - the model's H1 leaves out M1's gate-source and drain capacitances and the quad's loading of M1's
       output; reported, no row on it
     - ``model`` bench prints cg_db beside ``conversion``
   * - G7
     - high
     - power-down current with the clock running: the flops' clock inverters switch in reset
     - clk gated by en at wake_seq's input (design note 40)
     - ``powerdown`` bench, clock stopped and at 42 MHz, row powerdown_current (fast_hot), in CI
   * - G8
     - high
     - re-enable after en low 12-32 ns: bias_ok still high, preset cut short
     - MOKD clears bias_ok as en falls; MK1 parks vb_rf faster (note 41)
     - ``system`` re-enable deck, wake rows at slow_cold, in CI; make reenable-corners
   * - H1
     - high
     - the model could not see what detunes the transistors: M1's drain held at DC, its own H3 at the
       schematic's phase
     - M1 swept in V_G x V_S x V_D, its drain loaded by the quad's LO-averaged input admittance, the quad
       carrying M1's second-order currents (design note 33); the uninjected IIP3 within 2 dB at every
       corner on the blocks before the dp/dn redraw; the injected vector's angle still 20-50 deg off: open
     - ``model`` bench, rows agree_conv_* and agree_phase_* with their goals (within 2 dB, within 20 deg)
       at every corner, in CI; the angle goals listed in signoff/pending
   * - H2
     - high
     - the injection tuned against the wrong target (the transconductor's own H3, not own H3 and floor)
     - the model's and the transistors' injected vectors are now measured against the opposite of the whole
       uninjected IM3 (floor in); the retune itself is the next package of work: open
     - twotone_pair.inj_* and model.inj_* rows at every corner, in CI; injection_gain in signoff/pending
   * - H3
     - high
     - the transistors gave no phase of the injected term
     - the two-tone post script prints the injected vector per side (angle against the opposite of the
       conventional IM3, size ratio), each mixer's IM3 referred to its own gate tones
     - tests/test_iip3.py (known vectors with different gate phases and levels, a vector that cancels, one
       that adds, a different vector each side); rows twotone_inj_* (the twotone_pair bench) at every corner, in CI
   * - H4
     - high
     - the floor spread over corners through dp/dn capacitance
     - dp and dn drawn short and narrow, the gm_stage-quad join drawn and extracted (0 fF; layout/join.tcl)
       (design note 32); the floor rose 2.2 dB at tt and 1.4 dB at slow_cold; the +8 dBm stretch unmet
       (the switches' own capacitance sets it)
     - ``model`` bench, stretch row model_floor_iip3 at every corner, in CI; quad_m6_drain made again for
       the new quad script (``quad.toml``, in CI)
   * - H5
     - high
     - injection a liability under mismatch, driven by the bias's spread
     - bias_gen's constant-gm core eight copies of its unit (the core, not M1's replica, set the spread:
       design note 35); M1's current -10.4 to +6.6 % over the samples (was -17.9 to +16.4 %); vdeg's
       replicas (F3) not yet sized: open
     - rows m1_current_mismatch and power_mismatch (reported, 8 samples), iip3_mismatch, in CI; pending
   * - H6
     - med
     - D2's phase reference conjugated
     - read_d2 divides by X2 conj X1
     - tests/test_model.py, tones starting at different phases
   * - H7
     - low
     - stale bench details and notes
     - ifpole opens the LO's DC sources before reading vb_lo; im2_injector_lp takes bias_gen's biases;
       bias_dc.sp and twotone_conv.sp deleted (run by no configuration); the device notes in the
       schematics (quad vb_lo 1.061-1.333 V, Mdeg's vdeg 1.09-1.21 V, Rb2's DC at most about 0.2 uA,
       bias_gen's first-cut figures no longer credited to the deleted deck) follow the runs
     - ``ifpole`` and ``bias_loop`` rows (the figures the notes quote), ``im2_injector.toml``, in CI
   * - H8
     - high
     - CI 68 min on 8 cores and 406 CPU-minutes; set-up refused by an externally managed python
     - the Python packages in a virtual environment under build/ (make venv, first on PATH); the two-tone,
       slope and conversion decks at a 10 ps step (design note 31); c1_decade_small aimed at one corner;
       then (design note 37): twotone and slope records from 150 ns and trapezoidal at 15 ps, the IP alone
       for the locked rows and the pair at the corners, system trapezoidal at 8 ps, conversion's record
       150-250 ns, startup's stopped clock without breakpoints; the model's decks cut (note 39); the time
       table now holds the command benches and the faults. The aim was met in the CI run of c1c6fe7 (27 min,
       138 CPU-minutes, the re-enable at slow_cold only, note 41) but overrun in that of 347b90f (435
       CPU-minutes): open
     - .ci/run's time table and the README's run-time line; signoff/pending ci_time
   * - H9
     - high
     - power over its limit in mismatch
     - as H5; two of 8 samples still over, 10.29 and 10.41 mW (CI run of c1c6fe7)
     - row power_mismatch (reported, 8 samples), in CI; signoff/pending
   * - P1
     - high
     - a retune on a wrong model, then a layout that moves its target
     - order kept: instruments (H1, H3) and the floor (H4) first, no retune in this package
     - the agreement rows and goals above
   * - P2
     - high
     - the knobs' costs
     - the knob study (make knobs, doc/knob_study.md, design note 38): every knob at tt, three at
       slow_cold and fast_hot, one two-tone check; no retune of the listed knobs cancels at every corner
       inside the limits, and the model turns the vector the wrong way for M1's current
     - doc/knob_study.md (outside CI, generated by scripts/knob_study.py); signoff/pending model_knob_slope
   * - P3
     - high
     - model rows that pass while the transistors' injection is wrong
     - the model's angle held within 20 deg of the transistors' injected vector per side; the floor fails
       rather than falls back; V_D a sweep variable; c1_decade_small kept (now on one corner)
     - goals agree_phase_*, tests/test_model.py, fault c1_decade_small in CI
   * - P4
     - med
     - sizing for matching breaks the corner tracking
     - area by more copies of the same unit (bias_gen's core: mult=8 of the unit; every node voltage as
       before, headroom and bias_loop rows identical to 4 digits at every corner)
     - ``headroom``, ``bias_loop`` rows at every corner, in CI
   * - P5
     - high
     - one package cannot hold it all
     - split: this package the instruments, the floor, M1's bias and CI; the retune and matching next
     - signoff/pending

The F rows are the findings of one fresh reader who was given only the specification and the change (the
netlists of bias_gen, im2_injector and im2_core before and after, and the schematic diff), asked for
concrete failing cases only, at most five. The reader simulated each case with its own decks (kit models,
its own 50 ohm benches, 20 fF on each wire-load net); no two-tone run was made by the reader. The reader
also ran, and found passing: power-down 7.3 nA at ff, 85 C, 1.98 V; the loop's phase margin 66-77 deg
over 72 cases; power 7.1 mW at tt; conversion gain 11.2-12.1 dB at five corners.
