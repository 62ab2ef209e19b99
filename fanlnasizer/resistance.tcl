# ============================================================================
#  resistance.tcl      current paths of the extraction with wire resistance
# ============================================================================

namespace eval ::fan::resistance {
    variable stages       {A B C1 L C2 D}
    variable wired_nets   {VDD VSSS NFT X}
    variable corners      {tt ff_hot}

    # limits of the current paths
    variable current_pct  2.0      ;# supply current with wire resistance against without
    variable nmos_mv      5.0      ;# NMOS tile source above the footer's drain
    variable pmos_pct     1.0      ;# stage current moved by a PMOS source's drop

    # effective resistance: Gauss-Seidel with over-relaxation on one net
    variable relaxation   1.8
    variable sweeps       20000
    variable tolerance    1e-9
}

# ----------------------------------------------------------------------------
#  Netlist
# ----------------------------------------------------------------------------

# The net of an extracted node, without the piece that an extraction with
# wire resistance appends (NET__label12xt3), in capitals.
proc ::fan::resistance::net_of {node} {
    regsub {__.*$} $node {} node
    return [string toupper $node]
}

# The flat extracted netlist of lna as a dict of ports, devices {name model
# nodes} and resistors {name a b ohm}.
proc ::fan::resistance::read_netlist {path} {
    if {![file readable $path]} {
        error "$path: cannot read the extracted netlist"
    }
    set ports ""
    set devices {}
    set resistors {}
    set inside 0
    foreach {number line} [::fan::parasitics::logical_lines [::fan::read_file $path]] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string tolower [lindex $words 1]] eq "lna"} {
            set ports [lrange $words 2 end]
            set inside 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        switch -glob -- $first {
            r* {
                if {[llength $words] < 4 || ![::fan::is_number [lindex $words 3]] || [lindex $words 3] <= 0} {
                    error "$path:$number: a resistor without its two nodes and a positive value: '$line'"
                }
                lappend resistors [lrange $words 0 3]
            }
            x* {
                set nodes {}
                set model ""
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} {
                        break
                    }
                    lappend nodes $word
                }
                set model [lindex $nodes end]
                set nodes [lrange $nodes 0 end-1]
                if {[string match sg13_lv_?mos $model]} {
                    if {[llength $nodes] != 4} {
                        error "$path:$number: [lindex $words 0] has [llength $nodes] nodes, not 4"
                    }
                    lappend devices [list [lindex $words 0] $model $nodes]
                }
            }
        }
    }
    if {$ports eq ""} {
        error "$path: no .subckt lna"
    }
    return [dict create ports $ports devices $devices resistors $resistors]
}

# The wire resistors on each of nets, whose both nodes lie on that net.
proc ::fan::resistance::wire_counts {resistors nets} {
    set counts [dict create]
    foreach net $nets {
        dict set counts $net 0
    }
    foreach resistor $resistors {
        lassign $resistor name a b
        set net [net_of $a]
        if {$net eq [net_of $b] && [dict exists $counts $net]} {
            dict incr counts $net
        }
    }
    return $counts
}

# The stage tiles and the references of the current paths: for each tile
# {stage kind} its fingers {name source-node}, where the source is the
# finger's node on VSSS (NMOS) or VDD (PMOS); the footer's drain nodes
# (MFT1, gated by ENI, on VSSS) and the source nodes of the stage mirror
# (the PMOS diode at PB), the VDD point of PB.
proc ::fan::resistance::paths {devices} {
    variable stages
    set tiles [dict create]
    set footer {}
    set mirror {}
    foreach device $devices {
        lassign $device name model nodes
        lassign $nodes drain gate source body
        set nets [lmap node $nodes {net_of $node}]
        lassign $nets dn gn sn bn
        set kind [expr {$model eq "sg13_lv_pmos" ? "pmos" : "nmos"}]
        set rail [expr {$kind eq "pmos" ? "VDD" : "VSSS"}]
        if {$kind eq "nmos" && $gn eq "ENI" && ($dn eq "VSSS" || $sn eq "VSSS")} {
            lappend footer [expr {$dn eq "VSSS" ? $drain : $source}]
            continue
        }
        if {$kind eq "pmos" && $gn eq "PB" && "PB" in [list $dn $sn]} {
            lappend mirror [expr {$dn eq "VDD" ? $drain : $source}]
            continue
        }
        set prefix [expr {$kind eq "pmos" ? "BP" : "BN"}]
        if {![regexp "^${prefix}(.+)\$" $bn -> stage] || $stage ni $stages} {
            continue
        }
        foreach node [list $drain $source] net [list $dn $sn] {
            if {$net eq $rail} {
                dict lappend tiles [list $stage $kind] [list $name $node]
            }
        }
    }
    if {[llength $footer] == 0} {
        error "no footer drain on VSSS in the netlist"
    }
    if {[llength $mirror] == 0} {
        error "no PMOS diode at PB with its source on VDD in the netlist"
    }
    if {[dict size $tiles] == 0} {
        error "no stage tile with a source on VSSS or VDD in the netlist"
    }
    return [dict create tiles $tiles footer [lsort -unique $footer] mirror [lsort -unique $mirror]]
}

