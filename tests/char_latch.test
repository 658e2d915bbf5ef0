package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root char characterise.tcl]
spec::init [file join $root spec eghv.tcl]
set cases [file join $root tests cases]
set scratch [scratch_dir char_latch]
file delete -force $scratch

set step [expr {[spec::get constraint_step_ps] / 1000.0}]
set setup_text [read_text [file join $cases char_latch_setup_rise_tt.out]]
set hold_text [read_text [file join $cases char_latch_hold_fall_ss.out]]
set setup_what "setup search of eg_rhllat_1 at tt with D rising"
set hold_what "hold search of eg_rhllat_1 at ss with D falling"

# Every storage node and Q at the rail of its level while VALUE is stored, with SET apart
proc rails {value vdd {set {}}} {
    set ends [dict create]
    dict for {node level} [latch::levels $value] {
        dict set ends $node [expr {$level ? $vdd : 0.0}]
    }
    return [dict merge $ends $set]
}

# Word INDEX of the run line of POINT at X in TEXT set to WORD, or taken out when WORD is empty.
# Word 4 is QX, words 5 to 13 the start and 14 to 22 the end voltages of S1 to S8 and Q.
proc edit_run {text point x index word} {
    set lines {}
    set found 0
    foreach line [split $text \n] {
        if {[string match "run *" $line] && [lindex $line 1] == $point && [lindex $line 2] == $x} {
            if {$word eq ""} {
                set line [join [lreplace $line $index $index] { }]
            } else {
                set line [join [lreplace $line $index $index $word] { }]
            }
            incr found
        }
        lappend lines $line
    }
    if {$found != 1} {
        error "test: the fixture has $found run lines of point $point at X = $x"
    }
    return [join $lines \n]
}

# TEXT without the lines that match the glob PATTERN
proc drop_lines {text pattern} {
    return [join [lsearch -all -inline -not -glob [split $text \n] $pattern] \n]
}

# Upper ends of the session's own brackets, from its result lines
proc session_results {text} {
    return [lmap row [ngspice::rows $text result 0 4 char] {lindex $row 2}]
}

# PUSH-OUT
test char-latch-pushout-tt {Q 1 mV past half of 3.3 V on the new value's side passes a setup or width run, 1 mV short fails} -body {
    set result {}
    foreach kind {setup width} {
        foreach {value qx} {1 1.651 1 1.649 0 1.649 0 1.651} {
            lappend result [char::judge_run $kind $value $qx [rails $value 3.3] 3.3]
        }
    }
    set result
} -result [lrepeat 2 {1 {}} {0 {{Q was at 1.649 V after its delay and push-out}}} \
    {1 {}} {0 {{Q was at 1.651 V after its delay and push-out}}}]

test char-latch-pushout-ss {Q 1 mV past half of 3.0 V on the new value's side passes a setup or width run, 1 mV short fails} -body {
    set result {}
    foreach kind {setup width} {
        foreach {value qx} {1 1.501 1 1.499 0 1.499 0 1.501} {
            lappend result [char::judge_run $kind $value $qx [rails $value 3.0] 3.0]
        }
    }
    set result
} -result [lrepeat 2 {1 {}} {0 {{Q was at 1.499 V after its delay and push-out}}} \
    {1 {}} {0 {{Q was at 1.501 V after its delay and push-out}}}]

test char-latch-pushout-half {Q exactly at half the supply passes no setup run of either value} -body {
    list [lindex [char::judge_run setup 1 1.65 [rails 1 3.3] 3.3] 0] [lindex [char::judge_run setup 0 1.65 [rails 0 3.3] 3.3] 0] \
        [lindex [char::judge_run setup 1 1.5 [rails 1 3.0] 3.0] 0] [lindex [char::judge_run setup 0 1.5 [rails 0 3.0] 3.0] 0]
} -result {0 0 0 0}

# HALF-WRITTEN STORAGE
test char-latch-undecided-half {a storage node that ends at half the supply fails a run whose Q is far past half} -body {
    list [char::judge_run setup 1 3.2 [rails 1 3.3 {S4 1.65}] 3.3] [char::judge_run width 0 0.1 [rails 0 3.3 {S7 1.65}] 3.3] \
        [char::judge_run hold 1 3.2 [rails 1 3.3 {S2 1.65}] 3.3 3.25]
} -result {{0 {{S4 ended at 1.65 V}}} {0 {{S7 ended at 1.65 V}}} {0 {{S2 ended at 1.65 V}}}}

