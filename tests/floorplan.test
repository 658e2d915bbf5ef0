package require tcltest
namespace import ::tcltest::*
tcltest::configure {*}$argv

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root hardening floorplan.tcl]
spec::init [file join $root spec eghv.tcl]
set cases [file join $root tests cases]
set sketch $floorplan::sketch
set cdl_text [read_text [file join $root cdl eg_rhllat_1.cdl]]

set scratch [scratch_dir floorplan]
file mkdir $scratch

# SKETCH EDITS
# The sketch with island INDEX (from 1) of BAND replaced by ISLANDS, or taken out with none
proc replaced {sketch band index args} {
    set position [expr {$index - 1}]
    dict set sketch $band [lreplace [dict get $sketch $band] $position $position {*}$args]
    return $sketch
}

proc moved {sketch band index x} {
    set island [lindex [dict get $sketch $band] [expr {$index - 1}]]
    return [replaced $sketch $band $index [list $x [lindex $island 1]]]
}

# Island INDEX of BAND as floorplan::layout gives it
proc island {layout band index} {
    foreach island [dict get $layout islands] {
        if {[dict get $island band] eq $band && [dict get $island index] == $index} {
            return $island
        }
    }
    error "the layout has no island $index of $band"
}

proc added {sketch band island} {
    dict set sketch $band [lsort -real -index 0 [concat [dict get $sketch $band] [list $island]]]
    return $sketch
}

# A sketch of only the given bands, with one column out of the way
proc small {args} {
    set result {columns 30 top_nmos {} top_pmos {} bottom_pmos {} bottom_nmos {}}
    foreach {band islands} $args {
        dict set result $band $islands
    }
    return $result
}

# The check's error without its leading tool and cell, or ok
proc problems {sketch} {
    if {[catch {floorplan::check $sketch} message]} {
        return [regsub {^floorplan: eg_rhllat_1: } $message {}]
    }
    return $message
}

# TW4 taken out of the chain of TN6 and I3N in the top NMOS band, so that it can be placed apart
proc without_tw4 {sketch} {
    return [replaced $sketch top_nmos 1 {1.85 {DBUF I3N VSS I3N DBUF}} {4.73 {S4 TN6 F4}}]
}

# GEOMETRY
test floorplan-bands {the four bands of the double-height template, the top row mirrored about VDD} -body {
    lmap name {bottom_nmos bottom_pmos top_pmos top_nmos} {
        lassign [floorplan::band $name] type bottom top
        format "%s %.2f %.2f" $type $bottom $top
    }
} -result {{n 0.30 1.06} {p 2.30 3.20} {p 4.36 5.26} {n 6.50 7.26}}

test floorplan-band-unknown {an unknown band is refused} -body {
    floorplan::band middle
} -returnCodes error -result {floorplan: no band middle; give one of top_nmos, top_pmos, bottom_pmos, bottom_nmos}

# End strips of 0.365 um, gates of 0.45 um and a shared strip of 0.51 um, centred in the band
test floorplan-strips-chain {strips of a two-gate NMOS chain} -body {
    floorplan::strips [small bottom_nmos {{0.13 {F1 TN7 F2 TN3 VSS}}}]
} -result {{F1 0.13 0.455 0.495 0.905 bottom_nmos 1} {F2 0.945 0.455 1.455 0.905 bottom_nmos 1} {VSS 1.905 0.455 2.27 0.905 bottom_nmos 1}}

test floorplan-strips-widths {a strip between fingers of 0.90 and 0.45 um is as tall as the wider} -body {
    floorplan::strips [small top_pmos {{0.13 {VDD I3P DBUF I3P VDD I3P DBUF TP17 S4}}}]
} -result {{VDD 0.13 4.36 0.495 5.26 top_pmos 1} {DBUF 0.945 4.36 1.455 5.26 top_pmos 1} {VDD 1.905 4.36 2.415 5.26 top_pmos 1} {DBUF 2.865 4.36 3.375 5.26 top_pmos 1} {S4 3.825 4.585 4.19 5.035 top_pmos 1}}

test floorplan-strips-widths-reversed {the wider finger sets the height from either side} -body {
    floorplan::strips [small top_pmos {{0.13 {S4 TP17 DBUF I3P VDD}}}]
} -result {{S4 0.13 4.585 0.495 5.035 top_pmos 1} {DBUF 0.945 4.36 1.455 5.26 top_pmos 1} {VDD 1.905 4.36 2.27 5.26 top_pmos 1}}

test floorplan-strips-fingers {TP3 in two fingers of 0.5625 um} -body {
    floorplan::strips [small bottom_pmos {{0.13 {VDD TP3 S3 TP3 VDD}}}]
} -result {{VDD 0.13 2.46875 0.495 3.03125 bottom_pmos 1} {S3 0.945 2.46875 1.455 3.03125 bottom_pmos 1} {VDD 1.905 2.46875 2.27 3.03125 bottom_pmos 1}}

test floorplan-strips-sketch {every strip of the sketch has a node, a rectangle, a band and an island} -body {
    set bad {}
    foreach strip [floorplan::strips] {
        lassign $strip node x1 y1 x2 y2 band island
        if {[llength $strip] != 7 || $x2 <= $x1 || $y2 <= $y1 || $band ni {top_nmos top_pmos bottom_pmos bottom_nmos}
                || ![string is integer -strict $island]} {
            lappend bad $strip
        }
    }
    list [llength [floorplan::strips]] $bad
} -result {79 {}}

