# ==============================================================================
# layouts.test  Committed layouts against their draw scripts
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases layouts]
set tmp   [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
               "layouts_test_[pid]"]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc read_text {path} {
    if {![file isfile $path]} {
        error "$path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Magic command of the Makefile
proc magic_command {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    if {![file isfile $rcfile]} {
        error "$rcfile does not exist"
    }
    if {[auto_execok magic] eq ""} {
        error "magic is not on the PATH"
    }
    list magic -dnull -noconsole -rcfile $rcfile
}

# cells of the Makefile's CELLS list
proc makefile_cells {} {
    set text [string map [list "\\\n" " "] [read_text [file join $::root Makefile]]]
    if {![regexp -line {^CELLS\s*:?=\s*(.*?)\s*$} $text -> cells] || ![llength $cells]} {
        error "the Makefile has no CELLS list"
    }
    return $cells
}

proc draw_script {cell} {
    set script [file join $::root scripts draw_$cell.tcl]
    if {![file isfile $script]} {
        error "mag/$cell.mag has no draw script scripts/draw_$cell.tcl"
    }
    return $script
}

# layout drawn by its script
proc draw {cell} {
    set script [draw_script $cell]
    set folder [file join $::tmp $cell]
    file delete -force $folder
    file mkdir $folder
    set log [file join $folder draw.log]

    # A layout built from other cells reads them from its output folder, so
    # the committed layouts of the other cells are copied there first.
    foreach other [glob -nocomplain -directory [file join $::root mag] *.mag] {
        if {[file rootname [file tail $other]] ne $cell} {
            file copy $other $folder
        }
    }

    # Magic runs in the scratch folder so that nothing it writes lands in the
    # work tree.
    set saved [expr {[info exists ::env(MAG_OUT)] ? [list $::env(MAG_OUT)] : {}}]
    set ::env(MAG_OUT) $folder
    set here [pwd]
    try {
        cd $folder
        set failed [catch {exec {*}[magic_command] $script < /dev/null >& $log} message]
    } finally {
        cd $here
        if {[llength $saved]} {
            set ::env(MAG_OUT) [lindex $saved 0]
        } else {
            unset ::env(MAG_OUT)
        }
    }

    set drawn [file join $folder $cell.mag]
    set tail  [join [lrange [split [string trim [read_text $log]] \n] end-4 end] { / }]
    if {$failed} {
        error "Magic failed on scripts/draw_$cell.tcl: $tail"
    }
    if {![file isfile $drawn]} {
        error "scripts/draw_$cell.tcl saved no $cell.mag: $tail"
    }
    return $drawn
}

# numbered lines without the timestamp
proc layout_lines {path} {
    set rows {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {![regexp {^timestamp [0-9]+$} $line]} {
            lappend rows [list $number $line]
        }
    }
    return $rows
}

# first difference of two layouts
proc compare_layout {name committed drawn} {
    set old [layout_lines $committed]
    set new [layout_lines $drawn]
    set count [expr {max([llength $old], [llength $new])}]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $old $i] oldNumber oldLine
        lassign [lindex $new $i] newNumber newLine
        if {$i >= [llength $old]} {
            return "$name differs from its draw script: the drawn layout has more lines,\
                from '$newLine'"
        }
        if {$i >= [llength $new]} {
            return "$name differs from its draw script: the drawn layout ends before\
                line $oldNumber '$oldLine'"
        }
        if {$oldLine ne $newLine} {
            return "$name differs from its draw script at line $oldNumber:\
                '$oldLine' is drawn as '$newLine'"
        }
    }
    return ""
}

# ------------------------------------------------------------------------------
# The comparison itself
# ------------------------------------------------------------------------------

test layouts-compare-timestamp "layouts that differ only in their timestamp agree" -body {
    compare_layout case.mag [file join $cases committed.mag] [file join $cases timestamp_only.mag]
} -result {}

test layouts-compare-moved "a moved rect is a difference that names the file" -body {
    compare_layout case.mag [file join $cases committed.mag] [file join $cases one_rect_moved.mag]
} -result {case.mag differs from its draw script at line 7: 'rect 0 1468 1344 1556' is\
    drawn as 'rect 0 1470 1344 1556'}

test layouts-compare-shorter "a drawn layout that ends early is a difference" -body {
    set path [file join $tmp shorter.mag]
    file mkdir $tmp
    set channel [open $path w]
    puts -nonewline $channel [join [lrange [split [read_text [file join $cases committed.mag]] \n] 0 6] \n]
    close $channel
    compare_layout case.mag [file join $cases committed.mag] $path
} -result {case.mag differs from its draw script: the drawn layout ends before line 8\
    '<< properties >>'}

test layouts-no-script "a layout without a draw script fails" -body {
    draw_script NO_SUCH_CELL
} -returnCodes error -result {mag/NO_SUCH_CELL.mag has no draw script scripts/draw_NO_SUCH_CELL.tcl}

# ------------------------------------------------------------------------------
# Views of every listed cell
# ------------------------------------------------------------------------------

test layouts-cell-views "every cell of CELLS has its layout, CDL and LEF" -body {
    set missing {}
    foreach cell [makefile_cells] {
        foreach view [list mag/$cell.mag cdl/$cell.cdl lef/$cell.lef] {
            if {![file isfile [file join $root $view]]} {
                lappend missing $view
            }
        }
    }
    set missing
} -result {}

# ------------------------------------------------------------------------------
# Committed layouts against their draw scripts
# ------------------------------------------------------------------------------

set layouts [lsort [glob -nocomplain -types f -directory [file join $root mag] *.mag]]

test layouts-present "the project has layouts in mag/" -body {
    expr {[llength $layouts] > 0}
} -result 1

foreach path $layouts {
    set cell [file rootname [file tail $path]]
    test layouts-draw-$cell "mag/$cell.mag is what its draw script draws" -body {
        compare_layout mag/$cell.mag $path [draw $cell]
    } -result {}
}

file delete -force $tmp

cleanupTests
