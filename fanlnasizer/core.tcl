# ============================================================================
#  core.tcl      placement of the LNA's RF core
# ============================================================================

namespace eval ::fan::core {
    # stages in signal order, the input array first
    variable stages      {A B C1 L C2 D}
    variable array       {A B}
    variable orders      {BAAB ABBA}
    variable order       BAAB
    variable signals     {X Y Z S RFOUT}

    # tile in um, from its enclosure's rail-side edge
    variable tile_left   0.80     ;# enclosure's left edge to the tile
    variable tile_right  1.40     ;# tile to the right edge, room for the body stack
    variable tap_y       0.60     ;# body tap Activ
    variable tile_y      1.90     ;# tile's rail-side edge
    variable gate_room   1.10     ;# finger end to the band-side edge
    variable body_x      0.60     ;# body stack right of the tile
    variable ring_ext    1.05     ;# isolbox n-well ring outside its p-well
    variable ring_gap    1.00     ;# enclosure to guard ring Activ
    variable ring_width  0.60

    # band in um: a VSS shield over the NMOS ring's top bar, then S, then
    # the track that holds Y, Z and RFOUT one after another
    variable line_width  0.30
    variable shield_gap  1.00     ;# shield edge to the S line's edge
    variable line_gap    2.00     ;# between signal lines
    variable resistor_gap 0.60    ;# band resistor to a line

    # rails in um
    variable rail_width  3.00
    variable rail_gap    1.50     ;# rail edge to a ring or a device row
    variable rail_via_pitch 0.48  ;# Metal1 to Metal3 stacks along a source rail
    variable pad         0.40     ;# least pad of an intermediate metal

    # channel above the VDD rail, Metal3 tracks under Metal4 risers
    variable track_pitch 0.80
    variable riser_pitch 0.80
    variable cap_gap     2.00

    # input block: capacitors between each other and left of the X bus
    variable block_cap_gap 3.00
    variable block_gap   4.00
}

# ----------------------------------------------------------------------------
#  Netlist
# ----------------------------------------------------------------------------

