# ============================================================================
#  pd_sweep.test      smoothness of the powered-down current sweep
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::test_root benches pd_sweep.tcl]

# A sweep file of the given currents in uA at 0.90 V and on in 10 mV steps.
proc sweep_file {name currents} {
    set lines {}
    set k 0
    foreach current $currents {
        lappend lines [format "%.2f %.6e" [expr {0.90 + 0.01 * $k}] [expr {$current * 1e-6}]]
        incr k
    }
    set path [file join [scratch pd_sweep_$name] sweep.txt]
    ::fan::write $path [join $lines "\n"]
    return $path
}

test sweep-smooth {a current rising in even steps is smooth} -body {
    ::pd_sweep::rough [::pd_sweep::read_sweep [sweep_file smooth {0.50 0.51 0.52 0.53 0.54}]] 2.0
} -result {}

test sweep-jump-past {a step just past twice the one before is named, one just within is not} -body {
    list [::pd_sweep::rough [::pd_sweep::read_sweep [sweep_file past {0.50 0.51 0.5301 0.54}]] 2.0] \
        [::pd_sweep::rough [::pd_sweep::read_sweep [sweep_file within {0.50 0.51 0.5299 0.54}]] 2.0]
} -result {{{0.92 V}} {}}

test sweep-reverse {a step against the sweep's sense is named, and the larger step back after it, in a rising and in a falling sweep} -body {
    list [::pd_sweep::rough [::pd_sweep::read_sweep [sweep_file rising {0.50 0.51 0.505 0.52 0.53}]] 2.0] \
        [::pd_sweep::rough [::pd_sweep::read_sweep [sweep_file falling {0.53 0.52 0.525 0.51 0.50}]] 2.0]
} -result {{{0.92 V} {0.93 V}} {{0.92 V} {0.93 V}}}

test sweep-missing {a missing sweep fails} -body {
    ::pd_sweep::read_sweep [file join $::cases no_such_sweep.txt]
} -returnCodes error -match glob -result {*no_such_sweep.txt: no sweep}

test sweep-garbled {a line that is not two numbers fails, naming it} -body {
    set path [file join [scratch pd_sweep_garbled] sweep.txt]
    ::fan::write $path "0.90 1e-9\n0.91 nan-ish\n0.92 1e-9"
    ::pd_sweep::read_sweep $path
} -returnCodes error -match glob -result {*sweep.txt:2: not a supply voltage and a current*}

test sweep-short {a sweep of two points fails} -body {
    ::pd_sweep::read_sweep [sweep_file short {0.50 0.51}]
} -returnCodes error -match glob -result {*2 points, too few to judge}

cleanupTests