# ----------------------------------------------------------------------------
#  Effective resistance
# ----------------------------------------------------------------------------

# The resistance between node sets from and to through the resistors whose
# both nodes lie in the nodes' net: from held at 1 V and to at 0 V, the
# rest solved by relaxation, the current out of from summed.  Fails when
# the sets do not meet or the solution does not settle within the sweeps.
proc ::fan::resistance::effective {resistors from to} {
    variable relaxation
    variable sweeps
    variable tolerance
    set net [net_of [lindex $from 0]]
    set links [dict create]
    foreach resistor $resistors {
        lassign $resistor name a b ohm
        if {[net_of $a] ne $net || [net_of $b] ne $net || $a eq $b} {
            continue
        }
        set g [expr {1.0 / $ohm}]
        dict lappend links $a [list $b $g]
        dict lappend links $b [list $a $g]
    }
    set volts [dict create]
    foreach node [dict keys $links] {
        dict set volts $node 0.5
    }
    foreach node $from {
        dict set volts $node 1.0
    }
    foreach node $to {
        if {$node in $from} {
            error "node $node lies in both sets"
        }
        dict set volts $node 0.0
    }
    foreach node [concat $from $to] {
        if {![dict exists $links $node]} {
            error "node $node has no wire resistor on $net"
        }
    }
    set free [lmap node [dict keys $links] {expr {$node in $from || $node in $to ? [continue] : $node}}]
    set settled 0
    for {set sweep 0} {$sweep < $sweeps} {incr sweep} {
        set change 0.0
        foreach node $free {
            set sum 0.0
            set total 0.0
            foreach link [dict get $links $node] {
                lassign $link other g
                set sum [expr {$sum + $g * [dict get $volts $other]}]
                set total [expr {$total + $g}]
            }
            set old [dict get $volts $node]
            set new [expr {$old + $relaxation * ($sum / $total - $old)}]
            dict set volts $node $new
            set change [expr {max($change, abs($new - $old))}]
        }
        if {$change < $tolerance} {
            set settled 1
            break
        }
    }
    if {!$settled} {
        error "the resistance of $net did not settle within $sweeps sweeps"
    }
    set current 0.0
    foreach node $from {
        foreach link [dict get $links $node] {
            lassign $link other g
            set current [expr {$current + $g * (1.0 - [dict get $volts $other])}]
        }
    }
    if {$current <= 0.0} {
        error "no path on $net between the two sets"
    }
    return [expr {1.0 / $current}]
}

# ----------------------------------------------------------------------------
#  Operating point
# ----------------------------------------------------------------------------

