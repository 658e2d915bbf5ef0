package require tcltest
namespace import ::tcltest::*
tcltest::configure {*}$argv

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root hardening netlist.tcl]
source [file join $root char ngspice.tcl]
spec::init [file join $root spec eghv.tcl]
set cases [file join $root tests cases]
set extracted [file join $root build extracted eg_inv_1.spice]

set scratch [scratch_dir netlist]
file mkdir $scratch

proc case {name} {
    netlist::read [file join $::cases $name]
}

proc cdl {cell} {
    netlist::read [file join $::root cdl $cell.cdl]
}

# The error of parsing the text of cdl/eg_inv_1.cdl with PATTERN replaced, or parsed
proc edited {pattern replacement} {
    set text [read_text [file join $::root cdl eg_inv_1.cdl]]
    if {![regsub -line $pattern $text $replacement text]} {
        error "no line of eg_inv_1.cdl matches $pattern"
    }
    if {[catch {netlist::parse $text edited.cdl} message]} {
        return $message
    }
    return parsed
}

# PORTS AND DEVICES
test netlist-ports-cdl {ports of the eg_nand2_1 schematic come in its order} -body {
    netlist::ports [cdl eg_nand2_1] eg_nand2_1
} -result {A B Y VDD VSS}

test netlist-devices-cdl {devices of the eg_nand2_1 schematic with their models and terminals} -body {
    set netlist [cdl eg_nand2_1]
    lmap name [netlist::devices $netlist eg_nand2_1] {
        set device [netlist::device $netlist eg_nand2_1 $name]
        list $name [dict get $device model] [dict get $device nodes] [dict get $device parameters w]
    }
} -result {{MN0 sg13_hv_nmos {Y B net1 VSS} 0.60u} {MN1 sg13_hv_nmos {net1 A VSS VSS} 0.60u} {MP0 sg13_hv_pmos {Y A VDD VDD} 0.90u} {MP1 sg13_hv_pmos {Y B VDD VDD} 0.90u}}

test netlist-ports-extracted {ports of the extracted eg_inv_1} -body {
    netlist::ports [netlist::read $extracted] eg_inv_1
} -result {A Y VDD VSS}

test netlist-devices-extracted {the extracted eg_inv_1 holds two X devices and twelve wiring capacitors} -body {
    set netlist [netlist::read $extracted]
    set names [netlist::devices $netlist eg_inv_1]
    set x1 [netlist::device $netlist eg_inv_1 X1]
    set cw4 [netlist::device $netlist eg_inv_1 Cw4]
    list $names [dict get $x1 model] [dict get $x1 nodes] [dict get $x1 parameters as] \
        [dict get $cw4 kind] [dict get $cw4 nodes] [dict get $cw4 value]
} -result {{X0 X1 Cw0 Cw1 Cw2 Cw3 Cw4 Cw5 Cw6 Cw7 Cw8 Cw9 Cw10 Cw11} sg13_hv_nmos {Y A VSS VSS} 0.1095p c {A Y} 1.6289e-16}

test netlist-continued {continuation lines, lower-case commands and comments between lines are read} -body {
    set device [netlist::device [case netlist_fingers.cdl] netlist_fingers MP0]
    list [dict get $device model] [dict get $device nodes] [dict get $device parameters] [dict get $device line]
} -result {sg13_hv_pmos {Y A VDD VDD} {w 1.125u l 0.45u ng 2 m 1} 6}

test netlist-nodes {ports first, then the inner nodes in the order the devices name them} -body {
    netlist::nodes [cdl eg_nand2_1] eg_nand2_1
} -result {A B Y VDD VSS net1}

