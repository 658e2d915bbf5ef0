set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]

namespace eval char {
    variable runs 0       ;# ngspice processes
    variable analyses 0   ;# transient and operating-point analyses
    variable half_period 20e-9
    variable start 1e-9
}

# KIT SET-UP
proc char::kit_paths {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "char: PDK_ROOT is not set"
    }
    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set models [file join $kit models cornerMOShv.lib]
    if {![file readable $models]} {
        error "char: no thick-oxide models at $models"
    }
    return [list $kit $models]
}

proc char::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc char::spiceinit {dir} {
    lassign [char::kit_paths] kit
    set lines {}
    foreach model {psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi} {
        lappend lines "osdi '[file join $kit osdi $model]'"
    }
    char::write_file [file join $dir .spiceinit] "[join $lines \n]\n"
}

proc char::run_ngspice {dir deck} {
    variable runs
    incr runs
    set path [file join $dir $deck]
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b $deck 2>@1} output]
    cd $here
    char::write_file $path.out $output
    if {$failed && ![regexp {point|leak} $output]} {
        error "char: ngspice failed on $path: [string range $output end-600 end]"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line]} {
            error "char: ngspice reported '$line' on $path"
        }
    }
    return $output
}

proc char::header {cell corner netlist} {
    lassign [char::kit_paths] kit models
    set settings [spec::corner $corner]
    return [join [list \
        "* eghv characterisation of $cell at $corner" \
        ".lib \"$models\" [dict get $settings models]" \
        ".include \"$netlist\"" \
        ".temp [dict get $settings temp]" \
        ".options reltol=1e-4" \
        ".param vdd=[dict get $settings vdd]"] \n]
}

# Instance line with the schematic's port order
proc char::instance {cell ports names} {
    set nodes {}
    foreach {port direction} $ports {
        lappend nodes [dict get $names $port]
    }
    return "xdut [join $nodes { }] $cell"
}

