# ============================================================================
#  lna_dc.test      supply, body junction and source bench of the LNA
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

test netlist-schematic {every stage tile, its dummies and the mirror diode on BPA are picked, and the gain switch on VSS and VDD is not} -body {
    lassign [::lna_dc::read_netlist [file join $::test_root sch lna.spice]] ports devices
    list $ports [lsort [lmap device [::lna_dc::body_devices $devices] {lindex $device 0}]]
} -result {{RFIN RFOUT EN PD GAIN VDD VSS} {XMDP XMNA_1 XMNA_1_L XMNA_1_R XMNA_2 XMNA_2_L XMNA_2_R XMNB_1 XMNB_1_L XMNB_1_R XMNB_2 XMNB_2_L XMNB_2_R XMNC1 XMNC1_L XMNC1_R XMNC2 XMNC2_L XMNC2_R XMND XMND_L XMND_R XMNL XMNL_L XMNL_R XMPA XMPA_L XMPA_R XMPB XMPB_L XMPB_R XMPC1 XMPC1_L XMPC1_R XMPC2 XMPC2_L XMPC2_R XMPD XMPD_L XMPD_R XMPL XMPL_L XMPL_R XTGNA XTGNB XTGNC1 XTGNC2 XTGND XTGNL XTGPA XTGPB XTGPC1 XTGPC2 XTGPD XTGPL}}

test netlist-piece {a body piece such as BPB__1 is picked} -body {
    lassign [::lna_dc::read_netlist [file join $::cases lna_dc_split.spice]] ports devices
    lsearch -inline -index 0 [::lna_dc::body_devices $devices] XMPB
} -result {XMPB pmos S VDD__1 BPB__1}

test netlist-no-body {a netlist with every stage body on VSS or VDD stops} -body {
    lassign [::lna_dc::read_netlist [file join $::cases lna_dc_no_body.spice]] ports devices
    ::lna_dc::body_devices $devices
} -returnCodes error -result {no sg13_lv_nmos with its body on a BN net}

# ----------------------------------------------------------------------------
#  Stage sources
# ----------------------------------------------------------------------------

proc source_names {path} {
    lassign [::lna_dc::read_netlist $path] ports devices
    return [lsort [lmap device [::lna_dc::stage_sources $devices] {lindex $device 0}]]
}

test sources-every-scheme {split-gate and rail sources and the pass device are picked, and every near miss is not} -body {
    source_names [file join $::cases lna_dc_sources.spice]
} -result {XMPA XMPASS XMSA XMSD xmpb}

test sources-pieces {pieces of the gate, rail and supply nets stand for their nets} -body {
    lassign [::lna_dc::read_netlist [file join $::cases lna_dc_sources.spice]] ports devices
    set sources [::lna_dc::stage_sources $devices]
    list [lsearch -inline -index 0 $sources xmpb] [lsearch -inline -index 0 $sources XMSD]
} -result {{xmpb pmos s pgb__2 vdd} {XMSD pmos VDDD__1 NBP VDD__3}}

test sources-schematic {the six stage PMOS of the split-gate schematic are its sources} -body {
    source_names [file join $::test_root sch lna.spice]
} -result {XMPA XMPB XMPC1 XMPC2 XMPD XMPL}

test sources-split-case {the stage sources fed from the VDD piece of the split case are picked} -body {
    source_names [file join $::cases lna_dc_split.spice]
} -result {XMPA XMPB XMPC1 XMPC2 XMPD XMPL}

test sources-none {a netlist whose stage gates are on no PG net stops} -body {
    source_names [file join $::cases lna_dc_no_source.spice]
} -returnCodes error -result {no stage current source: no sg13_lv_pmos from VDD with its gate on a PG net or its drain on a stage rail or VDDI}

test sources-probes {each source is probed for vds and vdss inside the kit's subcircuit} -body {
    ::body_dc::saturation_probes {{XMPA pmos Y PGA VDD}}
} -result {XMPA:vds {@n.xdut.xmpa.nsg13_lv_pmos[vds]} XMPA:vdss {@n.xdut.xmpa.nsg13_lv_pmos[vdss]}}

