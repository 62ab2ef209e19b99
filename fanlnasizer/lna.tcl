# ============================================================================
#  lna.tcl      schematic netlist of the whole LNA
# ============================================================================

namespace eval ::fan::lna {
    variable common {
        kit       word
        cell      word
        targets   word
        unit      {nmos_w positive pmos_w positive l positive}
        cpath     {inversions number}
        feedback  {rf_ohm positive rd_ohm positive w positive}
        input     {cin_pf positive pieces count}
        body      {vbs positive divider_ua positive bypass_pf positive w positive l positive}
    }

    # stage sizes for each form of the C path
    variable stage_keys {
        2 {a positive b positive c1 positive l positive c2 positive d positive}
        1 {a positive b positive c1 positive d positive}
        0 {a positive b positive f positive d positive}
    }

    # bias schemes: one PMOS source above each stage rail, fed from a
    # constant-gm reference; or split gates, where the PMOS of every stage
    # is its own source, gate held by a mirror and coupled to the input
    variable bias_keys {
        sources {
            scheme word  unit_ua positive  bypass_pf positive
            rref_ohm positive  current_ua positive  ratio count  mirror_l positive
        }
        regulated {
            scheme word  gm_ohm positive  vt_ohm positive  gm_fingers count  vt_fingers count
            sink_fingers count  diode_fingers count  replica_units positive  pass_w positive
            rail_pf positive
        }
        split {
            scheme word  gm_ohm positive  vt_ohm positive  gm_fingers count  vt_fingers count
            sink_fingers count  diode_fingers count  gate_ohm positive  couple_pf positive
            bypass_pf positive  footer_w positive  footer_pf positive  half_pmos word
        }
    }

    # gain-step switches: a transmission gate from RG to S; or RG coupled
    # through cap_cmim on both sides to an NMOS switch held at VSS
    variable gain_keys {
        tgate   {switch word  rg_ohm positive}
        coupled {switch word  rg_ohm positive  rg_w positive  cap_pf positive  switch_w positive  hold_ohm positive}
    }

    # finger widths of the stage tiles, um
    variable finger 2.5

    # stages in signal order for each form of the C path: name, input,
    # output, and whether the gate is tied to the drain (the diode load)
    variable orders {
        2 {
            a  X  Y      0
            b  X  S      0
            c1 Y  Z      0
            l  Z  Z      1
            c2 Z  S      0
            d  S  RFOUT  0
        }
        0 {
            a  X  Y      0
            b  X  S      0
            d  S  RFOUT  0
        }
        1 {
            a  X  Y      0
            b  X  S      0
            c1 Y  S      0
            d  S  RFOUT  0
        }
    }

    # reference devices: length and NMOS width of the diode side, and the
    # finger width of the PMOS mirror, um.  Narrow mirror fingers keep the
    # rail sources small, whose leakage at ff_hot sets the power-down current.
    variable reference_l 1.0
    variable reference_w 4.0
    variable mirror_finger 1.0

    # logic and switch devices, um
    variable logic_n   {w 0.5  l 0.13}
    variable logic_p   {w 1.0  l 0.13}
    variable switch_n  {w 2.0  l 0.13}
    variable switch_p  {w 4.0  l 0.13}

    # transmission gate of the first gain step
    variable gain_n    {w 8.0  l 0.13}
    variable gain_p    {w 16.0 l 0.13}

    # error amplifier of the regulated rail: input pair and load, um
    variable amplifier_n {w 4.0  l 0.5}
    variable amplifier_p {w 4.0  l 0.5}

    # cells of the layout: the RF core, the bias and the body dividers of
    # two stages each
    variable body_cells {a body_ab b body_ab c1 body_cl l body_cl c2 body_cd d body_cd}
    variable cell_titles {
        core     "RF core of the LNA, schematic"
        bias     "bias, decoupling and control of the LNA, schematic"
        body_ab  "body dividers of stages A and B, schematic"
        body_cl  "body dividers of stages C1 and L, schematic"
        body_cd  "body dividers of stages C2 and D, schematic"
        decap    "decoupling of the core rail of the LNA, schematic"
    }

