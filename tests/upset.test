package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root hardening upset.tcl]
spec::init [file join $root spec eghv.tcl]

set cases [file join $root tests cases]
set scratch [scratch_dir upset]
file delete -force $scratch
file mkdir $scratch
set ideal [file join $cases ideal_latch.cdl]
set cdl [file join $root cdl eg_rhllat_1.cdl]

# Test benches on the ideal latches: N1 of 100 fF drives Q, N2 and N3 of 50 fF stand alone
proc ideal_bench {name settings} {
    set bench [dict create cell ideal_latch storage {N1 1 N2 1 N3 0 Q 1} struck {N1 N2 N3} \
        pairs {} close {} values {1 0} start run cap 200]
    namespace eval upset [list bench $name [dict merge $bench $settings]]
}

proc single {value search node direction {id 1}} {
    return [dict create id $id value $value search $search strikes [list [list $node $direction]]]
}

proc pair {value a direction_a b direction_b {id 1}} {
    return [dict create id $id value $value search grid strikes [list [list $a $direction_a] [list $b $direction_b]]]
}

# BENCH DEFINITIONS
test upset-benches {both benches of the configuration are defined} -body {
    list [dict get [upset::get upset_rhl] cell] [dict get [upset::get upset_rhl] cap] \
        [dict get [upset::get upset_rhl_s2] struck] [dict get [upset::get upset_rhl_s2] start]
} -result {eg_rhllat_1 800 S2 build/hardening/eg_rhllat_1_{corner}.hold}

test upset-bench-rhl-nodes {upset_rhl strikes S1 to S8, Q, every floating node and every inner net of the schematic} -body {
    set netlist [netlist::read $cdl]
    set inner [latch::inner_nodes $netlist eg_rhllat_1]
    set struck [dict get [upset::get upset_rhl] struck]
    list [lrange $struck 0 8] [lsort -dictionary [lrange $struck 9 end]] [lsort -dictionary [lmap node $inner {expr {[string match S* $node] ? [continue] : $node}}]]
} -result {{S1 S2 S3 S4 S5 S6 S7 S8 Q} {CLKN DBUF DN F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 F16 F17 F18} {CLKN DBUF DN F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 F16 F17 F18}}

#   name             key       value                   message
set bad_benches {
    unknown-key      colour    blue                    {upset: bench bad has the unknown key colour; give only cell, storage, struck, pairs, close, values, start, cap}
    level            storage   {N1 2}                  {upset: bench bad gives storage node N1 the level '2'; give 0 or 1}
    no-storage       storage   {}                      {upset: bench bad has no storage nodes; give each judged node with its level while Q = 1 is stored}
    pair-of-one      pairs     {{N1}}                  {upset: bench bad has 'N1' among its pairs, which is no pair of two nodes}
    pair-same        close     {{N1 n1}}               {upset: bench bad has 'N1 n1' among its close, which is no pair of two nodes}
    values-twice     values    {1 1}                   {upset: bench bad has the stored values '1 1'; give 1, 0 or both, each once}
    values-other     values    {2}                     {upset: bench bad has the stored values '2'; give 1, 0 or both, each once}
    values-none      values    {}                      {upset: bench bad has the stored values ''; give 1, 0 or both, each once}
    cap-zero         cap       0                       {upset: bench bad has the run cap '0'; give a whole number of one or more}
    cap-fraction     cap       7.5                     {upset: bench bad has the run cap '7.5'; give a whole number of one or more}
}
foreach {name key value message} $bad_benches {
    test upset-bench-$name "a bench definition with a bad $key is refused" -body {
        ideal_bench bad [list $key $value]
    } -returnCodes error -result $message
}

test upset-bench-missing-key {a bench definition without its cap is refused} -body {
    namespace eval upset {bench bad {cell x storage {N1 1} struck {} pairs {} close {} values {1} start run}}
} -returnCodes error -result {upset: bench bad gives no cap}

test upset-bench-unknown {an unknown bench name is refused with the known ones} -body {
    upset::get upset_nokit
} -returnCodes error -match glob -result {upset: no bench upset_nokit; give one of upset_rhl, upset_rhl_s2*}

# RUN COUNT
# One ladder case of five rungs and its control make six runs, and a settle run makes seven.
test upset-count-at-cap {a case list that needs exactly the cap passes} -body {
    list [upset::count [list [single 1 ladder N1 out]] 6] [upset::count [list [single 1 ladder N1 out]] 7 1]
} -result {6 7}

