namespace eval floorplan {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell eg_rhllat_1
    variable width_max 35.0     ;# um, the widest storage cell between two eg_tap columns
    variable edge 0.13          ;# um from a side edge to the outermost island, as in eg_inv_1
    variable inner_strip 0.51   ;# um between two gates, contacted or not, as in eg_nand2_1
    variable bands {top_nmos n top_pmos p bottom_pmos p bottom_nmos n}   ;# top to bottom
    variable supplies {VDD VSS}
    variable order {S1 S2 S3 S4 S5 S6 S7 S8 Q F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 F16 F17 F18}
    variable schematic ""       ;# the CDL as netlist::read gives it, read once

    # SKETCH
    # Each band lists its islands from left to right as {X CHAIN}, where X is the island's left
    # edge in um and CHAIN runs strip, device, strip, ... with the node of every strip. A device
    # of several fingers appears once for each finger. Devices are named as in the CDL without
    # its leading M. columns gives the left edge of each ptap column. Every column crosses the
    # whole cell height and is as wide as the ptap of eg_tap.
    variable sketch {
        columns {7.35 15.19 23.03}
        top_nmos {
            {1.85   {DBUF I3N VSS I3N DBUF TW4 S4 TN6 F4}}
            {7.90   {F4 TN2 VSS}}
            {10.00  {VSS TN4 F6 TN8 F5}}
            {17.77  {F7 TN15 F8 TN11 VSS}}
            {20.28  {VSS TN9 F9 TN13 S7}}
            {27.49  {VSS TN19 F16 TN18 F15 TN17 Q}}
        }
        top_pmos {
            {0.13   {VDD I3P DBUF I3P VDD I3P DBUF TP17 S4 TP4 VDD TP4 S4}}
            {9.85   {VDD TP2 S2 TP6 F5}}
            {16.77  {F7 TP11 S5 TP7 F18 TC7 VDD TP9 S7 TP9 VDD}}
            {25.79  {S5 TP18 DBUF}}
            {27.49  {VDD TP13 F13 TP14 F14 TP15 Q}}
        }
        bottom_pmos {
            {0.13   {CLKN I1P VDD}}
            {1.52   {DN I2P VDD}}
            {3.75   {DBUF TP16 S1}}
            {8.93   {VDD TP3 S3 TP3 VDD TC1 F17 TP1 S1 TP5 F1}}
            {18.73  {F11 TP12 S6 TP8 VDD}}
            {24.61  {S8 TP10 VDD TP10 S8 TP19 DBUF TP20 Q}}
        }
        bottom_nmos {
            {0.13   {CLKN I1N VSS}}
            {1.52   {DN I2N VSS}}
            {8.30   {S3 TN5 F3 TN1 VSS}}
            {10.81  {VSS TN3 F2 TN7 F1}}
            {18.58  {F11 TN16 F12 TN12 VSS}}
            {21.64  {VSS TN10 F10}}
            {24.81  {F10 TN14 S8 TW8 DBUF TN20 Q}}
        }
    }
}

source [file join $floorplan::root hardening netlist.tcl]

# INPUTS
proc floorplan::schematic {} {
    variable schematic
    variable root
    variable cell
    if {$schematic eq ""} {
        set file [file join $root cdl $cell.cdl]
        if {![file isfile $file] || ![file readable $file]} {
            error "floorplan: cannot read $file, the schematic of $cell; restore it from the repository"
        }
        set schematic [netlist::read $file]
    }
    return $schematic
}

# Every MOS device of the CDL by its name without the leading M, with its type, drain, source,
# fingers and finger width in um
proc floorplan::devices {} {
    variable cell
    set devices [dict create]
    dict for {name device} [netlist::transistors [floorplan::schematic] $cell] {
        set fingers [dict get $device fingers]
        dict set devices $name [dict create type [dict get $device type] \
            drain [dict get $device drain] source [dict get $device source] fingers $fingers \
            width [floorplan::um [expr {[dict get $device width] / $fingers}]]]
    }
    return $devices
}

# The sketch given as the one optional argument, or the sketch above
proc floorplan::given {arguments} {
    if {[llength $arguments] > 1} {
        error "floorplan: [llength $arguments] sketches were given; give one sketch or none"
    }
    return [expr {[llength $arguments] ? [lindex $arguments 0] : $floorplan::sketch}]
}

