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
