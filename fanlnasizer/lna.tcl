# ============================================================================
#  lna.tcl      schematic netlist of the whole LNA
# ============================================================================

namespace eval ::fan::lna {
    variable schema {
        kit       word
        cell      word
        targets   word
        unit      {nmos_w positive pmos_w positive l positive}
        stages    {a positive b positive c1 positive l positive c2 positive d positive}
        feedback  {rf_ohm positive rd_ohm positive rg_ohm positive w positive}
        input     {cin_pf positive pieces count}
        rail      {unit_ua positive bypass_pf positive}
        reference {rref_ohm positive current_ua positive ratio count mirror_l positive}
        body      {vbs positive divider_ua positive bypass_pf positive w positive l positive}
    }

    # finger widths of the stage tiles, um
    variable finger 2.5

    # stages in signal order: name, input, output, and whether the gate
    # is tied to the drain (the diode load of the C path)
    variable order {
        a  X  Y  0
        b  X  S  0
        c1 Y  Z  0
        l  Z  Z  1
        c2 Z  S  0
        d  S  RFOUT 0
    }

    # reference devices: length and NMOS width of the diode side, and the
    # finger width of the PMOS mirror, um.  Narrow mirror fingers keep the
    # stage sources small, whose leakage at ff_hot sets the power-down current.
    variable reference_l 1.0
    variable reference_w 4.0
    variable mirror_finger 1.0

    # logic and switch devices, um
    variable logic_n   {w 0.5  l 0.13}
    variable logic_p   {w 1.0  l 0.13}
    variable switch_n  {w 2.0  l 0.13}
    variable switch_p  {w 4.0  l 0.13}

    # transmission gate of the gain step, wide so that RG and not the gate
    # sets the low step
    variable gain_n    {w 8.0  l 0.13}
    variable gain_p    {w 16.0 l 0.13}
}

# ----------------------------------------------------------------------------
#  Sizes
# ----------------------------------------------------------------------------

# Reads the sizing file and derives every count.  Stage sizes must be whole
# quarters of a unit, so that each tile is a whole number of fingers.
proc ::fan::lna::design {path} {
    variable schema
    variable finger
    set spec [::fan::spec::read $path]
    set params [::fan::spec::check $spec $schema]
    set lines [dict get $spec lines]
    ::fan::kit::require [dict get $params kit] "$path:[dict get $lines kit]"

    set unit [dict get $params unit]
    foreach {key device} {nmos_w nmos pmos_w pmos} {
        set count [expr {[dict get $unit $key] / $finger}]
        if {abs($count - round($count)) > 1e-9} {
            error "$path:[dict get $lines unit]: unit $key of [dict get $unit $key] um is no whole number of $finger um fingers"
        }
    }
    dict for {stage units} [dict get $params stages] {
        if {abs($units * 4.0 - round($units * 4.0)) > 1e-9} {
            error "$path:[dict get $lines stages]: stage $stage of $units units is no whole number of quarter units"
        }
    }
    if {[dict get $params reference ratio] < 2} {
        error "$path:[dict get $lines reference]: reference ratio must be at least 2"
    }
    dict set params spec $path
    dict set params lines $lines
    return $params
}

# A tile of a stage: total width in um and finger count of each device.
proc ::fan::lna::tile {design units device} {
    variable finger
    set width [expr {$units * [dict get $design unit ${device}_w]}]
    return [list $width [expr {max(1, round($width / $finger))}]]
}

# ----------------------------------------------------------------------------
#  Netlist
# ----------------------------------------------------------------------------

proc ::fan::lna::um {value} {
    return [format %gu $value]
}

proc ::fan::lna::mos {name model drain gate source body w l {ng 1}} {
    return [format "X%-8s %-6s %-6s %-6s %-6s %s w=%s l=%s ng=%d" $name $drain $gate $source \
        $body $model [um $w] [um $l] $ng]
}

# rppd segments in series from a to b, each of at most the given length.
proc ::fan::lna::resistor {name a b ohm w {longest 20.0}} {
    set per_um [expr {[::fan::kit::rppd_ohm $w 1.0] - [::fan::kit::rppd_ohm $w 0.0]}]
    set head [::fan::kit::rppd_ohm $w 0.0]
    set count 1
    while {($ohm / $count - $head) / $per_um > $longest} {
        incr count
    }
    set length [expr {round(($ohm / $count - $head) / $per_um * 100.0) / 100.0}]
    if {$length < 0.5} {
        error "resistor $name of $ohm ohm is shorter than 0.5 um of rppd at w = $w um"
    }
    set lines {}
    for {set index 1} {$index <= $count} {incr index} {
        set from [expr {$index == 1 ? $a : "${name}_[expr {$index - 1}]"}]
        set to [expr {$index == $count ? $b : "${name}_$index"}]
        lappend lines [format "X%-8s %-6s %-6s VSS    rppd w=%s l=%s" $name$index $from $to [um $w] [um $length]]
    }
    return $lines
}

