namespace eval pairs_qa {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell eg_rhllat_1
    variable diffusion {n {hvndiff hvndiffc ndiff ndiffc} p {hvpdiff hvpdiffc pdiff pdiffc}}
    variable channels {n {hvnmos nmos} p {hvpmos pmos}}
    variable ptaps {hvpsubdiff hvpsubdiffcont hvptapdiff hvptapdiffcont psubdiff psubdiffcont ptapdiff ptapdiffcont}
    variable supplies {VDD VSS}
    variable tolerance 1e-6   ;# um
}

source [file join $pairs_qa::root hardening netlist.tcl]

# LAYOUT TEXT
# The rectangles of every layer of a flat Magic cell in internal units, as a dict of layer and
# {X1 Y1 X2 Y2} lists. A cell that still uses subcells is refused, because its paint is not
# all in the file.
proc pairs_qa::read_mag {text source} {
    set layers [dict create]
    set layer ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            << {
                if {[llength $words] != 3 || [lindex $words 2] ne ">>"} {
                    error "pairs_qa: $source line $number is garbled: '[string trim $line]'"
                }
                set layer [lindex $words 1]
            }
            rect {
                if {$layer eq "" || [llength $words] != 5} {
                    error "pairs_qa: $source line $number is garbled: '[string trim $line]'"
                }
                set rect [lrange $words 1 4]
                foreach value $rect {
                    if {![string is integer -strict $value]} {
                        error "pairs_qa: $source line $number is garbled: '[string trim $line]'"
                    }
                }
                lassign $rect x1 y1 x2 y2
                if {$x2 <= $x1 || $y2 <= $y1} {
                    error "pairs_qa: $source line $number gives an empty rectangle: '[string trim $line]'"
                }
                dict lappend layers $layer $rect
            }
            use {
                error "pairs_qa: $source uses the subcell [lindex $words 1]; give a flat cell"
            }
        }
    }
    return $layers
}

# TOPOLOGY
# Two rectangles touch where they overlap or share an edge of some length
proc pairs_qa::touch {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set x [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set y [expr {min($ay2, $by2) - max($ay1, $by1)}]
    return [expr {($x > 0 && $y >= 0) || ($y > 0 && $x >= 0)}]
}

# Groups of touching rectangles, as lists of indices into RECTS
proc pairs_qa::components {rects} {
    set count [llength $rects]
    set parent [lsearch -all $rects *]
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            if {[pairs_qa::touch [lindex $rects $i] [lindex $rects $j]]} {
                set a [pairs_qa::find parent $i]
                set b [pairs_qa::find parent $j]
                if {$a != $b} {
                    lset parent $b $a
                }
            }
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $count} {incr i} {
        dict lappend groups [pairs_qa::find parent $i] $i
    }
    return [dict values $groups]
}

proc pairs_qa::find {name i} {
    upvar 1 $name parent
    while {[lindex $parent $i] != $i} {
        set i [lindex $parent $i]
    }
    return $i
}

# Islands of diffusion and the channels between them, each as {TYPE {LAYER RECT} ...}, and
# the ptap strips as rectangles. Magic cuts a diffusion island at every gate, so the islands
# are the touching groups of diffusion and contact tiles.
proc pairs_qa::geometry {layers} {
    variable diffusion
    variable channels
    variable ptaps
    set result [dict create]
    foreach {kind table} [list islands $diffusion channels $channels] {
        set found {}
        dict for {type names} $table {
            set tiles {}
            foreach name $names {
                if {[dict exists $layers $name]} {
                    foreach rect [dict get $layers $name] {
                        lappend tiles [list $name $rect]
                    }
                }
            }
            foreach group [pairs_qa::components [lmap tile $tiles {lindex $tile 1}]] {
                lappend found [list $type [lmap i $group {lindex $tiles $i}]]
            }
        }
        dict set result $kind $found
    }
    set tiles {}
    foreach name $ptaps {
        if {[dict exists $layers $name]} {
            lappend tiles {*}[dict get $layers $name]
        }
    }
    dict set result ptaps [pairs_qa::strips $tiles]
    return $result
}