# ----------------------------------------------------------------------------
#  Source margin
# ----------------------------------------------------------------------------

set ::two_sources {{XMPA pmos Y PGA VDD} {XMSD pmos VDDD NBP VDD}}

# The src_margin_mv line that the bench prints for these probe values.
proc margin_line {values} {
    set margin [lindex [::lna_dc::least_margin [::body_dc::saturation_margins $::two_sources $values]] 3]
    ::body_dc::print_figures [list src_margin_mv [expr {1e3 * $margin}]]
}

test margin-magnitudes {the margin is |vds| - |vdss| whatever the sign of the values} -body {
    ::body_dc::saturation_margins $::two_sources {
        XMPA:vds 0.55 XMPA:vdss 0.25 XMSD:vds -0.13 XMSD:vdss -0.38}
} -result {{XMPA 0.55 0.25 0.30000000000000004} {XMSD 0.13 0.38 -0.25}}

test margin-least-first {the least margin wins when it comes first} -body {
    ::lna_dc::least_margin {{XMSD 0.13 0.38 -0.25} {XMPA 0.55 0.25 0.3} {XMPL 0.56 0.25 0.31}}
} -result {XMSD 0.13 0.38 -0.25}

test margin-least-last {the least margin wins when it comes last} -body {
    ::lna_dc::least_margin {{XMPL 0.56 0.25 0.31} {XMPA 0.55 0.25 0.3} {XMSD 0.13 0.38 -0.25}}
} -result {XMSD 0.13 0.38 -0.25}

test margin-least-positive {of two saturated sources the smaller margin wins} -body {
    ::lna_dc::least_margin {{XMPL 0.56 0.25 0.31} {XMPA 0.55 0.25 0.3}}
} -result {XMPA 0.55 0.25 0.3}

test margin-just-linear {a source 0.1 mV into its linear region prints a negative margin} -body {
    margin_line {XMPA:vds 0.55 XMPA:vdss 0.25 XMSD:vds 0.2999 XMSD:vdss 0.3}
} -output "src_margin_mv  = -0.1\n"

test margin-just-saturated {a source 0.1 mV into saturation prints a positive margin} -body {
    margin_line {XMPA:vds 0.55 XMPA:vdss 0.25 XMSD:vds 0.3001 XMSD:vdss 0.3}
} -output "src_margin_mv  = 0.1\n"

test margin-no-vdss {a source without its vdss value stops} -body {
    ::body_dc::saturation_margins $::two_sources {XMPA:vds 0.55 XMPA:vdss 0.25 XMSD:vds 0.13}
} -returnCodes error -result {XMSD: no vdss probe value}

test margin-garbled-vdss {a vdss that is not a number stops} -body {
    ::body_dc::saturation_margins $::two_sources {XMPA:vds 0.55 XMPA:vdss 0.25 XMSD:vds 0.13 XMSD:vdss nan}
} -returnCodes error -result {XMSD: vdss is not a finite number: 'nan'}

test margin-vdss-not-printed {a log without the vdss line of a source stops} -body {
    ::body_dc::read_probes "probe_0 = 5.489e-01\n" {probe_0 XMPA:vds probe_1 XMPA:vdss} run.log
} -returnCodes error -result {run.log: XMPA:vdss (probe_1) was not printed}

test margin-none {no margin to compare stops} -body {
    ::lna_dc::least_margin {}
} -returnCodes error -result {no stage current source margin to compare}

test margin-unknown-state {probes for a state that is not run stop} -body {
    ::body_dc::run_states [scratch lna_dc_unknown_state] $::lna_dc::bench $::lna_dc::states \
        header.spice lna.spice {} {} {enable {XMPA:vds x}}
} -returnCodes error -result {probes for the unknown state 'enable'}

# ----------------------------------------------------------------------------
#  Whole bench
# ----------------------------------------------------------------------------

# The bench on sch/lna.spice at tt, run once for the figures and the
# cross-check of the source margin.
proc tt_output {} {
    if {![info exists ::tt_cache]} {
        set ::tt_cache [run_bench tt {}]
    }
    return $::tt_cache
}

