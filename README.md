# pec-im2-mixer

A 2.4 GHz double-balanced active downconversion mixer on SKY130 (sky130A, 1.62-1.98 V, -20 to 85 C)
for the receiver of a duty-cycled wearable radio, whose IIP3 is raised by IM2 injection: an all-nMOS
square-law generator makes an IM2 current from the RF input, a phase network and a low-pass turn it into
a voltage on the gates of the triode degeneration devices, and the interaction term that this adds
cancels the transconductor's own IM3 (M. Asghari and M. Yavari, "An IIP3 enhancement technique for
CMOS active mixers with a source-degenerated transconductance stage", Microelectronics Journal, 2016,
Section 2).

Status: first cut, schematic level. Every block is transistors on the kit's devices; no block is drawn
yet, and the model, the logic's own bench and flow, and the datasheet are still to come
(`signoff/pending` lists each open item).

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
                   x ─ C1 ─ y ─ R1 to vb_3;  y ─ M3a gate;  M3a drain = vdeg: R2 to vr2, Rb2 to vb_deg, C2 to vss
                   preset: a transmission gate (pre, pre_b) shorts R1 ─┘
 en ──┬─► bias_gen: constant-gm mirror, start-up, power-down ─► vb_rf vb_lo vb_a vb_3 vb_deg vr2, bias_ok
      └─► wake_seq (clk from the bench; reset = !en | !bias_ok) ─► pre, ready
```

RESULTS_TABLE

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
| rfp, rfn | in | RF gates, DC-biased inside; the bench AC-couples (2 pF) |
| lop, lon | in | quad gates, DC-biased inside; the bench AC-couples (2 pF) |
| ifp, ifn | out | IF, resistive load to vdd; DC-coupled to the next stage |
| en | in | 1 = on. Drives bias_gen directly (power-down needs no clock) and resets wake_seq while low |
| clk | in | 32 MHz at most, needed from enable until ready. The preset and ready times are counts of clock periods (N_PRE = 2, N_RDY = 2), so another frequency needs them worked out again from the minimum times in ns |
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
| docs/ | blocks.md (ports and operating points), design-notes.md (each design failure), review.md (R1-R9) |
| doc/ | design_review.rst (the second review's cases) |