# GEOMETRY
proc floorplan::um {value} {
    return [expr {round($value * 1e5) / 1e5}]
}

# Type, lower and upper edge of a band. The top row is the bottom row mirrored about VDD.
proc floorplan::band {name} {
    variable bands
    if {![dict exists $bands $name]} {
        error "floorplan: no band $name; give one of [join [dict keys $bands] {, }]"
    }
    set top [spec::get dbl_height]
    switch -- $name {
        bottom_nmos {return [list n [spec::get nmos_bottom] [spec::get nmos_top]]}
        bottom_pmos {return [list p [spec::get pmos_bottom] [spec::get pmos_top]]}
        top_pmos {return [list p [floorplan::um [expr {$top - [spec::get pmos_top]}]] \
            [floorplan::um [expr {$top - [spec::get pmos_bottom]}]]]}
        top_nmos {return [list n [floorplan::um [expr {$top - [spec::get nmos_top]}]] \
            [floorplan::um [expr {$top - [spec::get nmos_bottom]}]]]}
    }
}

# The ptap column is as wide as the ptap of eg_tap is tall
proc floorplan::column_width {} {
    return [floorplan::um [expr {[spec::get ptap_top] - [spec::get ptap_bottom]}]]
}

# Islands, fingers and strips of a sketch. Every strip is centred in its band and is as tall
# as the widest finger beside it. A sketch that does not read as the format above fails here.
proc floorplan::layout {args} {
    variable bands
    variable inner_strip
    variable cell
    set sketch [floorplan::given $args]
    set where "the sketch of $cell"
    set fix "write it as {X {NODE DEVICE NODE ...}}"
    if {[catch {dict size $sketch} size] || ![llength $sketch]} {
        error "floorplan: $where is no list of keys and values; give columns and the four bands"
    }
    if {2 * $size != [llength $sketch]} {
        error "floorplan: $where gives a key twice; give columns and each band once"
    }
    foreach key [dict keys $sketch] {
        if {$key ne "columns" && ![dict exists $bands $key]} {
            error "floorplan: $where has the unknown key $key; give only columns, [join [dict keys $bands] {, }]"
        }
    }
    foreach key [concat columns [dict keys $bands]] {
        if {![dict exists $sketch $key]} {
            error "floorplan: $where has no $key; add it"
        }
    }
    set lefts [dict get $sketch columns]
    if {[catch {llength $lefts} count] || !$count} {
        error "floorplan: $where gives the columns as '$lefts', which is no list of left edges; give the left edge of each ptap column in um"
    }
    foreach left $lefts {
        if {![spec::is_number $left]} {
            error "floorplan: $where gives a ptap column at '$left', which is no number; give the left edge of each column in um"
        }
    }
    set columns [lmap left $lefts {list $left [floorplan::um [expr {$left + [floorplan::column_width]}]]}]
    set devices [floorplan::devices]
    set end [spec::get diffusion_length]
    set gate [spec::get gate_length]

    set islands {}
    set fingers {}
    set strips {}
    dict for {name type} $bands {
        lassign [floorplan::band $name] - bottom top
        set centre [expr {($bottom + $top) / 2.0}]
        if {[catch {llength [dict get $sketch $name]}]} {
            error "floorplan: $where gives $name as '[dict get $sketch $name]', which is no list of islands; $fix for each island"
        }
        set index 0
        foreach island [dict get $sketch $name] {
            incr index
            set label "island $index of $name"
            if {[catch {llength $island} size] || $size != 2} {
                error "floorplan: $label is garbled: '$island'; $fix"
            }
            lassign $island x chain
            if {![spec::is_number $x]} {
                error "floorplan: $label starts at '$x', which is no number; $fix"
            }
            if {[catch {llength $chain} count] || $count < 3 || $count % 2 == 0} {
                error "floorplan: $label has the chain '$chain', which is no odd list of three or more; $fix"
            }

            # Strip edges and fingers from left to right
            set edges [list [list $x [floorplan::um [expr {$x + $end}]]]]
            for {set i 1} {$i < $count} {incr i 2} {
                set device [lindex $chain $i]
                if {![dict exists $devices $device]} {
                    error "floorplan: $label places $device, which is no device of cdl/$cell.cdl; give the CDL name without its leading M"
                }
                set left [lindex $chain [expr {$i - 1}]]
                set right [lindex $chain [expr {$i + 1}]]
                foreach node [list $left $right] {
                    if {![netlist::is_name $node]} {
                        error "floorplan: $label has the strip '$node' beside $device, which is no node name; $fix"
                    }
                }
                set x1 [lindex $edges end 1]
                set x2 [floorplan::um [expr {$x1 + $gate}]]
                lappend fingers [dict create device $device band $name type $type island $index \
                    x1 $x1 x2 $x2 left $left right $right]
                set length [expr {$i + 2 < $count ? $inner_strip : $end}]
                lappend edges [list $x2 [floorplan::um [expr {$x2 + $length}]]]
            }

            # Strips, each as tall as the widest finger beside it
            for {set i 0} {$i < $count} {incr i 2} {
                set node [lindex $chain $i]
                set beside [lmap j [list [expr {$i - 1}] [expr {$i + 1}]] {
                    expr {$j > 0 && $j < $count ? [lindex $chain $j] : [continue]}
                }]
                set height [tcl::mathfunc::max {*}[lmap device $beside {dict get $devices $device width}]]
                set drains [lmap device $beside {
                    expr {[dict get $devices $device drain] eq $node ? $device : [continue]}
                }]
                lassign [lindex $edges [expr {$i / 2}]] x1 x2
                lappend strips [dict create node $node x1 $x1 x2 $x2 \
                    y1 [floorplan::um [expr {$centre - $height / 2.0}]] \
                    y2 [floorplan::um [expr {$centre + $height / 2.0}]] \
                    band $name island $index drains $drains]
            }
            lappend islands [dict create band $name index $index type $type x1 $x x2 [lindex $edges end 1]]
        }
    }
    return [dict create columns $columns islands $islands fingers $fingers strips $strips \
        width [floorplan::width $islands $columns]]
}

