package require tcltest
namespace import ::tcltest::*
tcltest::configure {*}$argv

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
set cases [file join $root tests cases]
set real_file [file join $root spec eghv.tcl]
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

# The checks that refuse a spec text, sorted, or the message of any other failure
proc refusals {text} {
    set file [makeFile $text variant.tcl]
    if {![catch {spec::init $file} message]} {
        return {}
    }
    set names [regexp -all -inline {(?:^spec: |; )(\w+) breaks } $message]
    if {![llength $names]} {
        return [list $message]
    }
    return [lsort [lmap {- name} $names {set name}]]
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
    time_step        step_max_ps     0      {time_step}                                 -                                       -
    pair_spacing     bisect_fc       0      {pair_spacing}                              -                                       -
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
    one-node         {with_value guarded_pairs {{{S1 S5} {S2}}}}        {value guarded_pairs is garbled: 'S2' is not a pair of two nodes}
    same-node        {with_value guarded_pairs {{{S1 S5} {S3 S3}}}}     {value guarded_pairs is garbled: 'S3 S3' is not a pair of two nodes}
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
}

foreach {name table message} $tables {
    test spec-rules-$name "a kit rule table with $name is refused" -body {
        spec::load_rules [eval $table]
    } -returnCodes error -match glob -result "*$message*"
}

test spec-rules-kit {the kit's own table gives every rule the check reads} -body {
    dict keys [spec::load_rules]
} -result [list {*}$spec::rule_names]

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

# STATE AFTER A FAILED LOAD
test spec-load-failed-clears {a spec that fails after reading leaves no values behind} -body {
    spec::load $real_file
    set file [makeFile [edited {^value gate_length.*$} ""] missing_gate.tcl]
    catch {spec::load $file}
    list [catch {spec::get site_width} message] $message
} -result {1 {spec: no value site_width (was spec::load called?)}}

cleanupTests
file delete -force $scratch
