namespace eval spec {
    variable values [dict create]
    variable corners [dict create]
    variable conditions [dict create]   ;# conditions inside a corner's range, from spec::condition
    variable rules [dict create]

    # KEYS AND THEIR FORMS
    variable forms {
        site_width number  row_height number  dbl_height number
        rail_width number
        m1_pitch number  m1_offset number  m2_pitch number  m2_offset number
        nmos_bottom number  nmos_top number  well_bottom number
        pmos_bottom number  pmos_top number  finger_max number  psd_top number
        gate_length number  diffusion_length number
        write_phase_ns number  on_margin_v number  weak_zero_max_v number  hold_supply_max_a number
        ntap_bottom number  ntap_top number  ptap_bottom number  ptap_top number
        tap_pitch number
        nwell_side number  nwell_over_vdd number  tgo_grow_x number  tgo_grow_y number
        tau_rise_ps number  tau_fall_ps number  step_max_ps number  observe_ns number
        strike_delay_ns number  charge_ladder_fc numbers  pair_grid_fc numbers  bisect_fc number
        dense_grid_fc numbers
        pair_spacing number  guarded_pairs pairs  clock_pins names
        slew_index_ns numbers  load_index_pf numbers
        constraint_slew_index_ns numbers  pushout_share number  glitch_share number
        undecided_share number  hold_phase_ns number  constraint_step_ps number  search_cap number
        slow_guard_share number
    }
    variable corner_keys {models vdd temp lib}
    variable free_tracks 7
    variable grid 0.005   ;# um, the kit's manufacturing grid
    variable bounds [dict create]

    # The kit's overview, IHP Open Source PDK (section SG13G2 Process Node), gives the thick oxide
    # a 3.3 V supply, and the kit's IO libraries sg13g2_io_slow_1p08V_3p0V_125C and
    # sg13g2_io_fast_1p32V_3p6V_m40C take their thick-oxide supply from 3.0 V at 125 C to 3.6 V at -40 C.
    variable corner_bounds {vdd {3.0 3.6 V} temp {-40 125 C}}

    # Kit rules read by the check, as named in the kit's DRC rule table
    variable rule_names {
        NW_c1 NW_d1 NW_e1 TGO_a pSD_b pSD_c1 pSD_d1 pSD_i1 pSD_j1 Gat_a3 Gat_a4
        Act_a Cnt_a Cnt_c M1_a M1_b M1_e V1_a V1_c LU_a LU_b grid Act_b NW_f1 pSD_d
        Cnt_b Cnt_d Cnt_e Gat_c Gat_d M1_d V1_c1 Mn_a Mn_b Mn_c Mn_d Vn_a Vn_b Vn_c1
    }
}

# VALUE BOUNDS
# Least and greatest value of each key, or of each entry of a list. They stop slips and values
# that would hang a loop before any kit rule is read, and the kit-rule checks further down set
# the real limits where a rule applies. Positions in a row are measured from its VSS edge and
# lie within the tallest row allowed. Every value in um must also lie on the grid.
proc spec::bound {key least greatest unit} {
    variable bounds
    dict set bounds $key [list $least $greatest $unit]
}

# SITES AND ROWS
spec::bound site_width       0.41    0.80    um   ;# one Metal2 track a site (Mn.a 0.20, Mn.b 0.21), not two
spec::bound row_height       1.54    7.56    um   ;# NW.d1 and NW.c1 between two Act.a bands, up to twice the kit's row
spec::bound dbl_height       3.08    15.12   um   ;# twice the row height bounds
spec::bound rail_width       0.005   1.54    um   ;# two half rails fill at most the lowest row

# PIN TRACKS
spec::bound m1_pitch         0.005   1.54    um   ;# one track at least in the lowest row
spec::bound m1_offset        0       1.54    um
spec::bound m2_pitch         0.41    0.80    um   ;# equal to the site width
spec::bound m2_offset        0       0.80    um

# DEVICE BANDS
spec::bound nmos_bottom      0       7.56    um
spec::bound nmos_top         0       7.56    um
spec::bound well_bottom      0       7.56    um
spec::bound pmos_bottom      0       7.56    um
spec::bound pmos_top         0       7.56    um
spec::bound finger_max       0.005   7.56    um
spec::bound psd_top          0       7.56    um