# DIFFUSION
#   name             file                                cell              node   types
set diffusions {
    nmos-only        {cdl eg_nand2_1}                    eg_nand2_1        net1   n
    pmos-only        {cdl eg_nand2_1}                    eg_nand2_1        VDD    p
    both-nmos-first  {cdl eg_nand2_1}                    eg_nand2_1        Y      {n p}
    both-pmos-first  {netlist::read $extracted}          eg_inv_1          Y      {n p}
    gate-only        {cdl eg_nand2_1}                    eg_nand2_1        A      {}
    bulk-only        {case netlist_bulk.cdl}             netlist_bulk      NB     {}
    capacitor-only   {case netlist_bulk.cdl}             netlist_bulk      A      {}
    source-only      {cdl eg_tiel_1}                     eg_tiel_1         VSS    n
    extracted-nmos   {netlist::read $extracted}          eg_inv_1          VSS    n
}

foreach {name file cell node types} $diffusions {
    test netlist-diffusion-$name "diffusion of $node in $cell" -body {
        netlist::diffusion [eval $file] $cell $node
    } -result $types
}

test netlist-diffusion-unknown {an unknown node fails by name} -body {
    netlist::diffusion [cdl eg_nand2_1] eg_nand2_1 net2
} -returnCodes error -result "netlist: node net2 is not in subcircuit eg_nand2_1 of [file join $root cdl eg_nand2_1.cdl]; give one of its nodes"

test netlist-diffusion-case {a node in the wrong case is unknown, not merged} -body {
    netlist::diffusion [cdl eg_nand2_1] eg_nand2_1 NET1
} -returnCodes error -match glob -result {netlist: node NET1 is not in subcircuit eg_nand2_1 of *}

test netlist-cell-unknown {an unknown subcircuit fails and the known ones are named} -body {
    netlist::ports [cdl eg_nand2_1] eg_nand3_1
} -returnCodes error -result "netlist: [file join $root cdl eg_nand2_1.cdl] has no subcircuit eg_nand3_1; give one of: eg_nand2_1"

test netlist-device-unknown {an unknown element fails by name} -body {
    netlist::device [cdl eg_nand2_1] eg_nand2_1 MN2
} -returnCodes error -match glob -result {netlist: subcircuit eg_nand2_1 of * has no element MN2; give one of its elements}

test netlist-not-read {a file name in place of a read netlist fails} -body {
    netlist::diffusion [file join $root cdl eg_nand2_1.cdl] eg_nand2_1 Y
} -returnCodes error -match glob -result {netlist: '*' is no netlist; read it with netlist::read or netlist::parse}

test netlist-read-missing {a file that does not exist fails} -body {
    netlist::read [file join $scratch nosuch.cdl]
} -returnCodes error -result "netlist: cannot read [file join $scratch nosuch.cdl]; check the path"

# FAULTY FILES
#   name             file                          message
set faulty {
    garbled          netlist_garbled.cdl           {line 5: device MP0 has 'l' among its parameters; write every parameter as key=value}
    no-ends          netlist_no_ends.cdl           {line 6: .SUBCKT netlist_open has no .ENDS; close it with .ENDS before the end of the file}
    unknown-model    netlist_unknown_model.cdl     {line 4: device MP0 has the model sg13_lv_pmos, which is no thick-oxide device of the kit; use sg13_hv_nmos or sg13_hv_pmos}
    few-terminals    netlist_few_terminals.cdl     {line 3: device MN0 has 3 terminals before its model sg13_hv_nmos, not 4; give drain, gate, source and bulk}
}

foreach {name file message} $faulty {
    test netlist-faulty-$name "$file fails with its file and line" -body {
        case $file
    } -returnCodes error -result "netlist: [file join $cases $file] $message"
}

