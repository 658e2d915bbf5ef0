set root [file dirname [file dirname [file normalize [info script]]]]
set cell [lindex $argv end]
set script [file join $root layout $cell.tcl]

if {[catch {
    if {$cell eq "" || ![file readable $script]} {
        error "layout: unknown cell '$cell' (no layout/$cell.tcl)"
    }
    source [file join $root layout template.tcl]
    spec::init [file join $root spec eghv.tcl]
    snap internal
    source $script
    template::end [file join $root build mag] [file join $root build gds]
} message]} {
    puts stderr "layout: $message"
    file delete -force [file join $root build mag $cell.mag] [file join $root build gds $cell.gds]
    exit 1
}
puts "layout: wrote build/mag/$cell.mag and build/gds/$cell.gds"
quit -noprompt