# ARC RUN
# One ngspice process sweeps the whole slew and load grid for one arc and one side vector.
proc char::run_arc {dir cell corner netlist ports arc side} {
    variable analyses
    variable half_period
    variable start
    lassign $arc input output sense
    set vdd [spec::corner $corner vdd]
    set slews [spec::get slew_index_ns]
    set loads [spec::get load_index_pf]
    set t2 [expr {$start + $half_period}]
    set stop [expr {$start + 2 * $half_period}]

    set names [dict create VDD vdd VSS 0]
    set lines [list [char::header $cell $corner $netlist] \
        ".param slew=1n load=1f ramp={slew/0.6}" \
        "vvdd vdd 0 {vdd}" \
        "vin in 0 pwl(0 0 $start 0 {$start+ramp} {vdd} $t2 {vdd} {$t2+ramp} 0)"]
    foreach {port direction} $ports {
        if {$port eq "VDD" || $port eq "VSS"} {
            continue
        }
        if {$port eq $input} {
            dict set names $port in
        } elseif {$port eq $output} {
            dict set names $port out
        } elseif {[dict exists $side $port]} {
            dict set names $port side_$port
            lappend lines "v_$port side_$port 0 [expr {[dict get $side $port] ? "{vdd}" : "0"}]"
        } else {
            dict set names $port other_$port
        }
    }
    lappend lines [char::instance $cell $ports $names] "cload out 0 {load}" ".control" "set num_threads=1"

    set mid [expr {$vdd * 0.5}]
    set low [expr {$vdd * 0.2}]
    set high [expr {$vdd * 0.8}]
    set first [expr {$sense eq "positive_unate" ? "rise" : "fall"}]
    set second [expr {$sense eq "positive_unate" ? "fall" : "rise"}]
    set fields {d1 s1 d2 s2 q1 q2 i1 i2 qin1 qin2 v1 v2}
    set before_t2 [expr {$t2 - 0.1e-9}]
    set before_stop [expr {$stop - 0.1e-9}]
    for {set i 0} {$i < [llength $slews]} {incr i} {
        for {set j 0} {$j < [llength $loads]} {incr j} {
            set slew [lindex $slews $i]
            set load [lindex $loads $j]
            set ramp [expr {$slew * 1e-9 / 0.6}]
            set step [expr {min(10e-12, max(0.5e-12, $ramp / 50.0))}]
            incr analyses
            lappend lines \
                "alterparam slew=${slew}n" "alterparam load=${load}p" "reset" \
                "tran 1p $stop 0 $step" \
                "meas tran d1 trig v(in) val=$mid rise=1 targ v(out) val=$mid $first=1" \
                "meas tran s1 trig v(out) val=[expr {$first eq "rise" ? $low : $high}] $first=1 targ v(out) val=[expr {$first eq "rise" ? $high : $low}] $first=1" \
                "meas tran d2 trig v(in) val=$mid fall=1 targ v(out) val=$mid $second=1" \
                "meas tran s2 trig v(out) val=[expr {$second eq "rise" ? $low : $high}] $second=1 targ v(out) val=[expr {$second eq "rise" ? $high : $low}] $second=1" \
                "meas tran q1 integ i(vvdd) from=$start to=$t2" \
                "meas tran q2 integ i(vvdd) from=$t2 to=$stop" \
                "meas tran i1 find i(vvdd) at=$before_t2" \
                "meas tran i2 find i(vvdd) at=$before_stop" \
                "meas tran qin1 integ i(vin) from=$start to=$t2" \
                "meas tran qin2 integ i(vin) from=$t2 to=$stop" \
                "meas tran v1 find v(out) at=$before_t2" \
                "meas tran v2 find v(out) at=$before_stop" \
                "echo \"point $i $j [join [lmap f $fields {string cat {$&} $f}] { }]\"" \
                "destroy all"
        }
    }
    lappend lines ".endc" ".end"
    set deck arc_${input}_[join [lmap {k v} $side {string cat $k $v}] _].sp
    char::write_file [file join $dir $deck] "[join $lines \n]\n"
    set output [char::run_ngspice $dir $deck]
    set points [char::parse_points $output $fields $slews $loads]

    # SETTLING AND FIGURES
    set rail1 [expr {$first eq "rise" ? $vdd : 0.0}]
    set rail2 [expr {$second eq "rise" ? $vdd : 0.0}]
    set figures [dict create]
    dict for {key values} $points {
        lassign [split $key ,] i j
        dict with values {
            char::check_settled "$cell/$output after $input rose (point $key)" $v1 $rail1 $vdd
            char::check_settled "$cell/$output after $input fell (point $key)" $v2 $rail2 $vdd
            set load [expr {[lindex $loads $j] * 1e-12}]
            set energy1 [expr {-$vdd * $q1 + $vdd * $i1 * ($t2 - $start) - ($first eq "rise" ? $load * $vdd * $vdd : 0)}]
            set energy2 [expr {-$vdd * $q2 + $vdd * $i2 * ($stop - $t2) - ($second eq "rise" ? $load * $vdd * $vdd : 0)}]
            dict set figures $key delay_$first [expr {$d1 * 1e9}]
            dict set figures $key slew_$first [expr {$s1 * 1e9}]
            dict set figures $key energy_$first [expr {$energy1 * 1e12}]
            dict set figures $key delay_$second [expr {$d2 * 1e9}]
            dict set figures $key slew_$second [expr {$s2 * 1e9}]
            dict set figures $key energy_$second [expr {$energy2 * 1e12}]
            dict set figures $key cap_rise [expr {abs($qin1) / $vdd * 1e12}]
            dict set figures $key cap_fall [expr {abs($qin2) / $vdd * 1e12}]
        }
    }
    return $figures
}

