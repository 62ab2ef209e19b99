# ============================================================================
#  lna_dc.test      supply and body junction bench of the LNA
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
set ::bench [file join $::test_root benches lna_dc.tcl]
source $::bench

# Writes a corner header as signoff does: model sections, temperature and
# supply.
proc write_header {folder mos res cap temp} {
    set models [file join [::body_dc::kit_root] ihp-sg13g2 libs.tech ngspice models]
    set path [file join $folder header.spice]
    set handle [open $path w]
    puts $handle "* $mos $res $cap $temp C"
    puts $handle ".lib [file join $models cornerMOSlv.lib] mos_$mos"
    puts $handle ".lib [file join $models cornerRES.lib] res_$res"
    puts $handle ".lib [file join $models cornerCAP.lib] cap_$cap"
    puts $handle ".temp $temp"
    puts $handle ".param vdd=1.2"
    close $handle
    return $path
}

# Runs the bench in a child tclsh at tt, or at ff_hot with corner ff_hot;
# returns {status stdout stderr}. A setting of {} leaves that variable out.
proc run_bench {name settings {corner tt}} {
    set folder [scratch lna_dc_$name]
    if {$corner eq "ff_hot"} {
        set header [write_header $folder ff bcs bcs 125]
        set temp 125
    } else {
        set header [write_header $folder tt typ typ 27]
        set temp 27
    }
    set defaults [dict create \
        SIGNOFF_HEADER  $header \
        SIGNOFF_NETLIST [file join $::test_root sch lna.spice] \
        SIGNOFF_DIR     $folder \
        SIGNOFF_VDD     1.2 \
        SIGNOFF_TEMP    $temp \
        SIGNOFF_CORNER  $corner]
    set environment {}
    foreach variable [array names ::env SIGNOFF_*] {
        lappend environment -u $variable
    }
    dict for {variable value} [dict merge $defaults $settings] {
        if {$value ne ""} {
            lappend environment $variable=$value
        }
    }
    set errors [file join $folder stderr.txt]
    set status [catch {exec env {*}$environment tclsh $::bench 2> $errors} output]
    regsub {\n?child process exited abnormally$} $output {} output
    set handle [open $errors]
    set message [string trim [read $handle]]
    close $handle
    return [list $status $output $message]
}

