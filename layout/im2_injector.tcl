# im2_injector: the layout of pec-im2-mixer's IM2 injector, drawn with the kit's Magic device generators.
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/im2_injector.tcl
# Writes build/layout/im2_injector.gds (and the generated device cells as .mag in build/layout/im2_injector/).
#
# Floor plan (the axis of the differential pair is x = 0; y grows upwards):
#   top     Cc1 | Ra1 Ra2 | Cc2          mirrored about the axis; vb_a joins the Ra tops across it
#   pair    dummy M1a | M2a dummy        M2a (and its dummy) is M1a's cell flipped; drains meet on the axis (node x)
#   C1      C1_N units in two columns mirrored about the axis (C1_N = 1 or even), one metal3 sheet under
#           them for the bottom plates (x), metal4 bridges between the top plates (y)
#   bottom  Rb1 R1 Mpre_p/Mpre_n M3a Rb2 R2 C2, with the y bus (metal2) and the vdeg bus (metal2) above them
#           and the vss rail (metal2) below; a metal2 vss spine on the left joins the pair's rings to the rail.
# Every size is a variable here; every position follows from the generated cells' geometry, so a size
# change is a change of one variable. Widths are the schematic's totals (W), split over nf fingers.

# ---------------------------------------------------------------- sizes (um), as in xschem/im2_injector.sch
set PAIR_W 5;    set PAIR_L 0.15;  set PAIR_NF 1     ;# M1a, M2a and their two dummies (nfet_01v8; the wiring takes one finger)
set CC_W 15;     set CC_L 15                         ;# Cc1, Cc2 (cap_mim_m3_1)
set RA_W 1.41;   set RA_L 20                         ;# Ra1, Ra2 (res_high_po)
set RB1_W 1.41;  set RB1_L 20.5                      ;# Rb1
set C1_W 22.6;   set C1_L 22.6;    set C1_N 2        ;# C1: C1_N equal units (C1a, C1b)
set R1_W 0.69;   set R1_L 41.5                       ;# R1
set PREN_W 4;    set PREN_L 0.15;  set PREN_NF 1     ;# Mpre_n (nfet_01v8_lvt)
set PREP_W 12;   set PREP_L 0.35;  set PREP_NF 3     ;# Mpre_p (pfet_01v8_lvt, n-well on vb_3)
set M3A_W 8;     set M3A_L 0.15;   set M3A_NF 8      ;# M3a (nfet_01v8)
set R2_W 1.41;   set R2_L 20                         ;# R2
set RB2_W 0.69;  set RB2_L 40                        ;# Rb2
set C2_W 24.5;   set C2_L 24.5                         ;# C2
# spacing (um)
set GAP 1.0      ;# between device outlines in the bottom row
set CAPGAP 1.2   ;# between MIM units of C1 (capm.2a: 0.84)
set CAPM3 1.45   ;# from a MIM's capm to unrelated metal3 (capm.11: 1.34)

# ---------------------------------------------------------------- set-up
set ROOT [pwd]
set OUT $ROOT/build/layout
file mkdir $OUT/im2_injector
cd $OUT/im2_injector
drc off
snap internal
units internal

# A generated device cell; its .mag (written to build/layout/im2_injector/) is read back for its geometry.
proc dev {gen args} {
    set c [magic::gencell_makecell sky130::sky130_fd_pr__$gen {*}$args]
    writeall force $c
    return $c
}
proc resgen {w} { return res_high_po_[string map {. p} [format %.2f $w]] }

