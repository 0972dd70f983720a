# Crossings

Corners where process, supply, temperature and the passives cross otherwise than in the five locked
corners, run once outside CI by

    make crossings        # signoff run signoff/crossings/crossings.toml, log in build/crossings.txt

Each block's shortest bench (gm_stage_gm, quad_ron, im2_injector_lp, ifpole) and the core's headroom and
regulator benches (headroom, bias_loop), with gm_stage, im2_injector and quad extracted from their layouts
and if_load and bias_gen as schematics. The figures below are from that command on commit 45908a9 (M1 at
2.25 mA, RL 242 ohm, quad W = 84 um, gm_stage_gm's bench at 2.25 mA / 40); the run on d557416 (quad
W = 96, the bench at 1.8 mA / 40) is quoted where it helps. Verdict: SIGNOFF FAIL. Besides the one miss below, signoff fails every row whose
bench includes bias_gen or if_load with "has no layout yet; met on the schematic": those two blocks are
not drawn, and a row holds only on extracted netlists; the values are the schematic's for those two.

| corner | process | vdd | temp | res, cap |
|---|---|---|---|---|
| tt | tt | 1.80 | 27 | typical |
| ss_cold_1v62_plow | ss | 1.62 | -20 | low |
| ff_hot_1v62 | ff | 1.62 | 85 | low |
| ff_phigh | ff | 1.80 | 27 | high |
| ss_plow | ss | 1.80 | 27 | low |
| ss_hot_1v62_rlow | ss | 1.62 | 85 | low (the headroom crossing of design review E2) |

| row | limit | tt | ss_cold_1v62_plow | ff_hot_1v62 | ff_phigh | ss_plow | ss_hot_1v62_rlow |
|---|---|---|---|---|---|---|---|
| gm_stage_gm (mS, extracted) | >= 19.6 | 27.42 | 30.40 | 23.13 | 25.89 | 28.40 | 26.04 |
| quad on-resistance (ohm, quad_ron's replica bias from bias_gen) | <= 30 | 21.48 | 19.09 | **28.48** | 20.48 | 22.22 | 26.58 |
| injector low-pass (MHz, extracted) | >= 10 | 41.7 | 45.4 | 59.0 | 43.3 | 45.6 | 45.3 |
| IF pole (MHz, if_load schematic) | >= 40 | 181.3 | 233.5 | 232.2 | 147.4 | 231.1 | 226.2 |
| M1 V_DS - V_DSAT (V) | >= 0.05 | 0.263 | 0.335 | 0.154 | 0.272 | 0.261 | 0.167 |
| quad V_DS - V_DSAT (V) | >= 0.05 | 0.420 | 0.217 | 0.259 | 0.520 | 0.294 | **0.102** |
| Mdeg in triode (V) | >= 0.02 | 0.187 | 0.160 | 0.231 | 0.183 | 0.195 | 0.230 |
| regulator phase margin (deg) | >= 45 | 68.2 | 66.6 | 71.6 | 70.6 | 65.9 | 91.7 |
| vdeg - vb_ref (mV) | within 10 | 1.4 | 7.8 | 4.8 | 1.6 | 1.9 | **11.1: missed** |

What they show:
- The headroom crossing (ss, 1.62 V, 85 C, res low; design review E2) keeps 102 mV over V_DSAT on the
  quad and 0.17 V on M1, against 50 mV (90 mV and 0.18 V with W = 96 on d557416; 73 mV and 0.22 V
  before M1's current was raised, on 530d2c4).
- The quad's narrower switches (design note 27) leave 28.5 ohm of on-resistance at ff, 1.62 V, 85 C
  against 30: the thinnest of the block rows here.
- At the same crossing the vr2 regulator runs out of headroom: its DC loop gain falls to 14 dB (52-57 dB
  at the locked corners) and vdeg stands 11.1 mV above vb_ref, against the project's 10 mV. The phase
  margin of 91.7 deg there is the margin of a loop with little gain left, not a better loop. The fresh
  reader's review found the same case (design review F1: the pass device MPASS in triode, vdd - vr2 of
  43 mV) and the OTA's input device near triode at ss with res low (F2; 7.8 mV here at -20 C). Not
  mended: the cure (less drop across R2 || Rb2, by M3a's current, or a lower vb_ref at this corner)
  moves the injection depth, which is open on the extracted blocks. Listed in signoff/pending
  (crossing_regulator_headroom).
- Every block's own row holds at every crossing.
