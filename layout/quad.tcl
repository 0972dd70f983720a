# quad: layout of pec-im2-mixer's Gilbert switching quad (xschem/quad.sch), drawn with the kit's
# Magic device generators and hand-placed straight metal. Writes build/layout/quad.gds.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/quad.tcl
#
# Floor plan (um, origin at the centre of the switch array):
#   M3..M6 are one common-centroid array of 2 rows x 4 finger groups (each device: 2 groups of
#   NF_SW/2 fingers). Top row M6 M5 M4 M3, bottom row M3 M4 M5 M6: every device has one group in
#   each row at point-symmetric places, so each device's centroid is the array's centre. dp's
#   devices (M3, M4) sit in the bottom row's left half and the top row's right half, dn's (M5, M6)
#   in the other two: the array is the mirror image of itself about x = 0 with dp<->dn and
#   lop<->lon exchanged (M3<->M6, M4<->M5), and each side's wiring only spans its own half row.
#   Right-half groups are drawn flipped, so the two halves are mirror images finger by finger.
#   A dummy group (NF_DUMMY fingers, gate, source and drain on vss) ends each row; a p-tap ring
#   (vss) surrounds the array.
#   Sources and drains: each row has three metal2 tracks over its fingers. The IF tracks (top row
#   from the top: ifp ifn; the bottom row turned by 180 degrees) run the whole row and are joined
#   row to row by metal3 trunks at both row ends; ports ifp (left) and ifn (right) at the top ends
#   of the left outer trunk and the right inner one. dp and dn share the third track, on each row's inner edge (next to the
#   gate buses), 2.3 um from the IF tracks: a narrow half-row track each (DPDN_W), dp on the left
#   and dn on the right in the bottom row, the reverse in the top row. dp's bottom-row track and
#   dn's are joined to their top-row tracks across the gap between the rows by two short risers at
#   x = -X_DPDN and +X_DPDN (the gm stage's dp and dn riser places), which cross once: dp on metal3,
#   dn on metal4 (the one departure from the mirror image). The same risers run on, on metal3, down
#   to the ports dp (left) and dn (right) at the block's bottom edge, where the gm stage's risers
#   meet them when the two blocks abut (layout/join.tcl).
#   Metal widths from the kit's electromigration limits (its technology LEF, Iavg at 90 C: metal2
#   2.8 mA/um, metal3 and metal4 6.8 mA/um, 0.48 mA a via2 or via3 cut, 0.29 mA a via1 cut), for
#   I_SIDE a side: a half-row track carries at most half of it, a riser below the bottom row all.
#   Gates: each group's fingers are contacted alternately at top and bottom (L = 0.15); a metal1
#   strap along each end, joined by a metal1 side bar, and a metal1 stub from the inner strap to
#   one of two metal2 buses between the rows (lop above, lon below). Each of lop and lon has two
#   short and two long stubs.
#   RLO1 (vb_lo to lop) left of the array, RLO2 (vb_lo to lon) right of it; vb_lo joins their
#   lower ends under the array.

# ---- sizes (change here; placement follows from the generated devices) ----
set W_SW     84      ;# M3..M6 total width, um (16 fingers of 5.25 um; design note 27)
set L_SW     0.15    ;# M3..M6 length, um
set NF_SW    16      ;# M3..M6 fingers (two groups of NF_SW/2 per device)
set NF_DUMMY 2       ;# fingers of each row-end dummy group
set RLO_W    1.41    ;# RLO1, RLO2 (res_high_po_1p41)
set RLO_L    20
set I_SIDE   3.4     ;# mA, worst DC current a side that the dp/dn metal is sized for (M1: 2.25 at tt)