# Cell width in whole sites, with the edge margin past the outermost island or column
proc floorplan::width {islands columns} {
    variable edge
    set right 0.0
    foreach island $islands {
        set right [expr {max($right, [dict get $island x2])}]
    }
    foreach column $columns {
        set right [expr {max($right, [lindex $column 1])}]
    }
    set site [spec::get site_width]
    return [floorplan::um [expr {ceil(($right + $edge) / $site - 1e-6) * $site}]]
}

# Every strip as {node x1 y1 x2 y2 band island}
proc floorplan::strips {args} {
    return [lmap strip [dict get [floorplan::layout {*}$args] strips] {
        list [dict get $strip node] [dict get $strip x1] [dict get $strip y1] [dict get $strip x2] \
            [dict get $strip y2] [dict get $strip band] [dict get $strip island]
    }]
}

# DISTANCES
# Least distance between two rectangles, corner to corner where they overlap in neither axis
proc floorplan::gap {a b} {
    set dx [expr {max(0.0, [dict get $b x1] - [dict get $a x2], [dict get $a x1] - [dict get $b x2])}]
    set dy [expr {max(0.0, [dict get $b y1] - [dict get $a y2], [dict get $a y1] - [dict get $b y2])}]
    return [expr {round(hypot($dx, $dy) * 1e6) / 1e6}]
}

# Least gap between any rectangle of THESE and any of THOSE
proc floorplan::least {these those} {
    if {![llength $these] || ![llength $those]} {
        error "floorplan: a distance was asked with no strip on one side; give strips on both sides"
    }
    set least ""
    foreach a $these {
        foreach b $those {
            set gap [floorplan::gap $a $b]
            if {$least eq "" || $gap < $least} {
                set least $gap
            }
        }
    }
    return $least
}

proc floorplan::of_node {strips node} {
    return [lmap strip $strips {expr {[dict get $strip node] eq $node ? $strip : [continue]}}]
}

proc floorplan::drains_of {strips node} {
    return [lmap strip [floorplan::of_node $strips $node] {
        expr {[llength [dict get $strip drains]] ? $strip : [continue]}
    }]
}

proc floorplan::distance {a b args} {
    if {$a eq $b} {
        error "floorplan: the distance of $a to itself was asked; give two different nodes"
    }
    set strips [dict get [floorplan::layout {*}$args] strips]
    set lists {}
    foreach node [list $a $b] {
        set found [floorplan::of_node $strips $node]
        if {![llength $found]} {
            error "floorplan: node $node has no strip in the sketch of $floorplan::cell; give a node with diffusion"
        }
        lappend lists $found
    }
    return [floorplan::least {*}$lists]
}

