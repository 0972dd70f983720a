# HANDOFF: the model bench's run time (branch wt-mspeed)

Base commit: ff81aef (the branch's start); the cut as committed: 68b25d7. Every run used the cells'
netlist that `signoff sim` writes for the model bench (extracted where drawn) and its corner header;
ngspice one thread a run, the block simulations one after another, as the model runs them. The machine
was fully loaded throughout (load average 7-8 on 8 cores, the other sessions' simulations), so every
CPU time below is a loaded one.

## Outcome
- The model bench at tt: 21.8 CPU-minutes on ff81aef, 11.0 CPU-minutes on the cut (both
  `signoff sim signoff/mixer.toml model --corner tt` under `/usr/bin/time -v`, machine loaded). By each
  deck's step count, about 13-14 CPU-minutes against the former 20 of an earlier nearly idle run (d2 4,
  quad_y 2.4, the quad runs 5.6, noise 7.3 minutes, each scaled by its deck's new step count): a cut of
  about a third. The two runs here saw different loads (d2, unchanged, took 2:45 wall in the baseline's
  run and 2:29 in the cut's), and both ran faster per step than that earlier idle run, so the halving
  measured here overstates the cut; the step-count estimate is the one the `minutes` setting uses.
- **The target of at most 6 CPU-minutes a corner is not met.** d2 (about 4 idle minutes) and the three
  quad runs (5.6) could not be cut at all without moving a printed figure by more than its tolerance;
  what was cut is quad_y (2.4 -> about 1.3) and the noise bench's transient (7.3 -> about 2.2).
- Every printed figure at tt is within tolerance of the baseline (table below); fast_cold and slow_cold
  were checked against their own baselines (below).

## What changed (files)
- benches/model/quad_y.sp: 10 ps trapezoidal in place of 5 ps gear; its 300 ns unchanged.
- benches/noise.sp: the conversion-gain transient 150 ns at 10 ps (gear) in place of 300 ns at 5 ps,
  read on a coherent 100 ns window (one period of 10 MHz; every tone and IF is whole in it) in place of
  200 ns. The .noise and .ac runs, their grids and the eight LO phases of nf_phase_avg_db are unchanged.
- benches/model/quad.sp and benches/model/d2.sp: header comments only, saying why their settings stay.
- model/mixer.py: the module docstring says each deck's settings and the equality rule; no code changed.
- signoff/mixer.toml: the model bench's `minutes` 60 -> 40 (about 3x the idle estimate), with the time in
  the comment beside it: the only change in signoff/.
- Not changed: im2mix/noise.py, model/blocks.py, model/volterra.py, the tests. No constant a test uses
  moved (T_WIN, DT, M1_STEPS, the noise grids). `python3 -m pytest -q tests/test_model.py
  tests/test_noise.py` on the changed tree (a venv with numpy, scipy, pytest): 46 passed.
- Public names and signatures (simulate, read_records, evaluate, transconductor, second_order_drive,
  blocks.run) unchanged.

## Profile of the baseline (tt, ff81aef)
`signoff sim signoff/mixer.toml model --corner tt` under `/usr/bin/time -v`: 1298.58 s user + 7.31 s
system, mm:ss or m:ss): 21:47.12 wall. Per block, from the run folder's log times (wall, one at a time):

| block | deck settings | time |
|---|---|---|
| headroom | .op | 4 s |
| devices | 9 drain steps x 9 x 9 DC, Mdeg 9 x 9, one .ac point | 1 s |
| d2 | tran 450 ns, 10 ps, gear (45,000 steps) | 2:45 |
| quad_y | tran 300 ns, 5 ps, gear (60,000 steps) | 2:06 |
| quad_bare / conv / inj | tran 300 ns, 5 ps, gear, each | 2:48 / 2:55 / 2:42 |
| noise | tran 300 ns at 5 ps (about 8 min), then 10 + 2 .noise and 4 .ac runs (about 20 s) | 8:40 |

Every transient is bound by its step: its record holds exactly length / step points. The .noise runs
(points a decade, the RF band's points, the eight LO phases) take about 20 s in all and the devices
sweep about 1 s, so neither was touched (M1_STEPS and the 9 x 9 grid stay).

## Equality run at tt (every printed figure)
- Baseline: `signoff sim signoff/mixer.toml model --corner tt` on ff81aef, figures from its command.log.
- Cut: `signoff sim signoff/mixer.toml model --corner tt` on 68b25d7, `/usr/bin/time -v`: 657.67 s user +
  4.25 s system, mm:ss or m:ss): 11:00.60 wall. Per block from its log times (wall): headroom and devices 4 s, d2 2:29,
  quad_y 0:42, quad_bare 1:12, quad_conv 1:37, quad_inj 1:52, noise 2:08 (most of it the transient).

Tolerances: 0.1 dB (dB, dBm, dBc), 0.1 deg, 0.01 for ratios and flags, 1 percentage point for the noise
shares; the model's inputs, printed for the record, show their relative difference.

| figure | baseline | cut | difference | tolerance |
|---|---|---|---|---|
| iip3_dbm | 14.0413 | 14.0484 | +0.0071 | 0.1 |
| iip3_low_dbm | 14.3569 | 14.3633 | +0.0064 | 0.1 |
| iip3_high_dbm | 14.0413 | 14.0484 | +0.0071 | 0.1 |
| iip3_conv_dbm | 6.1219 | 6.1220 | +0.0001 | 0.1 |
| iip3_conv_low_dbm | 6.4007 | 6.4022 | +0.0015 | 0.1 |
| iip3_conv_high_dbm | 6.1219 | 6.1220 | +0.0001 | 0.1 |
| inj_phase_low_deg | 5.6484 | 5.6448 | -0.0036 | 0.1 |
| inj_phase_high_deg | 2.9225 | 2.9119 | -0.0106 | 0.1 |
| inj_ratio_low | 0.8689 | 0.8691 | +0.0002 | 0.01 |
| inj_ratio_high | 0.8455 | 0.8457 | +0.0002 | 0.01 |
| iip3_gm_stage_dbm | 13.1255 | 13.1209 | -0.0046 | 0.1 |
| iip3_uninjected_dbm | 7.7068 | 7.7085 | +0.0017 | 0.1 |
| h3_uninjected_sign | -1.0000 | -1.0000 | +0.0000 | 0.01 |
| h3_uninjected_compressive | 1.0000 | 1.0000 | +0.0000 | 0.01 |
| h3_uninjected_phase_deg | -178.9187 | -178.9115 | +0.0072 | 0.1 |
| injected_term_phase_deg | 10.2501 | 10.2426 | -0.0075 | 0.1 |
| injected_over_own | 1.2098 | 1.2105 | +0.0007 | 0.01 |
| floor_iip3_dbm | 7.3237 | 7.3224 | -0.0013 | 0.1 |
| floor_phase_deg | -100.4042 | -100.4042 | +0.0000 | 0.1 |
| quad_im3_above_floor | 1.0000 | 1.0000 | +0.0000 | 0.01 |
| cg_db | 11.3263 | 11.3276 | +0.0013 | 0.1 |
| iip3_1mhz_dbm | 6.3339 | 6.3347 | +0.0008 | 0.1 |
| iip3_2mhz_dbm | 6.9681 | 6.9691 | +0.0010 | 0.1 |
| iip3_5mhz_dbm | 9.8003 | 9.8023 | +0.0020 | 0.1 |
| iip3_10mhz_dbm | 14.0413 | 14.0484 | +0.0071 | 0.1 |
| iip3_20mhz_dbm | 9.4133 | 9.4141 | +0.0008 | 0.1 |
| iip3_40mhz_dbm | 7.2066 | 7.2071 | +0.0005 | 0.1 |
| gm1_ms | 29.6752 | 29.6752 | +0.0000 | record (0.00%) |
| gm1_prime_ms_per_v | 137.5845 | 137.5845 | +0.0000 | record (0.00%) |
| gm1_second_ms_per_v2 | 89.0749 | 89.0749 | +0.0000 | record (0.00%) |
| body_ratio | 1.2227 | 1.2227 | +0.0000 | 0.01 |
| gds1_ms | 1.8149 | 1.8149 | +0.0000 | record (0.00%) |
| a101_ms_per_v | 17.5396 | 17.5396 | +0.0000 | record (0.00%) |
| a201_ms_per_v2 | 36.5407 | 36.5407 | +0.0000 | record (0.00%) |
| a102_ms_per_v2 | -3.2884 | -3.2884 | +0.0000 | record (0.00%) |
| h3_uninjected_conv_phase_deg | -178.9088 | -178.9018 | +0.0070 | 0.1 |
| yq_rf_ms | 22.7646 | 22.7984 | +0.0338 | record (0.15%) |
| yq_rf_phase_deg | 8.1410 | 8.1426 | +0.0016 | 0.1 |
| yq_if_ms | 17.1310 | 17.1408 | +0.0098 | record (0.06%) |
| yq_2w_ms | 22.6514 | 22.7925 | +0.1411 | record (0.62%) |
| yq_2w_phase_deg | 14.1029 | 14.1147 | +0.0118 | 0.1 |
| c_drain_extra_ff | 207.5685 | 207.5685 | +0.0000 | record (0.00%) |
| i_m1_ma | 2.2071 | 2.2071 | +0.0000 | record (0.00%) |
| r_deg_ohm | 19.2429 | 19.2429 | +0.0000 | record (0.00%) |
| gm_deg_ms | 3.7252 | 3.7252 | +0.0000 | record (0.00%) |
| c_deg_pf | 16.3624 | 16.3624 | +0.0000 | record (0.00%) |
| c_source_pf | 17.2602 | 17.2602 | +0.0000 | record (0.00%) |
| w_r_c | 5.0502 | 5.0502 | +0.0000 | 0.01 |
| d2_mag | 40.9197 | 40.9197 | +0.0000 | record (0.00%) |
| d2_phase_deg | -2.2340 | -2.2340 | +0.0000 | 0.1 |
| d2_2w_mag | 0.0476 | 0.0476 | +0.0000 | record (0.00%) |
| quad_im3_low_dbc | -51.2067 | -51.2067 | +0.0000 | 0.1 |
| h1_ms | 25.9469 | 25.9507 | +0.0038 | record (0.01%) |
| nf_dsb_db | 11.3024 | 11.3020 | -0.0004 | 0.1 |
| nf_phase_avg_db | 13.0025 | 13.0014 | -0.0011 | 0.1 |
| noise_share_source_pct | 7.4138 | 7.4145 | +0.0007 | 1 |
| noise_share_gm_stage_pct | 77.1535 | 77.1604 | +0.0069 | 1 |
| noise_share_injector_pct | 0.0539 | 0.0539 | +0.0000 | 1 |
| noise_share_bias_pct | 0.0000 | 0.0000 | +0.0000 | 1 |
| noise_share_quad_pct | 2.8245 | 2.8231 | -0.0014 | 1 |
| noise_share_load_pct | 12.5543 | 12.5482 | -0.0061 | 1 |
| noise_share_other_pct | 0.0000 | 0.0000 | +0.0000 | 1 |

No figure is outside its tolerance.

## Corners checked at the end (baseline against the cut, one run each)
Baselines: `signoff sim signoff/mixer.toml model --corner slow_cold` and `--corner fast_cold` on ff81aef
(1449.40 s and 1309.01 s user). Cut: the model run as the command bench runs it (a scratch wrapper that
sets the corner's header and cells from that baseline run and calls model.mixer.simulate with the
corner's temperature, timing each block; not committed).

fast_cold, the cut as committed (68b25d7): 568.07 s user; per block (CPU): headroom: cpu 2.3 s wall 2.3 s; devices: cpu 0.4 s wall 0.4 s; d2: cpu 142.3 s wall 142.3 s; quad_y: cpu 36.5 s wall 36.5 s; quad_bare: cpu 73.4 s wall 73.5 s; quad_conv: cpu 71.9 s wall 71.9 s; quad_inj: cpu 93.6 s wall 93.6 s; noise: cpu 105.3 s wall 105.3 s.

| figure | baseline | cut | difference | tolerance |
|---|---|---|---|---|
| iip3_dbm | 7.4646 | 7.4686 | +0.0040 | 0.1 |
| iip3_low_dbm | 7.9395 | 7.9439 | +0.0044 | 0.1 |
| iip3_high_dbm | 7.4646 | 7.4686 | +0.0040 | 0.1 |
| iip3_conv_dbm | 5.0223 | 5.0249 | +0.0026 | 0.1 |
| iip3_conv_low_dbm | 5.2372 | 5.2365 | -0.0007 | 0.1 |
| iip3_conv_high_dbm | 5.0223 | 5.0249 | +0.0026 | 0.1 |
| inj_phase_low_deg | -1.4654 | -1.4762 | -0.0108 | 0.1 |
| inj_phase_high_deg | 14.2004 | 14.2146 | +0.0142 | 0.1 |
| inj_ratio_low | 0.4635 | 0.4642 | +0.0007 | 0.01 |
| inj_ratio_high | 0.4551 | 0.4553 | +0.0002 | 0.01 |
| iip3_gm_stage_dbm | 9.6964 | 9.7039 | +0.0075 | 0.1 |
| iip3_uninjected_dbm | 6.1351 | 6.1374 | +0.0023 | 0.1 |
| h3_uninjected_sign | -1.0000 | -1.0000 | +0.0000 | 0.01 |
| h3_uninjected_compressive | 1.0000 | 1.0000 | +0.0000 | 0.01 |
| h3_uninjected_phase_deg | -177.1340 | -177.1330 | +0.0010 | 0.1 |
| injected_term_phase_deg | 1.0818 | 1.0818 | +0.0000 | 0.1 |
| injected_over_own | 0.6062 | 0.6068 | +0.0006 | 0.01 |
| floor_iip3_dbm | 8.0581 | 8.0565 | -0.0016 | 0.1 |
| floor_phase_deg | -100.2025 | -100.2025 | +0.0000 | 0.1 |
| quad_im3_above_floor | 1.0000 | 1.0000 | +0.0000 | 0.01 |
| cg_db | 11.1880 | 11.1896 | +0.0016 | 0.1 |
| iip3_1mhz_dbm | 5.0114 | 5.0131 | +0.0017 | 0.1 |
| iip3_2mhz_dbm | 5.3077 | 5.3098 | +0.0021 | 0.1 |
| iip3_5mhz_dbm | 6.4800 | 6.4831 | +0.0031 | 0.1 |
| iip3_10mhz_dbm | 7.4646 | 7.4686 | +0.0040 | 0.1 |
| iip3_20mhz_dbm | 7.1194 | 7.1219 | +0.0025 | 0.1 |
| iip3_40mhz_dbm | 5.9556 | 5.9572 | +0.0016 | 0.1 |
| gm1_ms | 34.8504 | 34.8504 | +0.0000 | record (0.00%) |
| gm1_prime_ms_per_v | 173.0418 | 173.0418 | +0.0000 | record (0.00%) |
| gm1_second_ms_per_v2 | 76.0338 | 76.0338 | +0.0000 | record (0.00%) |
| body_ratio | 1.2469 | 1.2469 | +0.0000 | 0.01 |
| gds1_ms | 3.2257 | 3.2257 | +0.0000 | record (0.00%) |
| a101_ms_per_v | 43.2992 | 43.2992 | +0.0000 | record (0.00%) |
| a201_ms_per_v2 | 151.0704 | 151.0704 | +0.0000 | record (0.00%) |
| a102_ms_per_v2 | -3.2801 | -3.2801 | +0.0000 | record (0.00%) |
| h3_uninjected_conv_phase_deg | -177.1207 | -177.1198 | +0.0009 | 0.1 |
| yq_rf_ms | 27.4693 | 27.5105 | +0.0412 | record (0.15%) |
| yq_rf_phase_deg | 6.1518 | 6.1510 | -0.0008 | 0.1 |
| yq_if_ms | 20.4281 | 20.4385 | +0.0104 | record (0.05%) |
| yq_2w_ms | 27.7879 | 27.9615 | +0.1736 | record (0.62%) |
| yq_2w_phase_deg | 12.3880 | 12.3975 | +0.0095 | 0.1 |
| c_drain_extra_ff | 189.7509 | 189.7509 | +0.0000 | record (0.00%) |
| i_m1_ma | 2.2946 | 2.2946 | +0.0000 | record (0.00%) |
| r_deg_ohm | 15.4626 | 15.4626 | +0.0000 | record (0.00%) |
| gm_deg_ms | 4.0097 | 4.0097 | +0.0000 | record (0.00%) |
| c_deg_pf | 14.4709 | 14.4709 | +0.0000 | record (0.00%) |
| c_source_pf | 15.3687 | 15.3687 | +0.0000 | record (0.00%) |
| w_r_c | 3.6134 | 3.6134 | +0.0000 | 0.01 |
| d2_mag | 36.1746 | 36.1746 | +0.0000 | record (0.00%) |
| d2_phase_deg | 7.8609 | 7.8609 | +0.0000 | 0.1 |
| d2_2w_mag | 0.0871 | 0.0871 | +0.0000 | record (0.00%) |
| quad_im3_low_dbc | -54.6803 | -54.6803 | +0.0000 | 0.1 |
| h1_ms | 29.1167 | 29.1219 | +0.0052 | record (0.02%) |
| nf_dsb_db | 9.8021 | 9.8023 | +0.0002 | 0.1 |
| nf_phase_avg_db | 10.9316 | 10.9321 | +0.0005 | 0.1 |
| noise_share_source_pct | 10.5832 | 10.5826 | -0.0006 | 1 |
| noise_share_gm_stage_pct | 65.4668 | 65.4633 | -0.0035 | 1 |
| noise_share_injector_pct | 0.0766 | 0.0766 | +0.0000 | 1 |
| noise_share_bias_pct | 0.0000 | 0.0000 | +0.0000 | 1 |
| noise_share_quad_pct | 11.5589 | 11.5608 | +0.0019 | 1 |
| noise_share_load_pct | 12.3145 | 12.3167 | +0.0022 | 1 |
| noise_share_other_pct | 0.0000 | 0.0000 | +0.0000 | 1 |

slow_cold was run on the first cut (d761e1f: the quad runs at 250 ns, otherwise as committed), 798.34 s
user; every figure within tolerance. It was not rerun with the quad runs back at 300 ns (no time left);
the committed quad deck is the baseline's, so the difference left is quad_y and the noise transient.

| figure | baseline | cut | difference | tolerance |
|---|---|---|---|---|
| iip3_dbm | 11.3240 | 11.3323 | +0.0083 | 0.1 |
| iip3_low_dbm | 12.5130 | 12.5068 | -0.0062 | 0.1 |
| iip3_high_dbm | 11.3240 | 11.3323 | +0.0083 | 0.1 |
| iip3_conv_dbm | 3.5054 | 3.5038 | -0.0016 | 0.1 |
| iip3_conv_low_dbm | 3.8560 | 3.8578 | +0.0018 | 0.1 |
| iip3_conv_high_dbm | 3.5054 | 3.5038 | -0.0016 | 0.1 |
| inj_phase_low_deg | 6.2322 | 6.2221 | -0.0101 | 0.1 |
| inj_phase_high_deg | -8.9841 | -8.9674 | +0.0167 | 0.1 |
| inj_ratio_low | 1.0764 | 1.0771 | +0.0007 | 0.01 |
| inj_ratio_high | 1.0418 | 1.0415 | -0.0003 | 0.01 |
| iip3_gm_stage_dbm | 7.5527 | 7.5519 | -0.0008 | 0.1 |
| iip3_uninjected_dbm | 6.4590 | 6.4602 | +0.0012 | 0.1 |
| h3_uninjected_sign | -1.0000 | -1.0000 | +0.0000 | 0.01 |
| h3_uninjected_compressive | 1.0000 | 1.0000 | +0.0000 | 0.01 |
| h3_uninjected_phase_deg | -179.6786 | -179.6642 | +0.0144 | 0.1 |
| injected_term_phase_deg | 16.9418 | 16.9242 | -0.0176 | 0.1 |
| injected_over_own | 1.6790 | 1.6796 | +0.0006 | 0.01 |
| floor_iip3_dbm | 1.8871 | 1.8870 | -0.0001 | 0.1 |
| floor_phase_deg | -102.1692 | -102.1473 | +0.0219 | 0.1 |
| quad_im3_above_floor | 1.0000 | 1.0000 | +0.0000 | 0.01 |
| cg_db | 11.3634 | 11.3644 | +0.0010 | 0.1 |
| iip3_1mhz_dbm | 4.6922 | 4.6952 | +0.0030 | 0.1 |
| iip3_2mhz_dbm | 5.6977 | 5.7010 | +0.0033 | 0.1 |
| iip3_5mhz_dbm | 10.1741 | 10.1780 | +0.0039 | 0.1 |
| iip3_10mhz_dbm | 11.3240 | 11.3323 | +0.0083 | 0.1 |
| iip3_20mhz_dbm | 6.9311 | 6.9324 | +0.0013 | 0.1 |
| iip3_40mhz_dbm | 5.0667 | 5.0687 | +0.0020 | 0.1 |
| gm1_ms | 26.0603 | 26.0603 | +0.0000 | record (0.00%) |
| gm1_prime_ms_per_v | 148.9011 | 148.9011 | +0.0000 | record (0.00%) |
| gm1_second_ms_per_v2 | 164.2627 | 164.2627 | +0.0000 | record (0.00%) |
| body_ratio | 1.2246 | 1.2246 | +0.0000 | 0.01 |
| gds1_ms | 1.0435 | 1.0435 | +0.0000 | record (0.00%) |
| a101_ms_per_v | 12.2136 | 12.2136 | +0.0000 | record (0.00%) |
| a201_ms_per_v2 | 34.2576 | 34.2576 | +0.0000 | record (0.00%) |
| a102_ms_per_v2 | -2.2120 | -2.2120 | +0.0000 | record (0.00%) |
| h3_uninjected_conv_phase_deg | -179.6676 | -179.6533 | +0.0143 | 0.1 |
| yq_rf_ms | 19.7682 | 19.7951 | +0.0269 | record (0.14%) |
| yq_rf_phase_deg | 9.7813 | 9.7877 | +0.0064 | 0.1 |
| yq_if_ms | 15.1346 | 15.1435 | +0.0089 | record (0.06%) |
| yq_2w_ms | 19.4501 | 19.5674 | +0.1173 | record (0.60%) |
| yq_2w_phase_deg | 16.0076 | 16.0099 | +0.0023 | 0.1 |
| c_drain_extra_ff | 216.0677 | 216.0677 | +0.0000 | record (0.00%) |
| i_m1_ma | 1.5994 | 1.5994 | +0.0000 | record (0.00%) |
| r_deg_ohm | 21.7479 | 21.7479 | +0.0000 | record (0.00%) |
| gm_deg_ms | 3.6571 | 3.6571 | +0.0000 | record (0.00%) |
| c_deg_pf | 18.3592 | 18.3592 | +0.0000 | record (0.00%) |
| c_source_pf | 19.2570 | 19.2570 | +0.0000 | record (0.00%) |
| w_r_c | 6.3680 | 6.3680 | +0.0000 | 0.01 |
| d2_mag | 51.4671 | 51.4671 | +0.0000 | record (0.00%) |
| d2_phase_deg | -9.5472 | -9.5472 | +0.0000 | 0.1 |
| d2_2w_mag | 0.0342 | 0.0342 | +0.0000 | record (0.00%) |
| quad_im3_low_dbc | -38.5016 | -38.5034 | -0.0018 | 0.1 |
| h1_ms | 23.3538 | 23.3565 | +0.0027 | record (0.01%) |
| nf_dsb_db | 11.0378 | 11.0369 | -0.0009 | 0.1 |
| nf_phase_avg_db | 11.8031 | 11.8012 | -0.0019 | 0.1 |
| noise_share_source_pct | 7.8752 | 7.8770 | +0.0018 | 1 |
| noise_share_gm_stage_pct | 78.2713 | 78.2885 | +0.0172 | 1 |
| noise_share_injector_pct | 0.0438 | 0.0438 | +0.0000 | 1 |
| noise_share_bias_pct | 0.0000 | 0.0000 | +0.0000 | 1 |
| noise_share_quad_pct | 1.1156 | 1.1141 | -0.0015 | 1 |
| noise_share_load_pct | 12.6940 | 12.6766 | -0.0174 | 1 |
| noise_share_other_pct | 0.0000 | 0.0000 | +0.0000 | 1 |

## Settings tried and not taken (each with the figures that moved)
At tt unless named, against the baseline. "Screen": the model re-evaluated on the baseline's records with
one record swapped or cut short (the quad's drive left at the baseline's); "deck": that deck run alone.
- d2, shorter record: the IM2 path rings near 10 MHz (about 50 ns decay) after the tones start. The
  450 ns record read up to 400 ns (screen): D2's phase -2.58 against -2.23 deg, inj_phase 0.34 deg off;
  up to 350 ns: 0.56 deg and IIP3 -0.15 dB; up to 300 ns: 1.7 deg, IIP3 low side -0.22 dB.
- d2, the same record read through a Hann window (equal to the rectangular read where the neighbouring
  5 MHz bins are empty): to 400 ns every figure inside but inj_phase_low_deg +0.098 deg, at the edge;
  to 450 ns d2_phase -0.115 deg (out). Not taken.
- d2, 20 ps trapezoidal, 450 ns (deck): |D2| +1.1 %, the gate amplitude -0.5 %; IIP3 +0.25 dB,
  inj_phase -0.17 deg. The model's IIP3 moves about 0.25 dB for 1 % of |D2|.
- quad runs, 10 ps gear (quad_bare, deck): its IM3 +0.8 dB, the record's floor 14x higher.
- quad runs, trapezoidal at 10 ps and 250 ns (all three, screen): inj_phase_low/high -0.17/-0.20 deg;
  at 7 ps: -0.26/-0.28 deg.
- quad runs, 5 ps gear, shorter (screen of the baseline's records): at tt 250 ns moved nothing by more
  than 0.04 deg, 230 ns floor_phase +0.077 deg, 220 ns inj_phase_low -0.195 and floor_phase +0.17 deg.
  250 ns was committed (d761e1f), but at fast_cold it moved floor_phase_deg by +0.19 deg (the cut's run;
  the baseline's records cut at 250 ns: +0.22 deg), so the quad runs are back at 300 ns (68b25d7).
- quad_y, 250 ns (deck, trapezoidal 10 ps; and the baseline's record cut short): Y_q at 10 MHz +4 %,
  IIP3 +0.14 dB, inj_phase_high -0.19 deg; 280 ns: inj_phase +0.11/-0.15 deg; 290 ns: +0.07/-0.07 deg.
  The in-phase tones near DC are still settling, so its 300 ns stay.
- noise, 20 ps gear, 150 ns (deck): nf_dsb_db +0.014, nf_phase_avg_db +0.039 dB, the gains -1 %: inside,
  but 10 ps was taken for the margin. 10 ps at 200 ns read the gains to five digits, at 150 ns to 0.04 %.

## Design note (for doc/design-notes.md)
- **The model bench took about 20 CPU-minutes a corner and CI no longer finished inside its cut (design
  review H8).** Cause: every block simulation is a transient bound by its step (5 ps in the quad, quad_y
  and noise decks, 10 ps in d2), with 100-250 ns of settling before a 200 ns record. Fix, taken only where
  the model at tt read every figure within 0.1 dB / 0.1 deg / 0.01 of the former run: the noise bench's
  gain transient 150 ns at 10 ps on a 100 ns window, quad_y trapezoidal at 10 ps; about 13-14 CPU-minutes
  a corner idle. Not fixed: d2's 450 ns at 10 ps and the quad runs' 300 ns at 5 ps (about 9.6 of those
  minutes) move the injected vector's or the floor's phase by more than 0.1 deg with any cut tried; a cut
  of the quad runs that held at tt (250 ns) failed at fast_cold.

## Open
- The 6-minute target is not met: about 13-14 CPU-minutes idle (an estimate by step count; no idle
  machine was available). A further cut needs a change of method, not of settings (e.g. a D2 read that
  does not depend on the injector's ringing, or fewer quad runs); either would move figures by more than
  the equality tolerance against the present baseline, whose own D2 reading still moves 0.1-0.3 deg
  between 400 and 450 ns.
- slow_cold not rerun on the final commit (see above); fast_cold and tt were.
- The comment on the c1_decade_small fault row in signoff/mixer.toml still says the model takes 7-11
  CPU-minutes a corner; only the bench's `minutes` was mine to change there.
- The fault run (c1_decade_small at fast_cold after a rebuild) was not run here.
