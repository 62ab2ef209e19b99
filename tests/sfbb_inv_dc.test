# ============================================================================
#  sfbb_inv_dc.test      body junction bench of sfbb_inv
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
set ::bench [file join $::test_root benches sfbb_inv_dc.tcl]
source $::bench

# Writes a corner header as signoff does: model sections, temperature and
# supply.
proc write_header {folder mos res cap temp} {
    set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set models [file join $root ihp-sg13g2 libs.tech ngspice models]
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

# Runs the bench in a child tclsh; returns {status stdout stderr}. A
# setting of {} leaves that variable out.
proc run_bench {name settings} {
    set folder [scratch inv_dc_$name]
    set defaults [dict create \
        SIGNOFF_HEADER  [write_header $folder tt typ typ 27] \
        SIGNOFF_NETLIST [file join $::test_root sch sfbb_inv.spice] \
        SIGNOFF_DIR     $folder \
        SIGNOFF_VDD     1.2 \
        SIGNOFF_TEMP    27 \
        SIGNOFF_CORNER  tt]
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

# The names of the "name = number" lines of an output.
proc figure_names {output} {
    set names {}
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+)\s*=\s*\S+$} $line -> name]} {
            lappend names $name
        }
    }
    return $names
}

# ----------------------------------------------------------------------------
#  Largest current and forward bias
# ----------------------------------------------------------------------------

test pick-current-first {the largest magnitude wins when it comes first} -body {
    ::body_dc::largest_current {{xmp ijs -3.3e-8} {xmn ijs 3.4e-9} {xmn ijd -1.6e-12}}
} -result {xmp ijs -3.3e-8}

test pick-current-last {the largest magnitude wins when it comes last} -body {
    ::body_dc::largest_current {{xmn ijd -1.6e-12} {xmn ijs 3.4e-9} {xmp ijs -3.3e-8}}
} -result {xmp ijs -3.3e-8}

test pick-forward-first {the largest forward bias wins when it comes first} -body {
    ::body_dc::largest_forward {{xmp source 0.0029} {xmn drain -0.61} {xmnd1 source 0.0021}}
} -result {xmp source 0.0029}

test pick-forward-last {the largest forward bias wins when it comes last} -body {
    ::body_dc::largest_forward {{xmnd1 source 0.0021} {xmn drain -0.61} {xmp source 0.0029}}
} -result {xmp source 0.0029}

test pick-forward-reverse {with every junction reversed the least reverse bias is kept} -body {
    ::body_dc::largest_forward {{xmn drain -0.61} {xtgn source -0.002} {xtgp drain -1.19}}
} -result {xtgn source -0.002}

test junction-sense {an NMOS body above its source and a PMOS body below its source are both forward} -body {
    set picked {{xn nmos out vss bn} {xp pmos out vdd bp}}
    set values {v:out 0.6 v:vss 0.0 v:bn 0.35 v:vdd 1.2 v:bp 0.85}
    set result {}
    foreach entry [::body_dc::junction_biases $picked $values] {
        lappend result [lrange $entry 0 1] [format %.2f [lindex $entry 2]]
    }
    set result
} -result {{xn source} 0.35 {xn drain} -0.25 {xp source} 0.35 {xp drain} -0.25}

# ----------------------------------------------------------------------------
#  Netlist reading
# ----------------------------------------------------------------------------

test netlist-schematic {every MOS of the schematic is on BN or BP} -body {
    lassign [::inv_dc::read_netlist [file join $::test_root sch sfbb_inv.spice]] ports devices
    list $ports [lmap device [::inv_dc::body_devices $devices] {lindex $device 0}]
} -result {{IN OUT PD PDB VDD VSS} {XMN XMND1 XMND2 XMP XMPD1 XMPD2 XTGN XTGP}}

test netlist-extracted {lower-case nets, pieces and continuation lines are read, other cells left out} -body {
    lassign [::inv_dc::read_netlist [file join $::cases sfbb_inv_extracted.spice]] ports devices
    ::inv_dc::body_devices $devices
} -result {{X0 nmos OUT VSS bn__1} {X1 nmos VSS VSS bn} {X2 pmos OUT VDD bp}}

test netlist-no-bn {a netlist with no NMOS on BN stops} -body {
    lassign [::inv_dc::read_netlist [file join $::cases sfbb_inv_no_bn.spice]] ports devices
    ::inv_dc::body_devices $devices
} -returnCodes error -result {no sg13_lv_nmos with its body on BN}

