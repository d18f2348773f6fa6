# ===========================================================================
# tok_mim_unit.tcl  Unit capacitor of cap_mim_m3_1
# ===========================================================================

namespace eval tokmere::leaf {}

proc tokmere::leaf::tok_mim_unit {} {
    return [tokmere::mim_unit]
}
