# ============================================================================
#  stages.tcl      placement of the LNA's periphery cells
# ============================================================================

namespace eval ::fan::stages {
    # geometry in um
    variable tile_x       0.80     ;# tile from the enclosure's left edge
    variable tile_y       1.35     ;# tile from the enclosure's bottom edge
    variable ring_ext     1.05     ;# isolbox n-well ring outside its p-well
    variable ring_gap     1.00     ;# enclosure to guard ring Activ
    variable ring_width   0.60
    variable bank_gap     1.10     ;# between rppd segments
    variable row_pitch    0.70     ;# Metal2 rows of the rppd bank
    variable trunk_pitch  1.60
    variable trunk_width  0.40
    variable supply_width 0.80
    variable cap_gap      3.00
    variable supplies     {VDD VSS VSSS}
}

# ----------------------------------------------------------------------------
#  Netlist
# ----------------------------------------------------------------------------

# A cell's subcircuit as {name ports devices}, each device a dict of
# name (without the X), model, nodes and its w, l and ng.
proc ::fan::stages::read_cell {path} {
    if {![file readable $path]} {
        error "$path: cannot read the cell netlist"
    }
    set text [::fan::read_file $path]
    set name ""
    set ports {}
    set devices {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set name [lindex $words 1]
            set ports [lrange $words 2 end]
            continue
        }
        if {$first eq ".ends"} {
            break
        }
        if {$name eq "" || ![regexp {^[xX](\S+)$} [lindex $words 0] -> device]} {
            error "$path:$number: not a device of a subcircuit: '$line'"
        }
        set nodes {}
        set params [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            } else {
                lappend nodes $word
            }
        }
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        set counts {sg13_lv_nmos 4 sg13_lv_pmos 4 rppd 3 cap_cmim 2}
        if {![dict exists $counts $model] || [llength $nodes] != [dict get $counts $model]} {
            error "$path:$number: $device is no kit device with its nodes"
        }
        set entry [dict create name $device model $model nodes $nodes]
        foreach key {w l} {
            if {![dict exists $params $key] || ![regexp {^([0-9.]+)u$} [dict get $params $key] -> value]} {
                error "$path:$number: $device has no $key in um"
            }
            dict set entry $key $value
        }
        dict set entry ng [expr {[dict exists $params ng] ? [dict get $params ng] : 1}]
        lappend devices $entry
    }
    if {$name eq ""} {
        error "$path: no .subckt"
    }
    if {[llength $devices] == 0} {
        error "$path: $name holds no device"
    }
    return [list $name $ports $devices]
}

# ----------------------------------------------------------------------------
#  Slots of the transistor column
# ----------------------------------------------------------------------------

# The transistor slots of a cell in column order from the bottom, in
# netlist order.  A tile's dummies (NAME_L, NAME_R) are drawn with it.
proc ::fan::stages::slots {devices} {
    set names [lmap device $devices {dict get $device name}]
    set slots {}
    foreach device $devices {
        set name [dict get $device name]
        if {[dict get $device model] ni {sg13_lv_nmos sg13_lv_pmos}} {
            continue
        }
        if {[regexp {^(.+)_[LR]$} $name -> base] && $base in $names} {
            continue
        }
        set dummies [expr {"${name}_L" in $names && "${name}_R" in $names}]
        lappend slots [dict create device $device dummies $dummies]
    }
    return $slots
}

# Tiles NAME_1 and NAME_2 of each device, the devices in the order of
# their first tiles: first halves, then second halves reversed (A_1 B_1 B_2
# A_2), with the centre device moved to the middle (B_1 A_1 A_2 B_2).  A
# device in one tile is placed once, among the first halves.
proc ::fan::stages::common_centroid {tiles {centre ""}} {
    set bases {}
    set halves [dict create]
    foreach tile $tiles {
        set name [dict get $tile device name]
        if {![regexp {^(.+)_([12])$} $name -> base half]} {
            set base $name
            set half 1
        }
        if {$base ni $bases} {
            lappend bases $base
        }
        dict set halves $base $half $tile
    }
    if {$centre in $bases} {
        set bases [concat [lsearch -all -inline -exact -not $bases $centre] [list $centre]]
    }
    set result {}
    foreach base $bases {
        lappend result [dict get $halves $base 1]
    }
    foreach base [lreverse $bases] {
        if {[dict exists $halves $base 2]} {
            lappend result [dict get $halves $base 2]
        }
    }
    return $result
}