# ---- spacings of the hand-drawn metal (um) ----
set GAP_UNIT   0.25  ;# metal1 gap between a group's side bar and the next group's outer stripe
set TRUNK_W    1.0   ;# metal3 trunk width (two via2 cuts a track)
set TRUNK_P    1.4   ;# metal3 trunk pitch
set BUS_W      0.5   ;# metal2 gate bus width
set BUS_Y      0.4   ;# gate bus centres at +-BUS_Y
set M1_GAP     0.3   ;# clearance used for metal1 and metal2 around hand-drawn shapes
set X_DPDN     1.53  ;# dp / dn risers at -X_DPDN / +X_DPDN: the gm stage's (layout/gm_stage.tcl, xd)
# dp/dn metal from the electromigration limits (see the floor plan), rounded up to 10 nm
set DPDN_W  [expr {ceil(100.0 * max(0.3, $I_SIDE / 2.0 / 2.8)) / 100.0}]   ;# metal2 half-row track
set RISE_W  [expr {ceil(100.0 * max(0.4, $I_SIDE / 6.8)) / 100.0}]         ;# metal3 riser to the port
set CROSS_W [expr {ceil(100.0 * max(0.4, $I_SIDE / 2.0 / 6.8)) / 100.0}]   ;# risers between the rows
set NCUT2   [expr {int(ceil($I_SIDE / 2.0 / 0.48))}]                       ;# via2 / via3 cuts a row

set out_dir [file normalize build/layout]
file mkdir $out_dir

proc u {x} { return [expr {int(round($x * 200.0))}] }
proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] \
               [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
    paint $layer
}
# a contact (via1, via2) of size w x h centred at x y
proc cut {layer x y w h} {
    rect $layer [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}]
}
# place an instance of cell so that its origin is at x y
proc place {cell inst x y {orient 0}} {
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $cell $orient child 0 0 parent [u $x] [u $y]
    identify $inst
}
proc port_label {name layer x1 y1 x2 y2 idx} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
    port make $idx
}

drc off
units internal
snap internal
cellname create quad
load quad
box values 0 0 0 0

# ---- the kit's generated devices ----
set FW [expr {double($W_SW) / $NF_SW}]
set UNF [expr {$NF_SW / 2}]
set ucell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w $FW l $L_SW nf $UNF guard 0 topc 1 botc 1 full_metal 1]
set dcell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w $FW l $L_SW nf $NF_DUMMY guard 0 topc 1 botc 1 full_metal 1]
set rcell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 \
    w $RLO_W l $RLO_L guard 1 full_metal 1]

# half sizes of a group and a dummy, from their bounding boxes (cells are centred on their origin)
proc half_size {cell} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent 0 0
    set bb [box values]
    delete
    return [list [expr {([lindex $bb 2] - [lindex $bb 0]) / 400.0}] \
                 [expr {([lindex $bb 3] - [lindex $bb 1]) / 400.0}]]
}
lassign [half_size $ucell] HW HH
lassign [half_size $dcell] DHW DHH
lassign [half_size $rcell] RHW RHH
# contact stripes: first at 0.145 um inside the diffusion edge, NF + 1 of them
set SPITCH [expr {(2.0 * $HW - 0.29) / $UNF}]
# gate contact pads (metal1) lie between HH - 0.28 and HH - 0.05 at both ends
set STRAP_LO [expr {$HH - 0.28}]
set STRAP_HI [expr {$HH - 0.05}]
# side bar outside the outer stripe (stripes are 0.23 wide)
set BAR_IN  [expr {$HW + 0.16}]
set BAR_OUT [expr {$HW + 0.39}]
set PITCH [expr {2.0 * $HW + 0.36 + $GAP_UNIT}]
set PITCH [expr {round($PITCH * 100.0) / 100.0}]

