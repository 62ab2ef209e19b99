# ============================================================================
#  assemble.tcl      placement records of the whole LNA
# ============================================================================

namespace eval ::fan::assemble {
    # stage cells of the signal row, RFIN at the left edge
    variable row          {input cpath c2 output}
    variable below        bias
    variable pins         {RFIN RFOUT EN PD GAIN VDD VSS}
    variable supplies     {VDD VSS VSSS}

    # geometry in um
    variable cell_gap     5.00     ;# between stage cells of the row
    variable edge_gap     2.00     ;# cell edge to the first track
    variable signal_width 0.50     ;# Metal4 track of a signal or control net
    variable supply_width 3.00     ;# Metal4 rail of a supply
    variable track_space  0.80
    variable riser_space  0.60     ;# Metal3 risers of the row and the bias cell
    variable bias_step    0.20     ;# search step of the bias cell's offset
    variable bias_steps   2000
}

# ----------------------------------------------------------------------------
#  Channel
# ----------------------------------------------------------------------------

# Track order from the signal row down to the bias cell: nets of the row
# alone, then the shared ones, then those of the bias cell alone, signals
# ahead of supplies in each group.
proc ::fan::assemble::track_order {row_nets bias_nets} {
    variable supplies
    set groups [list {} {} {}]
    foreach net [lsort -unique [concat $row_nets $bias_nets]] {
        set group [expr {$net ni $bias_nets ? 0 : ($net ni $row_nets ? 2 : 1)}]
        lset groups $group [concat [lindex $groups $group] [list $net]]
    }
    set order {}
    foreach group $groups {
        lappend order {*}[lmap net $group {expr {$net in $supplies ? [continue] : $net}}]
        lappend order {*}[lmap net $group {expr {$net in $supplies ? $net : [continue]}}]
    }
    return $order
}

# True when two Metal3 risers, each {x width low high}, come closer than
# the riser space on overlapping heights.
proc ::fan::assemble::clash {one two} {
    variable riser_space
    lassign $one x1 w1 low1 high1
    lassign $two x2 w2 low2 high2
    if {$low1 > $high2 + $riser_space || $low2 > $high1 + $riser_space} {
        return 0
    }
    return [expr {abs($x1 - $x2) < ($w1 + $w2) / 2.0 + $riser_space}]
}

# A Metal3 riser from y1 to y2 with its Metal3 to Metal4 vias at the track.
proc ::fan::assemble::riser {x width y1 y2 track_y rows} {
    set half [expr {$width / 2.0}]
    ::fan::place::box Metal3.drawing [expr {$x - $half}] [expr {min($y1, $y2)}] \
        [expr {$x + $half}] [expr {max($y1, $y2)}]
    set columns [expr {$width >= 0.7 ? 2 : 1}]
    ::fan::place::via Metal3 Metal4 $x $track_y $columns $rows
}

# ----------------------------------------------------------------------------
#  Top cell
# ----------------------------------------------------------------------------

