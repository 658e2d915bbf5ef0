package require tcltest
namespace import ::tcltest::*
tcltest::configure {*}$argv

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root layout template.tcl]
source [file join $root layout devices.tcl]
source [file join $root layout router.tcl]
spec::init [file join $root spec eghv.tcl]
set cases [file join $root tests cases]
set scratch [scratch_dir layout]

proc rounded {numbers} {
    lmap number $numbers {format %.3f $number}
}

# The result of SCRIPT, or its error
proc outcome {script} {
    catch {uplevel 1 $script} result
    return $result
}

# ROW GEOMETRY
test layout-levels {contact and gate rows on the free Metal1 tracks, NMOS top and PMOS floor by Cnt.e} -body {
    set levels [devices::levels]
    lmap key {n_contact n_gate p_gate p_contact n_top p_floor} {format "%s %.3f" $key [dict get $levels $key]}
} -result {{n_contact 0.630} {n_gate 1.050} {p_gate 1.890} {p_contact 2.730} {n_top 0.830} {p_floor 2.300}}

# FINGERS
# Every finger width of the latch, and each limit with the finger one grid step past it.
# An NMOS finger hangs from n_top, so 0.53 um reaches the band floor and 0.35 um is the
# narrowest that encloses its contact row at 0.63 by Cnt.c. A PMOS finger is centred on its
# contact row and pushed into the band, which holds 0.90 um, and 0.30 um is the narrowest.
#   name              type  width   result
set fingers {
    n-045             n     0.45    {0.380 0.830}
    n-047             n     0.47    {0.360 0.830}
    p-045             p     0.45    {2.505 2.955}
    p-056             p     0.56    {2.450 3.010}
    p-0565            p     0.565   {2.445 3.010}
    p-090             p     0.90    {2.300 3.200}
    n-widest          n     0.53    {0.300 0.830}
    n-too-wide        n     0.535   {devices: an NMOS finger 0.535 um wide does not fit between 0.300 and 1.060; split the device into more fingers}
    p-too-wide        p     0.905   {devices: a PMOS finger 0.905 um wide does not fit between 2.300 and 3.200; split the device into more fingers}
    n-narrowest       n     0.35    {0.480 0.830}
    n-too-narrow      n     0.345   {devices: an NMOS finger 0.345 um wide from 0.485 to 0.830 does not enclose its contact row at 0.630 by Cnt.c; widen the device}
    p-narrowest       p     0.30    {2.580 2.880}
    p-too-narrow      p     0.295   {devices: a PMOS finger 0.295 um wide from 2.585 to 2.880 does not enclose its contact row at 2.730 by Cnt.c; widen the device}
}

foreach {name type width result} $fingers {
    test layout-finger-$name "[dict get {n {an NMOS} p {a PMOS}} $type] finger $width um wide in an upright row" -body {
        set range [outcome {devices::finger_range $type $width}]
        expr {[string match devices:* $range] ? $range : [rounded $range]}
    } -result $result
}

test layout-finger-latch-widths {every finger of the latch's schematic fits its band in both rows} -body {
    set devices [devices::schematic [file join $root cdl eg_rhllat_1.cdl] eg_rhllat_1]
    set outside {}
    set widths {}
    foreach {name device} $devices {
        set type [dict get $device type]
        foreach width [dict get $device widths] {
            lappend widths [list $type [format %.3f $width]]
            foreach row {0 1} {
                lassign [devices::place_range $row {*}[devices::finger_range $type $width]] y1 y2
                if {[catch {template::check_band hv${type}diff 0 $y1 1 $y2}]} {
                    lappend outside "$name $width row $row"
                }
            }
        }
    }
    list [lsort -unique $widths] $outside
} -result {{{n 0.450} {n 0.470} {p 0.450} {p 0.560} {p 0.565} {p 0.900}} {}}

# MIRRORING
#   name              row  y      result
set mirrors {
    upright           0    0.63   0.630
    n-contact         1    0.63   6.930
    n-gate            1    1.05   6.510
    p-gate            1    1.89   5.670
    p-contact         1    2.73   4.830
    shared-rail       1    3.78   3.780
    off-grid          1    0.6333 6.925
}

foreach {name row y result} $mirrors {
    test layout-place-y-$name "y = $y of an upright row placed in row $row" -body {
        format %.3f [devices::place_y $row $y]
    } -result $result
}

test layout-place-range-sorted {a range placed in the flipped row keeps its lower end first} -body {
    list [rounded [devices::place_range 1 0.38 0.83]] [rounded [devices::place_range 0 0.38 0.83]]
} -result {{6.730 7.180} {0.380 0.830}}