# cap_cmim pieces in parallel, top plate on node a.
proc ::fan::lna::capacitor {name a b pf pieces} {
    set side [::fan::kit::cmim_side [expr {double($pf) / $pieces}]]
    set lines {}
    for {set index 1} {$index <= $pieces} {incr index} {
        lappend lines [format "X%-8s %-6s %-6s cap_cmim w=%s l=%s" $name$index $a $b [um $side] [um $side]]
    }
    return $lines
}

# A CMOS inverter of logic size.
proc ::fan::lna::logic_inverter {name in out} {
    variable logic_n
    variable logic_p
    return [list \
        [mos N$name sg13_lv_nmos $out $in VSS VSS [dict get $logic_n w] [dict get $logic_n l]] \
        [mos P$name sg13_lv_pmos $out $in VDD VDD [dict get $logic_p w] [dict get $logic_p l]]]
}

# The body divider of one stage, hung from its rail: RT to BP, RM split by
# a transmission gate that PD opens, RB from BN to VSS.  The segment counts
# are those of the unit cell for the design's bias at the supply vdd.
proc ::fan::lna::divider {design stage rail vdd} {
    set body [dict get $design body]
    set w [dict get $body w]
    set l [dict get $body l]
    set segment [::fan::kit::rppd_ohm $w $l]
    lassign [::fan::cell::segments $vdd [dict get $body vbs] [dict get $body divider_ua] $segment] outer middle
    set suffix [string toupper $stage]
    set bp BP$suffix
    set bn BN$suffix
    set lines {}
    foreach link [::fan::cell::string_chain $outer $middle $outer $rail $suffix] {
        lassign $link name a b
        lappend lines [format "%-9s %-6s %-6s VSS    rppd w=%s l=%s" $name $a $b [um $w] [um $l]]
    }
    lappend lines [mos TGN$suffix sg13_lv_nmos MP$suffix PDB MN$suffix $bn 2.0 0.5]
    lappend lines [mos TGP$suffix sg13_lv_pmos MP$suffix PD MN$suffix $bp 4.0 0.5]
    lappend lines {*}[capacitor CBN$suffix $bn VSS [dict get $body bypass_pf] 1]
    lappend lines {*}[capacitor CBP$suffix $bp $rail [dict get $body bypass_pf] 1]
    return $lines
}

