# ==============================================================================
# python.tcl  Python and process helpers of the test files
# ==============================================================================

# Python with the klayout module, as the Makefile picks it
proc python {} {
    set exe python3
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        set exe $::env(PYTHON_EXE)
    }
    if {[auto_execok $exe] eq ""} {
        error "no Python at '$exe'"
    }
    return $exe
}

# exit status and output of a command
proc run {args} {
    set pipe [open |[concat $args [list 2>@1]] r]
    set output [read $pipe]
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            set status "ended by $code"
        } else {
            set status [lindex $code 2]
        }
    }
    list $status [string trimright $output]
}
