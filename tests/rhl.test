package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root hardening latch.tcl]
spec::init [file join $root spec eghv.tcl]

set cell eg_rhllat_1
set cdl [file join $root cdl $cell.cdl]
lassign [latch::body $cdl $cell] netlist body
set devices [latch::mos $netlist $cell]
set corners {tt ss}
set workers 2
set scratch [scratch_dir rhl]
file delete -force $scratch
file mkdir $scratch
ngspice::spiceinit $scratch
set started [clock milliseconds]
set runs_before $ngspice::runs

proc device {name} {
    foreach device $::devices {
        if {[lindex $device 0] eq $name} {
            return $device
        }
    }
    error "no device $name in $::cell"
}

proc values {name} {
    return [dict get [netlist::cell $::netlist $::cell] elements $name values]
}

# TRANSCRIPTION
test rhl-ports {the ports follow the library's order} -body {
    netlist::ports $netlist $cell
} -result {D CLK Q VDD VSS}

test rhl-device-names {every device of the paper is there under its own name, with I1 to I3 as pairs} -body {
    set missing {}
    foreach kind {P N} {
        for {set k 1} {$k <= 20} {incr k} {
            if {[catch {device MT$kind$k}]} {
                lappend missing T$kind$k
            }
        }
    }
    foreach name {MI1P MI1N MI2P MI2N MI3P MI3N} {
        if {[catch {device $name}]} {
            lappend missing $name
        }
    }
    list $missing [llength $devices]
} -result {{} 50}

test rhl-gate-length {every transistor is 0.45 um long} -body {
    lmap device $devices {
        set length [dict get [values [lindex $device 0]] l]
        expr {abs($length - 0.45e-6) < 1e-12 ? [continue] : [lindex $device 0]}
    }
} -result {}

# W/L of each device as the caption gives it: 2.5 for the four holders of weak-zero gates,
# P/N = 2/1 in the C-element, the transmission gate and I1, I2, and 1 for the rest
test rhl-sizes {widths keep the paper's ratios at L = 0.45 um} -body {
    set wide {MTP3 MTP4 MTP9 MTP10}
    set double {MTP13 MTP14 MTP15 MTP20 MI1P MI2P}
    set own {MI3P MI3N}
    set wrong {}
    foreach device $devices {
        set name [lindex $device 0]
        if {$name in $own} {
            continue
        }
        set width [expr {[dict get [values $name] w] * 1e6}]
        set ratio [expr {$width / 0.45}]
        set expected [expr {$name in $wide ? 2.5 : ($name in $double ? 2.0 : 1.0)}]
        if {abs($ratio - $expected) > 1e-6} {
            lappend wrong "$name W/L $ratio"
        }
    }
    set fingers [lmap name $wide {expr {int([dict get [values $name] ng])}}]
    list $wrong $fingers
} -result {{} {2 2 2 2}}

# The paper's devices that are on while CLK = 0 (Section II.A) against the logic of the gate
# nets in this reading, leaving out the clocked devices, which the paper names apart
test rhl-paper-on-lists {the devices the paper lists on in each stored value are those the reading turns on} -body {
    set lists {
        1 {TN1 TN4 TN5 TN8 TN9 TN12 TN13 TN16 TP1 TP4 TP6 TP7 TP10 TP12 TP13 TP14}
        0 {TN2 TN3 TN6 TN7 TN10 TN11 TN14 TN15 TP2 TP3 TP5 TP8 TP9 TP11 TN18 TN19}
    }
    set clocked {TP15 TN17 TP16 TP17 TP18 TP19 TP20 TN20}
    set result {}
    dict for {value list} $lists {
        set logic [latch::logic $value 0 $value]
        set on {}
        foreach device $devices {
            set name [string range [lindex $device 0] 1 end]
            if {[regexp {^T[PN][0-9]+$} $name] && $name ni $clocked && [latch::listed_on $device $logic]} {
                lappend on $name
            }
        }
        lappend result [expr {[lsort $on] eq [lsort $list] ? "same" : "reading [lsort $on], paper [lsort $list]"}]
    }
    set result
} -result {same same}

# SENSITIVE NODES
set paper_lists {
    1 {S2 S3 S4 S6 S7 S8 F1 F2 F4 F7 F8 F10 F16 Q}
    0 {S1 S3 S4 S5 S7 S8 F3 F5 F6 F9 F11 F12 F13 Q}
}