test layout-rails {a supply strip is strapped to the rail of its own band in either row} -body {
    lmap {type row} {n 0 p 0 n 1 p 1} {format %.2f [devices::rail_y $type $row]}
} -result {0.00 3.78 7.56 3.78}

test layout-track-row-off {a y between Metal1 tracks has no track row} -body {
    list [devices::track_row 0.63] [outcome {devices::track_row 0.64}]
} -result {1 {devices: y = 0.64 is not on a Metal1 track}}

# SCHEMATIC
test layout-schematic {the planner reads each device's nets and splits its width into fingers on the grid} -body {
    set devices [devices::schematic [file join $cases layout_chain.cdl] layout_chain]
    lmap {name device} $devices {
        list $name [dict get $device type] [dict get $device gate] [dict get $device drain] \
            [dict get $device source] [rounded [dict get $device widths]]
    }
} -result {{N1 n A X VSS 0.450} {P1 p A X VDD 0.900} {N2 n X Y VSS 0.450} {P2 p X Y VDD {0.900 0.900}}}

test layout-schematic-odd-split {a width that does not halve on the grid gives the last finger the rest} -body {
    set devices [devices::schematic [file join $root cdl eg_rhllat_1.cdl] eg_rhllat_1]
    rounded [dict get $devices TP3 widths]
} -result {0.565 0.560}

test layout-schematic-no-file {a schematic that cannot be read stops the planner naming the file} -body {
    devices::schematic [file join $cases layout_none.cdl] layout_none
} -returnCodes error -result "netlist: cannot read [file join $cases layout_none.cdl]; check the path"

test layout-schematic-no-cell {a schematic without the cell stops the planner naming the cells it has} -body {
    devices::schematic [file join $cases layout_chain.cdl] layout_nand
} -returnCodes error -result "netlist: [file join $cases layout_chain.cdl] has no subcircuit layout_nand; give one of: layout_chain"

test layout-schematic-multiplier {a device with m other than 1 is refused, because the islands draw one device a name} -body {
    devices::schematic [file join $cases layout_multiplier.cdl] layout_multiplier
} -returnCodes error -result "devices: MP1 of layout_multiplier in [file join $cases layout_multiplier.cdl] has m=2, which the island planner cannot draw; give its fingers with ng and m=1"

# PLAN
set chain_islands {{n 0 1 {X N1 VSS N2 Y}} {p 0 1 {X P1 VDD P2 Y P2 VDD}}}
set nand_islands {{n 0 1 {Y NA S NB VSS}} {p 0 1 {Y PA VDD PB Y}}}

proc plan_of {case islands} {
    global cases
    set devices [devices::schematic [file join $cases $case.cdl] $case]
    devices::plan $devices $islands {VDD VSS}
}

# Shapes of LAYER in PLAN whose centre lies on Metal2 track COLUMN
proc at_column {plan layer column} {
    set x [devices::track_x $column]
    set found {}
    foreach shape [dict get $plan shapes] {
        lassign $shape name x1 y1 x2 y2
        if {$name eq $layer && abs(($x1 + $x2) / 2.0 - $x) < 1e-6} {
            lappend found [rounded [list $y1 $y2]]
        }
    }
    return $found
}

test layout-plan-chain-terminals {an inverter chain gives a terminal on every contacted strip and gate} -body {
    lsort [lmap t [dict get [plan_of layout_chain $chain_islands] terminals] {lrange $t 0 2}]
} -result {{A 2 2} {X 1 1} {X 1 6} {X 4 2} {X 6 4} {Y 5 1} {Y 5 6}}

test layout-plan-chain-supplies {supply strips are contacted and strapped to their rails, with no terminal} -body {
    set plan [plan_of layout_chain $chain_islands]
    list [at_column $plan metal1 3] [at_column $plan hvndc 3] [at_column $plan hvpdc 3] [at_column $plan metal1 7]
} -result {{{0.000 0.850} {2.510 3.780}} {{0.550 0.710}} {{2.650 2.810}} {{2.510 3.780}}}

test layout-plan-shared-gate {an NMOS and a PMOS gate of one net in one column share one poly line and the NMOS gate contact} -body {
    set plan [plan_of layout_chain $chain_islands]
    list [at_column $plan poly 2] [at_column $plan pc 2] [at_column $plan poly 4] [at_column $plan pc 4]
} -result {{{0.200 1.200} {1.200 3.380}} {{0.970 1.130}} {{0.200 1.200} {1.200 3.380}} {{0.970 1.130}}}

test layout-plan-own-gate {a PMOS gate with no NMOS partner in its column has its own contact on the PMOS gate row} -body {
    set plan [plan_of layout_chain $chain_islands]
    list [at_column $plan poly 6] [at_column $plan pc 6]
} -result {{{1.740 3.380}} {{1.810 1.970}}}

