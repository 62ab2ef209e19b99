# ============================================================================
#  core.test      placement of the LNA's RF core
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set ::core_netlist [file join $::test_root sch lna_core.spice]

# The roles of a core netlist's devices.
proc core_roles {path} {
    lassign [::fan::stages::read_cell $path] name ports devices
    return [::fan::core::roles $devices]
}

# The stages of a row's entries from left to right, the tiles of the
# input array as one column AB.
proc column_stages {entries} {
    set stages {}
    foreach entry [lsort -real -index 1 [lmap entry $entries {list $entry [dict get $entry left]}]] {
        set stage [dict get [lindex $entry 0] stage]
        if {$stage in {A B}} {
            set stage AB
        }
        if {[lindex $stages end] ne $stage} {
            lappend stages $stage
        }
    }
    return $stages
}

# The left edge of each column of a row, keyed by its stage.
proc column_lefts {entries} {
    set lefts [dict create]
    foreach entry $entries {
        set stage [dict get $entry stage]
        if {$stage in {A B}} {
            set stage AB
        }
        set left [dict get $entry left]
        if {![dict exists $lefts $stage] || $left < [dict get $lefts $stage]} {
            dict set lefts $stage $left
        }
    }
    return $lefts
}

# Offset in um of the width-weighted centroid of A's array tiles from
# B's, each tile at the middle of its drawn diffusion strips.
proc centroid_offset {path order} {
    set roles [core_roles $path]
    lassign [::fan::core::place_columns [::fan::core::columns $roles $order]] nmos
    set ::fan::place::records {}
    set moment [dict create A 0.0 B 0.0]
    set weight [dict create A 0.0 B 0.0]
    foreach entry $nmos {
        set stage [dict get $entry stage]
        if {$stage ni {A B}} {
            continue
        }
        set terminals [::fan::core::draw_slot [dict get $entry slot] [dict get $entry size] \
            [dict get $entry inner] 0.0 up]
        set strips [dict get $terminals strips]
        set centre [expr {([lindex $strips 0] + [lindex $strips end]) / 2.0}]
        set w [dict get $entry slot device w]
        dict set moment $stage [expr {[dict get $moment $stage] + $w * $centre}]
        dict set weight $stage [expr {[dict get $weight $stage] + $w}]
    }
    return [expr {[dict get $moment A] / [dict get $weight A] - [dict get $moment B] / [dict get $weight B]}]
}

# Finger pitch of the first tile of A.
proc array_pitch {path} {
    set slot [lindex [dict get [core_roles $path] stages A nmos] 0]
    return [dict get [::fan::core::slot_size $slot] pitch]
}

# Records of a placement whose first field is kind, as lists of fields.
proc records_of {place kind} {
    set found {}
    foreach line [split $place "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq $kind} {
            lappend found $fields
        }
    }
    return $found
}

# ----------------------------------------------------------------------------
#  Columns and band lines
# ----------------------------------------------------------------------------

test core-columns-signal-order {both rows run the array, C1, L, C2 and D from left to right in either order} -body {
    set roles [core_roles $::core_netlist]
    set result {}
    foreach order {BAAB ABBA} {
        lassign [::fan::core::place_columns [::fan::core::columns $roles $order]] nmos pmos
        lappend result $order [column_stages $nmos] [column_stages $pmos]
    }
    set result
} -result {BAAB {AB C1 L C2 D} {AB C1 L C2 D} ABBA {AB C1 L C2 D} {AB C1 L C2 D}}

test core-columns-aligned {the NMOS and PMOS of every column start at the same x} -body {
    set roles [core_roles $::core_netlist]
    set result {}
    foreach order {BAAB ABBA} {
        lassign [::fan::core::place_columns [::fan::core::columns $roles $order]] nmos pmos
        set lower [column_lefts $nmos]
        set upper [column_lefts $pmos]
        set apart [dict keys [dict filter $lower script {stage left} {
            expr {abs($left - [dict get $upper $stage]) > 1e-6}
        }]]
        lappend result $order [dict size $lower] $apart
    }
    set result
} -result {BAAB 5 {} ABBA 5 {}}

