# ==============================================================================
# exit.test  Runner fixture that exits before its end
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

test fixture-exit-good {a sum before the exit} -body {
    expr {2 + 2}
} -result 4

exit 0

test fixture-exit-unreached {a case after the exit} -body {
    expr {2 + 2}
} -result 4

cleanupTests
