# ============================================================================
#  corners.test      figures of signoff sim gathered by corner
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set ::corners {tt ss_cold ff_hot}

proc parse_case {name} {
    set path [file join $::cases $name]
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [::fan::corners::parse $text sp $::corners $path]
}

test corners-parse {every corner's figures are read, the 1.0 V lines and row lines left out} -body {
    set result [parse_case corners_sp.txt]
    list [dict keys $result] [dict get $result ss_cold gain_db] [dict get $result ff_hot peaking_db]
} -result {{tt ss_cold ff_hot} 9.9772 1.7265}

test corners-missing {a corner that signoff sim did not print fails} -body {
    parse_case corners_sp_missing.txt
} -returnCodes error -match glob -result {*corners_sp_missing.txt: no figures of sp at corner 'ss_cold'}

test corners-garbled {a figure that is no number fails with its line} -body {
    parse_case corners_sp_garbled.txt
} -returnCodes error -match glob -result {*corners_sp_garbled.txt:3: garbled figure 'gain_db=9.97x'}

test corners-twice {a corner printed twice fails} -body {
    parse_case corners_sp_twice.txt
} -returnCodes error -match glob -result {*corners_sp_twice.txt:5: corner 'ff_hot' printed twice}

test corners-failed {a corner whose run failed fails with its line} -body {
    parse_case corners_sp_failed.txt
} -returnCodes error -match glob -result {*corners_sp_failed.txt:3: garbled figure 'the command of bench sp exited with 1: ngspice failed; see run.log'}

test corners-table {the table holds one row a figure and one column a corner} -body {
    set table [::fan::corners::table sp [parse_case corners_sp.txt] $::corners]
    lindex [split $table "\n"] 2
} -result {gain_db              15.05       9.977       17.26}

test corners-options {an unknown option fails with the usage} -body {
    run_tool corners -bogus 1
} -match glob -result {1 {fanlnasizer corners: usage: fanlnasizer corners *}}

cleanupTests