# The three sites of eg_inv_1 (1.44 um) hold two contacts with Cnt.c and Cnt.f, and half of
# Act.b at each edge, which leaves at most 0.55 um for the gate.
spec::bound gate_length      0.005   0.55    um

# PLANNED DIFFUSION
# A contacted diffusion holds Cnt.c, Cnt.a and Cnt.f past the gate (0.34 um), and one that
# reaches further than eg_inv_1 is wide is a slip.
spec::bound diffusion_length 0.34    1.44    um

# TAP CELL
spec::bound ntap_bottom      0       7.56    um
spec::bound ntap_top         0       11.34   um   ;# the ntap straddles the VDD rail, half a tallest row past it
spec::bound ptap_bottom      0       7.56    um
spec::bound ptap_top         0       7.56    um

# LU.a and LU.b give the real upper limit in the rule check, and 100 um only stops a slip.
spec::bound tap_pitch        0.82    100.0   um   ;# at least one tap of two of the narrowest sites

# WELL, IMPLANT AND THICK OXIDE BANDS
spec::bound nwell_side       0.005   3.78    um   ;# half the tallest row at most
spec::bound nwell_over_vdd   0.005   3.78    um
spec::bound tgo_grow_x       0.005   3.78    um
spec::bound tgo_grow_y       0.005   3.78    um

# TIMING TABLES
spec::bound slew_index_ns    0.005   20      ns   ;# 5 ps up to the 20 ns clock period of the blocks
spec::bound load_index_pf    0.0001  1       pF   ;# 0.1 fF up to ten times the largest load of the tables

# LATCH CONSTRAINTS
spec::bound constraint_slew_index_ns 0.005 20 ns   ;# as the slews of the tables
spec::bound pushout_share    0.01    0.5     share   ;# a push-out past half the delay is a failure, not a delay
spec::bound glitch_share     0.01    0.5     share   ;# a glitch of half the supply crosses the threshold
spec::bound undecided_share  0.005   0.25    share   ;# a band of half the supply around its middle at most
spec::bound hold_phase_ns    1       100     ns   ;# within five periods of the 20 ns clock
spec::bound constraint_step_ps 0.5   100     ps
spec::bound search_cap       4       64      runs ;# a bracket and a bisection, and no endless search
spec::bound slow_guard_share 0       0.1     share   ;# a guard, not a tenth of the figure or more

# CHARGE INJECTION
# The least step and the longest observe time give at most 10^7 time points a run.
spec::bound tau_rise_ps      1       1000    ps
spec::bound tau_fall_ps      1       1000    ps
spec::bound step_max_ps      0.1     100     ps   ;# a tenth of the longest time constant
spec::bound observe_ns       1       1000    ns
spec::bound strike_delay_ns  0.1     100     ns   ;# within five periods of the 20 ns clock
spec::bound charge_ladder_fc 0.1     10000   fC   ;# up to ten times the 1000 fC of the locked specification
spec::bound pair_grid_fc     0.1     10000   fC
spec::bound dense_grid_fc    0.1     10000   fC
spec::bound bisect_fc        0.01    100     fC   ;# no coarser than the lowest charge of the pair grid

# LATCH SCHEMATIC TESTS
spec::bound write_phase_ns   1       100     ns   ;# within five periods of the 20 ns clock
spec::bound on_margin_v      0.05    1.5     V    ;# up to half the lowest supply
spec::bound weak_zero_max_v  0.1     1.5     V    ;# below half the lowest supply
spec::bound hold_supply_max_a 1e-15  1e-6    A

# REDUNDANT NODE SEPARATION
# guarded_pairs and clock_pins name nodes, so they have a form but no bounds.
spec::bound pair_spacing     0.005   15.12   um   ;# two drains of one cell, within the tallest double row

proc spec::is_number {text} {
    return [expr {[string is double -strict $text] && ![string match -nocase *n* $text]}]
}

# READING
# A file that fails leaves no values behind, so that no reader goes on with half a spec
proc spec::load {file} {
    variable values
    variable corners
    variable conditions
    set values [dict create]
    set corners [dict create]
    set conditions [dict create]
    if {[catch {spec::_read $file} message]} {
        set values [dict create]
        set corners [dict create]
        error $message
    }
    return $values
}