test char-latch-undecided-edge {a node 1 mV outside the undecided band passes and 1 mV inside it fails, for a node at 1 and at 0 in both values at both corners} -body {
    set wrong {}
    foreach vdd {3.3 3.0} {
        set high [expr {$vdd / 2 + [spec::get undecided_share] * $vdd}]
        set low [expr {$vdd / 2 - [spec::get undecided_share] * $vdd}]
        foreach {value node voltage passes} [list 1 S4 [expr {$high + 0.001}] 1 1 S4 [expr {$high - 0.001}] 0 \
                1 S3 [expr {$low - 0.001}] 1 1 S3 [expr {$low + 0.001}] 0 0 S4 [expr {$low - 0.001}] 1 \
                0 S4 [expr {$low + 0.001}] 0 0 S3 [expr {$high + 0.001}] 1 0 S3 [expr {$high - 0.001}] 0] {
            set judged [char::judge_run setup $value [expr {$value ? $vdd : 0.0}] [rails $value $vdd [list $node $voltage]] $vdd]
            set expected [list $passes [expr {$passes ? "" : [list [format "%s ended at %.4g V" $node $voltage]]}]]
            if {$judged ne $expected} {
                lappend wrong "$vdd V, value $value, $node at $voltage V: $judged"
            }
        }
    }
    set wrong
} -result {}

test char-latch-undecided-q {Q past half over the whole span but ending inside the undecided band fails} -body {
    set end [expr {1.65 + [spec::get undecided_share] * 3.3 / 2}]
    set judged [char::judge_run setup 1 1.66 [rails 1 3.3 [list Q $end]] 3.3]
    expr {$judged eq [list 0 [list [format "Q ended at %.4g V" $end]]] ? "refused" : $judged}
} -result refused

test char-latch-undecided-session {a run that the session passed with S4 ending at half the supply fails the reading} -body {
    char::read_search [edit_run $setup_text 0 2.1377 17 1.65] setup rise 1 3.3 $setup_what
} -returnCodes error -result "char: $setup_what, point 0 at X = 2.1377 ns: the session passed the run, the judge fails it (S4 ended at 1.65 V)"

test char-latch-verdict-session {a run that the session failed and the judge passes fails the reading} -body {
    char::read_search [edit_run $setup_text 0 2.1377 3 0] setup rise 1 3.3 $setup_what
} -returnCodes error -result "char: $setup_what, point 0 at X = 2.1377 ns: the session failed the run, the judge passes it ()"

# HOLD
test char-latch-glitch {Q 1 mV within the glitch allowance past its baseline passes a hold run and 1 mV beyond fails, in both values at both corners} -body {
    set wrong {}
    foreach {vdd high low} {3.3 3.2 0.1 3.0 2.7212 0.05} {
        set glitch [expr {[spec::get glitch_share] * $vdd}]
        foreach {value base qx passes} [list 1 $high [expr {$high - $glitch + 0.001}] 1 1 $high [expr {$high - $glitch - 0.001}] 0 \
                0 $low [expr {$low + $glitch - 0.001}] 1 0 $low [expr {$low + $glitch + 0.001}] 0] {
            set judged [char::judge_run hold $value $qx [rails $value $vdd] $vdd $base]
            set expected [list $passes [expr {$passes ? "" : [list [format "Q reached %.4g V against %.4g V with D held" $qx $base]]}]]
            if {$judged ne $expected} {
                lappend wrong "$vdd V, value $value, Q at $qx V against $base V: $judged"
            }
        }
    }
    set wrong
} -result {}

test char-latch-glitch-not-half {a hold run is judged against its baseline, not against half the supply} -body {
    list [lindex [char::judge_run hold 1 1.6 [rails 1 3.3] 3.3 1.9] 0] [lindex [char::judge_run hold 1 2.0 [rails 1 3.3] 3.3 3.3] 0]
} -result {1 0}

