# One site of rails, wells, implant and thick oxide
namespace eval template {
    begin eg_fill_1 1
    property LEFclass "CORE SPACER"
}
