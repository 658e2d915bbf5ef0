source [file join $char::root hardening latch.tcl]

namespace eval char {
    variable lead_ns 0.2        ;# from the start of a run to its first input ramp
    variable closed_ns 2.0      ;# a closed-phase input settles within this after its ramp
    variable open_ns 30.0       ;# after an opening or a D edge while open, past the slowest write
    # From the closing edge to D's turn, and from it to the opening edge. A held zero keeps
    # sinking while the latch is closed, and the rise of Q when it opens slows with it: at ss,
    # 0.4 ns and 5 fF its slew is 0.51 ns after 2 ns, 0.58 ns after 20 ns and 0.64 ns after 40 ns.
    variable held_ns 40.0
    variable start_ns 0.1       ;# the start state is read here, before any ramp
    variable search_max_ps 50   ;# largest time step of a constraint run
    # Largest time step and truncation-error tolerance of the clock and D arc runs of a latch,
    # which last 30 ns to 120 ns. With ngspice's trtol of 7, a step of at most 50 ps gave the
    # 0.1 ns rise slew of Q after the opening edge 6 % slow, and 20 ps took four times as long as
    # 200 ps with a trtol of 0.15, which gave every delay and slew of the 20 ps runs to 1 % at tt.
    variable clock_max_ps 200
    variable arc_trtol 0.15
    # Brackets of the first point of a grid, in ns; the other points start from their neighbour's
    variable first_brackets {setup {-1.0 20.0} hold {-2.0 2.0} width {0.05 20.0}}
}

# LATCH DESCRIPTION
# Output, data and clock pins of LATCH (a dict from spec/cells.tcl) and the clock level that opens it
proc char::latch_pins {latch} {
    return [list [dict get $latch output] [dict get $latch data] [dict get $latch clock] [dict get $latch open]]
}

# The stored value that a D edge writes: a rising D writes 1
proc char::edge_value {edge} {
    if {$edge ni {rise fall}} {
        error "char: '$edge' is no edge; give rise or fall"
    }
    return [expr {$edge eq "rise" ? 1 : 0}]
}

# WAVEFORMS
# A PWL source that starts at level START (0 or 1) and turns at each of TIMES, parameters in
# seconds, each edge a straight ramp of the parameter RAMP (s) centred on its time
proc char::param_pwl {start vdd times ramp} {
    set level $start
    set points [list 0 [expr {$level ? $vdd : 0}]]
    foreach time $times {
        set next [expr {!$level}]
        lappend points "{$time-$ramp/2}" [expr {$level ? $vdd : 0}] "{$time+$ramp/2}" [expr {$next ? $vdd : 0}]
        set level $next
    }
    return "pwl([join $points { }])"
}

# Index of each of VALUES in INDEX, the slews of the tables
proc char::positions {values index what} {
    set result {}
    foreach value $values {
        set found -1
        for {set k 0} {$k < [llength $index]} {incr k} {
            if {abs([lindex $index $k] - $value) <= 1e-9 * max(1.0, abs($value))} {
                set found $k
            }
        }
        if {$found < 0} {
            error "char: $what $value is not in slew_index_ns {$index}; take the constraint slews from the table slews"
        }
        lappend result $found
    }
    return $result
}

# LEAKAGE
# Every state of clock, data and stored value that the latch can hold: with the clock open the
# stored value is D, with it closed both values are held under either D
proc char::latch_states {latch} {
    lassign [char::latch_pins $latch] output data clock open
    set states {}
    foreach d {0 1} {
        lappend states [dict create $clock $open $data $d $output $d]
    }
    foreach d {0 1} {
        foreach q {0 1} {
            lappend states [dict create $clock [expr {!$open}] $data $d $output $q]
        }
    }
    return $states
}

# Node voltages of a settle or hold run under the names of the schematic: Magic writes the
# extracted nodes in lower case, and ngspice reads names in either case
proc char::upper_nodes {text} {
    set result [dict create]
    dict for {node voltage} [latch::nodes $text] {
        dict set result [string toupper $node] $voltage
    }
    return $result
}

# Leakage power in nW of each state, as a list of state and power. Each state settles from its
# logic levels for latch::settle_ns, and its operating point is then taken from the settled
# voltages, as the transcription tests do. A state whose storage nodes did not hold its value fails.
proc char::latch_leakage {dir cell corner netlist body latch} {
    variable analyses
    lassign [char::latch_pins $latch] output data clock
    set vdd [spec::corner $corner vdd]
    set states [char::latch_states $latch]
    set decks {}
    set k 0
    foreach state $states {
        ngspice::write_file [file join $dir settle_$k.sp] [latch::settle_deck $netlist $cell $body $corner \
            [dict get $state $output] [dict get $state $clock] [dict get $state $data]]
        lappend decks settle_$k.sp
        incr k
    }
    set settled [ngspice::run_many $dir $decks 1]
    set decks {}
    set k 0
    foreach state $states text $settled {
        ngspice::write_file [file join $dir hold_$k.sp] [latch::hold_deck $netlist $cell $body $corner \
            [dict get $state $output] [dict get $state $clock] [dict get $state $data] [char::upper_nodes $text]]
        lappend decks hold_$k.sp
        incr k
    }
    set held [ngspice::run_many $dir $decks 1]
    incr analyses [expr {2 * [llength $states]}]
    set result {}
    set k 0
    foreach state $states text $held {
        set wrong [latch::wrong [char::upper_nodes $text] [dict get $state $output] $vdd]
        if {[llength $wrong]} {
            error "char: $cell at $corner with [char::when $state] did not hold its value at the operating point:\
                [join $wrong {, }] on the wrong side of half the supply (build/char/$corner/$cell/hold_$k.sp.out)"
        }
        set supply [lindex [ngspice::rows $text supply 0 1 char] 0 0]
        lappend result $state [char::leakage_power $cell $corner $state [expr {-$supply}] $vdd]
        incr k
    }
    return $result
}