# ---- rows: centres, group order, nets ----
# row centre: inner strap's lower edge (y = row - STRAP_HI) sits M1_GAP above the upper bus
set Y1 [expr {round(($BUS_Y + $BUS_W/2.0 + $M1_GAP + $STRAP_HI) * 100.0) / 100.0}]
set Y2 [expr {-$Y1}]
# device: {gate source drain}
array set DEV {M3 {lop dp ifp} M4 {lon dp ifn} M5 {lop dn ifn} M6 {lon dn ifp}}
set ROW1 {M6 M5 M4 M3}
set ROW2 {M3 M4 M5 M6}
# metal2 tracks over each row (row centre + offset); top row from the top: ifp ifn, then dp/dn on
# the row's inner edge; the bottom row the same turned by 180 degrees
set TP [expr {($FW - 0.2) / 4.0}]
set TW [expr {$TP - 0.4}]
set T_IFP [expr {$FW / 2.0 - 0.1 - $TW / 2.0}]
set T_IFN [expr {$T_IFP - $TP}]
set T_DD  [expr {-$FW / 2.0 + 0.1 + $DPDN_W / 2.0}]
array set TRK1 [list ifp $T_IFP ifn $T_IFN dp $T_DD dn $T_DD]
array set TRK2 [list ifp [expr {-$T_IFP}] ifn [expr {-$T_IFN}] dp [expr {-$T_DD}] dn [expr {-$T_DD}]]
set VIA1_H [expr {min(0.6, $TW - 0.2)}]
set VIA1_HD [expr {min(0.6, $DPDN_W - 0.2)}]

set NCOL [llength $ROW1]
# column centres, symmetric about x = 0
for {set c 0} {$c < $NCOL} {incr c} {
    set XC($c) [expr {($c - ($NCOL - 1) / 2.0) * $PITCH}]
}

# draw one finger group: instance, gate straps and side bar, source/drain vias to the row's tracks,
# and the gate stub to its bus. side = -1: side bar on the left (left half), +1: on the right (flipped)
proc draw_group {name inst x y side row} {
    global ucell HW HH UNF SPITCH STRAP_LO STRAP_HI BAR_IN BAR_OUT DEV TRK1 TRK2 VIA1_H VIA1_HD BUS_Y BUS_W
    if {$side < 0} { place $ucell $inst $x $y 0 } else { place $ucell $inst $x $y h }
    lassign $DEV($name) g s d
    # straps along both ends (metal1 over the alternating gate pads) and the side bar
    set xb [expr {$x + $side * $BAR_OUT}]
    set xf [expr {$x - $side * ($HW - 0.05)}]
    rect metal1 $xb [expr {$y + $STRAP_LO}] $xf [expr {$y + $STRAP_HI}]
    rect metal1 $xb [expr {$y - $STRAP_LO}] $xf [expr {$y - $STRAP_HI}]
    rect metal1 $xb [expr {$y - $STRAP_HI}] [expr {$x + $side * $BAR_IN}] [expr {$y + $STRAP_HI}]
    # sources on even stripes, drains on odd stripes
    for {set k 0} {$k <= $UNF} {incr k} {
        set xs [expr {$x - $HW + 0.145 + $k * $SPITCH}]
        set net [expr {($k % 2) == 0 ? $s : $d}]
        if {$row == 1} { set ty [expr {$y + $TRK1($net)}] } else { set ty [expr {$y + $TRK2($net)}] }
        set vh [expr {$net eq "dp" || $net eq "dn" ? $VIA1_HD : $VIA1_H}]
        cut via1 $xs $ty 0.26 $vh
        rect metal1 [expr {$xs - 0.13}] [expr {$ty - $vh/2.0 - 0.06}] \
                    [expr {$xs + 0.13}] [expr {$ty + $vh/2.0 + 0.06}]
    }
    # gate stub from the inner strap to the bus: lop bus at +BUS_Y, lon bus at -BUS_Y;
    # top-row stubs at x - HW/2 (left half), bottom-row stubs at x + HW/2 (mirrored on the right)
    set by [expr {$g eq "lop" ? $BUS_Y : -$BUS_Y}]
    set sx [expr {$x + ($row == 1 ? 1 : -1) * $side * $HW / 2.0}]
    if {$row == 1} {
        set y0 [expr {$y - $STRAP_LO}]
        set y1 [expr {$by - $BUS_W / 2.0}]
    } else {
        set y0 [expr {$y + $STRAP_LO}]
        set y1 [expr {$by + $BUS_W / 2.0}]
    }
    rect metal1 [expr {$sx - 0.15}] $y0 [expr {$sx + 0.15}] $y1
    cut via1 $sx $by 0.26 0.26
}

