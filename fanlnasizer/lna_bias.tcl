# ============================================================================
#  lna_bias.tcl      control and bias blocks of the LNA netlist
# ============================================================================

# ----------------------------------------------------------------------------
#  Control and bias
# ----------------------------------------------------------------------------

# PD overrides EN, and GAIN selects the low step.  ENI is high only while
# the amplifier is enabled and not powered down.  Only the transmission gate
# of the first gain step needs GAINB; the coupled switch takes GAIN itself.
proc ::fan::lna::control {design} {
    set out [list "" "* control: PD overrides EN, GAIN selects the low step"]
    lappend out {*}[logic_inverter PD PD PDB]
    lappend out [mos NEN1 sg13_lv_nmos ENB EN NEN VSS 1.0 0.13]
    lappend out [mos NEN2 sg13_lv_nmos NEN PDB VSS VSS 1.0 0.13]
    lappend out [mos PEN1 sg13_lv_pmos ENB EN VDD VDD 1.0 0.13]
    lappend out [mos PEN2 sg13_lv_pmos ENB PDB VDD VDD 1.0 0.13]
    lappend out {*}[logic_inverter ENI ENB ENI]
    if {[dict get $design gain_step switch] eq "tgate"} {
        lappend out {*}[logic_inverter GAIN GAIN GAINB]
    }
    return $out
}

# Start-up of a self-biased core: while the core carries no current its
# sense node is low, a weak PMOS pulls N<x>U high, and M<x>1 pulls the
# mirror gate down until the core runs.  ENB holds it off when disabled.
proc ::fan::lna::startup {prefix mirror sense} {
    set node N${prefix}U
    return [list \
        [mos M${prefix}1 sg13_lv_nmos $mirror $node VSS VSS 0.3 1.0] \
        [mos M${prefix}2 sg13_lv_nmos $node $sense VSS VSS 10.0 0.13] \
        [mos M${prefix}3 sg13_lv_pmos $node ENB VDD VDD 0.15 20.0] \
        [mos M${prefix}4 sg13_lv_nmos $node ENB VSS VSS 1.0 0.13]]
}

# Constant-gm core: MR1 and MR2 of ratio K with the resistor under MR2,
# mirrored by MR3 and MR4 at NBP, with its start-up and off switches.
proc ::fan::lna::gm_core {rref_ohm ratio} {
    variable reference_l
    variable reference_w
    variable mirror_finger
    variable switch_n
    variable switch_p
    set pmos_w [expr {2.0 * $mirror_finger}]
    set out {}
    lappend out [mos MR1 sg13_lv_nmos NR1 NR1 VSS VSS $reference_w $reference_l]
    lappend out [mos MR2 sg13_lv_nmos NBP NR1 NRS VSS [expr {$ratio * $reference_w}] $reference_l $ratio]
    lappend out [mos MRSW sg13_lv_nmos NRS ENI NRR VSS [dict get $switch_n w] [dict get $switch_n l]]
    lappend out {*}[resistor RREF NRR VSS $rref_ohm 0.5]
    lappend out [mos MR3 sg13_lv_pmos NR1 NBP VDD VDD $pmos_w $reference_l 2]
    lappend out [mos MR4 sg13_lv_pmos NBP NBP VDD VDD $pmos_w $reference_l 2]
    lappend out {*}[startup S NBP NR1]
    lappend out [mos MOFF1 sg13_lv_pmos NBP ENI VDD VDD [dict get $switch_p w] [dict get $switch_p l]]
    lappend out [mos MOFF2 sg13_lv_nmos NR1 ENB VSS VSS [dict get $switch_n w] [dict get $switch_n l]]
    return $out
}

