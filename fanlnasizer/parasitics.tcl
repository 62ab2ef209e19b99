# ============================================================================
#  parasitics.tcl      extracted capacitance against the layout budget
# ============================================================================

namespace eval ::fan::parasitics {
    variable grounds {VSS 0 GND}
    variable scales  {t 1e12  g 1e9  meg 1e6  k 1e3  mil 25.4e-6  m 1e-3
                      u 1e-6  n 1e-9  p 1e-12  f 1e-15  a 1e-18}
    variable largest 3     ;# other nets shown beside each net
}

# ----------------------------------------------------------------------------
#  Netlists
# ----------------------------------------------------------------------------

# The net name that nets are matched by.  Magic writes internal nets in
# lower case and ports in the schematic's case, and its resistance
# extraction cuts a net into pieces NET__n, so case is dropped and every
# piece is folded into its net.  The ground names are the reference VSS.
proc ::fan::parasitics::key {name} {
    variable grounds
    set name [string toupper [net_of $name]]
    if {$name in $grounds} {
        return VSS
    }
    return $name
}

# A net's name as written, without the piece.
proc ::fan::parasitics::net_of {name} {
    regsub {^(.+?)__.*$} $name {\1} name
    return $name
}

# A SPICE capacitance in farads: a number with an optional scale suffix
# and an optional unit F after it.  A lone F is femto, as in SPICE.
proc ::fan::parasitics::farads {text} {
    variable scales
    if {![regexp {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?)([a-zA-Z]*)$} $text -> number letters]
            || ![::fan::is_number $number]} {
        return ""
    }
    set letters [string tolower $letters]
    set scale 1.0
    foreach {suffix factor} $scales {
        if {[string first $suffix $letters] == 0} {
            set scale $factor
            set letters [string range $letters [string length $suffix] end]
            break
        }
    }
    if {$letters ni {"" f}} {
        return ""
    }
    return [expr {$number * $scale}]
}

# Lines of a SPICE file as {number text} with continuation lines joined to
# the line they continue.
proc ::fan::parasitics::logical_lines {text} {
    set result {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        if {[string index $line 0] eq "+" && [llength $result]} {
            lset result end "[lindex $result end] [string range $line 1 end]"
            continue
        }
        lappend result $number $line
    }
    return $result
}

# Adds the capacitors of one flat extracted netlist to a table of
# {caps names}: caps holds net -> other net -> fF both ways, and names
# every net that a port or a capacitor holds, by its first spelling.
proc ::fan::parasitics::add_netlist {table path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read the netlist $path"
    }
    set subckt 0
    set count 0
    foreach {number line} [logical_lines [::fan::read_file $path]] {
        regsub {\s[$;].*$} $line {} line
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq "" || [string index $head 0] eq "*"} {
            continue
        }

        # ports
        if {$head eq ".subckt"} {
            if {$subckt} {
                error "$path:$number: a second .subckt, where one flat subcircuit is expected"
            }
            set subckt 1
            foreach port [lrange $words 2 end] {
                set table [name $table $port]
            }
            continue
        }
        if {[string index $head 0] ne "c"} {
            continue
        }

        # capacitors
        if {[llength $words] != 4} {
            error "$path:$number: garbled capacitor '[string trim $line]', expected 'Cname net net value'"
        }
        lassign $words element first second value
        set farads [farads $value]
        if {$farads eq ""} {
            error "$path:$number: garbled value '$value' of capacitor $element"
        }
        if {$farads < 0} {
            error "$path:$number: capacitor $element is negative, $value"
        }
        incr count
        set table [name $table $first]
        set table [name $table $second]
        set a [key $first]
        set b [key $second]
        if {$a eq $b} {
            continue
        }
        set ff [expr {$farads * 1e15}]
        dict set table caps $a $b [expr {[value $table $a $b] + $ff}]
        dict set table caps $b $a [expr {[value $table $b $a] + $ff}]
    }
    if {!$subckt} {
        error "$path: no .subckt"
    }
    if {$count == 0} {
        error "$path: no capacitor"
    }
    return $table
}

# Records a net as held, under its first spelling.
proc ::fan::parasitics::name {table net} {
    set key [key $net]
    if {![dict exists $table names $key]} {
        dict set table names $key [expr {$key eq "VSS" ? "VSS" : [net_of $net]}]
    }
    return $table
}

proc ::fan::parasitics::value {table a b} {
    if {[dict exists $table caps $a $b]} {
        return [dict get $table caps $a $b]
    }
    return 0.0
}

# The capacitance of every netlist summed by net name.
proc ::fan::parasitics::read_netlists {paths} {
    if {[llength $paths] == 0} {
        error "no netlist given"
    }
    set table [dict create caps {} names {}]
    foreach path $paths {
        set table [add_netlist $table $path]
    }
    return $table
}

# ----------------------------------------------------------------------------
#  Figures
# ----------------------------------------------------------------------------

