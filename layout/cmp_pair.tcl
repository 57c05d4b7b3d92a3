# Magic Tcl script that draws the comparator pair cmp_pair (comparator A, comparator B, race arbiter).
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cmp_pair.tcl
#
# run from the project root (make layout). It writes build/layout/cmp_pair.gds.
#
# Every device comes from the kit's own generator (magic::gencell with the sky130 device procedures), with
# the sizes read from the leaf netlists that xschem writes (build/xschem/CELL.spice) and the hierarchy of
# spice/cmp_pair.spice and spice/comparator.spice. The script places the devices of this pair in rows that
# it lists itself and wires them on dedicated tracks:
#
#   * each row of devices has a channel below it (gates, bottom ends of resistors, the row's tap) and a
#     channel above it (sources and drains, top ends of resistors); a terminal reaches its net's metal2 track
#     through a vertical metal1 stub and a via1;
#   * a net found in several channels, and every port, has its own vertical metal3 trunk that joins its
#     tracks through via2; ports run to the edge of the block and are labelled there;
#   * VDD and VSS have wide trunks at both sides of the block and a wide track in every channel that needs
#     them; every row has its own substrate or well tap strip, so the whole pair has one VSS.
#
# Matching: the preamplifier input pairs of A and B are one cross-quad array of two rows, the trim DAC current
# units of A and B one checkerboard array with point symmetry and dummies at the ends of every row, and the
# preamplifier (and trim) resistors one row that is mirror-symmetric about the centre of the block, with
# dummies at its ends. inp and inn have mirror-image tracks and trunks.

