# ============================================================================
#  kit.tcl      process kit lookup and device formulas
# ============================================================================

namespace eval ::fan::kit {
    variable known {ihp-sg13g2}

    # rppd and cap_cmim at the typical corner, from the kit's model cards
    variable rppd_sheet    260.0     ;# ohm per square
    variable rppd_head     35.0      ;# ohm um, each contact head
    variable rppd_delta_w  0.006     ;# um, width added by the model
    variable cmim_area     1.5e-3    ;# pF per um2

    # rppd sheet resistance at each res corner of the kit's models, ohm per square
    variable rppd_corners  {typ 260.0   wcs 286.0   bcs 234.0}
}

# The factor on rppd resistance at a res corner against typical.
proc ::fan::kit::rppd_factor {res} {
    variable rppd_corners
    if {![dict exists $rppd_corners $res]} {
        error "no rppd sheet resistance for res corner '$res'"
    }
    return [expr {[dict get $rppd_corners $res] / [dict get $rppd_corners typ]}]
}

proc ::fan::kit::root {} {
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        return $::env(PDK_ROOT)
    }
    return /opt/pdk
}

# Stops on a kit that the tool does not know or that is not installed.
proc ::fan::kit::require {name {where ""}} {
    variable known
    if {$where ne ""} {
        set where "$where: "
    }
    if {$name ni $known} {
        error "${where}unknown kit '$name', fanlnasizer supports [join $known {, }]"
    }
    set path [file join [root] $name]
    if {![file isdirectory $path]} {
        error "${where}kit '$name' is not installed under [root]"
    }
    return $path
}

# Resistance of one straight rppd segment, w and l in um.
proc ::fan::kit::rppd_ohm {w l} {
    variable rppd_sheet
    variable rppd_head
    variable rppd_delta_w
    return [expr {$rppd_sheet * $l / ($w + $rppd_delta_w) + 2.0 * $rppd_head / $w}]
}

# Side of a square cap_cmim for a capacitance in pF, on the 10 nm grid.
proc ::fan::kit::cmim_side {pf} {
    variable cmim_area
    return [expr {ceil(sqrt($pf / $cmim_area) * 100.0) / 100.0}]
}

# ----------------------------------------------------------------------------
#  Wiring capacitance
# ----------------------------------------------------------------------------

# The default path of the kit's Magic extraction rules.
proc ::fan::kit::extract_rules {path} {
    if {$path ne ""} {
        return $path
    }
    return [file join [root] ihp-sg13g2 libs.tech magic ihp-sg13g2-extract.tech]
}

# Lines of a metal layer in the typical style of the extraction rules, as
# {number words} with the line's number and its words.
proc ::fan::kit::typical_lines {layer path} {
    if {![regexp {^metal[1-7]$} $layer]} {
        error "no wiring layer '$layer', expected metal1 to metal7"
    }
    if {![file readable $path]} {
        error "cannot read the kit's extraction rules at $path"
    }
    set variant ""
    set result {}
    set number 0
    foreach line [split [::fan::read_file $path] "\n"] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "variants"} {
            set variant [join [lrange $words 1 end]]
            continue
        }
        if {$variant ne "()" || [llength $words] < 4} {
            continue
        }
        if {[lindex $words 1] ne "all[string map {metal m} $layer]" || [lindex $words 2] ne $layer} {
            continue
        }
        lappend result [list $number $words]
    }
    return $result
}

# Capacitance of a metal layer to the substrate as {area edge}, in aF/um2
# and aF/um, from the typical style of the kit's Magic extraction rules,
# which signoff's extraction uses at every corner.
proc ::fan::kit::layer_cap {layer {path ""}} {
    variable read_caps
    set path [extract_rules $path]
    if {[info exists read_caps] && [dict exists $read_caps $path $layer]} {
        return [dict get $read_caps $path $layer]
    }
    set values [dict create]
    foreach entry [typical_lines $layer $path] {
        lassign $entry number words
        lassign $words key - - value
        if {[llength $words] != 4 || $key ni {defaultareacap defaultperimeter}} {
            continue
        }
        if {![::fan::is_number $value] || $value <= 0} {
            error "$path:$number: garbled $key of $layer, '$value'"
        }
        if {[dict exists $values $key]} {
            error "$path:$number: $key of $layer given twice in the typical style"
        }
        dict set values $key $value
    }
    foreach key {defaultareacap defaultperimeter} {
        if {![dict exists $values $key]} {
            error "$path: no typical $key of $layer to the substrate"
        }
    }
    set result [list [dict get $values defaultareacap] [dict get $values defaultperimeter]]
    dict set read_caps $path $layer $result
    return $result
}

