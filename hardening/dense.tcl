namespace eval dense {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corner ""
    variable started 0
    variable sessions 0
}

source [file join $dense::root hardening upset.tcl]
source [file join $dense::root hardening svg.tcl]

proc dense::say {message} {
    variable corner
    puts "dense $corner: $message"
    flush stdout
}

proc dense::elapsed {} {
    variable started
    return [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]
}

# CASES
proc dense::label {case} {
    return [join [lmap strike [dict get $case strikes] {lindex $strike 0}] +]
}

# The cases whose nodes match one of LABELS (S2+S4 or S2, in any order and case)
proc dense::select {cases labels} {
    set wanted [lmap label $labels {lsort [split [string tolower $label] +]}]
    return [lmap case $cases {
        expr {[lsort [split [string tolower [dense::label $case]] +]] in $wanted ? $case : [continue]}
    }]
}

# RUN COUNT
# Widest step from zero
proc dense::worst_bisection {charges resolution} {
    set worst 0
    set low 0
    foreach charge $charges {
        set worst [expr {max($worst, [upset::bisections $low $charge $resolution])}]
        set low $charge
    }
    return $worst
}

# Worst runs of one case
proc dense::runs {case grid} {
    set resolution [spec::get bisect_fc]
    switch -- [dict get $case search] {
        grid {
            return [expr {[llength $grid] * ([llength $grid] + [dense::worst_bisection $grid $resolution])}]
        }
        ladder {
            set ladder [spec::get charge_ladder_fc]
            return [expr {[llength $ladder] + [dense::worst_bisection $ladder $resolution]}]
        }
        top {
            return 1
        }
    }
    error "dense: case [dict get $case id] has the search '[dict get $case search]'; give ladder, top or grid"
}

# Runs that CASES need at worst on GRID, after SETTLES settle runs and with a control for each
# stored value, as a dict of parts and their total. It stops past CAP.
proc dense::count {cases grid cap settles} {
    if {[catch {llength $cases}] || ![llength $cases]} {
        error "dense: the case list is empty or garbled, so no run count can be given"
    }
    if {![string is integer -strict $cap] || $cap < 1} {
        error "dense: the run cap '$cap' is no whole number of one or more"
    }
    if {[catch {llength $grid}] || [llength $grid] < 2} {
        error "dense: the grid '$grid' has fewer than two charges"
    }
    set last 0
    foreach charge $grid {
        if {![spec::is_number $charge] || $charge <= $last} {
            error "dense: the grid '$grid' is no rising list of charges above zero"
        }
        set last $charge
    }
    set parts [dict create settle $settles control 0 grid 0 bisection 0 ladder 0 top 0]
    set values {}
    set size [expr {[llength $grid] ** 2}]
    foreach case $cases {
        if {[catch {dict get $case search} search] || [catch {dict get $case value} value] || $value ni {0 1}} {
            error "dense: the case '$case' is garbled; give id, value, search and strikes"
        }
        set runs [dense::runs $case $grid]
        if {$search eq "grid"} {
            dict incr parts grid $size
            dict incr parts bisection [expr {$runs - $size}]
        } else {
            dict incr parts $search $runs
        }
        if {$value ni $values} {
            lappend values $value
        }
    }
    dict set parts control [llength $values]
    set total [tcl::mathop::+ {*}[dict values $parts]]
    dict set parts total $total
    if {$total > $cap} {
        error "dense: the cases need up to $total runs, past the cap of $cap; strike fewer cases or give a larger -cap"
    }
    return $parts
}

# WORKERS
# Heaviest case to the lightest worker
proc dense::partition {cases grid workers} {
    if {![string is integer -strict $workers] || $workers < 1} {
        error "dense: workers '$workers' is not a whole number of one or more"
    }
    set loads [lrepeat $workers 0]
    set groups [lrepeat $workers {}]
    foreach item [lsort -integer -decreasing -index 0 [lmap case $cases {list [dense::runs $case $grid] $case}]] {
        lassign $item runs case
        set lightest 0
        for {set k 1} {$k < $workers} {incr k} {
            if {[lindex $loads $k] < [lindex $loads $lightest]} {
                set lightest $k
            }
        }
        lset loads $lightest [expr {[lindex $loads $lightest] + $runs}]
        lset groups $lightest end+1 $case
    }
    return [lmap group $groups {
        expr {[llength $group] ? [lsort -command {apply {{a b} {expr {[dict get $a id] - [dict get $b id]}}}} $group] : [continue]}
    }]
}

