# ============================================================================
#  core_blocks.tcl      channel, input block, gain step and mirror of the core
# ============================================================================

# ----------------------------------------------------------------------------
#  PMOS gates and the channel
# ----------------------------------------------------------------------------

# x of the PMOS gate riser of a PMOS enclosure, and of the signal riser
# left of it, both in the ring cell's gap.
proc ::fan::core::riser_x {entry kind} {
    return [expr {[dict get $entry left] - ($kind eq "gate" ? 0.6 : 2.0)}]
}

# The first x from start in steps of step that stands 1.0 um clear of
# every riser, where a stack under the cap row leaves no Metal4 pad on a
# riser that passes its track.
proc ::fan::core::clear_x {start step risers} {
    for {set k 0} {$k < 40} {incr k} {
        set x [expr {$start + $k * $step}]
        if {[clear_of $x $risers 1.0]} {
            return $x
        }
    }
    error "no x from [format %.2f $start] um stands clear of the risers"
}

# Tracks for intervals {net x1 x2}: each net on the lowest track whose
# intervals end a pitch before it starts.  Returns net -> track index.
proc ::fan::core::tracks {intervals {first 0}} {
    variable track_pitch
    set ends {}
    set result [dict create]
    foreach interval [lsort -real -index 1 $intervals] {
        lassign $interval net x1 x2
        set chosen -1
        for {set k 0} {$k < [llength $ends]} {incr k} {
            if {[lindex $ends $k] < $x1 - $track_pitch - 0.3} {
                set chosen $k
                break
            }
        }
        if {$chosen < 0} {
            lappend ends $x2
            set chosen [expr {[llength $ends] - 1}]
        } else {
            lset ends $chosen $x2
        }
        dict set result $net [expr {$first + $chosen}]
    }
    return $result
}

