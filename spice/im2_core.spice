* im2_core: the five analog blocks of pec-im2-mixer (hand-written level above the xschem leaf cells).
* pre is a logic input (1 = preset: R1 shorted); a kit inverter on the core's own supply makes pre_b
* and buffers the incoming line. bias_ok is bias_gen's start-up flag, for the wake sequencer.
* The leaf cells (gm_stage, im2_injector, quad, if_load, bias_gen) are the xschem netlists; the wire
* loads are estimates (spice/wire_loads.spice, which a deck includes before this file) until the blocks are drawn.
* The injector returns both R2 and Rb2 to vr2, which bias_gen regulates so that its replica of the injector's
* output branch (vb_deg: copies of R2 || Rb2 and M3a) sits at the Mdeg gate reference; bias_gen's regulator
* senses vb_deg at its pin deg_fb, joined to vb_deg here (the loop bench opens that join).
.subckt im2_core rfp rfn lop lon ifp ifn en pre bias_ok vdd vss
xgm    rfp rfn dp dn vdeg vb_rf vss gm_stage
xinj   rfp rfn vdeg vb_a vb_3 vr2 vr2 pre_i pre_b vdd vss im2_injector
xquad  lop lon dp dn ifp ifn vb_lo vss quad
xload  ifp ifn vdd if_load
xbias  en vb_rf vb_lo vb_a vb_3 vb_deg vr2 bias_ok vb_deg vdd vss bias_gen
* pre comes from the sequencer's output buffer: buffered here by two kit inverters, pre_b between them
xpinv1 pre vss vss vdd vdd pre_b sky130_fd_sc_hd__inv_1
xpinv2 pre_b vss vss vdd vdd pre_i sky130_fd_sc_hd__inv_1
xwl    rfp rfn lop lon dp dn ifp ifn vdeg vb_rf vb_lo vb_a vb_3 vb_deg vr2 pre_i pre_b vss wire_loads
.ends im2_core
