# ============================================================================
#  solve_model.tcl  small-signal network of the LNA and its figures
# ============================================================================

# ----------------------------------------------------------------------------
#  Stage models
# ----------------------------------------------------------------------------

proc ::fan::solve::stage_order {sizes} {
    variable orders
    return [dict get $orders [dict get $sizes cpath inversions]]
}

# Small-signal figures of every device at a corner, for the units of each
# stage, at the bias of the corner.
proc ::fan::solve::devices {context sizes point} {
    set models [dict create]
    foreach {stage input output} [stage_order $sizes] {
        set units [dict get $sizes stages $stage]
        set state [dict get $point stages $stage]
        set body [dict get $point bodies $stage]
        set fn [lindex [::fan::lna::tile $sizes $units nmos] 1]
        set fp [lindex [::fan::lna::tile $sizes [expr {$units * [dict get $state share]}] pmos] 1]
        dict set models $stage n [device [dict get $context nmos_output] [dict get $context nmos_tiles] \
            [expr {[dict get $body vbs_n] - [dict get $point vsss]}] [dict get $state vds_n] \
            [dict get $state nmos_density] $fn]
        dict set models $stage p [device [dict get $context pmos_output] [dict get $context pmos_tiles] \
            [dict get $body vsb_p] [dict get $state vsd_p] [dict get $state pmos_density] $fp]
        dict set models $stage share [dict get $state share]
    }
    return $models
}

# The off switch of the gain step: overlap and junction of each terminal,
# from the NMOS table with the gate at VSS.
proc ::fan::solve::switch_cap {context w} {
    set bias [at_bias [dict get $context nmos] 0.0]
    return [expr {$w * ([::fan::report::along $bias vgs 0.0 cgd_w] + [::fan::report::along $bias vgs 0.0 cdb_w])}]
}

# The switch of the gain step when on, gate at VDD and both terminals held
# at VSS: its resistance and the capacitance at each terminal, half the
# channel's gate capacitance with the junction.  The split table holds the
# resistance of a footer stack of two such devices at full gate drive, so
# one device takes half of it.
proc ::fan::solve::switch_on {context w} {
    set vdd [dict get $context corner vdd]
    set bias [at_bias [dict get $context nmos] 0.0]
    set ohm [expr {[dict get $context footer_ohm_um] / 2.0 / $w}]
    set cap [expr {$w * ([::fan::report::along $bias vgs $vdd cgg_w] / 2.0 \
        + [::fan::report::along $bias vgs $vdd cdb_w])}]
    return [list $ohm $cap]
}

# Node of the solver's network for a net of the netlist.
proc ::fan::solve::node_of {net nodes} {
    set node [string map {RFIN IN RFOUT OUT} $net]
    if {$node ni $nodes} {
        error "the network has no node for net $net"
    }
    return $node
}

# ----------------------------------------------------------------------------
#  Network
# ----------------------------------------------------------------------------

