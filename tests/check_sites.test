# ==============================================================================
# check_sites.test  Strap-site and line-pin check on LEF and layouts
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases sites]
set checker [file join $root scripts check_sites.tcl]
source $checker

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc case_path {name} {
    file join $::cases $name
}

# check run as a process, any input replaced
proc run_sites {args} {
    set options [dict create \
        -lef     [list [case_path SITECELL.lef]] \
        -mag     [case_path mag] \
        -ff      [case_path currents_ff.txt] \
        -tt      [case_path currents_tt.txt] \
        -doc     [case_path template.rst] \
        -pending ""]
    foreach {option value} $args {
        dict set options $option $value
    }
    set command [list [info nameofexecutable] $::checker]
    foreach option {-mag -ff -tt -doc -pending} {
        if {[dict get $options $option] ne ""} {
            lappend command -$option [dict get $options $option]
        }
    }
    lappend command {*}[dict get $options -lef]
    set pipe [open |[concat $command [list 2>@1]] r]
    set output [read $pipe]
    set status 0
    if {[catch {close $pipe} message details]} {
        set status [lindex [dict get $details -errorcode] 2]
    }
    list $status [string trimright $output]
}

# the line of one item, without its key
proc line_of {output name} {
    foreach line [split $output \n] {
        if {[regexp "^(\\S+)  check:sites:$name  (.*)$" $line -> word text]} {
            return "$word $text"
        }
    }
    return "no line for $name"
}

proc words_of {output names} {
    lmap name $names {lindex [line_of $output $name] 0}
}

proc closing {output} {
    lindex [split $output \n] end
}

# ==============================================================================
# Passing cells
# ==============================================================================

test sites-pass {a cell with a site on each rail and line pins of each kind passes} -body {
    lassign [run_sites] status output
    list $status [closing $output] [line_of $output SITECELL:vdd_capacity] \
        [line_of $output SITECELL:vss_drop]
} -result [list 0 {SITE CHECK PASS (19 items, 19 pass, 0 open, 0 fail)} \
    {pass VDD 3.990 mA at ff, capacity 4.000 mA at 0.4 mA a cut (vdd x 1.200 cuts 10 10 10\
    10 (Via1 to Via4), least 10)} \
    {pass VSS 0.830 mA at tt x 2.400 ohm of 2 sites in parallel = 1.992 mV, limit 2.0 mV\
    (Via1 to Via4 of the cell's stacks only, the rails, TopVia1 and the grid are the\
    block's)}]

# SITEDRAWN was drawn by Magic with ::draw::template and one ::draw::site of
# each kind, then written by scripts/lef.tcl.
test sites-drawn {a cell drawn by the site procedure and written by Magic passes} -body {
    lassign [run_sites -lef [list [case_path drawn/SITEDRAWN.lef]] -mag [case_path drawn/mag] \
                 -ff [case_path drawn/currents_ff.txt] -tt [case_path drawn/currents_tt.txt] \
                 -doc [case_path drawn/template.rst]] status output
    list $status [closing $output] [line_of $output SITEDRAWN:vss_capacity]
} -result [list 0 {SITE CHECK PASS (12 items, 12 pass, 0 open, 0 fail)} \
    {pass VSS 4.800 mA at ff, capacity 4.800 mA at 0.4 mA a cut (vss_lower x 4.800 cuts 6\
    6 10 10 (Via1 to Via4), least 6, vss_upper x 4.800 cuts 6 6 10 10 (Via1 to Via4),\
    least 6)}]

test sites-at-limit {currents equal to every capacity pass} -body {
    lassign [run_sites -ff [case_path currents_limit_ff.txt]] status output
    list $status [closing $output]
} -result {0 {SITE CHECK PASS (19 items, 19 pass, 0 open, 0 fail)}}

# ==============================================================================
# Sites
# ==============================================================================