for {set c 0} {$c < $NCOL} {incr c} {
    set side [expr {$XC($c) < 0 ? -1 : 1}]
    draw_group [lindex $ROW1 $c] g1_$c $XC($c) $Y1 $side 1
    draw_group [lindex $ROW2 $c] g2_$c $XC($c) $Y2 $side 2
}

# ---- row-end dummies: every terminal on one metal1 plate, tied to the ring ----
set XD [expr {$XC([expr {$NCOL - 1}]) + $HW + 0.39 + $M1_GAP + $DHW}]
set XD [expr {round($XD * 100.0) / 100.0}]
# ring: contact centre lines 0.6 um outside the dummies and 0.55 um outside the outer straps
set XR [expr {$XD + $DHW + 0.6}]
set YR [expr {$Y1 + $STRAP_HI + 0.55}]
foreach {sx} {-1 1} {
    foreach {yy r} [list $Y1 a $Y2 b] {
        place $dcell dum_${r}_[expr {$sx < 0 ? "l" : "r"}] [expr {$sx * $XD}] $yy
        rect metal1 [expr {$sx * ($XD - $DHW)}] [expr {$yy - $DHH + 0.05}] \
                    [expr {$sx * $XR}] [expr {$yy + $DHH - 0.05}]
    }
}

# ---- p-tap guard ring (vss), drawn by the kit's guard-ring routine ----
box values 0 0 0 0
set gpar [dict merge $sky130::ruleset [dict create plus_diff_type psd plus_contact_type psc \
    sub_type psub full_metal 1 viagb 0 viagt 0 viagl 100 viagr 100 \
    rlcov 100 tbcov 100 grc 1 glc 1 gtc 1 gbc 1]]
sky130::guard_ring [expr {2.0 * $XR}] [expr {2.0 * $YR}] $gpar

# ---- IF tracks (metal2, whole rows) and their metal3 trunks at both row ends ----
# each side, from the ring outwards: ifn ifp (the two sides alike: ifp and ifn are not exchanged
# by the mirror)
set TRUNKS {ifn ifp}
set XT0 [expr {$XR + 0.9}]
set XTOUT [expr {$XT0 + ([llength $TRUNKS] - 1) * $TRUNK_P + $TRUNK_W / 2.0 + 0.1}]
set YT [expr {$YR + 0.7}]
foreach net {ifp ifn} {
    foreach {yy arr} [list $Y1 TRK1 $Y2 TRK2] {
        set ty [expr {$yy + [set ${arr}($net)]}]
        rect metal2 [expr {-$XTOUT}] [expr {$ty - $TW/2.0}] $XTOUT [expr {$ty + $TW/2.0}]
    }
}
for {set i 0} {$i < [llength $TRUNKS]} {incr i} {
    set xt [expr {$XT0 + $i * $TRUNK_P}]
    set net [lindex $TRUNKS $i]
    foreach sx {-1 1} {
        set x [expr {$sx * $xt}]
        rect metal3 [expr {$x - $TRUNK_W/2.0}] [expr {-$YT}] [expr {$x + $TRUNK_W/2.0}] $YT
        foreach {yy arr} [list $Y1 TRK1 $Y2 TRK2] {
            cut via2 $x [expr {$yy + [set ${arr}($net)]}] [expr {$TRUNK_W - 0.1}] [expr {$TW - 0.2}]
        }
    }
}