# The network of one gain step (high or low) at a corner as conductance
# and capacitance stamps and noise sources.  Node names are those of the
# netlist but IN and OUT; the PMOS gates are PG followed by the stage.
# Where the targets hold a layout budget, its capacitors and the cap_cmim
# bottom plates are added, as in the budgeted schematic.
proc ::fan::solve::network {context sizes targets point models {step high}} {
    if {$step ni {high low}} {
        error "the gain step is high or low, not '$step'"
    }
    variable boltzmann
    set corner [dict get $context corner]
    set kelvin [expr {[dict get $corner temp] + 273.15}]
    set four_kt [expr {4.0 * $boltzmann * $kelvin}]
    set bias [dict get $sizes bias]
    set nodes {IN X Y S OUT VSSS NGA NGB NGC}
    if {[dict get $sizes cpath inversions] == 2} {
        lappend nodes Z
    }
    set g {}
    set c {}
    set noise {}
    set rs [dict get $targets source ohm]
    lappend g IN "" [expr {1.0 / $rs}]

    # input, feedback and load
    lappend c IN X [capacitance $context [dict get $sizes input cin_pf] [dict get $sizes input pieces]]
    set w [dict get $sizes feedback w]
    set rf [resistance $context [dict get $sizes feedback rf_ohm] $w]
    set rd [resistance $context [dict get $sizes feedback rd_ohm] $w]
    lappend g Y X [expr {1.0 / $rf}]
    lappend g OUT S [expr {1.0 / $rd}]
    lappend noise rf Y X [expr {$four_kt / $rf}]
    lappend noise rd OUT S [expr {$four_kt / $rd}]
    lappend c OUT "" [expr {[dict get $targets load cload_ff] * 1e-15}]

    # footer
    set footer_c [capacitance $context [dict get $bias footer_pf] [expr {max(1, round([dict get $bias footer_pf] / 5.0))}]]
    lappend g VSSS "" [expr {1.0 / [dict get $point footer_ohm]}]
    lappend c VSSS "" $footer_c
    lappend noise footer VSSS "" [expr {$four_kt / [dict get $point footer_ohm]}]

    # gain step, switch off in the high step and on in the low
    set gain_step [dict get $sizes gain_step]
    set cap [capacitance $context [dict get $gain_step cap_pf] 1]
    set rg [resistance $context [dict get $gain_step rg_ohm] [dict get $gain_step rg_w]]
    set hold [resistance $context [dict get $gain_step hold_ohm] 0.5]
    if {$step eq "high"} {
        set switch [switch_cap $context [dict get $gain_step switch_w]]
    } else {
        lassign [switch_on $context [dict get $gain_step switch_w]] ohm switch
        lappend g NGB NGC [expr {1.0 / $ohm}]
    }
    lappend c S NGA $cap
    lappend g NGA NGB [expr {1.0 / $rg}]
    lappend g NGB "" [expr {1.0 / $hold}]
    lappend c NGB "" $switch
    lappend c OUT NGC $cap
    lappend g NGC "" [expr {1.0 / $hold}]
    lappend c NGC "" $switch
    lappend noise rg NGA NGB [expr {$four_kt / $rg}]
    lappend noise hold NGB "" [expr {$four_kt / $hold}]
    lappend noise hold NGC "" [expr {$four_kt / $hold}]

    # stages: NMOS from its input, PMOS from its coupled gate
    set gate_ohm [resistance $context [dict get $bias gate_ohm] 0.5]
    set gm {}
    foreach {stage input output} [stage_order $sizes] {
        set pg PG[string toupper $stage]
        lappend nodes $pg
        set n [dict get $models $stage n]
        set p [dict get $models $stage p]
        lappend gm $output $input VSSS [dict get $n gm]
        lappend g $output VSSS [dict get $n gds]
        lappend c $input VSSS [expr {[dict get $n cgg] - [dict get $n cgd]}]
        lappend c $input $output [dict get $n cgd]
        lappend c $output "" [dict get $n cdb]
        lappend noise $stage $output VSSS [expr {$four_kt * [dict get $n gamma] * [dict get $n gm]}]

        lappend gm $output $pg "" [dict get $p gm]
        lappend g $output "" [dict get $p gds]
        lappend c $pg "" [expr {[dict get $p cgg] - [dict get $p cgd]}]
        lappend c $pg $output [dict get $p cgd]
        lappend c $output "" [dict get $p cdb]
        lappend noise $stage $output "" [expr {$four_kt * [dict get $p gamma] * [dict get $p gm]}]

        set couple [capacitance $context [expr {[dict get $sizes stages $stage] * [dict get $models $stage share] \
            * [dict get $bias couple_pf]}] 1]
        lappend c $input $pg $couple
        lappend g $pg "" [expr {1.0 / $gate_ohm}]
        lappend noise gate $pg "" [expr {$four_kt / $gate_ohm}]
    }

    # layout budget and bottom plates
    if {[dict exists $targets budget]} {
        lassign [::fan::lna::drawn_budget $sizes [dict get $targets budget] [dict get $targets coupling]] \
            wire coupling
        dict for {net ff} $wire {
            lappend c [node_of $net $nodes] "" [expr {$ff * 1e-15}]
        }
        dict for {pair ff} $coupling {
            lassign [split $pair :] first second
            lappend c [node_of $first $nodes] [node_of $second $nodes] [expr {$ff * 1e-15}]
        }
        dict for {net ff} [::fan::lna::plates $sizes] {
            lappend c [node_of $net $nodes] "" [expr {$ff * 1e-15}]
        }
    }
    return [dict create nodes $nodes g $g c $c gm $gm noise $noise rs $rs]
}