# Internal, floating and output nodes, their total and the pairs among them
proc counts {nodes} {
    set internal [llength [lsearch -all -inline -regexp $nodes {^S[0-9]+$}]]
    set output [expr {"Q" in $nodes}]
    set total [llength $nodes]
    return [list $internal [expr {$total - $internal - $output}] $output $total [expr {$total * ($total - 1) / 2}]]
}

proc sensitive_by_rule {voltages value vdd} {
    set nodes {}
    dict for {node voltage} $voltages {
        if {$node in {CLKN DN DBUF}} {
            continue
        }
        set types [netlist::diffusion $::netlist $::cell $node]
        set high [expr {$voltage > $vdd / 2.0}]
        if {($high && "n" in $types) || (!$high && "p" in $types)} {
            lappend nodes $node
        }
    }
    # Q and the stack node that the closed clocked device joins to it count as one node
    set alias [expr {$value ? "F15" : "F14"}]
    set nodes [lmap node $nodes {expr {$node eq $alias ? [continue] : $node}}]
    return [lsort -dictionary $nodes]
}

# The reading that gives the paper's lists: storage nodes and Q by the rule on their logic
# level, and every stack node that no device on in that state touches
proc sensitive_undriven {value} {
    set logic [latch::logic $value 1 $value]
    set nodes {}
    foreach node {S1 S2 S3 S4 S5 S6 S7 S8 Q} {
        set types [netlist::diffusion $::netlist $::cell $node]
        set high [dict get $logic $node]
        if {($high && "n" in $types) || (!$high && "p" in $types)} {
            lappend nodes $node
        }
    }
    foreach node [latch::inner_nodes $::netlist $::cell] {
        if {![string match F* $node]} {
            continue
        }
        set driven 0
        foreach device $::devices {
            lassign $device name type drain gate source
            if {($drain eq $node || $source eq $node) && [latch::listed_on $device $logic]} {
                set driven 1
            }
        }
        if {!$driven} {
            lappend nodes $node
        }
    }
    return [lsort -dictionary $nodes]
}

foreach value {1 0} {
    test rhl-sensitive-undriven-q$value "with undriven stack nodes counted, the sensitive nodes at Q = $value are the paper's" -body {
        set nodes [sensitive_undriven $value]
        list [expr {$nodes eq [lsort -dictionary [dict get $paper_lists $value]]}] [counts $nodes]
    } -result {1 {6 7 1 14 91}}
}

test rhl-counts-check {the counts of a short list are worked out by hand} -body {
    counts {S2 S3 F1 Q}
} -result {2 1 1 4 6}

# SIMULATION RUNS
# Every run of the file is made once, on first use, and its outputs are kept.
set results [dict create]

proc run_batch {name decks} {
    set paths [lmap {deck text} $decks {
        ngspice::write_file [file join $::scratch $deck] $text
        set deck
    }]
    set start [clock milliseconds]
    set outputs [ngspice::run_many $::scratch $paths $::workers]
    dict set ::results time $name [expr {([clock milliseconds] - $start) / 1000.0}]
    foreach deck $paths output $outputs {
        dict set ::results out $deck $output
    }
}

proc output {deck} {
    if {![dict exists $::results out $deck]} {
        error "no output of $deck (an earlier run failed)"
    }
    return [dict get $::results out $deck]
}

# HOLD
set conditions {{1 0 1} {1 1 1} {1 1 0} {0 0 0} {0 1 0} {0 1 1}}

proc hold_runs {} {
    if {[dict exists $::results hold]} {
        return
    }
    dict set ::results hold 1
    set decks {}
    foreach corner $::corners {
        foreach condition $::conditions {
            lassign $condition value clock data
            lappend decks settle_${corner}_$value$clock$data.sp \
                [latch::settle_deck $::netlist $::cell $::body $corner $value $clock $data]
        }
    }
    run_batch settle $decks
    set decks {}
    foreach corner $::corners {
        foreach condition $::conditions {
            lassign $condition value clock data
            set seed [latch::nodes [output settle_${corner}_$value$clock$data.sp]]
            lappend decks hold_${corner}_$value$clock$data.sp \
                [latch::hold_deck $::netlist $::cell $::body $corner $value $clock $data $seed]
        }
    }
    run_batch hold $decks
}

