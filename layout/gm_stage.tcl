# gm_stage layout: the source-degenerated differential transconductor of pec-im2-mixer, drawn with the
# kit's device generators (sky130A.tcl) and straight hand-placed metal.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gm_stage.tcl
# run from the project's root; writes build/layout/gm_stage.gds.
#
# Floorplan (x = 0 is the pair's axis):
#   top edge:  rfp  dp | dn  rfn                      (RF ports, metal3)
#   M1/M2 row: one row of 2-finger units with a dummy unit (every terminal on vss) at each end, in a
#              common-centroid order: ABBA ABBA .. | .. BAAB BAAB when each device has a multiple of
#              4 units (each half common-centroid; the right half is the mirror image of the left with
#              M1 (A) and M2 (B) swapped, and a B unit is drawn as a mirrored A unit), else ABBA ABBA ..
#              Straps (metal2) across the row, top to bottom: s1, dp, dn, s2 (s1 and s2 on the
#              finger's edges; dp and dn narrow, placed so that the gap between them is twice
#              each one's gap to s1 or s2: dp-dn coupling loads the pair twice); gate rails (metal2)
#              above and below: rfp inner / rfn outer on top, rfn inner / rfp outer below (each gate
#              net has one inner and one outer rail).
#   Mdeg row:  one diffusion, gate vdeg on every finger, sources on vss, drains (each shared by two
#              fingers) on s1 and s2 in the order ABBA ABBA ..; a dummy finger on vss at each end.
#   RG1, RG2:  below the Mdeg row, under the rfp and rfn risers.
#   Cdeg1, Cdeg2: arrays of separate cap_mim_m3_1 units left and right of the rows; top plates
#              (metal4) joined by bars in the gaps between unit rows and by a collector along the
#              inner edge, where s1 (s2) arrives on metal2 from both rows; bottom plates (metal3, vss)
#              joined into one plate and taken down to the vss bus.
#   bottom edge: vb_rf (metal2), vdeg (metal3), vss (metal1 bus along the whole block).
#   The dp/dn and rfp/rfn risers, the s1/s2 routes to the arrays, RG1/RG2 and the arrays are mirror
#   images about the axis; the straps and rails that cross a row lie at different heights, with equal
#   lengths.
# Sizes are the variables below; placement follows from the generated devices' geometry.

# ---------------------------------------------------------------- sizes (the schematic's)
set m1_w      200     ;# M1, M2 total width (um)
set m1_nf     40      ;# fingers of each (finger width m1_w/m1_nf), a multiple of 4: nf/2 units of 2 fingers
set m1_l      0.15
set deg_w     96      ;# Mdeg1, Mdeg2 total width
set deg_nf    24      ;# fingers of each, a multiple of 4 (two fingers share each drain)
set deg_l     0.15
set cdeg_w    30      ;# one Cdeg unit (cap_mim_m3_1, at most 30 x 30 um)
set cdeg_l    30
set cdeg_nx   3       ;# units across, per side
set cdeg_ny   3       ;# units down, per side
set rg_w      1.41    ;# RG1, RG2 (res_high_po: one of the kit's widths 0.35 0.69 1.41 2.85 5.73)
set rg_l      12.5

