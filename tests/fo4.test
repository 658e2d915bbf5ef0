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

test fo4-no-cell {a missing cell is refused} -body {
    fo4::delay [read_text [file join $root lib eghv_typ_3p30V_25C.lib]] eg_nosuch_1 A Y
} -returnCodes error -result {fo4: no cell eg_nosuch_1}

# DELAY ON A SMALL LIBRARY
# At four times 2 fF the transition tables give 0.3 ns and 0.2 ns whatever the input edge, so
# the edge settles at 0.25 ns, where cell_rise gives 0.275 ns and cell_fall 0.1375 ns.
set fo4_case [file join $root tests cases liberty_fo4.lib]

proc rounded {values} {
    lmap value $values {format %.6g $value}
}

test fo4-mean {the FO4 delay is the mean of the rise and fall delays, which differ} -body {
    rounded [fo4::delay [read_text $fo4_case] x A Y case.lib]
} -result {0.008 0.25 0.275 0.1375 0.20625}

test fo4-load-first {the same tables with the load listed first give the same FO4} -body {
    rounded [fo4::delay [read_text [file join $root tests cases liberty_fo4_load_first.lib]] x A Y case.lib]
} -result {0.008 0.25 0.275 0.1375 0.20625}

test fo4-time-unit {a library in other time units than 1ns is refused} -body {
    fo4::delay [string map {{"1ns"} {"1ps"}} [read_text $fo4_case]] x A Y case.lib
} -returnCodes error -result {fo4: case.lib: time_unit is '1ps', but fo4 reads 1ns tables only}

# INPUT CAPACITANCE
test fo4-no-capacitance {an input with no capacitance is refused, although its output has a max_capacitance} -body {
    set text [string map {"      capacitance : 0.002;\n" "" "      rise_capacitance : 0.0021;\n" "" "      fall_capacitance : 0.0019;\n" ""} \
        [read_text $fo4_case]]
    list [regexp {max_capacitance : 0.1;} $text] [catch {fo4::delay $text x A Y case.lib} message] $message
} -result {1 1 {fo4: case.lib: pin A of x has no capacitance (fo4 loads the cell with four times that attribute)}}

test fo4-misspelt-capacitance {a misspelt capacitance is refused, and rise_capacitance is not taken in its place} -body {
    fo4::delay [string map {"capacitance : 0.002;" "capacitanse : 0.002;"} [read_text $fo4_case]] x A Y case.lib
} -returnCodes error -result {fo4: case.lib: pin A of x has no capacitance (fo4 loads the cell with four times that attribute)}

test fo4-garbled-capacitance {a capacitance that is no number is refused, and rise_capacitance is not taken in its place} -body {
    fo4::delay [string map {"capacitance : 0.002;" "capacitance : 0.00z2;"} [read_text $fo4_case]] x A Y case.lib
} -returnCodes error -result {fo4: case.lib line 15: capacitance of pin A of x is '0.00z2', not a number}

test fo4-not-input {an output named as the input is refused} -body {
    fo4::delay [read_text $fo4_case] x Y Y case.lib
} -returnCodes error -result {fo4: case.lib: pin Y of x is an output, not an input (name an input pin of x)}

test fo4-sta-units {where the file is not in pF, OpenSTA and the file disagree and fo4 stops} -body {
    fo4::delay [string map {(1,pf) (1,ff)} [read_text $fo4_case]] x A Y case.lib
} -returnCodes error -result {fo4: case.lib: OpenSTA reads a rise capacitance of 0.0021 fF for pin A of x, the file 0.0021 pF (fo4 reads pF; check capacitive_load_unit)}

set fo4_doc [liberty::parse "" case.lib fo4]

test fo4-agree-orders {the rise figure is compared whichever edge is the larger} -body {
    list [fo4::agree $fo4_doc "pin A of x" 0.0021 {capacitance 0.002 rise 0.0021 fall 0.0019 sta 0.0021}] \
        [fo4::agree $fo4_doc "pin A of x" 0.0019 {capacitance 0.002 rise 0.0019 fall 0.0021 sta 0.0019}]
} -result {{} {}}