# ARCS TO Q
# Each output edge runs from a value held at the operating point, the state that a long hold
# leaves: a zero held through PMOS alone has settled near its threshold there and is hardest to
# write over. Freshly written, it stands higher, and the write of a 0 then takes a third as long.
# One session runs every slew and load of one arc and one Q edge, from the operating point of
# the open latch, which D sets without doubt:
#  data   the latch is open, holds the other value, and D turns;
#  clock  the latch closes, D turns held_ns later, and the latch opens held_ns after that (Q
#         turns); it then closes with Q steady and opens with D = Q.
# An opening and a D edge while open have open_ns after their ramp, so that the window from one
# ramp to the next holds the whole write; a closed-phase edge has closed_ns.
proc char::edge_times {mode clock_ramp data_ramp} {
    variable lead_ns
    variable closed_ns
    variable held_ns
    variable open_ns
    set half [dict create clock [expr {$clock_ramp / 2.0}] data [expr {$data_ramp / 2.0}]]
    if {$mode eq "data"} {
        set events [list data data $open_ns]
    } else {
        set events [list close1 clock $held_ns data data $held_ns open1 clock $open_ns close2 clock $closed_ns \
            open2 clock $closed_ns]
    }
    set times [dict create]
    set t $lead_ns
    foreach {name pin after} $events {
        set ramp [dict get $half $pin]
        dict set times $name [expr {$t + $ramp}]
        set t [expr {$t + 2 * $ramp + $after}]
    }
    dict set times stop $t
    return $times
}

# Start and end of the window of each event, from just before its ramp: the arc's window runs
# to just before the next ramp, so that it holds the whole write, and every other window
# closed_ns past its own ramp. A window over a held phase of 40 ns would take the leakage at its
# end for its whole length, while a held zero still sinks and the leakage with it, and at ss
# that added 80 fJ to a closing edge that costs 3 fJ.
proc char::edge_windows {times clock_ramp data_ramp {arc ""}} {
    variable closed_ns
    set names [lrange [dict keys $times] 0 end-1]
    set starts {}
    foreach name $names {
        set ramp [expr {$name eq "data" ? $data_ramp : $clock_ramp}]
        lappend starts [expr {[dict get $times $name] - $ramp / 2.0 - 0.05}]
    }
    lappend starts [expr {[dict get $times stop] - 0.05}]
    set result [dict create]
    foreach name $names from [lrange $starts 0 end-1] to [lrange $starts 1 end] {
        if {$name ne $arc} {
            set ramp [expr {$name eq "data" ? $data_ramp : $clock_ramp}]
            set to [expr {min($to, [dict get $times $name] + $ramp / 2.0 + $closed_ns)}]
        }
        dict set result $name [list $from $to]
    }
    return $result
}

# The session of one MODE (data or clock) and Q EDGE over every SLEWS and LOADS. The slews are
# those of D in the data mode and of the clock in the clock mode, where D takes DATA_SLEW. Each
# run prints 'point I J' and, for each window, the supply charge, the supply current at its end
# and the charge into the input that moves in it, then Q's delay, slew and level at the end of
# the arc's window.
proc char::edge_deck {cell corner body latch mode edge slews loads data_slew} {
    variable analyses
    variable clock_max_ps
    lassign [char::latch_pins $latch] output data clock open
    set vdd [spec::corner $corner vdd]
    set value [char::edge_value $edge]
    set mid [expr {$vdd * 0.5}]
    set low [expr {$vdd * 0.2}]
    set high [expr {$vdd * 0.8}]
    set names [lrange [dict keys [char::edge_times $mode 1 1]] 0 end-1]
    if {$mode eq "data"} {
        set clock_wave [expr {$open ? "{vdd}" : 0}]
        set trigger "v($data) val=$mid $edge=1"
        set arc data
    } else {
        set clock_wave [char::param_pwl $open $vdd [lmap name {close1 open1 close2 open2} {string cat t_$name}] cramp]
        set trigger "v($clock) val=$mid [expr {$open ? "rise" : "fall"}]=1"
        set arc open1
    }
    set data_start [expr {!$value}]
    set start [latch::node_list nodeset [latch::start [expr {!$value}] $open [expr {!$value}] $vdd]]
    set lines [latch::prologue "eghv $mode arc of $cell at $corner, Q [expr {$value ? "rising" : "falling"}]" $corner $body \
        $clock_wave [char::param_pwl $data_start $vdd t_data dramp] "" "{load}"]
    set lines [linsert $lines 1 ".param load=1f cramp=1n dramp=1n [join [lmap name [concat $names stop] {string cat t_$name=1n}] { }]" \
        ".options trtol=$char::arc_trtol"]
    lappend lines $start ".control" "set num_threads=1"
    set fields {}
    for {set i 0} {$i < [llength $slews]} {incr i} {
        set ramp [expr {[lindex $slews $i] / 0.6}]
        lassign [expr {$mode eq "data" ? [list 0.0 $ramp] : [list $ramp [expr {$data_slew / 0.6}]]}] clock_ramp data_ramp
        set times [char::edge_times $mode $clock_ramp $data_ramp]
        set windows [char::edge_windows $times $clock_ramp $data_ramp $arc]
        for {set j 0} {$j < [llength $loads]} {incr j} {
            incr analyses
            lappend lines "alterparam load=[lindex $loads $j]p" "alterparam cramp=${clock_ramp}n" "alterparam dramp=${data_ramp}n"
            dict for {name at} $times {
                lappend lines "alterparam t_$name=${at}n"
            }
            lappend lines "reset" "tran 1p [dict get $times stop]n 0 [expr {$clock_max_ps * 1e-12}]"
            set fields {}
            dict for {name span} $windows {
                lassign $span from to
                set source [expr {$name eq "data" ? "vd" : "vclk"}]
                lappend lines "meas tran c_$name integ i(vvdd) from=${from}n to=${to}n" "meas tran i_$name find i(vvdd) at=${to}n" \
                    "meas tran k_$name integ i($source) from=${from}n to=${to}n"
                lappend fields c_$name i_$name k_$name
            }
            lassign [dict get $windows $arc] from to
            lappend lines "meas tran delay trig $trigger td=${from}n targ v($output) val=$mid $edge=1 td=${from}n" \
                "meas tran slew trig v($output) val=[expr {$value ? $low : $high}] $edge=1 td=${from}n\
                    targ v($output) val=[expr {$value ? $high : $low}] $edge=1 td=${from}n" \
                "meas tran level find v($output) at=${to}n"
            lappend fields delay slew level
            lappend lines "echo \"point $i $j [join [lmap f $fields {string cat {$&} $f}] { }]\"" "destroy all"
        }
    }
    lappend lines ".endc" ".end"
    return [list "[join $lines \n]\n" $fields]
}

