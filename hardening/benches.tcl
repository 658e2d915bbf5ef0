# UPSET BENCHES
# storage gives each judged node's level while Q = 1 is stored. struck lists the nodes struck
# alone, pairs the pairs struck in every stored value, and close the pairs struck where the
# particle pushes both nodes away from their values: those of the pairs table that
# hardening/pairs_qa.tcl writes from the drawn layout, nearer than pair_spacing. upset_rhl also
# strikes the inner clock and data nets, because a lifted CLKN would open TN20, TW4 and TW8
# while D is opposite.

bench upset_rhl {
    cell     eg_rhllat_1
    storage  {S1 1 S2 0 S3 0 S4 1 S5 1 S6 0 S7 0 S8 1 Q 1}
    struck   {S1 S2 S3 S4 S5 S6 S7 S8 Q F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 F16 F17 F18 CLKN DN DBUF}
    pairs    {{S2 S3} {S2 S4}}
    close    build/hardening/eg_rhllat_1.pairs
    values   {1 0}
    start    run
    cap      800
}

# The intact cell's hold voltages come from the build, so that a fault in the copy cannot
# change the state that the strike starts from.
bench upset_rhl_s2 {
    cell     eg_rhllat_1
    storage  {S1 1 S2 0 S3 0 S4 1 S5 1 S6 0 S7 0 S8 1 Q 1}
    struck   {S2}
    pairs    {}
    close    {}
    values   {1 0}
    start    build/hardening/eg_rhllat_1_{corner}.hold
    cap      40
}
