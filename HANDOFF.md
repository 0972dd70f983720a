# HANDOFF: the model bench's run time (branch wt-mspeed)

Base commit: ff81aef (the branch's start). Every run below used the cells' netlist that `signoff sim`
writes for the model bench (extracted where drawn) and its corner header; ngspice one thread a run, the
block simulations one after another, as the model runs them.

## Outcome in one line
The model bench's CPU time at tt went from 21.6 to 15.9 CPU-minutes (both measured with the machine fully
loaded, load average 7-8 on 8 cores), about 12-13 CPU-minutes idle by each deck's step count: a cut of
about 35-40 %, **not** the 6 minutes asked for. Every printed figure stayed within tolerance at tt. The
settings that could not be cut without moving a figure, and by how much, are listed below; d2 (4 of the
remaining 12-13 minutes) and the three quad runs (4.7) are what holds the time up.

## What changed (files)
- benches/model/quad.sp: the three quad runs record 250 ns in place of 300 ns (settling 50 ns in place of
  100 ns before the same 200 ns window); step unchanged (5 ps, gear).
- benches/model/quad_y.sp: 10 ps trapezoidal in place of 5 ps gear; length unchanged (300 ns).
- benches/noise.sp: the conversion-gain transient 150 ns at 10 ps (gear) in place of 300 ns at 5 ps,
  read on a coherent 100 ns window (one period of 10 MHz; every tone and IF is whole in it) in place of
  200 ns; the .noise/.ac runs, their grids and the eight LO phases unchanged.
- benches/model/d2.sp: header comment only (why its 450 ns at 10 ps stay).
- model/mixer.py: module docstring says each deck's settings and the equality rule; no code changed.
- signoff/mixer.toml: the model bench's `minutes` 60 -> 40, with the new time in the comment beside it
  (the only change in signoff/).
- No change to im2mix/noise.py, model/blocks.py, model/volterra.py or the tests: no constant a test uses
  moved (T_WIN, DT, M1_STEPS, the noise grids are as they were). `pytest tests/test_model.py
  tests/test_noise.py` on the changed tree: 46 passed.
- Public names and signatures (simulate, read_records, evaluate, transconductor, second_order_drive,
  blocks.run) unchanged.

## Profile of the baseline (tt, ff81aef, `signoff sim signoff/mixer.toml model --corner tt`)
Times from the run folder's log times (wall, one simulation at a time, machine loaded); total from
`/usr/bin/time -v`: 1298.6 s user + 7.3 s system, 21:47 wall.

| block | deck settings | time |
|---|---|---|
| headroom | .op | 4 s |
| devices | 9 x (9 x 9) DC + Mdeg 9 x 9 + one .ac point | 1 s |
| d2 | tran 450 ns, 10 ps, gear (45,000 steps) | 2:45 |
| quad_y | tran 300 ns, 5 ps, gear (60,000 steps) | 2:06 |
| quad_bare / conv / inj | tran 300 ns, 5 ps, gear, each | 2:48 / 2:55 / 2:42 |
| noise | tran 300 ns at 5 ps (about 8 min), then 10 + 2 .noise and 4 .ac runs (about 20 s) | 8:40 |

Every transient is step-bound: the records hold exactly length / step points, so the time goes with the
step count. The .noise runs (the eight LO phases, the points a decade, the RF band) cost about 20 s in
all, so they were not touched; the devices sweep costs about 1 s, so M1_STEPS and the 9 x 9 grid stay.