# The devices of the core by role: the transistor slots of every stage
# (nmos as a list of tiles, pmos), the footer, the switch, the resistors
# (feedback, gain step, holds, PMOS gate pairs) and the capacitors by the
# net of their top plate.  A device that the core does not know fails.
proc ::fan::core::roles {devices} {
    variable stages
    variable signals
    set names [lmap device $devices {dict get $device name}]
    set roles [dict create stages [dict create] footer {} switch {} feedback [dict create] \
        step [dict create] holds {} gate_pairs [dict create] caps [dict create] mirror {}]
    foreach stage $stages {
        dict set roles stages $stage [dict create nmos {} pmos {}]
    }
    foreach device $devices {
        set name [dict get $device name]
        set model [dict get $device model]
        if {[regexp {^M([NP])([A-Z]+[0-9]?)(?:_([12]))?$} $name -> kind stage half] && $stage in $stages} {
            if {$model ne [dict get {N sg13_lv_nmos P sg13_lv_pmos} $kind]} {
                error "$name: a stage transistor M$kind must be [dict get {N sg13_lv_nmos P sg13_lv_pmos} $kind], not $model"
            }
            set dummies [expr {"${name}_L" in $names && "${name}_R" in $names}]
            set slot [dict create device $device dummies $dummies]
            if {$kind eq "N"} {
                dict set roles stages $stage nmos [concat [dict get $roles stages $stage nmos] [list $slot]]
            } else {
                dict set roles stages $stage pmos $slot
            }
            continue
        }
        if {[regexp {^(M[NP](?:[A-Z]+[0-9]?)(?:_[12])?)_[LR]$} $name -> base]} {
            set owner [lsearch -inline -index 1 [lmap other $devices {list $other [dict get $other name]}] $base]
            if {$owner eq "" || [dict get [lindex $owner 0] model] ne $model} {
                error "$name: a dummy needs its tile $base of the same model"
            }
            continue
        }
        switch -regexp -matchvar match -- $name {
            {^MFT[12]$} {
                dict lappend roles footer $device
            }
            {^MSWG$} {
                dict set roles switch $device
            }
            {^MDP$} {
                lassign [dict get $device nodes] drain gate source
                if {$model ne "sg13_lv_pmos" || $drain ne "PB" || $gate ne "PB" || $source ne "VDD"} {
                    error "$name: the stage mirror must be an sg13_lv_pmos diode at PB with its source on VDD"
                }
                dict set roles mirror $device
            }
            {^(RF|RD)\d+$} {
                dict set roles feedback [lindex $match 1] $device
            }
            {^RG\d+$} {
                dict set roles step RG $device
            }
            {^RH[BC]\d+$} {
                dict lappend roles holds $device
            }
            {^RPG([A-Z]+[0-9]?)\d$} {
                set stage [string range $name 3 end-1]
                dict set roles gate_pairs $stage [concat \
                    [expr {[dict exists $roles gate_pairs $stage] ? [dict get $roles gate_pairs $stage] : {}}] \
                    [list $device]]
            }
            {^(CIN|CC[A-Z]+[0-9]?|CGS|CGO)\d+$} {
                dict set roles caps $name $device
            }
            default {
                error "$name is no device that the core places"
            }
        }
        if {$model ni {sg13_lv_nmos sg13_lv_pmos rppd cap_cmim}} {
            error "$name: model $model is no device of the core"
        }
    }
    foreach stage $stages {
        set nmos [dict get $roles stages $stage nmos]
        set pmos [dict get $roles stages $stage pmos]
        if {[llength $nmos] == 0 && $pmos eq "" && $stage in {L C2}} {
            # a C path of one inversion has C1 alone
            dict unset roles stages $stage
            continue
        }
        if {[llength $nmos] == 0 || $pmos eq ""} {
            error "stage $stage has no NMOS or no PMOS in the core"
        }
        foreach slot [concat [dict get $roles stages $stage nmos] [list [dict get $roles stages $stage pmos]]] {
            set device [dict get $slot device]
            lassign [dict get $device nodes] drain gate
            set known [expr {[dict get $device model] eq "sg13_lv_nmos" ? $signals : [concat $signals PG$stage]}]
            foreach net [list $drain $gate] {
                if {$net ni $known} {
                    error "[dict get $device name]: net $net is no signal net of the core ([join $signals {, }])"
                }
            }
        }
    }
    if {[llength [dict get $roles footer]] != 2 || [dict get $roles switch] eq ""} {
        error "the core needs the footer MFT1 and MFT2 and the switch MSWG"
    }
    return $roles
}

# ----------------------------------------------------------------------------
#  Tiles
# ----------------------------------------------------------------------------

# Size of a transistor slot in its enclosure, every height from the
# enclosure's rail-side edge: finger, fingers, tile width, inner width and
# height, the tap, the rail, the drain bar and the gate strap.
proc ::fan::core::slot_size {slot} {
    variable tile_left
    variable tile_right
    variable tile_y
    variable tap_y
    variable gate_room
    set device [dict get $slot device]
    set ng [dict get $device ng]
    set finger [expr {[dict get $device w] / double($ng)}]
    if {$finger < 0.6} {
        error "[dict get $device name]: fingers of [format %g $finger] um are too short for the core's tile"
    }
    set fingers [expr {$ng + ([dict get $slot dummies] ? 2 : 0)}]
    lassign [::fan::stages::pitch $device] - pitch
    set width [expr {0.30 + $fingers * $pitch}]
    set top [expr {$tile_y + $finger}]
    return [dict create finger $finger fingers $fingers width $width pitch $pitch \
        inner_w [expr {$tile_left + $width + $tile_right}] inner_h [expr {$top + $gate_room}] \
        top $top drain [expr {$top - 0.45}] gate [expr {$top + 0.32}] rail [expr {$tile_y - 0.50}]]
}

# Width of a slot's enclosure outside: the isolbox ring for an NMOS on its
# own body, the well for a PMOS, the tile's room for a bare NMOS.
proc ::fan::core::outer_width {slot size} {
    variable ring_ext
    set kind [::fan::stages::enclosure [dict get $slot device]]
    return [expr {[dict get $size inner_w] + ($kind eq "isolbox" ? 2.0 * $ring_ext : 0.0)}]
}