test layout-plan-gates-of-two-nets {NMOS and PMOS gates of two nets in one column each keep a contact} -body {
    set plan [plan_of layout_nand {{n 0 1 {Y NA S NB VSS}} {p 0 1 {Y PB VDD PA Y}}}]
    list [at_column $plan pc 2] [at_column $plan pc 4] \
        [lsort [lmap t [dict get $plan terminals] {if {[lindex $t 0] in {A B}} {lrange $t 0 2} else continue}]]
} -result {{{0.970 1.130} {1.810 1.970}} {{0.970 1.130} {1.810 1.970}} {{A 2 2} {A 4 4} {B 2 4} {B 4 2}}}

# Only the PMOS strap of VDD stands in column 3 when S is a stack node
test layout-plan-stack-node {an inner strip whose node no other strip shares and no gate takes gets a label and no contact} -body {
    set plan [plan_of layout_nand $nand_islands]
    list [at_column $plan hvndc 3] [at_column $plan metal1 3] \
        [lsearch -all -inline -index 0 [dict get $plan terminals] S] \
        [lmap l [lsearch -all -inline -index 0 [dict get $plan labels] S] {list [lindex $l 1] {*}[rounded [lrange $l 2 3]]}]
} -result {{} {{2.510 3.780}} {} {{hvndiff 1.680 0.605}}}

# The second contact in column 3 is that of VSS in the flipped row
test layout-plan-stack-node-shared {an inner node that another island also holds keeps its contact and terminal} -body {
    set devices [devices::schematic [file join $cases layout_nand.cdl] layout_nand]
    dict set devices NC {type n gate A drain S source VSS widths 0.45}
    set plan [devices::plan $devices [concat $nand_islands {{n 1 1 {S NC VSS}}}] {VDD VSS}]
    list [at_column $plan hvndc 3] [lsort [lmap t [dict get $plan terminals] {if {[lindex $t 0] eq "S"} {lrange $t 0 2} else continue}]] \
        [lsearch -all -inline -index 0 [dict get $plan labels] S]
} -result {{{0.550 0.710} {6.850 7.010}} {{S 1 16} {S 3 1}} {{S metal1 1.68 0.630} {S metal1 0.72 6.93}}}

test layout-stack-node {devices::stack_node on an inner node, one shared with another island, and one that gates a device} -body {
    set devices [devices::schematic [file join $cases layout_nand.cdl] layout_nand]
    set chain {Y NA S NB VSS}
    list [devices::stack_node $devices $chain 2 [list [list n 0 1 $chain]]] \
        [devices::stack_node $devices $chain 2 [list [list n 0 1 $chain] {n 1 1 {S NB VSS}}]] \
        [devices::stack_node $devices {Y PA VDD PB Y} 0 {{p 0 1 {Y PA VDD PB Y}}}] \
        [devices::stack_node [dict set devices NB gate S] $chain 2 [list [list n 0 1 $chain]]]
} -result {1 0 0 0}

test layout-plan-roles {strips are drains, sources or both of the devices beside them} -body {
    set roles {}
    foreach {case islands} [list layout_chain $chain_islands layout_nand $nand_islands] {
        foreach strip [dict get [plan_of $case $islands] strips] {
            lappend roles "[lindex $strip 0]:[lindex $strip 1]:[lindex $strip end]"
        }
    }
    set roles
} -result {X:n:drain VSS:n:source Y:n:drain X:p:drain VDD:p:source Y:p:drain VDD:p:source Y:n:drain S:n:both VSS:n:source Y:p:drain VDD:p:source Y:p:drain}

test layout-role-both-orders {a strip that is the source of one device and the drain of the other is both, whichever side each stands} -body {
    set devices [devices::schematic [file join $cases layout_nand.cdl] layout_nand]
    list [devices::role $devices {Y NA S NB VSS} 2] [devices::role $devices {VSS NB S NA Y} 2] \
        [devices::role $devices {Y NA S} 0] [devices::role $devices {Y NA S} 2]
} -result {both both drain source}

test layout-plan-flipped-row {the chain planned in the flipped row keeps every diffusion in its band and every terminal on the mirrored tracks} -body {
    set plan [plan_of layout_chain {{n 1 1 {X N1 VSS N2 Y}} {p 1 1 {X P1 VDD P2 Y P2 VDD}}}]
    set outside {}
    foreach shape [dict get $plan shapes] {
        lassign $shape layer x1 y1 x2 y2
        if {$layer in {hvndiff hvpdiff} && [catch {template::check_band $layer $x1 $y1 $x2 $y2} message]} {
            lappend outside $message
        }
    }
    list $outside [lsort [lmap t [dict get $plan terminals] {lrange $t 0 2}]] [at_column $plan metal1 3]
} -result {{} {{A 2 15} {X 1 11} {X 1 16} {X 4 15} {X 6 13} {Y 5 11} {Y 5 16}} {{6.710 7.560} {3.780 5.050}}}