# DECK
# The dense search of one pair: every point of GRID, then at each primary charge a bisection
# of the secondary charge between the last grid point that holds and the first that flips.
# The session prints the least flipping secondary charge it steered to, 0 where none flips.
proc dense::pair_lines {bench value nodes grid vdd case} {
    set resolution [spec::get bisect_fc]
    set id [dict get $case id]
    set strikes [dict get $case strikes]
    lassign $strikes primary secondary
    set run [concat [upset::alter $primary {$q1}] [upset::alter $secondary {$q2}] \
        [upset::run_lines $bench $value $nodes $id {$q1} {$q2} $strikes $vdd]]
    set lines [list "foreach q1 [join $grid { }]" "set lo = 0" "set hi = 0" "foreach q2 [join $grid { }]" {*}$run \
        "if \$flipped > 0" "if \$hi = 0" "set hi = \$q2" "end" "else" "if \$hi = 0" "set lo = \$q2" "end" "end" "end"]

    # BISECTION
    lappend lines "if \$hi > 0" "let span = \$hi - \$lo" "while span > $resolution" \
        "let mid = \$lo + $resolution * floor((\$hi - \$lo) / (2 * $resolution))" "set q2 = \"\$&mid\"" {*}$run \
        "if \$flipped > 0" "set hi = \$q2" "else" "set lo = \$q2" "end" "let span = \$hi - \$lo" "end" "end" \
        "echo \"least $id \$q1 \$hi\"" "end"
    return $lines
}

# One session of CASES of VALUE: the gate's ladder and bisection for the single cases, and the
# dense search for the pair cases. BENCH's cap must cover the worst count of the cases, so
# that no bisection is held back.
proc dense::deck {bench corner body nodes value start cases grid vdd} {
    set later [dict create]
    set marked {}
    foreach case $cases {
        dict set later [dict get $case id] 0
        if {[dict get $case search] eq "grid"} {
            dict set case search dense
        }
        lappend marked $case
    }
    set searches [dict create dense [list dense::pair_lines $bench $value $nodes $grid $vdd]]
    set lines [split [upset::strike_deck $bench $corner $body $nodes $value $start $marked 0 $later $vdd $searches] \n]
    lset lines 0 "* [dict get $bench cell] dense grid with Q $value, $corner"
    return [join $lines \n]
}

# RESULTS
proc dense::on_grid {charge grid} {
    foreach point $grid {
        if {[spec::is_number $charge] && abs($charge - $point) < 1e-6 * $point} {
            return $point
        }
    }
    error "dense: the primary charge '$charge' is not on the grid '$grid'"
}

# Keyed by case and primary charge
proc dense::least_secondary {runs ids grid} {
    set least [dict create]
    foreach run $runs {
        if {[dict get $run case] ni $ids || ![llength [dict get $run flipped]]} {
            continue
        }
        set key [list [dict get $run case] [dense::on_grid [dict get $run first] $grid]]
        set second [dict get $run second]
        if {[dict exists $least $key]} {
            set second [upset::least [list [dict get $least $key] $second]]
        }
        dict set least $key $second
    }
    return $least
}

