package require tcltest
namespace import ::tcltest::*
tcltest::configure {*}$argv

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
set cases [file join $root tests cases]
set real_file [file join $root spec eghv.tcl]
set locked_file [file join $root signoff eghv.limits.toml]
source [file join $root spec load.tcl]

set scratch [scratch_dir spec]
file mkdir $scratch
tcltest::configure -tmpdir $scratch

set real_text [read_text $real_file]

# SPEC VARIANTS
proc edited {pattern replacement} {
    if {![regsub -line $pattern $::real_text $replacement text]} {
        error "no line of the spec matches $pattern"
    }
    return $text
}

proc with_value {key value} {
    edited "^(value\\s+$key\\s+)(\\{.*\\}|\\S+)" "\\1[string map {\\ \\\\ & \\&} $value]"
}

proc appended {line} {
    return "$::real_text\n$line\n"
}

proc case_text {name} {
    read_text [file join $::cases $name]
}

# The checks that refuse a spec text, sorted, bound:KEY where a bound of KEY refuses it, or
# the message of any other failure
proc refusals {text} {
    set file [makeFile $text variant.tcl]
    if {![catch {spec::init $file "" $::locked_file} message]} {
        return {}
    }
    if {[regexp {^spec: [^:]+: value (\w+) (entry )?\S+ is (below|above) its (lower|upper) bound } $message - key]} {
        return [list bound:$key]
    }
    set names [regexp -all -inline {(?:^spec: |; )(\w+) breaks } $message]
    if {![llength $names]} {
        return [list $message]
    }
    return [lsort [lmap {- name} $names {set name}]]
}

# The message of spec::init on a spec text, or ok
proc init_message {text {locked ""} {models ""}} {
    if {$locked eq ""} {
        set locked $::locked_file
    }
    set file [makeFile $text variant.tcl]
    catch {spec::init $file "" $locked $models} message
    return $message
}

proc load_message {text} {
    set file [makeFile $text variant.tcl]
    if {![catch {spec::load $file} message]} {
        return loaded
    }
    return $message
}

# REAL SPEC
test spec-real-init {the real spec passes its check against the kit} -body {
    spec::init $real_file
} -result ok

test spec-real-tracks {the real spec leaves seven free Metal1 tracks} -setup {
    spec::init $real_file
} -body {
    spec::free_tracks
} -result {0.630 1.050 1.470 1.890 2.310 2.730 3.150}

test spec-real-get {values and corners are read back} -setup {
    spec::init $real_file
} -body {
    list [spec::get row_height] [spec::get m1_pitch] [spec::corner ss vdd] [spec::corner tt temp]
} -result {3.78 0.42 3.0 25}

test spec-get-unknown {an unknown value is refused by name} -setup {
    spec::init $real_file
} -body {
    spec::get gate_width
} -returnCodes error -result {spec: no value gate_width (was spec::load called?)}

test spec-corner-unknown {an unknown corner is refused by name} -setup {
    spec::init $real_file
} -body {
    spec::corner ff
} -returnCodes error -result {spec: no corner ff}