test layout-plan-upright-in-band {every diffusion of the upright chain and NAND lies in its band} -body {
    set outside {}
    foreach {case islands} [list layout_chain $chain_islands layout_nand $nand_islands] {
        foreach shape [dict get [plan_of $case $islands] shapes] {
            lassign $shape layer x1 y1 x2 y2
            if {$layer in {hvndiff hvpdiff} && [catch {template::check_band $layer $x1 $y1 $x2 $y2} message]} {
                lappend outside $message
            }
        }
    }
    set outside
} -result {}

# Faulty islands of the chain
#   name              islands                                                             message
set faulty {
    wrong-nodes       {{n 0 1 {A N1 VSS N2 Y}} {p 0 1 {X P1 VDD P2 Y P2 VDD}}}            {devices: N1 lies between A and VSS, but joins X and VSS}
    wrong-band        {{p 0 1 {X N1 VSS N2 Y}} {n 0 1 {X P1 VDD P2 Y P2 VDD}}}            {devices: N1 is an NMOS but stands in the PMOS island at column 1 of row 0; move it to an NMOS island}
    wrong-band-pmos   {{n 0 1 {X N1 VSS N2 Y}} {n 1 1 {X P1 VDD P2 Y P2 VDD}}}            {devices: P1 is a PMOS but stands in the NMOS island at column 1 of row 1; move it to a PMOS island}
    too-few-fingers   {{n 0 1 {X N1 VSS N2 Y}} {p 0 1 {X P1 VDD P2 Y}}}                  {devices: P2 has 2 fingers in the schematic but 1 in the islands}
    too-many-fingers  {{n 0 1 {X N1 VSS N2 Y}} {p 0 1 {X P1 VDD P2 Y P2 VDD P2 Y}}}       {devices: P2 appears 3 times but has 2 fingers}
    missing-device    {{n 0 1 {X N1 VSS}} {p 0 1 {X P1 VDD P2 Y P2 VDD}}}                 {devices: N2 has 1 fingers in the schematic but 0 in the islands}
    unknown-device    {{n 0 1 {X N1 VSS N9 Y}} {p 0 1 {X P1 VDD P2 Y P2 VDD}}}            {devices: N9 in the island at column 1 of row 0 is no device of the schematic}
    even-chain        {{n 0 1 {X N1 VSS N2}} {p 0 1 {X P1 VDD P2 Y P2 VDD}}}              {devices: the island at column 1 of row 0, {X N1 VSS N2}, is no chain strip, device, strip, ...}
    lone-strip        {{n 0 1 {X}} {p 0 1 {X P1 VDD P2 Y P2 VDD}}}                        {devices: the island at column 1 of row 0, {X}, is no chain strip, device, strip, ...}
}

foreach {name islands message} $faulty {
    test layout-plan-$name "the planner refuses the islands of the chain with a fault ($name)" -body {
        plan_of layout_chain $islands
    } -returnCodes error -result $message
}

test layout-plan-finger-too-wide {a finger too wide for its band stops the plan} -body {
    set devices [devices::schematic [file join $cases layout_chain.cdl] layout_chain]
    dict set devices N1 widths 0.60
    devices::plan $devices $chain_islands {VDD VSS}
} -returnCodes error -result {devices: an NMOS finger 0.600 um wide does not fit between 0.300 and 1.060; split the device into more fingers}

# ROUTER
# Columns 0.48 um and rows 0.42 um apart, as in the cells
proc xs {count} {
    lmap k [lsearch -all [lrepeat $count x] x] {expr {0.24 + $k * 0.48}}
}

proc ys {count} {
    lmap j [lsearch -all [lrepeat $count x] x] {expr {0.21 + $j * 0.42}}
}

