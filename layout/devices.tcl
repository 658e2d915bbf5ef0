# Transistor islands for the larger cells: each island is a chain of strips and gates in one
# device band, with its strips and gates on the Metal2 tracks, so that every terminal that a
# wire must reach lies on a crossing of a Metal2 track and a Metal1 track.
# Lengths in um. Planning is plain Tcl; only devices::draw calls Magic.

namespace eval devices {
    variable schematic ""
}

source [file join [file dirname [file normalize [info script]]] .. hardening netlist.tcl]

# ROW GEOMETRY
# Heights of an upright row: the contact rows and the gate contact rows sit on free Metal1
# tracks, NMOS diffusion stops Cnt.e below its gate contact, PMOS diffusion is centred on its
# contact row within the PMOS band and Cnt.e above its gate contact.
proc devices::levels {} {
    set tracks [spec::free_tracks]
    set contact [spec::rule Cnt_a]
    set levels [dict create \
        n_contact [lindex $tracks 0] n_gate [lindex $tracks 1] \
        p_gate [lindex $tracks 3] p_contact [lindex $tracks 5]]
    dict set levels n_top [expr {[dict get $levels n_gate] - $contact / 2.0 - [spec::rule Cnt_e]}]
    dict set levels p_floor [expr {max([spec::get pmos_bottom], [dict get $levels p_gate] + $contact / 2.0 + [spec::rule Cnt_e])}]
    return $levels
}

proc devices::grid {value} {
    return [expr {round($value / [spec::rule grid]) * [spec::rule grid]}]
}

# Diffusion range of one finger of WIDTH in a band of TYPE, in an upright row
proc devices::finger_range {type width} {
    set levels [devices::levels]
    set enclosure [expr {[spec::rule Cnt_a] / 2.0 + [spec::rule Cnt_c]}]
    if {$type eq "n"} {
        set top [dict get $levels n_top]
        set bottom [devices::grid [expr {$top - $width}]]
        set centre [dict get $levels n_contact]
        set low [spec::get nmos_bottom]
        set high [spec::get nmos_top]
    } else {
        set centre [dict get $levels p_contact]
        set low [dict get $levels p_floor]
        set high [spec::get pmos_top]
        set bottom [devices::grid [expr {$centre - $width / 2.0}]]
        set bottom [expr {min(max($bottom, $low), $high - $width)}]
        set top [devices::grid [expr {$bottom + $width}]]
    }
    set finger [expr {$type eq "n" ? "an NMOS" : "a PMOS"}]
    if {$bottom < $low - 1e-6 || $top > $high + 1e-6} {
        error [format "devices: %s finger %.3f um wide does not fit between %.3f and %.3f; split the device into more fingers" $finger $width $low $high]
    }
    if {$bottom > $centre - $enclosure + 1e-6 || $top < $centre + $enclosure - 1e-6} {
        error [format "devices: %s finger %.3f um wide from %.3f to %.3f does not enclose its contact row at %.3f by Cnt.c; widen the device" \
            $finger $width $bottom $top $centre]
    }
    return [list $bottom $top]
}

# A y of an upright row placed in row ROW of a double-height cell (row 1 is flipped)
proc devices::place_y {row y} {
    if {$row == 0} {
        return $y
    }
    return [devices::grid [expr {2 * [spec::get row_height] - $y}]]
}

proc devices::place_range {row y1 y2} {
    lsort -real [list [devices::place_y $row $y1] [devices::place_y $row $y2]]
}

proc devices::track_x {column} {
    return [expr {[spec::get m2_offset] + $column * [spec::get m2_pitch]}]
}

# Index of the Metal1 track at Y, which must be one
proc devices::track_row {y} {
    set j [expr {($y - [spec::get m1_offset]) / [spec::get m1_pitch]}]
    if {abs($j - round($j)) > 1e-6} {
        error "devices: y = $y is not on a Metal1 track"
    }
    return [expr {int(round($j))}]
}

