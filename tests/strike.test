package require tcltest
namespace import ::tcltest::*
tcltest::configure {*}$argv

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root hardening strike.tcl]
source [file join $root char ngspice.tcl]
spec::init [file join $root spec eghv.tcl]
set cases [file join $root tests cases]
set nodes_file [file join $cases strike_nodes.cdl]
set extracted [file join $root build extracted eg_inv_1.spice]
set tau_rise [spec::get tau_rise_ps]
set tau_fall [spec::get tau_fall_ps]

set scratch [scratch_dir strike]
file mkdir $scratch

proc simulation {file cell} {
    netlist::simulation [netlist::read $file] $cell
}

# A run folder of its own for one test, with the kit's models
proc run_dir {name} {
    set dir [file join $::scratch $name]
    file mkdir $dir
    ngspice::spiceinit $dir
    return $dir
}

# Writes each CELL TEXT pair beside the deck, runs the deck of LINES at tt and returns the output
proc run_deck {dir cells lines} {
    set netlists {}
    foreach {cell text} $cells {
        set file [file join $dir $cell.spice]
        ngspice::write_file $file $text
        lappend netlists $file
    }
    set deck [join [concat [list [ngspice::header "strike test" tt $netlists] "vvdd vdd 0 {vdd}"] $lines [list .end]] \n]
    ngspice::write_file [file join $dir strike.sp] $deck\n
    ngspice::run $dir strike.sp
}

# SOURCE LINE
# I0 = Q / (tau_fall - tau_rise) = 100 fC / 150 ps = 0.6667 mA
# 150 fC over the 150 ps between the two constants is a peak of 1 mA
test strike-waveform {the EXP parameters give the peak charge / (tau_fall - tau_rise) and both delays at T0} -body {
    strike::waveform 150 200 50 200
} -result {0 1.000000e-03 2.000000e-10 5.000000e-11 2.000000e-10 2.000000e-10}

test strike-waveform-linear {the peak scales with the charge, which the upset engine uses to alter a 1 fC source} -body {
    expr {abs([lindex [strike::waveform 1000 0 50 200] 1] / [lindex [strike::waveform 1 0 50 200] 1] - 1000) < 1e-6}
} -result 1

test strike-source-out {a strike out of a node runs from the node to VSS} -body {
    strike::source istrike1 N 100 out 5000 50 200
} -result {istrike1 N VSS exp(0 6.666667e-04 5.000000e-09 5.000000e-11 5.000000e-09 2.000000e-10)}

test strike-source-in {a strike into a node runs from VDD to the node} -body {
    strike::source Ia P 1000 in 0 50 200
} -result {Ia VDD P exp(0 6.666667e-03 0.000000e+00 5.000000e-11 0.000000e+00 2.000000e-10)}

test strike-source-reads-back {the source line is read by the netlist reader} -body {
    set text ".SUBCKT c N VDD VSS\n[strike::source istrike1 N 10 out 100 50 200]\n.ENDS\n"
    set source [netlist::device [netlist::parse $text line] c istrike1]
    list [dict get $source kind] [dict get $source nodes]
} -result {i {N VSS}}

# Values at and just past each limit
#   name             charge  direction  t0       rise      fall   message
set sources {
    charge-zero      0       out        100      50        200    {strike: charge '0' fC is not a number above zero; give the charge in fC}
    charge-negative  -10     out        100      50        200    {strike: charge '-10' fC is not a number above zero; give the charge in fC}
    charge-garbled   10fC    out        100      50        200    {strike: charge '10fC' fC is not a number above zero; give the charge in fC}
    charge-nan       NaN     out        100      50        200    {strike: charge 'NaN' fC is not a number above zero; give the charge in fC}
    direction        10      up         100      50        200    {strike: direction 'up' is neither out nor in; give out (NMOS diffusion, to VSS) or in (PMOS diffusion, from VDD)}
    t0-negative      10      out        -0.001   50        200    {strike: T0 '-0.001' ps is not a number of zero or more; give it in ps}
    rise-zero        10      out        100      0         200    {strike: tau_rise '0' ps is not a number above zero; give it in ps}
    fall-garbled     10      out        100      50        200ps  {strike: tau_fall '200ps' ps is not a number above zero; give it in ps}
    rise-equal       10      out        100      200       200    {strike: tau_rise 200 ps is not below tau_fall 200 ps; give a rise constant shorter than the fall constant}
    rise-above       10      out        100      201       200    {strike: tau_rise 201 ps is not below tau_fall 200 ps; give a rise constant shorter than the fall constant}
}