# ---------------------------------------------------------------- wiring choices
set strap_w   0.8     ;# metal2 straps over the rows (at most; narrower fingers get narrower straps)
set strap_p   1.1     ;# their pitch (at most)
set rail_w    0.5     ;# gate rails (metal2)
set riser_w   0.8     ;# metal3 risers (ports)
# dp / dn metal from the kit's electromigration limits (its technology LEF, Iavg at 90 C: metal2
# 2.8 mA/um, metal3 6.8 mA/um, 0.48 mA a via2 cut) for i_side a side: a drain strap carries at most
# the half row's current beyond the riser (0.53 of the side's, the riser being 1.53 um off the
# axis), a riser and its via2 the whole side's.
set i_side    3.4     ;# mA, worst DC current a side (M1: 2.25 at tt)
set dd_w  [expr {ceil(100.0 * max(0.4, 0.53 * $i_side / 2.8)) / 100.0}]   ;# dp / dn straps
set dd_rw [expr {ceil(100.0 * max(0.4, $i_side / 6.8)) / 100.0}]          ;# dp / dn risers
set dd_nc [expr {int(ceil($i_side / 0.48))}]                              ;# via2 cuts a riser
set dd_jl [expr {0.4 * $dd_nc - 0.04}]                                    ;# their row's length
# the DC path of each side (M1's sources, s1 / s2, the collector, Mdeg's drains, Mdeg's sources, the
# vss columns) by the same limits: each strap that carries a side's whole current at one end
# ss_w wide, each via stack between them 3 x 3 cuts (via2 and via3) or 3 x 12 (via1, 0.29 mA a cut)
set ss_w  [expr {ceil(100.0 * $i_side / 2.8) / 100.0}]
set vsscol_w  1.25    ;# metal1 vss columns beside the rows (each carries a side's current: 3.5 mA)
set bus_h     2.0     ;# metal1 vss bus along the bottom
set cap_gx    0.6     ;# gap between Cdeg unit columns
set cap_gy    2.0     ;# gap between Cdeg unit rows (room for the metal4 bars)
set unit_gap  0.28    ;# diffusion gap between M1/M2 units
set cap_in    2.0     ;# from the s1 (s2) via stack to the array's metal3 (MIM to other metal3: capm.11)

set out [file join [pwd] build layout]
file mkdir $out

# ---------------------------------------------------------------- helpers
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }     ;# 5 nm grid
proc rect {layer x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}
proc cbox {xc yc w h} {
    box values [g [expr {$xc - $w/2.0}]]um [g [expr {$yc - $h/2.0}]]um \
               [g [expr {$xc + $w/2.0}]]um [g [expr {$yc + $h/2.0}]]um
}
proc v1 {xc yc {w 0.26} {h 0.26}} { cbox $xc $yc $w $h; sky130::via1_draw }
proc v2 {xc yc {w 0.28} {h 0.28}} { cbox $xc $yc $w $h; sky130::via2_draw }
proc v3 {xc yc {w 0.32} {h 0.32}} { cbox $xc $yc $w $h; sky130::via3_draw }
proc mc {xc yc w h} { cbox $xc $yc $w $h; sky130::mcon_draw }
# a cell definition from the kit's generator (one instance made, then removed; getcell places copies)
proc gendef {dev args} {
    box values 0 0 0 0
    magic::gencell sky130::$dev gen_tmp {*}$args
    set def [instance list celldef gen_tmp]
    select cell gen_tmp
    delete
    return $def
}
# place a copy of def with its own origin at (x, y); orient "" or "h" (mirrored left-right)
proc place {def name x y {orient ""}} {
    box values 0 0 0 0
    if {$orient eq ""} {
        getcell $def child 0 0 parent [g $x]um [g $y]um
    } else {
        getcell $def $orient child 0 0 parent [g $x]um [g $y]um
    }
    identify $name
}
proc port_label {name layer x1 y1 x2 y2 idx} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    label $name c $layer
    port make $idx
}

# unit order of a common-centroid pair of n units each (n even): returns a list of A/B of length 2n
proc cc_order {n} {
    if {$n % 2 != 0} { error "gm_stage: a common-centroid row needs an even number of units per device (got $n)" }
    if {$n % 4 == 0} {
        set left {}
        for {set i 0} {$i < $n / 4} {incr i} { lappend left A B B A }
        set right {}
        foreach u [lreverse $left] { lappend right [expr {$u eq "A" ? "B" : "A"}] }
        return [concat $left $right]
    }
    set row {}
    for {set i 0} {$i < $n / 2} {incr i} { lappend row A B B A }
    return $row
}

# ---------------------------------------------------------------- start
crashbackups stop
drc off
snap internal
cellname create gm_stage
load gm_stage
select top cell

# kit rule values used to find the generated shapes
set dsur      0.145   ;# diffusion beyond the outer contact centre (diff_surround + contact/2)
set pad_lo    0.16    ;# gate pad metal1 from the diffusion edge: lower edge ...
set pad_hi    0.39    ;# ... and upper edge (gate_to_polycont 0.275 +- 0.115)
set pad_hx    0.145   ;# half width of a gate pad's metal1
set strip_hx  0.115   ;# half width of a source/drain strip's metal1