# A line of a signal net for the floorplan estimate: net, layer, width,
# length and its neighbours as {net space}.
proc ::fan::core::note {net layer width length {neighbours {}}} {
    variable notes
    if {$length > 0} {
        lappend notes [dict create net $net layer $layer width $width length $length neighbours $neighbours]
    }
}

# Records from index start on, mirrored about the line y = axis.
proc ::fan::core::mirror {start axis heights} {
    set records $::fan::place::records
    for {set k $start} {$k < [llength $records]} {incr k} {
        set record [lindex $records $k]
        switch -- [lindex $record 0] {
            box {
                lassign $record - layer x1 y1 x2 y2
                set record [list box $layer $x1 [::fan::place::num [expr {2.0 * $axis - $y2}]] \
                    $x2 [::fan::place::num [expr {2.0 * $axis - $y1}]]]
            }
            via {
                lset record 4 [::fan::place::num [expr {2.0 * $axis - [lindex $record 4]}]]
            }
            label {
                lset record 3 [::fan::place::num [expr {2.0 * $axis - [lindex $record 3]}]]
            }
            pcell {
                set name [lindex $record 1]
                set height [dict get $heights $name]
                lset record 4 [::fan::place::num [expr {2.0 * $axis - [lindex $record 4] - $height}]]
            }
        }
        lset records $k $record
    }
    set ::fan::place::records $records
}

# A via stack with the intermediate pads grown to the least metal area.
proc ::fan::core::stack {from to x y {columns 1} {rows 1}} {
    variable pad
    set layers {Metal1 Metal2 Metal3 Metal4 Metal5}
    ::fan::place::via $from $to $x $y $columns $rows
    set first [lsearch $layers $from]
    set last [lsearch $layers $to]
    if {$first < 0} {
        set first -1
    }
    if {$last < 0} {
        set last [llength $layers]
    }
    if {$columns == 1 && $rows == 1} {
        foreach layer [lrange $layers [expr {$first + 1}] [expr {$last - 1}]] {
            ::fan::place::box $layer.drawing [expr {$x - $pad / 2.0}] [expr {$y - $pad / 2.0}] \
                [expr {$x + $pad / 2.0}] [expr {$y + $pad / 2.0}]
        }
    }
}

# Via stacks from Metal1 to a metal (Metal3 unless given) along a source
# rail from x1 to x2 at height y, one every via pitch.  A via of 9 ohm on
# every source strip alone left the far tiles of the NMOS row several
# millivolts above the footer, so the rail carries as many as it holds.
proc ::fan::core::rail_row {x1 x2 y {to Metal3}} {
    variable rail_via_pitch
    set count [expr {max(1, int(($x2 - $x1 - 0.50) / $rail_via_pitch) + 1)}]
    set start [expr {($x1 + $x2) / 2.0 - ($count - 1) * $rail_via_pitch / 2.0}]
    for {set k 0} {$k < $count} {incr k} {
        ::fan::place::via Metal1 $to [expr {$start + $k * $rail_via_pitch}] $y
    }
}