# Placement records of lna from the stage cells' results (a dict of cell
# to the dict of ::fan::stages::cell) and the folder of their GDS.  The
# row is mirrored so that the ports at each cell's top edge face the
# channel below it, and the bias cell sits under the channel, ports up.
# Returns a dict of place, width, height, area and the parts' areas.
proc ::fan::assemble::lna {results gds_folder} {
    variable row
    variable below
    variable pins
    variable supplies
    variable cell_gap
    variable edge_gap
    variable signal_width
    variable supply_width
    variable track_space
    variable bias_step
    variable bias_steps
    foreach cell [concat $row [list $below]] {
        if {![dict exists $results $cell]} {
            error "the lna cell needs the stage cell lna_$cell"
        }
    }
    set ::fan::place::records {}
    set records_inst {}

    # signal row, each cell mirrored about its top edge onto y = 0
    set cursor 0.0
    set risers {}
    set row_nets {}
    set extra_pins {}
    set parts {}
    foreach cell $row {
        lassign [dict get $results $cell outline] left bottom right top
        set dx [expr {$cursor - $left}]
        set dy $top
        lappend records_inst [list lna_$cell $dx $dy 1]
        lappend parts [list lna_$cell [expr {($right - $left) * ($top - $bottom)}]]
        foreach pin [dict get $results $cell pins] {
            lassign $pin net layer px py width
            set x [expr {$px + $dx}]
            set y [expr {$dy - $py}]
            if {$layer eq "Metal3"} {
                if {abs($py - $top) > 1e-6} {
                    error "lna_$cell leaves $net on Metal3 inside the cell, not at its edge"
                }
                lappend risers [list $net $x $width 0.0 row]
                lappend row_nets $net
            } else {
                lappend extra_pins [list $net $layer $x $y $cell]
            }
        }
        set cursor [expr {$cursor + ($right - $left) + $cell_gap}]
    }
    set row_right [expr {$cursor - $cell_gap}]
    set row_height [tcl::mathfunc::max {*}[lmap cell $row {
        lassign [dict get $results $cell outline] - bottom - top
        expr {$top - $bottom}
    }]]

    # bias cell nets and the track of every net
    set bias_pins [dict get $results $below pins]
    set bias_nets [lmap pin $bias_pins {lindex $pin 0}]
    set order [track_order [lsort -unique $row_nets] [lsort -unique $bias_nets]]
    set y [expr {-$edge_gap}]
    set tracks [dict create]
    foreach net $order {
        set width [expr {$net in $supplies ? $supply_width : $signal_width}]
        set centre [expr {$y - $width / 2.0}]
        dict set tracks $net [list $centre $width]
        set y [expr {$y - $width - $track_space}]
    }
    set channel_bottom [expr {$y + $track_space - $edge_gap}]

    # bias cell under the channel, shifted right until no riser of it
    # comes near a riser of the row on the same heights
    lassign [dict get $results $below outline] left bottom right top
    foreach pin $bias_pins {
        lassign $pin net layer px py
        if {$layer ne "Metal3" || abs($py - $top) > 1e-6} {
            error "lna_$below leaves $net inside the cell, not on Metal3 at its edge"
        }
    }
    set dy [expr {$channel_bottom - $top}]
    set row_spans [lmap riser $risers {
        lassign $riser net x width
        list $x $width [lindex [dict get $tracks $net] 0] 0.0
    }]
    set placed 0
    for {set step 0} {$step < $bias_steps} {incr step} {
        set dx [expr {$step * $bias_step - $left}]
        set free 1
        foreach pin $bias_pins {
            lassign $pin net layer px py width
            set span [list [expr {$px + $dx}] $width $channel_bottom [lindex [dict get $tracks $net] 0]]
            foreach other $row_spans {
                if {[clash $span $other]} {
                    set free 0
                    break
                }
            }
            if {!$free} {
                break
            }
        }
        if {$free} {
            set placed 1
            break
        }
    }
    if {!$placed} {
        error "no offset of lna_$below within [expr {$bias_steps * $bias_step}] um keeps its risers clear of the row's"
    }
    lappend records_inst [list lna_$below $dx $dy 0]
    lappend parts [list lna_$below [expr {($right - $left) * ($top - $bottom)}]]
    foreach pin $bias_pins {
        lassign $pin net layer px py width
        lappend risers [list $net [expr {$px + $dx}] $width $channel_bottom bias]
    }
    set bias_right [expr {$right + $dx}]
    set bias_left [expr {$left + $dx}]
    set lna_left [expr {min(0.0, $bias_left)}]
    set lna_right [expr {max($row_right, $bias_right)}]
    set lna_top $row_height
    set lna_bottom [expr {$channel_bottom - ($top - $bottom)}]

    # stage cells
    foreach inst $records_inst {
        lassign $inst name dx dy mirror
        lappend ::fan::place::records [list inst $name [file join $gds_folder $name.gds] \
            [::fan::place::num $dx] [::fan::place::num $dy] 0 $mirror]
    }

    # risers and their vias
    set spans [dict create]
    foreach riser $risers {
        lassign $riser net x width edge side
        lassign [dict get $tracks $net] track_y track_width
        set rows [expr {$track_width >= 2.0 ? 4 : 1}]
        riser $x $width $edge [expr {$track_y + ($side eq "row" ? -1 : 1) * $track_width / 2.0}] $track_y $rows
        dict lappend spans $net $x
    }

    # pins of the top cell: supplies and controls at the left edge, RFOUT
    # at the right, RFIN where the input cell leaves it
    foreach net $pins {
        if {[dict exists $tracks $net]} {
            lassign [dict get $tracks $net] track_y track_width
            set edge [expr {$net eq "RFOUT" ? $lna_right : $lna_left}]
            dict lappend spans $net $edge
            set x [expr {$net eq "RFOUT" ? $edge - 0.3 : $edge + 0.3}]
            ::fan::place::port Metal4 $x $track_y $net
        }
    }
    foreach pin $extra_pins {
        lassign $pin net layer x y cell
        if {$net ni $pins} {
            error "lna_$cell leaves $net on $layer, which is no pin of lna"
        }
        ::fan::place::port $layer $x $y $net
    }

    # tracks, each from its first riser or pin to its last, labelled
    dict for {net xs} $spans {
        lassign [dict get $tracks $net] track_y track_width
        set x1 [expr {max($lna_left, [tcl::mathfunc::min {*}$xs] - 0.6)}]
        set x2 [expr {min($lna_right, [tcl::mathfunc::max {*}$xs] + 0.6)}]
        set half [expr {$track_width / 2.0}]
        ::fan::place::box Metal4.drawing $x1 [expr {$track_y - $half}] $x2 [expr {$track_y + $half}]
        if {$net ni $pins} {
            ::fan::place::label Metal4.text [expr {($x1 + $x2) / 2.0}] $track_y $net
        }
    }
    set missing [lmap net $pins {expr {[dict exists $spans $net] || $net in [lmap pin $extra_pins {lindex $pin 0}] ? [continue] : $net}}]
    if {[llength $missing]} {
        error "no stage cell reaches the pins [join $missing {, }] of lna"
    }

    set width [expr {$lna_right - $lna_left}]
    set height [expr {$lna_top - $lna_bottom}]
    lappend parts [list channel [expr {($lna_right - $lna_left) * ($channel_bottom < 0 ? -$channel_bottom : 0)}]]
    set header [list "# Generated by 'fanlnasizer place' from the stage cells; do not edit." \
        "# inst CELL GDS X Y ROTATION MIRROR, box LAYER X1 Y1 X2 Y2," \
        "# via FROM TO X Y COLUMNSxROWS, label LAYER X Y TEXT" \
        "cell lna"]
    set place [join [concat $header [lmap record $::fan::place::records {join $record " "}]] "\n"]
    return [dict create place $place width $width height $height area [expr {$width * $height}] \
        parts $parts outline [list $lna_left $lna_bottom $lna_right $lna_top] tracks $tracks]
}

# The netlist of lna for the kit's KLayout LVS: the devices and isolboxes
# of the stage cells' KLayout netlists, which carry the LNA's own net
# names, under the ports of the LNA's netlist at path.
proc ::fan::assemble::klayout_netlist {path stages} {
    if {![file readable $path]} {
        error "$path: cannot read the LNA netlist"
    }
    set ports ""
    foreach line [split [::fan::read_file $path] "\n"] {
        if {[regexp -nocase {^\.subckt\s+lna\s+(.*)$} $line -> ports]} {
            break
        }
    }
    if {$ports eq ""} {
        error "$path: no .subckt lna"
    }
    set out [::fan::netlist::banner lna_klayout.spice "lna, for the kit's KLayout LVS" place $path]
    lappend out ".subckt lna [string trim $ports]"
    foreach text $stages {
        set inside 0
        foreach line [split $text "\n"] {
            if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
                set inside 1
                lappend out "" "* $name"
                continue
            }
            if {[regexp -nocase {^\.ends} $line]} {
                set inside 0
                continue
            }
            if {$inside && [string trim $line] ne ""} {
                lappend out $line
            }
        }
    }
    lappend out ".ends lna"
    return [join $out "\n"]
}
