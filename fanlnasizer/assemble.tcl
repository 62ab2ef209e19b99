# ============================================================================
#  assemble.tcl      placement records of the whole LNA
# ============================================================================

namespace eval ::fan::assemble {
    # periphery cells under the channel, from the left
    variable periphery    {body_ab body_cl body_cd decap bias}
    variable pins         {RFIN RFOUT EN PD GAIN VDD VSS}
    variable supplies     {VDD VSS VSSS}

    # nets by which the periphery may reach the core: supplies, bias and
    # control, and the bodies
    variable dc_nets      {VDD VSS VSSS PB PD PDB EN ENI GAIN}
    variable dc_pattern   {^(BN|BP)\w+$}

    # geometry in um
    variable cell_gap     3.00     ;# between periphery cells
    variable edge_gap     2.00     ;# core or cell edge to the nearest track
    variable signal_width 0.50     ;# Metal4 track of a signal or control net
    variable supply_width 3.00     ;# Metal4 rail of a supply
    variable track_space  0.80
    variable riser_space  0.60     ;# Metal3 risers of the core and the periphery
    variable riser_width  0.40
    variable drop_pitch   1.20     ;# Metal3 drops of the PMOS bodies and PB
    variable vss_width    2.00     ;# Metal3 risers from the core's VSS rail
    variable vdd_width    6.00     ;# TopMetal2 strap over the core's VDD rail
    variable vdd_drop     6.00     ;# TopMetal2 drop to the VDD track
    variable via_pitch    2.50     ;# TopVia2 along the VDD strap
    variable cell_step    0.20     ;# search step of a periphery cell's offset
    variable cell_steps   2000

    # decoupling cell
    variable decap_gap    3.00     ;# between capacitors
    variable decap_bar    2.00     ;# width of the plate straps
}

# ----------------------------------------------------------------------------
#  Channel
# ----------------------------------------------------------------------------

# Track order from the core down to the periphery: nets of the core alone,
# then the shared ones, then those of the periphery alone, signals ahead
# of supplies in each group.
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
    set columns [expr {$width >= 1.5 ? 3 : ($width >= 0.7 ? 2 : 1)}]
    ::fan::place::via Metal3 Metal4 $x $track_y $columns $rows
}

# ----------------------------------------------------------------------------
#  Periphery
# ----------------------------------------------------------------------------

# Every net by which a periphery cell reaches the core must be a DC net:
# a supply, the bias, a control or a body.
proc ::fan::assemble::dc_only {core_ports cell ports} {
    variable dc_nets
    variable dc_pattern
    foreach net $ports {
        if {$net in $core_ports && $net ni $dc_nets && ![regexp $dc_pattern $net]} {
            error "lna_$cell reaches the signal net $net of lna_core"
        }
    }
}

