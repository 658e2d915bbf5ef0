package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
set kit_rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

set scratch [scratch_dir build]
set folders {spec layout lef char}

proc run_tool {dir args} {
    run_command {*}$args
}

proc magic_run {dir script cell} {
    global kit_rc
    run_tool $dir magic -dnull -noconsole -rcfile $kit_rc [file join $dir $script] $cell
}

proc garble {dir key value} {
    set file [file join $dir spec eghv.tcl]
    set channel [open $file r]
    set text [read $channel]
    close $channel
    regsub -line "^value $key +\[^ ;\]+" $text "value $key $value" text
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

# LAYOUT DRIVER
test build-unknown-cell {an unknown cell name is refused and writes nothing} -body {
    set dir [scratch_copy $scratch $folders]
    lassign [magic_run $dir layout/build.tcl eg_nosuch_1] failed output
    list $failed [regexp {unknown cell 'eg_nosuch_1'} $output] [file exists [file join $dir build mag eg_nosuch_1.mag]]
} -result {1 1 0}

test build-garbled-spec {a garbled spec value stops the layout and leaves no cell} -body {
    set dir [scratch_copy $scratch $folders]
    garble $dir pmos_top 3.2x
    lassign [magic_run $dir layout/build.tcl eg_inv_1] failed output
    list $failed [regexp {pmos_top is garbled} $output] \
        [file exists [file join $dir build mag eg_inv_1.mag]] [file exists [file join $dir build gds eg_inv_1.gds]]
} -result {1 1 0 0}

test build-rule-break {a spec value past a kit rule stops the layout} -body {
    set dir [scratch_copy $scratch $folders]
    garble $dir pmos_top 3.21
    lassign [magic_run $dir layout/build.tcl eg_inv_1] failed output
    list $failed [regexp {pmos_to_psd breaks pSD.i1} $output] [file exists [file join $dir build mag eg_inv_1.mag]]
} -result {1 1 0}

test build-good-cell {the copy builds eg_fill_1 with the real spec} -body {
    set dir [scratch_copy $scratch $folders]
    lassign [magic_run $dir layout/build.tcl eg_fill_1] failed output
    list $failed [file exists [file join $dir build mag eg_fill_1.mag]] [file exists [file join $dir build gds eg_fill_1.gds]]
} -result {0 1 1}

# LEF DRIVERS
test lef-no-layout {lef/write.tcl refuses a cell with no built layout} -body {
    set dir [scratch_copy $scratch $folders]
    lassign [magic_run $dir lef/write.tcl eg_inv_1] failed output
    list $failed [regexp {no layout build/mag/eg_inv_1.mag} $output] [file exists [file join $dir build lef eg_inv_1.lef]]
} -result {1 1 0}

test sites-garbled-spec {lef/sites.tcl refuses a missing spec value and writes no LEF} -body {
    set dir [scratch_copy $scratch $folders]
    set file [file join $dir spec eghv.tcl]
    set text [read_text $file]
    regsub -line {^value site_width .*$} $text "" text
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    lassign [run_tool $dir tclsh [file join $dir lef sites.tcl]] failed output
    list $failed [regexp {value site_width is missing} $output] [file exists [file join $dir build lef eghv_sites.lef]]
} -result {1 1 0}

test sites-no-kit {lef/sites.tcl stops when PDK_ROOT is unset} -body {
    set dir [scratch_copy $scratch $folders]
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    lassign [run_tool $dir tclsh [file join $dir lef sites.tcl]] failed output
    set ::env(PDK_ROOT) $saved
    list $failed [regexp {PDK_ROOT is not set} $output] [file exists [file join $dir build lef eghv_sites.lef]]
} -result {1 1 0}

test make-no-kit {make cells stops with a message when PDK_ROOT is unset} -body {
    set dir [scratch_copy $scratch $folders]
    file copy [file join $root Makefile] $dir
    lassign [run_tool $dir env -u PDK_ROOT make -C $dir cells] failed output
    list $failed [regexp {PDK_ROOT is not set} $output] [llength [glob -nocomplain [file join $dir build mag *.mag]]]
} -result {1 1 0}

test make-no-cell-list {make stops with a message when spec/cells.tcl is missing} -body {
    set dir [scratch_copy $scratch $folders]
    file copy [file join $root Makefile] $dir
    file delete [file join $dir spec cells.tcl]
    lassign [run_tool $dir make -C $dir cells] failed output
    list $failed [regexp {spec/cells.tcl lists no cells} $output] [llength [glob -nocomplain [file join $dir build mag *.mag]]]
} -result {1 1 0}

# SITES LEF CONTENT
test sites-content {the site LEF carries both sites at the spec's sizes} -body {
    set dir [scratch_copy $scratch $folders]
    lassign [run_tool $dir tclsh [file join $dir lef sites.tcl]] failed output
    set text [read_text [file join $dir build lef eghv_sites.lef]]
    list $failed [regexp {SITE eghv_sc\s+CLASS CORE ;\s+SYMMETRY Y ;\s+SIZE 0.480 BY 3.780 ;} $text] \
        [regexp {SITE eghv_dbl\s+CLASS CORE ;\s+SYMMETRY X Y ;\s+SIZE 0.480 BY 7.560 ;} $text]
} -result {0 1 1}

file delete -force $scratch
cleanupTests
