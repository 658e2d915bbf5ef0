set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]
set design eghv_ctrl
set def [file join $root build block $design.def]
set gds [file join $root build block $design.gds]

if {[catch {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set; set it to the folder that holds the ihp-sg13g2 kit"
    }
    set tech_lef [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
    if {![file readable $tech_lef]} {
        error "no technology LEF $tech_lef; PDK_ROOT must hold the ihp-sg13g2 kit"
    }
    if {![file readable $def]} {
        error "no routed block build/block/$design.def (run make block)"
    }
    # Cells come from their own GDS, kept as read. This Magic saves mask hints into a .mag
    # by name only, without their rectangles, so a block built from build/mag would lose
    # the NWell, pSD and ThickGateOx bands.
    gds readonly true
    char::load_cells
    foreach cell [char::cells] {
        set file [file join $root build gds $cell.gds]
        if {![file readable $file]} {
            error "no cell layout build/gds/$cell.gds (run make cells)"
        }
        gds read $file
    }
    lef read $tech_lef
    def read $def
    load $design
    select top cell
    gds write $gds
} message]} {
    puts stderr "gds: $message"
    file delete -force $gds
    exit 1
}
puts "gds: wrote build/block/$design.gds"
quit -noprompt
