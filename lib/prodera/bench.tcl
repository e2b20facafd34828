# Independent Monte Carlo benches for signoff and their bounds

package require prodera::char
package require prodera::lookup
package require prodera::stats

namespace eval ::prodera::bench {
    # Samples of each bench, and the bound on its sigma: 20 % of the written
    # sigma or 0.5 ps, whichever is larger
    variable samples {clk_q 300 setup 100}
    variable bound {pct 20.0 abs 0.5}

    # Half width of the setup bench's bisection, in written sigmas, and its
    # least value (ns)
    variable reach {sigmas 6.0 least 0.05}

    # Benches that the CI configuration runs
    variable ci {clk_q_rise}
}

# Corners of a sign-off configuration and its included files: name -> libs
#
# Reads only what it needs (include, and name and lib of each [[corner]])
# but refuses a line that is not a table header, a comment or a key, so that
# a garbled file never reads as a corner without a library.
proc ::prodera::bench::corners {path {root ""}} {
    if {$root eq ""} {
        set root [pwd]
    }
    set corners [dict create]
    set pending [list $path]
    while {[llength $pending]} {
        set pending [lassign $pending file]
        set full [file join $root $file]
        if {![file readable $full]} {
            return -code error -errorcode {PRODERA BENCH} "sign-off configuration $full is missing"
        }
        set handle [open $full]
        set lines [split [read $handle] \n]
        close $handle
        set section ""
        set corner ""
        set number 0
        foreach line $lines {
            incr number
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "#"} {
                continue
            }
            if {[regexp {^\[\[?([\w.]+)\]\]?$} $line -> section]} {
                set corner ""
                continue
            }
            if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
                return -code error -errorcode {PRODERA BENCH} "$full line $number is no TOML key: \"$line\""
            }
            if {$section eq "" && $key eq "include"} {
                lappend pending [String $full $number $value]
            } elseif {$section eq "corner" && $key eq "name"} {
                set corner [String $full $number $value]
                if {![dict exists $corners $corner]} {
                    dict set corners $corner {}
                }
            } elseif {$section eq "corner" && $key eq "lib"} {
                if {$corner eq ""} {
                    return -code error -errorcode {PRODERA BENCH} "$full line $number: lib before the corner's name"
                }
                if {![regexp {^\[(.*)\]$} $value -> items]} {
                    return -code error -errorcode {PRODERA BENCH} "$full line $number: lib is not a list"
                }
                foreach item [split $items ,] {
                    if {[string trim $item] ne ""} {
                        dict lappend corners $corner [String $full $number [string trim $item]]
                    }
                }
            }
        }
    }
    if {![dict size $corners]} {
        return -code error -errorcode {PRODERA BENCH} "$path declares no corner"
    }
    return $corners
}

# Text of a TOML basic string
proc ::prodera::bench::String {path number value} {
    if {![regexp {^"([^"\\]*)"$} [string trim $value] -> text]} {
        return -code error -errorcode {PRODERA BENCH} "$path line $number: $value is no plain string"
    }
    return $text
}

# Declared corners without a built library, each with its reason
proc ::prodera::bench::unbuilt {path {root ""}} {
    if {$root eq ""} {
        set root [pwd]
    }
    set missing {}
    dict for {corner libs} [corners $path $root] {
        if {![llength $libs]} {
            lappend missing "$corner: no lib in the configuration"
        }
        foreach lib $libs {
            if {![file readable [file join $root $lib]]} {
                lappend missing "$corner: $lib is missing"
            }
        }
    }
    return $missing
}

# Index entry off a sigma grid drawn from an index: the entry halfway, by
# position in the index, between the grid's centre and the grid entry after it
proc ::prodera::bench::between {index count} {
    set grid [::prodera::table::subset $index $count]
    set middle [expr {[llength $grid] / 2}]
    set low [lsearch -exact -real $index [lindex $grid $middle]]
    set high [lsearch -exact -real $index [lindex $grid [expr {$middle + 1}]]]
    if {$high - $low < 2} {
        return -code error -errorcode {PRODERA BENCH} \
            "no index entry lies between the sigma grid entries [lindex $grid $middle] and [lindex $grid [expr {$middle + 1}]] of $index"
    }
    return [lindex $index [expr {($low + $high) / 2}]]
}

