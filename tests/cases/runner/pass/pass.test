# ==============================================================================
# pass.test  Runner fixture whose cases all pass
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

test fixture-pass-sum {a sum} -body {
    expr {2 + 2}
} -result 4

test fixture-pass-join {a join} -body {
    join {a b} -
} -result a-b

cleanupTests
