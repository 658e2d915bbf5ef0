set root [file dirname [file dirname [file normalize [info script]]]]

# Magic passes its own options in argv as well, so the cell is the word after this script
set words [lrange $argv [lsearch -exact [lmap word $argv {file normalize $word}] [file normalize [info script]]] end]
set cell [lindex $words 1]
set script [file join $root layout $cell.tcl]

if {[catch {
    if {[llength $words] != 2} {
        error "usage: magic -dnull -noconsole -rcfile KIT_MAGICRC layout/build.tcl CELL"
    }
    if {![file readable $script]} {
        error "unknown cell '$cell' (no layout/$cell.tcl)"
    }
    source [file join $root layout template.tcl]
    source [file join $root layout devices.tcl]
    source [file join $root layout router.tcl]
    spec::init [file join $root spec eghv.tcl]
    snap internal
    source $script
    template::end [file join $root build mag] [file join $root build gds]
} message]} {
    puts stderr "layout: $message"
    if {$cell ne ""} {
        file delete -force [file join $root build mag $cell.mag] [file join $root build gds $cell.gds]
    }
    exit 1
}
puts "layout: wrote build/mag/$cell.mag and build/gds/$cell.gds"
quit -noprompt