# Pairs of nets that hold one node, or neighbouring nodes of Metal2 or Metal3 along its
# direction. Metal1 nodes lie a column apart, where the line ends keep M1.b, so only a shared
# Metal1 node is a meeting.
proc meetings {routes} {
    set owner [dict create]
    foreach {net nodes} $routes {
        foreach node $nodes {
            dict lappend owner [join $node ,] $net
        }
    }
    set met {}
    dict for {key nets} $owner {
        lassign [split $key ,] layer k j
        if {$layer == 2} {
            set near [list "2,$k,[expr {$j + 1}]"]
        } elseif {$layer == 3} {
            set near [list "3,[expr {$k + 1}],$j"]
        } else {
            set near {}
        }
        foreach net $nets {
            foreach other $nets {
                if {$other ne $net} {
                    lappend met [lsort [list $net $other]]
                }
            }
            foreach next $near {
                if {![dict exists $owner $next]} {
                    continue
                }
                foreach other [dict get $owner $next] {
                    if {$other ne $net} {
                        lappend met [lsort [list $net $other]]
                    }
                }
            }
        }
    }
    lsort -unique $met
}

# Nets whose nodes are not one connected tree holding all their terminals
proc broken {routes nets} {
    set broken {}
    foreach {net nodes} $routes {
        set keys [lmap node $nodes {join $node ,}]
        set reached [list [lindex $keys 0]]
        set queue $reached
        while {[llength $queue]} {
            lassign [split [lindex $queue 0] ,] layer k j
            set queue [lrange $queue 1 end]
            if {$layer == 2} {
                set steps [list "2,$k,[expr {$j - 1}]" "2,$k,[expr {$j + 1}]" "3,$k,$j" "1,$k,$j"]
            } else {
                set steps [list "$layer,[expr {$k - 1}],$j" "$layer,[expr {$k + 1}],$j" "2,$k,$j"]
            }
            foreach step $steps {
                if {$step in $keys && $step ni $reached} {
                    lappend reached $step
                    lappend queue $step
                }
            }
        }
        set missing [lmap t [dict get $nets $net] {expr {"2,[join $t ,]" in $keys ? [continue] : $t}}]
        if {[llength $reached] != [llength [lsort -unique $keys]] || [llength $missing]} {
            lappend broken $net
        }
    }
    return $broken
}

# An empty grid of COLUMNS and ROWS, as router::route sets it up, holding OCCUPIED {NET NODE ...}
proc grid_state {columns rows occupied} {
    array unset router::use
    array unset router::history
    set router::columns $columns
    set router::rows $rows
    set router::last_row [expr {$rows - 2}]
    foreach {net nodes} $occupied {
        router::occupy $net $nodes
    }
}

#   name                net  layer k  j   count
set meets {
    same-node           c    2     1  1   2
    own-node            a    2     1  1   1
    other-layer         c    3     1  1   0
    metal2-above        c    2     1  3   1
    metal2-beside       c    2     2  2   0
    metal3-beside       c    3     1  4   1
    metal3-above        c    3     2  5   0
    metal3-own          d    3     2  4   0
}

foreach {name net layer k j count} $meets {
    test router-others-$name "the nets that $net meets on layer $layer at column $k, row $j" -setup {
        grid_state 4 8 {a {{2 1 1}} b {{2 1 2}} d {{3 2 4}}}
    } -body {
        router::others $net $layer $k $j
    } -result $count
}

# b sits at column 1, row 3, between the ends of a path along column 1
#   name                penalty  history           path
set paths {
    free                0        {}                {{2 1 1} {2 1 2} {2 1 3} {2 1 4} {2 1 5}}
    cheap-meeting       1        {}                {{2 1 1} {2 1 2} {2 1 3} {2 1 4} {2 1 5}}
    dear-meeting        100      {}                {{2 1 1} {3 1 1} {3 2 1} {2 2 1} {2 2 2} {2 2 3} {2 2 4} {2 2 5} {3 2 5} {3 1 5} {2 1 5}}
    history             0        {2,1,2 20 2,1,3 20 2,1,4 20}  {{2 1 1} {3 1 1} {3 2 1} {2 2 1} {2 2 2} {2 2 3} {2 2 4} {2 2 5} {3 2 5} {3 1 5} {2 1 5}}
}

foreach {name penalty history path} $paths {
    test router-path-$name "the cheapest path past another net at a penalty of $penalty" -setup {
        grid_state 4 8 {b {{2 1 3}}}
        array set router::history $history
    } -body {
        router::path a {{2 1 1}} {{2 1 5}} $penalty
    } -result $path
}

test router-path-nearest-target {a path ends at the nearer of two targets} -setup {
    grid_state 4 8 {}
} -body {
    router::path a {{2 1 3}} {{2 1 6} {2 1 1}} 1
} -result {{2 1 3} {2 1 2} {2 1 1}}

test router-path-none {a target on another end column cannot be reached and gives no path} -setup {
    grid_state 2 5 {}
} -body {
    router::path a {{2 0 1}} {{2 1 1}} 1
} -result {}