# Each row edits one line of cdl/eg_inv_1.cdl, which has the .SUBCKT on line 2, MN0 on line 4
# and MP0 on line 5
#   name             pattern              replacement                                                     message
set edits {
    unknown-element  {^MN0 .*$}           {QN0 Y A VSS npn}                                               {edited.cdl line 4: element QN0 is of a kind the reader does not take; use M or X devices of sg13_hv_nmos or sg13_hv_pmos, and C, R, I or B lines}
    five-terminals   {^MN0 .*$}           {MN0 Y A VSS VSS VSS sg13_hv_nmos w=0.30u l=0.45u}              {edited.cdl line 4: device MN0 has 5 terminals before its model sg13_hv_nmos, not 4; give drain, gate, source and bulk}
    no-model         {^MN0 .*$}           {MN0 Y A VSS VSS w=0.30u l=0.45u}                               {edited.cdl line 4: device MN0 has the model VSS, which is no thick-oxide device of the kit; use sg13_hv_nmos or sg13_hv_pmos}
    other-cell       {^MN0 .*$}           {XI0 Y A VSS VSS eg_inv_1}                                      {edited.cdl line 4: device XI0 has the model eg_inv_1, which is no thick-oxide device of the kit; use sg13_hv_nmos or sg13_hv_pmos}
    garbled-width    {w=0.30u}            {w=0.30x}                                                       {edited.cdl line 4: device MN0 has w=0.30x, which is no number; give a number with an optional scale factor, such as 0.30u}
    expression       {w=0.30u}            {w={2*wn}}                                                      {edited.cdl line 4: device MN0 has w={2*wn}, which is no number; give a number with an optional scale factor, such as 0.30u}
    zero-width       {w=0.30u}            {w=0}                                                           {edited.cdl line 4: device MN0 has w=0; give a positive width}
    no-length        {w=0.90u l=0.45u}    {w=0.90u}                                                       {edited.cdl line 5: device MP0 gives no l; give w and l}
    half-finger      {ng=1 m=1$}          {ng=1.5 m=1}                                                    {edited.cdl line 4: device MN0 has ng=1.5; give a whole number of fingers}
    zero-fingers     {ng=1 m=1$}          {ng=0 m=1}                                                      {edited.cdl line 4: device MN0 has ng=0; give a whole number of fingers}
    zero-multiplier  {ng=1 m=1$}          {ng=1 m=0}                                                      {edited.cdl line 4: device MN0 has m=0; give a positive multiplier}
    negative-area    {ng=1 m=1$}          {ng=1 m=1 as=-0.1p ad=0.1p ps=1u pd=1u}                         {edited.cdl line 4: device MN0 has as=-0.1p; give an area of zero or more}
    negative-edge    {ng=1 m=1$}          {ng=1 m=1 as=0.1p ad=0.1p ps=1u pd=-1e-9u}                      {edited.cdl line 4: device MN0 has pd=-1e-9u; give a perimeter of zero or more}
    parameter-twice  {ng=1 m=1$}          {ng=1 m=1 W=0.3u}                                               {edited.cdl line 4: device MN0 gives w twice; give each parameter once}
    bad-parameter    {ng=1 m=1$}          {ng=1 m=1 2x=1}                                                 {edited.cdl line 4: device MN0 has the garbled parameter '2x=1'; write every parameter as key=value}
    some-areas       {ng=1 m=1$}          {ng=1 m=1 as=0.1p ps=1u}                                        {edited.cdl line 4: device MN0 gives as, ps but not ad, pd; give all four diffusion figures or none}
    device-twice     {^MP0 }              {mn0 }                                                          {edited.cdl line 5: element mn0 of eg_inv_1 is given twice; give each element its own name}
    bare-continue    {^\* eg_inv_1.*$}    {+ w=1u}                                                        {edited.cdl line 1: continuation line has no element or command to continue; join it to the line it belongs to}
    continue-info    {^MN0 }              {+ MN0 }                                                        {edited.cdl line 4: continuation line has no element or command to continue; join it to the line it belongs to}
    outside          {^\* eg_inv_1.*$}    {MN9 Y A VSS VSS sg13_hv_nmos w=0.30u l=0.45u}                  {edited.cdl line 1: element MN9 lies outside any .SUBCKT; put it between .SUBCKT and .ENDS}
    nested           {^MP0 .*$}           {.SUBCKT eg_inner A}                                            {edited.cdl line 5: .SUBCKT eg_inner opens inside eg_inv_1; close eg_inv_1 with .ENDS first}
    ends-other       {^\.ENDS$}           {.ENDS eg_inv_2}                                                {edited.cdl line 6: '.ENDS eg_inv_2' does not close eg_inv_1; write .ENDS eg_inv_1 or .ENDS alone}
    ends-alone       {^\* eg_inv_1.*$}    {.ENDS}                                                         {edited.cdl line 1: .ENDS closes no .SUBCKT; remove it or open its cell with .SUBCKT}
    command          {^\* eg_inv_1.*$}    {.include models.lib}                                           {edited.cdl line 1: the command .include is not read; keep only .SUBCKT, .ENDS, *.PININFO, comments and M, X, C, R, I or B lines in the file}
    no-name          {^\.SUBCKT .*$}      {.SUBCKT}                                                       {edited.cdl line 2: .SUBCKT has no cell name; write .SUBCKT NAME PORTS}
    port-parameter   {VDD VSS$}           {VDD VSS w=1u}                                                  {edited.cdl line 2: .SUBCKT eg_inv_1 has the port 'w=1u', which is no node name; give ports alone, with no parameters}
    port-twice       {VDD VSS$}           {VDD VSS vdd}                                                   {edited.cdl line 2: .SUBCKT eg_inv_1 gives the port vdd twice; give each port once}
    info-outside     {^\* eg_inv_1.*$}    {*.PININFO A:I}                                                 {edited.cdl line 1: *.PININFO lies outside any .SUBCKT; put it below the .SUBCKT line of its cell}
    info-garbled     {Y:O}                {Y:X}                                                           {edited.cdl line 3: *.PININFO entry 'Y:X' is garbled; write PORT:I, PORT:O or PORT:B}
    info-short       { Y:O}               {}                                                              {edited.cdl line 2: port Y of eg_inv_1 has no *.PININFO entry; add Y:I, Y:O or Y:B}
    info-stray       {VSS:B$}             {VSS:B Z:O}                                                     {edited.cdl line 2: *.PININFO of eg_inv_1 names Z, which is no port; take it out or add the port}
    node-case        {^MP0 Y }            {MP0 y }                                                        {edited.cdl line 2: eg_inv_1 has the nodes Y and y, which ngspice reads as one; spell each node one way}
    capacitor-short  {^MP0 .*$}           {C1 Y 1f}                                                       {edited.cdl line 5: capacitor C1 does not read NAME NODE NODE VALUE: 'C1 Y 1f'; give two nodes and a value, with no parameters}
    capacitor-value  {^MP0 .*$}           {C1 Y VSS 1ff}                                                  {edited.cdl line 5: capacitor C1 has value=1ff, which is no number; give a number with an optional scale factor, such as 0.30u}
    resistor-zero    {^MP0 .*$}           {R1 Y VSS 0}                                                    {edited.cdl line 5: resistor R1 has the value 0; give a positive value}
    capacitor-negative {^MP0 .*$}         {C1 Y VSS -1e-18}                                               {edited.cdl line 5: capacitor C1 has the value -1e-18; give a non-negative value}
    source-number    {^MP0 .*$}           {I1 Y VSS exp(0 1x 0 1 0 2)}                                    {edited.cdl line 5: current source I1 has i2=1x, which is no number; give a number with an optional scale factor, such as 0.30u}
    source-garbled   {^MP0 .*$}           {I1 Y VSS 1m}                                                   {edited.cdl line 5: current source I1 does not read NAME NODE NODE exp(I1 I2 TD1 TAU1 TD2 TAU2): 'I1 Y VSS 1m'; write it with strike::source}
}