# WORST AND LEAST
test char-latch-worst-each-orders {the larger constraint of each entry is kept whichever list comes first} -body {
    set fast {0.12 -0.05 0.3}
    set slow {0.15 -0.08 0.31}
    list [char::worst_each $fast $slow] [char::worst_each $slow $fast]
} -result {{0.15 -0.05 0.31} {0.15 -0.05 0.31}}

test char-latch-worst-each-lengths {constraint lists of unequal length are refused} -body {
    char::worst_each {0.1 0.2 0.3} {0.1 0.2}
} -returnCodes error -result {char: constraint lists of 3 and 2 entries cannot be compared}

test char-latch-least-orders {the least passing X is the same whatever the order of the runs} -body {
    set runs {{20 1} {-1 0} {9.5 1} {4.25 1} {1.625 0} {2.9375 1} {2.28125 1} {1.95312 0} {2.11719 0} {2.19922 1}
        {2.1582 1} {2.1377 1} {2.12744 0} {2.13257 0} {2.13513 0}}
    lmap order [list $runs [lreverse $runs] [lsort -real -index 0 $runs] [lsort -real -decreasing -index 0 $runs] \
            [concat [lrange $runs 7 end] [lrange $runs 0 6]]] {
        char::search_result $order $step "order"
    }
} -result {2.1377 2.1377 2.1377 2.1377 2.1377}

test char-latch-least-orders-session {a session's runs read in reverse give the same result} -body {
    set lines [split $setup_text \n]
    list [char::read_search $setup_text setup rise 1 3.3 $setup_what] \
        [char::read_search [join [lreverse $lines] \n] setup rise 1 3.3 $setup_what]
} -result {2.1377 2.1377}

# REFUSED SEARCHES
test char-latch-refuse-no-pass {a point that passed at no X is refused} -body {
    char::search_result {{-1 0 {}} {20 0 {}}} $step "point 0"
} -returnCodes error -result {char: point 0 passed at no X of -1, 20 ns}

test char-latch-refuse-no-fail {a point that failed at no X is refused} -body {
    char::search_result {{20 1 {}} {2.5 1 {}}} $step "point 0"
} -returnCodes error -result {char: point 0 failed at no X, so its edge was not found below 2.5 ns}

test char-latch-refuse-fail-above {a failing X above the least passing one is refused} -body {
    char::search_result {{1.0 0 {}} {1.004 1 {}} {1.5 0 {{Q was at 1.2 V after its delay and push-out}}} {20 1 {}}} $step "point 0"
} -returnCodes error -result {char: point 0 failed at X = 1.5 ns above a pass at 1.004 ns (Q was at 1.2 V after its delay and push-out)}

test char-latch-refuse-apart {a pass and a failure 10 fs more than the step apart are refused} -body {
    char::search_result [list {1.0 0 {}} [list [expr {1.0 + $step + 1e-5}] 1 {}]] $step "point 0"
} -returnCodes error -result "char: point 0 ended with 1.0 ns failing and [expr {1.0 + $step + 1e-5}] ns passing,\
    [format %.4g [expr {($step + 1e-5) * 1000}]] ps apart against the step of [format %.4g [expr {$step * 1000}]] ps;\
    raise search_cap or seed it closer"

test char-latch-within-step {a pass a step or less above a failure is the result} -body {
    list [char::search_result [list {1.0 0 {}} [list [expr {1.0 + $step}] 1 {}]] $step "point 0"] \
        [char::search_result [list {1.0 0 {}} [list [expr {1.0 + $step - 1e-4}] 1 {}]] $step "point 0"]
} -result [list [expr {1.0 + $step}] [expr {1.0 + $step - 1e-4}]]

# READING SESSIONS
test char-latch-read-setup {the setup session of eg_rhllat_1 at tt reads as the upper end of its own bracket} -body {
    set result [char::read_search $setup_text setup rise 1 3.3 $setup_what]
    list $result [expr {$result == [session_results $setup_text]}]
} -result {2.1377 1}

