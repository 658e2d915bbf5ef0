# Lengths in um, turned into Magic's internal units by box_um

namespace eval template {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell ""
    variable width 0
    variable height 0
    variable rows 1
    variable pins {}
    variable metal1 {}
    variable columns {}   ;# left edges of the ptap columns of a self-tied cell
    variable ntaps {}     ;# x ranges of the ntaps drawn on the VDD rail
}

source [file join $template::root spec load.tcl]

# GRID AND TRACKS
proc template::on_track {x y height} {
    set m2_pitch [spec::get m2_pitch]
    set m2_offset [spec::get m2_offset]
    set m1_pitch [spec::get m1_pitch]
    set m1_offset [spec::get m1_offset]
    set column [expr {($x - $m2_offset) / $m2_pitch}]
    if {abs($column - round($column)) > 1e-6 || $column < -1e-6} {
        error "template: x = $x is off the Metal2 tracks (pitch $m2_pitch, offset $m2_offset)"
    }
    set row_height [spec::get row_height]
    set local [expr {fmod($y, $row_height)}]
    set row [expr {int(floor(($y + 1e-6) / $row_height))}]
    if {$row % 2} {
        set local [expr {$row_height - $local}]
    }
    set free [spec::free_tracks]
    set hit 0
    foreach track $free {
        if {abs($local - $track) < 1e-6} {
            set hit 1
        }
    }
    if {!$hit || $y < 0 || $y > $height} {
        error "template: y = $y is not on a free Metal1 track ($free in each row)"
    }
    return ok
}

# MAGIC ACCESS
proc template::box_um {x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
}

proc template::internal {value} {
    box_um $value $value $value $value
    return [lindex [box values] 0]
}

proc template::rect {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "template: empty $layer rectangle $x1 $y1 $x2 $y2 in $template::cell"
    }
    if {$layer eq "metal1"} {
        lappend template::metal1 [list $x1 $y1 $x2 $y2]
    }
    check_band $layer $x1 $y1 $x2 $y2
    box_um $x1 $y1 $x2 $y2
    paint $layer
}

proc template::on_metal1 {x y} {
    foreach shape $template::metal1 {
        lassign $shape x1 y1 x2 y2
        if {$x >= $x1 - 1e-6 && $x <= $x2 + 1e-6 && $y >= $y1 - 1e-6 && $y <= $y2 + 1e-6} {
            return 1
        }
    }
    return 0
}

proc template::hint {mask rectangles} {
    set values {}
    foreach rectangle $rectangles {
        foreach value $rectangle {
            lappend values [internal $value]
        }
    }
    property MASKHINTS_$mask [join $values " "]
}

# CELL FRAME
proc template::begin {name sites {rows 1} {columns {}}} {
    variable cell
    variable width
    variable height
    variable pins
    variable root
    set cell $name
    set pins {}
    set template::metal1 {}
    set template::rows $rows
    set template::ntaps {}
    set template::columns [lsort -real $columns]
    set width [expr {$sites * [spec::get site_width]}]
    set height [expr {$rows * [spec::get row_height]}]

    load $name -silent
    select top cell
    erase
    box_um 0 0 $width $height
    property FIXED_BBOX [box values]
    property LEFclass CORE
    if {$rows == 1} {
        property LEFsite eghv_sc
        property LEFsymmetry "Y"
    } else {
        property LEFsite eghv_dbl
        property LEFsymmetry "X Y"
    }

    # rails on every row edge
    set half [expr {[spec::get rail_width] / 2.0}]
    for {set row 0} {$row <= $rows} {incr row} {
        set y [expr {$row * [spec::get row_height]}]
        rect metal1 0 [expr {$y - $half}] $width [expr {$y + $half}]
    }

    # wells, implant and thick oxide as bands that merge with every neighbour; a ptap column
    # cuts the NWell band into islands
    set wells {}
    set implants {}
    set islands [well_islands $width $template::columns]
    for {set row 0} {$row < $rows} {incr row} {
        lassign [band $row [spec::get well_bottom] [expr {[spec::get row_height] + [spec::get nwell_over_vdd]}]] y1 y2
        foreach island $islands {
            lassign $island x1 x2
            rect nwell $x1 $y1 $x2 $y2
            lappend wells [list $x1 $y1 $x2 $y2]
        }
        lappend implants [concat 0 [band $row [spec::get well_bottom] [spec::get psd_top]] $width]
    }
    foreach x $template::columns {
        ptap_column $x
    }
    set implants [lmap r $implants {list [lindex $r 0] [lindex $r 1] [lindex $r 3] [lindex $r 2]}]
    hint NWELL $wells
    hint PSD $implants
    set grow_x [spec::get tgo_grow_x]
    set grow_y [spec::get tgo_grow_y]
    hint THKOX [list [list [expr {-$grow_x}] [expr {-$grow_y}] [expr {$width + $grow_x}] [expr {$height + $grow_y}]]]
    return $name
}

