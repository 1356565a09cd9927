namespace eval ::kavel::char::wave {
    namespace export column crossing integral value_at
    # Column of a vector in a wave read by ::kavel::rate::read_wave.
    proc column {wave name} {
        set c [lsearch -exact [dict get $wave names] $name]
        if {$c < 0} {
            error "char: the waveform has no column $name"
        }
        return $c
    }

    # First time at or after t0 where column c crosses level in direction dir (rise or
    # fall), by linear interpolation; "" when it never does.
    proc crossing {rows c level dir t0} {
        set prev {}
        foreach row $rows {
            set t [lindex $row 0]
            set v [lindex $row $c]
            if {$t < $t0} {
                set prev [list $t $v]
                continue
            }
            if {$prev ne ""} {
                lassign $prev tp vp
                if {$tp < $t0} {
                    set vp [expr {$vp + ($v - $vp) * ($t0 - $tp) / ($t - $tp)}]
                    set tp $t0
                }
                if {$dir eq "rise" ? ($vp < $level && $v >= $level) : ($vp > $level && $v <= $level)} {
                    return [expr {$tp + ($t - $tp) * ($level - $vp) / ($v - $vp)}]
                }
            }
            set prev [list $t $v]
        }
        return ""
    }

    # Trapezoidal integral of column c from a to b.
    proc integral {rows c a b} {
        if {$b <= $a} {
            error "char: an integral from [format %.4g $a] s to [format %.4g $b] s"
        }
        set sum 0.0
        set prev {}
        foreach row $rows {
            set t [lindex $row 0]
            set v [lindex $row $c]
            if {$prev ne ""} {
                lassign $prev tp vp
                set lo [expr {max($tp, $a)}]
                set hi [expr {min($t, $b)}]
                if {$hi > $lo && $t > $tp} {
                    set vlo [expr {$vp + ($v - $vp) * ($lo - $tp) / ($t - $tp)}]
                    set vhi [expr {$vp + ($v - $vp) * ($hi - $tp) / ($t - $tp)}]
                    set sum [expr {$sum + 0.5 * ($vlo + $vhi) * ($hi - $lo)}]
                }
            }
            set prev [list $t $v]
        }
        set last [lindex $rows end 0]
        if {[lindex $rows 0 0] > $a || $last < $b * (1 - 1e-9)} {
            error "char: the waveform spans [lindex $rows 0 0] to $last s, not [format %.4g $a] to [format %.4g $b] s"
        }
        return $sum
    }

    proc value_at {rows c t} {
        return [::kavel::rate::value_at $rows $c $t]
    }
}