foreach {name charge direction t0 rise fall message} $sources {
    test strike-source-$name "$name is refused with its message" -body {
        strike::source istrike1 N $charge $direction $t0 $rise $fall
    } -returnCodes error -result $message
}

test strike-source-inside {values just inside each limit are taken} -body {
    lmap line [list [strike::source istrike1 N 1e-6 out 0 199.999 200] [strike::source istrike1 N 10 in 0 0.001 0.002]] {
        regexp -inline {exp\(.*\)} $line
    }
} -result {{{exp(0 1.000000e-06 0.000000e+00 1.999990e-10 0.000000e+00 2.000000e-10)}} {{exp(0 1.000000e+01 0.000000e+00 1.000000e-15 0.000000e+00 2.000000e-15)}}}

test strike-source-name {a source name that is no current source is refused} -body {
    strike::source vstrike N 10 out 0 50 200
} -returnCodes error -result {strike: source name 'vstrike' does not begin with I; name current sources I...}

# DIRECTIONS
#   name             netlist                                        cell          node   directions
set directions {
    nmos-only        {netlist::read $nodes_file}                    strike_nmos   N      out
    pmos-only        {netlist::read $nodes_file}                    strike_pmos   P      in
    both-nmos-first  {netlist::read [file join $root cdl eg_nand2_1.cdl]} eg_nand2_1 Y   {out in}
    both-pmos-first  {netlist::read $extracted}                     eg_inv_1      Y      {out in}
    series-node      {netlist::read [file join $root cdl eg_nand2_1.cdl]} eg_nand2_1 net1 out
}

foreach {name netlist cell node result} $directions {
    test strike-directions-$name "directions of $node in $cell" -body {
        strike::directions [eval $netlist] $cell $node
    } -result $result
}

test strike-directions-gate {a node with gates alone has no direction} -body {
    strike::directions [netlist::read [file join $root cdl eg_nand2_1.cdl]] eg_nand2_1 A
} -returnCodes error -result {strike: node A of eg_nand2_1 touches no drain or source diffusion, so no strike direction applies; strike a node that is a drain or source}

test strike-directions-unknown {an unknown node fails by name} -body {
    strike::directions [netlist::read $nodes_file] strike_nmos P
} -returnCodes error -result "strike: node P is not in subcircuit strike_nmos of $nodes_file; give one of its nodes"

# INSERTION
test strike-add-cdl {the source goes in the cell's subcircuit, on the line before its .ends} -body {
    set text [strike::add [simulation $nodes_file strike_nmos] strike_nmos N 100 out 200 $tau_rise $tau_fall]
    lrange [split $text \n] end-2 end
} -result {{istrike1 N VSS exp(0 6.666667e-04 2.000000e-10 5.000000e-11 2.000000e-10 2.000000e-10)} {.ends strike_nmos} {}}

test strike-add-extracted {the extracted netlist takes a strike in the same way, and two strikes get two names} -body {
    set text [read_text $extracted]
    set text [strike::add $text eg_inv_1 Y 10 out 100 $tau_rise $tau_fall]
    set text [strike::add $text eg_inv_1 Y 10 in 300 $tau_rise $tau_fall]
    set netlist [netlist::parse $text struck]
    list [lrange [netlist::devices $netlist eg_inv_1] end-1 end] [lindex [split $text \n] end-1] \
        [dict get [netlist::device $netlist eg_inv_1 istrike2] nodes]
} -result {{istrike1 istrike2} {.ends eg_inv_1} {VDD Y}}

test strike-add-other-cells {only the named cell takes the source} -body {
    set text [read_text $nodes_file]
    set text [strike::add $text strike_pmos P 10 in 100 $tau_rise $tau_fall]
    set netlist [netlist::parse $text struck]
    list [netlist::devices $netlist strike_nmos] [netlist::devices $netlist strike_pmos]
} -result {{MN0 MN1} {MP0 MP1 istrike1}}

