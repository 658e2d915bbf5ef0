set root [file dirname [file dirname [file normalize [info script]]]]
set cell [lindex $argv end]
set mag [file join $root build mag $cell.mag]
set out [file join $root build lef $cell.lef]

if {[catch {
    if {![file readable $mag]} {
        error "no layout build/mag/$cell.mag for cell '$cell' (run make cells)"
    }
    file mkdir [file dirname $out]
    load $mag
    select top cell
    lef write $out.tmp
    set channel [open $out.tmp r]
    set text [read $channel]
    close $channel
    file delete $out.tmp
    set channel [open $out w]
    puts $channel "# Written by lef/write.tcl (Magic lef write) from build/mag/$cell.mag; do not edit."
    puts -nonewline $channel $text
    close $channel
} message]} {
    puts stderr "lef: $message"
    file delete -force $out $out.tmp
    exit 1
}
puts "lef: wrote build/lef/$cell.lef"
quit -noprompt