# Draws a transistor slot with its enclosure's inner corner at (x, y).
# With side up the band lies above the slot (NMOS row): the body tap and
# the source rail at the bottom, the gate strap at the top.  With side down
# the slot is mirrored (PMOS row).  Returns the terminals as a dict:
# drain {x1 x2 y}, gate {x1 x2 y}, source {x1 x2 y1 y2} of the rail bars,
# body {x y} and tie {x y} of an isolbox, all in absolute coordinates.
proc ::fan::core::draw_slot {slot size x y side} {
    variable tile_left
    variable tile_y
    variable tap_y
    variable body_x
    variable ring_ext
    set device [dict get $slot device]
    set name [dict get $device name]
    lassign [dict get $device nodes] drain gate source
    set cell [expr {[dict get $device model] eq "sg13_lv_pmos" ? "pmos" : "nmos"}]
    set kind [::fan::stages::enclosure $device]
    set inner_w [dict get $size inner_w]
    set inner_h [dict get $size inner_h]
    set ng [dict get $device ng]
    set fingers [dict get $size fingers]
    set finger [dict get $size finger]
    set start [llength $::fan::place::records]
    set heights [dict create $name $finger]

    # enclosure
    switch -- $kind {
        isolbox {
            ::fan::place::pcell ISO_$name isolbox $x $y 0 [dict create \
                l [format %gu [expr {$inner_w + 2.0 * $ring_ext}]] \
                w [format %gu [expr {$inner_h + 2.0 * $ring_ext}]] cont_ring O]
            dict set heights ISO_$name 0.0
            ::fan::place::via Metal1 Metal2 [expr {$x + $inner_w + 0.54}] [expr {$y - 0.525}]
        }
        well {
            ::fan::place::box NWell.drawing $x $y [expr {$x + $inner_w}] [expr {$y + $inner_h}]
        }
    }

    # tile, sources and outer diffusions down to the rail
    set tx [expr {$x + $tile_left}]
    set ty [expr {$y + $tile_y}]
    set geom [::fan::place::mos $name $cell $tx $ty $finger [dict get $device l] $fingers]
    lassign [::fan::stages::pitch $device] offset pitch
    dict set geom strips [lmap k [::fan::stages::count [expr {$fingers + 1}]] {expr {$tx + 0.15 + $k * $pitch}}]
    dict set geom gates [lmap k [::fan::stages::count $fingers] {expr {$tx + $offset + $k * $pitch}}]
    set right [expr {$tx + [dict get $size width]}]
    dict set geom right $right
    lassign [::fan::stages::strip_roles $ng [dict get $slot dummies]] down up first last
    ::fan::place::rail $geom $down [expr {$tx - 0.10}] [expr {$right + 0.10}]
    if {[dict get $slot dummies]} {
        ::fan::place::dummy_gate $geom 0
        ::fan::place::dummy_gate $geom [expr {$fingers - 1}]
    }
    set strap [::fan::place::gate_strap $geom $first $last 0.0 0.50]
    set bar [::fan::place::strip_bar $geom $up [expr {$y + [dict get $size drain]}]]
    set space [expr {$pitch - 0.16}]
    foreach k $up {
        note $drain metal1 0.16 $finger [list [list $source $space] [list $source $space]]
    }
    note $drain metal2 0.30 [expr {[dict get $bar x2] - [dict get $bar x1]}]
    note $gate metal1 0.26 [expr {[dict get $strap x2] - [dict get $strap x1]}]

    # source rail on three metals with a via on every source strip
    set rail_y [expr {$ty - 0.50}]
    set rail_x1 [expr {$tx - 0.10}]
    set rail_x2 [expr {$right + 0.10}]
    foreach layer {Metal2 Metal3} {
        ::fan::place::box $layer.drawing $rail_x1 [expr {$ty - 0.75}] $rail_x2 [expr {$ty - 0.25}]
    }
    rail_row $rail_x1 $rail_x2 $rail_y

    # body tap on the rail side, its stack right of the tile
    set body [dict create]
    if {$kind ne "bare"} {
        set tap [expr {$y + $tap_y}]
        ::fan::place::tap [expr {$x + 0.6}] [expr {$x + $inner_w - 0.6}] $tap \
            [expr {$kind eq "isolbox" ? "pSD" : ""}]
        dict set body x [expr {$right + $body_x}]
        dict set body y [expr {$tap + 0.15}]
    }

    set terminals [dict create \
        drain [list [dict get $bar x1] [dict get $bar x2] [dict get $bar y]] \
        gate [list [dict get $strap x1] [dict get $strap x2] [dict get $strap y]] \
        source [list $rail_x1 $rail_x2 [expr {$ty - 0.75}] [expr {$ty - 0.25}]] \
        body $body strips [dict get $geom strips] down $down up $up]
    if {$kind eq "isolbox"} {
        dict set terminals tie [list [expr {$x + $inner_w + 0.54}] [expr {$y - 0.525}]]
    }

    # mirrored slot: every height taken about the enclosure's middle
    if {$side eq "down"} {
        set axis [expr {$y + $inner_h / 2.0}]
        mirror $start $axis $heights
        set flip [list apply {{axis value} {expr {2.0 * $axis - $value}}} $axis]
        dict set terminals drain [lreplace [dict get $terminals drain] 2 2 [{*}$flip [lindex [dict get $terminals drain] 2]]]
        dict set terminals gate [lreplace [dict get $terminals gate] 2 2 [{*}$flip [lindex [dict get $terminals gate] 2]]]
        lassign [dict get $terminals source] sx1 sx2 sy1 sy2
        dict set terminals source [list $sx1 $sx2 [{*}$flip $sy2] [{*}$flip $sy1]]
        if {[dict size $body]} {
            dict set terminals body y [{*}$flip [dict get $body y]]
        }
    }
    return $terminals
}