    # transmission gates of the body dividers for each scheme.  A long NMOS
    # leaks more than a short one on this kit at ff_hot, so the split scheme,
    # whose power-down current has no rail sources to hide behind, takes the
    # minimum length.
    variable divider_gates {
        sources   {n {w 2.0 l 0.5}   p {w 4.0 l 0.5}}
        regulated {n {w 1.0 l 0.13}  p {w 4.0 l 0.5}}
        split     {n {w 1.0 l 0.13}  p {w 4.0 l 0.5}}
    }
}

# ----------------------------------------------------------------------------
#  Sizes
# ----------------------------------------------------------------------------

# One word of a nested entry before the schema is known, for the keys that
# choose the schema.
proc ::fan::lna::chooser {spec key word choices} {
    set path [dict get $spec path]
    if {![dict exists $spec entries $key]} {
        error "$path:[dict get $spec end]: missing parameter '$key'"
    }
    set line [dict get $spec lines $key]
    set value [dict get $spec entries $key]
    if {[catch {dict size $value}] || ![dict exists $value $word]} {
        error "$path:$line: '$key' must name its $word"
    }
    set choice [dict get $value $word]
    if {$choice ni $choices} {
        error "$path:$line: '$key $word' must be one of [join $choices {, }], not '$choice'"
    }
    return $choice
}

# Reads the sizing file and derives every count.  Stage sizes must be whole
# quarters of a unit, so that each tile is a whole number of fingers.
proc ::fan::lna::design {path} {
    variable common
    variable stage_keys
    variable bias_keys
    variable gain_keys
    variable finger
    set spec [::fan::spec::read $path]
    set inversions [chooser $spec cpath inversions {0 1 2}]
    set scheme [chooser $spec bias scheme [dict keys $bias_keys]]
    set switch [chooser $spec gain_step switch [dict keys $gain_keys]]
    set schema $common
    dict set schema stages [dict get $stage_keys $inversions]
    dict set schema bias [dict get $bias_keys $scheme]
    dict set schema gain_step [dict get $gain_keys $switch]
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
    if {$scheme eq "sources" && [dict get $params bias ratio] < 2} {
        error "$path:[dict get $lines bias]: reference ratio must be at least 2"
    }
    if {$scheme eq "split"} {
        set half [half_stages $params]
        foreach stage $half {
            if {![dict exists $params stages $stage]} {
                error "$path:[dict get $lines bias]: half_pmos names '$stage', which is no stage"
            }
        }
        if {[llength $half] && [dict get $params bias diode_fingers] % 2} {
            error "$path:[dict get $lines bias]: a half PMOS needs an even number of diode fingers"
        }
    }
    if {$inversions == 0 && $scheme ne "split"} {
        error "$path:[dict get $lines cpath]: the follower C path needs the split scheme"
    }
    if {$scheme ne "sources" && $switch ne "coupled"} {
        error "$path:[dict get $lines gain_step]: the $scheme scheme takes the coupled gain step"
    }
    dict set params spec $path
    dict set params lines $lines
    return $params
}

# Stages whose PMOS is half as wide at twice the density, so that it
# carries the current of its NMOS with half the gate capacitance.
proc ::fan::lna::half_stages {design} {
    set value [dict get $design bias half_pmos]
    if {$value eq "none"} {
        return {}
    }
    return [split $value ,]
}

# Stages in signal order as {name input output diode}.
proc ::fan::lna::order {design} {
    variable orders
    return [dict get $orders [dict get $design cpath inversions]]
}

# A tile of a stage: total width in um and finger count of each device.
proc ::fan::lna::tile {design units device} {
    variable finger
    set width [expr {$units * [dict get $design unit ${device}_w]}]
    return [list $width [expr {max(1, round($width / $finger))}]]
}

# ----------------------------------------------------------------------------
#  Netlist elements
# ----------------------------------------------------------------------------

