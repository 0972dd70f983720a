# pec-im2-mixer: datasheet

2.4 GHz double-balanced active downconversion mixer with IM2-injection IIP3 enhancement, SKY130 (sky130A).
This sheet was written on 2026-12-23 and describes the revision of commit 268a4d4. Every figure names the
run that made it; **Sources and runs** at the end lists those runs. Nothing was simulated to write
this sheet. Every figure was copied, or worked out by arithmetic, from the run outputs, project
documents and the kit's Liberty named in the text.

## Description

pec-im2-mixer converts a 2.4 GHz differential RF input to a differential IF of up to 40 MHz. It is
meant for the receiver of a duty-cycled wearable radio. A source-degenerated nfet transconductor feeds
a Gilbert switching quad into a resistive load. An all-nMOS square-law generator, connected to the RF
input, makes a second-order (IM2) current. A phase network and a low-pass turn that current into a
voltage on the gates of the triode degeneration devices, and the term this adds cancels part of the
transconductor's own IM3. The technique follows M. Asghari and M. Yavari, "An IIP3 enhancement
technique for CMOS active mixers with a source-degenerated transconductance stage", Microelectronics
Journal, 2016, Section 2. A constant-gm bias with power-down and a small clocked wake sequencer are
part of the IP. After enable, the sequencer presets the injector's coupling network and then releases
it, so that the mixer is settled 250 ns after enable. The mixer meets the specification's conversion
gain, typical IIP3, noise, power, power-down and wake rows. **It does not meet** the model's IIP3 at
slow_cold (-0.02 dBm against 0), the 3 dB gain of injection, or IIP3 in every mismatch sample. See
**Not met**.

## Features

- Conversion gain 9.6-11.2 dB over the five sign-off corners, gate to IF, voltage (transistors, drawn blocks extracted).
- IIP3 +5.85 dBm at typical and at least +0.39 dBm at every corner on transistors; the model reads -0.02 to +9.06 dBm.
- DSB noise figure estimate 9.8-12.8 dB, averaged over a 1-20 MHz IF, from .noise at both switch states.
- 9.39 mW at typical from one 1.62-1.98 V supply; 7.7 nA in power-down at fast, 85 C (LO off, clock stopped).
- Awake 250 ns after enable at every corner: IF common mode within 4.2 mV of final, and the IF tone within 0.06 dB.
- IF pole at 142 MHz or higher, and injector low-pass at 26.9 MHz or higher, at every corner.
- One enable pin. Power-down needs no clock. The clock (32-42 MHz) is needed only from enable until ready.
- Drawn core (gm_stage, im2_injector, quad): 32,690 um2. if_load, bias_gen and the sequencer are not drawn yet.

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
      └─► wake_seq (clk; reset = !en | !bias_ok) ─► pre, ready
