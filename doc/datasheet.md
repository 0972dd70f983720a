# pec-im2-mixer: datasheet

2.4 GHz double-balanced active downconversion mixer with IM2-injection IIP3 enhancement, SKY130 (sky130A).
This sheet was brought up to date on 2026-12-24 (its power-down, clock and logic rows, and its wake and re-enable rows, on 2026-12-25) and describes the revision of commit 111fef5 (the quad's
switches W = 84 um, 16 x 5.25 um fingers). Every figure names the run that made it; most come from one
run, the **signoff run of 111fef5, drawn blocks extracted**, and **Sources and runs** at the end lists
every run. Nothing was simulated to write this sheet. Every figure was copied, or worked out by
arithmetic, from the run outputs, project documents and the kit's Liberty named in the text.

**Later revisions not yet in this sheet.** After 111fef5 the quad and gm_stage were redrawn with dp and dn
short and the join drawn (design note 32), bias_gen's core became eight copies of its unit (note 35), the
two-tone, slope and conversion decks step at 10 ps (note 31) and the model loads M1's drain (note 33).
Single-bench runs of that revision (`signoff sim`, drawn blocks extracted, before the bias change):
IIP3 +7.63 dBm at tt, +1.34 at slow_cold, +8.66 at fast_hot (conventional +5.29, +3.27, +7.43); gain of
injection +2.34, -1.93, +1.23 dB (design note 34). The tables below are still 111fef5's. The whole
sign-off run of a later revision, the clean-clone CI run of 347b90f (the benches' time cuts of design
notes 37 and 39 in), is the README's results table: IIP3 +7.70 dBm at tt (the IP alone), +1.41 to +8.75
dBm over the corners beside the conventional copy (+3.27 to +7.52), gain of injection -1.86 to +2.68 dB,
mismatch samples +3.68 to +8.17 dBm, power 9.72 mW, the wake's common mode at most 5.76 mV, the model's
IIP3 +7.47 to +14.05 dBm and NF 9.8-12.8 dB. Since then the sequencer's flops are clocked by clk gated
with en (design note 40). The clean-clone CI run of 196864d, which has that gate, reads the same figures
from every bench but those that simulate the sequencer (system, startup, powerdown) and the flow; the wake's
common mode is then at most 5.72 mV. This sheet takes from that run its power-down current, the clock-to-pre
delay and the flow's slack, each named where it stands. Since then bias_gen pulls bias_ok low as en falls
and parks vb_rf at rest within about 10 ns (design note 41), and the system bench adds a re-enable after
a short power-down to the wake rows. The clean-clone CI run of c1c6fe7 gives the re-enable at slow_cold
and bias_ok's fall; `make reenable-corners` and `signoff sim` of the system bench on 5c89e41 (the same
circuit) give it at the other corners. Each is named where it stands.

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
gain, typical IIP3, the model's IIP3 at every corner (by 0.02 dB at slow_cold, a thin margin), noise,
power, power-down and wake rows. **It does not meet** the 3 dB gain of injection, or IIP3 in every
mismatch sample. The regulator at one crossing of the ranges and an equivalence check of the
sequencer's two netlists are open too. See **Not met**.

## Features

Every figure in this list is from the signoff run of 111fef5, drawn blocks extracted, unless it names another run.

- Conversion gain 9.6-11.3 dB over the five sign-off corners, gate to IF, voltage (transistors).
- IIP3 +6.25 dBm at typical and at least +0.55 dBm at every corner on transistors; the model reads +0.02 to +9.32 dBm.
- DSB noise figure estimate 9.8-12.8 dB, averaged over a 1-20 MHz IF, from .noise at both switch states.
- 9.34 mW at typical from one 1.62-1.98 V supply; 9.4 nA in power-down at fast, 85 C (LO off, RF quiet, the
  clock stopped or running at 42 MHz; transistors, drawn blocks extracted, CI run of 196864d).
- Awake 250 ns after enable at every corner: IF common mode within 4.1 mV of final, and the IF tone within 0.06 dB.
- IF pole at 143 MHz or higher, and injector low-pass at 26.9 MHz or higher, at every corner.
- One enable pin. Power-down needs no clock. The clock (32-42 MHz) is needed only from enable until ready.
- Drawn core (gm_stage, im2_injector, quad): 32,690 um2. if_load, bias_gen and the sequencer are not drawn yet.

