set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]

# Magic passes its own options in argv as well, so the cell is the word after this script
proc cell_argument {argv} {
    set words [lrange $argv [lsearch -exact [lmap word $argv {file normalize $word}] [file normalize [info script]]] end]
    if {[llength $words] != 2} {
        error "usage: magic -dnull -noconsole -rcfile KIT_MAGICRC lef/write.tcl CELL"
    }
    return [lindex $words 1]
}

# LAYOUT CHECKS
# An empty or cut-off .mag still loads, as an empty cell, so its box and ports are checked first.
proc layout_ports {} {
    set names {}
    for {set index [port first]} {$index >= 0} {set index [port $index next]} {
        lappend names [port $index name]
    }
    return $names
}

proc check_layout {cell box ports schematic} {
    set fix "the layout is empty or cut off (run make cells)"
    set numbers [lmap value $box {spec::is_number $value}]
    if {[llength $box] != 4 || 0 in $numbers} {
        error "build/mag/$cell.mag has no FIXED_BBOX; $fix"
    }
    lassign $box x1 y1 x2 y2
    if {$x2 - $x1 <= 0 || $y2 - $y1 <= 0} {
        error "build/mag/$cell.mag has a FIXED_BBOX of zero size ($box); $fix"
    }
    if {[llength $ports] == 0} {
        error "build/mag/$cell.mag has no ports; $fix"
    }
    set missing [lmap port $schematic {expr {$port in $ports ? [continue] : $port}}]
    if {[llength $missing]} {
        error "build/mag/$cell.mag lacks the ports [join $missing {, }] that cdl/$cell.cdl names; $fix"
    }
    set extra [lmap port $ports {expr {$port in $schematic ? [continue] : $port}}]
    if {[llength $extra]} {
        error "build/mag/$cell.mag has the ports [join $extra {, }] that cdl/$cell.cdl lacks; label them as the schematic names its ports"
    }
}

# The written LEF must give the cell box as its SIZE and exactly one PIN for each schematic port.
# A .mag cut off after its properties loads with its box and labels but with no shapes under them,
# so only the LEF shows the loss.
proc check_lef {cell text box schematic} {
    set fix "the layout build/mag/$cell.mag is cut off or garbled (run make cells)"
    lassign $box x1 y1 x2 y2
    if {![regexp -line "^MACRO $cell\\s*\$" $text] || ![regexp -line {^\s*CLASS CORE\M} $text]} {
        error "the LEF of $cell has no core MACRO $cell; $fix"
    }
    set sizes [regexp -all -inline -line {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text]
    if {[llength $sizes] != 3} {
        error "the LEF of $cell has [expr {[llength $sizes] / 3}] SIZE lines, not one; $fix"
    }
    lassign $sizes -> width height
    if {![spec::is_number $width] || ![spec::is_number $height]
            || abs($width - ($x2 - $x1)) > 1e-6 || abs($height - ($y2 - $y1)) > 1e-6} {
        error "the LEF of $cell gives SIZE $width BY $height for a cell box of\
            [format %.3f [expr {$x2 - $x1}]] by [format %.3f [expr {$y2 - $y1}]]; $fix"
    }
    set pins {}
    foreach {-> name} [regexp -all -inline -line {^\s*PIN\s+(\S+)\s*$} $text] {
        lappend pins $name
    }
    if {[lsort $pins] ne [lsort $schematic]} {
        error "the LEF of $cell has the pins {$pins}, not one for each port of cdl/$cell.cdl {$schematic}; $fix"
    }
}

# WRITING
set out ""
if {[catch {
    set cell [cell_argument $argv]
    set mag [file join $root build mag $cell.mag]
    set out [file join $root build lef $cell.lef]
    if {![file readable $mag]} {
        error "no layout build/mag/$cell.mag for cell '$cell' (run make cells)"
    }
    set schematic [dict keys [char::schematic_ports [file join $root cdl $cell.cdl]]]

    load $mag
    select top cell
    set box [property FIXED_BBOX]
    check_layout $cell $box [layout_ports] $schematic

    file mkdir [file dirname $out]
    lef write $out.tmp
    set channel [open $out.tmp r]
    set text [read $channel]
    close $channel
    file delete $out.tmp
    check_lef $cell $text $box $schematic

    set channel [open $out w]
    puts $channel "# Written by lef/write.tcl (Magic lef write) from build/mag/$cell.mag; do not edit."
    puts -nonewline $channel $text
    close $channel
} message]} {
    puts stderr "lef: [string map [list $root/ ""] $message]"
    if {$out ne ""} {
        file delete -force $out $out.tmp
    }
    exit 1
}
puts "lef: wrote build/lef/$cell.lef"
quit -noprompt