# The runs of one session, read by upset::read_strikes, and the least flipping secondary
# charge of each pair case and primary charge. The charge the session steered to must agree
# with the one read from its runs, and every pair case must print it at every primary charge.
# A bisection can end on a run that leaves a storage node at half the supply, which ngspice
# steered by as a flip or a hold while the runs decide nothing. Where the session steered to
# such a run, that charge is kept as the least and listed in 'undecided'.
proc dense::read_session {bench value text cases grid vdd} {
    set result [upset::read_strikes $bench $value $text $cases $vdd keep]
    if {[dict size [dict get $result unbisected]]} {
        error "dense: the session left case [lindex [dict keys [dict get $result unbisected]] 0] unbisected, so its cap was below its worst count"
    }
    set ids [lmap case $cases {expr {[dict get $case search] eq "grid" ? [dict get $case id] : [continue]}}]
    set steered [dict create]
    foreach line [split $text \n] {
        if {[lindex $line 0] ne "least"} {
            continue
        }
        lassign $line - id first second
        if {[llength $line] != 4 || $id ni $ids || ![spec::is_number $first] || ![spec::is_number $second]} {
            error "dense: garbled least line '$line'"
        }
        dict set steered [list $id [dense::on_grid $first $grid]] $second
    }
    set least [dense::least_secondary [dict get $result runs] $ids $grid]
    set unsure {}
    foreach run [dict get $result runs] {
        if {[llength [dict get $run undecided]] && [dict get $run case] in $ids} {
            lappend unsure [list [dict get $run case] [dense::on_grid [dict get $run first] $grid] [dict get $run second]]
        }
    }
    set undecided {}
    foreach id $ids {
        foreach first $grid {
            set key [list $id $first]
            if {![dict exists $steered $key]} {
                error "dense: the session printed no least secondary charge of case $id at $first fC; the output is truncated"
            }
            set found [expr {[dict exists $least $key] ? [dict get $least $key] : 0}]
            set to [dict get $steered $key]
            if {abs($to - $found) <= 1e-6} {
                continue
            }
            set matches [lmap entry $unsure {
                expr {[lrange $entry 0 1] eq $key && abs([lindex $entry 2] - $to) <= 1e-6 ? $entry : [continue]}
            }]
            if {![llength $matches]} {
                error "dense: case $id at $first fC: the session steered to $to fC, but its runs give $found fC"
            }
            dict set least $key $to
            lappend undecided $key
        }
    }
    dict set result least $least
    dict set result undecided $undecided
    return $result
}

# Least over both directions
proc dense::qcrit {cases runs unwritten} {
    set outcomes [upset::outcomes $cases $runs]
    set qcrit [dict create]
    foreach case $cases {
        set value [dict get $case value]
        if {[dict get $case search] eq "grid" || $value in $unwritten} {
            continue
        }
        set key [list [lindex [dict get $case strikes] 0 0] $value]
        set flipped [dict get $outcomes [dict get $case id]]
        set least [expr {[llength $flipped] ? [upset::least [lmap point $flipped {lindex $point 0}]] : "above"}]
        if {[dict exists $qcrit $key] && [dict get $qcrit $key] ne "above"} {
            if {$least eq "above" || [dict get $qcrit $key] < $least} {
                continue
            }
        }
        dict set qcrit $key $least
    }
    return $qcrit
}

