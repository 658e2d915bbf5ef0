package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root flow taps.tcl]

# TAP COLUMNS
# Sites are 0.48 um, eg_tap takes two, and the pitch of 36 um is 75 sites.
test taps-one-pitch {a row of 60 sites gets a column at each end} -body {
    taps::columns 60 0.48 2 36.0
} -result {0 58}

test taps-just-past-pitch {a row just wider than one pitch gets a second column at its end} -body {
    taps::columns 76 0.48 2 36.0
} -result {0 74}

test taps-half-pitch-inside {a row whose end is exactly 17.76 um from the tap needs no second column} -body {
    taps::columns 39 0.48 2 36.0
} -result {0}

test taps-half-pitch-past {one more site puts the end 18.24 um away and adds a column} -body {
    taps::columns 40 0.48 2 36.0
} -result {0 38}

test taps-long-row {a row of two pitches and more gets columns on the pitch and one at the end} -body {
    taps::columns 151 0.48 2 36.0
} -result {0 75 149}

test taps-exact-fit {a column that ends at the row end counts as the last} -body {
    taps::columns 77 0.48 2 36.0
} -result {0 75}

test taps-short-row {a row narrower than the tap is refused} -body {
    taps::columns 1 0.48 2 36.0
} -returnCodes error -result {taps: a row of 1 sites cannot hold a tap of 2 sites}

test taps-odd-pitch {a pitch that is no whole number of sites is refused} -body {
    taps::columns 100 0.48 2 36.1
} -returnCodes error -match glob -result {taps: the pitch 36.1 is no whole number*}

test taps-overlap {a tap over a placed instance is refused} -body {
    taps::check_free tap_1 {0 0 0.96 3.78} {{u1 0.48 0 1.92 3.78}}
} -returnCodes error -result {taps: tap_1 at (0, 0) would overlap the placed instance u1}

test taps-overlap-order {the overlap is found with the placed instance on either side} -body {
    list [catch {taps::check_free tap_1 {1.44 0 2.40 3.78} {{u1 0.48 0 1.92 3.78}}}] \
        [catch {taps::check_free tap_1 {0 0 0.96 3.78} {{u2 5 0 6 3.78} {u1 0.48 0 1.92 3.78}}}]
} -result {1 1}

test taps-touching {a tap that only abuts a placed instance is accepted} -body {
    taps::check_free tap_1 {0 0 0.96 3.78} {{u1 0.96 0 1.92 3.78} {u2 0 3.78 0.96 7.56}}
} -result {}

# A pitch or site width of zero or below once stepped the column loop forever.
#   name             site width  pitch   message
set steps {
    pitch-zero       0.48        0       {taps: the tap pitch '0' is not a number above zero, so no tap columns can be stepped; give a positive tap pitch}
    pitch-negative   0.48        -36.0   {taps: the tap pitch '-36.0' is not a number above zero, so no tap columns can be stepped; give a positive tap pitch}
    pitch-garbled    0.48        36um    {taps: the tap pitch '36um' is not a number above zero, so no tap columns can be stepped; give a positive tap pitch}
    site-zero        0           36.0    {taps: the site width '0' is not a number above zero, so no tap columns can be stepped; give a positive site width}
    site-negative    -0.48       36.0    {taps: the site width '-0.48' is not a number above zero, so no tap columns can be stepped; give a positive site width}
    pitch-tiny       0.48        1e-7    {taps: the pitch 1e-7 is no whole number of 0.48 um sites}
}

foreach {name site_width pitch message} $steps {
    test taps-$name "a site width of $site_width and a pitch of $pitch are refused before the loop" -body {
        taps::columns 100 $site_width 2 $pitch
    } -returnCodes error -result $message
}

# DOUBLE-HEIGHT CELLS
# A latch of 30.72 x 7.56 um at (8.16, 3.78), between the rails of two single rows
set latch_box {8.16 3.78 38.88 11.34}
set row_rails {{VSS 3.78 2.88 75.84} {VDD 7.56 2.88 75.84} {VSS 11.34 2.88 75.84}}