# Order of nodes: S1 to S8, Q, F1 to F16, then every other node by name
proc floorplan::compare {a b} {
    variable order
    set i [lsearch -exact $order $a]
    set j [lsearch -exact $order $b]
    if {$i >= 0 && $j >= 0} {
        return [expr {$i < $j ? -1 : $i > $j}]
    }
    if {$i >= 0 || $j >= 0} {
        return [expr {$i >= 0 ? -1 : 1}]
    }
    return [string compare $a $b]
}

# Every pair of signal nodes closer than pair_spacing, as {A B DISTANCE}
proc floorplan::close_distances {args} {
    return [floorplan::close_of [dict get [floorplan::layout {*}$args] strips]]
}

# The same of a list of strips
proc floorplan::close_of {strips} {
    variable supplies
    set nodes {}
    foreach strip $strips {
        set node [dict get $strip node]
        if {$node ni $supplies && $node ni $nodes} {
            lappend nodes $node
        }
    }
    set nodes [lsort -command floorplan::compare $nodes]
    set spacing [spec::get pair_spacing]
    set pairs {}
    foreach a $nodes {
        set these [floorplan::of_node $strips $a]
        foreach b [lrange $nodes [expr {[lsearch -exact $nodes $a] + 1}] end] {
            set distance [floorplan::least $these [floorplan::of_node $strips $b]]
            if {$distance < $spacing - 1e-9} {
                lappend pairs [list $a $b $distance]
            }
        }
    }
    return $pairs
}

proc floorplan::close_pairs {args} {
    return [lmap pair [floorplan::close_distances {*}$args] {lrange $pair 0 1}]
}

# Drain strips of both nodes of each guarded pair and their least distance, as {A B DISTANCE
# DRAINS_A DRAINS_B}. A strip is a drain of its node where a finger beside it has that node
# as its drain terminal.
proc floorplan::guarded_drains {layout} {
    set strips [dict get $layout strips]
    set result {}
    foreach pair [spec::get guarded_pairs] {
        set lists {}
        foreach node $pair {
            set drains [floorplan::drains_of $strips $node]
            if {![llength $drains]} {
                error "floorplan: node $node of the guarded pair [join $pair ,] has no drain in the sketch of $floorplan::cell; place the devices it drains"
            }
            lappend lists $drains
        }
        lappend result [list {*}$pair [floorplan::least {*}$lists] {*}$lists]
    }
    return $result
}

# Least distance between the drains of each guarded pair, as {A B DISTANCE}
proc floorplan::guarded {args} {
    return [lmap entry [floorplan::guarded_drains [floorplan::layout {*}$args]] {lrange $entry 0 2}]
}

# CHECK
# Whether COLUMN has all of THESE on one side and all of THOSE on the other
proc floorplan::divides {column these those} {
    lassign $column left right
    set sides {}
    foreach strips [list $these $those] {
        lappend sides [lsort -unique [lmap strip $strips {
            expr {[dict get $strip x2] <= $left + 1e-6 ? "left" : ([dict get $strip x1] >= $right - 1e-6 ? "right" : "across")}
        }]]
    }
    lassign $sides side_a side_b
    return [expr {[llength $side_a] == 1 && [llength $side_b] == 1 && $side_a ne $side_b
        && "across" ni [list $side_a $side_b]}]
}

