namespace eval upset {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable benches [dict create]
    variable keys {cell storage struck pairs close values start cap}
    variable lead_ns 0.2      ;# from the start of a strike run to the strike
    variable edge_ns 0.1
    variable open_ns 1        ;# hold of the other value before the write
    variable settle_extra_ns 0.02
    variable undecided_v 0.001   ;# a node this close to half the supply is neither level
}

source [file join $upset::root hardening latch.tcl]
source [file join $upset::root hardening floorplan.tcl]

# BENCH DEFINITIONS
proc upset::bench {name settings} {
    variable benches
    variable keys
    if {[catch {dict size $settings}]} {
        error "upset: bench $name is garbled; give it as key value pairs"
    }
    foreach key [dict keys $settings] {
        if {$key ni $keys} {
            error "upset: bench $name has the unknown key $key; give only [join $keys {, }]"
        }
    }
    foreach key $keys {
        if {![dict exists $settings $key]} {
            error "upset: bench $name gives no $key"
        }
    }
    set storage [dict get $settings storage]
    if {[catch {dict size $storage}] || ![dict size $storage]} {
        error "upset: bench $name has no storage nodes; give each judged node with its level while Q = 1 is stored"
    }
    dict for {node level} $storage {
        if {$level ni {0 1}} {
            error "upset: bench $name gives storage node $node the level '$level'; give 0 or 1"
        }
    }
    foreach key {pairs close} {
        set value [dict get $settings $key]
        if {$key eq "close" && ($value eq "floorplan" || [string match *.pairs $value])} {
            continue
        }
        foreach pair $value {
            if {[llength $pair] != 2 || [string equal -nocase {*}$pair]} {
                error "upset: bench $name has '$pair' among its $key, which is no pair of two nodes"
            }
        }
    }
    set values [dict get $settings values]
    if {![llength $values] || [llength [lsort -unique $values]] != [llength $values]
            || [llength [lmap value $values {expr {$value in {0 1} ? $value : [continue]}}]] != [llength $values]} {
        error "upset: bench $name has the stored values '$values'; give 1, 0 or both, each once"
    }
    set cap [dict get $settings cap]
    if {![string is integer -strict $cap] || $cap < 1} {
        error "upset: bench $name has the run cap '$cap'; give a whole number of one or more"
    }
    dict set benches $name $settings
}

proc upset::get {name} {
    variable benches
    if {![dict exists $benches $name]} {
        error "upset: no bench $name; give one of [join [dict keys $benches] {, }]"
    }
    return [dict get $benches $name]
}

namespace eval upset {
    source [file join $upset::root hardening benches.tcl]
}

# CLOSE PAIRS
# The pairs table that hardening/pairs_qa.tcl writes: 'distance A B UM' for every node pair of
# the cell, and the figures and guarded pairs before them
proc upset::read_table {file} {
    if {![file isfile $file] || ![file readable $file]} {
        error "upset: cannot read the pairs table $file; build it with make pairs"
    }
    set entries {}
    set number 0
    foreach line [split [spec::text $file "pairs table"] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        set garbled "upset: $file line $number is garbled: '[string trim $line]'; write the table again with make pairs"
        if {[lindex $words 0] eq "guarded"} {
            continue
        }
        if {[lindex $words 0] ne "distance"} {
            if {[llength $words] != 3 || [lindex $words 1] ne "=" || ![spec::is_number [lindex $words 2]]} {
                error $garbled
            }
            continue
        }
        lassign $words - a b distance
        if {[llength $words] != 4 || ![netlist::is_name $a] || ![netlist::is_name $b]
                || [string equal -nocase $a $b] || ![spec::is_number $distance] || $distance < 0} {
            error $garbled
        }
        lappend entries [list $a $b $distance]
    }
    if {![llength $entries]} {
        error "upset: $file holds no node distances; write the table again with make pairs"
    }
    return $entries
}

# The close pairs of BENCH: those of its pairs table nearer than pair_spacing, those of the
# floorplan sketch, or the pairs it lists
proc upset::close_of {bench} {
    variable root
    set close [dict get $bench close]
    if {$close eq "floorplan"} {
        return [floorplan::close_pairs]
    }
    if {[string match *.pairs $close]} {
        set spacing [spec::get pair_spacing]
        return [lmap entry [upset::read_table [file join $root $close]] {
            expr {[lindex $entry 2] < $spacing - 1e-9 ? [lrange $entry 0 1] : [continue]}
        }]
    }
    return $close
}

# LEVELS
# Level of every node of the start state: the storage nodes by the bench, any other node by
# the side of half the supply on which it starts
proc upset::levels {bench value start vdd} {
    set levels [dict create]
    dict for {node voltage} $start {
        dict set levels $node [expr {$voltage > $vdd / 2.0}]
    }
    dict for {node level} [dict get $bench storage] {
        dict set levels $node [expr {$value ? $level : !$level}]
    }
    return $levels
}

# A strike pushes a node away from its level: out from 1, in from 0
proc upset::away {direction level} {
    return [expr {($direction eq "out" && $level) || ($direction eq "in" && !$level)}]
}