# Text of FILE, or MESSAGE as the error where it cannot be read
proc spec::text {file message} {
    if {![file isfile $file] || ![file readable $file]} {
        error $message
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

proc spec::_read {file} {
    variable values
    variable corners
    variable forms
    variable bounds
    variable corner_keys
    variable corner_bounds
    set text [spec::text $file "spec: cannot read $file"]

    set reader [spec::reader {value spec::_value corner spec::_corner}]
    set failed [catch {$reader eval $text} message]
    interp delete $reader
    if {$failed} {
        error "spec: $file: $message"
    }

    dict for {key form} $forms {
        if {![dict exists $values $key]} {
            error "spec: $file: value $key is missing"
        }
        spec::_check_form $file $key $form [dict get $values $key]
        if {[dict exists $bounds $key]} {
            spec::_check_bounds $file $key $form [dict get $values $key]
        }
    }
    dict for {key -} $values {
        if {![dict exists $forms $key]} {
            error "spec: $file: value $key is not a known key"
        }
    }
    foreach name {tt ss} {
        if {![dict exists $corners $name]} {
            error "spec: $file: corner $name is missing"
        }
    }
    dict for {name settings} $corners {
        dict for {key -} $settings {
            if {$key ni $corner_keys} {
                error "spec: $file: corner $name has an unknown key $key; the keys are [join $corner_keys {, }]"
            }
        }
        foreach key $corner_keys {
            if {![dict exists $settings $key]} {
                error "spec: $file: corner $name has no $key"
            }
        }
        dict for {key bound} $corner_bounds {
            set value [dict get $settings $key]
            if {![spec::is_number $value]} {
                error "spec: $file: corner $name has a garbled $key '$value'"
            }
            lassign $bound least greatest unit
            set range "give a value from $least to $greatest $unit"
            if {$value < $least} {
                error "spec: $file: corner $name $key $value is below its lower bound $least $unit; $range"
            }
            if {$value > $greatest} {
                error "spec: $file: corner $name $key $value is above its upper bound $greatest $unit; $range"
            }
        }
    }
    return $values
}

# A safe interpreter that knows only the given commands, so any other line of a file is an error
proc spec::reader {commands} {
    set reader [interp create -safe]
    foreach command [$reader eval {info commands}] {
        if {$command ne "rename"} {
            $reader hide $command
        }
    }
    $reader hide rename
    dict for {name target} $commands {
        $reader alias $name $target
    }
    return $reader
}

proc spec::_value {args} {
    variable values
    if {[llength $args] != 2} {
        error "value takes a name and one value, not '$args'"
    }
    lassign $args key value
    if {[dict exists $values $key]} {
        error "value $key is given twice"
    }
    dict set values $key $value
    return
}

proc spec::_corner {args} {
    variable corners
    if {[llength $args] != 2 || [catch {dict size [lindex $args 1]} size]} {
        error "corner takes a name and a settings list, not '$args'"
    }
    if {2 * $size != [llength [lindex $args 1]]} {
        error "corner [lindex $args 0] gives a setting twice in '[lindex $args 1]'"
    }
    if {[dict exists $corners [lindex $args 0]]} {
        error "corner [lindex $args 0] is given twice"
    }
    dict set corners [lindex $args 0] [lindex $args 1]
    return
}

proc spec::_check_form {file key form value} {
    switch -- $form {
        number {
            if {![spec::is_number $value]} {
                error "spec: $file: value $key is garbled: '$value' is not a number"
            }
        }
        numbers {
            if {[catch {llength $value}] || [llength $value] == 0} {
                error "spec: $file: value $key is garbled: '$value' is not a list of numbers"
            }
            set last ""
            foreach item $value {
                if {![spec::is_number $item] || $item <= 0} {
                    error "spec: $file: value $key is garbled: '$item' is not a positive number"
                }
                if {$last ne "" && $item <= $last} {
                    error "spec: $file: value $key must rise, but $item follows $last"
                }
                set last $item
            }
        }
        names {
            if {[catch {llength $value}] || [llength $value] == 0} {
                error "spec: $file: value $key is garbled: '$value' is not a list of node names"
            }
            foreach name $value {
                if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
                    error "spec: $file: value $key is garbled: '$name' is not a node name"
                }
            }
        }
        pairs {
            if {[catch {llength $value}] || [llength $value] == 0} {
                error "spec: $file: value $key is garbled: '$value' is not a list of pairs"
            }
            foreach pair $value {
                if {[catch {llength $pair}] || [llength $pair] != 2 || [lindex $pair 0] eq [lindex $pair 1]} {
                    error "spec: $file: value $key is garbled: '$pair' is not a pair of two nodes"
                }
            }
        }
    }
}

# Each number, or each entry of a list, lies within the bounds of KEY and lengths lie on the grid
proc spec::_check_bounds {file key form value} {
    variable bounds
    variable grid
    lassign [dict get $bounds $key] least greatest unit
    set name [expr {$form eq "numbers" ? "value $key entry" : "value $key"}]
    set range "give a value from $least to $greatest $unit"
    foreach item $value {
        if {$item < $least} {
            error "spec: $file: $name $item is below its lower bound $least $unit; $range"
        }
        if {$item > $greatest} {
            error "spec: $file: $name $item is above its upper bound $greatest $unit; $range"
        }
        if {$unit eq "um" && abs($item - round($item / $grid) * $grid) > 1e-9} {
            error "spec: $file: $name $item is off the kit's $grid um grid; round it to a multiple of $grid um"
        }
    }
}

proc spec::get {key} {
    variable values
    if {![dict exists $values $key]} {
        error "spec: no value $key (was spec::load called?)"
    }
    return [dict get $values $key]
}

proc spec::corner {name {key ""}} {
    variable corners
    variable conditions
    if {[dict exists $corners $name]} {
        set settings [dict get $corners $name]
    } elseif {[dict exists $conditions $name]} {
        set settings [dict get $conditions $name]
    } else {
        error "spec: no corner $name"
    }
    if {$key eq ""} {
        return $settings
    }
    return [dict get $settings $key]
}

# The one corner of the spec with slow transistors, whose Liberty bounds setup and pulse width
proc spec::slow_corner {} {
    set found [lmap name [spec::corner_names] {expr {[spec::corner $name models] eq "mos_ss" ? $name : [continue]}}]
    if {[llength $found] != 1} {
        error "spec: [llength $found] corners have slow transistors, where one is the slow corner"
    }
    return [lindex $found 0]
}

# A condition inside the range of a corner: BASE's corner with the models of PROCESS and the
# supply VDD and temperature TEMP, under the name that it returns. Only the process's section of
# the kit's corner models is checked, since such a condition is no corner of the specification.
proc spec::condition {base process vdd temp {model_file ""}} {
    variable corners
    variable conditions
    if {![dict exists $corners $base]} {
        error "spec: no corner $base"
    }
    if {![regexp {^(tt|ss|ff|sf|fs)$} $process]} {
        error "spec: '$process' is no process; give tt, ss, ff, sf or fs"
    }
    foreach {key value} [list vdd $vdd temp $temp] {
        if {![spec::is_number $value]} {
            error "spec: the $key '$value' of a condition of $base is no number"
        }
    }
    if {$vdd <= 0} {
        error "spec: the supply $vdd V of a condition of $base is not positive"
    }
    if {$model_file eq ""} {
        set model_file [spec::model_file]
    }
    if {"mos_$process" ni [spec::model_sections $model_file]} {
        error "spec: mos_$process is no .LIB section of the kit's corner models $model_file"
    }
    set name [format "%s_%s_%gV_%gC" $base $process $vdd $temp]
    dict set conditions $name [dict merge [dict get $corners $base] [dict create models mos_$process vdd $vdd temp $temp]]
    return $name
}

proc spec::corner_names {} {
    variable corners
    return [dict keys $corners]
}

# KIT RULES
proc spec::rule_file {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "spec: PDK_ROOT is not set, so the kit's rules cannot be read"
    }
    return [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc rule_decks sg13g2_tech_default.json]
}