# SCHEMATIC
# Every MOS device of CELL in FILE by its name without the leading M: type, gate, drain,
# source, fingers and the width of each finger on the grid (the last takes what is left)
proc devices::schematic {file cell} {
    set devices [dict create]
    dict for {name device} [netlist::transistors [netlist::read $file] $cell] {
        if {[dict get $device m] != 1} {
            error "devices: [dict get $device element] of $cell in $file has m=[dict get $device m], which the island planner cannot draw; give its fingers with ng and m=1"
        }
        set fingers [dict get $device fingers]
        set total [dict get $device width]
        set each [devices::grid [expr {$total / $fingers}]]
        set widths [lrepeat [expr {$fingers - 1}] $each]
        lappend widths [devices::grid [expr {$total - $each * ($fingers - 1)}]]
        dict set devices $name [dict create type [dict get $device type] gate [dict get $device gate] \
            drain [dict get $device drain] source [dict get $device source] widths $widths]
    }
    return $devices
}

# PLAN
# ISLANDS lists {TYPE ROW COLUMN CHAIN}: the band's device type (n or p), the row (0 upright,
# 1 flipped), the Metal2 track of the first strip and the chain strip, device, strip, ...
# The plan holds the shapes {LAYER X1 Y1 X2 Y2}, the terminals {NET COLUMN ROW X Y} that wires
# must reach, the labels {NET LAYER X Y} of every node, the strips {NET TYPE ROW X1 Y1 X2 Y2 ROLE},
# one for each rectangle of diffusion painted beside the gates, with ROLE drain, source or both,
# for measuring, and the supply straps {COLUMN Y1 Y2}.
proc devices::plan {devices islands supplies} {
    set levels [devices::levels]
    set half_gate [expr {[spec::get gate_length] / 2.0}]
    set contact [spec::rule Cnt_a]
    set end [expr {$contact / 2.0 + [spec::rule Cnt_c]}]
    # a supply strap is as wide as a via landing; a terminal pad is as tall as one and long
    # enough for M1.d, so that the Metal1 rows between the pads stay free for wires
    set stub_w [expr {[spec::rule V1_a] + 2 * [spec::rule V1_c]}]
    set stub_h [devices::grid [expr {max([spec::rule M1_d] / $stub_w, [spec::rule V1_a] + 2 * [spec::rule V1_c1]) + 0.01}]]
    set pad_h $stub_w
    set pad_w $stub_h
    set poly_over [expr {$contact / 2.0 + [spec::rule Cnt_d]}]
    set shapes {}
    set terminals {}
    set labels {}
    set strips {}
    set stubs {}
    set used [dict create]
    set seen_gates {}
    foreach island $islands {
        lassign $island type row first chain
        if {[llength $chain] % 2 == 0 || [llength $chain] < 3} {
            error "devices: the island at column $first of row $row, {$chain}, is no chain strip, device, strip, ..."
        }
        set diff [expr {$type eq "n" ? "hvndiff" : "hvpdiff"}]
        set dc [expr {$type eq "n" ? "hvndc" : "hvpdc"}]
        # channel ranges of each device position, and the gate nets
        set ranges {}
        for {set i 1} {$i < [llength $chain]} {incr i 2} {
            set name [lindex $chain $i]
            if {![dict exists $devices $name]} {
                error "devices: $name in the island at column $first of row $row is no device of the schematic"
            }
            set device [dict get $devices $name]
            if {[dict get $device type] ne $type} {
                set kind [dict get {n {an NMOS} p {a PMOS}} [dict get $device type]]
                error "devices: $name is $kind but stands in the [string toupper $type]MOS island at column $first of row $row; move it to $kind island"
            }
            dict incr used $name
            set finger [dict get $used $name]
            set widths [dict get $device widths]
            if {$finger > [llength $widths]} {
                error "devices: $name appears $finger times but has [llength $widths] fingers"
            }
            set left [lindex $chain [expr {$i - 1}]]
            set right [lindex $chain [expr {$i + 1}]]
            if {[lsort [list $left $right]] ne [lsort [list [dict get $device drain] [dict get $device source]]]} {
                error "devices: $name lies between $left and $right, but joins [dict get $device drain] and [dict get $device source]"
            }
            lappend ranges [devices::finger_range $type [lindex $widths [expr {$finger - 1}]]]
        }
        # strips
        set count [expr {([llength $chain] + 1) / 2}]
        for {set s 0} {$s < $count} {incr s} {
            set net [lindex $chain [expr {2 * $s}]]
            set column [expr {$first + 2 * $s}]
            set x [devices::track_x $column]
            set x1 [expr {$s == 0 ? $x - $end : [devices::track_x [expr {$column - 1}]] + $half_gate}]
            set x2 [expr {$s == $count - 1 ? $x + $end : [devices::track_x [expr {$column + 1}]] - $half_gate}]
            set left [expr {$s > 0 ? [lindex $ranges [expr {$s - 1}]] : ""}]
            set right [expr {$s < $count - 1 ? [lindex $ranges $s] : ""}]
            set core [expr {$left eq "" ? $right : ($right eq "" ? $left : [list [expr {max([lindex $left 0], [lindex $right 0])}] [expr {min([lindex $left 1], [lindex $right 1])}]])}]
            set role [devices::role $devices $chain [expr {2 * $s}]]
            lassign [devices::place_range $row {*}$core] cy1 cy2
            lappend shapes [list $diff $x1 $cy1 $x2 $cy2]
            lappend strips [list $net $type $row $x1 $cy1 $x2 $cy2 $role]
            # a side taller than the core steps back Gat.d from the other gate
            set step [spec::rule Gat_d]
            if {$left ne "" && $left ne $core} {
                set xb [expr {$right eq "" ? $x2 : $x2 - $step}]
                lassign [devices::place_range $row {*}$left] ly1 ly2
                lappend shapes [list $diff $x1 $ly1 $xb $ly2]
                lappend strips [list $net $type $row $x1 $ly1 $xb $ly2 $role]
            }
            if {$right ne "" && $right ne $core} {
                set xa [expr {$left eq "" ? $x1 : $x1 + $step}]
                lassign [devices::place_range $row {*}$right] ry1 ry2
                lappend shapes [list $diff $xa $ry1 $x2 $ry2]
                lappend strips [list $net $type $row $xa $ry1 $x2 $ry2 $role]
            }
            set hull [list [expr {min([lindex [concat $left $right] 0], [lindex [concat $right $left] 0])}] \
                [expr {max([lindex [concat $left $right] end], [lindex [concat $right $left] end])}]]
            lassign [devices::place_range $row {*}$hull] hy1 hy2
            set cy [devices::place_y $row [dict get $levels ${type}_contact]]
            set inner [expr {$s > 0 && $s < $count - 1}]
            if {$net in $supplies} {
                lappend shapes [list $dc [expr {$x - $contact / 2.0}] [expr {$cy - $contact / 2.0}] \
                    [expr {$x + $contact / 2.0}] [expr {$cy + $contact / 2.0}]]
                set rail [devices::rail_y $type $row]
                set y1 [expr {min($rail, $cy - $stub_h / 2.0)}]
                set y2 [expr {max($rail, $cy + $stub_h / 2.0)}]
                lappend shapes [list metal1 [expr {$x - $stub_w / 2.0}] $y1 [expr {$x + $stub_w / 2.0}] $y2]
                lappend stubs [list $column $y1 $y2]
            } elseif {$inner && [devices::stack_node $devices $chain [expr {2 * $s}] $islands]} {
                # a stack node that no other island shares needs no contact
                lappend labels [list $net $diff $x [expr {($hy1 + $hy2) / 2.0}]]
            } else {
                lappend shapes [list $dc [expr {$x - $contact / 2.0}] [expr {$cy - $contact / 2.0}] \
                    [expr {$x + $contact / 2.0}] [expr {$cy + $contact / 2.0}]]
                lappend shapes [list metal1 [expr {$x - $pad_w / 2.0}] [expr {$cy - $pad_h / 2.0}] \
                    [expr {$x + $pad_w / 2.0}] [expr {$cy + $pad_h / 2.0}]]
                lappend terminals [list $net $column [devices::track_row $cy] $x $cy]
                lappend labels [list $net metal1 $x $cy]
            }
        }
        # gates
        set diff [expr {$type eq "n" ? "hvndiff" : "hvpdiff"}]
        for {set i 1} {$i < [llength $chain]} {incr i 2} {
            set name [lindex $chain $i]
            set net [dict get $devices $name gate]
            set column [expr {$first + $i}]
            set x [devices::track_x $column]
            lassign [lindex $ranges [expr {($i - 1) / 2}]] bottom top
            set gy [dict get $levels ${type}_gate]
            if {$type eq "n"} {
                set py1 [expr {$bottom - [spec::rule Gat_c]}]
                set py2 [expr {$gy + $poly_over}]
            } else {
                set py1 [expr {$gy - $poly_over}]
                set py2 [expr {$top + [spec::rule Gat_c]}]
            }
            lappend seen_gates [list $net $type $row $column $x $py1 $py2 $gy]
            # the channel, which the gate poly turns into a transistor
            lassign [devices::place_range $row $bottom $top] cy1 cy2
            lappend shapes [list $diff [expr {$x - $half_gate}] $cy1 [expr {$x + $half_gate}] $cy2]
        }
    }
    foreach {name device} $devices {
        set have [expr {[dict exists $used $name] ? [dict get $used $name] : 0}]
        if {$have != [llength [dict get $device widths]]} {
            error "devices: $name has [llength [dict get $device widths]] fingers in the schematic but $have in the islands"
        }
    }
    # An NMOS and a PMOS gate of one net in one column of one row share a poly line and
    # one gate contact, the NMOS one
    foreach gate $seen_gates {
        lassign $gate net type row column x py1 py2 gy
        set partner [lsearch -inline -all -index 3 [lsearch -inline -all -index 2 $seen_gates $row] $column]
        set partner [lsearch -inline -all -index 0 $partner $net]
        set joined [expr {[llength $partner] == 2}]
        if {$joined && $type eq "p"} {
            set py1 [expr {[dict get $levels n_gate] + $poly_over}]
        }
        lassign [devices::place_range $row $py1 $py2] y1 y2
        lappend shapes [list poly [expr {$x - $half_gate}] $y1 [expr {$x + $half_gate}] $y2]
        if {$joined && $type eq "p"} {
            continue
        }
        set cy [devices::place_y $row $gy]
        lappend shapes [list pc [expr {$x - $contact / 2.0}] [expr {$cy - $contact / 2.0}] \
            [expr {$x + $contact / 2.0}] [expr {$cy + $contact / 2.0}]]
        lappend shapes [list metal1 [expr {$x - $pad_w / 2.0}] [expr {$cy - $pad_h / 2.0}] \
            [expr {$x + $pad_w / 2.0}] [expr {$cy + $pad_h / 2.0}]]
        lappend terminals [list $net $column [devices::track_row $cy] $x $cy]
        lappend labels [list $net metal1 $x $cy]
    }
    return [dict create shapes $shapes terminals $terminals labels $labels strips $strips stubs $stubs]
}

