namespace eval char {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable functions [dict create]
    variable physical {}
    variable roles [dict create]   ;# role of each physical cell: tap or fill
    variable names {}   ;# every cell of spec/cells.tcl, in its order
    variable settle_share 0.10   ;# an output must end within this share of the supply from its rail
}

source [file join $char::root char ngspice.tcl]

# CELL DESCRIPTIONS
proc char::load_cells {{file ""}} {
    variable root
    variable functions
    variable physical
    variable roles
    if {$file eq ""} {
        set file [file join $root spec cells.tcl]
    }
    set functions [dict create]
    set physical {}
    set roles [dict create]
    set char::names {}
    if {![file readable $file]} {
        error "char: cannot read the cell list $file"
    }
    set reader [spec::reader {function char::_function physical char::_physical}]
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set failed [catch {$reader eval $text} message]
    interp delete $reader
    if {$failed} {
        error "char: $file: $message"
    }
    foreach role {tap fill} {
        if {[llength [dict keys [dict filter $roles value $role]]] != 1} {
            error "char: $file must name exactly one physical cell with the role $role"
        }
    }
}

proc char::_function {args} {
    if {[llength $args] != 3} {
        error "function takes a cell, an output pin and an expression, not '$args'"
    }
    lassign $args cell pin expression
    variable functions
    char::_name $cell
    dict set functions $cell $pin $expression
}

proc char::_physical {args} {
    variable physical
    variable roles
    if {[llength $args] != 2 || [lindex $args 1] ni {tap fill}} {
        error "physical takes a cell and its role, tap or fill, not '$args'"
    }
    lassign $args cell role
    char::_name $cell
    lappend physical $cell
    dict set roles $cell $role
}

proc char::_name {cell} {
    variable names
    if {$cell ni $names} {
        lappend names $cell
    }
}

# Every cell of the library, as spec/cells.tcl lists them
proc char::cells {} {
    variable names
    return $names
}

# The physical cell that plays ROLE (tap or fill) in a placed block
proc char::role_cell {role} {
    variable roles
    set found [dict keys [dict filter $roles value $role]]
    if {[llength $found] != 1} {
        error "char: no single cell has the role $role in spec/cells.tcl"
    }
    return [lindex $found 0]
}

proc char::is_physical {cell} {
    variable physical
    return [expr {[lsearch -exact $physical $cell] >= 0}]
}

proc char::outputs {cell} {
    variable functions
    if {![dict exists $functions $cell]} {
        error "char: no function is given for cell '$cell' in spec/cells.tcl"
    }
    return [dict get $functions $cell]
}

# Ports and their directions from the schematic's .SUBCKT and *.PININFO lines
proc char::schematic_ports {file} {
    if {![file readable $file]} {
        error "char: cannot read the schematic $file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    if {![regexp -nocase -line {^\.SUBCKT\s+\S+\s+(.*)$} $text -> ports]} {
        error "char: $file has no .SUBCKT line"
    }
    if {![regexp -line {^\*\.PININFO\s+(.*)$} $text -> info]} {
        error "char: $file has no *.PININFO line"
    }
    set directions [dict create]
    foreach entry $info {
        if {![regexp {^([^:]+):([IOB])$} $entry -> name kind]} {
            error "char: $file has a garbled *.PININFO entry '$entry'"
        }
        dict set directions $name [dict get {I input O output B inout} $kind]
    }
    set result {}
    foreach port $ports {
        if {![dict exists $directions $port]} {
            error "char: port $port of $file has no *.PININFO entry"
        }
        lappend result $port [dict get $directions $port]
    }
    return $result
}

# Inputs and outputs of a port list from schematic_ports
proc char::split_ports {ports} {
    set inputs {}
    set outputs {}
    foreach {port direction} $ports {
        if {$direction eq "input"} {lappend inputs $port}
        if {$direction eq "output"} {lappend outputs $port}
    }
    return [list $inputs $outputs]
}