# Real matrices G and C of a network, flat, and the index of each node.
proc ::fan::solve::stamp {network} {
    set nodes [dict get $network nodes]
    set n [llength $nodes]
    set index [dict create]
    foreach node $nodes {
        dict set index $node [dict size $index]
    }
    dict set index "" -1
    set result [dict create n $n index $index]
    foreach kind {g c} {
        set matrix [lrepeat [expr {$n * $n}] 0.0]
        foreach {a b value} [dict get $network $kind] {
            set i [dict get $index $a]
            set j [dict get $index $b]
            foreach {row col sign} [list $i $i 1 $j $j 1 $i $j -1 $j $i -1] {
                if {$row >= 0 && $col >= 0} {
                    set k [expr {$row * $n + $col}]
                    lset matrix $k [expr {[lindex $matrix $k] + $sign * $value}]
                }
            }
        }
        if {$kind eq "g"} {
            # transconductances: current out of the output node for the
            # voltage from the gate to the source
            foreach {out gate source value} [dict get $network gm] {
                set o [dict get $index $out]
                set s [dict get $index $source]
                foreach {row sign_row} [list $o 1 $s -1] {
                    if {$row < 0} {
                        continue
                    }
                    foreach {col sign_col} [list [dict get $index $gate] 1 $s -1] {
                        if {$col >= 0} {
                            set k [expr {$row * $n + $col}]
                            lset matrix $k [expr {[lindex $matrix $k] + $sign_row * $sign_col * $value}]
                        }
                    }
                }
            }
        }
        dict set result $kind $matrix
    }
    return $result
}

# The network driven by a source of 1 V behind RS at one frequency: the
# factors of its matrix, the voltages at IN and OUT, and S11 and gain in dB.
proc ::fan::solve::drive {network stamped frequency} {
    set n [dict get $stamped n]
    set index [dict get $stamped index]
    set omega [expr {2.0 * 3.141592653589793 * $frequency}]
    set im [lmap value [dict get $stamped c] {expr {$omega * $value}}]
    set factors [factor [dict get $stamped g] $im $n]
    set in [dict get $index IN]
    set out [dict get $index OUT]
    set rs [dict get $network rs]
    set b_re [lrepeat $n 0.0]
    lset b_re $in [expr {1.0 / $rs}]
    lassign [forward $factors $n $b_re [lrepeat $n 0.0]] vr vi
    set vin [list [lindex $vr $in] [lindex $vi $in]]
    set vout [list [lindex $vr $out] [lindex $vi $out]]
    set gain [div $vout $vin]
    set current [list [expr {(1.0 - [lindex $vin 0]) / $rs}] [expr {-[lindex $vin 1] / $rs}]]
    set zin [div $vin $current]
    set reflection [div [sub $zin [list $rs 0.0]] [add $zin [list $rs 0.0]]]
    return [dict create factors $factors vin $vin vout $vout \
        s11_db [expr {10.0 * log10([abs2 $reflection])}] gain_db [expr {10.0 * log10([abs2 $gain])}]]
}

# S11, gain and NF at one frequency, and each source's part of F - 1.
proc ::fan::solve::point {network stamped frequency} {
    variable boltzmann
    variable t0
    set n [dict get $stamped n]
    set index [dict get $stamped index]
    set rs [dict get $network rs]
    set driven [drive $network $stamped $frequency]

    # every source through the transimpedance to OUT
    lassign [adjoint [dict get $driven factors] $n [dict get $index OUT]] wr wi
    set reference [expr {4.0 * $boltzmann * $t0 * $rs * [abs2 [dict get $driven vout]]}]
    set terms [dict create]
    set total 0.0
    foreach {name a b density} [dict get $network noise] {
        set i [dict get $index $a]
        set j [dict get $index $b]
        set tr [expr {$i >= 0 ? [lindex $wr $i] : 0.0}]
        set ti [expr {$i >= 0 ? [lindex $wi $i] : 0.0}]
        if {$j >= 0} {
            set tr [expr {$tr - [lindex $wr $j]}]
            set ti [expr {$ti - [lindex $wi $j]}]
        }
        set part [expr {($tr * $tr + $ti * $ti) * $density / $reference}]
        if {[dict exists $terms $name]} {
            set part_sum [expr {[dict get $terms $name] + $part}]
        } else {
            set part_sum $part
        }
        dict set terms $name $part_sum
        set total [expr {$total + $part}]
    }
    return [dict create s11_db [dict get $driven s11_db] gain_db [dict get $driven gain_db] \
        nf_db [expr {10.0 * log10(1.0 + $total)}] terms $terms]
}

# S11 and gain in dB at one frequency, without the noise.
proc ::fan::solve::response {network stamped frequency} {
    set driven [drive $network $stamped $frequency]
    return [dict create s11_db [dict get $driven s11_db] gain_db [dict get $driven gain_db]]
}

# Gain in dB at one frequency, without the noise.
proc ::fan::solve::gain_at {network stamped frequency} {
    return [dict get [response $network $stamped $frequency] gain_db]
}