# ----------------------------------------------------------------------------
#  Plan
# ----------------------------------------------------------------------------

# The array's NMOS tiles in row order: B A A B puts A in the middle.
proc ::fan::core::array_tiles {roles order} {
    variable array
    if {$order ni {BAAB ABBA}} {
        error "no array order '$order', expected BAAB or ABBA"
    }
    set centre [expr {$order eq "BAAB" ? "MNA" : "MNB"}]
    set tiles {}
    foreach stage $array {
        lappend tiles {*}[dict get $roles stages $stage nmos]
    }
    return [::fan::stages::common_centroid $tiles $centre]
}

# Columns of the core in signal order, each {stage nmos pmos} with lists
# of slots: the array as one column of its NMOS tiles under both PMOS, the
# PMOS of the outer tiles' stage first.
proc ::fan::core::columns {roles order} {
    variable stages
    variable array
    set tiles [array_tiles $roles $order]
    set first [string index $order 0]
    set second [expr {$first eq "A" ? "B" : "A"}]
    set columns [list [list AB $tiles [list [dict get $roles stages $first pmos] \
        [dict get $roles stages $second pmos]]]]
    foreach stage $stages {
        if {$stage in $array || ![dict exists $roles stages $stage]} {
            continue
        }
        lappend columns [list $stage [dict get $roles stages $stage nmos] [list [dict get $roles stages $stage pmos]]]
    }
    return $columns
}

# Stage of a transistor from its name.
proc ::fan::core::stage_of {slot} {
    regexp {^M[NP]([A-Z]+[0-9]?)} [dict get $slot device name] -> stage
    return $stage
}

# x of every enclosure: {name left inner_left size} for each slot of the
# NMOS row and of the PMOS row, and the row's right end.  Enclosures in a
# row stand a ring cell apart, and the NMOS and PMOS of a column start at
# the same x.
proc ::fan::core::place_columns {columns} {
    variable ring_gap
    variable ring_width
    variable ring_ext
    set step [expr {2.0 * $ring_gap + $ring_width}]
    set x 0.0
    set nmos {}
    set pmos {}
    foreach column $columns {
        lassign $column stage nslots pslots
        set xn $x
        foreach slot $nslots {
            set size [slot_size $slot]
            set width [outer_width $slot $size]
            set ext [expr {$width - [dict get $size inner_w]}]
            lappend nmos [dict create slot $slot size $size left $xn inner [expr {$xn + $ext / 2.0}] \
                right [expr {$xn + $width}] stage [stage_of $slot]]
            set xn [expr {$xn + $width + $step}]
        }
        set xp $x
        foreach slot $pslots {
            set size [slot_size $slot]
            set width [outer_width $slot $size]
            lappend pmos [dict create slot $slot size $size left $xp inner $xp right [expr {$xp + $width}] \
                stage [stage_of $slot]]
            set xp [expr {$xp + $width + $step}]
        }
        set x [expr {max($xn, $xp)}]
    }
    return [list $nmos $pmos [expr {$x - $step}]]
}

# Heights of the core from the NMOS enclosures' inner bottom at 0: rings,
# band lines and rails.
proc ::fan::core::heights {nmos pmos roles} {
    variable ring_ext
    variable ring_gap
    variable ring_width
    variable shield_gap
    variable line_width
    variable line_gap
    variable rail_width
    variable rail_gap
    set nh [tcl::mathfunc::max {*}[lmap entry $nmos {dict get $entry size inner_h}]]
    set ph [tcl::mathfunc::max {*}[lmap entry $pmos {dict get $entry size inner_h}]]
    set h [dict create nh $nh ph $ph]
    dict set h ring_low [expr {-$ring_ext - $ring_gap - $ring_width}]
    dict set h ring_mid [expr {$nh + $ring_ext + $ring_gap}]
    dict set h shield [expr {[dict get $h ring_mid] + $ring_width / 2.0}]
    dict set h S [expr {[dict get $h ring_mid] + $ring_width + $shield_gap + $line_width / 2.0}]
    set rd [dict get $roles feedback RD]
    set span [expr {max($line_gap + $line_width, [dict get $rd l] + 0.56)}]
    dict set h T [expr {[dict get $h S] + $span}]
    dict set h ring_band [expr {[dict get $h T] + $line_width / 2.0 + $ring_gap}]
    dict set h well [expr {[dict get $h ring_band] + $ring_width + $ring_gap}]
    dict set h ring_top [expr {[dict get $h well] + $ph + $ring_gap}]
    dict set h vdd_low [expr {[dict get $h ring_top] + $ring_width + $rail_gap}]
    dict set h vdd_high [expr {[dict get $h vdd_low] + $rail_width}]
    dict set h vsss_high [expr {[dict get $h ring_low] - $rail_gap}]
    dict set h vsss_low [expr {[dict get $h vsss_high] - $rail_width}]
    return $h
}