test sites-short {a VDD pad 0.01 um short of 2.40 um is no site} -body {
    lassign [run_sites -lef [list [case_path short_site.lef]]] status output
    list $status [line_of $output SITECELL:vdd_site] [line_of $output SITECELL:site_vdd_x1.20] \
        [lindex [line_of $output SITECELL:vdd_capacity] 0]
} -result {1 {FAIL no VDD site: no Metal5 RECT of PIN VDD at least 2.40 um wide over y\
    3.360 to 4.200}\
    {FAIL doc row line 18, VDD x 1.200: no such site in the LEF} FAIL}

test sites-metal4 {another net's Metal4 over a VDD site fails} -body {
    lassign [run_sites -lef [list [case_path metal4_over_site.lef]]] status output
    list $status [line_of $output SITECELL:site_vdd_x1.20]
} -result {1 {FAIL VDD site x 1.200 (Metal5 RECT 0.000 3.360 2.400 4.200, line 65), column\
    0.000 to 2.400 over y 3.360 to 4.200: other nets over the column: OBS Metal4 RECT\
    1.000 3.000 1.200 5.000 (line 105)}}

test sites-other-pin {another pin's Metal4 over the upper VSS site fails} -body {
    lassign [run_sites -lef [list [case_path pin_over_vss.lef]]] status output
    list $status [line_of $output SITECELL:site_vss_upper_x4.80]
} -result {1 {FAIL VSS upper site x 4.800 (Metal5 RECT 3.600 6.640 6.000 7.450, line 96),\
    column 3.600 to 6.000 over y 7.140 to 7.780: other nets over the column: PIN P4 Metal4\
    RECT 5.900 7.100 9.000 7.300 (line 49)}}

test sites-band-edge {other-net Metal2 up to the band's edge passes, one grid step into it\
    fails} -body {
    lassign [run_sites -lef [list [case_path obs_at_band.lef]]] atStatus atOutput
    lassign [run_sites -lef [list [case_path obs_into_band.lef]]] inStatus inOutput
    list $atStatus [lindex [line_of $atOutput SITECELL:site_vdd_x1.20] 0] \
        $inStatus [line_of $inOutput SITECELL:site_vdd_x1.20]
} -result {0 pass 1 {FAIL VDD site x 1.200 (Metal5 RECT 0.000 3.360 2.400 4.200, line 65),\
    column 0.000 to 2.400 over y 3.360 to 4.200: other nets over the column: OBS Metal2\
    RECT 0.500 2.800 1.500 3.365 (line 102)}}

# ==============================================================================
# Doc table
# ==============================================================================

test sites-doc-missing-row {a site with no row in the doc table fails} -body {
    lassign [run_sites -doc [case_path template_missing_row.rst]] status output
    list $status [line_of $output SITECELL:site_vss_upper_x4.80]
} -result {1 {FAIL VSS upper site x 4.800 (Metal5 RECT 3.600 6.640 6.000 7.450, line 95),\
    column 3.600 to 6.000 over y 7.140 to 7.780: no row in the doc table}}

test sites-doc-extra-row {a doc row with no site fails} -body {
    lassign [run_sites -doc [case_path template_extra_row.rst]] status output
    list $status [line_of $output SITECELL:site_vdd_x8.40]
} -result {1 {FAIL doc row line 21, VDD x 8.400: no such site in the LEF}}

test sites-doc-near {a row 0.005 um from its site passes, 0.01 um fails on both sides} -body {
    lassign [run_sites -doc [case_path template_near.rst]] nearStatus nearOutput
    lassign [run_sites -doc [case_path template_off.rst]] offStatus offOutput
    list $nearStatus $offStatus [words_of $offOutput {SITECELL:site_vdd_x1.20\
        SITECELL:site_vdd_x1.21}]
} -result {0 1 {FAIL FAIL}}

test sites-doc-no-heading {a doc without the 'Strap sites' heading cannot be read} -body {
    lassign [run_sites -doc [case_path template_no_heading.rst]] status output
    list $status [line_of $output input:doc_table] [line_of $output SITECELL:site_vdd_x1.20]
} -match glob -result {1 {FAIL cannot run: *template_no_heading.rst:\
    template_no_heading.rst has no 'Strap sites' heading}\
    {FAIL cannot run: VDD site x 1.200 (Metal5 RECT 0.000 3.360 2.400 4.200, line 65), the\
    doc table cannot be read}}