# The tiles of a stage device as drawn: each tile a row of fingers with a
# dummy finger at each end, whose gate and outer diffusion sit on the
# source.  With an odd finger count the last active strip is a drain, so
# the right dummy has its drain there.  Devices in halves are cut into two
# tiles for the common-centroid input array.
proc ::fan::lna::tiles {name model drain gate source body w l ng halves} {
    variable finger
    set per [expr {double($w) / $ng}]
    if {$halves == 1} {
        set counts [list [list $name $ng]]
    } else {
        set first [expr {($ng + 1) / 2}]
        set counts [list [list ${name}_1 $first] [list ${name}_2 [expr {$ng - $first}]]]
    }
    set lines {}
    foreach count $counts {
        lassign $count tile fingers
        if {$fingers < 1} {
            error "tile $tile of $name has no finger"
        }
        lappend lines [mos $tile $model $drain $gate $source $body [expr {$per * $fingers}] $l $fingers]
        set right [expr {$fingers % 2 ? $drain : $source}]
        lappend lines [mos ${tile}_L $model $source $source $source $body $per $l 1]
        lappend lines [mos ${tile}_R $model $right $source $source $body $per $l 1]
    }
    return $lines
}

# Instance names of the active tiles of a stage device (kind N or P),
# without the X: in halves only for the split scheme's NMOS gated by X.
proc ::fan::lna::tile_names {design stage kind} {
    set suffix [string toupper $stage]
    set gate ""
    foreach {name input output diode} [order $design] {
        if {$name eq $stage} {
            set gate [expr {$diode ? $output : $input}]
        }
    }
    if {$gate eq ""} {
        error "no stage '$stage' in this C path"
    }
    if {$kind eq "N" && $gate eq "X" && [dict get $design bias scheme] eq "split"} {
        return [list MN${suffix}_1 MN${suffix}_2]
    }
    return [list M$kind$suffix]
}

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

# The body divider of one stage, hung from its top node: RT to BP, RM split
# by a transmission gate that PD opens, RB from BN to VSS.  The segment
# counts are those of the unit cell for the design's bias at the supply vdd.
proc ::fan::lna::divider {design stage top vdd} {
    set body [dict get $design body]
    set w [dict get $body w]
    set l [dict get $body l]
    set segment [::fan::kit::rppd_ohm $w $l]
    lassign [::fan::cell::segments $vdd [dict get $body vbs] [dict get $body divider_ua] $segment] outer middle
    set suffix [string toupper $stage]
    set bp BP$suffix
    set bn BN$suffix
    set lines {}
    foreach link [::fan::cell::string_chain $outer $middle $outer $top $suffix] {
        lassign $link name a b
        lappend lines [format "%-9s %-6s %-6s VSS    rppd w=%s l=%s" $name $a $b [um $w] [um $l]]
    }
    set gates [dict get $::fan::lna::divider_gates [dict get $design bias scheme]]
    lappend lines [mos TGN$suffix sg13_lv_nmos MP$suffix PDB MN$suffix $bn [dict get $gates n w] [dict get $gates n l]]
    lappend lines [mos TGP$suffix sg13_lv_pmos MP$suffix PD MN$suffix $bp [dict get $gates p w] [dict get $gates p l]]
    lappend lines {*}[capacitor CBN$suffix $bn VSS [dict get $body bypass_pf] 1]
    lappend lines {*}[capacitor CBP$suffix $bp $top [dict get $body bypass_pf] 1]
    return $lines
}

# ----------------------------------------------------------------------------
#  Signal blocks
# ----------------------------------------------------------------------------

# The node that a stage's PMOS and body divider hang from: VDD in the split
# scheme, the regulated rail VDDI, or the stage's own rail VDDx.
proc ::fan::lna::stage_top {design stage} {
    switch -- [dict get $design bias scheme] {
        split     { return VDD }
        regulated { return VDDI }
        default   { return VDD[string toupper $stage] }
    }
}