test strike-add-then-simulation {a strike added to a schematic passes unchanged into its simulation netlist} -body {
    set text [strike::add [read_text $nodes_file] strike_nmos N 100 out 200 $tau_rise $tau_fall]
    set line [lindex [split [netlist::simulation [netlist::parse $text struck] strike_nmos] \n] end-2]
    expr {$line eq [strike::source istrike1 N 100 out 200 $tau_rise $tau_fall] ? "same" : $line}
} -result same

#   name             cell          node   charge  direction  rise   fall   message
set refusals {
    unknown-node     strike_nmos   Q      100     out        50     200    {strike: node Q is not in subcircuit strike_nmos of the netlist given to strike::add; give one of its nodes}
    unknown-cell     strike_dff    N      100     out        50     200    {netlist: the netlist given to strike::add has no subcircuit strike_dff; give one of: strike_nmos, strike_pmos}
    negative-charge  strike_nmos   N      -100    out        50     200    {strike: charge '-100' fC is not a number above zero; give the charge in fC}
    unknown-dir      strike_nmos   N      100     down       50     200    {strike: direction 'down' is neither out nor in; give out (NMOS diffusion, to VSS) or in (PMOS diffusion, from VDD)}
    wrong-dir-n      strike_nmos   N      100     in         50     200    {strike: direction in does not suit node N of strike_nmos, whose diffusion is n; give out}
    wrong-dir-p      strike_pmos   P      100     out        50     200    {strike: direction out does not suit node P of strike_pmos, whose diffusion is p; give in}
    supply           strike_nmos   VSS    100     out        50     200    {strike: node VSS of strike_nmos is a supply; strike a signal node}
    slow-rise        strike_pmos   P      100     in         200    200    {strike: tau_rise 200 ps is not below tau_fall 200 ps; give a rise constant shorter than the fall constant}
}

foreach {name cell node charge direction rise fall message} $refusals {
    test strike-add-$name "$name is refused with its message" -body {
        strike::add [read_text $nodes_file] $cell $node $charge $direction 100 $rise $fall
    } -returnCodes error -result $message
}

test strike-add-garbled {a garbled netlist is refused with its line} -body {
    set text [string map {"l=0.45u ng=1 m=1\nMN1" "l=0.45u ng=1 m=1 w\nMN1"} [read_text $nodes_file]]
    strike::add $text strike_nmos N 100 out 100 $tau_rise $tau_fall
} -returnCodes error -result {netlist: the netlist given to strike::add line 6: device MN0 has 'w' among its parameters; write every parameter as key=value}

test strike-add-no-supply {a cell without the supply the strike needs is refused} -body {
    set text ".SUBCKT c A Y VSS\nMN0 Y A VSS VSS sg13_hv_nmos w=0.3u l=0.45u\n.ENDS\n"
    strike::add $text c Y 100 out 100 $tau_rise $tau_fall
} -returnCodes error -result {strike: subcircuit c has no node VDD for the strike current; give the cell its VDD and VSS ports}

test strike-messages-one-line {every refusal above is a single line} -body {
    set counts {}
    foreach {name cell node charge direction rise fall message} $refusals {
        catch {strike::add [read_text $nodes_file] $cell $node $charge $direction 100 $rise $fall} produced
        lappend counts [llength [split $produced \n]]
    }
    lsort -unique $counts
} -result 1

# NGSPICE
# The strike lands at 200 ps on the node held near mid-rail and is watched for 3 ns
proc struck_node {name cell node direction charge} {
    set dir [run_dir $name]
    set text [strike::add [simulation $::nodes_file $cell] $cell $node $charge $direction 200 $::tau_rise $::tau_fall]
    set probe "v(x1.[string tolower $node])"
    set output [run_deck $dir [list $cell $text] [list \
        "x1 vdd 0 $cell" ".control" "set num_threads=1" "tran 1p 3.2n 0 5p" \
        "meas tran before find $probe at=100p" \
        "meas tran lowest min $probe from=200p to=3.2n" \
        "meas tran highest max $probe from=200p to=3.2n" \
        "echo point 0 0 \$&before \$&lowest \$&highest" ".endc"]]
    dict get [ngspice::parse_points $output {before lowest highest} x x] 0,0
}

test strike-ngspice-nmos-down {100 fC out of a node with NMOS diffusion alone pulls it down by more than a volt} -body {
    set figures [struck_node nmos strike_nmos N out 100]
    dict with figures {
        list [expr {$before - $lowest > 1.0}] [expr {$highest - $before < 0.05}]
    }
} -cleanup {
    file delete -force [file join $scratch nmos]
} -result {1 1}