# ==============================================================================
# Site capacity and drop
# ==============================================================================

test sites-capacity-over {supply currents 0.01 mA over the sites' capacity fail} -body {
    lassign [run_sites -ff [case_path currents_over_ff.txt]] status output
    list $status [line_of $output SITECELL:vdd_capacity] [line_of $output SITECELL:vss_capacity]
} -result {1 {FAIL VDD 4.010 mA at ff, capacity 4.000 mA at 0.4 mA a cut (vdd x 1.200 cuts\
    10 10 10 10 (Via1 to Via4), least 10)}\
    {FAIL VSS 4.810 mA at ff, capacity 4.800 mA at 0.4 mA a cut (vss_lower x 4.800 cuts 6\
    6 10 10 (Via1 to Via4), least 6, vss_upper x 4.800 cuts 6 6 10 10 (Via1 to Via4),\
    least 6)}}

test sites-drop-over {a VSS current giving 2.016 mV over the stacks fails} -body {
    lassign [run_sites -tt [case_path currents_drop_tt.txt]] status output
    list $status [line_of $output SITECELL:vss_drop]
} -result {1 {FAIL VSS 0.840 mA at tt x 2.400 ohm of 2 sites in parallel = 2.016 mV, limit\
    2.0 mV (Via1 to Via4 of the cell's stacks only, the rails, TopVia1 and the grid are\
    the block's)}}

test sites-least-via1 {the least cut count is taken when Via1 has fewest} -body {
    lassign [run_sites -mag [case_path mag_least_via1]] status output
    list $status [line_of $output SITECELL:vdd_capacity]
} -result {1 {FAIL VDD 3.990 mA at ff, capacity 3.600 mA at 0.4 mA a cut (vdd x 1.200 cuts\
    9 10 10 10 (Via1 to Via4), least 9)}}

test sites-least-via4 {the least cut count is taken when Via4 has fewest} -body {
    lassign [run_sites -mag [case_path mag_least_via4]] status output
    list $status [line_of $output SITECELL:vdd_capacity]
} -result {1 {FAIL VDD 3.990 mA at ff, capacity 3.600 mA at 0.4 mA a cut (vdd x 1.200 cuts\
    10 10 10 9 (Via1 to Via4), least 9)}}

# ==============================================================================
# Line pins
# ==============================================================================

test sites-lines-under {each line kind passes 0.01 mA under its capacity} -body {
    lassign [run_sites] status output
    words_of $output {SITECELL:pin_P1 SITECELL:pin_P2 SITECELL:pin_P3 SITECELL:pin_P4}
} -result {pass pass pass pass}

test sites-lines-over {each line kind fails 0.01 mA over its capacity} -body {
    lassign [run_sites -ff [case_path currents_over_ff.txt]] status output
    list $status {*}[lmap name {P1 P2 P3 P4} {line_of $output SITECELL:pin_$name}]
} -result {1 {FAIL PIN P1 Metal1 RECT 6.600 0.900 6.900 2.900, 0.300 um wide: capacity\
    0.360 mA (0.36 mA in all up to 0.36 um), 0.370 mA at ff}\
    {FAIL PIN P2 Metal1 RECT 7.200 0.900 7.700 2.900, 0.500 um wide: capacity 0.500 mA\
    (1.0 mA per um), 0.510 mA at ff}\
    {FAIL PIN P3 Metal3 RECT 8.000 1.600 8.250 2.900, 0.250 um wide: capacity 0.600 mA\
    (0.60 mA in all up to 0.30 um), 0.610 mA at ff}\
    {FAIL PIN P4 Metal4 RECT 9.000 0.900 10.650 4.900, 1.650 um wide: capacity 3.300 mA\
    (2.0 mA per um), 3.310 mA at ff}}