# The channel above the VDD rail and the cap row above it: the coupling
# capacitors of C1, L, C2 and D with their gate pairs, and the gate pairs
# of A and B, whose capacitors stand in the input block.  Every PMOS gate
# rises on Metal4 beside its well, every body on Metal2, and the signals
# Y, Z and S rise from the band to their capacitors' top plates.  Returns
# the x that each band line must reach and the channel's pins.
proc ::fan::core::draw_channel {roles rows ports} {
    variable track_pitch
    variable cap_gap
    variable line_width
    set h [dict get $rows h]
    set terminals [dict get $rows terminals]
    set pmos [dict get $rows pmos]
    set x_end [dict get $rows ring_right]
    set base [expr {[dict get $h vdd_high] + 2.7}]
    set ends [dict create]

    # PMOS gates: a Metal4 jog from the strap to the riser
    set risers {}
    set gate_rise [dict create]
    foreach entry $pmos {
        set slot [dict get $entry slot]
        set name [dict get $slot device name]
        set net [lindex [dict get $slot device nodes] 1]
        lassign [dict get $terminals $name gate] gx1 - gy
        set x [expr {$gx1 + 0.15}]
        stack Metal1 Metal4 $x $gy
        set rx [riser_x $entry gate]
        hline Metal4 $rx $x $gy 0.30
        note $net metal4 0.30 [expr {abs($x - $rx)}]
        ::fan::place::label Metal4.text [expr {($rx + $x) / 2.0}] $gy $net
        dict set gate_rise $net [list $rx $gy]
        lappend risers [list $net $rx $gy]
    }

    # signal risers: Y at C1, Z at L, S at D
    set signal_rise [dict create]
    foreach {stage net} {C1 Y L Z D S} {
        set entry [lsearch -inline -index 1 [lmap e $pmos {list $e [dict get $e stage]}] $stage]
        if {$entry eq ""} {
            continue
        }
        set rx [riser_x [lindex $entry 0] signal]
        set y [expr {$net eq "S" ? [dict get $h S] : [dict get $h T]}]
        ::fan::place::via Metal3 Metal4 $rx $y
        dict lappend ends $net $rx
        dict set signal_rise $net [list $rx $y]
        lappend risers [list $net $rx $y]
    }

    # cap row: gate pairs of A and B, then each stage's pair and capacitor
    set items {}
    foreach entry $pmos {
        set stage [dict get $entry stage]
        set pg [lindex [dict get $entry slot device nodes] 1]
        lappend items [list pair $stage [expr {[riser_x $entry gate] - 0.5}] $pg]
        set caps [lmap {name device} [dict get $roles caps] {
            expr {[lindex [dict get $device nodes] 1] eq $pg && $stage ni {A B} ? $device : [continue]}
        }]
        foreach device $caps {
            lappend items [list cap $device 0.0 $pg]
        }
    }
    set placed {}
    set x -1e9
    foreach item $items {
        lassign $item kind what desired pg
        if {$kind eq "pair"} {
            set devices [dict get $roles gate_pairs $what]
            set width [expr {[llength $devices] * 0.5 + ([llength $devices] - 1) * 1.1}]
        } else {
            set width [dict get $what w]
        }
        set x [expr {max($desired, $x + $cap_gap)}]
        lappend placed [list $kind $what $x $width $pg]
        set x [expr {$x + $width + ($kind eq "cap" ? 0.6 : 0.0)}]
    }

    # drops from the cap row: pair ends on Metal2, capacitor plates by
    # their own straps
    set drops {}
    set riser_xs [lmap riser $risers {lindex $riser 1}]
    foreach item $placed {
        lassign $item kind what x width pg
        if {$kind eq "pair"} {
            lappend drops [list pair $what $x $pg]
        } else {
            set signal [lindex [dict get $what nodes] 0]
            set sx [clear_x [expr {$x + 1.5}] 0.5 $riser_xs]
            set px [clear_x [expr {$x + [dict get $what w] - 1.5}] -0.5 $riser_xs]
            if {$px - $sx < 3.5} {
                error "[dict get $what name]: no room under it for both plates' stacks clear of the risers"
            }
            lappend drops [list top $what $sx $signal]
            lappend drops [list plate $what $px $pg]
            dict set stack_x [dict get $what name] [list $sx $px]
        }
    }

    # intervals of every net in the channel; bodies and PB run to the
    # right end, where they are pins
    set intervals {}
    set net_xs [dict create]
    foreach riser $risers {
        dict lappend net_xs [lindex $riser 0] [lindex $riser 1]
    }
    set pair_x [dict create]
    foreach drop $drops {
        lassign $drop kind what x net
        if {$kind eq "pair"} {
            dict set pair_x $what $x
            dict lappend net_xs $net [expr {$x + 1.85}]
            dict lappend net_xs PB [expr {$x + 0.25}]
        } else {
            dict lappend net_xs $net $x
        }
    }
    dict lappend net_xs PB $x_end
    set bodies {}
    foreach entry $pmos {
        set t [dict get $terminals [dict get $entry slot device name]]
        set net [lindex [dict get $entry slot device nodes] 3]
        lappend bodies [list $net [dict get $t body x] [dict get $t body y]]
    }
    set body_tracks [tracks [lmap body $bodies {list [lindex $body 0] [lindex $body 1] $x_end}]]
    set others [lmap {net xs} $net_xs {
        list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }]
    set first [expr {[tcl::mathfunc::max {*}[dict values $body_tracks]] + 1}]
    set other_tracks [tracks $others $first]
    set track_y [dict create]
    dict for {net k} [dict merge $body_tracks $other_tracks] {
        dict set track_y $net [expr {$base + $k * $track_pitch}]
    }
    set top_track [tcl::mathfunc::max {*}[dict values $track_y]]
    set row_y [expr {$top_track + 2.6}]

    # tracks
    dict for {net xs} $net_xs {
        hline Metal3 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] [dict get $track_y $net] $line_width
        note $net metal3 $line_width [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]
    }
    set pins {}
    foreach body $bodies {
        lassign $body net bx by
        set y [dict get $track_y $net]
        ::fan::place::via Metal1 Metal2 $bx $by
        vline Metal2 $bx $by $y 0.30
        ::fan::place::via Metal2 Metal3 $bx $y
        hline Metal3 $bx $x_end $y $line_width
        ::fan::place::label Metal3.text [expr {$x_end - 0.2}] $y $net
        lappend pins [list $net Metal3 [expr {$x_end - 0.2}] $y]
    }
    set y [dict get $track_y PB]
    ::fan::place::label Metal3.text [expr {$x_end - 0.2}] $y PB
    lappend pins [list PB Metal3 [expr {$x_end - 0.2}] $y]

    # risers up to their tracks
    foreach riser $risers {
        lassign $riser net rx ry
        set y [dict get $track_y $net]
        vline Metal4 $rx $ry $y 0.30
        note $net metal4 0.30 [expr {abs($y - $ry)}]
        ::fan::place::via Metal3 Metal4 $rx $y
    }

    # cap row
    set cap_y [expr {$row_y + 0.9}]
    foreach item $placed {
        lassign $item kind what x width pg
        if {$kind eq "pair"} {
            set devices [dict get $roles gate_pairs $what]
            lassign [::fan::stages::draw_bank $devices $ports $x [expr {$row_y + 1.7}]] bank_terminals
            foreach terminal $bank_terminals {
                lassign $terminal net tx ty
                set y [dict get $track_y $net]
                vline Metal2 $tx $ty $y 0.30
                ::fan::place::via Metal2 Metal3 $tx $y
            }
            continue
        }
        set name [dict get $what name]
        set w [dict get $what w]
        set l [dict get $what l]
        ::fan::place::pcell $name cmim $x $cap_y 0 [dict create w [format %gu $w] l [format %gu $l]]
        lassign [dict get $what nodes] signal plate
        lassign [dict get $stack_x $name] sx px
        set y [dict get $track_y $signal]
        ::fan::place::via Metal3 TopMetal1 $sx $y 2 2
        ::fan::place::box TopMetal1.drawing [expr {$sx - 0.9}] [expr {$y - 0.9}] [expr {$sx + 0.9}] [expr {$cap_y + 1.5}]
        set y [dict get $track_y $plate]
        ::fan::place::via Metal3 Metal5 $px $y 2 2
        ::fan::place::box Metal5.drawing [expr {$px - 0.5}] [expr {$y - 0.4}] [expr {$px + 0.5}] [expr {$cap_y - 0.1}]
    }
    set top [expr {$cap_y + [tcl::mathfunc::max 19.9 {*}[lmap item $placed {
        expr {[lindex $item 0] eq "cap" ? [dict get [lindex $item 1] l] + 0.6 : [continue]}
    }]]}]
    return [dict create ends $ends pins $pins gate_rise $gate_rise top $top \
        right [tcl::mathfunc::max $x_end {*}[lmap item $placed {expr {[lindex $item 2] + [lindex $item 3] + 0.6}}]]]
}