# Energy in pJ that the supply gives over a window of DURATION ns with CHARGE (C) through the
# supply source and CURRENT (A) at its end, less that leakage current over the window
proc char::window_energy {charge current duration vdd} {
    return [expr {(-$vdd * $charge + $vdd * $current * $duration * 1e-9) * 1e12}]
}

# Figures of each grid point: Q's delay and slew on the arc, the energy of every window (the
# arc's less the load's share where Q rises) and the charge into the moving input, in pC
proc char::edge_figures {points cell corner mode edge slews loads data_slew} {
    set vdd [spec::corner $corner vdd]
    set value [char::edge_value $edge]
    set figures [dict create]
    dict for {key values} $points {
        lassign [split $key ,] i j
        set ramp [expr {[lindex $slews $i] / 0.6}]
        lassign [expr {$mode eq "data" ? [list 0.0 $ramp] : [list $ramp [expr {$data_slew / 0.6}]]}] clock_ramp data_ramp
        set windows [char::edge_windows [char::edge_times $mode $clock_ramp $data_ramp] $clock_ramp $data_ramp \
            [expr {$mode eq "data" ? "data" : "open1"}]]
        set load [expr {[lindex $loads $j] * 1e-12}]
        char::check_settled "$cell/Q after its $mode arc (point $key)" [dict get $values level] [expr {$value ? $vdd : 0.0}] $vdd
        dict set figures $key delay [expr {[dict get $values delay] * 1e9}]
        dict set figures $key slew [expr {[dict get $values slew] * 1e9}]
        dict for {name span} $windows {
            lassign $span from to
            set energy [char::window_energy [dict get $values c_$name] [dict get $values i_$name] [expr {$to - $from}] $vdd]
            if {$name eq ($mode eq "data" ? "data" : "open1") && $value} {
                set energy [expr {$energy - $load * $vdd * $vdd * 1e12}]
            }
            dict set figures $key energy_$name $energy
            dict set figures $key charge_$name [expr {abs([dict get $values k_$name]) * 1e12}]
        }
    }
    return $figures
}

# Both Q edges of one mode, as a dict of edge to figures
proc char::run_edges {dir cell corner body latch mode {slews ""} {loads ""}} {
    if {$slews eq ""} {
        set slews [spec::get slew_index_ns]
    }
    if {$loads eq ""} {
        set loads [spec::get load_index_pf]
    }
    set data_slew [lindex [spec::get slew_index_ns] 0]
    set decks {}
    set fields [dict create]
    foreach edge {rise fall} {
        lassign [char::edge_deck $cell $corner $body $latch $mode $edge $slews $loads $data_slew] text names
        ngspice::write_file [file join $dir ${mode}_$edge.sp] $text
        lappend decks ${mode}_$edge.sp
        dict set fields $edge $names
    }
    set result [dict create]
    foreach edge {rise fall} output [ngspice::run_many $dir $decks 1] {
        set points [ngspice::parse_points $output [dict get $fields $edge] $slews $loads]
        dict set result $edge [char::edge_figures $points $cell $corner $mode $edge $slews $loads $data_slew]
    }
    return $result
}

# The figures of both edges joined as the combinational arcs name them: delay_rise, slew_fall,
# energy_rise and so on, from the arc's window ARC
proc char::arc_table {edges arc} {
    set figures [dict create]
    foreach edge {rise fall} {
        dict for {key values} [dict get $edges $edge] {
            dict set figures $key delay_$edge [dict get $values delay]
            dict set figures $key slew_$edge [dict get $values slew]
            dict set figures $key energy_$edge [dict get $values energy_$arc]
        }
    }
    return $figures
}

# CONSTRAINT SEARCHES
# A search bisects the time X between the clock and the data edge, or the width of the clock
# pulse, until a passing and a failing X lie constraint_step_ps apart. Larger X passes:
#  setup  the data edge writes the new value at X before the closing edge;
#  hold   the value stored before the closing edge stays though D turns X after it;
#  width  a pulse of the open level X long writes the value that D set before it.
# Every X of a search is one transient run of an ngspice session that holds all the points of a
# grid, each starting from its neighbour's result; the session steers itself by the rule of
# char::judge_run, and char::read_search judges every run again and reads the results.