# Sidewall capacitance of a metal layer to a line beside it as {cap offset},
# in aF/um and um, from the typical style of the same rules.  Magic divides
# cap by the space plus offset, and an offset left out is zero.
proc ::fan::kit::layer_sidewall {layer {path ""}} {
    variable read_sidewalls
    set path [extract_rules $path]
    if {[info exists read_sidewalls] && [dict exists $read_sidewalls $path $layer]} {
        return [dict get $read_sidewalls $path $layer]
    }
    set result ""
    foreach entry [typical_lines $layer $path] {
        lassign $entry number words
        lassign $words key - - cap offset
        if {$key ne "defaultsidewall" || [llength $words] ni {4 5}} {
            continue
        }
        if {$offset eq ""} {
            set offset 0.0
        }
        if {![::fan::is_number $cap] || $cap <= 0} {
            error "$path:$number: garbled defaultsidewall of $layer, '$cap'"
        }
        if {![::fan::is_number $offset]} {
            error "$path:$number: garbled defaultsidewall offset of $layer, '$offset'"
        }
        if {$result ne ""} {
            error "$path:$number: defaultsidewall of $layer given twice in the typical style"
        }
        set result [list $cap $offset]
    }
    if {$result eq ""} {
        error "$path: no typical defaultsidewall of $layer"
    }
    dict set read_sidewalls $path $layer $result
    return $result
}

# Metal5 that the cap_cmim PCell draws around the MIM layer, um, from the
# kit's PCell technology file.
proc ::fan::kit::mim_surround {{path ""}} {
    variable read_surrounds
    if {$path eq ""} {
        set path [file join [root] ihp-sg13g2 libs.tech klayout python sg13g2_pycell_lib sg13g2_tech.json]
    }
    if {[info exists read_surrounds] && [dict exists $read_surrounds $path]} {
        return [dict get $read_surrounds $path]
    }
    if {![file readable $path]} {
        error "cannot read the kit's PCell technology at $path"
    }
    if {![regexp {"Mim_c"\s*:\s*([0-9.eE+-]+)} [::fan::read_file $path] -> value] \
            || ![::fan::is_number $value] || $value < 0} {
        error "$path: no Metal5 surround of the MIM (Mim_c)"
    }
    dict set read_surrounds $path $value
    return $value
}

# Bottom plate of cap_cmim pieces to the substrate in fF: the Metal5 of
# each square piece, its side grown by the surround, by area and edge.
proc ::fan::kit::cmim_plate {pf pieces} {
    if {![string is integer -strict $pieces] || $pieces < 1} {
        error "a cap_cmim needs at least one piece, not '$pieces'"
    }
    lassign [layer_cap metal5] area edge
    set side [expr {[cmim_side [expr {double($pf) / $pieces}]] + 2.0 * [mim_surround]}]
    return [expr {$pieces * ($area * $side * $side + $edge * 4.0 * $side) * 1e-3}]
}

# ----------------------------------------------------------------------------
#  Simulation set-up
# ----------------------------------------------------------------------------

# Model lines of one corner for an ngspice deck.
proc ::fan::kit::header {corner} {
    set lines {}
    lappend lines ".lib cornerMOSlv.lib mos_[dict get $corner process]"
    lappend lines ".lib cornerRES.lib res_[dict get $corner res]"
    lappend lines ".lib cornerCAP.lib cap_[dict get $corner cap]"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".param vdd=[dict get $corner vdd]"
    return [join $lines "\n"]
}

# Puts the kit's .spiceinit in a run folder, held to one thread.
proc ::fan::kit::spiceinit {folder} {
    set source [file join [root] ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $source]} {
        error "no ngspice set-up at $source"
    }
    set handle [open $source r]
    set text [::read $handle]
    close $handle
    ::fan::write [file join $folder .spiceinit] "$text\nset num_threads=1"
}
