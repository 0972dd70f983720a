* wire_loads: estimated wiring and MIM bottom-plate capacitance on the nets between pec-im2-mixer's blocks.
* Estimates, not extraction: about 0.2 fF/um of metal2/metal3 route at the lengths the floorplan
* (gm_stage, im2_injector and quad side by side, about 150 um across) implies, plus each MIM's bottom
* plate at Magic's metal3 area capacitance (12.4 aF/um2, sky130A.tech). gm_stage, im2_injector and quad
* are drawn and simulated extracted: their own wiring and MIM plates come from the extraction, and what
* stays here is the routing between the blocks (there is no top-level layout; the gm_stage-quad join
* alone is drawn, below), with one overlap: Cc's
* bottom plate (3 fF on rfp and rfn) is in the extracted injector as well, counted twice.
.subckt wire_loads rfp rfn lop lon dp dn ifp ifn vdeg vb_rf vb_lo vb_a vb_3 vb_deg vr2 pre pre_b vss
* RF gates: about 120 um of route to M1/M2 and to Cc, plus Cc's bottom plate (15 x 15 um: 3 fF)
cw_rfp rfp vss 33f
cw_rfn rfn vss 33f
* LO gates: about 150 um of route to the quad's four gates
cw_lop lop vss 30f
cw_lon lon vss 30f
* gm_stage drains to the quad's sources: drawn, not estimated. The quad abuts the gm stage's top edge
* and their dp and dn risers meet end to end (layout/join.tcl, built by `make layouts` into
* build/layout/join.txt): the join draws no metal, and the placed pair extracts -0.034 fF (dp) and
* -0.032 fF (dn) against the two blocks extracted alone (99.68 fF against 55.71 + 44.00 on dp), so 0.
* Figures from layout/join.tcl on the blocks as drawn on this file's commit; the build fails when they
* differ from this file by more than 0.05 fF.
cw_dp dp vss 0f
cw_dn dn vss 0f
* IF outputs: route to the load and the output, plus CL's bottom plate (27 x 27 um: 9 fF) on ifn
cw_ifp ifp vss 30f
cw_ifn ifn vss 39f
* vdeg: from im2_injector to both Mdeg gates
cw_vdeg vdeg vss 30f
* bias nets from bias_gen (each 100-150 um)
cw_vb_rf vb_rf vss 20f
cw_vb_lo vb_lo vss 20f
cw_vb_a vb_a vss 20f
cw_vb_3 vb_3 vss 20f
cw_vb_deg vb_deg vss 20f
cw_vr2 vr2 vss 20f
* preset lines to the transmission gate
cw_pre pre vss 10f
cw_pre_b pre_b vss 10f
.ends wire_loads