# A band given for an upright row, placed in row ROW of the cell (odd rows are flipped).
proc template::band {row y1 y2} {
    set row_height [spec::get row_height]
    set base [expr {$row * $row_height}]
    if {$row % 2} {
        set top [expr {$base + $row_height}]
        return [list [expr {$top - $y2}] [expr {$top - $y1}]]
    }
    return [list [expr {$base + $y1}] [expr {$base + $y2}]]
}

# SELF-TIED CELLS
# A double-height cell ties its own wells. Each ptap column is as wide as the ptap of eg_tap is
# tall and runs over the full cell height, so the NWell band stops NW.f1 short of it on both
# sides, and every NWell island between two columns needs an ntap of its own.
proc template::column_width {} {
    return [expr {[spec::get ptap_top] - [spec::get ptap_bottom]}]
}

# NWell islands {x1 x2} of a cell WIDTH um wide with ptap columns at the left edges COLUMNS
proc template::well_islands {width columns} {
    set side [spec::get nwell_side]
    set gap [spec::rule NW_f1]
    set column [column_width]
    set islands {}
    set left [expr {-$side}]
    foreach x [lsort -real $columns] {
        if {$x < 0 || $x + $column > $width + 1e-6} {
            error "template: a ptap column at x = $x does not fit in a cell $width um wide"
        }
        set right [expr {$x - $gap}]
        if {$right - $left < [spec::rule NW_c1] * 2 - 1e-6} {
            error [format "template: the NWell island from %.3f to %.3f left of the ptap column at %s is narrower than twice NW.c1; move the column" $left $right $x]
        }
        lappend islands [list $left $right]
        set left [expr {$x + $column + $gap}]
    }
    set right [expr {$width + $side}]
    if {$right - $left < [spec::rule NW_c1] * 2 - 1e-6} {
        error [format "template: the NWell island from %.3f to %.3f right of the last ptap column is narrower than twice NW.c1; move the column" $left $right]
    }
    lappend islands [list $left $right]
    return $islands
}

# Islands of ISLANDS with no ntap of NTAPS inside them by NW.e1; an ntap in no island is an error
proc template::untied {islands ntaps} {
    set margin [spec::rule NW_e1]
    set tied {}
    foreach ntap $ntaps {
        lassign $ntap x1 x2
        set home ""
        foreach island $islands {
            lassign $island left right
            if {$x1 >= $left + $margin - 1e-6 && $x2 <= $right - $margin + 1e-6} {
                set home $island
            }
        }
        if {$home eq ""} {
            error [format "template: the ntap from %.3f to %.3f lies in no NWell island by NW.e1 (%s); move it NW.e1 inside one island" $x1 $x2 $margin]
        }
        lappend tied $home
    }
    lmap island $islands {expr {$island in $tied ? [continue] : $island}}
}

# A ptap column at left edge X, strapped to the VSS rails in Metal1. The straps stop short of
# the VDD rails by M1.e, and the contacts run along the straps at the rule pitch.
proc template::ptap_column {x} {
    variable height
    variable rows
    set column [column_width]
    set inset [spec::get ptap_bottom]
    rect hvpsd $x $inset [expr {$x + $column}] [expr {$height - $inset}]
    set xc [expr {$x + $column / 2.0}]
    set row_height [spec::get row_height]
    set rail [expr {[spec::get rail_width] / 2.0}]
    set gap [spec::rule M1_e]
    set pitch [expr {[contact_size] + [spec::rule Cnt_b]}]
    for {set row 0} {$row < $rows} {incr row} {
        # the strap runs from the row's VSS edge towards its VDD edge
        set base [expr {$row * $row_height}]
        if {$row % 2} {
            set vss [expr {$base + $row_height}]
            set y1 [expr {$base + $rail + $gap}]
            set y2 $vss
        } else {
            set vss $base
            set y1 $vss
            set y2 [expr {$base + $row_height - $rail - $gap}]
        }
        rect metal1 $x $y1 [expr {$x + $column}] $y2
        set low [expr {max($y1, $inset) + [spec::rule Cnt_c] + [contact_size] / 2.0}]
        set high [expr {min($y2, $height - $inset) - [spec::rule Cnt_c] - [contact_size] / 2.0}]
        for {set y $low} {$y <= $high + 1e-6} {set y [expr {$y + $pitch}]} {
            contact hvpsc $xc [expr {round($y / 0.005) * 0.005}]
        }
    }
}

