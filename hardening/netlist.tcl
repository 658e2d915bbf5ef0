namespace eval netlist {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable models {sg13_hv_nmos n sg13_hv_pmos p}   ;# the kit's thick-oxide devices and their diffusion
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    variable areas {as ad ps pd}
}

source [file join $netlist::root spec load.tcl]

# READING
proc netlist::read {file} {
    if {![file readable $file]} {
        error "netlist: cannot read $file; check the path"
    }
    set channel [open $file r]
    set text [::read $channel]
    close $channel
    return [netlist::parse $text $file]
}

# Cells of TEXT by name
proc netlist::parse {text source} {
    set statements [netlist::_statements $text $source]
    set cells [dict create]
    set cell ""
    foreach statement $statements {
        lassign $statement number kind body
        set where "$source line $number"
        if {$kind eq "pininfo"} {
            if {$cell eq ""} {
                netlist::_fail $where "*.PININFO lies outside any .SUBCKT" "put it below the .SUBCKT line of its cell"
            }
            dict set cells $cell pininfo [netlist::_pininfo $where [dict get $cells $cell pininfo] $body]
            continue
        }
        set words [regexp -all -inline {\S+} $body]
        set first [lindex $words 0]
        switch -regexp -- [string tolower $first] {
            {^\.subckt$} {
                if {$cell ne ""} {
                    netlist::_fail $where ".SUBCKT [lindex $words 1] opens inside $cell" "close $cell with .ENDS first"
                }
                set cell [netlist::_subckt $where $cells $words]
                set names [dict create]
                dict set cells $cell [dict create line $number ports [lrange $words 2 end] \
                    pininfo [dict create] elements [dict create] ends 0]
            }
            {^\.ends$} {
                if {$cell eq ""} {
                    netlist::_fail $where ".ENDS closes no .SUBCKT" "remove it or open its cell with .SUBCKT"
                }
                if {[llength $words] > 2 || ([llength $words] == 2 && ![string equal -nocase [lindex $words 1] $cell])} {
                    netlist::_fail $where "'$body' does not close $cell" "write .ENDS $cell or .ENDS alone"
                }
                dict set cells $cell ends $number
                netlist::_check_cell $source $cell [dict get $cells $cell]
                set cell ""
            }
            {^\.} {
                netlist::_fail $where "the command $first is not read" \
                    "keep only .SUBCKT, .ENDS, *.PININFO, comments and M, X, C, R, I or B lines in the file"
            }
            default {
                if {$cell eq ""} {
                    netlist::_fail $where "element $first lies outside any .SUBCKT" "put it between .SUBCKT and .ENDS"
                }
                set element [netlist::_element $where $body $words]
                if {[dict exists $names [string tolower $first]]} {
                    netlist::_fail $where "element $first of $cell is given twice" "give each element its own name"
                }
                dict set names [string tolower $first] $first
                dict set element line $number
                dict set cells $cell elements $first $element
            }
        }
    }
    if {$cell ne ""} {
        netlist::_fail "$source line [dict get $cells $cell line]" ".SUBCKT $cell has no .ENDS" \
            "close it with .ENDS before the end of the file"
    }
    return [dict create source $source cells $cells]
}

proc netlist::_fail {where problem fix} {
    error "netlist: $where: $problem; $fix"
}

# Logical lines with continuations joined
proc netlist::_statements {text source} {
    set statements {}
    set number 0
    foreach raw [split $text \n] {
        incr number
        set line [string trim $raw]
        if {$line eq ""} {
            continue
        }
        if {[regexp -nocase {^\*\.PININFO(\s+(.*))?$} $line - - entries]} {
            lappend statements [list $number pininfo $entries]
            continue
        }
        if {[string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $statements] || [lindex $statements end 1] ne "line"} {
                netlist::_fail "$source line $number" "continuation line has no element or command to continue" \
                    "join it to the line it belongs to"
            }
            lset statements end 2 "[lindex $statements end 2] [string range $line 1 end]"
            continue
        }
        lappend statements [list $number line $line]
    }

    # Spaces around '=' dropped
    return [lmap statement $statements {
        lset statement 2 [regsub -all {\s*=\s*} [lindex $statement 2] =]
    }]
}

proc netlist::_subckt {where cells words} {
    set name [lindex $words 1]
    if {$name eq "" || ![netlist::is_name $name]} {
        netlist::_fail $where ".SUBCKT has no cell name" "write .SUBCKT NAME PORTS"
    }
    foreach other [dict keys $cells] {
        if {[string equal -nocase $other $name]} {
            netlist::_fail $where "subcircuit $name is given twice" "keep one of them"
        }
    }
    foreach port [lrange $words 2 end] {
        if {![netlist::is_name $port]} {
            netlist::_fail $where ".SUBCKT $name has the port '$port', which is no node name" \
                "give ports alone, with no parameters"
        }
    }
    return $name
}