## Equality run at tt (the whole model, every printed figure)
Baseline: `signoff sim signoff/mixer.toml model --corner tt` on ff81aef (figures from its command.log).
Cut: the changed tree run as the command bench runs it, with the same header and cells
(`python3 runmodel.py TREE ENV RUN 27`, a scratch wrapper that calls model.mixer.simulate and times each
block; SIGNOFF_HEADER/NETLIST = that run's header.spice and cells.spice), `/usr/bin/time -v`: 955.4 s
user + 6.1 s system, 16:09 wall. Per block (CPU): headroom 4.3 s, devices 0.8, d2 260.0, quad_y 90.3,
quad_bare 144.0, quad_conv 101.3, quad_inj 123.2, noise 150.7 s (the load was higher than in the
baseline run: d2, unchanged, took 260 s against 165 s).

Tolerances: 0.1 dB (dB, dBm, dBc), 0.1 deg, 0.01 for ratios and flags, 1 percentage point for noise
shares; other figures are the model's inputs, printed for the record, with their relative difference.

| figure | baseline | cut | difference | tolerance |
|---|---|---|---|---|
| iip3_dbm | 14.0413 | 14.0472 | +0.0059 | 0.1 |
| iip3_low_dbm | 14.3569 | 14.3811 | +0.0242 | 0.1 |
| iip3_high_dbm | 14.0413 | 14.0472 | +0.0059 | 0.1 |
| iip3_conv_dbm | 6.1219 | 6.1222 | +0.0003 | 0.1 |
| iip3_conv_low_dbm | 6.4007 | 6.4032 | +0.0025 | 0.1 |
| iip3_conv_high_dbm | 6.1219 | 6.1222 | +0.0003 | 0.1 |
| inj_phase_low_deg | 5.6484 | 5.6614 | +0.0130 | 0.1 |
| inj_phase_high_deg | 2.9225 | 2.9200 | -0.0025 | 0.1 |
| inj_ratio_low | 0.8689 | 0.8700 | +0.0011 | 0.01 |
| inj_ratio_high | 0.8455 | 0.8457 | +0.0002 | 0.01 |
| iip3_gm_stage_dbm | 13.1255 | 13.1209 | -0.0046 | 0.1 |
| iip3_uninjected_dbm | 7.7068 | 7.7085 | +0.0017 | 0.1 |
| h3_uninjected_sign | -1.0000 | -1.0000 | +0.0000 | 0.01 |
| h3_uninjected_compressive | 1.0000 | 1.0000 | +0.0000 | 0.01 |
| h3_uninjected_phase_deg | -178.9187 | -178.9115 | +0.0072 | 0.1 |
| injected_term_phase_deg | 10.2501 | 10.2426 | -0.0075 | 0.1 |
| injected_over_own | 1.2098 | 1.2105 | +0.0007 | 0.01 |
| floor_iip3_dbm | 7.3237 | 7.3234 | -0.0003 | 0.1 |
| floor_phase_deg | -100.4042 | -100.3652 | +0.0390 | 0.1 |
| quad_im3_above_floor | 1.0000 | 1.0000 | +0.0000 | 0.01 |
| cg_db | 11.3263 | 11.3275 | +0.0012 | 0.1 |
| iip3_1mhz_dbm | 6.3339 | 6.3345 | +0.0006 | 0.1 |
| iip3_2mhz_dbm | 6.9681 | 6.9689 | +0.0008 | 0.1 |
| iip3_5mhz_dbm | 9.8003 | 9.8021 | +0.0018 | 0.1 |
| iip3_10mhz_dbm | 14.0413 | 14.0472 | +0.0059 | 0.1 |
| iip3_20mhz_dbm | 9.4133 | 9.4160 | +0.0027 | 0.1 |
| iip3_40mhz_dbm | 7.2066 | 7.2095 | +0.0029 | 0.1 |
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
| quad_im3_low_dbc | -51.2067 | -51.2086 | -0.0019 | 0.1 |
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

No figure is outside its tolerance. The largest moves: inj_phase and injected-term phases by at most a
few hundredths of a degree, iip3 at 5 and 20 MHz by 0.03 dB, Y_q at 2w by 0.6 % (record only).

## Settings tried and not taken (each with the figures that moved)
All at tt, against the baseline; "screen" means the model re-evaluated on the baseline's records with one
record swapped (the quad's drive left at the baseline's), "deck" a run of that deck alone.
- d2, shorter record: the IM2 path rings near 10 MHz (about 50 ns decay) after the tones start. The
  baseline's 450 ns record read up to 400 ns: D2's phase -2.58 against -2.23 deg, the injected vector's
  phase 0.34 deg off; up to 350 ns: 0.56 deg, IIP3 -0.15 dB; up to 300 ns: 1.7 deg, IIP3 low side -0.22 dB.
  Not taken.
- d2, a Hann-weighted read of the same record (it equals the rectangular read where the neighbouring
  5 MHz bins are empty): at 400 ns every figure within tolerance but inj_phase_low_deg +0.098 deg, at the
  edge; at 450 ns d2_phase -0.115 deg. Not taken (no room left for any other change).
- d2, 20 ps trapezoidal (450 ns, deck): |D2| +1.1 %, the gate amplitude -0.5 %; IIP3 +0.25 dB,
  inj_phase -0.17 deg. Not taken. The model's IIP3 moves about 0.25 dB for 1 % of |D2|.
- quad runs, 10 ps gear (quad_bare, deck): its IM3 +0.8 dB, floor 14x higher. Not taken.
- quad runs, 10 ps trapezoidal, 250 ns (all three, screen): inj_phase_low/high -0.17/-0.20 deg (out);
  the rest within 0.03 dB. 7 ps trapezoidal: -0.26/-0.28 deg (out). Not taken.
- quad runs, 5 ps gear cut shorter (screen of the baseline's records): 230 ns floor_phase +0.077 deg,
  220 ns inj_phase_low -0.195 deg and floor_phase +0.17 deg (out); 250 ns at most 0.04 deg: taken.
- quad_y, 250 ns (trapezoidal 10 ps, deck; and the baseline's record cut, screen): Y_q at 10 MHz +4 %,
  IIP3 +0.14 dB, inj_phase_high -0.19 deg (out); 280 ns: inj_phase +0.11/-0.15 deg (out); 290 ns:
  +0.07/-0.07 deg. The in-phase tones near DC are still settling, so its 300 ns stay.
- noise, 20 ps gear, 150 ns (deck): nf_dsb_db +0.014, nf_phase_avg_db +0.039 dB (inside, but the gains
  moved 1 %); 10 ps was taken instead. 10 ps, 200 ns: the gains to five digits.

## Corners checked at the end (baseline against the cut, one run each)
Not yet run at the time of this commit (slow_cold baseline done, fast_cold baseline running; the cut at both to follow).

## Design note (for doc/design-notes.md, worded for the lead)
- **The model bench took about 20 CPU-minutes a corner and CI no longer finished inside its cut
  (design review H8).** Cause: every block simulation is a transient bound by its step (5 ps in the quad,
  quad_y and noise decks, 10 ps in d2), with 100-250 ns of settling before a 200 ns record. Fix, taken
  only where the model at tt read every figure within 0.1 dB / 0.1 deg / 0.01: the noise bench's gain
  transient 150 ns at 10 ps on a 100 ns window, quad_y trapezoidal at 10 ps, the quad runs 250 ns; about
  12-13 CPU-minutes idle (15.9 measured under full load at tt). Not fixed: d2's 450 ns at 10 ps and the
  quad runs' 5 ps gear step hold 9 of those minutes; the injected vector's phase (0.1 deg tolerance)
  moves with any cut of either, and the baseline's own D2 reading is still ringing by about 0.1 deg.

## Open
- The 6-minute target is not met (about 12-13 idle, by step count; not measured on an idle machine).
  A further cut needs a change of method, not of settings: e.g. a D2 read that does not depend on the
  ringing (measured against a longer record, not against the present 450 ns one), or fewer quad runs.
  Either moves figures by more than the equality tolerance against the current baseline, whose own
  numerical spread (D2's phase still moving 0.1-0.3 deg between 400 and 450 ns) is about the tolerance.
- The comment on the c1_decade_small row in signoff/mixer.toml still says the model takes 7-11
  CPU-minutes a corner; it is not mine to edit.
- The fault run (c1_decade_small at fast_cold) was not run here.
