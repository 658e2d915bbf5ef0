package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root hardening dense.tcl]
source [file join $root hardening svg.tcl]
spec::init [file join $root spec eghv.tcl]

set cases [file join $root tests cases]
set scratch [scratch_dir dense]
file delete -force $scratch
file mkdir $scratch

# A of 50 fF and B of 100 fF flip the latch of dense_pair together once 2 Q_A + Q_B passes
# 165 fC at tt, and each alone once it passes half the supply on its own capacitance
set pair_file [file join $cases dense_pair.cdl]
set pair_bench [dict create cell dense_pair storage {A 1 B 1 Q 1} struck {A B} pairs {{A B}} close {} \
    values {1 0} start run cap 1]
set pair_grid {30 60 120}

proc single {value search node direction {id 1}} {
    return [dict create id $id value $value search $search strikes [list [list $node $direction]]]
}

proc pair {value a direction_a b direction_b {id 1}} {
    return [dict create id $id value $value search grid strikes [list [list $a $direction_a] [list $b $direction_b]]]
}

# RUN COUNT
# A ladder of five rungs and its worst bisection (300 to 1000 fC, ten runs), a top run, and a
# pair on three charges with the worst bisection (100 to 1000 fC, ten runs) at each primary
set hand_cases [list [single 1 ladder N1 out 1] [single 0 top N1 out 2] [pair 0 N1 in N2 out 3]]

test dense-count-hand {a small plan needs 2 settles, 2 controls, 9 + 30 pair runs, 15 ladder runs and a top run} -body {
    dense::count $hand_cases {10 100 1000} 59 2
} -result {settle 2 control 2 grid 9 bisection 30 ladder 15 top 1 total 59}

test dense-count-past-cap {the same plan one run past the cap stops before any run} -body {
    dense::count $hand_cases {10 100 1000} 58 2
} -returnCodes error -result {dense: the cases need up to 59 runs, past the cap of 58; strike fewer cases or give a larger -cap}

test dense-count-worst-step {the widest step of the grid, counted from zero, sets the bisection} -body {
    list [dense::worst_bisection {30 60 120} 1] [dense::worst_bisection {10 17 28 46 77 129 215 359 599 1000} 1] \
        [dense::worst_bisection {100 300 1000} 1]
} -result {6 9 10}

test dense-count-real-grid {a pair on the dense grid of the spec needs 100 grid runs and 90 bisection runs at worst} -body {
    dense::runs [pair 1 S2 in S4 out] [spec::get dense_grid_fc]
} -result 190

test dense-count-empty {an empty case list gives no count} -body {
    dense::count {} {10 100} 100 2
} -returnCodes error -result {dense: the case list is empty or garbled, so no run count can be given}

test dense-count-bad-grid {a grid that does not rise gives no count} -body {
    dense::count $hand_cases {10 100 100} 100 2
} -returnCodes error -result {dense: the grid '10 100 100' is no rising list of charges above zero}

test dense-count-bad-cap {a cap that is no whole number gives no count} -body {
    dense::count $hand_cases {10 100 1000} 5e3 2
} -returnCodes error -result {dense: the run cap '5e3' is no whole number of one or more}

# WORKERS
test dense-partition {the heaviest cases go to the lightest worker and each group keeps the case order} -body {
    set shared [list [single 1 ladder N1 out 1] [single 1 top N2 in 2] [pair 1 N1 out N2 in 3] [single 1 ladder N3 in 4]]
    lmap group [dense::partition $shared {10 100 1000} 2] {lmap case $group {dict get $case id}}
} -result {3 {1 2 4}}

test dense-partition-few {fewer cases than workers leave no empty session} -body {
    llength [dense::partition [list [single 1 top N2 in 2]] {10 100} 3]
} -result 1

# LEAST SECONDARY CHARGE
proc run_of {first second flipped} {
    return [dict create case 3 first $first second $second flipped $flipped]
}

test dense-least-orders {of two unequal flipping secondary charges the lesser is kept, in both orders} -body {
    set one [list [run_of 30 120 Q] [run_of 30 107 Q] [run_of 30 60 {}]]
    set two [list [run_of 30 60 {}] [run_of 30 107 Q] [run_of 30 120 Q]]
    list [dense::least_secondary $one 3 {30 60}] [dense::least_secondary $two 3 {30 60}]
} -result {{{3 30} 107} {{3 30} 107}}

