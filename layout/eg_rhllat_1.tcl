# The RHL latch at double height: Q = D while CLK = 0, held while CLK = 1.
# Row 0 (y = 0 to 3.78) is upright and row 1 (3.78 to 7.56) is flipped, so VSS runs on both
# outer edges and VDD in the middle. Cell-1 of the paper lies left of the central ptap column
# and cell-2 right of it, as cell-1 turned by half a turn: the cell-2 image of a cell-1 device on
# Metal2 track c of one row lies on track 67 - c of the other row. Each module has a ptap
# column of its own between the drains of its storage nodes, as the floorplan of
# doc/rhl_transcription.rst has it. Each island is {TYPE ROW FIRST-TRACK CHAIN}.

namespace eval template {
    set sites 68
    set ptap_columns {7.99 16.15 24.31}
    begin eg_rhllat_1 $sites 2 $ptap_columns

    set islands {
        {n 0  1 {CLKN I1N VSS I2N DN}}
        {p 0  1 {CLKN I1P VDD I2P DN}}
        {p 0  7 {DBUF TP16 S1}}
        {p 1  1 {VDD I3P DBUF I3P VDD I3P DBUF TP17 S4 TP4 VDD TP4 S4}}
        {n 1  1 {VSS I3N DBUF I3N VSS}}
        {n 1  8 {DBUF TW4 S4 TN6 F4}}

        {n 1 18 {F4 TN2 VSS TN4 F6 TN8 F5}}
        {p 1 20 {VDD TP2 S2 TP6 F5}}
        {p 0 20 {VDD TP3 S3 TP3 VDD TC1 F17 TP1 S1 TP5 F1}}
        {n 0 20 {S3 TN5 F3 TN1 VSS TN3 F2 TN7 F1}}

        {n 1 39 {F7 TN15 F8 TN11 VSS TN9 F9 TN13 S7}}
        {p 1 37 {F7 TP11 S5 TP7 F18 TC7 VDD TP9 S7 TP9 VDD}}
        {p 0 43 {F11 TP12 S6 TP8 VDD}}
        {n 0 43 {F11 TN16 F12 TN12 VSS TN10 F10}}

        {p 0 54 {S8 TP10 VDD TP10 S8 TP19 DBUF TP20 Q}}
        {n 0 58 {F10 TN14 S8 TW8 DBUF TN20 Q}}
        {p 1 54 {S5 TP18 DBUF}}
        {p 1 60 {VDD TP13 F13 TP14 F14 TP15 Q}}
        {n 1 60 {VSS TN19 F16 TN18 F15 TN17 Q}}
    }

    # NTAPS, ONE IN EACH NWELL ISLAND
    foreach island [well_islands $width $ptap_columns] {
        lassign $island x1 x2
        set margin [spec::rule NW_e1]
        ntap [expr {max($x1 + $margin, 0.40)}] [expr {min($x2 - $margin, $width - 0.40)}]
    }

    # DEVICES
    set devices [devices::schematic [file join $root cdl eg_rhllat_1.cdl] eg_rhllat_1]
    set plan [devices::plan $devices $islands {VDD VSS}]
    devices::draw $plan