# Enclosure of a transistor: an isolbox for an NMOS on its own body, an
# n-well for a PMOS, none for an NMOS on the substrate.
proc ::fan::stages::enclosure {device} {
    if {[dict get $device model] eq "sg13_lv_pmos"} {
        return well
    }
    if {[lindex [dict get $device nodes] 3] eq "VSS"} {
        return bare
    }
    return isolbox
}

# First gate edge and gate pitch of the kit's PCell.  A finger narrower
# than a contact is drawn as a dog-bone, whose gates sit further out.
proc ::fan::stages::pitch {device} {
    set l [dict get $device l]
    if {[dict get $device w] / double([dict get $device ng]) < 0.3 - 1e-9} {
        return [list 0.37 [expr {$l + 0.44}]]
    }
    return [list 0.34 [expr {$l + 0.38}]]
}

# Geometry of a slot relative to its enclosure's inner corner: finger
# height, tile width, drain bar height, gate lift, tap and inner size.
proc ::fan::stages::slot_size {slot} {
    variable tile_x
    variable tile_y
    variable ring_ext
    set device [dict get $slot device]
    set ng [dict get $device ng]
    set l [dict get $device l]
    set finger [expr {max(0.3, [dict get $device w] / double($ng))}]
    set fingers [expr {$ng + ([dict get $slot dummies] ? 2 : 0)}]
    lassign [pitch $device] - pitch
    set width [expr {0.30 + $fingers * $pitch}]
    set drain [expr {min(0.45, $finger / 2.0)}]

    # The gate's Metal2 row must clear the drain bar, so a short finger
    # lifts the gate strap.
    set lift [expr {max(0.0, 0.6 - ($finger + 0.32 - $drain))}]
    set top [expr {$tile_y + $finger}]
    set kind [enclosure $device]
    set tap [expr {$top + $lift + 0.75}]
    set inner_w [expr {$tile_x + $width + $tile_x}]
    set inner_h [expr {$kind eq "bare" ? $top + $lift + 1.10 : $tap + 0.90}]
    set ext [expr {$kind eq "isolbox" ? $ring_ext : 0.0}]
    return [dict create kind $kind finger $finger fingers $fingers width $width drain $drain \
        lift $lift top $top tap $tap inner_w $inner_w inner_h $inner_h ext $ext]
}

# ----------------------------------------------------------------------------
#  Transistor slot
# ----------------------------------------------------------------------------

proc ::fan::stages::count {n} {
    set result {}
    for {set k 0} {$k < $n} {incr k} {
        lappend result $k
    }
    return $result
}

# The strips of a tile of ng fingers as {down up first last}: the strips
# that go down to the source rail (with dummies, the outer diffusions too)
# and those of the drain, and the first and last gate of the strap.
proc ::fan::stages::strip_roles {ng dummies} {
    set down {}
    set up {}
    if {$dummies} {
        lappend down 0
        for {set k 1} {$k <= $ng + 1} {incr k} {
            if {$k % 2} { lappend down $k } else { lappend up $k }
        }
        lappend down [expr {$ng + 2}]
        return [list $down $up 1 $ng]
    }
    for {set k 0} {$k <= $ng} {incr k} {
        if {$k % 2} { lappend up $k } else { lappend down $k }
    }
    return [list $down $up 0 [expr {$ng - 1}]]
}

