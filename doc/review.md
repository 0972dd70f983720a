# Review table

Each finding of the architecture's design review (R1-R9, "pec-im2-mixer: design review of the
architecture") and the test or run that shows it handled, or the part that will. "CI" is `bash .ci/run`
(which runs `signoff run signoff/mixer.toml` whole).

| id | finding | handled by | shown by |
|---|---|---|---|
| R1 | power-down current through R2 | R2 returns to vr2, which bias_gen opens in power-down; vb_deg, vb_3, vb_a, vb_rf, vb_lo park at vss; no Rb2 preset | `powerdown` bench at fast_hot (row powerdown_current), which also prints the current of each block (load with quad and gm stage, injector, bias_gen, logic); planted fault `r2_to_vdd` (R2 to vdd) must fail that row |
| R2 | headroom budgeted at the benign temperature | the stack checked at every corner | `conversion` prints m1_vds_margin_v, quad_vds_margin_v (V_DS min over the record less V_DSAT) and mdeg_triode_margin_v (V_DSAT less V_DS max: positive in triode) at every corner of the sign-off run; the crossing run (ff/ss, 1.62 V, 85 C, res low) is not made yet (signoff/pending: crossings) |
| R3 | even-order products on both IM3 bins | each level two records with the RF drive inverted; half difference for odd orders, half sum reported as IM2 leak; 200 ns coherent records; IM3 within 10 dB of the floor fails | tests/test_iip3.py: cubic with a known intercept, even-order terms on 10 and 40 MHz that leave the answer, IM3 under the floor fails, truncated, missing and garbled records fail; `twotone` prints im2_leak_10_dbc and im2_leak_40_dbc; `slope` checks 3:1 at tt |
| R4 | the model's inputs in the wrong frame | comes with the model | not built yet (signoff/pending: model) |
| R5 | Cdeg sized below the paper's assumption | Cdeg = 12.2 pF: w r_ds Cdeg = 10.9 against 5 (1 + gm1 r_ds) = 9.1 at tt (gm_stage.sch says how) | `conversion` at every corner (row conversion_gain); the gain line in the README lists the H1 and IF-pole losses |
| R6 | the noise estimate reads RF noise through the IF capacitor | comes with the model | not built yet (signoff/pending: model) |
| R7 | the preset does not work at slow_cold | a transmission gate across R1 (nfet W=8, pfet W=24 in an n-well on vb_3) | `injector` prints preset_ron_kohm and r1_over_ron at every corner (project row preset_switch, at least 10); wake rows at slow_cold in `system` |
| R8 | a supply ramp with en high never resets the sequencer | wake_seq resets asynchronously while en or bias_ok is low | `startup`: a 1 us supply ramp with en high, the enable edge and a 20 ns en-low pulse, with pre and ready times printed; the Icarus reset test comes with the logic bench (signoff/pending: logic) |
| R9 | the sign-off run had no time budget | records of 450 ns (two-tone) with 5 ps steps, one thread a run; the slope check on tt only | CI prints each bench's run count, CPU seconds and longest run (scripts/bench_times.py); the README's results table gives them |
