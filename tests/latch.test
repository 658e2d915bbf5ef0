package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root hardening latch.tcl]
spec::init [file join $root spec eghv.tcl]
set scratch [scratch_dir latch]

# LOGIC
test latch-levels {S2, S3, S6 and S7 hold the complement of Q} -body {
    list [latch::levels 1] [latch::levels 0]
} -result {{S1 1 S2 0 S3 0 S4 1 S5 1 S6 0 S7 0 S8 1 Q 1} {S1 0 S2 1 S3 1 S4 0 S5 0 S6 1 S7 1 S8 0 Q 0}}

test latch-start-weak-zeros {a zero of S1, S2, S5 or S6 starts at 1.0 V and the buffers at their levels} -body {
    set start [latch::start 1 1 0 3.3]
    list [dict get $start S2] [dict get $start S6] [dict get $start S1] [dict get $start CLKN] [dict get $start DBUF] [dict exists $start CLK]
} -result {1.0 1.0 3.3 0.0 0.0 0}

# JUDGING LEVELS
# Half of a 3.0 V supply is 1.5 V; a node just above it is a 1 and just below it a 0.
test latch-wrong-threshold {a node just past half the supply either way is judged by its side} -body {
    set high [dict merge [latch::start 1 1 1 3.0] {S4 1.501 S3 1.499}]
    set low [dict merge [latch::start 1 1 1 3.0] {S4 1.499 S3 1.501}]
    list [latch::wrong $high 1 3.0] [latch::wrong $low 1 3.0]
} -result {{} {S3 S4}}

test latch-wrong-missing {a storage node with no voltage fails} -body {
    latch::wrong [dict remove [latch::start 1 1 1 3.0] S7] 1 3.0
} -returnCodes error -result {latch: no voltage of S7}

# STRIKE RESULTS
proc strike_lines {index values} {
    set lines {}
    foreach {node before after high low} $values {
        lappend lines "strike $index $node $before $after $high $low"
    }
    return $lines
}

set held {S1 3.3 S2 0.9 S3 0 S4 3.3 S5 3.3 S6 0.9 S7 0 S8 3.3 Q 3.3}

proc case_lines {index overrides highs lows} {
    set lines {}
    foreach {node voltage} $::held {
        set after $voltage
        if {[dict exists $overrides $node]} {
            set after [dict get $overrides $node]
        }
        lappend lines "strike $index $node $voltage $after [dict get $highs $node] [dict get $lows $node]"
    }
    return $lines
}

proc flat {value} {
    set result {}
    foreach {node -} $::held {
        dict set result $node $value
    }
    return $result
}

test latch-judge-extremes-orders {the highest and lowest voltage are found wherever they stand} -body {
    set first [case_lines 0 {} [dict merge [flat 3.3] {S1 9.5 S8 7.0}] [dict merge [flat 0.0] {S3 -4.0 S7 -6.5}]]
    set second [case_lines 0 {} [dict merge [flat 3.3] {S1 7.0 S8 9.5}] [dict merge [flat 0.0] {S3 -6.5 S7 -4.0}]]
    list [latch::judge_strikes [join $first \n] 1 3.3 1] [latch::judge_strikes [join $second \n] 1 3.3 1]
} -result {{{1 {} 9.5 -6.5}} {{1 {} 9.5 -6.5}}}

test latch-judge-flip {a storage node on the other side at the observation time is a flip} -body {
    set lines [case_lines 0 {S2 3.1 S1 0.2} [flat 3.3] [flat 0.0]]
    lindex [latch::judge_strikes [join $lines \n] 1 3.3 1] 0 1
} -result {S1 S2}

test latch-judge-unwritten {a value already lost at the strike time counts as unwritten, not as a flip or a pass} -body {
    set lines [lmap line [case_lines 0 {} [flat 3.3] [flat 0.0]] {
        if {[lindex $line 2] eq "S3"} {set line "strike 0 S3 3.0 3.0 3.3 0.0"} else {set line}
    }]
    lindex [latch::judge_strikes [join $lines \n] 1 3.3 1] 0
} -result {0 S3 3.3 0.0}

test latch-judge-missing-case {a case with no result line fails} -body {
    latch::judge_strikes [join [case_lines 0 {} [flat 3.3] [flat 0.0]] \n] 1 3.3 2
} -returnCodes error -result {latch: no result for strike case 1}