# ----------------------------------------------------------------------------
#  Input block
# ----------------------------------------------------------------------------

# CIN and the PMOS coupling capacitors of A and B in a block left of the
# X bus, which runs up the core's left edge from the array's gate line.
# The lower plates of CCA and CCB (PGA and PGB) run on Metal4 to the gates
# of MPA and MPB: the first PMOS of the array on the strap's height, the
# second 0.8 um below it.  Returns the bus's x and the block's left edge.
proc ::fan::core::draw_input {roles rows channel} {
    variable line_width
    set h [dict get $rows h]
    set caps [dict get $roles caps]
    set outer [lmap {name device} $caps {expr {[string match CIN* $name] ? $device : [continue]}}]
    set pmos [lrange [dict get $rows pmos] 0 1]
    set inner {}
    foreach entry $pmos {
        set pg [lindex [dict get $entry slot device nodes] 1]
        foreach {name device} $caps {
            if {[lindex [dict get $device nodes] 1] eq $pg} {
                lappend inner $device
            }
        }
    }
    set bus_x [expr {[dict get $rows ring_left] - 3.4}]
    set gate_y [lindex [dict get [dict get $channel gate_rise] [lindex [dict get [lindex $pmos 0] slot device nodes] 1]] 1]
    set centre [expr {([dict get $rows x_line] + $gate_y) / 2.0}]

    # try both orders of the lower-plate leads, keeping one whose lines
    # cross no other lead
    set nets [lmap entry $pmos {lindex [dict get $entry slot device nodes] 1}]
    set ys [list $gate_y [expr {$gate_y - 0.8}]]
    set ends [lmap entry $pmos {riser_x $entry gate}]
    set chosen {}
    set trials {}
    foreach caps_order [list $inner [lreverse $inner]] {
        foreach xs [list [list [expr {$bus_x + 1.2}] [expr {$bus_x + 2.2}]] [list [expr {$bus_x + 2.2}] [expr {$bus_x + 1.2}]]] {
            lappend trials [list $caps_order $xs]
        }
    }
    foreach trial $trials {
        lassign $trial caps_order xs
        set saved $::fan::place::records
        set trunk [dict create [lindex $nets 0] [lindex $xs 0] [lindex $nets 1] [lindex $xs 1]]
        set result [::fan::core::draw_block [concat $outer $caps_order] [llength $outer] $bus_x $centre $trunk]
        set leads [lindex $result 5]
        set clash 0
        foreach k {0 1} j {1 0} {
            set line_y [lindex $ys $k]
            set x1 [lindex $xs $k]
            set x2 [lindex $ends $k]
            set vx [lindex $xs $j]
            set lead_y [lindex [dict get $leads [lindex $nets $j]] 0]
            set low [expr {min($lead_y, [lindex $ys $j]) - 0.6}]
            set high [expr {max($lead_y, [lindex $ys $j]) + 0.6}]
            if {$vx > $x1 && $vx < $x2 && $line_y > $low && $line_y < $high} {
                set clash 1
            }
        }
        if {!$clash} {
            set chosen [list $xs $result]
            break
        }
        set ::fan::place::records $saved
    }
    if {$chosen eq ""} {
        error "the leads of [join $nets { and }] cross in every order"
    }
    lassign $chosen xs result
    lassign $result straps block_left block_bottom block_top outer_pin leads
    foreach k {0 1} {
        set net [lindex $nets $k]
        set x [lindex $xs $k]
        set lead_y [lindex [dict get $leads $net] 0]
        set y [lindex $ys $k]
        vline Metal4 $x $lead_y $y 0.30
        hline Metal4 $x [lindex $ends $k] $y 0.30
        note $net metal4 0.30 [expr {abs($y - $lead_y) + abs([lindex $ends $k] - $x)}]
        if {$k == 1} {
            vline Metal4 [lindex $ends $k] $y $gate_y 0.30
        }
    }

    # X bus from the gate line to the capacitors' straps, RF's far end on it
    set x_line [dict get $rows x_line]
    lassign [dict get $rows rf_low] rf_x rf_y
    set low [tcl::mathfunc::min $x_line {*}$straps]
    set high [tcl::mathfunc::max $x_line $rf_y {*}$straps]
    vline Metal3 $bus_x [expr {$low - 0.3}] [expr {$high + 0.3}] 0.40
    note X metal3 0.40 [expr {$high - $low + 0.6}]
    ::fan::place::label Metal3.text $bus_x [expr {$high + 0.1}] X
    hline Metal2 $bus_x $rf_x $rf_y 0.30
    ::fan::place::via Metal2 Metal3 $bus_x $rf_y
    lassign $outer_pin net px py
    note $net metal5 1.00 [expr {$block_top - $block_bottom - 1.2}]
    ::fan::place::port Metal5 $px $py $net
    return [dict create bus_x $bus_x left $block_left bottom $block_bottom top $block_top \
        pins [list [list $net Metal5 $px $py]]]
}

