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

# A pitch or site width of zero or below once stepped the column loop forever.
#   name             site width  pitch   message
set steps {
    pitch-zero       0.48        0       {taps: the tap pitch '0' is not a number above zero, so no tap columns can be stepped; give a positive tap pitch}
    pitch-negative   0.48        -36.0   {taps: the tap pitch '-36.0' is not a number above zero, so no tap columns can be stepped; give a positive tap pitch}
    pitch-garbled    0.48        36um    {taps: the tap pitch '36um' is not a number above zero, so no tap columns can be stepped; give a positive tap pitch}
    site-zero        0           36.0    {taps: the site width '0' is not a number above zero, so no tap columns can be stepped; give a positive site width}
    site-negative    -0.48       36.0    {taps: the site width '-0.48' is not a number above zero, so no tap columns can be stepped; give a positive site width}
    pitch-tiny       0.48        1e-7    {taps: the pitch 1e-7 is no whole number of 0.48 um sites}
}

foreach {name site_width pitch message} $steps {
    test taps-$name "a site width of $site_width and a pitch of $pitch are refused before the loop" -body {
        taps::columns 100 $site_width 2 $pitch
    } -returnCodes error -result $message
}

# FLOW ON A SCRATCH COPY
set scratch [scratch_dir flow]
set folders {spec char flow blocks lef lib}

# The spec check reads the locked specification in signoff/
proc flow_copy {} {
    global scratch folders
    return [scratch_copy $scratch [lsort -unique [concat $folders signoff]]]
}

# ARGS are environment changes for env, such as -u FLOW_HOME
proc run_flow {dir args} {
    lassign [run_command env {*}$args openroad -no_init -no_splash -exit [file join $dir flow block.tcl]] failed output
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
    set dir [flow_copy]
    edit_file [file join $dir blocks eghv_ctrl.v] {eg_inv_1 u_m } {eg_nor2_1 u_m }
    run_flow $dir
} -match glob -result {1 {block: the netlist cannot be linked to the library:*} 0}

test flow-missing-lef {a missing cell LEF is refused} -body {
    set dir [flow_copy]
    file delete [file join $dir lef eg_tap.lef]
    run_flow $dir
} -match glob -result {1 {block: missing input */lef/eg_tap.lef} 0}

test flow-missing-liberty {a missing Liberty file is refused} -body {
    set dir [flow_copy]
    file delete [file join $dir lib eghv_typ_3p30V_25C.lib]
    run_flow $dir
} -match glob -result {1 {block: missing input */lib/eghv_typ_3p30V_25C.lib} 0}

test flow-small-die {a core too small for the netlist is refused} -body {
    set dir [flow_copy]
    edit_file [file join $dir blocks eghv_ctrl.tcl] {set core_sites 60} {set core_sites 24}
    edit_file [file join $dir blocks eghv_ctrl.tcl] {set core_rows 6} {set core_rows 2}
    run_flow $dir
} -match glob -result {1 {block: the core of * um2 is too small for * um2 of cells} 0}

test flow-no-flow-home {FLOW_HOME unset stops the flow in one line naming the fix} -body {
    set dir [flow_copy]
    run_flow $dir -u FLOW_HOME
} -match glob -result {1 {block: FLOW_HOME is not set; set it to the OpenROAD flow folder whose platforms/ihp-sg13g2 holds *} 0}

test flow-no-pdk-root {PDK_ROOT unset stops the flow in one line naming the fix} -body {
    set dir [flow_copy]
    run_flow $dir -u PDK_ROOT
} -result {1 {block: PDK_ROOT is not set; set it to the folder that holds the ihp-sg13g2 kit} 0}

# The tap and filler are renamed in the copy, so the flow must take them from spec/cells.tcl
test flow-role-cells {the flow places the cells that spec/cells.tcl gives the tap and fill roles} -body {
    set dir [flow_copy]
    foreach {old new} {eg_tap eg_welltie eg_fill_1 eg_spacer_1} {
        set lef [file join $dir lef $old.lef]
        set channel [open [file join $dir lef $new.lef] w]
        puts -nonewline $channel [string map [list $old $new] [read_text $lef]]
        close $channel
        file delete $lef
        edit_file [file join $dir spec cells.tcl] "physical $old " "physical $new "
    }
    lassign [run_flow $dir] failed lines built
    list $failed [regexp {block: placed 12 eg_welltie cells in 6 rows} $lines] \
        [regexp {block: 250 instances \(209 of them eg_spacer_1\)} $lines] $built
} -result {0 1 1 1}

test flow-tap-no-macro {a tap LEF that defines another macro is refused by name} -body {
    set dir [flow_copy]
    edit_file [file join $dir lef eg_tap.lef] {eg_tap} {eg_tapx}
    run_flow $dir
} -result {1 {block: no LEF macro for the tap cell eg_tap of spec/cells.tcl; lef/eg_tap.lef must define MACRO eg_tap} 0}

# BLOCK GDS
proc run_gds {dir args} {
    global env
    set kit_rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    lassign [run_command env {*}$args magic -dnull -noconsole -rcfile $kit_rc [file join $dir flow gds.tcl]] failed output
    set lines [lsearch -all -inline [split $output \n] {gds: *}]
    return [list $failed [join $lines \n] [file exists [file join $dir build block eghv_ctrl.gds]]]
}

test gds-no-pdk-root {PDK_ROOT unset stops the block GDS in one line naming the fix} -body {
    set dir [flow_copy]
    run_gds $dir -u PDK_ROOT
} -result {1 {gds: PDK_ROOT is not set; set it to the folder that holds the ihp-sg13g2 kit} 0}

test gds-no-kit {a PDK_ROOT without the kit stops the block GDS and names the missing LEF} -body {
    set dir [flow_copy]
    run_gds $dir PDK_ROOT=[file join $dir nokit]
} -match glob -result {1 {gds: no technology LEF */nokit/ihp-sg13g2/* PDK_ROOT must hold the ihp-sg13g2 kit} 0}

test gds-no-def {the block GDS needs the routed DEF} -body {
    set dir [flow_copy]
    run_gds $dir
} -result {1 {gds: no routed block build/block/eghv_ctrl.def (run make block)} 0}

file delete -force $scratch
cleanupTests
