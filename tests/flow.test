package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root flow taps.tcl]

# TAP COLUMNS
# Sites are 0.48 um, eg_tap takes two, and the pitch of 36 um is 75 sites.
test taps-one-pitch {a row of 60 sites gets a column at each end} -body {
    taps::columns 60 0.48 2 36.0
} -result {0 58}

test taps-just-past-pitch {a row just wider than one pitch gets a second column at its end} -body {
    taps::columns 76 0.48 2 36.0
} -result {0 74}

test taps-half-pitch-inside {a row whose end is exactly 17.76 um from the tap needs no second column} -body {
    taps::columns 39 0.48 2 36.0
} -result {0}

test taps-half-pitch-past {one more site puts the end 18.24 um away and adds a column} -body {
    taps::columns 40 0.48 2 36.0
} -result {0 38}

test taps-long-row {a row of two pitches and more gets columns on the pitch and one at the end} -body {
    taps::columns 151 0.48 2 36.0
} -result {0 75 149}

test taps-exact-fit {a column that ends at the row end counts as the last} -body {
    taps::columns 77 0.48 2 36.0
} -result {0 75}

test taps-short-row {a row narrower than the tap is refused} -body {
    taps::columns 1 0.48 2 36.0
} -returnCodes error -result {taps: a row of 1 sites cannot hold a tap of 2 sites}

test taps-odd-pitch {a pitch that is no whole number of sites is refused} -body {
    taps::columns 100 0.48 2 36.1
} -returnCodes error -match glob -result {taps: the pitch 36.1 is no whole number*}

test taps-overlap {a tap over a placed instance is refused} -body {
    taps::check_free tap_1 {0 0 0.96 3.78} {{u1 0.48 0 1.92 3.78}}
} -returnCodes error -result {taps: tap_1 at (0, 0) would overlap the placed instance u1}

test taps-overlap-order {the overlap is found with the placed instance on either side} -body {
    list [catch {taps::check_free tap_1 {1.44 0 2.40 3.78} {{u1 0.48 0 1.92 3.78}}}] \
        [catch {taps::check_free tap_1 {0 0 0.96 3.78} {{u2 5 0 6 3.78} {u1 0.48 0 1.92 3.78}}}]
} -result {1 1}

test taps-touching {a tap that only abuts a placed instance is accepted} -body {
    taps::check_free tap_1 {0 0 0.96 3.78} {{u1 0.96 0 1.92 3.78} {u2 0 3.78 0.96 7.56}}
} -result {}

# FLOW ON A SCRATCH COPY
set scratch [scratch_dir flow]
set folders {spec char flow blocks lef lib}

proc run_flow {dir} {
    lassign [run_command openroad -no_init -no_splash -exit [file join $dir flow block.tcl]] failed output
    set lines [lsearch -all -inline [split $output \n] {block: *}]
    return [list $failed [join $lines \n] [file exists [file join $dir build block eghv_ctrl.odb]]]
}

proc edit_file {file from to} {
    set text [read_text $file]
    set channel [open $file w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
}

test flow-unknown-cell {a netlist naming a cell the library lacks is refused} -body {
    set dir [scratch_copy $scratch $folders]
    edit_file [file join $dir blocks eghv_ctrl.v] {eg_inv_1 u_m } {eg_nor2_1 u_m }
    run_flow $dir
} -match glob -result {1 {block: the netlist cannot be linked to the library:*} 0}

test flow-missing-lef {a missing cell LEF is refused} -body {
    set dir [scratch_copy $scratch $folders]
    file delete [file join $dir lef eg_tap.lef]
    run_flow $dir
} -match glob -result {1 {block: missing input */lef/eg_tap.lef} 0}

test flow-missing-liberty {a missing Liberty file is refused} -body {
    set dir [scratch_copy $scratch $folders]
    file delete [file join $dir lib eghv_typ_3p30V_25C.lib]
    run_flow $dir
} -match glob -result {1 {block: missing input */lib/eghv_typ_3p30V_25C.lib} 0}

test flow-small-die {a core too small for the netlist is refused} -body {
    set dir [scratch_copy $scratch $folders]
    edit_file [file join $dir blocks eghv_ctrl.tcl] {set core_sites 60} {set core_sites 24}
    edit_file [file join $dir blocks eghv_ctrl.tcl] {set core_rows 6} {set core_rows 2}
    run_flow $dir
} -match glob -result {1 {block: the core of * um2 is too small for * um2 of cells} 0}

file delete -force $scratch
cleanupTests