# The value that each run must leave stored, from the kind of search and the edge of D
proc char::search_value {kind edge} {
    set value [char::edge_value $edge]
    if {$kind eq "hold"} {
        return [expr {!$value}]
    }
    if {$kind ni {setup width}} {
        error "char: '$kind' is no kind of constraint search; give setup, hold or width"
    }
    return $value
}

# Control lines that compute the event times of a run at X (ns, the vector x) into t_data,
# t_clock and t_end (s), with the first ramp no earlier than lead_ns
proc char::event_lines {kind {clocking ""}} {
    variable lead_ns
    variable closed_ns
    set lead [expr {$lead_ns * 1e-9}]
    set phase [expr {[spec::get hold_phase_ns] * 1e-9}]
    switch -- $kind {
        setup {
            # the data edge first, then the closing edge X later
            return [list "let gap = cramp_v / 2 - x * 1e-9" "let half_d = dramp_v / 2" \
                "let t_data = $lead + (gap + half_d + abs(gap - half_d)) / 2" \
                "let t_clock = t_data + x * 1e-9" "let t_end = t_clock + $phase"]
        }
        hold {
            # the closing edge first, then the data edge X later
            return [list "let gap = dramp_v / 2 - x * 1e-9" "let half_c = cramp_v / 2" \
                "let t_clock = $lead + (gap + half_c + abs(gap - half_c)) / 2" \
                "let t_data = t_clock + x * 1e-9" "let t_end = t_clock + $phase"]
        }
        width {
            # closing, data and opening edges fixed; the next closing edge X after the opening.
            # A CLOCKING of {closed_ns T turn_ns U} holds the latch closed for T from the centre of
            # the closing edge and turns D U after it, as a block's clock does.
            if {$clocking ne ""} {
                set closed [expr {[dict get $clocking closed_ns] * 1e-9}]
                set turn [expr {[dict get $clocking turn_ns] * 1e-9}]
                return [list "let t_shut = $lead + cramp_v / 2" "let t_data = t_shut + $turn" \
                    "let t_open = t_shut + $closed" "let t_clock = t_open + x * 1e-9" "let t_end = t_clock + $phase"]
            }
            set closed [expr {$closed_ns * 1e-9}]
            return [list "let t_shut = $lead + cramp_v / 2" "let t_data = t_shut + cramp_v / 2 + $lead + dramp_v / 2" \
                "let t_open = t_data + dramp_v / 2 + $closed / 2 + cramp_v / 2" \
                "let t_clock = t_open + x * 1e-9" "let t_end = t_clock + $phase"]
        }
    }
}

# The lines of one run at the vector x: events, transient, the start state read at start_ns,
# Q's extreme towards the other value over the judged span, and every storage node and Q at
# the end of the hold phase. The run sets ok by the rule of char::judge_run and prints
# 'run POINT X OK QX B... E...', with B and E in the order of latch::storage.
proc char::run_lines {kind value point vdd {clocking ""}} {
    variable start_ns
    variable search_max_ps
    set half [expr {$vdd / 2.0}]
    set band [expr {[spec::get undecided_share] * $vdd}]
    set start_value [expr {$kind eq "hold" ? $value : !$value}]
    set lines [char::event_lines $kind $clocking]
    foreach name {t_data t_clock} param {td tc} {
        lappend lines "alterparam $param = \$&$name"
    }
    if {$kind eq "width"} {
        lappend lines "alterparam tshut = \$&t_shut" "alterparam topen = \$&t_open"
    }
    lappend lines "reset" "let t_stop = t_end + 10e-12" "tran 1p \$&t_stop 0 ${search_max_ps}p"
    set extreme [expr {$value ? "min" : "max"}]
    switch -- $kind {
        setup {
            lappend lines "let t_judge = t_data + (1 + [spec::get pushout_share]) * dref"
        }
        width {
            lappend lines "let t_judge = t_open + (1 + [spec::get pushout_share]) * dref"
        }
        hold {
            lappend lines "let t_judge = t_clock - cramp_v / 2"
        }
    }
    # meas takes its extreme from the first time point after t_judge, up to a step late, so Q
    # at t_judge itself is read as well and the worse of the two kept
    set worse [expr {$value ? "-" : "+"}]
    lappend lines "meas tran qx $extreme v(Q) from=\$&t_judge to=\$&t_end" "meas tran qj find v(Q) at=\$&t_judge" \
        "let qx = (qx + qj $worse abs(qx - qj)) / 2"
    if {$kind eq "hold"} {
        set glitch [expr {[spec::get glitch_share] * $vdd}]
        lappend lines "let ok = qx [expr {$value ? "gt" : "lt"}] (qbase [expr {$value ? "-" : "+"}] $glitch)"
    } else {
        lappend lines "let ok = qx [expr {$value ? "gt" : "lt"}] $half"
    }
    set starts {}
    set ends {}
    dict for {node level} [latch::levels $value] {
        lappend lines "meas tran b_$node find v($node) at=${start_ns}n" "meas tran e_$node find v($node) at=\$&t_end" \
            "let ok = ok * (e_$node [expr {$level ? "gt" : "lt"}] [expr {$level ? $half + $band : $half - $band}])"
        lappend starts "\$&b_$node"
        lappend ends "\$&e_$node"
    }
    # The tran plot and every vector made while it is current go with 'destroy all', so what the
    # search keeps crosses as a control variable into the constants plot
    lappend lines "echo \"run $point \$&x \$&ok \$&qx [join $starts { }] [join $ends { }]\"" \
        "set ok_s = \"\$&ok\"" "set qx_s = \"\$&qx\"" "destroy all" "let ok = \$ok_s" "let runs = runs + 1"
    return $lines
}