# Failures of one held state: storage nodes off their value, off branches with no device
# below threshold, devices on towards their own rail with too little overdrive, weak zeros
# too high and a supply current past leakage
proc hold_failures {corner value clock data} {
    hold_runs
    set text [output hold_${corner}_$value$clock$data.sp]
    set vdd [spec::corner $corner vdd]
    set voltages [latch::nodes $text]
    set overdrive [dict create]
    foreach row [latch::rows $text device 1 2] {
        dict set overdrive [lindex $row 0] [lindex $row 1]
    }
    set supply [lindex [latch::rows $text supply 0 1] 0 0]
    set logic [latch::logic $value $clock $data]
    set failures {}
    foreach node [latch::wrong $voltages $value $vdd] {
        lappend failures "$node lost"
    }
    foreach node {S1 S2 S3 S4 S5 S6 S7 S8 Q} {
        foreach branch [latch::branches $::devices $node {VDD VSS DBUF}] {
            lassign $branch end path
            set off [lmap name $path {expr {[latch::listed_on [device $name] $logic] ? [continue] : $name}}]
            if {[llength $off]} {
                if {![llength [lmap name $off {expr {[dict get $overdrive $name] < 0 ? $name : [continue]}}]]} {
                    lappend failures "$node to $end through [join $path -] has no device below threshold"
                }
                continue
            }
            set high [expr {$end eq "VDD" || ($end eq "DBUF" && $data)}]
            foreach name $path {
                set type [lindex [device $name] 1]
                if {($type eq "p") == $high && [dict get $overdrive $name] < [spec::get on_margin_v]} {
                    lappend failures "$name is on by [format %.3f [dict get $overdrive $name]] V"
                }
            }
        }
    }
    dict for {node level} [latch::levels $value] {
        if {!$level && [netlist::diffusion $::netlist $::cell $node] eq "p" && [dict get $voltages $node] > [spec::get weak_zero_max_v]} {
            lappend failures "$node holds a weak zero of [format %.3f [dict get $voltages $node]] V"
        }
    }
    if {$supply > [spec::get hold_supply_max_a]} {
        lappend failures "supply current [format %.3g $supply] A"
    }
    return [lsort -unique $failures]
}

foreach corner $corners {
    foreach condition $conditions {
        lassign $condition value clock data
        test rhl-hold-$corner-q$value-clk$clock-d$data "Q = $value holds at $corner with CLK = $clock and D = $data, branch by branch" -body {
            hold_failures $corner $value $clock $data
        } -result {}
    }
}

# A second simulation of the weak zero: S2 at Q = 1 with only the two devices that touch it,
# TP2 (gate S1 at VDD, off) above it and TP6 (gate S3 at 0 V) passing it down to F5, which
# the NMOS stack below holds at 0 V. Its level must agree with the whole latch within 50 mV.
foreach corner $corners {
    test rhl-weak-zero-alone-$corner "S2 at Q = 1 and $corner settles where its two devices alone put it" -body {
        hold_runs
        set latch [dict get [latch::nodes [output hold_${corner}_111.sp]] S2]
        lassign [latch::body [file join $root tests cases weak_zero.cdl] weak_zero] - alone
        set lines [list [ngspice::header "S2 alone at $corner" $corner {}] "vvdd VDD 0 {vdd}" "vs1 S1 0 {vdd}" \
            "vs3 S3 0 0" "vf5 F5 0 0" $alone ".nodeset v(S2)=1.0" ".control" "set num_threads=1" "op" \
            "echo \"node S2 \$&v(S2)\"" ".endc" ".end"]
        ngspice::write_file [file join $scratch alone_$corner.sp] "[join $lines \n]\n"
        set single [dict get [latch::nodes [ngspice::run $scratch alone_$corner.sp]] S2]
        expr {abs($single - $latch) < 0.05 ? "agree" : "latch $latch V, alone $single V"}
    } -result agree
}

foreach corner $corners {
    foreach value {1 0} {
        test rhl-sensitive-rule-$corner-q$value "by the rule on the held levels, the sensitive nodes at Q = $value and $corner are the paper's" -body {
            hold_runs
            set voltages [latch::nodes [output hold_${corner}_${value}1$value.sp]]
            set nodes [sensitive_by_rule $voltages $value [spec::corner $corner vdd]]
            list $nodes [counts $nodes]
        } -result [list [lsort -dictionary [dict get $paper_lists $value]] {6 7 1 14 91}]
    }
}