# ----------------------------------------------------------------------------
#  Gain-step block
# ----------------------------------------------------------------------------

# The gain step right of the rows: CGS first under the band, where S
# ends, then RG under the S line with the hold resistors under it and MSWG
# beside them, and CGO at the block's right.  NGA runs on Metal5 from RG
# back to CGS, NGC on Metal5 from the switch on to CGO, and RFOUT ends at
# CGO's strap.  Returns the x that S and RFOUT must reach, the
# pins and the block's outline.
proc ::fan::core::draw_step {roles rows footer xr ports} {
    variable line_width
    set h [dict get $rows h]
    set yS [dict get $h S]
    set yT [dict get $h T]
    set rg [dict get $roles step RG]
    set switch [dict get $roles switch]
    set caps [dict get $roles caps]
    set cgs [lindex [lmap {name device} $caps {expr {[string match CGS* $name] ? $device : [continue]}}] 0]
    set cgo [lindex [lmap {name device} $caps {expr {[string match CGO* $name] ? $device : [continue]}}] 0]
    set ends [dict create]
    set pins {}

    # CGS first, under the band, where S ends
    set top_y [expr {$yS - 3.5}]
    set cap_x [expr {$xr + 0.6}]
    set cgs_y [expr {$top_y - [dict get $cgs l]}]
    ::fan::place::pcell [dict get $cgs name] cmim $cap_x $cgs_y 0 \
        [dict create w [format %gu [dict get $cgs w]] l [format %gu [dict get $cgs l]]]
    set xr [expr {$cap_x + [dict get $cgs w] + 0.6 + 2.0}]

    # RG: NGB on its upper head, NGA on its lower one
    set rg_w [dict get $rg w]
    set rg_y [expr {$yS - 1.5 - 0.28 - [dict get $rg l]}]
    ::fan::place::pcell [dict get $rg name] rppd $xr $rg_y 0 \
        [dict create w [format %gu $rg_w] l [format %gu [dict get $rg l]]]
    set rg_top [expr {$rg_y + [dict get $rg l] + 0.28}]
    set rg_low [expr {$rg_y - 0.28}]

    # hold resistors at the block's left under RG, their ends led up
    set holds [dict get $roles holds]
    set longest [tcl::mathfunc::max {*}[lmap device $holds {dict get $device l}]]
    set count [llength $holds]
    set bank_y [expr {$rg_low - 1.5 - 1.0 - ($count - 1) * 0.7 - $longest}]
    set start [llength $::fan::place::records]
    lassign [::fan::stages::draw_bank $holds $ports $xr $bank_y] bank_terminals bank_right
    set axis [expr {$bank_y + $longest / 2.0}]
    set heights [dict create]
    foreach device $holds {
        dict set heights [dict get $device name] [dict get $device l]
    }
    mirror $start $axis $heights
    set hold_x [dict create]
    set vss {}
    foreach terminal $bank_terminals {
        lassign $terminal net tx ty
        set ty [expr {2.0 * $axis - $ty}]
        if {$net eq "VSS"} {
            vline Metal2 $tx $ty [expr {[dict get $footer vss_high] - 0.5}] 0.30
            lappend vss $tx
        } else {
            dict set hold_x $net [list $tx $ty]
        }
    }

    # MSWG right of the holds, sources on NGC, drain on NGB, gate at its right
    set size [slot_size [dict create device $switch dummies 0]]
    set finger [dict get $size finger]
    set sx [expr {$bank_right + 1.7}]
    set sy [expr {$rg_low - 1.2 - 0.52 - $finger}]
    set ng [dict get $switch ng]
    set geom [::fan::place::mos [dict get $switch name] nmos $sx $sy $finger [dict get $switch l] $ng]
    lassign [::fan::stages::strip_roles $ng 0] down up
    set sright [expr {$sx + [dict get $size width]}]
    ::fan::place::rail $geom $down [expr {$sx - 0.10}] [expr {$sright + 0.10}]
    set strap [::fan::place::gate_strap $geom 0 [expr {$ng - 1}] 0.0 0.50]
    set bar [::fan::place::strip_bar $geom $up [expr {$sy + $finger - 0.45}]]

    # the switch lies far from the rings, so a tap under it ties the
    # substrate to the last VSS lead of the holds
    set tap_y [expr {$sy - 1.95}]
    ring_h [expr {$sx - 0.3}] [expr {$sright + 0.3}] $tap_y
    set vx [lindex [lsort -real $vss] end]
    set ty [expr {$tap_y + 0.3}]
    stack Metal1 Metal3 [expr {$sx + 0.1}] $ty
    hline Metal3 $vx [expr {$sx + 0.1}] $ty 0.30
    ::fan::place::via Metal2 Metal3 $vx $ty
    set gx [expr {$sright + 0.9}]
    ::fan::place::box Metal1.drawing [dict get $strap x2] [expr {[dict get $strap y] - 0.13}] \
        [expr {$gx + 0.15}] [expr {[dict get $strap y] + 0.13}]
    ::fan::place::via Metal1 Metal2 $gx [dict get $strap y]
    ::fan::place::box Metal2.drawing [expr {$gx - 0.25}] [expr {[dict get $strap y] - 0.25}] \
        [expr {$gx + 0.25}] [expr {[dict get $strap y] + 0.25}]
    ::fan::place::label Metal2.text $gx [dict get $strap y] GAIN
    lappend pins [list GAIN Metal2 $gx [dict get $strap y]]

    # NGB: RG's upper head, the switch's drain and its hold, led over the
    # hold's rows
    lassign [dict get $hold_x NGB] bx by
    set over [expr {$rg_low - 0.9}]
    set nx [expr {$sx - 0.8}]
    vline Metal2 $bx $by $over 0.30
    hline Metal2 $bx $nx $over 0.30
    ::fan::place::label Metal2.text [expr {($bx + $nx) / 2.0}] $over NGB
    ::fan::place::via Metal1 Metal2 $nx $rg_top
    vline Metal2 $nx $over $rg_top 0.30
    vline Metal2 $nx [dict get $bar y] $over 0.30
    hline Metal2 $nx [dict get $bar x2] [dict get $bar y] 0.30

    # NGC: the switch's sources and its hold on Metal3, on to CGO on Metal5
    lassign [dict get $hold_x NGC] cx cy
    set rail_y [expr {$sy - 0.50}]
    stack Metal1 Metal3 [expr {$sx + 0.05}] $rail_y
    hline Metal3 [expr {$sx + 0.05}] $cx $rail_y 0.30
    ::fan::place::via Metal2 Metal3 $cx $cy
    ::fan::place::box Metal2.drawing [expr {$cx - 0.2}] [expr {$cy - 0.2}] [expr {$cx + 0.2}] [expr {$cy + 0.2}]
    vline Metal3 $cx $rail_y $cy 0.30
    ::fan::place::via Metal3 Metal5 $cx $rail_y 2 2

    # CGO at the block's right
    set cgo_x [expr {max($xr + $rg_w, $gx + 0.5) + 2.5}]
    set cgo_y [expr {$top_y - [dict get $cgo l]}]
    ::fan::place::pcell [dict get $cgo name] cmim $cgo_x $cgo_y 0 \
        [dict create w [format %gu [dict get $cgo w]] l [format %gu [dict get $cgo l]]]

    # NGA on Metal5 from RG's lower head back to CGS
    set ax [expr {$xr + 0.8}]
    stack Metal1 Metal5 $ax $rg_low
    ::fan::place::box Metal5.drawing [expr {$cap_x + [dict get $cgs w]}] [expr {$rg_low - 0.4}] \
        [expr {$ax + 0.4}] [expr {$rg_low + 0.4}]
    note NGA metal5 0.80 [expr {$ax - $cap_x - [dict get $cgs w]}]
    ::fan::place::label Metal5.text $ax $rg_low NGA

    # NGC on Metal5 from the switch's sources on to CGO
    ::fan::place::box Metal5.drawing [expr {$cx - 0.5}] [expr {$rail_y - 0.5}] [expr {$cgo_x + 0.5}] [expr {$rail_y + 0.5}]
    note NGC metal5 1.00 [expr {$cgo_x - $cx}]
    note NGC metal3 0.30 [expr {abs($cx - $sx) + abs($cy - $rail_y)}]
    ::fan::place::label Metal5.text $cx $rail_y NGC

    # S and RFOUT down onto the top plates; RFOUT is a pin at its strap
    set right [expr {$cgo_x + [dict get $cgo w] + 1.6}]
    set s_x [expr {$cap_x + 2.0}]
    set o_x [expr {$cgo_x + 2.0}]
    ::fan::place::via Metal3 TopMetal1 $s_x $yS 2 2
    ::fan::place::box TopMetal1.drawing [expr {$s_x - 0.9}] [expr {$top_y - 1.5}] [expr {$s_x + 0.9}] [expr {$yS + 0.9}]
    ::fan::place::via Metal3 TopMetal1 $o_x $yT 2 2
    ::fan::place::box TopMetal1.drawing [expr {$o_x - 0.9}] [expr {$top_y - 1.5}] [expr {$o_x + 0.9}] [expr {$yT + 0.9}]
    set ny [expr {$cgs_y - 0.6}]
    dict set ends S $s_x
    dict set ends RFOUT [expr {$o_x + 0.4}]
    ::fan::place::port Metal3 [expr {$o_x + 0.4}] $yT RFOUT
    lappend pins [list RFOUT Metal3 [expr {$o_x + 0.4}] $yT]
    return [dict create ends $ends pins $pins right $right \
        bottom [expr {min($bank_y - 4.0, $ny - 0.5)}] top $yT]
}

