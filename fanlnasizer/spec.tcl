# ============================================================================
#  spec.tcl      parameter dictionaries with file and line
# ============================================================================

namespace eval ::fan::spec {}

# A spec file holds one "key value" entry a line (a value in braces may span
# lines).  Every entry keeps the line it starts on, so that a later check
# can name the file and line of a bad value.
proc ::fan::spec::read {path} {
    if {![file readable $path]} {
        error "$path:0: cannot read the parameter file"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle

    set entries [dict create]
    set lines [dict create]
    set pending ""
    set start 0
    set number 0
    foreach line [split $text "\n"] {
        incr number
        if {$pending eq ""} {
            set trimmed [string trim $line]
            if {$trimmed eq "" || [string index $trimmed 0] eq "#"} {
                continue
            }
            set start $number
            set pending $line
        } else {
            append pending "\n" $line
        }
        if {![info complete $pending]} {
            continue
        }
        if {[catch {llength $pending} count] || $count != 2} {
            error "$path:$start: garbled entry, expected 'key value'"
        }
        lassign $pending key value
        if {[dict exists $entries $key]} {
            error "$path:$start: '$key' is given twice"
        }
        dict set entries $key $value
        dict set lines $key $start
        set pending ""
    }
    if {$pending ne ""} {
        error "$path:$start: garbled entry, unbalanced braces or quotes"
    }
    if {[string index $text end] eq "\n"} {
        incr number -1
    }
    return [dict create path $path entries $entries lines $lines end $number]
}

# Checks the entries against a schema of {key type} pairs, where a type is
# word, number, positive, nonnegative, count (a whole number above zero)
# or a nested schema.  Returns the plain dictionary.
proc ::fan::spec::check {spec schema} {
    set path [dict get $spec path]
    set entries [dict get $spec entries]
    set lines [dict get $spec lines]
    foreach key [dict keys $entries] {
        if {![dict exists $schema $key]} {
            error "$path:[dict get $lines $key]: unknown parameter '$key'"
        }
    }
    set result [dict create]
    dict for {key type} $schema {
        if {![dict exists $entries $key]} {
            error "$path:[dict get $spec end]: missing parameter '$key'"
        }
        set line [dict get $lines $key]
        set value [dict get $entries $key]
        dict set result $key [check_value $path $line $key $value $type]
    }
    return $result
}

proc ::fan::spec::check_value {path line key value type} {
    switch -- $type {
        word {
            if {[llength $value] != 1 || $value eq ""} {
                error "$path:$line: '$key' must be one word, not '$value'"
            }
            return $value
        }
        number {
            if {![::fan::is_number $value]} {
                error "$path:$line: '$key' must be a number, not '$value'"
            }
            return $value
        }
        positive {
            if {![::fan::is_number $value] || $value <= 0} {
                error "$path:$line: '$key' must be a number above zero, not '$value'"
            }
            return $value
        }
        nonnegative {
            if {![::fan::is_number $value] || $value < 0} {
                error "$path:$line: '$key' must be a number of zero or more, not '$value'"
            }
            return $value
        }
        count {
            if {![string is integer -strict $value] || $value < 1} {
                error "$path:$line: '$key' must be a whole number above zero, not '$value'"
            }
            return $value
        }
    }

    # nested dictionary
    if {[catch {dict size $value}]} {
        error "$path:$line: '$key' must be a dictionary of 'name value' pairs"
    }
    set result [dict create]
    foreach sub [dict keys $value] {
        if {![dict exists $type $sub]} {
            error "$path:$line: unknown parameter '$key $sub'"
        }
    }
    dict for {sub subtype} $type {
        if {![dict exists $value $sub]} {
            error "$path:$line: missing parameter '$key $sub'"
        }
        dict set result $sub \
            [check_value $path $line "$key $sub" [dict get $value $sub] $subtype]
    }
    return $result
}