# Draws a transistor slot with its enclosure's inner corner at (x, y) and
# returns its terminals as {net x y} on Metal2.
proc ::fan::stages::draw_slot {slot size x y} {
    variable supplies
    variable tile_x
    variable tile_y
    variable ring_ext
    set device [dict get $slot device]
    set name [dict get $device name]
    lassign [dict get $device nodes] drain gate source body
    set cell [expr {[dict get $device model] eq "sg13_lv_pmos" ? "pmos" : "nmos"}]
    set kind [dict get $size kind]
    set inner_w [dict get $size inner_w]
    set inner_h [dict get $size inner_h]
    set ng [dict get $device ng]
    set fingers [dict get $size fingers]
    set finger [dict get $size finger]
    set terminals {}

    # enclosure
    switch -- $kind {
        isolbox {
            ::fan::place::pcell ISO_$name isolbox $x $y 0 [dict create \
                l [format %gu [expr {$inner_w + 2.0 * $ring_ext}]] \
                w [format %gu [expr {$inner_h + 2.0 * $ring_ext}]] cont_ring O]
            set tx [expr {$x + $inner_w + 0.54}]
            ::fan::place::via Metal1 Metal2 $tx [expr {$y + 0.20}]
            lappend terminals [list VDD $tx [expr {$y + 0.20}]]
        }
        well {
            ::fan::place::box NWell.drawing $x $y [expr {$x + $inner_w}] [expr {$y + $inner_h}]
        }
    }

    # tile: sources and outer diffusions down to the rail, drains up
    set tx [expr {$x + $tile_x}]
    set ty [expr {$y + $tile_y}]
    set per [expr {[dict get $device w] / double($ng)}]
    set geom [::fan::place::mos $name $cell $tx $ty $per [dict get $device l] $fingers]
    dict set geom top [expr {$ty + $finger}]
    lassign [pitch $device] offset pitch
    dict set geom strips [lmap k [::fan::stages::count [expr {$fingers + 1}]] {expr {$tx + 0.15 + $k * $pitch}}]
    dict set geom gates [lmap k [::fan::stages::count $fingers] {expr {$tx + $offset + $k * $pitch}}]
    dict set geom right [expr {$tx + 0.30 + $fingers * $pitch}]
    lassign [::fan::stages::strip_roles $ng [dict get $slot dummies]] down up first last
    set right [dict get $geom right]
    ::fan::place::rail $geom $down [expr {$tx - 0.10}] [expr {$right + 0.10}]
    if {$per < 0.3 - 1e-9} {
        # the dog-bone's contacts start above the tile's edge
        foreach k $down {
            set sx [lindex [dict get $geom strips] $k]
            ::fan::place::box Metal1.drawing [expr {$sx - 0.08}] [expr {$ty - 0.10}] [expr {$sx + 0.08}] [expr {$ty + 0.15}]
        }
    }
    if {[dict get $slot dummies]} {
        ::fan::place::dummy_gate $geom 0
        ::fan::place::dummy_gate $geom [expr {$fingers - 1}]
    }
    # a strap over one short gate is widened to the width of a contact bar
    set strap [::fan::place::gate_strap $geom $first $last [dict get $size lift] 0.50]
    set bar [::fan::place::strip_bar $geom $up [expr {$ty + [dict get $size drain]}]]
    if {$finger < 0.6} {
        # a short strip and its via fall below the least Metal1 area
        foreach k $up {
            set sx [lindex [dict get $geom strips] $k]
            set sy [dict get $bar y]
            ::fan::place::box Metal1.drawing [expr {$sx - 0.15}] [expr {$sy - 0.16}] [expr {$sx + 0.15}] [expr {$sy + 0.16}]
        }
    }

    set sx [expr {$right - 0.05}]
    if {$source in $supplies} {
        # a source on a supply takes the rail on Metal2 with a via every
        # pitch, because one via of 9 ohm in each mirror device's source
        # moved the ratio of the bias mirrors by several percent
        ::fan::place::box Metal2.drawing [expr {$tx - 0.10}] [expr {$ty - 0.75}] [expr {$right + 0.10}] [expr {$ty - 0.25}]
        ::fan::core::rail_row [expr {$tx - 0.10}] [expr {$right + 0.10}] [expr {$ty - 0.50}] Metal2
        lappend terminals [list $source $sx [expr {$ty - 0.50}] wide]
    } else {
        ::fan::place::via Metal1 Metal2 $sx [expr {$ty - 0.50}]
        lappend terminals [list $source $sx [expr {$ty - 0.50}]]
    }
    lappend terminals [list $drain [dict get $bar x2] [dict get $bar y]]
    set gx [expr {[dict get $strap x2] - 0.10}]
    ::fan::place::via Metal1 Metal2 $gx [dict get $strap y]
    lappend terminals [list $gate $gx [dict get $strap y]]

    # body tap: P+ in the isolbox, N+ in the well
    if {$kind ne "bare"} {
        set tap_y [expr {$y + [dict get $size tap]}]
        ::fan::place::tap [expr {$x + 0.6}] [expr {$x + $inner_w - 0.6}] $tap_y \
            [expr {$kind eq "isolbox" ? "pSD" : ""}]
        set bx [expr {$x + $inner_w - 0.8}]
        ::fan::place::via Metal1 Metal2 $bx [expr {$tap_y + 0.15}]
        lappend terminals [list $body $bx [expr {$tap_y + 0.15}]]
    }
    return $terminals
}