test char-latch-read-hold {the hold session of eg_rhllat_1 at ss reads as the upper ends of its own brackets} -body {
    set result [char::read_search $hold_text hold fall 2 3.0 $hold_what]
    list $result [expr {[lindex $result 0] == [lindex [session_results $hold_text] 0]
        && [lindex $result 1] == [lindex [session_results $hold_text] 1]}]
} -result {{-0.296875 -0.41375} 1}

test char-latch-read-garbled-x {a run line with the number 3.x fails} -body {
    char::read_search [edit_run $setup_text 0 2.1377 4 3.x] setup rise 1 3.3 $setup_what
} -returnCodes error -match glob -result {char: a measurement is missing or garbled in 'run 0 2.1377 1 3.x *'}

test char-latch-read-garbled-nan {a run line with an end voltage of nan fails} -body {
    char::read_search [edit_run $setup_text 0 2.1377 16 nan] setup rise 1 3.3 $setup_what
} -returnCodes error -match glob -result {char: a measurement is missing or garbled in 'run 0 2.1377 1 *nan*'}

test char-latch-read-word-missing {a run line with its last word missing fails} -body {
    char::read_search [edit_run $setup_text 0 2.1377 end ""] setup rise 1 3.3 $setup_what
} -returnCodes error -match glob -result {char: garbled result line 'run 0 2.1377 1 *'}

test char-latch-read-no-runs {a session that printed no run lines fails} -body {
    char::read_search [drop_lines $setup_text "run *"] setup rise 1 3.3 $setup_what
} -returnCodes error -result {char: the run printed no run lines}

test char-latch-read-point-no-run {a point of the grid with no run fails} -body {
    char::read_search $setup_text setup rise 2 3.3 $setup_what
} -returnCodes error -result "char: $setup_what, point 1 has no run"

test char-latch-read-no-result {a point whose session printed no result line fails} -body {
    char::read_search [drop_lines $setup_text "result 0 *"] setup rise 1 3.3 $setup_what
} -returnCodes error -match glob -result {char: *}

test char-latch-read-no-base {a hold session with no base line fails} -body {
    char::read_search [drop_lines $hold_text "base *"] hold fall 2 3.0 $hold_what
} -returnCodes error -result {char: the run printed no base lines}

test char-latch-read-point-no-base {a hold point with runs but no base line fails} -body {
    char::read_search [drop_lines $hold_text "base 1 *"] hold fall 2 3.0 $hold_what
} -returnCodes error -result "char: $hold_what, point 1 has no baseline run"

test char-latch-read-garbled-base {a base line with the number 2.7x fails} -body {
    char::read_search [regsub -line {^base 0 \S+$} $hold_text {base 0 2.7x}] hold fall 2 3.0 $hold_what
} -returnCodes error -result {char: a measurement is missing or garbled in 'base 0 2.7x'}

test char-latch-read-start-setup {a setup run that starts with S1 at 1 instead of 0 fails} -body {
    char::read_search [edit_run $setup_text 0 20 5 3.3] setup rise 1 3.3 $setup_what
} -returnCodes error -result "char: $setup_what, point 0 at X = 20 ns did not start from the stored value 0: S1 3.3 V"

test char-latch-read-start-hold {a hold run that starts with S2 at 1 instead of 0 fails} -body {
    char::read_search [edit_run $hold_text 1 -0.41375 6 2.9] hold fall 2 3.0 $hold_what
} -returnCodes error -result "char: $hold_what, point 1 at X = -0.41375 ns did not start from the stored value 1: S2 2.9 V"

# GRID
test char-latch-grid-snake {the constraint grid is nine points in a snake} -body {
    char::grid_points {0.05 0.4 2.5}
} -result {{0 0 0.05 0.05} {0 1 0.05 0.4} {0 2 0.05 2.5} {1 2 0.4 2.5} {1 1 0.4 0.4} {1 0 0.4 0.05} {2 0 2.5 0.05} {2 1 2.5 0.4} {2 2 2.5 2.5}}

test char-latch-grid-steps {each point of the grid differs from the one before in one slew only} -body {
    set points [char::grid_points {0.05 0.4 2.5}]
    set wrong {}
    foreach before [lrange $points 0 end-1] after [lrange $points 1 end] {
        set changed [expr {([lindex $before 2] != [lindex $after 2]) + ([lindex $before 3] != [lindex $after 3])}]
        if {$changed != 1} {
            lappend wrong "$before to $after"
        }
    }
    list [llength $points] [llength [lsort -unique [lmap point $points {lrange $point 0 1}]]] $wrong
} -result {9 9 {}}

