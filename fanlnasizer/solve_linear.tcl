# ============================================================================
#  solve_linear.tcl complex arithmetic and LU of the solver
# ============================================================================

# ----------------------------------------------------------------------------
#  Complex arithmetic on {re im} pairs
# ----------------------------------------------------------------------------

proc ::fan::solve::add {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc ::fan::solve::sub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc ::fan::solve::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc ::fan::solve::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {
        error "division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc ::fan::solve::abs2 {a} {
    return [expr {[lindex $a 0] ** 2 + [lindex $a 1] ** 2}]
}

# ----------------------------------------------------------------------------
#  Complex LU on flat lists
# ----------------------------------------------------------------------------

# Factors the n by n matrix held row by row in re and im, with partial
# pivoting.  Returns {re im order}, where order lists the original row of
# each pivot row.  A singular matrix stops.
proc ::fan::solve::factor {re im n} {
    set order {}
    for {set i 0} {$i < $n} {incr i} {
        lappend order $i
    }
    for {set col 0} {$col < $n} {incr col} {
        set pivot $col
        set best -1.0
        for {set row $col} {$row < $n} {incr row} {
            set k [expr {$row * $n + $col}]
            set size [expr {[lindex $re $k] ** 2 + [lindex $im $k] ** 2}]
            if {$size > $best} {
                set best $size
                set pivot $row
            }
        }
        if {$best < 1e-60} {
            error "the small-signal matrix is singular at column $col"
        }
        if {$pivot != $col} {
            set a [expr {$col * $n}]
            set b [expr {$pivot * $n}]
            set row_re [lrange $re $a [expr {$a + $n - 1}]]
            set row_im [lrange $im $a [expr {$a + $n - 1}]]
            set re [lreplace $re $a [expr {$a + $n - 1}] {*}[lrange $re $b [expr {$b + $n - 1}]]]
            set im [lreplace $im $a [expr {$a + $n - 1}] {*}[lrange $im $b [expr {$b + $n - 1}]]]
            set re [lreplace $re $b [expr {$b + $n - 1}] {*}$row_re]
            set im [lreplace $im $b [expr {$b + $n - 1}] {*}$row_im]
            set swap [lindex $order $col]
            lset order $col [lindex $order $pivot]
            lset order $pivot $swap
        }
        set k [expr {$col * $n + $col}]
        set pr [lindex $re $k]
        set pi [lindex $im $k]
        set d [expr {$pr * $pr + $pi * $pi}]
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            set k [expr {$row * $n + $col}]
            set ar [lindex $re $k]
            set ai [lindex $im $k]
            if {$ar == 0.0 && $ai == 0.0} {
                continue
            }
            set fr [expr {($ar * $pr + $ai * $pi) / $d}]
            set fi [expr {($ai * $pr - $ar * $pi) / $d}]
            lset re $k $fr
            lset im $k $fi
            set base [expr {$row * $n}]
            set top [expr {$col * $n}]
            for {set j [expr {$col + 1}]} {$j < $n} {incr j} {
                set ur [lindex $re [expr {$top + $j}]]
                set ui [lindex $im [expr {$top + $j}]]
                if {$ur == 0.0 && $ui == 0.0} {
                    continue
                }
                set t [expr {$base + $j}]
                lset re $t [expr {[lindex $re $t] - ($fr * $ur - $fi * $ui)}]
                lset im $t [expr {[lindex $im $t] - ($fr * $ui + $fi * $ur)}]
            }
        }
    }
    return [list $re $im $order]
}

