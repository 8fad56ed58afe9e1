# ==============================================================================
# load.test  Runner fixture that errors while loading
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

test fixture-load-good {a sum before the error} -body {
    expr {2 + 2}
} -result 4

fixture_command_that_does_not_exist

test fixture-load-unreached {a case after the error} -body {
    expr {2 + 2}
} -result 4

cleanupTests
