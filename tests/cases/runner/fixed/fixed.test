# ==============================================================================
# fixed.test  Runner fixture whose listed miss passes
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

test fixture-fixed-good {a sum, still listed as a miss} -body {
    expr {2 + 2}
} -result 4

cleanupTests