# A touching group of ptap tiles that fills its bounding box is one strip. Any other group
# stands as its own tiles, which can only make a pair less tapped, never more.
proc pairs_qa::strips {tiles} {
    set strips {}
    foreach group [pairs_qa::components $tiles] {
        set rects [lmap i $group {lindex $tiles $i}]
        set area 0
        set x1 ""
        foreach rect $rects {
            lassign $rect a b c d
            incr area [expr {($c - $a) * ($d - $b)}]
            if {$x1 eq ""} {
                lassign $rect x1 y1 x2 y2
            }
            set x1 [expr {min($x1, $a)}]
            set y1 [expr {min($y1, $b)}]
            set x2 [expr {max($x2, $c)}]
            set y2 [expr {max($y2, $d)}]
        }
        if {$area == ($x2 - $x1) * ($y2 - $y1)} {
            lappend strips [list $x1 $y1 $x2 $y2]
        } else {
            lappend strips {*}$rects
        }
    }
    return $strips
}

# The islands on the two sides of each channel, as {TYPE CHANNEL ISLAND ISLAND} with indices
# into the lists of GEOMETRY
proc pairs_qa::sides {geometry} {
    set islands [dict get $geometry islands]
    set devices {}
    set index 0
    foreach channel [dict get $geometry channels] {
        lassign $channel type tiles
        set beside {}
        set i 0
        foreach island $islands {
            if {[lindex $island 0] eq $type && $i ni $beside} {
                foreach tile $tiles {
                    foreach other [lindex $island 1] {
                        if {[pairs_qa::touch [lindex $tile 1] [lindex $other 1]]} {
                            lappend beside $i
                            break
                        }
                    }
                    if {$i in $beside} {
                        break
                    }
                }
            }
            incr i
        }
        if {[llength $beside] != 2} {
            lassign [lindex $tiles 0 1] x y
            error "pairs_qa: the [expr {$type eq "n" ? "NMOS" : "PMOS"}] channel at ($x, $y) has [llength $beside] diffusion islands beside it, not two; draw each transistor between a source and a drain"
        }
        lappend devices [list $type $index {*}$beside]
        incr index
    }
    return $devices
}

# DRAINS
# The clock pins, and every net that an inverter drives from a clock net
proc pairs_qa::clocks {transistors pins} {
    variable supplies
    lassign $supplies vdd vss
    set clocks [lmap pin $pins {string toupper $pin}]
    set grown 1
    while {$grown} {
        set grown 0
        set outputs [dict create]
        dict for {name device} $transistors {
            set gate [string toupper [dict get $device gate]]
            set ends [lmap end [list [dict get $device drain] [dict get $device source]] {string toupper $end}]
            set rail [expr {[dict get $device type] eq "p" ? $vdd : $vss}]
            set at [lsearch -exact $ends $rail]
            if {$gate in $clocks && $at >= 0} {
                dict lappend outputs [lindex $ends [expr {1 - $at}]] [dict get $device type]
            }
        }
        dict for {net types} $outputs {
            if {"n" in $types && "p" in $types && $net ni $clocks && $net ni $supplies} {
                lappend clocks $net
                set grown 1
            }
        }
    }
    return $clocks
}

# Each island of the layout as {TYPE NET DRAIN TILES}, where DRAIN is 1 for an island that is
# the drain of some device beside it. SIDES are those of pairs_qa::sides, NETS gives the net of
# each island and GATES the gate net of each channel. Every device of the layout must be a
# transistor of the CDL, and both ends of a device gated by a clock that touches no supply are
# drains.
proc pairs_qa::islands {geometry sides nets gates schematic cell clock_pins} {
    variable supplies
    set transistors [netlist::transistors $schematic $cell]
    set clocks [pairs_qa::clocks $transistors $clock_pins]
    set islands [dict get $geometry islands]
    set drains [lrepeat [llength $islands] 0]
    foreach side $sides {
        lassign $side type channel a b
        set gate [string toupper [lindex $gates $channel]]
        set ends [lsort [list [string toupper [lindex $nets $a]] [string toupper [lindex $nets $b]]]]
        set matched 0
        dict for {name device} $transistors {
            set terminals [lsort [list [string toupper [dict get $device drain]] [string toupper [dict get $device source]]]]
            if {[dict get $device type] ne $type || [string toupper [dict get $device gate]] ne $gate || $terminals ne $ends} {
                continue
            }
            set matched 1
            set both [expr {$gate in $clocks && [lindex $ends 0] ni $supplies && [lindex $ends 1] ni $supplies}]
            foreach island [list $a $b] {
                if {$both || [string equal -nocase [lindex $nets $island] [dict get $device drain]]} {
                    lset drains $island 1
                }
            }
        }
        if {!$matched} {
            lassign [lindex $islands $a] - tiles
            set kind [expr {$type eq "n" ? "an NMOS" : "a PMOS"}]
            error "pairs_qa: the layout has $kind device gated by [lindex $gates $channel] between [lindex $nets $a] and [lindex $nets $b], which is no transistor of $cell in the CDL; the layout and the CDL do not match"
        }
    }
    return [lmap island $islands net $nets drain $drains {
        list [lindex $island 0] $net $drain [lmap tile [lindex $island 1] {lindex $tile 1}]
    }]
}

