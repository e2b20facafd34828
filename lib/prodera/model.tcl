# Cell models from nominal and Monte Carlo results

package require prodera::kit
package require prodera::stats
package require prodera::fit
package require prodera::table
package require prodera::measure
package require prodera::char

namespace eval ::prodera::model {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# Tables of a cell: one entry a Liberty table, with the quantity behind it
#
# Each entry is a dict: arc (its position in the cell's arcs or constraints),
# kind (delay or constraint), index (delay, or constraint_N for constraint
# pair N, whose refined index it uses), table (cell_rise, rise_constraint ...)
# and quantity (the results name before its @ coordinates).
proc ::prodera::model::tables {cell} {
    set found {}
    set number 0
    foreach arc [dict get $cell arcs] {
        foreach edge {rise fall} {
            set case [dict get $arc $edge]
            set pin [dict get $arc pin]
            lappend found [dict create arc $number kind delay index delay table cell_$edge quantity d.$case.$pin.delay]
            lappend found [dict create arc $number kind delay index delay table ${edge}_transition quantity d.$case.$pin.transition]
        }
        incr number
    }
    set pairs [::prodera::char::pairs $cell]
    set number 0
    foreach arc [dict get $cell constraints] {
        foreach edge {rise fall} {
            set pair 0
            foreach members $pairs {
                foreach member $members {
                    if {$member ne "" && [::prodera::measure::arc_name [lindex $member 0]] eq [::prodera::measure::arc_name $arc]
                        && [lindex $member 1] eq $edge} {
                        set owner $pair
                    }
                }
                incr pair
            }
            lappend found [dict create arc $number kind constraint index constraint_$owner \
                table ${edge}_constraint quantity c.[::prodera::measure::arc_name $arc].$edge]
        }
        incr number
    }
    return $found
}

# Key of a table or a failed entry: kind, arc and table
proc ::prodera::model::Key {table} {
    return [list [dict get $table kind] [dict get $table arc] [dict get $table table]]
}

# Number of variance fits of a list of cells, for the acceptance level
#
# Every table is fitted, transition tables too (a transition table whose
# fit is rejected is then taken point by point, see Table).
proc ::prodera::model::fits {names} {
    set count 0
    foreach name $names {
        incr count [llength [tables [::prodera::measure::cell $name]]]
    }
    return $count
}

# Results of every Monte Carlo job of a seed set, checked for completeness
#
# kinds all reads the jobs of every point (sample-SET-FIRST), kinds delay the
# jobs of the delay points alone (sample-SET-delay-FIRST).
proc ::prodera::model::samples {name corner set {kinds all}} {
    if {$kinds ni {all delay}} {
        return -code error -errorcode {PRODERA INPUT} "sample kinds are all or delay, not \"$kinds\""
    }
    set tag [expr {$kinds eq "all" ? "" : "$kinds-"}]
    set pattern [file join [file dirname [::prodera::char::folder $corner $name x]] "$corner-$name-sample-$set-*"]
    set folders {}
    set prefix "$corner-$name-sample-$set-$tag"
    foreach folder [lsort [glob -nocomplain -type d $pattern]] {
        set tail [file tail $folder]
        if {[string first $prefix $tail] == 0 && [string is digit -strict [string range $tail [string length $prefix] end]]} {
            lappend folders $folder
        }
    }
    if {![llength $folders]} {
        return -code error -errorcode {PRODERA RESULTS} "no Monte Carlo jobs of $name at $corner, seed set $set, kinds $kinds"
    }
    set results [dict create]
    set failures {}
    foreach folder $folders {
        set results [dict merge $results [::prodera::char::read_results [file join $folder results.txt]]]
        set handle [open [file join $folder failures.txt]]
        foreach line [split [string trim [read $handle]] \n] {
            if {$line ne ""} {
                lappend failures $line
            }
        }
        close $handle
    }
    return [list $results $failures]
}

# Values of one quantity at one point over samples 0 to count-1
proc ::prodera::model::spread {results quantity x y count} {
    set values {}
    set missing {}
    for {set sample 0} {$sample < $count} {incr sample} {
        set key [::prodera::char::at k$sample.$quantity $x $y]
        if {[dict exists $results $key] && [string is double -strict [dict get $results $key]]} {
            lappend values [dict get $results $key]
        } else {
            lappend missing $sample
        }
    }
    return [list $values $missing]
}

# Sample statistics of one cell at one corner from the jobs of a seed set
#
# Returns a dict: the cell's name, corner, set, samples, base, mismatch,
# area, indexes, capacitance and notes, and tables, one entry a table of the
# cell (kind, arc, table, mean, the nominal table on its full index, and
# either points, the statistics at each point of its sigma grid, or failed,
# a dict of verdict and reason where a sample or nominal value is missing).
proc ::prodera::model::gather {name corner set {kinds all}} {
    set cell [::prodera::measure::cell $name]
    set count $::prodera::char::samples
    set delay [::prodera::char::read_results [file join [::prodera::char::folder $corner $name nominal-delay] results.txt]]
    set pairs [::prodera::char::nominal_pairs $cell $corner]
    lassign [samples $name $corner $set $kinds] results failures
    set nominals [dict create delay $delay]
    set indexes [dict create delay [list [::prodera::char::index $delay delay 1] [::prodera::char::index $delay delay 2]]]
    dict for {number constraint} $pairs {
        dict set nominals constraint_$number $constraint
        dict set indexes constraint_$number [list [::prodera::char::index $constraint constraint 1] [::prodera::char::index $constraint constraint 2]]
    }
    set grid $::prodera::char::grids
    set statistics [dict create name $name corner $corner set $set samples $count \
        base [dict get $::prodera::char::seeds $set] \
        mismatch [::prodera::kit::mismatch] area [::prodera::kit::area $name] \
        indexes $indexes capacitance {} notes {} tables {}]

    # Gather each table's points, or the reason it has none
    foreach entry [tables $cell] {
        set nominal [dict get $nominals [dict get $entry index]]
        lassign [dict get $indexes [dict get $entry index]] index1 index2
        set record [dict create kind [dict get $entry kind] arc [dict get $entry arc] table [dict get $entry table]]
        if {[catch {Nominal $nominal [dict get $entry quantity] $index1 $index2} means]} {
            set means {}
        }
        dict set record mean $means
        try {
            dict set record points [Points $entry $nominal $results $index1 $index2 \
                [dict get $grid [dict get $entry kind]] $count $failures]
        } trap {PRODERA} {message options} {
            dict set record failed [dict create verdict [Verdict [dict get $options -errorcode]] reason $message]
        }
        dict lappend statistics tables $record
    }

    # Note how each index was refined
    dict for {key nominal} $nominals {
        set kind [lindex [split $key _] 0]
        set checked [Checked $nominal]
        if {[dict exists $nominal $kind.full]} {
            dict lappend statistics notes [format "%s index: %d by %d, committed; %d midpoints checked, %d grid values searched in full" \
                [string map {_ " pair "} $key] [llength [lindex [dict get $indexes $key] 0]] \
                [llength [lindex [dict get $indexes $key] 1]] $checked [dict get $nominal $kind.full]]
            continue
        }
        set note [format "%s index: %d by %d after %d rounds" \
            [string map {_ " pair "} $key] [llength [lindex [dict get $indexes $key] 0]] \
            [llength [lindex [dict get $indexes $key] 1]] [dict get $nominal $kind.rounds]]
        if {$checked} {
            append note ", $checked midpoints checked by two probes"
        }
        if {[dict exists $nominal $kind.worst.percent]} {
            set which [expr {$checked ? "worst searched midpoint" : "worst midpoint"}]
            append note [format ", %s %.2f %% (%.3f ps)" $which \
                [dict get $nominal $kind.worst.percent] [expr {1000 * [dict get $nominal $kind.worst.absolute]}]]
        }
        dict lappend statistics notes $note
    }

    # Collect pin capacitances
    set pins [dict create]
    foreach case [dict get $cell capacitance] {
        set pin [dict get $case pin]
        dict set pins $pin [dict get $case edge]_capacitance [dict get $delay cap.$pin.[dict get $case edge]]
    }
    dict set statistics capacitance $pins
    return $statistics
}

# Model of one cell at one corner from the jobs of a seed set
proc ::prodera::model::build {name corner set fits {kinds all} {reference {}}} {
    return [fitted [gather $name $corner $set $kinds] $fits $reference]
}

# Model of a cell from its sample statistics
#
# reference, where given, is the model of seed set A: each transition table
# then takes the form that seed set A adopted, so that the seed check holds
# one form to both seed sets (a slope form that this seed set rejects fails
# the table here). A table without points, or whose fit fails, is recorded
# as failed by name, with its nominal table where the nominal run gave one.
proc ::prodera::model::fitted {statistics fits {reference {}}} {
    set name [dict get $statistics name]
    set cell [::prodera::measure::cell $name]
    set model [dict create]
    foreach key {name corner set samples base} {
        dict set model $key [dict get $statistics $key]
    }
    dict set model fits $fits
    foreach key {mismatch area indexes} {
        dict set model $key [dict get $statistics $key]
    }
    dict set model tables {}
    dict set model failed {}
    dict set model notes [dict get $statistics notes]
    set records [dict create]
    foreach record [dict get $statistics tables] {
        dict set records [Key $record] $record
    }
    foreach entry [tables $cell] {
        if {![dict exists $records [Key $entry]]} {
            return -code error -errorcode {PRODERA MODEL} "the statistics of $name hold no [Label $cell $entry]"
        }
        set record [dict get $records [Key $entry]]
        lassign [dict get $statistics indexes [dict get $entry index]] index1 index2
        set adopted ""
        if {[llength $reference]} {
            foreach table [dict get $reference tables] {
                if {[Key $table] eq [Key $entry]} {
                    set adopted [dict get $table fit form]
                }
            }
        }
        set means [dict get $record mean]
        try {
            if {[dict exists $record failed]} {
                throw [expr {[dict get $record failed verdict] eq "no value" ? {PRODERA MODEL VALUE} : {PRODERA MODEL FIT}}] \
                    [dict get $record failed reason]
            }
            if {![llength $means]} {
                throw {PRODERA MODEL VALUE} "the nominal run has no full table of [Label $cell $entry]"
            }
            dict lappend model tables [Fitted $entry [dict get $record points] $means $index1 $index2 $fits $adopted]
        } trap {PRODERA} {message options} {
            set failed [dict create arc [dict get $entry arc] kind [dict get $entry kind] table [dict get $entry table] \
                label [Label $cell $entry] reason $message verdict [Verdict [dict get $options -errorcode]]]

            # Keep the nominal table where the nominal run gave every entry,
            # so that the writer can keep it without its Monte Carlo groups
            if {[llength $means]} {
                dict set failed index [dict get $entry index]
                dict set failed mean $means
            }
            dict lappend model failed $failed
        }
    }
    dict set model capacitance [dict get $statistics capacitance]
    return $model
}

# Seed-check verdict of a table that failed in its model: no value where a
# sample or nominal value is missing, fit failed otherwise
proc ::prodera::model::Verdict {errorcode} {
    if {[lrange $errorcode 0 2] eq {PRODERA MODEL VALUE}} {
        return "no value"
    }
    return "fit failed"
}

# Number of points that a two-probe check reached in a nominal run
proc ::prodera::model::Checked {nominal} {
    set points [dict create]
    foreach key [dict keys $nominal check.*] {
        dict set points [join [lrange [split $key @] 1 end] @] 1
    }
    return [dict size $points]
}

# Pending key of a table that missed the seed check
proc ::prodera::model::pending_key {cell entry} {
    set group [expr {[dict get $entry kind] eq "delay" ? "arcs" : "constraints"}]
    set arc [lindex [dict get $cell $group] [dict get $entry arc]]
    set when [expr {[dict exists $arc when] ? "-when-[dict get $arc when]" : ""}]
    return "prodera-plan:seed/[dict get $cell name]/[dict get $arc related]-[dict get $arc pin]-[dict get $arc type]$when/[dict get $entry table]"
}

# Readable name of a table
proc ::prodera::model::Label {cell entry} {
    set key [expr {[dict get $entry kind] eq "delay" ? "arcs" : "constraints"}]
    set arc [lindex [dict get $cell $key] [dict get $entry arc]]
    set when [expr {[dict exists $arc when] ? " when [dict get $arc when]" : ""}]
    return "[dict get $cell name] [dict get $arc related] to [dict get $arc pin] [dict get $arc type]$when [dict get $entry table]"
}

# Forms whose chi-square each report prints beside the adopted one
#
# Transition tables adopt the slope form; the others are the forms that the
# design lists to try first, each rejected on some table of the first four
# cells (reports/sigma-forms.md). Constraint tables keep the full quadratic;
# the squares form has fewer terms but no form on 3 by 3 points brings the
# predicted chance of a false seed-check fail under 2 % (the same report).
namespace eval ::prodera::model {
    variable tried {transition {relative logvariance relative-linear} constraint {squares} delay {}}