test sites-line-narrow {a line pin narrower than the kit's least width fails} -body {
    lassign [run_sites -lef [list [case_path narrow_pin.lef]]] status output
    list $status [line_of $output SITECELL:pin_P3]
} -result {1 {FAIL PIN P3 Metal3 RECT 8.000 1.600 8.195 2.900, 0.195 um wide: narrower\
    than 0.20 um, 0.590 mA at ff}}

test sites-line-cuts {a contact and a via array one cut short of the current fail} -body {
    lassign [run_sites] passStatus passOutput
    lassign [run_sites -mag [case_path mag_few_cuts]] status output
    list [words_of $passOutput {SITECELL:pin_P1_polycont SITECELL:pin_P4_via3}] $status \
        [line_of $output SITECELL:pin_P1_polycont] [line_of $output SITECELL:pin_P4_via3]
} -result {{pass pass} 1 {FAIL PIN P1 polycont between GatPoly and Metal1: 1 cuts,\
    capacity 0.300 mA at 0.3 mA a cut, 0.350 mA at ff}\
    {FAIL PIN P4 via3 between Metal3 and Metal4: 8 cuts, capacity 3.200 mA at 0.4 mA a\
    cut, 3.290 mA at ff}}

test sites-line-order {the largest RECT on the highest metal is found in either order} -body {
    lassign [run_sites] status output
    lassign [run_sites -lef [list [case_path reordered.lef]]] reorderedStatus reordered
    list $status $reorderedStatus \
        [expr {[line_of $output SITECELL:pin_P3] eq [line_of $reordered SITECELL:pin_P3]}] \
        [expr {[line_of $output SITECELL:pin_P4] eq [line_of $reordered SITECELL:pin_P4]}] \
        [line_of $reordered SITECELL:pin_P3]
} -result {0 0 1 1 {pass PIN P3 Metal3 RECT 8.000 1.600 8.250 2.900, 0.250 um wide:\
    capacity 0.600 mA (0.60 mA in all up to 0.30 um), 0.590 mA at ff}}