test rails-upright {a double-height cell between two VSS rails with VDD in its middle is accepted} -body {
    taps::check_rails u_hold0 $latch_box $row_rails
} -result {}

test rails-vdd-middle {VSS in the middle of a double-height cell is refused} -body {
    taps::check_rails u_hold0 $latch_box [lreplace $row_rails 1 1 {VSS 7.56 2.88 75.84}]
} -returnCodes error -result {taps: u_hold0 at (8.16, 3.78) has VSS on its middle rail at y = 7.56, where a double-height cell needs VDD alone; place it on a double-height row whose edges are VSS}

test rails-vdd-bottom {VDD on the bottom edge of a double-height cell is refused} -body {
    taps::check_rails u_hold0 $latch_box [lreplace $row_rails 0 0 {VDD 3.78 2.88 75.84}]
} -returnCodes error -result {taps: u_hold0 at (8.16, 3.78) has VDD on its bottom rail at y = 3.78, where a double-height cell needs VSS alone; place it on a double-height row whose edges are VSS}

# pdngen once gave a flipped double-height row a VDD rail on top of the single rows' VSS rail
test rails-two-nets {a VDD rail beside the VSS rail on an edge is refused, in either order} -body {
    list [catch {taps::check_rails u_hold0 $latch_box [concat $row_rails {{VDD 11.34 2.88 75.84}}]} first] $first \
        [catch {taps::check_rails u_hold0 $latch_box [concat {{VDD 11.34 2.88 75.84}} $row_rails]} second] $second
} -result [lrepeat 2 1 {taps: u_hold0 at (8.16, 3.78) has VDD on its top rail at y = 11.34, where a double-height cell needs VSS alone; place it on a double-height row whose edges are VSS}]

test rails-short {a rail that stops 0.01 um short of either end of the cell is refused} -body {
    list [catch {taps::check_rails u_hold0 $latch_box [lreplace $row_rails 2 2 {VSS 11.34 2.88 38.87}]} first] $first \
        [catch {taps::check_rails u_hold0 $latch_box [lreplace $row_rails 2 2 {VSS 11.34 8.17 75.84}]} second] $second
} -result [lrepeat 2 1 {taps: u_hold0 at (8.16, 3.78) has no VSS rail along its whole top at y = 11.34; place it on a double-height row whose edges are VSS}]

test rails-exact {rails that end exactly at the cell's edges are accepted} -body {
    taps::check_rails u_hold0 $latch_box [lmap rail $row_rails {lreplace $rail 2 3 8.16 38.88}]
} -result {}

test rails-missing {a double-height cell with no rails is refused at its bottom} -body {
    taps::check_rails u_hold0 $latch_box {}
} -returnCodes error -result {taps: u_hold0 at (8.16, 3.78) has no VSS rail along its whole bottom at y = 3.78; place it on a double-height row whose edges are VSS}

test rails-garbled {a rail that is not four words of net and microns is refused} -body {
    list [catch {taps::check_rails u_hold0 $latch_box [concat $row_rails {{VSS 11.34 2.88}}]} first] $first \
        [catch {taps::check_rails u_hold0 $latch_box [concat $row_rails {{VSS 11.34 2.88 7.5um}}]} second] $second \
        [catch {taps::check_rails u_hold0 {8.16 3.78 38.88} $row_rails} third] $third
} -result {1 {taps: the rail 'VSS 11.34 2.88' is not 3 numbers in microns; the flow reads it from the database, so check the floorplan and the power grid} 1 {taps: the rail 'VSS 11.34 2.88 7.5um' is not 3 numbers in microns; the flow reads it from the database, so check the floorplan and the power grid} 1 {taps: the box of u_hold0 is not 4 numbers in microns; the flow reads it from the database, so check the floorplan and the power grid}}

test straps-abut {straps that end at either edge of a double-height cell are accepted} -body {
    taps::check_straps u_hold0 $latch_box {{VSS 38.88 39.24} {VDD 7.80 8.16}}
} -result {}