# ---------------------------------------------------------------- devices
set fw1 [expr {double($m1_w) / $m1_nf}]
set fw2 [expr {double($deg_w) / $deg_nf}]
set hw1 [expr {$fw1 / 2.0}]
set hw2 [expr {$fw2 / 2.0}]
set nu  [expr {$m1_nf / 2}]                  ;# 2-finger units per device
set ndf [expr {2 * $deg_nf + 2}]             ;# Mdeg fingers, with the two end dummies

set unit_def [gendef sky130_fd_pr__nfet_01v8 w $fw1 l $m1_l nf 2 guard 0]
set deg_def  [gendef sky130_fd_pr__nfet_01v8 w $fw2 l $deg_l nf $ndf guard 0]
set cap_def  [gendef sky130_fd_pr__cap_mim_m3_1 w $cdeg_w l $cdeg_l]
set rg_def   [gendef sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $rg_w]] w $rg_w l $rg_l]

# generated sizes (each cell is drawn about its own origin)
proc defbox {def} {
    box values 0 0 0 0
    getcell $def child 0 0 parent 0 0
    set b {}
    foreach v [box values] { lappend b [magic::i2u $v] }
    delete
    return $b
}
set ub   [defbox $unit_def]
set uw   [expr {[lindex $ub 2] - [lindex $ub 0]}]          ;# unit diffusion width
set fp   [expr {($uw - 2*$dsur) / 2.0}]                    ;# finger pitch
set db   [defbox $deg_def]
set fp2  [expr {([lindex $db 2] - [lindex $db 0] - 2*$dsur) / $ndf}]
set rb   [defbox $rg_def]
set rg_hx [expr {([lindex $rb 2] - [lindex $rb 0]) / 2.0}]
set rg_hy [expr {([lindex $rb 3] - [lindex $rb 1]) / 2.0}]
set rg_pad [expr {$rg_l / 2.0 + 1.0}]                      ;# terminal pad centre from the resistor's centre
puts "gm_stage: unit width $uw, finger pitch $fp / $fp2, RG cell half size $rg_hx x $rg_hy"

# ---------------------------------------------------------------- M1/M2 row (centre y = 0)
set order [cc_order $nu]
set nt    [expr {2 * $nu + 2}]
set up    [expr {$uw + $unit_gap}]
set y1    0.0
proc ux {i} { global nt up; return [expr {($i - ($nt - 1) / 2.0) * $up}] }

# strap and rail heights
# four straps within the finger: s1 and s2 on its edges, dp and dn halfway between the axis and
# s1's (s2's) inner edge, so that the dp-dn gap is twice the dp-s1 gap
set sw1 $strap_w
set y_s1 [expr {$y1 + $hw1 - 0.1 - $sw1 / 2.0}]
set y_s2 [expr {$y1 - $hw1 + 0.1 + $sw1 / 2.0}]
set y_dp [expr {$y1 + ($hw1 - 0.1 - $sw1) / 2.0}]
set y_dn [expr {$y1 - ($hw1 - 0.1 - $sw1) / 2.0}]
if {$y_dp - $dd_w / 2.0 < $y1 + 0.15} { error "gm_stage: M1 finger too narrow for four straps" }
set ring1 [expr {$hw1 + 0.68}]                       ;# tap ring centre line, above and below
set rail_in  [expr {$hw1 + 1.35}]
set rail_out [expr {$hw1 + 2.15}]
set top1 [expr {$y1 + $rail_out + $rail_w / 2.0}]
set bot1 [expr {$y1 - $rail_out - $rail_w / 2.0}]

set xd [expr {$up}]              ;# dp / dn risers (mirror images), in the gaps between units
set xr [expr {7 * $up}]          ;# rfp / rfn risers

