# ============================================================================
#  resistance.test      current paths of the extraction with wire resistance
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set ::paths_case [file join $::cases resistance_paths.spice]

# The case's netlist, its paths and the values of its operating-point log.
proc case_paths {} {
    return [::fan::resistance::paths [dict get [::fan::resistance::read_netlist $::paths_case] devices]]
}

proc case_values {} {
    return [::fan::resistance::read_values [file join $::cases resistance_op.txt]]
}

# ----------------------------------------------------------------------------
#  Netlist
# ----------------------------------------------------------------------------

test net-of {a piece of an extracted net is named by its net in capitals} -body {
    lmap node {VDD__label26xt3 vsss nft__label85xn1 X} {::fan::resistance::net_of $node}
} -result {VDD VSSS NFT X}

test netlist-case {the case's devices and wire resistors are read} -body {
    set netlist [::fan::resistance::read_netlist $::paths_case]
    list [llength [dict get $netlist devices]] [llength [dict get $netlist resistors]] [dict get $netlist ports]
} -result {5 7 {RFIN RFOUT EN PD GAIN VDD VSS}}

test netlist-missing {a missing netlist fails, naming it} -body {
    ::fan::resistance::read_netlist [file join $::cases no_such.spice]
} -returnCodes error -match glob -result {*no_such.spice: cannot read the extracted netlist}

test netlist-garbled {a wire resistor without its value fails, naming its line} -body {
    ::fan::resistance::read_netlist [file join $::cases resistance_garbled.spice]
} -returnCodes error -match glob -result {*resistance_garbled.spice:5: a resistor without its two nodes and a positive value*}

test netlist-no-subckt {a netlist without .subckt lna fails} -body {
    ::fan::resistance::read_netlist [file join $::cases core_orphan.spice]
} -returnCodes error -match glob -result {*core_orphan.spice: no .subckt lna}

test wire-counts {the wire resistors of each net are counted} -body {
    ::fan::resistance::wire_counts [dict get [::fan::resistance::read_netlist $::paths_case] resistors] {VDD VSSS NFT X}
} -result {VDD 1 VSSS 4 NFT 1 X 1}

test wire-counts-bare {a netlist without wire resistors counts none and fails the check (DR32)} -body {
    set counts [::fan::resistance::wire_counts \
        [dict get [::fan::resistance::read_netlist [file join $::cases resistance_bare.spice]] resistors] {VDD VSSS NFT X}]
    list $counts [llength [::fan::resistance::failures $counts {tt {6.9e-3 6.9e-3}} {}]]
} -result {{VDD 0 VSSS 0 NFT 0 X 0} 4}

test paths-case {the tiles, the footer's drain and the mirror's source are found by their nets} -body {
    set paths [case_paths]
    list [lsort [dict keys [dict get $paths tiles]]] [dict get $paths footer] [dict get $paths mirror]
} -result {{{A nmos} {A pmos} {D nmos}} VSSS__l1xt0 VDD__l2xt0}

test paths-no-mirror {a netlist without the stage mirror fails} -body {
    ::fan::resistance::paths [lrange [dict get [::fan::resistance::read_netlist $::paths_case] devices] 0 3]
} -returnCodes error -result {no PMOS diode at PB with its source on VDD in the netlist}

# ----------------------------------------------------------------------------
#  Effective resistance against a hand calculation
# ----------------------------------------------------------------------------

# A to the footer: 2 ohm, then 1 ohm beside 3 + 6 ohm, 2.9 ohm.  D to the
# footer: 6 ohm beside 3 + 1 ohm, 2.4 ohm.  The mirror's branch: 4 ohm.
test effective-ladder {the resistance of each path equals the hand calculation} -body {
    set resistors [dict get [::fan::resistance::read_netlist $::paths_case] resistors]
    lmap pair {{VSSS__l1xt1 VSSS__l1xt0} {VSSS__l1xt2 VSSS__l1xt0} {VDD__l2xt1 VDD__l2xt0}} {
        format %.4f [::fan::resistance::effective $resistors [lindex $pair 0] [lindex $pair 1]]
    }
} -result {2.9000 2.4000 4.0000}

test effective-no-path {nodes that no wire resistor reaches fail} -body {
    set resistors [dict get [::fan::resistance::read_netlist $::paths_case] resistors]
    ::fan::resistance::effective $resistors VSSS__l1xt9 VSSS__l1xt0
} -returnCodes error -result {node VSSS__l1xt9 has no wire resistor on VSSS}

# ----------------------------------------------------------------------------
#  Operating point
# ----------------------------------------------------------------------------

test values-case {the operating-point log is read by vector name} -body {
    set values [case_values]
    list [dict get $values i(vdd)] [dict get $values v(xdut.vsss__l1xt2)]
} -result {-6.900000e-03 5.510000e-02}

test values-missing {a missing operating-point log fails} -body {
    ::fan::resistance::read_values [file join $::cases no_such.log]
} -returnCodes error -match glob -result {*no_such.log: no operating-point log}

