# ==============================================================================
# netcap.test  Cases of the extracted net capacitance sum
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

namespace eval ::netcap_test {
    variable root  [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases netcap]
}
source [file join $::netcap_test::root char netcap.tcl]

namespace eval ::netcap_test {
    namespace import ::tcltest::*

    proc case {name} {
        variable cases
        file join $cases $name
    }

# The inputs in tests/cases/netcap are:
#   hand.spice       PN takes 1 fF and 2.5 fF to VSS and 0.5 fF to A, 4 fF
#                    between two of its own pieces and none from PNX or A-VSS
#   garbled.spice    a capacitor value written as 1.0e-1x
#   no_subckt.spice  a capacitor line and no .subckt

# ------------------------------------------------------------------------------
# Sums
# ------------------------------------------------------------------------------

# 1 + 2.5 + 0.5 fF by hand, over three capacitors
test netcap-hand {the sum of a hand case} -body {
    lassign [::netcap::sum [case hand.spice] PN] ff count
    list [format %.3f $ff] $count
} -result {4.000 3}

test netcap-case {the net's name is matched in any case} -body {
    lassign [::netcap::sum [case hand.spice] pn] ff count
    format %.3f $ff
} -result {4.000}

test netcap-other-net {a net of another name is summed on its own} -body {
    lassign [::netcap::sum [case hand.spice] A] ff count
    list [format %.3f $ff] $count
} -result {9.500 2}

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

test netcap-missing {a missing netlist fails} -body {
    ::netcap::sum [case none.spice] PN
} -returnCodes error -match glob -result {netcap: no netlist *none.spice}

test netcap-garbled {a capacitor value that is not a number fails} -body {
    ::netcap::sum [case garbled.spice] PN
} -returnCodes error -match glob -result {netcap: *garbled.spice line 4 is not a capacitor: C2 pn__a_1_2t3 VSS 1.0e-1x}

test netcap-no-subckt {a file without a subcircuit fails} -body {
    ::netcap::sum [case no_subckt.spice] PN
} -returnCodes error -match glob -result {netcap: *no_subckt.spice holds no subcircuit}

test netcap-unknown-net {a net that no capacitor touches fails} -body {
    ::netcap::sum [case hand.spice] PT
} -returnCodes error -match glob -result {netcap: no capacitor of *hand.spice touches net PT}

    cleanupTests
}