test straps-over {a strap 0.01 um over either edge of a double-height cell is refused} -body {
    list [catch {taps::check_straps u_hold0 $latch_box {{VDD 7.80 8.16} {VSS 38.87 39.24}}} first] $first \
        [catch {taps::check_straps u_hold0 $latch_box {{VDD 7.81 8.17} {VSS 38.88 39.24}}} second] $second
} -result {1 {taps: the VSS strap at x = 38.87 to 39.24 crosses u_hold0 at (8.16, 3.78), whose own Metal2 and Metal3 meet the strap's vias at the rails; run the straps over the tap columns} 1 {taps: the VDD strap at x = 7.81 to 8.17 crosses u_hold0 at (8.16, 3.78), whose own Metal2 and Metal3 meet the strap's vias at the rails; run the straps over the tap columns}}

test straps-garbled {a strap that is not a net and two numbers is refused} -body {
    taps::check_straps u_hold0 $latch_box {{VSS 38.88}}
} -returnCodes error -result {taps: the strap 'VSS 38.88' is not 2 numbers in microns; the flow reads it from the database, so check the floorplan and the power grid}

# FLOW ON A SCRATCH COPY
set scratch [scratch_dir flow]
set folders {spec char flow blocks lef lib}

# The spec check reads the locked specification in signoff/
proc flow_copy {} {
    global scratch folders
    return [scratch_copy $scratch [lsort -unique [concat $folders signoff]]]
}

# ARGS are environment changes for env, such as -u FLOW_HOME
proc run_flow {dir args} {
    lassign [run_command env {*}$args openroad -no_init -no_splash -exit [file join $dir flow block.tcl]] failed output
    set lines [lsearch -all -inline [split $output \n] {block: *}]
    return [list $failed [join $lines \n] [file exists [file join $dir build block eghv_ctrl.odb]]]
}