test floorplan-width {the cell rounds up to whole sites} -body {
    dict get [floorplan::layout] width
} -result 28.8

# The column of a small sketch ends at 30.34 um, past its one island.
test floorplan-width-column {a column past the outermost island sets the width} -body {
    dict get [floorplan::layout [small bottom_nmos {{0.13 {F1 TN7 F2}}}]] width
} -result 30.72

# DISTANCES
# F2 of the NMOS band and S1 of the PMOS band are 2.16 um apart in x and 1.62 um in y.
test floorplan-distance-corner {strips apart in both axes are measured corner to corner} -body {
    set corner [small bottom_nmos {{0.13 {F1 TN7 F2}}} bottom_pmos {{3.47 {S1 TP5 F1}}}]
    list [floorplan::distance F2 S1 $corner] [floorplan::distance S1 F2 $corner]
} -result {2.7 2.7}

# F2 has two strips; the nearer one comes first in one sketch and last in the other.
test floorplan-distance-least-first {the nearer strip of a node listed first} -body {
    set near_first [small bottom_nmos {{0.13 {F1 TN7 F2}} {3.00 {F3 TN5 S3}} {6.00 {F2 TN3 VSS}}}]
    list [floorplan::distance F2 F3 $near_first] [floorplan::distance F3 F2 $near_first]
} -result {1.69 1.69}

test floorplan-distance-least-last {the nearer strip of a node listed last} -body {
    set near_last [small bottom_nmos {{0.13 {F2 TN3 VSS}} {4.40 {F3 TN5 S3}} {6.00 {F1 TN7 F2}}}]
    list [floorplan::distance F2 F3 $near_last] [floorplan::distance F3 F2 $near_last]
} -result {2.05 2.05}

test floorplan-distance-symmetric {the distance of every node pair of the sketch is the same both ways} -body {
    set nodes [lsort -unique [lmap strip [floorplan::strips] {lindex $strip 0}]]
    set unequal {}
    foreach a $nodes {
        foreach b $nodes {
            if {[string compare $a $b] < 0 && [floorplan::distance $a $b] != [floorplan::distance $b $a]} {
                lappend unequal [list $a $b]
            }
        }
    }
    list [llength $nodes] $unequal
} -result {30 {}}

test floorplan-distance-channel {S4 and F4 face each other across the channel of TN6} -body {
    list [floorplan::distance S4 F4] [floorplan::distance F4 S4]
} -result {0.45 0.45}

test floorplan-distance-unknown {a node with no strip fails with its name} -body {
    floorplan::distance S4 nokit
} -returnCodes error -result {floorplan: node nokit has no strip in the sketch of eg_rhllat_1; give a node with diffusion}

test floorplan-distance-gate-only {a node that is only a gate has no strip} -body {
    floorplan::distance CLK S1
} -returnCodes error -result {floorplan: node CLK has no strip in the sketch of eg_rhllat_1; give a node with diffusion}

test floorplan-distance-same {the distance of a node to itself is refused} -body {
    floorplan::distance S4 S4
} -returnCodes error -result {floorplan: the distance of S4 to itself was asked; give two different nodes}

test floorplan-distance-two-sketches {one sketch at most is taken} -body {
    floorplan::distance S4 F4 $sketch $sketch
} -returnCodes error -result {floorplan: 2 sketches were given; give one sketch or none}

# Both orders of unequal gaps in the picker that distance, close pairs and guarded pairs share
test floorplan-least-orders {the least gap is found in either order} -body {
    set a {x1 0 y1 0 x2 1 y2 1}
    set near {x1 2 y1 0 x2 3 y2 1}
    set far {x1 5 y1 0 x2 6 y2 1}
    list [floorplan::least [list $a] [list $near $far]] [floorplan::least [list $a] [list $far $near]] \
        [floorplan::least [list $near $far] [list $a]] [floorplan::least [list $far $near] [list $a]]
} -result {1.0 1.0 1.0 1.0}

test floorplan-least-empty {a distance with no strip on one side fails} -body {
    floorplan::least {} {{x1 0 y1 0 x2 1 y2 1}}
} -returnCodes error -result {floorplan: a distance was asked with no strip on one side; give strips on both sides}

# CLOSE PAIRS
test floorplan-order {S1 to S8, Q, F1 to F16 in that order, then other nodes by name} -body {
    lsort -command floorplan::compare {DN F10 CLKN Q F2 S8 DBUF S1 F16}
} -result {S1 S8 Q F2 F10 F16 CLKN DBUF DN}

# F2 ends at x = 1.31 um; F3 starts 2.0 um or 1.995 um further on.
test floorplan-close-at-limit {a pair exactly pair_spacing apart is not close} -body {
    floorplan::close_pairs [small bottom_nmos {{0.13 {F1 TN7 F2}} {3.31 {F3 TN5 S3}}}]
} -result {{S3 F3} {F1 F2}}

test floorplan-close-past-limit {a pair just below pair_spacing is close} -body {
    floorplan::close_distances [small bottom_nmos {{0.13 {F1 TN7 F2}} {3.305 {F3 TN5 S3}}}]
} -result {{S3 F3 0.45} {F1 F2 0.45} {F2 F3 1.995}}