proc spec::load_rules {{file ""}} {
    variable rules
    variable rule_names
    variable grid
    package require json
    if {$file eq ""} {
        set file [spec::rule_file]
    }
    set text [spec::text $file "spec: cannot read the kit's rule table $file"]
    if {[catch {json::json2dict $text} table]} {
        error "spec: the kit's rule table $file is garbled: $table"
    }
    if {![dict exists $table drc_rules]} {
        error "spec: the kit's rule table $file has no drc_rules"
    }
    set rules [dict create]
    foreach name $rule_names {
        if {![dict exists $table drc_rules $name]} {
            error "spec: the kit's rule table has no $name"
        }
        set limit [dict get $table drc_rules $name]
        if {![spec::is_number $limit]} {
            error "spec: the kit's rule $name is garbled: '$limit'"
        }
        dict set rules $name $limit
    }
    if {abs([dict get $rules grid] - $grid) > 1e-9} {
        error "spec: the kit's grid is [dict get $rules grid] um, but spec::load checks lengths on $grid um; set the grid in spec/load.tcl to the kit's"
    }
    return $rules
}

proc spec::rule {name} {
    variable rules
    if {![dict exists $rules $name]} {
        error "spec: kit rule $name was not loaded"
    }
    return [dict get $rules $name]
}

