# A maze router for the wires inside a cell, on a grid of Metal2 tracks (vertical, the site
# centres) and Metal1 tracks taken over to Metal3 (horizontal). Metal2 runs only along its
# columns and Metal3 only along its rows, and two nets never hold neighbouring nodes of one
# layer along its direction, so that the line ends and via landings of Vn.c1 keep Mn.b.
# Routing is plain Tcl; only router::draw calls Magic.

namespace eval router {
    variable use
    variable history
    variable columns 0
    variable rows 0
    variable first_row 1
    variable last_row 0
    variable metal1 [dict create]   ;# Metal1 rows open to wires, as row -> columns closed on it
    variable growth 1.4
    variable apart [dict create]      ;# nets kept off the Metal3 rows beside each net
    variable beside_cost 2
    variable preferred [dict create]  ;# the Metal3 row that a net prefers, where given
}

# A node is {LAYER COLUMN ROW} with LAYER 2 or 3. Each node holds the nets that use it, and a
# net at a node meets every other net that uses the node or its neighbours along the layer.
proc router::inside {layer k j} {
    variable columns
    variable first_row
    variable last_row
    if {$k < 0 || $k >= $columns || $j < $first_row || $j > $last_row} {
        return 0
    }
    # Metal3 keeps off the end columns, where a mirrored neighbour's Metal3 would end beside it
    if {$layer == 3 && ($k == 0 || $k == $columns - 1)} {
        return 0
    }
    if {$layer == 1} {
        variable metal1
        if {$k == 0 || $k == $columns - 1 || ![dict exists $metal1 $j] || $k in [dict get $metal1 $j]} {
            return 0
        }
    }
    return 1
}

# Metal1 rows between the terminal pads: ROWS maps each open row to the columns closed on it
# (straps and other Metal1 that a wire there would touch)
proc router::metal1_rows {rows} {
    variable metal1
    set metal1 $rows
}

proc router::neighbours {layer k j} {
    if {$layer == 1} {
        return [list "1,$k,$j"]
    }
    if {$layer == 2} {
        return [list "2,$k,$j" "2,$k,[expr {$j - 1}]" "2,$k,[expr {$j + 1}]"]
    }
    return [list "3,$k,$j" "3,[expr {$k - 1}],$j" "3,[expr {$k + 1}],$j"]
}

# How many other nets NET meets at a node
proc router::others {net layer k j} {
    variable use
    set met {}
    foreach key [router::neighbours $layer $k $j] {
        if {[info exists use($key)]} {
            foreach other $use($key) {
                if {$other ne $net && $other ni $met} {
                    lappend met $other
                }
            }
        }
    }
    return [llength $met]
}

# How many nets that NET is kept apart from run on Metal3 on the rows beside a Metal3 node
proc router::beside {net layer k j} {
    variable use
    variable apart
    if {$layer != 3 || ![dict exists $apart $net]} {
        return 0
    }
    set far [dict get $apart $net]
    set met {}
    foreach key [list "3,$k,[expr {$j - 1}]" "3,$k,[expr {$j + 1}]"] {
        if {[info exists use($key)]} {
            foreach other $use($key) {
                if {$other in $far && $other ni $met} {
                    lappend met $other
                }
            }
        }
    }
    return [llength $met]
}

# Nets kept apart: PAIRS lists {A B}, and a Metal3 step of either beside the other costs
# beside_cost more
proc router::keep_apart {pairs} {
    variable apart
    set apart [dict create]
    foreach pair $pairs {
        lassign $pair a b
        dict lappend apart $a $b
        dict lappend apart $b $a
    }
}

# Metal3 rows that some nets prefer: a step along its own row costs a net half a step
proc router::prefer_rows {rows} {
    variable preferred
    set preferred $rows
}

# BINARY HEAP of {COST KEY}
proc router::push {heapvar cost key} {
    upvar $heapvar heap
    lappend heap [list $cost $key]
    set i [expr {[llength $heap] - 1}]
    while {$i > 0} {
        set parent [expr {($i - 1) / 2}]
        if {[lindex $heap $parent 0] <= $cost} {
            break
        }
        lset heap $i [lindex $heap $parent]
        lset heap $parent [list $cost $key]
        set i $parent
    }
}