# ----------------------------------------------------------------------------
#  Resistor bank
# ----------------------------------------------------------------------------

# Nets that the bank may join: those with exactly two users in the cell,
# both of them rppd segments, and no port.
proc ::fan::stages::bank_nets {devices ports} {
    set users [dict create]
    foreach device $devices {
        set nodes [dict get $device nodes]
        if {[dict get $device model] eq "rppd"} {
            set nodes [lrange $nodes 0 1]
        }
        foreach node $nodes {
            dict lappend users $node [dict get $device model]
        }
    }
    set joined {}
    dict for {net models} $users {
        if {[llength $models] == 2 && [lsort -unique $models] eq "rppd" && $net ni $ports} {
            lappend joined $net
        }
    }
    return $joined
}

# Draws the rppd segments upright in netlist order from (x, y), each turned
# so that a net joined to the previous segment sits at the same end, and
# returns {terminals right top bottom}: the terminals of every end not joined
# inside the bank, each led on Metal1 to its own Metal2 row below or above.
proc ::fan::stages::draw_bank {devices ports x y} {
    variable bank_gap
    variable row_pitch
    set segments [lmap device $devices {
        expr {[dict get $device model] eq "rppd" ? $device : [continue]}
    }]
    if {[llength $segments] == 0} {
        return [list {} $x $y]
    }
    set joined [bank_nets $devices $ports]
    set tallest [tcl::mathfunc::max {*}[lmap segment $segments {dict get $segment l}]]

    # segments and their ends
    set ends {}
    set previous {}
    set cx $x
    foreach segment $segments {
        lassign [dict get $segment nodes] a b
        set w [dict get $segment w]
        set l [dict get $segment l]
        set low $a
        set high $b
        foreach {net level} $previous {
            if {$net in $joined && $net in [list $a $b]} {
                # the shared net at the level where the previous one left it
                set other [expr {$net eq $a ? $b : $a}]
                if {$level eq "low"} {
                    set low $net
                    set high $other
                } else {
                    set high $net
                    set low $other
                }
                break
            }
        }
        ::fan::place::pcell [dict get $segment name] rppd $cx $y 0 \
            [dict create w [format %gu $w] l [format %gu $l]]
        lappend ends [list $low low $cx $w [expr {$y - 0.28}]]
        lappend ends [list $high high $cx $w [expr {$y + $l + 0.28}]]
        set previous [list $low low $high high]
        set cx [expr {$cx + $w + $bank_gap}]
    }

    # Joined nets: a Metal1 bar between two ends of neighbouring segments
    # at the same height.  Any other end is led out.
    set index 0
    set bars {}
    foreach end $ends {
        set net [lindex $end 0]
        set pair [lsearch -all -index 0 $ends $net]
        if {$net in $joined && [llength $pair] == 2 && [lindex $pair 1] - [lindex $pair 0] == 2} {
            set other [lindex $ends [lindex [lsearch -all -inline -not $pair $index] 0]]
            if {[lindex $other 1] eq [lindex $end 1] && abs([lindex $other 4] - [lindex $end 4]) < 1e-9} {
                lappend bars $net
            }
        }
        incr index
    }
    set terminals {}
    set rows_low 0
    set rows_high 0
    set handled {}
    foreach end $ends {
        lassign $end net level ex w ey
        if {$net in $bars} {
            if {$net in $handled} {
                continue
            }
            set pair [lsearch -all -inline -index 0 $ends $net]
            lassign [lindex $pair 1] - - ex2 w2 -
            ::fan::place::box Metal1.drawing [expr {min($ex, $ex2) + 0.02}] [expr {$ey - 0.15}] \
                [expr {max($ex + $w, $ex2 + $w2) - 0.02}] [expr {$ey + 0.15}]
            lappend handled $net
            continue
        }

        # a leg to the end's own Metal2 row
        set xc [expr {$ex + $w / 2.0}]
        if {$level eq "low"} {
            set row [expr {$y - 1.0 - $rows_low * $row_pitch}]
            incr rows_low
        } else {
            set row [expr {$y + $tallest + 1.0 + $rows_high * $row_pitch}]
            incr rows_high
        }
        ::fan::place::box Metal1.drawing [expr {$xc - 0.15}] [expr {min($ey, $row)}] \
            [expr {$xc + 0.15}] [expr {max($ey, $row)}]
        ::fan::place::via Metal1 Metal2 $xc $row
        lappend terminals [list $net $xc $row]
    }
    set top [expr {$y + $tallest + 1.0 + max(0, $rows_high - 1) * $row_pitch + 0.5}]
    set bottom [expr {$y - 1.0 - max(0, $rows_low - 1) * $row_pitch - 0.5}]
    return [list $terminals [expr {$cx - $bank_gap}] $top $bottom]
}