test core-band-lines {Y, Z and RFOUT follow each other on the track above S, X runs at the left} -body {
    set result [::fan::core::cell $::core_netlist]
    set lines [dict create]
    foreach line [dict get $result lines] {
        dict set lines [lindex $line 0] [lrange $line 1 end]
    }
    lassign [dict get $lines Y] y1 y2 y_track
    lassign [dict get $lines Z] z1 z2 z_track
    lassign [dict get $lines RFOUT] out1 out2 out_track
    lassign [dict get $lines S] - - s_track
    lassign [dict get $lines X] x1
    set others [lmap net {S Y Z RFOUT} {lindex [dict get $lines $net] 0}]
    list [lsort [dict keys $lines]] \
        [expr {$y_track == $z_track && $z_track == $out_track && $y_track > $s_track}] \
        [expr {$y2 < $z1}] [expr {$z2 < $out1}] \
        [expr {$x1 < [tcl::mathfunc::min {*}$others] && $x1 < 0.0}]
} -result {{RFOUT S X Y Z} 1 1 1 1}

# ----------------------------------------------------------------------------
#  Drain straps
# ----------------------------------------------------------------------------

# Each slot is drawn on its own, the NMOS row up and the PMOS row
# mirrored, and its records are read back as placement text.
test core-drain-straps {every drain strap covers each drain strip, with a Via1 on the strip at the strap's height} -body {
    set roles [core_roles $::core_netlist]
    lassign [::fan::core::place_columns [::fan::core::columns $roles BAAB]] nmos pmos
    set faults {}
    set count 0
    foreach entry [concat $nmos $pmos] side [concat [lrepeat [llength $nmos] up] [lrepeat [llength $pmos] down]] {
        set ::fan::place::records {}
        set y [expr {$side eq "up" ? 0.0 : 40.0}]
        set terminals [::fan::core::draw_slot [dict get $entry slot] [dict get $entry size] \
            [dict get $entry inner] $y $side]
        set place [join [lmap record $::fan::place::records {join $record " "}] "\n"]
        set vias [lmap record [records_of $place via] {
            expr {[lrange $record 1 2] eq {Metal1 Metal2} ? [lrange $record 3 4] : [continue]}
        }]
        lassign [dict get $terminals drain] x1 x2 strap_y
        set name [dict get $entry slot device name]
        if {[llength [dict get $terminals up]] == 0} {
            lappend faults "$name has no drain strip"
        }
        foreach k [dict get $terminals up] {
            set x [lindex [dict get $terminals strips] $k]
            if {$x - 0.095 < $x1 - 1e-6 || $x + 0.095 > $x2 + 1e-6} {
                lappend faults "$name strip $k at [format %.3f $x] outside [format %.3f $x1]..[format %.3f $x2]"
            }
            set found 0
            foreach via $vias {
                lassign $via vx vy
                if {abs($vx - $x) < 0.003 && abs($vy - $strap_y) < 0.003} {
                    set found 1
                }
            }
            if {!$found} {
                lappend faults "$name strip $k has no Via1 at ([format %.3f $x], [format %.3f $strap_y])"
            }
        }
        incr count
    }
    list $faults $count
} -result {{} 14}

# ----------------------------------------------------------------------------
#  Devices and nets
# ----------------------------------------------------------------------------

test core-unknown-device {a device that the core does not place fails, naming it} -body {
    ::fan::core::cell [file join $::cases core_unknown.spice]
} -returnCodes error -result {RX1 is no device that the core places}

test core-one-inversion {a C path of one inversion draws C1 alone between the array and D} -body {
    set result [::fan::core::cell [file join $::cases core_one_inversion.spice] BAAB]
    list [lmap line [dict get $result lines] {lindex $line 0}] [dict get $result devices]
} -result {{S Y RFOUT X} 58}

