package require tcltest
namespace import ::tcltest::*
tcltest::configure {*}$argv

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root layout template.tcl]
spec::init [file join $root spec eghv.tcl]

# Which coordinate on_track refuses, or ok
proc placed {x y height} {
    if {![catch {template::on_track $x $y $height} message]} {
        return $message
    }
    if {[regexp {^template: x = } $message]} {
        return "refused x"
    }
    if {[regexp {^template: y = } $message]} {
        return "refused y"
    }
    return $message
}

proc rounded {numbers} {
    lmap number $numbers {format %.3f $number}
}

# PIN TRACKS
test template-track-crossings {every free track crossing of a six-site cell takes a pin} -body {
    set refused {}
    for {set k 0} {$k < 6} {incr k} {
        set x [expr {0.24 + $k * 0.48}]
        foreach y {0.63 1.05 1.47 1.89 2.31 2.73 3.15} {
            if {[placed $x $y 3.78] ne "ok"} {
                lappend refused [list $x $y]
            }
        }
    }
    set refused
} -result {}

# In a double-height cell the upper row is flipped about the shared VDD rail at 3.78.
# Its free tracks mirror those of the lower row, and the seven tracks are symmetric
# about mid-row, so 1.47 above the shared rail is the upright 2.31 track.
#   name             x      y      height  result
set pins {
    off-column       0.25   1.47   3.78    {refused x}
    cell-edge        0.0    1.47   3.78    {refused x}
    left-of-cell     -0.24  1.47   3.78    {refused x}
    between-tracks   0.24   1.48   3.78    {refused y}
    vss-rail         0.24   0.21   3.78    {refused y}
    vdd-rail         0.24   3.57   3.78    {refused y}
    negative         0.24   -0.63  3.78    {refused y}
    above-cell       0.24   4.41   3.78    {refused y}
    lower-row        0.24   1.47   7.56    ok
    flipped-row      0.24   6.09   7.56    ok
    flipped-mirror   0.24   5.25   7.56    ok
    shared-rail      0.24   3.99   7.56    {refused y}
    top-rail         0.24   7.35   7.56    {refused y}
    above-double     0.24   8.19   7.56    {refused y}
}

foreach {name x y height result} $pins {
    test template-track-$name "a pin at $x $y in a cell $height high" -body {
        placed $x $y $height
    } -result $result
}

# BANDS
#   name             row  y1    y2     result
set bands {
    upright          0    1.68  4.55   {1.680 4.550}
    flipped          1    1.68  4.55   {3.010 5.880}
    flipped-psd      1    1.68  3.60   {3.960 5.880}
    flipped-row      1    0     3.78   {3.780 7.560}
    third-row        2    1.68  3.60   {9.240 11.160}
}

foreach {name row y1 y2 result} $bands {
    test template-band-$name "band $y1 to $y2 placed in row $row" -body {
        rounded [template::band $row $y1 $y2]
    } -result $result
}

# DEVICE BANDS
#   name             proc        row  result
set device_bands {
    nmos-upright     nmos_band   0    {0.300 1.060}
    pmos-upright     pmos_band   0    {2.300 3.200}
    nmos-flipped     nmos_band   1    {6.500 7.260}
    pmos-flipped     pmos_band   1    {4.360 5.260}
    pmos-third-row   pmos_band   2    {9.860 10.760}
}

foreach {name proc row result} $device_bands {
    test template-$name "template::$proc places the spec's band in row $row" -body {
        rounded [template::$proc $row]
    } -result $result
}

test template-band-default-row {a device band with no row is the upright one} -body {
    list [rounded [template::nmos_band]] [rounded [template::pmos_band]]
} -result {{0.300 1.060} {2.300 3.200}}

test template-contact-size {the contact is the kit's Cnt.a square} -body {
    list [template::contact_size] [expr {[template::contact_size] == [spec::rule Cnt_a]}]
} -result {0.16 1}

# Diffusion against its band, on the limits and 0.005 um (one grid step) past them
#   name                 layer    y1     y2     result
set diffusions {
    ndiff-inside         hvndiff  0.40   0.70   ok
    ndiff-on-edges       hvndiff  0.30   1.06   ok
    ndiff-below          hvndiff  0.295  0.70   {NMOS band 0.300 to 1.060 of row 0}
    ndiff-above          hvndiff  0.40   1.065  {NMOS band 0.300 to 1.060 of row 0}
    pdiff-on-edges       hvpdiff  2.30   3.20   ok
    pdiff-below          hvpdiff  2.295  3.20   {PMOS band 2.300 to 3.200 of row 0}
    pdiff-above          hvpdiff  2.30   3.205  {PMOS band 2.300 to 3.200 of row 0}
    pdiff-in-nmos-band   hvpdiff  0.40   0.70   {PMOS band 2.300 to 3.200 of row 0}
    ndiff-in-pmos-band   hvndiff  2.30   3.20   {NMOS band 0.300 to 1.060 of row 0}
    pdiff-flipped        hvpdiff  4.36   5.26   ok
    pdiff-flipped-below  hvpdiff  4.355  5.26   {PMOS band 4.360 to 5.260 of row 1}
    ndiff-flipped-above  hvndiff  6.50   7.265  {NMOS band 6.500 to 7.260 of row 1}
    metal1-anywhere      metal1   0.00   3.78   ok
}

foreach {name layer y1 y2 result} $diffusions {
    test template-diffusion-$name "$layer from $y1 to $y2 against its device band" -body {
        if {[catch {template::check_band $layer 0.13 $y1 1.31 $y2} message]} {
            regexp {leaves the (.*); draw it inside the band$} $message -> message
        }
        set message
    } -result $result
}

# The cell scripts take every band edge from the template and the contact size from the kit
test template-no-literal-bands {no cell script writes a PMOS band edge, and the template no contact size} -body {
    set found {}
    foreach cell {eg_inv_1 eg_nand2_1 eg_tiel_1} {
        set text [read_text [file join $root layout $cell.tcl]]
        foreach edge [list [spec::get pmos_bottom] [spec::get pmos_top]] {
            if {[regexp "(^|\\s)[string map {. \\.} $edge](\\s|\$)" $text]} {
                lappend found "$cell $edge"
            }
        }
    }
    if {[regexp {0\.16\M} [read_text [file join $root layout template.tcl]]]} {
        lappend found "template.tcl 0.16"
    }
    set found
} -result {}

# METAL1 HITS
#   name             x      y      result
set points {
    inside           0.63   0.80   1
    left-edge        0.55   0.80   1
    right-edge       0.71   0.80   1
    on-corner        0.71   1.20   1
    on-rail          1.00   0.00   1
    right-of-strap   0.715  0.80   0
    above-strap      0.63   1.205  0
    between-shapes   0.63   0.31   0
    right-of-cell    1.445  0.00   0
}

foreach {name x y result} $points {
    test template-metal1-$name "a point at $x $y against a rail and a strap" -setup {
        set saved $template::metal1
        set template::metal1 {{0 -0.22 1.44 0.22} {0.55 0.40 0.71 1.20}}
    } -body {
        template::on_metal1 $x $y
    } -cleanup {
        set template::metal1 $saved
    } -result $result
}

test template-metal1-empty {no point is on Metal1 before anything is drawn} -setup {
    set saved $template::metal1
    set template::metal1 {}
} -body {
    template::on_metal1 0.63 0.80
} -cleanup {
    set template::metal1 $saved
} -result 0

cleanupTests