# BOOLEAN FUNCTIONS
proc char::evaluate {expression values} {
    set text [string map {" " ""} $expression]
    if {![regexp {^[A-Za-z0-9_!&|^*+()']*$} $text]} {
        error "char: function '$expression' has characters outside Liberty syntax"
    }
    set tcl ""
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[01]|[!&|^*+()]} $text] {
        switch -- $token {
            & - * {append tcl " && "}
            | - + {append tcl " || "}
            ^ {append tcl " ^ "}
            ! - ( - ) - 0 - 1 {append tcl $token}
            default {
                if {![dict exists $values $token]} {
                    error "char: function '$expression' reads '$token', which is no input"
                }
                append tcl [dict get $values $token]
            }
        }
    }
    return [expr "($tcl) ? 1 : 0"]
}

# Every input vector of INPUTS, as dicts
proc char::vectors {inputs} {
    set result {}
    set count [llength $inputs]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set vector [dict create]
        for {set i 0} {$i < $count} {incr i} {
            dict set vector [lindex $inputs $i] [expr {($code >> ($count - 1 - $i)) & 1}]
        }
        lappend result $vector
    }
    return $result
}

# Arcs as {input output sense sides}, where sides lists the side vectors that let input through
proc char::arcs {inputs expression output} {
    set result {}
    foreach input $inputs {
        set others [lsearch -all -inline -not -exact $inputs $input]
        set sides {}
        set senses {}
        foreach side [char::vectors $others] {
            set low [char::evaluate $expression [dict merge $side [list $input 0]]]
            set high [char::evaluate $expression [dict merge $side [list $input 1]]]
            if {$low != $high} {
                lappend sides $side
                lappend senses [expr {$high > $low ? "positive_unate" : "negative_unate"}]
            }
        }
        if {[llength $sides] == 0} {
            continue
        }
        set senses [lsort -unique $senses]
        set sense [expr {[llength $senses] == 1 ? [lindex $senses 0] : "non_unate"}]
        lappend result [list $input $output $sense $sides]
    }
    return $result
}

# Keeps the larger of each figure over the side vectors (the slowest side state)
proc char::worst {a b} {
    if {[dict size $a] == 0} {
        return $b
    }
    set result $a
    dict for {key values} $b {
        dict for {name value} $values {
            if {$value > [dict get $result $key $name]} {
                dict set result $key $name $value
            }
        }
    }
    return $result
}

# A settled output must lie within settle_share of the supply from its rail
proc char::check_settled {name value rail vdd} {
    variable settle_share
    if {abs($value - $rail) > $settle_share * $vdd + 1e-12} {
        error "char: $name ended at $value V, not within [expr {$settle_share * 100}] % of the supply from $rail V"
    }
}

# LIBERTY TEXT
proc char::format_index {values} {
    return "\"[join [lmap v $values {format %.6g $v}] {, }]\""
}

proc char::format_table {indent group template index1 index2 rows} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$group ($template) \{" \
        "$pad  index_1 ([char::format_index $index1]);" \
        "$pad  index_2 ([char::format_index $index2]);" \
        "$pad  values ( \\"]
    set count [llength $rows]
    set n 0
    foreach row $rows {
        incr n
        set tail [expr {$n < $count ? ", \\" : " \\"}]
        lappend lines "$pad    [char::format_index $row]$tail"
    }
    lappend lines "$pad  );" "$pad\}"
    return [join $lines \n]
}

# Reads the values of one table back from Liberty text: cell, pin, related pin and group
proc char::read_table {text cell pin related group} {
    set cell_start [string first "cell ($cell)" $text]
    if {$cell_start < 0} {
        error "char: no cell $cell in the Liberty text"
    }
    set cell_text [string range $text $cell_start end]
    set next [string first "\n  cell (" $cell_text 1]
    if {$next > 0} {
        set cell_text [string range $cell_text 0 $next]
    }
    set pin_start [string first "pin ($pin)" $cell_text]
    if {$pin_start < 0} {
        error "char: no pin $pin in cell $cell"
    }
    set pin_text [string range $cell_text $pin_start end]
    set pattern "related_pin : \"$related\";"
    set at [string first $pattern $pin_text]
    if {$at < 0} {
        error "char: no timing of $cell/$pin from $related"
    }
    set pin_text [string range $pin_text $at end]
    set pattern [string map [list GROUP $group] {GROUP \([^)]*\) \{\s*index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);\s*values \(([^;]*)\);}]
    if {![regexp $pattern $pin_text -> index1 index2 body]} {
        error "char: no $group table for $cell/$pin from $related"
    }
    set rows {}
    foreach {-> row} [regexp -all -inline {"([^"]*)"} $body] {
        lappend rows [lmap v [split $row ,] {string trim $v}]
    }
    return [list [lmap v [split $index1 ,] {string trim $v}] [lmap v [split $index2 ,] {string trim $v}] $rows]
}