test latch-judge-garbled {a failed measurement fails, never reads as zero} -body {
    latch::judge_strikes "strike 0 S1 3.3 \$&a_s1 3.3 0.0" 1 3.3 1
} -returnCodes error -match glob -result {latch: a measurement is missing or garbled*}

test latch-judge-short {a result line with a field missing fails} -body {
    latch::judge_strikes "strike 0 S1 3.3 3.3 0.0" 1 3.3 1
} -returnCodes error -match glob -result {latch: garbled result line*}

test latch-judge-empty {a run that printed no strike line fails} -body {
    latch::judge_strikes "Error: timestep too small" 1 3.3 1
} -returnCodes error -result {latch: the run printed no strike lines}

# BRANCHES
# A node N pulled down through two series devices and up through one, with a branch that
# ends on another storage node, which does not count
set devices {
    {MA n N G1 X} {MB n X G2 VSS} {MC p N G3 VDD} {MD n N G4 S3}
}

test latch-branches {every series path to a supply is found, and none through a storage node} -body {
    lsort [latch::branches $devices N {VDD VSS}]
} -result {{VDD MC} {VSS {MA MB}}}

test latch-listed-on {an NMOS is on with its gate at 1 and a PMOS with its gate at 0} -body {
    set logic {G1 1 G2 0}
    list [latch::listed_on {MA n N G1 X} $logic] [latch::listed_on {MA n N G2 X} $logic] \
        [latch::listed_on {MC p N G1 VDD} $logic] [latch::listed_on {MC p N G2 VDD} $logic]
} -result {1 0 0 1}

test latch-listed-on-unknown {a gate net with no logic level fails} -body {
    latch::listed_on {MA n N G9 X} {G1 1}
} -returnCodes error -result {latch: the gate net G9 of MA has no logic level}

# NETLIST
test latch-body-no-cell {a schematic without the cell fails} -body {
    latch::body [file join $root cdl eg_inv_1.cdl] eg_rhllat_1
} -returnCodes error -match glob -result {*eg_rhllat_1*}

test latch-body-inv {the body of eg_inv_1 is its two devices as X lines} -body {
    lassign [latch::body [file join $root cdl eg_inv_1.cdl] eg_inv_1] netlist body
    lmap line [split $body \n] {lindex $line 0}
} -result {XMN0 XMP0}

# PARALLEL RUNS
test latch-run-many-order {outputs come back in the order of the decks, whatever order they end in} -setup {
    file mkdir $scratch
    ngspice::spiceinit $scratch
    foreach k {1 2 3} stop {3n 1n 2n} {
        ngspice::write_file [file join $scratch d$k.sp] \
            "* run $k\nr1 a 0 1k\nv1 a 0 $k\nc1 a 0 1p\n.control\ntran 10p $stop\nmeas tran x find v(a) at=0.5n\necho \"point $k 0 \$&x\"\n.endc\n.end\n"
    }
} -body {
    lmap output [ngspice::run_many $scratch {d1.sp d2.sp d3.sp} 2] {lsearch -inline [split $output \n] point*}
} -cleanup {
    file delete -force $scratch
} -result {{point 1 0 1} {point 2 0 2} {point 3 0 3}}

test latch-run-many-error {an error in one deck fails the batch after every run has ended} -setup {
    file mkdir $scratch
    ngspice::spiceinit $scratch
    ngspice::write_file [file join $scratch good.sp] "* good\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n"
    ngspice::write_file [file join $scratch bad.sp] "* bad\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nmeas op x find v(nosuch)\n.endc\n.end\n"
} -body {
    catch {ngspice::run_many $scratch {bad.sp good.sp} 2} message
    list [string match {ngspice: */bad.sp reported*} $message] [file exists [file join $scratch good.sp.out]]
} -cleanup {
    file delete -force $scratch
} -result {1 1}

test latch-run-many-twice {a deck named twice is refused before anything runs, never waited for} -body {
    ngspice::run_many $scratch {d1.sp d2.sp d1.sp} 2
} -returnCodes error -result {ngspice: a deck is named twice in 'd1.sp d2.sp d1.sp'; give every run a deck of its own}

test latch-run-many-workers {a worker count below one is refused} -body {
    ngspice::run_many $scratch {d1.sp} 0
} -returnCodes error -result {ngspice: workers '0' is not a whole number of one or more}

cleanupTests
