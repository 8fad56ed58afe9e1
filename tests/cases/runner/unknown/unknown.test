# ==============================================================================
# unknown.test  Runner fixture beside a stale misses row
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

test fixture-unknown-good {a sum} -body {
    expr {2 + 2}
} -result 4

cleanupTests