# Value of a Liberty table at a point
proc ::prodera::bench::Lookup {library cell pin related type table x y} {
    lassign [::prodera::lookup::table $library $cell $pin $related $type $table] index1 index2 values
    if {$x ni $index1 || $y ni $index2} {
        return -code error -errorcode {PRODERA BENCH} "$x, $y is not a grid point of the $table table of $cell/$pin $type"
    }
    return [lindex $values [lsearch -exact -real $index1 $x] [lsearch -exact -real $index2 $y]]
}

# Lower and upper bound of a bench's sigma (ps) from the written sigma (ns)
proc ::prodera::bench::limits {sigma} {
    variable bound
    if {![::prodera::stats::finite $sigma] || $sigma <= 0} {
        return -code error -errorcode {PRODERA BENCH} "the written sigma is not a positive number: \"$sigma\""
    }
    set written [expr {1000.0 * $sigma}]
    set allowed [expr {max([dict get $bound pct] / 100.0 * $written, [dict get $bound abs])}]
    return [list [expr {$written - $allowed}] [expr {$written + $allowed}]]
}

# Conditioning edges of a case as template fields, in ns
proc ::prodera::bench::History {cell context key} {
    set entry [lsearch -inline -index 0 [::prodera::char::cases $cell] $key]
    if {$entry eq ""} {
        return -code error -errorcode {PRODERA BENCH} "[dict get $cell name] has no case $key"
    }
    lassign $entry -> case levels
    set cycle [::prodera::measure::history $cell $context $case $levels [dict get $context first_transition] \
        [dict get $::prodera::char::conditioning pulse] [dict get $::prodera::char::conditioning gap]]
    set ramp [::prodera::deck::ramp_length [dict get $context first_transition]]
    lassign [dict get $cycle edges [dict get $cell clock]] rise fall
    set fields [dict create \
        RISE_START [Time [expr {[lindex $rise 0] - $ramp / 2.0}]] RISE_END [Time [expr {[lindex $rise 0] + $ramp / 2.0}]] \
        FALL_START [Time [expr {[lindex $fall 0] - $ramp / 2.0}]] FALL_END [Time [expr {[lindex $fall 0] + $ramp / 2.0}]] \
        START [Time [expr {[dict get $cycle offset] + $::prodera::measure::lead}]]]
    if {[dict exists $cycle edges D]} {
        set switch [lindex [dict get $cycle edges D] 0 0]
        dict set fields SWITCH_START [Time [expr {$switch - $ramp / 2.0}]]
        dict set fields SWITCH_END [Time [expr {$switch + $ramp / 2.0}]]
    }
    return $fields
}

# A time in ns for a deck
proc ::prodera::bench::Time {value} {
    return [format %.6g $value]
}

# Write the benches of sg13g2_dfrbp_1 from a written library
#
# Each bench is a dict: name, figure, samples, min, max and about, or name
# and error where its sigma is not in the library; a bench with an error
# writes no deck. Both benches sit off the sigma grids, where a fit's error
# of form would show (the samples of a grid point are those its fit passes
# through): the CLK to Q bench at the index entries between the centre of
# the delay sigma grid and the next grid entry on either axis, the setup
# bench likewise on the setup and hold sigma grid of the first pair. Their
# written sigma sets the bounds, and the written setup and sigma place the
# setup bench's bisection.
proc ::prodera::bench::write {corner path} {
    set library [::prodera::lookup::read $path]
    set rows {}
    foreach {name script} {clk_q_rise ClkQ setup_rise Setup} {
        try {
            lappend rows [$script $corner $library]
        } trap {PRODERA LIBERTY} {message} {
            lappend rows [dict create name $name error $message]
        }
    }
    return $rows
}