# A Metal2 to Metal3 via onto a band line, left out where one already
# stands within a via's width, because two would merge into a bar.
proc ::fan::core::line_via {x y} {
    variable line_vias
    foreach via $line_vias {
        lassign $via vx vy
        if {abs($vy - $y) < 1e-6 && abs($vx - $x) < 0.45} {
            return
        }
    }
    lappend line_vias [list $x $y]
    ::fan::place::via Metal2 Metal3 $x $y
}

# True when x stands at least space from every x of others.
proc ::fan::core::clear_of {x others space} {
    foreach other $others {
        if {abs($other - $x) < $space} {
            return 0
        }
    }
    return 1
}

# The drain strip nearest the right end of a tile that stands 0.6 um clear
# of every x in used, where its drain leaves.
proc ::fan::core::drain_x {terminals used} {
    set strips [dict get $terminals strips]
    foreach k [lsort -integer -decreasing [dict get $terminals up]] {
        set x [lindex $strips $k]
        if {[clear_of $x $used 0.6]} {
            return $x
        }
    }
    error "no drain strip of the tile at [format %.2f [lindex $strips 0]] um stands clear of the verticals beside it"
}

# Via2 arrays along a rail drawn on Metal2 and Metal3, 5 um apart.
proc ::fan::core::rail_vias {x1 x2 y1 y2} {
    set rows [expr {max(1, int(floor(($y2 - $y1 - 0.5) / 0.41)) + 1)}]
    for {set x [expr {$x1 + 1.5}]} {$x < $x2 - 1.0} {set x [expr {$x + 5.0}]} {
        ::fan::place::via Metal2 Metal3 $x [expr {($y1 + $y2) / 2.0}] 3 $rows
    }
}

# A horizontal bar of the P+ guard ring between x1 and x2 at y (lower edge).
proc ::fan::core::ring_h {x1 x2 y} {
    variable ring_width
    ::fan::place::ring_bar $x1 $y $x2 [expr {$y + $ring_width}]
}

proc ::fan::core::ring_v {x y1 y2} {
    variable ring_width
    ::fan::place::ring_bar $x $y1 [expr {$x + $ring_width}] $y2
}

# A closed guard ring whose bars start at (x1, y1) and (x2, y2), the outer
# edge at the left and bottom, the inner at the right and top.
proc ::fan::core::ring_box {x1 y1 x2 y2} {
    variable ring_width
    ring_v $x1 $y1 [expr {$y2 + $ring_width}]
    ring_v $x2 $y1 [expr {$y2 + $ring_width}]
    ring_h [expr {$x1 + $ring_width}] $x2 $y1
    ring_h [expr {$x1 + $ring_width}] $x2 $y2
}

# A PMOS tile's source rail strapped up on Metal3 into the VDD rail at
# height vdd_y, with a stack to TopMetal1 every 1.8 um of its width.
proc ::fan::core::strap_up {source vdd_y} {
    lassign $source x1 x2 y1 y2
    ::fan::place::box Metal3.drawing $x1 $y1 $x2 [expr {$vdd_y + 0.5}]
    for {set x [expr {$x1 + 0.45}]} {$x <= $x2 - 0.45 + 1e-6} {set x [expr {$x + 1.8}]} {
        ::fan::place::via Metal3 TopMetal1 $x $vdd_y 2 2
    }
}