# The rail a supply strip of TYPE in ROW is strapped to
proc devices::rail_y {type row} {
    set height [spec::get row_height]
    if {$row == 0} {
        return [expr {$type eq "n" ? 0.0 : $height}]
    }
    return [expr {$type eq "n" ? 2 * $height : $height}]
}

# Whether the strip at INDEX of CHAIN is a drain, a source or both of its two devices
proc devices::role {devices chain index} {
    set roles {}
    foreach i [list [expr {$index - 1}] [expr {$index + 1}]] {
        if {$i < 0 || $i >= [llength $chain]} {
            continue
        }
        set device [dict get $devices [lindex $chain $i]]
        set net [lindex $chain $index]
        if {[dict get $device drain] eq $net} {
            lappend roles drain
        }
        if {[dict get $device source] eq $net} {
            lappend roles source
        }
    }
    set roles [lsort -unique $roles]
    return [expr {[llength $roles] == 2 ? "both" : [lindex $roles 0]}]
}

# Whether the node at INDEX of CHAIN appears in no other strip of any island and gates nothing
proc devices::stack_node {devices chain index islands} {
    set net [lindex $chain $index]
    foreach {name device} $devices {
        if {[dict get $device gate] eq $net} {
            return 0
        }
    }
    set count 0
    foreach island $islands {
        set other [lindex $island 3]
        for {set s 0} {$s < [llength $other]} {incr s 2} {
            if {[lindex $other $s] eq $net} {
                incr count
            }
        }
    }
    return [expr {$count == 1}]
}

# DRAWING
proc devices::draw {plan} {
    foreach shape [dict get $plan shapes] {
        template::rect {*}$shape
    }
}