# The baseline of a hold point: D turns past the end of the run, and Q's extreme over the
# judged span is the glitch of the closing edge alone
proc char::base_lines {value point vdd} {
    set phase [spec::get hold_phase_ns]
    set lines [list "let x = [expr {2 * $phase + 10}]" "let qbase = 0"]
    foreach line [char::run_lines hold $value $point $vdd] {
        if {[string match "echo *" $line]} {
            set line "echo \"base $point \$&qx\""
        }
        lappend lines $line
    }
    lappend lines "let qbase = \$qx_s"
    return $lines
}

# The search session of one kind and D edge over POINTS, each {i j clock_slew data_slew dref}
# with dref the table delay (ns) that Q may be pushed out from. The first point starts from
# the bracket of first_brackets, each later one from its neighbour's result widened by the
# change of both ramps; a bracket that does not hold the edge is widened by doubling. HEADER
# replaces the corner's models, temperature and supply, and CLOCKING the closed phase of a
# width search (char::event_lines).
proc char::search_deck {cell corner body latch kind edge points {header ""} {clocking ""}} {
    variable first_brackets
    variable lead_ns
    lassign [char::latch_pins $latch] output data clock open
    set vdd [spec::corner $corner vdd]
    set value [char::search_value $kind $edge]
    set step [expr {[spec::get constraint_step_ps] / 1000.0}]
    set cap [spec::get search_cap]
    set closed [expr {!$open}]

    # Waveforms: the clock opens and closes at the parameters, and D turns once at td
    switch -- $kind {
        setup - hold {
            set clock_wave [char::param_pwl $open $vdd {tc} cramp]
            set start [expr {$kind eq "hold" ? $value : !$value}]
        }
        width {
            set clock_wave [char::param_pwl $open $vdd {tshut topen tc} cramp]
            set start [expr {!$value}]
        }
    }
    set data_wave [char::param_pwl $start $vdd {td} dramp]
    set title "eghv $kind search of $cell at $corner, D [expr {$edge eq "rise" ? "rising" : "falling"}]"
    set lines [latch::prologue $title $corner $body $clock_wave $data_wave $header]
    set lines [linsert $lines 1 ".param cramp=1n dramp=1n td=1n tc=2n tshut=1n topen=2n"]
    lappend lines [latch::node_list nodeset [latch::start $start $open $start $vdd]] ".control" "set num_threads=1" \
        "let runs = 0"
    set last {}
    set k 0
    foreach point $points {
        lassign $point i j clock_slew data_slew dref
        set clock_ramp [expr {$clock_slew / 0.6}]
        set data_ramp [expr {$data_slew / 0.6}]
        if {$kind eq "width" && $clocking ne ""} {
            set apart [expr {($clock_ramp + $data_ramp) / 2.0}]
            set turn [dict get $clocking turn_ns]
            if {$turn < $apart || [dict get $clocking closed_ns] - $turn < $apart} {
                error "char: the clocking {$clocking} puts the D edge within a ramp of a clock edge at clock slew\
                    $clock_slew ns and data slew $data_slew ns"
            }
        }
        lappend lines "* POINT $k: clock slew $clock_slew ns, data slew $data_slew ns" \
            "alterparam cramp=${clock_ramp}n" "alterparam dramp=${data_ramp}n" \
            "let cramp_v = ${clock_ramp}e-9" "let dramp_v = ${data_ramp}e-9" "let dref = ${dref}e-9" "let start = runs"
        if {$last eq ""} {
            lassign [dict get $first_brackets $kind] low high
            lappend lines "let lo = $low" "let hi = $high"
        } else {
            lassign $last last_clock last_data
            set widen [expr {4 * $step + (abs($clock_ramp - $last_clock) + abs($data_ramp - $last_data)) / 2.0}]
            lappend lines "let lo = result - $widen" "let hi = result + $widen"
        }
        # A pulse narrower than the clock's ramp would put the closing ramp before the end of the
        # opening one, and the clock's PWL times would no longer increase. A bracket below that
        # floor moves up whole.
        set floor [expr {max($step, $clock_ramp)}]
        if {$kind eq "width"} {
            lappend lines "echo \"floor $k $floor\"" "if lo lt $floor" "let hi = hi + $floor - lo" "let lo = $floor" "end"
        }
        if {$kind eq "hold"} {
            lappend lines {*}[char::base_lines $value $k $vdd]
        }
        set run [char::run_lines $kind $value $k $vdd $clocking]
        # The bracket: widened upwards while its top fails; where the top passed at once, its
        # bottom is run and widened downwards while it passes. A pulse never narrows below its
        # ramp, and one that writes at the floor closes the bracket there.
        set above [expr {$kind eq "width" ? " * (lo gt $floor)" : ""}]
        lappend lines "let width = hi - lo" "let x = hi" {*}$run "let up = 0" \
            "while (ok lt 0.5) * ((runs - start) lt $cap)" "let lo = hi" "let hi = hi + width" "let width = 2 * width" \
            "let x = hi" {*}$run "let up = 1" "end" \
            "if up lt 0.5" "let x = lo" {*}$run \
            "while (ok gt 0.5) * ((runs - start) lt $cap)$above" "let hi = lo" "let lo = lo - width" "let width = 2 * width"
        if {$kind eq "width"} {
            lappend lines "if lo lt $floor" "let lo = $floor" "end"
        }
        lappend lines "let x = lo" {*}$run "end"
        if {$kind eq "width"} {
            lappend lines "if ok gt 0.5" "let hi = lo" "end"
        }
        lappend lines "end" \
            "while ((hi - lo) gt $step) * ((runs - start) lt $cap)" "let x = (lo + hi) / 2" {*}$run \
            "if ok gt 0.5" "let hi = x" "else" "let lo = x" "end" "end" \
            "let result = hi" "let used = runs - start" "echo \"result $k \$&lo \$&hi \$&used\""
        set last [list $clock_ramp $data_ramp]
        incr k
    }
    lappend lines "echo \"runs \$&runs\"" ".endc" ".end"
    return "[join $lines \n]\n"
}