test router-crossing {two nets cross on two layers without sharing a node} -body {
    set nets {a {{2 1} {2 3}} b {{1 2} {3 2}}}
    set routes [router::route 5 5 $nets {}]
    list $routes [meetings $routes] [broken $routes $nets]
} -result {{a {{2 2 1} {2 2 2} {2 2 3}} b {{2 1 2} {3 1 2} {3 2 2} {3 3 2} {2 3 2}}} {} {}}

# The straight path of a runs beside b's terminal, so the first pass meets b and the later
# passes move a to column 2, the one column where Metal3 may land (0 and 3 are end columns).
test router-negotiated {a net routed first through another's neighbourhood is moved off it} -body {
    set nets {a {{1 1} {1 5}} b {{1 3}}}
    set routes [router::route 4 8 $nets {}]
    list $routes [meetings $routes] [broken $routes $nets] [expr {$router::passes_used > 1}]
} -result {{a {{2 1 1} {3 1 1} {3 2 1} {2 2 1} {2 2 2} {2 2 3} {2 2 4} {2 2 5} {3 2 5} {3 1 5} {2 1 5}} b {{2 1 3}}} {} {} 1}

test router-reserved {a node reserved for another net is kept clear like a terminal} -body {
    set nets {a {{1 1} {1 5}}}
    set routes [router::route 4 8 $nets {{b 2 1 3}}]
    list $routes [meetings [concat $routes {b {{2 1 3}}}]]
} -result {{a {{2 1 1} {3 1 1} {3 2 1} {2 2 1} {2 2 2} {2 2 3} {2 2 4} {2 2 5} {3 2 5} {3 1 5} {2 1 5}}} {}}

test router-one-terminal {a net with one terminal keeps that node alone} -body {
    router::route 4 5 {a {{2 2}} b {{1 1} {1 1}}} {}
} -result {a {{2 2 2}} b {{2 1 1}}}

test router-no-legal-routing {terminals of two nets on neighbouring Metal2 nodes cannot be separated} -body {
    set routes none
    set message [outcome {set routes [router::route 4 8 {a {{1 1} {1 2}} b {{1 3}}} {} 5]}]
    list $message $routes
} -result {{router: nets still meet after 5 passes: a, b} none}

test router-no-path {a net between the two end columns has no path, because Metal3 keeps off them} -body {
    set routes none
    set message [outcome {set routes [router::route 2 5 {a {{0 1} {1 1}}} {}]}]
    list $message $routes
} -result {{router: a has no path at all; the grid is too small} none}

#   name              columns  rows  nets                      message
set off_grid {
    bottom-row        4        5     {a {{0 0} {1 2}}}         {router: the terminal of a at column 0, row 0 is off the grid}
    top-row           4        5     {a {{0 1} {1 4}}}         {router: the terminal of a at column 1, row 4 is off the grid}
    right-column      4        5     {a {{0 1} {4 2}}}         {router: the terminal of a at column 4, row 2 is off the grid}
    negative-column   4        5     {a {{-1 1} {1 2}}}        {router: the terminal of a at column -1, row 1 is off the grid}
    one-terminal      4        5     {a {{1 2}} b {{2 4}}}     {router: the terminal of b at column 2, row 4 is off the grid}
}

foreach {name columns rows nets message} $off_grid {
    test router-off-grid-$name "a terminal off a grid of $columns columns and $rows rows is refused" -body {
        router::route $columns $rows $nets {}
    } -returnCodes error -result $message
}

#   name              places               runs
set runs {
    three-runs        {1 2 3 5 7 8}        {{1 3} {5 5} {7 8}}
    one-place         {4}                  {{4 4}}
    one-run           {0 1 2}              {{0 2}}
    all-apart         {1 3 5}              {{1 1} {3 3} {5 5}}
}

foreach {name places result} $runs {
    test router-runs-$name "runs of $places" -body {
        router::runs $places
    } -result $result
}

# Wires of half width 0.1 against Mn.d (0.144 um2). A wire of 0.275 um grows to 0.555 um and
# reaches Mn.d at 0.26 um wide, one of 0.27 um would need 0.27 um.
#   name              length  result
set fills {
    large-enough      1.0     {0.000 1.000 0.100}
    just-enough       0.72    {0.000 0.720 0.100}
    one-step-short    0.715   {-0.005 0.720 0.100}
    grows-ends        0.5     {-0.110 0.610 0.100}
    widens            0.29    {-0.140 0.430 0.130}
    widest            0.275   {-0.140 0.415 0.130}
    too-short         0.27    {router: a wire of 0.550 um cannot reach Mn.d within 0.26 um of width}
    much-too-short    0.2     {router: a wire of 0.480 um cannot reach Mn.d within 0.26 um of width}
}