test floorplan-close-sorted {the close pairs are sorted, each once, in node order and without supplies} -body {
    set pairs [floorplan::close_pairs]
    set bad {}
    foreach pair $pairs {
        lassign $pair a b
        if {[llength $pair] != 2 || [floorplan::compare $a $b] >= 0 || $a in {VDD VSS} || $b in {VDD VSS}} {
            lappend bad $pair
        }
    }
    set sorted [lsort -command {apply {{p q} {
        set first [floorplan::compare [lindex $p 0] [lindex $q 0]]
        expr {$first != 0 ? $first : [floorplan::compare [lindex $p 1] [lindex $q 1]]}
    }}} $pairs]
    list [llength $pairs] [expr {$sorted eq $pairs}] [llength [lsort -unique $pairs]] $bad
} -result {52 1 52 {}}

test floorplan-close-distances {every listed distance is below pair_spacing and equals distance} -body {
    set bad {}
    foreach entry [floorplan::close_distances] {
        lassign $entry a b distance
        if {$distance >= [spec::get pair_spacing] || $distance != [floorplan::distance $a $b]} {
            lappend bad $entry
        }
    }
    set bad
} -result {}

# Pairs that flip the schematic at 1000 fC in the recovery study, and the cross-module pairs
set flipping {
    {F1 F4} {F1 S4} {F2 S4} {F1 S2} {F5 F3} {F6 F3} {F5 S3} {F6 S3}
    {F7 F10} {F7 S8} {F8 S8} {F7 S6} {F11 F9} {F12 F9} {F11 S7} {F12 S7}
    {S2 S7} {S3 S6} {S1 S8} {S1 S7} {S4 S5} {S3 S5}
}

test floorplan-flipping-apart {every pair that flips in the recovery study is at least pair_spacing apart} -body {
    lmap pair $flipping {
        expr {[floorplan::distance {*}$pair] < [spec::get pair_spacing] ? $pair : [continue]}
    }
} -result {}

test floorplan-modules-apart {no node of cell-1 is close to a node of cell-2} -body {
    set one {S1 S2 S3 S4 F1 F2 F3 F4 F5 F6}
    set two {S5 S6 S7 S8 F7 F8 F9 F10 F11 F12}
    lmap pair [floorplan::close_pairs] {
        lassign $pair a b
        expr {($a in $one && $b in $two) || ($a in $two && $b in $one) ? $pair : [continue]}
    }
} -result {}

# Pairs that flipped the schematic in the upset bench while they stood within pair_spacing
set flipped_close {{S2 S4} {S3 S4} {S6 S8} {S7 S8}}

test floorplan-flipped-close-apart {every strip of the pairs that flipped while close lies pair_spacing apart} -body {
    set result {}
    foreach pair $flipped_close {
        lappend result [list {*}$pair [expr {[floorplan::distance {*}$pair] >= [spec::get pair_spacing]}] \
            [expr {$pair in [floorplan::close_pairs]}]]
    }
    set result
} -result {{S2 S4 1 0} {S3 S4 1 0} {S6 S8 1 0} {S7 S8 1 0}}

# GUARDED PAIRS
test floorplan-guarded {every guarded pair of the spec keeps its drains pair_spacing apart} -body {
    set result {}
    foreach entry [floorplan::guarded] {
        lassign $entry a b distance
        lappend result [list $a $b [expr {$distance >= [spec::get pair_spacing]}]]
    }
    set result
} -result {{S1 S5 1} {S2 S6 1} {S3 S7 1} {S4 S8 1} {S4 F4 1} {S8 F10 1} {S2 S4 1} {S3 S4 1} {S6 S8 1} {S7 S8 1}}

test floorplan-guarded-no-drain {a guarded node with no drain fails with its name} -body {
    floorplan::guarded [replaced $sketch top_nmos 2]
} -returnCodes error -result {floorplan: node F4 of the guarded pair S4,F4 has no drain in the sketch of eg_rhllat_1; place the devices it drains}

# CHECK
test floorplan-check {the sketch passes its check} -body {
    floorplan::check
} -result ok

test floorplan-check-left-out {a device left out fails} -body {
    problems [replaced $sketch top_nmos 2]
} -result {TN2 of cdl/eg_rhllat_1.cdl is not placed; add it to an island; node F4 of the guarded pair S4,F4 has no drain in the sketch of eg_rhllat_1; place the devices it drains}

test floorplan-check-twice {a device placed twice fails} -body {
    problems [added $sketch top_nmos {22.00 {VSS TN2 F4}}]
} -result {TN2 is placed 2 times, but the CDL gives it 1 finger; place each finger once}

test floorplan-check-finger-short {a device of two fingers placed once fails} -body {
    problems [replaced $sketch top_pmos 1 {0.13 {VDD I3P DBUF I3P VDD I3P DBUF TP17 S4 TP4 VDD}}]
} -result {TP4 is placed 1 time, but the CDL gives it 2 fingers; place each finger once}

