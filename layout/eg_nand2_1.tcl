# Y = !(A & B), series NMOS 0.60/0.45 and parallel PMOS 0.90/0.45 in five sites
namespace eval template {
    begin eg_nand2_1 5

    # NMOS STACK
    rect hvndiff 0.13 0.40 2.27 1.00
    contact hvndc 0.28 0.70
    contact hvndc 2.12 0.70

    # PMOS PAIR
    lassign [pmos_band] pmos_bottom pmos_top
    rect hvpdiff 0.13 $pmos_bottom 2.27 $pmos_top
    foreach y {2.48 3.02} {
        foreach x {0.28 1.20 2.12} {
            contact hvpdc $x $y
        }
    }

    # GATES AND INPUTS
    foreach name {A B} x {0.72 1.68} {
        gate $x 0.22 3.38
        contact pc $x 1.30
        rect metal1 [expr {$x - 0.11}] 1.17 [expr {$x + 0.11}] 1.62
        pin $name $x 1.47 input signal
    }

    # SUPPLY STRAPS
    rect metal1 0.14 0 0.42 0.85
    rect metal1 0.14 2.40 0.42 3.78
    rect metal1 1.98 2.40 2.26 3.78

    # OUTPUT
    rect metal1 1.06 1.80 1.34 3.10
    rect metal1 1.06 1.80 2.27 2.08
    rect metal1 1.98 0.55 2.27 2.08
    pin Y 2.16 1.47 output signal
}
