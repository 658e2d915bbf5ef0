namespace eval svg {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable palette {#1f77b4 #d62728 #2ca02c #9467bd #ff7f0e #8c564b #e377c2 #17becf #7f7f7f #bcbd22}
    variable shapes {circle square triangle diamond}
    variable font {font-family sans-serif font-size 12}
}

# WRITER
proc svg::escape {text} {
    return [string map {& &amp; < &lt; > &gt; \" &quot;} $text]
}

proc svg::number {value} {
    return [format %.2f $value]
}

# Later attributes replace earlier ones
proc svg::element {name attributes {content ""}} {
    set text "<$name"
    foreach {key value} [dict create {*}$attributes] {
        append text " $key=\"[svg::escape $value]\""
    }
    if {$content eq ""} {
        return "$text/>"
    }
    return "$text>$content</$name>"
}

proc svg::text {x y string {attributes {}}} {
    variable font
    return [svg::element text [concat [list x [svg::number $x] y [svg::number $y]] $font $attributes] [svg::escape $string]]
}

proc svg::line {x1 y1 x2 y2 {attributes {}}} {
    return [svg::element line [concat [list x1 [svg::number $x1] y1 [svg::number $y1] x2 [svg::number $x2] \
        y2 [svg::number $y2]] $attributes]]
}

proc svg::rect {x y width height {attributes {}}} {
    return [svg::element rect [concat [list x [svg::number $x] y [svg::number $y] width [svg::number $width] \
        height [svg::number $height]] $attributes]]
}

proc svg::polyline {points {attributes {}}} {
    set text [join [lmap {x y} $points {expr {"[svg::number $x],[svg::number $y]"}}] { }]
    return [svg::element polyline [concat [list points $text fill none] $attributes]]
}

# Centred on X and Y
proc svg::marker {shape x y colour {attributes {}}} {
    return [svg::element use [concat [list href #$shape xlink:href #$shape x [svg::number $x] y [svg::number $y] \
        fill $colour stroke $colour] $attributes]]
}

# ORIGIN goes into a comment after the XML declaration, so that the file says in its first
# lines which command wrote it
proc svg::document {width height elements origin} {
    set shapes [list [svg::element circle {id circle cx 0 cy 0 r 4}] \
        [svg::element rect {id square x -3.5 y -3.5 width 7 height 7}] \
        [svg::element polygon {id triangle points "0,-5 4.5,3.5 -4.5,3.5"}] \
        [svg::element polygon {id diamond points "0,-5 5,0 0,5 -5,0"}]]
    return [join [list "<?xml version=\"1.0\" encoding=\"UTF-8\"?>" "<!-- [string map {-- {- -}} [join $origin "\n     "]] -->" \
        "<svg xmlns=\"http://www.w3.org/2000/svg\" xmlns:xlink=\"http://www.w3.org/1999/xlink\" width=\"$width\" height=\"$height\" viewBox=\"0 0 $width $height\">" \
        "<defs>[join $shapes {}]</defs>" [svg::rect 0 0 $width $height {fill white}] {*}$elements "</svg>"] \n]\n
}

proc svg::wrap {text width} {
    set lines {}
    set line ""
    foreach word [split $text " "] {
        if {$word eq ""} {
            continue
        }
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } else {
            set line [string trim "$line $word"]
        }
    }
    if {$line ne ""} {
        lappend lines $line
    }
    return $lines
}

# LOG AXES
# From LOW at START to HIGH at END
proc svg::log_position {value low high start end} {
    foreach number [list $value $low $high] {
        if {![string is double -strict $number] || $number <= 0} {
            error "svg: '$number' cannot be placed on a log axis; give a number above zero"
        }
    }
    if {$high <= $low} {
        error "svg: the log axis from $low to $high does not rise"
    }
    return [expr {$start + ($end - $start) * (log10($value) - log10($low)) / (log10($high) - log10($low))}]
}

# Major ticks at powers of ten
proc svg::log_ticks {low high} {
    set ticks {}
    for {set power [expr {int(floor(log10($low)))}]} {$power <= int(ceil(log10($high)))} {incr power} {
        for {set digit 1} {$digit <= 9} {incr digit} {
            set value [expr {$digit * 10.0 ** $power}]
            if {$value >= $low * (1 - 1e-9) && $value <= $high * (1 + 1e-9)} {
                lappend ticks [list [format %g $value] [expr {$digit == 1}]]
            }
        }
    }
    return $ticks
}

# A frame is a dict of its edges (left right top bottom) and its log ranges (xlow xhigh ylow
# yhigh); an empty xlow leaves the x axis to the plot
proc svg::x {frame value} {
    dict with frame {
        return [svg::log_position $value $xlow $xhigh $left $right]
    }
}

proc svg::y {frame value} {
    dict with frame {
        return [svg::log_position $value $ylow $yhigh $bottom $top]
    }
}

proc svg::axes {frame xlabel ylabel} {
    set elements {}
    dict with frame {}
    set axes [list y $ylow $yhigh]
    if {$xlow ne ""} {
        lappend axes x $xlow $xhigh
    }
    foreach {axis low high} $axes {
        foreach tick [svg::log_ticks $low $high] {
            lassign $tick value major
            set attributes [list class tick data-axis $axis data-fc $value stroke [expr {$major ? "#bbbbbb" : "#e4e4e4"}]]
            if {$axis eq "x"} {
                set at [svg::x $frame $value]
                lappend elements [svg::line $at $top $at $bottom $attributes]
                if {$major} {
                    lappend elements [svg::text $at [expr {$bottom + 18}] [format %g $value] {text-anchor middle}]
                }
            } else {
                set at [svg::y $frame $value]
                lappend elements [svg::line $left $at $right $at $attributes]
                if {$major} {
                    lappend elements [svg::text [expr {$left - 8}] [expr {$at + 4}] [format %g $value] {text-anchor end}]
                }
            }
        }
    }
    lappend elements [svg::rect $left $top [expr {$right - $left}] [expr {$bottom - $top}] {fill none stroke black}]
    if {$xlabel ne ""} {
        lappend elements [svg::text [expr {($left + $right) / 2.0}] [expr {$bottom + 40}] $xlabel {text-anchor middle}]
    }
    set middle [expr {($top + $bottom) / 2.0}]
    lappend elements [svg::text [expr {$left - 50}] $middle $ylabel \
        [list text-anchor middle transform "rotate(-90 [svg::number [expr {$left - 50}]] [svg::number $middle])"]]
    return $elements
}

proc svg::note {x y lines {attributes {}}} {
    set elements {}
    foreach line $lines {
        lappend elements [svg::text $x $y $line $attributes]
        set y [expr {$y + 16}]
    }
    return [list $elements $y]
}

# DATA FILE
proc svg::read_data {file} {
    if {![file isfile $file] || ![file readable $file]} {
        error "svg: cannot read the data file $file; write it with make upset"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set lines [split [string trimright $text \n] \n]
    if {![regexp {^# written by (.+)$} [lindex $lines 0] - command]} {
        error "svg: $file does not say on its first line which command wrote it"
    }
    set data [dict create command $command file $file cases [dict create] runs {} least [dict create] \
        undecided {} qcrit [dict create] unwritten [dict create] missing {}]
    set number 0
    foreach line $lines {
        incr number
        if {[string index $line 0] eq "#"} {
            continue
        }
        set garbled "svg: $file line $number is garbled: '$line'; write the data again with make upset"
        if {[catch {llength $line} count] || !$count} {
            error $garbled
        }
        set words [lrange $line 1 end]
        switch -- [lindex $line 0] {
            cell - corner - netlist {
                if {$count != 2} {
                    error $garbled
                }
                dict set data [lindex $line 0] $words
            }
            values - grid - ladder - bisect {
                if {$count < 2 || [llength [lmap word $words {expr {[string is double -strict $word] ? [continue] : $word}}]]} {
                    error $garbled
                }
                dict set data [lindex $line 0] $words
            }
            case {
                lassign $words id value search
                if {$count ni {6 8} || ![string is integer -strict $id] || $value ni {0 1}
                        || $search ni {ladder top grid} || ($search eq "grid") != ($count == 8)} {
                    error $garbled
                }
                dict set data cases $id [dict create value $value search $search strikes [lrange $words 3 end]]
            }
            run {
                lassign $words id value first second flipped
                if {$count != 6 || ![dict exists $data cases $id] || ![string is double -strict $first]
                        || ![string is double -strict $second]} {
                    error $garbled
                }
                dict lappend data runs [dict create case $id value $value first $first second $second flipped $flipped]
            }
            least {
                lassign $words id value first second note
                if {$count ni {5 6} || ![dict exists $data cases $id] || [dict get $data cases $id search] ne "grid"
                        || ![string is double -strict $first] || !([string is double -strict $second] || $second eq "none")
                        || ($count == 6 && ($note ne "undecided" || $second eq "none"))} {
                    error $garbled
                }
                dict set data least [list $id $first] $second
                if {$count == 6} {
                    dict lappend data undecided [list $id $first]
                }
            }
            qcrit {
                lassign $words node value charge
                if {$count != 4 || $value ni {0 1} || ![regexp {^>?[0-9.eE+-]+$} $charge]
                        || ![string is double -strict [string trimleft $charge >]]} {
                    error $garbled
                }
                dict set data qcrit [list $node $value] $charge
            }
            unwritten {
                if {$count != 3} {
                    error $garbled
                }
                dict set data unwritten [lindex $words 0] [split [lindex $words 1] ,]
            }
            missing {
                if {$count != 2} {
                    error $garbled
                }
                dict lappend data missing [lindex $words 0]
            }
            runs - seconds {
                dict set data [lindex $line 0] $words
            }
            default {
                error $garbled
            }
        }
    }
    foreach key {cell corner values grid ladder runs} {
        if {![dict exists $data $key]} {
            error "svg: $file gives no $key line; the file is truncated"
        }
    }

    # Every primary of every written pair
    dict for {id case} [dict get $data cases] {
        if {[dict get $case search] ne "grid" || [dict exists $data unwritten [dict get $case value]]} {
            continue
        }
        foreach first [dict get $data grid] {
            if {![dict exists $data least [list $id $first]]} {
                error "svg: $file gives no least secondary charge of case $id at $first fC; the file is truncated"
            }
        }
    }
    return $data
}

proc svg::relative {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# The notes from Y down, wrapped at WIDTH characters, and the lines that name the command and
# data file, as {ELEMENTS BOTTOM ORIGIN}
proc svg::footer {notes y width data command} {
    set elements {}
    foreach note $notes {
        lassign [svg::note 90 $y [svg::wrap $note $width]] lines y
        lappend elements {*}$lines
        set y [expr {$y + 6}]
    }
    set origin [svg::origin $data $command]
    lassign [svg::note 90 [expr {$y + 10}] [concat {*}[lmap line $origin {svg::wrap $line 140}]] \
        {class origin font-size 10 fill #555555}] lines y
    lappend elements {*}$lines
    return [list $elements $y $origin]
}

proc svg::origin {data command} {
    set file [svg::relative [dict get $data file]]
    return [list "written by $command from $file" "$file written by [dict get $data command]"]
}

# PLOTS
# One curve a pair, as in the paper's Fig. 11
proc svg::fig11 {data value command} {
    variable palette
    variable shapes
    set grid [dict get $data grid]
    set low [expr {min(10, [lindex $grid 0])}]
    set high [expr {max(1000, [lindex $grid end])}]
    set frame [dict create left 90 right 590 top 70 bottom 510 xlow $low xhigh $high ylow $low yhigh $high]
    set elements [list [svg::text 90 30 "[dict get $data cell] at [dict get $data corner], Q = $value:\
        least secondary charge that flips the latch at each primary charge" {font-size 15}]]
    lappend elements {*}[svg::axes $frame "primary charge (fC)" "least flipping secondary charge (fC)"]

    set curves 0
    set held {}
    set gaps 0
    set below 0
    set legend {}
    dict for {id case} [dict get $data cases] {
        if {[dict get $case value] != $value || [dict get $case search] ne "grid"
                || [dict exists $data unwritten $value]} {
            continue
        }
        lassign [dict get $case strikes] primary first_direction secondary second_direction
        set label "[string toupper $primary] $first_direction + [string toupper $secondary] $second_direction"
        set points {}
        foreach first $grid {
            set second [dict get $data least [list $id $first]]
            lappend points [expr {$second eq "none" ? {} : [list $first $second]}]
        }
        if {![llength [join $points]]} {
            lappend held [string toupper "$primary+$secondary"]
            continue
        }
        set colour [lindex $palette [expr {$curves % [llength $palette]}]]
        set shape [lindex $shapes [expr {($curves / [llength $palette]) % [llength $shapes]}]]
        incr curves

        # Holding primaries break the curve
        set stretch {}
        set stretches {}
        foreach point [concat $points [list {}]] {
            if {![llength $point]} {
                if {[llength $stretch] > 2} {
                    lappend stretches $stretch
                }
                set stretch {}
                continue
            }
            lassign $point first second
            if {$second < $low} {
                incr below
                set second $low
            }
            lappend stretch [svg::x $frame $first] [svg::y $frame $second]
        }
        if {[llength [lsearch -all -exact $points {}]]} {
            incr gaps
        }
        foreach stretch $stretches {
            lappend elements [svg::polyline $stretch [list stroke $colour stroke-width 1.5 data-case $id]]
        }
        foreach point $points {
            if {[llength $point]} {
                lassign $point first second
                lappend elements [svg::marker $shape [svg::x $frame $first] [svg::y $frame [expr {max($second, $low)}]] \
                    $colour [list class point data-case $id]]
            }
        }
        lappend legend [list $shape $colour $label]
    }

    # LEGEND
    set y 80
    lappend elements [svg::text 620 $y "primary + secondary node" {font-weight bold}]
    foreach entry $legend {
        lassign $entry shape colour label
        set y [expr {$y + 18}]
        lappend elements [svg::line 620 [expr {$y - 4}] 650 [expr {$y - 4}] [list stroke $colour stroke-width 1.5]] \
            [svg::marker $shape 635 [expr {$y - 4}] $colour] [svg::text 658 $y $label]
    }
    if {![llength $legend]} {
        lappend elements [svg::text 620 [expr {$y + 18}] "no pair flips"]
    }

    # NOTES
    set notes {}
    if {[dict exists $data unwritten $value]} {
        lappend notes "Q = $value is unwritten: [join [dict get $data unwritten $value] {, }] did not hold the value\
            in the control, so no pair was struck."
    }
    if {[llength $held]} {
        lappend notes "These pairs hold up to the top of the range ([lindex $grid end] fC on each node) at every grid point:\
            [join $held {, }]."
    }
    if {$gaps} {
        lappend notes "A gap in a curve is a primary charge at which the pair holds up to [lindex $grid end] fC on the secondary node."
    }
    if {$below} {
        lappend notes "A point on the lower axis flips with less than $low fC on the secondary node, down to the\
            [lindex [dict get $data bisect] 0] fC step of the bisection."
    }
    set unsure [lmap key [dict get $data undecided] {
        expr {[dict get $data cases [lindex $key 0] value] == $value ? $key : [continue]}
    }]
    if {[llength $unsure]} {
        lappend notes "[llength $unsure] [expr {[llength $unsure] == 1 ? "point rests" : "points rest"}] on a run that left\
            a storage node at half the supply at the observation time, which decides nothing; the bisection took it as\
            ngspice read it (case and primary charge: [join [lmap key $unsure {join $key { at }}] {, }] fC)."
    }
    lassign [svg::footer $notes 570 110 $data $command] footer y origin
    lappend elements {*}$footer
    return [svg::document 960 [expr {max($y, 110 + 18 * [llength $legend])}] $elements $origin]
}

# The critical charge of every node in every stored value as bars on a log axis; a node
# that holds up to the top of the ladder has a bar to the top and a mark above it
proc svg::qcrit {data command} {
    variable palette
    set top [lindex [dict get $data ladder] end]
    set low 1
    set nodes {}
    dict for {key charge} [dict get $data qcrit] {
        if {[lindex $key 0] ni $nodes} {
            lappend nodes [lindex $key 0]
        }
    }
    set values [dict get $data values]
    set bar 9
    set group [expr {[llength $values] * $bar + 8}]
    set left 90
    set right [expr {$left + 10 + max(1, [llength $nodes]) * $group}]
    set frame [dict create left $left right $right top 70 bottom 430 xlow "" xhigh "" ylow $low yhigh $top]
    set elements [list [svg::text 90 30 "[dict get $data cell] at [dict get $data corner]: critical charge of every node struck alone" {font-size 15}]]
    lappend elements {*}[svg::axes $frame "" "critical charge (fC)"]

    set x [expr {$left + 9}]
    set above 0
    foreach node $nodes {
        set k 0
        foreach value $values {
            set colour [lindex $palette $k]
            incr k
            if {![dict exists $data qcrit [list $node $value]]} {
                set x [expr {$x + $bar}]
                continue
            }
            set charge [dict get $data qcrit [list $node $value]]
            set holds [string match >* $charge]
            set height [expr {$holds ? $top : max($charge, $low)}]
            set y [svg::y $frame $height]
            lappend elements [svg::rect $x $y [expr {$bar - 1}] [expr {[dict get $frame bottom] - $y}] \
                [list fill $colour class bar data-node $node data-value $value data-fc $charge]]
            if {$holds} {
                incr above
                set middle [expr {$x + ($bar - 1) / 2.0}]
                lappend elements [svg::element polygon [list class above fill black points \
                    "[svg::number [expr {$middle - 3.5}]],[svg::number [expr {$y - 3}]] [svg::number [expr {$middle + 3.5}]],[svg::number [expr {$y - 3}]] [svg::number $middle],[svg::number [expr {$y - 9}]]"] \
                    [svg::element title {} "above $top fC"]]
            }
            set x [expr {$x + $bar}]
        }
        set middle [expr {$x - [llength $values] * $bar / 2.0}]
        set base [expr {[dict get $frame bottom] + 12}]
        lappend elements [svg::text $middle $base [string toupper $node] \
            [list text-anchor end transform "rotate(-60 [svg::number $middle] [svg::number $base])"]]
        set x [expr {$x + 8}]
    }

    # LEGEND
    set y 90
    set k 0
    foreach value $values {
        lappend elements [svg::rect [expr {$right + 20}] [expr {$y - 10}] 12 12 [list fill [lindex $palette $k]]] \
            [svg::text [expr {$right + 38}] $y "Q = $value"]
        incr k
        set y [expr {$y + 20}]
    }
    lappend elements [svg::element polygon [list fill black points \
        "[expr {$right + 22}],[expr {$y - 2}] [expr {$right + 30}],[expr {$y - 2}] [expr {$right + 26}],[expr {$y - 9}]"]] \
        [svg::text [expr {$right + 38}] $y "above $top fC"]

    # NOTES
    set notes {}
    if {$above} {
        lappend notes "A bar to the top with a mark above it is a node that holds up to $top fC, the top of the ladder,\
            so its critical charge lies above $top fC."
    }
    dict for {value wrong} [dict get $data unwritten] {
        lappend notes "Q = $value is unwritten: [join $wrong {, }] did not hold the value in the control, so no node was struck."
    }
    set width [expr {max(960, $right + 140)}]
    lassign [svg::footer $notes 500 [expr {($width - 120) / 7}] $data $command] footer y origin
    lappend elements {*}$footer
    return [svg::document $width $y $elements $origin]
}

# COMMAND LINE
# Plots beside each data file
proc svg::main {arguments} {
    if {![llength $arguments]} {
        error "usage: tclsh hardening/svg.tcl DATA_FILE..."
    }
    set command "tclsh hardening/svg.tcl [join $arguments { }]"
    foreach file $arguments {
        set data [svg::read_data $file]
        set corner [dict get $data corner]
        set plots {}
        foreach value [dict get $data values] {
            dict set plots fig11_${corner}_q$value.svg [svg::fig11 $data $value $command]
        }
        dict set plots qcrit_$corner.svg [svg::qcrit $data $command]
        dict for {name text} $plots {
            set path [file join [file dirname $file] $name]
            set channel [open $path w]
            puts -nonewline $channel $text
            close $channel
            puts "svg: [svg::relative $path] written"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {svg::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