# Stage tiles: each NMOS on its own body BNx, each PMOS on BPx.  The split
# scheme writes them as drawn, with dummies, and A and B gated by X in halves.
proc ::fan::lna::stages {design} {
    set l [dict get $design unit l]
    set scheme [dict get $design bias scheme]
    set split [expr {$scheme eq "split"}]
    set out [list "" "* stages, each NMOS with its own body BNx, each PMOS with BPx"]
    foreach {stage in output diode} [order $design] {
        set suffix [string toupper $stage]
        set units [dict get $design stages $stage]
        set gate [expr {$diode ? $output : $in}]
        set source [stage_top $design $stage]
        set sink [expr {$split ? "VSSS" : "VSS"}]
        set pgate [expr {$split ? "PG$suffix" : $gate}]
        lassign [tile $design $units nmos] wn ngn
        set pmos_units $units
        if {$split && $stage in [half_stages $design]} {
            set pmos_units [expr {$units / 2.0}]
        }
        lassign [tile $design $pmos_units pmos] wp ngp
        if {!$split} {
            lappend out [mos MN$suffix sg13_lv_nmos $output $gate $sink BN$suffix $wn $l $ngn]
            lappend out [mos MP$suffix sg13_lv_pmos $output $pgate $source BP$suffix $wp $l $ngp]
            continue
        }
        set halves [llength [tile_names $design $stage N]]
        lappend out {*}[tiles MN$suffix sg13_lv_nmos $output $gate $sink BN$suffix $wn $l $ngn $halves]
        lappend out {*}[tiles MP$suffix sg13_lv_pmos $output $pgate $source BP$suffix $wp $l $ngp 1]
    }
    return $out
}

# RG across RD: through a transmission gate to S, or coupled through
# cap_cmim on both sides (top plates on S and RFOUT) to an NMOS switch whose
# terminals rppd holds at VSS, so that the switch sees the full gate drive.
proc ::fan::lna::gain_step {design} {
    variable gain_n
    variable gain_p
    set step [dict get $design gain_step]
    set w [dict get $design feedback w]
    set out [list "" "* gain step: RG across RD while GAIN is high"]
    if {[dict get $step switch] eq "tgate"} {
        lappend out {*}[resistor RG RFOUT NG [dict get $step rg_ohm] $w]
        lappend out [mos TGNG sg13_lv_nmos NG GAIN S VSS [dict get $gain_n w] [dict get $gain_n l] 2]
        lappend out [mos TGPG sg13_lv_pmos NG GAINB S VDD [dict get $gain_p w] [dict get $gain_p l] 4]
        return $out
    }
    set switch_w [dict get $step switch_w]
    set fingers [expr {max(1, round($switch_w / $::fan::lna::finger))}]
    lappend out {*}[capacitor CGS S NGA [dict get $step cap_pf] 1]
    lappend out {*}[resistor RG NGA NGB [dict get $step rg_ohm] [dict get $step rg_w]]
    lappend out [mos MSWG sg13_lv_nmos NGB GAIN NGC VSS $switch_w [dict get $design unit l] $fingers]
    lappend out {*}[capacitor CGO RFOUT NGC [dict get $step cap_pf] 1]
    lappend out {*}[resistor RHB NGB VSS [dict get $step hold_ohm] 0.5]
    lappend out {*}[resistor RHC NGC VSS [dict get $step hold_ohm] 0.5]
    return $out
}

