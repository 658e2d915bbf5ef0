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

# NWELL ISLANDS
# A ptap column is 0.34 um wide, the NWell stops NW.f1 (0.62) short of it and runs nwell_side
# (0.62) past the cell edges, and every island must be twice NW.c1 (1.24) wide. In a cell
# 30.72 um wide the left island closes at a column at 1.24, the right one at 29.14, and two
# columns must stand 2.82 apart.
set narrow "is narrower than twice NW.c1; move the column"
#   name             columns              result
set columns [list \
    no-column        {}                   {{-0.620 31.340}} \
    one-column       {15.19}              {{-0.620 14.570} {16.150 31.340}} \
    three-columns    {7.99 15.19 22.39}   {{-0.620 7.370} {8.950 14.570} {16.150 21.770} {23.350 31.340}} \
    unsorted         {22.39 7.99 15.19}   {{-0.620 7.370} {8.950 14.570} {16.150 21.770} {23.350 31.340}} \
    left-edge        {0}                  "template: the NWell island from -0.620 to -0.620 left of the ptap column at 0 $narrow" \
    past-left-edge   {-0.005}             "template: a ptap column at x = -0.005 does not fit in a cell 30.72 um wide" \
    right-edge       {30.38}              "template: the NWell island from 31.340 to 31.340 right of the last ptap column $narrow" \
    past-right-edge  {30.385}             "template: a ptap column at x = 30.385 does not fit in a cell 30.72 um wide" \
    left-inside      {1.24}               {{-0.620 0.620} {2.200 31.340}} \
    left-past        {1.235}              "template: the NWell island from -0.620 to 0.615 left of the ptap column at 1.235 $narrow" \
    right-inside     {29.14}              {{-0.620 28.520} {30.100 31.340}} \
    right-past       {29.145}             "template: the NWell island from 30.105 to 31.340 right of the last ptap column $narrow" \
    middle-inside    {10 12.82}           {{-0.620 9.380} {10.960 12.200} {13.780 31.340}} \
    middle-past      {10 12.815}          "template: the NWell island from 10.960 to 12.195 left of the ptap column at 12.815 $narrow"]

foreach {name list result} $columns {
    test template-islands-$name "NWell islands of a 30.72 um cell with ptap columns at {$list}" -body {
        if {[catch {template::well_islands 30.72 $list} islands]} {
            return $islands
        }
        lmap island $islands {rounded $island}
    } -result $result
}

# Ntaps against the islands of the latch's three columns, NW.e1 (0.62) inside an island edge
set latch_islands [template::well_islands 30.72 {7.99 15.19 22.39}]
set nowhere "lies in no NWell island by NW.e1 (0.62); move it NW.e1 inside one island"
#   name             ntaps                                          result
set ntaps [list \
    every-island     {{0.40 6.75} {9.57 13.95} {16.77 21.15} {23.97 30.32}}  {} \
    two-in-one       {{0.40 3.00} {4.00 6.75} {9.57 13.95} {16.77 21.15}}   {{23.350 31.340}} \
    one-missing      {{0.40 6.75} {9.57 13.95} {23.97 30.32}}               {{16.150 21.770}} \
    none             {}                                                      {{-0.620 7.370} {8.950 14.570} {16.150 21.770} {23.350 31.340}} \
    left-margin      {{0.00 3.00}}                                          {{8.950 14.570} {16.150 21.770} {23.350 31.340}} \
    left-past        {{-0.005 3.00}}                                        "template: the ntap from -0.005 to 3.000 $nowhere" \
    right-margin     {{9.57 13.95}}                                         {{-0.620 7.370} {16.150 21.770} {23.350 31.340}} \
    right-past       {{9.57 13.955}}                                        "template: the ntap from 9.570 to 13.955 $nowhere" \
    over-a-column    {{7.50 8.80}}                                          "template: the ntap from 7.500 to 8.800 $nowhere" \
    outside-cell     {{31.00 32.00}}                                        "template: the ntap from 31.000 to 32.000 $nowhere"]

foreach {name list result} $ntaps {
    test template-untied-$name "untied islands of the latch with the ntaps {$list}" -body {
        if {[catch {template::untied $latch_islands $list} loose]} {
            return $loose
        }
        lmap island $loose {rounded $island}
    } -result $result
}

