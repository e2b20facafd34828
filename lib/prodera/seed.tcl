# Sigma of seed set A held to seed set B

package require prodera::stats
package require prodera::model

namespace eval ::prodera::seed {
    # Bound of an entry: 20 % of seed set B's value or 0.5 ps, whichever is larger
    variable bound {pct 20.0 abs 0.0005}
}

# Whether a table is of the kinds compared: delay (cell and transition
# tables) or all
proc ::prodera::seed::wanted {table kinds} {
    switch -- $kinds {
        all {return 1}
        delay {return [expr {[dict get $table kind] eq "delay"}]}
        default {
            return -code error -errorcode {PRODERA INPUT} "seed check kinds are delay or all, not \"$kinds\""
        }
    }
}

# Compare the sigma of one table of seed set A with seed set B's fit
#
# index is {index1 index2} of the table, a and b the table dicts of the two
# models. Returns a dict: entries, failed (entries past the bound), worst
# (x, y, a, b, ratio a/b and score, the error over the bound) and chance,
# the predicted chance that a correct table fails. At each point of seed set
# A's sigma grid, where the samples were drawn, the chance that two correct
# sigmas differ by more than the bound follows from the standard errors that
# the fits' leverage gives; the table's chance is one less the product of
# the chances that each point passes. For errors that are jointly normal
# this is an upper bound whatever their correlation (Sidak's inequality),
# and it is exact for a point-by-point table, whose points are independent
# draws. Entries between the grid points are not counted in it.
proc ::prodera::seed::compare {index a b} {
    variable bound
    lassign $index index1 index2
    foreach {name table} [list "seed set A" $a "seed set B" $b] {
        if {![dict exists $table fit] || ![dict exists $table sigma]} {
            return -code error -errorcode {PRODERA SEED} "the table of $name has no fit or sigma"
        }
    }
    set sigmas [dict get $a sigma]
    if {[llength $sigmas] != [llength $index1]} {
        return -code error -errorcode {PRODERA SEED} "the table of seed set A has [llength $sigmas] rows for [llength $index1] index_1 entries"
    }
    set worst ""
    set failed 0
    set entries 0
    foreach x $index1 row $sigmas {
        if {[llength $row] != [llength $index2]} {
            return -code error -errorcode {PRODERA SEED} "the table of seed set A has a row of [llength $row] entries for [llength $index2] index_2 entries"
        }
        foreach y $index2 value $row {
            if {![::prodera::stats::finite $value] || $value <= 0} {
                return -code error -errorcode {PRODERA SEED} "seed set A gives no sigma at $x, $y: \"$value\""
            }
            set other [::prodera::model::Sigma [dict get $b fit] $x $y]
            set allowed [Allowed $other]
            set score [expr {abs($value - $other) / $allowed}]
            incr entries
            if {$score > 1.0} {
                incr failed
            }
            if {$worst eq "" || $score > [dict get $worst score]} {
                set worst [dict create x $x y $y a $value b $other ratio [expr {$value / $other}] score $score]
            }
        }
    }

    # Predict the chance of a false fail on the sigma grid
    set passing 1.0
    foreach {x y} [Grid [dict get $a fit]] {
        set allowed [Allowed [::prodera::model::Sigma [dict get $b fit] $x $y]]
        set spread [expr {hypot([::prodera::model::SigmaError [dict get $a fit] $x $y],
                                [::prodera::model::SigmaError [dict get $b fit] $x $y])}]
        set passing [expr {$passing * (2.0 * [::prodera::stats::normal_cdf [expr {$allowed / $spread}]] - 1.0)}]
    }
    return [dict create entries $entries failed $failed worst $worst chance [expr {1.0 - $passing}]]
}

# Allowed difference from seed set B's sigma (ns)
proc ::prodera::seed::Allowed {other} {
    variable bound
    return [expr {max([dict get $bound pct] / 100.0 * $other, [dict get $bound abs])}]
}

# Points of a fit's sigma grid, as a flat list x y x y ...
proc ::prodera::seed::Grid {fit} {
    if {[dict get $fit form] eq "points"} {
        set points {}
        foreach x [dict get $fit index1] {
            foreach y [dict get $fit index2] {
                lappend points $x $y
            }
        }
        return $points
    }
    if {![dict exists $fit points] || ![llength [dict get $fit points]]} {
        return -code error -errorcode {PRODERA SEED} "the fit holds no points of its sigma grid"
    }
    return [concat {*}[lmap point [dict get $fit points] {list [dict get $point x] [dict get $point y]}]]
}

# Compare every wanted table of two models of a cell
#
# Returns one dict a table of model A: label, table, arc, kind, and either
# the result of compare or error, where seed set B lacks the table or a
# comparison could not run; such a table counts as failed.
proc ::prodera::seed::check {a b kinds} {
    set results {}
    set others [dict create]
    foreach table [dict get $b tables] {
        dict set others [list [dict get $table kind] [dict get $table arc] [dict get $table table]] $table
    }
    set cell [::prodera::measure::cell [dict get $a name]]
    foreach table [dict get $a tables] {
        if {![wanted $table $kinds]} {
            continue
        }
        set key [list [dict get $table kind] [dict get $table arc] [dict get $table table]]
        set record [dict create label [::prodera::model::Label $cell $table] table [dict get $table table] \
            arc [dict get $table arc] kind [dict get $table kind]]
        if {![dict exists $others $key]} {
            lappend results [dict merge $record [dict create error "seed set B has no such table"]]
            continue
        }
        try {
            set index [dict get $a indexes [dict get $table index]]
            lappend results [dict merge $record [compare $index $table [dict get $others $key]]]
        } trap {PRODERA} {message} {
            lappend results [dict merge $record [dict create error $message]]
        }
    }

    # Refuse a model A that failed a wanted table outright
    foreach failed [dict get $a failed] {
        if {[wanted $failed $kinds]} {
            lappend results [dict create label [dict get $failed label] table [dict get $failed table] \
                arc [dict get $failed arc] kind [dict get $failed kind] error "seed set A left it out: [dict get $failed reason]"]
        }
    }
    return $results
}

# Whether a check result is a miss
proc ::prodera::seed::missed {result} {
    return [expr {[dict exists $result error] || [dict get $result failed] > 0}]
}

package provide prodera::seed 0.1