proc write_text {file text} {
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

proc edit_file {file from to} {
    write_text $file [string map [list $from $to] [read_text $file]]
}

test flow-unknown-cell {a netlist naming a cell the library lacks is refused} -body {
    set dir [flow_copy]
    edit_file [file join $dir blocks eghv_ctrl.v] {eg_inv_1 u_m } {eg_nor2_1 u_m }
    run_flow $dir
} -match glob -result {1 {block: the netlist cannot be linked to the library:*} 0}

test flow-missing-lef {a missing cell LEF is refused} -body {
    set dir [flow_copy]
    file delete [file join $dir lef eg_tap.lef]
    run_flow $dir
} -match glob -result {1 {block: missing input */lef/eg_tap.lef} 0}

test flow-missing-liberty {a missing Liberty file is refused} -body {
    set dir [flow_copy]
    file delete [file join $dir lib eghv_typ_3p30V_25C.lib]
    run_flow $dir
} -match glob -result {1 {block: missing input */lib/eghv_typ_3p30V_25C.lib} 0}

test flow-small-die {a core too small for the netlist is refused} -body {
    set dir [flow_copy]
    set floorplan [file join $dir blocks eghv_ctrl.tcl]
    write_text $floorplan [regsub {set core_rows \d+} [regsub {set core_sites \d+} [read_text $floorplan] {set core_sites 24}] {set core_rows 2}]
    run_flow $dir
} -match glob -result {1 {block: the core of * um2 is too small for * um2 of cells} 0}

# The latch is 68 sites wide and two rows high, and each core below is one site or one row short
test flow-latch-outside-core {a core narrower or lower than the latch is refused before the floorplan} -body {
    set results {}
    foreach {sites rows} {67 40 1200 1} {
        set dir [flow_copy]
        set floorplan [file join $dir blocks eghv_ctrl.tcl]
        write_text $floorplan [regsub {set core_rows \d+} [regsub {set core_sites \d+} [read_text $floorplan] "set core_sites $sites"] "set core_rows $rows"]
        lappend results {*}[run_flow $dir]
    }
    set results
} -match glob -result {1 {block: u_hold0 (eg_rhllat_1, 32.64 x 7.56 um) does not fit in the 32.16 x 151.20 um core of blocks/eghv_ctrl.tcl; enlarge the core} 0 1 {block: u_hold0 (eg_rhllat_1, 32.64 x 7.56 um) does not fit in the 576.00 x 3.78 um core of blocks/eghv_ctrl.tcl; enlarge the core} 0}

test flow-no-flow-home {FLOW_HOME unset stops the flow in one line naming the fix} -body {
    set dir [flow_copy]
    run_flow $dir -u FLOW_HOME
} -match glob -result {1 {block: FLOW_HOME is not set; set it to the OpenROAD flow folder whose platforms/ihp-sg13g2 holds *} 0}

test flow-no-pdk-root {PDK_ROOT unset stops the flow in one line naming the fix} -body {
    set dir [flow_copy]
    run_flow $dir -u PDK_ROOT
} -result {1 {block: PDK_ROOT is not set; set it to the folder that holds the ihp-sg13g2 kit} 0}

# The tap and filler are renamed in the copy, so the flow must take them from spec/cells.tcl.
# The latches are taken out of the copy's netlist, because the router's pin access spends
# about nine minutes on eg_rhllat_1 and this test is about the tap and fill cells alone.
test flow-role-cells {the flow places the cells that spec/cells.tcl gives the tap and fill roles} -body {
    set dir [flow_copy]
    set netlist [file join $dir blocks eghv_ctrl.v]
    write_text $netlist [regsub -all -line {^ *eg_rhllat_1 .*\n} [read_text $netlist] {}]
    foreach {old new} {eg_tap eg_welltie eg_fill_1 eg_spacer_1} {
        set lef [file join $dir lef $old.lef]
        set channel [open [file join $dir lef $new.lef] w]
        puts -nonewline $channel [string map [list $old $new] [read_text $lef]]
        close $channel
        file delete $lef
        edit_file [file join $dir spec cells.tcl] "physical $old " "physical $new "
    }
    lassign [run_flow $dir] failed lines built
    list $failed [regexp {block: placed 24 eg_welltie cells in 8 rows} $lines] \
        [regexp {block: 1094 instances \(1041 of them eg_spacer_1\)} $lines] $built
} -result {0 1 1 1}

test flow-tap-no-macro {a tap LEF that defines another macro is refused by name} -body {
    set dir [flow_copy]
    edit_file [file join $dir lef eg_tap.lef] {eg_tap} {eg_tapx}
    run_flow $dir
} -result {1 {block: no LEF macro for the tap cell eg_tap of spec/cells.tcl; lef/eg_tap.lef must define MACRO eg_tap} 0}

# Both stop after placement, before the router's pin access, so they are fast
test flow-grid-over-double-rows {a grid built with the double-height rows in place stops the flow at the first latch} -body {
    set dir [flow_copy]
    edit_file [file join $dir flow block.tcl] {set double_rows [take_rows $block eghv_dbl]} {set double_rows {}}
    run_flow $dir
} -match glob -result {1 {block: placed 24 eg_tap cells in 8 rows
block: taps: u_hold* has VDD on its top rail at y = *, where a double-height cell needs VSS alone; place it on a double-height row whose edges are VSS} 0}

test flow-strap-over-latch {straps off the tap columns stop the flow at the first latch they cross} -body {
    set dir [flow_copy]
    edit_file [file join $dir flow block.tcl] {-offset [expr {$strap_width / 2.0}]} {-offset 18.0}
    run_flow $dir
} -match glob -result {1 {block: placed 24 eg_tap cells in 8 rows
block: taps: the * strap at x = * crosses u_hold*, whose own Metal2 and Metal3 meet the strap's vias at the rails; run the straps over the tap columns} 0}

# BLOCK GDS
proc run_gds {dir args} {
    global env
    set kit_rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    lassign [run_command env {*}$args magic -dnull -noconsole -rcfile $kit_rc [file join $dir flow gds.tcl]] failed output
    set lines [lsearch -all -inline [split $output \n] {gds: *}]
    return [list $failed [join $lines \n] [file exists [file join $dir build block eghv_ctrl.gds]]]
}

test gds-no-pdk-root {PDK_ROOT unset stops the block GDS in one line naming the fix} -body {
    set dir [flow_copy]
    run_gds $dir -u PDK_ROOT
} -result {1 {gds: PDK_ROOT is not set; set it to the folder that holds the ihp-sg13g2 kit} 0}

test gds-no-kit {a PDK_ROOT without the kit stops the block GDS and names the missing LEF} -body {
    set dir [flow_copy]
    run_gds $dir PDK_ROOT=[file join $dir nokit]
} -match glob -result {1 {gds: no technology LEF */nokit/ihp-sg13g2/* PDK_ROOT must hold the ihp-sg13g2 kit} 0}

test gds-no-def {the block GDS needs the routed DEF} -body {
    set dir [flow_copy]
    run_gds $dir
} -result {1 {gds: no routed block build/block/eghv_ctrl.def (run make block)} 0}

# BUILT BLOCK
# The routed block of make block, read from its DEF with the sizes of the committed LEF
proc block_def {} {
    global root
    set file [file join $root build block eghv_ctrl.def]
    if {![file readable $file]} {
        error "flow.test: no routed block build/block/eghv_ctrl.def (run make block)"
    }
    set text [read_text $file]
    if {![regexp {UNITS DISTANCE MICRONS (\d+)} $text -> units]
            || ![regexp {\nCOMPONENTS \d+ ;(.*?)\nEND COMPONENTS} $text -> components]
            || ![regexp {\nSPECIALNETS \d+ ;(.*?)\nEND SPECIALNETS} $text -> special]} {
        error "flow.test: build/block/eghv_ctrl.def lacks its units, components or special nets (run make block)"
    }
    set sizes [dict create]
    set boxes {}
    foreach {- name master x y orient} [regexp -all -inline {\- (\S+) (\S+) \+ (?:PLACED|FIXED|FIRM) \( (-?\d+) (-?\d+) \) (\S+)} $components] {
        if {![dict exists $sizes $master]} {
            if {![regexp {SIZE ([0-9.]+) BY ([0-9.]+)} [read_text [file join $root lef $master.lef]] -> width height]} {
                error "flow.test: lef/$master.lef gives no SIZE"
            }
            dict set sizes $master [list $width $height]
        }
        lassign [dict get $sizes $master] width height
        set x [expr {double($x) / $units}]
        set y [expr {double($y) / $units}]
        lappend boxes [list $name $master $orient $x $y [expr {$x + $width}] [expr {$y + $height}]]
    }
    set rails {}
    foreach entry [lrange [split $special -] 1 end] {
        set net [lindex $entry 0]
        foreach {- y} [regexp -all -inline {Metal1 \d+ \+ SHAPE FOLLOWPIN \( -?\d+ (-?\d+) \)} $entry] {
            lappend rails [list $net [expr {double($y) / $units}]]
        }
    }
    return [list $boxes $rails]
}

# The nets of the Metal1 followpins at height Y
proc rails_at {rails y} {
    lsort -unique [lmap rail $rails {expr {abs([lindex $rail 1] - $y) < 1e-6 ? [lindex $rail 0] : [continue]}}]
}

test block-latch-rows {every latch of the routed block is upright with VSS rails on both edges and VDD in its middle} -body {
    lassign [block_def] boxes rails
    set found {}
    foreach box [lsearch -all -inline -exact -index 1 $boxes eg_rhllat_1] {
        lassign $box name master orient x1 y1 x2 y2
        lappend found [list $name $orient [rails_at $rails $y1] [rails_at $rails [expr {($y1 + $y2) / 2.0}]] [rails_at $rails $y2]]
    }
    lsort $found
} -result {{u_hold0 N VSS VDD VSS} {u_hold1 N VSS VDD VSS} {u_hold2 N VSS VDD VSS} {u_hold3 N VSS VDD VSS}}

test block-taps-clear {no tap of the routed block overlaps a latch} -body {
    lassign [block_def] boxes rails
    set latches [lsearch -all -inline -exact -index 1 $boxes eg_rhllat_1]
    set taps [lsearch -all -inline -exact -index 1 $boxes eg_tap]
    set overlaps {}
    foreach tap $taps {
        lassign $tap tap_name - - tx1 ty1 tx2 ty2
        foreach latch $latches {
            lassign $latch latch_name - - lx1 ly1 lx2 ly2
            if {$tx1 < $lx2 - 1e-6 && $lx1 < $tx2 - 1e-6 && $ty1 < $ly2 - 1e-6 && $ly1 < $ty2 - 1e-6} {
                lappend overlaps [list $tap_name $latch_name]
            }
        }
    }
    list [llength $latches] [llength $taps] $overlaps
} -result {4 24 {}}

test block-tap-columns {the taps of the routed block stand in the same columns, 36 um apart, in each of the eight rows} -body {
    lassign [block_def] boxes rails
    set columns [dict create]
    foreach tap [lsearch -all -inline -exact -index 1 $boxes eg_tap] {
        dict lappend columns [lindex $tap 4] [format %.2f [lindex $tap 3]]
    }
    lsort -unique [lmap {y xs} $columns {lsort -real $xs}]
} -result {{2.88 38.88 74.88}}

test block-masters {the routed block holds as many instances of each cell as the netlist names} -body {
    lassign [block_def] boxes rails
    set wanted [dict create]
    foreach {- master} [regexp -all -inline -line {^\s*(eg_\w+) \w+ \(} [read_text [file join $root blocks eghv_ctrl.v]]] {
        dict incr wanted $master
    }
    set placed [dict create]
    foreach box $boxes {
        if {[dict exists $wanted [lindex $box 1]]} {
            dict incr placed [lindex $box 1]
        }
    }
    list [lsort -stride 2 $wanted] [lsort -stride 2 $placed]
} -result [lrepeat 2 {eg_inv_1 8 eg_nand2_1 20 eg_rhllat_1 4 eg_tiel_1 1}]

# BLOCK TIMING
# A copy that holds the routed netlist and parasitics of make block
proc timing_copy {} {
    global root scratch
    set dir [scratch_copy $scratch {spec char flow blocks lib signoff}]
    file mkdir [file join $dir build block]
    foreach name {eghv_ctrl.routed.v eghv_ctrl.spef} {
        set file [file join $root build block $name]
        if {![file readable $file]} {
            error "flow.test: no build/block/$name (run make block)"
        }
        file copy $file [file join $dir build block $name]
    }
    return $dir
}

proc run_timing {dir} {
    run_command sta -no_init -no_splash -exit [file join $dir flow timing.tcl]
}

test timing-latch-timed {the latches are timed: no black box, and the slacks and pulse widths of both corners} -body {
    lassign [run_timing [timing_copy]] failed output
    set lines [split $output \n]
    list $failed [lsearch -all -inline $lines {# *}] [llength [lsearch -all -inline $lines {timing: * worst setup slack *}]] \
        [lsearch -all -inline $lines {timing: * clock pulses *}] [regexp -all -inline -line {^[A-Z][A-Z -]+ AT \S+.*$} $output]
} -result {0 {} 2 {{timing: tt 0 clock pulses narrower than their pins need} {timing: ss 0 clock pulses narrower than their pins need}} {{WORST SETUP PATH AT tt} {WORST SETUP PATH AT ss}}}

# A storage cell without timing models is linked as a black box, and the report says how
test timing-latch-header {the report says in its header how OpenSTA treats a storage cell without a model} -body {
    set dir [timing_copy]
    foreach file [glob [file join $dir lib *.lib]] {
        edit_file $file {cell (eg_rhllat_1)} {cell (eg_rhllat_x)}
    }
    edit_file [file join $dir spec cells.tcl] {latch eg_rhllat_1   Q D CLK low} {storage eg_rhllat_1}
    lassign [run_timing $dir] failed output
    set lines [split $output \n]
    list $failed [join [lsearch -all -inline $lines {# *}] \n] [lsearch -all -inline $lines {timing: *black boxes*}]
} -match glob -result {0 {# eg_rhllat_1 has no Liberty model yet, so OpenSTA links its 4 instances (u_hold0, u_hold1, u_hold2, u_hold3) as black boxes.
# Their pins (D, CLK, Q) have no direction, no capacitance and no timing arc.
# Data paths end at their D pins and the clock reaches their CLK pins, all unconstrained,
# because no setup or hold check is defined there. No path starts at their Q pins. OpenSTA sees no
# driver on the nets from Q, so it starts unclocked paths at the other pins on them (u_p0/A, u_p0/B, u_p1/A, u_p1/B).
# So match has no constrained path, only the unconstrained paths from those pins.
# The black-box pins add no capacitance to their nets, whose wires count from the parasitics alone.
# The slacks below are those of the remaining paths.
# OpenSTA warned while linking:
#   Warning 198: build/block/eghv_ctrl.routed.v line *, module eg_rhllat_1 not found. Creating black box for u_hold0.} {{timing: 4 black boxes (eg_rhllat_1) with 4 unconstrained data ends, and match untimed}}}

# PULSE WIDTHS
# The low phase of clk against the least transparent pulse of eg_rhllat_1 at ss, which the
# report gives when the phase is too short: the period just past twice that width passes, and
# just short of it fails
proc timing_period {period} {
    set dir [timing_copy]
    edit_file [file join $dir blocks eghv_ctrl.sdc] {-period 40} "-period $period"
    return [run_timing $dir]
}

# At a 6 ns clock the low phase of 3 ns holds the latch's least low pulse at tt (2.0 ns) but not
# at ss (4.0 ns), so only ss reports narrow pulses
test timing-pulse-narrow {a 6 ns clock is too short for the latches at ss and long enough at tt} -body {
    lassign [timing_period 6] failed output
    list $failed [lsearch -all -inline [split $output \n] {timing: * clock pulses *}]
} -result {1 {{timing: tt 0 clock pulses narrower than their pins need} {timing: ss 4 clock pulses narrower than their pins need}}}

# Setup fails at these short periods, so the gate's own verdict lines are read, not the exit status
test timing-pulse-edge {a low phase just past the widest need passes the pulse check, and just short of it fails} -body {
    lassign [timing_period 6] - output
    set widths [regexp -all -inline {\(low\)\s+([0-9.]+)\s} $output]
    set need 0.0
    foreach {- width} $widths {
        set need [expr {max($need, $width)}]
    }
    lassign [timing_period [format %.3f [expr {2 * $need + 0.02}]]] - above
    lassign [timing_period [format %.3f [expr {2 * $need - 0.02}]]] - below
    list [expr {$need > 3}] [lsearch -all -inline [split $above \n] {timing: ss * clock pulses *}] \
        [lsearch -all -inline [split $below \n] {timing: ss * clock pulses *}]
} -result {1 {{timing: ss 0 clock pulses narrower than their pins need}} {{timing: ss 4 clock pulses narrower than their pins need}}}

test timing-period-20 {the routed block meets setup, hold and pulse width with a 20 ns clock at both corners} -body {
    lassign [timing_period 20] failed output
    list $failed [lsearch -all -inline [split $output \n] {timing: * clock pulses *}]
} -result {0 {{timing: tt 0 clock pulses narrower than their pins need} {timing: ss 0 clock pulses narrower than their pins need}}}

# A logic cell missing from both Liberty files would be linked as a black box as well
test timing-logic-black-box {a logic cell that no Liberty file models stops the timing} -body {
    set dir [timing_copy]
    foreach file [glob [file join $dir lib *.lib]] {
        edit_file $file {cell (eg_nand2_1)} {cell (eg_nand2_x)}
    }
    lassign [run_timing $dir] failed output
    list $failed [lsearch -all -inline [split $output \n] {timing: *}]
} -match glob -result {1 {{timing: the eg_nand2_1 u_* has no model in lib/eghv_typ_3p30V_25C.lib or lib/eghv_slow_3p00V_125C.lib, so OpenSTA would leave it out of the timing; only the storage cells of spec/cells.tcl may be black boxes, so rebuild the Liberty files (make lib)}}}

test timing-missing-spef {the timing needs the parasitics of make block} -body {
    set dir [timing_copy]
    file delete [file join $dir build block eghv_ctrl.spef]
    run_timing $dir
} -result {1 {timing: missing input build/block/eghv_ctrl.spef}}

file delete -force $scratch
cleanupTests
