# pec-im2-mixer

A 2.4 GHz double-balanced active downconversion mixer on SKY130 (sky130A, 1.62-1.98 V, -20 to 85 C)
for the receiver of a duty-cycled wearable radio, whose IIP3 is raised by IM2 injection: an all-nMOS
square-law generator makes an IM2 current from the RF input, a phase network and a low-pass turn it into
a voltage on the gates of the triode degeneration devices, and the interaction term that this adds
cancels the transconductor's own IM3 (M. Asghari and M. Yavari, "An IIP3 enhancement technique for
CMOS active mixers with a source-degenerated transconductance stage", Microelectronics Journal, 2016,
Section 2).

Status: gm_stage, im2_injector and quad are drawn in Magic Tcl (layout/, DRC and LVS clean by `signoff
run signoff/BLOCK.toml`) and simulate extracted in signoff/mixer.toml; bias_gen, if_load and the levels
above are schematics. The corners were reworked on the schematic (design notes 13-19): a regulated Mdeg
gate reference (bias_loop bench), wider M1, the headroom and noise benches. The figures in the table below
are the first cut's and are superseded; the schematic figures of this revision, from `signoff sim` runs
at each corner, are in doc/design-notes.md (notes 13-19). Not yet run on this revision: `bash .ci/run`
whole, the crossings, the model, the logic's own bench and flow, and the datasheet (`signoff/pending`).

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

## Results (schematic, first cut)

Every figure below is from one run: `bash .ci/run` on a clean clone of commit 5d14518 with an empty
HOME, which ran `signoff run signoff/mixer.toml` whole (SIGNOFF OPEN: every failure is on the pending
list). All are **schematic** figures (xschem netlists with estimated wire loads; no block is drawn or
extracted yet). Transistor rows name the bench; "model" rows wait for the model.

| figure | limit | result | where (bench, corner) |
|---|---|---|---|
| conversion gain, differential gate to IF, 20 MHz IF | >= 8 dB | 11.52 dB at tt; 9.85 dB worst | conversion, tt; fast_hot worst of 5 corners |
| IIP3, with IM2 injection | >= +5 dBm at tt | **+10.4 dBm** (lower side; upper +11.4) | twotone, tt |
| IIP3, the same leaf cells without injection | reported | +5.0 dBm | twotone_conv, tt |
| IIP3, every fixed-seed mismatch sample | >= +5 dBm | +8.4 dBm worst of 8 (8.4 to 11.1) | twotone, tt, 8 samples |
| IM3 slope between -15 and -25 dBm per tone | 3 (reported) | 3.05 lower, 3.08 upper | slope, tt |
| whole IP from power-down, conversion gain | >= 8 dB | 11.48 dB at tt; 9.84 dB worst | system, tt; fast_hot worst |
| preset released by 250 ns (pre high then low, ready high) | 1 | 1 at every corner; pre falls 110-142 ns, ready 173-204 ns | system, 5 corners |
| wake: IF common mode 250 ns after enable | <= 10 mV | **12.6 mV: unmet** (3.2 mV at tt) | system, slow_cold |
| wake: 20 MHz tone over 200-250 ns | <= 1 dB | 0.16 dB | system, slow_cold |
| power after wake-up | <= 10 mW | 6.17 mW | system, tt |
| power-down supply current | <= 1 uA | 5.9 nA (bias_gen 2.4, logic 2.1, injector 0.9, load 0.5 nA; the by-block copy agrees to 0.0006%) | powerdown, fast_hot |
| bias start-up, mirror current within 2% | <= 100 ns | 38-59 ns from enable; from the end of the supply ramp **159 ns at slow_hot: unmet** (0 at the other corners) | startup (the IP itself), 5 corners |
| IF pole, quad held | >= 40 MHz | 99.9 MHz at tt; 76.5 MHz worst | ifpole, tt; slow_hot |
| injector low-pass, upper -3 dB | >= 10 MHz | 28.4 MHz at tt; 16.4 MHz worst | injector, tt; slow_hot |
| preset switch, R1 / R_on (design review R7) | >= 10 | 40 at tt; **4.5 at slow_cold: unmet** | injector |
| IF offset, untrimmed, 3 sigma of 8 samples | reported | 30 mV | conversion, tt |
| IIP3 at every corner, noise figure, model agreement | model rows | not built yet | model |

