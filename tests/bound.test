package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root char bound.tcl]
spec::init [file join $root spec eghv.tcl]
char::load_cells
set cases [file join $root tests cases]
set scratch [scratch_dir bound]
file delete -force $scratch
file mkdir $scratch

# An SDC of the case folder with one text replaced, written to the scratch folder
proc changed_sdc {from to} {
    global cases scratch
    set text [read_text [file join $cases bound_clock.sdc]]
    if {[string first $from $text] < 0} {
        error "test: the case SDC has no '$from'"
    }
    set file [file join $scratch changed.sdc]
    ngspice::write_file $file [string map [list $from $to] $text]
    return $file
}

# THE BLOCK'S CLOCKING
test bound-clocking-case {a 40 ns clock with inputs 4 ns after its rising edge closes an open-low latch for 20 ns} -body {
    bound::clocking [file join $cases bound_clock.sdc]
} -result {period_ns 40 closed_ns 20.0 turn_ns 4}

test bound-clocking-block {the block's own constraints are read} -body {
    dict get [bound::clocking [file join $root blocks eghv_ctrl.sdc]] period_ns
} -result 40

test bound-clocking-missing {a missing SDC fails} -body {
    bound::clocking [file join $scratch none.sdc]
} -returnCodes error -match glob -result {bound: cannot read the block's constraints *none.sdc*}

test bound-clocking-no-clock {an SDC with no clock fails} -body {
    bound::clocking [changed_sdc {create_clock} {# create_clock}]
} -returnCodes error -match glob -result {bound: *changed.sdc has 0 create_clock lines, where one clock is read}

test bound-clocking-two-clocks {an SDC with two clocks fails} -body {
    bound::clocking [changed_sdc {create_clock -name clk -period 40 [get_ports clk]} \
        "create_clock -name clk -period 40 \[get_ports clk\]\ncreate_clock -name other -period 30 \[get_ports other\]"]
} -returnCodes error -match glob -result {bound: *changed.sdc has 2 create_clock lines, where one clock is read}

test bound-clocking-waveform {a clock with its own waveform is refused} -body {
    bound::clocking [changed_sdc {-period 40} {-period 40 -waveform {0 10}}]
} -returnCodes error -match glob -result {bound: *gives the clock a -waveform, which is not read; give the default waveform}

test bound-clocking-garbled-period {a period that is no number fails} -body {
    bound::clocking [changed_sdc {-period 40} {-period 4O}]
} -returnCodes error -match glob -result {bound: *changed.sdc gives no period in 'create_clock -name clk -period 4O*}

test bound-clocking-no-delay {an SDC with no input delay fails} -body {
    bound::clocking [changed_sdc {set_input_delay 4} {# set_input_delay 4}]
} -returnCodes error -match glob -result {bound: *changed.sdc gives 0 input delays, where one delay for every input is read}

test bound-clocking-two-delays {two different input delays fail} -body {
    bound::clocking [changed_sdc {set_input_delay 4 -clock clk [get_ports {a}]} \
        "set_input_delay 4 -clock clk \[get_ports {a}\]\nset_input_delay 5 -clock clk \[get_ports {b}\]"]
} -returnCodes error -match glob -result {bound: *changed.sdc gives 2 input delays, where one delay for every input is read}

test bound-clocking-garbled-delay {an input delay that is no number fails} -body {
    bound::clocking [changed_sdc {set_input_delay 4} {set_input_delay four}]
} -returnCodes error -match glob -result {bound: *has the input delay 'four', which is no number}

# The delay must lie inside the high half of the clock, 0 to 20 ns here
test bound-clocking-delay-limits {an input delay just inside the high half passes, at its ends it fails} -body {
    list [dict get [bound::clocking [changed_sdc {set_input_delay 4} {set_input_delay 19.999}]] turn_ns] \
        [catch {bound::clocking [changed_sdc {set_input_delay 4} {set_input_delay 20}]}] \
        [catch {bound::clocking [changed_sdc {set_input_delay 4} {set_input_delay 0}]}] \
        [dict get [bound::clocking [changed_sdc {set_input_delay 4} {set_input_delay 0.001}]] turn_ns]
} -result {19.999 1 1 0.001}

# EVENTS OF A WIDTH RUN
# The control lines of a width run give t_shut, t_data and t_open; evaluated with ramps of 0.5 ns
# and 1 ns they must put D 4 ns and the opening edge 20 ns after the centre of the closing edge.
proc event_times {clocking x} {
    set values [dict create cramp_v 0.5e-9 dramp_v 1e-9 x $x]
    foreach line [char::event_lines width $clocking] {
        if {![regexp {^let (\w+) = (.*)$} $line - name formula]} {
            error "test: no let line: $line"
        }
        foreach known [lsort -decreasing [dict keys $values]] {
            regsub -all "\\m$known\\M" $formula "\[dict get \$values $known\]" formula
        }
        dict set values $name [expr [subst $formula]]
    }
    return [lmap name {t_shut t_data t_open t_clock} {format %.4f [expr {[dict get $values $name] * 1e9}]}]
}

test bound-events-block {the block's clocking turns D and opens the latch at its own times} -body {
    event_times {closed_ns 20 turn_ns 4} 3.0
} -result {0.4500 4.4500 20.4500 23.4500}

test bound-events-default {with no clocking the width run keeps the characteriser's short closed phase} -body {
    lassign [event_times "" 3.0] shut data open
    list [expr {$open - $shut < 5.0}] [expr {$data > $shut}]
} -result {1 1}

test bound-events-overlap {a D edge within a ramp of a clock edge is refused} -body {
    lassign [latch::body [file join $cases char_latch_ideal.cdl] char_latch_ideal] - body
    char::search_deck char_latch_ideal tt $body {output Q data D clock CLK open 0} width fall \
        {{0 0 2.5 2.5 0.3}} "" {closed_ns 20 turn_ns 4}
} -returnCodes error -match glob -result {char: the clocking {closed_ns 20 turn_ns 4} puts the D edge within a ramp of a clock edge at clock slew 2.5 ns and data slew 2.5 ns}

# THE SLOW LIBERTY
# The case latch opens while G is high; at 0.4 ns and 5 fF its tables give setup 2.5 and 5 ns,
# D to Q 2.9 and 1 ns, the opening edge 0.2 and 0.3 ns and the pulse 3 ns (tests/compare.test).
test bound-promised-case {every figure of the case latch at 0.4 ns and 5 fF} -body {
    set promised [bound::promised [liberty::read [file join $cases compare_latch.lib] bound] case_latch \
        {output Q data D clock G open 1} 0.4 0.005]
    lmap key {setup_rise setup_fall d_rise d_fall c_rise c_fall width} {
        format %.4g [dict get $promised $key]
    }
} -result {2.5 5 2.9 1 0.2 0.3 3}

test bound-promised-no-width {a Liberty without the pulse width fails} -body {
    set text [string map {min_pulse_width combinational} [read_text [file join $cases compare_latch.lib]]]
    bound::promised [liberty::parse $text changed.lib bound] case_latch {output Q data D clock G open 1} 0.4 0.005
} -returnCodes error -result {bound: changed.lib: no min_pulse_width timing of case_latch/G from G}

test bound-slow-corner {the slow corner is ss, and a condition with slow transistors is no corner} -body {
    spec::condition ss ss 3.0 25
    list [spec::slow_corner] [spec::corner [spec::slow_corner] lib] [spec::corner_names]
} -result {ss lib/eghv_slow_3p00V_125C.lib {tt ss}}

# MARGINS
set promised {setup_rise 4.0 setup_fall 16.0 width 16.0}
test bound-margins-values {margins are the Liberty's and the block's figures less the measured ones} -body {
    bound::margins {setup_rise 2.0 setup_fall 12.0 width_rise 2.5 width_fall 12.5} $promised 20.0
} -result {pulse_margin_ns 3.5 setup_margin_ns 2.0 block_margin_ns 7.5}

test bound-margins-wider-write {the wider write counts, whichever value it writes} -body {
    list [dict get [bound::margins {setup_rise 2.0 setup_fall 12.0 width_rise 13.0 width_fall 12.5} $promised 20.0] pulse_margin_ns] \
        [dict get [bound::margins {setup_rise 2.0 setup_fall 12.0 width_rise 12.5 width_fall 13.0} $promised 20.0] pulse_margin_ns]
} -result {3.0 3.0}

test bound-margins-lesser-setup {the lesser setup margin counts, whichever edge it is} -body {
    list [dict get [bound::margins {setup_rise 3.5 setup_fall 12.0 width_rise 2.5 width_fall 12.5} $promised 20.0] setup_margin_ns] \
        [dict get [bound::margins {setup_rise 2.0 setup_fall 15.5 width_rise 2.5 width_fall 12.5} $promised 20.0] setup_margin_ns]
} -result {0.5 0.5}

# The rows hold each margin at 0 or more: a figure 1 ps past the Liberty or the low phase gives -0.001
test bound-margins-just-past {a write 1 ps past the Liberty or the low phase gives a margin of -1 ps} -body {
    set margins [bound::margins {setup_rise 4.001 setup_fall 16.001 width_rise 2.0 width_fall 16.001} \
        {setup_rise 4.0 setup_fall 16.0 width 16.0} 16.0]
    lmap key {pulse_margin_ns setup_margin_ns block_margin_ns} {format %.3f [dict get $margins $key]}
} -result {-0.001 -0.001 -0.001}

# 15.66261 ns is written 15.6626 in the Liberty, so the search that made that entry leaves 0
test bound-margins-rounding {a measured figure that the Liberty would write as its own entry leaves a margin of 0} -body {
    set margins [bound::margins {setup_rise 4.48825 setup_fall 15.66261 width_rise 4.4 width_fall 15.88924} \
        {setup_rise 4.48825 setup_fall 15.6626 width 15.8892} 20.0]
    list [dict get $margins setup_margin_ns] [dict get $margins pulse_margin_ns]
} -result {0.0 0.0}

# CONDITIONS
test bound-condition {a condition takes the base corner with another process, supply and temperature} -body {
    set name [spec::condition ss ff 3.3 -40]
    list $name [spec::corner $name models] [spec::corner $name vdd] [spec::corner $name temp] [spec::corner $name lib] \
        [expr {$name in [spec::corner_names]}]
} -result {ss_ff_3.3V_-40C mos_ff 3.3 -40 lib/eghv_slow_3p00V_125C.lib 0}

test bound-condition-refusals {an unknown base, process or a garbled supply fails} -body {
    list [catch {spec::condition ss_ff_3.3V_-40C tt 3.3 25} z] $z [catch {spec::condition xx tt 3.3 25} a] $a [catch {spec::condition tt xy 3.3 25} b] $b \
        [catch {spec::condition tt tt 3,3 25} c] $c [catch {spec::condition tt tt 0 25} d] $d
} -result {1 {spec: no corner ss_ff_3.3V_-40C} 1 {spec: no corner xx} 1 {spec: 'xy' is no process; give tt, ss, ff, sf or fs} 1 {spec: the vdd '3,3' of a condition of tt is no number} 1 {spec: the supply 0 V of a condition of tt is not positive}}

# COMMAND LINE
test bound-settings-missing {an option that neither the command nor signoff gives fails} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set failed [catch {bound::settings {eg_rhllat_1 -corner tt -process tt -vdd 3.3 -temp 25 -netlist x.spice}} message]
    array set ::env $saved
    list $failed $message
} -result {1 {bound: give -dir, or run the bench through signoff, which sets SIGNOFF_DIR}}

test bound-settings-unknown {an unknown option fails} -body {
    bound::settings {eg_rhllat_1 -corners tt}
} -returnCodes error -result {bound: unknown option -corners; give -corner, -process, -vdd, -temp, -netlist, -dir}

test bound-cli-no-latch {a cell that is no latch is refused} -body {
    run_command tclsh [file join $root char bound.tcl] eg_inv_1 -corner tt -process tt -vdd 3.3 -temp 25 \
        -netlist x.spice -dir $scratch
} -result {1 {bound: eg_inv_1 is no latch of spec/cells.tcl}}

# SECOND SIMULATION
# The least low pulse that writes a 0 over a held 1 after the block's clocking, at tt on the
# extracted latch, against a plain deck written here: 10 % wider it writes every storage node and
# Q, 10 % narrower it does not, read 10 ns after the closing edge as the characteriser reads them.
proc plain_width_run {dir body width clocking vdd} {
    set ramp [expr {0.4 / 0.6}]
    set shut [expr {0.2 + $ramp / 2.0}]
    set data [expr {$shut + [dict get $clocking turn_ns]}]
    set open [expr {$shut + [dict get $clocking closed_ns]}]
    set close [expr {$open + $width}]
    set end [expr {$close + 10.0}]
    set clock [list 0 0]
    foreach {time level} [list $shut $vdd $open 0 $close $vdd] {
        lappend clock [format %.4fn [expr {$time - $ramp / 2.0}]] [expr {$level ? 0 : $vdd}] \
            [format %.4fn [expr {$time + $ramp / 2.0}]] $level
    }
    set lines [list "* plain width run at $width ns" [ngspice::header "plain width run" tt {}] "vvdd VDD 0 $vdd" "vvss VSS 0 0" \
        "vclk CLK 0 pwl([join $clock { }])" \
        "vd D 0 pwl(0 $vdd [format %.4fn [expr {$data - $ramp / 2.0}]] $vdd [format %.4fn [expr {$data + $ramp / 2.0}]] 0)" \
        "cq Q 0 5f" $body \
        ".nodeset v(S1)=$vdd v(S4)=$vdd v(S5)=$vdd v(S8)=$vdd v(S2)=1 v(S6)=1 v(S3)=0 v(S7)=0 v(Q)=$vdd" \
        ".control" "set num_threads=1" "tran 1p [format %.4f [expr {$end + 0.05}]]n 0 50p"]
    foreach node {S1 S2 S3 S4 S5 S6 S7 S8 Q} {
        lappend lines "meas tran e_$node find v($node) at=[format %.4f $end]n" "echo \"end $node \$&e_$node\""
    }
    lappend lines ".endc" ".end"
    set deck plain_[format %.0f [expr {$width * 1000}]].sp
    ngspice::write_file [file join $dir $deck] "[join $lines \n]\n"
    set ends [dict create]
    foreach row [ngspice::rows [ngspice::run $dir $deck] end 1 1 test] {
        dict set ends {*}$row
    }
    set band [expr {0.05 * $vdd}]
    set wrong {}
    dict for {node level} [latch::levels 0] {
        set v [dict get $ends $node]
        if {$level ? $v <= $vdd / 2.0 + $band : $v >= $vdd / 2.0 - $band} {
            lappend wrong $node
        }
    }
    return $wrong
}

test bound-second-simulation {a plain deck writes the 0 with a pulse 10 % wider than the bench's and not 10 % narrower} -body {
    set netlist [file join $root build extracted eg_rhllat_1.spice]
    if {![file readable $netlist]} {
        error "test: no extracted netlist build/extracted/eg_rhllat_1.spice (run make first)"
    }
    set dir [file join $scratch second]
    file mkdir $dir
    ngspice::spiceinit $dir
    set latch [dict get $char::latches eg_rhllat_1]
    set clocking [bound::clocking [file join $root blocks eghv_ctrl.sdc]]
    set promised [bound::promised [liberty::read [file join $root [spec::corner [spec::slow_corner] lib]] bound] eg_rhllat_1 $latch 0.4 0.005]
    lassign [bound::measure [file join $dir bench] eg_rhllat_1 tt $netlist $latch $promised 0.4 $clocking ""] measured
    set width [dict get $measured width_fall]
    lassign [latch::body $netlist eg_rhllat_1] - body
    list [plain_width_run $dir $body [expr {1.1 * $width}] $clocking 3.3] \
        [expr {[llength [plain_width_run $dir $body [expr {0.9 * $width}] $clocking 3.3]] > 0}]
} -result {{} 1}

file delete -force $scratch
cleanupTests