# A line on a metal from (x1, y) to (x2, y), width w.
proc ::fan::core::hline {layer x1 x2 y w} {
    ::fan::place::box $layer.drawing [expr {min($x1, $x2) - $w / 2.0}] [expr {$y - $w / 2.0}] \
        [expr {max($x1, $x2) + $w / 2.0}] [expr {$y + $w / 2.0}]
}

proc ::fan::core::vline {layer x y1 y2 w} {
    ::fan::place::box $layer.drawing [expr {$x - $w / 2.0}] [expr {min($y1, $y2) - $w / 2.0}] \
        [expr {$x + $w / 2.0}] [expr {max($y1, $y2) + $w / 2.0}]
}

# ----------------------------------------------------------------------------
#  Cell
# ----------------------------------------------------------------------------

# Placement records and KLayout netlist of lna_core from its netlist.
proc ::fan::core::cell {path {order ""}} {
    if {$order eq ""} {
        set order $::fan::core::order
    }
    lassign [::fan::stages::read_cell $path] name ports devices
    set roles [roles $devices]
    set ::fan::place::records {}
    set ::fan::core::line_vias {}
    set ::fan::core::notes {}

    set rows [draw_rows $roles $order]
    set footer [draw_footer $roles $rows]
    set power [draw_power $rows $footer]
    set channel [draw_channel $roles $rows $ports]
    set input [draw_input $roles $rows $channel]
    set step [draw_step $roles $rows $footer [expr {[dict get $power spine] + 2.0}] $ports]
    set ends [dict get $channel ends]
    dict for {net x} [dict get $step ends] {
        dict lappend ends $net $x
    }
    dict lappend ends X [dict get $input bus_x]
    set lines [draw_lines $rows [dict get $rows spans] $ends]
    set vdd_right [expr {[dict get $power spine] + 1.0}]
    if {[dict get $roles mirror] ne ""} {
        set vdd_right [draw_mirror [dict get $roles mirror] $rows $footer $power [dict get $channel pins]]
    }

    # VSS rail on under the gain-step block, ENI at the footer
    foreach layer {Metal2 Metal3} {
        ::fan::place::box $layer.drawing [dict get $power spine] [dict get $footer vss_low] \
            [dict get $step right] [dict get $footer vss_high]
    }
    rail_vias [dict get $power spine] [dict get $step right] [dict get $footer vss_low] [dict get $footer vss_high]
    lassign [dict get $footer eni] ex ey
    ::fan::place::label Metal2.text $ex $ey ENI
    set pins [concat [dict get $power pins] [dict get $channel pins] [dict get $input pins] [dict get $step pins]]
    lappend pins [list ENI Metal2 $ex $ey]
    set named [lsort -unique [concat [lmap pin $pins {lindex $pin 0}] VDD VSS VSSS]]
    set missing [lmap port $ports {expr {$port in $named ? [continue] : $port}}]
    if {[llength $missing]} {
        error "$path: ports [join $missing {, }] have no pin in the core"
    }
    set left [dict get $input left]
    set right [dict get $step right]
    set bottom [expr {min([dict get $footer vss_low], [dict get $step bottom], [dict get $input bottom], \
        [dict get $power low]) - 0.5}]
    set top [expr {max([dict get $channel top], [dict get $step top], [dict get $input top])}]
    set pins [draw_exits $pins $power $rows $footer $bottom $right]

    set isolboxes {}
    foreach entry [dict get $rows nmos] {
        set size [dict get $entry size]
        if {[::fan::stages::enclosure [dict get $entry slot device]] eq "isolbox"} {
            lappend isolboxes [list [dict get $entry slot device] [expr {[dict get $size inner_w] + 2.1}] \
                [expr {[dict get $size inner_h] + 2.1}]]
        }
    }
    set place [::fan::place::text $path $name]
    return [dict create name $name place $place \
        klayout [::fan::stages::klayout_netlist $path $name $ports $devices $isolboxes] \
        devices [llength $devices] isolboxes [llength $isolboxes] order $order lines $lines notes $::fan::core::notes \
        width [expr {$right - $left}] height [expr {$top - $bottom}] \
        area [expr {($right - $left) * ($top - $bottom)}] outline [list $left $bottom $right $top] pins $pins \
        vss [list [dict get $rows ring_left] [dict get $footer vss_low] $right [dict get $footer vss_high]] \
        footer [list [dict get $footer left] [dict get $footer right]] \
        vdd [list [dict get $rows ring_left] [dict get $rows h vdd_low] $vdd_right [dict get $rows h vdd_high]]]
}