test dense-least-held {a primary charge at which nothing flips has no least charge} -body {
    dense::least_secondary [list [run_of 60 120 {}] [run_of 30 45 {A Q}]] 3 {30 60}
} -result {{3 30} 45}

test dense-least-off-grid {a run whose primary charge is not on the grid stops} -body {
    dense::least_secondary [list [run_of 40 120 Q]] 3 {30 60}
} -returnCodes error -result {dense: the primary charge '40' is not on the grid '30 60'}

# SESSION OUTPUT
# One pair case on the grid of 30 and 60 fC, with two storage nodes
set reader_bench [dict create cell dense_pair storage {A 1 Q 1} struck {} pairs {{A B}} close {} values {1} start run cap 50]
set reader_cases [list [pair 1 A out B out 1]]
set good_session [join {
    {after 1 30 30 A 3.2}
    {after 1 30 30 Q 3.3}
    {run 1 30 30 0 3.3 0.1 2.1 1.9}
    {after 1 30 60 A 3.2}
    {after 1 30 60 Q 0.01}
    {run 1 30 60 1 3.3 -0.2 2.1 1.2}
    {least 1 30 60}
    {after 1 60 30 A 3.1}
    {after 1 60 30 Q 0.02}
    {run 1 60 30 1 3.3 -0.1 1.8 2.0}
    {after 1 60 60 A 3.1}
    {after 1 60 60 Q 0.02}
    {run 1 60 60 1 3.3 -0.3 1.8 1.2}
    {least 1 60 30}
    {case 1}
    {runs 4}
} \n]

test dense-read-session {a session is read run by run with the least charge at each primary} -body {
    set result [dense::read_session $reader_bench 1 $good_session $reader_cases {30 60} 3.3]
    list [llength [dict get $result runs]] [dict get $result least] [dict get $result total]
} -result {4 {{1 30} 60 {1 60} 30} 4}

#   name             edit (pattern replacement)                                 message
set bad_sessions {
    garbled-run      {{run 1 30 60 1 3.3 -0.2 2.1 1.2} {run 1 30 60 1 3.3 -0.2 2.1}}  {upset: garbled strike line 'run 1 30 60 1 3.3 -0.2 2.1'}
    garbled-number   {{run 1 60 30 1 3.3} {run 1 60 30 1 3.x}}                      {upset: a measurement is missing or garbled in 'run 1 60 30 1 3.x -0.1 1.8 2.0'}
    no-least         {{least 1 60 30\n} {}}                                         {dense: the session printed no least secondary charge of case 1 at 60 fC; the output is truncated}
    garbled-least    {{least 1 60 30} {least 1 60 3o}}                              {dense: garbled least line 'least 1 60 3o'}
    steered-apart    {{least 1 30 60} {least 1 30 45}}                              {dense: case 1 at 30 fC: the session steered to 45 fC, but its runs give 60 fC}
    off-grid         {{least 1 60 30} {least 1 50 30}}                              {dense: the primary charge '50' is not on the grid '30 60'}
}
foreach {name edit message} $bad_sessions {
    test dense-read-session-$name "a session output with $name stops the reader" -body {
        lassign $edit pattern replacement
        dense::read_session $reader_bench 1 [string map [list [subst -nocommands -novariables $pattern] \
            [subst -nocommands -novariables $replacement]] $good_session] $reader_cases {30 60} 3.3
    } -returnCodes error -result $message
}

# At 30 fC the bisection ends on a run that leaves A at half the supply, which ngspice took as a flip
test dense-read-session-undecided {a least charge that rests on an undecided run is kept and listed} -body {
    set text [string map {{after 1 30 60 A 3.2} {after 1 30 60 A 1.6495} {after 1 30 60 Q 0.01} {after 1 30 60 Q 3.3}} $good_session]
    set result [dense::read_session $reader_bench 1 $text $reader_cases {30 60} 3.3]
    list [dict get $result least {1 30}] [dict get $result least {1 60}] [dict get $result undecided]
} -result {60 30 {{1 30}}}

test dense-read-session-undecided-other {an undecided run elsewhere does not excuse a least charge that the runs do not give} -body {
    set text [string map {{after 1 30 30 A 3.2} {after 1 30 30 A 1.6495} {least 1 30 60} {least 1 30 45}} $good_session]
    dense::read_session $reader_bench 1 $text $reader_cases {30 60} 3.3
} -returnCodes error -result {dense: case 1 at 30 fC: the session steered to 45 fC, but its runs give 60 fC}