# CELL LIST
test char-latch-cells-good {a latch line gives the output, data and clock pins and the open level} -body {
    char::load_cells [file join $cases char_latch_cells_good.tcl]
    list $char::latches [char::cells] [dict get [char::latch_types [dict get $char::latches eg_rhllat_1]] enable] \
        [dict get [char::latch_types [dict get $char::latches eg_dlat_1]] enable]
} -result {{eg_rhllat_1 {output Q data D clock CLK open 0} eg_dlat_1 {output Q data D clock G open 1}} {eg_inv_1 eg_tap eg_fill_1 eg_rhllat_1 eg_dlat_1} !CLK G}

test char-latch-cells-level {a latch line with a level other than low or high is refused} -body {
    char::load_cells [file join $cases char_latch_cells_level.tcl]
} -returnCodes error -match glob -result {char: *char_latch_cells_level.tcl: latch takes a cell, its output, data and clock pins and the clock level that opens it (low or high), not 'eg_rhllat_1 Q D CLK rising'}

test char-latch-cells-short {a latch line with a word missing is refused} -body {
    char::load_cells [file join $cases char_latch_cells_short.tcl]
} -returnCodes error -match glob -result {char: *char_latch_cells_short.tcl: latch takes a cell, its output, data and clock pins and the clock level that opens it (low or high), not 'eg_rhllat_1 Q D low'}

test char-latch-cells-same-pin {a latch line that names one pin twice is refused} -body {
    char::load_cells [file join $cases char_latch_cells_same_pin.tcl]
} -returnCodes error -match glob -result {char: *char_latch_cells_same_pin.tcl: latch eg_rhllat_1: output, data and clock must be three pins, not 'Q D D'}

test char-latch-cells-function-first {a cell given a function and then a latch line is refused} -body {
    char::load_cells [file join $cases char_latch_cells_function_first.tcl]
} -returnCodes error -match glob -result {char: *char_latch_cells_function_first.tcl: cell eg_rhllat_1 is listed twice}

test char-latch-cells-latch-first {a cell given a latch line and then a function is refused} -body {
    char::load_cells [file join $cases char_latch_cells_latch_first.tcl]
} -returnCodes error -match glob -result {char: *char_latch_cells_latch_first.tcl: cell eg_rhllat_1 is listed twice}
char::load_cells

# IDEAL LATCH
# Every storage node of char_latch_ideal settles at a share of the supply towards its new rail
# set by its writer and keeper, and crosses half the supply with their time constant. Q follows
# D with a time constant of 1 ns while the latch is open and 2 ns once it is closed, so a closing
# edge X after D and before Q has crossed half leaves Q crossing it X + 2 ns (ln 2 - X / 1 ns)
# after D.
set written [expr {1e-4 / (1e-4 + 1 / 200e3)}]
set write_ns [expr {50e-15 / (1e-4 + 1 / 200e3) * log($written / ($written - 0.5)) * 1e9}]
set open_tau_ns 1.0
set closed_tau_ns 2.0
set late_ns [expr {$write_ns + $closed_tau_ns * (log(2) - $write_ns / $open_tau_ns)}]   ;# Q after D, closed at the write time
set pushout [spec::get pushout_share]

# The push-out span of the first point starts 30 ps after that delay, and of the second 60 ps
# before it. Q's delay falls by the closing edge's lag behind the write times the ratio of the
# time constants less one, so the second point should pass 60 ps after the write.
set inside [expr {($late_ns + 0.03) / (1 + $pushout)}]
set outside [expr {($late_ns - 0.06) / (1 + $pushout)}]
set pushed_ns [expr {$write_ns + 0.06 / ($closed_tau_ns / $open_tau_ns - 1)}]