test bench-figures {the bench prints exactly its seven figures at tt} -body {
    lassign [tt_output] status output message
    list $status [lmap {name value} [figures $output] {set name}] $message
} -result {0 {idd_ma istandby_ua ipd_ua ibody_ua vj_pd_mv vhold_pd_mv src_margin_mv} {}}

test bench-margin-positive {every stage source of the split-gate design is saturated at tt} -body {
    lassign [tt_output] status output message
    set margin [dict get [figures $output] src_margin_mv]
    expr {$margin > 0 ? "saturated" : "margin $margin mV"}
} -result saturated

test bench-first-design {the rail sources of the first design are in their linear region at tt} -body {
    set folder [scratch lna_dc_first_netlist]
    set netlist [file join $folder lna_first.spice]
    lassign [run_tool netlist -sizes [file join $::test_root specs study first attempt_5.spec] -netlist $netlist] status output
    if {$status} {
        error $output
    }
    lassign [run_bench first [list SIGNOFF_NETLIST $netlist]] status output message
    if {$status} {
        error $message
    }
    regexp -line {^least stage source margin enabled: (\S+)$} $output -> device
    set margin [dict get [figures $output] src_margin_mv]
    list [string match XMS* $device] [expr {$margin < 0 ? "linear" : "margin $margin mV"}]
} -result {1 linear}

test bench-no-source {a netlist with no stage source stops before any simulation} -body {
    set result [run_bench no_source [list SIGNOFF_NETLIST [file join $::cases lna_dc_no_source.spice]]]
    lappend result [glob -nocomplain -directory [file join $::test_root build tests lna_dc_no_source] *.sp]
} -result {1 {} {lna_dc: no stage current source: no sg13_lv_pmos from VDD with its gate on a PG net or its drain on a stage rail or VDDI} {}}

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
# body of XMPA is fed through VSENSEBPA. The sensed currents come from a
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
} -result {{XMPB at VDD__1} agree agree}

# ----------------------------------------------------------------------------
#  Junctions of each drawn device
# ----------------------------------------------------------------------------

# Two fingers of one PMOS as an extractor splits them, with their source
# and drain swapped on the second, a dummy on VDD alone and a second PMOS
# on the same body and nets but another gate.
set ::finger_devices {
    {X1 sg13_lv_pmos {Y PGA VDD BPA}}
    {X2 sg13_lv_pmos {VDD PGA Y BPA}}
    {X3 sg13_lv_pmos {VDD VDD VDD BPA}}
    {X4 sg13_lv_pmos {Y PGB VDD BPA}}
}
set ::finger_picked {
    {X1 pmos Y VDD BPA}
    {X2 pmos VDD Y BPA}
    {X3 pmos VDD VDD BPA}
    {X4 pmos Y VDD BPA}
}

test junctions-fingers {the fingers of one device are summed at each diffusion net, whatever their orientation} -body {
    set values {X1:ijs -3e-7 X1:ijd -1e-9 X2:ijs -2e-9 X2:ijd -4e-7 X3:ijs -1e-8 X3:ijd -1e-8 X4:ijs -5e-7 X4:ijd 0}
    lsort -index 0 [lmap entry [::lna_dc::device_junctions $::finger_devices $::finger_picked $values] {
        lassign $entry name net amps
        list $name $net [format %.3g $amps]
    }]
} -result {{X1+1 VDD -7e-07} {X1+1 Y -3e-09} {X3 VDD -2e-08} {X4 VDD -5e-07} {X4 Y 0}}

test junctions-largest-order {the summed fingers outweigh a larger single piece, in either order of the pieces} -body {
    set values {X1:ijs -3e-7 X1:ijd 0 X2:ijs 0 X2:ijd -4e-7 X3:ijs 0 X3:ijd 0 X4:ijs -6e-7 X4:ijd 0}
    set one [::body_dc::largest_current [::lna_dc::device_junctions $::finger_devices $::finger_picked $values]]
    set two [::body_dc::largest_current [::lna_dc::device_junctions [lreverse $::finger_devices] \
        [lreverse $::finger_picked] $values]]
    list [lrange $one 0 1] [format %.3g [lindex $one 2]] [lindex $two 1] [format %.3g [lindex $two 2]]
} -result {{X1+1 VDD} -7e-07 VDD -7e-07}