# ok, or an error that names every problem of the sketch on one line
proc floorplan::check {args} {
    variable cell
    variable width_max
    variable edge
    set layout [floorplan::layout {*}$args]
    set devices [floorplan::devices]
    set problems {}

    # Devices and their strips
    set placed [dict create]
    foreach finger [dict get $layout fingers] {
        set device [dict get $finger device]
        dict incr placed $device
        set data [dict get $devices $device]
        set where "$device in island [dict get $finger island] of [dict get $finger band]"
        if {[dict get $data type] ne [dict get $finger type]} {
            set kind [expr {[dict get $data type] eq "n" ? "an NMOS" : "a PMOS"}]
            lappend problems "$where lies in a band of the other type; move it to $kind band"
        }
        set given [lsort [list [dict get $finger left] [dict get $finger right]]]
        set terminals [lsort [list [dict get $data drain] [dict get $data source]]]
        if {$given ne $terminals} {
            lappend problems "$where has the strips [join $given { and }], but its drain and source in the CDL are [join $terminals { and }]; give the CDL's nodes"
        }
        lassign [floorplan::band [dict get $finger band]] - bottom top
        set problem "$where has fingers of [dict get $data width] um, wider than its band; fold it into more fingers"
        if {[dict get $data width] > $top - $bottom + 1e-6 && $problem ni $problems} {
            lappend problems $problem
        }
    }
    dict for {device data} $devices {
        set count [expr {[dict exists $placed $device] ? [dict get $placed $device] : 0}]
        set fingers [dict get $data fingers]
        if {$count == 0} {
            lappend problems "$device of cdl/$cell.cdl is not placed; add it to an island"
        } elseif {$count != $fingers} {
            lappend problems [format "%s is placed %d %s, but the CDL gives it %d %s; place each finger once" \
                $device $count [expr {$count == 1 ? "time" : "times"}] $fingers [expr {$fingers == 1 ? "finger" : "fingers"}]]
        }
    }

    # Islands against the grid, the cell edge, each other and the columns. A PMOS island keeps
    # NW.c1 inside its NWell, which keeps NW.f1 from the ptap. An NMOS island keeps Act.b from
    # the ptap, and pSD.d and pSD.j1 from its implant, which runs pSD.c1 past it.
    set columns [dict get $layout columns]
    set act_b [spec::rule Act_b]
    set well_gap [expr {[spec::rule NW_c1] + [spec::rule NW_f1]}]
    set tap_gap [expr {max($act_b, [spec::rule pSD_c1] + [spec::rule pSD_d],
        [spec::rule pSD_c1] + [spec::rule pSD_j1] - [spec::get diffusion_length])}]
    foreach value [list {*}[lmap column $columns {lindex $column 0}] {*}[lmap island [dict get $layout islands] {dict get $island x1}]] {
        if {abs($value / $spec::grid - round($value / $spec::grid)) > 1e-6} {
            lappend problems "x = $value um is off the kit's $spec::grid um grid; round it to a multiple of $spec::grid um"
        }
    }
    set previous ""
    foreach island [dict get $layout islands] {
        set where "island [dict get $island index] of [dict get $island band]"
        set x1 [dict get $island x1]
        set x2 [dict get $island x2]
        if {$x1 < $edge - 1e-6} {
            lappend problems "$where starts at $x1 um, within $edge um of the cell edge; move it right"
        }
        if {$previous ne "" && [dict get $previous band] eq [dict get $island band]} {
            set space [expr {$x1 - [dict get $previous x2]}]
            set pair "islands [dict get $previous index] and [dict get $island index] of [dict get $island band]"
            if {$x1 < [dict get $previous x1]} {
                lappend problems "$pair are not given from left to right; list the islands of a band in order of x"
            } elseif {$space < -1e-6} {
                lappend problems "$pair overlap by [format %.3f [expr {-$space}]] um; move them at least Act.b $act_b um apart"
            } elseif {$space < $act_b - 1e-6} {
                lappend problems "$pair lie [format %.3f $space] um apart, below Act.b $act_b um; move them apart"
            }
        }
        set previous $island
        set needed [expr {[dict get $island type] eq "p" ? $well_gap : $tap_gap}]
        foreach column $columns {
            lassign $column left right
            set space [expr {max($left - $x2, $x1 - $right)}]
            if {$space < $needed - 1e-6} {
                lappend problems [format "%s lies %.3f um from the ptap column at x = %.3f um, which needs %.3f um; move it or the column" \
                    $where $space $left $needed]
            }
        }
    }
    if {[dict get $layout width] > $width_max + 1e-6} {
        lappend problems "the cell is [dict get $layout width] um wide, more than $width_max um; make the sketch narrower"
    }

    # Guarded pairs, apart and on the two sides of some column
    set spacing [spec::get pair_spacing]
    if {[catch {floorplan::guarded_drains $layout} entries]} {
        lappend problems [regsub {^floorplan: } $entries {}]
        set entries {}
    }
    foreach entry $entries {
        lassign $entry a b distance drains_a drains_b
        if {$distance < $spacing - 1e-9} {
            lappend problems [format "the drains of %s and %s lie %.3f um apart, below pair_spacing %s um; move them apart" \
                $a $b $distance $spacing]
        }
        set between 0
        foreach column $columns {
            if {[floorplan::divides $column $drains_a $drains_b]} {
                set between 1
                break
            }
        }
        if {!$between} {
            lappend problems "the drains of $a and $b do not lie on the two sides of any ptap column; put a column between them"
        }
    }
    if {[llength $problems]} {
        error "floorplan: $cell: [join $problems {; }]"
    }
    return ok
}

