# ============================================================================
#  core_rows.tcl      device rows, rails and band of the RF core
# ============================================================================

# ----------------------------------------------------------------------------
#  Rows, band and rails
# ----------------------------------------------------------------------------

# Draws both device rows, their rings, the band and the rails, and returns
# the geometry that the blocks and the channel join: every slot's
# terminals, the line spans of the band and the x of the rows' ends.
proc ::fan::core::draw_rows {roles order} {
    variable ring_gap
    variable ring_width
    variable ring_ext
    variable line_width
    variable rail_width
    variable rail_gap
    variable resistor_gap
    set columns [columns $roles $order]
    lassign [place_columns $columns] nmos pmos row_right
    set h [heights $nmos $pmos $roles]
    set ring_left [expr {-$ring_gap - $ring_width}]
    set ring_right [expr {$row_right + $ring_gap}]

    # RF stands in the band left of the first column, RD right of the last
    set rf_x [expr {$ring_left + $ring_width + $ring_gap}]
    set rd [dict get $roles feedback RD]
    set rd_x [expr {$row_right + $ring_gap}]
    set ring_right [expr {$rd_x + [dict get $rd w] + $ring_gap}]

    # slots
    set terminals [dict create]
    foreach entry $nmos {
        dict set terminals [dict get $entry slot device name] \
            [draw_slot [dict get $entry slot] [dict get $entry size] [dict get $entry inner] 0.0 up]
    }
    foreach entry $pmos {
        dict set terminals [dict get $entry slot device name] \
            [draw_slot [dict get $entry slot] [dict get $entry size] [dict get $entry inner] [dict get $h well] down]
    }

    # guard rings: a ladder of the NMOS row, the band and the PMOS row
    set low [dict get $h ring_low]
    set mid [dict get $h ring_mid]
    set band [dict get $h ring_band]
    set top [dict get $h ring_top]
    ring_v $ring_left $low [expr {$top + $ring_width}]
    ring_v [expr {$ring_right}] $low [expr {$top + $ring_width}]
    set inner_left [expr {$ring_left + $ring_width}]
    foreach y [list $low $mid $band $top] {
        ring_h $inner_left $ring_right $y
    }
    foreach entry [lrange $nmos 1 end] {
        ring_v [expr {[dict get $entry left] - $ring_gap - $ring_width}] [expr {$low + $ring_width}] $mid
    }
    foreach entry [lrange $pmos 1 end] {
        ring_v [expr {[dict get $entry left] - $ring_gap - $ring_width}] [expr {$band + $ring_width}] $top
    }

    # band: the VSS shield over the ring's middle bar, joined to it
    set x_left [expr {$inner_left + 0.2}]
    set x_right [expr {$ring_right - 0.2}]
    set shield [dict get $h shield]
    hline Metal3 $x_left $x_right $shield 0.50
    ::fan::place::label Metal3.text [expr {$x_left + 0.5}] $shield VSS

    # NMOS gates: the array's on the X line, the others up to their line
    set spans [dict create]
    set yS [dict get $h S]
    set yT [dict get $h T]
    set gate_y {}
    foreach entry $nmos {
        set slot [dict get $entry slot]
        set t [dict get $terminals [dict get $slot device name]]
        set net [lindex [dict get $slot device nodes] 1]
        lassign [dict get $t gate] gx1 gx2 gy
        # the gate leaves at an end of its strap that leaves at least one
        # drain strip 0.6 um clear for the drain's own lead, or past the
        # strap's left end over the dummy
        set drains [lmap k [dict get $t up] {lindex [dict get $t strips] $k}]
        set x ""
        foreach candidate [list [expr {$gx1 + 0.15}] [expr {$gx2 - 0.15}] [expr {$gx1 - 0.75}]] {
            if {[tcl::mathfunc::max {*}[lmap drain $drains {expr {abs($drain - $candidate)}}]] >= 0.6} {
                set x $candidate
                break
            }
        }
        if {$x eq ""} {
            error "[dict get $slot device name]: no place on its gate strap clear of its drains"
        }
        if {$x < $gx1} {
            ::fan::place::box Metal1.drawing [expr {$x - 0.15}] [expr {$gy - 0.13}] $gx1 [expr {$gy + 0.13}]
        }
        if {$net eq "X"} {
            stack Metal1 Metal3 $x $gy
            lappend gate_y $gy
            dict lappend spans X $x
            continue
        }
        set y [expr {$net eq "S" ? $yS : $yT}]
        ::fan::place::via Metal1 Metal2 $x $gy
        vline Metal2 $x $gy $y 0.30
        note $net metal2 0.30 [expr {abs($y - $gy)}]
        line_via $x $y
        dict lappend spans $net $x
    }

    # drains to their lines on Metal2, NMOS up and PMOS down, each on the
    # rightmost drain strip that stands clear of the gates' verticals
    foreach entry [concat $nmos $pmos] {
        set slot [dict get $entry slot]
        set name [dict get $slot device name]
        set t [dict get $terminals $name]
        set net [lindex [dict get $slot device nodes] 0]
        set x [drain_x $t [concat {*}[dict values [dict remove $spans $net]]]]
        set y [expr {$net eq "S" ? $yS : $yT}]
        vline Metal2 $x [lindex [dict get $t drain] 2] $y 0.30
        note $net metal2 0.30 [expr {abs($y - [lindex [dict get $t drain] 2])}]
        line_via $x $y
        dict lappend spans $net $x
    }

    set x_line [lindex $gate_y 0]

    # shield vias where no Metal2 crosses the shield
    set crossings [concat {*}[dict values $spans]]
    set last -1e9
    for {set x [expr {$x_left + 0.8}]} {$x < $x_right - 0.8} {set x [expr {$x + 0.5}]} {
        if {$x - $last < 8.0} {
            continue
        }
        if {[clear_of $x $crossings 1.2]} {
            ::fan::place::via Metal1 Metal3 $x $shield 3 1
            set last $x
        }
    }

    # RF between the X bus side and Y, RD between S and RFOUT
    set rf [dict get $roles feedback RF]
    set rf_y [expr {$yT - [dict get $rf l] - 0.28}]
    ::fan::place::pcell [dict get $rf name] rppd $rf_x $rf_y 0 \
        [dict create w [format %gu [dict get $rf w]] l [format %gu [dict get $rf l]]]
    set rf_c [expr {$rf_x + [dict get $rf w] / 2.0}]
    stack Metal1 Metal3 $rf_c $yT
    dict lappend spans Y $rf_c
    set rf_low [expr {$rf_y - 0.28}]
    ::fan::place::via Metal1 Metal2 $rf_c $rf_low
    set rd_y [expr {$yS + 0.28}]
    ::fan::place::pcell [dict get $rd name] rppd $rd_x $rd_y 0 \
        [dict create w [format %gu [dict get $rd w]] l [format %gu [dict get $rd l]]]
    set rd_c [expr {$rd_x + [dict get $rd w] / 2.0}]
    stack Metal1 Metal3 $rd_c $yS
    stack Metal1 Metal3 $rd_c [expr {$rd_y + [dict get $rd l] + 0.28}]
    dict lappend spans S $rd_c
    dict lappend spans RFOUT $rd_c

    return [dict create nmos $nmos pmos $pmos h $h terminals $terminals ring_left $ring_left \
        ring_right [expr {$ring_right + $ring_width}] row_right $row_right rf_x $rf_x rd_x $rd_x columns $columns \
        spans $spans x_line $x_line rf_low [list $rf_c $rf_low] inner_left $inner_left]
}