## Block diagram

```
 vdd ──────────────┬───────────────────────┐
              if_load: RL (res_high_po) x2, CL (cap_mim_m3_1, ifp-ifn)
                   ├─ ifp            ifn ─┤─────────────► IF out (next stage: 0.5 pF a side)
 lop,lon ──► quad: M3..M6 nfet_01v8 W = 84 um, gates biased by vb_lo through RLO
                   ├─ dp              dn ─┤
 rfp,rfn ─┬─► gm_stage: M1,M2 nfet_01v8; Mdeg1,2 triode to vss; Cdeg1,2 to vss; gates biased by vb_rf through RG
          │        └──────── vdeg (both Mdeg gates) ◄────────────────┐
          └─► im2_injector: Cc ─ M1a,M2a (drains joined, node x) ─ Rb1 to vdd
                   x ─ C1 ─ y ─ R1 to vb_3;  y ─ M3a gate;  M3a drain = vdeg: R2 and Rb2 to vr2, C2 to vss
                   preset: a transmission gate (pre, pre_b) shorts R1 ─┘
 en ──┬─► bias_gen: constant-gm mirror, start-up, power-down, vr2 regulator (Mdeg gate reference) ─► vb_rf vb_lo vb_a vb_3 vr2, bias_ok
      └─► wake_seq (clk gated by en; reset = !en | !bias_ok) ─► pre, ready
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
| ifp, ifn | analog out | DC 1.03-1.60 V: RL, about 242 ohm at tt, to vdd | IF output, differential, DC-coupled. Every figure here is with 0.5 pF a side and no DC load. |
| en | digital in | CMOS, 0 / vdd | 1 = on. It drives bias_gen directly, so power-down needs no clock. While it is low it resets wake_seq asynchronously (pre = 1, ready = 0). It may fall at any time: bias_gen pulls bias_ok low about 2 ns after it falls (see **Wake sequence**), so an enable after en has been low longer than that runs the whole wake from a fresh bias_ok. A shorter low pulse resets the sequencer but may leave bias_ok high; no such pulse has been simulated. |
| clk | digital in | CMOS, 0 / vdd; **32 to 42 MHz**, edges at or under 2.5 ns | The sequencer's clock, needed from enable until ready. It may stop once ready is high. In power-down it may run or stop: wake_seq gates it with en, so no flop sees it. See **Clock window**. |
| ready | digital out | CMOS, 0 / vdd (kit cell) | 1 once the coupling network has been released and has settled. It is 0 while en or bias_ok is low. |

The DC levels come from the model bench's operating-point run in the signoff run of 111fef5 (op.txt, written by that revision's operating-point deck, since replaced by the headroom bench's own run; of
each corner), with the LO frozen at its zero crossing and at its peak, over the five corners. They are
not a separate row.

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
- **What has been run inside the window** (in the signoff run of 111fef5 unless named).
  - The wake rows from a settled power-down run at 32 MHz, with the sequencer's kit cells at transistor level.
  - The logic bench ran at 32 and 44 MHz. It is functional, with unit delays.
  - The flow timed the routed sequencer at a 22.73 ns period (44 MHz), which covers 42 MHz.
  - On transistors at 42 MHz: the power-down bench's running clock (CI run of 196864d), and the system
    bench's re-enable deck, with 2.5 ns clock edges (the re-enable row below).

## Operating conditions

| condition | value |
|---|---|
| supply vdd | 1.62 to 1.98 V |
| temperature | -20 to 85 C |
| RF | 2.4 GHz band; the figures here are at 2.420 and 2.430 GHz |
| LO | 2.400 GHz, 3 dBm available from 50 ohm differential, through 2 pF a side |
| IF | up to 40 MHz (IF pole at 143 MHz or higher) |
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
outside CI (`make crossings`; see the document "Crossings"). That run is of commit d557416, with the
quad's switches at W = 96 um; the crossings have not been run on W = 84. One of them misses a row (see
**Not met**).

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
- **Power-down.** Set en = 0. The clock may run or stop. The power-down row is measured with the LO off
  and the RF quiet, once with the clock stopped and once with it running at 42 MHz, each current averaged
  over whole clock periods; the row holds the worse. Power-down with the LO running has not been run.

## Wake sequence

The sequencer is rtl/wake_seq.sv. The timings below are from its header, with N_PRE = 2 and N_RDY = 2.
T is the clock period, and edge 1 is the first rising clk edge after the reset releases.

| step | when | what |
|---|---|---|
| en rises | t = 0 | bias_gen starts: constant-gm core, start-up, regulator. wake_seq is held in reset (pre = 1 shorts R1, ready = 0); its flops see clk from now on. |
| bias_ok rises | at most 50 ns (budget). From enable it reads 11.4 ns (fast_cold) to 28.3 ns (slow_hot), 25.9 ns at slow_cold (system bench, bias_ok_ns in its logs, signoff run of 111fef5). | Releases wake_seq's asynchronous reset. The bias currents are within 2% by 51-69 ns. |
| synchroniser releases | edge 2 | |
| pre falls | edge 2 + N_PRE = edge 4: at most 50 + 4T after enable, 175 ns at 32 MHz at the latest phase (plus the delay from clk's pin to pre, through the clock gate and a flop: 0.87 ns at slow_cold and 0.80 ns at slow_hot at the latest phase, transistors with the drawn blocks extracted, system bench logs, CI run of 196864d). Measured 110.3-141.9 ns over the corners at the bench's clock phase, and 150.4 ns (slow_cold) and 152.8 ns (slow_hot) at the latest phase (system bench logs, signoff run of 111fef5). | Releases R1 and with it the injection. The preset has lasted at least 3T after bias_ok. |
| ready rises | edge 2 + N_PRE + N_RDY = edge 6: at most 50 + 6T, 237.5 ns at 32 MHz. Measured 172.8-204.4 ns, and 212.9 / 215.3 ns at the latest phase (the same logs). | This leaves the IF at least 2T (62.5 ns at 32 MHz) after the release to settle. |
| awake | 250 ns after en | IF common mode within 10 mV of final, and a 20 MHz tone within 1 dB over 200-250 ns (the rows below) |
| en falls, or bias_ok falls | at any time | Asynchronous reset: pre = 1, ready = 0. With en low, bias_gen parks every bias output and the IP draws leakage only. bias_gen pulls bias_ok low about 2 ns after en falls (1.99 ns at slow_cold, X: system bench, CI run of c1c6fe7; 0.73-1.84 ns at the other corners, the runs of 5c89e41 named under the re-enable row), so the next enable, however soon, waits for a fresh bias_ok and a whole preset after it (the re-enable rows below). |

At 42 MHz the same edges give pre at most 145 ns and ready at most 193 ns after enable. The synchroniser
can move the count by at most one edge when the release falls inside a flop's recovery or removal
window, and the timings above allow for that.

## Electrical characteristics

Sources:

- **X**: transistors, drawn blocks extracted. gm_stage, im2_injector and quad come from their extracted
  layouts. if_load, bias_gen and the sequencer's kit cells are schematic netlists, with the estimated
  wire loads between the blocks. This is the signoff run of 111fef5, drawn blocks extracted
  (`signoff run signoff/mixer.toml` on commit 111fef5; build/signoff/mixer/spec/values.csv and
  table.md, and the benches' logs where named). The README, section "Results", quotes the same run.
  - The system and power-down benches run im2_mixer with the sequencer's synthesised kit cells at
    transistor level (scripts/synth_wake_seq.ys's mapping). The two benches' decks in that run, read for
    this sheet, hold the kit cells and no d_cosim or bridge element.
  - The latest-phase wake rows are the system bench of the same run with t_clk set (13.5 ns at slow_cold,
    15.9 ns at slow_hot), so that bias_ok rises 30.2 ns before the next clock edge.
- **M**: the Python model (python3 -m model), as the model bench of the same run. It uses block
  simulations of each corner through the same cells (drawn blocks extracted), the kernels of the
  reference's Section 2, and the noise estimate. Its output is
  build/signoff/mixer/spec/model/<corner>/command.log.
- **Q**: the quad's own configuration (`signoff run signoff/quad.toml`, run on a copy of the tree with
  W = 84 um before commit 111fef5; design notes, note 27).

### Main figures, per corner

| figure | conditions | limit | tt | slow_cold | slow_hot | fast_cold | fast_hot | source, bench |
|---|---|---|---|---|---|---|---|---|
| conversion gain (dB) | gate to IF, differential voltage, 2.420 GHz RF, 20 MHz IF | >= 8 every corner | 11.10 | 11.06 | 11.27 | 11.24 | 9.56 | X, conversion |
| conversion gain, whole IP from power-down (dB) | en, sequencer, bias start, release, then 20 MHz IF | >= 8 every corner | 11.09 | 11.01 | 11.22 | 11.23 | 9.56 | X, system |
| IIP3, injection on (dBm) | tones 2.420 / 2.430 GHz, IM3 at 10 and 40 MHz IF, worse side | >= +5 at tt (locked); >= 0 every corner (project row) | **+6.25** | +0.55 | +4.46 | +5.95 | +8.52 | X, twotone |
| IIP3, conventional copy (dBm) | same leaf cells, no injector, same run | reported | +5.24 | +2.66 | +4.77 | +3.74 | +7.23 | X, twotone |
| gain of injection (dB) | the two lines above, subtracted | >= 3 (project row) | **1.01** | **-2.12** | **-0.31** | **2.21** | **1.29** | X, twotone: **unmet at every corner** |
| IIP3, model (dBm) | 10 MHz spacing, worse side | >= 0 every corner (locked) | +4.82 | +0.02 | +3.84 | +4.43 | +9.32 | M: met; at slow_cold by 0.02 dB |
| IIP3, model, stretch (dBm) | tt | >= +12 (stretch) | +4.82 | | | | | M: stretch not met |
| the model's uninjected H3 compressive | sign of the transconductor's own H3 against H1 | 1 every corner | 1 | 1 | 1 | 1 | 1 | M |
| the model's injected term against the own H3's opposite (deg) | 10 MHz spacing, lower side; 0 cancels | within +-45 every corner | 8.3 | 14.9 | 15.3 | 0.0 | -0.3 | M |
| DSB NF estimate (dB) | 1-20 MHz IF average, .noise at both switch states, 50 ohm differential source | <= 14 (locked); <= 12 stretch | 11.33 | 11.06 | 12.81 | 9.84 | 12.67 | M (locked row). The stretch is missed at slow_hot and fast_hot. |
| NF estimate, LO phase averaged (dB) | the quad's noise over eight LO phases | reported | 13.08 | 11.86 | 14.48 | 11.00 | 15.58 | M |
| conversion gain, model (dB) | 20 MHz IF | reported | 12.10 | 11.93 | 12.27 | 12.17 | 10.89 | M: 0.9-1.3 dB above X's conversion bench |
| power (mW) | after wake, LO and RF on | <= 10 at tt | 9.34 | 6.02 | 7.87 | 10.91 | 14.37 | X, system. Only tt has a limit; the other corners are from the bench's logs (power_mw). |
| power-down current (uA) | en = 0, LO off, RF quiet; the worse of the clock stopped and running at 42 MHz | <= 1 at fast_hot | | | | | 0.0094 | X, powerdown (kit cells at transistor level), CI run of 196864d: 0.0080 stopped, 0.0094 running |
| wake: IF common mode at 250 ns (mV) | from enable, sequencer acting, 32 MHz | <= 10 (slow_cold locked; every corner project) | 1.03 | 3.40 | 4.08 | 0.27 | 0.36 | X, system |
| wake: 20 MHz tone over 200-250 ns (dB) | as above | <= 1 | 0.012 | 0.056 | 0.048 | 0.003 | 0.002 | X, system |
| wake at the latest clock phase (mV / dB) | 30.2 ns from bias_ok to the next edge | <= 10 / <= 1 | | 2.86 / 0.047 | 3.40 / 0.040 | | | X, system with t_clk set |
| preset released and ready by 250 ns | | 1 | 1 | 1 | 1 | 1 | 1 | X, system; 1 also at the latest phase at slow_cold and slow_hot, and in each re-enable copy (the runs of the next row) |
| wake after a re-enable: IF common mode (mV) / tone (dB), the worst of en low 12, 22 and 32 ns | from the awake state; en rises 10.9 ns after a rising edge of a 42 MHz clock with 2.5 ns edges | <= 10 / <= 1 (slow_cold locked, the worse with the wake; the other corners run outside CI) | 1.81 / 0.021 | 2.23 / 0.038 | 0.46 / 0.006 | 0.36 / 0.003 | 0.46 / 0.002 | X, system (re-enable deck): slow_cold from the CI run of c1c6fe7; tt and the fast corners from `make reenable-corners`, slow_hot from `signoff sim` of system, both on 5c89e41 |
| bias start-up, mirror within 2% (ns) | the later of from enable and from the end of a 1 us supply ramp | <= 100 | 59 | 69 | 65 | 51 | 51 | X, startup |
| IF pole (MHz) | quad held, 0.5 pF a side | >= 40 | 181 | 147 | 143 | 236 | 232 | X, ifpole |
| injector low-pass (MHz) | IM2 path, generator current to Mdeg gates | >= 10 | 34.5 | 27.8 | 26.9 | 46.2 | 45.0 | X, injector |
| preset switch R1 / R_on | | >= 10 (project row) | 58 | 18.1 | 28.9 | 89.5 | 74.3 | X, injector |
| quad switch on-resistance (ohm) | the quad's replica bias | <= 30 | | | | | | Q: 28.1 worst (W = 84 um) |
| headroom V_DS - V_DSAT, M1 / quad (V) | LO zero crossing / LO peak | >= 0.05 | 0.26 / 0.42 | 0.36 / 0.29 | 0.20 / 0.22 | 0.34 / 0.64 | 0.16 / 0.52 | X, headroom |
| Mdeg in triode: V_DSAT - V_DS (V) | | >= 0.02 | 0.19 | 0.15 | 0.22 | 0.16 | 0.24 | X, headroom |
| regulator phase / gain margin | vr2 loop, opened at the sense gate | >= 45 deg / >= 10 dB | 68 / 22 | 67 / 22 | 69 / 23 | 67 / 21 | 69 / 23 | X, bias_loop |
| vdeg - vb_ref (mV) | | within +-10 | 1.4 | 2.8 | 3.8 | 0.3 | 0.7 | X, bias_loop |
| IM3 slope (dB/dB) | -15 to -25 dBm a tone | 2.8-3.2 (reported) | 3.00 low, 3.04 high | | | | | X, slope |
| IF offset, untrimmed (mV) | 3 sigma of 8 fixed-seed mismatch samples, LO on | reported | -34.5 to +38.3 | | | | | X, conversion |
| IIP3 over mismatch (dBm) | 8 fixed-seed samples at tt | >= +5 each (locked) | **+1.39 to +7.93; 4 under +5** | | | | | X, twotone: **unmet** |
| IIP3 on transistors, stretch (dBm) | every corner | >= +5 (stretch) | met | **+0.55** | **+4.46** | met | met | X, twotone: stretch missed at the slow corners |

### The model against the transistors (IIP3 at 10 MHz spacing)

| corner | model iip3_dbm (M) | transistors twotone iip3 (X) | model - transistors (dB) |
|---|---|---|---|
| tt | +4.82 | +6.25 | -1.43 |
| slow_cold | +0.02 | +0.55 | -0.52 |
| slow_hot | +3.84 | +4.46 | -0.62 |
| fast_cold | +4.43 | +5.95 | -1.51 |
| fast_hot | +9.32 | +8.52 | +0.80 |

Both columns come from the same run, the signoff run of 111fef5, and the differences were worked out
from its values.csv. All five differ by less than 3 dB. The widest gap is fast_cold, at 1.51 dB. The
model reads lower than the transistors at four corners, and higher at fast_hot. The specification's
agreement goal is |iip3 - iip3_model_typical| at tt <= 3 dB, and it reads 1.43 dB: met. (This sheet
worked that figure out from the two rows; the run's printed verdict for the goal was not read.)

### IIP3 against tone spacing (model)

These are the model's iip3_<N>mhz_dbm values (dBm), with the first tone at 2.420 GHz and the second N MHz
above it, from the model bench of the signoff run of 111fef5 (M).
`python3 scripts/plot_spacing.py build/signoff/mixer/spec/model --table-only` prints this table from that
run's logs.

| spacing (MHz) | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| 1 | 3.14 | -0.93 | 2.74 | 3.19 | 7.72 |
| 2 | 3.11 | -0.91 | 2.83 | 3.14 | 7.78 |
| 5 | 3.80 | -0.30 | 3.60 | 3.57 | 8.44 |
| 10 | 4.82 | 0.02 | 3.84 | 4.43 | 9.32 |
| 20 | 3.72 | -0.63 | 3.09 | 4.14 | 8.93 |
| 40 | 3.16 | -0.89 | 2.79 | 3.37 | 8.11 |

The injection is tuned at 10 MHz spacing, and the model's IIP3 peaks there at every corner. It is
0.2-1.7 dB lower at the other spacings from 1 to 40 MHz (1.0-1.7 dB at tt). The locked row is judged at
10 MHz spacing only. At slow_cold the model's IIP3 is below 0 dBm at every other spacing run: -0.30 dBm
at 5 MHz down to -0.93 dBm at 1 MHz.

![IIP3 against tone spacing, the model at the five corners](iip3_vs_spacing.png)

*IIP3 against tone spacing, the model at the five corners: signoff run of 111fef5, drawn blocks
extracted (quad W = 84 um).* doc/iip3_vs_spacing.png was drawn by scripts/plot_spacing.py (matplotlib
3.11.2) from build/signoff/mixer/spec/model, the same model runs as the table above.

### The model's terms and inputs (M, per corner)

| quantity | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| IIP3 of the transconductor alone, injected (dBm), iip3_gm_stage_dbm | 10.52 | 6.55 | 11.62 | 12.64 | 14.99 |
| IIP3 of the transconductor alone, uninjected (dBm), iip3_uninjected_dbm | 8.16 | 6.82 | 8.27 | 7.27 | 10.35 |
| the quad and load's own IM3 referred to the gate (dBm), floor_iip3_dbm | 4.28 | -0.24 | 3.74 | 4.39 | 9.90 |
| IIP3, lower / upper side (dBm) | 4.90 / 4.82 | 0.42 / 0.02 | 4.45 / 3.84 | 4.43 / 5.10 | 9.32 / 9.69 |
| uninjected H3 compressive (sign -1) | -1 | -1 | -1 | -1 | -1 |
| injected term over own H3 | 1.55 | 2.00 | 1.35 | 1.07 | 0.71 |
| injected term's phase against the own H3's opposite (deg) | 8.3 | 14.9 | 15.3 | 0.0 | -0.3 |
| gm1 (mS) / g'm1 (mS/V) / g''m1 (mS/V2) | 29.7 / 138 / 89.2 | 26.1 / 149 / 165 | 26.3 / 117 / 71.3 | 34.9 / 173 / 75.4 | 30.3 / 97.7 / -1.12 |
| I(M1) (mA) | 2.21 | 1.60 | 2.09 | 2.29 | 3.01 |
| r_ds,deg (ohm) / g_m,deg (mS) | 19.2 / 3.73 | 21.7 / 3.66 | 22.8 / 3.28 | 15.5 / 4.01 | 16.5 / 3.30 |
| Cdeg / source node (pF) | 16.4 / 17.3 | 18.4 / 19.2 | 18.4 / 19.2 | 14.5 / 15.4 | 14.5 / 15.4 |
| w r C at 2.42 GHz | 5.05 | 6.37 | 6.68 | 3.61 | 3.86 |
| D2 at 10 MHz (V/V2, magnitude / phase deg) | 40.9 / -2.3 | 51.5 / -9.6 | 35.0 / -10.7 | 36.2 / 7.8 | 19.8 / 6.4 |
| quad IM3 (dBc, lower side) | -46.9 | -35.8 | -43.9 | -49.4 | -58.2 |
| noise shares: source / gm_stage / load / quad (%) | 7.4 / 76.6 / 13.0 / 2.9 | 7.8 / 77.8 / 13.2 / 1.2 | 5.2 / 81.7 / 12.2 / 0.8 | 10.5 / 64.9 / 12.7 / 11.9 | 5.5 / 67.8 / 13.7 / 12.9 |

How to read these terms:

- In the model, the quad and load's own IM3 (floor_iip3_dbm) lies within 0.6 dB of the whole IIP3 at
  every corner; at fast_hot the floor term (+9.90) is above the whole (+9.32). The injection raises the
  transconductor's own intercept by 2.4 to 5.4 dB at four corners and lowers it by 0.3 dB at slow_cold,
  but the quad and the load then set the mixer's IIP3.
- The quad's switches were narrowed from W = 96 to 84 um because the capacitance at the quad's common
  source sets that floor (design notes, notes 25 and 27). With W = 96 the same model read -0.02 dBm at
  slow_cold and +4.26 at tt (`signoff sim` of the model bench on 268a4d4); with W = 84, +0.02 and +4.82.
- The model's r_ds,deg and w r C (19.2 ohm and 5.05 at tt) differ from the figures in the document
  "Blocks, ports and operating points" and from design review R5 (about 14-15 ohm and 3.7). By this
  sheet's arithmetic from the model's gm1 and r_ds,deg, 5 (1 + gm1 r) is 7.5-8.0 over the corners, and
  w r C (3.61-6.68) stays under it at every corner: R5 stays open.

### Logic and flow

The logic and flow benches of signoff/mixer.toml in the clean-clone CI run of 196864d (with the clock gate).

| figure | limit | value | source |
|---|---|---|---|
| logic bench: failed comparisons | 0 | 0 | scripts/logic_bench.py in Icarus, on the RTL and on the kit-cell netlist, at 32 and 44 MHz |
| logic bench: compared cycles | >= 100 | 7598 | the same |
| logic bench: outputs unknown after reset | 0 | 0 | the same |
| flow: DRC and routing violations | 0 | 0 | flow/run_flow.sh, the kit's stock OpenROAD flow (sky130hd) |
| flow: constrained period (ns) | <= 31.25 | 22.73 (44 MHz) | the same |
| flow: on-chip variation derate (%) | >= 5 | 5 | the same |
| setup slack, slow / fast (ns) | >= 0 | 3.99 / 4.86 | the same: ss_n40C_1v28 / ff_n40C_1v95 Liberty |
| hold slack, slow / fast (ns) | >= 0 | 1.86 / 0.145 | the same |

Planted faults, each a patch applied to a copy of the project by the fault stage of the same CI run of
196864d; each failed the row it aims at:

- wake_seq_one_sync_stage (one synchroniser stage removed) fails the logic bench: 5697 failed
  comparisons against at most 0.
- rb2_replica_to_vdd (bias_gen's Rb2 replica to vdd) fails powerdown_current: 113.5 uA at fast_hot
  against 1 uA.
- c1_decade_small (C1 a decade small in im2_injector's layout script and schematic) fails
  model_injection_phase: -52.9 deg at fast_cold against +-45.

### Area

| block | area (um2) | source |
|---|---|---|
| gm_stage | 26,269 (most of it the two Cdeg arrays) | each block's own signoff run (DRC, LVS, extraction), README, section "Results" |
| im2_injector | 5,314 | the same |
| quad | 1,107 | Q: unchanged at W = 84 um |
| drawn core, total | 32,690 (0.0327 mm2) | sum. The architecture's area budget was 0.03 mm2; it is reported, not a limit. |
| if_load, bias_gen, wake_seq, top level | not drawn | wake_seq's stock-flow die is 50 x 50 um. There is no top-level layout. |

## Not met

These are every item of signoff/pending as it stands on 2026-12-24, with its figure. CI prints them, and
none is waived.

- **Gain of injection (project row, >= 3 dB at every corner; mixer:spec:injection_gain).** It reads
  1.01 dB at tt, -2.12 at slow_cold, -0.31 at slow_hot, 2.21 at fast_cold and 1.29 at fast_hot (signoff
  run of 111fef5). On the schematic it was 3.4 dB at tt.
  - The extracted gm_stage and quad turn the core's own IM3 away from the opposite of the injected
    term. Three recorded attempts did not turn it back: depth, phase and M1's current (design notes,
    note 21).
  - The model shows the quad and load's own IM3 as the floor that the injection does not reach (design
    notes, notes 25 and 27).
  - IIP3 itself is at least +0.55 dBm at every corner and +6.25 dBm at tt.
- **IIP3 over mismatch (locked row iip3_mismatch, >= +5 dBm in each of 8 samples at tt).** The samples
  read +1.39 to +7.93 dBm, and 4 of them are under +5 (signoff run of 111fef5). The nominal is +6.25.
  This was met on the schematic, where the worst sample was +6.4.
  - With the cancellation detuned, the residual IM3 follows vdeg. The replica mismatch of M3a moves
    vdeg with a sigma of 21 mV (design review, F3).
  - The three retune attempts of design note 21 apply. Larger-area replicas have not been tried.
- **Crossing ss, 1.62 V, 85 C, resistors low (outside CI; crossing_regulator_headroom).** The vr2
  regulator has 14 dB of loop gain left there, and vdeg stands 11.1 mV from vb_ref against 10 mV (design
  review, F1 and F2). These figures are from `make crossings` on commit d557416, with the quad's switches
  at W = 96 um; there is no newer crossing run. The cure moves the injection depth, which is open on the
  extracted blocks.
- **The sequencer's two netlists (flow_netlist).** The flow routes its own synthesis of rtl/wake_seq.sv
  (with clock and port buffers), while the transistor benches simulate scripts/synth_wake_seq.ys's
  mapping of the same RTL. No equivalence check joins the two netlists yet (design review, G2).

These stretch and reported rows are not met. They are printed and gate nothing:

- IIP3 on the model at tt: +4.82 dBm against +12.
- NF estimate: 12.81 dB at slow_hot and 12.67 dB at fast_hot, against 12.
- IIP3 on transistors: +0.55 dBm at slow_cold and +4.46 dBm at slow_hot, against +5.

Met with thin margins (signoff run of 111fef5 unless named):

- IIP3 on the model at slow_cold: +0.02 dBm against 0, at 10 MHz spacing only (see **IIP3 against tone
  spacing**). The quad's floor sets it.
- Quad switch on-resistance: 28.1 ohm against 30 (Q). It is what keeps the switches from narrowing
  further.
- Hold slack at the kit's fast corner: 0.145 ns (CI run of 196864d).
- The preset against 5 Rb1 C1 at 42 MHz: 0.8 ns over 68 ns with 2.5 ns clock edges (arithmetic from the
  kit's Liberty; see **Clock window**).

Other open design-review findings:

- R5: w r Cdeg is under the reference's assumption.

## Sources and runs

| run | what it gave |
|---|---|
| `signoff run signoff/mixer.toml` on commit 111fef5, drawn blocks extracted (the signoff run of 111fef5): build/signoff/mixer/spec/values.csv and table.md; the model bench's build/signoff/mixer/spec/model/<corner>/command.log and op.txt (that revision's operating-point deck); the system bench's logs; the faults' patch and run logs. | every X and M figure not named otherwise, the latest-phase wake rows, IIP3 against spacing, the DC levels of the pins |
| `bash .ci/run` on a clean clone of 196864d with an empty HOME (its `signoff run signoff/mixer.toml`, drawn blocks extracted): build/signoff/mixer/spec/values.csv, the system bench's logs, the faults' run logs. The README, section "Results", quotes this run. | the power-down current, the clock-to-pre delay at the latest phase, the logic and flow rows, the planted faults' state |
| `bash .ci/run` on a clean clone of c1c6fe7 with an empty HOME (its `signoff run signoff/mixer.toml`, drawn blocks extracted): the system bench's command.log at slow_cold | the re-enable at slow_cold, bias_ok's fall after en |
| `signoff sim signoff/mixer.toml system --corner slow_cold,slow_hot`, and `make reenable-corners`'s command (`--corner tt,fast_cold,fast_hot --at t_clk=5n --at reenable=1`), on 5c89e41 (bias_gen as now), drawn blocks extracted: each run's command.log | the re-enable at slow_hot, tt, fast_cold and fast_hot |
| `signoff run signoff/quad.toml` on a copy with W = 84 um (design notes, note 27) | the quad's on-resistance (28.1 ohm worst) and its area |
| each other drawn block's own signoff run (README, section "Results") | the areas of gm_stage and im2_injector |
| `make crossings` on commit d557416, quad W = 96 um (the document "Crossings") | the regulator at ss, 1.62 V, 85 C, resistors low; not run again since |
| `signoff sim` of the model bench on commit 268a4d4, quad W = 96 um | the model's IIP3 with W = 96, quoted once for comparison |
| the bare-device .op and .ac of Rb1 and C1 at slow_hot (the document "Blocks, ports and operating points") | 5 Rb1 C1 = 68 ns |
| the kit's Liberty for sky130_fd_sc_hd, ss_n40C_1v60, removal_rising of sky130_fd_sc_hd__dfrtp_1 | the removal times in **Clock window** |
| rtl/wake_seq.sv header | the wake sequence's edges and budgets |
