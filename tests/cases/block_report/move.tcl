# ==============================================================================
# move.tcl  Copy of a block with one instance moved or turned
# ==============================================================================

# usage: IN=FILE OUT=FILE INST=NAME ROW=N ORIENT=O openroad -exit -no_init move.tcl

read_db $::env(IN)
set block [ord::get_db_block]
set inst  [$block findInst $::env(INST)]
if {$inst eq "NULL"} {
    puts "move: there is no instance $::env(INST)"
    exit 1
}

# rows of the small block start at y 18.9 um, one kit row (3.78 um) apart
set x [lindex [$inst getLocation] 0]
$inst setPlacementStatus PLACED
$inst setOrient $::env(ORIENT)
$inst setLocation $x [expr {18900 + 3780 * $::env(ROW)}]
$inst setPlacementStatus FIRM
write_db $::env(OUT)