# STUDY
# The dense study of BENCH at CORNER on NETLIST_FILE in DIR: settle runs, the plan, the count
# against CAP, one control for each stored value and WORKERS sessions for each stored value.
# ONLY keeps the cases of the listed nodes and pairs.
proc dense::run {bench corner netlist_file dir grid workers cap {only {}}} {
    variable started
    variable sessions
    set started [clock milliseconds]
    set ::dense::corner $corner
    if {[dict get $bench start] ne "run"} {
        error "dense: bench takes its start state from [dict get $bench start]; give a bench that makes its own with settle runs"
    }
    set vdd [spec::corner $corner vdd]
    lassign [upset::prepare $bench $netlist_file $dir] netlist body nodes

    # START STATES
    set starts [upset::settle $bench $corner $body $nodes $dir]
    set made [dict size $starts]
    set levels [dict create]
    dict for {value start} $starts {
        dict set levels $value [upset::levels $bench $value $start $vdd]
    }
    dense::say "settled Q = [join [dict keys $starts] { and Q = }] in [dense::elapsed] s"

    # CASES AND COUNT
    # The count follows the settle runs, because the levels they leave on the floating nodes
    # decide which searches and close pairs the plan keeps.
    set plan [upset::plan $bench $netlist $levels [upset::close_of $bench]]
    set cases [dict get $plan cases]
    if {[llength $only]} {
        set cases [dense::select $cases $only]
        if {![llength $cases]} {
            error "dense: no case of the bench strikes [join $only {, }]"
        }
    }
    set count [dense::count $cases $grid $cap $made]
    set pairs [llength [lmap case $cases {expr {[dict get $case search] eq "grid" ? 1 : [continue]}}]]
    dense::say "[llength $cases] cases ($pairs pairs), up to [dict get $count total] runs:\
        [join [lmap part {settle control grid bisection ladder top} {expr {"[dict get $count $part] $part"}}] {, }]"

    # CONTROLS
    set values {}
    foreach value [dict keys $starts] {
        if {[llength [lmap case $cases {expr {[dict get $case value] == $value ? 1 : [continue]}}]]} {
            lappend values $value
        }
    }
    set decks {}
    foreach value $values {
        ngspice::write_file [file join $dir control_q$value.sp] \
            [upset::control_deck $bench $corner $body $nodes $value [dict get $starts $value] $vdd]
        lappend decks control_q$value.sp
    }
    set unwritten [dict create]
    foreach value $values output [ngspice::run_many $dir $decks [expr {min($workers, [llength $decks])}]] {
        set wrong [upset::read_control $bench $value $output $vdd]
        incr made
        if {[llength $wrong]} {
            dict set unwritten $value $wrong
            dense::say "Q = $value unwritten: [join $wrong {, }] did not hold in the control, so its cases are not struck"
        }
    }

    # SESSIONS
    dict set bench cap $cap
    set decks {}
    set groups {}
    foreach value $values {
        if {[dict exists $unwritten $value]} {
            continue
        }
        set own [lmap case $cases {expr {[dict get $case value] == $value ? $case : [continue]}}]
        set k 0
        foreach group [dense::partition $own $grid $workers] {
            set folder q${value}_w[incr k]
            file mkdir [file join $dir $folder]
            ngspice::write_file [file join $dir $folder dense.sp] \
                [dense::deck $bench $corner $body $nodes $value [dict get $starts $value] $group $grid $vdd]
            lappend decks $folder/dense.sp
            lappend groups [list $value $group]
        }
    }
    set sessions [llength $decks]
    set runs {}
    set least [dict create]
    set undecided {}
    set retries 0
    if {$sessions} {
        dense::say "$sessions sessions on $workers workers after [dense::elapsed] s"
        trace add variable ::ngspice::finished write dense::progress
        set failed [catch {ngspice::run_many $dir $decks $workers} outputs options]
        trace remove variable ::ngspice::finished write dense::progress
        if {$failed} {
            return -options $options $outputs
        }
        foreach group $groups output $outputs {
            lassign $group value own
            set result [dense::read_session $bench $value $output $own $grid $vdd]
            incr made [dict get $result total]
            incr retries [dict get $result retries]
            foreach run [dict get $result runs] {
                lappend runs [dict set run value $value]
            }
            set least [dict merge $least [dict get $result least]]
            lappend undecided {*}[dict get $result undecided]
        }
    }

    # Runs in the order of the cases
    set order [dict create]
    foreach case $cases {
        dict set order [dict get $case id] {}
    }
    foreach run $runs {
        dict lappend order [dict get $run case] $run
    }
    set runs [concat {*}[dict values $order]]

    return [dict create cell [dict get $bench cell] corner $corner netlist $netlist_file grid $grid \
        values [dict keys $starts] cases $cases runs $runs least $least undecided $undecided \
        qcrit [dense::qcrit $cases $runs [dict keys $unwritten]] unwritten $unwritten \
        missing [dict get $plan missing] count [dict get $count total] made $made retries $retries \
        seconds [dense::elapsed]]
}

proc dense::progress {args} {
    variable sessions
    set done [dict size $ngspice::finished]
    if {$done} {
        dense::say "session [lindex [dict keys $ngspice::finished] end] ended, $done of $sessions, after [dense::elapsed] s"
    }
}