    # Bound of the seed check: 20 % of seed set B's sigma or 0.5 ps,
    # whichever is larger
    variable bound {pct 20.0 abs 0.0005}
}

# Sample statistics of one table at each point of its sigma grid
#
# Each point is a dict: x, y, samples, shift (the sample mean less the
# nominal value), variance, kurtosis and nominal, the value the shift was
# taken against. A missing sample or nominal value fails with the code
# PRODERA MODEL VALUE.
proc ::prodera::model::Points {entry nominal results index1 index2 size count failures} {
    set quantity [dict get $entry quantity]
    set points {}
    foreach x [::prodera::table::subset $index1 $size] {
        foreach y [::prodera::table::subset $index2 $size] {
            lassign [spread $results $quantity $x $y $count] values missing
            if {[llength $missing]} {
                set cause [lsearch -inline -glob $failures "sample [lindex $missing 0] *"]
                return -code error -errorcode {PRODERA MODEL VALUE} \
                    "[llength $missing] samples have no value at [format %.6g $x], [format %.6g $y] (first: $cause)"
            }

            set key [NominalKey $nominal $quantity $x $y]
            if {![dict exists $nominal $key]} {
                return -code error -errorcode {PRODERA MODEL VALUE} "the nominal run has no $key"
            }
            set reference [dict get $nominal $key]
            lappend points [dict create x $x y $y samples [llength $values] \
                shift [expr {[::prodera::stats::mean $values] - $reference}] \
                variance [::prodera::stats::variance $values] kurtosis [::prodera::stats::kurtosis $values] \
                nominal $reference]
        }
    }
    return $points
}

# Form of the mean-shift fit of a table kind: the full quadratic of its axes
proc ::prodera::model::shift_form {kind} {
    return [expr {$kind eq "delay" ? "delay" : "constraint"}]
}

# Key of the nominal value that a sample mean is taken against: that of the
# nominal run loaded as the samples were (s.*) where the results hold one,
# the table's own otherwise
proc ::prodera::model::NominalKey {nominal quantity x y} {
    set shared [::prodera::char::at [regsub {^d\.} $quantity s.] $x $y]
    if {[dict exists $nominal $shared]} {
        return $shared
    }
    return [::prodera::char::at $quantity $x $y]
}

# Mean and sigma of one table on its full index, from its points
#
# means is the nominal table on the full index; adopted, where not empty,
# is the form that seed set A's table took.
proc ::prodera::model::Fitted {entry points means index1 index2 fits {adopted ""}} {
    variable tried
    set kind [dict get $entry kind]
    set variances [lmap point $points {dict filter $point key x y variance samples kurtosis}]
    set shifts [lmap point $points {dict filter $point key x y shift variance samples}]
    set group $kind
    set form [expr {$kind eq "delay" ? "delay" : "constraint"}]
    set surface {}
    if {[string match *_transition [dict get $entry table]]} {
        set group transition
        set form slope
        set surface [::prodera::fit::surface $index1 $index2 $means]
    }

    # Fit the adopted form and note the chi-square of the others tried; a
    # fit that turns negative is rejected, and a form tried beside it that
    # cannot be fitted at all is noted with its reason
    set note ""
    set rejected ""
    set forms {}
    foreach candidate [list $form {*}[dict get $tried $group]] {
        try {
            set result [::prodera::fit::variance $candidate $variances $fits $surface]
            lappend forms [Tried $result]
        } trap {PRODERA} {message errorOptions} {
            if {$candidate eq $form && [lrange [dict get $errorOptions -errorcode] 0 1] ne {PRODERA FIT}} {
                return -options $errorOptions $message
            }
            set result {}
            lappend forms [dict create form $candidate error $message]
        }
        if {$candidate eq $form} {
            set fit $result
        }
    }
    if {![llength $fit]} {
        set rejected "variance fit rejected: [dict get [lindex $forms 0] error]"
    } elseif {![dict get $fit accepted]} {
        set rejected [format "variance fit rejected: chi-square %.1f over the limit %.1f (%d degrees of freedom)" \
            [dict get $fit chi2] [dict get $fit limit] [dict get $fit dof]]
    } else {
        try {
            foreach x $index1 {
                foreach y $index2 {
                    ::prodera::fit::evaluate $fit $x $y
                }
            }
        } trap {PRODERA FIT} {message} {
            set rejected "variance fit rejected: $message"
        }
    }
    if {$rejected ne "" && ($group ne "transition" || $adopted eq $form)} {
        if {$adopted eq $form} {
            set rejected "the $form form that seed set A adopted: $rejected"
        }
        return -code error -errorcode {PRODERA MODEL FIT} $rejected
    }
    if {$rejected ne "" || $adopted eq "points"} {

        # A transition table whose slope fit is rejected is taken point by
        # point, as every transition table was before the slope form, and
        # so is seed set B's where seed set A's was
        if {$rejected eq ""} {
            set note "taken point by point as in seed set A"
        } else {
            set note "slope form: $rejected; taken point by point"
        }
        set fit [Pointwise $variances [lsort -unique -real [lmap point $points {dict get $point x}]] \
            [lsort -unique -real [lmap point $points {dict get $point y}]]]
    }
    set shift [::prodera::fit::mean_shift [shift_form $kind] $shifts]

    # Evaluate the mean shift and the sigma on the full index
    set moves {}
    set sigmas {}
    set error 0.0
    set largest 0.0
    foreach x $index1 {
        set shiftRow {}
        set sigmaRow {}
        foreach y $index2 {
            set moved [::prodera::fit::shift $shift $x $y]
            lappend shiftRow $moved
            lappend sigmaRow [Sigma $fit $x $y]
            set error [expr {max($error, [SigmaError $fit $x $y])}]
            set largest [expr {max($largest, abs($moved))}]
        }
        lappend moves $shiftRow
        lappend sigmas $sigmaRow
    }
    set sampled [lmap point $variances {expr {sqrt([dict get $point variance])}}]
    return [dict merge $entry [dict create mean $means shift_table $moves sigma $sigmas \
        chi2 [dict get $fit chi2] limit [dict get $fit limit] dof [dict get $fit dof] \
        sigma_error $error shift $largest \
        sampled [list [tcl::mathfunc::min {*}$sampled] [tcl::mathfunc::max {*}$sampled]] \
        fit $fit forms $forms note $note]]
}

# Nominal table of a quantity on its full index, one row an index_1 entry
proc ::prodera::model::Nominal {nominal quantity index1 index2} {
    set values {}
    foreach x $index1 {
        set row {}
        foreach y $index2 {
            set key [::prodera::char::at $quantity $x $y]
            if {![dict exists $nominal $key]} {
                return -code error -errorcode {PRODERA MODEL VALUE} "the nominal run has no $key"
            }
            lappend row [dict get $nominal $key]
        }
        lappend values $row
    }
    return $values
}

# What the report keeps of a fit tried: form, chi-square, limit, degrees of
# freedom, verdict and the predicted chance of a false seed-check fail were
# seed set B to give the same fit
proc ::prodera::model::Tried {fit} {
    set found [dict create form [dict get $fit form] chi2 [dict get $fit chi2] limit [dict get $fit limit] \
        dof [dict get $fit dof] accepted [dict get $fit accepted]]
    try {
        dict set found chance [chance $fit $fit]
    } trap {PRODERA FIT} {message} {
        dict set found error $message
    }
    return $found
}

# Chance that a correct table fails the seed check, as the product over the
# points of the sigma grid
#
# a and b are the fits of seed sets A and B. At each point of seed set A's
# sigma grid, where the samples were drawn, the chance that two correct
# sigmas differ by more than the bound follows from the standard errors that
# the fits' leverage gives; the table's chance is one less the product of
# the chances that each point passes. The check compares every entry of the
# index, and a fitted surface errs more between the grid points than at
# them, so this product is no bound on a table's chance; the seed check
# simulates that (::prodera::seed::simulate) and prints the product beside
# it.
proc ::prodera::model::chance {a b} {
    set passing 1.0
    foreach {x y} [Grid $a] {
        set allowed [Allowed [Sigma $b $x $y]]
        set spread [expr {hypot([SigmaError $a $x $y], [SigmaError $b $x $y])}]
        set passing [expr {$passing * (2.0 * [::prodera::stats::normal_cdf [expr {$allowed / $spread}]] - 1.0)}]
    }
    return [expr {1.0 - $passing}]
}

# Allowed difference from seed set B's sigma (ns)
proc ::prodera::model::Allowed {other} {
    variable bound
    return [expr {max([dict get $bound pct] / 100.0 * $other, [dict get $bound abs])}]
}

# Points of a fit's sigma grid, as a flat list x y x y ...
proc ::prodera::model::Grid {fit} {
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

# Sample variances of a table taken point by point
#
# A transition table whose slope fit is rejected keeps the sample variance
# at each grid point, interpolated bilinearly in between. Each point's
# sample kurtosis is kept beside it.
proc ::prodera::model::Pointwise {variances index1 index2} {
    set rows {}
    set kurtoses {}
    foreach x $index1 {
        set row {}
        set line {}
        foreach y $index2 {
            foreach point $variances {
                if {[dict get $point x] == $x && [dict get $point y] == $y} {
                    lappend row [dict get $point variance]
                    lappend line [expr {[dict exists $point kurtosis] ? [dict get $point kurtosis] : 3.0}]
                    set samples [dict get $point samples]
                }
            }
        }
        lappend rows $row
        lappend kurtoses $line
    }
    return [dict create form points index1 $index1 index2 $index2 variance $rows kurtosis $kurtoses \
        samples $samples accepted 1 chi2 "" limit "" dof ""]
}

# Fitted sigma of a table at a point
proc ::prodera::model::Sigma {fit x y} {
    if {[dict get $fit form] ne "points"} {
        return [::prodera::fit::sigma $fit $x $y]
    }
    set variance [::prodera::table::interpolate [dict get $fit index1] [dict get $fit index2] \
        [dict get $fit variance] $x $y]
    if {$variance <= 0} {
        return -code error -errorcode {PRODERA MODEL} "interpolated variance $variance at $x, $y is not positive"
    }
    return [expr {sqrt($variance)}]
}

# Standard error of the sigma of a table at a point
#
# A point-by-point sigma has the error of one sample sigma at the kurtosis
# of its samples, interpolated between the grid points as the variance is.
proc ::prodera::model::SigmaError {fit x y} {
    if {[dict get $fit form] ne "points"} {
        return [::prodera::fit::sigma_se $fit $x $y]
    }
    set kurtosis 3.0
    if {[dict exists $fit kurtosis]} {
        set kurtosis [::prodera::table::interpolate [dict get $fit index1] [dict get $fit index2] \
            [dict get $fit kurtosis] $x $y]
    }
    return [::prodera::fit::sigma_error [Sigma $fit $x $y] [dict get $fit samples] $kurtosis]
}

# Write the sample statistics of a cell and seed set
#
# One line a record, as a Tcl list: the header (cell, corner, set, samples,
# base, area, mismatch, index, capacitance and note lines), then for every
# table its nominal table on the full index (mean) and either a point line
# for each point of its sigma grid or a failed line with its verdict and
# reason. Computed numbers keep every digit, so that a fit read back from
# the file equals the fit from the samples in every value.
proc ::prodera::model::write_statistics {statistics path commit} {
    set lines [list "# Sample statistics of [dict get $statistics name] at [dict get $statistics corner], seed set [dict get $statistics set]" \
        "# Generated by bin/prodera fit (prodera commit $commit) from the Monte Carlo jobs and the nominal runs." \
        "# point KIND ARC TABLE X Y: sample count, mean shift against the nominal value (ns), sample variance (ns^2), sample kurtosis, nominal value (ns)"]
    foreach key {cell corner set samples base area} field {name corner set samples base area} {
        lappend lines [list $key [dict get $statistics $field]]
    }
    dict for {name value} [dict get $statistics mismatch] {
        lappend lines [list mismatch $name $value]
    }
    dict for {key index} [dict get $statistics indexes] {
        lappend lines [list index $key {*}$index]
    }
    dict for {pin values} [dict get $statistics capacitance] {
        dict for {edge value} $values {
            lappend lines [list capacitance $pin $edge [Digits $value]]
        }
    }
    foreach note [dict get $statistics notes] {
        lappend lines [list note $note]
    }
    foreach record [dict get $statistics tables] {
        set key [Key $record]
        lappend lines [list mean {*}$key [lmap row [dict get $record mean] {lmap value $row {Digits $value}}]]
        if {[dict exists $record failed]} {
            lappend lines [list failed {*}$key [dict get $record failed verdict] [dict get $record failed reason]]
            continue
        }
        foreach point [dict get $record points] {
            lappend lines [list point {*}$key [dict get $point x] [dict get $point y] [dict get $point samples] \
                {*}[lmap name {shift variance kurtosis nominal} {Digits [dict get $point $name]}]]
        }
    }
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# A number with every digit of its double
proc ::prodera::model::Digits {value} {
    return [format %.17g $value]
}

# Read a statistics file written by write_statistics
#
# A missing file, an unknown or garbled line, a missing header line, a
# table given twice or a table of the cell that the file lacks fails.
proc ::prodera::model::read_statistics {path} {
    set text [Read $path {PRODERA STATISTICS} "statistics file $path is missing"]
    set statistics [dict create mismatch {} indexes {} capacitance {} notes {} tables {}]
    set records [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string match "#*" $line] || [string trim $line] eq ""} {
            continue
        }
        set where "line $number of $path"
        if {[catch {llength $line} count]} {
            return -code error -errorcode {PRODERA STATISTICS} "$where is no list: $line"
        }
        set fields [lrange $line 1 end]
        switch -- [lindex $line 0] {
            cell - corner - set - samples - base - area {
                Fields $fields 1 $where
                set field [dict get {cell name corner corner set set samples samples base base area area} [lindex $line 0]]
                if {[dict exists $statistics $field]} {
                    return -code error -errorcode {PRODERA STATISTICS} "$where gives [lindex $line 0] a second time"
                }
                dict set statistics $field [lindex $fields 0]
            }
            mismatch {
                Fields $fields 2 $where
                dict set statistics mismatch {*}$fields
            }
            index {
                Fields $fields 3 $where
                lassign $fields key index1 index2
                Numbers [concat $index1 $index2] $where
                dict set statistics indexes $key [list $index1 $index2]
            }
            capacitance {
                Fields $fields 3 $where
                lassign $fields pin edge value
                Numbers [list $value] $where
                dict set statistics capacitance $pin $edge [expr {double($value)}]
            }
            note {
                Fields $fields 1 $where
                dict lappend statistics notes [lindex $fields 0]
            }
            mean {
                Fields $fields 4 $where
                set key [lrange $fields 0 2]
                if {[dict exists $records $key]} {
                    return -code error -errorcode {PRODERA STATISTICS} "$where gives the table $key a second time"
                }
                set rows [lindex $fields 3]
                Numbers [concat {*}$rows] $where
                set rows [lmap row $rows {lmap value $row {expr {double($value)}}}]
                dict set records $key [dict create kind [lindex $key 0] arc [lindex $key 1] table [lindex $key 2] mean $rows]
            }
            point - failed {
                set key [lrange $fields 0 2]
                if {![dict exists $records $key]} {
                    return -code error -errorcode {PRODERA STATISTICS} "$where comes before the mean line of the table $key"
                }
                set record [dict get $records $key]
                if {[dict exists $record failed] || ([lindex $line 0] eq "failed" && [dict exists $record points])} {
                    return -code error -errorcode {PRODERA STATISTICS} "$where gives the table $key both points and a failure"
                }
                if {[lindex $line 0] eq "failed"} {
                    Fields $fields 5 $where
                    lassign [lrange $fields 3 4] verdict reason
                    if {$verdict ni {{no value} {fit failed}}} {
                        return -code error -errorcode {PRODERA STATISTICS} "$where gives the verdict \"$verdict\""
                    }
                    dict set record failed [dict create verdict $verdict reason $reason]
                } else {
                    Fields $fields 10 $where
                    set values [lrange $fields 3 end]
                    Numbers $values $where
                    lassign $values x y samples
                    set point [dict create x $x y $y samples $samples]
                    foreach name {shift variance kurtosis nominal} value [lrange $values 3 end] {
                        dict set point $name [expr {double($value)}]
                    }
                    dict lappend record points $point
                }
                dict set records $key $record
            }
            default {
                return -code error -errorcode {PRODERA STATISTICS} "$where is no statistics record: $line"
            }
        }
    }

    # Refuse a file without its header or without a table of the cell
    foreach field {name corner set samples base area} {
        if {![dict exists $statistics $field]} {
            return -code error -errorcode {PRODERA STATISTICS} "statistics file $path has no [expr {$field eq "name" ? "cell" : $field}] line"
        }
    }
    set cell [::prodera::measure::cell [dict get $statistics name]]
    foreach entry [tables $cell] {
        set key [Key $entry]
        if {![dict exists $records $key]} {
            return -code error -errorcode {PRODERA STATISTICS} "statistics file $path holds no [Label $cell $entry]"
        }
        set record [dict get $records $key]
        if {![dict exists $record points] && ![dict exists $record failed]} {
            return -code error -errorcode {PRODERA STATISTICS} "statistics file $path has neither points nor a failure for [Label $cell $entry]"
        }
        if {![dict exists [dict get $statistics indexes] [dict get $entry index]]} {
            return -code error -errorcode {PRODERA STATISTICS} "statistics file $path has no index [dict get $entry index]"
        }
        dict lappend statistics tables $record
        dict unset records $key
    }
    if {[dict size $records]} {
        return -code error -errorcode {PRODERA STATISTICS} "statistics file $path holds tables that [dict get $statistics name] does not have: [join [dict keys $records] {, }]"
    }
    return $statistics
}

# Refuse a record with the wrong number of fields
proc ::prodera::model::Fields {fields count where} {
    if {[llength $fields] != $count} {
        return -code error -errorcode {PRODERA STATISTICS} "$where holds [llength $fields] fields after its name, not $count"
    }
}

# Refuse a record whose numbers do not parse
proc ::prodera::model::Numbers {values where} {
    foreach value $values {
        if {![::prodera::stats::finite $value]} {
            return -code error -errorcode {PRODERA STATISTICS} "$where holds \"$value\", which is no number"
        }
    }
}

# SHA-256 of the values of a statistics file: every line but the comments,
# so that its header and commit line do not count
proc ::prodera::model::statistics_hash {path} {
    set text [Read $path {PRODERA STATISTICS} "statistics file $path is missing"]
    set lines [lmap line [split $text \n] {expr {[string match "#*" $line] ? [continue] : $line}}]
    return [::prodera::cache::text_hash [join $lines \n]]
}

# Whole text of an input file, or an error with the given code and message
# where it cannot be read
proc ::prodera::model::Read {path code message} {
    if {![file readable $path]} {
        return -code error -errorcode $code $message
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Write a model as a Tcl dict file
proc ::prodera::model::save {model path} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle "# cell model written by bin/prodera fit"
    dict for {key value} $model {
        puts $handle [list $key $value]
    }
    close $handle
}

# Read a model file
proc ::prodera::model::load {path} {
    set text [Read $path {PRODERA MODEL} "model file $path is missing; run bin/prodera fit first"]
    set model [dict create]
    foreach line [split $text \n] {
        if {[string match "#*" $line] || [string trim $line] eq ""} {
            continue
        }
        dict set model {*}$line
    }
    return $model
}

# Short report of a model, in Markdown
proc ::prodera::model::report {model} {
    set lines {}
    lappend lines "# [dict get $model name] at [dict get $model corner], seed set [dict get $model set]" ""
    lappend lines "Generated by bin/prodera fit from [dict get $model samples] Monte Carlo samples (seed base [dict get $model base]) and the nominal run. Variance fits are accepted below the chi-square point of level 0.001/[dict get $model fits]." ""
    lappend lines "| table | chi-square | limit | sampled sigma (ps) | largest sigma error (ps) | largest mean shift (ps) |"
    lappend lines "|---|---|---|---|---|---|"
    set cell [::prodera::measure::cell [dict get $model name]]
    foreach table [dict get $model tables] {
        lassign [dict get $table sampled] low high
        set chi2 [dict get $table chi2]
        set limit [dict get $table limit]
        if {$chi2 eq ""} {
            set chi2 "point by point"
            set limit ""
        } else {
            set chi2 [format %.1f $chi2]
            set limit [format %.1f $limit]
        }
        lappend lines [format "| %s | %s | %s | %.2f to %.2f | %.3f | %.3f |" \
            [Label $cell $table] $chi2 $limit \
            [expr {1000 * $low}] [expr {1000 * $high}] \
            [expr {1000 * [dict get $table sigma_error]}] [expr {1000 * [dict get $table shift]}]]
    }

    # Every form tried on each table, the adopted one first
    lappend lines "" "Forms tried on each table, the adopted one first (transition tables: slope, relative, logvariance, relative-linear; setup and hold tables: constraint, the full quadratic, and squares, a + b x^2 + c y^2; see the fit package). The chance is that of a false seed-check fail were seed set B to give the same fit, on this table's sigma grid."
    if {[lsearch -exact [lmap table [dict get $model tables] {dict get $table kind}] constraint] >= 0} {
        lappend lines "" "Setup and hold tables keep the full quadratic on their 3 by 3 grid: the squares form, with fewer terms, is rejected on some setup and hold tables of the first four cells, and no form on 3 by 3 or on 4 by 4 points brings the predicted chance of a false seed-check fail under 2 % on every table (reports/[dict get $model corner]/sigma-forms.md, signoff/pending prodera-plan:fit/constraint-grid)."
    }
    lappend lines ""
    lappend lines "| table | form | chi-square | limit | accepted | predicted chance of a false fail |"
    lappend lines "|---|---|---|---|---|---|"
    foreach table [dict get $model tables] {
        if {![dict exists $table forms]} {
            continue
        }
        foreach tried [dict get $table forms] {
            if {[dict exists $tried chi2]} {
                set chance [expr {[dict exists $tried chance] ? [format "%.2f %%" [expr {100 * [dict get $tried chance]}]] : [dict get $tried error]}]
                lappend lines [format "| %s | %s | %.1f | %.1f | %s | %s |" [Label $cell $table] [dict get $tried form] \
                    [dict get $tried chi2] [dict get $tried limit] [expr {[dict get $tried accepted] ? "yes" : "no"}] $chance]
            } else {
                lappend lines "| [Label $cell $table] | [dict get $tried form] | | | no | [dict get $tried error] |"
            }
        }
        if {[dict get $table note] ne ""} {
            dict lappend model notes "[Label $cell $table]: [dict get $table note]"
        }
    }
    if {[llength [dict get $model failed]]} {
        lappend lines "" "Tables left out of the library:" ""
        foreach failed [dict get $model failed] {
            lappend lines "- [dict get $failed label]: [dict get $failed reason]"
        }
    }
    if {[llength [dict get $model notes]]} {
        lappend lines ""
        foreach note [dict get $model notes] {
            lappend lines "- $note"
        }
    }
    return [join $lines \n]
}

package provide prodera::model 0.1