Headroom (design review R2; conversion bench, V_DS over the record less V_DSAT): M1 0.28-0.50 V, quad
-0.003 V at slow_hot (0.11-0.45 V elsewhere), Mdeg in triode by 0.06-0.17 V. Not gating but seen in the
same run: at slow_hot the wake common mode is 98 mV and the tone 0.67 dB from final (the wake rows are
set at slow_cold only).

Gain line at tt (design review R5): (2/pi) gm1 RL = (2/pi) x 15.4 mS x 450 ohm = 4.41, 12.9 dB;
measured 11.5 dB, so switching (the 3 dBm sine LO), Cdeg's H1 loss and the IF pole at 20 MHz take
1.4 dB together. Cdeg = 13.5 pF meets w r_ds Cdeg >= 5 (1 + gm1 r_ds) at tt (9.8 against 8.7 with
r_ds = 48 ohm); at the fast corners, where vdeg follows the higher supply and r_ds falls, it does not.

Run times of that CI run (R9; CPU seconds, one thread a run, 8 cores): whole CI 459 s (7.7 min);
startup 920 s over 5 runs (longest 191 s), twotone 655 s over 9 (78 s), conversion 484 s over 13,
system 338 s over 5, slope 140 s, twotone_conv 57 s, powerdown, ifpole and injector under 5 s each.

## Set up and run

The project needs the machine's EDA tools (ngspice, xschem, Icarus Verilog, Yosys), the SKY130 kit
under `$PDK_ROOT` (sky130A), and **signoff**, the project's sign-off tool (installed on this machine;
the project never edits or wraps it). Only a run whose last line reads `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed is on the pending list.

```
python3 -m pip install numpy scipy pytest     # set up
make test                                     # build from source and run the project's tests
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
| clk | in | a window of 32 to 44 MHz (32 MHz in every bench), needed from enable until ready. Its minimum is the wake: pre falls at most 50 + 4T after enable at the latest phase (bias_ok at most 50 ns, a period of phase, two synchroniser edges, N_PRE = 2), within the 175 ns budget only for T <= 31.25 ns. Its maximum is the preset: it lasts at least 3T after bias_ok, which must cover 5 Rb1 C1 = 68 ns at slow_hot (Rb1 5.83 kohm, C1 2.33 pF, a bare-device .op and .ac), so T >= 22.7 ns. The 44 MHz end is worked out, not simulated; the wake rows run at 32 MHz at the latest phase at slow_cold and slow_hot |
| ready | out | 1 once the coupling network is released and settled |

## Files

| where | what |
|---|---|
| xschem/ | the leaf cells: gm_stage, im2_injector, quad, if_load, bias_gen (sizes and their reasons beside the devices) |
| spice/ | the levels above: im2_core, im2_mixer (the IP), wire_loads (estimates), conv_core (the comparison mixer), wake_seq_cosim |
| rtl/ | wake_seq.sv, the wake sequencer |
| scripts/ | the sequencer's synthesis and its netlist converter, the run-time report |
| benches/ | the ngspice decks, one per bench |
| im2mix/ | the IIP3 extraction (product code) |
| tests/ | pytest tests; tests/cases/ holds inputs the project writes, tests/faults/ the planted faults |
| signoff/ | mixer.toml (the configuration), mixer.limits.toml (the locked limits, unchanged), pending |
| doc/ | blocks.md (ports and operating points), design-notes.md (each design failure), design_review.rst (every review finding and the run that covers it), crossings.md (the crossing runs), the layout pictures |

