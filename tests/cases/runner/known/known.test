# ==============================================================================
# known.test  Runner fixture with a listed failing case
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

test fixture-known-good {a sum} -body {
    expr {2 + 2}
} -result 4

test fixture-known-bad {a wrong sum, listed as a miss} -body {
    expr {2 + 2}
} -result 5

cleanupTests
