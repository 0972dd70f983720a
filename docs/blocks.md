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
`clk` is 32 MHz at most: the preset and ready times are a fixed number of clock periods, so another
frequency needs N_PRE and N_RDY worked out again from the minimum times in ns.

## Device plan (targets at tt)

| device | size | operating point | reason |
|---|---|---|---|
| M1, M2 | nfet_01v8 W=80 (16 x 5 um) L=0.15 | 1.25 mA each, V_DS >= 0.35 V | gm about 14 mS at gm/I about 11 |
| Mdeg1, Mdeg2 | nfet_01v8 W=32 (8 x 4 um) L=0.15 | gate vdeg about 1.1 V, V_DS about 0.1 V, r_ds about 75 ohm | triode degeneration; g_m,deg about 4 mS |
| Cdeg1, Cdeg2 | cap_mim_m3_1 78 x 78 um, 12.2 pF | | w r Cdeg >= 5 (1 + gm1 r) at 2.4 GHz |
| RG | res_high_po about 5 kohm | | with the bench's 2 pF, tau about 11 ns |
| M3..M6 | nfet_01v8 W=60 (12 x 5 um) L=0.15 | 0.625 mA each with the LO off | minimum length switches |
| RLO | res_high_po about 5 kohm | | tau about 11 ns with 2 pF |
| RL | res_high_po about 450 ohm | 0.55 V drop | (2/pi) gm RL about 12 dB |
| CL | cap_mim_m3_1 about 1.5 pF, ifp to ifn | | IF pole about 90 MHz with 0.5 pF a side |
| M1a, M2a | nfet_01v8 W=2 L=0.15 nf=1 | about 62 uA each (vb_a about 0.875 V at tt), gate bias vb_a through Ra (4.9 kohm) | square-law IM2 generator; its current sets the injection depth |
| Cc | cap_mim_m3_1 about 0.5 pF | | couples RF to M1a/M2a |
| Rb1 | res_high_po about 5 kohm | | 5 Rb1 C1 = 50 ns fits the preset |
| C1, R1 | about 2 pF, about 20 kohm | | high-pass from x to y, corner about 3 MHz (phase of D2) |
| M3a | nfet_01v8 W=4 L=0.15 nf=1 | about 0.14 mA, gate y at vb_3 (about 0.86 V at tt) | IM2 amplifier into vdeg |
| R2, Rb2, C2 | 4.9 k (W=1.41 L=20), 19 k (W=0.69 L=40), 1.4 pF | vdeg = vr2 - I3a R2 = vb_deg | low-pass, upper corner about 30 MHz |
| preset | nfet + pfet transmission gate across R1 | R_on <= R1/10 at slow_cold | review R7 |

## Bias generator outputs (targets at tt)

| output | on | power-down (en = 0) | how |
|---|---|---|---|
| vb_rf | about 1.0 V | vss | diode replica of M1 (1:16) over a replica Mdeg whose gate is vb_deg |
| vb_lo | about 1.25 V | vss | puts the quad's common source near 0.5 V |
| vb_a | about 0.875 V | vss | diode replica of M1a at its current (62 uA in M1a) |
| vb_3 | sets I3a | vss | diode replica of M3a |
| vb_deg | vdd - I3a R2 | vss | replica of R2 and M3a: vdeg equals vb_deg, Rb2 carries no DC |
| vr2 | vdd through a pfet | open | R2's supply; open in power-down (review R1) |
| bias_ok | 1 once the core runs | 0 | from the start-up circuit |

In power-down no resistor joins two nodes held at different potentials (review R1): vr2 is open, vb_deg
and vdeg sit at vss, M1, M1a, M2a, M3a and the quad are off, and x rises to vdd through Rb1 with no
current.