set root [pwd]
if {[info exists ::env(LAYOUT_OUT)]} { set out $::env(LAYOUT_OUT) } else { set out $root/build/layout }
file mkdir $out/cells
set celldir $out/cells
foreach old [glob -nocomplain $celldir/*.mag] { file delete $old }

units internal
snap internal
drc off

# ---------------------------------------------------------------------------------------------------------
# sizes in internal units: 1 = 0.005 um
proc u {x} { return [expr {int(round($x * 200.0))}] }

proc rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# ---------------------------------------------------------------------------------------------------------
# netlists: the leaf cells from xschem, the comparator and the pair as written by hand

proc read_spice {path} {
    global subckt
    set f [open $path]
    set text [read $f]
    close $f
    set lines {}
    foreach line [split $text \n] {
        if {[string match "+*" $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set current ""
    foreach line $lines {
        regsub -all {'[^']*'} $line 0 line
        set line [string trim $line]
        if {[regexp -nocase {^\**\.subckt\s+(\S+)\s*(.*)$} $line -> name ports]} {
            set current $name
            set subckt($name,ports) [regexp -all -inline {\S+} $ports]
            set subckt($name,elements) {}
            continue
        }
        if {[regexp -nocase {^\**\.ends} $line]} { set current ""; continue }
        if {$current eq "" || ![regexp -nocase {^x} $line]} { continue }
        set words [regexp -all -inline {\S+} $line]
        set nets {}
        set params {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] > 0} {
                lassign [split $word =] key value
                dict set params [string tolower $key] $value
            } else {
                lappend nets $word
            }
        }
        set model [lindex $nets end]
        set nets [lrange $nets 0 end-1]
        lappend subckt($current,elements) [list [lindex $words 0] $model $nets $params]
    }
}

foreach cell {preamp trim_dac strongarm race} {
    read_spice $root/build/xschem/$cell.spice
}
read_spice $root/spice/comparator.spice
read_spice $root/spice/cmp_pair.spice

# flat devices: dev(PATH) = {model nets params}; PATH like xa/xpre/XM1, inner nets like xa/xpre/tail
set devices {}
proc flatten {cell path map} {
    global subckt dev devices
    foreach element $subckt($cell,elements) {
        lassign $element name model nets params
        set mapped {}
        foreach net $nets {
            if {[dict exists $map $net]} { lappend mapped [dict get $map $net] } else { lappend mapped $path$net }
        }
        if {[info exists subckt($model,ports)]} {
            set inner {}
            foreach port $subckt($model,ports) net $mapped { dict set inner $port $net }
            flatten $model $path$name/ $inner
        } elseif {[string match sky130_fd_pr__* $model]} {
            set dev($path$name) [list $model $mapped $params]
            lappend devices $path$name
        } else {
            error "unknown element $path$name ($model)"
        }
    }
}
set top {}
foreach port $subckt(cmp_pair,ports) { dict set top $port $port }
set ports $subckt(cmp_pair,ports)
flatten cmp_pair "" $top
puts "LAYOUT: [llength $devices] devices in the netlists"

proc number {text} {
    if {[regexp {^([0-9.eE+-]+)u$} $text -> value]} { return $value }
    return $text
}

# ---------------------------------------------------------------------------------------------------------
# pieces: what is drawn. A device is drawn as one or more pieces that LVS merges back (parallel units,
# fingers, series segments of a resistor).
#   piece(ID,type)   gencell device name
#   piece(ID,params) its parameters
#   piece(ID,strips) nets of the source/drain strips from left to right (transistors)
#   piece(ID,gate)   gate net (transistors)
#   piece(ID,top) piece(ID,bottom)  nets of the ends (resistors)

# fingers {count width} of long-channel devices; short-channel ones are split into parallel units instead,
# since the generator puts every other gate contact on top when the channel is short
set split_nf {xpre/XM5 {1 4} xpre/XM6 {4 4} xpre/XM7 {12 4}}
set split_units {xpre/XM9 {2 4} xlatch/XM1 {2 2} xlatch/XM2 {3 2} xlatch/XM3 {3 2}
    xlatch/XM26 {2 1.68} xlatch/XM27 {2 1.68} xlatch/XM36 {2 1.68} xlatch/XM37 {2 1.68}}
set res_segments {xpre/XR1 2 xpre/XR2 2 xpre/XR3 2 xpre/XR4 2 xtrim/XR1 2 xtrim/XR3 2 xtrim/XR2 4 xtrim/XR4 4}
set pieces_of [dict create]

proc mos_piece {id model w l nf d g s} {
    global piece
    set piece($id,type) $model
    set piece($id,params) [list w $w l $l nf $nf]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} { lappend strips [expr {$i % 2 ? $d : $s}] }
    set piece($id,strips) $strips
    set piece($id,gate) $g
    set piece($id,kind) [expr {[string match *pfet* $model] ? "p" : "n"}]
    set piece($id,flip) 0
}

proc res_piece {id l top bottom} {
    global piece
    set piece($id,type) sky130_fd_pr__res_high_po_0p69
    set piece($id,params) [list l $l]
    set piece($id,top) $top
    set piece($id,bottom) $bottom
    set piece($id,kind) r
    set piece($id,flip) 0
}

proc fmt {x} { return [format %.3f $x] }

foreach path $devices {
    lassign $dev($path) model nets params
    set short [join [lrange [split $path /] end-1 end] /]
    set list {}
    if {[string match *res_high_po* $model]} {
        lassign $nets a b
        set w [number [dict get $params w]]
        set l [number [dict get $params l]]
        if {abs($w - 0.69) > 1e-6} { error "$path: resistor width $w is not 0.69" }
        set k [expr {[dict exists $res_segments $short] ? [dict get $res_segments $short] : 1}]
        # a chain a - m1 - ... - b; odd segments fall from their lower node, even ones rise to it, so that
        # neighbouring segments share an end in the same channel and both ends of the chain are on top
        set nodes [list $a]
        for {set i 1} {$i < $k} {incr i} { lappend nodes $path/mid$i }
        lappend nodes $b
        for {set i 1} {$i <= $k} {incr i} {
            set id $path#$i
            set lower [lindex $nodes [expr {$i - 1}]]
            set upper [lindex $nodes $i]
            if {$i % 2} { res_piece $id [fmt [expr {double($l) / $k}]] $lower $upper } else { res_piece $id [fmt [expr {double($l) / $k}]] $upper $lower }
            lappend list $id
        }
    } else {
        lassign $nets d g s b
        set w [number [dict get $params w]]
        set l [number [dict get $params l]]
        set m [expr {[dict exists $params m] ? int([dict get $params m]) : 1}]
        set nf [expr {[dict exists $params nf] ? int([dict get $params nf]) : 1}]
        set body [expr {[string match *pfet* $model] ? "VDD" : "VSS"}]
        if {$b ne $body} { error "$path: body on $b, not $body" }
        if {[string match *xpre/XM1 $path] || [string match *xpre/XM2 $path]} {
            # input pair: four units of two fingers, so that A and B can share one centroid
            for {set i 1} {$i <= 4} {incr i} {
                mos_piece $path#$i $model [fmt [expr {$w / 8.0}]] $l 2 $d $g $s
                lappend list $path#$i
            }
        } elseif {$m > 1 || ($l >= 12 && [string match */xtrim/* $path])} {
            for {set i 1} {$i <= $m} {incr i} {
                mos_piece $path#$i $model $w $l 1 $d $g $s
                lappend list $path#$i
            }
        } elseif {[dict exists $split_units $short]} {
            lassign [dict get $split_units $short] units wu
            if {abs($units * $wu - $w) > 1e-6} { error "$path: $units x $wu is not $w" }
            for {set i 1} {$i <= $units} {incr i} {
                mos_piece $path#$i $model $wu $l 1 $d $g $s
                lappend list $path#$i
            }
        } elseif {[dict exists $split_nf $short]} {
            lassign [dict get $split_nf $short] fingers wf
            if {abs($fingers * $wf - $w) > 1e-6} { error "$path: $fingers x $wf is not $w" }
            mos_piece $path#1 $model $wf $l $fingers $d $g $s
            lappend list $path#1
        } else {
            if {$nf != 1} { error "$path: nf $nf has no drawing" }
            mos_piece $path#1 $model $w $l 1 $d $g $s
            lappend list $path#1
        }
    }
    dict set pieces_of $path $list
}

# dummies: every terminal on VSS, which LVS drops as shorted
set dummy_count 0
proc dummy {like} {
    global piece dummy_count
    set id dummy[incr dummy_count]
    set piece($id,type) $piece($like,type)
    set piece($id,params) $piece($like,params)
    set piece($id,kind) $piece($like,kind)
    set piece($id,flip) 0
    if {$piece($id,kind) eq "r"} {
        set piece($id,top) VSS
        set piece($id,bottom) VSS
    } else {
        set piece($id,strips) [lrepeat [llength $piece($like,strips)] VSS]
        set piece($id,gate) VSS
    }
    return $id
}

# ---------------------------------------------------------------------------------------------------------
# device cells: made once for each set of parameters with the kit's generator, in a scratch cell
set made [dict create]
load devices_scratch
box values 0 0 0 0
proc device_cell {type params} {
    global made celldir
    set key [list $type $params]
    if {[dict exists $made $key]} { return [dict get $made $key] }
    set count [dict size $made]
    box values [expr {$count * 4000}] -200000 [expr {$count * 4000}] -200000
    set extra [list guard 0]
    if {![string match *res* $type]} { lappend extra topc 0 botc 1 }
    magic::gencell sky130::$type scratch$count {*}$params {*}$extra
    set cell [instance list celldef scratch$count]
    # the generator's metal1, read back from the cell written to disk
    cellname filepath $cell $celldir
    writeall force $cell
    set f [open $celldir/$cell.mag]
    set text [read $f]
    close $f
    set scale 2
    if {[regexp {magscale (\d+) (\d+)} $text -> a b]} { set scale [expr {2 * $a / $b}] }
    set layer ""
    set m1 {}
    set all {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[lindex $line 0] ne "rect" || $layer eq "checkpaint"} { continue }
        set r [lmap v [lrange $line 1 4] {expr {$v * $scale}}]
        lappend all $r
        if {$layer eq "metal1"} { lappend m1 $r }
    }
    set bbox [merge_all $all]
    set shapes [merge_touching $m1]
    set info [dict create cell $cell bbox $bbox shapes $shapes]
    dict set made $key $info
    return $info
}

proc merge_all {rects} {
    lassign [lindex $rects 0] x0 y0 x1 y1
    foreach r $rects {
        lassign $r a b c d
        set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $d)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

# bounding boxes of the groups of rectangles that touch
proc merge_touching {rects} {
    set n [llength $rects]
    for {set i 0} {$i < $n} {incr i} { set parent($i) $i }
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $rects $i] a0 b0 a1 b1
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $rects $j] c0 d0 c1 d1
            if {$a0 <= $c1 && $c0 <= $a1 && $b0 <= $d1 && $d0 <= $b1} {
                set ri [find_root parent $i]
                set rj [find_root parent $j]
                if {$ri != $rj} { set parent($ri) $rj }
            }
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $n} {incr i} { dict lappend groups [find_root parent $i] [lindex $rects $i] }
    set out {}
    dict for {k group} $groups { lappend out [merge_all $group] }
    return $out
}

proc find_root {arrayname i} {
    upvar $arrayname parent
    while {$parent($i) != $i} { set i $parent($i) }
    return $i
}

# terminals of a piece relative to its cell's origin:
#   pins: list of {side x y net}, side "top" (reaches the channel above) or "bottom"
#   bars: metal1 rectangles that the script adds (the bar that joins the gate fingers)
proc piece_pins {id} {
    global piece
    set info [device_cell $piece($id,type) $piece($id,params)]
    set shapes [dict get $info shapes]
    set pins {}
    set bars {}
    if {$piece($id,kind) eq "r"} {
        set shapes [lsort -real -index 1 $shapes]
        if {[llength $shapes] != 2} { error "$id: resistor with [llength $shapes] metal1 shapes" }
        lassign [lindex $shapes 0] x0 y0 x1 y1
        lappend pins [list bottom [expr {($x0 + $x1) / 2}] [expr {$y0 + 20}] $piece($id,bottom)]
        lassign [lindex $shapes 1] x0 y0 x1 y1
        lappend pins [list top [expr {($x0 + $x1) / 2}] [expr {$y1 - 20}] $piece($id,top)]
    } else {
        set ytop [lindex [lsort -integer -decreasing [lmap s $shapes {lindex $s 3}]] 0]
        set strips {}
        set gates {}
        foreach s $shapes {
            if {[lindex $s 3] == $ytop} { lappend strips $s } else { lappend gates $s }
        }
        set strips [lsort -integer -index 0 $strips]
        set gates [lsort -integer -index 0 $gates]
        if {[llength $strips] != [llength $piece($id,strips)]} {
            error "$id: [llength $strips] source/drain strips drawn for [llength $piece($id,strips)]"
        }
        set nets $piece($id,strips)
        if {$piece($id,flip)} { set nets [lreverse $nets] }
        foreach s $strips net $nets {
            lassign $s x0 y0 x1 y1
            lappend pins [list top [expr {($x0 + $x1) / 2}] [expr {$y1 - 20}] $net]
        }
        set lowest [tcl::mathfunc::min {*}[lmap s $strips {lindex $s 1}]]
        foreach s $gates {
            if {[lindex $s 3] >= $lowest} { error "$id: a gate contact is not below the source/drain strips" }
        }
        set g [merge_all $gates]
        lassign $g x0 y0 x1 y1
        if {[llength $gates] > 1} { lappend bars $g }
        lappend pins [list bottom [expr {($x0 + $x1) / 2}] [expr {$y0 + 20}] $piece($id,gate)]
    }
    return [list $pins $bars]
}

# ---------------------------------------------------------------------------------------------------------
# geometry (internal units)
set gap [u 1.0]          ;# between neighbouring pieces
set tap_gap [u 0.25]     ;# bottom channel to tap strip
set tap_h [u 0.5]        ;# tap strip
set dev_gap [u 0.45]     ;# tap strip to the lowest device (resistors: res_gap)
set res_gap [u 0.8]
set top_gap [u 0.4]      ;# highest device to the channel above
set track_w [u 0.32]
set power_w [u 0.8]
set track_space [u 0.28]
set channel_margin [u 0.15]
set trunk_w [u 0.34]
set trunk_pitch [u 0.7]
set power_trunk_w [u 2.0]

# ---------------------------------------------------------------------------------------------------------
# floorplan: rows from the bottom of the block to its top. A row lists its pieces from left to right.

proc pieces {path} {
    global pieces_of
    if {![dict exists $pieces_of $path]} { error "no device $path" }
    return [dict get $pieces_of $path]
}

set placed [dict create]
proc take {list} {
    global placed
    foreach id $list {
        if {[dict exists $placed $id]} { error "$id placed twice" }
        dict set placed $id 1
    }
    return $list
}

# the devices of one comparator's leaf cell of one kind that no array took, in netlist order
proc rest {prefix kind} {
    global devices pieces_of piece placed
    set out {}
    foreach path $devices {
        if {![string match $prefix/* $path]} { continue }
        foreach id [dict get $pieces_of $path] {
            if {![dict exists $placed $id] && $piece($id,kind) eq $kind} { lappend out $id }
        }
    }
    return $out
}

# a row of A's pieces, then the middle, then B's in mirror order
proc mirrored {a_list middle} {
    return [take [concat $a_list $middle [mirror_of $a_list]]]
}

# B's pieces in the mirror image of A's: reverse order, and each piece's sources and drains swapped sides
proc mirror_of {a_list} {
    global piece
    set b_list {}
    set race {xrace/XM1 xrace/XM5 xrace/XM2 xrace/XM6 xrace/XM3 xrace/XM7 xrace/XM4 xrace/XM8
              xrace/XM9 xrace/XM11 xrace/XM10 xrace/XM12 xrace/XM13 xrace/XM19 xrace/XM14 xrace/XM20
              xrace/XM15 xrace/XM21 xrace/XM16 xrace/XM22}
    foreach id [lreverse $a_list] {
        if {![regsub {^xa/} $id xb/ other]} {
            # the race arbiter's A half against its B half
            regexp {^([^#]*)(#.*)$} $id -> path unit
            set other [dict get $race $path]$unit
        }
        set piece($other,flip) [expr {!$piece($id,flip)}]
        lappend b_list $other
    }
    return $b_list
}

# a single group of pieces centred on x = 0
proc row_groups {kind groups} {
    return [list $kind $groups]
}

proc row1 {kind list} {
    return [list $kind [list [list 0 $list]]]
}

# the width of a list of pieces placed side by side
proc width_of {list} {
    global piece gap
    set width [expr {-$gap}]
    foreach id $list {
        lassign [dict get [device_cell $piece($id,type) $piece($id,params)] bbox] x0 y0 x1 y1
        set width [expr {$width + $x1 - $x0 + $gap}]
    }
    return $width
}

set rows {}

# trim DAC current units: 8 x 10 cells, A on (r + c) even and B on odd, every group of units point-symmetric
# about the centre of the array; c6 and c7, single units, sit on one symmetric pair of cells
set sequence {XM1 XM3 XM4 XM5 XM1 XM3 XM4 XM5 XM6 XM7 c67 XM6 XM1 XM3 XM4 XM5 XM1 XM3 XM4 XM5}
foreach cmp {xa xb} {
    foreach name {XM1 XM3 XM4 XM5 XM6 XM7 XM8 XM9} { set left($cmp,$name) [pieces $cmp/xtrim/$name] }
}
for {set r 0} {$r < 8} {incr r} { for {set c 0} {$c < 10} {incr c} { set cellof($r,$c) "" } }
foreach cmp {xa xb} parity {0 1} {
    set k 0
    for {set r 0} {$r < 4} {incr r} {
        for {set c 0} {$c < 10} {incr c} {
            if {($r + $c) % 2 != $parity} { continue }
            set group [lindex $sequence $k]
            incr k
            if {$group eq "c67"} {
                set first [lindex $left($cmp,XM8) 0]
                set second [lindex $left($cmp,XM9) 0]
            } else {
                set first [lindex $left($cmp,$group) 0]
                set second [lindex $left($cmp,$group) 1]
                set left($cmp,$group) [lrange $left($cmp,$group) 2 end]
            }
            set cellof($r,$c) $first
            set cellof([expr {7 - $r}],[expr {9 - $c}]) $second
        }
    }
}
for {set r 0} {$r < 8} {incr r} {
    set list {}
    for {set c 0} {$c < 10} {incr c} { lappend list $cellof($r,$c) }
    set like [lindex $list 0]
    lappend rows [row1 n [concat [dummy $like] [take $list] [dummy $like]]]
}

# resistors: one row, mirror-symmetric about the centre; each side holds the first half of every resistor's
# segments, the other side the second half, A and B interleaved
set half {}
foreach {a b} {
    xtrim/XR2 xtrim/XR2 xtrim/XR4 xtrim/XR4 xtrim/XR2 xtrim/XR2 xtrim/XR4 xtrim/XR4
    xtrim/XR1 xtrim/XR1 xtrim/XR3 xtrim/XR3
    xpre/XR3 xpre/XR3 xpre/XR4 xpre/XR4
    xpre/XR1 xpre/XR1 xpre/XR2 xpre/XR2
} { lappend half [list xa/$a xb/$b] }
set left_side {}
set right_side {}
foreach pair $half {
    foreach path $pair {
        set list [pieces $path]
        set k [llength $list]
        # A's segments 1..k/2 on the left from the outside in, k/2+1..k on the right from the inside out
        if {![info exists used($path)]} { set used($path) 0 }
        set i $used($path)
        incr used($path)
        set j [expr {$k - 1 - $i}]
        # B's chains run the other way, so that each comparator's ends lie on its own side
        if {[string match xb/* $path]} { lassign [list $i $j] j i }
        lappend left_side [lindex $list $i]
        set right_side [linsert $right_side 0 [lindex $list $j]]
    }
}
set like [lindex $left_side 0]
set res_row [row1 r [concat [dummy $like] [dummy $like] [take $left_side] [take $right_side] [dummy $like] [dummy $like]]]

# preamplifier input pairs: cross-quad of A and B in two rows, dummies at the ends
set a1 [pieces xa/xpre/XM1]; set a2 [pieces xa/xpre/XM2]
set b1 [pieces xb/xpre/XM1]; set b2 [pieces xb/xpre/XM2]
set lower [list [lindex $a1 0] [lindex $b1 0] [lindex $a2 0] [lindex $b2 0] [lindex $a1 1] [lindex $b1 1] [lindex $a2 1] [lindex $b2 1]]
set upper [list [lindex $b2 2] [lindex $a2 2] [lindex $b1 2] [lindex $a1 2] [lindex $b2 3] [lindex $a2 3] [lindex $b1 3] [lindex $a1 3]]
set in_lower [row1 n [concat [dummy [lindex $a1 0]] [take $lower] [dummy [lindex $a1 0]]]]
set in_upper [row1 n [concat [dummy [lindex $a1 0]] [take $upper] [dummy [lindex $a1 0]]]]

# the pieces of one comparator's devices, by their names in the leaf cell
proc named {prefix names} {
    set out {}
    foreach name $names { set out [concat $out [pieces $prefix/$name]] }
    return $out
}

# the latch cores: the input pair, cross-coupled pairs, resets and x/y inverters of each comparator, mirror-
# symmetric about the comparator's own axis (x side left in A), on two rows whose axes line up; B is A's
# mirror image about the centre of the block
set core_n_left {XM1 XM2 XM13 XM4}
set core_p_left {XM10 XM8 XM12 XM6}
set partner {XM13 XM15 XM2 XM3 XM4 XM5 XM1 XM1 XM12 XM14 XM10 XM11 XM8 XM9 XM6 XM7}
proc core {left} {
    global partner piece
    set l {}
    set r {}
    foreach name $left {
        set list [pieces xa/xlatch/$name]
        set other [pieces xa/xlatch/[dict get $partner $name]]
        if {$other eq $list} {
            # one device split in two units, one on each side
            set half [expr {[llength $list] / 2}]
            set other [lrange $list $half end]
            set list [lrange $list 0 [expr {$half - 1}]]
        }
        foreach id $list { set piece($id,flip) 0 }
        foreach id $other { set piece($id,flip) 1 }
        set l [concat $l $list]
        set r [concat [lreverse $other] $r]
    }
    return [concat $l $r]
}
set core_n [core $core_n_left]
set core_p [core $core_p_left]
# above the cores: the done gate and the set-reset stage, the devices that xb drives left of the axis and those
# that yb drives right of it, so that xb and yb stay short; the race arbiter between A and B
# the trim DAC's output switches: the pp side left of the core, the pn side right of it
set trim_l [named xa/xtrim {XM30 XM28}]
set trim_r [named xa/xtrim {XM29 XM31}]
foreach id $trim_r { set piece($id,flip) 1 }
# the set-reset stage and done gate: the devices that xb drives left of the axis and their mirror images, those
# that yb drives, right of it, so that xb and yb stay short and alike; the done gate's inverter on the axis.
# The race arbiter is one group in the middle, its A half the mirror image of its B half about x = 0, with the
# two nand gates innermost so that na and nb stay short and alike; the winb inverter on the axis
proc sr_side {left} {
    global piece
    set partner {XM30 XM40 XM27 XM37 XM23 XM33 XM32 XM22 XM26 XM36 XM16 XM17
                 XM31 XM41 XM29 XM39 XM25 XM35 XM34 XM24 XM28 XM38 XM18 XM19}
    set l {}
    set r {}
    foreach name $left {
        set list [pieces xa/xlatch/$name]
        set other [pieces xa/xlatch/[dict get $partner $name]]
        foreach id $list { set piece($id,flip) 0 }
        foreach id $other { set piece($id,flip) 1 }
        set l [concat $l $list]
        set r [concat [lreverse $other] $r]
    }
    return [list $l $r]
}
lassign [sr_side {XM30 XM27 XM23 XM32 XM26 XM16}] sr_p_left sr_p_right
lassign [sr_side {XM31 XM29 XM25 XM34 XM28 XM18}] sr_n_left sr_n_right
set sr_p_mid [named xa/xlatch XM20]
set sr_n_mid [named xa/xlatch XM21]
set race_p_left [named xrace {XM13 XM14 XM9 XM2 XM1}]
set race_n_left [named xrace {XM15 XM16 XM10 XM4 XM3}]
set race_p [concat $race_p_left [named xrace XM17] [mirror_of $race_p_left]]
set race_n [concat $race_n_left [named xrace XM18] [mirror_of $race_n_left]]
set core_x 0
foreach list [list $core_n $core_p] {
    set core_x [expr {max($core_x, [width_of $list] / 2 + [u 2.0])}]
}
foreach right [list $sr_p_right $sr_n_right] mid [list $sr_p_mid $sr_n_mid] race [list $race_p $race_n] {
    set core_x [expr {max($core_x, [width_of $race] / 2 + [u 2.0] + [width_of $right] + $gap + [width_of $mid] / 2)}]
}
set core_x [expr {max($core_x, [width_of $core_p] / 2 + [u 3.0] + [width_of $trim_r])}]
set core_x [expr {int(ceil(double($core_x) / $trunk_pitch)) * $trunk_pitch}]
set trim_dx [expr {[width_of $core_p] / 2 + [u 1.5] + [width_of $trim_l] / 2}]
set n_core [row_groups n [list [list -$core_x [take $core_n]] [list $core_x [take [mirror_of $core_n]]]]]
set p_core [row_groups p [list [list [expr {-$core_x - $trim_dx}] [take $trim_l]] [list -$core_x [take $core_p]] \
    [list [expr {-$core_x + $trim_dx}] [take $trim_r]] [list [expr {$core_x - $trim_dx}] [take [mirror_of $trim_r]]] \
    [list $core_x [take [mirror_of $core_p]]] [list [expr {$core_x + $trim_dx}] [take [mirror_of $trim_l]]]]]
proc sr_row {kind left mid right race} {
    global core_x gap
    set half [expr {[width_of $mid] / 2 + $gap}]
    set cl [expr {$core_x + $half + [width_of $left] / 2}]
    set cr [expr {$core_x - $half - [width_of $right] / 2}]
    set groups [list [list -$cl [take $left]] [list -$core_x [take $mid]] [list -$cr [take $right]] [list 0 [take $race]]]
    lappend groups [list $cr [take [mirror_of $right]]] [list $core_x [take [mirror_of $mid]]] [list $cl [take [mirror_of $left]]]
    return [row_groups $kind $groups]
}
set p_sr [sr_row p $sr_p_left $sr_p_mid $sr_p_right $race_p]
set n_sr [sr_row n $sr_n_left $sr_n_mid $sr_n_right $race_n]
# pairs of nets whose trunks mirror each other about a core's axis
set trunk_pairs {}
foreach cmp {xa xb} axis [list -$core_x $core_x] {
    foreach {a b} {xlatch/x xlatch/y xlatch/p xlatch/q xlatch/xb xlatch/yb xtrim/busp xtrim/busn xtrim/mp xtrim/mn} {
        lappend trunk_pairs [list $cmp/$a $cmp/$b $axis]
    }
    # the preamplifier outputs reach devices all over the block: their trunks close to the axis
    lappend trunk_pairs [list $cmp/pp $cmp/pn $axis near]
}
# the latch clocks on the axes of their cores
set axis_nets [list latch_a -$core_x latch_b $core_x]

# trim switches and logic and the preamplifier's bias mirror, tail switches and logic, n-channel
lappend rows [row1 n [mirrored [concat [rest xa/xtrim n] [rest xa/xpre n]] {}]]
# trim and preamplifier logic and the preamplifier's load switches, p-channel
lappend rows [row1 p [mirrored [concat [rest xa/xtrim p] [rest xa/xpre p]] {}]]
lappend rows $res_row
set r_in [llength $rows]
lappend rows $in_lower
lappend rows $in_upper
lappend rows $n_core
lappend rows $p_core
lappend rows $p_sr
lappend rows $n_sr

# every piece must be placed
foreach path $devices {
    foreach id [dict get $pieces_of $path] {
        if {![dict exists $placed $id]} { error "$id is not placed" }
    }
}

# ---------------------------------------------------------------------------------------------------------
# x of every piece: each group of a row centred on its own x
set nrows [llength $rows]
set xmin 0
set xmax 0
for {set r 0} {$r < $nrows} {incr r} {
    lassign [lindex $rows $r] kind groups
    set height 0
    set row($r,left) ""
    foreach group $groups {
        lassign $group centre list
        set width [width_of $list]
        set x [expr {$centre - $width / 2}]
        if {$row($r,left) eq ""} { set row($r,left) [expr {$x - [u 1.0]}] }
        foreach id $list {
            set info [device_cell $piece($id,type) $piece($id,params)]
            lassign [dict get $info bbox] x0 y0 x1 y1
            # origin of the piece's cell, and its bottom edge relative to the row's device line
            set piece($id,ox) [expr {$x - $x0}]
            set piece($id,oy) [expr {-$y0}]
            set piece($id,row) $r
            set x [expr {$x + ($x1 - $x0) + $gap}]
            set height [expr {max($height, $y1 - $y0)}]
        }
    }
    set row($r,right) [expr {$x - $gap + [u 1.0]}]
    set row($r,height) $height
    set row($r,list) {}
    foreach group $groups { set row($r,list) [concat $row($r,list) [lindex $group 1]] }
    set xmin [expr {min($xmin, $row($r,left))}]
    set xmax [expr {max($xmax, $row($r,right))}]
}
set xmin [expr {$xmin - [u 1.0]}]
set xmax [expr {$xmax + [u 1.0]}]
puts "LAYOUT: $nrows rows, [expr {($xmax - $xmin) / 200.0}] um wide inside the power trunks"

# power trunks outside the rows
set power_x(VSS,left) [expr {$xmin - [u 3.0]}]
set power_x(VDD,left) [expr {$xmin - [u 6.0]}]
set power_x(VSS,right) [expr {$xmax + [u 3.0]}]
set power_x(VDD,right) [expr {$xmax + [u 6.0]}]

# pins: per channel, the stubs {x ypin net}; channel 2r is below row r, 2r+1 above it
set nch [expr {2 * $nrows}]
for {set c 0} {$c < $nch} {incr c} { set stubs($c) {} }
for {set r 0} {$r < $nrows} {incr r} {
    set kind [lindex $rows $r 0]
    set list $row($r,list)
    set row($r,bars) {}
    foreach id $list {
        lassign [piece_pins $id] pins bars
        foreach pin $pins {
            lassign $pin side x y net
            set c [expr {$side eq "top" ? 2 * $r + 1 : 2 * $r}]
            # y relative to the row's device line (bottom of the devices)
            lappend stubs($c) [list [expr {$piece($id,ox) + $x}] [expr {$piece($id,oy) + $y}] $net]
        }
        foreach bar $bars {
            lassign $bar x0 y0 x1 y1
            lappend row($r,bars) [list [expr {$piece($id,ox) + $x0}] [expr {$piece($id,oy) + $y0}] \
                                      [expr {$piece($id,ox) + $x1}] [expr {$piece($id,oy) + $y1}]]
        }
    }
    # the tap strip reaches the channel below at both ends
    set tapnet [expr {$kind eq "p" ? "VDD" : "VSS"}]
    set row($r,tapnet) $tapnet
    set row($r,dev_gap) [expr {$kind eq "r" ? $res_gap : $dev_gap}]
    set ytap [expr {-$row($r,dev_gap) - $tap_h / 2}]
    lappend stubs([expr {2 * $r}]) [list [expr {$row($r,left) + [u 0.5]}] $ytap $tapnet]
    lappend stubs([expr {2 * $r}]) [list [expr {$row($r,right) - [u 0.5]}] $ytap $tapnet]
}

# nets per channel
set power {VDD VSS}
for {set c 0} {$c < $nch} {incr c} {
    set netsin($c) {}
    foreach s $stubs($c) {
        set net [lindex $s 2]
        if {[lsearch -exact $netsin($c) $net] < 0} { lappend netsin($c) $net }
    }
}
set allnets {}
for {set c 0} {$c < $nch} {incr c} {
    foreach net $netsin($c) {
        if {![info exists chans($net)]} { set chans($net) {}; lappend allnets $net }
        lappend chans($net) $c
    }
}
foreach port $ports {
    if {![info exists chans($port)]} { error "port $port reaches no device" }
}

# trunks: one x for every net that needs one, free over the channels that it spans (ports to the nearest edge)
set trunk_slots [dict create]
proc slot_free {slot lo hi} {
    global trunk_slots
    foreach s [list [expr {$slot - 1}] $slot [expr {$slot + 1}]] {
        if {![dict exists $trunk_slots $s]} { continue }
        foreach span [dict get $trunk_slots $s] {
            lassign $span a b
            if {$a <= $hi && $lo <= $b} { return 0 }
        }
    }
    return 1
}
# a rough height of each channel's middle, before the tracks are known, to send each port to its nearer edge
set y_est 0
for {set r 0} {$r < $nrows} {incr r} {
    set c_mid([expr {2 * $r}]) [expr {$y_est + [u 2.0]}]
    set y_est [expr {$y_est + [u 4.0] + $tap_gap + $tap_h + $row($r,dev_gap) + $row($r,height) + $top_gap}]
    set c_mid([expr {2 * $r + 1}]) [expr {$y_est + [u 2.0]}]
    set y_est [expr {$y_est + [u 4.0]}]
}
set forced [dict create]
set trunk_list {}
foreach net $allnets {
    if {[lsearch -exact $power $net] >= 0} { continue }
    set lo [tcl::mathfunc::min {*}$chans($net)]
    set hi [tcl::mathfunc::max {*}$chans($net)]
    set isport [expr {[lsearch -exact $ports $net] >= 0}]
    if {$lo == $hi && !$isport} { continue }
    if {$isport} {
        if {$c_mid($lo) > $y_est - $c_mid($hi)} { set hi $nch } else { set lo -1 }
    }
    lappend trunk_list [list $net $lo $hi]
}
# inp and inn: mirror images at both sides of the input array
set in_x [expr {max(-$row($r_in,left), $row($r_in,right)) + [u 1.0]}]
set slot_in [expr {int(ceil(double($in_x) / $trunk_pitch))}]
foreach {net slot} [list inp [expr {-$slot_in}] inn $slot_in] {
    dict set forced $net $slot
}
foreach {net x} $axis_nets {
    dict set forced $net [expr {$x / $trunk_pitch}]
}
set trunk_list [lsort -command {apply {{a b} {
    expr {([lindex $b 2] - [lindex $b 1]) - ([lindex $a 2] - [lindex $a 1])}}}} $trunk_list]
# the forced ones first
set first {}
set later {}
set latch {}
foreach item $trunk_list {
    if {[dict exists $forced [lindex $item 0]]} {
        lappend first $item
    } elseif {[regexp {^x[ab]/xlatch/[xy]$} [lindex $item 0]]} {
        lappend latch $item
    } else {
        lappend later $item
    }
}
# then the latch nodes x and y, whose wiring sets the decision time
set trunk_list [concat $first $latch $later]
set slot_min [expr {int(ceil(double($xmin + [u 1.0]) / $trunk_pitch))}]
set slot_max [expr {int(floor(double($xmax - [u 1.0]) / $trunk_pitch))}]
set pair_of [dict create]
foreach item $trunk_list { set span([lindex $item 0]) [lrange $item 1 2] }
foreach pair $trunk_pairs {
    lassign $pair a b axis
    if {![info exists span($a)] || ![info exists span($b)]} { continue }
    dict set pair_of $a [list $b $axis [lindex $pair 3]]
    dict set pair_of $b [list $a $axis [lindex $pair 3]]
}
proc want_slot {net} {
    global chans stubs trunk_pitch
    set xs {}
    foreach c $chans($net) { foreach s $stubs($c) { if {[lindex $s 2] eq $net} { lappend xs [lindex $s 0] } } }
    set xs [lsort -integer $xs]
    return [expr {int(round(double([lindex $xs [expr {[llength $xs] / 2}]]) / $trunk_pitch))}]
}
proc set_trunk {net slot} {
    global trunk trunk_slots trunk_pitch span
    lassign $span($net) lo hi
    dict lappend trunk_slots $slot [list $lo $hi]
    set trunk($net) [list [expr {$slot * $trunk_pitch}] $lo $hi]
}
# A's and B's own nets: xa/NAME and xb/NAME
proc counterpart {net} {
    if {[regsub {^xa/} $net xb/ other] || [regsub {^xb/} $net xa/ other]} { return $other }
    set ports {latch_a latch_b mod_a mod_b ln_a ln_b half_a half_b ibias_a ibias_b iref_a iref_b da db
               da_n db_n done_a done_b code_a4 code_b4 code_a3 code_b3 code_a2 code_b2 code_a1 code_b1 code_a0 code_b0}
    foreach {a b} $ports {
        if {$net eq $a} { return $b }
        if {$net eq $b} { return $a }
    }
    return ""
}
# a group of trunks {net slot ...} fits when every slot is free and no two of its own overlapping trunks touch
proc group_fits {group} {
    global span slot_min slot_max
    foreach {net slot} $group {
        lassign $span($net) lo hi
        if {$slot < $slot_min || $slot > $slot_max || ![slot_free $slot $lo $hi]} { return 0 }
        # each comparator's own nets stay on its own half of the block
        if {([string match xa/* $net] && $slot > -1) || ([string match xb/* $net] && $slot < 1)} { return 0 }
    }
    foreach {n1 s1} $group {
        foreach {n2 s2} $group {
            if {$n1 eq $n2} { continue }
            lassign $span($n1) a1 b1
            lassign $span($n2) a2 b2
            if {abs($s1 - $s2) < 2 && $a1 <= $b2 && $a2 <= $b1} { return 0 }
        }
    }
    return 1
}
# the group that a candidate slot gives: the net, its partner about an axis, and the other comparator's
# counterparts at the mirror image (where wanted)
proc candidate {net slot mirror} {
    global pair_of trunk_pitch span trunk
    set group [list $net $slot]
    if {[dict exists $pair_of $net]} {
        lassign [dict get $pair_of $net] other axis how
        lappend group $other [expr {2 * $axis / $trunk_pitch - $slot}]
    }
    if {$mirror} {
        foreach {n s} $group {
            set m [counterpart $n]
            if {$m ne "" && [info exists span($m)] && ![info exists trunk($m)]} { lappend group $m [expr {-$s}] }
        }
    }
    return $group
}
# VSS guard trunks two slots either side of inp and inn over their whole span. Without them the latch's
# held decision and done nets of one comparator ran beside one input only, and moved it by about 0.2 mV
# with every new decision.
set guards {}
foreach net {inp inn} {
    set slot [dict get $forced $net]
    foreach side {-2 2} {
        lappend guards [list $net [expr {$slot + $side}]]
        dict lappend trunk_slots [expr {$slot + $side}] $span($net)
    }
}
foreach item $trunk_list {
    lassign $item net lo hi
    if {[info exists trunk($net)]} { continue }
    if {[dict exists $forced $net]} {
        set group [candidate $net [dict get $forced $net] 0]
        if {![group_fits $group]} { error "trunk of $net collides" }
    } else {
        if {[dict exists $pair_of $net] && [lindex [dict get $pair_of $net] 2] eq "near"} {
            set want [expr {[lindex [dict get $pair_of $net] 1] / $trunk_pitch - 2}]
        } else {
            set want [want_slot $net]
        }
        set group ""
        foreach mirror {1 0} {
            for {set d 0} {$d < 2000 && $group eq ""} {incr d} {
                foreach slot [list [expr {$want + $d}] [expr {$want - $d}]] {
                    set try [candidate $net $slot $mirror]
                    if {[group_fits $try]} { set group $try; break }
                }
            }
            if {$group ne ""} { break }
        }
        if {$group eq ""} { error "no room for the trunk of $net" }
    }
    foreach {n slot} $group { set_trunk $n $slot }
}

proc track_fits {intervals a b} {
    global track_space
    foreach iv $intervals {
        lassign $iv c d
        if {$c <= $b + $track_space && $a <= $d + $track_space} { return 0 }
    }
    return 1
}

# tracks: per channel, intervals packed from the row outwards, power first over the whole width
for {set c 0} {$c < $nch} {incr c} {
    set intervals {}
    set tracks($c) {}
    foreach net $netsin($c) {
        if {[lsearch -exact $power $net] >= 0} { continue }
        set xs {}
        foreach s $stubs($c) { if {[lindex $s 2] eq $net} { lappend xs [lindex $s 0] } }
        if {[info exists trunk($net)]} { lappend xs [lindex $trunk($net) 0] }
        set a [expr {[tcl::mathfunc::min {*}$xs] - [u 0.25]}]
        set b [expr {[tcl::mathfunc::max {*}$xs] + [u 0.25]}]
        lappend intervals [list $net $a $b]
    }
    # those across the middle first, then the left half from its left end and the right half from its right
    # end, so that mirror-image nets of A and B get mirror-image tracks
    set iv_across {}
    set iv_left {}
    set iv_right {}
    foreach item $intervals {
        lassign $item net a b
        if {$b < 0} {
            lappend iv_left $item
        } elseif {$a > 0} {
            lappend iv_right [list $net $a $b [expr {-$b}]]
        } else {
            lappend iv_across $item
        }
    }
    set intervals [concat [lsort -integer -index 1 $iv_across] [lsort -integer -index 1 $iv_left] \
                          [lmap item [lsort -integer -index 3 $iv_right] {lrange $item 0 2}]]
    # the preamplifier outputs nearest the row and the latch clocks next to them: neither then runs beside
    # one latch node of a comparator and not the other
    # and where a latch's x and y both cross its axis (the gates of the cross-coupled pairs), the clock runs
    # between them, x nearer the n row and y nearer the p row
    set first {}
    set order [expr {[lindex $rows [expr {$c / 2}] 0] eq "p" ? {y clock x} : {x clock y}}]
    foreach kind $order { set bykind($kind) {} }
    set others {}
    foreach item $intervals {
        set net [lindex $item 0]
        if {[regexp {^x([ab])/p([pn])$} $net -> cmp which]} {
            # pp nearer the row than pn above the lower row of the input array, pn nearer above the upper one
            set rank [expr {($which eq "n") ^ ($c == 2 * $r_in + 3)}]
            lappend first [list $rank $item]
        } elseif {[regexp {^latch_[ab]$} $net]} {
            lappend bykind(clock) $item
        } elseif {[regexp {^x[ab]/xlatch/([xy])$} $net -> which]} {
            lappend bykind($which) $item
        } else {
            lappend others $item
        }
    }
    # inp and inn: inp nearer the lower row of the input array, inn nearer the upper one
    set inputs {}
    foreach net [expr {$c == 2 * $r_in ? {inp inn} : {inn inp}}] {
        foreach item $others { if {[lindex $item 0] eq $net} { lappend inputs $item } }
    }
    set others [lmap item $others {expr {[lindex $item 0] in {inp inn} ? [continue] : $item}}]
    set first [lmap pair [lsort -integer -index 0 $first] {lindex $pair 1}]
    set intervals [concat $inputs $first]
    foreach kind $order { set intervals [concat $intervals $bykind($kind)] }
    set intervals [concat $intervals $others]
    set taken {}
    set assigned {}
    foreach item $intervals {
        lassign $item net a b
        set t ""
        if {[dict exists $pair_of $net]} {
            set other [lindex [dict get $pair_of $net] 0]
            if {[info exists track_of($c,$other)] && [track_fits [lindex $taken $track_of($c,$other)] $a $b]} {
                set t $track_of($c,$other)
            }
        }
        if {$t eq ""} {
            for {set t 0} {$t < [llength $taken]} {incr t} {
                if {[track_fits [lindex $taken $t] $a $b]} { break }
            }
        }
        if {$t == [llength $taken]} { lappend taken {} }
        lset taken $t [concat [lindex $taken $t] [list [list $a $b]]]
        set track_of($c,$net) $t
        lappend assigned [list $net $t $a $b]
    }
    set ends $taken
    set ntr [llength $ends]
    set power_here {}
    foreach net $power { if {[lsearch -exact $netsin($c) $net] >= 0} { lappend power_here $net } }
    set height [expr {2 * $channel_margin}]
    # offsets from the edge of the channel nearest the row
    # signal tracks nearest the row, the power tracks beyond them
    set offset $channel_margin
    foreach item $assigned {
        lassign $item net t a b
        lappend tracks($c) [list $net [expr {$offset + $t * ($track_w + $track_space) + $track_w / 2}] $track_w $a $b]
    }
    set offset [expr {$offset + $ntr * ($track_w + $track_space)}]
    foreach net $power_here {
        set x0 [expr {$power_x($net,left) - $power_trunk_w / 2 - [u 0.25]}]
        set x1 [expr {$power_x($net,right) + $power_trunk_w / 2 + [u 0.25]}]
        lappend tracks($c) [list $net [expr {$offset + $power_w / 2}] $power_w $x0 $x1]
        set offset [expr {$offset + $power_w + $track_space}]
    }
    set ch_h($c) [expr {$offset - $track_space + $channel_margin}]
    if {$ch_h($c) < 2 * $channel_margin} { set ch_h($c) [expr {2 * $channel_margin}] }
}

for {set c 0} {$c < $nch} {incr c} {
    puts "LAYOUT: channel $c: [llength $tracks($c)] tracks, [expr {$ch_h($c) / 200.0}] um"
}

# y of every channel and row
set y 0
for {set r 0} {$r < $nrows} {incr r} {
    set c [expr {2 * $r}]
    set ch_y0($c) $y
    set ch_y1($c) [expr {$y + $ch_h($c)}]
    set y [expr {$y + $ch_h($c) + $tap_gap + $tap_h + $row($r,dev_gap)}]
    set row($r,y) $y
    set y [expr {$y + $row($r,height) + $top_gap}]
    set c [expr {2 * $r + 1}]
    set ch_y0($c) $y
    set ch_y1($c) [expr {$y + $ch_h($c)}]
    set y [expr {$y + $ch_h($c) + [u 0.3]}]
}
for {set r 0} {$r < $nrows} {incr r} {
    puts "LAYOUT: row $r at y [expr {$row($r,y) / 200.0}] um, [expr {$row($r,height) / 200.0}] um high"
}
puts "LAYOUT: latch axes at x = +-[expr {$core_x / 200.0}] um"
set ymin [expr {-[u 1.0]}]
set ymax [expr {$y + [u 0.4]}]

# absolute y of a track: bottom channels count from their top edge (next to the row), top ones from below
proc track_y {c offset} {
    global ch_y0 ch_y1
    if {$c % 2 == 0} { return [expr {$ch_y1($c) - $offset}] }
    return [expr {$ch_y0($c) + $offset}]
}

# ---------------------------------------------------------------------------------------------------------
# drawing
load cmp_pair
box values 0 0 0 0

set count 0
for {set r 0} {$r < $nrows} {incr r} {
    set kind [lindex $rows $r 0]
    foreach id $row($r,list) {
        set info [device_cell $piece($id,type) $piece($id,params)]
        lassign [dict get $info bbox] x0 y0 x1 y1
        set llx [expr {$piece($id,ox) + $x0}]
        set lly [expr {$row($r,y) + $piece($id,oy) + $y0}]
        box values $llx $lly $llx $lly
        getcell [dict get $info cell]
        regsub -all {[^A-Za-z0-9_]} $id _ name
        identify $name
        incr count
    }
    foreach bar $row($r,bars) {
        lassign $bar x0 y0 x1 y1
        rect metal1 $x0 [expr {$row($r,y) + $y0}] $x1 [expr {$row($r,y) + $y1}]
    }
    # tap strip
    set ty0 [expr {$row($r,y) - $row($r,dev_gap) - $tap_h}]
    set ty1 [expr {$row($r,y) - $row($r,dev_gap)}]
    set tx0 $row($r,left)
    set tx1 $row($r,right)
    if {$kind eq "p"} { set diff nsd; set cont nsc } else { set diff psd; set cont psc }
    rect $diff $tx0 $ty0 $tx1 $ty1
    rect $cont [expr {$tx0 + [u 0.2]}] [expr {$ty0 + [u 0.165]}] [expr {$tx1 - [u 0.2]}] [expr {$ty1 - [u 0.165]}]
    rect locali $tx0 $ty0 $tx1 $ty1
    foreach xe [list [expr {$tx0 + [u 0.5]}] [expr {$tx1 - [u 0.5]}]] {
        rect mcon [expr {$xe - [u 0.085]}] [expr {$ty0 + [u 0.165]}] [expr {$xe + [u 0.085]}] [expr {$ty1 - [u 0.165]}]
        rect metal1 [expr {$xe - [u 0.2]}] $ty0 [expr {$xe + [u 0.2]}] $ty1
    }
    if {$kind eq "p"} {
        rect nwell [expr {$tx0 - [u 0.4]}] [expr {$ty0 - [u 0.4]}] [expr {$tx1 + [u 0.4]}] [expr {$row($r,y) + $row($r,height) + [u 0.4]}]
    }
}
puts "LAYOUT: $count pieces placed"

# stubs, vias and tracks
for {set c 0} {$c < $nch} {incr c} {
    set r [expr {$c / 2}]
    foreach t $tracks($c) {
        lassign $t net offset w a b
        set ty [track_y $c $offset]
        set track_at($c,$net) $ty
        rect metal2 $a [expr {$ty - $w / 2}] $b [expr {$ty + $w / 2}]
    }
    foreach s $stubs($c) {
        lassign $s x ypin net
        set ypin [expr {$row($r,y) + $ypin}]
        set ty $track_at($c,$net)
        if {$c % 2 == 0} {
            rect metal1 [expr {$x - [u 0.13]}] [expr {$ty - [u 0.18]}] [expr {$x + [u 0.13]}] $ypin
        } else {
            rect metal1 [expr {$x - [u 0.13]}] $ypin [expr {$x + [u 0.13]}] [expr {$ty + [u 0.18]}]
        }
        rect via1 [expr {$x - [u 0.13]}] [expr {$ty - [u 0.13]}] [expr {$x + [u 0.13]}] [expr {$ty + [u 0.13]}]
    }
}

# trunks
proc edge_y {c} {
    global ymin ymax nch ch_y0
    if {$c < 0} { return $ymin }
    if {$c >= $nch} { return $ymax }
    return $ch_y0($c)
}
set labels {}
foreach net [array names trunk] {
    lassign $trunk($net) x lo hi
    set ys {}
    for {set c 0} {$c < $nch} {incr c} {
        if {[info exists track_at($c,$net)]} {
            set ty $track_at($c,$net)
            lappend ys $ty
            rect via2 [expr {$x - [u 0.14]}] [expr {$ty - [u 0.14]}] [expr {$x + [u 0.14]}] [expr {$ty + [u 0.14]}]
        }
    }
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - [u 0.2]}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + [u 0.2]}]
    if {$lo < 0} { set y0 $ymin }
    if {$hi >= $nch} { set y1 $ymax }
    rect metal3 [expr {$x - $trunk_w / 2}] $y0 [expr {$x + $trunk_w / 2}] $y1
    set trunk_y($net) [list $y0 $y1]
    if {[lsearch -exact $ports $net] >= 0} {
        if {$lo < 0} { set ly $ymin } else { set ly [expr {$ymax - [u 0.5]}] }
        lappend labels [list $net metal3 [expr {$x - $trunk_w / 2}] $ly [expr {$x + $trunk_w / 2}] [expr {$ly + [u 0.5]}]]
    }
}

# guards: via2 onto every VSS track that they cross
foreach guard $guards {
    lassign $guard net slot
    set x [expr {$slot * $trunk_pitch}]
    lassign $trunk_y($net) y0 y1
    rect metal3 [expr {$x - $trunk_w / 2}] $y0 [expr {$x + $trunk_w / 2}] $y1
    set joined 0
    for {set c 0} {$c < $nch} {incr c} {
        if {![info exists track_at($c,VSS)]} { continue }
        set ty $track_at($c,VSS)
        if {$ty < $y0 || $ty > $y1} { continue }
        rect via2 [expr {$x - [u 0.14]}] [expr {$ty - [u 0.14]}] [expr {$x + [u 0.14]}] [expr {$ty + [u 0.14]}]
        incr joined
    }
    if {$joined == 0} { error "the guard at x [expr {$x / 200.0}] crosses no VSS track" }
}

# power: trunks at both sides, via2 onto every power track
foreach net $power {
    foreach side {left right} {
        set x $power_x($net,$side)
        rect metal3 [expr {$x - $power_trunk_w / 2}] $ymin [expr {$x + $power_trunk_w / 2}] $ymax
        for {set c 0} {$c < $nch} {incr c} {
            if {![info exists track_at($c,$net)]} { continue }
            set ty $track_at($c,$net)
            rect via2 [expr {$x - $power_trunk_w / 2 + [u 0.1]}] [expr {$ty - $power_w / 2 + [u 0.05]}] \
                      [expr {$x + $power_trunk_w / 2 - [u 0.1]}] [expr {$ty + $power_w / 2 - [u 0.05]}]
        }
    }
    set x $power_x($net,left)
    lappend labels [list $net metal3 [expr {$x - $power_trunk_w / 2}] [expr {$ymax - [u 2.0]}] [expr {$x + $power_trunk_w / 2}] $ymax]
}

# port labels, in the order of the .subckt line
foreach port $ports {
    foreach l $labels {
        lassign $l net layer x0 y0 x1 y1
        if {$net ne $port} { continue }
        box values $x0 $y0 $x1 $y1
        label $net c $layer
    }
}

select top cell
lassign [box values] bx0 by0 bx1 by1
puts "LAYOUT: block [expr {($bx1 - $bx0) / 200.0}] x [expr {($by1 - $by0) / 200.0}] um"
gds write $out/cmp_pair.gds
puts "LAYOUT: wrote $out/cmp_pair.gds"
quit -noprompt
