#!/usr/bin/env tclsh
# ============================================================================
#  lna_dc.tcl      supply, body junction and source bench of the LNA
# ============================================================================

source [file join [file dirname [file normalize [info script]]] body_dc.tcl]

namespace eval ::lna_dc {
    variable bench [dict create \
        cell      lna \
        ports     {RFIN RFOUT EN PD GAIN VDD VSS} \
        about     {supply and body junctions} \
        prefix    lna_dc \
        bodies    {
            sg13_lv_nmos {nmos {^bn} "a BN net"}
            sg13_lv_pmos {pmos {^bp} "a BP net"}
        } \
        elements  {{Rin rfin vss 50} {Cout rfout vss 150f}}]

    # PD high overrides EN, so both powered-down states are run.
    variable states {
        enabled          {en {{vdd}} pd 0       gain 0}
        standby          {en 0       pd 0       gain 0}
        powered_down     {en 0       pd {{vdd}} gain 0}
        powered_down_en  {en {{vdd}} pd {{vdd}} gain 0}
    }
    variable powered_down {powered_down powered_down_en}

    # stage suffixes of the PG gate nets and the VDD rails
    variable stages {A B C1 L C2 D}

    # nodes of the core that power-down must hold, by the rail that holds
    # them; those of a C path or a bias scheme that the netlist does not
    # draw are left out
    variable held {
        VDD {VSSS X Y Z S RFOUT PB PGA PGB PGC1 PGL PGC2 PGD}
        VSS {NGA NGB NGC}
    }
    variable held_always {X Y S RFOUT}
}

# ----------------------------------------------------------------------------
#  Cell bindings
# ----------------------------------------------------------------------------

proc ::lna_dc::read_netlist {path} {
    variable bench
    return [::body_dc::read_netlist $path [dict get $bench cell]]
}

# Every NMOS on a BN net and every PMOS on a BP net of a stage, pieces
# such as BNA__2 included.
proc ::lna_dc::body_devices {devices} {
    variable bench
    return [::body_dc::pick_devices $devices [dict get $bench bodies]]
}

# The net of a node without the piece that an extraction with wire
# resistance appends (NET__label3xt1).
proc ::lna_dc::net_of {node} {
    regsub {__label\d+x[tn]\d+$} $node {} node
    return $node
}

