# Small layouts for the pairs QA, whose distances are known by construction. Magic runs this
# script with the folder to write them into as the word after it. Lengths in um.

set words [lrange $argv [lsearch -exact [lmap word $argv {file normalize $word}] [file normalize [info script]]] end]
set out [file normalize [lindex $words 1]]
file mkdir $out
cd $out

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc name {text layer x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $text c $layer
}

# A transistor of TYPE with its left strip from X, its diffusion from Y1 to Y2 and its gate
# 0.45 um long between two strips 0.40 um long, each strip and the gate labelled
proc transistor {type x y1 y2 left gate right} {
    set diff [expr {$type eq "n" ? "hvndiff" : "hvpdiff"}]
    set channel [expr {$type eq "n" ? "hvnmos" : "hvpmos"}]
    rect $diff $x $y1 [expr {$x + 0.40}] $y2
    rect $channel [expr {$x + 0.40}] $y1 [expr {$x + 0.85}] $y2
    rect $diff [expr {$x + 0.85}] $y1 [expr {$x + 1.25}] $y2
    rect poly [expr {$x + 0.40}] [expr {$y2}] [expr {$x + 0.85}] [expr {$y2 + 0.20}]
    rect poly [expr {$x + 0.40}] [expr {$y1 - 0.20}] [expr {$x + 0.85}] $y1
    set ym [expr {($y1 + $y2) / 2.0}]
    name $left $diff [expr {$x + 0.20}] $ym
    name $right $diff [expr {$x + 1.05}] $ym
    name $gate poly [expr {$x + 0.625}] [expr {$y2 + 0.10}]
}

# A chain of two transistors sharing the middle strip
proc chain {type x y1 y2 left gate1 middle gate2 right} {
    set diff [expr {$type eq "n" ? "hvndiff" : "hvpdiff"}]
    transistor $type $x $y1 $y2 $left $gate1 $middle
    set x2 [expr {$x + 0.85}]
    set channel [expr {$type eq "n" ? "hvnmos" : "hvpmos"}]
    rect $channel [expr {$x2 + 0.40}] $y1 [expr {$x2 + 0.85}] $y2
    rect $diff [expr {$x2 + 0.85}] $y1 [expr {$x2 + 1.25}] $y2
    rect poly [expr {$x2 + 0.40}] $y2 [expr {$x2 + 0.85}] [expr {$y2 + 0.20}]
    rect poly [expr {$x2 + 0.40}] [expr {$y1 - 0.20}] [expr {$x2 + 0.85}] $y1
    name $right $diff [expr {$x2 + 1.05}] [expr {($y1 + $y2) / 2.0}]
    name $gate2 poly [expr {$x2 + 0.625}] [expr {$y2 + 0.10}]
}

proc ptap {x1 y1 x2 y2} {
    rect hvpsubdiff $x1 $y1 $x2 $y2
}

proc cell {name body} {
    load $name
    eval $body
    save $name
}

# A's drain ends at x = 1.25 and B's starts GAP further on, with a full ptap strip midway
foreach {name gap} {qa_gap_200 2.00 qa_gap_199 1.99} {
    cell $name [list apply {{gap} {
        transistor n 0 0.30 0.75 VSS G A
        transistor n [expr {1.25 + $gap}] 0.30 0.75 B G VSS
        set middle [expr {1.25 + $gap / 2.0}]
        ptap [expr {$middle - 0.17}] -1.00 [expr {$middle + 0.17}] 2.05
    }} $gap]
}

# Drains 3 um apart with nothing between
cell qa_open_300 {
    transistor n 0 0.30 0.75 VSS G A
    transistor n 4.25 0.30 0.75 B G VSS
}

# Drains 3 um apart with a strip between that stops 0.10 um below the top of the drains
cell qa_short_strip {
    transistor n 0 0.30 0.75 VSS G A
    transistor n 4.25 0.30 0.75 B G VSS
    ptap 2.58 -1.00 2.92 0.65
}

# A writer from DBUF to S gated by CLK, whose DBUF end lies 2.50 um from the drain of Y
# across a full strip
cell qa_writer {
    transistor p 0 2.30 2.75 S CLK DBUF
    transistor p 3.75 2.30 2.75 Y G VDD
    ptap 2.33 0.00 2.67 4.00
}

# Two guarded pairs, (A,B) 2.50 um apart and (C,D) 3.00 um apart, each across a full strip
cell qa_unequal {
    transistor n 0 0.30 0.75 VSS G A
    transistor n 3.75 0.30 0.75 B G VSS
    ptap 2.33 -1.00 2.67 2.05
    transistor n 0 4.30 4.75 VSS G C
    transistor n 4.25 4.30 4.75 D G VSS
    ptap 2.58 3.00 2.92 6.05
}

# A drains an NMOS left of a full strip and a PMOS right of it, and B's NMOS drain lies right
# under A's PMOS drain, across the band gap from y = 1.06 to 2.30 um
cell qa_bands {
    transistor n 0 0.61 1.06 VSS G A
    ptap 2.33 -1.00 2.67 4.00
    transistor p 4.00 2.30 3.20 A G VDD
    transistor n 4.00 0.61 1.06 B G VSS
}

# S4 drains MN6, whose source F4 is drained by MN2 on an island of its own across a strip,
# 2.20 um from the S4 strip; and the same with MN2 sharing the F4 strip of MN6
cell qa_facing_apart {
    transistor n 0 0.30 0.75 S4 S3 F4
    ptap 1.76 -1.00 2.10 2.05
    transistor n 2.60 0.30 0.75 F4 S7 VSS
}
cell qa_facing_shared {
    chain n 0 0.30 0.75 S4 S3 F4 S7 VSS
}

# Drawn as qa_open_300, while its schematic gates MB by H
cell qa_mismatch {
    transistor n 0 0.30 0.75 VSS G A
    transistor n 4.25 0.30 0.75 B G VSS
}

puts "pairs_layouts: wrote [llength [glob -directory $out *.mag]] layouts into $out"
quit -noprompt