test fo4-agree-rounding {OpenSTA may differ from the file by its printed rounding (1e-9 pF) plus one part in a million, and no more} -body {
    set parsed {capacitance 0.002 rise 0.0021 fall 0.0019 sta 0.0021}
    list [catch {fo4::agree $fo4_doc "pin A of x" [expr {0.0021 + 0.9e-9 + 2.1e-9}] $parsed}] \
        [catch {fo4::agree $fo4_doc "pin A of x" [expr {0.0021 + 1.1e-9 + 2.1e-9}] $parsed}] \
        [catch {fo4::agree $fo4_doc "pin A of x" [expr {0.0021 - 1.1e-9 - 2.1e-9}] $parsed}]
} -result {0 1 1}

test fo4-agree-outside {a capacitance outside its rise and fall values is refused, above and below, with either edge the larger} -body {
    set results {}
    foreach {rise fall} {0.0021 0.0019 0.0019 0.0021} {
        foreach capacitance {0.00211 0.00189 0.0021 0.0019} {
            lappend results [catch {fo4::agree $fo4_doc "pin A of x" $rise \
                [dict create capacitance $capacitance rise $rise fall $fall sta $rise]}]
        }
    }
    set results
} -result {1 1 0 0 1 1 0 0}

test fo4-agree-message {the message names the pin and both values} -body {
    fo4::agree $fo4_doc "pin A of x" 0.0021 {capacitance 0.0023 rise 0.0021 fall 0.0019 sta 0.0021}
} -returnCodes error -result {fo4: case.lib: capacitance 0.0023 of pin A of x lies outside its rise and fall capacitance (0.0021 and 0.0019)}

# COMMAND LINE
proc run_fo4 {args} {
    global root
    run_command tclsh [file join $root char fo4.tcl] {*}$args
}

test fo4-committed {the committed Liberty files give the FO4 delays of the README} -body {
    set lines {}
    foreach {corner cell} {typ_3p30V_25C eg_inv_1 typ_3p30V_25C eg_nand2_1 slow_3p00V_125C eg_inv_1 slow_3p00V_125C eg_nand2_1} {
        lassign [run_fo4 [file join $root lib eghv_$corner.lib] $cell A Y] failed output
        regexp {mean (\S+ ps)} $output -> mean
        lappend lines $failed $mean
    }
    set lines
} -result {0 {169.1 ps} 0 {181.2 ps} 0 {252.8 ps} 0 {278.4 ps}}

