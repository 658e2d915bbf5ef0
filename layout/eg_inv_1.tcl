# Y = !A, NMOS 0.30/0.45 and PMOS 0.90/0.45 in three sites
namespace eval template {
    begin eg_inv_1 3

    # NMOS
    rect hvndiff 0.13 0.40 1.31 0.70
    contact hvndc 0.28 0.55
    contact hvndc 1.16 0.55

    # PMOS
    lassign [pmos_band] pmos_bottom pmos_top
    rect hvpdiff 0.13 $pmos_bottom 1.31 $pmos_top
    foreach y {2.48 3.02} {
        contact hvpdc 0.28 $y
        contact hvpdc 1.16 $y
    }

    # GATE AND INPUT
    gate 0.72 0.22 3.38
    contact pc 0.72 1.20
    rect metal1 0.61 1.07 0.83 1.62
    pin A 0.72 1.47 input signal

    # SUPPLY STRAPS
    rect metal1 0.14 0 0.42 0.63
    rect metal1 0.14 2.40 0.42 3.78

    # OUTPUT
    rect metal1 1.02 0.47 1.31 3.10
    pin Y 1.20 1.89 output signal
}