# ----------------------------------------------------------------------------
#  Power wiring
# ----------------------------------------------------------------------------

# The footer as two tiles stacked under the VSSS rail, MFT1 on top with
# its drains under the rail and its sources on NFT, MFT2 below with its
# drains on NFT and its sources on VSS.  Returns the footer's outline and
# the VSS rail's top.
proc ::fan::core::draw_footer {roles rows} {
    variable ring_gap
    variable ring_width
    variable rail_gap
    variable rail_width
    set h [dict get $rows h]
    lassign [lsort -index 1 [lmap device [dict get $roles footer] {list $device [dict get $device name]}]] one two
    set upper [lindex $one 0]
    set lower [lindex $two 0]
    set size [slot_size [dict create device $upper dummies 0]]
    set width [dict get $size width]
    set finger [dict get $size finger]
    set fx [expr {[dict get $rows row_right] / 2.0 - $width / 2.0}]
    set ring_top [expr {[dict get $h vsss_low] - $rail_gap - $ring_width}]
    set y1 [expr {$ring_top - $ring_gap - $finger - 0.52}]
    set y2 [expr {$y1 - 0.75 - 0.50 - $finger - 0.52}]
    set right [expr {$fx + $width}]
    set eni_x [expr {$right + 0.90}]

    foreach device [list $upper $lower] ty [list $y1 $y2] {
        set ng [dict get $device ng]
        set geom [::fan::place::mos [dict get $device name] nmos $fx $ty $finger [dict get $device l] $ng]
        lassign [::fan::stages::strip_roles $ng 0] down up
        ::fan::place::rail $geom $down [expr {$fx - 0.10}] [expr {$right + 0.10}]
        foreach layer {Metal2 Metal3} {
            ::fan::place::box $layer.drawing [expr {$fx - 0.10}] [expr {$ty - 0.75}] [expr {$right + 0.10}] [expr {$ty - 0.25}]
        }
        rail_row [expr {$fx - 0.10}] [expr {$right + 0.10}] [expr {$ty - 0.50}]
        set strap [::fan::place::gate_strap $geom 0 [expr {$ng - 1}]]
        set bar [::fan::place::strip_bar $geom $up [expr {$ty + $finger - 0.45}]]
        ::fan::place::box Metal1.drawing [dict get $strap x2] [expr {[dict get $strap y] - 0.13}] \
            [expr {$eni_x + 0.15}] [expr {[dict get $strap y] + 0.13}]
        ::fan::place::via Metal1 Metal2 $eni_x [dict get $strap y]
        lappend eni_ys [dict get $strap y]
        dict set bars $ty [list [dict get $bar x1] [dict get $bar x2] [dict get $bar y]]
    }

    # drains of MFT1 up into the VSSS rail, NFT from MFT2's drains to
    # MFT1's source rail, sources of MFT2 down to the VSS rail
    lassign [dict get $bars $y1] bx1 bx2 by
    ::fan::place::box Metal2.drawing $bx1 [expr {$by - 0.15}] $bx2 [expr {[dict get $h vsss_low] + 0.5}]
    lassign [dict get $bars $y2] bx1 bx2 by
    ::fan::place::box Metal2.drawing $bx1 [expr {$by - 0.15}] $bx2 [expr {$y1 - 0.25}]
    ::fan::place::label Metal2.text [expr {($bx1 + $bx2) / 2.0}] [expr {$y1 - 0.50}] NFT
    vline Metal2 $eni_x [lindex $eni_ys 0] [lindex $eni_ys 1] 0.30

    # ring around the footer, tied to VSS through MFT2's source plate
    set gx1 [expr {$fx - $ring_gap - $ring_width}]
    set gx2 [expr {$eni_x + 0.15 + $ring_gap}]
    set gy1 [expr {$y2 - 0.75 - $ring_gap - $ring_width}]
    ring_box $gx1 $gy1 $gx2 $ring_top
    set vss_high [expr {$gy1 - $rail_gap}]
    ::fan::place::box Metal3.drawing [expr {$fx - 0.10}] [expr {$vss_high - 0.5}] [expr {$right + 0.10}] [expr {$y2 - 0.25}]
    for {set x [expr {$fx + 0.6}]} {$x < $right - 0.6} {set x [expr {$x + 4.0}]} {
        ::fan::place::via Metal1 Metal3 $x [expr {$gy1 + $ring_width / 2.0}] 3 1
    }

    # ENI leaves at the footer's right
    set eni_y [expr {([lindex $eni_ys 0] + [lindex $eni_ys 1]) / 2.0}]
    return [dict create vss_high $vss_high vss_low [expr {$vss_high - $rail_width}] eni [list $eni_x $eni_y] \
        left $gx1 right [expr {$gx2 + $ring_width}]]
}