test fo4-kit {the kit's typical 1.2 V Liberty gives the FO4 delays of the README} -body {
    set file [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
    set lines {}
    foreach cell {sg13g2_inv_1 sg13g2_nand2_1} {
        lassign [run_fo4 $file $cell A Y] failed output
        regexp {mean (\S+ ps)} $output -> mean
        lappend lines $failed $mean
    }
    set lines
} -result {0 {61.3 ps} 0 {86.3 ps}}

test fo4-cli-line {the command line prints one line with load, edge, rise, fall and mean} -body {
    run_fo4 $fo4_case x A Y
} -result {0 {fo4: x A to Y, load 8.00 fF, edge 250.0 ps, rise 275.0 ps, fall 137.5 ps, mean 206.2 ps}}

test fo4-cli-no-file {a missing file gives one line naming it} -body {
    run_fo4 [file join $root tests cases liberty_nosuch.lib] x A Y
} -result [list 1 "fo4: cannot read the Liberty file [file join $root tests cases liberty_nosuch.lib] (give the path of a readable Liberty file)"]

test fo4-cli-usage {a short command line gives the usage} -body {
    run_fo4 $fo4_case x A
} -result {1 {fo4: usage: tclsh char/fo4.tcl LIBERTY CELL INPUT OUTPUT}}

test fo4-cli-garbled {a table entry that is no number gives one line naming the file, line and table} -setup {
    set dir [scratch_dir fo4_cases]
    file mkdir $dir
} -body {
    set file [file join $dir garbled.lib]
    set channel [open $file w]
    puts -nonewline $channel [string map {{"0.05, 0.15"} {"0.05, O.15"}} [read_text $fo4_case]]
    close $channel
    lassign [run_fo4 $file x A Y] failed output
    list $failed [string map [list $file FILE] $output]
} -cleanup {
    file delete -force $dir
} -result {1 {fo4: FILE line 34: values of cell_fall of x/Y from A has 'O.15', not a number}}

test fo4-cli-no-fall {with cell_fall taken from the A arc of eg_nand2_1, fo4 stops and names cell, pin, related pin and table} -setup {
    set dir [scratch_dir fo4_cases]
    file mkdir $dir
} -body {
    set text [read_text [file join $root lib eghv_typ_3p30V_25C.lib]]
    set start [string first "        cell_fall (delay_5x5) \{" $text [string first "cell (eg_nand2_1)" $text]]
    set end [string first "        \}\n" $text $start]
    set file [file join $dir no_fall.lib]
    set channel [open $file w]
    puts -nonewline $channel [string replace $text $start [expr {$end + 10}]]
    close $channel
    lassign [run_fo4 $file eg_nand2_1 A Y] failed output
    list $failed [string map [list $file FILE] $output]
} -cleanup {
    file delete -force $dir
} -result {1 {fo4: FILE: no cell_fall table for eg_nand2_1/Y from A}}

# SECOND SIMULATION
# The FO4 delay that the tables give is simulated again with four real loads, driven by a
# straight ramp at the fixed-point edge. eg_nand2_1 is used rather than eg_inv_1 because the
# inverter's two edges differ by only 3 % in the tables, less than the 11 % by which its fall
# edge and the simulation disagree, so a swap of rise and fall would go unseen. The NAND edges
# differ by 30 %, so a swap moves each of them well past the 10 % allowed.
test fo4-second-simulation {the typical FO4 rise, fall and mean of eg_nand2_1 agree with ngspice on four real loads within 10 %} -body {
    set netlist [file join $root build extracted eg_nand2_1.spice]
    if {![file readable $netlist]} {
        error "fo4: no extracted netlist build/extracted/eg_nand2_1.spice (run make first)"
    }
    lassign [fo4::delay [read_text [file join $root lib eghv_typ_3p30V_25C.lib]] eg_nand2_1 A Y] load slew rise fall mean
    set dir [scratch_dir fo4]
    file mkdir $dir
    ngspice::spiceinit $dir
    set ramp [expr {$slew / 0.6}]
    set lines [list [ngspice::header "eg_nand2_1 fanout of four" tt [list $netlist]] \
        "vvdd vdd 0 {vdd}" \
        "vin a 0 pwl(0 0 1n 0 [expr {1 + $ramp}]n {vdd} 6n {vdd} [expr {6 + $ramp}]n 0)" \
        "xdut a vdd y vdd 0 eg_nand2_1"]
    foreach k {1 2 3 4} {
        lappend lines "xload$k y vdd l$k vdd 0 eg_nand2_1"
    }
    lappend lines ".control" "set num_threads=1" "tran 1p 12n 0 2p" \
        "meas tran fall trig v(a) val=1.65 rise=1 targ v(y) val=1.65 fall=1" \
        "meas tran rise trig v(a) val=1.65 fall=1 targ v(y) val=1.65 rise=1" \
        "echo \"point 0 0 \$&rise \$&fall\"" ".endc" ".end"
    ngspice::write_file [file join $dir fo4.sp] "[join $lines \n]\n"
    set point [dict get [ngspice::parse_points [ngspice::run $dir fo4.sp] {rise fall} x x] 0,0]
    set simulated [dict create rise [expr {[dict get $point rise] * 1e9}] fall [expr {[dict get $point fall] * 1e9}]]
    dict set simulated mean [expr {([dict get $simulated rise] + [dict get $simulated fall]) / 2.0}]
    set wrong {}
    foreach name {rise fall mean} {
        set ratio [expr {[set $name] / [dict get $simulated $name]}]
        if {$ratio < 0.9 || $ratio > 1.1} {
            lappend wrong "$name: table [set $name] ns, ngspice [dict get $simulated $name] ns"
        }
    }
    set wrong
} -cleanup {
    file delete -force [scratch_dir fo4]
} -result {}

cleanupTests