proc ideal_searches {} {
    global scratch cases inside outside ideal_runs
    if {![info exists ideal_runs]} {
        set dir [file join $scratch ideal]
        file mkdir $dir
        ngspice::spiceinit $dir
        lassign [latch::body [file join $cases char_latch_ideal.cdl] char_latch_ideal] netlist body
        set points [list [list 0 0 0.05 0.05 $inside] [list 0 0 0.05 0.05 $outside]]
        set results [char::run_searches $dir char_latch_ideal tt $body {output Q data D clock CLK open 0} \
            [dict create {setup rise} $points {setup fall} $points] 2]
        set ideal_runs [dict create]
        foreach edge {rise fall} {
            set text [read_text [file join $dir search_setup_$edge.sp.out]]
            dict set ideal_runs $edge [dict create results [dict get $results [list setup $edge]] session [session_results $text] \
                used [lmap row [ngspice::rows $text result 0 4 char] {lindex $row 3}]]
        }
    }
    return $ideal_runs
}

# A search ends at most a step above its edge, and the ramps of D and the clock move the edge by
# a few ps, so each setup is taken from 3 ps below to 8 ps above the delay it should match.
test char-latch-ideal-write {with Q inside its push-out span the setup is the write time of the storage nodes} -body {
    set wrong {}
    foreach edge {rise fall} {
        set setup [lindex [dict get [ideal_searches] $edge results] 0]
        if {$setup < $write_ns - 0.003 || $setup > $write_ns + 0.008} {
            lappend wrong "$edge: $setup ns against a write time of [format %.4f $write_ns] ns"
        }
    }
    set wrong
} -result {}

test char-latch-ideal-pushout-larger {with Q outside its push-out span at the write time the setup is larger} -body {
    set wrong {}
    foreach edge {rise fall} {
        lassign [dict get [ideal_searches] $edge results] first second
        if {$second <= $first + 2 * $step} {
            lappend wrong "$edge: $second ns against $first ns"
        }
    }
    set wrong
} -result {}

test char-latch-ideal-pushout-place {the pushed-out setup is where Q crosses half at the start of the push-out span} -body {
    set wrong {}
    foreach edge {rise fall} {
        set setup [lindex [dict get [ideal_searches] $edge results] 1]
        if {$setup < $pushed_ns - 0.003 || $setup > $pushed_ns + 0.008} {
            lappend wrong "$edge: $setup ns against [format %.4f $pushed_ns] ns"
        }
    }
    set wrong
} -result {}

test char-latch-ideal-session {the session's own brackets end where the reading does, within search_cap runs} -body {
    set wrong {}
    foreach edge {rise fall} {
        set searches [dict get [ideal_searches] $edge]
        foreach result [dict get $searches results] session [dict get $searches session] used [dict get $searches used] {
            if {$result != $session || $used > [spec::get search_cap]} {
                lappend wrong "$edge: read $result ns, session $session ns after $used runs"
            }
        }
    }
    set wrong
} -result {}

# The ideal latch writes in about half a nanosecond, well within a clock ramp of 4.17 ns (a slew
# of 2.5 ns), so its width search at that slew passes at its floor, the ramp itself. No run may
# be narrower than the ramp, whose closing edge would then start before the opening edge ends.
proc floor_session {} {
    global scratch cases floor_text
    if {![info exists floor_text]} {
        set dir [file join $scratch width_floor]
        file mkdir $dir
        ngspice::spiceinit $dir
        lassign [latch::body [file join $cases char_latch_ideal.cdl] char_latch_ideal] netlist body
        ngspice::write_file [file join $dir width.sp] [char::search_deck char_latch_ideal tt $body \
            {output Q data D clock CLK open 0} width fall {{0 0 2.5 0.05 0.3}}]
        set floor_text [ngspice::run $dir width.sp]
    }
    return $floor_text
}

test char-latch-width-floor {a width search runs no pulse narrower than the clock's ramp and gives the ramp where the latch writes within it} -body {
    set text [floor_session]
    set narrow [lmap row [ngspice::rows $text run 0 22 char] {expr {[lindex $row 1] < 2.5 / 0.6 - 1e-5 ? [lindex $row 1] : [continue]}}]
    list $narrow [format %.4f [char::read_search $text width fall 1 3.3 "width of the ideal latch"]] \
        [lindex [ngspice::rows $text runs 0 1 char] 0 0]
} -result {{} 4.1667 2}