# The enabled operating point of the dc bench on an extracted netlist:
# every node of the paths, the supply current and the drain current and
# gm of every stage finger.
proc ::fan::resistance::deck {corner netlist paths} {
    set lines [list "* current paths of lna at [dict get $corner name]" [::fan::kit::header $corner] \
        ".include [file normalize $netlist]" \
        "Vdd    vdd    0      {vdd}" "Vss    vss    0      0" "Ven    en     0      {vdd}" \
        "Vpd    pd     0      0" "Vgain  gain   0      0" "Rin    rfin   vss    50" \
        "Cout   rfout  vss    150f" "xdut   rfin rfout en pd gain vdd vss lna" \
        ".option klu" ".control" "op" "print i(vdd)"]
    set nodes [concat [dict get $paths footer] [dict get $paths mirror]]
    set fingers {}
    dict for {tile members} [dict get $paths tiles] {
        foreach finger $members {
            lassign $finger name node
            lappend nodes $node
            lappend fingers [list $name [lindex $tile 1]]
        }
    }
    foreach node [lsort -unique $nodes] {
        lappend lines "print v(xdut.[string tolower $node])"
    }
    foreach finger [lsort -unique $fingers] {
        lassign $finger name kind
        foreach quantity {ids gm} {
            lappend lines "print @n.xdut.[string tolower $name].nsg13_lv_$kind\[$quantity\]"
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines "\n"]
}

# Printed values of an operating-point log as a dict of lower-case vector
# name to number.  A line that names a vector without a number fails.
proc ::fan::resistance::read_values {path} {
    if {![file readable $path]} {
        error "$path: no operating-point log"
    }
    set values [dict create]
    foreach line [split [::fan::read_file $path] "\n"] {
        if {[regexp {^\s*(i\(vdd\)|v\(\S+\)|@\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![::fan::is_number $value]} {
                error "$path: '$line' holds no number"
            }
            dict set values [string tolower $name] $value
        }
    }
    if {![dict exists $values i(vdd)]} {
        error "$path: no supply current i(vdd)"
    }
    return $values
}

proc ::fan::resistance::value {values key} {
    set key [string tolower $key]
    if {![dict exists $values $key]} {
        error "no value of $key in the operating point"
    }
    return [dict get $values $key]
}

# ----------------------------------------------------------------------------
#  Judgement
# ----------------------------------------------------------------------------

# Each tile's drop at one corner as {tile kind drop_mv limit_mv current_ma}:
# an NMOS tile from its highest source to the footer's mean drain, with
# the fixed limit; a PMOS tile from the mirror's mean source to its
# farthest source, signed so that a source below the mirror's point is
# positive, with the drop that moves its current by the percentage at
# its own gm/ID.
proc ::fan::resistance::drops {paths values} {
    variable nmos_mv
    variable pmos_pct
    set footer [mean [lmap node [dict get $paths footer] {value $values v(xdut.[string tolower $node])}]]
    set mirror [mean [lmap node [dict get $paths mirror] {value $values v(xdut.[string tolower $node])}]]
    set result {}
    dict for {tile fingers} [dict get $paths tiles] {
        lassign $tile stage kind
        set worst ""
        set current 0.0
        set gm 0.0
        foreach finger [lsort -unique -index 0 $fingers] {
            lassign $finger name
            set current [expr {$current + abs([value $values @n.xdut.[string tolower $name].nsg13_lv_$kind\[ids\]])}]
            set gm [expr {$gm + abs([value $values @n.xdut.[string tolower $name].nsg13_lv_$kind\[gm\]])}]
        }
        foreach finger $fingers {
            lassign $finger name node
            set volts [value $values v(xdut.[string tolower $node])]
            set drop [expr {$kind eq "nmos" ? $volts - $footer : $mirror - $volts}]
            if {$worst eq "" || abs($drop) > abs($worst)} {
                set worst $drop
            }
        }
        if {$kind eq "nmos"} {
            set limit $nmos_mv
        } else {
            if {$current <= 0.0 || $gm <= 0.0} {
                error "tile $stage $kind carries no current to judge its drop by"
            }
            set limit [expr {1e3 * $pmos_pct / 100.0 / ($gm / $current)}]
        }
        lappend result [list $stage $kind [expr {1e3 * $worst}] $limit [expr {1e3 * $current}]]
    }
    return $result
}

# Entries {stage kind ...} in signal order, NMOS before PMOS.
proc ::fan::resistance::ordered {entries} {
    variable stages
    return [lsort -command [list apply {{stages one two} {
        set a [expr {2 * [lsearch $stages [lindex $one 0]] + ([lindex $one 1] eq "pmos")}]
        set b [expr {2 * [lsearch $stages [lindex $two 0]] + ([lindex $two 1] eq "pmos")}]
        expr {$a - $b}
    }} $stages] $entries]
}

proc ::fan::resistance::mean {numbers} {
    if {[llength $numbers] == 0} {
        error "no value to average"
    }
    return [expr {[::tcl::mathop::+ {*}$numbers] / double([llength $numbers])}]
}

# The entry of drops {tile kind drop limit current} that lies furthest
# past its limit, as a fraction of the limit; the first of equals kept.
proc ::fan::resistance::worst_drop {drops} {
    if {[llength $drops] == 0} {
        error "no drop to compare"
    }
    set best ""
    foreach entry $drops {
        set ratio [expr {abs([lindex $entry 2]) / [lindex $entry 3]}]
        if {$best eq "" || $ratio > [lindex $best end]} {
            set best [concat $entry [list $ratio]]
        }
    }
    return [lrange $best 0 end-1]
}

# Every failure of the current paths as text: wire resistors missing on a
# net, a supply current that moved by more than the percentage, a tile
# past its limit.
proc ::fan::resistance::failures {counts currents drops} {
    variable current_pct
    set found {}
    dict for {net count} $counts {
        if {$count == 0} {
            lappend found "no wire resistor on $net: the netlist holds no wire resistance to judge"
        }
    }
    dict for {corner pair} $currents {
        lassign $pair with without
        if {$without <= 0.0} {
            error "$corner: no supply current without wire resistance"
        }
        set change [expr {100.0 * ($with - $without) / $without}]
        if {abs($change) > $current_pct} {
            lappend found [format "%s: supply current %.3f mA with wire resistance against %.3f mA without, %+.2f percent (limit %.1f)" \
                $corner [expr {1e3 * $with}] [expr {1e3 * $without}] $change $current_pct]
        }
    }
    dict for {corner entries} $drops {
        foreach entry $entries {
            lassign $entry stage kind drop limit
            if {abs($drop) > $limit} {
                lappend found [format "%s: %s %s source %.2f mV from its reference (limit %.2f mV)" $corner $stage $kind $drop $limit]
            }
        }
    }
    return $found
}

# ----------------------------------------------------------------------------
#  Step
# ----------------------------------------------------------------------------

proc ::fan::resistance::run {args} {
    variable wired_nets
    variable corners
    set options [::fan::options $args {-netlist build/resistance/lna_rc.spice -plain build/extracted/lna.spice
        -corners "" -limits signoff/lna.limits.toml -out build/resistance} \
        "resistance ?-netlist FILE? ?-plain FILE? ?-corners LIST? ?-limits FILE? ?-out DIR?"]
    set names [dict get $options corners]
    if {$names eq ""} {
        set names $corners
    }
    set chosen [::fan::limits::select [::fan::limits::corners [::fan::limits::read [dict get $options limits]]] $names]
    set out [dict get $options out]
    set netlist [read_netlist [dict get $options netlist]]
    set plain [read_netlist [dict get $options plain]]
    set counts [wire_counts [dict get $netlist resistors] $wired_nets]
    set paths [paths [dict get $netlist devices]]
    set plain_paths [paths [dict get $plain devices]]

    # operating points with and without wire resistance
    set jobs {}
    foreach corner $chosen {
        foreach which {rc plain} path [list [dict get $options netlist] [dict get $options plain]] \
            used [list $paths $plain_paths] {
            set folder [file join $out [dict get $corner name]_$which]
            file mkdir $folder
            ::fan::kit::spiceinit $folder
            ::fan::write [file join $folder op.sp] [deck $corner $path $used]
            lappend jobs [list "[dict get $corner name] $which" $folder [file join $folder op.sp]]
        }
    }
    ::fan::jobs::run $jobs

    # paths, drops and resistances
    set currents [dict create]
    set drops [dict create]
    foreach corner $chosen {
        set name [dict get $corner name]
        set with [read_values [file join $out ${name}_rc op.log]]
        set without [read_values [file join $out ${name}_plain op.log]]
        dict set currents $name [list [expr {-[value $with i(vdd)]}] [expr {-[value $without i(vdd)]}]]
        dict set drops $name [drops $paths $with]
    }
    set resistances [dict create]
    dict for {tile fingers} [dict get $paths tiles] {
        lassign $tile stage kind
        set reference [dict get $paths [expr {$kind eq "nmos" ? "footer" : "mirror"}]]
        dict set resistances $tile [effective [dict get $netlist resistors] \
            [lsort -unique [lmap finger $fingers {lindex $finger 1}]] $reference]
    }

    # report
    set lines [list "Current paths of lna, from [dict get $options netlist] with [dict get $options plain] as the netlist without wire resistance" ""]
    lappend lines "Wire resistors on the nets of the current paths" ""
    dict for {net count} $counts {
        lappend lines [format "  %-6s %6d" $net $count]
    }
    lappend lines "" "Supply current, mA" "" [format "  %-8s %10s %10s %9s" corner with without change]
    dict for {name pair} $currents {
        lassign $pair with without
        lappend lines [format "  %-8s %10.3f %10.3f %+8.2f%%" $name [expr {1e3 * $with}] [expr {1e3 * $without}] \
            [expr {100.0 * ($with - $without) / $without}]]
    }
    lappend lines "" "Drop of each tile's sources against the footer's drain (NMOS) or the VDD point of PB (PMOS)" ""
    lappend lines [format "  %-8s %-5s %-5s %9s %9s %9s %10s" corner stage kind "mA" "drop mV" "limit mV" "ohm"]
    dict for {name entries} $drops {
        foreach entry [ordered $entries] {
            lassign $entry stage kind drop limit current
            lappend lines [format "  %-8s %-5s %-5s %9.3f %9.2f %9.2f %10.3f" $name $stage $kind $current $drop $limit \
                [dict get $resistances [list $stage $kind]]]
        }
    }
    set found [failures $counts $currents $drops]
    lappend lines ""
    if {[llength $found]} {
        lappend lines "Failed:" {*}[lmap text $found {string cat "  " $text}]
    } else {
        lappend lines "Every current path holds."
    }
    ::fan::write [file join $out report.txt] [join $lines "\n"]
    puts [join $lines "\n"]
    if {[llength $found]} {
        error "the current paths fail: [join $found {; }]"
    }
}
