# ==============================================================================
# draw_RXMSFF.tcl  Layout of the CML master-slave flip-flop
# ==============================================================================

source [file join [file dirname [info script]] draw_lib.tcl]

# ------------------------------------------------------------------------------
# Latch geometry
# ------------------------------------------------------------------------------

# Each latch's size and the x of its signal pins are read from its layout
# file, whose coordinates are in the kit's 0.005 um internal units: the
# master RXMSFF_M, drawn by scripts/draw_RXMSFF_M.tcl, and the slave RXLATCH.
proc read_latch {cell width_var pins_var} {
    upvar $width_var w_um $pins_var pin_x
    set channel [open [file join [::draw::out_dir] $cell.mag]]
    foreach line [split [read $channel] \n] {
        if {[regexp {^string FIXED_BBOX 0 0 (\d+) \d+$} $line -> w]} {
            set w_um [expr {$w * 0.005}]
        } elseif {[regexp {^flabel metal2 (-?\d+) -?\d+ (-?\d+) -?\d+ .* (\S+)$} $line -> x1 x2 name]} {
            set pin_x($name) [expr {($x1 + $x2) * 0.005 / 2.0}]
        }
    }
    close $channel
    foreach name {D D_N CLK CLK_N Q Q_N} {
        if {![info exists pin_x($name)]} {
            error "$cell.mag has no Metal2 label $name"
        }
    }
    if {![info exists w_um]} {
        error "$cell.mag has no FIXED_BBOX"
    }
}
read_latch RXMSFF_M master_w pin_x
read_latch RXLATCH  slave_w  spin_x

# The cell starts anew, because erase leaves an old layout's instances.
addpath [::draw::out_dir]
file delete -force [file join [::draw::out_dir] RXMSFF.mag]
load RXMSFF -silent
select top cell
erase *

# ------------------------------------------------------------------------------
# Latches
# ------------------------------------------------------------------------------

# master on the left, transparent while CLK is low, slave on the right
box values 0 0 0 0
getcell RXMSFF_M child 0 0 parent 0 0
identify master
box values $master_w 0 $master_w 0
getcell RXLATCH child 0 0 parent $master_w 0
identify slave

set width [expr {$master_w + $slave_w}]
::draw::template $width "" ""

# ------------------------------------------------------------------------------
# Wiring between the latches
# ------------------------------------------------------------------------------

# Metal3 wires over the middle of the cell, clear of the VDD sites' band:
# the master's outputs to the slave's data pins, the master's CLK_N pin to
# the slave's CLK pin, and the master's CLK pin to the slave's CLK_N pin.
# The last one passes the master's data pins between them, in the VDD band,
# and rises above the band before the first VDD site.
proc wire3 {x1 x2 y} {
    ::draw::rect metal3 [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.10}] \
        [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.10}]
    ::draw::via2_at $x1 $y
    ::draw::via2_at $x2 $y
}

set slave_x [expr {$master_w}]
wire3 $pin_x(Q)   [expr {$slave_x + $spin_x(D)}]   2.70
wire3 $pin_x(Q_N) [expr {$slave_x + $spin_x(D_N)}] 4.96
wire3 $pin_x(CLK_N) [expr {$slave_x + $spin_x(CLK)}] 3.11

set jog_x [expr {$pin_x(D) + 1.00}]
::draw::rect   metal3 [expr {$pin_x(CLK) - 0.15}] 3.55 [expr {$jog_x + 0.10}] 3.75
::draw::via2_at $pin_x(CLK) 3.65
::draw::rect   metal3 [expr {$jog_x - 0.10}] 3.55 [expr {$jog_x + 0.10}] 4.65
::draw::rect   metal3 [expr {$jog_x - 0.10}] 4.45 [expr {$slave_x + $spin_x(CLK_N) + 0.15}] 4.65
::draw::via2_at [expr {$slave_x + $spin_x(CLK_N)}] 4.55

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

proc pin_at {name x y1 y2 index} {
    ::draw::pin $name metal2 [expr {$x - 0.10}] $y1 [expr {$x + 0.10}] $y2 $index
}
pin_at D     $pin_x(D)                        2.44 3.34 1
pin_at D_N   $pin_x(D_N)                      4.22 5.12 2
pin_at CLK   [expr {$slave_x + $spin_x(CLK)}] 3.42 4.24 3
pin_at CLK_N $pin_x(CLK)                      2.44 3.34 4
pin_at Q     [expr {$slave_x + $spin_x(Q)}]   2.44 4.24 5
pin_at Q_N   [expr {$slave_x + $spin_x(Q_N)}] 2.44 4.24 6
::draw::template_ports $width 7 8 9 10

property GENERATOR "scripts/draw_RXMSFF.tcl"
::draw::report_drc
save [file join [::draw::out_dir] RXMSFF.mag]
quit -noprompt