# ----------------------------------------------------------------------------
#  Cell
# ----------------------------------------------------------------------------

# Placement records and KLayout netlist of one periphery cell: the rppd
# bank at the bottom, above it the transistor slots in a ladder of guard
# rings, the Metal3 trunks to the right and the cap_cmim column beyond
# them.  Returns a dict of place, klayout, area, the device counts, the
# outline and the ports as {net layer x y width}.
proc ::fan::stages::cell {path} {
    variable ring_gap
    variable ring_width
    variable trunk_pitch
    variable trunk_width
    variable supply_width
    variable supplies
    variable cap_gap
    lassign [read_cell $path] name ports devices
    set ::fan::place::records {}
    set terminals {}

    # rppd bank
    lassign [draw_bank $devices $ports 0.0 0.0] bank_terminals bank_right bank_top bank_bottom
    lappend terminals {*}$bank_terminals

    # transistor slots in the ladder
    set slots [slots $devices]
    set sizes [lmap slot $slots {slot_size $slot}]
    set gx1 [expr {-$ring_gap - $ring_width}]
    set rung [expr {$bank_top + 2.0}]
    set rungs [list $rung]
    set widest 0.0
    set isolboxes {}
    foreach slot $slots size $sizes {
        set ext [dict get $size ext]
        set outer [expr {$rung + $ring_width + $ring_gap}]
        set x $ext
        set y [expr {$outer + $ext}]
        lappend terminals {*}[draw_slot $slot $size $x $y]
        if {[dict get $size kind] eq "isolbox"} {
            lappend isolboxes [list [dict get $slot device] [expr {[dict get $size inner_w] + 2.0 * $ext}] \
                [expr {[dict get $size inner_h] + 2.0 * $ext}]]
        }
        set widest [expr {max($widest, [dict get $size inner_w] + 2.0 * $ext)}]
        set rung [expr {$y + [dict get $size inner_h] + $ext + $ring_gap}]
        lappend rungs $rung
    }
    set gx2 [expr {$widest + $ring_gap + $ring_width}]
    if {[llength $slots]} {
        ::fan::place::ladder $gx1 $gx2 $rungs
        set tie_y [expr {[lindex $rungs 0] + $ring_width / 2.0}]
        ::fan::place::via Metal1 Metal2 [expr {$gx2 - $ring_width / 2.0}] $tie_y
        lappend terminals [list VSS [expr {$gx2 - $ring_width / 2.0}] $tie_y]
        set column_top [expr {[lindex $rungs end] + $ring_width}]
    } else {
        set column_top $bank_top
    }

    # trunks: the ports in their order, then the rest
    set cap_devices [lmap device $devices {expr {[dict get $device model] eq "cap_cmim" ? $device : [continue]}}]
    set on_terminals [lsort -unique [lmap terminal $terminals {lindex $terminal 0}]]
    set nets [lsort -unique [concat $on_terminals \
        [concat {*}[lmap device $cap_devices {dict get $device nodes}]]]]
    set ordered [lmap port $ports {expr {$port in $nets ? $port : [continue]}}]
    lappend ordered {*}[lmap net $nets {expr {$net in $ports ? [continue] : $net}}]
    set missing [lmap port $ports {expr {$port in $nets ? [continue] : $port}}]
    if {[llength $missing]} {
        error "$path: ports [join $missing {, }] reach no device"
    }
    set x [expr {max($gx2, $bank_right) + 2.0}]
    set trunk [dict create]
    foreach net $ordered {
        dict set trunk $net $x
        set x [expr {$x + $trunk_pitch}]
    }
    set trunk_end $x
    set spans [dict create]

    set left [expr {min($gx1, -0.2)}]
    set bottom [expr {min($bank_bottom, [lindex $rungs 0]) - 0.6}]

    # cap_cmim column, plates led to the trunks
    set cap_x [expr {$trunk_end + 2.0}]
    set cap_y $bank_bottom
    set cap_right $cap_x
    foreach device $cap_devices {
        lassign [dict get $device nodes] top_net bottom_net
        set w [dict get $device w]
        set l [dict get $device l]
        ::fan::place::pcell [dict get $device name] cmim $cap_x $cap_y 0 \
            [dict create w [format %gu $w] l [format %gu $l]]
        set ty [expr {$cap_y + $l * 0.7}]
        set by [expr {$cap_y + $l * 0.3}]
        set tx [dict get $trunk $top_net]
        set bx [dict get $trunk $bottom_net]
        ::fan::place::box TopMetal1.drawing [expr {$tx - 0.9}] [expr {$ty - 1.0}] [expr {$cap_x + 1.0}] [expr {$ty + 1.0}]
        ::fan::place::via Metal3 TopMetal1 $tx $ty 2 2
        ::fan::place::box Metal5.drawing [expr {$bx - 0.5}] [expr {$by - 0.5}] $cap_x [expr {$by + 0.5}]
        ::fan::place::via Metal3 Metal5 $bx $by 2 2
        dict lappend spans $top_net $ty
        dict lappend spans $bottom_net $by
        set cap_right [expr {max($cap_right, $cap_x + $w + 0.6)}]
        set cap_y [expr {$cap_y + $l + $cap_gap}]
    }
    set top [expr {max($column_top, $cap_y) + 1.0}]

    # stubs on Metal2 to the trunks
    foreach terminal $terminals {
        lassign $terminal net tx ty wide
        set x [dict get $trunk $net]
        if {$wide eq "wide"} {
            ::fan::place::box Metal2.drawing [expr {min($tx, $x) - 0.40}] [expr {$ty - 0.25}] \
                [expr {max($tx, $x) + 0.40}] [expr {$ty + 0.25}]
            ::fan::place::via Metal2 Metal3 $x $ty 2 1
        } else {
            ::fan::place::stub $tx $x $ty
            ::fan::place::via Metal2 Metal3 $x $ty
        }
        dict lappend spans $net $ty
    }

    # trunks: ports run up to the top edge and are pins there, every other
    # net is labelled at its trunk's top
    set pins {}
    foreach net $ordered {
        set x [dict get $trunk $net]
        set half [expr {($net in $supplies ? $supply_width : $trunk_width) / 2.0}]
        set ys [dict get $spans $net]
        set low [expr {[tcl::mathfunc::min {*}$ys] - 0.6}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + 0.6}]
        if {$net in $ports} {
            set high $top
        }
        ::fan::place::box Metal3.drawing [expr {$x - $half}] $low [expr {$x + $half}] $high
        if {$net in $ports} {
            ::fan::place::port Metal3 $x [expr {$top - 0.3}] $net
            lappend pins [list $net Metal3 $x $top [expr {2.0 * $half}]]
        } else {
            ::fan::place::label Metal3.text $x [expr {$high - 0.3}] $net
        }
    }

    set right $cap_right
    set area [expr {($right - $left) * ($top - $bottom)}]
    set place [::fan::place::text $path $name]
    return [dict create name $name place $place klayout [klayout_netlist $path $name $ports $devices $isolboxes] \
        area $area slots [llength $slots] devices [llength $devices] isolboxes [llength $isolboxes] \
        width [expr {$right - $left}] height [expr {$top - $bottom}] \
        outline [list $left $bottom $right $top] pins $pins]
}