# Junction currents of each drawn device as {device net amps}: the pieces
# that share all four nets (the fingers of one device, which an extractor
# splits, and whose diffusion area Magic lumps onto one piece) are summed
# at each diffusion net.  The pieces of a net that an extraction with wire
# resistance cuts (NET__label3xt1) count as the net.  The device is named
# by its first piece and the count of the others.
proc ::lna_dc::device_junctions {devices picked values} {
    set gates [dict create]
    foreach device $devices {
        dict set gates [lindex $device 0] [lindex $device 2 1]
    }
    set sums [dict create]
    set members [dict create]
    foreach device $picked {
        lassign $device name kind drain source body
        set nets [lmap node [list $drain $source $body [dict get $gates $name]] {net_of $node}]
        lassign $nets drain source body gate
        set key [list $kind $gate $body {*}[lsort [list $drain $source]]]
        dict lappend members $key $name
        foreach terminal {ijs ijd} net [list $source $drain] {
            if {![dict exists $values $name:$terminal]} {
                error "$name: no $terminal probe value"
            }
            dict set sums $key $net [expr {([dict exists $sums $key $net] ? [dict get $sums $key $net] : 0.0) \
                + [dict get $values $name:$terminal]}]
        }
    }
    set result {}
    dict for {key nets} $sums {
        set names [dict get $members $key]
        set label [lindex $names 0]
        if {[llength $names] > 1} {
            append label + [expr {[llength $names] - 1}]
        }
        dict for {net amps} $nets {
            lappend result [list $label $net $amps]
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
#  Nodes held in power-down
# ----------------------------------------------------------------------------

# Probes of the held nodes and both rails: a node of each held net that a
# device of the netlist touches, the first in netlist order.  A net that
# every C path draws must be there.
proc ::lna_dc::held_probes {devices ports} {
    variable held
    variable held_always
    set found [dict create]
    foreach device $devices {
        foreach node [lindex $device 2] {
            set net [string toupper [net_of $node]]
            if {![dict exists $found $net]} {
                dict set found $net $node
            }
        }
    }
    set probes [dict create hold:VSS [::body_dc::net_vector VSS $ports] hold:VDD [::body_dc::net_vector VDD $ports]]
    dict for {rail nets} $held {
        foreach net $nets {
            if {[dict exists $found $net]} {
                dict set probes hold:$net [::body_dc::net_vector [dict get $found $net] $ports]
            } elseif {$net in $held_always} {
                error "no node of $net, which power-down must hold, in the netlist"
            }
        }
    }
    return $probes
}

# Distance of each held node from its rail in one state, as {net rail mv
# state}, from the values of held_probes.
proc ::lna_dc::held_distances {values state} {
    variable held
    set result {}
    dict for {rail nets} $held {
        if {![dict exists $values hold:$rail]} {
            error "$state: no value of the rail $rail"
        }
        foreach net $nets {
            if {[dict exists $values hold:$net]} {
                lappend result [list $net $rail [expr {1e3 * abs([dict get $values hold:$net] - [dict get $values hold:$rail])}] $state]
            }
        }
    }
    if {[llength $result] == 0} {
        error "$state: no held node to measure"
    }
    return $result
}

# The held node furthest from its rail, the first of equals kept.
proc ::lna_dc::furthest {distances} {
    return [::body_dc::greatest $distances 2 "held node"]
}

# The junction probes of the picked devices and the current of the VDD
# source.
proc ::lna_dc::probes {picked} {
    variable bench
    set probes [::body_dc::device_probes $picked [dict get $bench ports]]
    dict set probes i:vdd {i(vdd)}
    return $probes
}

proc ::lna_dc::write_deck {path state header netlist cell_ports probes} {
    variable bench
    variable states
    return [::body_dc::write_deck $path $state $header $netlist $bench $cell_ports [dict get $states $state] $probes]
}

# ----------------------------------------------------------------------------
#  Supply
# ----------------------------------------------------------------------------

# The current drawn from VDD in amps. ngspice gives the branch current
# into the positive node of the source, so a load makes it negative.
proc ::lna_dc::supply_current {values} {
    return [expr {-[dict get $values i:vdd]}]
}

# The entry of larger signed current of {state amps}, so that a PD that
# fails to override EN shows.
proc ::lna_dc::larger_supply {currents} {
    return [::body_dc::greatest $currents 1 "supply current"]
}

# ----------------------------------------------------------------------------
#  Stage sources
# ----------------------------------------------------------------------------

# Every stage current source: a PMOS with its source on VDD and either its
# gate on the PG net of a stage (split gates), or its drain on the VDD rail
# of a stage (rail sources) or on the regulated rail VDDI (its pass
# device, which regulates only while saturated). Pieces such as PGA__2
# stand for their net.
# Returns {name kind drain gate source} for each.
proc ::lna_dc::stage_sources {devices} {
    variable stages
    set stage "([join $stages |])"
    set piece {(__\w+)?$}
    set supply "^vdd$piece"
    set split "^pg$stage$piece"
    set rail "^vdd($stage|i)$piece"

    set result {}
    foreach device $devices {
        lassign $device name model nodes
        if {![string equal -nocase $model sg13_lv_pmos]} {
            continue
        }
        if {[llength $nodes] != 4} {
            error "$name: $model needs 4 nodes, not [llength $nodes]"
        }
        lassign $nodes drain gate source
        if {![regexp -nocase $supply $source]} {
            continue
        }
        if {[regexp -nocase $split $gate] || [regexp -nocase $rail $drain]} {
            lappend result [list $name pmos $drain $gate $source]
        }
    }
    if {[llength $result] == 0} {
        error "no stage current source: no sg13_lv_pmos from VDD with its gate on a PG net or its drain on a stage rail or VDDI"
    }
    return $result
}

# The entry of least margin of {device vsd vdsat margin}.
proc ::lna_dc::least_margin {margins} {
    return [::body_dc::least $margins 3 "stage current source margin"]
}

# Prints one detail line for each stage source: its gate and drain nets,
# and its VSD, VDSAT and margin enabled.
proc ::lna_dc::print_sources {sources margins} {
    foreach source $sources entry $margins {
        lassign $source name kind drain gate
        lassign $entry device vsd vdsat margin
        puts [format "  %-8s source  gate %-7s drain %-7s VSD %7.1f mV  VDSAT %7.1f mV  margin %7.1f mV" \
            $name $gate $drain [expr {1e3 * $vsd}] [expr {1e3 * $vdsat}] [expr {1e3 * $margin}]]
    }
}

# ----------------------------------------------------------------------------
#  Main
# ----------------------------------------------------------------------------

proc ::lna_dc::main {} {
    variable bench
    variable states
    variable powered_down
    lassign [::body_dc::settings] header netlist folder
    lassign [read_netlist $netlist] cell_ports devices
    set picked [body_devices $devices]
    set sources [stage_sources $devices]

    set extra [dict create enabled [::body_dc::saturation_probes $sources]]
    set holds [held_probes $devices $cell_ports]
    foreach state $powered_down {
        dict set extra $state $holds
    }
    set results [::body_dc::run_states $folder $bench $states $header $netlist $cell_ports [probes $picked] $extra]
    set enabled [dict get $results enabled]
    set standby [dict get $results standby]
    set margins [::body_dc::saturation_margins $sources $enabled]
    lassign [least_margin $margins] margin_device vsd vdsat margin

    # worst of the powered-down states
    set off [dict create]
    set supplies {}
    set biases {}
    set distances {}
    foreach state $powered_down {
        set values [dict get $results $state]
        dict set off $state $values
        lappend supplies [list $state [supply_current $values]]
        foreach entry [::body_dc::junction_biases $picked $values] {
            lappend biases [linsert $entry end $state]
        }
        lappend distances {*}[held_distances $values $state]
    }
    lassign [larger_supply $supplies] supply_state off_amps
    lassign [::body_dc::largest_current [device_junctions $devices $picked $enabled]] current_device terminal amps
    lassign [::body_dc::largest_forward $biases] bias_device junction volts bias_state
    lassign [furthest $distances] hold_net hold_rail hold_mv hold_state

    # device detail, not judged
    puts "corner $::env(SIGNOFF_CORNER), $::env(SIGNOFF_TEMP) C, VDD $::env(SIGNOFF_VDD) V, [llength $picked] body-biased devices, [llength $sources] stage current sources"
    ::body_dc::print_devices $picked $enabled $off
    print_sources $sources $margins
    dict for {state values} $results {
        puts [format "  supply %-16s %10.3e A" $state [supply_current $values]]
    }
    puts "larger powered-down supply current: $supply_state"
    puts "largest junction current enabled: $current_device at $terminal"
    puts "largest forward bias with PD high: $bias_device $junction junction, $bias_state"
    puts "least stage source margin enabled: $margin_device"
    foreach entry [lsort -real -decreasing -index 2 $distances] {
        lassign $entry net rail mv state
        puts [format "  held %-6s %-4s %9.3f mV  %s" $net $rail $mv $state]
    }
    puts "furthest held node with PD high: $hold_net from $hold_rail, $hold_state"

    # figures
    ::body_dc::print_figures [list \
        idd_ma         [expr {1e3 * [supply_current $enabled]}] \
        istandby_ua    [expr {1e6 * [supply_current $standby]}] \
        ipd_ua         [expr {1e6 * $off_amps}] \
        ibody_ua       [expr {1e6 * abs($amps)}] \
        vj_pd_mv       [expr {1e3 * $volts}] \
        vhold_pd_mv    $hold_mv \
        src_margin_mv  [expr {1e3 * $margin}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::body_dc::command lna_dc ::lna_dc::main
}
