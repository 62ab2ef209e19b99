# ============================================================================
#  corners.tcl      every bench at every corner on the schematic
# ============================================================================

namespace eval ::fan::corners {}

# Reads the figure lines of 'signoff sim' ("BENCH CORNER: name=value, ...")
# into a dictionary corner -> figure -> value.  Every corner of the list
# must appear once and every value must be a number.
proc ::fan::corners::parse {text bench corners {source output}} {
    set result [dict create]
    set number 0
    foreach line [split $text "\n"] {
        incr number
        if {![regexp "^[string map {. \\.} $bench] (\\S+): (.*)\$" $line -> corner figures]} {
            continue
        }
        if {$corner ni $corners} {
            error "$source:$number: unknown corner '$corner'"
        }
        if {[dict exists $result $corner]} {
            error "$source:$number: corner '$corner' printed twice"
        }
        set values [dict create]
        foreach item [split $figures ","] {
            set item [string trim $item]
            if {![regexp {^(\w+)=(\S+)$} $item -> name value] || ![::fan::is_number $value]} {
                error "$source:$number: garbled figure '$item'"
            }
            dict set values $name $value
        }
        if {[dict size $values] == 0} {
            error "$source:$number: no figures for corner '$corner'"
        }
        dict set result $corner $values
    }
    foreach corner $corners {
        if {![dict exists $result $corner]} {
            error "$source: no figures of $bench at corner '$corner'"
        }
    }
    return $result
}

# A table of figures against corners, as text.
proc ::fan::corners::table {bench results corners} {
    set names {}
    foreach corner $corners {
        foreach name [dict keys [dict get $results $corner]] {
            if {$name ni $names} {
                lappend names $name
            }
        }
    }
    set line [format "%-14s" $bench]
    foreach corner $corners {
        append line [format " %11s" $corner]
    }
    set lines [list $line]
    foreach name $names {
        set line [format "%-14s" $name]
        foreach corner $corners {
            if {[dict exists $results $corner $name]} {
                append line [format " %11.4g" [dict get $results $corner $name]]
            } else {
                append line [format " %11s" -]
            }
        }
        lappend lines $line
    }
    return [join $lines "\n"]
}

proc ::fan::corners::run {args} {
    set options [::fan::options $args {
        -config signoff/lna.toml  -limits signoff/lna.limits.toml  -benches {sp noise dc ip3}
        -out build/corners  -schematic ""
    } "corners ?-config FILE? ?-limits FILE? ?-benches LIST? ?-out DIR? ?-schematic FILE?"]
    set defines {}
    set schematic [dict get $options schematic]
    if {$schematic ne ""} {
        if {![file readable $schematic]} {
            error "cannot read the schematic $schematic"
        }
        set defines [list -D lna_schematic=$schematic]
    }
    set limits [::fan::limits::read [dict get $options limits]]
    set corners [lmap corner [::fan::limits::corners $limits] {dict get $corner name}]
    if {[auto_execok signoff] eq ""} {
        error "signoff is not installed"
    }
    set out [dict get $options out]
    file mkdir $out
    foreach bench [dict get $options benches] {
        puts "fanlnasizer corners: $bench at [llength $corners] corners"
        set log [file join $out $bench.log]
        # signoff sim also exits non-zero when a row is missed, so a run is
        # judged by its figure lines: a corner that printed none fails.
        catch {exec signoff sim [dict get $options config] $bench --schematic {*}$defines >& $log}
        if {![file readable $log]} {
            error "signoff sim of $bench wrote no output"
        }
        set handle [open $log]
        set text [read $handle]
        close $handle
        set table [table $bench [parse $text $bench $corners $log] $corners]
        ::fan::write [file join $out $bench.txt] $table
        puts $table
    }
}