# ----------------------------------------------------------------------------
#  ngspice output
# ----------------------------------------------------------------------------

set ::probe_names {probe_0 XMN:ijs probe_1 XMN:ijd probe_2 v:bn}

proc read_case {name} {
    set path [file join $::cases $name]
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [::body_dc::read_probes $text $::probe_names $path]
}

test output-garbled {a probe that is not a number stops} -body {
    read_case ngspice_garbled.txt
} -returnCodes error -match glob -result {*ngspice_garbled.txt: XMN:ijd (probe_1) is not a finite number: '-1.56308e-1Z'}

test output-truncated {a probe that was not printed stops} -body {
    read_case ngspice_truncated.txt
} -returnCodes error -match glob -result {*ngspice_truncated.txt: v:bn (probe_2) was not printed}

test output-error-line {an error line voids a run that ngspice ended with 0} -body {
    ::body_dc::check_log "No. of Data Rows : 1\nError: no such vector probe_9\nprobe_0 = 1e-9" run.log
} -returnCodes error -result {run.log:2: ngspice failed: Error: no such vector probe_9}

# ----------------------------------------------------------------------------
#  Whole bench
# ----------------------------------------------------------------------------

test bench-figures {the bench prints exactly its six figures at tt} -body {
    lassign [run_bench tt {}] status output message
    list $status [figure_names $output] $message
} -result {0 {ibody_ua vj_pd_mv vbn_v vbp_v vbn_pd_v vbp_pd_v} {}}

test bench-no-variable {a missing variable stops} -body {
    lrange [run_bench no_variable {SIGNOFF_HEADER {}}] 0 2
} -result {1 {} {sfbb_inv_dc: SIGNOFF_HEADER is not set}}

test bench-no-netlist {a missing netlist stops} -body {
    lassign [run_bench no_netlist [list SIGNOFF_NETLIST [file join $::cases no_such.spice]]] status output message
    list $status $output $message
} -match glob -result {1 {} {sfbb_inv_dc: cannot read the netlist *no_such.spice}}

test bench-no-bn {a netlist with no NMOS on BN stops} -body {
    run_bench no_bn [list SIGNOFF_NETLIST [file join $::cases sfbb_inv_no_bn.spice]]
} -result {1 {} {sfbb_inv_dc: no sg13_lv_nmos with its body on BN}}

test bench-ngspice-error {an unknown model in the netlist stops the bench} -body {
    lassign [run_bench bad_model [list SIGNOFF_NETLIST [file join $::cases sfbb_inv_bad_model.spice]]] status output message
    list $status $output $message
} -match glob -result {1 {} {sfbb_inv_dc: *ngspice failed*}}

# ----------------------------------------------------------------------------
#  Junction currents against a 0 V source in the body
# ----------------------------------------------------------------------------

# At ff_hot the bodies of XMN and XMP feed through VSENSEN and VSENSEP. The
# source current is the current into the body terminal, so it equals
# ijs + ijd for the NMOS and -(ijs + ijd) for the PMOS, whose opvars are
# given in the NMOS sense.
test cross-check-body {ijs + ijd of XMN and XMP match the body current within 2 percent at ff_hot} -body {
    set folder [scratch inv_dc_split]
    set netlist [file join $::cases sfbb_inv_split.spice]
    set header [write_header $folder ff bcs bcs 125]
    lassign [::inv_dc::read_netlist $netlist] ports devices
    set probes [::inv_dc::device_probes [::inv_dc::body_devices $devices]]
    dict set probes sense:XMN {i(v.xdut.vsensen)}
    dict set probes sense:XMP {i(v.xdut.vsensep)}
    set deck [file join $folder split.sp]
    set names [::inv_dc::write_deck $deck enabled $header $netlist $ports $probes]
    set values [::body_dc::read_probes [::body_dc::simulate $deck] $names $deck]

    set result {}
    foreach device {XMN XMP} sign {1 -1} {
        set junctions [expr {$sign * ([dict get $values $device:ijs] + [dict get $values $device:ijd])}]
        set sensed [dict get $values sense:$device]
        if {abs($sensed) < 1e-10} {
            error "$device: body current of [format %.3e $sensed] A is too small to compare"
        }
        set ratio [expr {$junctions / $sensed}]
        lappend result $device [expr {abs($ratio - 1) <= 0.02 ? "agree" : "ratio [format %.4f $ratio]"}]
    }
    set result
} -result {XMN agree XMP agree}

cleanupTests
