# ============================================================================
#  common.tcl      shared set-up of the test files
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set ::test_root [file dirname [file dirname [file normalize [info script]]]]
set ::cases [file join $::test_root tests cases]
source [file join $::test_root fanlnasizer fanlnasizer.tcl]

# Runs a fanlnasizer step in a child tclsh; returns {status output}.
proc run_tool {args} {
    set status [catch {exec tclsh [file join $::test_root fanlnasizer fanlnasizer.tcl] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

# A scratch folder under build/tests.
proc scratch {name} {
    set path [file join $::test_root build tests $name]
    file delete -force $path
    file mkdir $path
    return $path
}

# Runs a generated LNA testbench (benches/lna_DECK.sp) on a cell netlist at
# a corner, as signoff would, and returns its "name = number" figures.  A
# line that matches one of failures voids the run.
proc bench_figures {deck cell_path corner folder failures} {
    set handle [open $cell_path]
    set cell [string trimright [read $handle]]
    close $handle
    set handle [open [file join $::test_root benches lna_$deck.sp]]
    set body [join [lrange [split [read $handle] "\n"] 1 end] "\n"]
    close $handle
    ::fan::kit::spiceinit $folder
    ::fan::write [file join $folder deck.sp] [join [list \
        "* $deck bench on [file rootname [file tail $cell_path]]" [::fan::kit::header $corner] $cell $body] "\n"]

    set status [catch {exec env PDK_ROOT=[::fan::kit::root] PDK=ihp-sg13g2 HOME=$folder \
        sh -c {cd "$1" && exec ngspice -b deck.sp} sh $folder 2>@1} output]
    ::fan::write [file join $folder deck.log] $output
    if {$status} {
        error "ngspice failed in $folder:\n$output"
    }
    foreach pattern $failures {
        if {[regexp -nocase -line -- "^.*$pattern.*\$" $output line]} {
            error "ngspice reported '$line' in $folder"
        }
    }
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {[dict exists $figures $name]} {
                error "$name is printed twice in $folder"
            }
            if {![string is double -strict $value]} {
                error "$name is no number, '$value', in $folder"
            }
            dict set figures $name $value
        }
    }
    return $figures
}