test junctions-pieces {pieces of one net cut by wire resistance count as the net} -body {
    set devices {
        {X1 sg13_lv_pmos {Y__label1xt0 PGA__label2xt0 VDD__label3xt0 BPA__label4xt0}}
        {X2 sg13_lv_pmos {VDD__label3xt1 PGA__label2xt1 Y__label1xt1 BPA__label4xt0}}
    }
    set picked {
        {X1 pmos Y__label1xt0 VDD__label3xt0 BPA__label4xt0}
        {X2 pmos VDD__label3xt1 Y__label1xt1 BPA__label4xt0}
    }
    set values {X1:ijs -3e-7 X1:ijd -1e-9 X2:ijs -2e-9 X2:ijd -4e-7}
    lmap entry [::lna_dc::device_junctions $devices $picked $values] {
        lassign $entry name net amps
        list $name $net [format %.3g $amps]
    }
} -result {{X1+1 VDD -7e-07} {X1+1 Y -3e-09}}

test junctions-missing-probe {a piece without its junction probe value fails, naming it} -body {
    ::lna_dc::device_junctions $::finger_devices $::finger_picked {X1:ijs 0 X1:ijd 0 X2:ijs 0}
} -returnCodes error -result {X2: no ijd probe value}

# ----------------------------------------------------------------------------
#  Nodes held in power-down
# ----------------------------------------------------------------------------