test floorplan-check-wrong-node {a strip with the wrong node fails} -body {
    problems [replaced $sketch top_nmos 2 {7.90 {F3 TN2 VSS}}]
} -result {TN2 in island 2 of top_nmos has the strips F3 and VSS, but its drain and source in the CDL are F4 and VSS; give the CDL's nodes; node F4 of the guarded pair S4,F4 has no drain in the sketch of eg_rhllat_1; place the devices it drains}

test floorplan-check-swapped-ends {a device may face either way} -body {
    problems [replaced $sketch top_nmos 2 {7.90 {VSS TN2 F4}}]
} -result ok

test floorplan-check-wrong-band {an NMOS device in a PMOS band fails} -body {
    problems [added [replaced $sketch top_nmos 2] bottom_pmos {26.96 {VSS TN2 F4}}]
} -result {TN2 in island 7 of bottom_pmos lies in a band of the other type; move it to an NMOS band}

test floorplan-check-overlap {two overlapping islands fail} -body {
    problems [moved $sketch bottom_nmos 4 10.39]
} -result {islands 3 and 4 of bottom_nmos overlap by 0.050 um; move them at least Act.b 0.21 um apart}

test floorplan-check-order {islands out of order fail} -body {
    set islands [dict get $sketch bottom_nmos]
    problems [dict replace $sketch bottom_nmos [concat [lrange $islands 1 1] [lrange $islands 0 0] [lrange $islands 2 end]]]
} -result {islands 1 and 2 of bottom_nmos are not given from left to right; list the islands of a band in order of x}

# Island 3 of the bottom NMOS band is 2.14 um long and island 4 starts at 10.81 um.
test floorplan-check-act-b {islands exactly Act.b apart pass} -body {
    problems [moved $sketch bottom_nmos 3 8.46]
} -result ok

test floorplan-check-act-b-past {islands just closer than Act.b fail} -body {
    problems [moved $sketch bottom_nmos 3 8.465]
} -result {islands 3 and 4 of bottom_nmos lie 0.205 um apart, below Act.b 0.21 um; move them apart}

# Every column of the sketch lies exactly NW.c1 + NW.f1 from a PMOS island on each side, and the
# two module columns also exactly Act.b from TN2 and TN10. Each case moves one column 0.005 um
# towards one side.
#   name            columns                 message
set column_limits {
    module-1-left   {7.345 14.23 21.11}     {island 1 of top_pmos lies 1.235 um from the ptap column at x = 7.345 um, which needs 1.240 um; move it or the column}
    module-1-right  {7.355 14.23 21.11}     {island 2 of top_nmos lies 0.205 um from the ptap column at x = 7.355 um, which needs 0.210 um; move it or the column; island 4 of bottom_pmos lies 1.235 um from the ptap column at x = 7.355 um, which needs 1.240 um; move it or the column}
    central-left    {7.35 14.225 21.11}     {island 4 of bottom_pmos lies 1.235 um from the ptap column at x = 14.225 um, which needs 1.240 um; move it or the column}
    central-right   {7.35 14.235 21.11}     {island 3 of top_pmos lies 1.235 um from the ptap column at x = 14.235 um, which needs 1.240 um; move it or the column}
    module-2-left   {7.35 14.23 21.105}     {island 3 of top_pmos lies 1.235 um from the ptap column at x = 21.105 um, which needs 1.240 um; move it or the column; island 6 of bottom_nmos lies 0.205 um from the ptap column at x = 21.105 um, which needs 0.210 um; move it or the column}
    module-2-right  {7.35 14.23 21.115}     {island 6 of bottom_pmos lies 1.235 um from the ptap column at x = 21.115 um, which needs 1.240 um; move it or the column}
}

foreach {name columns message} $column_limits {
    test floorplan-check-column-$name "a column just too close to a PMOS island fails ($name)" -body {
        problems [dict replace $sketch columns $columns]
    } -result $message
}

# TN2 starts Act.b right of the first column, and TN10 ends Act.b left of the last.
test floorplan-check-column-nmos {NMOS islands exactly Act.b from a column on either side pass} -body {
    set layout [floorplan::layout]
    lassign [dict get $layout columns] first - last
    set tn2 [island $layout top_nmos 2]
    set tn10 [island $layout bottom_nmos 6]
    list [floorplan::um [expr {[dict get $tn2 x1] - [lindex $first 1]}]] \
        [floorplan::um [expr {[lindex $last 0] - [dict get $tn10 x2]}]] [problems $sketch]
} -result {0.21 0.21 ok}

test floorplan-check-column-nmos-right {an NMOS island just closer than Act.b right of a column fails} -body {
    problems [moved $sketch top_nmos 2 7.895]
} -result {island 2 of top_nmos lies 0.205 um from the ptap column at x = 7.350 um, which needs 0.210 um; move it or the column}

test floorplan-check-column-nmos-left {an NMOS island just closer than Act.b left of a column fails} -body {
    problems [moved $sketch bottom_nmos 6 19.725]
} -result {island 6 of bottom_nmos lies 0.205 um from the ptap column at x = 21.110 um, which needs 0.210 um; move it or the column}

test floorplan-check-across-column {an island across a column fails} -body {
    problems [moved $sketch top_nmos 3 13.00]
} -result {island 3 of top_nmos lies -0.910 um from the ptap column at x = 14.230 um, which needs 0.210 um; move it or the column}

test floorplan-check-column-grid {a column off the kit's grid fails} -body {
    problems [dict replace $sketch columns {7.353 14.23 21.11}]
} -result {x = 7.353 um is off the kit's 0.005 um grid; round it to a multiple of 0.005 um; island 2 of top_nmos lies 0.207 um from the ptap column at x = 7.353 um, which needs 0.210 um; move it or the column; island 4 of bottom_pmos lies 1.237 um from the ptap column at x = 7.353 um, which needs 1.240 um; move it or the column}

test floorplan-check-edge {an island just inside the edge margin fails} -body {
    problems [moved $sketch top_nmos 1 0.125]
} -result {island 1 of top_nmos starts at 0.125 um, within 0.13 um of the cell edge; move it right}

test floorplan-check-grid {an island off the kit's grid fails} -body {
    problems [moved $sketch top_nmos 1 0.133]
} -result {x = 0.133 um is off the kit's 0.005 um grid; round it to a multiple of 0.005 um}

# The NMOS of the C-element is 3.10 um long and 0.13 um is kept past it: 34.56 um is 72 sites,
# 35.04 um is 73.
test floorplan-check-width {a cell of 72 sites passes} -body {
    list [problems [moved $sketch top_nmos 6 31.33]] [dict get [floorplan::layout [moved $sketch top_nmos 6 31.33]] width]
} -result {ok 34.56}

test floorplan-check-width-past {a cell of 73 sites fails} -body {
    problems [moved $sketch top_nmos 6 31.335]
} -result {the cell is 35.04 um wide, more than 35.0 um; make the sketch narrower}

# A fourth column at 34.09 um ends 0.13 um short of 72 sites.
test floorplan-check-width-column {a column that keeps the cell at 72 sites passes} -body {
    set wide [dict replace $sketch columns {7.35 14.23 21.11 34.09}]
    list [problems $wide] [dict get [floorplan::layout $wide] width]
} -result {ok 34.56}

test floorplan-check-width-column-past {a column that makes the cell 73 sites fails} -body {
    problems [dict replace $sketch columns {7.35 14.23 21.11 34.095}]
} -result {the cell is 35.04 um wide, more than 35.0 um; make the sketch narrower}

# TW4 is placed alone next to the first column with its S4 drain ending at 7.14 um, and TN2
# across that column in the top NMOS band, with TN4 and TN8 moved aside.
proc guarded_at {tn2} {
    set result [replaced $::sketch top_nmos 3 {10.53 {VSS TN4 F6 TN8 F5}}]
    set result [replaced $result top_nmos 2 [list $tn2 {F4 TN2 VSS}]]
    return [replaced $result top_nmos 1 {1.85 {DBUF I3N VSS I3N DBUF}} {4.20 {S4 TN6 F4}} {5.96 {DBUF TW4 S4}}]
}

test floorplan-check-guarded {drains exactly pair_spacing apart across a column pass} -body {
    set at [guarded_at 9.14]
    list [problems $at] [lindex [floorplan::guarded $at] 4]
} -result {ok {S4 F4 2.0}}

test floorplan-check-guarded-past {drains just closer than pair_spacing fail} -body {
    problems [guarded_at 9.135]
} -result {the drains of S4 and F4 lie 1.995 um apart, below pair_spacing 2.0 um; move them apart}

# TW4 is placed next to TN2 across the first column, with TN4 and TN8 moved aside.
test floorplan-check-s4-next-to-tn2 {an S4 drain moved next to the drain of TN2 fails} -body {
    set next [replaced [without_tw4 $sketch] top_nmos 4 {10.68 {VSS TN4 F6 TN8 F5}}]
    problems [replaced $next top_nmos 3 {7.90 {DBUF TW4 S4}} {9.29 {F4 TN2 VSS}}]
} -result {the drains of S4 and F4 lie 0.210 um apart, below pair_spacing 2.0 um; move them apart; the drains of S4 and F4 do not lie on the two sides of any ptap column; put a column between them; the drains of S2 and S4 do not lie on the two sides of any ptap column; put a column between them; the drains of S3 and S4 do not lie on the two sides of any ptap column; put a column between them}

# TP16 at the right end keeps S1 3.54 um from every S5 drain, on the same side of the
# last column.
test floorplan-check-sides {a guarded pair apart but with a drain on the wrong side fails} -body {
    problems [added [replaced $sketch bottom_pmos 3] bottom_pmos {26.96 {DBUF TP16 S1}}]
} -result {the drains of S1 and S5 do not lie on the two sides of any ptap column; put a column between them}

# TN2 between I2N and the first column keeps F4 3.62 um from every S4 drain, all left of every
# column.
test floorplan-check-one-side {a guarded pair whose drains lie on one side of every column fails} -body {
    problems [added [replaced $sketch top_nmos 2] bottom_nmos {2.91 {VSS TN2 F4}}]
} -result {the drains of S4 and F4 do not lie on the two sides of any ptap column; put a column between them}

# TW4 moved between the first and the central column keeps its S4 drain more than 2.0 um from
# S2, S3 and F4, which lie there too.
test floorplan-check-s4-across {an S4 drain across its module column fails, though apart} -body {
    problems [added [without_tw4 $sketch] top_nmos {12.50 {DBUF TW4 S4}}]
} -result {the drains of S4 and F4 do not lie on the two sides of any ptap column; put a column between them; the drains of S2 and S4 do not lie on the two sides of any ptap column; put a column between them; the drains of S3 and S4 do not lie on the two sides of any ptap column; put a column between them}

# Each column removed in turn leaves the pairs that only it divides
#   name      columns         message
set columns_removed {
    module-1  {14.23 21.11}   {the drains of S4 and F4 do not lie on the two sides of any ptap column; put a column between them; the drains of S2 and S4 do not lie on the two sides of any ptap column; put a column between them; the drains of S3 and S4 do not lie on the two sides of any ptap column; put a column between them}
    central   {7.35 21.11}    {the drains of S1 and S5 do not lie on the two sides of any ptap column; put a column between them; the drains of S2 and S6 do not lie on the two sides of any ptap column; put a column between them; the drains of S3 and S7 do not lie on the two sides of any ptap column; put a column between them}
    module-2  {7.35 14.23}    {the drains of S8 and F10 do not lie on the two sides of any ptap column; put a column between them; the drains of S6 and S8 do not lie on the two sides of any ptap column; put a column between them; the drains of S7 and S8 do not lie on the two sides of any ptap column; put a column between them}
}

foreach {name columns message} $columns_removed {
    test floorplan-check-removed-$name "the sketch without its $name column fails" -body {
        problems [dict replace $sketch columns $columns]
    } -result $message
}

# A column divides two sets of strips where one set ends at or before its left edge and the
# other starts at or after its right edge.
set column {7.35 7.69}
set named {
    left        {x1 6.0 x2 7.35}
    far_left    {x1 5.0 x2 6.0}
    right       {x1 7.69 x2 8.0}
    far_right   {x1 9.0 x2 9.5}
    left_past   {x1 6.0 x2 7.355}
    right_past  {x1 7.685 x2 8.0}
    across      {x1 7.0 x2 8.0}
}
#   name                these               those               divides
set divisions {
    left-right          {left}              {right}             1
    right-left          {right}             {left}              1
    both-left           {left}              {far_left}          0
    both-right          {far_right right}   {right}             0
    split               {left right}        {far_right}         0
    split-reversed      {far_right}         {right left}        0
    left-past           {left_past}         {right}             0
    right-past          {left}              {right_past}        0
    across              {across}            {right}             0
}

foreach {name these those expected} $divisions {
    test floorplan-divides-$name "a column and two sets of strips ($name)" -body {
        floorplan::divides $column [lmap strip $these {dict get $named $strip}] [lmap strip $those {dict get $named $strip}]
    } -result $expected
}

# A schematic whose I3N fingers are WIDTH um each, the NMOS band being 0.76 um
proc wide_i3n {width} {
    set text [regsub {(MI3N DBUF DN VSS VSS sg13_hv_nmos) w=0.94u} $::cdl_text "\\1 w=[expr {2 * $width}]u"]
    return [netlist::parse $text wide.cdl]
}

test floorplan-check-finger-band {fingers as wide as the band pass} -setup {
    set floorplan::schematic [wide_i3n 0.76]
} -body {
    problems $sketch
} -cleanup {
    set floorplan::schematic ""
} -result ok

test floorplan-check-finger-wide {fingers just wider than the band fail once a device} -setup {
    set floorplan::schematic [wide_i3n 0.765]
} -body {
    problems $sketch
} -cleanup {
    set floorplan::schematic ""
} -result {I3N in island 1 of top_nmos has fingers of 0.765 um, wider than its band; fold it into more fingers}

# GARBLED SKETCHES
#   name            edit of the sketch                                              message
set garbled {
    odd-list        {list a b c}                                                    {the sketch of eg_rhllat_1 is no list of keys and values; give columns and the four bands}
    empty           {list}                                                          {the sketch of eg_rhllat_1 is no list of keys and values; give columns and the four bands}
    unknown-key     {dict replace $sketch middle {}}                                {the sketch of eg_rhllat_1 has the unknown key middle; give only columns, top_nmos, top_pmos, bottom_pmos, bottom_nmos}
    one-column-key  {dict replace [dict remove $sketch columns] column 14.23}       {the sketch of eg_rhllat_1 has the unknown key column; give only columns, top_nmos, top_pmos, bottom_pmos, bottom_nmos}
    twice           {concat $sketch [list top_nmos {}]}                             {the sketch of eg_rhllat_1 gives a key twice; give columns and each band once}
    band            {dict replace $sketch top_nmos {0.13 "F10}}                    {the sketch of eg_rhllat_1 gives top_nmos as '0.13 "F10', which is no list of islands; write it as {X {NODE DEVICE NODE ...}} for each island}
    no-band         {dict remove $sketch top_nmos}                                  {the sketch of eg_rhllat_1 has no top_nmos; add it}
    no-columns      {dict remove $sketch columns}                                   {the sketch of eg_rhllat_1 has no columns; add it}
    columns-empty   {dict replace $sketch columns {}}                               {the sketch of eg_rhllat_1 gives the columns as '', which is no list of left edges; give the left edge of each ptap column in um}
    columns-list    {dict replace $sketch columns {7.35 "14.23}}                    {the sketch of eg_rhllat_1 gives the columns as '7.35 "14.23', which is no list of left edges; give the left edge of each ptap column in um}
    column          {dict replace $sketch columns {7.35 14.23um 21.11}}             {the sketch of eg_rhllat_1 gives a ptap column at '14.23um', which is no number; give the left edge of each column in um}
    column-pair     {dict replace $sketch columns {7.35 {14.23 0.34} 21.11}}        {the sketch of eg_rhllat_1 gives a ptap column at '14.23 0.34', which is no number; give the left edge of each column in um}
    island          {replaced $sketch top_nmos 1 {0.13}}                            {island 1 of top_nmos is garbled: '0.13'; write it as {X {NODE DEVICE NODE ...}}}
    island-x        {replaced $sketch top_nmos 1 {x0 {F10 TN10 VSS}}}               {island 1 of top_nmos starts at 'x0', which is no number; write it as {X {NODE DEVICE NODE ...}}}
    even-chain      {replaced $sketch top_nmos 1 {0.13 {F10 TN10}}}                 {island 1 of top_nmos has the chain 'F10 TN10', which is no odd list of three or more; write it as {X {NODE DEVICE NODE ...}}}
    short-chain     {replaced $sketch top_nmos 1 {0.13 F10}}                        {island 1 of top_nmos has the chain 'F10', which is no odd list of three or more; write it as {X {NODE DEVICE NODE ...}}}
    unknown-device  {replaced $sketch top_nmos 1 {0.13 {F10 TN99 VSS}}}             {island 1 of top_nmos places TN99, which is no device of cdl/eg_rhllat_1.cdl; give the CDL name without its leading M}
    cdl-name        {replaced $sketch top_nmos 1 {0.13 {F10 MTN10 VSS}}}            {island 1 of top_nmos places MTN10, which is no device of cdl/eg_rhllat_1.cdl; give the CDL name without its leading M}
    node            {replaced $sketch top_nmos 1 {0.13 {F10 TN10 V=SS}}}            {island 1 of top_nmos has the strip 'V=SS' beside TN10, which is no node name; write it as {X {NODE DEVICE NODE ...}}}
}

foreach {name edit message} $garbled {
    test floorplan-garbled-$name "a sketch with $name is refused" -body {
        floorplan::check [eval $edit]
    } -returnCodes error -result "floorplan: $message"
}

# KIT RULES AND SCHEMATIC
test floorplan-rules-kit {the kit's values of the rules the check reads, through the spec's rule reader} -body {
    lmap name {Act_b NW_c1 NW_f1 pSD_c1 pSD_d pSD_j1} {spec::rule $name}
} -result {0.21 0.62 0.62 0.03 0.18 0.4}

test floorplan-schematic-missing {a missing schematic fails with its path} -setup {
    set saved $floorplan::root
    set floorplan::root [file join $scratch empty]
    set floorplan::schematic ""
} -body {
    floorplan::check
} -cleanup {
    set floorplan::root $saved
    set floorplan::schematic ""
} -returnCodes error -result "floorplan: cannot read [file join $scratch empty cdl eg_rhllat_1.cdl], the schematic of eg_rhllat_1; restore it from the repository"

test floorplan-schematic-garbled {a garbled schematic fails in the netlist reader with its line} -setup {
    set saved $floorplan::root
    set floorplan::root [file join $scratch garbled]
    file mkdir [file join $floorplan::root cdl]
    set channel [open [file join $floorplan::root cdl eg_rhllat_1.cdl] w]
    puts $channel ".SUBCKT eg_rhllat_1 D CLK Q VDD VSS\nMTP1 S1 S2 VDD VDD\n.ENDS"
    close $channel
    set floorplan::schematic ""
} -body {
    floorplan::check
} -cleanup {
    file delete -force $floorplan::root
    set floorplan::root $saved
    set floorplan::schematic ""
} -returnCodes error -match glob -result "netlist: [file join $scratch garbled cdl eg_rhllat_1.cdl] line 2: device MTP1 *"

# COMMAND LINE
test floorplan-command {the command prints the sketch, the guarded pairs and the close pairs} -body {
    lassign [run_command [info nameofexecutable] [file join $root hardening floorplan.tcl]] failed output
    set lines [split $output \n]
    list $failed [lindex $lines 0] [lsearch -inline $lines {  S4   F4 *}] \
        [lsearch -inline $lines {close pairs*}] [llength $lines]
} -result {0 {eg_rhllat_1 sketch: 28.80 um wide, ptap columns from x = 7.350 to 7.690, 14.230 to 14.570, 21.110 to 21.450 um} {  S4   F4    2.377} {close pairs, below 2.0 um (52)} 93}

test floorplan-command-fails {the command exits non-zero on a sketch that fails its check} -setup {
    set copy [scratch_copy $scratch {hardening spec cdl signoff}]
    set file [file join $copy hardening floorplan.tcl]
    set text [read_text $file]
    if {![regsub {\{7\.90\s+\{F4 TN2 VSS\}\}} $text {} text]} {
        error "the sketch in floorplan.tcl has no island of TN2 at 7.90"
    }
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
} -body {
    run_command [info nameofexecutable] $file
} -cleanup {
    file delete -force $copy
} -result {1 {floorplan: eg_rhllat_1: TN2 of cdl/eg_rhllat_1.cdl is not placed; add it to an island; node F4 of the guarded pair S4,F4 has no drain in the sketch of eg_rhllat_1; place the devices it drains}}

# TRANSCRIPTION NOTE
# The Floorplan section of the note, as text
proc floorplan_section {} {
    set text [read_text [file join $::root doc rhl_transcription.rst]]
    if {![regexp {\nFloorplan\n-+\n(.*?)\n[^\n]+\n-+\n} $text - section]} {
        error "doc/rhl_transcription.rst has no section Floorplan followed by another section"
    }
    return $section
}

# Rows of the list-table of the section whose header has the cell HEADER, each as the list of
# its cells
proc table_after {section header} {
    set start [string first "     - $header\n" $section]
    if {$start < 0} {
        error "the Floorplan section has no table with the header '$header'"
    }
    set rows {}
    set after [string first \n $section $start]
    foreach line [split [string range $section [expr {$after + 1}] end] \n] {
        if {[regexp {^   \* - (.*)$} $line - cell]} {
            lappend rows [list $cell]
        } elseif {[regexp {^     - (.*)$} $line - cell]} {
            if {![llength $rows]} {
                continue
            }
            lset rows end [concat [lindex $rows end] [list $cell]]
        } elseif {[llength $rows] && ![regexp {^\s*$} $line]} {
            break
        }
    }
    return $rows
}

test floorplan-note-sketch {the note shows the islands as the command prints them} -body {
    set printed [lmap line [split [floorplan::report] \n] {
        expr {[regexp {^(top|bottom)_|^  x =} $line] ? "   $line" : [continue]}
    }]
    set shown [lmap line [split [floorplan_section] \n] {
        expr {[regexp {^   (top|bottom)_|^     x =} $line] ? $line : [continue]}
    }]
    list [llength $shown] [expr {$shown eq $printed}]
} -result {28 1}

test floorplan-note-guarded {the note gives the guarded distances of the sketch} -body {
    set shown [table_after [floorplan_section] {least distance between drains (um)}]
    set printed [lmap entry [floorplan::guarded] {
        list "[lindex $entry 0], [lindex $entry 1]" [format %.3f [lindex $entry 2]]
    }]
    expr {$shown eq $printed ? "same" : "note: $shown; sketch: $printed"}
} -result same

test floorplan-note-close {the note lists the close pairs of the sketch} -body {
    set printed [dict create]
    foreach entry [floorplan::close_distances] {
        dict lappend printed [lindex $entry 0] "[lindex $entry 1] [format %.3f [lindex $entry 2]]"
    }
    set printed [lmap {node pairs} $printed {list $node [join $pairs {, }]}]
    set shown [table_after [floorplan_section] {closer than 2.0 um (distance in um)}]
    expr {$shown eq $printed ? "same" : "note: $shown; sketch: $printed"}
} -result same

test floorplan-note-flipping {the note gives the distances of the flipping pairs of the sketch} -body {
    set bad {}
    foreach row [table_after [floorplan_section] {image in cell-2}] {
        lassign $row pair image shown
        foreach nodes [list $pair $image] {
            set distance [format %.3f [floorplan::distance {*}[split [string map {", " ,} $nodes] ,]]]
            if {$distance ne $shown} {
                lappend bad "$nodes $distance $shown"
            }
        }
    }
    list [llength [table_after [floorplan_section] {image in cell-2}]] $bad
} -result {8 {}}

# Each module node with its module, other nodes with none
proc module {node} {
    if {$node in {S1 S2 S3 S4 F1 F2 F3 F4 F5 F6}} {
        return 1
    }
    if {$node in {S5 S6 S7 S8 F7 F8 F9 F10 F11 F12}} {
        return 2
    }
    return 0
}

test floorplan-note-figures {the note gives the width, the columns and the counts of the sketch} -body {
    set layout [floorplan::layout]
    set width [dict get $layout width]
    set spans [lmap column [dict get $layout columns] {format "from %.2f um to %.2f um" {*}$column}]

    # Counts of close pairs by where their nodes lie, and across one channel
    set counts {1 0 2 0 mixed 0 shared 0 channel 0}
    set channels {}
    dict for {name device} [floorplan::devices] {
        lappend channels [lsort [list [dict get $device drain] [dict get $device source]]]
    }
    foreach pair [floorplan::close_pairs] {
        lassign [lmap node $pair {module $node}] a b
        dict incr counts [expr {$a == $b ? ($a == 0 ? "shared" : $a) : ($a && $b ? "across" : "mixed")}]
        if {[lsort $pair] in $channels} {
            dict incr counts channel
        }
    }

    # Nearest pair across the modules
    set nearest {}
    foreach a {S1 S2 S3 S4 F1 F2 F3 F4 F5 F6} {
        foreach b {S5 S6 S7 S8 F7 F8 F9 F10 F11 F12} {
            set distance [floorplan::distance $a $b]
            if {![llength $nearest] || $distance < [lindex $nearest 2]} {
                set nearest [list $a $b $distance]
            }
        }
    }
    set near [format %.3f [floorplan::distance S1 S7]]
    set middle [format %.3f [floorplan::distance S2 S7]]
    set far [format %.3f [floorplan::distance S1 S8]]

    set sentences [list \
        [format "The cell is %.2f um wide (%d sites)" $width [expr {round($width / [spec::get site_width])}]] \
        "the ptap columns run at x [join [lrange $spans 0 end-1] {, }] and [lindex $spans end]" \
        [format "The sketch has %d pairs of signal nodes closer than 2.0 um." [llength [floorplan::close_pairs]]] \
        [format "%d lie within cell-1 and their %d images within cell-2, %d join a module node to a node of the shared parts, and %d lie within the shared parts. Of these, %d face each other across a single channel." \
            [dict get $counts 1] [dict get $counts 2] [dict get $counts mixed] [dict get $counts shared] [dict get $counts channel]] \
        "(S1,S7) and (S3,S5) are $near um apart, (S2,S7) and (S3,S6) $middle um, and (S1,S8) and (S4,S5) $far um." \
        [format "the nearest, %s and %s, are %.3f um apart" {*}$nearest]]
    set section [floorplan_section]
    set missing [lmap sentence $sentences {expr {[string first $sentence $section] < 0 ? $sentence : [continue]}}]
    set unequal [lmap {pair value} [list {S3 S5} $near {S3 S6} $middle {S4 S5} $far] {
        expr {[format %.3f [floorplan::distance {*}$pair]] ne $value ? $pair : [continue]}
    }]
    list [dict exists $counts across] $missing $unequal
} -result {0 {} {}}

file delete -force $scratch
cleanupTests