# GEOMETRY
# Least distance between two rectangles, corner to corner where they overlap in neither axis.
# It is kept apart from floorplan::gap, so that the test against the strips that the layout
# build records measures the cell a second time.
proc pairs_qa::gap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0.0, $bx1 - $ax2, $ax1 - $bx2)}]
    set dy [expr {max(0.0, $by1 - $ay2, $ay1 - $by2)}]
    return [expr {hypot($dx, $dy)}]
}

proc pairs_qa::least {these those} {
    set least ""
    foreach a $these {
        foreach b $those {
            set gap [pairs_qa::gap $a $b]
            if {$least eq "" || $gap < $least} {
                set least $gap
            }
        }
    }
    return $least
}

# Whether every straight path from a point of A to a point of B passes through STRIP from one
# side to the other. The strip must lie wholly between the two along one axis, and at both
# of its edges across that axis it must cover every such path, which it then does all the way
# through, because the paths' highest point at a given position is the highest of the
# corner-to-corner lines and so the greatest of straight lines.
proc pairs_qa::crosses {a b strip} {
    variable tolerance
    foreach axis {0 1} {
        set other [expr {1 - $axis}]
        set s1 [lindex $strip $axis]
        set s2 [lindex $strip [expr {$axis + 2}]]
        set low ""
        foreach {first second} [list $a $b $b $a] {
            if {[lindex $first [expr {$axis + 2}]] <= $s1 + $tolerance && [lindex $second $axis] >= $s2 - $tolerance} {
                set low $first
                set high $second
            }
        }
        if {$low eq "" || $s2 - $s1 <= $tolerance} {
            continue
        }
        set covered 1
        foreach at [list $s1 $s2] {
            set least ""
            set most ""
            foreach p [list [lindex $low $axis] [lindex $low [expr {$axis + 2}]]] {
                foreach q [list [lindex $high $axis] [lindex $high [expr {$axis + 2}]]] {
                    foreach pv [list [lindex $low $other] [lindex $low [expr {$other + 2}]]] {
                        foreach qv [list [lindex $high $other] [lindex $high [expr {$other + 2}]]] {
                            set v [expr {$pv + ($qv - $pv) * ($at - $p) / double($q - $p)}]
                            if {$least eq "" || $v < $least} {
                                set least $v
                            }
                            if {$most eq "" || $v > $most} {
                                set most $v
                            }
                        }
                    }
                }
            }
            if {$least < [lindex $strip $other] - $tolerance || $most > [lindex $strip [expr {$other + 2}]] + $tolerance} {
                set covered 0
            }
        }
        if {$covered} {
            return 1
        }
    }
    return 0
}

# Whether some strip crosses every straight path between each rectangle of THESE and each of
# THOSE
proc pairs_qa::tapped {these those strips} {
    foreach a $these {
        foreach b $those {
            set crossed 0
            foreach strip $strips {
                if {[pairs_qa::crosses $a $b $strip]} {
                    set crossed 1
                    break
                }
            }
            if {!$crossed} {
                return 0
            }
        }
    }
    return 1
}