# Non-inverting C path: a complementary source follower F from Y into S,
# NMOS from VDD and PMOS to VSSS, each with its body on its source and its
# gate coupled to Y.  A replica diode stage gives the DC level of S at NR;
# an NMOS diode fed by one PB finger sits a VGS above it (NFB) and a PMOS
# diode drained by a mirror of NSUM a VSG below it (PFB).  Both diodes run
# at a quarter of the follower's width per finger, so the two halves of F
# carry the same current and S keeps its level.
proc ::fan::lna::follower {design} {
    variable finger
    variable reference_l
    variable reference_w
    set bias [dict get $design bias]
    set l [dict get $design unit l]
    set units [dict get $design stages f]
    set sink [expr {max(1, round(double([dict get $bias sink_fingers]) / [dict get $bias diode_fingers]))}]
    set out [list "" "* follower C path: bias levels from a replica of the S level"]
    lappend out [mos MPR sg13_lv_pmos NR PB VDD BPD 5.0 $l 2]
    lappend out [mos MNR sg13_lv_nmos NR NR VSSS BND 2.5 $l 1]
    lappend out [mos MFP sg13_lv_pmos NFB PB VDD VDD $finger $l 1]
    lappend out [mos MNFD sg13_lv_nmos NFB NFB NR NR $finger $l 1]
    lappend out [mos MPFD sg13_lv_pmos PFB PFB NR NR [expr {2.0 * $finger}] $l 2]
    lappend out [mos MFN sg13_lv_nmos PFB NSUM VSS VSS [expr {$sink * $reference_w / 4.0}] $reference_l $sink]
    lappend out {*}[capacitor CNFB NFB VSS [dict get $bias bypass_pf] 1]
    lappend out {*}[capacitor CPFB PFB VSS [dict get $bias bypass_pf] 1]

    lappend out "" "* follower C path: gates biased through rppd and coupled to Y"
    foreach {kind level} {N NFB P PFB} {
        lappend out {*}[resistor RPGF$kind $level PGF$kind [dict get $bias gate_ohm] 0.5]
        lappend out {*}[capacitor CCF$kind Y PGF$kind [expr {$units * [dict get $bias couple_pf]}] 1]
    }
    lassign [tile $design $units nmos] wn ngn
    lassign [tile $design $units pmos] wp ngp
    lappend out [mos MNF sg13_lv_nmos VDD PGFN S S $wn $l $ngn]
    lappend out [mos MPF sg13_lv_pmos VSSS PGFP S S $wp $l $ngp]
    return $out
}

# ----------------------------------------------------------------------------
#  Layout budget
# ----------------------------------------------------------------------------

# Signal nets of a design that the layout budget may name.
proc ::fan::lna::signal_nets {design} {
    set nets {RFIN X Y S RFOUT}
    if {[dict get $design cpath inversions] == 2} {
        lappend nets Z
    }
    if {[dict get $design bias scheme] eq "split"} {
        foreach {stage in output diode} [order $design] {
            lappend nets PG[string toupper $stage]
        }
    }
    if {[dict get $design gain_step switch] eq "coupled"} {
        lappend nets NGA NGC
    }
    return $nets
}

# Bottom plates of the cap_cmim whose lower plate lies on a signal net, in
# fF by net: CIN on RFIN, the coupling capacitor of each split gate on its
# PG net, and the gain-step capacitors on NGA and NGC.  The kit's cap_cmim
# model has no bottom plate, so the schematic never sees it.
proc ::fan::lna::plates {design} {
    set result [dict create RFIN [::fan::kit::cmim_plate [dict get $design input cin_pf] \
        [dict get $design input pieces]]]
    if {[dict get $design bias scheme] eq "split"} {
        set half [half_stages $design]
        foreach {stage in output diode} [order $design] {
            set factor [expr {$stage in $half ? 0.5 : 1.0}]
            set pf [expr {[dict get $design stages $stage] * $factor * [dict get $design bias couple_pf]}]
            dict set result PG[string toupper $stage] [::fan::kit::cmim_plate $pf 1]
        }
    }
    if {[dict get $design gain_step switch] eq "coupled"} {
        set step [::fan::kit::cmim_plate [dict get $design gain_step cap_pf] 1]
        dict set result NGA $step
        dict set result NGC $step
    }
    return $result
}

# The layout budget of a design in fF: wire, the wiring of each net to
# VSS, plate, the bottom plates of the cap_cmim on signal nets, and
# coupling between pairs of nets as A:B.  A net of the budget that this
# design does not draw (Z of a C path of one inversion, NGA and NGC of the
# transmission-gate step) has no wire, so its budget is left out.
proc ::fan::lna::budget {design} {
    set checked [::fan::check::targets [dict get $design targets]]
    lassign [::fan::check::budget $checked] wire coupling
    lassign [drawn_budget $design $wire $coupling] wire coupling
    return [dict create wire $wire plate [plates $design] coupling $coupling]
}

