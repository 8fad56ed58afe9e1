# ==============================================================================
# extblock.test  Cases of the EXTBlock step on GDS files
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts add_extblock.py]
set helper [file join $root tests cases extblock gds_case.py]
set tmp    [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
                "extblock_test_[pid]"]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

source [file join $root tests python.tcl]

proc fresh_folder {name} {
    set folder [file join $::tmp $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# GDS input drawn by the helper
proc drawn {kind} {
    set path [file join [fresh_folder $kind] $kind.gds]
    lassign [run [python] $::helper $kind $path] status output
    if {$status != 0 || ![file isfile $path]} {
        error "gds_case.py $kind failed: $output"
    }
    return $path
}

# EXTBlock bounding boxes in um
proc extblock_boxes {path} {
    lassign [run [python] $::helper boxes $path] status output
    if {$status != 0} {
        error "gds_case.py boxes failed: $output"
    }
    split $output \n
}

proc add_extblock {path} {
    lassign [run [python] $::script $path] status output
    list $status [string map [list $path FILE] $output]
}

proc bytes {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

# ------------------------------------------------------------------------------
# Layouts with rppd
# ------------------------------------------------------------------------------

test extblock-kit "the kit's rppd without its EXTBlock gets the kit's EXTBlock back" -body {
    set path [drawn kit]
    set before [llength [extblock_boxes $path]]
    set result [add_extblock $path]
    lassign [run [python] $helper kit-xor $path] status compared
    list $before $result $status $compared
} -result {0 {0 {add_extblock: FILE: 1 rppd bodies, 1 EXTBlock shapes}} 0 {xor 0 kit 1}}

# Body A is 0.5 x 2.0 um at the origin, body B 1.0 x 0.5 um at (5.0, 1.0) in a
# subcell. Each GatPoly reaches 0.43 um past both ends of its body, so grown by
# 0.18 um it spans y -0.61..2.61 (A) and 0.39..2.11 (B). The SalBlock reaches
# 0.2 um past both sides, giving x -0.2..0.7 (A) and 4.8..6.2 (B). The MOS gate
# at x 10 carries no rppd and gets no EXTBlock.
test extblock-two "two rppd bodies get one EXTBlock each" -body {
    set path [drawn two]
    set result [add_extblock $path]
    list $result [extblock_boxes $path]
} -result {{0 {add_extblock: FILE: 2 rppd bodies, 2 EXTBlock shapes}}\
    {{-0.200 -0.610 0.700 2.610} {4.800 0.390 6.200 2.110}}}

# ------------------------------------------------------------------------------
# Layout without rppd
# ------------------------------------------------------------------------------

test extblock-none "a layout without rppd is left as it was" -body {
    set path [drawn none]
    set before [bytes $path]
    set result [add_extblock $path]
    list $result [expr {[bytes $path] eq $before}] [extblock_boxes $path]
} -result {{0 {add_extblock: FILE: no rppd, nothing added}} 1 {}}

# ------------------------------------------------------------------------------
# Inputs that cannot be read
# ------------------------------------------------------------------------------

test extblock-missing "a missing file exits non-zero" -body {
    set path [file join [fresh_folder missing] not_there.gds]
    lassign [add_extblock $path] status output
    list [expr {$status != 0}] [string match "*Unable to open file*" $output] [file exists $path]
} -result {1 1 0}

test extblock-garbled "a file that is not GDS exits non-zero" -body {
    set path [file join [fresh_folder garbled] garbled.gds]
    set channel [open $path w]
    puts $channel "this is a text file, not a GDS stream"
    close $channel
    set before [bytes $path]
    lassign [add_extblock $path] status output
    list [expr {$status != 0}] [string match "*Stream has unknown format*" $output] \
        [expr {[bytes $path] eq $before}]
} -result {1 1 1}

test extblock-truncated "a GDS file cut in half exits non-zero" -body {
    set whole [bytes [drawn two]]
    set path [file join [fresh_folder truncated] truncated.gds]
    set channel [open $path wb]
    puts -nonewline $channel [string range $whole 0 [expr {[string length $whole] / 2 - 1}]]
    close $channel
    lassign [add_extblock $path] status output
    list [expr {$status != 0}] [string match "*Unexpected end-of-file*" $output]
} -result {1 1}

file delete -force $tmp

cleanupTests