# The capacitors of the gate bus in a block left of it, centred on height
# centre, filled column by column from the left: count outer ones, whose
# lower plates are joined on Metal5 and led to the block's left edge, then
# the inner ones, whose lower plates run on Metal5 to their trunks and so
# must stand in the rightmost column.  Each row's top plates are joined on
# TopMetal1 and strapped to the bus.  Returns the strap heights, the
# block's left, bottom and top, the outer pin {net x y} and the lead
# heights of each trunk net.
proc ::fan::core::draw_block {caps count bus_x centre trunk} {
    variable block_cap_gap
    variable block_gap
    set rows [expr {[llength $caps] > 1 ? 2 : 1}]
    set columns [expr {([llength $caps] + $rows - 1) / $rows}]

    # column widths, row heights and each row's shortest capacitor
    set widths [lrepeat $columns 0.0]
    set heights [lrepeat $rows 0.0]
    set shortest [lrepeat $rows 1e9]
    set index 0
    foreach device $caps {
        set column [expr {$index / $rows}]
        set row [expr {$index % $rows}]
        lset widths $column [expr {max([lindex $widths $column], [dict get $device w])}]
        lset heights $row [expr {max([lindex $heights $row], [dict get $device l])}]
        lset shortest $row [expr {min([lindex $shortest $row], [dict get $device l])}]
        incr index
    }
    set total_h [expr {[::tcl::mathop::+ {*}$heights] + ($rows - 1) * $block_cap_gap}]
    set total_w [expr {[::tcl::mathop::+ {*}$widths] + ($columns - 1) * $block_cap_gap}]
    set block_right [expr {$bus_x - $block_gap}]
    set block_left [expr {$block_right - $total_w}]
    set block_bottom [expr {$centre - $total_h / 2.0}]

    # origins
    set xs {}
    set x $block_left
    foreach width $widths {
        lappend xs $x
        set x [expr {$x + $width + $block_cap_gap}]
    }
    set ys {}
    set y $block_bottom
    foreach height $heights {
        lappend ys $y
        set y [expr {$y + $height + $block_cap_gap}]
    }

    # capacitors, inner lower plates led right to their trunks
    set leads [dict create]
    set index 0
    set outer_net ""
    foreach device $caps {
        set column [expr {$index / $rows}]
        set row [expr {$index % $rows}]
        set cx [lindex $xs $column]
        set cy [lindex $ys $row]
        set w [dict get $device w]
        set l [dict get $device l]
        ::fan::place::pcell [dict get $device name] cmim $cx $cy 0 \
            [dict create w [format %gu $w] l [format %gu $l]]
        set bottom_net [lindex [dict get $device nodes] 1]
        if {$index >= $count} {
            if {$column != $columns - 1} {
                error "[dict get $device name]: a capacitor led to a trunk stands left of another"
            }
            set tx [dict get $trunk $bottom_net]
            set by [expr {$cy + $l * 0.3}]
            ::fan::place::box Metal5.drawing [expr {$cx + $w}] [expr {$by - 0.5}] [expr {$tx + 0.5}] [expr {$by + 0.5}]
            ::fan::place::via Metal3 Metal5 $tx $by 2 2
            dict lappend leads $bottom_net $by
        } else {
            set outer_net $bottom_net
        }
        incr index
    }

    # outer lower plates: a bar between neighbours in a row and a spine
    # down the block's left edge
    set index 0
    foreach device [lrange $caps 0 [expr {$count - 1}]] {
        set column [expr {$index / $rows}]
        set row [expr {$index % $rows}]
        set next [expr {$index + $rows}]
        if {$next < $count} {
            set by [expr {[lindex $ys $row] + [lindex $shortest $row] * 0.3}]
            ::fan::place::box Metal5.drawing [expr {[lindex $xs $column] + [dict get $device w]}] [expr {$by - 0.5}] \
                [lindex $xs $column+1] [expr {$by + 0.5}]
        }
        incr index
    }
    set pin {}
    if {$count > 0} {
        set spine_top [expr {[lindex $ys [expr {min($count, $rows) - 1}]] + [lindex $heights [expr {min($count, $rows) - 1}]]}]
        ::fan::place::box Metal5.drawing [expr {$block_left - 0.6}] $block_bottom [expr {$block_left + 0.4}] $spine_top
        set pin [list $outer_net [expr {$block_left - 0.1}] [expr {($block_bottom + $spine_top) / 2.0}]]
    }

    # top plates: a strap through each row to the bus
    set straps {}
    foreach y $ys short $shortest {
        set sy [expr {$y + $short * 0.7}]
        ::fan::place::box TopMetal1.drawing [expr {$block_left + 1.0}] [expr {$sy - 1.0}] [expr {$bus_x + 0.9}] [expr {$sy + 1.0}]
        ::fan::place::via Metal3 TopMetal1 $bus_x $sy 2 2
        lappend straps $sy
    }
    return [list $straps [expr {$block_left - 0.6}] [expr {$block_bottom - 0.6}] \
        [expr {$block_bottom + $total_h + 0.6}] $pin $leads]
}

