# L_LO = 0 through an NMOS gated by the PMOS drain HI, never by a rail
namespace eval template {
    begin eg_tiel_1 3

    # NMOS PULL-DOWN
    rect hvndiff 0.13 0.40 1.31 0.70
    contact hvndc 0.28 0.55
    contact hvndc 1.16 0.55

    # PMOS PULL-UP OF HI
    set pmos_bottom [lindex [pmos_band] 0]
    rect hvpdiff 0.13 $pmos_bottom 1.31 [expr {$pmos_bottom + 0.30}]
    contact hvpdc 0.28 [expr {$pmos_bottom + 0.15}]
    contact hvpdc 1.16 [expr {$pmos_bottom + 0.15}]

    # SPLIT GATE
    gate 0.72 0.22 1.47
    contact pc 0.72 1.30
    gate 0.72 1.80 2.78
    contact pc 0.72 1.95

    # SUPPLY STRAPS
    rect metal1 0.14 0 0.42 0.63
    rect metal1 1.02 2.37 1.30 3.78

    # HI TO THE NMOS GATE
    rect metal1 0.14 1.17 0.42 2.53
    rect metal1 0.14 1.17 0.83 1.43

    # L_LO TO THE PMOS GATE
    rect metal1 1.02 0.47 1.31 2.08
    rect metal1 0.61 1.82 1.31 2.08
    pin L_LO 1.20 1.47 output signal
}