# Placement records of the decoupling cell from its netlist: the
# capacitors in two columns, their top plates joined on TopMetal1 and
# their lower plates on Metal5, each net led to a Metal3 pin at the top
# edge.  Returns a dict as ::fan::stages::cell does.
proc ::fan::assemble::decap {path} {
    variable decap_gap
    variable decap_bar
    lassign [::fan::stages::read_cell $path] name ports devices
    set caps {}
    foreach device $devices {
        if {[dict get $device model] ne "cap_cmim"} {
            error "$path: [dict get $device name] is no cap_cmim"
        }
        lappend caps $device
    }
    set nets [lsort -unique [concat {*}[lmap device $caps {dict get $device nodes}]]]
    if {[llength [lsort -unique [lmap device $caps {lindex [dict get $device nodes] 0}]]] != 1 ||
        [llength [lsort -unique [lmap device $caps {lindex [dict get $device nodes] 1}]]] != 1} {
        error "$path: the capacitors do not share their two nets"
    }
    lassign [dict get [lindex $caps 0] nodes] top_net bottom_net
    set w [tcl::mathfunc::max {*}[lmap device $caps {dict get $device w}]]
    set l [tcl::mathfunc::max {*}[lmap device $caps {dict get $device l}]]
    set columns [expr {[llength $caps] > 1 ? 2 : 1}]
    set rows [expr {([llength $caps] + $columns - 1) / $columns}]
    set ::fan::place::records {}
    set half [expr {$decap_bar / 2.0}]

    # capacitors, each column joined on both plates across the row gap
    set index 0
    foreach device $caps {
        set column [expr {$index % $columns}]
        set row [expr {$index / $columns}]
        set cx [expr {$column * ($w + $decap_gap)}]
        set cy [expr {$row * ($l + $decap_gap)}]
        ::fan::place::pcell [dict get $device name] cmim $cx $cy 0 \
            [dict create w [format %gu [dict get $device w]] l [format %gu [dict get $device l]]]
        if {$row > 0} {
            set tx [expr {$cx + 0.3 * $w}]
            set mx [expr {$cx + 0.7 * $w}]
            ::fan::place::box TopMetal1.drawing [expr {$tx - $half}] [expr {$cy - $decap_gap - 1.0}] \
                [expr {$tx + $half}] [expr {$cy + 1.0}]
            ::fan::place::box Metal5.drawing [expr {$mx - $half}] [expr {$cy - $decap_gap}] \
                [expr {$mx + $half}] $cy
        }
        incr index
    }

    # straps above the top row: the top plates on TopMetal1, the lower
    # plates on Metal5 above them
    set caps_top [expr {$rows * ($l + $decap_gap) - $decap_gap}]
    set right [expr {$columns * ($w + $decap_gap) - $decap_gap}]
    set top_y [expr {$caps_top + 2.5}]
    set low_y [expr {$caps_top + 6.0}]
    ::fan::place::box TopMetal1.drawing 0.0 [expr {$top_y - $half}] $right [expr {$top_y + $half}]
    ::fan::place::box Metal5.drawing 0.0 [expr {$low_y - $half}] $right [expr {$low_y + $half}]
    for {set column 0} {$column < $columns} {incr column} {
        set cx [expr {$column * ($w + $decap_gap)}]
        set tx [expr {$cx + 0.3 * $w}]
        set mx [expr {$cx + 0.7 * $w}]
        ::fan::place::box TopMetal1.drawing [expr {$tx - $half}] [expr {$caps_top - 1.0}] \
            [expr {$tx + $half}] $top_y
        ::fan::place::box Metal5.drawing [expr {$mx - $half}] $caps_top [expr {$mx + $half}] $low_y
    }

    # pins at the top edge, the top plates' over the column gap
    set top [expr {$low_y + $half + 2.0}]
    set pins {}
    set pin_x [expr {$columns > 1 ? $w + $decap_gap / 2.0 : 0.5 * $w}]
    foreach net [list $top_net $bottom_net] layer {TopMetal1 Metal5} y [list $top_y $low_y] \
        x [list $pin_x [expr {$pin_x + 3.0}]] {
        ::fan::place::via Metal3 $layer $x $y 2 2
        ::fan::place::box Metal3.drawing [expr {$x - 0.4}] [expr {$y - 0.5}] [expr {$x + 0.4}] $top
        ::fan::place::port Metal3 $x [expr {$top - 0.3}] $net
        lappend pins [list $net Metal3 $x $top 0.8]
    }
    foreach port $ports {
        if {$port ni $nets} {
            error "$path: port $port reaches no capacitor"
        }
    }

    set left -0.6
    set bottom -0.6
    set right [expr {$right + 0.6}]
    set place [::fan::place::text $path $name]
    return [dict create name $name place $place \
        klayout [::fan::stages::klayout_netlist $path $name $ports $devices {}] \
        area [expr {($right - $left) * ($top - $bottom)}] slots 0 devices [llength $devices] isolboxes 0 \
        width [expr {$right - $left}] height [expr {$top - $bottom}] \
        outline [list $left $bottom $right $top] pins $pins]
}

# ----------------------------------------------------------------------------
#  Top cell
# ----------------------------------------------------------------------------