    # WIRES
    # D and CLK enter on the shared gate contacts of I2 and I1, and Q on its NMOS strip of the
    # transmission gate; the Metal2 above each and the Metal3 node over it are kept for the net,
    # so that the block's router reaches the pin.
    set pin_places {D {4 2 input} CLK {2 2 input} Q {64 1 output}}
    set reserved {}
    foreach {name where} $pin_places {
        lassign $where k j
        for {set r 1} {$r <= $j + 2} {incr r} {
            lappend reserved [list $name 2 $k $r]
        }
        lappend reserved [list $name 3 $k $j]
    }
    set nets [dict create]
    foreach terminal [dict get $plan terminals] {
        lassign $terminal net k j
        dict lappend nets $net [list $k $j]
    }
    # the widest nets first
    set order {}
    foreach {net terminals} $nets {
        set ks [lsort -integer [lmap t $terminals {lindex $t 0}]]
        lappend order [list $net [expr {[lindex $ks end] - [lindex $ks 0]}]]
    }
    set sorted [dict create]
    foreach entry [lsort -integer -decreasing -index 1 $order] {
        dict set sorted [lindex $entry 0] [dict get $nets [lindex $entry 0]]
    }
    set xs [lmap k [lsearch -all [lrepeat $sites x] x] {devices::track_x $k}]
    set grid_rows [expr {int(round($height / [spec::get m1_pitch]))}]
    set ys [lmap j [lsearch -all [lrepeat $grid_rows x] x] {expr {[spec::get m1_offset] + $j * [spec::get m1_pitch]}}]
    # The long nets run on Metal3 rows of their own, so that no two storage nodes run side by
    # side and the weak zeros S1, S2, S5 and S6 see only nets that help them while they are at
    # risk. A weak zero is held through PMOS alone, so an edge coupled in from a wire beside it
    # moves it, and a weak zero pushed down strengthens the holder that it gates. With 2 to 3 fF
    # from S4, S5 and S8 on the next rows, S2 and S6 fell from 0.90 V to 0.44 V as a 0 was
    # written and the write failed; with S2 and S6 beside S7, a strike of 627 fC on S7 flipped
    # the latch at ss through them. So S2 and S6 lie beside CLKN (rising as a 0 is written) or
    # nothing, S1 and S5 beside CLKN, DBUF (rising as a 1 is written) or nothing, and every other
    # storage node beside CLK, DBUF or nothing, which hold still while the latch holds. Each
    # long net prefers a row of its own, in an order that meets these rules, with rows left empty
    # (-) where no net may lie between; the rules themselves bind the router.
    set trunks {S8 S7 S4 S3 CLK - S2 CLKN S6 - S1 DBUF S5 -}
    set first_trunk 2
    set trunk_rows [dict create]
    foreach net $trunks {
        if {$net ne "-"} {
            dict set trunk_rows $net [expr {$first_trunk + [lsearch -exact $trunks $net]}]
        }
    }
    router::prefer_rows $trunk_rows
    # nodes at one value never side by side; weak zeros beside no net that falls as they are
    # written away from
    set pairs {}
    foreach group {{S1 S4 S5 S8} {S2 S3 S6 S7}} {
        foreach a $group {
            foreach b $group {
                if {[string compare $a $b] < 0} {
                    lappend pairs [list $a $b]
                }
            }
        }
    }
    foreach a {S2 S6} {
        foreach b {S1 S4 S5 S8 CLK DBUF D Q} {
            lappend pairs [list $a $b]
        }
    }
    foreach a {S1 S5} {
        foreach b {S2 S3 S6 S7 CLK DN D} {
            lappend pairs [list $a $b]
        }
    }
    router::keep_apart $pairs
    # METAL1 ROWS
    # The rows between the pads of each device row carry Metal1 wires too, except where a
    # supply strap or a ptap column's strap crosses them
    set open_rows [dict create]
    foreach row {0 1} {
        foreach y [list [expr {[dict get [devices::levels] n_gate] + [spec::get m1_pitch]}] \
                [expr {[dict get [devices::levels] p_gate] + [spec::get m1_pitch]}] \
                [expr {[dict get [devices::levels] p_contact] + [spec::get m1_pitch]}]] {
            dict set open_rows [devices::track_row [devices::place_y $row $y]] {}
        }
    }
    foreach stub [dict get $plan stubs] {
        lassign $stub k y1 y2
        foreach j [dict keys $open_rows] {
            set y [lindex $ys $j]
            set reach [expr {([spec::rule V1_a] + 2 * [spec::rule V1_c]) / 2.0 + [spec::rule M1_b]}]
            if {$y + $reach > $y1 && $y - $reach < $y2} {
                dict lappend open_rows $j $k
            }
        }
    }
    foreach x $ptap_columns {
        for {set k 0} {$k < $sites} {incr k} {
            set xk [lindex $xs $k]
            if {$xk + 0.145 + [spec::rule M1_b] > $x && $xk - 0.145 - [spec::rule M1_b] < $x + [column_width]} {
                foreach j [dict keys $open_rows] {
                    dict lappend open_rows $j $k
                }
            }
        }
    }
    router::metal1_rows $open_rows
    set routes [router::route $sites $grid_rows $sorted $reserved]
    router::draw [router::shapes $routes $sorted $xs $ys]
    puts "layout: eg_rhllat_1 wired [dict size $routes] nets in $router::passes_used passes of the router"

    # LABELS
    # Every node carries its schematic name in the top cell, for benches and faults to probe
    set named {}
    foreach entry [dict get $plan labels] {
        lassign $entry net layer x y
        if {$net in $named || $net in {D CLK Q}} {
            continue
        }
        lappend named $net
        box_um $x $y $x $y
        label $net c $layer
    }

    # DRAWN DIFFUSION
    # Each diffusion strip as painted, with its node and whether it is a drain, a source or both
    # of the devices beside it, and each ptap column, for measuring the spacing of node pairs
    set lines [list "# Written by layout/eg_rhllat_1.tcl with the layout; do not edit."]
    foreach x $ptap_columns {
        lappend lines [format "column %.3f %.3f" $x [expr {$x + [column_width]}]]
    }
    foreach strip [dict get $plan strips] {
        lassign $strip net type row x1 y1 x2 y2 role
        lappend lines [format "strip %s %s %d %.3f %.3f %.3f %.3f %s" $net $type $row $x1 $y1 $x2 $y2 $role]
    }
    file mkdir [file join $root build mag]
    set channel [open [file join $root build mag eg_rhllat_1.strips] w]
    puts $channel [join $lines \n]
    close $channel

    # PINS
    foreach {name where} $pin_places {
        lassign $where k j class
        pin $name [lindex $xs $k] [lindex $ys $j] $class signal
    }
}