# Rectangles of one layer of a cell, in um: {x1 y1 x2 y2} ...
proc rects {cell layer} {
    global GEO
    if {![info exists GEO($cell)]} {
        set f [open $cell.mag]; set sc 0.01; set cur ""; set d [dict create]
        while {[gets $f line] >= 0} {
            if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {set sc [expr {0.01 * $a / $b}]}
            if {[regexp {^<< (\S+) >>} $line -> cur]} continue
            if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
                dict lappend d $cur [list [expr {$x1*$sc}] [expr {$y1*$sc}] [expr {$x2*$sc}] [expr {$y2*$sc}]]
            }
        }
        close $f
        set GEO($cell) $d
    }
    if {$layer eq "*"} {
        set all {}
        dict for {k v} $GEO($cell) {if {$k ne "checkpaint"} {set all [concat $all $v]}}
        return $all
    }
    if {[dict exists $GEO($cell) $layer]} {return [dict get $GEO($cell) $layer]}
    return {}
}
proc bbox {rl} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rl {
        lassign $r a b c d
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
        set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Placed instances: T(name) = {X Y flip cell}; flip mirrors about the cell's own y axis.
proc put {cell name X Y {flip 0}} {
    global T
    units microns
    set X [q $X]; set Y [q $Y]
    if {$flip} {getcell $cell child 0 0 parent $X $Y h} else {getcell $cell child 0 0 parent $X $Y}
    identify $name
    set T($name) [list $X $Y $flip $cell]
}
# a rectangle of the cell, in the block's coordinates
proc tr {name r} {
    global T
    lassign $T($name) X Y f
    lassign $r a b c d
    if {$f} {return [list [expr {$X-$c}] [expr {$Y+$b}] [expr {$X-$a}] [expr {$Y+$d}]]}
    return [list [expr {$X+$a}] [expr {$Y+$b}] [expr {$X+$c}] [expr {$Y+$d}]]
}
proc lrects {name layer} {
    global T
    set out {}
    foreach r [rects [lindex $T($name) 3] $layer] {lappend out [tr $name $r]}
    return $out
}
proc lbox {name layer} {return [bbox [lrects $name $layer]]}
# outline of a cell (all layers), relative to its origin
proc cext {cell} {return [bbox [rects $cell *]]}
proc cx {r} {return [expr {([lindex $r 0]+[lindex $r 2])/2.0}]}
proc cy {r} {return [expr {([lindex $r 1]+[lindex $r 3])/2.0}]}
# source/drain contacts (x centre, bottom, top) left to right; gate contacts {x y}
proc sd {name} {
    set out {}
    foreach r [concat [lrects $name ndiffc] [lrects $name pdiffc]] {
        lappend out [list [cx $r] [lindex $r 1] [lindex $r 3]]
    }
    return [lsort -real -index 0 $out]
}
proc gates {name} {
    set out {}
    foreach r [lrects $name polycont] {lappend out [list [cx $r] [cy $r]]}
    return [lsort -real -index 0 $out]
}
# resistor heads {x y} of the top and the bottom contact
proc heads {name} {
    set hs [lsort -real -index 1 [lrects $name xpolycontact]]
    set b [lindex $hs 0]; set t [lindex $hs end]
    return [list [list [cx $t] [cy $t]] [list [cx $b] [cy $b]]]
}

# ---------------------------------------------------------------- paint helpers (um)
proc q {v} {return [expr {round($v * 200.0) / 200.0}]}
proc R {layer x1 y1 x2 y2} {
    units microns
    box values [q [expr {min($x1,$x2)}]] [q [expr {min($y1,$y2)}]] [q [expr {max($x1,$x2)}]] [q [expr {max($y1,$y2)}]]
    paint $layer
}
# a straight wire of width w from (x1,y1) to (x2,y2), ends covered
proc W {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    R $layer [expr {min($x1,$x2)-$h}] [expr {min($y1,$y2)-$h}] [expr {max($x1,$x2)+$h}] [expr {max($y1,$y2)+$h}]
}
# one via with its metal pads; a stack from metal a to metal b
proc V {n x y} {
    switch $n {
        1 {R metal1 [expr {$x-.16}] [expr {$y-.16}] [expr {$x+.16}] [expr {$y+.16}]
           R metal2 [expr {$x-.16}] [expr {$y-.16}] [expr {$x+.16}] [expr {$y+.16}]
           R via1 [expr {$x-.13}] [expr {$y-.13}] [expr {$x+.13}] [expr {$y+.13}]}
        2 {R metal2 [expr {$x-.2}] [expr {$y-.2}] [expr {$x+.2}] [expr {$y+.2}]
           R metal3 [expr {$x-.25}] [expr {$y-.25}] [expr {$x+.25}] [expr {$y+.25}]
           R via2 [expr {$x-.14}] [expr {$y-.14}] [expr {$x+.14}] [expr {$y+.14}]}
        3 {R metal3 [expr {$x-.25}] [expr {$y-.25}] [expr {$x+.25}] [expr {$y+.25}]
           R metal4 [expr {$x-.25}] [expr {$y-.25}] [expr {$x+.25}] [expr {$y+.25}]
           R via3 [expr {$x-.16}] [expr {$y-.16}] [expr {$x+.16}] [expr {$y+.16}]}
    }
}
proc S {a b x y} {for {set i [expr {min($a,$b)}]} {$i < max($a,$b)} {incr i} {V $i $x $y}}
# a port: a label on metal, numbered in the subcircuit's order
set PORTS {rfp rfn vdeg vb_a vb_3 vb_deg vr2 pre pre_b vdd vss}
proc pin {name layer x y} {
    global PORTS
    set h [expr {$layer in {metal3 metal4} ? 0.25 : 0.16}]
    R $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    label $name c $layer
    port make [expr {[lsearch $PORTS $name] + 1}]
}

# ---------------------------------------------------------------- device cells
units internal
set cPair [dev nfet_01v8 w [expr {$PAIR_W/$PAIR_NF}] l $PAIR_L nf $PAIR_NF botc 0 viagl 100]
set cDum  [dev nfet_01v8 w [expr {$PAIR_W/$PAIR_NF}] l $PAIR_L nf $PAIR_NF botc 0 viagl 100 viagr 100]
set cCc   [dev cap_mim_m3_1 w $CC_W l $CC_L]
set cRa   [dev [resgen $RA_W] w $RA_W l $RA_L guard 0]
set cRb1  [dev [resgen $RB1_W] w $RB1_W l $RB1_L guard 0]
set cC1   [dev cap_mim_m3_1 w $C1_W l $C1_L]
set cR1   [dev [resgen $R1_W] w $R1_W l $R1_L guard 0]
set cPreN [dev nfet_01v8_lvt w [expr {$PREN_W/$PREN_NF}] l $PREN_L nf $PREN_NF botc 0 viagb 100]
set cPreP [dev pfet_01v8_lvt w [expr {$PREP_W/$PREP_NF}] l $PREP_L nf $PREP_NF botc 0 viagb 100]
set cM3a  [dev nfet_01v8 w [expr {$M3A_W/$M3A_NF}] l $M3A_L nf $M3A_NF viagb 100]
set cR2   [dev [resgen $R2_W] w $R2_W l $R2_L guard 0]
set cRb2  [dev [resgen $RB2_W] w $RB2_W l $RB2_L guard 0]
set cC2   [dev cap_mim_m3_1 w $C2_W l $C2_L]

cellname create im2_injector
load im2_injector
units microns

# ---------------------------------------------------------------- the pair and its dummies (ring centre y = 0)
# Neighbouring guard rings coincide: the pitch is the ring centre-to-centre width (the cell's FIXED_BBOX).
set pr [bbox [rects $cPair psubdiffcont]]
set PP [expr {[lindex $pr 2] - [lindex $pr 0] - 0.17}]   ;# ring contact centre to centre
set py [expr {-([lindex $pr 1] + [lindex $pr 3]) / 2.0}]
put $cDum  DUMl [expr {-1.5*$PP}] $py 0
put $cPair M1a  [expr {-0.5*$PP}] $py 0
put $cPair M2a  [expr { 0.5*$PP}] $py 1
put $cDum  DUMr [expr { 1.5*$PP}] $py 1
set pairTop [lindex [lbox M1a metal1] 3]
set pairBot [lindex [lbox M1a *] 1]
set yG [expr {$pairTop + 0.45}]          ;# level of the ga/gb routes above the gates
foreach s {-1 1} m {M1a M2a} d {DUMl DUMr} {
    lassign [sd $m] a b                      ;# left and right contact of the finger
    if {$s < 0} {set src $a; set drn $b} else {set src $b; set drn $a}
    set ring [expr {$s * $PP}]               ;# the outer ring of M1a/M2a (shared with the dummy)
    set yc [expr {([lindex $src 1] + [lindex $src 2]) / 2.0}]
    W metal1 0.3 [lindex $src 0] $yc $ring $yc               ;# source to ring (vss)
    # drain down to the x bridge under the pair
    W metal1 0.23 [lindex $drn 0] [lindex $drn 1] [lindex $drn 0] [expr {[lindex $drn 1] - 0.25}]
    set xb [expr {[lindex $drn 1] - 0.25}]
    # dummy: both contacts to its rings, gate to its outer ring
    lassign [sd $d] da db
    set dout [expr {$s * 2 * $PP}]
    foreach c [list $da $db] {
        set r [expr {abs([lindex $c 0] - $dout) < abs([lindex $c 0] - $ring) ? $dout : $ring}]
        W metal1 0.3 [lindex $c 0] $yc $r $yc
    }
    set dg [lindex [gates $d] 0]
    W metal1 0.23 [lindex $dg 0] [lindex $dg 1] $dout [lindex $dg 1]
    # vss bar in metal2 over the rings
    foreach r [list $ring $dout] {V 1 $r $yc}
}
W metal2 0.32 [expr {-2*$PP}] $yc [expr {2*$PP}] $yc
set yVssPair $yc
# node x: the drains meet under the pair, then go down to C1's bottom plate
set dl [lindex [sd M1a] 1]; set dr [lindex [sd M2a] 0]
W metal1 0.23 [lindex $dl 0] $xb [lindex $dr 0] $xb
set yX [expr {$pairBot - 0.45}]
W metal1 0.23 0 $xb 0 $yX
S 1 3 0 $yX

# ---------------------------------------------------------------- Ra1/Ra2 and Cc1/Cc2, mirrored
set re [cext $cRa]
set raX [expr {0.75 + [lindex $re 2]}]                        ;# Ra centre |x|
set raY [expr {$yG + 0.55 - [lindex [bbox [rects $cRa metal1]] 1]}]
put $cRa Ra1 [expr {-$raX}] $raY 0
put $cRa Ra2 $raX $raY 1
set cm [bbox [rects $cCc mimcap]]
set capR [expr {$raX + [lindex $re 2] + 0.6}]                 ;# |x| of the Cc capm edge next to the axis
set capB [expr {$yG + 0.25 + $CAPM3}]                         ;# capm bottom: the ga via is unrelated metal3
# Cc1 is flipped: its bottom-plate contact (rfp) is on the outer side
put $cCc Cc1 [expr {-$capR + [lindex $cm 0]}] [expr {$capB - [lindex $cm 1]}] 1
put $cCc Cc2 [expr { $capR - [lindex $cm 0]}] [expr {$capB - [lindex $cm 1]}] 0
foreach s {-1 1} ra {Ra1 Ra2} cc {Cc1 Cc2} m {M1a M2a} g {rfp rfn} {
    lassign [heads $ra] ht hb
    set xs [expr {$s * ($capR + 0.6)}]                       ;# the via from the top plate, under the cap
    set top [lbox $cc mimcapcontact]
    W metal4 0.6 $xs [expr {[lindex $top 1] + 0.6}] $xs $yG
    S 4 1 $xs $yG
    set mg [lindex [gates $m] 0]
    W metal1 0.26 $xs $yG [lindex $mg 0] $yG
    W metal1 0.26 [lindex $mg 0] $yG [lindex $mg 0] [lindex $mg 1]
    W metal1 0.4 [lindex $hb 0] [lindex $hb 1] [lindex $hb 0] $yG
    # rfp/rfn on the bottom plate's contact strip (metal4)
    set bs [lbox $cc via3]
    pin $g metal4 [cx $bs] [cy $bs]
}
set vbaY [lindex [lindex [heads Ra1] 0] 1]
W metal1 0.5 [expr {-$raX}] $vbaY $raX $vbaY
pin vb_a metal1 0 $vbaY

# ---------------------------------------------------------------- C1: units under the pair, in mirrored columns
# C1_N = 1, or an even number of units in two columns about the axis (the left one flipped, so that each
# unit's bottom-plate contact strip faces outwards) and C1_N / 2 rows. One metal3 sheet under all of them
# joins the bottom plates (x); metal4 bridges join the top plates (y) across the axis and between rows.
if {$C1_N != 1 && $C1_N % 2} {error "C1_N must be 1 or even"}
set cm [bbox [rects $cC1 mimcap]]
set cw [expr {[lindex $cm 2] - [lindex $cm 0]}]
set ch [expr {[lindex $cm 3] - [lindex $cm 1]}]
set c1Top [expr {$yX - 1.0}]
set ncol [expr {$C1_N == 1 ? 1 : 2}]
set c1Units {}
for {set i 0} {$i < $C1_N} {incr i} {
    set col [expr {$i % $ncol}]; set row [expr {$i / $ncol}]
    set mx [expr {$ncol == 1 ? 0 : ($col - 0.5) * ($cw + $CAPGAP)}]            ;# capm centre
    set my [expr {$c1Top - $ch / 2.0 - $row * ($ch + $CAPGAP)}]
    set f [expr {$mx < 0}]
    set c [expr {([lindex $cm 0] + [lindex $cm 2]) / 2.0}]
    put $cC1 C1_$i [expr {$f ? $mx + $c : $mx - $c}] [expr {$my - ([lindex $cm 1] + [lindex $cm 3]) / 2.0}] $f
    lappend c1Units C1_$i
}
set ct [bbox [concat {*}[lmap i $c1Units {lrects $i mimcapcontact}]]]
set c1cap [bbox [concat {*}[lmap i $c1Units {lrects $i mimcap}]]]
R metal3 {*}[bbox [concat {*}[lmap i $c1Units {lrects $i metal3}]]]
for {set i 0} {$i < $C1_N} {incr i} {
    set a [lbox C1_$i mimcapcontact]
    if {$ncol == 2 && $i % 2 == 0} {                                          ;# across the axis
        set b [lbox C1_[expr {$i + 1}] mimcapcontact]
        R metal4 [expr {[lindex $a 2] - 0.5}] [expr {[cy $a] - 1}] [expr {[lindex $b 0] + 0.5}] [expr {[cy $a] + 1}]
    }
    if {$i + $ncol < $C1_N} {                                                 ;# to the unit below
        set b [lbox C1_[expr {$i + $ncol}] mimcapcontact]
        R metal4 [expr {[cx $a] - 1}] [expr {[lindex $b 3] - 0.5}] [expr {[cx $a] + 1}] [expr {[lindex $a 1] + 0.5}]
    }
}
W metal3 0.5 0 $yX 0 [lindex $c1cap 3]

# ---------------------------------------------------------------- bottom row
set Y1 [expr {[lindex $c1cap 1] - $CAPM3 - 0.25}]              ;# y bus (metal2), at the via from C1's top plate
set Y2 [expr {$Y1 - 0.6}]                                     ;# vdeg bus (metal2)
set rowTop [expr {$Y2 - 0.6}]
# column widths
proc wid {c} {set e [cext $c]; return [expr {[lindex $e 2] - [lindex $e 0]}]}
set ePreP [cext $cPreP]; set ePreN [cext $cPreN]
set wPre [expr {max([wid $cPreP], [wid $cPreN] + 1.0)}]
set x [expr {[lindex [lbox C1_0 metal3] 0] + 0.5}]
set xLeft $x
proc col {cell name {dy 0}} {
    # place a cell with its outline's left edge at x and its top at rowTop - dy
    global x rowTop GAP
    set e [cext $cell]
    put $cell $name [expr {$x - [lindex $e 0]}] [expr {$rowTop - $dy - [lindex $e 3]}]
    set x [expr {$x + [lindex $e 2] - [lindex $e 0] + $GAP}]
}
col $cRb1 Rb1
col $cR1 R1
set xPre $x
set x [expr {$x + $wPre + $GAP}]
col $cM3a M3a
col $cRb2 Rb2
col $cR2 R2
set x [expr {$x + 2*$CAPM3 - $GAP}]
set xC2 $x
# the preset gate: Mpre_p on top; Mpre_n under it with its right contact under Mpre_p's rightmost one
put $cPreP Mpre_p [expr {$xPre - [lindex $ePreP 0]}] [expr {$rowTop - [lindex $ePreP 3]}]
set ps [sd Mpre_p]
set pnsd [lsort -real -index 0 [lmap r [concat [rects $cPreN ndiffc]] {list [cx $r]}]]
set xn [expr {[lindex [lindex $ps end] 0] - [lindex [lindex $pnsd end] 0]}]
set nwb [lindex [lbox Mpre_p nwell] 1]
put $cPreN Mpre_n $xn [expr {$nwb - 0.8 - [lindex $ePreN 3]}]
# C2: top aligned below the row top so that its capm keeps clear of C1's
set c2m [bbox [rects $cC2 mimcap]]
put $cC2 C2 [expr {$xC2 - [lindex $c2m 0]}] [expr {$rowTop - 0.5 - [lindex $c2m 3]}]

# node x: Rb1's top to C1's bottom plate in metal3
lassign [heads Rb1] ht hb
S 1 3 [lindex $ht 0] [lindex $ht 1]
W metal3 0.5 [lindex $ht 0] [lindex $ht 1] [lindex $ht 0] [expr {[lindex $c1cap 1] + 0.5}]
pin vdd metal1 [lindex $hb 0] [lindex $hb 1]

# node y: from C1's top plate down to the y bus; R1's top, Mpre's y contacts, M3a's gate
set xY [expr {[lindex [lindex [heads R1] 0] 0] + 1.0}]
W metal4 0.6 $xY [expr {[lindex $ct 1] + 0.6}] $xY $Y1
S 4 2 $xY $Y1
lassign [heads R1] ht hb
V 1 [lindex $ht 0] [lindex $ht 1]
W metal2 0.3 [lindex $ht 0] [lindex $ht 1] [lindex $ht 0] $Y1
# Mpre_p: contacts 1, 3, ... are y (metal2 bar), 0, 2, ... vb_3 (down to the n-well ring)
set ringB [lindex [lsort -real [lmap r [lrects Mpre_p nsubdiffcont] {cy $r}]] 0]
set ymid [expr {([lindex [lindex $ps 0] 1] + [lindex [lindex $ps 0] 2]) / 2.0}]
set i 0
foreach c $ps {
    if {$i % 2} {V 1 [lindex $c 0] $ymid} else {W metal1 0.23 [lindex $c 0] [lindex $c 1] [lindex $c 0] $ringB}
    incr i
}
W metal2 0.32 [lindex [lindex $ps 1] 0] $ymid [lindex [lindex $ps end] 0] $ymid
set xYp [lindex [lindex $ps end] 0]
# Mpre_n: right contact y (same x as Mpre_p's last), left contact vb_3 up to the ring
lassign [sd Mpre_n] n0 n1
set ymn [expr {([lindex $n0 1] + [lindex $n0 2]) / 2.0}]
V 1 [lindex $n1 0] $ymn
W metal2 0.2 $xYp $Y1 $xYp $ymn
W metal2 0.3 [lindex $ht 0] $Y1 $xYp $Y1
V 1 [lindex $n0 0] [expr {$ymn - 0.5}]
V 1 [lindex $n0 0] $ringB
W metal2 0.2 [lindex $n0 0] [expr {$ymn - 0.5}] [lindex $n0 0] $ringB
# vb_3: R1's bottom up the channel left of the preset gate to the n-well ring
set xv3 [expr {$xPre - $GAP / 2.0}]
V 1 [lindex $hb 0] [lindex $hb 1]
W metal2 0.3 [lindex $hb 0] [lindex $hb 1] $xv3 [lindex $hb 1]
W metal2 0.3 $xv3 [lindex $hb 1] $xv3 $ringB
set rl [lindex [lindex $ps 0] 0]
V 1 $rl $ringB
W metal2 0.3 $xv3 $ringB $rl $ringB
pin vb_3 metal2 $xv3 [expr {([lindex $hb 1] + $ringB) / 2.0}]
# gates: pre_b on Mpre_p (bar over the fingers' contacts), pre on Mpre_n, both out to the left
set gp [gates Mpre_p]
set yg [lindex [lindex $gp 0] 1]
W metal1 0.23 [expr {$xv3 + 0.2}] $yg [lindex [lindex $gp end] 0] $yg
pin pre_b metal1 [expr {$xv3 + 0.2}] $yg
set gn [lindex [gates Mpre_n] 0]
W metal1 0.23 [expr {$xv3 + 0.2}] [lindex $gn 1] [lindex $gn 0] [lindex $gn 1]
pin pre metal1 [expr {$xv3 + 0.2}] [lindex $gn 1]

# M3a: gates on top and bottom (interleaved contacts) joined over the right ring; drains vdeg, sources vss
set g [gates M3a]
set ms [sd M3a]
set yT [lindex [lsort -real [lmap p $g {lindex $p 1}]] end]
set yB [lindex [lsort -real [lmap p $g {lindex $p 1}]] 0]
set xr [lindex [lindex [lsort -real -index 0 [lmap r [lrects M3a psubdiffcont] {list [cx $r]}]] end] 0]
set xl0 [lindex [lindex $g 0] 0]
W metal1 0.23 $xl0 $yT $xr $yT
W metal1 0.23 $xl0 $yB $xr $yB
W metal1 0.2 $xr $yT $xr $yB
set xg [expr {[lindex [lindex $ms 0] 0] + 0.24}]
set yv [expr {max($yT, [lindex [lindex $ms 0] 2] + 0.06 + 0.14 + 0.16)}]
V 1 $xg $yv
W metal2 0.3 $xg $yv $xg $Y1
W metal2 0.3 $xYp $Y1 $xg $Y1
set ym [cy [lbox M3a ndiffc]]
set i 0
foreach c $ms {
    if {$i % 2} {V 1 [lindex $c 0] [expr {$ym + 0.25}]} else {V 1 [lindex $c 0] [expr {$ym - 0.25}]}
    incr i
}
W metal2 0.32 [lindex [lindex $ms 1] 0] [expr {$ym + 0.25}] [lindex [lindex $ms end-1] 0] [expr {$ym + 0.25}]
W metal2 0.32 [lindex [lindex $ms 0] 0] [expr {$ym - 0.25}] [lindex [lindex $ms end] 0] [expr {$ym - 0.25}]
set xd [lindex [lindex $ms end-1] 0]
W metal2 0.3 $xd [expr {$ym + 0.25}] $xd $Y2
# vdeg bus: M3a's drains, Rb2's top, R2's top, C2's top plate
lassign [heads Rb2] rb2t rb2b
lassign [heads R2] r2t r2b
foreach h [list $rb2t $r2t] {
    V 1 [lindex $h 0] [lindex $h 1]
    W metal2 0.3 [lindex $h 0] [lindex $h 1] [lindex $h 0] $Y2
}
set c2t [lbox C2 mimcapcontact]
set c2c [lbox C2 mimcap]
set xv [expr {[lindex $c2c 0] - $CAPM3 - 0.25}]
S 2 4 $xv $Y2
W metal2 0.3 $xd $Y2 $xv $Y2
W metal4 0.6 $xv $Y2 [expr {[lindex $c2t 0] + 0.6}] $Y2
W metal4 0.6 [expr {[lindex $c2t 0] + 0.6}] $Y2 [expr {[lindex $c2t 0] + 0.6}] [expr {[lindex $c2t 3] - 0.6}]
pin vdeg metal2 [expr {($xd + $xv) / 2.0}] $Y2
pin vb_deg metal1 [lindex $rb2b 0] [lindex $rb2b 1]
pin vr2 metal1 [lindex $r2b 0] [lindex $r2b 1]

# ---------------------------------------------------------------- vss: rail under the row, spine on the left
set yR [expr {min([lindex $hb 1], [lindex [lbox C2 metal3] 1]) - 1.2}]
foreach n {Rb1 R1 Mpre_p Mpre_n M3a Rb2 R2} {set yR [expr {min($yR, [lindex [lbox $n *] 1] - 0.6)}]}
set xS [expr {$xLeft - 1.0}]
W metal2 0.5 $xS $yR [expr {[lindex [lbox C2 metal3] 2]}] $yR
W metal2 0.5 $xS $yVssPair $xS $yR
W metal2 0.32 $xS $yVssPair [expr {-2*$PP}] $yVssPair
pin vss metal2 $xS $yR
# M3a sources and ring
set rbM [lindex [lsort -real [lmap r [lrects M3a psubdiffcont] {cy $r}]] 0]
set x0 [lindex [lindex $ms 2] 0]
V 1 $x0 $rbM
W metal2 0.3 $x0 [expr {$ym - 0.25}] $x0 $yR
# Mpre_n ring
set rbN [lindex [lsort -real [lmap r [lrects Mpre_n psubdiffcont] {cy $r}]] 0]
set xnC [lindex $T(Mpre_n) 0]
V 1 $xnC $rbN
W metal2 0.3 $xnC $rbN $xnC $yR
# C2's bottom plate
set c2b [lbox C2 metal3]
set xb2 [cx $c2b]
W metal3 0.5 $xb2 [lindex $c2b 1] $xb2 $yR
S 3 2 $xb2 $yR

# ---------------------------------------------------------------- write
select top cell
save im2_injector
gds write $OUT/im2_injector.gds
puts "im2_injector: wrote $OUT/im2_injector.gds"
quit -noprompt