# VGS/R core: the resistor carries the gate-source voltage of MV1, mirrored
# by MV3 and MV4 at NVP, with a start-up on the same pattern as the
# constant-gm core.
proc ::fan::lna::vt_core {rref_ohm} {
    variable reference_l
    variable mirror_finger
    variable switch_n
    variable switch_p
    set pmos_w [expr {2.0 * $mirror_finger}]
    set out {}
    lappend out [mos MV1 sg13_lv_nmos NVG NVR VSS VSS 20.0 $reference_l 4]
    lappend out [mos MV2 sg13_lv_nmos NVP NVG NVR VSS 10.0 $reference_l 2]
    lappend out {*}[resistor RVT NVR NVS $rref_ohm 0.5]
    lappend out [mos MVSW sg13_lv_nmos NVS ENI VSS VSS [dict get $switch_n w] [dict get $switch_n l]]
    lappend out [mos MV3 sg13_lv_pmos NVG NVP VDD VDD $pmos_w $reference_l 2]
    lappend out [mos MV4 sg13_lv_pmos NVP NVP VDD VDD $pmos_w $reference_l 2]
    lappend out {*}[startup T NVP NVG]
    lappend out [mos MVOFF1 sg13_lv_pmos NVP ENI VDD VDD [dict get $switch_p w] [dict get $switch_p l]]
    lappend out [mos MVOFF2 sg13_lv_nmos NVG ENB VSS VSS [dict get $switch_n w] [dict get $switch_n l]]
    return $out
}

# First bias scheme: the constant-gm reference mirrored into one PMOS source
# above each stage rail, each rail bypassed to VSS.
proc ::fan::lna::rail_sources {design} {
    set bias [dict get $design bias]
    set out [list "" "* constant-gm reference with its start-up, off while ENI is low"]
    lappend out {*}[gm_core [dict get $bias rref_ohm] [dict get $bias ratio]]

    # MR4 carries the reference current in two fingers
    lappend out "" "* stage rails: a PMOS source a stage, mirrored from the reference"
    set per_ua [expr {[dict get $bias current_ua] / 2.0}]
    set pmos_w [expr {2.0 * $::fan::lna::mirror_finger}]
    foreach {stage in output diode} [order $design] {
        set suffix [string toupper $stage]
        set units [dict get $design stages $stage]
        set current [expr {$units * [dict get $bias unit_ua]}]
        set fingers [expr {max(1, round($current / $per_ua))}]
        lappend out [mos MS$suffix sg13_lv_pmos VDD$suffix NBP VDD VDD \
            [expr {$fingers * $pmos_w / 2.0}] [dict get $bias mirror_l] $fingers]
        lappend out {*}[capacitor CR$suffix VDD$suffix VSS [expr {$units * [dict get $bias bypass_pf]}] \
            [expr {max(1, round($units))}]]
    }
    return $out
}

# The constant-gm and VGS/R cores, summed in the diode NSUM and sunk from PB
# by MK2.  The two cores run opposite ways with temperature, so their sum
# holds the stage current within the spread of the resistor corners.
proc ::fan::lna::summed_reference {bias} {
    variable reference_l
    variable reference_w
    variable mirror_finger
    variable switch_n
    set out [list "" "* constant-gm core, off while ENI is low"]
    lappend out {*}[gm_core [dict get $bias gm_ohm] 4]
    lappend out "" "* VGS/R core, off while ENI is low"
    lappend out {*}[vt_core [dict get $bias vt_ohm]]

    lappend out "" "* sum of both cores, sunk from PB"
    set gm_fingers [dict get $bias gm_fingers]
    set vt_fingers [dict get $bias vt_fingers]
    lappend out [mos MR5 sg13_lv_pmos NSUM NBP VDD VDD [expr {$gm_fingers * $mirror_finger}] $reference_l $gm_fingers]
    lappend out [mos MV5 sg13_lv_pmos NSUM NVP VDD VDD [expr {$vt_fingers * $mirror_finger}] $reference_l $vt_fingers]
    lappend out [mos MK1 sg13_lv_nmos NSUM NSUM VSS VSS $reference_w $reference_l 4]
    set sink [dict get $bias sink_fingers]
    lappend out [mos MK2 sg13_lv_nmos NSK NSUM VSS VSS [expr {$sink * $reference_w / 4.0}] $reference_l $sink]
    lappend out [mos MKOFF sg13_lv_nmos NSUM ENB VSS VSS [dict get $switch_n w] [dict get $switch_n l]]

    # A long NMOS leaks tens of nA a um at ff_hot, so the sink is cut by a
    # short switch while the PB pull-up holds PB at VDD.
    lappend out [mos MKSW sg13_lv_nmos PB ENI NSK VSS [dict get $switch_n w] [dict get $switch_n l]]
    return $out
}