# JUDGING A RUN
# Whether a run at X passed, as {ok reasons}: Q's extreme QX over the judged span lies on the
# side of VALUE past half the supply (setup and width), or within glitch_share of the supply
# past the baseline BASE (hold), and every storage node and Q at the end of the hold phase
# (ENDS, a dict) lies on the side of VALUE at least undecided_share of the supply from half.
proc char::judge_run {kind value qx ends vdd {base ""}} {
    set half [expr {$vdd / 2.0}]
    set band [expr {[spec::get undecided_share] * $vdd}]
    set reasons {}
    if {$kind eq "hold"} {
        set glitch [expr {[spec::get glitch_share] * $vdd}]
        if {$value ? $qx <= $base - $glitch : $qx >= $base + $glitch} {
            lappend reasons [format "Q reached %.4g V against %.4g V with D held" $qx $base]
        }
    } elseif {$value ? $qx <= $half : $qx >= $half} {
        lappend reasons [format "Q was at %.4g V after its delay and push-out" $qx]
    }
    dict for {node level} [latch::levels $value] {
        if {![dict exists $ends $node]} {
            error "char: the run gave no end voltage of $node"
        }
        set v [dict get $ends $node]
        if {$level ? $v <= $half + $band : $v >= $half - $band} {
            lappend reasons [format "%s ended at %.4g V" $node $v]
        }
    }
    return [list [expr {![llength $reasons]}] $reasons]
}

# Storage nodes that do not hold START at the start of a run
proc char::start_wrong {start starts vdd} {
    set wrong {}
    dict for {node level} [latch::levels $start] {
        set v [dict get $starts $node]
        if {($v > $vdd / 2.0) != $level} {
            lappend wrong [format "%s %.4g V" $node $v]
        }
    }
    return $wrong
}

# READING A SEARCH
# The result of every point of a session's TEXT, as a list of X in ns, after judging every run
# again. A run whose start state is wrong, whose verdict differs from the session's, a search
# that ends without a passing and a failing X within constraint_step_ps, or a failing X above
# a passing one, fails the characterisation.
proc char::read_search {text kind edge count vdd what} {
    set value [char::search_value $kind $edge]
    set start [expr {$kind eq "hold" ? $value : !$value}]
    set step [expr {[spec::get constraint_step_ps] / 1000.0}]
    set nodes [dict keys [latch::levels $value]]
    set size [llength $nodes]
    set bases [dict create]
    if {$kind eq "hold"} {
        foreach row [ngspice::rows $text base 0 2 char] {
            lassign $row point base
            dict set bases [expr {int($point)}] $base
        }
    }
    set runs [dict create]
    foreach row [ngspice::rows $text run 0 [expr {4 + 2 * $size}] char] {
        lassign $row point x ok qx
        set point [expr {int($point)}]
        set starts [dict create]
        set ends [dict create]
        foreach node $nodes b [lrange $row 4 [expr {3 + $size}]] e [lrange $row [expr {4 + $size}] end] {
            dict set starts $node $b
            dict set ends $node $e
        }
        set wrong [char::start_wrong $start $starts $vdd]
        if {[llength $wrong]} {
            error "char: $what, point $point at X = $x ns did not start from the stored value $start: [join $wrong {, }]"
        }
        if {$kind eq "hold" && ![dict exists $bases $point]} {
            error "char: $what, point $point has no baseline run"
        }
        lassign [char::judge_run $kind $value $qx $ends $vdd [expr {$kind eq "hold" ? [dict get $bases $point] : ""}]] \
            passed reasons
        if {$passed != ($ok > 0.5)} {
            error "char: $what, point $point at X = $x ns: the session [expr {$ok > 0.5 ? "passed" : "failed"}] the run,\
                the judge [expr {$passed ? "passes" : "fails"}] it ([join $reasons {; }])"
        }
        dict lappend runs $point [list $x $passed $reasons]
    }
    set floors [dict create]
    if {$kind eq "width"} {
        foreach row [ngspice::rows $text floor 0 2 char] {
            lassign $row point floor
            dict set floors [expr {int($point)}] $floor
        }
    }
    set reported [dict create]
    foreach row [ngspice::rows $text result 0 4 char] {
        lassign $row point low high
        dict set reported [expr {int($point)}] $high
    }
    set results {}
    for {set point 0} {$point < $count} {incr point} {
        if {![dict exists $runs $point]} {
            error "char: $what, point $point has no run"
        }
        if {$kind eq "width" && ![dict exists $floors $point]} {
            error "char: $what, point $point has no floor line; the session was cut short"
        }
        set result [char::search_result [dict get $runs $point] $step "$what, point $point" \
            [expr {$kind eq "width" ? [dict get $floors $point] : ""}]]
        if {![dict exists $reported $point]} {
            error "char: $what, point $point has no result line; the session was cut short"
        }
        if {abs([dict get $reported $point] - $result) > 1e-6 * max(1.0, abs($result))} {
            error "char: $what, point $point: the session gives [dict get $reported $point] ns, its runs $result ns"
        }
        lappend results $result
    }
    return $results
}

