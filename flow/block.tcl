set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root spec load.tcl]
source [file join $root flow taps.tcl]
source [file join $root char char.tcl]

set design eghv_ctrl
set out [file join $root build block]

proc fail {message} {
    global out design
    puts stderr "block: $message"
    file delete -force [file join $out $design.odb] [file join $out $design.def]
    exit 1
}

proc need {path} {
    if {![file readable $path]} {
        fail "missing input $path"
    }
    return $path
}

# INPUTS
foreach {name holds} {
    PDK_ROOT "the folder that holds the ihp-sg13g2 kit"
    FLOW_HOME "the OpenROAD flow folder whose platforms/ihp-sg13g2 holds the OpenRCX rules"
} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set; set it to $holds"
    }
}
if {[catch {
    spec::init [file join $root spec eghv.tcl]
    char::load_cells
    set tap_cell [char::role_cell tap]
    set fill_cell [char::role_cell fill]
} message]} {
    fail $message
}
set cells [char::cells]
set tech_lef [need [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]]
set rcx_rules [need [file join $env(FLOW_HOME) platforms ihp-sg13g2 IHP_rcx_patterns.rules]]
set liberty [need [file join $root [spec::corner tt lib]]]
set netlist [need [file join $root blocks $design.v]]
set constraints [need [file join $root blocks $design.sdc]]
source [need [file join $root blocks $design.tcl]]
set lefs [list [need [file join $root lef eghv_sites.lef]]]
foreach cell $cells {
    lappend lefs [need [file join $root lef $cell.lef]]
}
file mkdir $out
set started [clock seconds]

read_lef $tech_lef
foreach lef $lefs {
    read_lef $lef
}
read_liberty $liberty
read_verilog $netlist
if {[catch {link_design $design} message]} {
    fail "the netlist cannot be linked to the library: $message"
}
foreach inst [[ord::get_db_block] getInsts] {
    set master [[$inst getMaster] getName]
    if {$master ni $cells} {
        fail "instance [$inst getName] uses $master, which the library lacks"
    }
}
read_sdc $constraints

# FLOORPLAN
set site [spec::get site_width]
set row [spec::get row_height]
set core_x [expr {$margin_sites * $site}]
set core_y $row
set core_w [expr {$core_sites * $site}]
set core_h [expr {$core_rows * $row}]
set die_w [expr {$core_w + 2 * $core_x}]
set die_h [expr {$core_h + 2 * $core_y}]
set cell_area 0.0
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    set cell_area [expr {$cell_area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
if {$cell_area > 0.7 * $core_w * $core_h} {
    fail [format "the core of %.1f um2 is too small for %.1f um2 of cells" [expr {$core_w * $core_h}] $cell_area]
}
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    set width [ord::dbu_to_microns [$master getWidth]]
    set height [ord::dbu_to_microns [$master getHeight]]
    if {$width > $core_w + 1e-6 || $height > $core_h + 1e-6} {
        fail [format "%s (%s, %.2f x %.2f um) does not fit in the %.2f x %.2f um core of blocks/%s.tcl; enlarge the core" \
            [$inst getName] [$master getName] $width $height $core_w $core_h $design]
    }
}
initialize_floorplan -site eghv_sc -additional_sites eghv_dbl \
    -die_area [list 0 0 $die_w $die_h] \
    -core_area [list $core_x $core_y [expr {$core_x + $core_w}] [expr {$core_y + $core_h}]]

# TRACKS
set m1_offset [spec::get m1_offset]
set m1_pitch [spec::get m1_pitch]
set m2_offset [spec::get m2_offset]
set m2_pitch [spec::get m2_pitch]
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset $m2_offset -x_pitch $m2_pitch -y_offset $m1_offset -y_pitch $m1_pitch
}

# TAP COLUMNS
set block [ord::get_db_block]
set db [ord::get_db]
set tap_master [$db findMaster $tap_cell]
if {$tap_master eq "NULL"} {
    fail "no LEF macro for the tap cell $tap_cell of spec/cells.tcl; lef/$tap_cell.lef must define MACRO $tap_cell"
}
set tap_sites [expr {int(round([ord::dbu_to_microns [$tap_master getWidth]] / $site))}]
set placed {}
foreach inst [$block getInsts] {
    if {[$inst isPlaced]} {
        lappend placed [concat [$inst getName] [lmap v [[$inst getBBox] getBox] {ord::dbu_to_microns $v}]]
    }
}
set taps 0
set single_rows [lsearch -all -inline -exact -index 1 [lmap r [$block getRows] {list $r [[$r getSite] getName]}] eghv_sc]
foreach entry $single_rows {
    set db_row [lindex $entry 0]
    lassign [$db_row getOrigin] x0 y0
    set columns [taps::columns [$db_row getSiteCount] $site $tap_sites [spec::get tap_pitch]]
    foreach column $columns {
        set name tap_[incr taps]
        set x [expr {[ord::dbu_to_microns $x0] + $column * $site}]
        set y [ord::dbu_to_microns $y0]
        set box [list $x $y [expr {$x + $tap_sites * $site}] [expr {$y + $row}]]
        if {[catch {taps::check_free $name $box $placed} message]} {
            fail $message
        }
        set inst [odb::dbInst_create $block $tap_master $name]
        $inst setOrient [$db_row getOrient]
        $inst setLocation [ord::microns_to_dbu $x] [ord::microns_to_dbu $y]
        $inst setPlacementStatus FIRM
        lappend placed [concat $name $box]
    }
}
puts "block: placed $taps $tap_cell cells in [llength $single_rows] rows"