# The netlist's own spelling of NODE, or empty when it has none
proc upset::find {netlist cell node} {
    foreach name [netlist::nodes $netlist $cell] {
        if {[string equal -nocase $name $node]} {
            return $name
        }
    }
    return ""
}

# CASES
# Every case of BENCH as a dict (id value search strikes), with strikes a list of {node
# direction}, and the listed names that the netlist lacks. LEVELS holds the levels of each
# stored value. A close pair runs only where both nodes can be pushed away from their values.
proc upset::plan {bench netlist levels close} {
    set cell [dict get $bench cell]
    set cases {}
    set missing {}
    set pruned 0
    set found [dict create]
    foreach node [concat [dict get $bench struck] {*}[dict get $bench pairs] {*}$close] {
        if {[dict exists $found $node]} {
            continue
        }
        set name [upset::find $netlist $cell $node]
        if {$name ne "" && [llength [netlist::diffusion $netlist $cell $name]]} {
            dict set found $node [list $name [strike::directions $netlist $cell $name]]
        } else {
            dict set found $node {}
        }
    }

    # SINGLE NODES
    foreach node [dict get $bench struck] {
        if {![llength [dict get $found $node]]} {
            lappend missing $node
            continue
        }
        lassign [dict get $found $node] name directions
        foreach value [dict get $bench values] {
            foreach direction $directions {
                set search [expr {[upset::away $direction [dict get $levels $value $name]] ? "ladder" : "top"}]
                lappend cases [dict create value $value search $search strikes [list [list $name $direction]]]
            }
        }
    }

    # PAIRS
    set seen {}
    foreach kind {pairs close} list [list [dict get $bench pairs] $close] {
        foreach pair $list {
            set key [lsort [lmap node $pair {string tolower $node}]]
            if {$key in $seen} {
                continue
            }
            lappend seen $key
            if {![llength [dict get $found [lindex $pair 0]]] || ![llength [dict get $found [lindex $pair 1]]]} {
                lappend missing [join $pair +]
                continue
            }
            foreach value [dict get $bench values] {
                set strikes {}
                set both 1
                foreach node $pair {
                    lassign [dict get $found $node] name directions
                    set level [dict get $levels $value $name]
                    set pushed [lmap direction $directions {expr {[upset::away $direction $level] ? $direction : [continue]}}]
                    if {![llength $pushed]} {
                        set both 0
                        set pushed $directions
                    }
                    lappend strikes [list $name [lindex $pushed 0]]
                }
                if {$kind eq "close" && !$both} {
                    incr pruned
                    continue
                }
                lappend cases [dict create value $value search grid strikes $strikes]
            }
        }
    }

    set id 0
    set cases [lmap case $cases {dict set case id [incr id]}]
    return [dict create cases $cases missing $missing pruned $pruned]
}

# RUN COUNT
# Runs that CASES reserve before any bisection: the ladder or the top charge of each single
# node, the grid of each pair, and a control (and a settle run where SETTLES is 1) for each
# stored value. It stops past CAP.
proc upset::runs {case} {
    switch -- [dict get $case search] {
        ladder {
            return [llength [spec::get charge_ladder_fc]]
        }
        top {
            return 1
        }
        grid {
            return [expr {[llength [spec::get pair_grid_fc]] ** 2}]
        }
    }
    error "upset: case [dict get $case id] has the search '[dict get $case search]'; give ladder, top or grid"
}

proc upset::count {cases cap {settles 0}} {
    if {[catch {llength $cases}] || ![llength $cases]} {
        error "upset: the case list is empty or garbled, so no run count can be given; list the bench's cases"
    }
    if {![string is integer -strict $cap] || $cap < 1} {
        error "upset: the run cap '$cap' is no whole number of one or more"
    }
    set total 0
    set values {}
    foreach case $cases {
        if {[catch {dict get $case search}] || [catch {dict get $case value} value] || $value ni {0 1}} {
            error "upset: the case '$case' is garbled; give id, value, search and strikes"
        }
        incr total [upset::runs $case]
        if {$value ni $values} {
            lappend values $value
        }
    }
    incr total [expr {[llength $values] * ($settles ? 2 : 1)}]
    if {$total > $cap} {
        error "upset: the cases need $total runs, past the cap of $cap; strike fewer cases or raise the cap in the specification"
    }
    return $total
}

# Runs that bisecting LOW to HIGH takes at worst, to RESOLUTION
proc upset::bisections {low high resolution} {
    set length [expr {round(($high - $low) / $resolution)}]
    set count 0
    while {$length > 1} {
        set length [expr {($length + 1) / 2}]
        incr count
    }
    return $count
}

# DECKS
# A 1000 fC strike on F7 at Q = 0 stopped on a time step too small at its peak, at ss with the
# trapezoidal rule and at tt with Gear's. An attofarad on every node (cshunt) lets both run
# through and adds nothing that a node's femtofarads would notice. Gear's rule is kept, because
# it does not ring after the sharp edge of a strike.
proc upset::prologue {title corner body clock data} {
    return [linsert [latch::prologue $title $corner $body $clock $data [ngspice::bench_header $title $corner]] 1 \
        ".options method=gear cshunt=1e-18"]
}

