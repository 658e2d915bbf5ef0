package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root hardening pairs_qa.tcl]
source [file join $root hardening floorplan.tcl]
spec::init [file join $root spec eghv.tcl]

set cases [file join $root tests cases]
set scratch [scratch_dir pairs_qa]
file delete -force $scratch
file mkdir $scratch
set cells [file join $cases pairs_cells.cdl]
set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set layouts [file join $scratch layouts]
set built [lindex [run_command magic -dnull -noconsole -rcfile $rc [file join $cases pairs_layouts.tcl] $layouts] 0]

# The QA as the command line runs it, as {figures report} or an error
proc qa {cell pairs args} {
    global root layouts cells scratch
    set options [dict create -cell $cell -layout [file join $layouts $cell.mag] -cdl $cells -pairs $pairs \
        -work [file join $scratch work_$cell]]
    lassign [run_command tclsh [file join $root hardening pairs_qa.tcl] {*}[dict merge $options $args]] failed output
    if {$failed} {
        error $output
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line - name value]} {
            dict set figures $name $value
        }
    }
    return [list $figures $output]
}

proc figures {cell pairs args} {
    return [lindex [qa $cell $pairs {*}$args] 0]
}

proc lines {cell pairs kind args} {
    return [lsearch -all -inline -glob [split [lindex [qa $cell $pairs {*}$args] 1] \n] "$kind *"]
}

test pairs-qa-layouts {the small layouts build in Magic} -body {
    list $built [lsort [lmap file [glob -directory $layouts *.mag] {file rootname [file tail $file]}]]
} -result {0 {qa_bands qa_facing_apart qa_facing_shared qa_gap_199 qa_gap_200 qa_mismatch qa_open_300 qa_short_strip qa_unequal qa_writer}}

# SPACING AND TAPS
test pairs-qa-gap-200 {drains exactly 2.0 um apart across a full strip meet the rule} -body {
    set figures [figures qa_gap_200 {{A B}}]
    list $figures [expr {[dict get $figures spacing_min_um] >= [spec::get pair_spacing]}]
} -result {{untapped 0 spacing_min_um 2.000 pairs 1 missing 0} 1}

test pairs-qa-gap-199 {drains 1.99 um apart across a full strip fail the spacing} -body {
    set figures [figures qa_gap_199 {{A B}}]
    list $figures [expr {[dict get $figures spacing_min_um] >= [spec::get pair_spacing]}]
} -result {{untapped 0 spacing_min_um 1.990 pairs 1 missing 0} 0}

test pairs-qa-open {drains 3 um apart with no strip between are untapped} -body {
    figures qa_open_300 {{A B}}
} -result {untapped 1 spacing_min_um 3.000 pairs 1 missing 0}

test pairs-qa-short-strip {a strip that stops 0.10 um short of the drains' top leaves them untapped} -body {
    lines qa_short_strip {{A B}} guarded
} -result {{guarded A B 3.000 untapped}}

test pairs-qa-unequal {of 2.5 and 3.0 um the lesser is the least spacing} -body {
    figures qa_unequal {{A B} {C D}}
} -result {untapped 0 spacing_min_um 2.500 pairs 2 missing 0}

test pairs-qa-unequal-reversed {the same with the pairs listed the other way round} -body {
    figures qa_unequal {{C D} {A B}}
} -result {untapped 0 spacing_min_um 2.500 pairs 2 missing 0}

test pairs-qa-bands {a node that drains both bands, facing its partner across the band gap, fails} -body {
    lines qa_bands {{A B}} guarded
} -result {{guarded A B 1.240 untapped}}

# DRAINS
test pairs-qa-writer {both ends of a writer gated by CLK are drains in one CDL order} -body {
    lines qa_writer {{DBUF Y}} guarded
} -result {{guarded DBUF Y 2.500 tapped}}

test pairs-qa-writer-swapped {the same with the writer's ends in the other CDL order} -body {
    lines qa_writer {{DBUF Y}} guarded -cdl [file join $cases pairs_writer_swapped.cdl]
} -result {{guarded DBUF Y 2.500 tapped}}

test pairs-qa-facing-apart {a source facing its drain across the device's own channel is outside the rule} -body {
    list [lines qa_facing_apart {{S4 F4}} guarded] [lines qa_facing_apart {{S4 F4}} distance]
} -result {{{guarded S4 F4 2.200 tapped}} {{distance F4 S4 0.450}}}

