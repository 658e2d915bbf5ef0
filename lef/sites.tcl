set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root spec load.tcl]
set out [file join $root build lef eghv_sites.lef]

if {[catch {
    spec::init [file join $root spec eghv.tcl]
    set width [format %.3f [spec::get site_width]]
    set lines [list \
        "# Written by lef/sites.tcl from spec/eghv.tcl; do not edit." \
        "VERSION 5.7 ;" \
        "BUSBITCHARS \"\[\]\" ;" \
        "DIVIDERCHAR \"/\" ;" \
        "UNITS" \
        "  DATABASE MICRONS 1000 ;" \
        "END UNITS" \
        ""]
    foreach {site height symmetry} [list eghv_sc [spec::get row_height] "Y" eghv_dbl [spec::get dbl_height] "X Y"] {
        lappend lines "SITE $site" "  CLASS CORE ;" "  SYMMETRY $symmetry ;" \
            "  SIZE $width BY [format %.3f $height] ;" "END $site" ""
    }
    lappend lines "END LIBRARY"
    file mkdir [file dirname $out]
    set channel [open $out.tmp w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $out.tmp $out
} message]} {
    puts stderr "sites: $message"
    file delete -force $out $out.tmp
    exit 1
}
puts "sites: wrote build/lef/eghv_sites.lef"