foreach {name pattern replacement message} $edits {
    test netlist-edit-$name "$name fails with its line" -body {
        edited $pattern $replacement
    } -result "netlist: $message"
}

test netlist-edit-intact {the unedited text parses, so every failure above comes from its edit} -body {
    edited {^MN0 } {MN0 }
} -result parsed

test netlist-limits-inside {values at or just inside each limit are read} -body {
    set text ".SUBCKT c A Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos w=0.005u l=1e-9 ng=1 m=1e-3 as=0 ad=0 ps=0 pd=0
MP0 Y A VDD VDD sg13_hv_pmos w=0.9u l=0.45u ng=4
C1 Y VSS 0
R1 Y VSS 1e-3
.ENDS
"
    set netlist [netlist::parse $text limits]
    lmap name [netlist::devices $netlist c] {dict get [netlist::device $netlist c $name] kind}
} -result {mos mos c r}

test netlist-subckt-twice {a subcircuit given twice fails} -body {
    set text [read_text [file join $root cdl eg_inv_1.cdl]]
    netlist::parse "$text[string toupper $text 0 end]" twice.cdl
} -returnCodes error -result {netlist: twice.cdl line 8: subcircuit EG_INV_1 is given twice; keep one of them}

test netlist-messages-one-line {every failure above is a single line} -body {
    set lines {}
    foreach {name pattern replacement message} $edits {
        lappend lines [llength [split [edited $pattern $replacement] \n]]
    }
    foreach {name file message} $faulty {
        catch {case $file} text
        lappend lines [llength [split $text \n]]
    }
    lsort -unique $lines
} -result 1

