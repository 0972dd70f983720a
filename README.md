# pec-im2-mixer

A 2.4 GHz double-balanced active downconversion mixer on SKY130 (sky130A, 1.62-1.98 V, -20 to 85 C)
for the receiver of a duty-cycled wearable radio, whose IIP3 is raised by IM2 injection: an all-nMOS
square-law generator makes an IM2 current from the RF input, a phase network and a low-pass turn it into
a voltage on the gates of the triode degeneration devices, and the interaction term that this adds
cancels the transconductor's own IM3 (M. Asghari and M. Yavari, "An IIP3 enhancement technique for
CMOS active mixers with a source-degenerated transconductance stage", Microelectronics Journal, 2016,
Section 2).

Status: gm_stage, im2_injector and quad are drawn in Magic Tcl (layout/; `signoff run signoff/BLOCK.toml`
gives DRC, LVS, extraction and each block's own row) and every row of signoff/mixer.toml simulates them
extracted; bias_gen, if_load and the levels above are schematics. Met on the drawn blocks (the clean-clone
CI run of c1c6fe7, table below): conversion gain, IIP3 at typical (+7.70 dBm), IIP3 of at least 0 dBm at
every corner, the wake at every corner, at the clock's latest phase and on a re-enable after a short
power-down, power, power-down, headroom and the regulator's loop. The Volterra and noise model (`python3 -m model`, model/) runs block simulations of each
corner on the same netlists, M1's drain loaded by the quad: its IIP3 (at least +7.47 dBm) and noise figure
(9.8-12.8 dB) are met. The sequencer has its self-checking bench and reset test in Icarus (`logic`) and goes
through the kit's stock OpenROAD flow (`flow`, flow/): both met. The two-tone pair bench prints the
transistors' injected vector per IM3 side at every corner beside the model's.
Not met, each in signoff/pending with its figure: the gain of injection (at least 3 dB at every corner:
-1.86 to +2.66 dB) and IIP3 in two of the 8 mismatch samples (+3.88 and +3.95 dBm); the model's agreement with the
transistors (its IIP3 +14.05 against +7.70 dBm at tt, the locked 3 dB goal, and the injected vector's angle
20-74 deg off: the model over-states the injection, design note 33); the regulator's 10 mV at the crossing
ss, 1.62 V, 85 C, res low (note 24); no equivalence check yet between the flow's netlist and the simulated
one; CI's 30-minute, 200 CPU-minute aim. The knob study (`make knobs`, doc/knob_study.md, design note 38)
finds no retune of the injection's knobs that cancels at every corner inside the limits: the quad and
load's own IM3 is as large as the transconductor's and far from it in phase.
The datasheet is doc/datasheet.md.

## Block diagram

```
 vdd ──────────────┬───────────────────────┐
              if_load: RL (res_high_po) x2, CL (cap_mim_m3_1, ifp-ifn)
                   ├─ ifp            ifn ─┤─────────────► IF out (next stage: 0.5 pF a side)
 lop,lon ──► quad: M3..M6 nfet_01v8, gates biased by vb_lo through RLO
                   ├─ dp              dn ─┤
 rfp,rfn ─┬─► gm_stage: M1,M2 nfet_01v8; Mdeg1,2 triode to vss; Cdeg1,2 to vss; gates biased by vb_rf through RG
          │        └──────── vdeg (both Mdeg gates) ◄────────────────┐
          └─► im2_injector: Cc ─ M1a,M2a (drains joined, node x) ─ Rb1 to vdd
                   x ─ C1 ─ y ─ R1 to vb_3;  y ─ M3a gate;  M3a drain = vdeg: R2 and Rb2 to vr2, C2 to vss
                   preset: a transmission gate (pre, pre_b) shorts R1 ─┘
 en ──┬─► bias_gen: constant-gm mirror, start-up, power-down, vr2 regulator (Mdeg gate reference) ─► vb_rf vb_lo vb_a vb_3 vr2, bias_ok
      └─► wake_seq (clk from the bench, gated by en; reset = !en | !bias_ok) ─► pre, ready
```

## Results

Every figure below is from one run, `bash .ci/run` on a clean clone of c1c6fe7 with an empty HOME (its
`signoff run signoff/mixer.toml`), with gm_stage, im2_injector and quad **extracted** from their layouts and
if_load, bias_gen and the sequencer's kit cells as netlists (schematic); corners tt / slow_cold / slow_hot /
fast_cold / fast_hot. The system bench runs the sequencer's kit cells at transistor level. The crossings are
in doc/crossings.md (an older revision); every review finding and the run that covers it in
doc/design_review.rst.

| figure | limit | tt | slow_cold | slow_hot | fast_cold | fast_hot | bench |
|---|---|---|---|---|---|---|---|
| conversion gain, gate to IF, 20 MHz | >= 8 dB | 11.28 | 11.26 | 11.47 | 11.39 | 9.68 | conversion |
| IIP3, the IP alone (dBm) | >= +5 at tt | **+7.70** | | | | | twotone |
| IIP3, 8 fixed-seed mismatch samples at tt (dBm) | >= +5 each | **+3.88 to +8.63: 2 unmet** | | | | | twotone |
| IIP3, injection on, beside the conventional copy (dBm) | >= 0 every corner (project row) | +7.71 | +1.41 | +5.48 | +6.51 | +8.75 | twotone_pair |
| IIP3, the conventional copy in the same run (dBm) | reported | +5.29 | +3.27 | +4.94 | +3.85 | +7.52 | twotone_pair |
| gain of injection (dB) | >= 3 (project row) | **2.42: unmet** | **-1.86** | **0.54** | **2.66** | **1.23** | twotone_pair |
| injected vector, low / high side: angle from cancelling (deg) | reported | +31.9 / +24.4 | +79.9 / +58.8 | +55.5 / +32.3 | +16.9 / +27.4 | +19.2 / +26.8 | twotone_pair |
| injected vector, low / high side: size over the conventional IM3 | reported | 1.08 / 1.08 | 1.40 / 1.35 | 0.89 / 0.89 | 0.59 / 0.59 | 0.28 / 0.28 | twotone_pair |
| IM3 slope, -15 to -25 dBm a tone | 2.8-3.2 (reported) | 2.96 low, 3.02 high | | | | | slope |
| whole IP from power-down, conversion gain | >= 8 dB | 11.26 | 11.18 | 11.41 | 11.40 | 9.69 | system |
| wake from a settled power-down: IF common mode at 250 ns (mV) | <= 10 (slow_cold locked, the worse with the re-enable; every corner project) | 2.19 | 5.22 | 5.74 | 0.52 | 0.66 | system |
| wake from a settled power-down: 20 MHz tone over 200-250 ns (dB) | <= 1 | 0.025 | 0.088 | 0.068 | 0.005 | 0.003 | system |
| wake after a re-enable, the worst of en low 12, 22, 32 ns: common mode (mV) / tone (dB) | <= 10 / <= 1 (slow_cold in CI) | | 2.23 / 0.038 | | | | system (re-enable deck, 42 MHz clock); the other corners outside CI (doc/datasheet.md) |
| wake at the latest clock phase (cm mV / tone dB; ns from bias_ok to the edge) | <= 10 / <= 1 / >= 29 | | 5.02 / 0.085 / 30.08 | 5.50 / 0.066 / 30.06 | | | system, t_clk |
| preset released by 250 ns | 1 | 1 | 1 | 1 | 1 | 1 | system |
| power | <= 10 mW at tt | 9.72 | | | | | system |
| power over the 8 mismatch samples (reported) | | 8.91 to 10.41 | | | | | conversion |
| M1's current over the 8 mismatch samples (mA, reported) | | 1.888 to 2.313 | | | | | conversion |
| power-down current, LO off, RF quiet: the worse of the clock stopped and running at 42 MHz | <= 1 uA at fast_hot | | | | | 0.0094 uA (stopped 0.0080) | powerdown |
| bias start-up, mirror within 2% | <= 100 ns | 36 | 52 | 47 | 28 | 26 | startup (the later of from enable and from the supply ramp) |
| IF pole (MHz) | >= 40 | 181 | 147 | 143 | 236 | 232 | ifpole |
| injector low-pass (MHz) | >= 10 | 34.2 | 27.5 | 26.7 | 46.0 | 44.8 | injector |
| preset switch R1 / R_on | >= 10 (project row) | 58 | 18.1 | 28.9 | 89.5 | 74.3 | injector |
| V_DS - V_DSAT, M1 / quad (V) | >= 0.05 | 0.26 / 0.42 | 0.36 / 0.29 | 0.20 / 0.22 | 0.34 / 0.64 | 0.16 / 0.52 | headroom |
| regulator phase margin / gain margin | >= 45 deg / >= 10 dB | 68 / 22 | 67 / 22 | 69 / 23 | 67 / 22 | 69 / 23 | bias_loop |
| vdeg - vb_ref (mV) | within 10 | 1.4 | 2.8 | 3.8 | 0.3 | 0.7 | bias_loop |
| IF offset, untrimmed, 3 sigma of 8 samples | reported | -38.0 to +39.6 mV (mean -/+ 3 sigma) | | | | | conversion |
| model: IIP3, 10 MHz spacing, worse side (dBm) | >= 0 (every corner) | 14.05 | 11.33 | 10.85 | 7.47 | 9.45 | model |
| model: IIP3 of the conventional mixer (dBm) | reported; within 2 dB of twotone_pair's (goal) | 6.12 | 3.51 | 5.78 | 5.03 | 8.38 | model |
| model: the quad and load's floor alone (dBm) | >= +8 (stretch) | 7.32 | 1.89 | 6.28 | 8.06 | 13.39 | model |
| model against transistors, IIP3 (dB) | within 3 at tt (goal) | **+6.35: unmet** | | | | | model, twotone |
| model: DSB NF estimate, 1-20 MHz, two LO states (dB) | <= 14 | 11.30 | 11.04 | 12.78 | 9.80 | 12.64 | model (runs the noise bench's deck) |
| model: the same, LO phase averaged (dB) | reported | 13.00 | 11.80 | 14.40 | 10.93 | 15.50 | model |
| model: the injected term against the own H3's opposite (deg) | within 45 (project row) | 10.2 | 16.9 | 18.1 | 1.1 | 2.8 | model |

The model reads the uninjected IIP3 within 1.2 dB of the transistors at every corner but puts the injected
vector 20-74 deg from where they put it, so it over-states the injection (design note 33; signoff/pending).
IIP3 against tone spacing (1-40 MHz) is in doc/datasheet.md (an older revision). The logic's bench
(Icarus, RTL and kit-cell netlist at 32 and 44 MHz: 0 failures in 7,598 compared cycles, 0 unknown outputs
after reset) and the flow (sky130hd, routed with 0 violations, 22.73 ns constrained with a 5% derate; setup
slack 3.99 / 4.86 ns and hold slack 1.86 / 0.145 ns at slow / fast) ran in the same run.

Areas of the drawn blocks (the same CI run, each block's configuration, drawn layout): gm_stage 26,319 um2
(the two Cdeg arrays most of it), im2_injector 5,314 um2, quad 965 um2.

Run time: `bash .ci/run` on that clean clone of c1c6fe7 with an empty HOME took 1,632 s (27 min) on 8 cores
and 138 CPU-minutes (`time`: user), with the machine otherwise idle: 177 tests passed; SIGNOFF PASS
gm_stage, im2_injector and quad; SIGNOFF OPEN mixer, every failure on the pending list, its three planted
faults caught (and quad's one); exit 0. The spec check took 1,297 s, the faults 253 s. CI prints each bench's
run count and summed run time (scripts/bench_times.py; from that run, seconds): system 2,794 over 7 runs
(its slow_cold run, the wake and the re-enable decks side by side, 1,129), the model 1,606 over 5,
twotone_pair 1,256 over 5, twotone 949 over 9, conversion 794 over 13, startup 433 over 5, slope 225, the
fault c1_decade_small 251 (its model run at fast_cold), the rest under 100 each; 8,456 in all. With the
re-enable also at slow_hot, the clean-clone run of cf56f36 took 37.7 min and 202.5 CPU-minutes, over the
aim, so slow_hot's re-enable runs outside CI (design note 41). This run is inside CI's 30-minute,
200 CPU-minute aim, where the clean-clone run of 347b90f took 67 min and 435 CPU-minutes without the re-enable deck
(twotone, its deck unchanged, 3,902 s over 9 runs there): the machines ran the same decks three to four
times apart in speed, so the aim is not yet held with a margin on every machine (signoff/pending ci_time).
The cost lies in the drawn blocks simulated as separate
fingers (gm_stage alone has about 150 devices), the two-tone and system benches' copies of the IP a run
at a 10-15 ps step (the pair at every corner, the system bench's settled reference and, at slow_cold, the
re-enable's three copies), and the model's block
runs at every corner. The cuts made and shown equal are design notes 37 and 39.

## Set up and run

The project needs the machine's EDA tools (ngspice, xschem, Icarus Verilog, Yosys, OpenROAD with its flow
scripts, KLayout), the SKY130 kit
under `$PDK_ROOT` (sky130A), and **signoff**, the project's sign-off tool (installed on this machine;
the project never edits or wraps it). Only a run whose last line reads `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed is on the pending list.

```
make venv      # set up: numpy, scipy and pytest in a virtual environment, build/venv (first on make's PATH)
make test      # build from source and run the project's tests
```

`make signoff` runs `signoff run signoff/mixer.toml` whole; `make knobs` (the knob study),
`make mismatch-pair` (the gain of injection in each mismatch sample) and `make reenable-corners` (the system
bench's re-enable at slow_hot, tt and the fast corners) are longer sweeps outside CI; `make sim BENCH=twotone CORNER=tt` runs one
bench at one corner while designing. `bash .ci/run` is what CI runs: it installs the Python packages,
builds everything from source, runs `make test`, runs the sign-off on each configuration in `signoff/`,
and prints `signoff/pending` and each bench's run time.

## Ports (im2_mixer)

| port | dir | what |
|---|---|---|
| vdd, vss | supply | one 1.62-1.98 V supply for the analog blocks and the sequencer's kit cells |
| rfp, rfn | in | RF gates, DC-biased inside; every bench AC-couples them through the same match, 4 pF (benches/rf_match.spice) |
| lop, lon | in | quad gates, DC-biased inside; the bench AC-couples (2 pF) |
| ifp, ifn | out | IF, resistive load to vdd; DC-coupled to the next stage |
| en | in | 1 = on. Drives bias_gen directly (power-down needs no clock) and resets wake_seq while low. It may fall at any time: bias_gen pulls bias_ok low about 2 ns after it falls (1.99 ns at slow_cold, drawn blocks extracted, the system bench in the CI run of c1c6fe7), so an enable after a longer low time runs the whole wake from a fresh bias_ok (the system bench's re-enable deck) |
| clk | in | a window of 32 to 42 MHz (32 MHz in every bench but powerdown's and the system bench's re-enable deck's 42 MHz), needed from enable until ready; in power-down it may run or stop (wake_seq gates it with en). Its minimum is the wake: pre falls at most 50 + 4T after enable at the latest phase (bias_ok at most 50 ns, a period of phase, two synchroniser edges, N_PRE = 2), within the 175 ns budget only for T <= 31.25 ns. Its maximum is the preset: it lasts at least 3T after bias_ok less the first flop's removal time (a release just after an edge, inside dfrtp_1's removal window, may let that edge count: up to 2.72 ns in the kit's Liberty at ss, -40 C, 1.60 V with 2.5 ns edges), which must cover 5 Rb1 C1 = 68 ns at slow_hot (Rb1 5.83 kohm, C1 2.33 pF, a bare-device .op and .ac), so 3T >= 70.7 ns, T >= 23.6 ns; 42 MHz (23.8 ns) leaves 0.7 ns. At 44 MHz, 3T = 68.2 ns leaves no room for the removal time (found by the logic bench's review of the sequencer's timing). The 42 MHz end is worked out; on transistors it runs in the system bench's re-enable deck (en low 12, 22 and 32 ns from the awake state, 2.5 ns clock edges; slow_cold in CI, the other corners in make reenable-corners); the wake from a settled power-down runs at 32 MHz, at the latest phase at slow_cold and slow_hot, and the logic bench (Icarus) at 32 and 44 MHz |
| ready | out | 1 once the coupling network is released and settled |

## Files

| where | what |
|---|---|
| xschem/ | the leaf cells: gm_stage, im2_injector, quad, if_load, bias_gen (sizes and their reasons beside the devices) |
| spice/ | the levels above: im2_core, im2_mixer (the IP), wire_loads (estimates), conv_core (the comparison mixer) |
| rtl/ | wake_seq.sv, the wake sequencer; rtl/tb/ its self-checking bench and reset test |
| scripts/ | the sequencer's synthesis and its netlist converter, the logic's bench runner, the run-time report, the spacing plot, the knob study (knob_study.py) |
| model/ | the Volterra and noise model (`python3 -m model`, a command bench: block decks in benches/model/) |
| flow/ | wake_seq through the kit's stock OpenROAD flow (sky130hd): config, SDC, per-corner timing, report reader |
| benches/ | the ngspice decks, one per bench; the system bench has two, system.sp (the wake from a settled power-down) and reenable.sp (a re-enable after en was low 12, 22 and 32 ns), sharing wake_ref.spice |
| im2mix/ | the IIP3 extraction and the system bench's runner, system.py (product code) |
| tests/ | pytest tests; tests/cases/ holds inputs the project writes, tests/faults/ the planted faults |
| signoff/ | mixer.toml (the configuration), mixer.limits.toml (the locked limits, unchanged), pending |
| doc/ | datasheet.md, blocks.md (ports and operating points), design-notes.md (each design failure), design_review.rst (every review finding and the run that covers it), crossings.md (the crossing runs), knob_study.md (generated by `make knobs`), the layout pictures |