# The least passing X of one point's runs, each {x passed reasons}. A failing X must lie
# within STEP below it, and none above it. A pulse width may instead pass at its FLOOR, the
# narrowest pulse of its clock ramp, with no failing X at all.
proc char::search_result {runs step what {floor ""}} {
    set least ""
    foreach run $runs {
        lassign $run x passed
        if {$passed && ($least eq "" || $x < $least)} {
            set least $x
        }
    }
    if {$least eq ""} {
        error "char: $what passed at no X of [join [lmap run $runs {lindex $run 0}] {, }] ns"
    }
    set below ""
    foreach run $runs {
        lassign $run x passed reasons
        if {!$passed && $x > $least} {
            error "char: $what failed at X = $x ns above a pass at $least ns ([join $reasons {; }])"
        }
        if {!$passed && ($below eq "" || $x > $below)} {
            set below $x
        }
    }
    if {$below eq ""} {
        if {$floor ne "" && abs($least - $floor) <= 1e-5 * max(1.0, abs($floor))} {
            return $least
        }
        error "char: $what failed at no X, so its edge was not found below $least ns"
    }
    if {$least - $below > $step * (1 + 1e-6)} {
        error "char: $what ended with $below ns failing and $least ns passing, [format %.4g [expr {($least - $below) * 1000}]] ps\
            apart against the step of [format %.4g [expr {$step * 1000}]] ps; raise search_cap or seed it closer"
    }
    return $least
}

# Search results, a dict of {kind edge} to figures, with setup and pulse width raised by
# slow_guard_share at the slow corner, so that its Liberty bounds them over the temperatures of
# the range. Hold is left as searched.
proc char::guard {corner found} {
    if {$corner ne [spec::slow_corner]} {
        return $found
    }
    set share [spec::get slow_guard_share]
    dict for {key values} $found {
        if {[lindex $key 0] in {setup width}} {
            dict set found $key [lmap value $values {expr {$value * (1.0 + $share)}}]
        }
    }
    return $found
}

# The larger of each entry of two lists of constraints, the one that both values need
proc char::worst_each {a b} {
    if {[llength $a] != [llength $b]} {
        error "char: constraint lists of [llength $a] and [llength $b] entries cannot be compared"
    }
    return [lmap x $a y $b {expr {$x > $y ? $x : $y}}]
}

# POINTS AND RUNS
# The points of a 3 x 3 grid of clock and data slew, in a snake so that each follows its
# neighbour, as {i j clock_slew data_slew}
proc char::grid_points {slews} {
    set points {}
    for {set i 0} {$i < [llength $slews]} {incr i} {
        set order [expr {$i % 2 ? [lreverse [lsearch -all $slews *]] : [lsearch -all $slews *]}]
        foreach j $order {
            lappend points [list $i $j [lindex $slews $i] [lindex $slews $j]]
        }
    }
    return $points
}

# Runs every search of SEARCHES in DIR, a dict of {kind edge} to its points, each
# {i j clock_slew data_slew dref} with dref the table delay (ns) that Q may be pushed out
# from: D to Q for setup, the opening edge for pulse width. Each kind and edge is one session,
# at most WORKERS at a time, with HEADER and CLOCKING as char::search_deck takes them. Returns
# {kind edge} to the results in the order of the points.
proc char::run_searches {dir cell corner body latch searches workers {header ""} {clocking ""}} {
    variable analyses
    set vdd [spec::corner $corner vdd]
    set decks {}
    dict for {key points} $searches {
        lassign $key kind edge
        set deck search_${kind}_$edge.sp
        ngspice::write_file [file join $dir $deck] [char::search_deck $cell $corner $body $latch $kind $edge $points \
            $header $clocking]
        lappend decks $deck
    }
    set results [dict create]
    foreach deck $decks output [ngspice::run_many $dir $decks $workers] key [dict keys $searches] {
        lassign $key kind edge
        set what "$kind search of $cell at $corner with D [expr {$edge eq "rise" ? "rising" : "falling"}]"
        dict set results $key [char::read_search $output $kind $edge [llength [dict get $searches $key]] $vdd $what]
        incr analyses [lindex [ngspice::rows $output runs 0 1 char] 0 0]
    }
    return $results
}

# LIBERTY
# A one-variable table
proc char::format_vector {indent group template index values} {
    set pad [string repeat " " $indent]
    return [join [list "$pad$group ($template) \{" "$pad  index_1 ([char::format_index $index]);" \
        "$pad  values ([char::format_index $values]);" "$pad\}"] \n]
}

proc char::format_scalar {indent group value} {
    set pad [string repeat " " $indent]
    return [join [list "$pad$group (scalar) \{" "$pad  values (\"[format %.6g $value]\");" "$pad\}"] \n]
}

# Rows of a 3 x 3 constraint table, by clock slew, from results in the order of POINTS
proc char::constraint_rows {points results} {
    set table [dict create]
    foreach point $points result $results {
        lassign $point i j
        dict set table $i $j $result
    }
    set rows {}
    foreach i [lsort -integer [dict keys $table]] {
        lappend rows [lmap j [lsort -integer [dict keys [dict get $table $i]]] {dict get $table $i $j}]
    }
    return $rows
}

# The larger of a figure over both Q edges of EDGES at grid point KEY
proc char::both_edges {edges key name} {
    return [expr {max([dict get $edges rise $key $name], [dict get $edges fall $key $name])}]
}

