# ==============================================================================
# fail.test  Runner fixture with one failing case
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

test fixture-fail-good {a sum} -body {
    expr {2 + 2}
} -result 4

test fixture-fail-bad {a wrong sum} -body {
    expr {2 + 2}
} -result 5

cleanupTests