test dense-read-session-truncated {a session cut off in a run line stops the reader} -body {
    set cut [string first "run 1 60 60 1" $good_session]
    dense::read_session $reader_bench 1 [string range $good_session 0 [expr {$cut + 16}]] $reader_cases {30 60} 3.3
} -returnCodes error -result {upset: garbled strike line 'run 1 60 60 1 3.3'}

test dense-read-session-empty {an empty session output stops the reader} -body {
    dense::read_session $reader_bench 1 "" $reader_cases {30 60} 3.3
} -returnCodes error -result {upset: the strike session stopped before case 1 ended; the output is truncated}

# LOG AXES
test svg-log-axis {10, 100 and 1000 fC land at both ends and the middle of an axis from 10 to 1000 fC} -body {
    lmap value {10 100 1000} {format %.3f [svg::log_position $value 10 1000 100 400]}
} -result {100.000 250.000 400.000}

test svg-log-axis-upward {on a y axis that runs up the page 100 fC still lands in the middle} -body {
    lmap value {10 100 1000} {format %.3f [svg::log_position $value 10 1000 510 70]}
} -result {510.000 290.000 70.000}

test svg-log-axis-zero {no charge of zero is placed on a log axis} -body {
    svg::log_position 0 10 1000 100 400
} -returnCodes error -result {svg: '0' cannot be placed on a log axis; give a number above zero}

test svg-log-ticks {a log axis from 10 to 100 fC has a major tick at each end and minor ticks between} -body {
    svg::log_ticks 10 100
} -result {{10 1} {20 0} {30 0} {40 0} {50 0} {60 0} {70 0} {80 0} {90 0} {100 1}}

# DATA FILES
test svg-read-missing {a missing data file stops the plotter} -body {
    svg::read_data [file join $scratch none.txt]
} -returnCodes error -match glob -result {svg: cannot read the data file *none.txt; write it with make upset}

# THE STUDY ON THE PAIR LATCH
set study_dir [file join $scratch study]
set study [dense::run $pair_bench tt $pair_file $study_dir $pair_grid 2 100]
set data_file [file join $scratch dense_tt.txt]
dense::write_data $data_file "tclsh tests/dense.test" $study
set data_text [read_text $data_file]
set plot_command "tclsh hardening/svg.tcl $data_file"
set data [svg::read_data $data_file]
set fig11 [svg::fig11 $data 1 $plot_command]
set fig11_held [svg::fig11 $data 0 $plot_command]
set qcrit_plot [svg::qcrit $data $plot_command]
set pair_case [lindex [lmap case [dict get $study cases] {expr {[dict get $case search] eq "grid" && [dict get $case value] == 1 ? [dict get $case id] : [continue]}}] 0]

test dense-study-count {the study counts its runs before it strikes and stays within the count} -body {
    list [dict get $study count] [expr {[dict get $study made] <= [dict get $study count]}] \
        [expr {[dict get $study made] == [llength [dict get $study runs]] + 4}]
} -result {90 1 1}

test dense-study-least {the least flipping charge on B is 165 - 2 Q_A fC within 3 fC, and 120 fC on A alone flips} -body {
    set found {}
    foreach first {30 60} {
        set least [dict get $study least [list $pair_case $first]]
        lappend found [expr {abs($least - (165 - 2 * $first)) <= 3}]
    }
    lappend found [dict get $study least [list $pair_case 120]]
} -result {1 1 1}

test dense-study-qcrit {A and B struck alone flip at C times half the supply within 3 %, and hold at Q = 0} -body {
    list [expr {abs([dict get $study qcrit {A 1}] - 82.5) <= 0.03 * 82.5}] \
        [expr {abs([dict get $study qcrit {B 1}] - 165) <= 0.03 * 165}] \
        [dict get $study qcrit {A 0}] [dict get $study qcrit {B 0}]
} -result {1 1 above above}

test dense-data-header {the data file says on its first line which command wrote it} -body {
    lindex [split $data_text \n] 0
} -result {# written by tclsh tests/dense.test}

# The x and y positions of the ticks of VALUE fC in an SVG text
proc tick {text axis value} {
    foreach element [regexp -all -inline {<line [^>]*class="tick"[^>]*/>} $text] {
        if {[regexp "data-axis=\"$axis\"" $element] && [regexp "data-fc=\"$value\"" $element]} {
            regexp {x1="([^"]+)"} $element - x
            regexp {y1="([^"]+)"} $element - y
            return [expr {$axis eq "x" ? $x : $y}]
        }
    }
    error "no $axis tick at $value fC"
}

