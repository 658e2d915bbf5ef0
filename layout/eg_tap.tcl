# Well and substrate ties, two sites wide
namespace eval template {
    begin eg_tap 2
    property LEFclass "CORE WELLTAP"
    set middle [expr {$width / 2.0}]

    # NTAP ON THE VDD EDGE
    rect hvnsd 0.12 [spec::get ntap_bottom] [expr {$width - 0.12}] [spec::get ntap_top]
    contact hvnsc $middle [expr {([spec::get ntap_bottom] + [spec::get ntap_top]) / 2.0}]

    # PTAP INSIDE THE VSS EDGE
    rect hvpsd 0.19 [spec::get ptap_bottom] [expr {$width - 0.19}] [spec::get ptap_top]
    contact hvpsc $middle [expr {([spec::get ptap_bottom] + [spec::get ptap_top]) / 2.0}]
    rect metal1 [expr {$middle - 0.15}] 0 [expr {$middle + 0.15}] [spec::get ptap_top]
}