# The start state of VALUE: from the other value held, the latch is written through D in one
# transparent phase, the clock closes, D turns back, and every node is read just before the
# strike time, strike_delay_ns after the closing edge. The other value is only a .nodeset of
# the first operating point, because a zero held through PMOS alone settles near a PMOS
# threshold, and an .ic at the rail would leave it at 0 V and make the write harder than it is.
proc upset::settle_deck {bench corner body nodes value vdd} {
    variable lead_ns
    variable edge_ns
    variable open_ns
    set storage [dict get $bench storage]
    set start [dict create]
    dict for {node level} $storage {
        dict set start $node [expr {($value ? !$level : $level) ? $vdd : 0.0}]
    }
    set open $open_ns
    set close [expr {$open + $edge_ns + [spec::get write_phase_ns]}]
    set turn [expr {$close + $edge_ns + [spec::get strike_delay_ns] / 2.0}]
    set stop [expr {$close + [spec::get strike_delay_ns] - $lead_ns}]
    set other [expr {$value ? 0 : $vdd}]
    set level [expr {$value ? $vdd : 0}]
    set clock "pwl(0 $vdd ${open}n $vdd [expr {$open + $edge_ns}]n 0 ${close}n 0 [expr {$close + $edge_ns}]n $vdd)"
    set data "pwl(0 $other [expr {$open / 2.0}]n $other [expr {$open / 2.0 + $edge_ns}]n $level ${turn}n $level [expr {$turn + $edge_ns}]n $other)"
    set lines [upset::prologue "[dict get $bench cell] settles with Q $value, $corner" $corner $body $clock $data]
    lappend lines [latch::node_list nodeset $start] ".control" "set num_threads=1" \
        "tran [spec::get step_max_ps]p [expr {$stop + $::upset::settle_extra_ns}]n 0 [spec::get step_max_ps]p"
    foreach node $nodes {
        lappend lines "meas tran e_$node find v($node) at=${stop}n" "echo \"node $node \$&e_$node\""
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# Lines of the control script that run one strike and print its result. The storage nodes
# are read at the observation time and the ngspice side counts those on the wrong side of
# half the supply in 'flipped', which steers the ladder and the bisection.
proc upset::run_lines {bench value nodes case first second strikes vdd} {
    variable lead_ns
    set observe [expr {$lead_ns + [spec::get observe_ns]}]
    set step [spec::get step_max_ps]
    set half [expr {$vdd / 2.0}]
    set high {}
    set low {}
    dict for {node level} [dict get $bench storage] {
        if {$value ? $level : !$level} {
            lappend high $node
        } else {
            lappend low $node
        }
    }
    set stop [expr {$observe + $::upset::settle_extra_ns}]

    # A run that stops on a time step too small is run again at half the step, twice at most
    set lines [list "tran ${step}p ${stop}n 0 ${step}p"]
    foreach retry [list [expr {$step / 2.0}] [expr {$step / 4.0}]] {
        lappend lines "if vecmax(time) < ${observe}n" "echo \"retry $case $first $second ${retry}p\"" \
            "let count = \$runs + 1" "set runs = \"\$&count\"" "tran ${retry}p ${stop}n 0 ${retry}p" "end"
    }
    lappend lines "let flip = 0"
    foreach group [list $high $low] test {lt gt} {
        if {![llength $group]} {
            continue
        }
        lappend lines "foreach n [join $group { }]" \
            "meas tran m_after find v(\$n) at=${observe}n" \
            "echo \"after $case $first $second \$n \$&m_after\"" \
            "let flip = flip + (m_after $test $half)" "end"
    }
    lappend lines "let top = -1e9" "let bottom = 1e9" "foreach n [join $nodes { }]" \
        "let h = vecmax(v(\$n))" "let top = (top + h + abs(top - h)) / 2" \
        "let l = vecmin(v(\$n))" "let bottom = (bottom + l - abs(bottom - l)) / 2" "end"
    set extremes {}
    foreach strike $strikes {
        lassign $strike node direction
        lappend lines "let x[llength $extremes] = vec[expr {$direction eq "out" ? "min" : "max"}](v($node))"
        lappend extremes "\$&x[llength $extremes]"
    }
    if {[llength $extremes] == 1} {
        lappend extremes 0
    }
    lappend lines "echo \"run $case $first $second \$&flip \$&top \$&bottom [join $extremes { }]\"" \
        "set flipped = \"\$&flip\"" "let count = \$runs + 1" "set runs = \"\$&count\"" "destroy all"
    return $lines
}

proc upset::source_name {strike} {
    lassign $strike node direction
    return i_[string tolower $node]_$direction
}

# CHARGE may be an ngspice variable such as $q, so the peak of 1 fC is scaled in the script
proc upset::alter {strike charge} {
    variable lead_ns
    set waveform [strike::waveform 1 [expr {$lead_ns * 1000}] [spec::get tau_rise_ps] [spec::get tau_fall_ps]]
    set unit [lindex $waveform 1]
    set shape [lrange $waveform 2 end]
    if {$charge eq "0"} {
        return "alter @[upset::source_name $strike]\[exp\] = \[ 0 0 [join $shape { }] \]"
    }
    return [list "let peak = $charge * $unit" "alter @[upset::source_name $strike]\[exp\] = \[ 0 \$&peak [join $shape { }] \]"]
}

# The control run of VALUE: the start state with no strike
proc upset::control_deck {bench corner body nodes value start vdd} {
    set data [expr {$value ? 0 : $vdd}]
    set lines [upset::prologue "[dict get $bench cell] control with Q $value, $corner" $corner $body $vdd $data]
    lappend lines [latch::node_list ic $start] ".control" "set num_threads=1" \
        "tran [spec::get step_max_ps]p [expr {$::upset::lead_ns + [spec::get observe_ns] + $::upset::settle_extra_ns}]n 0 [spec::get step_max_ps]p"
    foreach node [dict keys [dict get $bench storage]] {
        lappend lines "meas tran m_before find v($node) at=${::upset::lead_ns}n" \
            "meas tran m_after find v($node) at=[expr {$::upset::lead_ns + [spec::get observe_ns]}]n" \
            "echo \"control $node \$&m_before \$&m_after\""
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# Every strike case of VALUE in one session. OFFSET runs were made before it, and LATER maps
# each case to the runs that the cases after it still reserve, so that a bisection starts only
# where it cannot push the bench past its cap. SEARCHES maps a search of another kind to the
# command that writes its lines for a case.
proc upset::strike_deck {bench corner body nodes value start cases offset later vdd {searches {}}} {
    variable lead_ns
    set data [expr {$value ? 0 : $vdd}]
    set cap [dict get $bench cap]
    set resolution [spec::get bisect_fc]
    set ladder [spec::get charge_ladder_fc]
    set top [lindex $ladder end]
    set grid [spec::get pair_grid_fc]
    set lines [upset::prologue "[dict get $bench cell] strikes with Q $value, $corner" $corner $body $vdd $data]

    # SOURCES
    set t0 [format %.6e [expr {$lead_ns * 1e-9}]]
    set sources {}
    foreach case $cases {
        foreach strike [dict get $case strikes] {
            set name [upset::source_name $strike]
            if {$name in $sources} {
                continue
            }
            lappend sources $name
            lassign $strike node direction
            set line [strike::source $name $node 1 $direction [expr {$lead_ns * 1000}] \
                [spec::get tau_rise_ps] [spec::get tau_fall_ps]]
            regsub {exp\(0 [^ ]+ } $line {exp(0 0 } line
            lappend lines $line
        }
    }
    lappend lines [latch::node_list ic $start] ".control" "set num_threads=1" "set runs = $offset"

    foreach case $cases {
        set id [dict get $case id]
        set strikes [dict get $case strikes]
        lappend lines "* CASE $id: [join [lmap strike $strikes {join $strike { }}] {, }]"
        switch -- [dict get $case search] {
            top {
                lappend lines {*}[upset::alter [lindex $strikes 0] $top] \
                    {*}[upset::run_lines $bench $value $nodes $id $top 0 $strikes $vdd]
            }
            grid {
                lappend lines "foreach q1 [join $grid { }]" "foreach q2 [join $grid { }]" \
                    {*}[upset::alter [lindex $strikes 0] {$q1}] {*}[upset::alter [lindex $strikes 1] {$q2}] \
                    {*}[upset::run_lines $bench $value $nodes $id {$q1} {$q2} $strikes $vdd] "end" "end"
            }
            ladder {
                set strike [lindex $strikes 0]
                lappend lines "set lo = 0" "set hi = 0" "foreach q [join $ladder { }]" "if \$hi = 0" \
                    {*}[upset::alter $strike {$q}] {*}[upset::run_lines $bench $value $nodes $id {$q} 0 $strikes $vdd] \
                    "if \$flipped > 0" "set hi = \$q" "else" "set lo = \$q" "end" "end" "end"

                # BISECTION
                lappend lines "if \$hi > 0" "let length = floor((\$hi - \$lo) / $resolution + 0.5)" "let need = 0" \
                    "while length > 1" "let length = ceil(length / 2)" "let need = need + 1" "end" \
                    "let total = \$runs + need + [dict get $later $id]" "if total <= $cap" \
                    "let span = \$hi - \$lo" "while span > $resolution" \
                    "let mid = \$lo + $resolution * floor((\$hi - \$lo) / (2 * $resolution))" "set q = \"\$&mid\"" \
                    {*}[upset::alter $strike {$q}] {*}[upset::run_lines $bench $value $nodes $id {$q} 0 $strikes $vdd] \
                    "if \$flipped > 0" "set hi = \$q" "else" "set lo = \$q" "end" "let span = \$hi - \$lo" "end" \
                    "else" "echo \"unbisected $id \$lo \$hi \$&need\"" "end" "end"
            }
            default {
                if {![dict exists $searches [dict get $case search]]} {
                    error "upset: case $id has the search '[dict get $case search]', which no deck writer knows"
                }
                lappend lines {*}[{*}[dict get $searches [dict get $case search]] $case]
            }
        }
        foreach strike $strikes {
            lappend lines [upset::alter $strike 0]
        }
        lappend lines "echo \"case $id\""
    }
    lappend lines "echo \"runs \$runs\"" ".endc" ".end"
    return "[join $lines \n]\n"
}

# RESULTS
# Node voltages of a settle run
proc upset::read_nodes {text nodes} {
    set voltages [latch::nodes $text]
    foreach node $nodes {
        if {![dict exists $voltages $node]} {
            error "upset: the settle run gave no voltage of $node"
        }
    }
    return $voltages
}

# Storage nodes within undecided_v of half the supply, from a dict of voltages
proc upset::undecided {bench voltages vdd} {
    variable undecided_v
    set unsure {}
    dict for {node level} [dict get $bench storage] {
        set key [lsearch -exact -nocase -inline [dict keys $voltages] $node]
        if {$key ne "" && abs([dict get $voltages $key] - $vdd / 2.0) < $undecided_v} {
            lappend unsure $node
        }
    }
    return $unsure
}

# Storage nodes on the wrong side of half the supply for VALUE, from a dict of voltages
proc upset::wrong {bench value voltages vdd} {
    variable undecided_v
    set half [expr {$vdd / 2.0}]
    set wrong {}
    dict for {node level} [dict get $bench storage] {
        set key [lsearch -exact -nocase -inline [dict keys $voltages] $node]
        if {$key eq ""} {
            error "upset: no voltage of the storage node $node"
        }
        set voltage [dict get $voltages $key]
        if {abs($voltage - $half) < $undecided_v} {
            error "upset: $node ends at $voltage V, at half the supply, so the run decides nothing"
        }
        set expected [expr {$value ? $level : !$level}]
        if {($voltage > $half) != $expected} {
            lappend wrong $node
        }
    }
    return $wrong
}

# The control of VALUE: empty when every storage node holds its level at the strike time and
# at the observation time, else the nodes that did not
proc upset::read_control {bench value text vdd} {
    set before [dict create]
    set after [dict create]
    foreach line [split $text \n] {
        if {[lindex $line 0] ne "control"} {
            continue
        }
        if {[llength $line] != 4 || ![spec::is_number [lindex $line 2]] || ![spec::is_number [lindex $line 3]]} {
            error "upset: garbled control line '$line'"
        }
        dict set before [lindex $line 1] [lindex $line 2]
        dict set after [lindex $line 1] [lindex $line 3]
    }
    return [lsort -unique [concat [upset::wrong $bench $value $before $vdd] [upset::wrong $bench $value $after $vdd]]]
}

# Each run of a strike session as a dict (case first second flipped high low extremes), checked
# against the cases it was given: every case closes, every run carries every storage node, and
# the flip the session steered by agrees with the one read from the voltages. A run that ends
# with a storage node at half the supply decides nothing and stops the reader, unless UNDECIDED
# is keep. Then the run is kept with the node in 'undecided' and no flip, for a study whose
# bisection can land on the edge between holding and flipping.
proc upset::read_strikes {bench value text cases vdd {undecided stop}} {
    set runs {}
    set after [dict create]
    set closed {}
    set unbisected [dict create]
    set total ""
    set retries 0
    set ids [lmap case $cases {dict get $case id}]
    set storage [dict keys [dict get $bench storage]]
    foreach line [split $text \n] {
        set kind [lindex $line 0]
        switch -- $kind {
            after {
                if {[llength $line] != 6 || ![spec::is_number [lindex $line 5]]} {
                    error "upset: garbled strike line '$line'"
                }
                lassign $line - id first second node voltage
                set match [lsearch -inline -nocase $storage $node]
                if {$match eq ""} {
                    error "upset: strike line '$line' names $node, which is no storage node"
                }
                dict set after [list $id $first $second] $match $voltage
            }
            run {
                if {[llength $line] != 9} {
                    error "upset: garbled strike line '$line'"
                }
                lassign $line - id first second flip high low extreme1 extreme2
                foreach number [lrange $line 2 end] {
                    if {![spec::is_number $number]} {
                        error "upset: a measurement is missing or garbled in '$line'"
                    }
                }
                if {$id ni $ids || $id in $closed} {
                    error "upset: strike line '$line' belongs to no open case"
                }
                set key [list $id $first $second]
                if {![dict exists $after $key] || [dict size [dict get $after $key]] != [llength $storage]} {
                    error "upset: run '$line' lacks the voltage of a storage node"
                }
                set unsure [upset::undecided $bench [dict get $after $key] $vdd]
                if {[llength $unsure] && $undecided eq "keep"} {
                    dict unset after $key
                    lappend runs [dict create case $id first $first second $second flipped {} \
                        high $high low $low extremes [list $extreme1 $extreme2] undecided $unsure]
                    continue
                }
                set wrong [upset::wrong $bench $value [dict get $after $key] $vdd]
                if {[llength $wrong] != round($flip)} {
                    error "upset: run '$line' counted $flip nodes flipped, but the voltages give [llength $wrong]"
                }
                dict unset after $key
                lappend runs [dict create case $id first $first second $second flipped $wrong \
                    high $high low $low extremes [list $extreme1 $extreme2] undecided {}]
            }
            retry {
                if {[llength $line] != 5} {
                    error "upset: garbled strike line '$line'"
                }
                incr retries
            }
            unbisected {
                if {[llength $line] != 5 || [lindex $line 1] ni $ids} {
                    error "upset: garbled strike line '$line'"
                }
                foreach number [lrange $line 2 4] {
                    if {![spec::is_number $number]} {
                        error "upset: garbled strike line '$line'"
                    }
                }
                dict set unbisected [lindex $line 1] [lrange $line 2 3]
            }
            case {
                if {[llength $line] != 2 || [lindex $line 1] ni $ids} {
                    error "upset: garbled strike line '$line'"
                }
                lappend closed [lindex $line 1]
            }
            runs {
                if {[llength $line] != 2 || ![string is integer -strict [lindex $line 1]]} {
                    error "upset: garbled strike line '$line'"
                }
                set total [lindex $line 1]
            }
        }
    }
    foreach id $ids {
        if {$id ni $closed} {
            error "upset: the strike session stopped before case $id ended; the output is truncated"
        }
    }
    if {$total eq ""} {
        error "upset: the strike session printed no run count; the output is truncated"
    }
    return [dict create runs $runs unbisected $unbisected total $total retries $retries]
}

# Least flipping charge of each single case, and the flipping grid points of each pair
proc upset::outcomes {cases runs} {
    set outcomes [dict create]
    foreach case $cases {
        dict set outcomes [dict get $case id] {}
    }
    foreach run $runs {
        if {[llength [dict get $run flipped]]} {
            dict lappend outcomes [dict get $run case] [list [dict get $run first] [dict get $run second]]
        }
    }
    return $outcomes
}

# Least of a list of charges, read as numbers whatever their order
proc upset::least {charges} {
    if {![llength $charges]} {
        error "upset: no charge to take the least of"
    }
    set least ""
    foreach charge $charges {
        if {![spec::is_number $charge]} {
            error "upset: '$charge' is no charge"
        }
        if {$least eq "" || $charge < $least} {
            set least $charge
        }
    }
    return $least
}

# BENCH
# Runs bench NAME on the netlist of its cell in NETLIST_FILE at CORNER in DIR, and returns its
# figures, its misses, its cases and its runs
# The cell of BENCH from NETLIST_FILE, flattened, with the nodes that a run reads, in a run
# folder DIR of its own
proc upset::prepare {bench netlist_file dir} {
    set cell [dict get $bench cell]
    file mkdir $dir
    ngspice::spiceinit $dir
    lassign [latch::body $netlist_file $cell] netlist body
    set nodes [concat [latch::inner_nodes $netlist $cell] \
        [lmap port [netlist::ports $netlist $cell] {expr {$port in {Q} ? $port : [continue]}}]]
    foreach node [dict keys [dict get $bench storage]] {
        if {[upset::find $netlist $cell $node] eq ""} {
            error "upset: storage node $node is not in $netlist_file; the bench cannot judge $cell"
        }
    }
    return [list $netlist $body $nodes]
}

# The start state of every stored value of BENCH, from its settle runs
proc upset::settle {bench corner body nodes dir} {
    set vdd [spec::corner $corner vdd]
    set decks {}
    foreach value [dict get $bench values] {
        ngspice::write_file [file join $dir settle_q$value.sp] [upset::settle_deck $bench $corner $body $nodes $value $vdd]
        lappend decks settle_q$value.sp
    }
    set starts [dict create]
    foreach value [dict get $bench values] output [ngspice::run_many $dir $decks 1] {
        dict set starts $value [upset::read_nodes $output $nodes]
    }
    return $starts
}

proc upset::run {name netlist_file corner dir} {
    set bench [upset::get $name]
    set vdd [spec::corner $corner vdd]
    lassign [upset::prepare $bench $netlist_file $dir] netlist body nodes
    set made 0

    # START STATES
    if {[dict get $bench start] eq "run"} {
        set starts [upset::settle $bench $corner $body $nodes $dir]
        incr made [dict size $starts]
    } else {
        set starts [upset::read_hold [string map [list \{corner\} $corner] [dict get $bench start]] \
            [dict get $bench values] $nodes]
    }
    set levels [dict create]
    dict for {value start} $starts {
        dict set levels $value [upset::levels $bench $value $start $vdd]
    }

    # CASES AND COUNT
    set close [upset::close_of $bench]
    set plan [upset::plan $bench $netlist $levels $close]
    set cases [dict get $plan cases]
    upset::count $cases [dict get $bench cap] [expr {[dict get $bench start] eq "run"}]

    # Runs that the cases after each one still reserve, in the order they run, with the
    # controls of the values after its own
    set values [dict get $bench values]
    set order {}
    foreach value $values {
        lappend order {*}[lmap case $cases {expr {[dict get $case value] == $value ? $case : [continue]}}]
    }
    set later [dict create]
    set remaining 0
    foreach case [lreverse $order] {
        set controls [expr {[llength $values] - 1 - [lsearch $values [dict get $case value]]}]
        dict set later [dict get $case id] [expr {$remaining + $controls}]
        incr remaining [upset::runs $case]
    }

    # CONTROLS AND STRIKES
    set unwritten [dict create]
    set runs {}
    set unbisected [dict create]
    set retries 0
    foreach value $values {
        set start [dict get $starts $value]
        ngspice::write_file [file join $dir control_q$value.sp] [upset::control_deck $bench $corner $body $nodes $value $start $vdd]
        set wrong [upset::read_control $bench $value [ngspice::run $dir control_q$value.sp] $vdd]
        incr made
        if {[llength $wrong]} {
            dict set unwritten $value $wrong
            continue
        }
        set own [lmap case $order {expr {[dict get $case value] == $value ? $case : [continue]}}]
        if {![llength $own]} {
            continue
        }
        ngspice::write_file [file join $dir strike_q$value.sp] \
            [upset::strike_deck $bench $corner $body $nodes $value $start $own $made $later $vdd]
        set result [upset::read_strikes $bench $value [ngspice::run $dir strike_q$value.sp] $own $vdd]
        set made [dict get $result total]
        lappend runs {*}[dict get $result runs]
        set unbisected [dict merge $unbisected [dict get $result unbisected]]
        incr retries [dict get $result retries]
    }

    return [upset::figures $bench $corner $cases $plan $runs $unwritten $unbisected $made $retries]
}

# The start states of VALUES from a hold file of 'q<value> node voltage' lines
proc upset::read_hold {file values nodes} {
    if {![file readable $file]} {
        error "upset: cannot read the hold voltages $file; build them with make hold"
    }
    set starts [dict create]
    foreach line [split [spec::text $file "hold voltages"] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 3 || ![regexp {^q([01])$} [lindex $line 0] - value] || ![spec::is_number [lindex $line 2]]} {
            error "upset: $file has the garbled line '$line'"
        }
        # SPICE names are not case-sensitive, and Magic's netlist writes inner nets in lower case
        set node [lindex $line 1]
        set at [lsearch -exact -nocase $nodes $node]
        if {$at >= 0} {
            set node [lindex $nodes $at]
        }
        dict set starts $value $node [lindex $line 2]
    }
    foreach value $values {
        if {![dict exists $starts $value]} {
            error "upset: $file holds no voltages for Q = $value"
        }
        foreach node [dict keys [dict get $starts $value]] {
            if {[lsearch -exact -nocase $nodes $node] < 0} {
                error "upset: $file gives node $node, which the netlist does not have"
            }
        }
    }
    return $starts
}

# FIGURES
# Runs that the pruning saves: a strike towards the rail its node holds runs once and not on
# the whole ladder, a close pair that one node cannot be pushed away in is not run, and one
# control serves every case of a stored value
proc upset::saved {cases pruned} {
    set ladder [llength [spec::get charge_ladder_fc]]
    set saved [expr {$pruned * [llength [spec::get pair_grid_fc]] ** 2}]
    set values {}
    foreach case $cases {
        if {[dict get $case search] eq "top"} {
            incr saved [expr {$ladder - 1}]
        }
        incr saved
        lappend values [dict get $case value]
    }
    return [expr {$saved - [llength [lsort -unique $values]]}]
}

proc upset::figures {bench corner cases plan runs unwritten unbisected made retries} {
    set outcomes [upset::outcomes $cases $runs]
    set figures [dict create]
    set misses {}
    set flips 0
    set needed 0
    set top [lindex [spec::get charge_ladder_fc] end]
    set qcrit [dict create]
    set unwritten_count 0
    foreach case $cases {
        set id [dict get $case id]
        set value [dict get $case value]
        set strikes [dict get $case strikes]
        set label [join [lmap strike $strikes {lindex $strike 0}] +]
        set directions [join [lmap strike $strikes {lindex $strike 1}] +]
        if {[dict exists $unwritten $value]} {
            incr unwritten_count
            continue
        }
        set flipped [dict get $outcomes $id]
        if {[llength $strikes] == 1} {
            set node [lindex $strikes 0 0]
            set least [expr {[llength $flipped] ? [upset::least [lmap point $flipped {lindex $point 0}]] : $top + [spec::get bisect_fc]}]
            set key [string tolower "qcrit_${node}_q${value}_fc"]
            if {![dict exists $qcrit $key] || $least < [dict get $qcrit $key]} {
                dict set qcrit $key $least
            }
            if {[llength $flipped]} {
                incr flips
                set note ""
                if {[dict exists $unbisected $id]} {
                    lassign [dict get $unbisected $id] low high
                    set note ", between $low and $high fC, not bisected within the run cap"
                    incr needed [upset::bisections $low $high [spec::get bisect_fc]]
                }
                lappend misses "miss $label q$value $least fC $corner $directions$note"
            }
        } elseif {[llength $flipped]} {
            incr flips
            foreach point $flipped {
                lappend misses "miss $label q$value [join $point +] fC $corner $directions"
            }
        }
    }
    dict for {value wrong} $unwritten {
        lappend misses "unwritten q$value $corner: [join $wrong {, }] did not hold the value in the control, so no case of Q = $value was struck"
    }

    set high ""
    set low ""
    foreach run $runs {
        if {$high eq "" || [dict get $run high] > $high} {
            set high [dict get $run high]
        }
        if {$low eq "" || [dict get $run low] < $low} {
            set low [dict get $run low]
        }
    }
    dict set figures flips $flips
    dict set figures unwritten $unwritten_count
    dict set figures missing [llength [dict get $plan missing]]
    dict set figures cases [llength $cases]
    dict set figures qmax_fc [upset::least [list [lindex [spec::get charge_ladder_fc] end] [lindex [spec::get pair_grid_fc] end]]]
    dict set figures tau_rise_ps [spec::get tau_rise_ps]
    dict set figures tau_fall_ps [spec::get tau_fall_ps]
    dict set figures step_ps [spec::get step_max_ps]
    dict set figures observe_ns [spec::get observe_ns]
    dict set figures runs [expr {$made + $needed}]
    dict set figures pruned_runs [upset::saved $cases [dict get $plan pruned]]
    dict set figures retried_runs $retries
    if {[dict size $qcrit]} {
        dict set figures qcrit_min_fc [upset::least [dict values $qcrit]]
    }
    if {$high ne ""} {
        dict set figures node_max_v $high
        dict set figures node_min_v $low
    }
    set figures [dict merge $figures $qcrit]
    foreach item [dict get $plan missing] {
        lappend misses "missing $item"
    }
    return [dict create figures $figures misses $misses runs $runs cases $cases]
}

proc upset::print {result} {
    dict for {key value} [dict get $result figures] {
        puts "$key = $value"
    }
    foreach line [dict get $result misses] {
        puts $line
    }
}

# HOLD VOLTAGES
# The start states of every stored value of BENCH from the cell's own CDL at CORNER, as the
# file that a bench with its start in the build reads
proc upset::hold {name corner file dir {source ""}} {
    set bench [upset::get $name]
    set cell [dict get $bench cell]
    set vdd [spec::corner $corner vdd]
    if {$source eq ""} {
        set source [file join $upset::root cdl $cell.cdl]
    }
    lassign [upset::prepare $bench $source $dir] netlist body nodes
    set lines [list "# hold voltages of $cell at $corner, [spec::get strike_delay_ns] ns after the closing edge," \
        "# written by tclsh hardening/upset.tcl hold $name $corner from [string map [list $upset::root/ {}] [file normalize $source]]"]
    dict for {value voltages} [upset::settle $bench $corner $body $nodes $dir] {
        set wrong [upset::wrong $bench $value $voltages $vdd]
        if {[llength $wrong]} {
            error "upset: $cell did not store Q = $value at $corner ([join $wrong {, }] wrong), so it has no hold state"
        }
        dict for {node voltage} $voltages {
            lappend lines "q$value $node $voltage"
        }
    }
    file mkdir [file dirname $file]
    ngspice::write_file $file "[join $lines \n]\n"
}

# COMMAND LINE
proc upset::main {arguments} {
    global env
    spec::init [file join $upset::root spec eghv.tcl]
    if {[lindex $arguments 0] eq "hold"} {
        if {[llength $arguments] ni {3 4}} {
            error "usage: tclsh hardening/upset.tcl hold BENCH CORNER \[NETLIST\]"
        }
        lassign $arguments - name corner netlist
        set start [dict get [upset::get $name] start]
        if {$start eq "run"} {
            error "upset: bench $name makes its own start state, so it reads no hold voltages"
        }
        set file [string map [list \{corner\} $corner] $start]
        upset::hold $name $corner $file [file join [file dirname $file] run_${name}_$corner] $netlist
        puts "upset: hold voltages of [dict get [upset::get $name] cell] at $corner written to $file"
        return
    }
    if {[llength $arguments] != 1} {
        error "usage: tclsh hardening/upset.tcl BENCH (under signoff), or hold BENCH CORNER \[NETLIST\]"
    }
    foreach key {SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_DIR} {
        if {![info exists env($key)] || $env($key) eq ""} {
            error "upset: $key is not set; run the bench through signoff, which sets it"
        }
    }
    set corner $env(SIGNOFF_CORNER)
    if {[info exists env(SIGNOFF_VDD)] && abs($env(SIGNOFF_VDD) - [spec::corner $corner vdd]) > 1e-9} {
        error "upset: signoff gives $env(SIGNOFF_VDD) V at $corner, but the spec gives [spec::corner $corner vdd] V"
    }
    set started [clock milliseconds]
    set result [upset::run [lindex $arguments 0] $env(SIGNOFF_NETLIST) $corner [file join $env(SIGNOFF_DIR) upset]]
    upset::print $result
    puts "# [dict get $result figures runs] runs at $corner in [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {upset::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
