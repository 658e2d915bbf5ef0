set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char compare.tcl]
source [file join $root char latch.tcl]

namespace eval bound {
    variable options {-corner SIGNOFF_CORNER -process SIGNOFF_PROCESS -vdd SIGNOFF_VDD -temp SIGNOFF_TEMP
        -netlist SIGNOFF_NETLIST -dir SIGNOFF_DIR}
    variable sdc blocks/eghv_ctrl.sdc
}

# THE BLOCK'S CLOCKING
# The clock of the block's constraints FILE as {period_ns P closed_ns C turn_ns U}: one clock of
# the default waveform, high for the first half of its period, and one input delay U after its
# rising edge, at which D turns. A latch that is open while the clock is low is closed for the
# high half.
proc bound::clocking {file} {
    set text [spec::text $file "bound: cannot read the block's constraints $file"]
    set clocks [regexp -all -inline -line {^\s*create_clock\s.*$} $text]
    if {[llength $clocks] != 1} {
        error "bound: $file has [llength $clocks] create_clock lines, where one clock is read"
    }
    set clock [lindex $clocks 0]
    if {[string match "*-waveform*" $clock]} {
        error "bound: $file gives the clock a -waveform, which is not read; give the default waveform"
    }
    if {![regexp {\s-period\s+(\S+)} $clock - period] || ![spec::is_number $period] || $period <= 0} {
        error "bound: $file gives no period in '[string trim $clock]'"
    }
    set delays [lsort -unique -real [lmap {- delay} [regexp -all -inline -line {^\s*set_input_delay\s+(\S+)} $text] {
        if {![spec::is_number $delay]} {
            error "bound: $file has the input delay '$delay', which is no number"
        }
        set delay
    }]]
    if {[llength $delays] != 1} {
        error "bound: $file gives [llength $delays] input delays, where one delay for every input is read"
    }
    set turn [lindex $delays 0]
    if {$turn <= 0 || $turn >= $period / 2.0} {
        error "bound: the input delay of $turn ns in $file does not lie within the high half of the $period ns clock"
    }
    return [dict create period_ns $period closed_ns [expr {$period / 2.0}] turn_ns $turn]
}

# THE SLOW LIBERTY
# What the Liberty DOC gives LATCH at the constraint slew SLEW (ns) and load LOAD (pF), as
# compare::latch reads it: setup_rise, setup_fall and width, and the delays that Q may be pushed
# out from, D to Q for setup (d_rise, d_fall) and the opening edge for the pulse width (c_rise,
# c_fall)
proc bound::promised {doc cell latch slew load} {
    lassign [char::latch_pins $latch] output data clock
    set types [char::latch_types $latch]
    return [compare::latch $doc $cell $data $clock $output [dict get $types opening] \
        [string map {setup_ {}} [dict get $types setup]] [dict get $types width] $slew $load]
}

# MARGINS
# What is left of the Liberty's and the block's figures: MEASURED and PROMISED give setup_rise,
# setup_fall and width, MEASURED its width for each written value (width_rise, width_fall), and
# LOW the open phase of the block's clock in ns. The widest write and the least setup margin count.
# Each measured figure is rounded to six significant figures as the characteriser writes it, so
# that a search that repeats the Liberty's own gives a margin of exactly 0.
proc bound::margins {measured promised low} {
    set measured [dict map {key value} $measured {format %.6g $value}]
    set width [expr {max([dict get $measured width_rise], [dict get $measured width_fall])}]
    set setup [expr {min([dict get $promised setup_rise] - [dict get $measured setup_rise],
        [dict get $promised setup_fall] - [dict get $measured setup_fall])}]
    return [dict create pulse_margin_ns [expr {[dict get $promised width] - $width}] setup_margin_ns $setup \
        block_margin_ns [expr {$low - $width}]]
}

