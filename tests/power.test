package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root char power.tcl]
set cases [file join $root tests cases]
set case_doc [liberty::read [file join $cases liberty_power.lib] power]

proc rounded {numbers} {
    lmap number $numbers {format %.4g $number}
}

proc with_unit {pattern replacement} {
    set text [read_text [file join $::cases liberty_power.lib]]
    if {![regsub -line $pattern $text $replacement text]} {
        error "no line of the case matches $pattern"
    }
    return [liberty::parse $text case power]
}

# LEAKAGE
# The states of low_first leak 0.1 and 0.3 nW, so the mean is 200 pW; the cell's own
# cell_leakage_power of 9 nW is not read while states are listed.
test power-leakage-mean {the mean over the listed states is given in pW} -body {
    rounded [power::leakage $case_doc low_first]
} -result {200 2}

test power-leakage-orders {the mean is the same whichever state comes first} -body {
    rounded [power::leakage $case_doc high_first]
} -result {200 2}

test power-leakage-no-states {a cell with no states gives its cell_leakage_power} -body {
    rounded [power::leakage $case_doc tie]
} -result {500 0}

test power-leakage-picowatt {a library in pW is read in pW} -body {
    rounded [power::leakage [with_unit {leakage_power_unit : "1nW";} {leakage_power_unit : "1pW";}] low_first]
} -result {0.2 2}

test power-leakage-negative {a negative state is refused} -body {
    power::leakage $case_doc negative
} -returnCodes error -match glob -result {power: *liberty_power.lib line *: cell negative has a negative leakage_power -0.1}

test power-leakage-garbled-unit {a unit power cannot read is refused} -body {
    power::leakage [with_unit {leakage_power_unit : "1nW";} {leakage_power_unit : "1kW";}] low_first
} -returnCodes error -match glob -result {*has the unit '1kW', which power reads only as*}

test power-leakage-no-cell {a missing cell is refused} -body {
    power::leakage $case_doc nosuch
} -returnCodes error -match glob -result {*no cell nosuch}

# INTERNAL ENERGY
# 0.010 pJ of rise_power and 0.020 pJ of fall_power at the first slew and 1 fF make 30 fJ.
test power-energy-sum {rise_power plus fall_power at the first slew and 1 fF, in fJ} -body {
    rounded [power::energy $case_doc low_first A Y]
} -result {30 0.05}

# In fF and mV one table unit is 1e-21 J, a factor 1e-9 below pF and V, so 30 fJ becomes 3e-8 fJ.
test power-energy-femtofarad {a library in fF and mV scales its tables} -body {
    set text [string map {{(1,pf)} {(1,ff)} {"1V"} {"1mV"}} [read_text [file join $::cases liberty_power.lib]]]
    set doc [liberty::parse $text case power]
    rounded [power::energy $doc low_first A Y]
} -result {3e-08 0.05}

test power-energy-no-fall {a missing fall_power is refused, never read as zero} -body {
    power::energy $case_doc high_first A Y
} -returnCodes error -match glob -result {*no fall_power table for high_first/Y from A}

test power-energy-late-load {a table whose first load is not 1 fF is refused} -body {
    power::energy $case_doc late A Y
} -returnCodes error -match glob -result {*rise_power of late/Y from A starts at a load of 0.002, not 0.001 pF}

test power-energy-no-arc {a pin with no arc from the input is refused} -body {
    power::energy $case_doc tie A Y
} -returnCodes error -match glob -result {*no internal_power of tie/Y from A}

# FIGURES OF THE README
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
#   name              liberty                                         cell            leakage  energy
set figures [list \
    eg_inv_1          [file join $root lib eghv_typ_3p30V_25C.lib]    eg_inv_1        0.264    15.7 \
    eg_nand2_1        [file join $root lib eghv_typ_3p30V_25C.lib]    eg_nand2_1      0.304    33.0 \
    sg13g2_inv_1      $kit                                            sg13g2_inv_1    63.0     3.07 \
    sg13g2_nand2_1    $kit                                            sg13g2_nand2_1  81.2     4.02]

foreach {name file cell leakage energy} $figures {
    test power-readme-$name "the README figures of $name come from char/power.tcl" -body {
        lassign [run_command tclsh [file join $root char power.tcl] $file $cell A Y] failed output
        regexp {leakage ([0-9.e+-]+) pW.* ([0-9.e+-]+) fJ} $output -> got_leakage got_energy
        list $failed [expr {abs($got_leakage / $leakage - 1) < 0.01}] [expr {abs($got_energy / $energy - 1) < 0.01}]
    } -result {0 1 1}
}

test power-cli-usage {a short command line gives the usage} -body {
    run_command tclsh [file join $root char power.tcl] [file join $root lib eghv_typ_3p30V_25C.lib] eg_inv_1
} -result {1 {power: usage: tclsh char/power.tcl LIBERTY CELL INPUT OUTPUT}}

test power-cli-no-file {a missing file is refused in one line} -body {
    lassign [run_command tclsh [file join $root char power.tcl] nosuch.lib eg_inv_1 A Y] failed output
    list $failed [llength [split $output \n]] [string match {power: cannot read the Liberty file nosuch.lib*} $output]
} -result {1 1 1}

cleanupTests