# DRAWING
# Magic's box and paint stubbed, so that every painted rectangle is kept with its layer
proc magic_stubs {} {
    set ::painted {}
    set ::saved {}
    proc ::box {args} {
        if {[lindex $args 0] eq "values"} {
            return {0 0 0 0}
        }
        set ::box [lmap value $args {string map {um {}} $value}]
    }
    proc ::paint {layer} {
        lappend ::painted [list $layer {*}$::box]
    }
    foreach command {label select port load erase property} {
        proc ::$command args {}
    }
    proc ::save {cell} {
        lappend ::saved "save $cell in [file tail [pwd]]"
    }
    proc ::gds {command file} {
        lappend ::saved "gds $command [file tail $file]"
    }
}

proc no_magic_stubs {} {
    foreach command {box paint label select port load erase property save gds} {
        rename ::$command {}
    }
}

# The frame of a cell as begin leaves it, without drawing anything
proc frame {name sites rows columns} {
    set template::cell $name
    set template::rows $rows
    set template::width [expr {$sites * [spec::get site_width]}]
    set template::height [expr {$rows * [spec::get row_height]}]
    set template::columns $columns
    set template::ntaps {}
    set template::metal1 {}
    set template::pins {}
    for {set row 0} {$row <= $rows} {incr row} {
        set y [expr {$row * [spec::get row_height]}]
        lappend template::metal1 [list 0 [expr {$y - 0.22}] $template::width [expr {$y + 0.22}]]
    }
}

proc painted {layer} {
    lmap shape [lsearch -all -inline -index 0 $::painted $layer] {lrange $shape 1 end}
}

test template-ptap-column {a ptap column of a double-height cell: its implant, a strap to each VSS rail and contacts along the straps} -setup {
    magic_stubs
    frame eg_test 64 2 {7.99}
} -body {
    template::ptap_column 7.99
    set contacts [painted hvpsc]
    set inside {}
    foreach contact $contacts {
        lassign $contact x1 y1 x2 y2
        set in_strap 0
        foreach strap [painted metal1] {
            lassign $strap sx1 sy1 sx2 sy2
            if {$x1 >= $sx1 && $x2 <= $sx2 && $y1 >= $sy1 && $y2 <= $sy2} {
                set in_strap 1
            }
        }
        lappend inside [expr {$in_strap && $x1 - 7.99 >= 0.07 - 1e-6 && $y1 >= 0.19 + 0.07 - 1e-6 && $y2 <= 7.37 - 0.07 + 1e-6}]
    }
    list [painted hvpsd] [painted metal1] [llength $contacts] [lindex $contacts 0] [lindex $contacts end] [lsort -unique $inside]
} -cleanup {
    no_magic_stubs
} -result {{{7.990 0.190 8.330 7.370}} {{7.990 0.000 8.330 3.340} {7.990 4.220 8.330 7.560}} 18 {8.080 0.260 8.240 0.420} {8.080 7.010 8.240 7.170} 1}

test template-ntap {an ntap on the VDD rail: its implant, contacts centred at the rule pitch, and its place kept for the end check} -setup {
    magic_stubs
    frame eg_test 64 2 {7.99}
} -body {
    template::ntap 1.0 3.0
    list [painted hvnsd] [llength [painted hvnsc]] [lindex [painted hvnsc] 0] [lindex [painted hvnsc] end] $template::ntaps
} -cleanup {
    no_magic_stubs
} -result {{{1.000 3.630 3.000 3.930}} 6 {1.070 3.700 1.230 3.860} {2.770 3.700 2.930 3.860} {{1.0 3.0}}}

test template-ntap-narrowest {an ntap just wide enough for one contact with Cnt.c on both sides} -setup {
    magic_stubs
    frame eg_test 64 2 {7.99}
} -body {
    template::ntap 1.0 1.3
    painted hvnsc
} -cleanup {
    no_magic_stubs
} -result {{1.070 3.700 1.230 3.860}}