test sites-line-rows {a known line pin with no current row and a row with no pin fail} -body {
    lassign [run_sites -lef [list [case_path term50.lef]] -ff [case_path term50_ff.txt]] status output
    list $status [line_of $output TERM50:pin_P] [line_of $output TERM50:pin_Q] \
        [lindex [line_of $output TERM50:pin_N] 0] [line_of $output TERM50:vss_capacity]
} -result {1 {FAIL cannot run: no row of TERM50 P in the ff current table}\
    {FAIL cannot run: MACRO TERM50 has no PIN Q} pass\
    {pass VSS 0.000 mA at ff, not over the rail's 0.40 mA (stacks not counted, the layout\
    cannot be read)}}

# ==============================================================================
# Supply pieces
# ==============================================================================

# PIECECELL holds a VDD site at x 1.20 and a piece VDDT at x 6.00 whose
# Metal5 pad from y 2.44 to 5.12 takes 3 TopVia1 rows (4.2 mA), over 10 cuts
# a layer of Via2 to Via4 (4.0 mA) and a Via1 array onto its own Metal1.
proc run_piece {args} {
    set folder [case_path piece]
    run_sites -lef [list [file join $folder PIECECELL.lef]] -mag [file join $folder mag] \
        -ff [file join $folder currents_ff.txt] -tt [file join $folder currents_tt.txt] \
        -doc [file join $folder template.rst] {*}$args
}

proc piece_path {name} {
    file join $::cases piece $name
}

test sites-piece-pass {a cell with a VDD site and a piece passes, and the piece is no line pin} -body {
    lassign [run_piece] status output
    list $status [closing $output] [line_of $output PIECECELL:piece_VDDT] \
        [line_of $output PIECECELL:piece_VDDT_cuts] [line_of $output PIECECELL:piece_VDDT_topvia1] \
        [line_of $output PIECECELL:pin_VDDT]
} -result {0 {SITE CHECK PASS (13 items, 13 pass, 0 open, 0 fail)}\
    {pass piece VDDT (Metal5 RECT 4.800 2.440 7.200 5.120, line 25), column 4.800 to 7.200\
    over y 2.440 to 5.120, clear of other nets, 4.800 um from the strap of the VDD site x\
    1.200}\
    {pass VDDT 3.990 mA at ff, capacity 4.000 mA at 0.4 mA a cut (cuts 10 10 10 (Via2 to\
    Via4), least 10)}\
    {pass VDDT 3.990 mA at ff, capacity 4.200 mA at 1.4 mA a cut (3 TopVia1 rows on the pad,\
    y 2.440 to 5.120)}\
    {no line for PIECECELL:pin_VDDT}}

test sites-piece-not-site {a piece is not counted as the cell's VDD site} -body {
    lassign [run_piece -lef [list [piece_path no_site.lef]]] status output
    list $status [line_of $output PIECECELL:vdd_site] \
        [words_of $output {PIECECELL:piece_VDDT PIECECELL:piece_VDDT_cuts}]
} -result {1 {FAIL no VDD site: no Metal5 RECT of PIN VDD at least 2.40 um wide over y\
    3.360 to 4.200} {pass pass}}

test sites-piece-via1 {a Via1 within the piece's column onto the rail fails} -body {
    lassign [run_piece] passStatus passOutput
    lassign [run_piece -mag [piece_path mag_via1_rail]] status output
    list [line_of $passOutput PIECECELL:piece_VDDT_via1] $status \
        [line_of $output PIECECELL:piece_VDDT_via1]
} -result {{pass no Via1 cut within the column onto PIN VDD Metal1} 1 {FAIL 2 Via1 cuts\
    within the column onto PIN VDD Metal1, the first at 5.005 3.665 5.195 3.855}}

test sites-piece-no-row {a piece without a row in the ff table fails} -body {
    lassign [run_piece -ff [piece_path currents_no_row_ff.txt]] status output
    list $status [line_of $output PIECECELL:piece_VDDT_cuts] \
        [line_of $output PIECECELL:piece_VDDT_topvia1] [lindex [line_of $output PIECECELL:piece_VDDT] 0]
} -result {1 {FAIL cannot run: no row of PIECECELL VDDT in the ff current table}\
    {FAIL cannot run: no row of PIECECELL VDDT in the ff current table} pass}

test sites-piece-cuts-over {a piece current 0.01 mA over its Via2 to Via4 cuts fails} -body {
    lassign [run_piece -ff [piece_path currents_over_ff.txt]] status output
    list $status [line_of $output PIECECELL:piece_VDDT_cuts] \
        [lindex [line_of $output PIECECELL:piece_VDDT_topvia1] 0]
} -result {1 {FAIL VDDT 4.010 mA at ff, capacity 4.000 mA at 0.4 mA a cut (cuts 10 10 10\
    (Via2 to Via4), least 10)} pass}

# A pad from y 2.44 to 4.70 leaves 2.26 - 0.20 - 0.42 = 1.64 um for the
# pitch, so it takes 2 rows of TopVia1 (2.8 mA).
test sites-piece-topvia1 {a piece current just under its TopVia1 rows passes, just over fails} -body {
    lassign [run_piece -lef [list [piece_path short_pad.lef]] \
                 -ff [piece_path currents_short_under_ff.txt]] underStatus underOutput
    lassign [run_piece -lef [list [piece_path short_pad.lef]] \
                 -ff [piece_path currents_short_over_ff.txt]] status output
    list $underStatus [line_of $underOutput PIECECELL:piece_VDDT_topvia1] $status \
        [line_of $output PIECECELL:piece_VDDT_topvia1] [lindex [line_of $output PIECECELL:piece_VDDT_cuts] 0]
} -result {0 {pass VDDT 2.790 mA at ff, capacity 2.800 mA at 1.4 mA a cut (2 TopVia1 rows on\
    the pad, y 2.440 to 4.700)} 1 {FAIL VDDT 2.810 mA at ff, capacity 2.800 mA at 1.4 mA a\
    cut (2 TopVia1 rows on the pad, y 2.440 to 4.700)} pass}

test sites-piece-other-net {another net's Metal4 over the piece's column and rows fails} -body {
    lassign [run_piece -lef [list [piece_path obs_over.lef]]] status output
    list $status [line_of $output PIECECELL:piece_VDDT]
} -result {1 {FAIL piece VDDT (Metal5 RECT 4.800 2.440 7.200 5.120, line 25), column 4.800 to\
    7.200 over y 2.440 to 5.120: other nets over the column: OBS Metal4 RECT 7.100 4.800\
    9.600 5.000 (line 61)}}

test sites-piece-near-site {a piece whose strap stands nearer than 3.41 um to a site's fails} -body {
    lassign [run_piece -lef [list [piece_path near_site.lef]]] status output
    list $status [line_of $output PIECECELL:piece_VDDT]
} -result {1 {FAIL piece VDDT (Metal5 RECT 3.000 2.440 5.400 5.120, line 25), column 3.000 to\
    5.400 over y 2.440 to 5.120: 3.000 um from the strap of the VDD site x 1.200, under the\
    3.41 um between two straps}}

test sites-piece-uses {a pin's USE is read per MACRO and PIN} -body {
    set cell [lindex [::sites::read_lef [piece_path PIECECELL.lef]] 0]
    list [dict get $cell uses] [lmap piece [::sites::find_pieces $cell] {
        list [dict get $piece pin] [dict get $piece rail] [::sites::um [dict get $piece x]]
    }]
} -result {{VDDT POWER VDD POWER VSS GROUND} {{VDDT VDD 6.000}}}

# ==============================================================================
# Cut counting
# ==============================================================================

# Hand count of cuts.mag. A 0.20 um via1 square in two tiles gives 1 cut. A
# 1.02 by 0.61 um via1 area in three tiles gives (1.02 - 0.01 + 0.22) / 0.41,
# so 3 columns, and (0.61 - 0.01 + 0.22) / 0.41, so 2 rows, the first cut at
# 1.005 um. A 1.50 um via2 square is over 1.42 um on both sides, so it takes
# the 0.29 um spacing, (1.50 - 0.01 + 0.29) / 0.48 gives 3 a side and 9 cuts
# (16 at 0.22 um). A 0.19 um via3 square leaves 0.18 um inside its borders,
# no cut. Two via4 squares meeting at a corner give 1 cut each. A 0.16 by
# 0.50 um polycont gives (0.50 + 0.18) / 0.34, 2 cuts. Magic's own GDS of this
# layout holds the same cuts.
test sites-cut-count {cuts of tiled via areas agree with the hand count} -body {
    set cuts [::sites::read_layout [case_path cuts.mag] [::sites::units 4.80] [::sites::units 7.56]]
    list [lmap type {polycont via1 via2 via3 via4} {llength [dict get $cuts $type]}] \
        [::sites::rect_text [lindex [dict get $cuts via1] 1]]
} -result {{2 7 9 0 2} {1.005 1.005 1.195 1.195}}

# cuts_parent.mag places cuts.mag twice, once as drawn and once mirrored
# into the right half, with no magscale line, as Magic writes a layout that
# holds only subcells and 0.01 um paint. The via1 cut at 0.205 um comes back
# at 9.60 - 0.395 um.
test sites-cut-subcells {the cuts of subcells are counted in the parent's frame} -body {
    set cuts [::sites::read_layout [case_path cuts_parent.mag] [::sites::units 9.60] [::sites::units 7.56]]
    set via1 [lsort -real -index 0 [dict get $cuts via1]]
    list [lmap type {polycont via1 via2 via3 via4} {llength [dict get $cuts $type]}] \
        [::sites::rect_text [lindex $via1 end]]
} -result {{4 14 18 0 4} {9.205 0.205 9.395 0.395}}

test sites-cut-missing-subcell {a subcell with no layout cannot be read} -body {
    ::sites::read_layout [case_path cuts_orphan.mag] [::sites::units 4.80] [::sites::units 7.56]
} -returnCodes error -match glob -result {line 4: subcell missing: no such file}

test sites-cut-not-rect {a via area that is not a rectangle cannot be read} -body {
    lassign [run_sites -mag [case_path mag_not_rect]] status output
    list $status [line_of $output SITECELL:layout] [line_of $output SITECELL:vdd_capacity]
} -match glob -result {1 {FAIL cannot run: *mag_not_rect/SITECELL.mag: line 20: the via1\
    area within 0.080 3.470 0.280 3.770 is not a rectangle, so its cuts cannot be counted}\
    {FAIL cannot run: the layout cannot be read}}

# PAIR.mag holds CUTS.mag, a copy of cuts.mag, once in place and once mirrored
# about x = 4.80 um, and a 0.50 by 0.25 um via2 area of its own, which gives
# 1 cut. Each copy keeps the cuts of its own areas.
test sites-cut-subcells {a layout's cuts are its own and those of each placed subcell} -body {
    set cuts [::sites::read_layout [case_path hier/PAIR.mag] [::sites::units 9.60] [::sites::units 7.56]]
    list [lmap type {polycont via1 via2 via3 via4} {llength [dict get $cuts $type]}] \
        [::sites::rect_text [lindex [dict get $cuts via1] 8]] \
        [::sites::rect_text [lindex [dict get $cuts via2] 0]]
} -result {{4 14 19 0 4} {8.405 1.005 8.595 1.195} {5.155 3.030 5.345 3.220}}

test sites-cut-array {an arrayed subcell cannot be read} -body {
    ::sites::read_layout [case_path hier/ARRAY.mag] [::sites::units 9.60] [::sites::units 7.56]
} -returnCodes error -result {line 6: an arrayed subcell, only single subcells can be read}

test sites-key-x {site keys carry two to four decimals} -body {
    lmap microns {1.20 12.345 0.0025 100} {::sites::key_x [::sites::units $microns]}
} -result {1.20 12.345 0.0025 100.00}

# ==============================================================================
# Inputs that cannot be read
# ==============================================================================

test sites-lef-missing {a missing LEF fails} -body {
    lassign [run_sites -lef [list [case_path absent.lef]]] status output
    list $status [line_of $output absent:lef] \
        [lindex [line_of $output SITECELL:site_vdd_x1.20] 0]
} -match glob -result {1 {FAIL cannot run: *absent.lef: no such file} FAIL}

test sites-lef-garbled {a truncated RECT line fails} -body {
    lassign [run_sites -lef [list [case_path garbled.lef]]] status output
    list $status [line_of $output garbled:lef]
} -match glob -result {1 {FAIL cannot run: *garbled.lef: line 35: RECT has no closing ; on\
    its line}}

test sites-lef-polygon {a POLYGON on a metal cannot be checked} -body {
    lassign [run_sites -lef [list [case_path polygon.lef]]] status output
    list $status [line_of $output polygon:lef]
} -match glob -result {1 {FAIL cannot run: *polygon.lef: line 105: POLYGON on Metal4 in\
    MACRO SITECELL, only RECTs can be checked}}

test sites-layout-missing {a cell with no layout fails, and its cut items cannot run} -body {
    lassign [run_sites -mag [case_path no_layouts]] status output
    list $status [line_of $output SITECELL:layout] \
        [words_of $output {SITECELL:vdd_capacity SITECELL:vss_capacity SITECELL:vss_drop
                           SITECELL:pin_P4 SITECELL:pin_P4_via3}]
} -match glob -result {1 {FAIL cannot run: *no_layouts/SITECELL.mag: no such file}\
    {FAIL FAIL FAIL pass FAIL}}

test sites-currents-garbled {a current table with a word for a figure fails} -body {
    lassign [run_sites -ff [case_path currents_garbled.txt]] status output
    list $status [line_of $output input:currents_ff] \
        [words_of $output {SITECELL:vdd_capacity SITECELL:vss_capacity SITECELL:site_vdd_x1.20}]
} -match glob -result {1 {FAIL cannot run: *currents_garbled.txt: currents_garbled.txt\
    line 3: 'four' is not a number}\
    {FAIL FAIL pass}}

test sites-currents-missing {a missing tt table fails} -body {
    lassign [run_sites -tt [case_path absent_tt.txt]] status output
    list $status [line_of $output input:currents_tt] [line_of $output SITECELL:vss_drop]
} -match glob -result {1 {FAIL cannot run: *absent_tt.txt: no such file}\
    {FAIL cannot run: the tt current table cannot be read}}

test sites-worst-order {one failing LEF fails the run whether it comes first or last} -body {
    lassign [run_sites -lef [list [case_path SITECELL.lef] [case_path garbled.lef]]] first firstOutput
    lassign [run_sites -lef [list [case_path garbled.lef] [case_path SITECELL.lef]]] last lastOutput
    list $first [closing $firstOutput] $last [closing $lastOutput]
} -result {1 {SITE CHECK FAIL (20 items, 19 pass, 0 open, 1 fail)}\
    1 {SITE CHECK FAIL (20 items, 19 pass, 0 open, 1 fail)}}

test sites-no-lef {the check given no LEF fails} -body {
    set pipe [open |[list [info nameofexecutable] $checker 2>@1] r]
    read $pipe
    list [catch {close $pipe}]
} -result 1

# ==============================================================================
# Pending list
# ==============================================================================

test sites-pending-open {failing items under pending rows are open and pass the run} -body {
    lassign [run_sites -ff [case_path currents_over_ff.txt] \
                 -pending [case_path pending_open.txt]] status output
    list $status [closing $output] [line_of $output SITECELL:vdd_capacity] \
        [words_of $output {SITECELL:vss_capacity SITECELL:vss_drop
                           SITECELL:pin_P1 SITECELL:pin_P4}]
} -result {0 {SITE CHECK OPEN (19 items, 13 pass, 6 open, 0 fail)}\
    {OPEN VDD 4.010 mA at ff, capacity 4.000 mA at 0.4 mA a cut (vdd x 1.200 cuts 10 10 10\
    10 (Via1 to Via4), least 10)} {OPEN pass OPEN OPEN}}

test sites-pending-stale {a pending row under which nothing fails fails the run} -body {
    lassign [run_sites -pending [case_path pending_stale.txt]] status output
    list $status [line_of $output SITECELL:vss_drop] [closing $output] \
        [lindex [split $output \n] end-1]
} -result {1 {pass VSS 0.830 mA at tt x 2.400 ohm of 2 sites in parallel = 1.992 mV, limit\
    2.0 mV (Via1 to Via4 of the cell's stacks only, the rails, TopVia1 and the grid are\
    the block's)}\
    {SITE CHECK FAIL (19 items, 19 pass, 0 open, 0 fail, 1 stale pending row)}\
    {FAIL  check:sites:SITECELL:vss_drop  nothing fails under this pending row, so the row\
    must go}}

test sites-pending-broken {an item that cannot run fails under its pending row} -body {
    lassign [run_sites -mag [case_path no_layouts] -pending [case_path pending_all.txt]] status output
    list $status [line_of $output SITECELL:layout] \
        [lindex [line_of $output SITECELL:pin_P4] 0] [closing $output]
} -match glob -result {1 {FAIL cannot run: *no_layouts/SITECELL.mag: no such file (listed\
    as pending, but a check that cannot run fails)}\
    pass {SITE CHECK FAIL (*)}}

test sites-pending-missing {a pending list that cannot be read fails the run} -body {
    lassign [run_sites -pending [case_path absent_pending.txt]] status output
    list $status [closing $output]
} -result {1 {SITE CHECK FAIL (the pending list cannot be read)}}

cleanupTests