# MEASUREMENT
# Setup of both D edges and the least open pulse that writes each value, searched as the
# characteriser searches them at CONDITION (a corner name of spec::condition), with the clock
# and data slew SLEW. The pulse follows the block's CLOCKING. Returns the figures and the runs.
proc bound::measure {dir cell condition netlist_file latch promised slew clocking header} {
    file mkdir $dir
    ngspice::spiceinit $dir
    lassign [latch::body $netlist_file $cell] netlist body
    set searches [dict create]
    foreach edge {rise fall} {
        dict set searches [list setup $edge] [list [list 0 0 $slew $slew [dict get $promised d_$edge]]]
        dict set searches [list width $edge] [list [list 0 0 $slew $slew [dict get $promised c_$edge]]]
    }
    set ::char::analyses 0
    set found [char::run_searches $dir $cell $condition $body $latch $searches 1 $header $clocking]
    set measured [dict create]
    dict for {key results} $found {
        lassign $key kind edge
        dict set measured ${kind}_$edge [lindex $results 0]
    }
    return [list $measured $::char::analyses]
}

# COMMAND LINE
# Each option falls back on the variable that signoff sets for a command bench
proc bound::settings {arguments} {
    global env
    variable options
    if {[llength $arguments] % 2 != 1} {
        error "usage: tclsh char/bound.tcl CELL \[-corner C -process P -vdd V -temp T -netlist FILE -dir DIR\]"
    }
    set settings [dict create cell [lindex $arguments 0]]
    foreach {key value} [lrange $arguments 1 end] {
        if {![dict exists $options $key]} {
            error "bound: unknown option $key; give [join [dict keys $options] {, }]"
        }
        dict set settings [string range $key 1 end] $value
    }
    dict for {key variable} $options {
        set name [string range $key 1 end]
        if {![dict exists $settings $name]} {
            if {![info exists env($variable)] || $env($variable) eq ""} {
                error "bound: give $key, or run the bench through signoff, which sets $variable"
            }
            dict set settings $name $env($variable)
        }
    }
    return $settings
}

proc bound::main {arguments} {
    global root
    variable sdc
    spec::init [file join $root spec eghv.tcl]
    char::load_cells
    set settings [bound::settings $arguments]
    set cell [dict get $settings cell]
    if {![dict exists $char::latches $cell]} {
        error "bound: $cell is no latch of spec/cells.tcl"
    }
    set latch [dict get $char::latches $cell]
    if {[dict get $latch open]} {
        error "bound: $cell opens while its clock is high, and the block's clock is read for a latch that closes on its rising edge"
    }
    set liberty [spec::corner [spec::slow_corner] lib]
    set condition [spec::condition [dict get $settings corner] [dict get $settings process] [dict get $settings vdd] \
        [dict get $settings temp]]
    set header [ngspice::bench_header "$cell against the slow Liberty" $condition]
    set clocking [bound::clocking [file join $root $sdc]]
    set slew [lindex [spec::get constraint_slew_index_ns] 1]
    set promised [bound::promised [liberty::read [file join $root $liberty] bound] $cell $latch $slew \
        [lindex [spec::get load_index_pf] 1]]
    set started [clock milliseconds]
    lassign [bound::measure [file join [dict get $settings dir] bound] $cell $condition [dict get $settings netlist] \
        $latch $promised $slew $clocking $header] measured runs
    foreach {name value} [list setup_rise_ns [dict get $measured setup_rise] setup_fall_ns [dict get $measured setup_fall] \
            pulse_one_ns [dict get $measured width_rise] pulse_zero_ns [dict get $measured width_fall] \
            lib_setup_rise_ns [dict get $promised setup_rise] lib_setup_fall_ns [dict get $promised setup_fall] \
            lib_pulse_ns [dict get $promised width] low_phase_ns [dict get $clocking closed_ns]] {
        puts [format "%s = %.4f" $name $value]
    }
    dict for {name value} [bound::margins $measured $promised [dict get $clocking closed_ns]] {
        puts [format "%s = %.6g" $name $value]
    }
    puts "runs = $runs"
    puts [format "# %s at %s, against %s, in %.1f s" $cell $condition $liberty [expr {([clock milliseconds] - $started) / 1000.0}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bound::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