# The CLK to Q bench
proc ::prodera::bench::ClkQ {corner library} {
    variable samples
    set name sg13g2_dfrbp_1
    set cell [::prodera::measure::cell $name]
    set context [::prodera::measure::context $corner]
    set grids $::prodera::char::grids
    set delay [::prodera::char::read_results [file join [::prodera::char::folder $corner $name nominal-delay] results.txt]]
    set transition [between [::prodera::char::index $delay delay 1] [dict get $grids delay]]
    set load [between [::prodera::char::index $delay delay 2] [dict get $grids delay]]
    set sigma [Lookup $library $name Q CLK rising_edge ocv_sigma_cell_rise $transition $load]
    set fields [History $cell $context delay.clk_q_rise]
    set ramp [::prodera::deck::ramp_length $transition]
    dict set fields TRANSITION $transition
    dict set fields LOAD $load
    dict set fields FIRST_LOAD [dict get $context first_load]
    dict set fields STOP [Time [expr {[dict get $fields START] + $ramp + 1.0 + 10.0 * $load}]]
    dict set fields STEP [::prodera::measure::step delay]
    Render bench_clk_q.sp clk_q_rise.sp $fields
    lassign [limits $sigma] low high
    return [dict create name clk_q_rise_sigma figure clk_q_rise.delay samples [dict get $samples clk_q] \
        min $low max $high about "sigma of sg13g2_dfrbp_1 CLK to Q rise at $transition ns, $load pF; written [format %.3f [expr {1000 * $sigma}]] ps"]
}

# The setup bench
proc ::prodera::bench::Setup {corner library} {
    variable samples
    variable reach
    set name sg13g2_dfrbp_1
    set cell [::prodera::measure::cell $name]
    set context [::prodera::measure::context $corner]
    set grids $::prodera::char::grids
    set constraint [::prodera::char::read_results [file join [::prodera::char::folder $corner $name nominal-constraint-0] results.txt]]
    set data [between [::prodera::char::index $constraint constraint 1] [dict get $grids constraint]]
    set clock [between [::prodera::char::index $constraint constraint 2] [dict get $grids constraint]]
    set sigma [Lookup $library $name D CLK setup_rising ocv_sigma_rise_constraint $data $clock]
    set setup [Lookup $library $name D CLK setup_rising rise_constraint $data $clock]
    set half [expr {max([dict get $reach sigmas] * $sigma, [dict get $reach least])}]
    set fields [History $cell $context constraint.D.setup_rising.rise]
    set dataRamp [::prodera::deck::ramp_length $data]
    set clockRamp [::prodera::deck::ramp_length $clock]
    set start [expr {[dict get $fields START] + 2.0 + $dataRamp / 2.0 + $clockRamp / 2.0}]
    dict set fields DATA $data
    dict set fields CLOCK $clock
    dict set fields MEASURE [Time $start]
    dict set fields STOP [Time [expr {$start + 1.5}]]
    dict set fields STEP [::prodera::measure::step constraint]
    dict set fields LOWER [Time [expr {$setup - $half}]]
    dict set fields UPPER [Time [expr {$setup + $half}]]
    dict set fields LOAD [dict get $context first_load]
    Render bench_setup.sp setup_rise.sp $fields
    lassign [limits $sigma] low high
    return [dict create name setup_rise_sigma figure setup_rise.setup samples [dict get $samples setup] \
        min $low max $high about "sigma of sg13g2_dfrbp_1 D setup_rising rise at data $data ns, clock $clock ns; written [format %.3f [expr {1000 * $sigma}]] ps"]
}

# Render a bench template from decks/ into benches/
proc ::prodera::bench::Render {template target fields} {
    set text [::prodera::deck::render $template $fields]
    set folder [file join $::prodera::char::root benches]
    file mkdir $folder
    set handle [open [file join $folder $target] w]
    puts -nonewline $handle $text
    close $handle
}

package provide prodera::bench 0.1