proc router::pop {heapvar} {
    upvar $heapvar heap
    set top [lindex $heap 0]
    set last [lindex $heap end]
    set heap [lrange $heap 0 end-1]
    set n [llength $heap]
    if {$n == 0} {
        return $top
    }
    lset heap 0 $last
    set i 0
    while 1 {
        set l [expr {2 * $i + 1}]
        set r [expr {$l + 1}]
        set m $i
        if {$l < $n && [lindex $heap $l 0] < [lindex $heap $m 0]} {
            set m $l
        }
        if {$r < $n && [lindex $heap $r 0] < [lindex $heap $m 0]} {
            set m $r
        }
        if {$m == $i} {
            break
        }
        set item [lindex $heap $i]
        lset heap $i [lindex $heap $m]
        lset heap $m $item
        set i $m
    }
    return $top
}

# Cheapest path of NET from any node of SOURCES to any node of TARGETS, as a list of nodes.
# A step along a layer costs 1 and a via 3, times one plus the node's history, plus PENALTY
# for every other net met there.
proc router::path {net sources targets penalty} {
    variable history
    variable preferred
    set goal [dict create]
    set places {}
    foreach node $targets {
        dict set goal [join $node ,] 1
        lappend places [lrange $node 1 2]
    }
    set cost [dict create]
    set from [dict create]
    set heap {}
    foreach node $sources {
        dict set cost [join $node ,] 0
        router::push heap [router::guess $places {*}[lrange $node 1 2]] [join $node ,]
    }
    while {[llength $heap]} {
        lassign [router::pop heap] f key
        lassign [split $key ,] layer k j
        set d [dict get $cost $key]
        if {$f > $d + [router::guess $places $k $j] + 1e-9} {
            continue
        }
        if {[dict exists $goal $key]} {
            set path [list [split $key ,]]
            while {[dict exists $from $key]} {
                set key [dict get $from $key]
                set path [linsert $path 0 [split $key ,]]
            }
            return $path
        }
        if {$layer == 2} {
            set steps [list 2 $k [expr {$j - 1}] 1 2 $k [expr {$j + 1}] 1 3 $k $j 3 1 $k $j 3]
        } elseif {$layer == 3} {
            set steps [list 3 [expr {$k - 1}] $j 1 3 [expr {$k + 1}] $j 1 2 $k $j 3]
        } else {
            set steps [list 1 [expr {$k - 1}] $j 1 1 [expr {$k + 1}] $j 1 2 $k $j 3]
        }
        foreach {nl nk nj c} $steps {
            if {![router::inside $nl $nk $nj]} {
                continue
            }
            if {$nl == 3 && $c == 1 && [dict exists $preferred $net] && [dict get $preferred $net] == $nj} {
                set c 0.5
            }
            set next "$nl,$nk,$nj"
            set h [expr {[info exists history($next)] ? $history($next) : 0}]
            set nd [expr {$d + $c * (1 + $h) + $penalty * [router::others $net $nl $nk $nj] \
                + $router::beside_cost * [router::beside $net $nl $nk $nj]}]
            if {![dict exists $cost $next] || $nd < [dict get $cost $next]} {
                dict set cost $next $nd
                dict set from $next $key
                router::push heap [expr {$nd + [router::guess $places $nk $nj]}] $next
            }
        }
    }
    return {}
}

# The fewest steps from column K, row J to any of PLACES, a lower bound of the cost (A*)
proc router::guess {places k j} {
    set best Inf
    foreach place $places {
        lassign $place pk pj
        set d [expr {0.5 * abs($pk - $k) + abs($pj - $j)}]
        if {$d < $best} {
            set best $d
        }
    }
    return $best
}

proc router::occupy {net nodes} {
    variable use
    foreach node $nodes {
        lappend use([join $node ,]) $net
    }
}

proc router::release {net nodes} {
    variable use
    foreach node $nodes {
        set key [join $node ,]
        set at [lsearch -exact $use($key) $net]
        set use($key) [lreplace $use($key) $at $at]
        if {![llength $use($key)]} {
            unset use($key)
        }
    }
}