test template-begin-columns {begin draws the NWell of each row as the islands between the ptap columns, and each column} -setup {
    magic_stubs
} -body {
    template::begin eg_test 64 2 {22.39 7.99 15.19}
    list $template::columns [lsort -real -index 1 [painted nwell]] [painted hvpsd] \
        [llength [painted hvpsc]] [llength [painted metal1]]
} -cleanup {
    no_magic_stubs
} -result {{7.99 15.19 22.39} {{-0.620 1.680 7.370 4.550} {8.950 1.680 14.570 4.550} {16.150 1.680 21.770 4.550} {23.350 1.680 31.340 4.550} {-0.620 3.010 7.370 5.880} {8.950 3.010 14.570 5.880} {16.150 3.010 21.770 5.880} {23.350 3.010 31.340 5.880}} {{7.990 0.190 8.330 7.370} {15.190 0.190 15.530 7.370} {22.390 0.190 22.730 7.370}} 54 9}

test template-begin-no-column {begin without columns draws one NWell band a row over the full width} -setup {
    magic_stubs
} -body {
    template::begin eg_test 3 1
    list $template::columns [painted nwell] [painted hvpsd]
} -cleanup {
    no_magic_stubs
} -result {{} {{-0.620 1.680 2.060 4.550}} {}}

#   name             x1    x2     row  message
set bad_ntaps {
    vss-bottom       1.0   3.0    0    {template: row edge 0 carries VSS, so no ntap can lie on it}
    vss-top          1.0   3.0    2    {template: row edge 2 carries VSS, so no ntap can lie on it}
    too-narrow       1.0   1.295  1    {template: the ntap from 1.000 to 1.295 of eg_test is narrower than a contact with Cnt.c on both sides; widen it}
}

foreach {name x1 x2 row message} $bad_ntaps {
    test template-ntap-$name "an ntap from $x1 to $x2 on row edge $row is refused" -setup {
        magic_stubs
        frame eg_test 64 2 {7.99}
    } -body {
        list [catch {template::ntap $x1 $x2 $row} result] $result $::painted $template::ntaps
    } -cleanup {
        no_magic_stubs
    } -result [list 1 $message {} {}]
}

# END CHECK
set end_dir [file join [scratch_dir template] end]
set ok_ntaps {{0.40 6.75} {9.57 13.95} {16.77 21.15} {23.97 30.32}}
#   name             sites rows columns             ntaps                        result
set ends [list \
    tied             64    2    {7.99 15.19 22.39}  $ok_ntaps                    {eg_test {save eg_test in mag} {gds write eg_test.gds}} \
    single-height    3     1    {}                  {}                           {eg_test {save eg_test in mag} {gds write eg_test.gds}} \
    no-column        64    2    {}                  {}                           "template: eg_test is 2 rows high but has no ptap column; give begin the columns" \
    no-column-ntap   64    2    {}                  {{0.40 30.32}}               "template: eg_test is 2 rows high but has no ptap column; give begin the columns" \
    single-ntap-in   3     1    {}                  {{0.0 1.44}}                 {eg_test {save eg_test in mag} {gds write eg_test.gds}} \
    untied           64    2    {7.99 15.19 22.39}  [lrange $ok_ntaps 0 2]       "template: eg_test has no ntap in the NWell islands 23.350 to 31.340; draw one in each island with template::ntap" \
    two-untied       64    2    {7.99 15.19 22.39}  [lrange $ok_ntaps 0 1]       "template: eg_test has no ntap in the NWell islands 16.150 to 21.770, 23.350 to 31.340; draw one in each island with template::ntap" \
    stray-ntap       64    2    {7.99 15.19 22.39}  [concat $ok_ntaps {{7.5 8.8}}] "template: the ntap from 7.500 to 8.800 lies in no NWell island by NW.e1 (0.62); move it NW.e1 inside one island" \
    single-ntap-out  3     1    {}                  {{0.0 1.445}}                "template: the ntap from 0.000 to 1.445 lies in no NWell island by NW.e1 (0.62); move it NW.e1 inside one island"]

foreach {name sites rows list taps result} $ends {
    test template-end-$name "template::end on a cell of $rows rows with ptap columns {$list} and ntaps {$taps}" -setup {
        magic_stubs
        frame eg_test $sites $rows $list
        set template::ntaps $taps
    } -body {
        if {[catch {template::end [file join $end_dir mag] [file join $end_dir gds]} cell]} {
            return $cell
        }
        list $cell {*}$::saved
    } -cleanup {
        no_magic_stubs
        file delete -force [file dirname $end_dir]
    } -result $result
}

cleanupTests