# PLANNED DIFFUSION
# By hand with diffusion_length 0.365 um: one finger of 0.30 um has one strip of 0.30 x 0.365
# on each side, perimeter 2 (0.30 + 0.365). Two fingers of 0.5625 um have two outer source
# strips and one shared drain strip of 0.5625 x 0.365 = 0.2053125 um2 each, perimeter
# 2 (0.5625 + 0.365) = 1.855 um. Three fingers of 0.5 um have two strips on each terminal.
#   name             width  fingers  as         ad          ps     pd
set areas {
    one-finger       0.30   1        0.1095     0.1095      1.33   1.33
    two-fingers      1.125  2        0.410625   0.2053125   3.71   1.855
    three-fingers    1.5    3        0.365      0.365       3.46   3.46
}

foreach {name width fingers as ad ps pd} $areas {
    test netlist-areas-$name "diffusion figures of $fingers finger(s) of $width um in all" -body {
        set figures [netlist::areas $width $fingers]
        set wrong {}
        foreach key {as ad ps pd} {
            if {abs([dict get $figures $key] - [set $key]) > 1e-9} {
                lappend wrong "$key [dict get $figures $key] (by hand [set $key])"
            }
        }
        set wrong
    } -result {}
}

test netlist-areas-extracted {the planned figures of eg_inv_1 equal those Magic extracts from its layout} -body {
    set planned [netlist::parse [netlist::simulation [cdl eg_inv_1] eg_inv_1] planned]
    set drawn [netlist::read $extracted]
    set wrong {}
    foreach {planned_name drawn_name} {XMN0 X1 XMP0 X0} {
        set planned_values [dict get [netlist::device $planned eg_inv_1 $planned_name] values]
        set drawn_values [dict get [netlist::device $drawn eg_inv_1 $drawn_name] values]
        foreach key {as ad ps pd} {
            if {abs([dict get $planned_values $key] - [dict get $drawn_values $key]) > 1e-18} {
                lappend wrong "$planned_name $key"
            }
        }
    }
    set wrong
} -result {}

# SIMULATION NETLIST
test netlist-simulation-text {M devices become X devices with their planned figures} -body {
    netlist::simulation [case netlist_fingers.cdl] netlist_fingers
} -result "* netlist_fingers for ngspice, written by netlist::simulation from [file join $cases netlist_fingers.cdl]
.subckt netlist_fingers A Y VDD VSS
XMN0 Y A VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1 as=0.1095p ad=0.1095p ps=1.33u pd=1.33u
XMP0 Y A VDD VDD sg13_hv_pmos w=1.125u l=0.45u ng=2 m=1 as=0.410625p ad=0.205313p ps=3.71u pd=1.855u
.ends netlist_fingers
"

