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
extracted; bias_gen, if_load and the levels above are schematics. Met on the drawn blocks: conversion gain,
IIP3 at typical (+6.25 dBm), IIP3 of at least 0 dBm at every corner, the wake at every corner and at the
clock's latest phase, power, power-down, headroom and the regulator's loop. The Volterra and noise model
(`python3 -m model`, model/) runs block simulations of each corner on the same netlists: its IIP3 (at least
+0.02 dBm, at slow_cold, a thin margin set by the quad and load's own IM3; design notes 25 and 27), its
noise figure (9.8-12.8 dB) and its agreement with the transistors at typical (+4.82 against +6.25 dBm) are
met. The sequencer has its self-checking bench and reset test in Icarus (`logic`) and goes through the
kit's stock OpenROAD flow (`flow`, flow/): both met. Not met: the gain of injection (at least 3 dB at every
corner) and IIP3 in every mismatch sample (design note 21), the regulator's 10 mV at the crossing ss, 1.62 V,
85 C, res low (note 24), and no equivalence check yet between the flow's netlist and the simulated one;
each is listed in signoff/pending with its figure.
The datasheet is doc/datasheet.md.

This revision (not yet through a whole sign-off run when written; the figures here are from `signoff sim`
of one bench at one corner, drawn blocks extracted, each run named in design notes 30-36): the two-tone bench prints the transistors'
injected vector per IM3 side (twotone.inj_*), the model loads M1's drain with the quad and prints its own
vector beside it (model.inj_*, model.iip3_conv_dbm, model.floor_iip3_dbm) with agreement goals at every
corner, dp and dn are drawn short with the gm_stage-quad join drawn (0 fF), bias_gen's core is eight
copies of its unit (M1's current -10.4 to +6.6 % over the samples), and the two-tone, slope and conversion
decks step at 10 ps. After the redraw the extracted transistors read IIP3 +7.63 dBm at tt (conventional +5.29),
+1.34 at slow_cold and +8.66 at fast_hot (`signoff sim` of twotone at each corner, before the bias change;
design note 34); the model (offline from its tt records) reads +14.04 dBm at tt, over-stating the injection. The results table below is the earlier run's.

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
      └─► wake_seq (clk from the bench; reset = !en | !bias_ok) ─► pre, ready
```

## Results

Every figure below is from one run, `signoff run signoff/mixer.toml` (the run CI makes) on commit 111fef5,
with gm_stage, im2_injector and quad **extracted** from their layouts and if_load, bias_gen and the
sequencer's kit cells as netlists (schematic); corners tt / slow_cold / slow_hot / fast_cold / fast_hot.
The system bench runs the sequencer's kit cells at transistor level. The crossings are in
doc/crossings.md (an older revision); every review finding and the run that covers it in
doc/design_review.rst.

| figure | limit | tt | slow_cold | slow_hot | fast_cold | fast_hot | bench |
|---|---|---|---|---|---|---|---|
| conversion gain, gate to IF, 20 MHz | >= 8 dB | 11.10 | 11.06 | 11.27 | 11.24 | 9.56 | conversion |
| IIP3, injection on (dBm) | >= +5 at tt; >= 0 every corner (project row) | **+6.25** | +0.55 | +4.46 | +5.95 | +8.52 | twotone |
| IIP3, the conventional copy in the same run (dBm) | reported | +5.24 | +2.66 | +4.77 | +3.74 | +7.23 | twotone |
| gain of injection (dB) | >= 3 (project row) | **1.01: unmet** | **-2.12** | **-0.31** | **2.21** | **1.29** | twotone |
| IIP3, 8 fixed-seed mismatch samples at tt | >= +5 dBm each | **+1.39 to +7.93: 4 unmet** | | | | | twotone |
| IM3 slope, -15 to -25 dBm a tone | 2.8-3.2 (reported) | 3.00 low, 3.04 high | | | | | slope |
| whole IP from power-down, conversion gain | >= 8 dB | 11.09 | 11.01 | 11.22 | 11.23 | 9.56 | system |
| wake: IF common mode at 250 ns (mV) | <= 10 (slow_cold locked; every corner project) | 1.03 | 3.40 | 4.08 | 0.27 | 0.36 | system |
| wake: 20 MHz tone over 200-250 ns (dB) | <= 1 | 0.012 | 0.056 | 0.048 | 0.003 | 0.002 | system |
| wake at the latest clock phase (cm mV / tone dB; 30.2 ns from bias_ok to the edge) | <= 10 / <= 1 | | 2.86 / 0.047 | 3.40 / 0.040 | | | system, t_clk |
| preset released by 250 ns | 1 | 1 | 1 | 1 | 1 | 1 | system |
| power after wake | <= 10 mW at tt | 9.34 | | | | | system |
| power-down current | <= 1 uA at fast_hot | | | | | 0.0076 uA | powerdown |
| bias start-up, mirror within 2% | <= 100 ns | 59 | 69 | 65 | 51 | 51 | startup (the later of from enable and from the supply ramp) |
| IF pole (MHz) | >= 40 | 181 | 147 | 143 | 236 | 232 | ifpole |
| injector low-pass (MHz) | >= 10 | 34.5 | 27.8 | 26.9 | 46.2 | 45.0 | injector |
| preset switch R1 / R_on | >= 10 (project row) | 58 | 18.1 | 28.9 | 89.5 | 74.3 | injector |
| V_DS - V_DSAT, M1 / quad (V) | >= 0.05 | 0.26 / 0.42 | 0.36 / 0.29 | 0.20 / 0.22 | 0.34 / 0.64 | 0.16 / 0.52 | headroom |
| regulator phase margin / gain margin | >= 45 deg / >= 10 dB | 68 / 22 | 67 / 22 | 69 / 23 | 67 / 21 | 69 / 23 | bias_loop |
| vdeg - vb_ref (mV) | within 10 | 1.4 | 2.8 | 3.8 | 0.3 | 0.7 | bias_loop |
| IF offset, untrimmed, 3 sigma of 8 samples | reported | -34.5 to +38.3 mV (about the mean) | | | | | conversion |
| model: IIP3, 10 MHz spacing, worse side (dBm) | >= 0 (every corner) | 4.82 | **0.02** | 3.84 | 4.43 | 9.32 | model |
| model against transistors, IIP3 (dB) | within 3 at tt (goal) | -1.43 | -0.52 | -0.62 | -1.51 | +0.80 | model, twotone |
| model: DSB NF estimate, 1-20 MHz, two LO states (dB) | <= 14 | 11.33 | 11.06 | 12.81 | 9.84 | 12.67 | model (runs the noise bench's deck) |
| model: the same, LO phase averaged (dB) | reported | 13.08 | 11.86 | 14.48 | 11.00 | 15.58 | model |
| model: the injected term against the own H3's opposite (deg) | within 45 (project row) | 8.3 | 14.9 | 15.3 | 0.0 | -0.3 | model |

The model's IIP3 meets 0 dBm at slow_cold by 0.02 dB: the quad and load's own IM3 sets a floor there
(design notes 25 and 27). IIP3 against tone spacing (1-40 MHz) is in doc/datasheet.md and
doc/iip3_vs_spacing.png (from the same run). The logic's bench (Icarus, RTL and
kit-cell netlist at 32 and 44 MHz: 0 failures in 7,598 compared cycles, 0 unknown outputs after reset) and
the flow (sky130hd, routed with 0 violations, 22.73 ns constrained with a 5% derate; setup slack 4.03 /
4.86 ns and hold slack 1.83 / 0.14 ns at slow / fast) ran in the same sign-off run.

Areas of the drawn blocks (signoff run of each block's configuration): gm_stage 26,269 um2 (the two Cdeg
arrays most of it), im2_injector 5,314 um2, quad 1,107 um2.

Run time: the spec check of that run took 2,870 s (48 min) on 8 cores. `bash .ci/run` on a clean clone of
782ac31 with an empty HOME took 4,087 s (68 min; 115 tests passed; SIGNOFF PASS gm_stage, im2_injector,
quad; SIGNOFF OPEN mixer, every failure on the pending list, its three planted faults caught; exit 0), so CI
overruns its 30-minute aim. The run-time table that CI prints lists the deck benches only: the command
benches (model, logic, flow) are not in it.
The cause: the drawn blocks simulate as separate fingers (gm_stage alone has about 130 devices), and the
two-tone bench runs the conventional copy beside the IP at 5 corners and 8 mismatch samples; the model
(with the noise runs), headroom and loop benches run at every corner. CI prints each bench's run count and CPU time
(scripts/bench_times.py).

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

`make signoff` runs `signoff run signoff/mixer.toml` whole; `make sim BENCH=twotone CORNER=tt` runs one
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
| en | in | 1 = on. Drives bias_gen directly (power-down needs no clock) and resets wake_seq while low |
| clk | in | a window of 32 to 42 MHz (32 MHz in every bench), needed from enable until ready. Its minimum is the wake: pre falls at most 50 + 4T after enable at the latest phase (bias_ok at most 50 ns, a period of phase, two synchroniser edges, N_PRE = 2), within the 175 ns budget only for T <= 31.25 ns. Its maximum is the preset: it lasts at least 3T after bias_ok less the first flop's removal time (a release just after an edge, inside dfrtp_1's removal window, may let that edge count: up to 2.72 ns in the kit's Liberty at ss, -40 C, 1.60 V with 2.5 ns edges), which must cover 5 Rb1 C1 = 68 ns at slow_hot (Rb1 5.83 kohm, C1 2.33 pF, a bare-device .op and .ac), so 3T >= 70.7 ns, T >= 23.6 ns; 42 MHz (23.8 ns) leaves 0.7 ns. At 44 MHz, 3T = 68.2 ns leaves no room for the removal time (found by the logic bench's review of the sequencer's timing). The 42 MHz end is worked out, not simulated; the wake rows run at 32 MHz at the latest phase at slow_cold and slow_hot, and the logic bench (Icarus) at 32 and 44 MHz |
| ready | out | 1 once the coupling network is released and settled |

## Files

| where | what |
|---|---|
| xschem/ | the leaf cells: gm_stage, im2_injector, quad, if_load, bias_gen (sizes and their reasons beside the devices) |
| spice/ | the levels above: im2_core, im2_mixer (the IP), wire_loads (estimates), conv_core (the comparison mixer) |
| rtl/ | wake_seq.sv, the wake sequencer; rtl/tb/ its self-checking bench and reset test |
| scripts/ | the sequencer's synthesis and its netlist converter, the logic's bench runner, the run-time report, the spacing plot |
| model/ | the Volterra and noise model (`python3 -m model`, a command bench: block decks in benches/model/) |
| flow/ | wake_seq through the kit's stock OpenROAD flow (sky130hd): config, SDC, per-corner timing, report reader |
| benches/ | the ngspice decks, one per bench |
| im2mix/ | the IIP3 extraction (product code) |
| tests/ | pytest tests; tests/cases/ holds inputs the project writes, tests/faults/ the planted faults |
| signoff/ | mixer.toml (the configuration), mixer.limits.toml (the locked limits, unchanged), pending |
| doc/ | datasheet.md, blocks.md (ports and operating points), design-notes.md (each design failure), design_review.rst (every review finding and the run that covers it), crossings.md (the crossing runs), the layout pictures |