test pairs-qa-facing-shared {a drain of F4 that shares the strip of the source is 0.45 um from S4} -body {
    lines qa_facing_shared {{S4 F4}} guarded
} -result {{guarded S4 F4 0.450 untapped}}

test pairs-qa-missing {a guarded node without a drain in the layout counts as missing and is named} -body {
    lassign [qa qa_unequal {{A B} {C Z}}] figures output
    list $figures [lsearch -all -inline -glob [split $output \n] guarded*]
} -result {{untapped 0 spacing_min_um 2.500 pairs 1 missing 1} {{guarded A B 2.500 tapped} {guarded C Z missing, no drain of Z in the layout}}}

# INPUTS THAT STOP THE QA
test pairs-qa-all-missing {with no guarded pair measured the QA stops rather than print a spacing} -body {
    qa qa_unequal {{Y Z}}
} -returnCodes error -match glob -result {pairs_qa: no guarded pair has drains of both its nodes*}

test pairs-qa-garbled-cdl {a garbled CDL stops the QA and prints no figure} -body {
    qa qa_gap_200 {{A B}} -cdl [file join $cases netlist_garbled.cdl]
} -returnCodes error -match glob -result {netlist: *netlist_garbled.cdl line 5:*}

test pairs-qa-no-layout {a missing layout stops the QA} -body {
    qa qa_gap_200 {{A B}} -layout [file join $scratch nowhere qa_gap_200.mag]
} -returnCodes error -match glob -result {pairs_qa: cannot read the layout *; build it with make cells}

test pairs-qa-mismatch {a layout device that no CDL transistor matches stops the QA} -body {
    qa qa_mismatch {{A B}}
} -returnCodes error -match glob -result {pairs_qa: the layout has an NMOS device gated by G between B and VSS, which is no transistor of qa_mismatch*}

test pairs-qa-netlist-agrees {the layout's transistors agree with a netlist of the same devices} -body {
    figures qa_gap_200 {{A B}} -netlist $cells
} -result {untapped 0 spacing_min_um 2.000 pairs 1 missing 0}

test pairs-qa-netlist-differs {a netlist that lacks a transistor of the layout stops the QA} -body {
    qa qa_gap_200 {{A B}} -netlist [file join $cases pairs_extracted_short.cdl]
} -returnCodes error -match glob -result {pairs_qa: the layout has 2 transistors and *pairs_extracted_short.cdl has 1, and they differ*}

test pairs-qa-option-unknown {an unknown option is refused} -body {
    qa qa_gap_200 {{A B}} -colour blue
} -returnCodes error -match glob -result {pairs_qa: unknown option -colour;*}

test pairs-qa-pair-of-one {a guarded pair of one node is refused} -body {
    qa qa_gap_200 {{A}}
} -returnCodes error -result {pairs_qa: 'A' is no pair of two nodes}

# GEOMETRY
# From {0 0 1 1} to {3 2 4 3} the lowest path is the line from (1, 0) to (4, 2), at y = 1/3 where
# it meets x = 1.5, and the highest the line from (0, 1) to (3, 3), at y = 7/3 where it leaves
# x = 2, so a strip from x = 1.5 to 2 must reach from y = 0.333 to 2.333.
#   name            a                   b                   strip                     crossed
set crossings {
    full            {0 0 1 1}           {3 0 4 1}           {1.5 -1 2 2}              1
    full-reversed   {3 0 4 1}           {0 0 1 1}           {1.5 -1 2 2}              1
    edge-to-edge    {0 0 1 1}           {3 0 4 1}           {1.5 0 2 1}               1
    short-top       {0 0 1 1}           {3 0 4 1}           {1.5 -1 2 0.99}           0
    short-bottom    {0 0 1 1}           {3 0 4 1}           {1.5 0.01 2 2}            0
    diagonal        {0 0 1 1}           {3 2 4 3}           {1.5 0.34 2 2.4}          0
    diagonal-low    {0 0 1 1}           {3 2 4 3}           {1.5 0.3 2 2.33}          0
    diagonal-wide   {0 0 1 1}           {3 2 4 3}           {1.5 0.33 2 2.34}         1
    beside          {0 0 1 1}           {3 0 4 1}           {4.5 -1 5 2}              0
    overlapping     {0 0 2 1}           {3 0 4 1}           {1.5 -1 2 2}              0
    across-y        {0 0 1 1}           {0 3 1 4}           {-1 1.5 2 2}              1
    across-y-short  {0 0 1 1}           {0 3 1 4}           {0.01 1.5 2 2}            0
}
foreach {name a b strip crossed} $crossings {
    test pairs-qa-crosses-$name "a strip $strip between $a and $b crosses every path: $crossed" -body {
        pairs_qa::crosses $a $b $strip
    } -result $crossed
}