# DRAWN CELL
# The strips file that the layout build writes, as {columns {{X1 X2} ...} strips {STRIP ...}}.
# Each strip is a dict of node, type, row, x1, y1, x2, y2, role and line, and drains holds the
# role where the strip is a drain of its node, so that the procs of the sketch read it alike.
proc floorplan::read_drawn {file} {
    variable cell
    set fix "write it again with the layout build of $cell (make -B build/mag/$cell.mag)"
    if {![file isfile $file] || [catch {open $file r} channel]} {
        error "floorplan: cannot read $file, the drawn strips of $cell; $fix"
    }
    set text [read $channel]
    close $channel

    # Drain and source terminals of every node in the CDL, by diffusion type
    set schematic [floorplan::schematic]
    set nodes [netlist::nodes $schematic $cell]
    set terminals [dict create]
    dict for {name device} [floorplan::devices] {
        foreach terminal {drain source} {
            dict lappend terminals [dict get $device $terminal] "[dict get $device type] $terminal"
        }
    }

    set forms {column {X1 X2} strip {NET TYPE ROW X1 Y1 X2 Y2 ROLE}}
    set choices {TYPE {n p} ROW {0 1} ROLE {drain source both}}
    set columns {}
    set strips {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "$file line $number"
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        set kind [lindex $words 0]
        if {![dict exists $forms $kind]} {
            error "floorplan: $where has the unknown kind '$kind'; give only column and strip lines, or $fix"
        }
        set fields [dict get $forms $kind]
        if {[llength $words] != [llength $fields] + 1} {
            error "floorplan: $where is garbled: '[string trim $line]' is no line '$kind $fields'; $fix"
        }
        set values [dict create]
        foreach field $fields value [lrange $words 1 end] {
            if {[regexp {^[XY][12]$} $field] && ![spec::is_number $value]} {
                error "floorplan: $where gives $field as '$value', which is no number; $fix"
            }
            if {[dict exists $choices $field] && $value ni [dict get $choices $field]} {
                error "floorplan: $where gives $field as '$value', which is none of [join [dict get $choices $field] {, }]; $fix"
            }
            dict set values $field $value
        }
        if {[dict get $values X2] <= [dict get $values X1]
                || ([dict exists $values Y1] && [dict get $values Y2] <= [dict get $values Y1])} {
            error "floorplan: $where gives an empty rectangle; $fix"
        }
        if {$kind eq "column"} {
            lappend columns [list [dict get $values X1] [dict get $values X2]]
            continue
        }

        # A strip's node and role must be those of the CDL
        dict with values {}
        if {$NET ni $nodes} {
            error "floorplan: $where has a strip of $NET, which is no node of cdl/$cell.cdl; $fix"
        }
        set needed [expr {$ROLE eq "both" ? {drain source} : $ROLE}]
        set have [expr {[dict exists $terminals $NET] ? [dict get $terminals $NET] : {}}]
        foreach terminal $needed {
            if {"$TYPE $terminal" ni $have} {
                error "floorplan: $where gives $NET the role $ROLE, but $NET is the $terminal of no [expr {$TYPE eq "n" ? "NMOS" : "PMOS"}] device of cdl/$cell.cdl; $fix"
            }
        }
        lappend strips [dict create node $NET type $TYPE row $ROW x1 $X1 y1 $Y1 x2 $X2 y2 $Y2 \
            role $ROLE line $number drains [expr {$ROLE eq "source" ? {} : $ROLE}]]
    }
    if {![llength $strips]} {
        error "floorplan: $file holds no strip; $fix"
    }
    return [dict create columns $columns strips $strips]
}

# Whether some column divides each strip of THESE from each strip of THOSE
proc floorplan::tapped {columns these those} {
    foreach a $these {
        foreach b $those {
            set crossing [lmap column $columns {
                expr {[floorplan::divides $column [list $a] [list $b]] ? $column : [continue]}
            }]
            if {![llength $crossing]} {
                return 0
            }
        }
    }
    return 1
}