# MEASUREMENT
# Figures, guarded pairs and the table of every node pair, from the islands in um. Each
# guarded pair is {A B DISTANCE TAPPED ABSENT}, where ABSENT names the nodes without a drain.
proc pairs_qa::measure {islands strips pairs} {
    variable supplies
    set spacing [spec::get pair_spacing]
    set drains [dict create]
    set all [dict create]
    foreach island $islands {
        lassign $island - net drain tiles
        set key [string toupper $net]
        dict lappend all $key {*}$tiles
        if {$drain} {
            dict lappend drains $key {*}$tiles
        }
    }

    set guarded {}
    set measured {}
    foreach pair $pairs {
        set absent [lmap node $pair {expr {[dict exists $drains [string toupper $node]] ? [continue] : $node}}]
        if {[llength $absent]} {
            lappend guarded [list {*}$pair {} {} $absent]
            continue
        }
        lassign [lmap node $pair {dict get $drains [string toupper $node]}] these those
        set entry [list {*}$pair [pairs_qa::least $these $those] [pairs_qa::tapped $these $those $strips] {}]
        lappend guarded $entry
        lappend measured $entry
    }
    if {![llength $measured]} {
        error "pairs_qa: no guarded pair has drains of both its nodes in the layout ([join [lmap pair $pairs {join $pair ,}] { }]), so no spacing can be measured"
    }

    set nodes [lsort -dictionary [lmap node [dict keys $all] {expr {$node in $supplies ? [continue] : $node}}]]
    set names [dict create]
    foreach island $islands {
        dict set names [string toupper [lindex $island 1]] [lindex $island 1]
    }
    set table {}
    foreach a $nodes {
        foreach b [lrange $nodes [expr {[lsearch -exact $nodes $a] + 1}] end] {
            lappend table [list [dict get $names $a] [dict get $names $b] \
                [pairs_qa::least [dict get $all $a] [dict get $all $b]]]
        }
    }
    set least [tcl::mathfunc::min {*}[lmap entry $measured {lindex $entry 2}]]
    set untapped [llength [lmap entry $measured {expr {[lindex $entry 3] ? [continue] : $entry}}]]
    return [dict create figures [list untapped $untapped spacing_min_um [format %.3f $least] \
        pairs [llength $measured] missing [expr {[llength $guarded] - [llength $measured]}]] \
        guarded $guarded table $table spacing $spacing]
}

proc pairs_qa::report {result} {
    set lines {}
    foreach {name value} [dict get $result figures] {
        lappend lines "$name = $value"
    }
    foreach entry [dict get $result guarded] {
        lassign $entry a b distance tapped absent
        if {[llength $absent]} {
            lappend lines "guarded $a $b missing, no drain of [join $absent { and }] in the layout"
        } else {
            lappend lines [format "guarded %s %s %.3f %s" $a $b $distance [expr {$tapped ? "tapped" : "untapped"}]]
        }
    }
    foreach entry [dict get $result table] {
        lappend lines [format "distance %s %s %.3f" {*}$entry]
    }
    return $lines
}

# Islands in um from islands in internal units
proc pairs_qa::in_um {islands scale} {
    return [lmap island $islands {
        lassign $island type net drain tiles
        list $type $net $drain [lmap tile $tiles {lmap value $tile {expr {$value * $scale}}}]
    }]
}

# MAGIC
# The layout is flattened into a scratch cell and saved in WORK, so that every tile is read
# from the file Magic writes. Nets come from Magic's own connectivity, by getnode on one tile
# of each island and channel.
proc pairs_qa::magic_net {layer rect scale} {
    lassign $rect x1 y1
    box [format %.4fum [expr {$x1 * $scale}]] [format %.4fum [expr {$y1 * $scale}]] \
        [format %.4fum [expr {($x1 + 1) * $scale}]] [format %.4fum [expr {($y1 + 1) * $scale}]]
    select clear
    select area $layer
    if {[catch {getnode} net] || [llength $net] != 1} {
        error "pairs_qa: Magic finds no single net on $layer at ([expr {$x1 * $scale}], [expr {$y1 * $scale}]) um"
    }
    select clear
    return [lindex $net 0]
}