# Placement records of lna from the core's result (::fan::core::cell), the
# periphery cells' results (a dict of cell to the dict of
# ::fan::stages::cell or ::fan::assemble::decap) and the folder of their
# GDS.  The core sits on top with its DC ports at its lower and right
# edges, the channel of Metal4 tracks under it and the periphery cells
# under the channel, ports up.  VDD reaches the core's rail at both ends
# from a TopMetal2 strap whose drop at the right feeds the VDD track, so
# the bias that sets PB takes VDD where the core does.  Returns a dict of
# place, width, height, area, the parts' areas and the outline.
proc ::fan::assemble::lna {core results gds_folder} {
    variable periphery
    variable pins
    variable supplies
    variable cell_gap
    variable edge_gap
    variable signal_width
    variable supply_width
    variable track_space
    variable riser_width
    variable drop_pitch
    variable vss_width
    variable vdd_width
    variable vdd_drop
    variable via_pitch
    variable cell_step
    variable cell_steps
    foreach cell $periphery {
        if {![dict exists $results $cell]} {
            error "the lna cell needs the periphery cell lna_$cell"
        }
    }
    set core_ports [lsort -unique [lmap pin [dict get $core pins] {lindex $pin 0}]]
    foreach cell $periphery {
        dc_only $core_ports $cell [lmap pin [dict get $results $cell pins] {lindex $pin 0}]
    }
    set ::fan::place::records {}
    set parts {}

    # the core, its exits as risers of the row above the channel
    lassign [dict get $core outline] cl cb cr ct
    lappend parts [list lna_core [expr {($cr - $cl) * ($ct - $cb)}]]
    set risers {}
    set row_nets {}
    set drops {}
    set core_pins {}
    foreach pin [dict get $core pins] {
        lassign $pin net layer x y
        if {$net in {RFIN RFOUT}} {
            lappend core_pins [list $net $layer $x $y]
        } elseif {$layer eq "Metal4" && abs($y - $cb) < 1e-6} {
            set via_y [expr {$cb - 0.8}]
            ::fan::place::box Metal4.drawing [expr {$x - 0.15}] [expr {$via_y - 0.2}] [expr {$x + 0.15}] $cb
            ::fan::place::via Metal3 Metal4 $x $via_y
            lappend risers [list $net $x $riser_width [expr {$via_y + 0.2}] row]
            lappend row_nets $net
        } elseif {$layer eq "Metal3" && abs($x - $cr) < 1e-6} {
            lappend drops [list $net $y]
        } elseif {$net ni {VDD VSS VSSS}} {
            error "lna_core leaves $net on $layer inside the core, not at its lower or right edge"
        }
    }

    # PMOS bodies and PB down the core's right side, the lowest innermost
    set k 0
    foreach drop [lsort -real -index 1 $drops] {
        lassign $drop net y
        set x [expr {$cr + 1.5 + $k * $drop_pitch}]
        ::fan::place::box Metal3.drawing $cr [expr {$y - 0.15}] [expr {$x + $riser_width / 2.0}] [expr {$y + 0.15}]
        lappend risers [list $net $x $riser_width [expr {$y + 0.15}] row]
        lappend row_nets $net
        incr k
    }
    set drops_right [expr {$cr + 1.5 + $k * $drop_pitch}]

    # VSS from the core's rail at both ends
    lassign [dict get $core vss] vx1 vy1 vx2 vy2
    foreach x [list [expr {$vx1 + $vss_width}] [expr {$vx2 - $vss_width}]] {
        lappend risers [list VSS $x $vss_width [expr {$vy1 + 0.5}] row]
    }
    lappend row_nets VSS

    # periphery nets and the track of every net
    set below_nets {}
    foreach cell $periphery {
        foreach pin [dict get $results $cell pins] {
            lassign $pin net layer px py
            lassign [dict get $results $cell outline] - - - top
            if {$layer ne "Metal3" || abs($py - $top) > 1e-6} {
                error "lna_$cell leaves $net inside the cell, not on Metal3 at its top edge"
            }
            lappend below_nets $net
        }
    }
    set order [track_order [lsort -unique $row_nets] [lsort -unique [concat $below_nets VDD]]]
    set y [expr {$cb - $edge_gap}]
    set tracks [dict create]
    foreach net $order {
        set width [expr {$net in $supplies ? $supply_width : $signal_width}]
        dict set tracks $net [list [expr {$y - $width / 2.0}] $width]
        set y [expr {$y - $width - $track_space}]
    }
    set channel_top [expr {$cb - $edge_gap}]
    set channel_bottom [expr {$y + $track_space - $edge_gap}]

    # row risers as spans for the search, clear of each other
    set row_spans {}
    foreach riser $risers {
        lassign $riser net x width high
        set span [list $x $width [lindex [dict get $tracks $net] 0] $high]
        set k 0
        foreach other $row_spans {
            if {[clash $span $other]} {
                error "the core's risers of $net and [lindex $risers $k 0] come too close at x = [format %.2f $x] um"
            }
            incr k
        }
        lappend row_spans $span
    }

    # periphery cells under the channel, each shifted right until no riser
    # of it comes near a riser already placed on the same heights
    set cursor $cl
    set lows {}
    set instances {}
    foreach cell $periphery {
        set result [dict get $results $cell]
        lassign [dict get $result outline] left bottom right top
        set dy [expr {$channel_bottom - $top}]
        set placed 0
        for {set step 0} {$step < $cell_steps} {incr step} {
            set dx [expr {$cursor + $step * $cell_step - $left}]
            set free 1
            foreach pin [dict get $result pins] {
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
            error "no offset of lna_$cell within [expr {$cell_steps * $cell_step}] um keeps its risers clear of the others"
        }
        lappend instances [list lna_$cell $dx $dy]
        lappend parts [list lna_$cell [expr {($right - $left) * ($top - $bottom)}]]
        foreach pin [dict get $result pins] {
            lassign $pin net layer px py width
            set x [expr {$px + $dx}]
            lappend risers [list $net $x $width $channel_bottom below]
            lappend row_spans [list $x $width $channel_bottom [lindex [dict get $tracks $net] 0]]
        }
        lappend lows [expr {$bottom + $dy}]
        set cursor [expr {$right + $dx + $cell_gap}]
    }
    set lna_left [expr {min($cl, [lindex $instances 0 1] + [lindex [dict get $results [lindex $periphery 0] outline] 0])}]
    set lna_right [expr {max($cursor - $cell_gap, $drops_right + $vdd_drop + 2.0)}]
    set lna_top $ct
    set lna_bottom [tcl::mathfunc::min {*}$lows]

    # core and periphery instances
    lappend ::fan::place::records [list inst lna_core [file join $gds_folder lna_core.gds] 0.000 0.000 0 0]
    foreach inst $instances {
        lassign $inst name dx dy
        lappend ::fan::place::records [list inst $name [file join $gds_folder $name.gds] \
            [::fan::place::num $dx] [::fan::place::num $dy] 0 0]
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

    # VDD: a TopMetal2 strap over the core's rail, joined at both ends and
    # along it, and its drop right of the core down to the VDD track
    lassign [dict get $core vdd] dx1 dy1 dx2 dy2
    set vdd_y [expr {($dy1 + $dy2) / 2.0}]
    set drop_x [expr {$drops_right + 1.0 + $vdd_drop / 2.0}]
    lassign [dict get $tracks VDD] track_y track_width
    ::fan::place::box TopMetal2.drawing $dx1 [expr {$vdd_y - $vdd_width / 2.0}] \
        [expr {$drop_x + $vdd_drop / 2.0}] [expr {$vdd_y + $vdd_width / 2.0}]
    ::fan::place::box TopMetal2.drawing [expr {$drop_x - $vdd_drop / 2.0}] [expr {$track_y - $track_width / 2.0}] \
        [expr {$drop_x + $vdd_drop / 2.0}] [expr {$vdd_y + $vdd_width / 2.0}]
    set count [expr {max(1, int(($dx2 - $dx1 - 2.0) / $via_pitch))}]
    for {set k 0} {$k <= $count} {incr k} {
        set x [expr {$dx1 + 1.0 + $k * ($dx2 - $dx1 - 2.0) / $count}]
        ::fan::place::via TopMetal1 TopMetal2 $x $vdd_y 1 1
    }
    ::fan::place::via Metal4 TopMetal2 $drop_x $track_y 2 2
    ::fan::place::port TopMetal2 $drop_x [expr {$vdd_y - 0.5}] VDD
    dict lappend spans VDD $drop_x

    # pins of the top cell: the controls at the left edge, VSS on the
    # core's rail under the footer, where the stage current returns, RFIN
    # and RFOUT where the core leaves them
    set missing [lmap net {EN PD GAIN VSS} {expr {[dict exists $tracks $net] ? [continue] : $net}}]
    if {[llength $missing]} {
        error "no cell reaches the pins [join $missing {, }] of lna"
    }
    lassign [dict get $core footer] fx1 fx2
    ::fan::place::port Metal3 [expr {($fx1 + $fx2) / 2.0}] [expr {($vy1 + $vy2) / 2.0}] VSS
    foreach net {EN PD GAIN} {
        lassign [dict get $tracks $net] track_y track_width
        dict lappend spans $net $lna_left
        ::fan::place::port Metal4 [expr {$lna_left + 0.3}] $track_y $net
    }
    foreach pin $core_pins {
        lassign $pin net layer x y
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
    set missing [lmap net {RFIN RFOUT} {expr {$net in [lmap pin $core_pins {lindex $pin 0}] ? [continue] : $net}}]
    if {[llength $missing]} {
        error "the core leaves no pin [join $missing {, }] for lna"
    }

    set width [expr {$lna_right - $lna_left}]
    set height [expr {$lna_top - $lna_bottom}]
    lappend parts [list channel [expr {$width * ($channel_top - $channel_bottom + 2.0 * $edge_gap)}]]
    set used [::tcl::mathop::+ {*}[lmap part $parts {lindex $part 1}]]
    lappend parts [list space [expr {$width * $height - $used}]]
    set header [list "# Generated by 'fanlnasizer place' from lna_core and the periphery cells; do not edit." \
        "# inst CELL GDS X Y ROTATION MIRROR, box LAYER X1 Y1 X2 Y2," \
        "# via FROM TO X Y COLUMNSxROWS, label LAYER X Y TEXT" \
        "cell lna"]
    set place [join [concat $header [lmap record $::fan::place::records {join $record " "}]] "\n"]
    return [dict create place $place width $width height $height area [expr {$width * $height}] \
        parts $parts outline [list $lna_left $lna_bottom $lna_right $lna_top] tracks $tracks]
}

# The netlist of lna for the kit's KLayout LVS: the devices and isolboxes
# of the cells' KLayout netlists, which carry the LNA's own net names,
# under the ports of the LNA's netlist at path.
proc ::fan::assemble::klayout_netlist {path cells} {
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
    foreach text $cells {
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