set xa_min 1e9; set xa_max -1e9
for {set i 0} {$i < $nt} {incr i} {
    set x [ux $i]
    if {$i == 0 || $i == $nt - 1} {
        # dummy unit: every terminal on vss (one metal1 block over strips and gate pads)
        place $unit_def dum1_$i $x $y1 [expr {$i == 0 ? "" : "h"}]
        rect m1 [expr {$x - $fp - $strip_hx}] [expr {$y1 - $hw1 - $pad_hi}] [expr {$x + $fp + $strip_hx}] [expr {$y1 + $hw1 + $pad_hi}]
        continue
    }
    set dev [lindex $order [expr {$i - 1}]]
    set orient [expr {$dev eq "A" ? "" : "h"}]
    place $unit_def u[expr {$i - 1}]_$dev $x $y1 $orient
    # drain strip in the middle, sources at both ends
    set yd [expr {$dev eq "A" ? $y_dp : $y_dn}]
    set ys [expr {$dev eq "A" ? $y_s1 : $y_s2}]
    v1 $x $yd
    v1 [expr {$x - $fp}] $ys
    v1 [expr {$x + $fp}] $ys
    # gate pads: unmirrored unit: left finger's pad below, right finger's above; mirrored: the reverse
    set sgn [expr {$dev eq "A" ? 1 : -1}]
    set xtop [expr {$x + $sgn * $fp / 2.0}]
    set xbot [expr {$x - $sgn * $fp / 2.0}]
    # A: top pad to the inner top rail (rfp), bottom pad to the outer bottom rail (rfp)
    # B: top pad to the outer top rail (rfn), bottom pad to the inner bottom rail (rfn)
    set rt [expr {$dev eq "A" ? $rail_in : $rail_out}]
    set rbot [expr {$dev eq "A" ? $rail_out : $rail_in}]
    rect m1 [expr {$xtop - 0.18}] [expr {$y1 + $hw1 + $pad_lo}] [expr {$xtop + 0.18}] [expr {$y1 + $rt + 0.18}]
    v1 $xtop [expr {$y1 + $rt}]
    rect m1 [expr {$xbot - 0.18}] [expr {$y1 - $rbot - 0.18}] [expr {$xbot + 0.18}] [expr {$y1 - $hw1 - $pad_lo}]
    v1 $xbot [expr {$y1 - $rbot}]
    if {$xtop < $xa_min} { set xa_min $xtop }; if {$xtop > $xa_max} { set xa_max $xtop }
    if {$xbot < $xa_min} { set xa_min $xbot }; if {$xbot > $xa_max} { set xa_max $xbot }
}
set row1_hx [expr {[ux [expr {$nt - 1}]] + $uw / 2.0}]      ;# half width of the row's diffusion
# gate rails (metal2)
foreach r [list $rail_in $rail_out] {
    rect m2 [expr {$xa_min - 0.2}] [expr {$y1 + $r - $rail_w/2}] [expr {$xa_max + 0.2}] [expr {$y1 + $r + $rail_w/2}]
    rect m2 [expr {$xa_min - 0.2}] [expr {$y1 - $r - $rail_w/2}] [expr {$xa_max + 0.2}] [expr {$y1 - $r + $rail_w/2}]
}
# drain straps span the drains; source straps run on to the arrays' collectors (set below)
set xdr [expr {[ux [expr {$nt - 2}]] + 0.3}]
rect m2 [expr {-$xdr}] [expr {$y_dp - $dd_w/2}] $xdr [expr {$y_dp + $dd_w/2}]
rect m2 [expr {-$xdr}] [expr {$y_dn - $dd_w/2}] $xdr [expr {$y_dn + $dd_w/2}]

# tap ring around the row, metal1 on its left and right sides, tied to the dummies
set r1x [expr {$row1_hx + 0.6 + 0.085}]
box values [g [expr {-$r1x}]]um [g [expr {$y1 - $ring1}]]um [g $r1x]um [g [expr {$y1 + $ring1}]]um
sky130::subconn_guard_draw
foreach s {-1 1} {
    mc [expr {$s * $r1x}] $y1 0.17 [expr {2 * $ring1 - 0.6}]
    rect m1 [expr {$s > 0 ? [ux [expr {$nt - 1}]] : -$r1x}] [expr {$y1 - 1.0}] [expr {$s > 0 ? $r1x : [ux 0]}] [expr {$y1 + 1.0}]
}