# The charge of a position on a log axis from 10 fC to 1000 fC, read from the ticks
proc charge_at {text axis position} {
    set low [tick $text $axis 10]
    set high [tick $text $axis 1000]
    return [expr {10 ** (1 + 2 * ($position - $low) / ($high - $low))}]
}

test dense-plot-point {the marker at 30 fC maps back to the run that flipped at the least secondary charge} -body {
    set found {}
    foreach element [regexp -all -inline {<use [^>]*class="point"[^>]*/>} $fig11] {
        regexp {data-case="([^"]+)"} $element - id
        regexp {\sx="([^"]+)"} $element - x
        regexp {\sy="([^"]+)"} $element - y
        set first [charge_at $fig11 x $x]
        if {$id == $pair_case && abs($first - 30) < 0.3} {
            set second [charge_at $fig11 y $y]
            lappend found $first $second
        }
    }
    lassign $found first second
    set first [expr {round($first)}]
    set second [expr {round($second)}]

    # the run line that made the point flipped, and 1 fC less held
    set made [regexp -line -- "^run $pair_case 1 $first $second \[A-Z,\]+\$" $data_text]
    set below [regexp -line -- "^run $pair_case 1 $first [expr {$second - 1}] -\$" $data_text]
    list [llength $found] [expr {abs([lindex $found 1] - $second) < 0.05}] $made $below \
        [expr {$second == [dict get $study least [list $pair_case 30]]}]
} -result {2 1 1 1 1}

test dense-plot-origin {every plot names the command and the data file that made it} -body {
    lmap text [list $fig11 $fig11_held $qcrit_plot] {
        set origin [join [lmap {- line} [regexp -all -inline {<text [^>]*class="origin"[^>]*>([^<]*)</text>} $text] {set line}]]
        list [string match "written by $plot_command from *dense_tt.txt *dense_tt.txt written by tclsh tests/dense.test" $origin] \
            [string match "*<!-- written by $plot_command from *dense_tt.txt*" $text]
    }
} -result {{1 1} {1 1} {1 1}}

test dense-plot-held {a pair that holds over the whole grid is named in a note and drawn as no point} -body {
    list [regexp -all {class="point"} $fig11_held] \
        [regexp {These pairs hold up to the top of the range \(120 fC on each node\) at every grid point: A\+B\.} $fig11_held]
} -result {0 1}

test dense-plot-below {a least charge below the axis is drawn on it and the plot says so} -body {
    regexp {A point on the lower axis flips with less than 10 fC on the secondary node} $fig11
} -result 1

test dense-plot-qcrit {a node that holds is a bar to the top with a mark, a node that flips a bar to its charge} -body {
    set bars [regexp -all -inline {<rect [^>]*class="bar"[^>]*/>} $qcrit_plot]
    set found {}
    foreach bar $bars {
        regexp {data-node="([^"]+)"} $bar - node
        regexp {data-value="([^"]+)"} $bar - value
        regexp {data-fc="([^"]+)"} $bar - charge
        lappend found "$node $value [string map {&gt; >} $charge]"
    }
    list [lsort $found] [regexp -all {class="above"} $qcrit_plot] [regexp -all {<title>above 1000 fC</title>} $qcrit_plot]
} -result [list [lsort [list "A 1 [dict get $study qcrit {A 1}]" "B 1 [dict get $study qcrit {B 1}]" "A 0 >1000" "B 0 >1000"]] 2 2]

test dense-plot-well-formed {the plots are SVG documents that open and close} -body {
    lmap text [list $fig11 $fig11_held $qcrit_plot] {
        list [string match {<?xml*<svg xmlns="http://www.w3.org/2000/svg"*</svg>} [string trim $text]] \
            [regexp -all {<svg[ >]} $text] [regexp -all {</svg>} $text]
    }
} -result {{1 1 1} {1 1 1} {1 1 1}}

# Damaged copies of the data file
proc damaged {name pattern replacement} {
    set file [file join $::scratch $name.txt]
    if {![regsub -line -- $pattern $::data_text $replacement text]} {
        error "no line of the data file matches $pattern"
    }
    ngspice::write_file $file $text
    return $file
}

