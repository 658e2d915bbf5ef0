package require Tcl 8.6

set here [file dirname [file normalize [info script]]]

# LISTED MISSES
set misses {}
set list_file [file join $here misses]
if {[file exists $list_file]} {
    set channel [open $list_file r]
    foreach line [split [read $channel] \n] {
        set name [string trim [regsub {#.*} $line {}]]
        if {$name ne ""} {
            lappend misses $name
        }
    }
    close $channel
}

# Installed in each child interpreter before its test file. Every top-level test is
# sorted by the counters that tcltest moves while it runs, and the totals that
# cleanupTests sees are kept, so that a file stopping early or counting otherwise shows.
set recorder {
    package require tcltest
    namespace eval ::tally {
        variable passed {}
        variable failed {}
        variable stack {}
        variable totals {}
    }
    proc ::tally::enter {command op} {
        variable stack
        lappend stack [list $::tcltest::numTests(Passed) $::tcltest::numTests(Failed)]
    }
    proc ::tally::leave {command code result op} {
        variable stack
        lassign [lindex $stack end] passed failed
        set stack [lrange $stack 0 end-1]
        if {$::tcltest::numTests(Failed) > $failed} {
            lappend ::tally::failed [lindex $command 1]
        } elseif {$::tcltest::numTests(Passed) > $passed} {
            lappend ::tally::passed [lindex $command 1]
        }
    }
    trace add execution ::tcltest::test enter ::tally::enter
    trace add execution ::tcltest::test leave ::tally::leave
    proc ::tcltest::cleanupTestsHook {} {
        variable numTests
        set ::tally::totals [list $numTests(Passed) $numTests(Failed)]
    }
}

# RUN EVERY FILE
set passed 0
set failed 0
set failing {}
set missed {}
set mended {}
set ran {}
foreach file [lsort [glob -nocomplain -directory $here *.test]] {
    set child [interp create]
    $child eval [list set argv0 $file]
    $child eval [list set argv $argv]
    $child eval [list set argc [llength $argv]]
    $child eval $recorder
    set stopped [catch {$child eval [list source $file]} message]
    lassign [$child eval {list $::tally::passed $::tally::failed $::tally::totals}] \
        file_passed file_failed totals
    interp delete $child

    set tail [file tail $file]
    if {$stopped} {
        puts "==== $tail stopped: $message"
        lappend failing $tail
    } elseif {![llength $totals]} {
        puts "==== $tail stopped before cleanupTests"
        lappend failing $tail
    } elseif {$totals ne [list [llength $file_passed] [llength $file_failed]]} {
        puts "==== $tail: tcltest counted [join $totals { passed and }] failed,\
            the recorder [llength $file_passed] and [llength $file_failed]"
        lappend failing $tail
    }
    foreach name $file_passed {
        lappend ran $name
        if {$name in $misses} {
            lappend mended $name
        } else {
            incr passed
        }
    }
    foreach name $file_failed {
        lappend ran $name
        if {$name in $misses} {
            lappend missed $name
        } else {
            lappend failing $name
        }
    }
}
set failed [llength $failing]

# SUMMARY
foreach name $failing {
    puts "failed: $name"
}
foreach name $missed {
    puts "miss: $name"
}
foreach name $mended {
    puts "miss now passes: $name"
}
foreach name $misses {
    if {$name ni $ran} {
        puts "miss not run: $name"
    }
}
puts "[llength $missed] listed misses"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