# Rails, source straps, body stacks and the isolbox ties.  Returns the
# pins of the body nets {net layer x y} and the spine's x.
proc ::fan::core::draw_power {rows footer} {
    variable ring_width
    variable rail_width
    set h [dict get $rows h]
    set terminals [dict get $rows terminals]
    set left [dict get $rows ring_left]
    set right [dict get $rows ring_right]
    set spine [expr {$right + 1.5}]
    set bottom [dict get $footer vss_low]
    set pins {}

    # VSSS rail on Metal2 and Metal3, NMOS sources down into it
    foreach layer {Metal2 Metal3} {
        ::fan::place::box $layer.drawing $left [dict get $h vsss_low] $right [dict get $h vsss_high]
    }
    rail_vias $left $right [dict get $h vsss_low] [dict get $h vsss_high]
    ::fan::place::port Metal3 [expr {$left + 1.0}] [expr {([dict get $h vsss_low] + [dict get $h vsss_high]) / 2.0}] VSSS
    foreach entry [dict get $rows nmos] {
        set t [dict get $terminals [dict get $entry slot device name]]
        lassign [dict get $t source] x1 x2 y1 y2
        ::fan::place::box Metal3.drawing $x1 [expr {[dict get $h vsss_high] - 0.5}] $x2 $y2
    }

    # VDD rail on Metal5 and TopMetal1, PMOS sources up into it
    set vdd_y [expr {([dict get $h vdd_low] + [dict get $h vdd_high]) / 2.0}]
    foreach layer {Metal5 TopMetal1} {
        ::fan::place::box $layer.drawing $left [dict get $h vdd_low] [expr {$spine + 1.0}] [dict get $h vdd_high]
    }
    foreach x [list [expr {$left + 1.0}] $spine] {
        ::fan::place::via Metal5 TopMetal1 $x $vdd_y
    }
    ::fan::place::port TopMetal1 [expr {$left + 1.0}] $vdd_y VDD
    ::fan::place::port TopMetal1 [expr {$spine}] $vdd_y VDD
    foreach entry [dict get $rows pmos] {
        strap_up [dict get $terminals [dict get $entry slot device name] source] $vdd_y
    }

    # NMOS bodies down to the bottom edge on Metal4, the tiles of one body
    # joined below the VSS rail on Metal5, each body on a level of its own
    set body_xs [dict create]
    foreach entry [dict get $rows nmos] {
        set slot [dict get $entry slot]
        set t [dict get $terminals [dict get $slot device name]]
        set body [dict get $t body]
        if {[dict size $body] == 0} {
            continue
        }
        set net [lindex [dict get $slot device nodes] 3]
        set x [dict get $body x]
        stack Metal1 Metal4 $x [dict get $body y]
        dict lappend body_xs $net [list $x [dict get $body y]]
    }
    set level [expr {$bottom - 1.0}]
    dict for {net points} $body_xs {
        set low $bottom
        if {[llength $points] > 1} {
            set low $level
            set xs [lmap point $points {lindex $point 0}]
            hline Metal5 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $level 0.40
            foreach x $xs {
                ::fan::place::via Metal4 Metal5 $x $level
            }
            set level [expr {$level - 1.0}]
        }
        foreach point $points {
            lassign $point x y
            vline Metal4 $x $y [expr {$low + 0.15}] 0.30
        }
        lassign [lindex $points 0] x
        lappend pins [list $net Metal4 $x $low]
    }

    # isolbox rings tied to VDD through a Metal2 line and the Metal5 spine
    set ties [lmap entry [dict get $rows nmos] {
        set t [dict get $terminals [dict get $entry slot device name]]
        expr {[dict exists $t tie] ? [dict get $t tie] : [continue]}
    }]
    set tie_y [lindex $ties 0 1]
    hline Metal2 [lindex $ties 0 0] $spine $tie_y 0.30
    stack Metal2 Metal5 $spine $tie_y
    vline Metal5 $spine $tie_y [dict get $h vdd_low] 1.00

    # guard rings to the VSS rail at the left end
    set x [expr {$left + $ring_width / 2.0}]
    set y [expr {[dict get $h ring_low] + $ring_width / 2.0}]
    stack Metal1 Metal4 $x $y
    vline Metal4 $x $y [expr {[dict get $footer vss_high] - 1.0}] 0.30
    ::fan::place::via Metal3 Metal4 $x [expr {[dict get $footer vss_high] - 1.0}]

    # VSS rail along the bottom edge
    foreach layer {Metal2 Metal3} {
        ::fan::place::box $layer.drawing $left [dict get $footer vss_low] $spine [dict get $footer vss_high]
    }
    rail_vias $left $spine [dict get $footer vss_low] [dict get $footer vss_high]
    ::fan::place::port Metal3 [expr {$left + 2.0}] [expr {[dict get $footer vss_high] - 1.5}] VSS
    return [dict create pins $pins spine $spine low [expr {$level + 0.8}]]
}