# LEAKAGE
proc char::run_leakage {dir cell corner netlist ports inputs} {
    variable analyses
    set vdd [spec::corner $corner vdd]
    set names [dict create VDD vdd VSS 0]
    set lines [list [char::header $cell $corner $netlist] "vvdd vdd 0 {vdd}"]
    foreach {port direction} $ports {
        if {$port in {VDD VSS}} {
            continue
        }
        dict set names $port n_$port
        if {$port in $inputs} {
            lappend lines "v_$port n_$port 0 dc 0"
        }
    }
    lappend lines [char::instance $cell $ports $names] ".control" "set num_threads=1"
    set vectors [char::vectors $inputs]
    set k 0
    foreach vector $vectors {
        dict for {port value} $vector {
            lappend lines "alter v_$port dc = [expr {$value ? $vdd : 0}]"
        }
        incr analyses
        lappend lines "op" "let ileak = vvdd#branch" "echo \"point $k 0 \$&ileak\"" "destroy all"
        incr k
    }
    lappend lines ".endc" ".end"
    char::write_file [file join $dir leakage.sp] "[join $lines \n]\n"
    set output [char::run_ngspice $dir leakage.sp]
    set points [char::parse_points $output {ileak} [lrepeat [llength $vectors] x] {x}]
    set result {}
    set k 0
    foreach vector $vectors {
        set current [dict get $points $k,0 ileak]
        lappend result $vector [expr {-$current * $vdd * 1e9}]
        incr k
    }
    return $result
}

# LIBERTY FRAGMENT
proc char::when {vector} {
    set terms {}
    dict for {port value} $vector {
        lappend terms [expr {$value ? $port : "!$port"}]
    }
    return [join $terms &]
}

proc char::table_rows {figures name slews loads} {
    set rows {}
    for {set i 0} {$i < [llength $slews]} {incr i} {
        set row {}
        for {set j 0} {$j < [llength $loads]} {incr j} {
            lappend row [dict get $figures $i,$j $name]
        }
        lappend rows $row
    }
    return $rows
}

proc char::area {cell} {
    variable root
    set lef [file join $root build lef $cell.lef]
    if {![file readable $lef]} {
        error "char: no abstract build/lef/$cell.lef for the area of $cell"
    }
    set channel [open $lef r]
    set text [read $channel]
    close $channel
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> width height]} {
        error "char: build/lef/$cell.lef has no SIZE"
    }
    return [format %.4f [expr {$width * $height}]]
}

