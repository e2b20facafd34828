# Table interpolation and index refinement

namespace eval ::prodera::table {}

# Check a number
proc ::prodera::table::Number {value what} {
    if {![string is double -strict $value] || [catch {expr {double($value)}} number]
        || $number != $number || abs($number) == Inf} {
        return -code error -errorcode {PRODERA TABLE} "$what is not a finite number: \"$value\""
    }
    return $number
}

# Check an index
proc ::prodera::table::Index {index what} {
    if {[catch {llength $index} length] || $length < 1} {
        return -code error -errorcode {PRODERA TABLE} "$what is empty or not a list"
    }
    set numbers {}
    set i 0
    foreach entry $index {
        set number [Number $entry "$what entry $i"]
        if {$i > 0 && $number <= [lindex $numbers end]} {
            return -code error -errorcode {PRODERA TABLE}  "$what is not strictly increasing at entry $i ([lindex $numbers end] then $number)"
        }
        lappend numbers $number
        incr i
    }
    return $numbers
}

# Check a table of values
proc ::prodera::table::Values {values rows columns what} {
    if {[catch {llength $values} length] || $length != $rows} {
        return -code error -errorcode {PRODERA TABLE}  "$what has [expr {[string is list $values] ? [llength $values] : "unreadable"}] rows, index1 has $rows entries"
    }
    set table {}
    set i 0
    foreach row $values {
        if {[catch {llength $row} length] || $length != $columns} {
            return -code error -errorcode {PRODERA TABLE}  "$what row $i is ragged: [expr {[string is list $row] ? [llength $row] : "unreadable"}] entries, index2 has $columns"
        }
        set j 0
        set numbers {}
        foreach entry $row {
            lappend numbers [Number $entry "$what row $i column $j"]
            incr j
        }
        lappend table $numbers
        incr i
    }
    return $table
}

# Interval of an index that holds a value
proc ::prodera::table::Locate {index x} {
    set last [expr {[llength $index] - 1}]
    if {$last == 0} {
        return {0 0 0.0}
    }
    set i 0
    while {$i < $last - 1 && $x >= [lindex $index [expr {$i + 1}]]} {
        incr i
    }
    set low [lindex $index $i]
    set high [lindex $index [expr {$i + 1}]]
    return [list $i [expr {$i + 1}] [expr {($x - $low) / ($high - $low)}]]
}

# Bilinear interpolation in one cell
proc ::prodera::table::Bilinear {index1 index2 table x y} {
    lassign [Locate $index1 $x] i1 i2 fx
    lassign [Locate $index2 $y] j1 j2 fy
    return [expr {(1.0 - $fx) * (1.0 - $fy) * [lindex $table $i1 $j1]
        + $fx * (1.0 - $fy) * [lindex $table $i2 $j1]
        + (1.0 - $fx) * $fy * [lindex $table $i1 $j2]
        + $fx * $fy * [lindex $table $i2 $j2]}]
}

# Interpolate a table, extrapolating linearly outside
proc ::prodera::table::interpolate {index1 index2 values x y} {
    set index1 [Index $index1 index1]
    set index2 [Index $index2 index2]
    set table [Values $values [llength $index1] [llength $index2] table]
    return [Bilinear $index1 $index2 $table [Number $x x] [Number $y y]]
}

# Interpolate along one axis
proc ::prodera::table::interpolate1 {index values x} {
    set index [Index $index index]
    if {[catch {llength $values} length] || $length != [llength $index]} {
        return -code error -errorcode {PRODERA TABLE}  "table does not match its index of [llength $index] entries"
    }
    set column [lmap value $values {list $value}]
    set table [Values $column [llength $index] 1 table]
    return [Bilinear $index {0.0} $table [Number $x x] 0.0]
}

# Spread count entries over an index, both ends included
proc ::prodera::table::subset {index count} {
    set numbers [Index $index index]
    set length [llength $numbers]
    if {![string is integer -strict $count] || $count < 2} {
        return -code error -errorcode {PRODERA TABLE}  "subset count must be an integer of at least 2, got \"$count\""
    }
    if {$length < $count} {
        return -code error -errorcode {PRODERA TABLE}  "cannot pick $count entries from an index of $length: $index"
    }
    set picked {}
    for {set k 0} {$k < $count} {incr k} {
        set position [expr {(2 * $k * ($length - 1) + $count - 1) / (2 * ($count - 1))}]
        lappend picked [lindex $index $position]
    }
    return $picked
}

# Round to 5 significant digits
proc ::prodera::table::Round {value} {
    return [expr {double([format %.5g $value])}]
}

