* Two made-up cell headers for the tests of scripts/netlist_to_spice.py: one .subckt line continued on
* a '+' line (as the kit's file has for a few wide cells), and one on a single line.
.subckt cella A B VGND VNB VPB
+ VPWR X
R1 A X 1k
.ends
.subckt cellb A VGND VNB VPB VPWR Y
R1 A Y 1k
.ends