# CELL
# The Liberty lines of a latch cell after its area: leakage, the latch group and its pins
proc char::latch_cell {dir cell corner netlist_file latch} {
    lassign [char::latch_pins $latch] output data clock open
    set types [char::latch_types $latch]
    set slews [spec::get slew_index_ns]
    set loads [spec::get load_index_pf]
    set cslews [spec::get constraint_slew_index_ns]
    set cpos [char::positions $cslews $slews "constraint slew"]
    set vdd [spec::corner $corner vdd]
    set middle [expr {[llength $slews] / 2}]
    set points [expr {[llength $slews] * [llength $loads]}]
    lassign [latch::body $netlist_file $cell] netlist body

    # LEAKAGE
    set step_started [clock milliseconds]
    set leakage [char::latch_leakage $dir $cell $corner $netlist $body $latch]
    char::report $cell $corner "leakage, [expr {[llength $leakage] / 2}] states" $step_started
    set lines [char::leakage_lines $leakage]

    # D TO Q WHILE OPEN AND THE OPENING EDGE
    set step_started [clock milliseconds]
    set open_edges [char::run_edges $dir $cell $corner $body $latch data]
    set transparent [char::arc_table $open_edges data]
    char::report $cell $corner "arc $data to $output while open, $points points of each edge" $step_started
    set step_started [clock milliseconds]
    set clock_edges [char::run_edges $dir $cell $corner $body $latch clock]
    set opening [char::arc_table $clock_edges open1]
    char::report $cell $corner "arc $clock to $output on the opening edge, $points points of each edge" $step_started

    # CONSTRAINTS, with the push-out delays at the second load
    set step_started [clock milliseconds]
    set grid [char::grid_points $cslews]
    set searches [dict create]
    foreach edge {rise fall} {
        foreach kind {setup hold} {
            dict set searches [list $kind $edge] [lmap point $grid {
                lassign $point i j clock_slew data_slew
                list $i $j $clock_slew $data_slew [dict get $transparent [lindex $cpos $j],1 delay_$edge]
            }]
        }
        set k 0
        dict set searches [list width $edge] [lmap clock_slew $cslews {
            set point [list $k 0 $clock_slew [lindex $cslews 0] [dict get $opening [lindex $cpos $k],1 delay_$edge]]
            incr k
            set point
        }]
    }
    set workers [expr {[info exists ::env(CHAR_WORKERS)] ? $::env(CHAR_WORKERS) : 1}]
    set found [char::guard $corner [char::run_searches $dir $cell $corner $body $latch $searches $workers]]
    set count 0
    dict for {key list} $searches {
        incr count [llength $list]
    }
    char::report $cell $corner "$count constraint searches" $step_started

    # LATCH GROUP AND DATA PIN
    lappend lines "    latch (IQ, IQN) \{" "      enable : \"[dict get $types enable]\";" "      data_in : \"$data\";" "    \}"
    set body {}
    foreach kind {setup hold} {
        lappend body "      timing () \{" "        related_pin : \"$clock\";" "        timing_type : [dict get $types $kind];"
        foreach {group edge} {rise_constraint rise fall_constraint fall} {
            lappend body [char::format_table 8 $group constraint_3x3 $cslews $cslews \
                [char::constraint_rows $grid [dict get $found [list $kind $edge]]]]
        }
        lappend body "      \}"
    }
    lappend body "      internal_power () \{" \
        [char::format_scalar 8 rise_power [dict get $clock_edges rise 0,0 energy_data]] \
        [char::format_scalar 8 fall_power [dict get $clock_edges fall 0,0 energy_data]] "      \}"
    lappend lines {*}[char::pin_lines $data [expr {[dict get $open_edges rise $middle,0 charge_data] / $vdd}] \
        [expr {[dict get $open_edges fall $middle,0 charge_data] / $vdd}] $slews {} $body]

    # CLOCK PIN, its charge and energy with Q steady
    set closing [dict get $types closing]
    set cap_closing [expr {[char::both_edges $clock_edges $middle,0 charge_close1] / $vdd}]
    set cap_opening [expr {[char::both_edges $clock_edges $middle,0 charge_open2] / $vdd}]
    set closing_energy {}
    set opening_energy {}
    for {set i 0} {$i < [llength $slews]} {incr i} {
        lappend closing_energy [expr {max([char::both_edges $clock_edges $i,0 energy_close1],
            [char::both_edges $clock_edges $i,0 energy_close2])}]
        lappend opening_energy [char::both_edges $clock_edges $i,0 energy_open2]
    }
    set rising [expr {$closing eq "rise"}]
    set body [list "      timing () \{" "        related_pin : \"$clock\";" "        timing_type : min_pulse_width;" \
        [char::format_vector 8 [dict get $types width] width_3 $cslews \
            [char::worst_each [dict get $found {width rise}] [dict get $found {width fall}]]] "      \}" \
        "      internal_power () \{" \
        [char::format_vector 8 rise_power passive_5 $slews [expr {$rising ? $closing_energy : $opening_energy}]] \
        [char::format_vector 8 fall_power passive_5 $slews [expr {$rising ? $opening_energy : $closing_energy}]] "      \}"]
    lappend lines {*}[char::pin_lines $clock [expr {$rising ? $cap_closing : $cap_opening}] \
        [expr {$rising ? $cap_opening : $cap_closing}] $slews [list "      clock : true;"] $body]

    # OUTPUT
    lappend lines "    pin ($output) \{" "      direction : \"output\";" "      function : \"IQ\";" \
        "      max_capacitance : [lindex $loads end];" \
        {*}[char::arc_lines [list $data $output positive_unate] $transparent $slews $loads] \
        {*}[char::arc_lines [list $clock $output non_unate] $opening $slews $loads [dict get $types opening]] "    \}"
    return $lines
}
