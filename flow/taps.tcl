namespace eval taps {}

# Tap columns of one row, as site indices: one at the row start and then one each pitch,
# and one more at the row end where the last would leave a device more than half a pitch away.
proc taps::columns {sites site_width tap_sites pitch} {
    foreach {name value} [list "site width" $site_width "tap pitch" $pitch] {
        if {![string is double -strict $value] || !($value > 0)} {
            error "taps: the $name '$value' is not a number above zero, so no tap columns can be stepped; give a positive $name"
        }
    }
    if {$sites < $tap_sites} {
        error "taps: a row of $sites sites cannot hold a tap of $tap_sites sites"
    }
    set step [expr {int(round($pitch / $site_width))}]
    if {$step < 1 || abs($step * $site_width - $pitch) > 1e-6} {
        error "taps: the pitch $pitch is no whole number of $site_width um sites"
    }
    set columns {}
    for {set column 0} {$column + $tap_sites <= $sites} {incr column $step} {
        lappend columns $column
    }
    set last [lindex $columns end]
    set reach [expr {($sites - $last - $tap_sites) * $site_width}]
    if {$reach > $pitch / 2.0 + 1e-6} {
        lappend columns [expr {$sites - $tap_sites}]
    }
    return $columns
}

# Refuses a tap box that overlaps any placed box; boxes are {x1 y1 x2 y2}
proc taps::check_free {name box placed} {
    lassign $box x1 y1 x2 y2
    foreach entry $placed {
        lassign $entry other ox1 oy1 ox2 oy2
        if {$x1 < $ox2 - 1e-6 && $ox1 < $x2 - 1e-6 && $y1 < $oy2 - 1e-6 && $oy1 < $y2 - 1e-6} {
            error "taps: $name at ($x1, $y1) would overlap the placed instance $other"
        }
    }
}

# Refuses a double-height cell unless a VSS rail alone runs along its bottom and top edges and a
# VDD rail alone along its middle; rails are {net y x1 x2} of the Metal1 followpins
proc taps::check_rails {name box rails} {
    taps::numbers "the box of $name" $box 4
    foreach rail $rails {
        taps::numbers "the rail '$rail'" [lrange $rail 1 end] 3
    }
    lassign $box x1 y1 x2 y2
    set middle [expr {($y1 + $y2) / 2.0}]
    foreach {edge y want} [list bottom $y1 VSS middle $middle VDD top $y2 VSS] {
        set nets {}
        set spans 0
        foreach rail $rails {
            lassign $rail net rail_y rail_x1 rail_x2
            if {abs($rail_y - $y) > 1e-6 || $rail_x2 < $x1 + 1e-6 || $rail_x1 > $x2 - 1e-6} {
                continue
            }
            lappend nets $net
            if {$net eq $want && $rail_x1 < $x1 + 1e-6 && $rail_x2 > $x2 - 1e-6} {
                set spans 1
            }
        }
        set others [lsort -unique [lsearch -all -inline -not -exact $nets $want]]
        if {[llength $others]} {
            error "taps: $name at ($x1, $y1) has [join $others {, }] on its $edge rail at y = $y, where a double-height cell needs $want alone; place it on a double-height row whose edges are VSS"
        }
        if {!$spans} {
            error "taps: $name at ($x1, $y1) has no $want rail along its whole $edge at y = $y; place it on a double-height row whose edges are VSS"
        }
    }
}

# Refuses a power strap over a double-height cell; straps are {net x1 x2}
proc taps::check_straps {name box straps} {
    taps::numbers "the box of $name" $box 4
    foreach strap $straps {
        taps::numbers "the strap '$strap'" [lrange $strap 1 end] 2
    }
    lassign $box x1 y1 x2 y2
    foreach strap $straps {
        lassign $strap net strap_x1 strap_x2
        if {$strap_x1 < $x2 - 1e-6 && $x1 < $strap_x2 - 1e-6} {
            error "taps: the $net strap at x = $strap_x1 to $strap_x2 crosses $name at ($x1, $y1), whose own Metal2 and Metal3 meet the strap's vias at the rails; run the straps over the tap columns"
        }
    }
}

# Refuses VALUES unless they are COUNT numbers
proc taps::numbers {what values count} {
    if {[llength $values] != $count || [llength [lmap value $values {expr {[string is double -strict $value] ? [continue] : $value}}]]} {
        error "taps: $what is not $count numbers in microns; the flow reads it from the database, so check the floorplan and the power grid"
    }
}