# One net's tree, from its first terminal to the nearest of the others in turn
proc router::tree {net terminals penalty} {
    set terminals [lsort -unique $terminals]
    set tree [list [list 2 {*}[lindex $terminals 0]]]
    set left [lrange $terminals 1 end]
    while {[llength $left]} {
        set targets [lmap t $left {list 2 {*}$t}]
        set path [router::path $net $tree $targets $penalty]
        if {![llength $path]} {
            error "router: $net has no path at all; the grid is too small"
        }
        foreach node $path {
            if {$node ni $tree} {
                lappend tree $node
            }
        }
        set reached [lindex $path end]
        set left [lmap t $left {expr {[list 2 {*}$t] eq $reached ? [continue] : $t}}]
    }
    return $tree
}

# Routes NETS, a dict of net to its terminal nodes {COLUMN ROW} on Metal2, by negotiated
# congestion: every net is routed again in each pass, at a rising price for meeting another
# net and with a history on every node where nets met before, for at most PASSES passes.
# RESERVED lists {NET LAYER COLUMN ROW} held for a net (pin access). Gives a dict of net to
# its nodes, terminals included.
proc router::route {columns rows nets reserved {passes 60}} {
    # the rows, preferences and pairs that a cell sets hold for its own routing only
    try {
        return [router::negotiate $columns $rows $nets $reserved $passes]
    } finally {
        variable apart [dict create]
        variable preferred [dict create]
        variable metal1 [dict create]
    }
}

proc router::negotiate {columns rows nets reserved passes} {
    variable use
    variable history
    array unset use
    array unset history
    set router::columns $columns
    set router::rows $rows
    set router::last_row [expr {$rows - 2}]
    foreach {net terminals} $nets {
        foreach terminal [lsort -unique $terminals] {
            lassign $terminal k j
            if {![router::inside 2 $k $j]} {
                error "router: the terminal of $net at column $k, row $j is off the grid"
            }
        }
    }
    foreach entry $reserved {
        lassign $entry net layer k j
        router::occupy $net [list [list $layer $k $j]]
    }
    # every terminal is held from the start, so that no net is routed over another's
    set fixed [dict create]
    foreach {net terminals} $nets {
        set nodes [lmap t [lsort -unique $terminals] {list 2 {*}$t}]
        dict set fixed $net $nodes
        router::occupy $net $nodes
    }
    set trees [dict create]
    set penalty 1.0
    set clashes [dict keys $nets]
    for {set pass 1} {$pass <= $passes} {incr pass} {
        foreach {net terminals} $nets {
            set own [dict get $fixed $net]
            if {[llength $own] < 2} {
                dict set trees $net $own
                continue
            }
            if {$net ni $clashes} {
                continue
            }
            if {$pass > 1} {
                router::release $net [lmap n [dict get $trees $net] {expr {$n in $own ? [continue] : $n}}]
            }
            set tree [router::tree $net $terminals $penalty]
            dict set trees $net $tree
            router::occupy $net [lmap n $tree {expr {$n in $own ? [continue] : $n}}]
        }
        set clashes {}
        foreach {net tree} $trees {
            foreach node $tree {
                if {[router::others $net {*}$node]} {
                    set key [join $node ,]
                    set history($key) [expr {([info exists history($key)] ? $history($key) : 0) + 1}]
                    lappend clashes $net
                    variable last_clash [list $net $node]
                }
            }
        }
        if {![llength $clashes]} {
            variable passes_used $pass
            return $trees
        }
        set clashes [lsort -unique $clashes]
        set penalty [expr {$penalty * $router::growth}]
    }
    error "router: nets still meet after $passes passes: [join [lsort -unique $clashes] {, }]"
}