# Solves A v = b from the factors of A; b as lists of re and im.
proc ::fan::solve::forward {factors n b_re b_im} {
    lassign $factors re im order
    set yr {}
    set yi {}
    foreach row $order {
        lappend yr [lindex $b_re $row]
        lappend yi [lindex $b_im $row]
    }
    for {set i 1} {$i < $n} {incr i} {
        set sr [lindex $yr $i]
        set si [lindex $yi $i]
        for {set j 0} {$j < $i} {incr j} {
            set k [expr {$i * $n + $j}]
            set lr [lindex $re $k]
            set li [lindex $im $k]
            set sr [expr {$sr - ($lr * [lindex $yr $j] - $li * [lindex $yi $j])}]
            set si [expr {$si - ($lr * [lindex $yi $j] + $li * [lindex $yr $j])}]
        }
        lset yr $i $sr
        lset yi $i $si
    }
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sr [lindex $yr $i]
        set si [lindex $yi $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set k [expr {$i * $n + $j}]
            set ur [lindex $re $k]
            set ui [lindex $im $k]
            set sr [expr {$sr - ($ur * [lindex $yr $j] - $ui * [lindex $yi $j])}]
            set si [expr {$si - ($ur * [lindex $yi $j] + $ui * [lindex $yr $j])}]
        }
        set k [expr {$i * $n + $i}]
        set dr [lindex $re $k]
        set di [lindex $im $k]
        set d [expr {$dr * $dr + $di * $di}]
        lset yr $i [expr {($sr * $dr + $si * $di) / $d}]
        lset yi $i [expr {($si * $dr - $sr * $di) / $d}]
    }
    return [list $yr $yi]
}

# Solves A^T w = e_k from the factors of A: w holds the transimpedance
# from a current into each node to the voltage at node k.
proc ::fan::solve::adjoint {factors n k} {
    lassign $factors re im order
    set tr [lrepeat $n 0.0]
    set ti [lrepeat $n 0.0]
    set er [lrepeat $n 0.0]
    lset er $k 1.0

    # U^T t = e
    for {set i 0} {$i < $n} {incr i} {
        set sr [lindex $er $i]
        set si 0.0
        for {set j 0} {$j < $i} {incr j} {
            set q [expr {$j * $n + $i}]
            set ur [lindex $re $q]
            set ui [lindex $im $q]
            set sr [expr {$sr - ($ur * [lindex $tr $j] - $ui * [lindex $ti $j])}]
            set si [expr {$si - ($ur * [lindex $ti $j] + $ui * [lindex $tr $j])}]
        }
        set q [expr {$i * $n + $i}]
        set dr [lindex $re $q]
        set di [lindex $im $q]
        set d [expr {$dr * $dr + $di * $di}]
        lset tr $i [expr {($sr * $dr + $si * $di) / $d}]
        lset ti $i [expr {($si * $dr - $sr * $di) / $d}]
    }

    # L^T u = t, unit diagonal
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sr [lindex $tr $i]
        set si [lindex $ti $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set q [expr {$j * $n + $i}]
            set lr [lindex $re $q]
            set li [lindex $im $q]
            set sr [expr {$sr - ($lr * [lindex $tr $j] - $li * [lindex $ti $j])}]
            set si [expr {$si - ($lr * [lindex $ti $j] + $li * [lindex $tr $j])}]
        }
        lset tr $i $sr
        lset ti $i $si
    }

    # rows back in their original order
    set wr [lrepeat $n 0.0]
    set wi [lrepeat $n 0.0]
    foreach row $order value_r $tr value_i $ti {
        lset wr $row $value_r
        lset wi $row $value_i
    }
    return [list $wr $wi]
}

# Solves the complex system matrix * v = rhs, the matrix as rows of
# {re im} pairs.  A singular matrix stops.
proc ::fan::solve::linear {matrix rhs} {
    set n [llength $rhs]
    set re {}
    set im {}
    foreach row $matrix {
        foreach value $row {
            lappend re [lindex $value 0]
            lappend im [lindex $value 1]
        }
    }
    set factors [factor $re $im $n]
    lassign [forward $factors $n [lmap value $rhs {lindex $value 0}] [lmap value $rhs {lindex $value 1}]] yr yi
    return [lmap r $yr i $yi {list $r $i}]
}
