#!/usr/bin/env tclsh
# ============================================================================
#  lna_dc.tcl      supply and body junction bench of the LNA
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
#  Main
# ----------------------------------------------------------------------------

proc ::lna_dc::main {} {
    variable bench
    variable states
    variable powered_down
    lassign [::body_dc::settings] header netlist folder
    lassign [read_netlist $netlist] cell_ports devices
    set picked [body_devices $devices]

    set results [::body_dc::run_states $folder $bench $states $header $netlist $cell_ports [probes $picked]]
    set enabled [dict get $results enabled]
    set standby [dict get $results standby]

    # worst of the powered-down states
    set off [dict create]
    set supplies {}
    set biases {}
    foreach state $powered_down {
        set values [dict get $results $state]
        dict set off $state $values
        lappend supplies [list $state [supply_current $values]]
        foreach entry [::body_dc::junction_biases $picked $values] {
            lappend biases [linsert $entry end $state]
        }
    }
    lassign [larger_supply $supplies] supply_state off_amps
    lassign [::body_dc::largest_current [::body_dc::junction_currents $picked $enabled]] current_device terminal amps
    lassign [::body_dc::largest_forward $biases] bias_device junction volts bias_state

    # device detail, not judged
    puts "corner $::env(SIGNOFF_CORNER), $::env(SIGNOFF_TEMP) C, VDD $::env(SIGNOFF_VDD) V, [llength $picked] body-biased devices"
    ::body_dc::print_devices $picked $enabled $off
    dict for {state values} $results {
        puts [format "  supply %-16s %10.3e A" $state [supply_current $values]]
    }
    puts "larger powered-down supply current: $supply_state"
    puts "largest junction current enabled: $current_device $terminal"
    puts "largest forward bias with PD high: $bias_device $junction junction, $bias_state"

    # figures
    ::body_dc::print_figures [list \
        idd_ma       [expr {1e3 * [supply_current $enabled]}] \
        istandby_ua  [expr {1e6 * [supply_current $standby]}] \
        ipd_ua       [expr {1e6 * $off_amps}] \
        ibody_ua     [expr {1e6 * abs($amps)}] \
        vj_pd_mv     [expr {1e3 * $volts}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::body_dc::command lna_dc ::lna_dc::main
}