# The netlist of a cell for the kit's KLayout LVS: the devices under
# their SPICE letters and an isolbox device (body, nBuLay, substrate) for
# each NMOS in its own isolbox.
proc ::fan::stages::klayout_netlist {path name ports devices isolboxes} {
    set out [::fan::netlist::banner ${name}_klayout.spice "$name, for the kit's KLayout LVS" place $path]
    lappend out ".subckt $name [join $ports " "]"
    foreach device $devices {
        set letter [dict get {sg13_lv_nmos M sg13_lv_pmos M rppd R cap_cmim C} [dict get $device model]]
        set line [format "%-10s %s %s w=%gu l=%gu" $letter[dict get $device name] \
            [join [dict get $device nodes] " "] [dict get $device model] [dict get $device w] [dict get $device l]]
        if {$letter eq "M"} {
            append line " ng=[dict get $device ng]"
        }
        lappend out $line
    }
    lappend out "" "* isolboxes of the NMOS on their own bodies"
    foreach box $isolboxes {
        lassign $box device l w
        set device_name [dict get $device name]
        lappend out [format "%-10s %s NBL_%s VSS isolbox l=%gu w=%gu" DISO_$device_name \
            [lindex [dict get $device nodes] 3] $device_name $l $w]
    }
    lappend out ".ends $name"
    return [join $out "\n"]
}

