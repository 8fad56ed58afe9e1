# ==============================================================================
# energy.test  Cases of the supply energy trapezoid
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

namespace eval ::energy_test {
    variable root  [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases energy]
}
source [file join $::energy_test::root char energy.tcl]

namespace eval ::energy_test {
    namespace import ::tcltest::*

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

    proc case {name} {
        variable cases
        file join $cases $name
    }

    proc table {name} {
        ::energy::read_wrdata [case $name]
    }

    # nine significant digits, enough to show a sum that is off
    proc digits {value} {
        format %.9g $value
    }

# The wrdata inputs in tests/cases/energy hold no comment line, because
# ngspice's wrdata format has none. They are:
#   constant.txt      1.2 V and -2 mA from 0 to 10 ns, a row per ns
#   ramp.txt          1.2 V, current from 0 to -1 mA in steps of -0.1 mA per ns
#   two_supplies.txt  1.2 V at -1 mA and 1.0 V at -0.5 mA from 0 to 4 ns
#   garbled.txt       a current written as -2.0e-0x
#   nan.txt           a current written as nan
#   short_row.txt     a row without its current
#   short_header.txt  four names over five values a row
#   odd_columns.txt   time and three supply columns
#   backwards.txt     time 2 ns before 1 ns
#   repeated.txt      1 ns twice
#   no_header.txt     rows of numbers without a line of names
#   header_only.txt   a line of names and no rows

# ------------------------------------------------------------------------------
# Trapezoid against hand values
# ------------------------------------------------------------------------------

test energy-constant "a constant current gives V x I x T" -body {
    # 1.2 V x 2 mA x 10 ns
    digits [::energy::window_energy [table constant.txt] 0 10e-9]
} -result 2.4e-11

test energy-constant-part "part of the constant current run gives V x I x T" -body {
    # 1.2 V x 2 mA x 3 ns
    digits [::energy::window_energy [table constant.txt] 4e-9 7e-9]
} -result 7.2e-12

test energy-ramp "a ramp current gives its closed form" -body {
    # 1.2 V x 1 mA / 10 ns x (10 ns)^2 / 2
    digits [::energy::window_energy [table ramp.txt] 0 10e-9]
} -result 6e-12

test energy-ramp-part "a ramp current between two rows gives its closed form" -body {
    # 1.2 V x 0.1 mA/ns x ((6 ns)^2 - (2 ns)^2) / 2
    digits [::energy::window_energy [table ramp.txt] 2e-9 6e-9]
} -result 1.92e-12

test energy-ramp-between "window ends between rows are interpolated" -body {
    # 1.2 V x 0.1 mA/ns x ((7.25 ns)^2 - (2.5 ns)^2) / 2
    digits [::energy::window_energy [table ramp.txt] 2.5e-9 7.25e-9]
} -result 2.77875e-12

test energy-constant-between "window ends inside one row interval" -body {
    # 1.2 V x 2 mA x 0.5 ns, no row inside the window
    digits [::energy::window_energy [table constant.txt] 3.2e-9 3.7e-9]
} -result 1.2e-12

test energy-two-supplies "the supplies are summed" -body {
    # (1.2 V x 1 mA + 1.0 V x 0.5 mA) x 4 ns
    digits [::energy::window_energy [table two_supplies.txt] 0 4e-9]
} -result 6.8e-12

# Each supply's columns of two_supplies.txt are taken out as a table of their
# own, and the two parts must add up to the figure of both.
test energy-one-supply "each supply alone gives its own share" -body {
    set both  [table two_supplies.txt]
    set names [dict get $both names]
    set times [::energy::column $both 0]
    set parts {}
    foreach first {1 3} {
        set rows [lmap t $times v [::energy::column $both $first] i [::energy::column $both $first+1] {
            list $t $v $i
        }]
        set part [::energy::make_table [list time {*}[lrange $names $first $first+1]] $rows]
        lappend parts [::energy::window_energy $part 0 4e-9]
    }
    lassign $parts vdd vddt
    list [lmap part $parts {digits $part}] [digits [expr {$vdd + $vddt}]] \
         [digits [::energy::window_energy $both 0 4e-9]]
} -result {{4.8e-12 2e-12} 6.8e-12 6.8e-12}

test energy-ends-v-and-i "v and i are interpolated apart at a window end" -body {
    # at 0.5 s, v = 1.5 and i = -1.5, so the power is 2.25, not the 2.5
    # midway between the rows' powers of 1 and 4
    set rising [::energy::make_table {time v i} {{0 1 -1} {1 2 -2}}]
    digits [::energy::window_energy $rising 0 0.5]
} -result 0.8125

test energy-sign "a source that takes power gives a negative energy" -body {
    set charging [::energy::make_table {time v i} {{0 1.2 1e-3} {1e-9 1.2 1e-3}}]
    digits [::energy::window_energy $charging 0 1e-9]
} -result -1.2e-12

test energy-per-bit "energy per bit in fJ over a bit window" -body {
    # 1.2 V x 2 mA x 0.4 ns per bit
    digits [::energy::per_bit_fj [table constant.txt] 2e-9 400e-12 20]
} -result 960

test energy-per-bit-ramp "energy per bit of the ramp over two bits" -body {
    # 1.2 V x 0.1 mA/ns x ((5 ns)^2 - (1 ns)^2) / 2 over two bits, in fJ
    digits [::energy::per_bit_fj [table ramp.txt] 1e-9 2e-9 2]
} -result 720

# ------------------------------------------------------------------------------
# Missing or garbled inputs
# ------------------------------------------------------------------------------

test energy-missing-file "a missing file is an error" -body {
    table not_there.txt
} -returnCodes error -match glob -result {energy: *not_there.txt does not exist}

test energy-garbled "a garbled number is an error" -body {
    table garbled.txt
} -returnCodes error -match glob -result {*row 2 i(vdd) '-2.0e-0x' is not a number}

test energy-nan "nan is an error" -body {
    table nan.txt
} -returnCodes error -match glob -result {*row 2 i(vdd) 'nan' is not a number}

test energy-short-row "a row without its last column is an error" -body {
    table short_row.txt
} -returnCodes error -match glob -result {*row 2 has 2 values for 3 columns}

test energy-short-header "a header that lacks a column is an error" -body {
    table short_header.txt
} -returnCodes error -match glob -result {*row 1 has 5 values for 4 columns}

test energy-odd-columns "an odd count of supply columns is an error" -body {
    ::energy::window_energy [table odd_columns.txt] 0 1e-9
} -returnCodes error -match glob -result {*has 3 supply columns, not voltage and current pairs}

test energy-backwards "a time that goes back is an error" -body {
    table backwards.txt
} -returnCodes error -match glob -result {*time does not increase at row 3*}

test energy-repeated "a repeated time is an error" -body {
    table repeated.txt
} -returnCodes error -match glob -result {*time does not increase at row 3*}

test energy-no-header "rows without a line of names are an error" -body {
    table no_header.txt
} -returnCodes error -match glob -result {*starts with column '0.00000000e+00', not time}

test energy-header-only "names without rows are an error" -body {
    table header_only.txt
} -returnCodes error -match glob -result {*has 0 rows, fewer than 2}

test energy-empty-file "an empty file is an error" -body {
    ::energy::parse_wrdata "\n  \n" empty.txt
} -returnCodes error -result {energy: empty.txt is empty}

test energy-empty-window "a window that ends at its start is an error" -body {
    ::energy::window_energy [table constant.txt] 3e-9 3e-9
} -returnCodes error -match glob -result {*window 3e-9 to 3e-9 is empty}

test energy-window-late "a window past the last row is an error" -body {
    ::energy::window_energy [table constant.txt] 5e-9 10.5e-9
} -returnCodes error -match glob -result {*time 10.5e-9 is outside*(0.0 to 1e-8)}

test energy-window-early "a window before the first row is an error" -body {
    ::energy::per_bit_fj [table constant.txt] -1e-9 1e-9 2
} -returnCodes error -match glob -result {*time -1e-9 is outside*}

test energy-no-bits "a window of no bits is an error" -body {
    ::energy::per_bit_fj [table constant.txt] 0 1e-9 0
} -returnCodes error -match glob -result {*bit count '0' is not a positive whole number}

# ------------------------------------------------------------------------------
# Agreement with the .meas figure
# ------------------------------------------------------------------------------

test energy-agree-pct "agreement is the difference over the .meas figure" -body {
    list [digits [::energy::agree_pct 1010 1000]] [digits [::energy::agree_pct 990 1000]] \
         [digits [::energy::agree_pct 792 800]]
} -result {1 1 1}

test energy-agree-past "just past the row's 2 % is flagged, just under is not" -body {
    set out {}
    foreach trap {1020.1 1019.9 979.9 980.1} {
        lappend out [dict get [::energy::agreement $trap 1000 txdrv_x1] flagged]
    }
    set out
} -result {1 0 1 0}

test energy-agree-rxamp "the rxamp row is read too" -body {
    set agree [::energy::agreement 357.1 350 rxamp]
    list [digits [dict get $agree pct]] [dict get $agree max] [dict get $agree flagged]
} -result {2.02857143 2.0 1}

test energy-agree-other-limit "the limit comes from the limits file" -body {
    set limits [case limits.toml]
    list [dict get [::energy::agreement 104.9 100 demo $limits] flagged] \
         [dict get [::energy::agreement 105.1 100 demo $limits] flagged] \
         [dict get [::energy::agreement 104.9 100 txdrv_x1] flagged]
} -result {0 1 1}

test energy-agree-no-row "a bench without an agreement row is an error" -body {
    ::energy::agreement 100 100 nobench
} -returnCodes error -result {energy: the limits have no row nobench_energy_agree}

test energy-agree-alone "the agreement row is read without the swing code" -body {
    dict get [::energy::agreement 100 100 txdrv_x1] max
    list [namespace exists ::swing] [namespace exists ::limits]
} -result {0 1}

test energy-agree-zero "a .meas energy of zero cannot be judged" -body {
    ::energy::agree_pct 100 0
} -returnCodes error -match glob -result {*.meas energy 0 fJ is not positive}

test energy-agree-garbled "a .meas energy that is not a number is an error" -body {
    ::energy::agree_pct 100 nan
} -returnCodes error -result {energy: 'nan' is not an energy}

}

cleanupTests