```

The IP is the subcircuit `im2_mixer rfp rfn lop lon ifp ifn en clk ready vdd vss`. It holds im2_core,
which contains the five analog blocks, a kit inverter for pre_b and the estimated wire loads. It also
holds wake_seq, which is synthesised onto sky130_fd_sc_hd cells. The README's block diagram and the
document "Blocks, ports and operating points" give the device sizes.

## Pins

| pin | dir | level | function |
|---|---|---|---|
| vdd | supply | 1.62-1.98 V | One supply for the analog blocks and the sequencer's kit cells. |
| vss | supply | 0 V | Ground. Every nfet body is vss, and every pfet body is vdd. |
| rfp, rfn | analog in | DC 0.76-0.84 V, set inside (vb_rf through RG, about 3.3 kohm) | RF input, differential, to the gates of M1/M2 and, through Cc, of M1a/M2a. AC-couple it. Every figure here is through the bench's match: 4 pF a side, 50 ohm across the gates. |
| lop, lon | analog in | DC 1.06-1.33 V, set inside (vb_lo through RLO, 4.9 kohm) | LO, differential, to the quad's gates. AC-couple it (2 pF in every bench). It is driven at 3 dBm available, about 0.45 V peak a side. |
| ifp, ifn | analog out | DC 1.03-1.59 V: RL, about 242 ohm at tt, to vdd | IF output, differential, DC-coupled. Every figure here is with 0.5 pF a side and no DC load. |
| en | digital in | CMOS, 0 / vdd | 1 = on. It drives bias_gen directly, so power-down needs no clock. While it is low it resets wake_seq asynchronously (pre = 1, ready = 0). |
| clk | digital in | CMOS, 0 / vdd; **32 to 42 MHz**, edges at or under 2.5 ns | The sequencer's clock, needed from enable until ready. It may stop once ready is high and in power-down. See **Clock window**. |
| ready | digital out | CMOS, 0 / vdd (kit cell) | 1 once the coupling network has been released and has settled. It is 0 while en or bias_ok is low. |

The DC levels come from the model's operating-point run (op.txt of the model run below), with the LO
frozen at its zero crossing and at its peak, over the five corners. They are not a separate row.

### Clock window

- **Low end: 32 MHz.** It comes from the 250 ns wake. pre falls at most 50 ns + 4T after enable
  (bias_ok rises at most 50 ns after enable). That includes one period of phase, two synchroniser edges
  and N_PRE = 2. The architecture's wake budget lets pre fall by 175 ns, so T <= 31.25 ns.
- **High end: 42 MHz.** It comes from the preset, which lasts at least 3T after bias_ok, less the
  kit flop's removal time. A reset released just after an edge can count that edge, and the removal
  time is up to about 2.1 ns at the slow corner with slow edges. The preset must cover five time
  constants of Rb1 C1. At slow_hot that is 5 x 5.83 kohm x 2.33 pF = 68 ns (a bare-device .op and .ac).
  - At 44 MHz, three periods are 68.2 ns. After the removal time that is about 66 ns, which does not
    cover 68 ns.
  - At 42 MHz, three periods are 71.4 ns. After the removal time that is about 69.3 ns, which does.
  - The logic bench's header gives the removal time as up to 2.7 ns (ss_n40C_1v60, input slews up
    to 2.5 ns). For this sheet, the removal_rising table of sky130_fd_sc_hd__dfrtp_1 in that Liberty was
    read. It gives 0.68 ns with 0.01 ns slews on both pins, 1.59 and 1.83 ns with one slew at 2.5 ns,
    and 2.72 ns with both at 2.5 ns. No entry at slews up to 2.5 ns reads 2.1 ns.
  - With 2.72 ns, 42 MHz still leaves 68.7 ns, 0.8 ns over 68 ns. With 5 ns slews the table gives
    4.39 ns, and 42 MHz would no longer cover the preset. Keep clk's edges at or under 2.5 ns; the
    benches use 200 ps.
- **What has been run inside the window.**
  - The transistor wake rows run at 32 MHz only.
  - The logic bench ran at 32 and 44 MHz. It is functional, with unit delays.
  - The flow timed the routed sequencer at a 22.73 ns period (44 MHz), which covers 42 MHz.
  - No transistor run has been made at 42 MHz.

## Operating conditions

| condition | value |
|---|---|
| supply vdd | 1.62 to 1.98 V |
| temperature | -20 to 85 C |
| RF | 2.4 GHz band; the figures here are at 2.420 and 2.430 GHz |
| LO | 2.400 GHz, 3 dBm available from 50 ohm differential, through 2 pF a side |
| IF | up to 40 MHz (IF pole at 142 MHz or higher) |
| clock | 32 to 42 MHz, from enable until ready |

Sign-off corners (the specification's locked configuration):

| corner | process | vdd | temp | resistors / MIM |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| slow_cold | ss | 1.62 V | -20 C | high / high |
| slow_hot | ss | 1.62 V | 85 C | high / high |
| fast_cold | ff | 1.98 V | -20 C | low / low |
| fast_hot | ff | 1.98 V | 85 C | low / low |

Other combinations of the ranges, such as ss at 1.62 V and 85 C with low resistors, were run once
outside CI (`make crossings`; see the document "Crossings"). One of them misses a row (see **Not met**).

## How to drive it

These are the bench conventions of the architecture, section "Bench conventions", as the benches apply
them. Every figure on this sheet assumes them.

- **RF.** The source is 50 ohm differential: an ideal 1:1 balun, two antiphase 25 ohm halves. It feeds
  the gates through the bench's match, which is 4 pF from each half to its gate and a 50 ohm termination
  across the gates (benches/rf_match.spice).
  - The architecture's first cut named 2 pF. The project's match is 4 pF, because 2 pF cost 1.8 dB of
    noise figure.
  - Input power is dBm referred to 50 ohm at the gates, P = Vd^2 / (2 x 50 ohm) per tone, where Vd is
    the differential gate amplitude.
  - With 4 pF and RG, the gates' bias settles in about 13 ns at enable. Larger coupling capacitors slow
    the wake: with 10 pF the wake took 303 ns at ss, -20 C (design review, F4).
- **LO.** 3 dBm available from 50 ohm differential, unterminated, through 2 pF a side: about 0.45 V
  peak a side.
- **IF.** The next stage is 0.5 pF a side with no DC path. A heavier load lowers the IF pole. A DC load
  moves the IF common mode, and with it the quad's headroom.
- **en and clk.** They come through 50 ohm with 200 ps edges in the benches.
- **Power-down.** Set en = 0. The clock may stop. The power-down row is measured with the LO off, the
  RF quiet and the clock stopped. Power-down with the LO or the clock running has not been run.

## Wake sequence

The sequencer is rtl/wake_seq.sv. The timings below are from its header, with N_PRE = 2 and N_RDY = 2.
T is the clock period, and edge 1 is the first rising clk edge after the reset releases.

| step | when | what |
|---|---|---|
| en rises | t = 0 | bias_gen starts: constant-gm core, start-up, regulator. wake_seq is held in reset (pre = 1 shorts R1, ready = 0). |
| bias_ok rises | at most 50 ns (budget). It read 45.9 ns at slow_cold and 48.3 ns at slow_hot (system bench, signoff run of 52ef25e). | Releases wake_seq's asynchronous reset. The bias currents are within 2% by 51-69 ns. |
| synchroniser releases | edge 2 | |
| pre falls | edge 2 + N_PRE = edge 4: at most 50 + 4T after enable, 175 ns at 32 MHz at the latest phase (plus about 0.6 ns clock-to-output at slow_cold) | Releases R1 and with it the injection. The preset has lasted at least 3T after bias_ok. |
| ready rises | edge 2 + N_PRE + N_RDY = edge 6: at most 50 + 6T, 237.5 ns at 32 MHz | This leaves the IF at least 2T (62.5 ns at 32 MHz) after the release to settle. |
| awake | 250 ns after en | IF common mode within 10 mV of final, and a 20 MHz tone within 1 dB over 200-250 ns (the rows below) |
| en falls, or bias_ok falls | at any time | Asynchronous reset: pre = 1, ready = 0. With en low, bias_gen parks every bias output and the IP draws leakage only. |

At 42 MHz the same edges give pre at most 145 ns and ready at most 193 ns after enable. The synchroniser
can move the count by at most one edge when the release falls inside a flop's recovery or removal
window, and the timings above allow for that.

## Electrical characteristics

Sources:

- **X**: transistors, drawn blocks extracted. gm_stage, im2_injector and quad come from their extracted
  layouts. if_load, bias_gen and the sequencer's kit cells are schematic netlists, with the estimated
  wire loads between the blocks. This is the sign-off run `signoff run signoff/mixer.toml` on commit
  52ef25e, taken from the README, section "Results".
  - The circuit is unchanged from 52ef25e to 268a4d4, as stated by the later commits (bias_gen and
    if_load redrawn with wires, their netlists stated to be the same circuit). This sheet did not
    compare the netlists.
- **X-late**: the same cells, `signoff sim signoff/mixer.toml system --at t_clk=...`, on commit 4d5befe.
- **S**: schematic or bare kit devices.
- **M**: the Python model (python3 -m model). It uses block simulations of each corner through the same
  cells (drawn blocks extracted), the kernels of the reference's Section 2, and the noise estimate. The
  run is `signoff sim signoff/scratch_model.toml model --samples 0` on the revision of commit 268a4d4.
  Its output is build/signoff/mdl_all/spec/model/<corner>/command.log.

In the system bench of 52ef25e, the sequencer ran as RTL in Icarus through d_cosim, with the kit's output
buffers at transistor level (design review, D8, open at that commit). The power-down bench runs the
sequencer's kit cells at transistor level.

### Main figures, per corner

| figure | conditions | limit | tt | slow_cold | slow_hot | fast_cold | fast_hot | source, bench |
|---|---|---|---|---|---|---|---|---|
| conversion gain (dB) | gate to IF, differential voltage, 2.420 GHz RF, 20 MHz IF | >= 8 every corner | 11.04 | 10.99 | 11.22 | 11.17 | 9.61 | X, conversion |
| conversion gain, whole IP from power-down (dB) | en, sequencer, bias start, release, then 20 MHz IF | >= 8 every corner | 11.02 | 10.94 | 11.17 | 11.16 | 9.61 | X, system |
| IIP3, injection on (dBm) | tones 2.420 / 2.430 GHz, IM3 at 10 and 40 MHz IF, worse side | >= +5 at tt (locked); >= 0 every corner (project row) | **+5.85** | +0.39 | +4.16 | +6.11 | +8.89 | X, twotone |
| IIP3, conventional copy (dBm) | same leaf cells, no injector, same run | reported | +5.31 | +2.56 | +4.70 | +4.01 | +7.42 | X, twotone |
| gain of injection (dB) | the two lines above, subtracted | >= 3 (project row) | **0.54** | **-2.18** | **-0.55** | **2.10** | **1.47** | X, twotone: **unmet at every corner** |
| IIP3, model (dBm) | 10 MHz spacing, worse side | >= 0 every corner (locked) | +4.26 | **-0.02** | +3.44 | +3.60 | +9.06 | M: **unmet at slow_cold** |
| IIP3, model, stretch (dBm) | tt | >= +12 (stretch) | +4.26 | | | | | M: stretch not met |
| DSB NF estimate (dB) | 1-20 MHz IF average, .noise at both switch states, 50 ohm differential source | <= 14 (locked); <= 12 stretch | 11.31 | 11.05 | 12.79 | 9.78 | 12.58 | M (locked row). The former noise bench on X read the same figures to 0.01 dB. The stretch is missed at slow_hot and fast_hot. |
| NF estimate, LO phase averaged (dB) | the quad's noise over eight LO phases | reported | 13.04 | 11.84 | 14.34 | 11.20 | 15.51 | M; the same from the former noise bench |
| conversion gain, model (dB) | 20 MHz IF | reported | 12.04 | 11.82 | 12.20 | 12.12 | 10.92 | M: 1.0-1.3 dB above X's conversion bench |
| power (mW) | after wake, LO and RF on | <= 10 at tt | 9.39 | | | | | X, system |
| power-down current (uA) | en = 0, LO off, RF quiet, clock stopped | <= 1 at fast_hot | | | | | 0.0077 | X, powerdown (kit cells at transistor level) |
| wake: IF common mode at 250 ns (mV) | from enable, sequencer acting, 32 MHz | <= 10 (slow_cold locked; every corner project) | 1.04 | 3.44 | 4.13 | 0.27 | 0.37 | X, system |
| wake: 20 MHz tone over 200-250 ns (dB) | as above | <= 1 | 0.012 | 0.057 | 0.049 | 0.003 | 0.002 | X, system |
| wake at the latest clock phase (mV / dB) | 30.2 ns from bias_ok to the next edge | <= 10 / <= 1 | | 2.89 / 0.048 | 3.45 / 0.041 | | | X-late, system |
| preset released and ready by 250 ns | | 1 | 1 | 1 | 1 | 1 | 1 | X, system |
| bias start-up, mirror within 2% (ns) | from enable; 0 from a 1 us supply ramp | <= 100 | 59 | 69 | 65 | 51 | 51 | X, startup. These are from the run's logs: that run voided the row on a device probe, since removed. tt on 4d5befe reads 59.2. |
| IF pole (MHz) | quad held, 0.5 pF a side | >= 40 | 180 | 146 | 142 | 235 | 230 | X, ifpole |
| injector low-pass (MHz) | IM2 path, generator current to Mdeg gates | >= 10 | 34.5 | 27.8 | 26.9 | 46.2 | 45.0 | X, injector |
| preset switch R1 / R_on | | >= 10 (project row) | 58 | 18.1 | 28.9 | 89.5 | 74.3 | X, injector |
| headroom V_DS - V_DSAT, M1 / quad (V) | LO zero crossing / LO peak | >= 0.05 | 0.28 / 0.41 | 0.37 / 0.28 | 0.21 / 0.21 | 0.35 / 0.64 | 0.18 / 0.51 | X, headroom |
| regulator phase / gain margin | vr2 loop, opened at the sense gate | >= 45 deg / >= 10 dB | 68 / 22 | 67 / 22 | 69 / 23 | 67 / 21 | 69 / 23 | X, bias_loop |
| vdeg - vb_ref (mV) | | within +-10 | 1.4 | 2.8 | 3.8 | 0.3 | 0.7 | X, bias_loop |
| IM3 slope (dB/dB) | -15 to -25 dBm a tone | 2.8-3.2 (reported) | 2.99 low, 3.02 high | | | | | X, slope |
| IF offset, untrimmed (mV) | 3 sigma of 8 fixed-seed mismatch samples, LO on | reported | 40 | | | | | X, conversion |
| IIP3 over mismatch (dBm) | 8 fixed-seed samples at tt | >= +5 each (locked) | **+1.20 to +7.63; 4 under +5** | | | | | X, twotone: **unmet** |
| IIP3 on transistors, stretch (dBm) | every corner | >= +5 (stretch) | met | **+0.39** | **+4.16** | met | met | X, twotone: stretch missed at the slow corners |

### The model against the transistors (IIP3 at 10 MHz spacing)

| corner | model iip3_dbm (M) | transistors twotone iip3 (X) | model - transistors (dB) |
|---|---|---|---|
| tt | +4.26 | +5.85 | -1.59 |
| slow_cold | -0.02 | +0.39 | -0.41 |
| slow_hot | +3.44 | +4.16 | -0.72 |
| fast_cold | +3.60 | +6.11 | -2.51 |
| fast_hot | +9.06 | +8.89 | +0.17 |

All five differ by less than 3 dB. The widest gap is fast_cold, at 2.51 dB. The model reads lower than
the transistors at four corners. The specification's agreement goal is |iip3 - iip3_model_typical| at
tt <= 3 dB, and it reads 1.59 dB: met. The two sets of figures come from different revisions, 52ef25e and
268a4d4, whose circuit is the same by the commits' own account (see **Electrical characteristics**).

### IIP3 against tone spacing (model)

These are the model's iip3_<N>mhz_dbm values (dBm), with the first tone at 2.420 GHz and the second N MHz
above it, taken from the same run (M). `python3 scripts/plot_spacing.py --table-only` prints this table
from the run's logs.

| spacing (MHz) | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| 1 | 2.72 | -0.99 | 2.40 | 2.55 | 7.54 |
| 2 | 2.70 | -0.96 | 2.48 | 2.50 | 7.60 |
| 5 | 3.33 | -0.35 | 3.20 | 2.87 | 8.21 |
| 10 | 4.26 | -0.02 | 3.44 | 3.60 | 9.06 |
| 20 | 3.27 | -0.67 | 2.74 | 3.36 | 8.68 |
| 40 | 2.74 | -0.94 | 2.45 | 2.70 | 7.90 |

The injection is tuned at 10 MHz spacing, and the model's IIP3 peaks there at every corner. It is
0.2-1.6 dB lower at the other spacings from 1 to 40 MHz. At slow_cold the model's IIP3 is below 0 dBm at
every spacing.

![IIP3 against tone spacing, the model at the five corners](iip3_vs_spacing.png)

doc/iip3_vs_spacing.png was drawn by scripts/plot_spacing.py (matplotlib 3.11, installed with pip for
it) from the same model runs as the table above.

### The model's terms and inputs (M, per corner)

| quantity | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| IIP3 of the transconductor alone, injected (dBm), iip3_gm_stage_dbm | 10.46 | 6.53 | 11.53 | 12.63 | 14.99 |
| IIP3 of the transconductor alone, uninjected (dBm), iip3_uninjected_dbm | 8.16 | 6.81 | 8.28 | 7.25 | 10.33 |
| the quad and load's own IM3 referred to the gate (dBm), floor_iip3_dbm | 3.75 | -0.30 | 3.32 | 3.56 | 9.58 |
| uninjected H3 compressive (sign -1) | -1 | -1 | -1 | -1 | -1 |
| injected term over own H3 | 1.56 | 2.01 | 1.36 | 1.07 | 0.71 |
| gm1 (mS) / g'm1 (mS/V) / g''m1 (mS/V2) | 29.8 / 138 / 89.3 | 26.1 / 149 / 165 | 26.4 / 117 / 72.9 | 35.1 / 174 / 74.2 | 30.6 / 98.4 / -2.87 |
| I(M1) (mA) | 2.22 | 1.61 | 2.10 | 2.31 | 3.05 |
| r_ds,deg (ohm) / g_m,deg (mS) | 19.3 / 3.76 | 21.8 / 3.68 | 22.8 / 3.31 | 15.5 / 4.04 | 16.5 / 3.36 |
| Cdeg / source node (pF) | 16.4 / 17.3 | 18.4 / 19.2 | 18.4 / 19.2 | 14.5 / 15.4 | 14.5 / 15.4 |
| w r C at 2.42 GHz | 5.05 | 6.37 | 6.68 | 3.61 | 3.86 |
| D2 at 10 MHz (V/V2, magnitude / phase deg) | 40.9 / -2.3 | 51.5 / -9.6 | 35.0 / -10.7 | 36.2 / 7.8 | 19.8 / 6.4 |
| quad IM3 (dBc, lower side) | -45.9 | -35.7 | -43.2 | -47.9 | -57.7 |
| noise shares: source / gm_stage / load / quad (%) | 7.4 / 76.5 / 13.2 / 2.9 | 7.8 / 77.6 / 13.4 / 1.1 | 5.3 / 81.5 / 12.4 / 0.8 | 10.6 / 65.3 / 13.0 / 11.0 | 5.6 / 68.0 / 13.8 / 12.5 |

How to read these terms:

- In the model, the quad and load's own IM3 (floor_iip3_dbm) lies within 0.6 dB of the whole IIP3 at
  every corner. The injection raises the transconductor's own intercept by 2.3 to 5.4 dB at four corners
  and lowers it by 0.3 dB at slow_cold, but the quad and the load then set the mixer's IIP3.
- The model's r_ds,deg and w r C (19.3 ohm and 5.05 at tt) differ from the figures in the document
  "Blocks, ports and operating points" and from design review R5 (about 14-15 ohm and 3.7). Both stay
  under R5's 5 (1 + gm1 r).

### Logic and flow

| figure | limit | value | source |
|---|---|---|---|
| logic bench: failed comparisons | 0 | 0 | scripts/logic_bench.py in Icarus, on the RTL and on the kit-cell netlist, commit 8cebcee |
| logic bench: compared cycles | >= 100 | 7598 | the same |
| logic bench: outputs unknown after reset | 0 | 0 | the same |
| flow: DRC and routing violations | 0 | 0 | flow/run_flow.sh, the kit's stock OpenROAD flow (sky130hd), commit d8ed65f |
| flow: constrained period (ns) | <= 31.25 | 22.73 (44 MHz) | the same |
| flow: on-chip variation derate (%) | >= 5 | 5 | the same |
| setup slack, slow / fast (ns) | >= 0 | 4.03 / 4.86 | the same: ss_n40C_1v28 / ff_n40C_1v95 Liberty |
| hold slack, slow / fast (ns) | >= 0 | 1.83 / 0.14 | the same |

The planted fault wake_seq_one_sync_stage (one synchroniser stage removed, applied to a copy) fails the
logic bench.

### Area

| block | area (um2) | source |
|---|---|---|
| gm_stage | 26,269 (most of it the two Cdeg arrays) | each block's own signoff run (DRC, LVS, extraction), README, section "Results" |
| im2_injector | 5,314 | the same |
| quad | 1,107 | the same |
| drawn core, total | 32,690 (0.0327 mm2) | sum. The architecture's area budget was 0.03 mm2; it is reported, not a limit. |
| if_load, bias_gen, wake_seq, top level | not drawn | wake_seq's stock-flow die is 50 x 50 um. There is no top-level layout. |

## Not met

These are every item of signoff/pending as it stands on 2026-12-23, with its figure. CI prints them, and
none is waived.

- **IIP3 on the model at every corner (locked row iip3_model, >= 0 dBm).** The model reads -0.02 dBm at
  slow_cold. The other corners read tt +4.26, slow_hot +3.44, fast_cold +3.60 and fast_hot +9.06. The
  transistors read +0.39 at slow_cold.
  - The quad and load's own IM3 dominates: its floor term alone is -0.30 dBm at slow_cold.
  - Tuned on the model in depth and phase, the injection reaches +0.04 dBm at best there.
  - Smaller quad switches would lower that floor, but they raise the switch on-resistance above its
    30 ohm row.
- **Gain of injection (project row, >= 3 dB at every corner).** It reads 0.54 dB at tt, -2.18 at
  slow_cold, -0.55 at slow_hot, 2.10 at fast_cold and 1.47 at fast_hot. On the schematic it was 3.4 dB at
  tt. The extracted gm_stage and quad turn the core's own IM3 about 40 deg away from the opposite of the
  injected term. Three recorded attempts did not turn it back: depth, phase and M1's current (design
  notes, note 21). IIP3 itself is at least +0.39 dBm at every corner and +5.85 dBm at tt.
- **IIP3 over mismatch (locked row iip3_mismatch, >= +5 dBm in each of 8 samples at tt).** The samples
  read +1.20 to +7.63 dBm, and 4 of them are under +5. The nominal is +5.85. This was met on the
  schematic, where the worst sample was +6.4.
  - With the cancellation detuned, the residual IM3 follows vdeg. The replica mismatch of M3a moves
    vdeg with a sigma of 21 mV (design review, F3).
  - Larger-area replicas have not been tried.
- **Crossing ss, 1.62 V, 85 C, resistors low (outside CI).** The vr2 regulator has 14 dB of loop gain
  left there, and vdeg stands 11.1 mV from vb_ref against 10 mV (design review, F1 and F2). The cure
  moves the injection depth, which is open on the extracted blocks.
- **The second circuit fault.** A planted fault that must move a figure of the model is not built yet.
- **gm_stage's own gm bench** biases its replica at 1.8 mA / 40. The IP runs M1 at about 2.25 mA. The
  row holds (23.2 mS at tt, at least 19.6 mS at the crossings), but at a lower current than the IP's.
- **Datasheet.** This sheet is the datasheet. The pending list still carries its item, and that item's
  text gives clk as 32 to 44 MHz. This sheet gives 32 to 42 MHz, for the reason in **Clock window**.

These stretch and reported rows are not met. They are printed and gate nothing:

- IIP3 on the model at tt: +4.26 dBm against +12.
- NF estimate: 12.79 dB at slow_hot and 12.58 dB at fast_hot, against 12.
- IIP3 on transistors: +0.39 dBm at slow_cold and +4.16 dBm at slow_hot, against +5.

Other open design-review findings:

- R5: w r Cdeg is under the reference's assumption.
- D8: in the run of 52ef25e, the system bench ran the sequencer through d_cosim.

## Sources and runs

| run | what it gave |
|---|---|
| `signoff run signoff/mixer.toml` on commit 52ef25e, drawn blocks extracted (README, section "Results") | every X figure |
| `signoff sim signoff/mixer.toml system --at t_clk=...` on commit 4d5befe | the latest-phase wake rows, and bias start-up at tt (59.2 ns) |
| `signoff sim signoff/scratch_model.toml model --samples 0` on the revision of commit 268a4d4, drawn blocks extracted; build/signoff/mdl_all/spec/model/<corner>/command.log and op.txt | every M figure, IIP3 against spacing, and the DC levels of the pins |
| logic bench, commit 8cebcee | the logic rows |
| flow/run_flow.sh, commit d8ed65f | the flow rows |
| each drawn block's own signoff run | the areas |
| the bare-device .op and .ac of Rb1 and C1 at slow_hot (the document "Blocks, ports and operating points") | 5 Rb1 C1 = 68 ns |
| rtl/wake_seq.sv header | the wake sequence's edges and budgets |