# POWER GRID
# pdngen takes a flipped row's bottom rail for VDD, which is wrong for a double-height row
# (VSS on both edges), so those rows are taken out while the grid is built.
proc take_rows {block site {orient *}} {
    set taken {}
    foreach db_row [$block getRows] {
        if {[[$db_row getSite] getName] eq $site && [string match $orient [$db_row getOrient]]} {
            lappend taken [list [$db_row getName] [$db_row getSite] {*}[$db_row getOrigin] \
                [$db_row getOrient] [$db_row getDirection] [$db_row getSiteCount] [$db_row getSpacing]]
            odb::dbRow_destroy $db_row
        }
    }
    return $taken
}

proc put_rows {block rows} {
    foreach entry $rows {
        lassign $entry name site x y orient direction count spacing
        odb::dbRow_create $block $name $site $x $y $orient $direction $count $spacing
    }
}

set double_rows [take_rows $block eghv_dbl]
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins Metal4
add_pdn_stripe -grid grid -layer Metal1 -width [spec::get rail_width] -followpins

# A VDD and a VSS strap run over each tap column on the pitch, inside its width. A strap over a
# latch would drop its via stacks on the latch's own Metal2 and Metal3 at the rails.
set tap_width [expr {$tap_sites * $site}]
set strap_width 0.36
add_pdn_stripe -grid grid -layer Metal4 -width $strap_width -spacing [expr {$tap_width - 2 * $strap_width}] \
    -pitch [spec::get tap_pitch] -offset [expr {$strap_width / 2.0}] -extend_to_boundary
add_pdn_connect -grid grid -layers {Metal1 Metal4}
pdngen
put_rows $block $double_rows

# PLACEMENT
# The latches go on the upright double-height rows alone. The router's pin access treats each
# orientation of a cell as a cell of its own and spends about nine minutes on the latch, so the
# flipped double-height rows are taken out while the cells are placed.
set flipped_rows [take_rows $block eghv_dbl MX]
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density 0.7
detailed_placement
put_rows $block $flipped_rows
filler_placement $fill_cell
check_placement -verbose

# DOUBLE-HEIGHT CELLS
set rails {}
set straps {}
foreach net_name {VDD VSS} {
    foreach swire [[$block findNet $net_name] getSWires] {
        foreach box [$swire getWires] {
            if {[$box isVia]} {
                continue
            }
            set layer [[$box getTechLayer] getName]
            lassign [lmap v [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]] {ord::dbu_to_microns $v}] x1 y1 x2 y2
            if {$layer eq "Metal1" && [$box getWireShapeType] eq "FOLLOWPIN"} {
                lappend rails [list $net_name [expr {($y1 + $y2) / 2.0}] $x1 $x2]
            } elseif {$layer eq "Metal4" && [$box getWireShapeType] eq "STRIPE"} {
                lappend straps [list $net_name $x1 $x2]
            }
        }
    }
}
set latches {}
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getHeight] <= [ord::microns_to_dbu $row]} {
        continue
    }
    set bbox [$inst getBBox]
    set box [lmap v [list [$bbox xMin] [$bbox yMin] [$bbox xMax] [$bbox yMax]] {ord::dbu_to_microns $v}]
    if {[catch {
        taps::check_rails [$inst getName] $box $rails
        taps::check_straps [$inst getName] $box $straps
    } message]} {
        fail $message
    }
    dict lappend latches [[$inst getMaster] getName] [$inst getName]
}
dict for {master names} $latches {
    puts "block: placed [llength $names] $master on double-height rows with VSS on both edges and VDD in the middle"
}

# ROUTING
set_routing_layers -signal Metal2-Metal4
global_route
detailed_route -output_drc [file join $out route_drc.rpt] -verbose 0
set violations [detailed_route_num_drvs]
if {$violations != 0} {
    fail "detailed routing left $violations violations"
}

# OUTPUTS
write_db [file join $out $design.odb]
write_def [file join $out $design.def]
write_verilog [file join $out $design.routed.v]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rcx_rules
write_spef [file join $out $design.spef]

set used 0.0
set fillers 0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getName] eq $fill_cell} {
        incr fillers
        continue
    }
    set used [expr {$used + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
puts [format "block: %d instances (%d of them %s), die %.2f x %.2f um, core utilisation %.1f %% with taps, %d s" \
    [llength [$block getInsts]] $fillers $fill_cell $die_w $die_h [expr {100.0 * $used / ($core_w * $core_h)}] [expr {[clock seconds] - $started}]]
exit 0