# Regulated rail: the summed reference feeds a replica inverter (gate tied
# to drain, on the bodies of stage A) from a PMOS mirror, and an error
# amplifier holds the core rail VDDI at the replica's rail through the pass
# device MPASS.  Every stage inverter runs from VDDI.
proc ::fan::lna::regulated_rail {design} {
    variable finger
    variable switch_n
    variable switch_p
    variable amplifier_n
    variable amplifier_p
    set bias [dict get $design bias]
    set l [dict get $design unit l]
    set out [summed_reference $bias]

    lappend out "" "* replica inverter fed from a PMOS mirror of PB"
    set diode [dict get $bias diode_fingers]
    lappend out [mos MDP sg13_lv_pmos PB PB VDD VDD [expr {$diode * $finger}] $l $diode]
    lappend out [mos MDPOFF sg13_lv_pmos PB ENI VDD VDD [dict get $switch_p w] [dict get $switch_p l]]
    set replica [dict get $bias replica_units]
    lassign [tile $design $replica nmos] wn ngn
    lassign [tile $design $replica pmos] wp ngp
    set mirror [expr {max(1, round($replica * [dict get $design unit pmos_w] / $finger))}]
    lappend out [mos MRP sg13_lv_pmos VREP PB VDD VDD [expr {$mirror * $finger}] $l $mirror]
    lappend out [mos MNREP sg13_lv_nmos NREP NREP VSS BNA $wn $l $ngn]
    lappend out [mos MPREP sg13_lv_pmos NREP NREP VREP BPA $wp $l $ngp]

    # The input pair sees VDDI on MA1 and the replica rail on MA2, so the
    # amplifier output NPASS falls when VDDI is low and opens MPASS.
    lappend out "" "* error amplifier and pass device"
    set an_w [dict get $amplifier_n w]
    set an_l [dict get $amplifier_n l]
    set ap_w [dict get $amplifier_p w]
    set ap_l [dict get $amplifier_p l]
    lappend out [mos MA1 sg13_lv_nmos NAD VDDI NAT VSS $an_w $an_l 2]
    lappend out [mos MA2 sg13_lv_nmos NPASS VREP NAT VSS $an_w $an_l 2]
    lappend out [mos MA3 sg13_lv_pmos NAD NAD VDD VDD $ap_w $ap_l 2]
    lappend out [mos MA4 sg13_lv_pmos NPASS NAD VDD VDD $ap_w $ap_l 2]
    lappend out [mos MAT sg13_lv_nmos NAT NSUM VSS VSS $::fan::lna::reference_w $::fan::lna::reference_l 4]
    set pass_w [dict get $bias pass_w]
    lappend out [mos MPASS sg13_lv_pmos VDDI NPASS VDD VDD $pass_w $l [expr {max(1, round($pass_w / $finger))}]]
    lappend out [mos MPOFF sg13_lv_pmos NPASS ENI VDD VDD [dict get $switch_p w] [dict get $switch_p l]]
    lappend out [mos MRDN sg13_lv_nmos VDDI ENB VSS VSS [dict get $switch_n w] [dict get $switch_n l]]
    set rail_pf [dict get $bias rail_pf]
    lappend out {*}[capacitor CRAIL VDDI VSS $rail_pf [expr {max(1, round($rail_pf / 5.0))}]]
    lappend out {*}[capacitor CPASS NPASS VDD 1.0 1]
    return $out
}