# CORNERS
proc spec::model_file {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "spec: PDK_ROOT is not set, so the kit's corner models cannot be read"
    }
    return [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOShv.lib]
}

# Section names of the kit's thick-oxide corner library, from its .LIB lines of one word
proc spec::model_sections {{file ""}} {
    if {$file eq ""} {
        set file [spec::model_file]
    }
    set text [spec::text $file "spec: cannot read the kit's corner models $file; check PDK_ROOT and the kit"]
    set sections [lmap {- name} [regexp -all -inline -line -nocase {^\s*\.lib\s+([^\s'"]+)\s*$} $text] {set name}]
    if {![llength $sections]} {
        error "spec: the kit's corner models $file have no .LIB section; check PDK_ROOT and the kit"
    }
    return $sections
}

# Corners of the [[corner]] tables of a signoff specification, as a dict by name. Other tables
# are passed over, and a line inside a corner table that does not parse is an error.
proc spec::load_locked {file} {
    set lines [split [spec::text $file "spec: cannot read the locked specification $file; restore it from the repository"] \n]

    set tables {}
    set table ""
    set inside 0
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        set where "the locked specification $file line $number"
        if {[string index $text 0] eq "\["} {
            if {$inside} {
                lappend tables $table
            }
            set inside [regexp {^\[\[corner\]\]\s*(#.*)?$} $text]
            if {!$inside && ![regexp {^(\[[A-Za-z0-9_.-]+\]|\[\[[A-Za-z0-9_.-]+\]\])\s*(#.*)?$} $text]} {
                error "spec: $where is no table header: '$text'; restore the file"
            }
            set table [dict create line $number]
            continue
        }
        if {!$inside || $text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$} $text - key value]} {
            error "spec: $where does not parse: '$text'; restore the file"
        }
        if {$key ni {name process vdd temp lib}} {
            error "spec: $where has the unknown corner key $key; restore the file"
        }
        regsub {\s*#[^"]*$} $value {} value
        set parsed [spec::_locked_value $key $value]
        if {$parsed eq ""} {
            error "spec: $where does not parse: '$text'; restore the file"
        }
        if {[dict exists $table $key]} {
            error "spec: $where gives $key twice; restore the file"
        }
        dict set table $key [lindex $parsed 0]
    }
    if {$inside} {
        lappend tables $table
    }

    set corners [dict create]
    foreach table $tables {
        foreach key {name process vdd temp lib} {
            if {![dict exists $table $key]} {
                error "spec: the locked specification $file has a \[\[corner\]\] table at line [dict get $table line] with no $key; restore the file"
            }
        }
        set name [dict get $table name]
        if {[dict exists $corners $name]} {
            error "spec: the locked specification $file gives corner $name twice; restore the file"
        }
        dict set corners $name [dict remove $table line name]
    }
    if {![dict size $corners]} {
        error "spec: the locked specification $file has no \[\[corner\]\] table; restore the file"
    }
    return $corners
}

# One value of a locked corner as a list of one element, or an empty list where it does not parse
proc spec::_locked_value {key text} {
    set string {"([^"\\]*)"}
    switch -- $key {
        name - process {
            if {[regexp "^$string\$" $text - value] && $value ne ""} {
                return [list $value]
            }
        }
        vdd - temp {
            if {[regexp {^[+-]?[0-9]+(\.[0-9]+)?([eE][+-]?[0-9]+)?$} $text]} {
                return [list $text]
            }
        }
        lib {
            set array [string map [list STRING $string] {^\[\s*STRING(\s*,\s*STRING)*\s*,?\s*\]$}]
            if {[regexp $array $text]} {
                return [list [lmap {- value} [regexp -all -inline $string $text] {set value}]]
            }
        }
    }
    return {}
}

# Every corner of FILE names a section of the kit's corner models and equals the locked corner
# of its name, whose models are mos_ and the process; both lists of corners are the same.
proc spec::check_corners {file locked {model_file ""}} {
    variable corners
    if {$model_file eq ""} {
        set model_file [spec::model_file]
    }
    set sections [spec::model_sections $model_file]
    set limits [spec::load_locked $locked]
    set against "the locked specification $locked"
    dict for {name settings} $corners {
        set models [dict get $settings models]
        if {$models ni $sections} {
            error "spec: $file: corner $name models $models is no .LIB section of the kit's corner models $model_file; use one of [join $sections {, }]"
        }
        if {![dict exists $limits $name]} {
            error "spec: $file: corner $name is not in $against; take it out, or have it added there first"
        }
        set limit [dict get $limits $name]
        set expected mos_[dict get $limit process]
        if {$models ne $expected} {
            error "spec: $file: corner $name models $models differs from $expected, the models of process [dict get $limit process] in $against; give $expected"
        }
        foreach key {vdd temp} {
            set value [dict get $settings $key]
            if {abs($value - [dict get $limit $key]) > 1e-9} {
                error "spec: $file: corner $name $key $value differs from [dict get $limit $key] in $against; give [dict get $limit $key]"
            }
        }
        if {[list [dict get $settings lib]] ne [dict get $limit lib]} {
            error "spec: $file: corner $name lib [dict get $settings lib] differs from [dict get $limit lib] in $against; give the same path"
        }
    }
    dict for {name -} $limits {
        if {![dict exists $corners $name]} {
            error "spec: $file: corner $name of $against is missing; add it"
        }
    }
    return ok
}

# RULE CHECK
# a <= b, allowing for rounding in sums of decimal lengths
proc ::tcl::mathfunc::fits {a b} {
    return [expr {$a <= $b + 1e-6}]
}

# Each check is a name, the rule it follows from and an expression that must hold.
proc spec::checks {} {
    return {
        {nmos_to_well      NW.d1   {fits($nmos_top + $NW_d1, $well_bottom)}}
        {well_to_pmos      NW.c1   {fits($well_bottom + $NW_c1, $pmos_bottom)}}
        {pmos_to_psd       pSD.i1  {fits($pmos_top + $pSD_i1, $psd_top)}}
        {finger            pSD.i1  {abs($finger_max - ($pmos_top - $pmos_bottom)) < 1e-6}}
        {bands_order       Act.a   {fits($Act_a, $nmos_top - $nmos_bottom) && fits($Act_a, $finger_max)}}
        {ntap_to_psd       pSD.d1  {fits($psd_top + $pSD_d1, $ntap_bottom)}}
        {ntap_to_flipped   pSD.d1  {fits($ntap_top + $pSD_d1, 2 * $row_height - $psd_top)}}
        {ntap_width        Cnt.c   {fits($Cnt_a + 2 * $Cnt_c, $ntap_top - $ntap_bottom)}}
        {ntap_on_rail      Cnt.c   {$ntap_bottom < $row_height && $ntap_top > $row_height}}
        {ptap_width        Cnt.c   {fits($Cnt_a + 2 * $Cnt_c, $ptap_top - $ptap_bottom)}}
        {ptap_to_gates     pSD.j1  {fits($pSD_j1, $ptap_bottom - $pSD_c1 + $nmos_bottom)}}
        {ptap_to_flipped   pSD.b   {fits($pSD_b, 2 * ($ptap_bottom - $pSD_c1))}}
        {ptap_inside       pSD.j1  {$ptap_bottom > 0 && $ptap_top < $nmos_top}}
        {gate_nmos         Gat.a3  {fits($Gat_a3, $gate_length)}}
        {gate_pmos         Gat.a4  {fits($Gat_a4, $gate_length)}}
        {well_side         NW.e1   {fits($NW_e1, $nwell_side)}}
        {well_over_vdd     NW.e1   {fits($ntap_top + $NW_e1, $row_height + $nwell_over_vdd)}}
        {tgo_side          TGO.a   {fits($TGO_a, $tgo_grow_x)}}
        {tgo_over_vdd      TGO.a   {fits($ntap_top + $TGO_a, $row_height + $tgo_grow_y)}}
        {tap_pitch         LU.a    {fits($tap_pitch / 2.0, $LU_a) && fits($tap_pitch / 2.0, $LU_b)}}
        {m1_pitch          M1.b    {fits($V1_a + 2 * $V1_c + $M1_b, $m1_pitch)}}
        {m1_flip           M1.b    {abs(2 * $m1_offset - $m1_pitch) < 1e-6}}
        {m1_rows           M1.b    {abs($row_height / $m1_pitch - round($row_height / $m1_pitch)) < 1e-6}}
        {m2_sites          M1.b    {abs($m2_pitch - $site_width) < 1e-6 && abs(2 * $m2_offset - $site_width) < 1e-6}}
        {double_height     M1.b    {abs($dbl_height - 2 * $row_height) < 1e-6}}
        {rail_width        M1.a    {fits($M1_a, $rail_width)}}
        {time_constants    -       {$tau_rise_ps > 0 && $tau_fall_ps > $tau_rise_ps}}
        {time_step         -       {$step_max_ps > 0 && $observe_ns > 0 && $strike_delay_ns > 0}}
        {pair_spacing      -       {$pair_spacing > 0 && $bisect_fc > 0}}
    }
}

proc spec::free_tracks {} {
    set pitch [spec::get m1_pitch]
    if {![spec::is_number $pitch] || $pitch <= 0} {
        error "spec: m1_pitch '$pitch' is not above zero, so no Metal1 tracks can be stepped; give a positive pitch"
    }
    set offset [spec::get m1_offset]
    set height [spec::get row_height]
    set rail [expr {[spec::get rail_width] / 2.0}]
    set landing [expr {[spec::rule V1_a] / 2.0 + [spec::rule V1_c]}]
    set gap [expr {max([spec::rule M1_b], [spec::rule M1_e])}]
    set tracks {}
    for {set y $offset} {$y < $height} {set y [expr {$y + $pitch}]} {
        if {$y - $landing >= $rail + $gap - 1e-6 && $y + $landing <= $height - $rail - $gap + 1e-6} {
            lappend tracks [format %.3f $y]
        }
    }
    return $tracks
}

proc spec::check {} {
    variable values
    variable rules
    variable free_tracks
    set failures {}
    foreach check [spec::checks] {
        lassign $check name rule condition
        set scope [dict merge $values $rules]
        set result [apply [list scope "dict with scope {expr {$condition}}"] $scope]
        if {!$result} {
            lappend failures "$name breaks $rule: [spec::_show $condition $scope]"
        }
    }
    set tracks [spec::free_tracks]
    if {[llength $tracks] != $free_tracks} {
        lappend failures "free_tracks breaks M1.e: [llength $tracks] free Metal1 tracks ($tracks), not $free_tracks"
    }
    if {[llength $failures]} {
        error "spec: [join $failures {; }]"
    }
    return ok
}

proc spec::_show {condition scope} {
    set shown $condition
    foreach name [regexp -all -inline {\$[A-Za-z_0-9]+} $condition] {
        set key [string range $name 1 end]
        if {[dict exists $scope $key]} {
            set shown [string map [list $name [dict get $scope $key]] $shown]
        }
    }
    return $shown
}

# Loads the file and the kit's rules, and checks one against the other and the corners
# against the kit's models and the locked specification of the project that holds FILE.
proc spec::init {file {rule_table ""} {locked ""} {model_file ""}} {
    spec::load $file
    spec::load_rules $rule_table
    spec::check
    if {$locked eq ""} {
        set locked [file join [file dirname [file dirname [file normalize $file]]] signoff eghv.limits.toml]
    }
    spec::check_corners $file $locked $model_file
    return ok
}