test core-wrong-model {a stage PMOS drawn on the NMOS model fails, naming it} -body {
    ::fan::core::cell [file join $::cases core_model.spice]
} -returnCodes error -result {MPB: a stage transistor MP must be sg13_lv_pmos, not sg13_lv_nmos}

test core-orphan-dummy {a dummy whose tile is missing fails, naming both} -body {
    ::fan::core::cell [file join $::cases core_orphan.spice]
} -returnCodes error -result {MPE_R: a dummy needs its tile MPE of the same model}

test core-unknown-drain {an NMOS drain on a net that the core does not know fails, naming the device and the net} -body {
    ::fan::core::cell [file join $::cases core_drain.spice]
} -returnCodes error -result {MNC2: net SB is no signal net of the core (X, Y, Z, S, RFOUT)}

test core-unknown-gate {an NMOS gate on a net that the core does not know fails, naming the device and the net} -body {
    ::fan::core::cell [file join $::cases core_gate.spice]
} -returnCodes error -result {MNC1: net YB is no signal net of the core (X, Y, Z, S, RFOUT)}

test core-foreign-pmos-gate {a PMOS gate on the gate net of another stage fails} -body {
    ::fan::core::cell [file join $::cases core_pmos_gate.spice]
} -returnCodes error -result {MPC1: net PGL is no signal net of the core (X, Y, Z, S, RFOUT)}

# ----------------------------------------------------------------------------
#  Input array
# ----------------------------------------------------------------------------

test core-order-a-middle {BAAB puts A in the middle, ABBA puts B there} -body {
    set roles [core_roles $::core_netlist]
    set result {}
    foreach order {BAAB ABBA} {
        lappend result $order [lmap slot [::fan::core::array_tiles $roles $order] {dict get $slot device name}]
    }
    set result
} -result {BAAB {MNB_1 MNA_1 MNA_2 MNB_2} ABBA {MNA_1 MNB_1 MNB_2 MNA_2}}

test core-order-row {the NMOS row holds the array's tiles in the common-centroid order} -body {
    set roles [core_roles $::core_netlist]
    set result {}
    foreach order {BAAB ABBA} {
        lassign [::fan::core::place_columns [::fan::core::columns $roles $order]] nmos
        lappend result $order [lrange [lmap entry $nmos {dict get $entry slot device name}] 0 3]
    }
    set result
} -result {BAAB {MNB_1 MNA_1 MNA_2 MNB_2} ABBA {MNA_1 MNB_1 MNB_2 MNA_2}}

test core-order-unknown {an array order other than BAAB or ABBA fails} -body {
    ::fan::core::array_tiles [core_roles $::core_netlist] AABB
} -returnCodes error -result {no array order 'AABB', expected BAAB or ABBA}

test core-centroid-equal {with halves of equal size the centroids of A and B meet within 0.01 um in both orders} -body {
    set path [file join $::cases core_equal.spice]
    lmap order {BAAB ABBA} {
        list $order [expr {abs([centroid_offset $path $order]) < 0.01}]
    }
} -result {{BAAB 1} {ABBA 1}}

# The committed netlist splits A into tiles of 8 and 7 fingers, so the
# centroids of A and B cannot meet exactly.  The offset is printed for
# each order and must stay within one finger pitch.
test core-centroid-unequal-baab {with A's halves of 8 and 7 fingers, BAAB leaves A's centroid within a finger pitch of B's} -body {
    set offset [centroid_offset $::core_netlist BAAB]
    set pitch [array_pitch $::core_netlist]
    puts "centroid offset of A from B, BAAB: [format %.3f $offset] um (finger pitch [format %.2f $pitch] um)"
    expr {abs($offset) < $pitch ? "within" : "[format %.3f $offset] um off"}
} -result within

