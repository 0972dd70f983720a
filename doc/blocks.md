# Blocks, ports and operating points

The leaf cells and the levels above them as they stand in this revision; the figures that the sign-off
run measured are in the README's results table, each with the run that made it.

## Files

| level | file | what |
|---|---|---|
| leaf | xschem/gm_stage.sch | M1, M2 with triode Mdeg1, Mdeg2 and Cdeg1, Cdeg2; RG from vb_rf |
| leaf | xschem/im2_injector.sch | Cc, M1a, M2a, Rb1, C1, R1 and its transmission-gate preset, M3a, R2, Rb2, C2 |
| leaf | xschem/quad.sch | M3..M6 Gilbert quad, RLO from vb_lo |
| leaf | xschem/if_load.sch | RL x2 (res_high_po), CL (cap_mim_m3_1) from ifp to ifn |
| leaf | xschem/bias_gen.sch | constant-gm mirror, start-up, bias_ok, power-down, replicas |
| above | spice/wire_loads.spice | estimated wire and MIM bottom-plate loads on the nets between the blocks |
| above | spice/im2_core.spice | the five blocks, a kit inverter for pre_b, the wire loads |
| above | spice/im2_mixer.spice | the IP: im2_core plus wake_seq's synthesised kit cells |
| logic | rtl/wake_seq.sv | the wake sequencer |

## Ports (subcircuit pin order)

```
.subckt gm_stage     rfp rfn dp dn vdeg vb_rf vss
.subckt im2_injector rfp rfn vdeg vb_a vb_3 vb_deg vr2 pre pre_b vdd vss
.subckt quad         lop lon dp dn ifp ifn vb_lo vss
.subckt if_load      ifp ifn vdd
.subckt bias_gen     en vb_rf vb_lo vb_a vb_3 vb_deg vr2 bias_ok deg_fb vdd vss
.subckt im2_core     rfp rfn lop lon ifp ifn en pre bias_ok vdd vss
.subckt im2_mixer    rfp rfn lop lon ifp ifn en clk ready vdd vss
.subckt wake_seq     clk en bias_ok pre ready vdd vss     (kit cells, built from rtl/ by the Makefile)
```

