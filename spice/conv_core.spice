* conv_core: the conventional source-degenerated mixer, for comparison only (not part of the IP).
* The same leaf cells as im2_core (gm_stage, quad, if_load, bias_gen) with no im2_injector: the Mdeg
* gates sit on bias_gen's fixed vb_deg, which is the DC that the injector would hold them at. The
* two-tone bench (benches/twotone.sp) runs it beside the IP and prints its IIP3 (iip3_conv_dbm).
.subckt conv_core rfp rfn lop lon ifp ifn en bias_ok vdd vss
xgm    rfp rfn dp dn vb_deg vb_rf vss gm_stage
xquad  lop lon dp dn ifp ifn vb_lo vss quad
xload  ifp ifn vdd if_load
xbias  en vb_rf vb_lo vb_a vb_3 vb_deg vr2 bias_ok vb_deg vdd vss bias_gen
xwl    rfp rfn lop lon dp dn ifp ifn vb_deg vb_rf vb_lo vb_a vb_3 vb_deg vr2 vss vss vss wire_loads
.ends conv_core
