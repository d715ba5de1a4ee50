namespace eval ::blesize::search {}

# Whether test holds at value, answered from the values already known to fail and to hold where they decide it,
# for a test that holds at every value above one where it holds. The pair {failing holding} is kept in name.
proc ::blesize::search::known {name test value} {
    upvar 1 $name known
    if {![string is double -strict $value]} {
        error "the value '$value' to test is not a number"
    }
    lassign $known failing holding
    if {$value <= $failing} {
        return 0
    }
    if {$value >= $holding} {
        return 1
    }
    if {[{*}$test $value]} {
        lset known 1 $value
        return 1
    }
    lset known 0 $value
    return 0
}

# The two ends of grid cell index of a bisection of levels steps from a to b, computed step by step as the
# bisection does, so that every end is the same number the bisection would test.
proc ::blesize::search::grid_cell {a b levels index} {
    if {![string is integer -strict $index] || $index < 0 || $index >= (1 << $levels)} {
        error "grid index '$index' lies outside the $levels-step bisection"
    }
    set low $a
    set high $b
    for {set level [expr {$levels - 1}]} {$level >= 0} {incr level -1} {
        set middle [expr {($low + $high) / 2}]
        if {($index >> $level) & 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [list $low $high]
}

# Last grid index from holding up to below failing where value, a falling function of the index, stays above
# zero, given its values at both ends. Each guess interpolates between the ends of the bracket, and the value
# kept at an end that two guesses in a row left in place is scaled down by the Anderson and Bjorck rule, so that
# the bracket closes from both sides onto adjacent indices.
proc ::blesize::search::last_holding {holding above failing below value} {
    if {![string is double -strict $above] || ![string is double -strict $below] || $holding >= $failing
            || !($above > 0) || $below > 0} {
        error "no bracket: index $holding gives $above and index $failing gives $below"
    }
    set moved {}
    while {$failing - $holding > 1} {
        set guess [expr {$holding + int(($failing - $holding) * $above / ($above - $below))}]
        if {$guess <= $holding} {
            set guess [expr {$holding + 1}]
        } elseif {$guess >= $failing} {
            set guess [expr {$failing - 1}]
        }
        set found [{*}$value $guess]
        if {$found > 0} {
            if {$moved eq "holding"} {
                set below [expr {$below * [scale $found $above]}]
            }
            set holding $guess
            set above $found
            set moved holding
        } else {
            if {$moved eq "failing"} {
                set above [expr {$above * [scale $found $below]}]
            }
            set failing $guess
            set below $found
            set moved failing
        }
    }
    return $holding
}

proc ::blesize::search::scale {found before} {
    set factor [expr {1.0 - $found / $before}]
    return [expr {$factor > 0 ? $factor : 0.5}]
}