# ----------------------------------------------------------------------------
#  Stage mirror
# ----------------------------------------------------------------------------

# The diode of the stage mirror right of the PMOS row, in an n-well of its
# own at the row's height with a guard ring tied down to the VSS rail, its
# source strapped up into the VDD rail, which runs on over it, so that PB
# is set against the VDD that the stage PMOS take.  Gate and drain rise on
# Metal4 to PB's track and the body to BPA's, both on their lines out to
# the core's right edge.  Returns the VDD rail's right end.
proc ::fan::core::draw_mirror {device rows footer power pins} {
    variable ring_gap
    variable ring_width
    variable line_width
    set h [dict get $rows h]
    set slot [dict create device $device dummies 0]
    set size [slot_size $slot]
    set x [expr {[dict get $power spine] + 2.5 + $ring_gap + $ring_width}]
    set y [dict get $h well]
    set t [draw_slot $slot $size $x $y down]
    set vdd_y [expr {([dict get $h vdd_low] + [dict get $h vdd_high]) / 2.0}]

    # guard ring, tied to the VSS rail on Metal4
    set gx1 [expr {$x - $ring_gap - $ring_width}]
    set gx2 [expr {$x + [dict get $size inner_w] + $ring_gap}]
    set gy1 [expr {$y - $ring_gap - $ring_width}]
    set gy2 [expr {$y + [dict get $h ph] + $ring_gap}]
    ring_box $gx1 $gy1 $gx2 $gy2
    set tx [expr {$gx1 + $ring_width / 2.0}]
    set ty [expr {$gy1 + $ring_width / 2.0}]
    stack Metal1 Metal4 $tx $ty
    set vss_y [expr {[dict get $footer vss_high] - 1.0}]
    vline Metal4 $tx $ty $vss_y 0.30
    ::fan::place::via Metal3 Metal4 $tx $vss_y

    # source up into the VDD rail, which runs on over the mirror
    set right [expr {$gx2 + $ring_width + 1.0}]
    foreach layer {Metal5 TopMetal1} {
        ::fan::place::box $layer.drawing [expr {[dict get $power spine] + 1.0}] [dict get $h vdd_low] \
            $right [dict get $h vdd_high]
    }
    strap_up [dict get $t source] $vdd_y

    # gate and drain to PB on a riser left of the tile
    set lines [dict create]
    foreach pin $pins {
        lassign $pin net layer px py
        dict set lines $net $py
    }
    foreach net {PB BPA} {
        if {![dict exists $lines $net]} {
            error "the stage mirror needs the core's $net line"
        }
    }
    lassign [dict get $t gate] gate_x1 - gate_y
    lassign [dict get $t drain] drain_x1 - drain_y
    set rx [expr {$x - 0.6}]
    stack Metal1 Metal4 [expr {$gate_x1 + 0.15}] $gate_y
    hline Metal4 $rx [expr {$gate_x1 + 0.15}] $gate_y 0.30
    hline Metal2 $rx $drain_x1 $drain_y 0.30
    stack Metal2 Metal4 $rx $drain_y
    set pb_y [dict get $lines PB]
    vline Metal4 $rx $gate_y $pb_y 0.30
    ::fan::place::via Metal3 Metal4 $rx $pb_y
    ::fan::place::label Metal4.text $rx [expr {($gate_y + $drain_y) / 2.0}] PB

    # body to BPA right of the tile
    set body [dict get $t body]
    set bx [dict get $body x]
    set by [dict get $body y]
    stack Metal1 Metal4 $bx $by
    set bpa_y [dict get $lines BPA]
    vline Metal4 $bx $by $bpa_y 0.30
    ::fan::place::via Metal3 Metal4 $bx $bpa_y
    ::fan::place::label Metal4.text $bx [expr {($by + $bpa_y) / 2.0}] BPA
    return $right
}
