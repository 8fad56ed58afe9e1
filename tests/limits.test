# ==============================================================================
# limits.test  Cases of the reader of the limits file's blocks
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

namespace eval ::limits_test {
    variable root  [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases limits]
}
source [file join $::limits_test::root char limits.tcl]

namespace eval ::limits_test {
    namespace import ::tcltest::*

    proc case {name} {
        variable cases
        file join $cases $name
    }

    # header, start and keys of each block
    proc outline {blocks} {
        lmap block $blocks {
            list [dict get $block header] [dict get $block start] [dict get $block keys]
        }
    }

test limits-blocks "blocks in order, tables and the keys before them passed over" -body {
    outline [::limits::read_blocks [case blocks.toml] demo]
} -result {{spec 8 {name {"first_row"} about {"a # inside a string"} min 1}} {corner 13 {name {"tt"}}} {spec 16 {name {"last_row"} max 2}}}

test limits-lines "each key keeps its line" -body {
    lmap block [::limits::read_blocks [case blocks.toml] demo] {dict get $block lines}
} -result {{name 9 about 10 min 11} {name 14} {name 17 max 18}}

test limits-project "the project's limits file reads, each spec block named" -body {
    set blocks [::limits::read_blocks [file join $root signoff ibric.limits.toml] demo]
    set named 1
    foreach block $blocks {
        if {[dict get $block header] eq "spec" && ![dict exists $block keys name]} {
            set named 0
        }
    }
    list [expr {[llength $blocks] > 0}] $named
} -result {1 1}

test limits-open-header "a header with one closing bracket is an error" -body {
    ::limits::read_blocks [case open_header.toml] demo
} -returnCodes error -match glob -result {demo: *open_header.toml line 3 '\[\[spec\]' does not parse}

test limits-key-twice "any key given twice in one block is an error" -body {
    ::limits::read_blocks [case key_twice.toml] demo
} -returnCodes error -match glob -result {demo: *key_twice.toml line 6 gives figure twice in one block}

test limits-missing "a missing file is an error" -body {
    ::limits::read_blocks [case not_there.toml] demo
} -returnCodes error -match glob -result {demo: limits file *not_there.toml does not exist}

test limits-comment "a # inside a string is kept, one after it is cut" -body {
    ::limits::strip_comment {about = "a # b" # note}
} -result {about = "a # b" }

}

cleanupTests