# ---------------------------------------------------------------- Mdeg row
set ring2 [expr {$hw2 + 1.0}]
set y2 [expr {$bot1 - 0.5 - $ring2 - 0.085}]
place $deg_def mdeg 0 $y2
set x0 [expr {-$ndf * $fp2 / 2.0}]
proc sx {k} { global x0 fp2; return [expr {$x0 + $k * $fp2}] }
proc fx {f} { global x0 fp2; return [expr {$x0 + ($f + 0.5) * $fp2}] }
# drains: strips 2, 4, .., 2*deg_nf; sources: odd strips; strips 0 and ndf: dummies' outer sides
set sp2 [expr {min($strap_p, ($hw2 + 0.25) / 2.0)}]
set sw2 [expr {min($strap_w, $sp2 - 0.3)}]
if {$sw2 < 0.4} { error "gm_stage: Mdeg finger too narrow for three straps" }
set y_d1 [expr {$y2 + 1.5 * $sp2}]
set y_d2 [expr {$y2 - 1.5 * $sp2}]
for {set j 0} {$j < $deg_nf} {incr j} {
    set k [expr {2 * $j + 2}]
    set dev [lindex [cc_order [expr {$deg_nf / 2}]] $j]
    v1 [sx $k] [expr {$dev eq "A" ? $y_d1 : $y_d2}]
}
for {set k 1} {$k < $ndf} {incr k 2} { v1 [sx $k] $y2 }
# gate rails (metal1): real fingers 1 .. ndf-2; odd fingers have their pad on top, even below
rect m1 [expr {[fx 1] - $pad_hx}] [expr {$y2 + $hw2 + $pad_lo}] [expr {[fx [expr {$ndf - 3}]] + $pad_hx}] [expr {$y2 + $hw2 + $pad_hi + 0.3}]
rect m1 [expr {[fx 2] - $pad_hx}] [expr {$y2 - $hw2 - $pad_hi - 0.3}] [expr {[fx [expr {$ndf - 2}]] + $pad_hx}] [expr {$y2 - $hw2 - $pad_lo}]
set yvt [expr {$y2 + $hw2 + ($pad_lo + $pad_hi + 0.3) / 2.0}]
set yvb [expr {$y2 - $hw2 - ($pad_lo + $pad_hi + 0.3) / 2.0}]
v1 0 $yvt; v2 0 $yvt
v1 0 $yvb; v2 0 $yvb
# dummies: strips 0,1 and ndf-1,ndf with the dummy fingers' pads (below at the left, above at the right)
rect m1 [expr {[sx 0] - $strip_hx}] [expr {$y2 - $hw2 - $pad_hi}] [expr {[sx 1] + $strip_hx}] [expr {$y2 + $hw2}]
rect m1 [expr {[sx [expr {$ndf - 1}]] - $strip_hx}] [expr {$y2 - $hw2}] [expr {[sx $ndf] + $strip_hx}] [expr {$y2 + $hw2 + $pad_hi}]
# straps: s1, vss, s2
set row2_hx [expr {-$x0 + $dsur}]
set r2x [expr {$row2_hx + 0.6 + 0.085}]
rect m2 [expr {-$r2x - 0.3}] [expr {$y2 - $ss_w/2}] [expr {$r2x + 0.3}] [expr {$y2 + $ss_w/2}]
box values [g [expr {-$r2x}]]um [g [expr {$y2 - $ring2}]]um [g $r2x]um [g [expr {$y2 + $ring2}]]um
sky130::subconn_guard_draw
foreach s {-1 1} {
    mc [expr {$s * $r2x}] $y2 0.17 [expr {2 * $ring2 - 0.6}]
    v1 [expr {$s * $r2x}] $y2
}
set bot2 [expr {$y2 - $ring2 - 0.085}]