# DATA FILE
proc dense::write_data {file command result} {
    set lines [list "# written by $command" \
        "# every run of the dense grid with the stored value, the primary and secondary charges (fC) and the storage nodes" \
        "# flipped, the least flipping secondary charge of each pair at each primary charge, and each node's critical charge"]
    foreach key {cell corner} {
        lappend lines "$key [dict get $result $key]"
    }
    lappend lines "netlist [svg::relative [dict get $result netlist]]" "values [dict get $result values]" \
        "grid [dict get $result grid]" "ladder [spec::get charge_ladder_fc]" "bisect [spec::get bisect_fc]"

    # CASES
    foreach case [dict get $result cases] {
        lappend lines "case [dict get $case id] [dict get $case value] [dict get $case search] [concat {*}[dict get $case strikes]]"
    }

    # RUNS
    # A run that left a storage node at half the supply shows it as undecided:NODE
    set unsure 0
    foreach run [dict get $result runs] {
        set flipped [expr {[llength [dict get $run flipped]] ? [join [dict get $run flipped] ,] : "-"}]
        if {[dict exists $run undecided] && [llength [dict get $run undecided]]} {
            set flipped undecided:[join [dict get $run undecided] ,]
            incr unsure
        }
        lappend lines "run [dict get $run case] [dict get $run value] [dict get $run first] [dict get $run second] $flipped"
    }

    # LEAST SECONDARY CHARGE
    foreach case [dict get $result cases] {
        set value [dict get $case value]
        if {[dict get $case search] ne "grid" || [dict exists $result unwritten $value]} {
            continue
        }
        foreach first [dict get $result grid] {
            set key [list [dict get $case id] $first]
            set second [expr {[dict exists $result least $key] ? [dict get $result least $key] : "none"}]
            set note [expr {$key in [dict get $result undecided] ? " undecided" : ""}]
            lappend lines "least [dict get $case id] $value $first $second$note"
        }
    }

    # CRITICAL CHARGE
    set top [lindex [spec::get charge_ladder_fc] end]
    dict for {key least} [dict get $result qcrit] {
        lappend lines "qcrit [join $key { }] [expr {$least eq "above" ? ">$top" : $least}]"
    }

    dict for {value wrong} [dict get $result unwritten] {
        lappend lines "unwritten $value [join $wrong ,]"
    }
    foreach item [dict get $result missing] {
        lappend lines "missing $item"
    }
    lappend lines "runs counted [dict get $result count] made [dict get $result made] retried [dict get $result retries] undecided $unsure" \
        "seconds [dict get $result seconds]"
    file mkdir [file dirname $file]
    ngspice::write_file $file "[join $lines \n]\n"
}

# COMMAND LINE
proc dense::main {arguments} {
    variable root
    set usage "usage: tclsh hardening/dense.tcl CORNER -cap RUNS \[-workers N\] \[-netlist FILE\] \[-bench NAME\]\
        \[-grid CHARGES\] \[-values VALUES\] \[-only NODES\] \[-out FILE\] \[-dir DIR\]"
    if {[llength $arguments] % 2 != 1} {
        error $usage
    }
    set corner [lindex $arguments 0]
    set options [dict create -workers 1 -netlist [file join $root build extracted eg_rhllat_1.spice] -bench upset_rhl \
        -only {} -out [file join $root build upset dense_$corner.txt] -dir [file join $root build upset run_$corner]]
    foreach {key value} [lrange $arguments 1 end] {
        if {$key ni {-cap -workers -netlist -bench -grid -values -only -out -dir}} {
            error $usage
        }
        dict set options $key $value
    }
    if {![dict exists $options -cap]} {
        error "dense: give the run cap with -cap; the count is printed before any strike"
    }
    spec::init [file join $root spec eghv.tcl]
    spec::corner $corner
    if {![dict exists $options -grid]} {
        dict set options -grid [spec::get dense_grid_fc]
    }
    set bench [upset::get [dict get $options -bench]]
    if {[dict exists $options -values]} {
        set values [dict get $options -values]
        if {![llength $values] || [llength [lmap value $values {expr {$value in [dict get $bench values] ? $value : [continue]}}]] != [llength $values]} {
            error "dense: -values '$values' are not stored values of the bench; give some of [dict get $bench values]"
        }
        dict set bench values $values
    }
    set netlist [dict get $options -netlist]
    if {![file readable $netlist]} {
        error "dense: cannot read the netlist $netlist; write it with signoff extract"
    }
    set dir [dict get $options -dir]
    set result [dense::run $bench $corner $netlist $dir [dict get $options -grid] [dict get $options -workers] \
        [dict get $options -cap] [dict get $options -only]]
    set words [lmap word $arguments {expr {[string match "* *" $word] ? "\"$word\"" : $word}}]
    dense::write_data [dict get $options -out] "tclsh hardening/dense.tcl [join $words { }]" $result
    dense::say "[dict get $result made] runs of up to [dict get $result count] in [dict get $result seconds] s\
        on [dict get $options -workers] workers, written to [svg::relative [dict get $options -out]]"
    set faults {}
    dict for {value wrong} [dict get $result unwritten] {
        lappend faults "Q = $value unwritten ([join $wrong {, }])"
    }
    foreach item [dict get $result missing] {
        lappend faults "$item missing from the netlist"
    }
    if {[llength $faults]} {
        error "dense: [join $faults {; }], so the study is incomplete"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {dense::main $argv} message]} {
        if {$dense::corner ne ""} {
            set message "dense $dense::corner: [regsub {^dense: } $message {}]"
        }
        puts stderr $message
        exit 1
    }
}