# SHAPES
# Rectangles {LAYER X1 Y1 X2 Y2} of the routed nets: Metal2 runs along columns, Metal3 runs
# along rows, a via2 where a net changes layer, and a via1 on every terminal of a net with more
# than one. XS and YS give the coordinate of each column and row.
proc router::shapes {routes nets xs ys} {
    set half_wire [expr {[spec::rule Mn_a] / 2.0}]
    set cut [expr {[spec::rule Vn_a] + 2 * [spec::rule Mn_c]}]
    set over [expr {[spec::rule Vn_a] / 2.0 + [spec::rule Vn_c1]}]
    set area [spec::rule Mn_d]
    set half_wire1 [expr {([spec::rule V1_a] + 2 * [spec::rule V1_c]) / 2.0}]
    set over1 [expr {[spec::rule V1_a] / 2.0 + [spec::rule V1_c1]}]
    set shapes {}
    foreach {net nodes} $routes {
        if {[llength [lsort -unique [dict get $nets $net]]] < 2} {
            continue
        }
        foreach terminal [lsort -unique [dict get $nets $net]] {
            lassign $terminal k j
            lappend shapes [router::square via1 [lindex $xs $k] [lindex $ys $j] $cut]
        }
        foreach layer {1 2 3} {
            set mine [lsearch -all -inline -index 0 $nodes $layer]
            set lines [dict create]
            foreach node $mine {
                lassign $node - k j
                if {$layer == 2} {
                    dict lappend lines $k $j
                } else {
                    dict lappend lines $j $k
                }
            }
            foreach {line places} $lines {
                foreach run [router::runs [lsort -integer -unique $places]] {
                    lassign $run a b
                    if {$layer == 2} {
                        set x [lindex $xs $line]
                        set y1 [expr {[lindex $ys $a] - $over}]
                        set y2 [expr {[lindex $ys $b] + $over}]
                        lassign [router::fill $y1 $y2 $half_wire $area] y1 y2 half
                        lappend shapes [list metal2 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2]
                    } elseif {$layer == 3} {
                        set y [lindex $ys $line]
                        set x1 [expr {[lindex $xs $a] - $over}]
                        set x2 [expr {[lindex $xs $b] + $over}]
                        lassign [router::fill $x1 $x2 $half_wire $area] x1 x2 half
                        lappend shapes [list metal3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]]
                    } else {
                        set y [lindex $ys $line]
                        set x1 [expr {[lindex $xs $a] - $over1}]
                        set x2 [expr {[lindex $xs $b] + $over1}]
                        lassign [router::fill $x1 $x2 $half_wire1 [spec::rule M1_d]] x1 x2 half
                        lappend shapes [list metal1 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]]
                    }
                }
            }
        }
        foreach node [lsearch -all -inline -index 0 $nodes 3] {
            lassign $node - k j
            if {[lsearch -exact $nodes [list 2 $k $j]] >= 0} {
                lappend shapes [router::square via2 [lindex $xs $k] [lindex $ys $j] $cut]
            }
        }
        foreach node [lsearch -all -inline -index 0 $nodes 1] {
            lassign $node - k j
            if {[lsearch -exact $nodes [list 2 $k $j]] >= 0} {
                lappend shapes [router::square via1 [lindex $xs $k] [lindex $ys $j] $cut]
            }
        }
    }
    return $shapes
}

proc router::square {layer x y size} {
    set h [expr {$size / 2.0}]
    list $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Runs {FIRST LAST} of consecutive integers in a sorted list
proc router::runs {places} {
    set runs {}
    set start [lindex $places 0]
    set last $start
    foreach p [lrange $places 1 end] {
        if {$p != $last + 1} {
            lappend runs [list $start $last]
            set start $p
        }
        set last $p
    }
    lappend runs [list $start $last]
    return $runs
}

# A wire from A to B of half width HALF grown to AREA: its ends first, by at most 0.14 um each,
# which keeps Mn.b to a wire two nodes on, then its width, to at most 0.26 um, which keeps Mn.b
# to the next track. Gives A, B and the half width.
proc router::fill {a b half area} {
    set grid [spec::rule grid]
    set length [expr {$b - $a}]
    if {$length * 2 * $half >= $area - 1e-9} {
        return [list $a $b $half]
    }
    set grow [expr {min(0.14, ($area / (2 * $half) - $length) / 2.0)}]
    set grow [expr {ceil($grow / $grid - 1e-6) * $grid}]
    set a [expr {$a - $grow}]
    set b [expr {$b + $grow}]
    set length [expr {$b - $a}]
    if {$length * 2 * $half < $area - 1e-9} {
        set half [expr {ceil($area / $length / 2.0 / $grid - 1e-6) * $grid}]
        if {$half > 0.13 + 1e-9} {
            error "router: a wire of [format %.3f $length] um cannot reach Mn.d within 0.26 um of width"
        }
    }
    return [list $a $b $half]
}

proc router::draw {shapes} {
    foreach shape $shapes {
        template::rect {*}$shape
    }
}