# A pass at the floor stands alone only as a pulse width that reached its floor
test char-latch-width-floor-only {a search that passes at no failing X is refused unless it passed at its floor} -body {
    set runs {{4.16667 1 {}} {20 1 {}}}
    list [char::search_result $runs 0.005 a 4.1666667] \
        [catch {char::search_result $runs 0.005 b} m1] $m1 \
        [catch {char::search_result {{4.2 1 {}} {20 1 {}}} 0.005 c 4.1666667} m2] $m2
} -result {4.16667 1 {char: b failed at no X, so its edge was not found below 4.16667 ns} 1 {char: c failed at no X, so its edge was not found below 4.2 ns}}

test char-latch-width-no-floor-line {a width session without its floor line is refused} -body {
    set text [drop_lines [floor_session] {floor *}]
    char::read_search $text width fall 1 3.3 "width of the ideal latch"
} -returnCodes error -result {char: the run printed no floor lines}

# GUARD
test char-latch-guard-slow {at the slow corner setup and pulse width rise by the guard share and hold stays} -body {
    set found [dict create {setup rise} {1.0 2.0} {hold fall} {-0.5 0.25} {width fall} {4.0}]
    set share [spec::get slow_guard_share]
    set guarded [char::guard ss $found]
    list [expr {[dict get $guarded {setup rise}] eq [list [expr {1.0 + $share}] [expr {2.0 * (1 + $share)}]]}] \
        [dict get $guarded {hold fall}] [expr {[dict get $guarded {width fall}] == 4.0 * (1 + $share)}]
} -result {1 {-0.5 0.25} 1}

test char-latch-guard-typical {at the typical corner every figure stays as searched} -body {
    char::guard tt [dict create {setup rise} {1.0 2.0} {width fall} {4.0}]
} -result {{setup rise} {1.0 2.0} {width fall} 4.0}

# ARC RUNS
# Every window of an arc run starts before its own ramp and ends after it, no two overlap, the
# arc's window runs on to the next ramp or the end, and every other one ends closed_ns past its
# own ramp or at the next, in both modes
test char-latch-windows {the windows of both arc modes hold their own ramps, and only the arc's runs on} -body {
    set wrong {}
    foreach {mode arc} {data data clock open1} {
        foreach {clock_ramp data_ramp} {0.0833 0.0833 4.1667 0.0833 0.0833 4.1667} {
            set times [char::edge_times $mode $clock_ramp $data_ramp]
            set windows [char::edge_windows $times $clock_ramp $data_ramp $arc]
            set names [dict keys $windows]
            set k 0
            foreach name $names {
                lassign [dict get $windows $name] from to
                set ramp [expr {$name eq "data" ? $data_ramp : $clock_ramp}]
                set at [dict get $times $name]
                set next [expr {$k + 1 < [llength $names] ? [lindex [dict get $windows [lindex $names $k+1]] 0]
                    : [dict get $times stop] - 0.05}]
                if {$from > $at - $ramp / 2.0 || $to < $at + $ramp / 2.0} {
                    lappend wrong "$mode $name: window $from to $to, ramp about $at"
                }
                if {$to > $next + 1e-9} {
                    lappend wrong "$mode $name: ends at $to, past the next start $next"
                }
                set wanted [expr {$name eq $arc ? $next : min($next, $at + $ramp / 2.0 + $char::closed_ns)}]
                if {abs($to - $wanted) > 1e-9} {
                    lappend wrong "$mode $name: ends at $to, not $wanted"
                }
                incr k
            }
        }
    }
    set wrong
} -result {}

test char-latch-param-pwl {a clock that starts high and turns twice is written with its ramps centred on the parameters} -body {
    char::param_pwl 1 3.3 {ta tb} cramp
} -result {pwl(0 3.3 {ta-cramp/2} 3.3 {ta+cramp/2} 0 {tb-cramp/2} 0 {tb+cramp/2} 3.3)}

test char-latch-edge-value {a rising D writes 1 and a falling one 0, and anything else is refused} -body {
    list [char::edge_value rise] [char::edge_value fall] [catch {char::edge_value up} message] $message
} -result {1 0 1 {char: 'up' is no edge; give rise or fall}}

file delete -force $scratch
cleanupTests