# Every held figure as a row {name figure budget state}, state being over,
# within or absent.  A net's figure is its capacitance to every other net
# but its coupling partners, which are held on their own; a pair's is the
# capacitance between its two nets.  A net is held to its wiring plus the
# bottom plate of a cap_cmim on it.
proc ::fan::parasitics::held {table budget} {
    set partners [dict create]
    dict for {pair ff} [dict get $budget coupling] {
        lassign [split $pair :] first second
        dict lappend partners [key $first] [key $second]
        dict lappend partners [key $second] [key $first]
    }
    set rows {}
    dict for {net wire} [dict get $budget wire] {
        set limit $wire
        if {[dict exists $budget plate $net]} {
            set limit [expr {$limit + [dict get $budget plate $net]}]
        }
        set a [key $net]
        if {![dict exists $table names $a]} {
            lappend rows [list $net "" $limit absent]
            continue
        }
        set skip [expr {[dict exists $partners $a] ? [dict get $partners $a] : {}}]
        set figure 0.0
        if {[dict exists $table caps $a]} {
            dict for {other ff} [dict get $table caps $a] {
                if {$other ni $skip} {
                    set figure [expr {$figure + $ff}]
                }
            }
        }
        lappend rows [list $net $figure $limit [expr {$figure > $limit ? "over" : "within"}]]
    }
    dict for {pair limit} [dict get $budget coupling] {
        lassign [split $pair :] first second
        set a [key $first]
        set b [key $second]
        if {![dict exists $table names $a] || ![dict exists $table names $b]} {
            lappend rows [list $pair "" $limit absent]
            continue
        }
        set figure [value $table $a $b]
        lappend rows [list $pair $figure $limit [expr {$figure > $limit ? "over" : "within"}]]
    }
    return $rows
}

# Fails on every figure over its budget, the largest excess first, and on
# every absent net unless a partial set of netlists is read.
proc ::fan::parasitics::judge {rows partial} {
    set excesses {}
    set absent {}
    foreach row $rows {
        lassign $row name figure limit state
        if {$state eq "over"} {
            lappend excesses [list $name [expr {$figure - $limit}]]
        } elseif {$state eq "absent"} {
            lappend absent $name
        }
    }
    set messages {}
    if {[llength $excesses]} {
        set named {}
        while {[llength $excesses]} {
            set worst [::fan::worst $excesses max]
            lappend named [format "%s by %.2f fF" {*}$worst]
            set excesses [lsearch -all -inline -not -exact $excesses $worst]
        }
        lappend messages "over the layout budget: [join $named {, }]"
    }
    if {[llength $absent] && !$partial} {
        lappend messages "the budget names [join $absent {, }], which no netlist holds (-partial 1 lists them as absent)"
    }
    if {[llength $messages]} {
        error [join $messages "\n"]
    }
}

# ----------------------------------------------------------------------------
#  Report
# ----------------------------------------------------------------------------

# Every net's capacitance, the largest total first, then the held figures.
proc ::fan::parasitics::report {table rows paths sizes} {
    variable largest
    set totals {}
    dict for {key display} [dict get $table names] {
        if {$key eq "VSS"} {
            continue
        }
        set total 0.0
        if {[dict exists $table caps $key]} {
            foreach ff [dict values [dict get $table caps $key]] {
                set total [expr {$total + $ff}]
            }
        }
        lappend totals [list $key $total]
    }
    set totals [lsort -real -decreasing -index 1 [lsort -index 0 $totals]]

    set lines [list "Capacitance of every net in fF, from [join $paths {, }]" ""]
    lappend lines [format "%-20s %10s %10s   %s" net total VSS "largest other nets"]
    foreach pair $totals {
        lassign $pair key total
        set others {}
        if {[dict exists $table caps $key]} {
            dict for {other ff} [dict get $table caps $key] {
                if {$other ne "VSS"} {
                    lappend others [list $other $ff]
                }
            }
        }
        set shown {}
        foreach other [lrange [lsort -real -decreasing -index 1 [lsort -index 0 $others]] 0 [expr {$largest - 1}]] {
            lassign $other name ff
            lappend shown [format "%s %.2f" [dict get $table names $name] $ff]
        }
        lappend lines [string trimright [format "%-20s %10.2f %10.2f   %s" \
            [dict get $table names $key] $total [value $table $key VSS] [join $shown "   "]]]
    }

    lappend lines "" "Held against the layout budget of $sizes, in fF" ""
    lappend lines [held_table $rows figure]
    return [join $lines "\n"]
}

# Held rows {name figure budget state} as an aligned table, the figure's
# column headed heading.
proc ::fan::parasitics::held_table {rows heading} {
    set lines [list [format "%-20s %10s %10s %10s   %s" net $heading budget margin verdict]]
    foreach row $rows {
        lassign $row name figure limit state
        if {$state eq "absent"} {
            lappend lines [format "%-20s %10s %10.2f %10s   %s" $name - $limit - absent]
        } else {
            lappend lines [format "%-20s %10.2f %10.2f %10.2f   %s" $name $figure $limit \
                [expr {$limit - $figure}] $state]
        }
    }
    return [join $lines "\n"]
}

# ----------------------------------------------------------------------------
#  Step
# ----------------------------------------------------------------------------

proc ::fan::parasitics::run {args} {
    set options [::fan::options $args {
        -netlists build/extracted/lna.spice  -sizes specs/lna_sizes.spec  -partial 0
        -out build/parasitics/report.txt
    } "parasitics ?-netlists LIST? ?-sizes FILE? ?-partial 0|1? ?-out FILE?"]
    set partial [dict get $options partial]
    if {$partial ni {0 1}} {
        error "-partial takes 0 or 1, not '$partial'"
    }
    set paths [dict get $options netlists]
    set table [read_netlists $paths]
    set sizes [dict get $options sizes]
    set rows [held $table [::fan::lna::budget [::fan::lna::design $sizes]]]

    set text [report $table $rows $paths $sizes]
    set out [dict get $options out]
    ::fan::write $out $text
    puts $text
    puts ""
    judge $rows $partial
    set within [llength [lsearch -all -index 3 $rows within]]
    set absent [llength [lsearch -all -index 3 $rows absent]]
    puts "fanlnasizer parasitics: $within figures within the layout budget[expr {$absent ? ", $absent absent" : ""}], report in $out"
}