foreach {name length result} $fills {
    test router-fill-$name "a wire $length um long filled to Mn.d" -body {
        set filled [outcome {router::fill 0 $length 0.1 [spec::rule Mn_d]}]
        expr {[string match router:* $filled] ? $filled : [rounded $filled]}
    } -result $result
}

# Shapes of one net of ROUTES by layer, each as its node-free numbers to 3 places
proc shapes_of {routes nets} {
    set found {}
    foreach shape [router::shapes $routes $nets [xs 8] [ys 8]] {
        dict lappend found [lindex $shape 0] [rounded [lrange $shape 1 end]]
    }
    return $found
}

test router-shapes-two-terminals {a straight net has a via1 on each terminal, one Metal2 wire and no via2} -body {
    shapes_of {a {{2 1 1} {2 1 2} {2 1 3}}} {a {{1 1} {1 3}}}
} -result {via1 {{0.620 0.530 0.820 0.730} {0.620 1.370 0.820 1.570}} metal2 {{0.620 0.485 0.820 1.615}}}

test router-shapes-layer-change {a net that changes layer has a via2 at each change, and its short Metal2 wires grow} -body {
    shapes_of {a {{2 1 1} {3 1 1} {3 2 1} {2 2 1} {2 2 2}}} {a {{1 1} {2 2}}}
} -result {via1 {{0.620 0.530 0.820 0.730} {1.100 0.950 1.300 1.150}} metal2 {{0.590 0.345 0.850 0.915} {1.100 0.480 1.300 1.200}} metal3 {{0.575 0.530 1.345 0.730}} via2 {{0.620 0.530 0.820 0.730} {1.100 0.530 1.300 0.730}}}

test router-shapes-one-terminal {a net with one terminal has no shape at all} -body {
    list [shapes_of {a {{2 1 1}}} {a {{1 1}}}] [shapes_of {a {{2 1 1}}} {a {{1 1} {1 1}}}]
} -result {{} {}}

test router-shapes-routed {the shapes of a routed crossing: one wire and two vias for a, three wires and four vias for b} -body {
    set nets {a {{2 1} {2 3}} b {{1 2} {3 2}}}
    set routes [router::route 5 5 $nets {}]
    set counts {}
    foreach net {a b} {
        set found [shapes_of [dict create $net [dict get $routes $net]] $nets]
        lappend counts $net [lmap layer {via1 metal2 metal3 via2} {
            expr {[dict exists $found $layer] ? [llength [dict get $found $layer]] : 0}}]
    }
    set counts
} -result {a {2 1 0 0} b {2 2 1 2}}

# THE LATCH
# eg_rhllat_1 planned and routed in plain tclsh from a copy, with the Magic commands stubbed,
# giving the nets with their routes and terminals, the reserved pin nodes, and each net's
# Metal2 and Metal3 rectangles
proc latch_routing {} {
    global latch_cache
    if {![info exists latch_cache]} {
        set latch_cache [list [catch {latch_route} result] $result]
    }
    lassign $latch_cache failed result
    if {$failed} {
        error "eg_rhllat_1 cannot be planned and routed: $result"
    }
    return $result
}

proc latch_route {} {
    global scratch
    set dir [scratch_copy $scratch {spec layout cdl hardening signoff}]
    set child [interp create]
    try {
        $child eval {
            foreach command {load select erase property paint label port snap save gds} {
                proc $command args {}
            }
            proc box args {
                if {[lindex $args 0] eq "values"} {
                    return {0 0 0 0}
                }
            }
        }
        foreach file {template devices router} {
            $child eval [list source [file join $dir layout $file.tcl]]
        }
        $child eval [list spec::init [file join $dir spec eghv.tcl]]
        $child eval {
            rename router::route router::route_cell
            proc router::route {columns rows nets reserved args} {
                set routes [router::route_cell $columns $rows $nets $reserved {*}$args]
                set ::routed [dict create nets $nets reserved $reserved routes $routes]
                return $routes
            }
            rename router::shapes router::shapes_cell
            proc router::shapes {routes nets xs ys} {
                set shapes [router::shapes_cell $routes $nets $xs $ys]
                set each [dict create]
                foreach {net nodes} $routes {
                    dict set each $net [router::shapes_cell [dict create $net $nodes] $nets $xs $ys]
                }
                dict set ::routed shapes $shapes
                dict set ::routed each $each
                return $shapes
            }
        }
        $child eval [list source [file join $dir layout eg_rhllat_1.tcl]]
        set routed [$child eval {set ::routed}]
    } finally {
        interp delete $child
        file delete -force $dir
    }
    return $routed
}