test strike-ngspice-pmos-up {100 fC into a node with PMOS diffusion alone pushes it up by more than a volt} -body {
    set figures [struck_node pmos strike_pmos P in 100]
    dict with figures {
        list [expr {$highest - $before > 1.0}] [expr {$before - $lowest < 0.05}]
    }
} -cleanup {
    file delete -force [file join $scratch pmos]
} -result {1 1}

# Y of eg_inv_1 is held at 0 V by vy, so i(vy) carries the strike current alone: -I for a
# strike out of Y and +I for one into it. Each charge is integrated over 20 tau_fall.
test strike-ngspice-charge {the charge integrated by ngspice is the requested one within 1 % at 10 fC and 1000 fC} -setup {
    set dir [run_dir charge]
} -body {
    set window [expr {20 * $tau_fall}]
    set first 100
    set second [expr {$first + $window + 100}]
    set stop [expr {$second + $window}]
    set text [simulation [file join $root cdl eg_inv_1.cdl] eg_inv_1]
    set text [strike::add $text eg_inv_1 Y 10 out $first $tau_rise $tau_fall]
    set text [strike::add $text eg_inv_1 Y 1000 in $second $tau_rise $tau_fall]
    set output [run_deck $dir [list eg_inv_1 $text] [list \
        "va a 0 {vdd}" "vy y 0 0" "x1 a y vdd 0 eg_inv_1" ".control" "set num_threads=1" \
        "tran 1p ${stop}p 0 2p" \
        "meas tran q_out integ i(vy) from=${first}p to=[expr {$first + $window}]p" \
        "meas tran q_in integ i(vy) from=${second}p to=${stop}p" \
        "echo point 0 0 \$&q_out \$&q_in" ".endc"]]
    set charges [dict get [ngspice::parse_points $output {q_out q_in} x x] 0,0]
    set wrong {}
    foreach {field sign charge} {q_out -1 10 q_in 1 1000} {
        set measured [expr {$sign * [dict get $charges $field] / 1e-15}]
        if {abs($measured - $charge) > 0.01 * $charge} {
            lappend wrong "$field $measured fC, not $charge fC"
        }
    }
    set wrong
} -cleanup {
    file delete -force $dir
} -result {}

# t_peak = T0 + tau_r tau_f ln(tau_f / tau_r) / (tau_f - tau_r), 92.42 ps after T0 for 50 and
# 200 ps. The run takes steps of at most 1 ps on the extracted eg_inv_1.
test strike-ngspice-peak {the pulse peaks at the time and height a hand calculation gives} -setup {
    set dir [run_dir peak]
} -body {
    set t0 500
    set step 1
    set text [strike::add [read_text $extracted] eg_inv_1 Y 100 out $t0 $tau_rise $tau_fall]
    set output [run_deck $dir [list eg_inv_1 $text] [list \
        "va a 0 {vdd}" "vy y 0 0" "x1 a y vdd 0 eg_inv_1" ".control" "set num_threads=1" \
        "tran 1p [expr {$t0 + 1000}]p 0 ${step}p" \
        "meas tran peak min i(vy) from=${t0}p to=[expr {$t0 + 1000}]p" ".endc"]]
    if {![regexp -line {^peak\s*=\s*(\S+)\s+at=\s*(\S+)\s*$} $output - current at]} {
        error "no peak measurement in the output of [file join $dir strike.sp]"
    }
    set after [expr {$tau_rise * $tau_fall * log(double($tau_fall) / $tau_rise) / ($tau_fall - $tau_rise)}]
    set i0 [expr {100e-15 / (($tau_fall - $tau_rise) * 1e-12)}]
    set height [expr {$i0 * (exp(-$after / $tau_fall) - exp(-$after / $tau_rise))}]
    set wrong {}
    if {abs($at * 1e12 - ($t0 + $after)) > $step} {
        lappend wrong "peak at [expr {$at * 1e12}] ps, not [expr {$t0 + $after}] ps"
    }
    if {abs(-$current - $height) > 0.001 * $height} {
        lappend wrong "peak of [expr {-$current}] A, not $height A"
    }
    set wrong
} -cleanup {
    file delete -force $dir
} -result {}

cleanupTests
file delete -force $scratch