# ---------------------------------------------------------------- RG1, RG2 under the rf risers
set yr [expr {$bot2 - 0.8 - $rg_hy}]
place $rg_def rg1 [expr {-$xr}] $yr
place $rg_def rg2 $xr $yr "h"
set yrt [expr {$yr + $rg_pad}]
set yrb [expr {$yr - $rg_pad}]
# ring metal on the outer side of each, tied to the vss column
foreach s {-1 1} {
    mc [expr {$s * ($xr + $rg_hx - 0.18 - 0.085)}] $yr 0.17 [expr {2 * $rg_hy - 1.5}]
}
# vb_rf: metal1 bar between the bottom terminals, leaving each ring on its inner side
rect m1 [expr {-$xr}] [expr {$yrb - 0.4}] $xr [expr {$yrb + 0.4}]

# ---------------------------------------------------------------- Cdeg arrays
set cb [defbox $cap_def]
set cw [expr {[lindex $cb 2] - [lindex $cb 0]}]
set ch [expr {[lindex $cb 3] - [lindex $cb 1]}]
set chx [expr {$cw / 2.0}]
set chy [expr {$ch / 2.0}]
set top_y [expr {$top1 + 1.0}]
set xv [expr {$r1x + 0.3 + $vsscol_w / 2.0}]        ;# vss columns
set xs [expr {$xv + $vsscol_w / 2.0 + 1.0}]         ;# s1 / s2 via stacks on the collectors
set cpx [expr {$cw + $cap_gx}]
set cpy [expr {$ch + $cap_gy}]
set arr_h [expr {$cdeg_ny * $ch + ($cdeg_ny - 1) * $cap_gy}]
set arr_bot [expr {$top_y - $arr_h}]
# top-plate metal4 of an unmirrored unit in its own coordinates (the generator's: the bottom plate
# surrounds the MIM by 0.2, the top metal lies 0.195 inside it; the bottom-plate contact is at the right)
set tp_lo [expr {-$chx + 0.395}]
set tp_hi [expr {$tp_lo + $cdeg_w - 0.39}]
foreach s {-1 1} {
    # s = -1: Cdeg1 (s1) at the left, units mirrored so that their bottom-plate contact faces out
    set edge [expr {$s * ($xs + $cap_in)}]                 ;# inner edge of the array's metal3
    for {set c 0} {$c < $cdeg_nx} {incr c} {
        set cx [expr {$edge + $s * ($chx + $c * $cpx)}]
        for {set r 0} {$r < $cdeg_ny} {incr r} {
            set cy [expr {$top_y - $chy - $r * $cpy}]
            set n [expr {$c * $cdeg_ny + $r + 1}]
            place $cap_def cdeg[expr {$s < 0 ? 1 : 2}]_$n $cx $cy [expr {$s < 0 ? "h" : ""}]
        }
        # top plates of a column joined across the row gaps (metal4)
        set tx1 [expr {$s < 0 ? $cx - $tp_hi : $cx + $tp_lo}]
        set tx2 [expr {$s < 0 ? $cx - $tp_lo : $cx + $tp_hi}]
        rect m4 $tx1 [expr {$arr_bot + 0.5}] $tx2 [expr {$top_y - 0.5}]
    }
    set far [expr {$edge + $s * ($cdeg_nx * $cw + ($cdeg_nx - 1) * $cap_gx)}]
    # one bottom plate (metal3) over the array, taken down to the vss bus
    set mx1 [expr {min($edge, $far)}]; set mx2 [expr {max($edge, $far)}]
    rect m3 $mx1 [expr {$arr_bot - 1.0 - $bus_h}] $mx2 $top_y
    # metal4 bars in the gaps between unit rows, out to the collector
    for {set r 1} {$r < $cdeg_ny} {incr r} {
        set gy [expr {$top_y - $r * $ch - ($r - 1) * $cap_gy}]
        rect m4 [expr {min($far, $s * $xs)}] [expr {$gy - $cap_gy + 0.4}] [expr {max($far, $s * $xs)}] [expr {$gy - 0.4}]
    }
    # collector (metal4) along the inner edge
    set k1 [expr {$edge + $s * 0.7}]
    set k2 [expr {$s * ($xs - 0.6)}]
    rect m4 [expr {min($k1, $k2)}] [expr {$arr_bot + 0.5}] [expr {max($k1, $k2)}] [expr {$top_y - 0.5}]
}

