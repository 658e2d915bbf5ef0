package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root char characterise.tcl]
source [file join $root char fo4.tcl]
spec::init [file join $root spec eghv.tcl]


set index1 {0.1 0.3}
set index2 {0.01 0.03}
set rows {{1.0 2.0} {3.0 5.0}}

# INTERPOLATION
test fo4-grid {a grid point returns its entry} -body {
    list [fo4::interpolate $index1 $index2 $rows 0.1 0.01] [fo4::interpolate $index1 $index2 $rows 0.3 0.03]
} -result {1.0 5.0}

test fo4-middle {the centre of a cell is the mean of its corners} -body {
    format %.6f [fo4::interpolate $index1 $index2 $rows 0.2 0.02]
} -result 2.750000

test fo4-edges {each axis interpolates on its own} -body {
    list [format %.6f [fo4::interpolate $index1 $index2 $rows 0.2 0.01]] [format %.6f [fo4::interpolate $index1 $index2 $rows 0.1 0.02]]
} -result {2.000000 1.500000}

test fo4-outside-slew {a slew just past the table is refused} -body {
    fo4::interpolate $index1 $index2 $rows 0.3001 0.02
} -returnCodes error -match glob -result {fo4: slew 0.3001 lies outside the table*}

test fo4-outside-load {a load just below the table is refused} -body {
    fo4::interpolate $index1 $index2 $rows 0.2 0.0099
} -returnCodes error -match glob -result {fo4: load 0.0099 lies outside the table*}

test fo4-segment-orders {the segment is found on a three-point axis from either end} -body {
    list [fo4::segment {1 2 3} 1.5] [fo4::segment {1 2 3} 2.5] [fo4::segment {1 2 3} 3]
} -result {0 1 1}

test fo4-no-capacitance {a pin with no capacitance is refused} -body {
    fo4::capacitance "  cell (x) \{\n    pin (A) \{\n      direction : \"input\";\n    \}\n  \}" x A
} -returnCodes error -result {fo4: pin A of x has no capacitance}

test fo4-no-cell {a missing cell is refused} -body {
    fo4::delay [read_text [file join $root lib eghv_typ_3p30V_25C.lib]] eg_nosuch_1 A Y
} -returnCodes error -result {fo4: no cell eg_nosuch_1}

# SECOND SIMULATION
# The FO4 delay that the tables give is simulated again with four real eg_inv_1 loads,
# driven by a straight ramp at the fixed-point edge.
test fo4-second-simulation {the typical FO4 of eg_inv_1 agrees with ngspice on four real loads within 10 %} -body {
    lassign [fo4::delay [read_text [file join $root lib eghv_typ_3p30V_25C.lib]] eg_inv_1 A Y] load slew rise fall mean
    set dir [scratch_dir fo4]
    file mkdir $dir
    ngspice::spiceinit $dir
    set netlist [file join $root build extracted eg_inv_1.spice]
    if {![file readable $netlist]} {
        error "no extracted netlist build/extracted/eg_inv_1.spice (run make first)"
    }
    set ramp [expr {$slew / 0.6}]
    set lines [list [ngspice::header "eg_inv_1 fanout of four" tt [list $netlist]] \
        "vvdd vdd 0 {vdd}" \
        "vin a 0 pwl(0 0 1n 0 [expr {1 + $ramp}]n {vdd} 6n {vdd} [expr {6 + $ramp}]n 0)" \
        "xdut a y vdd 0 eg_inv_1"]
    foreach k {1 2 3 4} {
        lappend lines "xload$k y l$k vdd 0 eg_inv_1"
    }
    lappend lines ".control" "set num_threads=1" "tran 1p 12n 0 2p" \
        "meas tran fall trig v(a) val=1.65 rise=1 targ v(y) val=1.65 fall=1" \
        "meas tran rise trig v(a) val=1.65 fall=1 targ v(y) val=1.65 rise=1" \
        "echo \"point 0 0 \$&rise \$&fall\"" ".endc" ".end"
    ngspice::write_file [file join $dir fo4.sp] "[join $lines \n]\n"
    set output [ngspice::run $dir fo4.sp]
    file delete -force $dir
    set point [dict get [ngspice::parse_points $output {rise fall} x x] 0,0]
    set simulated [expr {([dict get $point rise] + [dict get $point fall]) / 2.0 * 1e9}]
    set ratio [expr {$mean / $simulated}]
    expr {$ratio > 0.9 && $ratio < 1.1 ? "agree" : "table $mean ns, ngspice $simulated ns"}
} -result agree

cleanupTests
