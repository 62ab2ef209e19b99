# ============================================================================
#  all.tcl      runs every tests/*.test file with tcltest
# ============================================================================
#
# tclsh tests/all.tcl ?PATTERN?
#
# A test named in tests/misses.txt is a known miss: it still runs and is
# listed, but it does not fail the run.

package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root

set misses {}
set path [file join $here misses.txt]
if {[file exists $path]} {
    set handle [open $path]
    foreach line [split [read $handle] "\n"] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend misses [lindex $line 0]
        }
    }
    close $handle
}

set pattern [expr {$argc > 0 ? [lindex $argv 0] : "*"}]
set passed 0
set failed 0
set missed 0
foreach file [lsort [glob -directory $here *.test]] {
    if {![string match $pattern [file tail $file]]} {
        continue
    }
    set output [file join $root build tests [file rootname [file tail $file]].out]
    file mkdir [file dirname $output]
    set status [catch {exec tclsh $file -verbose pe >& $output} message]
    set handle [open $output]
    set text [read $handle]
    close $handle
    set crashed [expr {![regexp {Total\s+\d+\s+Passed\s+\d+} $text]}]
    foreach line [split $text "\n"] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            incr passed
            if {$name in $misses} {
                puts "note: $name is listed as a miss but passed"
            }
        } elseif {[regexp {^==== (\S+) FAILED} $line -> name]} {
            if {$name in $misses} {
                incr missed
                puts "MISS  $name (listed in tests/misses.txt)"
            } else {
                incr failed
                puts "FAIL  $name"
            }
        }
    }
    if {$crashed} {
        incr failed
        puts "FAIL  [file tail $file] did not finish (see $output)"
    }
}
puts "tcl tests: $passed passed, $failed failed, $missed listed misses"
exit [expr {$failed > 0}]