proc char::characterise {cell corner} {
    variable root
    variable runs
    variable analyses
    set started [clock milliseconds]
    set dir [file join $root build char $corner $cell]
    set fragment [file join $root build char $corner $cell.lib]
    file delete -force $dir $fragment
    file mkdir $dir

    set lines [list "  cell ($cell) \{" "    area : [char::area $cell];"]
    if {[char::is_physical $cell]} {
        lappend lines "  \}"
        char::write_file $fragment "[join $lines \n]\n"
        return [list 0 0 [expr {[clock milliseconds] - $started}]]
    }

    set netlist [file join $root build extracted $cell.spice]
    if {![file readable $netlist]} {
        error "char: no extracted netlist build/extracted/$cell.spice (run signoff extract)"
    }
    set ports [char::schematic_ports [file join $root cdl $cell.cdl]]
    lassign [char::split_ports $ports] inputs outputs
    set functions [char::outputs $cell]
    foreach output $outputs {
        if {![dict exists $functions $output]} {
            error "char: output $output of $cell has no function in char/cells.tcl"
        }
    }
    char::spiceinit $dir
    set slews [spec::get slew_index_ns]
    set loads [spec::get load_index_pf]

    # LEAKAGE
    set leakage [char::run_leakage $dir $cell $corner $netlist $ports $inputs]
    set total 0.0
    foreach {vector power} $leakage {
        set total [expr {$total + $power}]
    }
    lappend lines "    cell_leakage_power : [format %.6g [expr {$total / ([llength $leakage] / 2)}]];"
    foreach {vector power} $leakage {
        if {[dict size $vector]} {
            lappend lines "    leakage_power () \{" "      value : [format %.6g $power];" "      when : \"[char::when $vector]\";" "    \}"
        }
    }

    # ARCS
    set caps [dict create]
    set pin_lines {}
    foreach output $outputs {
        set expression [dict get $functions $output]
        set group [list "    pin ($output) \{" "      direction : \"output\";" "      function : \"$expression\";"]
        set arcs [char::arcs $inputs $expression $output]
        if {[llength $arcs]} {
            lappend group "      max_capacitance : [lindex $loads end];"
        }
        foreach arc $arcs {
            lassign $arc input - sense sides
            if {$sense eq "non_unate"} {
                error "char: arc $input to $output of $cell is non-unate, which the characteriser does not handle"
            }
            set figures {}
            foreach side $sides {
                set figures [char::worst $figures [char::run_arc $dir $cell $corner $netlist $ports $arc $side]]
            }
            lappend group "      timing () \{" "        related_pin : \"$input\";" "        timing_sense : $sense;" "        timing_type : combinational;"
            foreach {table name} {cell_rise delay_rise rise_transition slew_rise cell_fall delay_fall fall_transition slew_fall} {
                lappend group [char::format_table 8 $table delay_5x5 $slews $loads [char::table_rows $figures $name $slews $loads]]
            }
            lappend group "      \}" "      internal_power () \{" "        related_pin : \"$input\";"
            foreach {table name} {rise_power energy_rise fall_power energy_fall} {
                lappend group [char::format_table 8 $table energy_5x5 $slews $loads [char::table_rows $figures $name $slews $loads]]
            }
            lappend group "      \}"
            set middle [expr {[llength $slews] / 2}]
            foreach edge {rise fall} {
                set value [dict get $figures $middle,0 cap_$edge]
                if {![dict exists $caps $input $edge] || $value > [dict get $caps $input $edge]} {
                    dict set caps $input $edge $value
                }
            }
        }
        lappend group "    \}"
        lappend pin_lines {*}$group
    }
    foreach input $inputs {
        if {![dict exists $caps $input]} {
            error "char: input $input of $cell reaches no output, so its capacitance was not measured"
        }
        set rise [dict get $caps $input rise]
        set fall [dict get $caps $input fall]
        lappend lines "    pin ($input) \{" "      direction : \"input\";" \
            "      capacitance : [format %.6g [expr {($rise + $fall) / 2.0}]];" \
            "      rise_capacitance : [format %.6g $rise];" "      fall_capacitance : [format %.6g $fall];" \
            "      max_transition : [lindex $slews end];" "    \}"
    }
    lappend lines {*}$pin_lines "  \}"
    char::write_file $fragment "[join $lines \n]\n"
    return [list $runs $analyses [expr {[clock milliseconds] - $started}]]
}

# COMMAND LINE
if {[info script] eq $::argv0} {
    lassign $argv cell corner
    if {[catch {
        if {[llength $argv] != 2} {
            error "char: usage: tclsh char/characterise.tcl CELL CORNER"
        }
        spec::init [file join $root spec eghv.tcl]
        if {$corner ni [spec::corner_names]} {
            error "char: unknown corner '$corner' (known: [spec::corner_names])"
        }
        char::load_cells
        if {![file readable [file join $root cdl $cell.cdl]]} {
            error "char: unknown cell '$cell' (no cdl/$cell.cdl)"
        }
        lassign [char::characterise $cell $corner] runs analyses milliseconds
    } message]} {
        puts stderr $message
        file delete -force [file join $root build char $corner $cell.lib]
        exit 1
    }
    puts [format "char: %s at %s, %d ngspice runs, %d analyses, %.1f s" $cell $corner $runs $analyses [expr {$milliseconds / 1000.0}]]
}