# Split-gate scheme: the constant-gm and VGS/R currents are summed in NSUM,
# sunk from the PMOS diode MPB, and every stage PMOS takes its gate from PB
# through rppd and its signal through cap_cmim from the stage input.
proc ::fan::lna::split_bias {design} {
    variable reference_l
    variable reference_w
    variable mirror_finger
    variable finger
    variable switch_n
    variable switch_p
    set bias [dict get $design bias]
    set l [dict get $design unit l]
    set pmos_w [expr {2.0 * $mirror_finger}]

    set out [summed_reference $bias]

    # The diode shares the body of stage A, so that it sees the forward bias
    # of the stage PMOS that it mirrors.
    lappend out "" "* stage mirror: PMOS diode at PB, pulled to VDD while ENI is low"
    set diode [dict get $bias diode_fingers]
    lappend out [mos MDP sg13_lv_pmos PB PB VDD BPA [expr {$diode * $finger}] $l $diode]
    lappend out [mos MDPOFF sg13_lv_pmos PB ENI VDD VDD [dict get $switch_p w] [dict get $switch_p l]]
    lappend out {*}[capacitor CPB PB VDD [dict get $bias bypass_pf] 1]
    set half [half_stages $design]
    if {[llength $half]} {
        set sink [dict get $bias sink_fingers]
        lappend out "" "* second mirror at twice the density for the half PMOS stages"
        lappend out [mos MK3 sg13_lv_nmos NSK2 NSUM VSS VSS [expr {$sink * $reference_w / 4.0}] $reference_l $sink]
        lappend out [mos MKSW2 sg13_lv_nmos PB2 ENI NSK2 VSS [dict get $switch_n w] [dict get $switch_n l]]
        lappend out [mos MDP2 sg13_lv_pmos PB2 PB2 VDD BPA [expr {$diode * $finger / 2.0}] $l [expr {$diode / 2}]]
        lappend out [mos MDPOFF2 sg13_lv_pmos PB2 ENI VDD VDD [dict get $switch_p w] [dict get $switch_p l]]
        lappend out {*}[capacitor CPB2 PB2 VDD [dict get $bias bypass_pf] 1]
    }

    # Every stage NMOS returns to VSSS, which a stack of two NMOS switches
    # opens while ENI is low.  The stack cuts the leakage of the wide stage
    # PMOS, whose gates then sit at VDD.
    lappend out "" "* footer of the stage NMOS, a stack of two, bypassed to VSS, and the hold of VSSS"
    set footer_w [dict get $bias footer_w]
    set footer_ng [expr {max(1, round($footer_w / $finger))}]
    lappend out [mos MFT1 sg13_lv_nmos VSSS ENI NFT VSS $footer_w $l $footer_ng]
    lappend out [mos MFT2 sg13_lv_nmos NFT ENI VSS VSS $footer_w $l $footer_ng]

    # With the footer open nothing would hold VSSS, and the core would rest
    # on a balance of leakage currents, so a switch ties it to VDD while
    # the amplifier is off.  Tied to VSS instead, it would bypass the
    # footer's stack, and the off PMOS of every stage would leak into VSS
    # through their NMOS (2.9 uA at ff_hot).  At VDD every node of the core
    # lies at the PMOS sources' rail and no stage carries current.
    lappend out [mos MHOLD sg13_lv_pmos VSSS ENI VDD VDD 1.0 0.13]
    lappend out {*}[capacitor CFT VSSS VSS [dict get $bias footer_pf] [expr {max(1, round([dict get $bias footer_pf] / 5.0))}]]

    lappend out "" "* stage gates: bias from PB through rppd, signal from the stage input"
    foreach {stage in output diode_load} [order $design] {
        set suffix [string toupper $stage]
        set gate [expr {$diode_load ? $output : $in}]
        set units [dict get $design stages $stage]
        set factor 1.0
        set bias_node PB
        if {$stage in $half} {
            set factor 0.5
            set bias_node PB2
        }
        lappend out {*}[resistor RPG$suffix $bias_node PG$suffix [dict get $bias gate_ohm] 0.5]
        lappend out {*}[capacitor CC$suffix $gate PG$suffix [expr {$units * $factor * [dict get $bias couple_pf]}] 1]
    }
    return $out
}

