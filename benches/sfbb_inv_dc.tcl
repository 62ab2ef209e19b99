#!/usr/bin/env tclsh
# ============================================================================
#  sfbb_inv_dc.tcl      body junction bench of the unit SFBB inverter
# ============================================================================

namespace eval ::inv_dc {
    variable cell      sfbb_inv
    variable ports     {IN OUT PD PDB VDD VSS}
    variable bodies    {sg13_lv_nmos {nmos bn} sg13_lv_pmos {pmos bp}}
    variable feedback  100k
    variable required  {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_CORNER}

    # Any of these in an ngspice log voids the run, even when ngspice exits with 0.
    variable failures {
        {\merror\M} {\mfatal\M} {aborted} {singular} {too small}
        {no convergence} {iteration limit} {not available} {unknown subckt}
        {could not find} {can't find}
    }
}

# ----------------------------------------------------------------------------
#  Netlist
# ----------------------------------------------------------------------------

# Reads the cell's .subckt into {ports devices}, where each device is
# {name model nodes}. Continuation lines are joined, and comments dropped.
proc ::inv_dc::read_netlist {path} {
    variable cell
    if {![file readable $path]} {
        error "cannot read the netlist $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set lines {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "$path: continuation line with nothing to continue"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set inside 0
    set found 0
    set ports {}
    set devices {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt"} {
            if {$inside} {
                error "$path: nested .subckt in $cell"
            }
            if {[string equal -nocase [lindex $fields 1] $cell]} {
                set inside 1
                set found 1
                foreach field [lrange $fields 2 end] {
                    if {[string first = $field] >= 0} {
                        break
                    }
                    lappend ports $field
                }
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [string index $first 0] ne "x"} {
            continue
        }
        set positional {}
        foreach field [lrange $fields 1 end] {
            if {[string first = $field] >= 0} {
                break
            }
            lappend positional $field
        }
        if {[llength $positional] < 2} {
            error "$path: instance [lindex $fields 0] has no subcircuit"
        }
        lappend devices [list [lindex $fields 0] [lindex $positional end] [lrange $positional 0 end-1]]
    }
    if {!$found} {
        error "$path: no .subckt $cell"
    }
    if {$inside} {
        error "$path: .subckt $cell has no .ends"
    }
    return [list $ports $devices]
}

# Picks every NMOS on BN and every PMOS on BP, extraction pieces such as
# bn__2 included; returns {name kind drain source body} for each.
proc ::inv_dc::body_devices {devices} {
    variable bodies
    set result {}
    set kinds {}
    foreach device $devices {
        lassign $device name model nodes
        set model [string tolower $model]
        if {![dict exists $bodies $model]} {
            continue
        }
        lassign [dict get $bodies $model] kind body
        if {[llength $nodes] != 4} {
            error "$name: $model needs 4 nodes, not [llength $nodes]"
        }
        lassign $nodes drain gate source bulk
        if {[regexp -nocase "^${body}(__\\d+)?\$" $bulk]} {
            lappend result [list $name $kind $drain $source $bulk]
            dict set kinds $kind 1
        }
    }
    foreach {model entry} $bodies {
        lassign $entry kind body
        if {![dict exists $kinds $kind]} {
            error "no $model with its body on [string toupper $body]"
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
#  Probes and decks
# ----------------------------------------------------------------------------

# Maps a net of the cell to its vector name in the bench.
proc ::inv_dc::net_vector {net} {
    variable ports
    set index [lsearch -exact -nocase $ports $net]
    if {$index >= 0} {
        return "v([string tolower [lindex $ports $index]])"
    }
    return "v(xdut.[string tolower $net])"
}

# Returns the probes of the picked devices as {label expression} pairs:
# each device's ijs and ijd, and the voltage of each net on its junctions.
proc ::inv_dc::device_probes {picked} {
    set probes {}
    foreach device $picked {
        lassign $device name kind drain source body
        set instance "@n.xdut.[string tolower $name].nsg13_lv_$kind"
        dict set probes "$name:ijs" "${instance}\[ijs\]"
        dict set probes "$name:ijd" "${instance}\[ijd\]"
        foreach net [list $drain $source $body] {
            dict set probes "v:[string tolower $net]" [net_vector $net]
        }
    }
    return $probes
}

# Writes the bench deck for one state of PD and returns its probe names.
proc ::inv_dc::write_deck {path state header netlist cell_ports probes} {
    variable cell
    variable ports
    variable feedback
    if {$state eq "enabled"} {
        set pd 0
        set pdb {{vdd}}
    } else {
        set pd {{vdd}}
        set pdb 0
    }
    set connections {}
    foreach port $cell_ports {
        set index [lsearch -exact -nocase $ports $port]
        if {$index < 0} {
            error "unknown port '$port' of $cell"
        }
        lappend connections [string tolower $port]
    }
    if {[llength [lsort -unique $connections]] != 6} {
        error "$cell must have exactly the ports IN OUT PD PDB VDD VSS, not '$cell_ports'"
    }

    set lines [list "* $cell body junctions, $state" ""]
    lappend lines ".include $header" ".include $netlist" ""
    lappend lines \
        "Vdd   vdd  0    {vdd}" \
        "Vss   vss  0    0" \
        "Vpd   pd   0    $pd" \
        "Vpdb  pdb  0    $pdb" \
        "Rfb   in   out  $feedback" \
        "xdut  $connections $cell" \
        "" ".control" "op"
    set names {}
    set index 0
    dict for {label expression} $probes {
        set name probe_$index
        lappend lines "let $name = $expression" "print $name"
        dict set names $name $label
        incr index
    }
    lappend lines ".endc" "" ".end"

    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
    return $names
}

# ----------------------------------------------------------------------------
#  ngspice
# ----------------------------------------------------------------------------

# Copies the kit's .spiceinit into the run folder with one solver thread.
proc ::inv_dc::write_spiceinit {folder} {
    set source [file join [kit_root] ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $source]} {
        error "cannot read the kit's $source"
    }
    set handle [open $source]
    set text [read $handle]
    close $handle
    set handle [open [file join $folder .spiceinit] w]
    puts -nonewline $handle $text
    puts $handle "\nset num_threads=1"
    close $handle
}

proc ::inv_dc::kit_root {} {
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        return $::env(PDK_ROOT)
    }
    return /opt/pdk
}

# Stops on the first line that marks a failed run.
proc ::inv_dc::check_log {text log} {
    variable failures
    set number 0
    foreach line [split $text "\n"] {
        incr number
        foreach pattern $failures {
            if {[regexp -nocase $pattern $line]} {
                error "$log:$number: ngspice failed: [string trim $line]"
            }
        }
    }
}

# Runs ngspice on a deck in its folder and returns the log text.
proc ::inv_dc::simulate {deck} {
    set folder [file dirname $deck]
    set log [file rootname $deck].log
    write_spiceinit $folder

    set ::env(PDK_ROOT) [kit_root]
    set ::env(PDK) ihp-sg13g2
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b [file tail $deck] >& $log} message]
    cd $here

    set text ""
    if {[file readable $log]} {
        set handle [open $log]
        set text [read $handle]
        close $handle
    }
    if {$status} {
        error "ngspice failed on $deck (see $log): $message"
    }
    check_log $text $log
    return $text
}

proc ::inv_dc::finite {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
}

# Reads the printed probes from an ngspice log into {label value}. Every
# probe must be printed once, as a number.
proc ::inv_dc::read_probes {text names log} {
    set values [dict create]
    foreach line [split $text "\n"] {
        if {![regexp {^\s*(probe_\d+)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {![dict exists $names $name]} {
            error "$log: unexpected probe '$name'"
        }
        set label [dict get $names $name]
        if {![finite $value]} {
            error "$log: $label ($name) is not a finite number: '$value'"
        }
        if {[dict exists $values $label]} {
            error "$log: $label ($name) printed twice"
        }
        dict set values $label $value
    }
    dict for {name label} $names {
        if {![dict exists $values $label]} {
            error "$log: $label ($name) was not printed"
        }
    }
    return $values
}

# ----------------------------------------------------------------------------
#  Figures
# ----------------------------------------------------------------------------

# Junction currents as {device terminal amps}, two for each device.
proc ::inv_dc::junction_currents {picked values} {
    set result {}
    foreach device $picked {
        set name [lindex $device 0]
        foreach terminal {ijs ijd} {
            lappend result [list $name $terminal [dict get $values $name:$terminal]]
        }
    }
    return $result
}

# Junction biases as {device junction volts}, positive when forward; the
# PMOS sense is reversed.
proc ::inv_dc::junction_biases {picked values} {
    set result {}
    foreach device $picked {
        lassign $device name kind drain source body
        set body_volts [dict get $values v:[string tolower $body]]
        foreach junction {source drain} net [list $source $drain] {
            set volts [expr {$body_volts - [dict get $values v:[string tolower $net]]}]
            if {$kind eq "pmos"} {
                set volts [expr {-$volts}]
            }
            lappend result [list $name $junction $volts]
        }
    }
    return $result
}

# The entry of largest magnitude of {device terminal amps}.
proc ::inv_dc::largest_current {currents} {
    if {[llength $currents] == 0} {
        error "no junction current to compare"
    }
    set best [lindex $currents 0]
    foreach entry [lrange $currents 1 end] {
        if {abs([lindex $entry 2]) > abs([lindex $best 2])} {
            set best $entry
        }
    }
    return $best
}

# The entry of largest signed value of {device junction volts}.
proc ::inv_dc::largest_forward {biases} {
    if {[llength $biases] == 0} {
        error "no junction bias to compare"
    }
    set best [lindex $biases 0]
    foreach entry [lrange $biases 1 end] {
        if {[lindex $entry 2] > [lindex $best 2]} {
            set best $entry
        }
    }
    return $best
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
    variable required
    foreach name $required {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set header [file normalize $::env(SIGNOFF_HEADER)]
    set netlist [file normalize $::env(SIGNOFF_NETLIST)]
    set folder [file normalize $::env(SIGNOFF_DIR)]
    if {![file readable $header]} {
        error "cannot read the header $header"
    }
    if {![file isdirectory $folder]} {
        error "no run folder $folder"
    }
    if {![finite $::env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD is not a number: '$::env(SIGNOFF_VDD)'"
    }

    lassign [read_netlist $netlist] cell_ports devices
    set picked [body_devices $devices]
    set probes [device_probes $picked]

    # one deck for each state of PD
    set results [dict create]
    foreach state {enabled powered_down} {
        set deck [file join $folder inv_dc_$state.sp]
        set names [write_deck $deck $state $header $netlist $cell_ports $probes]
        set text [simulate $deck]
        dict set results $state [read_probes $text $names [file rootname $deck].log]
    }
    set enabled [dict get $results enabled]
    set powered_down [dict get $results powered_down]

    # device detail, not judged
    puts "corner $::env(SIGNOFF_CORNER), $::env(SIGNOFF_TEMP) C, VDD $::env(SIGNOFF_VDD) V, [llength $picked] body-biased devices"
    foreach device $picked {
        lassign $device name kind drain source body
        set on [junction_biases [list $device] $enabled]
        set off [junction_biases [list $device] $powered_down]
        puts [format "  %-8s %s  body %-7s ijs %10.3e A  ijd %10.3e A  forward bias, enabled S %7.1f D %7.1f mV, PD high S %7.1f D %7.1f mV" \
            $name $kind $body [dict get $enabled $name:ijs] [dict get $enabled $name:ijd] \
            [expr {1e3 * [lindex $on 0 2]}] [expr {1e3 * [lindex $on 1 2]}] \
            [expr {1e3 * [lindex $off 0 2]}] [expr {1e3 * [lindex $off 1 2]}]]
    }
    lassign [largest_current [junction_currents $picked $enabled]] current_device terminal amps
    lassign [largest_forward [junction_biases $picked $powered_down]] bias_device junction volts
    puts "largest junction current enabled: $current_device $terminal"
    puts "largest forward bias with PD high: $bias_device $junction junction"

    # figures
    set figures [list \
        ibody_ua  [expr {1e6 * abs($amps)}] \
        vj_pd_mv  [expr {1e3 * $volts}] \
        vbn_v     [body_volts $picked $enabled bn] \
        vbp_v     [body_volts $picked $enabled bp] \
        vbn_pd_v  [body_volts $picked $powered_down bn] \
        vbp_pd_v  [body_volts $picked $powered_down bp]]
    foreach {name value} $figures {
        if {![finite $value]} {
            error "figure $name is not a finite number: '$value'"
        }
        puts [format "%-9s = %.6g" $name $value]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::inv_dc::main} message]} {
        puts stderr "sfbb_inv_dc: $message"
        exit 1
    }
    exit 0
}