# WRITE
proc write_runs {} {
    if {[dict exists $::results write]} {
        return
    }
    dict set ::results write 1
    foreach corner $::corners {
        foreach value {1 0} {
            set deck write_${corner}_$value.sp
            ngspice::write_file [file join $::scratch $deck] \
                [latch::write_deck $::netlist $::cell $::body $corner $value [spec::get write_phase_ns]]
            set start [clock milliseconds]
            dict set ::results out $deck [ngspice::run $::scratch $deck]
            dict set ::results time $deck [expr {([clock milliseconds] - $start) / 1000.0}]
        }
    }
}

foreach corner $corners {
    foreach value {1 0} {
        test rhl-write-$corner-from-q$value "from Q = $value at $corner the other value is written within one transparent phase and held" -body {
            write_runs
            set vdd [spec::corner $corner vdd]
            set failures {}
            foreach row [latch::rows [output write_${corner}_$value.sp] write 1 3] {
                lassign $row node before open kept
                set level [dict get [latch::levels $value] $node]
                foreach {when voltage want} [list before $before $level open $open [expr {!$level}] kept $kept [expr {!$level}]] {
                    if {($voltage > $vdd / 2.0) != $want} {
                        lappend failures "$node $when [format %.3f $voltage] V"
                    }
                }
            }
            set failures
        } -result {}
    }
}

# RECOVERY
# The cases of Section II.B at Q = 1, by the number the paper gives them. Case 9 is the
# symmetric module of cases 1 to 8, and the cases at Q = 0 are the value-symmetric nodes.
proc module {nodes} {
    set map {S1 S5 S2 S6 S3 S7 S4 S8 F1 F7 F2 F8 F3 F9 F4 F10 F5 F11 F6 F12}
    return [lmap node $nodes {dict get $map $node}]
}

proc mirror {nodes} {
    set map {S1 S2 S2 S1 S3 S4 S4 S3 S5 S6 S6 S5 S7 S8 S8 S7 F1 F5 F5 F1 F2 F6 F6 F2
        F3 F4 F4 F3 F7 F11 F11 F7 F8 F12 F12 F8 F9 F10 F10 F9 F13 F16 F16 F13 F14 F15 F15 F14 Q Q}
    return [lmap node $nodes {dict get $map $node}]
}

proc recovery_cases {} {
    set first {1 {S2} 2 {S3} 3 {S4} 4 {S2 S3} 5 {S2 S4} 6 {S3 S4}}
    foreach nodes {{F1} {F2} {F4} {F1 F2} {F1 F4} {F2 F4}} {
        lappend first 7 $nodes
    }
    foreach floating {F1 F2 F4} {
        foreach node {S2 S3 S4} {
            lappend first 8 [list $floating $node]
        }
    }
    set cases $first
    foreach {number nodes} $first {
        lappend cases 9 [module $nodes]
    }
    foreach one {S2 S3 S4} {
        foreach other {S6 S7 S8} {
            lappend cases 10 [list $one $other]
        }
    }
    lappend cases 11 {Q}
    foreach node {S2 S3 S4 S6 S7 S8 F1} {
        lappend cases 11 [list Q $node]
    }
    return $cases
}

# Each node is struck in the direction its diffusion allows. A node with both diffusions is
# struck away from the level it holds in START, because the strike towards its own rail only
# drives it further into that rail.
proc strike_direction {node start vdd} {
    set types [netlist::diffusion $::netlist $::cell $node]
    if {[llength $types] == 1} {
        return [expr {$types eq "n" ? "out" : "in"}]
    }
    return [expr {[dict get $start $node] > $vdd / 2.0 ? "out" : "in"}]
}

set charges {100 1000}

# The strike lands 0.5 ns into a run that starts from the settled hold state, which the settle
# run reaches 30 ns after the latch closed, so it lands well past the 5 ns of strike_delay_ns.
set strike_at 0.5