test pairs-qa-tapped-one-gap {one rectangle pair that no strip crosses leaves the pair untapped} -body {
    list [pairs_qa::tapped {{0 0 1 1}} {{3 0 4 1} {3 2 4 3}} {{1.5 -1 2 2}}] \
        [pairs_qa::tapped {{0 0 1 1}} {{3 0 4 1} {3 2 4 3}} {{1.5 -1 2 4}}]
} -result {0 1}

test pairs-qa-least-orders {the least gap of unequal distances is found in both orders} -body {
    list [pairs_qa::least {{0 0 1 1}} {{3 0 4 1} {2 0 3 1}}] [pairs_qa::least {{0 0 1 1}} {{2 0 3 1} {3 0 4 1}}] \
        [pairs_qa::least {{0 0 1 1}} {{4 5 5 6}}]
} -result {1.0 1.0 5.0}

test pairs-qa-touch {rectangles that share an edge touch, those that meet at a corner do not} -body {
    list [pairs_qa::touch {0 0 1 1} {1 0 2 1}] [pairs_qa::touch {0 0 1 1} {1 1 2 2}] [pairs_qa::touch {0 0 1 1} {0 2 1 3}]
} -result {1 0 0}

test pairs-qa-strips {a ptap group that fills its box is one strip, any other stays as its tiles} -body {
    list [pairs_qa::strips {{0 0 4 10} {4 0 6 4} {4 4 6 10}}] [pairs_qa::strips {{0 0 4 10} {4 0 6 4}}]
} -result {{{0 0 6 10}} {{0 0 4 10} {4 0 6 4}}}

test pairs-qa-read-mag {a flat cell's rectangles are read by layer} -body {
    pairs_qa::read_mag "magic\ntech ihp-sg13g2\n<< hvndiff >>\nrect 0 0 10 20\nrect 10 0 12 20\n<< poly >>\nrect 1 2 3 4\n<< end >>" test
} -result {hvndiff {{0 0 10 20} {10 0 12 20}} poly {{1 2 3 4}}}

#   name       text                                              message
set bad_mags {
    short      "<< hvndiff >>\nrect 0 0 10"                      {pairs_qa: test line 2 is garbled: 'rect 0 0 10'}
    number     "<< hvndiff >>\nrect 0 0 10 2x"                   {pairs_qa: test line 2 is garbled: 'rect 0 0 10 2x'}
    empty      "<< hvndiff >>\nrect 0 0 0 20"                    {pairs_qa: test line 2 gives an empty rectangle: 'rect 0 0 0 20'}
    no-layer   "rect 0 0 10 20"                                  {pairs_qa: test line 1 is garbled: 'rect 0 0 10 20'}
    subcell    "use eg_inv_1 x1\n<< hvndiff >>"                  {pairs_qa: test uses the subcell eg_inv_1; give a flat cell}
}
foreach {name text message} $bad_mags {
    test pairs-qa-read-mag-$name "a cell text that is $name is refused" -body {
        pairs_qa::read_mag $text test
    } -returnCodes error -result $message
}

# CLOCKS
set clocked [netlist::transistors [netlist::parse [join {
    ".SUBCKT clocked CLK D Q VDD VSS"
    "MI1P CLKN CLK VDD VDD sg13_hv_pmos w=0.9u l=0.45u ng=1 m=1"
    "MI1N CLKN CLK VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1"
    "MP2 HALF CLK VDD VDD sg13_hv_pmos w=0.9u l=0.45u ng=1 m=1"
    "MI3P CLKP CLKN VDD VDD sg13_hv_pmos w=0.9u l=0.45u ng=1 m=1"
    "MI3N CLKP CLKN VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1"
    ".ENDS clocked"
} \n] clocked] clocked]