# ---------------------------------------------------------------- s1 / s2 to the collectors
foreach s {-1 1} ys [list $y_s1 $y_s2] yd [list $y_d1 $y_d2] {
    set xe [expr {$s * $xs}]
    # M1 row source strap and Mdeg row drain strap, each from the far end of its row to the collector
    # each strap is ss_w wide: the M1 row's from s1's (s2's) inner edge outwards over the finger's
    # edge, the Mdeg row's from its drain vias' outer edge inwards; the via stack (3 x 3 via2 and via3
    # cuts) sits on the collector at xs
    set xe2 [expr {$s * ($xs + 0.75)}]
    set bs [expr {$s * ($hw1 - 0.1 - $sw1)}]
    set bs [list [expr {$y1 + $bs}] [expr {$y1 + $bs + $s * $ss_w}]]
    set bd [expr {$s * (1.5 * $sp2 + $sw2 / 2.0)}]
    set bd [list [expr {$y2 + $bd}] [expr {$y2 + $bd - $s * $ss_w}]]
    foreach b [list $bs $bd] hx [list [expr {$row1_hx - 0.3}] [expr {$row2_hx - 0.3}]] {
        lassign $b ya yb
        rect m2 [expr {min($xe2, -$s * $hx)}] [expr {min($ya, $yb)}] [expr {max($xe2, -$s * $hx)}] [expr {max($ya, $yb)}]
        set yc [expr {($ya + $yb) / 2.0}]
        set xc [expr {$s * ($xs + 0.1)}]
        v2 $xc $yc 1.08 1.08
        v3 $xc $yc 1.3 1.3
    }
}

# ---------------------------------------------------------------- vss: columns, bus, ties
set ybus [expr {$arr_bot - 1.0 - $bus_h / 2.0}]
set left_x  [expr {-($xs + $cap_in + $cdeg_nx * $cw + ($cdeg_nx - 1) * $cap_gx)}]
rect m1 $left_x [expr {$ybus - $bus_h / 2.0}] [expr {-$left_x}] [expr {$ybus + $bus_h / 2.0}]
foreach s {-1 1} {
    set x [expr {$s * $xv}]
    rect m1 [expr {$x - $vsscol_w/2}] $ybus [expr {$x + $vsscol_w/2}] [expr {$y1 + $ring1}]
    # to the M1 ring side
    rect m1 [expr {min($x, $s * $r1x)}] [expr {$y1 - 1.0}] [expr {max($x, $s * $r1x)}] [expr {$y1 + 1.0}]
    # Mdeg vss strap to the column, over a metal1 band from the ring to the column that takes the
    # side's current through 3 x 12 via1 cuts
    rect m2 [expr {min($x, $s * $r2x)}] [expr {$y2 - $ss_w/2}] [expr {max($x, $s * $r2x)}] [expr {$y2 + $ss_w/2}]
    rect m1 [expr {min($x, $s * $r2x)}] [expr {$y2 - $ss_w/2}] [expr {max($x, $s * $r2x)}] [expr {$y2 + $ss_w/2}]
    v1 [expr {$s * ($r2x + 2.6)}] $y2 4.0 [expr {$ss_w - 0.12}]
    # RG ring (outer side) to the column
    set xo [expr {$s * ($xr + $rg_hx - 0.18 - 0.085)}]
    rect m1 [expr {min($x, $xo)}] [expr {$yr - 1.0}] [expr {max($x, $xo)}] [expr {$yr + 1.0}]
    # array bottom plate to the bus: via2 + via1 stack over the bus
    set edge [expr {$s * ($xs + $cap_in)}]
    set far [expr {$edge + $s * ($cdeg_nx * $cw + ($cdeg_nx - 1) * $cap_gx)}]
    set mx [expr {($edge + $far) / 2.0}]
    set span [expr {abs($far - $edge) - 2.0}]
    v2 $mx $ybus $span [expr {$bus_h - 0.6}]
    v1 $mx $ybus $span [expr {$bus_h - 0.6}]
}
set ybot [expr {$ybus - $bus_h / 2.0}]