test svg-read-garbled {a garbled line of the data file stops the plotter} -body {
    svg::read_data [damaged garbled "^least $pair_case 1 30 .*\$" "least $pair_case 1 30 1o7"]
} -returnCodes error -match glob -result "svg: *garbled.txt line * is garbled: 'least $pair_case 1 30 1o7'; write the data again with make upset"

test svg-read-undecided {a least charge marked undecided is read, and the plot names it in a note} -body {
    set data [svg::read_data [damaged undecided "^(least $pair_case 1 30 \\S+)\$" "\\1 undecided"]]
    list [dict get $data undecided] [regexp {1 point rests on a run that left a storage node at half the supply} \
        [svg::fig11 $data 1 {tclsh tests/dense.test}]]
} -result [list [list [list $pair_case 30]] 1]

test svg-read-undecided-garbled {a least line with another word after its charge stops the plotter} -body {
    svg::read_data [damaged unsure "^(least $pair_case 1 30 \\S+)\$" "\\1 unsure"]
} -returnCodes error -match glob -result "svg: *unsure.txt line * is garbled: 'least $pair_case 1 30 * unsure'; write the data again with make upset"

test svg-read-truncated {a data file that lacks a least charge stops the plotter} -body {
    svg::read_data [damaged truncated "^least $pair_case 1 60 .*\n" ""]
} -returnCodes error -match glob -result "svg: *truncated.txt gives no least secondary charge of case $pair_case at 60 fC; the file is truncated"

test svg-read-unsigned {a data file that does not say which command wrote it stops the plotter} -body {
    svg::read_data [damaged unsigned {^# written by .*$} "cell dense_pair"]
} -returnCodes error -match glob -result {svg: *unsigned.txt does not say on its first line which command wrote it}

# LIMITS AND FAILED CONTROLS
test dense-cap-stops-first {a cap one run below the count stops the study after the settle runs, before any control} -body {
    set dir [file join $scratch capped]
    set failed [catch {dense::run $pair_bench tt $pair_file $dir $pair_grid 2 89} message]
    list $failed $message [glob -nocomplain -tails -directory $dir control_* q*]
} -result {1 {dense: the cases need up to 90 runs, past the cap of 89; strike fewer cases or give a larger -cap} {}}

test dense-unwritten {a latch that never stored the value strikes no case of it and plots none, never a pass} -body {
    set bench [dict create cell ideal_unwritten storage {N1 1 N2 1 N3 0 Q 1} struck {N2} pairs {{N2 N3}} close {} \
        values {1} start run cap 1]
    set result [dense::run $bench tt [file join $cases ideal_unwritten.cdl] [file join $scratch unwritten] {30 60} 1 100]
    set file [file join $scratch dense_unwritten.txt]
    dense::write_data $file "tclsh tests/dense.test" $result
    set data [svg::read_data $file]
    list [llength [dict get $result runs]] [dict size [dict get $result qcrit]] [dict keys [dict get $result unwritten]] \
        [regexp {Q = 1 is unwritten} [svg::fig11 $data 1 x]] [regexp -all {class="(point|bar)"} [svg::qcrit $data x]]
} -result {0 0 1 1 0}

test dense-cli-no-cap {the command without a cap stops before it reads anything} -body {
    run_command tclsh [file join $root hardening dense.tcl] tt -workers 1
} -result {1 {dense: give the run cap with -cap; the count is printed before any strike}}

# (S2,S4) at Q = 1 on a grid of two charges needs a settle run, a control, 4 grid runs and two
# bisections of 10 runs at worst
test dense-cli-cap {the command on the extracted latch stops one run past its cap, before any strike, and says so} -body {
    set dir [file join $scratch cli]
    set result [run_command tclsh [file join $root hardening dense.tcl] tt -only S2+S4 -values 1 -grid {100 1000} \
        -cap 25 -out [file join $scratch cli.txt] -dir $dir]
    list {*}$result [file exists [file join $scratch cli.txt]] [glob -nocomplain -tails -directory $dir control_* q*]
} -result {1 {dense tt: settled Q = 1 in * s
dense tt: the cases need up to 26 runs, past the cap of 25; strike fewer cases or give a larger -cap} 0 {}} -match glob

test dense-cli-nokit-corner {a corner the spec does not have stops the command} -body {
    run_command tclsh [file join $root hardening dense.tcl] nokit -cap 10
} -result {1 {spec: no corner nokit}}

file delete -force $scratch
cleanupTests
