#!/usr/bin/env tclsh
# ============================================================================
#  sfbb_inv_dc.tcl      body junction bench of the unit SFBB inverter
# ============================================================================

source [file join [file dirname [file normalize [info script]]] body_dc.tcl]

namespace eval ::inv_dc {
    variable bench [dict create \
        cell      sfbb_inv \
        ports     {IN OUT PD PDB VDD VSS} \
        about     {body junctions} \
        prefix    inv_dc \
        bodies    {
            sg13_lv_nmos {nmos {^bn(__\d+)?$} BN}
            sg13_lv_pmos {pmos {^bp(__\d+)?$} BP}
        } \
        elements  {{Rfb in out 100k}}]

    variable states {
        enabled       {pd 0       pdb {{vdd}}}
        powered_down  {pd {{vdd}} pdb 0}
    }
}

# ----------------------------------------------------------------------------
#  Cell bindings
# ----------------------------------------------------------------------------

proc ::inv_dc::read_netlist {path} {
    variable bench
    return [::body_dc::read_netlist $path [dict get $bench cell]]
}

# Every NMOS on BN and every PMOS on BP, extraction pieces such as bn__2
# included.
proc ::inv_dc::body_devices {devices} {
    variable bench
    return [::body_dc::pick_devices $devices [dict get $bench bodies]]
}

proc ::inv_dc::device_probes {picked} {
    variable bench
    return [::body_dc::device_probes $picked [dict get $bench ports]]
}

proc ::inv_dc::write_deck {path state header netlist cell_ports probes} {
    variable bench
    variable states
    return [::body_dc::write_deck $path $state $header $netlist $bench $cell_ports [dict get $states $state] $probes]
}

# The voltage of a body net, taking the piece named exactly bn or bp when
# the extraction has split the net.
proc ::inv_dc::body_volts {picked values body} {
    set nets {}
    foreach device $picked {
        set net [string tolower [lindex $device 4]]
        if {[regexp "^${body}(__\\d+)?\$" $net]} {
            lappend nets $net
        }
    }
    set nets [lsort -dictionary -unique $nets]
    if {$body in $nets} {
        return [dict get $values v:$body]
    }
    if {[llength $nets] == 0} {
        error "no body net $body"
    }
    return [dict get $values v:[lindex $nets 0]]
}

# ----------------------------------------------------------------------------
#  Main
# ----------------------------------------------------------------------------

proc ::inv_dc::main {} {
    variable bench
    variable states
    lassign [::body_dc::settings] header netlist folder
    lassign [read_netlist $netlist] cell_ports devices
    set picked [body_devices $devices]
    set probes [device_probes $picked]

    set results [::body_dc::run_states $folder $bench $states $header $netlist $cell_ports $probes]
    set enabled [dict get $results enabled]
    set powered_down [dict get $results powered_down]

    # device detail, not judged
    puts "corner $::env(SIGNOFF_CORNER), $::env(SIGNOFF_TEMP) C, VDD $::env(SIGNOFF_VDD) V, [llength $picked] body-biased devices"
    ::body_dc::print_devices $picked $enabled [dict create powered_down $powered_down]
    lassign [::body_dc::largest_current [::body_dc::junction_currents $picked $enabled]] current_device terminal amps
    lassign [::body_dc::largest_forward [::body_dc::junction_biases $picked $powered_down]] bias_device junction volts
    puts "largest junction current enabled: $current_device $terminal"
    puts "largest forward bias with PD high: $bias_device $junction junction"

    # figures
    ::body_dc::print_figures [list \
        ibody_ua  [expr {1e6 * abs($amps)}] \
        vj_pd_mv  [expr {1e3 * $volts}] \
        vbn_v     [body_volts $picked $enabled bn] \
        vbp_v     [body_volts $picked $enabled bp] \
        vbn_pd_v  [body_volts $picked $powered_down bn] \
        vbp_pd_v  [body_volts $picked $powered_down bp]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::body_dc::command sfbb_inv_dc ::inv_dc::main
}