# Each guarded pair of the drawn cell as {A B DISTANCE TAPPED ABSENT}, where ABSENT names the
# nodes of the pair without a drain strip, and then DISTANCE and TAPPED are empty
proc floorplan::drawn_guarded {drawn} {
    set strips [dict get $drawn strips]
    set result {}
    foreach pair [spec::get guarded_pairs] {
        set lists [lmap node $pair {floorplan::drains_of $strips $node}]
        set absent [lmap node $pair drains $lists {expr {[llength $drains] ? [continue] : $node}}]
        if {[llength $absent]} {
            lappend result [list {*}$pair {} {} $absent]
        } else {
            lappend result [list {*}$pair [floorplan::least {*}$lists] \
                [floorplan::tapped [dict get $drawn columns] {*}$lists] {}]
        }
    }
    return $result
}

proc floorplan::drawn_report {file} {
    variable cell
    set drawn [floorplan::read_drawn $file]
    set entries [floorplan::drawn_guarded $drawn]
    set measured [lmap entry $entries {expr {[llength [lindex $entry 4]] ? [continue] : $entry}}]
    if {![llength $measured]} {
        error "floorplan: $file has drain strips of both nodes of no guarded pair, so no spacing can be measured; write it again with the layout build of $cell"
    }
    set least [tcl::mathfunc::min {*}[lmap entry $measured {lindex $entry 2}]]
    set untapped [llength [lmap entry $measured {expr {[lindex $entry 3] ? [continue] : $entry}}]]
    set lines [list [format "spacing_min_um = %.3f" $least] "untapped = $untapped" \
        "pairs = [llength $entries]" "missing = [expr {[llength $entries] - [llength $measured]}]"]
    lappend lines "guarded pairs, least distance between drains (um)"
    foreach entry $entries {
        lassign $entry a b distance tapped absent
        if {[llength $absent]} {
            lappend lines [format "  %-4s %-4s missing, no drain strip of %s" $a $b [join $absent { and }]]
        } else {
            lappend lines [format "  %-4s %-4s %6.3f  %s" $a $b $distance [expr {$tapped ? "tapped" : "untapped"}]]
        }
    }
    set pairs [floorplan::close_of [dict get $drawn strips]]
    lappend lines "close pairs, below [spec::get pair_spacing] um ([llength $pairs])"
    foreach entry $pairs {
        lappend lines [format "  %-4s %-4s %6.3f" {*}$entry]
    }
    return [join $lines \n]
}

# COMMAND LINE
proc floorplan::report {} {
    variable cell
    variable bands
    variable sketch
    set layout [floorplan::layout]
    set spans [lmap column [dict get $layout columns] {format "%.3f to %.3f" {*}$column}]
    set lines [list [format "%s sketch: %.2f um wide, ptap columns from x = %s um" \
        $cell [dict get $layout width] [join $spans {, }]]]
    dict for {name -} $bands {
        lassign [floorplan::band $name] - bottom top
        lappend lines [format "%s, y = %.2f to %.2f um" $name $bottom $top]
        set index 0
        foreach island [dict get $sketch $name] {
            incr index
            foreach entry [dict get $layout islands] {
                if {[dict get $entry band] eq $name && [dict get $entry index] == $index} {
                    lappend lines [format "  x = %6.3f to %6.3f  %s" [dict get $entry x1] [dict get $entry x2] [lindex $island 1]]
                }
            }
        }
    }
    lappend lines "guarded pairs, least distance between drains (um)"
    foreach entry [floorplan::guarded] {
        lappend lines [format "  %-4s %-4s %6.3f" {*}$entry]
    }
    set pairs [floorplan::close_distances]
    lappend lines "close pairs, below [spec::get pair_spacing] um ([llength $pairs])"
    foreach entry $pairs {
        lappend lines [format "  %-4s %-4s %6.3f" {*}$entry]
    }
    return [join $lines \n]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {
        spec::init [file join $floorplan::root spec eghv.tcl]
        if {[lindex $::argv 0] eq "drawn" && [llength $::argv] <= 2} {
            set file [file join $floorplan::root build mag $floorplan::cell.strips]
            set text [floorplan::drawn_report [expr {[llength $::argv] == 2 ? [lindex $::argv 1] : $file}]]
        } elseif {[llength $::argv]} {
            error "floorplan: '$::argv' is no command; run tclsh hardening/floorplan.tcl for the sketch or tclsh hardening/floorplan.tcl drawn \[FILE\] for the drawn cell"
        } else {
            floorplan::check
            set text [floorplan::report]
        }
    } message]} {
        puts stderr $message
        exit 1
    }
    puts $text
}
