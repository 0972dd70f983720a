# Blocks, ports and operating points

The plan of record for the leaf cells and the levels above them. Numbers marked "target" are the hand
design at tt (1.8 V, 27 C) that the first cut was sized to; the figures that the benches measured are in
the README's results table, each with the run that made it.

## Files

| level | file | what |
|---|---|---|
| leaf | xschem/gm_stage.sch | M1, M2 with triode Mdeg1, Mdeg2 and Cdeg1, Cdeg2; RG from vb_rf |
| leaf | xschem/im2_injector.sch | Cc, M1a, M2a, Rb1, C1, R1 and its transmission-gate preset, M3a, R2, Rb2, C2 |
| leaf | xschem/quad.sch | M3..M6 Gilbert quad, RLO from vb_lo |
| leaf | xschem/if_load.sch | RL x2 (res_high_po), CL (cap_mim_m3_1) from ifp to ifn |
| leaf | xschem/bias_gen.sch | constant-gm mirror, start-up, bias_ok, power-down, replicas |
| above | spice/wire_loads.spice | estimated wire and MIM bottom-plate loads (dropped per block once drawn) |
| above | spice/im2_core.spice | the five blocks, a kit inverter for pre_b, the wire loads |
| above | spice/im2_mixer.spice | the IP: im2_core plus wake_seq's synthesised kit cells |
| logic | rtl/wake_seq.sv | the wake sequencer |

## Ports (subcircuit pin order)

```
.subckt gm_stage     rfp rfn dp dn vdeg vb_rf vss
.subckt im2_injector rfp rfn vdeg vb_a vb_3 vb_deg vr2 pre pre_b vdd vss
.subckt quad         lop lon dp dn ifp ifn vb_lo vss
.subckt if_load      ifp ifn vdd
.subckt bias_gen     en vb_rf vb_lo vb_a vb_3 vb_deg vr2 bias_ok vdd vss
.subckt im2_core     rfp rfn lop lon ifp ifn en pre bias_ok vdd vss
.subckt im2_mixer    rfp rfn lop lon ifp ifn en clk ready vdd vss
.subckt wake_seq     clk en bias_ok pre ready vdd vss     (kit cells, built from rtl/ by the Makefile)
```

Every nfet body is vss; every pfet body is vdd. `en` = 1 is on. `pre` = 1 shorts R1 (the preset).
`clk` is a window of 32 to 44 MHz (32 MHz in every bench), needed from enable until ready. Its minimum is the wake: pre falls at most 50 + 4T after enable at the latest phase (bias_ok at most 50 ns, a period of phase, two synchroniser edges, N_PRE = 2), within the 175 ns budget only for T <= 31.25 ns. Its maximum is the preset: it lasts at least 3T after bias_ok, which must cover 5 Rb1 C1 = 68 ns at slow_hot (Rb1 5.83 kohm, C1 2.33 pF, a bare-device .op and .ac), so T >= 22.7 ns. The 44 MHz end is worked out, not simulated; the wake rows run at 32 MHz at the latest phase at slow_cold and slow_hot.

## Device plan (the first cut; operating point at tt from a scratch .op of im2_core)

| device | size | operating point at tt | reason |
|---|---|---|---|
| M1, M2 | nfet_01v8 W=80 (16 x 5 um) L=0.15 | 1.24 mA each, gm 15.4 mS, V_DS 0.51 V | gm/I about 12; minimum L for 2.4 GHz |
| Mdeg1, Mdeg2 | nfet_01v8 W=32 (8 x 4 um) L=0.15 | gate vdeg 1.17 V, V_DS 64 mV, r_ds 48 ohm, g_m,deg 2.7 mS | triode degeneration |
| Cdeg1, Cdeg2 | cap_mim_m3_1 82 x 82 um, 13.5 pF | | w r Cdeg >= 5 (1 + gm1 r) at 2.4 GHz for r_ds >= 40 ohm |
| RG | res_high_po W=1.41 L=20, 4.9 kohm | | with the bench's 2 pF, tau about 11 ns |
| M3..M6 | nfet_01v8 W=60 (12 x 5 um) L=0.15 | 0.62 mA each with the LO off | minimum length switches |
| RLO | res_high_po W=1.41 L=20, 4.9 kohm | | tau about 11 ns with 2 pF |
| RL | res_high_po W=2.85 L=2.7, about 450 ohm | 0.56 V drop | (2/pi) gm RL about 13 dB before losses |
| CL | cap_mim_m3_1 27 x 27 um, 1.46 pF, ifp to ifn | | IF pole about 97 MHz with 0.5 pF a side |
| M1a, M2a | nfet_01v8 W=5 L=0.15 nf=1 | 105 uA each, gate bias vb_a (0.82 V) through Ra (4.9 kohm) | square-law IM2 generator; its g'_m sets the injection depth |
| Cc | cap_mim_m3_1 15 x 15 um, 0.45 pF | | couples RF to M1a/M2a |
| Rb1 | res_high_po W=1.41 L=20.5, 5 kohm | x at 0.74 V | 5 Rb1 C1 = 50 ns fits the preset |
| C1, R1 | 32 x 32 um (2.05 pF), W=0.69 L=41.5 (20 kohm) | | high-pass from x to y, corner about 3.2 MHz (phase of D2) |
| M3a | nfet_01v8 W=4 (4 x 1 um) L=0.15 | 114 uA, gate y at vb_3 (0.87 V) | IM2 amplifier into vdeg |
| R2, Rb2, C2 | 4.9 k (W=1.41 L=20), 19 k (W=0.69 L=40), 30 x 30 um (1.8 pF) | vdeg = vr2 - I3a R2 = vb_deg (1.17 V) | low-pass, upper corner about 21 MHz |
| preset | nfet W=8 + pfet W=24 (its n-well on vb_3) transmission gate across R1 | R_on 0.5 kohm at tt | design review R7 |

## Bias generator outputs (bias_dc bench at tt)

| output | on, tt | power-down (en = 0) | how |
|---|---|---|---|
| vb_rf | 0.88 V | vss | diode replica of M1 (1:16) over two Mdeg fingers whose gates are vb_deg |
| vb_lo | 1.41 V | vdd (diode stack opened) | quad replica over a replica of the quad's common source |
| vb_a | 0.82 V | vss | diode replica of M1a (1:1) |
| vb_3 | 0.87 V | vdd (diode opened) | diode replica of M3a (1:1, 4 x 1 um fingers) |
| vb_deg | vr2 - I3a R2, 1.17 V | vss | replica of R2 and M3a (1:1): vdeg equals vb_deg, Rb2 carries no DC |
| vr2 | vdd through a pfet | open (0 V through the R2 replica) | R2's supply; open in power-down (review R1) |
| bias_ok | 1 once the core runs | 0 | a run detector on one mirror finger |

In power-down no resistor joins two nodes held at different potentials (review R1): vr2 is open, vb_deg
and vdeg sit at vss, M1, M1a, M2a and the quad carry no current, x rises to vdd through Rb1, and y sits
at vb_3 = vdd through the preset, so C1 holds nearly its operating voltage and the wake is fast.