test pairs-qa-clocks {an inverter from a clock drives a clock, a lone pull-up does not} -body {
    pairs_qa::clocks $clocked CLK
} -result {CLK CLKN CLKP}

# Two islands beside one channel, the net of each given, for the drains of one device
proc one_device {cdl_line} {
    set geometry [dict create islands {{n {{hvndiff {0 0 10 10}}}} {n {{hvndiff {20 0 30 10}}}}} \
        channels {{n {{hvnmos {10 0 20 10}}}}} ptaps {}]
    set schematic [netlist::parse ".SUBCKT one G CLK X Y VSS\n$cdl_line\n.ENDS one" one]
    set gate [lindex $cdl_line 2]
    return [lmap island [pairs_qa::islands $geometry [pairs_qa::sides $geometry] {X Y} [list $gate] $schematic one CLK] {lrange $island 1 2}]
}

test pairs-qa-drain-order {a device gated by no clock has the drain its CDL names, in either order} -body {
    list [one_device "MN X G Y VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1"] \
        [one_device "MN Y G X VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1"]
} -result {{{X 1} {Y 0}} {{X 0} {Y 1}}}

test pairs-qa-drain-clocked {a device gated by a clock has both ends as drains, in either order} -body {
    list [one_device "MN X CLK Y VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1"] \
        [one_device "MN Y CLK X VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1"]
} -result {{{X 1} {Y 1}} {{X 1} {Y 1}}}

test pairs-qa-drain-one-side {a channel with diffusion on one side only stops the QA} -body {
    set geometry [dict create islands {{n {{hvndiff {0 0 10 10}}}}} channels {{n {{hvnmos {10 0 20 10}}}}} ptaps {}]
    pairs_qa::islands $geometry [pairs_qa::sides $geometry] {X} {G} [netlist::parse ".SUBCKT one G X VSS\nMN X G VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1\n.ENDS one" one] one CLK
} -returnCodes error -match glob -result {pairs_qa: the NMOS channel at (10, 0) has 1 diffusion islands beside it, not two;*}

# THE DRAWN LATCH
# A second measurement of the same cell: the strips that the layout build records, measured
# by hardening/floorplan.tcl, must give the same guarded distances and close pairs as Magic's
# own tiles, nets and the extracted netlist
set latch_mag [file join $root build mag eg_rhllat_1.mag]
set latch_strips [file join $root build mag eg_rhllat_1.strips]
set latch_netlist [file join $root build extracted eg_rhllat_1.spice]

test pairs-qa-latch {every pairs_qa row holds on the drawn eg_rhllat_1} -body {
    set figures [lindex [qa eg_rhllat_1 [spec::get guarded_pairs] -layout $latch_mag -cdl [file join $root cdl eg_rhllat_1.cdl] \
        -netlist $latch_netlist] 0]
    list [dict get $figures untapped] [dict get $figures pairs] [dict get $figures missing] \
        [expr {[dict get $figures spacing_min_um] >= [spec::get pair_spacing]}]
} -result {0 10 0 1}

test pairs-qa-latch-second-measure {the guarded distances and close pairs agree with the recorded strips} -body {
    set output [lindex [qa eg_rhllat_1 [spec::get guarded_pairs] -layout $latch_mag -cdl [file join $root cdl eg_rhllat_1.cdl]] 1]
    set guarded [lmap line [lsearch -all -inline -glob [split $output \n] guarded*] {lrange $line 1 end}]
    set close {}
    foreach line [lsearch -all -inline -glob [split $output \n] distance*] {
        lassign $line - a b distance
        if {$distance < [spec::get pair_spacing]} {
            lappend close [list {*}[lsort [list $a $b]] $distance]
        }
    }
    set drawn [floorplan::read_drawn $latch_strips]
    set second [lmap entry [floorplan::drawn_guarded $drawn] {
        lassign $entry a b distance tapped
        list $a $b [format %.3f $distance] [expr {$tapped ? "tapped" : "untapped"}]
    }]
    set second_close [lmap entry [floorplan::close_of [dict get $drawn strips]] {
        lassign $entry a b distance
        list {*}[lsort [list $a $b]] [format %.3f $distance]
    }]
    list [expr {$guarded eq $second}] [llength $close] [expr {[lsort $close] eq [lsort $second_close]}]
} -result {1 61 1}

file delete -force $scratch
cleanupTests