Every nfet body is vss; every pfet body is vdd. `en` = 1 is on. `pre` = 1 shorts R1 (the preset).
`clk` is a window of 32 to 42 MHz (32 MHz in every bench but powerdown's and the system bench's re-enable deck's 42 MHz), needed from enable until ready; in power-down it may run or stop (wake_seq gates it with en, so no flop sees it). Its minimum is the wake: pre falls at most 50 + 4T after enable at the latest phase (bias_ok at most 50 ns, a period of phase, two synchroniser edges, N_PRE = 2), within the 175 ns budget only for T <= 31.25 ns. Its maximum is the preset: it lasts at least 3T after bias_ok less the first flop's removal time (a release just after an edge, inside dfrtp_1's removal window, may let that edge count: up to 2.72 ns in the kit's Liberty at ss, -40 C, 1.60 V with 2.5 ns edges), which must cover 5 Rb1 C1 = 68 ns at slow_hot (Rb1 5.83 kohm, C1 2.33 pF, a bare-device .op and .ac), so 3T >= 70.7 ns, T >= 23.6 ns; 42 MHz (23.8 ns) leaves 0.7 ns. At 44 MHz, 3T = 68.2 ns leaves no room for the removal time (found by the logic bench's review of the sequencer's timing). The 42 MHz end is worked out; on transistors it runs in the system bench's re-enable deck (en low 12, 22 and 32 ns from the awake state, 2.5 ns clock edges; slow_cold in CI, the other corners in make reenable-corners); the wake from a settled power-down runs at 32 MHz, at the latest phase at slow_cold and slow_hot, and the logic bench (Icarus) at 32 and 44 MHz.

## Device plan (this revision; figures at tt from `signoff sim signoff/mixer.toml headroom bias_loop --corner tt`, drawn blocks extracted)

| device | size | operating point at tt | reason |
|---|---|---|---|
| M1, M2 | nfet_01v8 W=200 (40 x 5 um) L=0.15, drawn common-centroid | 2.30 mA each, V_DS - V_DSAT 0.28 V | gm/I raised for noise and a smaller RL drop; minimum L for 2.4 GHz |
| Mdeg1, Mdeg2 | nfet_01v8 W=96 (24 x 4 um) L=0.15 | gate vdeg 1.124 V, V_DS 33 mV, r_ds about 14 ohm | triode degeneration, gate on bias_gen's tracking reference |
| Cdeg1, Cdeg2 | cap_mim_m3_1, 9 units of 30 x 30 um each, 16.4 pF | | w r Cdeg = 3.7 against the review's 5 (1 + gm1 r) = 7.0: not met (design review R5) |
| RG | res_high_po W=1.41 L=12.5, about 3.3 kohm | | with the benches' 4 pF match, the gates settle in about 13 ns |
| M3..M6 | nfet_01v8 W=84 (16 x 5.25 um) L=0.15, drawn common-centroid | on-resistance at most 30 ohm (quad_ron: 28.1 ohm worst, extracted); as narrow as that allows, since the capacitance at dp and dn sets the quad's own IM3 (design notes 25, 27) | minimum-length switches |
| RLO | res_high_po W=1.41 L=20, 4.9 kohm | | LO gate bias from vb_lo |
| RL | res_high_po W=2.85 L=0.87, about 242 ohm | about 0.55 V drop | 0.8 of the former 303 ohm at 1.25 times M1's current (design note 21) |
| CL | cap_mim_m3_1 27 x 27 um, ifp to ifn | | IF pole at least 117 MHz at the crossings (doc/crossings.md) |
| M1a, M2a | nfet_01v8 W=5 L=0.15 | gate bias vb_a through Ra | square-law IM2 generator |
| Cc | cap_mim_m3_1 15 x 15 um, about 0.45 pF | | couples RF to M1a/M2a |
| Rb1 | res_high_po W=1.41 L=20.5, 5 kohm (5.83 kohm at slow_hot) | | 5 Rb1 C1 = 68 ns at slow_hot sets the clock window's maximum |
| C1, R1 | two 22.6 x 22.6 um units (2.1 pF, 2.33 pF at cap high), W=0.69 L=41.5 (20 kohm) | | high-pass from x to y |
| M3a | nfet_01v8, eight separate 1 um devices, L=0.15 | gate y at vb_3 | IM2 amplifier into vdeg; written as the layout extracts (design note 20) |
| R2, Rb2, C2 | 4.9 k (W=1.41 L=20) to vr2, 19 k (W=0.69 L=40) to vr2, 24.5 x 24.5 um (1.2 pF) | | low-pass into vdeg, upper corner at least 41 MHz (im2_injector_lp) |
| preset | nfet_01v8_lvt W=4 + pfet_01v8_lvt W=12 L=0.35 (its n-well on vb_3) across R1 | R1/R_on at least 18.8 | design review R7, D5 |

## Bias generator outputs

| output | power-down (en = 0) | how |
|---|---|---|
| vb_rf | vss | diode replica of M1 (1:10, four separate 5 um devices) over a replica of Mdeg, fed by MPRF (about 225 uA) |
| vb_lo | vss side opened | common-source replica of the quad on nfet_01v8_lvt |
| vb_a | vss | diode replica of M1a (1:1) |
| vb_3 | vdd (diode opened) | diode replica of M3a (1:1, eight separate 1 um devices) |
| vb_deg, vr2 | vss | vb_ref = V_GS (diode at Mdeg's length) + I R_x from the constant-gm core; an OTA drives vr2 through the pass device MPASS so that a replica of the injector's output branch (Rb2 replica RRB2 and M3a copy MR3D) sits at vb_ref; the injector's R2 and Rb2 both return to vr2 |
| bias_ok | 0 | a run detector on one mirror finger |

In power-down no resistor joins two nodes held at different potentials (review R1): MPKO holds the pass
device's gate at vdd so vr2 is open, vb_deg and vdeg sit at vss, M1, M1a, M2a and the quad carry no
current, x rises to vdd through Rb1, and y sits at vb_3 = vdd through the preset.