test upset-count-past-cap {one run past the cap stops the count} -body {
    upset::count [list [single 1 ladder N1 out]] 6 1
} -returnCodes error -result {upset: the cases need 7 runs, past the cap of 6; strike fewer cases or raise the cap in the specification}

test upset-count-mixed {a ladder, a top run and a grid with both controls count 5 + 1 + 9 + 2} -body {
    upset::count [list [single 1 ladder N1 out 1] [single 0 top N1 out 2] [pair 0 N1 in N2 out 3]] 17
} -result 17

test upset-count-mixed-past {the same cases with a cap of 16 stop} -body {
    upset::count [list [single 1 ladder N1 out 1] [single 0 top N1 out 2] [pair 0 N1 in N2 out 3]] 16
} -returnCodes error -match glob -result {upset: the cases need 17 runs, past the cap of 16;*}

test upset-count-empty {an empty case list gives no count} -body {
    upset::count {} 800
} -returnCodes error -result {upset: the case list is empty or garbled, so no run count can be given; list the bench's cases}

test upset-count-garbled-list {a case list that is no list gives no count} -body {
    upset::count "\{unbalanced" 800
} -returnCodes error -match glob -result {upset: the case list is empty or garbled*}

test upset-count-garbled-case {a case with no search gives no count} -body {
    upset::count [list [dict create id 1 value 1 strikes {}]] 800
} -returnCodes error -match glob -result {upset: the case '*' is garbled; give id, value, search and strikes}

test upset-count-unknown-search {a case with an unknown search gives no count} -body {
    upset::count [list [dict create id 1 value 1 search spiral strikes {}]] 800
} -returnCodes error -result {upset: case 1 has the search 'spiral'; give ladder, top or grid}

test upset-count-bad-cap {a cap that is no whole number gives no count} -body {
    upset::count [list [single 1 ladder N1 out]] eight
} -returnCodes error -result {upset: the run cap 'eight' is no whole number of one or more}

#   name             low    high   runs
set bisections {
    first            0      10     4
    second           10     30     5
    last             300    1000   10
    unit             99     100    0
}
foreach {name low high runs} $bisections {
    test upset-bisections-$name "bisecting $low to $high fC to 1 fC takes $runs runs at worst" -body {
        upset::bisections $low $high 1
    } -result $runs
}

# LEVELS AND DIRECTIONS
test upset-away {out pushes a node at 1 away, in pushes a node at 0 away} -body {
    list [upset::away out 1] [upset::away out 0] [upset::away in 0] [upset::away in 1]
} -result {1 0 1 0}

test upset-levels {storage nodes take the bench's levels, others the side of half the supply} -body {
    ideal_bench levels {}
    set bench [upset::get levels]
    set start {N1 0.2 N2 3.1 N3 0.3 Q 0.1 K1 1.7 K2 1.6}
    list [upset::levels $bench 1 $start 3.3] [upset::levels $bench 0 $start 3.3]
} -result {{N1 1 N2 1 N3 0 Q 1 K1 1 K2 0} {N1 0 N2 0 N3 1 Q 0 K1 1 K2 0}}

proc ideal_plan {settings levels} {
    ideal_bench plan $settings
    set netlist [netlist::read $::ideal]
    upset::plan [upset::get plan] $netlist $levels {}
}
set ideal_levels {1 {N1 1 N2 1 N3 0 Q 1} 0 {N1 0 N2 0 N3 1 Q 0}}

test upset-plan-directions {an NMOS-only node is struck out, a PMOS-only node in, a node of both types both ways} -body {
    set plan [ideal_plan {values {1}} $ideal_levels]
    lmap case [dict get $plan cases] {list [dict get $case strikes] [dict get $case search]}
} -result {{{{N1 out}} ladder} {{{N1 in}} top} {{{N2 out}} ladder} {{{N3 in}} ladder}}

test upset-plan-towards {a strike that only pushes a node towards its rail runs at the top alone} -body {
    set plan [ideal_plan {values {0}} $ideal_levels]
    lmap case [dict get $plan cases] {list [dict get $case strikes] [dict get $case search]}
} -result {{{{N1 out}} top} {{{N1 in}} ladder} {{{N2 out}} top} {{{N3 in}} top}}

test upset-plan-missing-node {a listed node that the netlist lacks counts as missing and is named} -body {
    set plan [ideal_plan {struck {N1 N9} values {1}} $ideal_levels]
    list [dict get $plan missing] [llength [dict get $plan cases]]
} -result {N9 2}

test upset-plan-no-diffusion {a listed node that touches no diffusion counts as missing} -body {
    dict get [ideal_plan {struck {K1} values {1}} $ideal_levels] missing
} -result K1

test upset-plan-missing-pair {a pair with a node that the netlist lacks counts as missing} -body {
    dict get [ideal_plan {struck {N1} pairs {{N1 N9}} values {1}} $ideal_levels] missing
} -result N1+N9

test upset-plan-pair-regardless {a named pair runs in both values, pushing each node away where it can} -body {
    set plan [ideal_plan {struck {} pairs {{N2 N3}}} $ideal_levels]
    lmap case [dict get $plan cases] {list [dict get $case value] [dict get $case strikes]}
} -result {{1 {{N2 out} {N3 in}}} {0 {{N2 out} {N3 in}}}}

test upset-plan-close-pruned {a close pair runs only where both nodes are pushed away from their values} -body {
    ideal_bench plan {struck {} close {}}
    set plan [upset::plan [upset::get plan] [netlist::read $ideal] $ideal_levels {{N2 N3} {N1 N3}}]
    list [lmap case [dict get $plan cases] {list [dict get $case value] [dict get $case strikes]}] [dict get $plan pruned]
} -result {{{1 {{N2 out} {N3 in}}} {1 {{N1 out} {N3 in}}}} 2}

test upset-plan-close-named {a close pair that is also a named pair runs once} -body {
    ideal_bench plan {struck {} pairs {{N2 N3}}}
    llength [dict get [upset::plan [upset::get plan] [netlist::read $ideal] $ideal_levels {{N3 N2}}] cases]
} -result 2

# THE RUN COUNT OF UPSET_RHL
# The levels come from the hold voltages that make hold writes from the intact CDL, which are
# the start states that upset_rhl makes for itself on the schematic. The second count below
# is worked out from the lists apart from upset::plan.
proc rhl_levels {corner} {
    global root cdl
    set netlist [netlist::read $cdl]
    set nodes [concat [latch::inner_nodes $netlist eg_rhllat_1] Q]
    set starts [upset::read_hold [file join $root build hardening eg_rhllat_1_$corner.hold] {1 0} $nodes]
    set levels [dict create]
    dict for {value start} $starts {
        dict set levels $value [upset::levels [upset::get upset_rhl] $value $start [spec::corner $corner vdd]]
    }
    return [list $netlist $levels]
}

foreach corner {tt ss} {
    test upset-rhl-count-$corner "upset_rhl needs 523 runs at $corner before any bisection, within its cap of 800" -body {
        lassign [rhl_levels $corner] netlist levels
        set bench [upset::get upset_rhl]
        set close [upset::close_of $bench]
        set plan [upset::plan $bench $netlist $levels $close]
        set count [upset::count [dict get $plan cases] [dict get $bench cap] 1]

        # the same count from the lists
        set ladder [llength [spec::get charge_ladder_fc]]
        set grid [expr {[llength [spec::get pair_grid_fc]] ** 2}]
        set away {out 1 in 0}
        set second [expr {2 * 2}]
        foreach node [dict get $bench struck] {
            foreach value {1 0} {
                foreach type [netlist::diffusion $netlist eg_rhllat_1 $node] {
                    set direction [dict get {n out p in} $type]
                    incr second [expr {[dict get $levels $value $node] == [dict get $away $direction] ? $ladder : 1}]
                }
            }
        }
        incr second [expr {[llength [dict get $bench pairs]] * 2 * $grid}]
        foreach pair $close {
            if {[lsort $pair] in [lmap named [dict get $bench pairs] {lsort $named}]} {
                continue
            }
            foreach value {1 0} {
                set both 1
                foreach node $pair {
                    set pushed 0
                    foreach type [netlist::diffusion $netlist eg_rhllat_1 $node] {
                        set direction [dict get {n out p in} $type]
                        if {[dict get $levels $value $node] == [dict get $away $direction]} {
                            set pushed 1
                        }
                    }
                    set both [expr {$both && $pushed}]
                }
                incr second [expr {$both ? $grid : 0}]
            }
        }
        list $count $second [llength [dict get $plan cases]] [dict get $plan missing] [llength $close]
    } -result {523 523 119 {} 61}
}

# CLOSE PAIRS FROM THE PAIRS TABLE
proc table_file {name text} {
    set file [file join $::scratch $name.pairs]
    set channel [open $file w]
    puts $channel $text
    close $channel
    return $file
}

test upset-table-read {the distance lines of a pairs table are read, its other lines checked} -body {
    upset::read_table [table_file read "# header\nuntapped = 0\nguarded S1 S5 5.047 tapped\nguarded C Z missing, no drain of Z\ndistance S1 S2 1.999\ndistance S1 S3 2.000"]
} -result {{S1 S2 1.999} {S1 S3 2.000}}

test upset-table-close {a pair 1.999 um apart is close and one 2.000 um apart is not} -body {
    set file [table_file close "distance S2 S1 2.000\ndistance S1 S3 1.999\ndistance S4 S5 0.450"]
    upset::close_of [dict create close [string map [list $root/ {}] $file]]
} -result {{S1 S3} {S4 S5}}

test upset-table-close-orders {the close pairs do not depend on the order of the table} -body {
    set file [table_file orders "distance S4 S5 0.450\ndistance S2 S1 2.000\ndistance S1 S3 1.999"]
    lsort [upset::close_of [dict create close [string map [list $root/ {}] $file]]]
} -result {{S1 S3} {S4 S5}}

#   name           text                                    message
set bad_tables {
    short          "distance S1 S2"                        {line 1 is garbled: 'distance S1 S2'}
    number         "distance S1 S2 1.2x"                   {line 1 is garbled: 'distance S1 S2 1.2x'}
    negative       "distance S1 S2 -1"                     {line 1 is garbled: 'distance S1 S2 -1'}
    same-node      "distance S1 s1 0.5"                    {line 1 is garbled: 'distance S1 s1 0.5'}
    figure         "untapped = none\ndistance S1 S2 1"     {line 1 is garbled: 'untapped = none'}
    stray          "distance S1 S2 1\nS3 S4 1"             {line 2 is garbled: 'S3 S4 1'}
    no-distance    "untapped = 0\npairs = 10"              {holds no node distances; write the table again with make pairs}
}
foreach {name text message} $bad_tables {
    test upset-table-$name "a pairs table that is $name stops the bench" -body {
        upset::read_table [table_file $name $text]
    } -returnCodes error -match glob -result "upset: *$message*"
}

test upset-table-missing {a missing pairs table stops the bench} -body {
    upset::read_table [file join $scratch nowhere.pairs]
} -returnCodes error -match glob -result {upset: cannot read the pairs table *; build it with make pairs}

# LEAST CHARGE
test upset-least-orders {the least of two unequal charges is found in both orders} -body {
    list [upset::least {169 85}] [upset::least {85 169}] [upset::least {1001 300 30}]
} -result {85 85 30}

test upset-least-numbers {charges compare as numbers, not as text} -body {
    upset::least {1001 85.5 900}
} -result 85.5

test upset-least-empty {no charge gives no least} -body {
    upset::least {}
} -returnCodes error -result {upset: no charge to take the least of}

test upset-least-garbled {a charge that is no number stops} -body {
    upset::least {85 n/a}
} -returnCodes error -result {upset: 'n/a' is no charge}

# SESSION OUTPUT
# Two storage nodes, N1 at 1 and Q at 1, for the output readers
set reader_bench [dict create cell ideal_latch storage {N1 1 Q 1} struck {N1} pairs {} close {} values {1} start run cap 50]
set reader_cases [list [single 1 ladder N1 out 1]]
set good_output [join {
    {after 1 10 0 N1 3.29}
    {after 1 10 0 Q 3.3}
    {run 1 10 0 0 3.31 0.2 0.2 0}
    {after 1 30 0 N1 0.01}
    {after 1 30 0 Q 0.02}
    {run 1 30 0 2 3.31 -0.4 -0.4 0}
    {case 1}
    {runs 4}
} \n]

test upset-read-strikes {a whole session is read run by run} -body {
    set result [upset::read_strikes $reader_bench 1 $good_output $reader_cases 3.3]
    list [lmap run [dict get $result runs] {list [dict get $run first] [dict get $run flipped]}] [dict get $result total]
} -result {{{10 {}} {30 {N1 Q}}} 4}

#   name             edit (pattern replacement)                         message
set bad_outputs {
    truncated        {{case 1\nruns 4} {}}                               {upset: the strike session stopped before case 1 ended; the output is truncated}
    no-count         {{runs 4} {}}                                       {upset: the strike session printed no run count; the output is truncated}
    garbled-number   {{after 1 30 0 N1 0.01} {after 1 30 0 N1 0.o1}}     {upset: garbled strike line 'after 1 30 0 N1 0.o1'}
    short-run        {{run 1 10 0 0 3.31 0.2 0.2 0} {run 1 10 0 0 3.31}} {upset: garbled strike line 'run 1 10 0 0 3.31'}
    missing-node     {{after 1 10 0 Q 3.3\n} {}}                         {upset: run 'run 1 10 0 0 3.31 0.2 0.2 0' lacks the voltage of a storage node}
    wrong-flip       {{run 1 30 0 2} {run 1 30 0 1}}                     {upset: run 'run 1 30 0 1 3.31 -0.4 -0.4 0' counted 1 nodes flipped, but the voltages give 2}
    stray-case       {{run 1 10} {run 7 10}}                             {upset: strike line 'run 7 10 0 0 3.31 0.2 0.2 0' belongs to no open case}
    nan              {{3.31 -0.4} {3.31 nan}}                            {upset: a measurement is missing or garbled in 'run 1 30 0 2 3.31 nan -0.4 0'}
    undecided        {{after 1 30 0 N1 0.01} {after 1 30 0 N1 1.6501}}   {upset: N1 ends at 1.6501 V, at half the supply, so the run decides nothing}
    unbisected       {{case 1} {unbisected 1 30 1o0 7\ncase 1}}        {upset: garbled strike line 'unbisected 1 30 1o0 7'}
    retry            {{case 1} {retry 1 30 0\ncase 1}}                   {upset: garbled strike line 'retry 1 30 0'}
}
foreach {name edit message} $bad_outputs {
    test upset-read-strikes-$name "a session output with $name stops the engine" -body {
        lassign $edit pattern replacement
        upset::read_strikes $reader_bench 1 [string map [list [subst -nocommands -novariables $pattern] [subst -nocommands -novariables $replacement]] $good_output] $reader_cases 3.3
    } -returnCodes error -result $message
}

test upset-read-strikes-undecided-kept {a study keeps a run at half the supply as undecided, with no flip} -body {
    set result [upset::read_strikes $reader_bench 1 [string map {{after 1 30 0 N1 0.01} {after 1 30 0 N1 1.6499}} $good_output] \
        $reader_cases 3.3 keep]
    lmap run [dict get $result runs] {list [dict get $run first] [dict get $run flipped] [dict get $run undecided]}
} -result {{10 {} {}} {30 {} N1}}

test upset-read-strikes-undecided-edge {a node 1.1 mV from half the supply is decided, on both sides} -body {
    lmap voltage {1.6489 1.6511} {
        set result [upset::read_strikes $reader_bench 1 [string map [list {after 1 30 0 N1 0.01} "after 1 30 0 N1 $voltage" \
            {run 1 30 0 2} [expr {$voltage < 1.65 ? "run 1 30 0 2" : "run 1 30 0 1"}]] $good_output] $reader_cases 3.3 keep]
        dict get [lindex [dict get $result runs] 1] flipped
    }
} -result {{N1 Q} Q}

test upset-read-strikes-empty {an empty session output stops the engine} -body {
    upset::read_strikes $reader_bench 1 "" $reader_cases 3.3
} -returnCodes error -result {upset: the strike session stopped before case 1 ended; the output is truncated}

test upset-read-control {a control whose node is wrong at the strike or the observation time names it} -body {
    list [upset::read_control $reader_bench 1 "control N1 3.3 3.2\ncontrol Q 3.3 3.3" 3.3] \
        [upset::read_control $reader_bench 1 "control N1 0.1 3.2\ncontrol Q 3.3 0.3" 3.3]
} -result {{} {N1 Q}}

test upset-read-control-missing {a control that lacks a storage node stops the engine} -body {
    upset::read_control $reader_bench 1 "control N1 3.3 3.2" 3.3
} -returnCodes error -result {upset: no voltage of the storage node Q}

test upset-read-control-garbled {a garbled control line stops the engine} -body {
    upset::read_control $reader_bench 1 "control N1 3.3\ncontrol Q 3.3 3.3" 3.3
} -returnCodes error -result {upset: garbled control line 'control N1 3.3'}

test upset-read-nodes-garbled {a garbled settle line stops the engine} -body {
    upset::read_nodes "node N1 3.x\nnode Q 3.3" {N1 Q}
} -returnCodes error -result {latch: a measurement is missing or garbled in 'node N1 3.x'}

test upset-read-nodes-empty {a settle run that printed no node stops the engine} -body {
    upset::read_nodes "" {N1 Q}
} -returnCodes error -result {latch: the run printed no node lines}

test upset-read-nodes-missing {a settle run that lacks a node stops the engine} -body {
    upset::read_nodes "node N1 3.3" {N1 Q}
} -returnCodes error -result {upset: the settle run gave no voltage of Q}

# HOLD FILES
test upset-read-hold {a hold file gives the start state of each value} -body {
    set file [file join $scratch good.hold]
    ngspice::write_file $file "# hold\nq1 N1 3.3\nq1 Q 3.29\nq0 N1 0.01\nq0 Q 0.0\n"
    upset::read_hold $file {1 0} {N1 Q}
} -result {1 {N1 3.3 Q 3.29} 0 {N1 0.01 Q 0.0}}

test upset-read-hold-missing-file {a missing hold file stops the engine and says how to build it} -body {
    upset::read_hold [file join $scratch none.hold] {1 0} {N1 Q}
} -returnCodes error -match glob -result {upset: cannot read the hold voltages *none.hold; build them with make hold}

test upset-read-hold-value {a hold file without one of the values stops the engine} -body {
    set file [file join $scratch one.hold]
    ngspice::write_file $file "q1 N1 3.3\nq1 Q 3.29\n"
    upset::read_hold $file {1 0} {N1 Q}
} -returnCodes error -match glob -result {upset: *one.hold holds no voltages for Q = 0}

test upset-read-hold-garbled {a garbled hold line stops the engine} -body {
    set file [file join $scratch garbled.hold]
    ngspice::write_file $file "q1 N1 3.3\nq2 Q 3.29\n"
    upset::read_hold $file {1} {N1 Q}
} -returnCodes error -match glob -result {upset: *garbled.hold has the garbled line 'q2 Q 3.29'}

test upset-read-hold-stranger {a hold file that names a node the netlist lacks stops the engine} -body {
    set file [file join $scratch stranger.hold]
    ngspice::write_file $file "q1 N1 3.3\nq1 N7 3.29\n"
    upset::read_hold $file {1} {N1 Q}
} -returnCodes error -match glob -result {upset: *stranger.hold gives node N7, which the netlist does not have}

test upset-read-hold-case {hold voltages of an upper-case netlist start a lower-case one, as Magic writes inner nets} -body {
    set file [file join $scratch case.hold]
    ngspice::write_file $file "q1 N1 3.3\nq1 Q 3.29\n"
    upset::read_hold $file {1} {n1 Q}
} -result {1 {n1 3.3 Q 3.29}}

test upset-wrong-case {a storage node is judged whatever the case of its name in the run} -body {
    ideal_bench wrongcase {storage {N1 1 N2 0}}
    list [upset::wrong [upset::get wrongcase] 1 {n1 3.3 n2 0.0} 3.3] [upset::wrong [upset::get wrongcase] 1 {n1 0.0 n2 0.0} 3.3]
} -result {{} N1}

test upset-wrong-missing {a storage node with no voltage in any case stops the judgement} -body {
    ideal_bench wrongmissing {storage {N1 1 N2 0}}
    upset::wrong [upset::get wrongmissing] 1 {n1 3.3} 3.3
} -returnCodes error -result {upset: no voltage of the storage node N2}

# SIMULATIONS OF THE IDEAL LATCHES
# The critical charge of a node of capacitance C that drives an ideal threshold latch is C
# times the step from its level to half the supply: 165 fC for 100 fF and 82.5 fC for 50 fF at tt.
ideal_bench ideal {}
set ideal_result [upset::run ideal $ideal tt [file join $scratch ideal]]
set ideal_figures [dict get $ideal_result figures]

test upset-ideal-qcrit {each critical charge agrees with C times the threshold step within 5 %} -body {
    set vdd [spec::corner tt vdd]
    set wrong {}
    foreach {key capacitance} {qcrit_n1_q1_fc 100 qcrit_n1_q0_fc 100 qcrit_n2_q1_fc 50 qcrit_n3_q1_fc 50} {
        set expected [expr {$capacitance * $vdd / 2.0}]
        set found [dict get $ideal_figures $key]
        if {abs($found - $expected) > 0.05 * $expected} {
            lappend wrong "$key $found against $expected"
        }
    }
    set wrong
} -result {}

test upset-ideal-towards {a node only pushed towards its rail holds at the top of the range and reads one past it} -body {
    list [dict get $ideal_figures qcrit_n2_q0_fc] [dict get $ideal_figures qcrit_n3_q0_fc]
} -result {1001 1001}

test upset-ideal-least {the cell's least critical charge is the lesser node's} -body {
    expr {[dict get $ideal_figures qcrit_min_fc] == [upset::least [list [dict get $ideal_figures qcrit_n2_q1_fc] [dict get $ideal_figures qcrit_n1_q1_fc]]]}
} -result 1

test upset-ideal-figures {the bench prints the settings of the specification and counts every flip} -body {
    lmap key {flips unwritten missing cases qmax_fc tau_rise_ps tau_fall_ps step_ps observe_ns} {dict get $ideal_figures $key}
} -result {4 0 0 8 1000 50 200 20 10}

test upset-ideal-misses {every flip is named with its node, value, charge and corner} -body {
    lmap line [dict get $ideal_result misses] {regsub { [0-9]+ fC} $line { Q fC}}
} -result {{miss N1 q1 Q fC tt out} {miss N1 q0 Q fC tt in} {miss N2 q1 Q fC tt out} {miss N3 q1 Q fC tt in}}

test upset-ideal-runs-count {the run figure equals every run that the sessions printed, plus two settles and two controls} -body {
    expr {[dict get $ideal_figures runs] == [llength [dict get $ideal_result runs]] + 4}
} -result 1

test upset-ideal-direction {a strike on an NMOS-only node pulls it down, one on a PMOS-only node pushes it up} -body {
    set vdd [spec::corner tt vdd]
    set found {}
    foreach case [dict get $ideal_result cases] {
        lassign [lindex [dict get $case strikes] 0] node direction
        if {$node ni {N2 N3}} {
            continue
        }
        set own [lmap run [dict get $ideal_result runs] {expr {[dict get $run case] == [dict get $case id] ? $run : [continue]}}]
        set run [lindex [lsort -real -index 3 $own] end]
        set value [dict get $case value]
        set rail [expr {($node eq "N2" ? $value : !$value) ? $vdd : 0.0}]
        set extreme [lindex [dict get $run extremes] 0]
        set moved [expr {$direction eq "out" ? ($extreme < $rail - 0.3 ? "down" : "not down") : ($extreme > $rail + 0.3 ? "up" : "not up")}]
        lappend found "$node $direction q$value $moved"
    }
    lsort $found
} -result {{N2 out q0 down} {N2 out q1 down} {N3 in q0 up} {N3 in q1 up}}

test upset-ideal-order {the least is the same whichever node the bench lists first} -body {
    ideal_bench reversed {struck {N3 N2} values {1}}
    set reversed [dict get [upset::run reversed $ideal tt [file join $scratch reversed]] figures]
    ideal_bench forward {struck {N2 N3} values {1}}
    set forward [dict get [upset::run forward $ideal tt [file join $scratch forward]] figures]
    list [expr {[dict get $reversed qcrit_min_fc] == [dict get $forward qcrit_min_fc]}] \
        [expr {abs([dict get $forward qcrit_min_fc] - 82.5) <= 0.05 * 82.5}]
} -result {1 1}

# N2 flips between the rungs of 30 and 100 fC, after a settle run, a control and three rungs;
# bisecting 30 to 100 fC takes seven runs at worst
test upset-cap-stops-bisection {where a bisection would pass the cap, the ladder interval is reported and the runs pass the cap} -body {
    ideal_bench capped {struck {N2} values {1} cap 11}
    set result [upset::run capped $ideal tt [file join $scratch capped]]
    list [dict get $result figures runs] [dict get $result figures qcrit_n2_q1_fc] [dict get $result misses]
} -result {12 100 {{miss N2 q1 100 fC tt out, between 30 and 100 fC, not bisected within the run cap}}}

test upset-cap-allows-bisection {a cap that leaves room for the whole bisection lets it run} -body {
    ideal_bench roomy {struck {N2} values {1} cap 12}
    set result [upset::run roomy $ideal tt [file join $scratch roomy]]
    set figures [dict get $result figures]
    list [expr {[dict get $figures runs] <= 12}] [expr {abs([dict get $figures qcrit_n2_q1_fc] - 82.5) <= 0.05 * 82.5}]
} -result {1 1}

test upset-unwritten {a latch that never stored the value counts every case as unwritten, never as a flip} -body {
    namespace eval upset [list bench unwritten [dict create cell ideal_unwritten storage {N1 1 N2 1 N3 0 Q 1} \
        struck {N1 N2 N3} pairs {} close {} values {1 0} start run cap 200]]
    set result [upset::run unwritten [file join $cases ideal_unwritten.cdl] tt [file join $scratch unwritten]]
    set figures [dict get $result figures]
    list [dict get $figures flips] [dict get $figures unwritten] [dict get $figures cases] \
        [llength [lsearch -all -glob [dict get $result misses] "unwritten q*"]]
} -result {0 8 8 2}

test upset-missing-run {a bench with a listed name that the netlist lacks reports missing = 1 and names it} -body {
    ideal_bench missing {struck {N2 N7} values {1}}
    set result [upset::run missing $ideal tt [file join $scratch missing]]
    list [dict get $result figures missing] [lsearch -inline -glob [dict get $result misses] "missing *"]
} -result {1 {missing N7}}

test upset-simulation-fails {a simulation that ngspice cannot run stops the engine with its error} -body {
    namespace eval upset [list bench broken [dict create cell ideal_broken storage {N1 1 Q 1} \
        struck {N1} pairs {} close {} values {1} start run cap 20]]
    upset::run broken [file join $cases ideal_broken.cdl] tt [file join $scratch broken]
} -returnCodes error -match glob -result {ngspice: *settle_q1.sp reported *}

# COMMAND LINE
proc upset_command {environment args} {
    global root env
    set saved [array get env SIGNOFF_*]
    foreach key [array names env SIGNOFF_*] {
        unset env($key)
    }
    array set env $environment
    set result [run_command tclsh [file join $root hardening upset.tcl] {*}$args]
    foreach key [array names env SIGNOFF_*] {
        unset env($key)
    }
    array set env $saved
    return $result
}

test upset-cli-no-signoff {the bench outside signoff stops and names the missing variable} -body {
    upset_command {} upset_rhl_s2
} -result {1 {upset: SIGNOFF_NETLIST is not set; run the bench through signoff, which sets it}}

test upset-cli-usage {a command line with two benches stops with the usage} -body {
    upset_command {} upset_rhl upset_rhl_s2
} -result [list 1 {usage: tclsh hardening/upset.tcl BENCH (under signoff), or hold BENCH CORNER [NETLIST]}]

test upset-cli-garbled-netlist {a garbled netlist from signoff stops the bench with a non-zero exit} -body {
    upset_command [list SIGNOFF_NETLIST [file join $cases netlist_garbled.cdl] SIGNOFF_CORNER tt \
        SIGNOFF_VDD 3.3 SIGNOFF_DIR [file join $scratch cli]] upset_rhl_s2
} -match glob -result {1 {netlist: *}}

test upset-cli-supply {a supply from signoff that differs from the spec's stops the bench} -body {
    upset_command [list SIGNOFF_NETLIST $cdl SIGNOFF_CORNER tt SIGNOFF_VDD 3.0 SIGNOFF_DIR [file join $scratch cli]] upset_rhl_s2
} -result {1 {upset: signoff gives 3.0 V at tt, but the spec gives 3.3 V}}

test upset-cli-hold-own-start {the hold command refuses a bench that makes its own start state} -body {
    upset_command {} hold upset_rhl tt
} -result {1 {upset: bench upset_rhl makes its own start state, so it reads no hold voltages}}

file delete -force $scratch
# DECK WRITERS
test upset-deck-unknown-search {a case whose search no deck writer knows stops the deck} -body {
    upset::strike_deck $reader_bench tt {} {N1 Q} 1 {N1 3.3 Q 3.3} [list [dict create id 1 value 1 search spiral strikes {{N1 out}}]] \
        0 {1 0} 3.3
} -returnCodes error -result {upset: case 1 has the search 'spiral', which no deck writer knows}

test upset-deck-own-search {a search of another kind is written by the command given for it} -body {
    set deck [upset::strike_deck $reader_bench tt {} {N1 Q} 1 {N1 3.3 Q 3.3} [list [dict create id 1 value 1 search spiral strikes {{N1 out}}]] \
        0 {1 0} 3.3 {spiral {apply {{case} {list "echo spiral [dict get $case id]"}}}}]
    lsearch -inline -glob [split $deck \n] {echo spiral*}
} -result {echo spiral 1}

cleanupTests