# The "name = number" lines of an output as {name value}.
proc figures {output} {
    set result {}
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+)\s*=\s*(\S+)$} $line -> name value]} {
            lappend result $name $value
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
#  Larger powered-down supply current
# ----------------------------------------------------------------------------

test pick-supply-first {the larger powered-down current wins when it comes first} -body {
    ::lna_dc::larger_supply {{powered_down_en 2.9e-3} {powered_down 1.2e-6}}
} -result {powered_down_en 2.9e-3}

test pick-supply-last {the larger powered-down current wins when it comes last} -body {
    ::lna_dc::larger_supply {{powered_down 1.2e-6} {powered_down_en 2.9e-3}}
} -result {powered_down_en 2.9e-3}

test supply-sense {a current drawn from VDD is positive} -body {
    ::lna_dc::supply_current {i:vdd -1.7e-3}
} -result 0.0017

# ----------------------------------------------------------------------------
#  Netlist reading
# ----------------------------------------------------------------------------

test netlist-schematic {every stage device is picked, and the gain switch on VSS and VDD is not} -body {
    lassign [::lna_dc::read_netlist [file join $::test_root sch lna.spice]] ports devices
    list $ports [lsort [lmap device [::lna_dc::body_devices $devices] {lindex $device 0}]]
} -result {{RFIN RFOUT EN PD GAIN VDD VSS} {XMNA XMNB XMNC1 XMNC2 XMND XMNL XMPA XMPB XMPC1 XMPC2 XMPD XMPL XTGNA XTGNB XTGNC1 XTGNC2 XTGND XTGNL XTGPA XTGPB XTGPC1 XTGPC2 XTGPD XTGPL}}

test netlist-piece {a body piece such as BPB__1 is picked} -body {
    lassign [::lna_dc::read_netlist [file join $::cases lna_dc_split.spice]] ports devices
    lsearch -inline -index 0 [::lna_dc::body_devices $devices] XMPB
} -result {XMPB pmos S VDDB BPB__1}

test netlist-no-body {a netlist with every stage body on VSS or VDD stops} -body {
    lassign [::lna_dc::read_netlist [file join $::cases lna_dc_no_body.spice]] ports devices
    ::lna_dc::body_devices $devices
} -returnCodes error -result {no sg13_lv_nmos with its body on a BN net}

# ----------------------------------------------------------------------------
#  Whole bench
# ----------------------------------------------------------------------------

test bench-figures {the bench prints exactly its five figures at tt} -body {
    lassign [run_bench tt {}] status output message
    list $status [lmap {name value} [figures $output] {set name}] $message
} -result {0 {idd_ma istandby_ua ipd_ua ibody_ua vj_pd_mv} {}}

test bench-no-variable {a missing variable stops} -body {
    run_bench no_variable {SIGNOFF_DIR {}}
} -result {1 {} {lna_dc: SIGNOFF_DIR is not set}}

test bench-garbled-vdd {a supply given with its unit stops} -body {
    run_bench garbled_vdd {SIGNOFF_VDD 1.2V}
} -result {1 {} {lna_dc: SIGNOFF_VDD is not a number: '1.2V'}}

test bench-no-netlist {a missing netlist stops} -body {
    lassign [run_bench no_netlist [list SIGNOFF_NETLIST [file join $::cases no_such.spice]]] status output message
    list $status $output $message
} -match glob -result {1 {} {lna_dc: cannot read the netlist *no_such.spice}}

test bench-no-body {a netlist with every stage body on VSS or VDD stops} -body {
    run_bench no_body [list SIGNOFF_NETLIST [file join $::cases lna_dc_no_body.spice]]
} -result {1 {} {lna_dc: no sg13_lv_nmos with its body on a BN net}}

test bench-ngspice-error {an unknown model in the netlist stops the bench} -body {
    lassign [run_bench bad_model [list SIGNOFF_NETLIST [file join $::cases lna_dc_bad_model.spice]]] status output message
    list $status $output $message
} -match glob -result {1 {} {lna_dc: *ngspice failed*}}

# ----------------------------------------------------------------------------
#  Cross-checks against 0 V sources at ff_hot
# ----------------------------------------------------------------------------

# In lna_dc_split.spice every device reaches VDD through VSENSEVDD and the
# body of XMPB is fed through VSENSEBPB. The sensed currents come from a
# deck of the test's own, run enabled once for both checks.
proc sensed_currents {} {
    if {[info exists ::sense_cache]} {
        return $::sense_cache
    }
    set folder [scratch lna_dc_sense]
    set netlist [file join $::cases lna_dc_split.spice]
    set header [write_header $folder ff bcs bcs 125]
    lassign [::lna_dc::read_netlist $netlist] ports devices
    set device [lsearch -inline -index 0 [::lna_dc::body_devices $devices] XMPB]
    set probes [::body_dc::device_probes [list $device] [dict get $::lna_dc::bench ports]]
    dict set probes sense:vdd {i(v.xdut.vsensevdd)}
    dict set probes sense:XMPB {i(v.xdut.vsensebpb)}
    set deck [file join $folder sense.sp]
    set names [::lna_dc::write_deck $deck enabled $header $netlist $ports $probes]
    set ::sense_cache [::body_dc::read_probes [::body_dc::simulate $deck] $names $deck]
    return $::sense_cache
}

# The bench on lna_dc_split.spice at ff_hot, run once for both checks.
proc split_output {} {
    if {![info exists ::split_cache]} {
        lassign [run_bench split [list SIGNOFF_NETLIST [file join $::cases lna_dc_split.spice]] ff_hot] status output message
        if {$status} {
            error $message
        }
        set ::split_cache $output
    }
    return $::split_cache
}

proc agreement {value reference tolerance} {
    set ratio [expr {double($value) / $reference}]
    return [expr {abs($ratio - 1) <= $tolerance ? "agree" : "ratio [format %.4f $ratio]"}]
}

test cross-check-supply {idd_ma matches the current of a 0 V source in series with VDD within 1 percent at ff_hot} -body {
    set sensed [expr {1e3 * [dict get [sensed_currents] sense:vdd]}]
    if {$sensed < 0.1} {
        error "sensed supply current of [format %.3e $sensed] mA is too small to compare"
    }
    agreement [dict get [figures [split_output]] idd_ma] $sensed 0.01
} -result agree

# The source current is the current into the body terminal, so it equals
# -(ijs + ijd) for the PMOS, whose opvars are given in the NMOS sense.
# XMPB carries the largest junction current at ff_hot, and its drain
# junction adds under 1 percent, so ibody_ua is also compared with the
# sensed current.
test cross-check-body {ibody_ua and ijs + ijd of XMPB match its body current within 2 percent at ff_hot} -body {
    set output [split_output]
    set values [sensed_currents]
    set sensed [dict get $values sense:XMPB]
    if {abs($sensed) < 1e-10} {
        error "XMPB: body current of [format %.3e $sensed] A is too small to compare"
    }
    regexp -line {^largest junction current enabled: (.*)$} $output -> largest
    list $largest \
        [agreement [expr {-([dict get $values XMPB:ijs] + [dict get $values XMPB:ijd])}] $sensed 0.02] \
        [agreement [dict get [figures $output] ibody_ua] [expr {-1e6 * $sensed}] 0.02]
} -result {{XMPB ijs} agree agree}

cleanupTests
