# ============================================================================
#  cell.tcl      unit SFBB inverter: sizes, netlist and placement
# ============================================================================

namespace eval ::fan::cell {
    variable schema {
        kit     word
        cell    word
        vdd     positive
        nmos    {w positive l positive fingers count}
        pmos    {w positive l positive fingers count}
        gate    {nmos_w positive pmos_w positive l positive}
        divider {current_ua positive vbs positive w positive l positive}
        bypass  {bn positive bp positive}
    }
}

# Reads and checks a cell spec, then derives every size the writers need.
proc ::fan::cell::design {path} {
    variable schema
    set spec [::fan::spec::read $path]
    set params [::fan::spec::check $spec $schema]
    set lines [dict get $spec lines]
    ::fan::kit::require [dict get $params kit] "$path:[dict get $lines kit]"

    set design [dict create cell [dict get $params cell] kit [dict get $params kit] \
                    vdd [dict get $params vdd] spec $path]

    # transistor tiles
    foreach device {nmos pmos} {
        set line "$path:[dict get $lines $device]"
        set w [dict get $params $device w]
        set l [dict get $params $device l]
        set fingers [dict get $params $device fingers]
        set finger [expr {$w / $fingers}]
        if {abs($finger * 100.0 - round($finger * 100.0)) > 1e-6} {
            error "$line: $device finger width $finger um is not on the 10 nm grid"
        }
        if {$finger < 0.3} {
            error "$line: $device finger width $finger um is below 0.3 um"
        }
        dict set design $device [dict create w $w l $l fingers $fingers \
            finger [expr {round($finger * 100.0) / 100.0}]]
    }
    dict set design gate [dict get $params gate]

    # body divider, junctions off
    set line "$path:[dict get $lines divider]"
    set vdd [dict get $params vdd]
    set divider [dict get $params divider]
    set vbs [dict get $divider vbs]
    if {2.0 * $vbs >= $vdd} {
        error "$line: a body bias of $vbs V on each junction leaves nothing for RM at $vdd V"
    }
    set segment [::fan::kit::rppd_ohm [dict get $divider w] [dict get $divider l]]
    lassign [segments $vdd $vbs [dict get $divider current_ua] $segment] outer middle
    dict set design divider [dict create w [dict get $divider w] l [dict get $divider l] \
        segment_ohm $segment rt $outer rm $middle rb $outer \
        target_vbs $vbs target_ua [dict get $divider current_ua] \
        vbs [expr {$vdd * $outer / (2.0 * $outer + $middle)}] \
        current_ua [expr {$vdd / ((2.0 * $outer + $middle) * $segment) * 1e6}]]

    # bypass capacitors
    foreach node {bn bp} {
        dict set design bypass $node [::fan::kit::cmim_side [dict get $params bypass $node]]
    }
    return $design
}

# Segment counts of RT (and RB) and of RM for a body bias on each junction
# and a divider current, with the junctions off.  RM is kept even so that
# the transmission gate sits at its middle.
proc ::fan::cell::segments {vdd vbs current_ua segment_ohm} {
    set total [expr {$vdd / ($current_ua * 1e-6)}]
    set outer [expr {max(1, round($total * $vbs / $vdd / $segment_ohm))}]
    set middle [expr {2 * max(1, round($outer * ($vdd - 2.0 * $vbs) / (2.0 * $vbs)))}]
    return [list $outer $middle]
}

# The resistor chain in order from VDD to VSS.  RM is split in two equal
# halves so that the transmission gate sits at the middle of the string.
proc ::fan::cell::chain {design} {
    return [string_chain [dict get $design divider rt] [dict get $design divider rm] \
        [dict get $design divider rb] VDD]
}

# The segments of a divider string from its top node to VSS as
# {name from to}: rt segments to BP, rm in two halves through MP and MN, rb
# from BN.  Each node and segment name carries the suffix of its stage.
proc ::fan::cell::string_chain {rt rm rb top {suffix ""}} {
    set chain {}
    set half [expr {$rm / 2}]
    foreach {name count from to} [list \
            RT  $rt   $top        BP$suffix \
            RMP $half BP$suffix   MP$suffix \
            RMN $half MN$suffix   BN$suffix \
            RB  $rb   BN$suffix   VSS] {
        for {set index 1} {$index <= $count} {incr index} {
            set a [expr {$index == 1 ? $from : "${name}${suffix}_[expr {$index - 1}]"}]
            set b [expr {$index == $count ? $to : "${name}${suffix}_$index"}]
            lappend chain [list X$name$suffix$index $a $b]
        }
    }
    return $chain
}

proc ::fan::cell::run {args} {
    set spec specs/sfbb_inv.spec
    set netlist ""
    set place ""
    foreach {option value} $args {
        switch -- $option {
            -spec    { set spec $value }
            -netlist { set netlist $value }
            -place   { set place $value }
            default  { error "usage: fanlnasizer cell ?-spec FILE? ?-netlist FILE? ?-place FILE?" }
        }
    }
    set design [design $spec]
    set cell [dict get $design cell]
    if {$netlist eq ""} { set netlist sch/$cell.spice }
    if {$place eq ""}   { set place build/layout/$cell.place }

    set klayout [file rootname $netlist]_klayout.spice
    ::fan::write $netlist [::fan::netlist::sfbb_inv $design]
    ::fan::write $klayout [::fan::netlist::sfbb_inv $design 1]
    ::fan::write $place [::fan::place::sfbb_inv $design]
    puts "fanlnasizer cell: $cell, RT [dict get $design divider rt] RM [dict get $design divider rm] RB [dict get $design divider rb] segments, VBS [format %.3f [dict get $design divider vbs]] V"
    puts "fanlnasizer cell: wrote $netlist, $klayout and $place"
}