proc recovery_runs {} {
    if {[dict exists $::results recovery]} {
        return
    }
    dict set ::results recovery 1
    set decks {}
    foreach corner $::corners {
        foreach value {1 0} {
            lappend decks start_${corner}_$value.sp \
                [latch::settle_deck $::netlist $::cell $::body $corner $value 1 [expr {!$value}]]
        }
    }
    run_batch start $decks
    set decks {}
    foreach corner $::corners {
        set vdd [spec::corner $corner vdd]
        foreach value {1 0} {
            set start [latch::nodes [output start_${corner}_$value.sp]]
            set strikes [list {}]
            set labels [list control]
            foreach {number nodes} [recovery_cases] {
                set struck [expr {$value ? $nodes : [mirror $nodes]}]
                foreach charge $::charges {
                    lappend strikes [lmap node $struck {list $node [strike_direction $node $start $vdd] $charge}]
                    lappend labels [list $number $charge]
                }
            }
            dict set ::results labels $corner $value $labels
            dict set ::results strikes $corner $value $strikes
            lappend decks strike_${corner}_$value.sp [latch::strike_deck $::netlist $::cell $::body $corner $value \
                [expr {!$value}] $start $strikes $::strike_at [spec::get observe_ns] \
                [spec::get tau_rise_ps] [spec::get tau_fall_ps]]
        }
    }
    run_batch strike $decks
    foreach corner $::corners {
        foreach value {1 0} {
            set count [llength [dict get $::results strikes $corner $value]]
            dict set ::results judged $corner $value \
                [latch::judge_strikes [output strike_${corner}_$value.sp] $value [spec::corner $corner vdd] $count]
        }
    }
}

# Strike sets of one case that flip a storage node or Q, with the nodes they flip
proc recovery_flips {corner value number charge} {
    recovery_runs
    set flips {}
    foreach label [dict get $::results labels $corner $value] strikes [dict get $::results strikes $corner $value] \
            judged [dict get $::results judged $corner $value] {
        if {$label ne [list $number $charge]} {
            continue
        }
        lassign $judged control flipped
        if {!$control} {
            lappend flips "[join [lmap s $strikes {join $s :}] ,] unwritten"
        } elseif {[llength $flipped]} {
            lappend flips "[join [lmap s $strikes {join $s :}] ,] flips [join $flipped ,]"
        }
    }
    return $flips
}

foreach corner $corners {
    foreach value {1 0} {
        test rhl-recovery-control-$corner-q$value "with no strike Q = $value holds at $corner" -body {
            recovery_runs
            lrange [lindex [dict get $::results judged $corner $value] 0] 0 1
        } -result {1 {}}
        for {set number 1} {$number <= 11} {incr number} {
            foreach charge $charges {
                test rhl-recovery-$corner-q$value-case$number-${charge}fc "recovery case $number at Q = $value, $corner, $charge fC" -body {
                    recovery_flips $corner $value $number $charge
                } -result {}
            }
        }
    }
}

test rhl-recovery-case-count {every recovery case has its strike sets} -body {
    set counts [dict create]
    foreach {number nodes} [recovery_cases] {
        dict incr counts $number
    }
    set counts
} -result {1 1 2 1 3 1 4 1 5 1 6 1 7 6 8 9 9 21 10 9 11 8}

test rhl-mirror-lists {the value-symmetric nodes of the sensitive list at Q = 1 are the list at Q = 0} -body {
    expr {[lsort -dictionary [mirror [dict get $paper_lists 1]]] eq [lsort -dictionary [dict get $paper_lists 0]]}
} -result 1

# FIGURES
# Weak zeros, write times, extremes of the strikes and the run count and time, for the reader
proc report {} {
    set lines {}
    foreach corner $::corners {
        foreach value {1 0} {
            if {![catch {latch::nodes [output hold_${corner}_${value}1$value.sp]} voltages]} {
                set weak [lmap node {S1 S2 S5 S6} {
                    expr {[dict get [latch::levels $value] $node] ? [continue] : "$node [format %.3f [dict get $voltages $node]] V"}
                }]
                lappend lines "rhl: $corner Q = $value weak zeros [join $weak {, }]"
            }
            if {[dict exists $::results judged $corner $value]} {
                set high [tcl::mathfunc::max {*}[lmap j [dict get $::results judged $corner $value] {lindex $j 2}]]
                set low [tcl::mathfunc::min {*}[lmap j [dict get $::results judged $corner $value] {lindex $j 3}]]
                lappend lines "rhl: $corner Q = $value strikes reach [format %.2f $high] V and [format %.2f $low] V"
            }
        }
    }
    if {[dict exists $::results time]} {
        dict for {name seconds} [dict get $::results time] {
            lappend lines "rhl: $name took $seconds s"
        }
    }
    set runs [expr {$ngspice::runs - $::runs_before}]
    lappend lines "rhl: $runs ngspice processes in [expr {([clock milliseconds] - $::started) / 1000.0}] s"
    puts [join $lines \n]
}

report
file delete -force $scratch
cleanupTests