# The core's DC ports at its edges, so that lna reaches each from outside:
# the bodies, ENI, GAIN and VSSS on Metal4 down to the bottom edge, the
# PMOS bodies and PB on their Metal3 tracks out to the right edge.  Every
# other pin stays where it is.  Returns the pins with the moved ones at
# their edge.
proc ::fan::core::draw_exits {pins power rows footer bottom right} {
    variable line_width
    set h [dict get $rows h]
    set spine [dict get $power spine]
    set vsss_y [expr {([dict get $h vsss_low] + [dict get $h vsss_high]) / 2.0}]
    foreach layer {Metal2 Metal3} {
        ::fan::place::box $layer.drawing [dict get $rows ring_right] [dict get $h vsss_low] \
            [expr {$spine + 0.5}] [dict get $h vsss_high]
    }
    lappend pins [list VSSS Metal3 $spine $vsss_y]

    set result {}
    set downs {}
    foreach pin $pins {
        lassign $pin net layer x y
        if {[regexp {^(BN\w+|ENI|GAIN|VSSS)$} $net] && ($layer ne "Metal3" || $net eq "VSSS")} {
            if {$layer ne "Metal4"} {
                stack $layer Metal4 $x $y
            }
            foreach other $downs {
                if {abs([lindex $other 1] - $x) < 1.0} {
                    error "the core's exits of $net and [lindex $other 0] lie [format %.2f [expr {abs([lindex $other 1] - $x)}]] um apart"
                }
            }
            lappend downs [list $net $x]
            vline Metal4 $x $y [expr {$bottom + 0.15}] 0.30
            ::fan::place::port Metal4 $x [expr {$bottom + 0.3}] $net
            lappend result [list $net Metal4 $x $bottom]
        } elseif {[regexp {^(BP\w+|PB)$} $net] && $layer eq "Metal3"} {
            hline Metal3 $x [expr {$right - $line_width / 2.0}] $y $line_width
            ::fan::place::port Metal3 [expr {$right - 0.2}] $y $net
            lappend result [list $net Metal3 $right $y]
        } else {
            lappend result $pin
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
#  Floorplan
# ----------------------------------------------------------------------------

# The core of a design placed in an array order, from the core's netlist
# that the design gives.
proc ::fan::core::plan {design order} {
    variable plans
    set key [list $design $order]
    if {[info exists plans] && [dict exists $plans $key]} {
        return [dict get $plans $key]
    }
    set text [::fan::lna::netlist $design 0]
    set parts [dict get [::fan::lna::partition $design $text] core]
    set path [file join build floorplan lna_core_$order.spice]
    ::fan::write $path [::fan::lna::cell_netlist $design core [dict get $parts ports] [dict get $parts lines]]
    set result [cell $path $order]
    dict set plans $key $result
    return $result
}

# The lines of every signal net of the core in an order, for the estimate.
proc ::fan::core::plan_lines {design order} {
    return [dict get [plan $design $order] notes]
}

# Lengths of the band lines of S and Y in an order.
proc ::fan::core::plan_summary {design order} {
    set result [dict create order $order]
    foreach line [dict get [plan $design $order] lines] {
        lassign $line net x1 x2
        dict set result ${net}_length [expr {$x2 - $x1}]
    }
    return $result
}

# The array order whose floorplan estimate leaves more room under the
# budgets of S and Y, the first of the orders on a tie.
proc ::fan::core::choose {path sizes} {
    variable orders
    set design [::fan::lna::design $sizes]
    set budget [::fan::lna::budget $design]
    set best ""
    foreach order $orders {
        set result [cell $path $order]
        set rows [::fan::floorplan::held [::fan::floorplan::estimate [dict get $result notes] $budget] $budget]
        set room [::fan::floorplan::room $rows $order]
        if {$best eq "" || $room > [lindex $best 1]} {
            set best [list $order $room]
        }
    }
    return [lindex $best 0]
}
