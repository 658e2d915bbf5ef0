namespace eval spec {
    variable values [dict create]
    variable corners [dict create]
    variable rules [dict create]

    # KEYS AND THEIR FORMS
    variable forms {
        site_width number  row_height number  dbl_height number
        rail_width number
        m1_pitch number  m1_offset number  m2_pitch number  m2_offset number
        nmos_bottom number  nmos_top number  well_bottom number
        pmos_bottom number  pmos_top number  finger_max number  psd_top number
        gate_length number
        ntap_bottom number  ntap_top number  ptap_bottom number  ptap_top number
        tap_pitch number
        nwell_side number  nwell_over_vdd number  tgo_grow_x number  tgo_grow_y number
        tau_rise_ps number  tau_fall_ps number  step_max_ps number  observe_ns number
        strike_delay_ns number  charge_ladder_fc numbers  pair_grid_fc numbers  bisect_fc number
        pair_spacing number  guarded_pairs pairs
        slew_index_ns numbers  load_index_pf numbers
    }
    variable corner_keys {models vdd temp lib}
    variable free_tracks 7

    # Kit rules read by the check, as named in the kit's DRC rule table
    variable rule_names {
        NW_c1 NW_d1 NW_e1 TGO_a pSD_b pSD_c1 pSD_d1 pSD_i1 pSD_j1 Gat_a3 Gat_a4
        Act_a Cnt_a Cnt_c M1_a M1_b M1_e V1_a V1_c LU_a LU_b
    }
}

proc spec::is_number {text} {
    return [expr {[string is double -strict $text] && ![string match -nocase *n* $text]}]
}

# READING
# A file that fails leaves no values behind, so that no reader goes on with half a spec
proc spec::load {file} {
    variable values
    variable corners
    set values [dict create]
    set corners [dict create]
    if {[catch {spec::_read $file} message]} {
        set values [dict create]
        set corners [dict create]
        error $message
    }
    return $values
}

proc spec::_read {file} {
    variable values
    variable corners
    variable forms
    variable corner_keys
    if {![file readable $file]} {
        error "spec: cannot read $file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel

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
        foreach key $corner_keys {
            if {![dict exists $settings $key]} {
                error "spec: $file: corner $name has no $key"
            }
        }
        foreach key {vdd temp} {
            if {![spec::is_number [dict get $settings $key]]} {
                error "spec: $file: corner $name has a garbled $key '[dict get $settings $key]'"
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
    if {[llength $args] != 2 || [catch {dict size [lindex $args 1]}]} {
        error "corner takes a name and a settings list, not '$args'"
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

proc spec::get {key} {
    variable values
    if {![dict exists $values $key]} {
        error "spec: no value $key (was spec::load called?)"
    }
    return [dict get $values $key]
}

proc spec::corner {name {key ""}} {
    variable corners
    if {![dict exists $corners $name]} {
        error "spec: no corner $name"
    }
    if {$key eq ""} {
        return [dict get $corners $name]
    }
    return [dict get $corners $name $key]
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
    package require json
    if {$file eq ""} {
        set file [spec::rule_file]
    }
    if {![file readable $file]} {
        error "spec: cannot read the kit's rule table $file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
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
    return $rules
}

proc spec::rule {name} {
    variable rules
    if {![dict exists $rules $name]} {
        error "spec: kit rule $name was not loaded"
    }
    return [dict get $rules $name]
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

# Loads the file and the kit's rules, and checks one against the other.
proc spec::init {file {rule_table ""}} {
    spec::load $file
    spec::load_rules $rule_table
    spec::check
    return ok
}