proc ::fan::lna::netlist {design} {
    variable order
    variable reference_l
    variable reference_w
    variable switch_n
    variable switch_p
    set cell [dict get $design cell]
    set unit [dict get $design unit]
    set l [dict get $unit l]
    set rail [dict get $design rail]
    set reference [dict get $design reference]
    set ratio [dict get $reference ratio]
    set mirror_l [dict get $reference mirror_l]

    set out {}
    lappend out "* [string repeat = 74]"
    lappend out "*  $cell.spice      SFBB noise-cancelling LNA, schematic netlist"
    lappend out "* [string repeat = 74]"
    lappend out "* Generated by 'fanlnasizer netlist' from [dict get $design spec]; do not edit."
    lappend out ""
    lappend out ".subckt $cell RFIN RFOUT EN PD GAIN VDD VSS"

    # control
    lappend out "" "* control: PD overrides EN, GAIN selects the low step"
    lappend out {*}[logic_inverter PD PD PDB]
    lappend out [mos NEN1 sg13_lv_nmos ENB EN NEN VSS 1.0 0.13]
    lappend out [mos NEN2 sg13_lv_nmos NEN PDB VSS VSS 1.0 0.13]
    lappend out [mos PEN1 sg13_lv_pmos ENB EN VDD VDD 1.0 0.13]
    lappend out [mos PEN2 sg13_lv_pmos ENB PDB VDD VDD 1.0 0.13]
    lappend out {*}[logic_inverter ENI ENB ENI]
    lappend out {*}[logic_inverter GAIN GAIN GAINB]

    # reference
    set pmos_w [expr {2.0 * $::fan::lna::mirror_finger}]
    lappend out "" "* constant-gm reference with its start-up, off while ENI is low"
    lappend out [mos MR1 sg13_lv_nmos NR1 NR1 VSS VSS $reference_w $reference_l]
    lappend out [mos MR2 sg13_lv_nmos NBP NR1 NRS VSS [expr {$ratio * $reference_w}] $reference_l $ratio]
    lappend out [mos MRSW sg13_lv_nmos NRS ENI NRR VSS [dict get $switch_n w] [dict get $switch_n l]]
    lappend out {*}[resistor RREF NRR VSS [dict get $reference rref_ohm] 0.5]
    lappend out [mos MR3 sg13_lv_pmos NR1 NBP VDD VDD $pmos_w $mirror_l 2]
    lappend out [mos MR4 sg13_lv_pmos NBP NBP VDD VDD $pmos_w $mirror_l 2]
    lappend out [mos MS1 sg13_lv_nmos NBP NSU VSS VSS 0.3 1.0]
    lappend out [mos MS2 sg13_lv_nmos NSU NR1 VSS VSS 10.0 0.13]
    lappend out [mos MS3 sg13_lv_pmos NSU ENB VDD VDD 0.15 20.0]
    lappend out [mos MS4 sg13_lv_nmos NSU ENB VSS VSS 1.0 0.13]
    lappend out [mos MOFF1 sg13_lv_pmos NBP ENI VDD VDD [dict get $switch_p w] [dict get $switch_p l]]
    lappend out [mos MOFF2 sg13_lv_nmos NR1 ENB VSS VSS [dict get $switch_n w] [dict get $switch_n l]]

    # stage rails: MR4 carries the reference current in two fingers
    lappend out "" "* stage rails: a PMOS source a stage, mirrored from the reference"
    set per_ua [expr {[dict get $reference current_ua] / 2.0}]
    foreach {stage in output diode} $order {
        set suffix [string toupper $stage]
        set units [dict get $design stages $stage]
        set current [expr {$units * [dict get $rail unit_ua]}]
        set fingers [expr {max(1, round($current / $per_ua))}]
        lappend out [mos MS$suffix sg13_lv_pmos VDD$suffix NBP VDD VDD \
            [expr {$fingers * $pmos_w / 2.0}] $mirror_l $fingers]
        lappend out {*}[capacitor CR$suffix VDD$suffix VSS [expr {$units * [dict get $rail bypass_pf]}] \
            [expr {max(1, round($units))}]]
    }

    # signal path
    lappend out "" "* input DC block, bottom plate on RFIN"
    lappend out {*}[capacitor CIN X RFIN [dict get $design input cin_pf] [dict get $design input pieces]]
    lappend out "" "* stages A, B, C1, L, C2, D, each NMOS with its own body BNx, each PMOS with BPx"
    foreach {stage in output diode} $order {
        set suffix [string toupper $stage]
        set units [dict get $design stages $stage]
        set gate [expr {$diode ? $output : $in}]
        lassign [tile $design $units nmos] wn ngn
        lassign [tile $design $units pmos] wp ngp
        lappend out [mos MN$suffix sg13_lv_nmos $output $gate VSS BN$suffix $wn $l $ngn]
        lappend out [mos MP$suffix sg13_lv_pmos $output $gate VDD$suffix BP$suffix $wp $l $ngp]
    }
    set feedback [dict get $design feedback]
    set fw [dict get $feedback w]
    lappend out "" "* feedback of A and D, gain step across RD"
    lappend out {*}[resistor RF Y X [dict get $feedback rf_ohm] $fw]
    lappend out {*}[resistor RD RFOUT S [dict get $feedback rd_ohm] $fw]
    lappend out {*}[resistor RG RFOUT NG [dict get $feedback rg_ohm] $fw]
    lappend out [mos TGNG sg13_lv_nmos NG GAIN S VSS [dict get $::fan::lna::gain_n w] [dict get $::fan::lna::gain_n l] 2]
    lappend out [mos TGPG sg13_lv_pmos NG GAINB S VDD [dict get $::fan::lna::gain_p w] [dict get $::fan::lna::gain_p l] 4]

    # body dividers
    set vdd [dict get [::fan::check::targets [dict get $design targets]] params supply vdd]
    foreach {stage in output diode} $order {
        lappend out "" "* body divider of [string toupper $stage]"
        lappend out {*}[divider $design $stage VDD[string toupper $stage] $vdd]
    }
    lappend out "" ".ends $cell"
    return [join $out "\n"]
}

# ----------------------------------------------------------------------------
#  Step
# ----------------------------------------------------------------------------

# The step is named netlist, whose namespace holds the cell writers.
proc ::fan::netlist::run {args} {
    ::fan::lna::run {*}$args
}

proc ::fan::lna::run {args} {
    set options [::fan::options $args {-sizes specs/lna_sizes.spec -netlist ""} \
        "netlist ?-sizes FILE? ?-netlist FILE?"]
    set design [design [dict get $options sizes]]
    set path [dict get $options netlist]
    if {$path eq ""} {
        set path sch/[dict get $design cell].spice
    }
    ::fan::write $path [netlist $design]
    puts "fanlnasizer netlist: wrote $path"
}