test netlist-simulation-extracted {an extracted netlist keeps its own figures and elements} -body {
    set netlist [netlist::read $extracted]
    set text [netlist::simulation $netlist eg_inv_1]
    list [lindex [split $text \n] 3] [lindex [split $text \n] 6] [netlist::devices [netlist::parse $text again] eg_inv_1]
} -result {{X1 Y A VSS VSS sg13_hv_nmos ad=0.1095p pd=1.33u as=0.1095p ps=1.33u w=0.3u l=0.45u pre_layout=0} {Cw2 A VSS 3.67e-17} {X0 X1 Cw0 Cw1 Cw2 Cw3 Cw4 Cw5 Cw6 Cw7 Cw8 Cw9 Cw10 Cw11}}

test netlist-simulation-clash {an M device whose X name is taken fails} -body {
    set text [string map {"MP0 Y" "XMN0 Y"} [read_text [file join $root cdl eg_inv_1.cdl]]]
    netlist::simulation [netlist::parse $text clash.cdl] eg_inv_1
} -returnCodes error -result {netlist: subcircuit eg_inv_1 of clash.cdl has both MN0 and XMN0; rename one of them}

test netlist-simulation-ngspice {the simulation netlists of eg_inv_1 and of a two-finger inverter settle at both rails} -setup {
    set dir [file join $scratch inverters]
    file mkdir $dir
    ngspice::spiceinit $dir
} -body {
    set netlists {}
    foreach {netlist cell} [list [cdl eg_inv_1] eg_inv_1 [case netlist_fingers.cdl] netlist_fingers] {
        set file [file join $dir $cell.spice]
        ngspice::write_file $file [netlist::simulation $netlist $cell]
        lappend netlists $file
    }
    set vdd [spec::corner tt vdd]
    ngspice::write_file [file join $dir rails.sp] [join [list \
        [ngspice::header "netlist rails" tt $netlists] \
        "vvdd vdd 0 {vdd}" "vin in 0 0" \
        "x1 in y1 vdd 0 eg_inv_1" "x2 in y2 vdd 0 netlist_fingers" \
        ".control" "set num_threads=1" "dc vin 0 $vdd $vdd" \
        "let y1_low = v(y1)\[0\]" "let y2_low = v(y2)\[0\]" "let y1_high = v(y1)\[1\]" "let y2_high = v(y2)\[1\]" \
        "echo point 0 0 \$&y1_low \$&y2_low" "echo point 1 0 \$&y1_high \$&y2_high" \
        ".endc" ".end"] \n]\n
    set points [ngspice::parse_points [ngspice::run $dir rails.sp] {y1 y2} {low high} {x}]
    set wrong {}
    foreach {point rail} [list 0,0 $vdd 1,0 0] {
        foreach output {y1 y2} {
            set value [dict get $points $point $output]
            if {abs($value - $rail) > 0.01 * $vdd} {
                lappend wrong "$output $value V at $point, not $rail V"
            }
        }
    }
    set wrong
} -cleanup {
    file delete -force $dir
} -result {}

test netlist-transistors {the MOS devices come by name with their nodes, fingers, multiplier and width} -body {
    dict map {name device} [netlist::transistors [case netlist_fingers.cdl] netlist_fingers] {
        list [dict get $device type] [dict get $device gate] [dict get $device drain] [dict get $device source] \
            [dict get $device fingers] [dict get $device m] [format %.4f [dict get $device width]]
    }
} -result {N0 {n A Y VSS 1 1 0.3000} P0 {p A Y VDD 2 1 1.1250}}

cleanupTests
file delete -force $scratch