# Distance between two rectangles, corner to corner where they do not face each other
proc distance {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0.0, $bx1 - $ax2, $ax1 - $bx2)}]
    set dy [expr {max(0.0, $by1 - $ay2, $ay1 - $by2)}]
    expr {hypot($dx, $dy)}
}

test layout-latch-separation {no two nets of eg_rhllat_1 meet on one node or neighbouring nodes, pin nodes included} -body {
    set routing [latch_routing]
    set routes [dict get $routing routes]
    foreach entry [dict get $routing reserved] {
        lassign $entry net layer k j
        dict lappend routes $net [list $layer $k $j]
    }
    list [meetings $routes] [broken [dict get $routing routes] [dict get $routing nets]]
} -result {{} {}}

test layout-latch-shapes-by-net {the shapes of eg_rhllat_1 are exactly those of its nets taken one at a time} -body {
    set routing [latch_routing]
    set joined {}
    foreach {net shapes} [dict get $routing each] {
        lappend joined {*}$shapes
    }
    expr {$joined eq [dict get $routing shapes] && [llength $joined] > 0}
} -result 1

test layout-latch-spacing {every Metal2 and Metal3 rectangle of eg_rhllat_1 keeps Mn.b from those of other nets} -body {
    set routing [latch_routing]
    set gap [spec::rule Mn_b]
    set rectangles {}
    foreach {net shapes} [dict get $routing each] {
        foreach shape $shapes {
            if {[lindex $shape 0] in {metal2 metal3}} {
                lappend rectangles [list $net {*}$shape]
            }
        }
    }
    set close {}
    set count [llength $rectangles]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $rectangles $i] net layer
        for {set m [expr {$i + 1}]} {$m < $count} {incr m} {
            lassign [lindex $rectangles $m] other other_layer
            if {$other eq $net || $other_layer ne $layer} {
                continue
            }
            set d [distance [lrange [lindex $rectangles $i] 2 end] [lrange [lindex $rectangles $m] 2 end]]
            if {$d < $gap - 1e-6} {
                lappend close [format "%s %s and %s %.3f um apart" $layer $net $other $d]
            }
        }
    }
    list [expr {$count > 100}] $gap $close
} -result {1 0.21 {}}

test layout-latch-area {every Metal2 and Metal3 rectangle of eg_rhllat_1 has at least Mn.d of area} -body {
    set routing [latch_routing]
    set area [spec::rule Mn_d]
    set small {}
    foreach shape [dict get $routing shapes] {
        lassign $shape layer x1 y1 x2 y2
        if {$layer in {metal2 metal3} && ($x2 - $x1) * ($y2 - $y1) < $area - 1e-9} {
            lappend small [rounded $shape]
        }
    }
    list $area $small
} -result {0.144 {}}

# MAKEFILE
# A copy whose every cell has a layout newer than its sources, so that make plans nothing
# until one source is taken as changed with -W
proc made_copy {} {
    global root scratch
    set dir [scratch_copy $scratch {spec layout cdl hardening signoff char lef}]
    file copy [file join $root Makefile] $dir
    lassign [run_command tclsh [file join $dir spec query.tcl] cells] failed cells
    if {$failed} {
        error "the copy's cell list cannot be read: $cells"
    }
    file mkdir [file join $dir build mag]
    foreach cell $cells {
        close [open [file join $dir build mag $cell.mag] w]
    }
    return $dir
}

# Cells whose layout make -n would build, with each file of ARGS taken as changed
proc rebuilt {dir args} {
    set flags [concat {*}[lmap file $args {list -W $file}]]
    lassign [run_command make -C $dir -n {*}$flags cells] failed output
    if {$failed} {
        error "make -n cells failed in the copy: $output"
    }
    lsort [lmap line [split $output \n] {
        if {[regexp {layout/build\.tcl (\S+) >} $line -> cell]} {set cell} else continue
    }]
}

test make-layout-sources {a change of the template, the island planner or the router rebuilds every cell's layout} -body {
    set dir [made_copy]
    list [rebuilt $dir] [rebuilt $dir layout/devices.tcl] [rebuilt $dir layout/router.tcl] \
        [rebuilt $dir layout/template.tcl] [rebuilt $dir layout/eg_rhllat_1.tcl]
} -cleanup {
    if {[info exists dir]} {
        file delete -force $dir
    }
} -result {{} {eg_fill_1 eg_inv_1 eg_nand2_1 eg_rhllat_1 eg_tap eg_tiel_1} {eg_fill_1 eg_inv_1 eg_nand2_1 eg_rhllat_1 eg_tap eg_tiel_1} {eg_fill_1 eg_inv_1 eg_nand2_1 eg_rhllat_1 eg_tap eg_tiel_1} eg_rhllat_1}

file delete -force $scratch
cleanupTests