# The wire and coupling budgets of the nets that a design draws.
proc ::fan::lna::drawn_budget {design wire coupling} {
    set nets [signal_nets $design]
    set kept_wire [dict filter $wire script {net ff} {expr {$net in $nets}}]
    set kept_coupling [dict filter $coupling script {pair ff} {
        expr {[lindex [split $pair :] 0] in $nets && [lindex [split $pair :] 1] in $nets}
    }]
    return [list $kept_wire $kept_coupling]
}

# The capacitors of the budgeted schematic.  They are ideal, and stand in
# for the layout's wiring and the cap_cmim bottom plates in sizing runs
# only; LVS compares the plain schematic.
proc ::fan::lna::budget_lines {design} {
    set budget [budget $design]
    set out [list "" "* cap_cmim bottom plates, ideal capacitors of the budgeted schematic only"]
    dict for {net ff} [dict get $budget plate] {
        lappend out [format "%-9s %-6s %-6s %.4gf" CP$net $net VSS $ff]
    }
    lappend out "" "* layout budget, ideal capacitors of the budgeted schematic only"
    dict for {net ff} [dict get $budget wire] {
        if {$ff > 0} {
            lappend out [format "%-9s %-6s %-6s %.4gf" CW$net $net VSS $ff]
        }
    }
    dict for {pair ff} [dict get $budget coupling] {
        lassign [split $pair :] first second
        if {$ff > 0} {
            lappend out [format "%-9s %-6s %-6s %.4gf" CK$first$second $first $second $ff]
        }
    }
    return $out
}

# ----------------------------------------------------------------------------
#  Netlist
# ----------------------------------------------------------------------------

# The schematic netlist; with budget 1 the budgeted schematic, which adds
# the layout budget to the same devices.
proc ::fan::lna::netlist {design {budget 0}} {
    set cell [dict get $design cell]
    set scheme [dict get $design bias scheme]
    if {$budget} {
        set out [::fan::netlist::banner ${cell}_budgeted.spice "SFBB noise-cancelling LNA, budgeted schematic" \
            "netlist -budget 1" [dict get $design spec]]
    } else {
        set out [::fan::netlist::banner $cell.spice "SFBB noise-cancelling LNA, schematic netlist" netlist \
            [dict get $design spec]]
    }
    lappend out ".subckt $cell RFIN RFOUT EN PD GAIN VDD VSS"
    lappend out {*}[control $design]
    switch -- $scheme {
        split     { lappend out {*}[split_bias $design] }
        regulated { lappend out {*}[regulated_rail $design] }
        sources   { lappend out {*}[rail_sources $design] }
    }

    lappend out "" "* input DC block, bottom plate on RFIN"
    lappend out {*}[capacitor CIN X RFIN [dict get $design input cin_pf] [dict get $design input pieces]]
    lappend out {*}[stages $design]
    if {[dict get $design cpath inversions] == 0} {
        lappend out {*}[follower $design]
    }
    set feedback [dict get $design feedback]
    lappend out "" "* feedback of A and D"
    lappend out {*}[resistor RF Y X [dict get $feedback rf_ohm] [dict get $feedback w]]
    lappend out {*}[resistor RD RFOUT S [dict get $feedback rd_ohm] [dict get $feedback w]]
    lappend out {*}[gain_step $design]

    # body dividers hang from the rail of their stage
    set vdd [dict get [::fan::check::targets [dict get $design targets]] params supply vdd]
    foreach {stage in output diode} [order $design] {
        lappend out "" "* body divider of [string toupper $stage]"
        lappend out {*}[divider $design $stage [stage_top $design $stage] $vdd]
    }
    if {$budget} {
        lappend out {*}[budget_lines $design]
    }
    lappend out "" ".ends $cell"
    return [join $out "\n"]
}

# ----------------------------------------------------------------------------
#  Cells of the layout
# ----------------------------------------------------------------------------