# Peaking of the gain: its greatest value over the wide sweep above the
# greatest in the band.  The sweep is coarse, and the greatest point is
# then refined between its neighbours by golden sections.
proc ::fan::solve::peaking {network stamped band_max} {
    variable wide
    lassign $wide low high per_decade
    set decades [expr {log10($high / $low)}]
    set count [expr {int(ceil($decades * $per_decade))}]
    set best -1e9
    set at 0
    set frequencies {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend frequencies [expr {$low * pow(10.0, $decades * $index / $count)}]
    }
    foreach frequency $frequencies {
        set value [gain_at $network $stamped $frequency]
        if {$value > $best} {
            set best $value
            set at $frequency
        }
    }
    set ratio [expr {pow(10.0, $decades / $count)}]
    set a [expr {max($low, $at / $ratio)}]
    set b [expr {min($high, $at * $ratio)}]
    set golden 0.6180339887498949
    for {set step 0} {$step < 8} {incr step} {
        set x1 [expr {$b - $golden * ($b - $a)}]
        set x2 [expr {$a + $golden * ($b - $a)}]
        set g1 [gain_at $network $stamped $x1]
        set g2 [gain_at $network $stamped $x2]
        set best [expr {max($best, $g1, $g2)}]
        if {$g1 > $g2} {
            set b $x2
        } else {
            set a $x1
        }
    }
    return [expr {max(0.0, $best - $band_max)}]
}

# ----------------------------------------------------------------------------
#  Figures of a sizing at a corner
# ----------------------------------------------------------------------------

# Worst S11 and NF and least gain over the band, supply current, and the
# model behind them; with noise 0 the noise is not computed and NF is left
# out.
proc ::fan::solve::corner_figures {folder corner sizes targets {frequencies ""} {wide 1} {noise 1}} {
    if {$frequencies eq ""} {
        set frequencies $::fan::solve::frequencies
    }
    set context [context $folder $corner]
    agree $context $sizes
    set point [bias $context $sizes]
    set models [devices $context $sizes $point]
    set network [network $context $sizes $targets $point $models]
    set stamped [stamp $network]
    set points [dict create]
    foreach frequency $frequencies {
        if {$noise} {
            dict set points $frequency [point $network $stamped $frequency]
        } else {
            dict set points $frequency [response $network $stamped $frequency]
        }
    }
    set result [dict create idd_ma [expr {[dict get $point idd] * 1e3}] \
        pb_v [dict get $point pb] node_v [dict get $point node] unit_ua [expr {[dict get $point unit_a] * 1e6}]]
    set keys {s11_db max gain_db min}
    if {$noise} {
        lappend keys nf_db max
    }
    foreach {key sense} $keys {
        set pairs {}
        dict for {frequency figures} $points {
            lappend pairs [list $frequency [dict get $figures $key]]
        }
        dict set result $key [lindex [::fan::worst $pairs $sense] 1]
    }
    if {$wide} {
        set band_max [tcl::mathfunc::max {*}[lmap {frequency figures} $points {dict get $figures gain_db}]]
        dict set result peaking_db [peaking $network $stamped $band_max]
    }

    # low step: worst S11 and both ends of the gain over the band
    set low [network $context $sizes $targets $point $models low]
    set low_stamped [stamp $low]
    set s11 {}
    set gains {}
    foreach frequency $frequencies {
        set figures [response $low $low_stamped $frequency]
        lappend s11 [list $frequency [dict get $figures s11_db]]
        lappend gains [list $frequency [dict get $figures gain_db]]
    }
    dict set result s11_low_db [lindex [::fan::worst $s11 max] 1]
    dict set result gain_low_min [lindex [::fan::worst $gains min] 1]
    dict set result gain_low_max [lindex [::fan::worst $gains max] 1]
    dict set result points $points
    dict set result network $network
    dict set result stamped $stamped
    dict set result models $models
    dict set result bias $point
    return $result
}

# ----------------------------------------------------------------------------
#  Condition (1)
# ----------------------------------------------------------------------------

# The signed transconductance from Y into S that cancels the noise of A.
# The noise of A sits at X and at Y with the same sign, vY = vX (1 + RF/RS),
# and B turns vX into a current of the signed gain gB = -gmB into S.  The
# C path must then give -gB vX/vY for the same noise voltage.
proc ::fan::solve::cancel_gain {gm_b rf rs} {
    if {$gm_b <= 0 || $rf <= 0 || $rs <= 0} {
        error "gm of B, RF and RS must be above zero"
    }
    set g_b [expr {-$gm_b}]
    return [expr {-$g_b * $rs / ($rs + $rf)}]
}