test values-garbled {a value that is no number fails, naming the line} -body {
    ::fan::resistance::read_values [file join $::cases resistance_op_garbled.txt]
} -returnCodes error -match glob -result {*holds no number}

test values-no-supply {a log without the supply current fails} -body {
    set path [file join [scratch resistance_no_supply] op.log]
    ::fan::write $path "v(xdut.vdd) = 1.2"
    ::fan::resistance::read_values $path
} -returnCodes error -match glob -result {*no supply current i(vdd)}

test deck-probes {the deck prints every node of the paths and the current and gm of every finger} -body {
    set limits [::fan::limits::read [file join $::test_root signoff lna.limits.toml]]
    set corner [lindex [::fan::limits::select [::fan::limits::corners $limits] tt] 0]
    set text [::fan::resistance::deck $corner $::paths_case [case_paths]]
    list [regexp -all {\nprint v\(xdut\.} $text] [regexp -all {\nprint @n\.xdut\.} $text] \
        [regexp -line -inline {^xdut .*$} $text]
} -result {5 6 {{xdut   rfin rfout en pd gain vdd vss lna}}}

# ----------------------------------------------------------------------------
#  Limits
# ----------------------------------------------------------------------------

# From resistance_op.txt: the footer's drain at 50 mV, A's source at 54 mV
# and D's at 55.1 mV, so D lies 0.1 mV past the 5 mV bound.  A's PMOS
# source lies 0.5 mV below the mirror's at gm/ID 10 per volt, against 1 mV.
test drops-case {each tile's drop and its limit: D's NMOS just past 5 mV, A's PMOS within the 1 mV of gm/ID 10} -body {
    lsort -index 0 [lmap entry [::fan::resistance::drops [case_paths] [case_values]] {
        lassign $entry stage kind drop limit current
        list "$stage $kind" [format %.2f $drop] [format %.2f $limit] [format %.2f $current]
    }]
} -result {{{A nmos} 4.00 5.00 2.00} {{A pmos} 0.50 1.00 2.00} {{D nmos} 5.10 5.00 1.80}}

test drops-fail-just-past {a drop 0.1 mV past 5 mV fails and one within passes} -body {
    set drops [dict create tt [::fan::resistance::drops [case_paths] [case_values]]]
    ::fan::resistance::failures {VDD 1 VSSS 4 NFT 1 X 1} {tt {6.9e-3 6.9e-3}} $drops
} -result {{tt: D nmos source 5.10 mV from its reference (limit 5.00 mV)}}

test drops-pmos-past {a PMOS source past the drop that moves its current by 1 percent fails} -body {
    set values [dict replace [case_values] v(xdut.vdd__l2xt1) 1.19499]
    set drops [dict create tt [::fan::resistance::drops [case_paths] $values]]
    lsearch -all -inline [::fan::resistance::failures {VDD 1 VSSS 4 NFT 1 X 1} {tt {6.9e-3 6.9e-3}} $drops] *pmos*
} -result {{tt: A pmos source 1.01 mV from its reference (limit 1.00 mV)}}

test current-just-past {a supply current 2.01 percent below the one without wire resistance fails, 1.99 percent passes} -body {
    list [::fan::resistance::failures {VDD 1} {tt {0.9799e-2 1.0e-2}} {}] \
        [::fan::resistance::failures {VDD 1} {tt {0.9801e-2 1.0e-2}} {}]
} -result {{{tt: supply current 9.799 mA with wire resistance against 10.000 mA without, -2.01 percent (limit 2.0)}} {}}

test worst-drop-order {of two paths of unequal drop the worse is reported, in either order} -body {
    set one {A nmos 4.0 5.0 2.0}
    set two {D nmos 5.1 5.0 1.8}
    list [lrange [::fan::resistance::worst_drop [list $one $two]] 0 2] \
        [lrange [::fan::resistance::worst_drop [list $two $one]] 0 2]
} -result {{D nmos 5.1} {D nmos 5.1}}

test ordered-tiles {the report lists the tiles in signal order, NMOS before PMOS, whatever their order in} -body {
    list [lmap entry [::fan::resistance::ordered {{D pmos} {A pmos} {D nmos} {A nmos}}] {join $entry _}] \
        [lmap entry [::fan::resistance::ordered {{A nmos} {D nmos} {A pmos} {D pmos}}] {join $entry _}]
} -result {{A_nmos A_pmos D_nmos D_pmos} {A_nmos A_pmos D_nmos D_pmos}}

test worst-drop-empty {no drop to compare fails} -body {
    ::fan::resistance::worst_drop {}
} -returnCodes error -result {no drop to compare}

# ----------------------------------------------------------------------------
#  Configuration with wire resistance
# ----------------------------------------------------------------------------

test rc-config-current {signoff/lna_rc.toml is what make_rc.sh writes from signoff/lna.toml now} -body {
    set path [file join [scratch resistance_rc] lna_rc.toml]
    exec bash [file join $::test_root signoff make_rc.sh] $path
    expr {[::fan::read_file $path] eq [::fan::read_file [file join $::test_root signoff lna_rc.toml]]}
} -result 1

cleanupTests