# RULE CHECKS
# Each row moves one value just past the limit of CHECK and names every check that
# must refuse it. Where the check is a bound, LIMIT gives the value at the bound from
# the kit's rules, and a spec at that value is refused by AT_LIMIT only. Strict and
# equality checks have no value at the limit that passes.
#   check            key             past   refused by past                             limit                                   at_limit
set bounds {
    nmos_to_well     nmos_top        1.07   {nmos_to_well}                              {$well_bottom - $NW_d1}                 {}
    well_to_pmos     pmos_bottom     2.29   {finger well_to_pmos}                       {$well_bottom + $NW_c1}                 {}
    pmos_to_psd      pmos_top        3.21   {finger pmos_to_psd}                        {$psd_top - $pSD_i1}                    {}
    finger           finger_max      0.91   {finger}                                    -                                       -
    bands_order      nmos_bottom     0.92   {bands_order}                               {$nmos_top - $Act_a}                    {}
    ntap_to_psd      ntap_bottom     3.62   {ntap_to_psd}                               {$psd_top + $pSD_d1}                    {}
    ntap_to_flipped  ntap_top        3.94   {ntap_to_flipped tgo_over_vdd well_over_vdd} {2 * $row_height - $psd_top - $pSD_d1} {}
    ntap_width       ntap_bottom     3.64   {ntap_width}                                {$ntap_top - $Cnt_a - 2 * $Cnt_c}       {}
    ntap_on_rail     ntap_bottom     3.78   {ntap_on_rail ntap_width}                   -                                       -
    ptap_width       ptap_top        0.48   {ptap_width}                                {$ptap_bottom + $Cnt_a + 2 * $Cnt_c}    {}
    ptap_to_gates    nmos_bottom     0.23   {ptap_to_gates}                             {$pSD_j1 + $pSD_c1 - $ptap_bottom}      {}
    ptap_to_flipped  ptap_bottom     0.18   {ptap_to_flipped}                           {$pSD_b / 2.0 + $pSD_c1}                {}
    ptap_inside      ptap_top        1.06   {ptap_inside}                               -                                       -
    gate_nmos        gate_length     0.44   {gate_nmos}                                 {$Gat_a3}                               {}
    gate_pmos        gate_length     0.39   {gate_nmos gate_pmos}                       {$Gat_a4}                               {gate_nmos}
    well_side        nwell_side      0.61   {well_side}                                 {$NW_e1}                                {}
    well_over_vdd    nwell_over_vdd  0.76   {well_over_vdd}                             {$ntap_top + $NW_e1 - $row_height}      {}
    tgo_side         tgo_grow_x      0.26   {tgo_side}                                  {$TGO_a}                                {}
    tgo_over_vdd     tgo_grow_y      0.41   {tgo_over_vdd}                              {$ntap_top + $TGO_a - $row_height}      {}
    tap_pitch        tap_pitch       40.02  {tap_pitch}                                 {2 * min($LU_a, $LU_b)}                 {}
    m1_pitch         m1_pitch        0.38   {m1_flip m1_pitch m1_rows}                  {$V1_a + 2 * $V1_c + $M1_b}             {m1_flip m1_rows}
    m1_flip          m1_offset       0.22   {m1_flip}                                   -                                       -
    m1_rows          row_height      3.80   {double_height m1_rows}                     -                                       -
    m2_sites         m2_offset       0.25   {m2_sites}                                  -                                       -
    double_height    dbl_height      7.57   {double_height}                             -                                       -
    rail_width       rail_width      0.15   {rail_width}                                {$M1_a}                                 {}
    free_tracks      rail_width      0.62   {free_tracks}                               {2 * ($m1_offset + $m1_pitch - $V1_a / 2.0 - $V1_c - max($M1_b, $M1_e))} {}
    time_constants   tau_fall_ps     40     {time_constants}                            -                                       -
    time_step        step_max_ps     0      {bound:step_max_ps}                         -                                       -
    pair_spacing     bisect_fc       0      {bound:bisect_fc}                           -                                       -
}

spec::load $real_file
spec::load_rules
set scope [dict merge $spec::values $spec::rules]

foreach {check key past refused limit at_limit} $bounds {
    test spec-past-$check "$key $past is refused by $check" -body {
        refusals [with_value $key $past]
    } -result [lsort $refused]

    if {$limit eq "-"} {
        continue
    }
    set at [format %.3f [apply [list scope "dict with scope {expr {$limit}}"] $scope]]
    if {abs($at - [dict get $scope $key]) > 1e-6} {
        test spec-limit-$check "$key $at at the $check limit is not refused by it" -body {
            refusals [with_value $key $at]
        } -result [lsort $at_limit]
    }
}

test spec-past-free_tracks-wide {wide rails that take two tracks are refused} -body {
    refusals [with_value rail_width 0.80]
} -result free_tracks

test spec-checks-covered {every check that cites a kit rule has a row above} -body {
    set covered [lmap {check - - - - -} $bounds {set check}]
    set missing {}
    foreach check [spec::checks] {
        lassign $check name rule
        if {$rule ne "-" && $name ni $covered} {
            lappend missing $name
        }
    }
    set missing
} -result {}