# The extracted netlist must hold the very transistors read from the layout, each by its type,
# gate and ends, so that the figures are those of the netlist that signoff extracted
proc pairs_qa::agree {sides nets gates netlist_file cell} {
    set layout {}
    foreach side $sides {
        lassign $side type channel a b
        lappend layout [list $type [string toupper [lindex $gates $channel]] {*}[lsort [string toupper [list [lindex $nets $a] [lindex $nets $b]]]]]
    }
    set extracted {}
    dict for {name device} [netlist::transistors [netlist::read $netlist_file] $cell] {
        set entry [list [dict get $device type] [string toupper [dict get $device gate]] \
            {*}[lsort [string toupper [list [dict get $device drain] [dict get $device source]]]]]
        for {set i 0} {$i < [dict get $device fingers] * [dict get $device m]} {incr i} {
            lappend extracted $entry
        }
    }
    set layout [lsort $layout]
    set extracted [lsort $extracted]
    if {$layout ne $extracted} {
        set only_layout [lmap entry [lsort -unique $layout] {expr {$entry in $extracted ? [continue] : $entry}}]
        set only_netlist [lmap entry [lsort -unique $extracted] {expr {$entry in $layout ? [continue] : $entry}}]
        error "pairs_qa: the layout has [llength $layout] transistors and $netlist_file has [llength $extracted], and they differ (layout only: [join $only_layout {, }]; netlist only: [join $only_netlist {, }]); measure the layout that was extracted"
    }
}

proc pairs_qa::magic_run {cell layout cdl pairs work {netlist_file ""}} {
    if {![file isfile $layout] || ![file readable $layout]} {
        error "pairs_qa: cannot read the layout $layout; build it with make cells"
    }
    set schematic [netlist::read $cdl]
    netlist::cell $schematic $cell
    if {[file rootname [file tail $layout]] ne $cell} {
        error "pairs_qa: the layout $layout is no layout of $cell"
    }
    set scale [cif scale out]
    addpath [file dirname [file normalize $layout]]
    load $cell
    file mkdir $work
    flatten pairs_qa_flat
    load pairs_qa_flat
    set here [pwd]
    file delete -force [file join $work pairs_qa_flat.mag]
    cd $work
    save pairs_qa_flat
    cd $here
    set flat [file join $work pairs_qa_flat.mag]
    set text [spec::text $flat "pairs_qa: Magic did not save the flat copy $flat"]
    if {![regexp -line {^magscale (\d+) (\d+)$} $text - up down] || [list $up $down] ne [tech lambda]} {
        error "pairs_qa: $flat was not written at Magic's internal scale"
    }
    set geometry [pairs_qa::geometry [pairs_qa::read_mag $text $flat]]
    if {![llength [dict get $geometry islands]]} {
        error "pairs_qa: $layout holds no diffusion"
    }

    load $cell
    set nets [lmap island [dict get $geometry islands] {pairs_qa::magic_net {*}[lindex $island 1 0] $scale}]
    set gates [lmap channel [dict get $geometry channels] {pairs_qa::magic_net {*}[lindex $channel 1 0] $scale}]
    set names [netlist::nodes $schematic $cell]
    foreach net [concat $nets $gates] {
        if {[lsearch -exact -nocase $names $net] < 0} {
            error "pairs_qa: the layout has the net $net, which is no node of $cell in $cdl; label every node with its schematic name"
        }
    }
    set sides [pairs_qa::sides $geometry]
    if {$netlist_file ne ""} {
        pairs_qa::agree $sides $nets $gates $netlist_file $cell
    }
    set islands [pairs_qa::islands $geometry $sides $nets $gates $schematic $cell [spec::get clock_pins]]
    set strips [lmap strip [dict get $geometry ptaps] {lmap value $strip {expr {$value * $scale}}}]
    return [pairs_qa::measure [pairs_qa::in_um $islands $scale] $strips $pairs]
}