# The cell of the layout that an instance belongs to: the RF core for every
# device with a drain or gate on a signal node (the stages with their
# dummies, RF, RD, the gain step with its hold resistors), every capacitor
# with a plate on one, the gate bias resistors of the PMOS, the footer
# under the NMOS row and the stage mirror's diode, whose source takes VDD
# where the stage PMOS do; the body cell of its stage for a divider, its gate
# or its bypass; the decoupling cell for the capacitors of VSSS; the bias
# cell for the rest.
proc ::fan::lna::cell_of {name} {
    variable body_cells
    set name [string toupper [string trimleft $name X]]
    foreach pattern {
        {^M[NP](A|B|C1|L|C2|D)(_\w+)?$}
        {^(RF|RD|RG|RHB|RHC|CIN|CGS|CGO)\d+$}
        {^MSWG$}
        {^MDP$}
        {^RPG(A|B|C1|L|C2|D)\d+$}
        {^CC(A|B|C1|L|C2|D)\d+$}
        {^MFT[12]$}
    } {
        if {[regexp $pattern $name]} {
            return core
        }
    }
    if {[regexp {^CFT\d+$} $name]} {
        return decap
    }
    foreach pattern {
        {^TG[NP](A|B|C1|L|C2|D)$}
        {^CB[NP](A|B|C1|L|C2|D)\d+$}
        {^R(?:T|MP|MN|B)(A|B|C1|L|C2|D)\d+$}
    } {
        if {[regexp $pattern $name -> stage]} {
            return [dict get $body_cells [string tolower $stage]]
        }
    }
    return bias
}

# Device lines of the flat netlist grouped by the cell of each instance,
# with each cell's ports: the nets it shares with another cell or with the
# ports of lna.
proc ::fan::lna::partition {design text} {
    set ports {RFIN RFOUT EN PD GAIN VDD VSS}
    set cells [dict create]
    set users [dict create]
    foreach line [split $text "\n"] {
        if {![regexp {^(X\S+)\s} $line -> name]} {
            continue
        }
        set cell [cell_of $name]
        dict lappend cells $cell $line
        set words [regexp -all -inline {\S+} $line]
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                break
            }
            if {$word in {sg13_lv_nmos sg13_lv_pmos rppd cap_cmim}} {
                continue
            }
            dict set users $word $cell 1
        }
    }
    set result [dict create]
    dict for {cell lines} $cells {
        set shared {}
        dict for {net owners} $users {
            if {![dict exists $owners $cell]} {
                continue
            }
            if {[dict size $owners] > 1 || $net in $ports} {
                lappend shared $net
            }
        }
        set ordered [lmap port $ports {expr {$port in $shared ? $port : [continue]}}]
        lappend ordered {*}[lsort [lmap net $shared {expr {$net in $ports ? [continue] : $net}}]]
        dict set result $cell [dict create ports $ordered lines $lines]
    }
    return $result
}

proc ::fan::lna::cell_netlist {design cell ports lines} {
    variable cell_titles
    set name lna_$cell
    set out [::fan::netlist::banner $name.spice [dict get $cell_titles $cell] netlist [dict get $design spec]]
    lappend out ".subckt $name [join $ports " "]"
    lappend out {*}$lines
    lappend out ".ends $name"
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
    set options [::fan::options $args {-sizes specs/lna_sizes.spec -netlist "" -cells 1 -budget 0} \
        "netlist ?-sizes FILE? ?-netlist FILE? ?-cells 0|1? ?-budget 0|1?"]
    set budget [dict get $options budget]
    if {$budget ni {0 1}} {
        error "-budget takes 0 or 1, not '$budget'"
    }
    set design [design [dict get $options sizes]]
    set path [dict get $options netlist]
    if {$path eq ""} {
        set path sch/[dict get $design cell][expr {$budget ? "_budgeted" : ""}].spice
    }
    set text [netlist $design $budget]
    ::fan::write $path $text
    puts "fanlnasizer netlist: wrote $path"

    # the cells of the layout beside the plain netlist of the split scheme
    if {!$budget && [dict get $options cells] && [dict get $design bias scheme] eq "split"} {
        set folder [file dirname $path]
        dict for {cell parts} [partition $design $text] {
            set cell_path [file join $folder lna_$cell.spice]
            ::fan::write $cell_path [cell_netlist $design $cell [dict get $parts ports] [dict get $parts lines]]
            puts "fanlnasizer netlist: wrote $cell_path"
        }
    }
}