# ----------------------------------------------------------------------------
#  Band lines
# ----------------------------------------------------------------------------

# The band's lines from the spans of each net: S on its own line, Y, Z and
# RFOUT one after another on the second, X on the array's gate straps.
# Each line is labelled at its left end.
proc ::fan::core::draw_lines {rows spans ends} {
    variable line_width
    set h [dict get $rows h]
    set lines {}
    foreach net {S Y Z RFOUT X} {
        if {![dict exists $spans $net]} {
            continue
        }
        set xs [dict get $spans $net]
        if {[dict exists $ends $net]} {
            lappend xs {*}[dict get $ends $net]
        }
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        set y [expr {$net eq "S" ? [dict get $h S] : ($net eq "X" ? [dict get $rows x_line] : [dict get $h T])}]
        hline Metal3 $x1 $x2 $y $line_width
        ::fan::place::label Metal3.text [expr {$x1 + 0.1}] $y $net
        lappend lines [list $net $x1 $x2 $y]
    }

    # floorplan notes: S and the track above it split where their
    # neighbours change, the shield below S
    set shield [dict get $h shield]
    set shield_space [expr {[dict get $h S] - $line_width / 2.0 - ($shield + 0.25)}]
    set track_space [expr {[dict get $h T] - [dict get $h S] - $line_width}]
    foreach line $lines {
        lassign $line net x1 x2 y
        if {$net eq "X"} {
            note X metal3 $line_width [expr {$x2 - $x1}]
            continue
        }
        set cuts [list $x1 $x2]
        set others [lmap other $lines {
            expr {[lindex $other 0] eq "X" || ($net eq "S") == ([lindex $other 0] eq "S") ? [continue] : $other}
        }]
        foreach other $others {
            foreach cut [lrange $other 1 2] {
                if {$cut > $x1 && $cut < $x2} {
                    lappend cuts $cut
                }
            }
        }
        set cuts [lsort -real -unique $cuts]
        for {set k 1} {$k < [llength $cuts]} {incr k} {
            set a [lindex $cuts $k-1]
            set b [lindex $cuts $k]
            set middle [expr {($a + $b) / 2.0}]
            set neighbours {}
            if {$net eq "S"} {
                lappend neighbours [list VSS $shield_space]
            }
            foreach other $others {
                if {$middle > [lindex $other 1] && $middle < [lindex $other 2]} {
                    lappend neighbours [list [lindex $other 0] $track_space]
                }
            }
            note $net metal3 $line_width [expr {$b - $a}] $neighbours
        }
    }

    # lines of one track must not touch
    set track [lsort -real -index 1 [lsearch -all -inline -regexp -index 0 $lines {^(Y|Z|RFOUT)$}]]
    for {set k 1} {$k < [llength $track]} {incr k} {
        lassign [lindex $track $k-1] one - end
        lassign [lindex $track $k] two start
        if {$start - $end < $line_width + 0.21} {
            error "$one and $two overlap on the band's second line ([format %.2f $end] against [format %.2f $start] um)"
        }
    }
    return $lines
}