# The limit of the project's row on the furthest held node.
proc hold_limit {} {
    set text [::fan::read_file [file join $::test_root signoff lna.toml]]
    if {![regexp {name   = "pd_hold"\n[^\[]*?max    = ([0-9.]+)} $text -> limit]} {
        error "no row pd_hold with a max in signoff/lna.toml"
    }
    return $limit
}

test hold-just-past {a node 0.5 mV past the row's limit gives a figure over it, one 0.5 mV inside a figure within} -body {
    set limit [hold_limit]
    set past [dict create hold:VSS 0.0 hold:VDD 1.2 hold:S [expr {1.2 - ($limit + 0.5) / 1e3}] hold:NGA 0.0]
    set inside [dict create hold:VSS 0.0 hold:VDD 1.2 hold:S [expr {1.2 - ($limit - 0.5) / 1e3}] hold:NGA 0.0]
    list [expr {[lindex [::lna_dc::furthest [::lna_dc::held_distances $past powered_down]] 2] > $limit}] \
        [expr {[lindex [::lna_dc::furthest [::lna_dc::held_distances $inside powered_down]] 2] > $limit}]
} -result {1 0}

test hold-further-order {of two nodes of unequal distance the further is reported, in either order of the states} -body {
    set one [::lna_dc::held_distances {hold:VSS 0.0 hold:VDD 1.2 hold:S 1.190 hold:NGA 0.02} powered_down]
    set two [::lna_dc::held_distances {hold:VSS 0.0 hold:VDD 1.2 hold:S 1.150 hold:NGA 0.01} powered_down_en]
    list [lrange [::lna_dc::furthest [concat $one $two]] 0 1] [lindex [::lna_dc::furthest [concat $one $two]] 3] \
        [lindex [::lna_dc::furthest [concat $two $one]] 3]
} -result {{S VDD} powered_down_en powered_down_en}

test hold-no-rail {an operating point without the rail's value fails} -body {
    ::lna_dc::held_distances {hold:VSS 0.0 hold:S 1.1} powered_down
} -returnCodes error -result {powered_down: no value of the rail VDD}

test hold-no-nodes {an operating point with no held node fails} -body {
    ::lna_dc::held_distances {hold:VSS 0.0 hold:VDD 1.2} powered_down
} -returnCodes error -result {powered_down: no held node to measure}

test hold-probes-missing {a netlist without a node of RFOUT fails, naming it} -body {
    ::lna_dc::held_probes {{X1 sg13_lv_nmos {Y X VSSS BNA}} {X2 sg13_lv_nmos {S X VSSS BNB}}} {RFIN EN PD GAIN VDD VSS}
} -returnCodes error -result {no node of RFOUT, which power-down must hold, in the netlist}

test hold-probes-pieces {a held net is probed at its first piece, the rails at the ports} -body {
    set devices {
        {X1 sg13_lv_nmos {y__label1xt0 x__label2xt0 vsss__label3xt0 bna}}
        {X2 sg13_lv_nmos {s x__label2xt1 vsss__label3xt1 bnb}}
        {X3 sg13_lv_nmos {RFOUT s vsss__label3xt2 bnd}}
        {X4 sg13_lv_pmos {pb pb VDD bpa}}
    }
    set probes [::lna_dc::held_probes $devices {RFIN RFOUT EN PD GAIN VDD VSS}]
    list [dict get $probes hold:X] [dict get $probes hold:VSSS] [dict get $probes hold:RFOUT] [dict get $probes hold:VSS]
} -result {v(xdut.x__label2xt0) v(xdut.vsss__label3xt0) v(rfout) v(vss)}

# ----------------------------------------------------------------------------
#  Cross-check of the source margin at tt
# ----------------------------------------------------------------------------

# Runs an operating point of sch/lna.spice enabled, written here apart from
# the bench, and returns VSD from the node voltages and VDSAT of a device
# with its drain on net.
proc separate_margin {device net} {
    set folder [scratch lna_dc_margin_check]
    set header [write_header $folder tt typ typ 27]
    set netlist [file join $::test_root sch lna.spice]
    set drain [string tolower $net]
    if {$drain ni {rfin rfout}} {
        set drain xdut.$drain
    }
    set deck [file join $folder margin.sp]
    set handle [open $deck w]
    puts $handle [join [list \
        "* source margin of $device, enabled at tt" \
        ".include $header" \
        ".include $netlist" \
        "Vdd    vdd    0      {vdd}" \
        "Vss    vss    0      0" \
        "Ven    en     0      {vdd}" \
        "Vpd    pd     0      0" \
        "Vgain  gain   0      0" \
        "Rin    rfin   vss    50" \
        "Cout   rfout  vss    150f" \
        "xdut   rfin rfout en pd gain vdd vss lna" \
        ".control" \
        "op" \
        "let check_vsd = v(vdd) - v($drain)" \
        "let check_vdsat = @n.xdut.[string tolower $device].nsg13_lv_pmos\[vdss\]" \
        "print check_vsd check_vdsat" \
        ".endc" \
        ".end"] "\n"]
    close $handle
    set text [::body_dc::simulate $deck]
    foreach name {vsd vdsat} {
        if {![regexp -line "^check_$name = (\\S+)\\s*\$" $text -> value]} {
            error "$deck: check_$name was not printed"
        }
        dict set result $name $value
    }
    return $result
}

test cross-check-margin {src_margin_mv matches VSD - VDSAT of its device from a separate operating point within 1 mV at tt} -body {
    lassign [tt_output] status output message
    if {$status} {
        error $message
    }
    regexp -line {^least stage source margin enabled: (\S+)$} $output -> device
    set handle [open [file join $::test_root sch lna.spice]]
    set text [read $handle]
    close $handle
    if {![regexp -line -nocase "^$device\\s+(\\S+)\\s" $text -> drain]} {
        error "no $device in sch/lna.spice"
    }
    set check [separate_margin $device $drain]
    set reference [expr {1e3 * ([dict get $check vsd] - abs([dict get $check vdsat]))}]
    set margin [dict get [figures $output] src_margin_mv]
    if {$reference < 1} {
        error "separate margin of $device is [format %.1f $reference] mV, too small to compare"
    }
    expr {abs($margin - $reference) <= 1 ? "agree" : "src_margin_mv $margin mV, separate $reference mV"}
} -result agree

cleanupTests