# ---------------------------------------------------------------- risers and ports
set ytop $top_y
foreach s {-1 1} yd [list $y_dp $y_dn] {
    # dp / dn: both span from the lower drain strap to the top edge (mirror images), each joined to
    # its own strap by a row of dd_nc via2 cuts along the strap (under a metal3 pad)
    rect m3 [expr {$s * $xd - $dd_rw/2}] [expr {$y_dn - $dd_w/2}] [expr {$s * $xd + $dd_rw/2}] $ytop
    rect m3 [expr {$s * $xd - $dd_jl/2 - 0.07}] [expr {$yd - $dd_w/2}] [expr {$s * $xd + $dd_jl/2 + 0.07}] [expr {$yd + $dd_w/2}]
    v2 [expr {$s * $xd}] $yd $dd_jl 0.28
    # rfp / rfn: top edge to the RG terminal, via at the inner top rail (A) or outer (B) and the other below
    set x [expr {$s * $xr}]
    rect m3 [expr {$x - $riser_w/2}] [expr {$yrt - 0.4}] [expr {$x + $riser_w/2}] $ytop
    v2 $x [expr {$y1 + ($s < 0 ? $rail_in : $rail_out)}]
    v2 $x [expr {$y1 - ($s < 0 ? $rail_out : $rail_in)}]
    v1 $x $yrt
    v2 $x $yrt
}
# vdeg: from the Mdeg rails down to the bottom edge
rect m3 [expr {-$riser_w/2}] $ybot [expr {$riser_w/2}] [expr {$yvt + 0.2}]
# vb_rf: from the RG bar down to the bottom edge (metal2)
set xb -2.0
rect m2 [expr {$xb - $riser_w/2}] $ybot [expr {$xb + $riser_w/2}] [expr {$yrb + 0.4}]
v1 $xb $yrb

port_label rfp m3 [expr {-$xr - $riser_w/2}] [expr {$ytop - 0.8}] [expr {-$xr + $riser_w/2}] $ytop 1
port_label rfn m3 [expr {$xr - $riser_w/2}] [expr {$ytop - 0.8}] [expr {$xr + $riser_w/2}] $ytop 2
port_label dp m3 [expr {-$xd - $dd_rw/2}] [expr {$ytop - 0.8}] [expr {-$xd + $dd_rw/2}] $ytop 3
port_label dn m3 [expr {$xd - $dd_rw/2}] [expr {$ytop - 0.8}] [expr {$xd + $dd_rw/2}] $ytop 4
port_label vdeg m3 [expr {-$riser_w/2}] $ybot [expr {$riser_w/2}] [expr {$ybot + 0.8}] 5
port_label vb_rf m2 [expr {$xb - $riser_w/2}] $ybot [expr {$xb + $riser_w/2}] [expr {$ybot + 0.8}] 6
port_label vss m1 [expr {$left_x + 1.0}] $ybot [expr {$left_x + 3.0}] [expr {$ybot + $bus_h}] 7

# ---------------------------------------------------------------- write, then check
# (the GDS first: loading the full DRC style changes the CIF output style, and the GDS then loses layers)
select top cell
set bb {}
foreach v [box values] { lappend bb [magic::i2u $v] }
puts "gm_stage: bounding box $bb"
puts "gm_stage: dp/dn straps $dd_w um at y = +-[format %.3f $y_dp], s1/s2 at +-[format %.3f $y_s1]; risers $dd_rw um at x = -+$xd with $dd_nc via2 cuts each, for $i_side mA a side"
gds write [file join $out gm_stage.gds]
puts "gm_stage: wrote [file join $out gm_stage.gds]"
drc on
drc style drc(full)
drc check
drc catchup
set ndrc [drc list count total]
puts "gm_stage: Magic DRC errors: $ndrc"
if {$ndrc > 0} {
    foreach {why boxes} [drc listall why] {
        foreach bx $boxes {
            set ub {}
            foreach v $bx { lappend ub [magic::i2u $v] }
            puts "gm_stage: DRC: $why at $ub"
        }
    }
}
quit -noprompt