# The form of the C path for a signed gain: an even number of inversions
# (C1 into L, then C2) gives a current of the sign of its input, one
# inversion (C1 straight into S) the opposite sign.
proc ::fan::solve::inversions {gain} {
    if {![::fan::is_number $gain] || $gain == 0} {
        error "the C path has no gain to size, '$gain'"
    }
    return [expr {$gain > 0 ? 2 : 1}]
}

# Units of the stage of the C path that condition (1) sizes, for a signed
# gain: C2 behind C1 and L for two inversions, C1 alone for one.  gm_unit
# is the gm of one unit of that stage.  A negative width stops.
proc ::fan::solve::cpath_units {gain inversions gm_unit gm_c1 gm_l} {
    if {$inversions == 2} {
        # C1 into L gives -gmC1/gmL, and C2 inverts again
        set units [expr {$gain * $gm_l / ($gm_c1 * $gm_unit)}]
        set name C2
    } elseif {$inversions == 1} {
        set units [expr {-$gain / $gm_unit}]
        set name C1
    } else {
        error "a C path of $inversions inversions cannot be drawn"
    }
    if {$units <= 0} {
        error "condition (1) asks for a negative width of $name ([format %.3g $units] units): the C path has the wrong polarity"
    }
    return $units
}

# Quarter units, at least one quarter.
proc ::fan::solve::quarter {units} {
    return [expr {max(0.25, round(4.0 * $units) / 4.0)}]
}

# gm of a stage with its PMOS gate reached through the coupling capacitor.
proc ::fan::solve::stage_gm {context sizes models stage} {
    set n [dict get $models $stage n]
    set p [dict get $models $stage p]
    set units [expr {[dict get $sizes stages $stage] * [dict get $models $stage share]}]
    set couple [capacitance $context [expr {$units * [dict get $sizes bias couple_pf]}] 1]
    return [expr {[dict get $n gm] + $couple / ($couple + [dict get $p cgg]) * [dict get $p gm]}]
}

# The C path of a sizing from condition (1) at a corner: its form and the
# units of the stage that it sizes, from the gm of B, C1, L and one unit
# of that stage.
proc ::fan::solve::cancel {folder corner sizes targets} {
    set context [context $folder $corner]
    set probe [dict replace $sizes cpath [dict create inversions 2]]
    set stages [dict get $sizes stages]
    foreach {key value} [list l [dict get $stages c1] c2 1.0] {
        if {![dict exists $stages $key]} {
            dict set stages $key $value
        }
    }
    dict set probe stages $stages
    set models [devices $context $probe [bias $context $probe]]
    set gm_b [stage_gm $context $probe $models b]
    set gm_c1 [stage_gm $context $probe $models c1]
    set gm_l [stage_gm $context $probe $models l]
    set rf [resistance $context [dict get $sizes feedback rf_ohm] [dict get $sizes feedback w]]
    set gain [cancel_gain $gm_b $rf [dict get $targets source ohm]]
    set form [inversions $gain]
    if {$form == 2} {
        set gm_unit [expr {[stage_gm $context $probe $models c2] / [dict get $stages c2]}]
    } else {
        set gm_unit [expr {$gm_c1 / [dict get $stages c1]}]
    }
    set units [cpath_units $gain $form $gm_unit $gm_c1 $gm_l]
    return [dict create inversions $form units $units gain $gain gm_b $gm_b gm_c1 $gm_c1 gm_l $gm_l]
}

# A sizing with its C path drawn from condition (1): two inversions keep C1
# and L and size C2, one inversion sizes C1 and drops L and C2.
proc ::fan::solve::with_cpath {folder corner sizes targets} {
    set cancel [cancel $folder $corner $sizes $targets]
    set stages [dict get $sizes stages]
    set units [quarter [dict get $cancel units]]
    if {[dict get $cancel inversions] == 2} {
        if {![dict exists $stages l]} {
            dict set stages l [dict get $stages c1]
        }
        dict set stages c2 $units
        set stages [dict create a [dict get $stages a] b [dict get $stages b] c1 [dict get $stages c1] \
            l [dict get $stages l] c2 $units d [dict get $stages d]]
    } else {
        set stages [dict create a [dict get $stages a] b [dict get $stages b] c1 $units d [dict get $stages d]]
    }
    dict set sizes stages $stages
    dict set sizes cpath inversions [dict get $cancel inversions]
    return $sizes
}