test core-centroid-unequal-abba {with A's halves of 8 and 7 fingers, ABBA leaves A's centroid within a finger pitch of B's} -body {
    set offset [centroid_offset $::core_netlist ABBA]
    set pitch [array_pitch $::core_netlist]
    puts "centroid offset of A from B, ABBA: [format %.3f $offset] um (finger pitch [format %.2f $pitch] um)"
    expr {abs($offset) < $pitch ? "within" : "[format %.3f $offset] um off"}
} -result within

# ----------------------------------------------------------------------------
#  Tracks and clearances
# ----------------------------------------------------------------------------

test core-tracks-overlap {overlapping intervals take different tracks, in either input order} -body {
    list [::fan::core::tracks {{P 0.0 4.0} {Q 2.0 6.0}}] [::fan::core::tracks {{Q 2.0 6.0} {P 0.0 4.0}}]
} -result {{P 0 Q 1} {P 0 Q 1}}

test core-tracks-near {intervals whose lines stand less than a pitch apart take different tracks} -body {
    list [::fan::core::tracks {{P 0.0 2.0} {Q 2.5 4.0}}] [::fan::core::tracks {{Q 2.5 4.0} {P 0.0 2.0}}]
} -result {{P 0 Q 1} {P 0 Q 1}}

test core-tracks-share {intervals whose lines leave more than a pitch between them share a track, in either input order} -body {
    list [::fan::core::tracks {{P 0.0 2.0} {Q 3.3 5.0}}] [::fan::core::tracks {{Q 3.3 5.0} {P 0.0 2.0}}]
} -result {{P 0 Q 0} {P 0 Q 0}}

test core-tracks-reuse {a later interval goes back to the lowest free track, numbered from first} -body {
    list [::fan::core::tracks {{R 4.5 6.0} {Q 1.0 3.0} {P 0.0 2.0}}] \
        [::fan::core::tracks {{P 0.0 2.0} {Q 1.0 3.0} {R 4.5 6.0}} 3]
} -result {{P 0 Q 1 R 0} {P 3 Q 4 R 3}}

test core-clear-x-steps {clear_x steps past a riser to the right and to the left} -body {
    lmap step {0.5 -0.5} {
        format %.2f [::fan::core::clear_x 0.0 $step {0.2}]
    }
} -result {1.50 -1.00}

test core-clear-x-start {a start 1 um or more from every riser is kept} -body {
    format %.2f [::fan::core::clear_x 5.0 0.5 {0.2 3.5 7.0}]
} -result 5.00

test core-clear-x-none {clear_x fails in either direction when risers stand every micron} -body {
    set risers {}
    for {set k -25} {$k <= 25} {incr k} {
        lappend risers $k.0
    }
    lmap step {0.5 -0.5} {
        list [catch {::fan::core::clear_x 0.0 $step $risers} message] $message
    }
} -result {{1 {no x from 0.00 um stands clear of the risers}} {1 {no x from 0.00 um stands clear of the risers}}}

set ::tile_terminals {strips {0.15 0.66 1.17 1.68 2.19 2.70} up {3 5 1}}

test core-drain-x-rightmost {drain_x takes the rightmost drain strip 0.6 um clear of the used x's} -body {
    lmap used {{} {2.5} {2.5 1.5}} {
        ::fan::core::drain_x $::tile_terminals $used
    }
} -result {2.70 1.68 0.66}

test core-drain-x-none {drain_x fails when every drain strip stands within 0.6 um of a used x} -body {
    ::fan::core::drain_x $::tile_terminals {0.7 1.6 2.6}
} -returnCodes error -result {no drain strip of the tile at 0.15 um stands clear of the verticals beside it}

# ----------------------------------------------------------------------------
#  Mirror
# ----------------------------------------------------------------------------