# MISSING AND GARBLED INPUT
#   name             text                                               message
set garbled {
    missing-value    {edited {^value\s+gate_length\s.*$} {}}            {value gate_length is missing}
    garbled-number   {with_value pmos_top 3.2x}                         {value pmos_top is garbled: '3.2x' is not a number}
    not-a-number     {with_value gate_length NaN}                       {value gate_length is garbled: 'NaN' is not a number}
    given-twice      {appended {value gate_length 0.45}}                {value gate_length is given twice}
    unknown-key      {appended {value gate_width 0.45}}                 {value gate_width is not a known key}
    flat-ladder      {with_value charge_ladder_fc {{10 30 30 100}}}     {value charge_ladder_fc must rise, but 30 follows 30}
    falling-dense    {with_value dense_grid_fc {{10 28 17 1000}}}      {value dense_grid_fc must rise, but 17 follows 28}
    one-node         {with_value guarded_pairs {{{S1 S5} {S2}}}}        {value guarded_pairs is garbled: 'S2' is not a pair of two nodes}
    same-node        {with_value guarded_pairs {{{S1 S5} {S3 S3}}}}     {value guarded_pairs is garbled: 'S3 S3' is not a pair of two nodes}
    no-clock         {with_value clock_pins {{}}}                       {value clock_pins is garbled: '' is not a list of node names}
    clock-not-name   {with_value clock_pins {{CLK 2x}}}                 {value clock_pins is garbled: '2x' is not a node name}
    missing-corner   {edited {^corner\s+ss\s.*$} {}}                    {corner ss is missing}
    garbled-vdd      {edited {vdd 3.3 } {vdd 3.3V }}                    {corner tt has a garbled vdd '3.3V'}
    corner-twice     {edited {^corner\s+tt\s.*$} "&\n&"}                {corner tt is given twice}
    corner-no-lib    {edited {\s+lib lib/eghv_typ[^\s\}]+} {}}         {corner tt has no lib}
    extra-word       {case_text garbled.tcl}                            {value takes a name and one value, not 'row_height 3.78 um'}
    unsafe           {case_text unsafe.tcl}                             {invalid command name "exec"}
    stray-set        {edited {^value site_width.*$} "&\nset x 1"}        {invalid command name "set"}
}

foreach {name text message} $garbled {
    test spec-load-$name "$name is refused by name" -body {
        load_message [eval $text]
    } -match glob -result "*$message"
}

test spec-load-no-file {a spec file that does not exist is refused} -body {
    spec::load [file join $scratch nosuch.tcl]
} -returnCodes error -result "spec: cannot read [file join $scratch nosuch.tcl]"

# KIT RULE TABLE
proc kit_table {} {
    read_text [spec::rule_file]
}