# Midpoints of an index
proc ::prodera::table::Midpoints {index what} {
    set middles {}
    foreach low [lrange $index 0 end-1] high [lrange $index 1 end] {
        set middle [Round [expr {($low + $high) / 2.0}]]
        if {$middle <= $low || $middle >= $high} {
            return -code error -errorcode {PRODERA TABLE}  "$what interval $low to $high is too narrow to split at 5 significant digits"
        }
        lappend middles $middle
    }
    return $middles
}

# Cache key of a point
proc ::prodera::table::Key {x y} {
    return [list [expr {double($x)}] [expr {double($y)}]]
}

# Points not yet evaluated, each once
proc ::prodera::table::Missing {points cache} {
    set wanted {}
    foreach point $points {
        set key [Key {*}$point]
        if {![dict exists $cache $key] && $key ni $wanted} {
            lappend wanted $key
        }
    }
    return $wanted
}

# Evaluate the points not yet known
proc ::prodera::table::Fill {evaluate points cacheName quantitiesName} {
    upvar 1 $cacheName cache $quantitiesName quantities
    set wanted {}
    foreach point $points {
        set key [Key {*}$point]
        if {![dict exists $cache $key] && $key ni $wanted} {
            lappend wanted $key
        }
    }
    if {![llength $wanted]} {
        return 0
    }
    set reply [uplevel #0 [linsert $evaluate end $wanted]]

    # Check the reply
    if {[catch {llength $reply} length] || $length != [llength $wanted]} {
        return -code error -errorcode {PRODERA EVALUATE}  "evaluate returned [expr {[string is list $reply] ? [llength $reply] : "an unreadable list of"}] results for [llength $wanted] points"
    }
    foreach key $wanted result $reply {
        if {[catch {llength $result} length] || $length == 0} {
            return -code error -errorcode {PRODERA EVALUATE}  "evaluate returned no values for point {$key}: \"$result\""
        }
        if {$quantities eq ""} {
            set quantities $length
        }
        if {$length != $quantities} {
            return -code error -errorcode {PRODERA EVALUATE}  "evaluate returned $length values for point {$key}, expected $quantities: \"$result\""
        }
        set numbers {}
        set q 0
        foreach value $result {
            if {![string is double -strict $value] || [catch {expr {double($value)}} number]
                || $number != $number || abs($number) == Inf} {
                return -code error -errorcode {PRODERA EVALUATE}  "evaluate returned a bad value for quantity $q at point {$key}: \"$value\""
            }
            lappend numbers $number
            incr q
        }
        dict set cache $key $numbers
    }
    return [llength $wanted]
}

# Tables of every quantity on an index
proc ::prodera::table::Tables {index1 index2 cache quantities} {
    set tables {}
    for {set q 0} {$q < $quantities} {incr q} {
        set table {}
        foreach x $index1 {
            set row {}
            foreach y $index2 {
                lappend row [lindex [dict get $cache [Key $x $y]] $q]
            }
            lappend table $row
        }
        lappend tables $table
    }
    return $tables
}

# Bound that a two-probe check must prove for an estimate
#
# A direct value within this of the estimate is within max(pct % of the
# direct value, abs) of it, whichever side it lies on.
proc ::prodera::table::bound {estimate pct abs} {
    return [expr {max($pct * abs($estimate) / (100.0 + $pct), $abs)}]
}

# Compare one midpoint with interpolation
#
# A quantity that a two-probe check proved within its bound has no direct
# value; it passes with an unknown error and a score of 0.
proc ::prodera::table::Check {kind x y index1 index2 tables cache checked pct abs} {
    set key [Key $x $y]
    set estimates [lmap table $tables {Bilinear $index1 $index2 $table $x $y}]
    if {[dict exists $cache $key]} {
        set direct [dict get $cache $key]
    } else {
        set direct [Record $checked $key $estimates]
    }
    set worst {}
    set q 0
    foreach value $direct estimate $estimates {
        if {$value eq "within"} {
            set result [dict create kind $kind point [list $x $y] quantity $q  direct "" interpolated $estimate absolute "" percent ""  score 0.0 failed 0]
        } else {
            set error [expr {abs($value - $estimate)}]
            set allowed [expr {max($pct / 100.0 * abs($value), $abs)}]
            if {$allowed > 0} {
                set score [expr {$error / $allowed}]
            } else {
                set score [expr {$error > 0 ? Inf : 0.0}]
            }
            if {$value != 0} {
                set percent [expr {100.0 * $error / abs($value)}]
            } else {
                set percent [expr {$error > 0 ? Inf : 0.0}]
            }
            set result [dict create kind $kind point [list $x $y] quantity $q  direct $value interpolated $estimate absolute $error percent $percent  score $score failed [expr {$error > $allowed}]]
        }
        if {$worst eq "" || [dict get $result score] > [dict get $worst score]
            || ([dict get $worst direct] eq "" && $value ne "within")} {
            set worst $result
        }
        incr q
    }
    return $worst
}

# Reply of the two-probe check of a point made for these estimates, or empty
#
# A point holds a list of {estimates reply} records, since a midpoint whose
# neighbours change is checked again against its new estimates.
proc ::prodera::table::Record {checked key estimates} {
    if {[dict exists $checked $key]} {
        foreach record [dict get $checked $key] {
            if {[lindex $record 0] eq $estimates} {
                return [lindex $record 1]
            }
        }
    }
    return ""
}

# Midpoints still to be checked by two probes: {x y estimates bounds}
proc ::prodera::table::Items {points tables index1 index2 pct abs cache checked} {
    set items {}
    set seen {}
    foreach point $points {
        set key [Key {*}$point]
        if {[dict exists $cache $key] || $key in $seen} {
            continue
        }
        set estimates [lmap table $tables {Bilinear $index1 $index2 $table {*}$key}]
        if {[Record $checked $key $estimates] ne ""} {
            continue
        }
        lappend seen $key
        lappend items [list {*}$key $estimates [lmap estimate $estimates {bound $estimate $pct $abs}]]
    }
    return $items
}

# Keep the reply of a two-probe check
#
# verify is called with a list of {x y estimates bounds}, one a midpoint, and
# returns for each a list with one entry a quantity: the word within, where
# the check proved the direct value within the bound of the estimate, or the
# direct value found by a full search. A midpoint with every value found
# joins the evaluated points.
proc ::prodera::table::Merge {items reply cacheName checkedName} {
    upvar 1 $cacheName cache $checkedName checked
    if {[catch {llength $reply} length] || $length != [llength $items]} {
        return -code error -errorcode {PRODERA EVALUATE}  "verify returned [expr {[string is list $reply] ? [llength $reply] : "an unreadable list of"}] results for [llength $items] points"
    }
    foreach item $items result $reply {
        lassign $item x y estimates
        if {[catch {llength $result} length] || $length != [llength $estimates]} {
            return -code error -errorcode {PRODERA EVALUATE}  "verify returned \"$result\" for point {$x $y}, expected [llength $estimates] entries"
        }
        foreach value $result {
            if {$value ne "within" && (![string is double -strict $value] || $value != $value || abs($value) == Inf)} {
                return -code error -errorcode {PRODERA EVALUATE}  "verify returned a bad value at point {$x $y}: \"$value\""
            }
        }
        dict lappend checked [Key $x $y] [list $estimates $result]
        if {"within" ni $result} {
            dict set cache [Key $x $y] $result
        }
    }
    return [llength $items]
}

# Check the arguments of a refinement
proc ::prodera::table::RefineArguments {index1Name index2Name pctName absName maxlen} {
    upvar 1 $index1Name index1 $index2Name index2 $pctName pct $absName abs
    set index1 [Index $index1 index1]
    set index2 [Index $index2 index2]
    set pct [Number $pct pct]
    set abs [Number $abs abs]
    if {$pct < 0 || $abs < 0} {
        return -code error -level 2 -errorcode {PRODERA TABLE} "refine tolerances must not be negative: pct $pct, abs $abs"
    }
    if {![string is integer -strict $maxlen]} {
        return -code error -level 2 -errorcode {PRODERA TABLE} "refine maxlen is not an integer: \"$maxlen\""
    }
    foreach index [list $index1 $index2] what {index1 index2} {
        if {[llength $index] < 2 || [llength $index] > $maxlen} {
            return -code error -level 2 -errorcode {PRODERA TABLE}  "refine $what has [llength $index] entries, needs 2 to maxlen $maxlen"
        }
    }
}

# Refine an index by the midpoint rule
#
# evaluate is called with a list of points and returns one list of values a
# point. With verify (see Merge), midpoints are checked by two probes and only
# grid points are evaluated in full.
proc ::prodera::table::refine {index1 index2 evaluate pct abs maxlen {verify ""} {cache {}} {checked {}}} {
    RefineArguments index1 index2 pct abs $maxlen
    set quantities ""
    if {[dict size $cache]} {
        set quantities [llength [lindex [dict values $cache] 0]]
    }
    set evaluated 0
    set verified 0
    while 1 {
        set work [plan $index1 $index2 $cache $checked $quantities $pct $abs $maxlen [expr {$verify ne ""}]]
        switch -- [dict get $work action] {
            evaluate {
                incr evaluated [Fill $evaluate [dict get $work points] cache quantities]
            }
            verify {
                set items [dict get $work items]
                incr verified [Merge $items [uplevel #0 [linsert $verify end $items]] cache checked]
            }
            done {
                return [dict merge [dict get $work result] [dict create evaluated $evaluated verified $verified]]
            }
        }
    }
}

# Refine an index by the midpoint rule
# Next work of a refinement from what is known so far
#
# Replays the rounds from the start index with the evaluated points in cache
# and the two-probe checks in checked, and returns a dict whose action is
# evaluate (with points), verify (with items, see Items) or done (with
# result: index1, index2, values, rounds, worst and unmet). With checks 0,
# midpoints are evaluated in full.
proc ::prodera::table::plan {index1 index2 cache checked quantities pct abs maxlen checks} {
    RefineArguments index1 index2 pct abs $maxlen
    if {$quantities eq "" && [dict size $cache]} {
        set quantities [llength [lindex [dict values $cache] 0]]
    }
    set rounds 0
    while 1 {
        incr rounds
        set middles1 [Midpoints $index1 index1]
        set middles2 [Midpoints $index2 index2]

        # Evaluate grid, edges and centres
        set grid {}
        foreach x $index1 {
            foreach y $index2 {
                lappend grid [list $x $y]
            }
        }
        set middles {}
        foreach x $middles1 {
            foreach y $index2 {
                lappend middles [list $x $y]
            }
            foreach y $middles2 {
                lappend middles [list $x $y]
            }
        }
        foreach x $index1 {
            foreach y $middles2 {
                lappend middles [list $x $y]
            }
        }
        set wanted [Missing [expr {$checks ? $grid : [concat $grid $middles]}] $cache]
        if {[llength $wanted]} {
            return [dict create action evaluate points $wanted rounds $rounds index1 $index1 index2 $index2]
        }
        set tables [Tables $index1 $index2 $cache $quantities]
        if {$checks} {
            set items [Items $middles $tables $index1 $index2 $pct $abs $cache $checked]
            if {[llength $items]} {
                return [dict create action verify items $items rounds $rounds index1 $index1 index2 $index2]
            }
        }

        # Check index1 edges
        set results {}
        set worst {}
        set unmet {}
        set add1 {}
        set add2 {}
        set i 0
        foreach x $middles1 {
            set j 0
            foreach y $index2 {
                set result [Check index1 $x $y $index1 $index2 $tables $cache $checked $pct $abs]
                set edge1($i,$j) [dict get $result failed]
                lappend results $result
                incr j
            }
            incr i
        }

        # Check index2 edges
        set i 0
        foreach x $index1 {
            set j 0
            foreach y $middles2 {
                set result [Check index2 $x $y $index1 $index2 $tables $cache $checked $pct $abs]
                set edge2($i,$j) [dict get $result failed]
                lappend results $result
                incr j
            }
            incr i
        }

        # Check centres
        set i 0
        foreach x $middles1 {
            set j 0
            foreach y $middles2 {
                set result [Check centre $x $y $index1 $index2 $tables $cache $checked $pct $abs]
                set edges [expr {$edge1($i,$j) || $edge1($i,[expr {$j + 1}])
                    || $edge2($i,$j) || $edge2([expr {$i + 1}],$j)}]
                if {[dict get $result failed] && !$edges} {
                    lappend add1 $x
                    lappend add2 $y
                }
                lappend results $result
                incr j
            }
            incr i
        }

        # Collect failures and the worst midpoint
        foreach result $results {
            if {$worst eq "" || [dict get $result score] > [dict get $worst score]
                || ([dict get $worst direct] eq "" && [dict get $result direct] ne "")} {
                set worst $result
            }
            if {[dict get $result failed]} {
                lappend unmet [dict remove $result score failed]
                switch -- [dict get $result kind] {
                    index1 {lappend add1 [lindex [dict get $result point] 0]}
                    index2 {lappend add2 [lindex [dict get $result point] 1]}
                }
            }
        }
        unset edge1 edge2
        set worst [dict remove $worst score failed]
        set add1 [lsort -real -unique $add1]
        set add2 [lsort -real -unique $add2]

        # Stop when converged or at the length limit
        if {![llength $unmet]} {
            break
        }
        if {[llength $index1] + [llength $add1] > $maxlen
            || [llength $index2] + [llength $add2] > $maxlen} {
            break
        }
        set index1 [lsort -real [concat $index1 $add1]]
        set index2 [lsort -real [concat $index2 $add2]]
    }

    return [dict create action done result [dict create index1 $index1 index2 $index2 values $tables  rounds $rounds worst $worst unmet $unmet]]
}

package provide prodera::table 0.1
