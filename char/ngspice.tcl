namespace eval ngspice {
    variable runs 0   ;# ngspice processes started
}

source [file join [file dirname [file dirname [file normalize [info script]]]] spec load.tcl]

# KIT SET-UP
proc ngspice::kit_paths {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "ngspice: PDK_ROOT is not set (set it to the folder that holds ihp-sg13g2)"
    }
    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set models [file join $kit models cornerMOShv.lib]
    if {![file readable $models]} {
        error "ngspice: no thick-oxide models at $models (set PDK_ROOT to the folder that holds ihp-sg13g2)"
    }
    return [list $kit $models]
}

proc ngspice::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The kit's compiled device models, loaded by every run started in DIR
proc ngspice::spiceinit {dir} {
    lassign [ngspice::kit_paths] kit
    set lines {}
    foreach model {psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi} {
        lappend lines "osdi '[file join $kit osdi $model]'"
    }
    ngspice::write_file [file join $dir .spiceinit] "[join $lines \n]\n"
}

# Models, netlists, temperature and supply of one corner
proc ngspice::header {title corner netlists} {
    lassign [ngspice::kit_paths] kit models
    set settings [spec::corner $corner]
    set lines [list "* $title" ".lib \"$models\" [dict get $settings models]"]
    foreach netlist $netlists {
        lappend lines ".include \"$netlist\""
    }
    lappend lines ".temp [dict get $settings temp]" ".options reltol=1e-4" ".param vdd=[dict get $settings vdd]"
    return [join $lines \n]
}

# The models, temperature and supply that signoff gives a command bench in SIGNOFF_HEADER, or
# else those of CORNER
proc ngspice::bench_header {title corner} {
    global env
    if {[info exists env(SIGNOFF_HEADER)] && $env(SIGNOFF_HEADER) ne ""} {
        if {![file readable $env(SIGNOFF_HEADER)]} {
            error "ngspice: cannot read the header $env(SIGNOFF_HEADER) that signoff gave"
        }
        return [join [list "* $title" ".include \"$env(SIGNOFF_HEADER)\"" ".options reltol=1e-4"] \n]
    }
    return [ngspice::header $title $corner {}]
}

# RUN
# Runs DECK in DIR in batch mode and keeps its output beside it as DECK.out. The first error
# line, or else a non-zero exit status, fails the run in one line. ngspice exits with 0 after
# a failed measurement, so the error lines are read whatever the status.
proc ngspice::run {dir deck} {
    variable runs
    incr runs
    set path [file join $dir $deck]
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b $deck 2>@1} output options]
    cd $here
    ngspice::write_file $path.out $output
    set status ""
    if {$failed} {
        set status [lrange [dict get $options -errorcode] 0 2]
    }
    ngspice::check $path $output $status
    return $output
}

# Fails on the first error line of a run's OUTPUT, or else on its exit STATUS (a Tcl
# errorcode such as {CHILDSTATUS pid 1}, empty for a clean exit)
proc ngspice::check {path output status} {
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line]} {
            error "ngspice: $path reported '[string trim $line]' (the whole log is in $path.out)"
        }
    }
    if {$status ne ""} {
        lassign $status kind - code
        switch -- $kind {
            CHILDSTATUS {
                error "ngspice: $path ended with status $code (the whole log is in $path.out)"
            }
            CHILDKILLED {
                error "ngspice: $path was stopped by $code (the whole log is in $path.out)"
            }
        }
        error "ngspice: $path could not be run: [lindex [split [string trim $output] \n] end]"
    }
}

# Runs every deck of DECKS in DIR, at most WORKERS at a time, one ngspice process each, and
# returns their outputs in the order of DECKS. Every run is waited for before the first
# failure, in the order of DECKS, is raised.
proc ngspice::run_many {dir decks workers} {
    variable runs
    variable pending
    variable finished
    if {![string is integer -strict $workers] || $workers < 1} {
        error "ngspice: workers '$workers' is not a whole number of one or more"
    }
    if {[llength [lsort -unique $decks]] != [llength $decks]} {
        error "ngspice: a deck is named twice in '$decks'; give every run a deck of its own"
    }
    set pending $decks
    set finished [dict create]
    set active 0
    while {[llength $pending] || $active} {
        while {$active < $workers && [llength $pending]} {
            set deck [lindex $pending 0]
            set pending [lrange $pending 1 end]
            incr runs
            set channel [open |[list sh -c "cd \"\$1\" && exec ngspice -b \"\$2\" 2>&1" sh $dir $deck] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list ngspice::_collect $channel $deck ""]
            incr active
        }
        vwait ngspice::finished
        set active [expr {[llength $decks] - [llength $pending] - [dict size $finished]}]
    }
    set outputs {}
    foreach deck $decks {
        lassign [dict get $finished $deck] output status
        ngspice::write_file [file join $dir $deck].out $output
        lappend outputs $output
    }
    foreach deck $decks {
        lassign [dict get $finished $deck] output status
        ngspice::check [file join $dir $deck] $output $status
    }
    return $outputs
}

proc ngspice::_collect {channel deck text} {
    variable finished
    append text [read $channel]
    if {![eof $channel]} {
        fileevent $channel readable [list ngspice::_collect $channel $deck $text]
        return
    }
    fconfigure $channel -blocking 1
    set status ""
    if {[catch {close $channel} message options]} {
        set status [lrange [dict get $options -errorcode] 0 2]
        if {[lindex $status 0] ni {CHILDSTATUS CHILDKILLED}} {
            set status {}
        }
    }
    dict set finished $deck [list $text $status]
}

# RESULT PARSING
# Lines of KIND as lists of words, each with COUNT numbers after KEYS leading words. A line of
# another length or with a word that is no number fails, as does a run with no line of KIND.
# TOOL begins every message.
proc ngspice::rows {text kind keys count {tool ngspice}} {
    set rows {}
    foreach line [split $text \n] {
        if {[string first "$kind " [string trimleft $line]] != 0} {
            continue
        }
        if {[catch {lrange $line 1 end} words] || [llength $words] != $keys + $count} {
            error "$tool: garbled result line '$line'"
        }
        foreach word [lrange $words $keys end] {
            if {![spec::is_number $word]} {
                error "$tool: a measurement is missing or garbled in '$line'"
            }
        }
        lappend rows $words
    }
    if {![llength $rows]} {
        error "$tool: the run printed no $kind lines"
    }
    return $rows
}

# Reads the 'point' lines of one run into a dict keyed by first and second index.
# Every expected point must be there, each with every field a number.
proc ngspice::parse_points {text fields firsts seconds} {
    set points [dict create]
    foreach line [split $text \n] {
        if {![string match "point *" $line]} {
            continue
        }
        set words [lrange $line 1 end]
        if {[llength $words] != [llength $fields] + 2} {
            error "ngspice: garbled result line '$line'"
        }
        lassign $words i j
        if {![string is integer -strict $i] || ![string is integer -strict $j]} {
            error "ngspice: garbled result line '$line'"
        }
        set values [dict create]
        foreach field $fields value [lrange $words 2 end] {
            if {![spec::is_number $value]} {
                error "ngspice: measurement $field is missing or garbled in '$line'"
            }
            dict set values $field $value
        }
        dict set points $i,$j $values
    }
    for {set i 0} {$i < [llength $firsts]} {incr i} {
        for {set j 0} {$j < [llength $seconds]} {incr j} {
            if {![dict exists $points $i,$j]} {
                error "ngspice: no result for index $i and $j"
            }
        }
    }
    return $points
}