proc netlist::is_name {text} {
    return [regexp {^[^\s=(){}'",;]+$} $text]
}

proc netlist::_pininfo {where pininfo entries} {
    foreach entry [regexp -all -inline {\S+} $entries] {
        if {![regexp {^([^:]+):([IOB])$} $entry - port kind]} {
            netlist::_fail $where "*.PININFO entry '$entry' is garbled" "write PORT:I, PORT:O or PORT:B"
        }
        if {[dict exists $pininfo $port]} {
            netlist::_fail $where "*.PININFO gives port $port twice" "give each port once"
        }
        dict set pininfo $port $kind
    }
    return $pininfo
}

# ELEMENTS
proc netlist::_element {where body words} {
    set name [lindex $words 0]
    switch -- [string toupper [string index $name 0]] {
        M - X {
            return [netlist::_mos $where $words]
        }
        C - R {
            set kind [expr {[string toupper [string index $name 0]] eq "C" ? "capacitor" : "resistor"}]
            if {[llength $words] != 4 || ![netlist::is_name [lindex $words 1]] || ![netlist::is_name [lindex $words 2]]} {
                netlist::_fail $where "$kind $name does not read NAME NODE NODE VALUE: '$body'" \
                    "give two nodes and a value, with no parameters"
            }
            set value [netlist::_number $where "$kind $name" value [lindex $words 3]]
            if {$value < 0 || ($kind eq "resistor" && $value == 0)} {
                netlist::_fail $where "$kind $name has the value [lindex $words 3]" \
                    "give a [expr {$kind eq "resistor" ? "positive" : "non-negative"}] value"
            }
            return [dict create kind [string tolower [string index $name 0]] \
                nodes [lrange $words 1 2] value [lindex $words 3]]
        }
        B {
            # behavioural sources stand for ideal parts in test cells
            if {![regexp -nocase {^\S+\s+(\S+)\s+(\S+)\s+([VI]=.*\S)$} $body - plus minus expression]
                    || ![netlist::is_name $plus] || ![netlist::is_name $minus]} {
                netlist::_fail $where "behavioural source $name does not read NAME NODE NODE V=EXPRESSION or I=EXPRESSION: '$body'" \
                    "give two nodes and one expression"
            }
            return [dict create kind b nodes [list $plus $minus] value $expression]
        }
        I {
            set number {([^\s()]+)}
            if {![regexp -nocase "^\\S+\\s+(\\S+)\\s+(\\S+)\\s+exp\\s*\\(\\s*$number\\s+$number\\s+$number\\s+$number\\s+$number\\s+$number\\s*\\)\$" \
                    $body - plus minus i1 i2 td1 tau1 td2 tau2]} {
                netlist::_fail $where "current source $name does not read NAME NODE NODE exp(I1 I2 TD1 TAU1 TD2 TAU2): '$body'" \
                    "write it with strike::source"
            }
            foreach key {i1 i2 td1 tau1 td2 tau2} {
                netlist::_number $where "current source $name" $key [set $key]
            }
            return [dict create kind i nodes [list $plus $minus] value "exp($i1 $i2 $td1 $tau1 $td2 $tau2)"]
        }
    }
    netlist::_fail $where "element $name is of a kind the reader does not take" \
        "use M or X devices of sg13_hv_nmos or sg13_hv_pmos, and C, R, I or B lines"
}

# M and X devices
proc netlist::_mos {where words} {
    variable models
    variable areas
    set name [lindex $words 0]
    set positional {}
    set parameters {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] < 0} {
            if {[llength $parameters]} {
                netlist::_fail $where "device $name has '$word' among its parameters" "write every parameter as key=value"
            }
            lappend positional $word
        } else {
            lappend parameters $word
        }
    }
    if {![llength $positional]} {
        netlist::_fail $where "device $name has no terminals and no model" "write NAME D G S B MODEL key=value ..."
    }
    set model [lindex $positional end]
    set nodes [lrange $positional 0 end-1]
    if {![dict exists $models $model]} {
        netlist::_fail $where "device $name has the model $model, which is no thick-oxide device of the kit" \
            "use sg13_hv_nmos or sg13_hv_pmos"
    }
    if {[llength $nodes] != 4} {
        netlist::_fail $where "device $name has [llength $nodes] terminals before its model $model, not 4" \
            "give drain, gate, source and bulk"
    }
    foreach node $nodes {
        if {![netlist::is_name $node]} {
            netlist::_fail $where "device $name has the terminal '$node', which is no node name" "give four node names"
        }
    }

    set values [dict create]
    set texts {}
    foreach parameter $parameters {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $parameter - key text]} {
            netlist::_fail $where "device $name has the garbled parameter '$parameter'" "write every parameter as key=value"
        }
        set key [string tolower $key]
        if {[dict exists $texts $key]} {
            netlist::_fail $where "device $name gives $key twice" "give each parameter once"
        }
        dict set texts $key $text
    }
    foreach key {w l} {
        if {![dict exists $texts $key]} {
            netlist::_fail $where "device $name gives no $key" "give w and l"
        }
    }
    foreach key [concat {w l ng m} $areas] {
        if {![dict exists $texts $key]} {
            continue
        }
        set value [netlist::_number $where "device $name" $key [dict get $texts $key]]
        set positive [expr {$key in $areas ? $value >= 0 : $value > 0}]
        if {!$positive || ($key eq "ng" && $value != round($value))} {
            netlist::_fail $where "device $name has $key=[dict get $texts $key]" \
                [dict get {w "give a positive width" l "give a positive length" ng "give a whole number of fingers"
                    m "give a positive multiplier" as "give an area of zero or more" ad "give an area of zero or more"
                    ps "give a perimeter of zero or more" pd "give a perimeter of zero or more"} $key]
        }
        dict set values $key $value
    }
    set given [lmap key $areas {if {[dict exists $texts $key]} {set key} else continue}]
    if {[llength $given] && [llength $given] != [llength $areas]} {
        set missing [lmap key $areas {if {$key in $given} continue else {set key}}]
        netlist::_fail $where "device $name gives [join $given {, }] but not [join $missing {, }]" \
            "give all four diffusion figures or none"
    }
    return [dict create kind mos model $model type [dict get $models $model] nodes $nodes \
        parameters $texts values $values]
}