# An ntap from X1 to X2 on the VDD rail between two rows, its contacts under the rail
proc template::ntap {x1 x2 {row 1}} {
    variable ntaps
    set y [expr {$row * [spec::get row_height]}]
    if {$row % 2 == 0} {
        error "template: row edge $row carries VSS, so no ntap can lie on it"
    }
    if {$x2 - $x1 < [contact_size] + 2 * [spec::rule Cnt_c] - 1e-6} {
        error [format "template: the ntap from %.3f to %.3f of %s is narrower than a contact with Cnt.c on both sides; widen it" $x1 $x2 $template::cell]
    }
    set half [expr {([spec::get ntap_top] - [spec::get ntap_bottom]) / 2.0}]
    rect hvnsd $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    set pitch [expr {[contact_size] + [spec::rule Cnt_b]}]
    set count [expr {max(1, int(floor(($x2 - $x1 - 2 * [spec::rule Cnt_c] + [spec::rule Cnt_b]) / $pitch + 1e-6)))}]
    set start [expr {($x1 + $x2) / 2.0 - ($count - 1) * $pitch / 2.0}]
    for {set k 0} {$k < $count} {incr k} {
        contact hvnsc [expr {round(($start + $k * $pitch) / 0.005) * 0.005}] $y
    }
    lappend ntaps [list $x1 $x2]
}

# DEVICE BANDS
# The device bands of an upright row, placed in row ROW of the cell like every other band
proc template::nmos_band {{row 0}} {
    return [band $row [spec::get nmos_bottom] [spec::get nmos_top]]
}

proc template::pmos_band {{row 0}} {
    return [band $row [spec::get pmos_bottom] [spec::get pmos_top]]
}

# Diffusion must stay inside the band of its device type in the row it starts in
proc template::check_band {layer x1 y1 x2 y2} {
    variable cell
    set bands {hvndiff {NMOS nmos_band} hvpdiff {PMOS pmos_band}}
    if {![dict exists $bands $layer]} {
        return ok
    }
    lassign [dict get $bands $layer] device proc
    set row [expr {int(floor(($y1 + 1e-6) / [spec::get row_height]))}]
    lassign [$proc $row] bottom top
    if {$y1 < $bottom - 1e-6 || $y2 > $top + 1e-6} {
        error [format "template: %s rectangle %s %s %s %s of %s leaves the %s band %.3f to %.3f of row %d; draw it inside the band" \
            $layer $x1 $y1 $x2 $y2 $cell $device $bottom $top $row]
    }
    return ok
}

# DEVICES AND WIRES
proc template::contact_size {} {
    return [spec::rule Cnt_a]
}

proc template::contact {type xc yc} {
    set half [expr {[contact_size] / 2.0}]
    rect $type [expr {$xc - $half}] [expr {$yc - $half}] [expr {$xc + $half}] [expr {$yc + $half}]
}

proc template::gate {xc y1 y2} {
    set half [expr {[spec::get gate_length] / 2.0}]
    rect poly [expr {$xc - $half}] $y1 [expr {$xc + $half}] $y2
}

proc template::pin {name x y class use} {
    variable height
    on_track $x $y $height
    port_label $name $x $y $class $use
}

proc template::port_label {name x y class use} {
    variable pins
    variable cell
    box_um $x $y $x $y
    if {![on_metal1 $x $y]} {
        error "template: pin $name of $cell at $x $y is not on Metal1"
    }
    if {[lsearch -exact $pins $name] < 0} {
        lappend pins $name
    }
    label $name c metal1
    select clear
    select area label
    port make [expr {[lsearch -exact $pins $name] + 1}]
    port class $class
    port use $use
    if {$use ne "signal"} {
        port shape abutment
    }
    select clear
}

proc template::end {mag_dir gds_dir} {
    variable cell
    variable width
    variable rows
    variable columns
    variable ntaps
    # a double-height cell ties its own wells: at least one ptap column and an ntap in every island
    if {$rows > 1 && ![llength $columns]} {
        error "template: $cell is $rows rows high but has no ptap column; give begin the columns"
    }
    if {[llength $columns] || [llength $ntaps]} {
        set loose [untied [well_islands $width $columns] $ntaps]
        if {[llength $loose]} {
            error "template: $cell has no ntap in the NWell islands [join [lmap i $loose {format {%.3f to %.3f} {*}$i}] {, }]; draw one in each island with template::ntap"
        }
    }
    set row_height [spec::get row_height]
    foreach name {VDD VSS} use {power ground} {
        for {set row 0} {$row <= $rows} {incr row} {
            set y [expr {$row * $row_height}]
            if {($row % 2 ? "VDD" : "VSS") eq $name} {
                port_label $name [expr {$width / 2.0}] $y inout $use
            }
        }
    }
    file mkdir $mag_dir $gds_dir
    set gds [file normalize [file join $gds_dir $cell.gds]]
    set here [pwd]
    cd $mag_dir
    save $cell
    gds write $gds
    cd $here
    return $cell
}
