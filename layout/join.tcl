# join: the gm stage and the quad placed as they sit in pec-im2-mixer, to give the join between
# them (nets dp and dn) its drawn figure. Reads build/layout/gm_stage.gds and build/layout/quad.gds
# (layout/gm_stage.tcl, layout/quad.tcl); writes build/layout/join.gds, the three flat extractions
# under build/layout/join/ and build/layout/join.txt, whose dp and dn lines spice/wire_loads.spice
# takes (its cw_dp and cw_dn).
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/join.tcl
#
# Placement: the quad abuts the gm stage's top edge, centred on the same axis. The quad's dp and dn
# ports (metal3, at x = -1.53 and +1.53 on its bottom edge) then meet the gm stage's dp and dn
# risers (metal3, the same x and width, on its top edge) end to end: the join draws no metal of its
# own. Its capacitance is what the two blocks' separate extractions miss: each net's total
# capacitance (to every other net) in the placed pair, flattened and extracted, less the sum of its
# totals in each block flattened and extracted alone, in the same run and extraction style.

set out_dir [file normalize build/layout]
set ext_dir [file join $out_dir join]
file mkdir $ext_dir
foreach f [glob -nocomplain -directory $ext_dir *] { file delete $f }

drc off
crashbackups stop
gds read [file join $out_dir gm_stage.gds]
gds read [file join $out_dir quad.gds]
foreach c {gm_stage quad} {
    if {[cellname list exists $c] eq 0} { error "join: $c was not read" }
}

proc bbox_um {cell} {
    load $cell
    select top cell
    set b {}
    foreach v [box values] { lappend b [magic::i2u $v] }
    return $b
}
set gb [bbox_um gm_stage]
set qb [bbox_um quad]
# the quad's bottom edge on the gm stage's top edge
set qy [expr {[lindex $gb 3] - [lindex $qb 1]}]
puts "join: gm_stage [join $gb { }], quad [join $qb { }] um; quad placed at y = $qy um"

cellname create join
load join
box values 0 0 0 0
getcell gm_stage child 0 0 parent 0 0
identify xgm
box values 0 0 0 0
getcell quad child 0 0 parent 0 [format %.3fum $qy]
identify xquad
# the two nets of the join, named at the meeting point
set yj [lindex $gb 3]
foreach {net x} {dp -1.53 dn 1.53} {
    box values [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$yj - 0.1}]] \
               [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$yj + 0.1}]]
    label $net c metal3
}
select top cell
gds write [file join $out_dir join.gds]

# flat copies, extracted alike (capacitance and coupling, no resistance)
proc extract_flat {cell} {
    global ext_dir
    load $cell
    select top cell
    flatten ${cell}_flat
    load ${cell}_flat
    extract path $ext_dir
    extract do capacitance
    extract do coupling
    extract no resistance
    extract all
    ext2spice hierarchy off
    ext2spice cthresh 0
    ext2spice format ngspice
    ext2spice -p $ext_dir -o [file join $ext_dir ${cell}.spice]
    return [file join $ext_dir ${cell}.spice]
}

# each node's total capacitance (fF) from a netlist's C lines; a node named like a/b/dp counts as dp
proc node_caps {path} {
    set f [open $path]
    set caps [dict create]
    set n 0
    while {[gets $f line] >= 0} {
        if {![regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([a-zA-Z]*)} $line -> a b v unit]} { continue }
        set scale [dict get {f 1.0 p 1000.0 a 0.001 "" 1e15} [string tolower [string index $unit 0]]]
        set c [expr {$v * $scale}]
        foreach node [list $a $b] {
            set node [lindex [split $node /] end]
            dict set caps $node [expr {[dict exists $caps $node] ? [dict get $caps $node] + $c : $c}]
        }
        incr n
    }
    close $f
    if {$n == 0} { error "join: no capacitance in $path" }
    return $caps
}

set cj [node_caps [extract_flat join]]
set cg [node_caps [extract_flat gm_stage]]
set cq [node_caps [extract_flat quad]]
set fo [open [file join $out_dir join.txt] w]
puts $fo "# written by layout/join.tcl (Magic, flat extraction with coupling): the join between gm_stage and quad"
puts $fo "# net  placed_pair_fF  gm_stage_alone_fF  quad_alone_fF  join_fF"
foreach net {dp dn} {
    foreach d {cj cg cq} {
        if {![dict exists [set $d] $net]} { error "join: net $net has no capacitance in one extraction ($d)" }
    }
    set j [expr {[dict get $cj $net] - [dict get $cg $net] - [dict get $cq $net]}]
    set line [format "%s %.3f %.3f %.3f %.3f" $net [dict get $cj $net] [dict get $cg $net] [dict get $cq $net] $j]
    puts $fo $line
    puts "join: $line"
}
close $fo
quit -noprompt