#   name             table                                              message
set tables {
    no-file          {file join $scratch nosuch.json}                   {cannot read the kit's rule table}
    garbled          {file join $cases rules_garbled.json}              {rules_garbled.json is garbled}
    no-table         {file join $cases rules_no_table.json}             {rules_no_table.json has no drc_rules}
    missing-rule     {file join $cases rules_no_psd_i1.json}            {the kit's rule table has no pSD_i1}
    garbled-rule     {makeFile [regsub {"M1_b":\s*[0-9.]+} [kit_table] {"M1_b": "0.18um"}] rules.json} {the kit's rule M1_b is garbled: '0.18um'}
    no-grid          {makeFile [regsub {"grid":\s*[0-9.]+,} [kit_table] {}] rules.json} {the kit's rule table has no grid}
    no-act-b         {makeFile [regsub {"Act_b":\s*[0-9.]+,} [kit_table] {}] rules.json} {the kit's rule table has no Act_b}
    garbled-nw-f1    {makeFile [regsub {"NW_f1":\s*[0-9.]+} [kit_table] {"NW_f1": "0.62um"}] rules.json} {the kit's rule NW_f1 is garbled: '0.62um'}
    other-grid       {makeFile [regsub {"grid":\s*[0-9.]+} [kit_table] {"grid": 0.001}] rules.json} {the kit's grid is 0.001 um, but spec::load checks lengths on 0.005 um; set the grid in spec/load.tcl to the kit's}
}

foreach {name table message} $tables {
    test spec-rules-$name "a kit rule table with $name is refused" -body {
        spec::load_rules [eval $table]
    } -returnCodes error -match glob -result "*$message*"
}

test spec-rules-kit {the kit's own table gives every rule the check reads} -body {
    dict keys [spec::load_rules]
} -result {NW_c1 NW_d1 NW_e1 TGO_a pSD_b pSD_c1 pSD_d1 pSD_i1 pSD_j1 Gat_a3 Gat_a4 Act_a Cnt_a Cnt_c M1_a M1_b M1_e V1_a V1_c LU_a LU_b grid Act_b NW_f1 pSD_d Cnt_b Cnt_d Cnt_e Gat_c Gat_d M1_d V1_c1 Mn_a Mn_b Mn_c Mn_d Vn_a Vn_b Vn_c1}

test spec-rules-init {spec::init stops on a bad table even with the real spec} -body {
    spec::init $real_file [file join $cases rules_no_psd_i1.json]
} -returnCodes error -result {spec: the kit's rule table has no pSD_i1}

#   name             PDK_ROOT                                           message
set roots {
    unset            {}                                                 {spec: PDK_ROOT is not set, so the kit's rules cannot be read}
    empty            {PDK_ROOT {}}                                      {spec: PDK_ROOT is not set, so the kit's rules cannot be read}
    nokit            {PDK_ROOT [file join $scratch nokit]}              {spec: cannot read the kit's rule table*}
}

foreach {name setting message} $roots {
    test spec-rules-root-$name "PDK_ROOT $name is refused by name" -setup {
        set saved [array get env PDK_ROOT]
        unset -nocomplain env(PDK_ROOT)
        array set env [subst $setting]
    } -body {
        spec::load_rules
    } -cleanup {
        unset -nocomplain env(PDK_ROOT)
        array set env $saved
    } -returnCodes error -match glob -result $message
}

# VALUE BOUNDS
# Each row gives the least and greatest value of KEY, or of each entry of a list, and a value
# just past each. Lists take the value as their first entry at the least and as their last
# entry at the greatest. A value at its bound loads, and one past it is refused by name.
#   key              unit  least    past least   greatest  past greatest
set value_bounds {
    site_width       um    0.41     0.405        0.80      0.805
    row_height       um    1.54     1.535        7.56      7.565
    dbl_height       um    3.08     3.075        15.12     15.125
    rail_width       um    0.005    0            1.54      1.545
    m1_pitch         um    0.005    0            1.54      1.545
    m1_offset        um    0        -0.005       1.54      1.545
    m2_pitch         um    0.41     0.405        0.80      0.805
    m2_offset        um    0        -0.005       0.80      0.805
    nmos_bottom      um    0        -0.005       7.56      7.565
    nmos_top         um    0        -0.005       7.56      7.565
    well_bottom      um    0        -0.005       7.56      7.565
    pmos_bottom      um    0        -0.005       7.56      7.565
    pmos_top         um    0        -0.005       7.56      7.565
    finger_max       um    0.005    0            7.56      7.565
    psd_top          um    0        -0.005       7.56      7.565
    gate_length      um    0.005    0            0.55      0.555
    diffusion_length um    0.34     0.335        1.44      1.445
    ntap_bottom      um    0        -0.005       7.56      7.565
    ntap_top         um    0        -0.005       11.34     11.345
    ptap_bottom      um    0        -0.005       7.56      7.565
    ptap_top         um    0        -0.005       7.56      7.565
    tap_pitch        um    0.82     0.815        100.0     100.005
    nwell_side       um    0.005    0            3.78      3.785
    nwell_over_vdd   um    0.005    0            3.78      3.785
    tgo_grow_x       um    0.005    0            3.78      3.785
    tgo_grow_y       um    0.005    0            3.78      3.785
    slew_index_ns    ns    0.005    0.0049       20        20.001
    load_index_pf    pF    0.0001   0.00009      1         1.0001
    constraint_slew_index_ns ns 0.005 0.0049      20        20.001
    pushout_share    share    0.01     0.0099       0.5       0.501
    glitch_share     share    0.01     0.0099       0.5       0.501
    undecided_share  share    0.005    0.0049       0.25      0.251
    hold_phase_ns    ns    1        0.999        100       100.001
    constraint_step_ps ps  0.5      0.499        100       100.001
    search_cap       runs  4        3.999        64        64.001
    slow_guard_share share 0       -0.001       0.1       0.101
    tau_rise_ps      ps    1        0.999        1000      1000.001
    tau_fall_ps      ps    1        0.999        1000      1000.001
    step_max_ps      ps    0.1      0.099        100       100.001
    observe_ns       ns    1        0.999        1000      1000.001
    strike_delay_ns  ns    0.1      0.099        100       100.001
    charge_ladder_fc fC    0.1      0.099        10000     10000.001
    pair_grid_fc     fC    0.1      0.099        10000     10000.001
    dense_grid_fc    fC    0.1      0.099        10000     10000.001
    bisect_fc        fC    0.01     0.0099       100       100.001
    pair_spacing     um    0.005    0            15.12     15.125
    write_phase_ns   ns    1        0.999        100       100.001
    on_margin_v      V     0.05     0.0499       1.5       1.501
    weak_zero_max_v  V     0.1      0.0999       1.5       1.501
    hold_supply_max_a A    1e-15    0.99e-15     1e-6      1.01e-6
}
set list_keys {slew_index_ns load_index_pf constraint_slew_index_ns charge_ladder_fc pair_grid_fc dense_grid_fc}

# The spec text with VALUE as KEY, or as the first or last entry of a list KEY
proc with_bound_value {key value end} {
    set current [dict get $::real_values $key]
    if {$key in $::list_keys} {
        set value [lreplace $current $end $end $value]
    }
    with_value $key [list $value]
}

proc bound_message {key value side bound least greatest unit} {
    set name [expr {$key in $::list_keys ? "value $key entry" : "value $key"}]
    set limit [if {$bound eq "lower"} {set least} else {set greatest}]
    return "*: $name $value is $side its $bound bound $limit $unit; give a value from $least to $greatest $unit"
}

set real_values [spec::load $real_file]
foreach {key unit least below greatest above} $value_bounds {
    test spec-bound-$key-below "$key $below is below its lower bound $least" -body {
        load_message [with_bound_value $key $below 0]
    } -match glob -result [bound_message $key $below below lower $least $greatest $unit]

    test spec-bound-$key-least "$key $least at its lower bound loads" -body {
        load_message [with_bound_value $key $least 0]
    } -result loaded

    test spec-bound-$key-greatest "$key $greatest at its upper bound loads" -body {
        load_message [with_bound_value $key $greatest end]
    } -result loaded

    test spec-bound-$key-above "$key $above is above its upper bound $greatest" -body {
        load_message [with_bound_value $key $above end]
    } -match glob -result [bound_message $key $above above upper $least $greatest $unit]
}

set bound_keys [lsort [lmap {key - - - - -} $value_bounds {set key}]]

test spec-bounds-every-key {every value but the node names of guarded_pairs and clock_pins has bounds, as in the rows above} -body {
    list [lsort [dict keys $spec::bounds]] \
        [lsort [lmap key [dict keys $spec::forms] {if {$key in $::bound_keys} continue else {set key}}]]
} -result [list $bound_keys {clock_pins guarded_pairs}]

# Values that hung a loop or raised a raw error before the bounds, through the whole check
#   name                 key          value    refused by
set hazards {
    tap-pitch-zero       tap_pitch    0        bound:tap_pitch
    tap-pitch-negative   tap_pitch    -36.0    bound:tap_pitch
    m1-pitch-zero        m1_pitch     0        bound:m1_pitch
    m1-pitch-negative    m1_pitch     -0.42    bound:m1_pitch
    site-width-zero      site_width   0        bound:site_width
    gate-length-long     gate_length  2.0      bound:gate_length
    step-negative        step_max_ps  -20      bound:step_max_ps
    observe-zero         observe_ns   0        bound:observe_ns
    strike-zero          strike_delay_ns 0     bound:strike_delay_ns
    tau-rise-zero        tau_rise_ps  0        bound:tau_rise_ps
}

foreach {name key value refused} $hazards {
    test spec-hazard-$name "$key $value is refused by its bound before any loop" -body {
        refusals [with_value $key $value]
    } -result $refused
}

# KIT GRID
# Every value in um must be a whole number of 5 nm steps, within 1e-9 um.
foreach {key unit least - greatest -} $value_bounds {
    set value [expr {$least + min(0.0025, ($greatest - $least) / 2.0)}]
    if {$unit eq "um"} {
        test spec-grid-$key "$key $value half a grid step off is refused" -body {
            load_message [with_bound_value $key $value 0]
        } -match glob -result "*: value $key $value is off the kit's 0.005 um grid; round it to a multiple of 0.005 um"
    } else {
        test spec-grid-$key "$key $value in $unit is no length and loads" -body {
            load_message [with_bound_value $key $value 0]
        } -result loaded
    }
}

#   name             key          value           result
set grid_cases {
    gate-4523        gate_length  0.4523          {*: value gate_length 0.4523 is off the kit's 0.005 um grid*}
    site-4805        site_width   0.4805          {*: value site_width 0.4805 is off the kit's 0.005 um grid*}
    tap-pitch        tap_pitch    36.001          {*: value tap_pitch 36.001 is off the kit's 0.005 um grid*}
    pair-spacing     pair_spacing 2.0025          {*: value pair_spacing 2.0025 is off the kit's 0.005 um grid*}
    inside-1e-9      gate_length  0.4500000001    loaded
    past-1e-9        gate_length  0.450000002     {*: value gate_length 0.450000002 is off the kit's 0.005 um grid*}
    sum-rounding     row_height   3.7800000000000002  loaded
}

foreach {name key value result} $grid_cases {
    test spec-grid-case-$name "$key $value against the 5 nm grid" -body {
        load_message [with_value $key $value]
    } -match glob -result $result
}

# CORNER VALUES
proc with_corner {name settings} {
    edited "^corner\\s+$name\\s.*$" "corner $name  [list $settings]"
}

set tt_settings {models mos_tt vdd 3.3 temp 25 lib lib/eghv_typ_3p30V_25C.lib}
set ss_settings {models mos_ss vdd 3.0 temp 125 lib lib/eghv_slow_3p00V_125C.lib}

#   name             corner  key    value   result
set corner_values {
    vdd-zero         tt      vdd    0       {*: corner tt vdd 0 is below its lower bound 3.0 V; give a value from 3.0 to 3.6 V}
    vdd-negative     tt      vdd    -3.3    {*: corner tt vdd -3.3 is below its lower bound 3.0 V*}
    vdd-ten-times    tt      vdd    33      {*: corner tt vdd 33 is above its upper bound 3.6 V; give a value from 3.0 to 3.6 V}
    vdd-below        ss      vdd    2.99    {*: corner ss vdd 2.99 is below its lower bound 3.0 V*}
    vdd-least        tt      vdd    3.0     loaded
    vdd-greatest     ss      vdd    3.6     loaded
    vdd-above        tt      vdd    3.61    {*: corner tt vdd 3.61 is above its upper bound 3.6 V*}
    temp-below       tt      temp   -41     {*: corner tt temp -41 is below its lower bound -40 C; give a value from -40 to 125 C}
    temp-least       tt      temp   -40     loaded
    temp-greatest    tt      temp   125     loaded
    temp-above       ss      temp   126     {*: corner ss temp 126 is above its upper bound 125 C; give a value from -40 to 125 C}
    temp-garbled     ss      temp   125C    {*: corner ss has a garbled temp '125C'}
}

foreach {name corner key value result} $corner_values {
    test spec-corner-$name "corner $corner $key $value against its bounds" -body {
        load_message [with_corner $corner [dict replace [set ${corner}_settings] $key $value]]
    } -match glob -result $result
}

test spec-corner-extra-key {an unknown key in a corner is refused} -body {
    load_message [with_corner tt [concat $tt_settings {speed fast}]]
} -match glob -result {*: corner tt has an unknown key speed; the keys are models, vdd, temp, lib}

test spec-corner-key-twice {a corner that gives a setting twice is refused} -body {
    load_message [with_corner tt {models mos_tt vdd 3.3 vdd 3.0 temp 25 lib lib/eghv_typ_3p30V_25C.lib}]
} -match glob -result {*corner tt gives a setting twice in 'models mos_tt vdd 3.3 vdd 3.0 *'}

# CORNERS AGAINST THE KIT AND THE LOCKED SPECIFICATION
test spec-real-corners {the real corners match the kit's models and the locked specification} -setup {
    spec::load $real_file
} -body {
    list [spec::corner_names] [spec::check_corners $real_file $locked_file]
} -result {{tt ss} ok}

#   name             text                                                            result
set corner_checks {
    unknown-models   {with_corner tt [dict replace $tt_settings models mos_nokit]}    {*: corner tt models mos_nokit is no .LIB section of the kit's corner models */cornerMOShv.lib; use one of mos_tt, *}
    other-process    {with_corner tt [dict replace $tt_settings models mos_ff]}       {*: corner tt models mos_ff differs from mos_tt, the models of process tt in the locked specification */eghv.limits.toml; give mos_tt}
    mismatch-models  {with_corner ss [dict replace $ss_settings models mos_ss_mismatch]} {*: corner ss models mos_ss_mismatch differs from mos_ss*}
    third-corner     {appended {corner ff {models mos_ff vdd 3.6 temp -40 lib lib/eghv_fast_3p60V_m40C.lib}}} {*: corner ff is not in the locked specification */eghv.limits.toml; take it out, or have it added there first}
    vdd-lower        {with_corner tt [dict replace $tt_settings vdd 3.0]}             {*: corner tt vdd 3.0 differs from 3.3 in the locked specification */eghv.limits.toml; give 3.3}
    vdd-higher       {with_corner ss [dict replace $ss_settings vdd 3.3]}             {*: corner ss vdd 3.3 differs from 3.0 in the locked specification *; give 3.0}
    vdd-same         {with_corner ss [dict replace $ss_settings vdd 3.00]}            ok
    temp-lower       {with_corner ss [dict replace $ss_settings temp 100]}            {*: corner ss temp 100 differs from 125 in the locked specification *; give 125}
    temp-higher      {with_corner tt [dict replace $tt_settings temp 27]}             {*: corner tt temp 27 differs from 25 in the locked specification *; give 25}
    other-lib        {with_corner tt [dict replace $tt_settings lib lib/eghv_tt.lib]} {*: corner tt lib lib/eghv_tt.lib differs from lib/eghv_typ_3p30V_25C.lib in the locked specification *; give the same path}
}

foreach {name text result} $corner_checks {
    test spec-corner-check-$name "$name is judged against the kit and the locked specification" -body {
        init_message [eval $text]
    } -match glob -result $result
}

# LOCKED SPECIFICATION
proc locked_text {} {
    read_text $::locked_file
}

proc locked_edited {pattern replacement} {
    if {![regsub -all -line $pattern [locked_text] $replacement text]} {
        error "no line of the locked specification matches $pattern"
    }
    return [makeFile $text locked.toml]
}

test spec-locked-real {the locked corners are read from their tables alone} -body {
    spec::load_locked $locked_file
} -result {tt {process tt vdd 3.3 temp 25 lib lib/eghv_typ_3p30V_25C.lib} ss {process ss vdd 3.0 temp 125 lib lib/eghv_slow_3p00V_125C.lib}}

#   name             locked file                                                      message
set locked_cases {
    missing          {file join $scratch nosuch.toml}                                 {spec: cannot read the locked specification */nosuch.toml; restore it from the repository}
    garbled-vdd      {file join $cases spec_locked_garbled.toml}                      {spec: the locked specification */spec_locked_garbled.toml line 9 does not parse: 'vdd = 3.3 V'; restore the file}
    unknown-key      {locked_edited {^process = "tt"$} "&\nspeed = \"fast\""}         {spec: the locked specification */locked.toml line 9 has the unknown corner key speed; restore the file}
    no-temp          {locked_edited {^temp = 125$} {}}                                {spec: the locked specification */locked.toml has a \[\[corner\]\] table at line 13 with no temp; restore the file}
    key-twice        {locked_edited {^vdd = 3.0$} "&\nvdd = 3.6"}                     {spec: the locked specification */locked.toml line 17 gives vdd twice; restore the file}
    corner-twice     {locked_edited {^name = "ss"$} {name = "tt"}}                    {spec: the locked specification */locked.toml gives corner tt twice; restore the file}
    no-corner        {locked_edited {^\[\[corner\]\]$} {[[table]]}}                   {spec: the locked specification */locked.toml has no \[\[corner\]\] table; restore the file}
    bad-header       {locked_edited {^\[\[corner\]\]$} {[[corner]}}                   {spec: the locked specification */locked.toml line 6 is no table header: '\[\[corner\]'; restore the file}
    empty-lib        {locked_edited {^lib = \["lib/eghv_slow.*$} {lib = []}}          {spec: the locked specification */locked.toml line 18 does not parse: 'lib = \[\]'; restore the file}
    lib-two-lines    {locked_edited {^lib = \["lib/eghv_slow.*$} "lib = \[\n  \"lib/eghv_slow_3p00V_125C.lib\"\]"} {spec: the locked specification */locked.toml line 18 does not parse: 'lib = \['; restore the file}
    name-number      {locked_edited {^name = "tt"$} {name = 3}}                       {spec: the locked specification */locked.toml line 7 does not parse: 'name = 3'; restore the file}
    vdd-string       {locked_edited {^vdd = 3.3$} {vdd = "3.3"}}                      {spec: the locked specification */locked.toml line 9 does not parse: 'vdd = "3.3"'; restore the file}
}

foreach {name file message} $locked_cases {
    test spec-locked-$name "a locked specification with $name is refused" -body {
        spec::load_locked [eval $file]
    } -returnCodes error -match glob -result $message
}

test spec-locked-comments {comments after a value and garbled lines outside corner tables are passed over} -body {
    set file [locked_edited {^vdd = 3.3$} {vdd = 3.3   # volts}]
    set text [string map {{max = 0} {max = 0 0}} [read_text $file]]
    dict get [spec::load_locked [makeFile $text locked.toml]] tt vdd
} -result 3.3

test spec-locked-third-corner {a corner of the locked specification that the spec lacks is refused} -body {
    init_message $real_text [file join $cases spec_locked_ff.toml]
} -match glob -result {*: corner ff of the locked specification */spec_locked_ff.toml is missing; add it}

test spec-locked-third-corner-both {the spec and the locked specification both with ff pass} -body {
    init_message [appended {corner ff {models mos_ff vdd 3.6 temp -40 lib lib/eghv_fast_3p60V_m40C.lib}}] \
        [file join $cases spec_locked_ff.toml]
} -result ok

test spec-locked-garbled-init {spec::init stops on a garbled locked specification} -body {
    init_message $real_text [file join $cases spec_locked_garbled.toml]
} -match glob -result {spec: the locked specification */spec_locked_garbled.toml line 9 does not parse*}

test spec-locked-default {spec::init reads the locked specification of the project that holds the spec} -setup {
    set project [file join $scratch project]
    file mkdir [file join $project spec]
    set file [file join $project spec eghv.tcl]
    set channel [open $file w]
    puts -nonewline $channel $real_text
    close $channel
} -body {
    set missing [list [catch {spec::init $file} message] $message]
    file mkdir [file join $project signoff]
    file copy $locked_file [file join $project signoff eghv.limits.toml]
    list $missing [spec::init $file]
} -cleanup {
    file delete -force $project
} -match glob -result {{1 {spec: cannot read the locked specification */project/signoff/eghv.limits.toml; restore it from the repository}} ok}

# KIT CORNER MODELS
test spec-models-kit {the kit's corner models give a section for every process of the locked specification} -body {
    set sections [spec::model_sections]
    lmap process {tt ss} {expr {"mos_$process" in $sections}}
} -result {1 1}

#   name             models file                                                    message
set model_cases {
    no-file          {file join $scratch nosuch.lib}                                {spec: cannot read the kit's corner models */nosuch.lib; check PDK_ROOT and the kit}
    no-section       {file join $cases spec_models_no_section.lib}                  {spec: the kit's corner models */spec_models_no_section.lib have no .LIB section; check PDK_ROOT and the kit}
}

foreach {name file message} $model_cases {
    test spec-models-$name "corner models with $name are refused" -body {
        spec::model_sections [eval $file]
    } -returnCodes error -match glob -result $message

    test spec-models-init-$name "spec::init stops on corner models with $name" -body {
        init_message $real_text $locked_file [eval $file]
    } -match glob -result $message
}

#   name             PDK_ROOT                                           message
set model_roots {
    unset            {}                                                 {spec: PDK_ROOT is not set, so the kit's corner models cannot be read}
    empty            {PDK_ROOT {}}                                      {spec: PDK_ROOT is not set, so the kit's corner models cannot be read}
    nokit            {PDK_ROOT [file join $scratch nokit]}              {spec: cannot read the kit's corner models */nokit/ihp-sg13g2/*}
}

foreach {name setting message} $model_roots {
    test spec-models-root-$name "PDK_ROOT $name is refused by name when the corner models are read" -setup {
        set saved [array get env PDK_ROOT]
        unset -nocomplain env(PDK_ROOT)
        array set env [subst $setting]
    } -body {
        spec::model_sections
    } -cleanup {
        unset -nocomplain env(PDK_ROOT)
        array set env $saved
    } -returnCodes error -match glob -result $message
}

# FREE TRACKS AND A PITCH OF ZERO
foreach {name pitch} {zero 0 negative -0.42} {
    test spec-free-tracks-$name "free_tracks refuses an m1_pitch of $pitch before its loop" -setup {
        spec::init $real_file
        dict set spec::values m1_pitch $pitch
    } -body {
        spec::free_tracks
    } -cleanup {
        spec::init $real_file
    } -returnCodes error -result "spec: m1_pitch '$pitch' is not above zero, so no Metal1 tracks can be stepped; give a positive pitch"
}

# STATE AFTER A FAILED LOAD
test spec-load-failed-clears {a spec that fails after reading leaves no values behind} -body {
    spec::load $real_file
    set file [makeFile [edited {^value gate_length.*$} ""] missing_gate.tcl]
    catch {spec::load $file}
    list [catch {spec::get site_width} message] $message
} -result {1 {spec: no value site_width (was spec::load called?)}}

cleanupTests
file delete -force $scratch
