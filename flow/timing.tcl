set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root spec load.tcl]
set design eghv_ctrl

if {[catch {
    spec::init [file join $root spec eghv.tcl]
    set corners [spec::corner_names]
    set inputs [list build/block/$design.routed.v build/block/$design.spef blocks/$design.sdc]
    foreach corner $corners {
        lappend inputs [spec::corner $corner lib]
    }
    foreach file $inputs {
        if {![file readable [file join $root $file]]} {
            error "missing input $file"
        }
    }
    define_corners {*}$corners
    foreach corner $corners {
        read_liberty -corner $corner [file join $root [spec::corner $corner lib]]
    }
    read_verilog [file join $root build block $design.routed.v]
    link_design $design
    read_sdc [file join $root blocks $design.sdc]
    foreach corner $corners {
        read_spef -corner $corner [file join $root build block $design.spef]
    }
} message]} {
    puts stderr "timing: $message"
    exit 1
}

set negative {}
foreach corner $corners {
    set setup [worst_slack -corner $corner -max]
    set hold [worst_slack -corner $corner -min]
    puts [format "timing: %s worst setup slack %.3f ns, worst hold slack %.3f ns" $corner $setup $hold]
    if {$setup < 0 || $hold < 0} {
        lappend negative $corner
    }
}
foreach corner $corners {
    puts "\nWORST SETUP PATH AT $corner"
    report_checks -path_delay max -corner $corner -fields {slew cap} -digits 3
    puts "\nWORST SETUP PATH TO match AT $corner"
    report_checks -path_delay max -corner $corner -to [get_ports match] -fields {slew cap} -digits 3
}
if {[llength $negative]} {
    puts stderr "timing: negative slack at $negative"
    exit 1
}
exit 0