# ---- dp and dn: half-row tracks (metal2), the risers between the rows and down to the ports ----
# half-row track ends: the outer source stripe of a row's end group, and of its inner group
set XE_OUT [expr {$XC(0) - $HW + 0.145 - 0.25}]
set XE_IN  [expr {$XC([expr {$NCOL / 2 - 1}]) + $HW - 0.145 + 0.25}]
set Y1S [expr {$Y1 + $T_DD}]
set Y2S [expr {$Y2 - $T_DD}]
foreach {yy net_l net_r} [list $Y1S dn dp $Y2S dp dn] {
    rect metal2 $XE_OUT [expr {$yy - $DPDN_W/2.0}] $XE_IN [expr {$yy + $DPDN_W/2.0}]
    rect metal2 [expr {-$XE_IN}] [expr {$yy - $DPDN_W/2.0}] [expr {-$XE_OUT}] [expr {$yy + $DPDN_W/2.0}]
}
# a row junction: NCUT2 via2 (and via3) cuts in a line along the track, under a pad of metal3
# (and metal4) as long as the cuts need
set JL [expr {0.2 * $NCUT2 + 0.2 * ($NCUT2 - 1) + 0.16}]
proc junction {x y {up 0}} {
    global JL DPDN_W
    rect metal3 [expr {$x - $JL/2.0 - 0.07}] [expr {$y - $DPDN_W/2.0}] [expr {$x + $JL/2.0 + 0.07}] [expr {$y + $DPDN_W/2.0}]
    cut via2 $x $y $JL 0.28
    if {$up} {
        rect metal4 [expr {$x - $JL/2.0 - 0.07}] [expr {$y - $DPDN_W/2.0}] [expr {$x + $JL/2.0 + 0.07}] [expr {$y + $DPDN_W/2.0}]
        cut via3 $x $y $JL 0.32
    }
}
set XD $X_DPDN
set YBOT [expr {-$RHH}]
# dp (metal3): port at (-XD, YBOT) up to its bottom-row track at (-XD, Y2S), on up to a jog at
# +YJ, across to +XD and up to its top-row track at (+XD, Y1S)
set YJ [expr {$CROSS_W / 2.0}]
rect metal3 [expr {-$XD - $RISE_W/2.0}] $YBOT [expr {-$XD + $RISE_W/2.0}] $Y2S
rect metal3 [expr {-$XD - $CROSS_W/2.0}] $Y2S [expr {-$XD + $CROSS_W/2.0}] [expr {$YJ + $CROSS_W/2.0}]
rect metal3 [expr {-$XD - $CROSS_W/2.0}] [expr {$YJ - $CROSS_W/2.0}] [expr {$XD + $CROSS_W/2.0}] [expr {$YJ + $CROSS_W/2.0}]
rect metal3 [expr {$XD - $CROSS_W/2.0}] [expr {$YJ - $CROSS_W/2.0}] [expr {$XD + $CROSS_W/2.0}] $Y1S
junction [expr {-$XD}] $Y2S
junction $XD $Y1S
# dn: port at (+XD, YBOT) up to its bottom-row track at (+XD, Y2S) on metal3; from there on metal4
# up to a jog at -YJ, across to -XD and up to its top-row track at (-XD, Y1S)
rect metal3 [expr {$XD - $RISE_W/2.0}] $YBOT [expr {$XD + $RISE_W/2.0}] $Y2S
rect metal4 [expr {$XD - $CROSS_W/2.0}] $Y2S [expr {$XD + $CROSS_W/2.0}] [expr {-$YJ + $CROSS_W/2.0}]
rect metal4 [expr {-$XD - $CROSS_W/2.0}] [expr {-$YJ - $CROSS_W/2.0}] [expr {$XD + $CROSS_W/2.0}] [expr {-$YJ + $CROSS_W/2.0}]
rect metal4 [expr {-$XD - $CROSS_W/2.0}] [expr {-$YJ - $CROSS_W/2.0}] [expr {-$XD + $CROSS_W/2.0}] $Y1S
junction $XD $Y2S 1
junction [expr {-$XD}] $Y1S 1