# ----------------------------------------------------------------------------
#  Step
# ----------------------------------------------------------------------------

proc ::fan::place::run {args} {
    variable ::fan::assemble::periphery
    set options [::fan::options $args {-cells "" -sch sch -out build/layout -gds build/gds} \
        "place ?-cells LIST? ?-sch DIR? ?-out DIR? ?-gds DIR?"]
    set chosen [dict get $options cells]
    if {$chosen eq ""} {
        set chosen $periphery
    }
    set results [dict create]
    foreach cell $chosen {
        if {$cell ni $periphery} {
            error "no periphery cell '$cell' (cells: [join $periphery {, }])"
        }
        set path [file join [dict get $options sch] lna_$cell.spice]
        if {$cell eq "decap"} {
            set result [::fan::assemble::decap $path]
        } else {
            set result [::fan::stages::cell $path]
        }
        dict set results $cell $result
        set place [file join [dict get $options out] lna_$cell.place]
        set klayout [file join [dict get $options sch] lna_${cell}_klayout.spice]
        ::fan::write $place [dict get $result place]
        ::fan::write $klayout [dict get $result klayout]
        puts [format "fanlnasizer place: lna_%-7s %3d devices, %2d transistor slots, %2d isolboxes, %.1f x %.1f um, %.0f um2" \
            $cell [dict get $result devices] [dict get $result slots] [dict get $result isolboxes] \
            [dict get $result width] [dict get $result height] [dict get $result area]]
    }

    # the RF core, then the whole LNA around it
    if {[dict get $options cells] eq ""} {
        set path [file join [dict get $options sch] lna_core.spice]
        set core [::fan::core::cell $path [::fan::core::choose $path specs/lna_sizes.spec]]
        ::fan::write [file join [dict get $options out] lna_core.place] [dict get $core place]
        ::fan::write [file join [dict get $options sch] lna_core_klayout.spice] [dict get $core klayout]
        puts [format "fanlnasizer place: lna_core    %3d devices, array %s, %2d isolboxes, %.1f x %.1f um, %.0f um2" \
            [dict get $core devices] [dict get $core order] [dict get $core isolboxes] \
            [dict get $core width] [dict get $core height] [dict get $core area]]

        set result [::fan::assemble::lna $core $results [dict get $options gds]]
        ::fan::write [file join [dict get $options out] lna.place] [dict get $result place]
        ::fan::write [file join [dict get $options sch] lna_klayout.spice] \
            [::fan::assemble::klayout_netlist [file join [dict get $options sch] lna.spice] \
                [concat [list [dict get $core klayout]] [lmap cell $periphery {dict get $results $cell klayout}]]]
        puts [format "fanlnasizer place: lna          %.1f x %.1f um, %.0f um2" \
            [dict get $result width] [dict get $result height] [dict get $result area]]
        foreach part [dict get $result parts] {
            puts [format "fanlnasizer place:   %-12s %8.0f um2" {*}$part]
        }
    }
}