# SPICE number with scale factor
proc netlist::_number {where what key text} {
    variable scales
    if {![regexp -nocase {^([+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?)(meg|mil|[tgkmunpf])?$} $text - mantissa - - scale]} {
        netlist::_fail $where "$what has $key=$text, which is no number" \
            "give a number with an optional scale factor, such as 0.30u"
    }
    set factor [expr {$scale eq "" ? 1.0 : [dict get $scales [string tolower $scale]]}]
    return [expr {$mantissa * $factor}]
}

# Port and node checks
proc netlist::_check_cell {source cell data} {
    set where "$source line [dict get $data line]"
    set ports [dict get $data ports]
    set pininfo [dict get $data pininfo]
    set seen [dict create]
    foreach port $ports {
        if {[dict exists $seen [string tolower $port]]} {
            netlist::_fail $where ".SUBCKT $cell gives the port $port twice" "give each port once"
        }
        dict set seen [string tolower $port] $port
    }
    if {[dict size $pininfo]} {
        foreach port $ports {
            if {![dict exists $pininfo $port]} {
                netlist::_fail $where "port $port of $cell has no *.PININFO entry" "add $port:I, $port:O or $port:B"
            }
        }
        dict for {port -} $pininfo {
            if {$port ni $ports} {
                netlist::_fail $where "*.PININFO of $cell names $port, which is no port" "take it out or add the port"
            }
        }
    }

    # ngspice reads node names without regard to case, so two spellings are one node
    set names [dict create]
    foreach node [netlist::_nodes $data] {
        set key [string tolower $node]
        if {[dict exists $names $key] && [dict get $names $key] ne $node} {
            netlist::_fail $where "$cell has the nodes [dict get $names $key] and $node, which ngspice reads as one" \
                "spell each node one way"
        }
        dict set names $key $node
    }
}

proc netlist::_nodes {data} {
    set nodes [dict get $data ports]
    dict for {- element} [dict get $data elements] {
        foreach node [dict get $element nodes] {
            if {$node ni $nodes} {
                lappend nodes $node
            }
        }
    }
    return $nodes
}

# QUERIES
proc netlist::cell {netlist cell} {
    if {[catch {dict get $netlist cells} cells]} {
        error "netlist: '[string range $netlist 0 40]' is no netlist; read it with netlist::read or netlist::parse"
    }
    if {![dict exists $cells $cell]} {
        set known [dict keys $cells]
        error "netlist: [dict get $netlist source] has no subcircuit $cell; give one of: [join $known {, }]"
    }
    return [dict get $cells $cell]
}

proc netlist::ports {netlist cell} {
    return [dict get [netlist::cell $netlist $cell] ports]
}

# Elements in order
proc netlist::devices {netlist cell} {
    return [dict keys [dict get [netlist::cell $netlist $cell] elements]]
}

proc netlist::device {netlist cell name} {
    set elements [dict get [netlist::cell $netlist $cell] elements]
    if {![dict exists $elements $name]} {
        error "netlist: subcircuit $cell of [dict get $netlist source] has no element $name; give one of its elements"
    }
    return [dict get $elements $name]
}

# Ports first, then inner nodes
proc netlist::nodes {netlist cell} {
    return [netlist::_nodes [netlist::cell $netlist $cell]]
}

# The MOS devices of CELL by name without the leading M: element, type, gate, drain, source,
# fingers (ng), multiplier (m) and total width in um
proc netlist::transistors {netlist cell} {
    set found [dict create]
    foreach element [netlist::devices $netlist $cell] {
        set device [netlist::device $netlist $cell $element]
        if {[dict get $device kind] ne "mos"} {
            continue
        }
        lassign [dict get $device nodes] drain gate source
        set values [dict get $device values]
        set m [expr {[dict exists $values m] ? [dict get $values m] : 1}]
        dict set found [regsub {^[Mm]} $element {}] [dict create element $element \
            type [dict get $device type] gate $gate drain $drain source $source \
            fingers [expr {[dict exists $values ng] ? int(round([dict get $values ng])) : 1}] \
            m [expr {$m == round($m) ? int(round($m)) : $m}] \
            width [expr {[dict get $values w] * 1e6}]]
    }
    return $found
}

# Diffusion types at a node
proc netlist::diffusion {netlist cell node} {
    set data [netlist::cell $netlist $cell]
    if {$node ni [netlist::_nodes $data]} {
        error "netlist: node $node is not in subcircuit $cell of [dict get $netlist source]; give one of its nodes"
    }
    set types {}
    dict for {- element} [dict get $data elements] {
        if {[dict get $element kind] ne "mos"} {
            continue
        }
        lassign [dict get $element nodes] drain - source
        if {$node eq $drain || $node eq $source} {
            lappend types [dict get $element type]
        }
    }
    return [lsort -unique $types]
}

# PLANNED DIFFUSION
# Source and drain figures in um2 and um of a device W um wide in NG fingers of W/NG. Its
# NG + 1 diffusion strips each reach diffusion_length from a gate edge, and the strip between
# two fingers is shared by them, so it is counted once. With an even NG the outer strips are
# source strips, as in the kit's own default, so the source has NG/2 + 1 strips and the drain
# NG/2. Every perimeter includes the gate edge, as Magic extracts it for eg_inv_1.
proc netlist::areas {width fingers} {
    set length [spec::get diffusion_length]
    set finger [expr {double($width) / $fingers}]
    set sources [expr {$fingers / 2 + 1}]
    set drains [expr {($fingers + 1) / 2}]
    set area [expr {$finger * $length}]
    set perimeter [expr {2.0 * ($finger + $length)}]
    return [dict create as [expr {$sources * $area}] ad [expr {$drains * $area}] \
        ps [expr {$sources * $perimeter}] pd [expr {$drains * $perimeter}]]
}

# SIMULATION NETLIST
# ngspice cannot instantiate the kit's subcircuit devices with an M prefix, so M lines become
# X lines. Planned figures are for one device of the multiplier m, which the kit's model
# applies to the whole device.
proc netlist::simulation {netlist cell} {
    variable areas
    set data [netlist::cell $netlist $cell]
    set names [lmap name [dict keys [dict get $data elements]] {string tolower $name}]
    set lines [list "* $cell for ngspice, written by netlist::simulation from [dict get $netlist source]" \
        ".subckt $cell [join [dict get $data ports] { }]"]
    dict for {name element} [dict get $data elements] {
        set nodes [join [dict get $element nodes] { }]
        if {[dict get $element kind] ne "mos"} {
            lappend lines "$name $nodes [dict get $element value]"
            continue
        }
        if {[string toupper [string index $name 0]] eq "M"} {
            set instance X$name
            if {[string tolower $instance] in $names} {
                error "netlist: subcircuit $cell of [dict get $netlist source] has both $name and $instance; rename one of them"
            }
        } else {
            set instance $name
        }
        set parameters [dict get $element parameters]
        if {![dict exists $parameters as]} {
            set values [dict get $element values]
            set fingers [expr {[dict exists $values ng] ? int(round([dict get $values ng])) : 1}]
            set planned [netlist::areas [expr {[dict get $values w] * 1e6}] $fingers]
            foreach key $areas {
                set unit [expr {$key in {as ad} ? "p" : "u"}]
                dict set parameters $key [format %.6g [dict get $planned $key]]$unit
            }
        }
        set words [lmap {key value} $parameters {string cat $key = $value}]
        lappend lines "$instance $nodes [dict get $element model] [join $words { }]"
    }
    lappend lines ".ends $cell"
    return "[join $lines \n]\n"
}