test core-mirror-records {a box, a via, a label and a PCell by its height are mirrored about y = 5, records before start are kept} -body {
    set ::fan::place::records {}
    ::fan::place::box Metal1.drawing 0.0 0.0 1.0 1.0
    ::fan::place::box Metal2.drawing 1.0 2.0 3.0 2.5
    ::fan::place::via Metal1 Metal2 1.5 2.25
    ::fan::place::label Metal2.text 1.5 3.0 D
    ::fan::place::pcell M1 nmos 4.0 1.0 0 {w 2u l 0.13u ng 2}
    ::fan::core::mirror 1 5.0 {M1 2.0}
    join [lmap record $::fan::place::records {join $record " "}] "\n"
} -result {box Metal1.drawing 0.000 0.000 1.000 1.000
box Metal2.drawing 1.000 7.500 3.000 8.000
via Metal1 Metal2 1.500 7.750 1x1
label Metal2.text 1.500 7.000 D
pcell M1 nmos 4.000 7.000 0 w=2u l=0.13u ng=2}

# ----------------------------------------------------------------------------
#  Netlist reading
# ----------------------------------------------------------------------------

test core-netlist-missing {a missing netlist fails} -body {
    ::fan::core::cell [file join $::cases no_such.spice]
} -returnCodes error -match glob -result {*no_such.spice: cannot read the cell netlist}

test core-netlist-garbled {a device line without its model fails, naming the device} -body {
    ::fan::core::cell [file join $::cases core_garbled.spice]
} -returnCodes error -match glob -result {*core_garbled.spice:*: MNL is no kit device with its nodes}


# ----------------------------------------------------------------------------
#  Netlist cut and order choice
# ----------------------------------------------------------------------------

test core-of-devices {the core takes the signal-path devices, the gate pairs, the footer and the stage mirror; the dividers go to their body cells, VSSS's capacitors to the decoupling cell and the rest to the bias} -body {
    lmap name {XMNA_1_L XCIN3 XRPGD2 XMFT1 XMSWG XRHC2 XCGO1 XRTA1 XTGNA XRBL2 XTGPC2 XCBPD1 XMNEN1 XCFT1 XCBNA1 XMDP XCPB1} {
        ::fan::lna::cell_of $name
    }
} -result {core core core core core core core body_ab body_ab body_cl body_cd body_cd bias decap body_ab core bias}

test core-cut-covers {the core and the periphery cells together hold every device of the LNA, and the core's ports are its nets that the periphery shares} -body {
    set design [::fan::lna::design [file join $::test_root specs lna_sizes.spec]]
    set text [::fan::lna::netlist $design 0]
    set parts [::fan::lna::partition $design $text]
    set all [regexp -all -line {^X\S+\s} $text]
    set held 0
    dict for {cell part} $parts {
        incr held [llength [dict get $part lines]]
    }
    list [expr {$held == $all}] [lsort [dict keys $parts]] [lsort [dict get $parts core ports]]
} -result {1 {bias body_ab body_cd body_cl core decap} {BNA BNB BNC1 BNC2 BND BNL BPA BPB BPC1 BPC2 BPD BPL ENI GAIN PB RFIN RFOUT VDD VSS VSSS}}

# The order with more room under S and Y, from the committed sizing: ABBA
# leaves -10.10 fF against -10.75 fF of BAAB.
test core-choose-order {the order with more room under the budgets of S and Y is chosen, whichever order is tried first} -body {
    set path $::core_netlist
    set sizes [file join $::test_root specs lna_sizes.spec]
    set saved $::fan::core::orders
    set chosen {}
    foreach orders [list {BAAB ABBA} {ABBA BAAB}] {
        set ::fan::core::orders $orders
        lappend chosen [::fan::core::choose $path $sizes]
    }
    set ::fan::core::orders $saved
    set chosen
} -result {ABBA ABBA}

test core-choose-missing-sizes {a missing sizing file fails the choice} -body {
    ::fan::core::choose $::core_netlist [file join $::test_root specs no_such_sizes.spec]
} -returnCodes error -match glob -result {*no_such_sizes.spec*}

cleanupTests
