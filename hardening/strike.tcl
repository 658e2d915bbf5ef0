namespace eval strike {
    variable supplies {out VSS in VDD}   ;# where the strike current goes to or comes from
    variable directions {n out p in}     ;# the direction each diffusion type allows
}

source [file join [file dirname [file normalize [info script]]] netlist.tcl]

# SOURCE LINE
# A double exponential of CHARGE_FC fC starting at T0, with every time in ps:
# I(t) = I0 (exp(-(t-T0)/TAU_FALL) - exp(-(t-T0)/TAU_RISE)) and I0 = Q / (TAU_FALL - TAU_RISE).
# ngspice's EXP source with both delays at T0 gives exactly this shape.
proc strike::source {name node charge direction t0 tau_rise tau_fall} {
    variable supplies
    if {![regexp -nocase {^I[^\s=(){}]*$} $name]} {
        error "strike: source name '$name' does not begin with I; name current sources I..."
    }
    if {![netlist::is_name $node]} {
        error "strike: '$node' is no node name; give the node to strike"
    }
    if {![spec::is_number $charge] || $charge <= 0} {
        error "strike: charge '$charge' fC is not a number above zero; give the charge in fC"
    }
    if {![dict exists $supplies $direction]} {
        error "strike: direction '$direction' is neither out nor in; give out (NMOS diffusion, to VSS) or in (PMOS diffusion, from VDD)"
    }
    foreach {key value} [list T0 $t0 tau_rise $tau_rise tau_fall $tau_fall] {
        if {![spec::is_number $value] || $value < 0 || ($key ne "T0" && $value == 0)} {
            error "strike: $key '$value' ps is not a number [expr {$key eq "T0" ? "of zero or more" : "above zero"}]; give it in ps"
        }
    }
    if {$tau_rise >= $tau_fall} {
        error "strike: tau_rise $tau_rise ps is not below tau_fall $tau_fall ps; give a rise constant shorter than the fall constant"
    }
    set shape "exp([join [strike::waveform $charge $t0 $tau_rise $tau_fall] { }])"
    set supply [dict get $supplies $direction]
    if {$direction eq "out"} {
        return "$name $node $supply $shape"
    }
    return "$name $supply $node $shape"
}

# The six parameters of ngspice's EXP source for CHARGE_FC fC from T0, with times in ps
proc strike::waveform {charge t0 tau_rise tau_fall} {
    set peak [expr {$charge * 1e-15 / (($tau_fall - $tau_rise) * 1e-12)}]
    set delay [format %.6e [expr {$t0 * 1e-12}]]
    return [list 0 [format %.6e $peak] $delay [format %.6e [expr {$tau_rise * 1e-12}]] $delay [format %.6e [expr {$tau_fall * 1e-12}]]]
}

# DIRECTIONS
# out for n, in for p
proc strike::directions {netlist cell node} {
    variable directions
    if {$node ni [netlist::nodes $netlist $cell]} {
        error "strike: node $node is not in subcircuit $cell of [dict get $netlist source]; give one of its nodes"
    }
    set types [netlist::diffusion $netlist $cell $node]
    if {![llength $types]} {
        error "strike: node $node of $cell touches no drain or source diffusion, so no strike direction applies; strike a node that is a drain or source"
    }
    return [lmap type $types {dict get $directions $type}]
}

# INSERTION
# ngspice cannot connect a top-level element to a node inside a subcircuit, so the source goes
# in the cell's own subcircuit, on the line before its .ENDS.
proc strike::add {text cell node charge direction t0 tau_rise tau_fall} {
    variable supplies
    set netlist [netlist::parse $text "the netlist given to strike::add"]
    set allowed [strike::directions $netlist $cell $node]
    if {[dict exists $supplies $direction] && $direction ni $allowed} {
        set types [netlist::diffusion $netlist $cell $node]
        error "strike: direction $direction does not suit node $node of $cell, whose diffusion is [join $types { and }]; give [join $allowed { or }]"
    }
    if {$node in [dict values $supplies]} {
        error "strike: node $node of $cell is a supply; strike a signal node"
    }
    set nodes [netlist::nodes $netlist $cell]
    foreach supply [dict values $supplies] {
        if {$supply ni $nodes} {
            error "strike: subcircuit $cell has no node $supply for the strike current; give the cell its VDD and VSS ports"
        }
    }

    set names [lmap name [netlist::devices $netlist $cell] {string tolower $name}]
    set count 1
    while {"istrike$count" in $names} {
        incr count
    }
    set line [strike::source istrike$count $node $charge $direction $t0 $tau_rise $tau_fall]
    set ends [dict get [netlist::cell $netlist $cell] ends]
    set lines [split $text \n]
    return [join [linsert $lines [expr {$ends - 1}] $line] \n]
}