# COMMAND LINE
# Options of both sides, with their defaults for the latch
proc pairs_qa::options {arguments} {
    variable root
    variable cell
    set options [dict create -cell $cell -layout "" -cdl "" -netlist "" -pairs "" -table "" -work "" -report ""]
    if {[llength $arguments] % 2} {
        error "pairs_qa: options come in pairs of a name and a value: '$arguments'"
    }
    foreach {name value} $arguments {
        if {![dict exists $options $name]} {
            error "pairs_qa: unknown option $name; give [join [dict keys $options] {, }]"
        }
        dict set options $name $value
    }
    set name [dict get $options -cell]
    foreach {key default} [list -layout [file join $root build mag $name.mag] -cdl [file join $root cdl $name.cdl] \
            -pairs [spec::get guarded_pairs] -work [file join $root build hardening pairs_qa_$name]] {
        if {[dict get $options $key] eq ""} {
            dict set options $key $default
        }
    }
    foreach pair [dict get $options -pairs] {
        if {[llength $pair] != 2 || [string equal -nocase {*}$pair]} {
            error "pairs_qa: '$pair' is no pair of two nodes"
        }
    }
    return $options
}

# Inside Magic: measure and write the report file
proc pairs_qa::magic_main {arguments} {
    variable root
    spec::init [file join $root spec eghv.tcl]
    set options [pairs_qa::options $arguments]
    set report [dict get $options -report]
    if {$report eq ""} {
        error "pairs_qa: no -report file was given to the Magic side"
    }
    file delete -force $report
    set result [pairs_qa::magic_run [dict get $options -cell] [dict get $options -layout] \
        [dict get $options -cdl] [dict get $options -pairs] [dict get $options -work] [dict get $options -netlist]]
    set layout [string map [list $root/ {}] [file normalize [dict get $options -layout]]]
    set cdl [string map [list $root/ {}] [file normalize [dict get $options -cdl]]]
    set lines [list "# Written by tclsh hardening/pairs_qa.tcl from $layout and $cdl; do not edit."]
    lappend lines {*}[pairs_qa::report $result]
    set channel [open $report.tmp w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $report.tmp $report
}

# In tclsh: run Magic with the kit's setup on this script, keep its chatter in a log, and print
# the report, or stop when Magic wrote none
proc pairs_qa::main {arguments} {
    global env
    variable root
    spec::init [file join $root spec eghv.tcl]
    set options [pairs_qa::options $arguments]
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "pairs_qa: PDK_ROOT is not set"
    }
    set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    if {![file readable $rc]} {
        error "pairs_qa: no Magic setup of the kit at $rc"
    }
    # Under signoff the run folder and the extracted netlist are signoff's
    set work [dict get $options -work]
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne "" && "-work" ni $arguments} {
        set work [file join $env(SIGNOFF_DIR) pairs_qa]
    }
    if {[info exists env(SIGNOFF_NETLIST)] && $env(SIGNOFF_NETLIST) ne "" && "-netlist" ni $arguments} {
        dict set options -netlist $env(SIGNOFF_NETLIST)
    }
    file mkdir $work
    set report [file join $work report.txt]
    set log [file join $work magic.log]
    file delete -force $report
    set forwarded [dict remove $options -report -work]
    file delete -force $report.error
    if {[catch {exec magic -dnull -noconsole -rcfile $rc [file normalize [info script]] \
            {*}$forwarded -work $work -report $report >& $log} message] || ![file exists $report]} {
        if {[file exists $report.error]} {
            error [string trim [spec::text $report.error "pairs_qa: cannot read $report.error"]]
        }
        error "pairs_qa: Magic wrote no report; see $log"
    }
    set text [spec::text $report "pairs_qa: cannot read the report $report"]
    if {[dict get $options -table] ne ""} {
        file mkdir [file dirname [dict get $options -table]]
        file copy -force $report [dict get $options -table]
    }
    return [string trimright $text]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {puts [pairs_qa::main $::argv]} message]} {
        puts stderr $message
        exit 1
    }
} elseif {[llength [info commands getnode]]} {
    # Magic passes its own options in argv too, so the options are the words after this script
    set words [lrange $argv [lsearch -exact [lmap word $argv {file normalize $word}] [file normalize [info script]]] end]
    if {[catch {pairs_qa::magic_main [lrange $words 1 end]} message]} {
        set report [lsearch -exact $words -report]
        if {$report > 0} {
            set channel [open [lindex $words [expr {$report + 1}]].error w]
            puts $channel $message
            close $channel
        }
        puts stderr $message
        exit 1
    }
    quit -noprompt
}