# ---- gate buses (metal2), RLO1 and RLO2 ----
set XRISE [expr {$XTOUT + $M1_GAP + $BUS_W / 2.0}]
set XRES [expr {$XRISE + $BUS_W / 2.0 + $M1_GAP + $RHW}]
set XRES [expr {round($XRES * 100.0) / 100.0}]
set YPAD [expr {$RLO_L / 2.0 + 1.0}]
place $rcell rlo1 [expr {-$XRES}] 0
place $rcell rlo2 $XRES 0
# lop: bus from the right ring side to the left riser, riser up to RLO1's upper terminal;
# lon: its mirror image (bus from the left ring side to the right riser, up to RLO2)
rect metal2 [expr {-$XRISE - $BUS_W/2.0}] [expr {$BUS_Y - $BUS_W/2.0}] $XR [expr {$BUS_Y + $BUS_W/2.0}]
rect metal2 [expr {$XRISE + $BUS_W/2.0}] [expr {-$BUS_Y - $BUS_W/2.0}] [expr {-$XR}] [expr {-$BUS_Y + $BUS_W/2.0}]
foreach {sx by} [list -1 $BUS_Y 1 [expr {-$BUS_Y}]] {
    set xr [expr {$sx * $XRISE}]
    rect metal2 [expr {$xr - $BUS_W/2.0}] [expr {$by - $BUS_W/2.0}] [expr {$xr + $BUS_W/2.0}] [expr {$YPAD + 0.3}]
    rect metal2 $xr [expr {$YPAD - 0.4}] [expr {$sx * ($XRES + 0.45)}] [expr {$YPAD + 0.4}]
    cut via1 [expr {$sx * $XRES}] $YPAD 0.5 0.5
    # lower terminal: vb_lo
    cut via1 [expr {$sx * $XRES}] [expr {-$YPAD}] 0.5 0.5
}
rect metal2 [expr {-$XRES - 0.45}] [expr {-$YPAD - 0.4}] [expr {$XRES + 0.45}] [expr {-$YPAD + 0.4}]
# resistor guard rings (locali) tied to the array's ring
foreach sx {-1 1} {
    rect locali [expr {$sx * ($XRES - $RHW + 0.27)}] -2.15 [expr {$sx * $XR}] -1.85
}

# ---- ports (labels on metal in the top cell, in the schematic's order) ----
set xl [expr {-$XRISE}]
port_label lop   metal2 [expr {$xl - 0.2}] [expr {$BUS_Y - 0.2}] [expr {$xl + 0.2}] [expr {$BUS_Y + 0.2}] 1
port_label lon   metal2 [expr {-$xl - 0.2}] [expr {-$BUS_Y - 0.2}] [expr {-$xl + 0.2}] [expr {-$BUS_Y + 0.2}] 2
port_label dp    metal3 [expr {-$XD - 0.2}] $YBOT [expr {-$XD + 0.2}] [expr {$YBOT + 0.4}] 3
port_label dn    metal3 [expr {$XD - 0.2}] $YBOT [expr {$XD + 0.2}] [expr {$YBOT + 0.4}] 4
set x4 [expr {$XT0 + ([llength $TRUNKS] - 1) * $TRUNK_P}]
port_label ifp   metal3 [expr {-$x4 - 0.2}] [expr {$YT - 0.4}] [expr {-$x4 + 0.2}] $YT 5
port_label ifn   metal3 [expr {$XT0 - 0.2}] [expr {$YT - 0.4}] [expr {$XT0 + 0.2}] $YT 6
port_label vb_lo metal2 -0.2 [expr {-$YPAD - 0.2}] 0.2 [expr {-$YPAD + 0.2}] 7
port_label vss   metal1 [expr {-$XR - 0.1}] -0.1 [expr {-$XR + 0.1}] 0.1 8

# ---- write ----
select top cell
lassign [box values] bx1 by1 bx2 by2
puts "quad: [expr {($bx2 - $bx1) / 200.0}] x [expr {($by2 - $by1) / 200.0}] um; group pitch $PITCH um, rows at +-$Y1 um"
puts "quad: dp/dn track $DPDN_W um, risers $RISE_W / $CROSS_W um, $NCUT2 via2 cuts a row, for $I_SIDE mA a side; ports at x = -+$XD, y = $YBOT"
drc on
drc check
drc catchup
set nerr [drc listall count total]
puts "quad: magic drc count: $nerr"
foreach {why boxes} [drc listall why] {
    foreach b $boxes { puts "quad: drc: $why at [lmap v $b {expr {$v / 200.0}}] um" }
}
gds write $out_dir/quad.gds
quit -noprompt
