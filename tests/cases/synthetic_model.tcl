# Synthetic model of any described cell, for the Liberty writer tests
#
# Written as a test input. Every table of the cell's description gets a 3 by
# 3 grid of distinct numbers of a plausible size, not taken from ngspice:
# mean values rise from 0.01 ns by 0.001 ns a table and entry, shifts and
# sigmas are a twentieth and a tenth of them. Sourcing this file defines
# synthetic_model NAME, which returns the model dict.

proc synthetic_model {name} {
    set cell [::prodera::measure::cell $name]
    set indexes [dict create delay {{0.0186 0.5 2.5074} {0.001 0.05 0.3}}]
    set tables {}
    set count 0
    foreach entry [::prodera::model::tables $cell] {
        if {[dict get $entry kind] eq "constraint"} {
            dict set indexes [dict get $entry index] {{0.0186 0.51636 2.5074} {0.0186 0.51636 2.5074}}
        }
        set mean {}
        foreach row {0 1 2} {
            set values {}
            foreach column {0 1 2} {
                lappend values [expr {0.01 + 0.001 * (9 * $count + 3 * $row + $column)}]
            }
            lappend mean $values
        }
        dict set entry mean $mean
        dict set entry shift_table [lmap row $mean {lmap value $row {expr {$value / 20.0}}}]
        dict set entry sigma [lmap row $mean {lmap value $row {expr {$value / 10.0}}}]
        lappend tables $entry
        incr count
    }
    set capacitance [dict create]
    foreach pin [dict get $cell inputs] {
        dict set capacitance $pin [dict create rise_capacitance 0.0021 fall_capacitance 0.0019]
    }
    return [dict create name $name corner typ_1p20V_25C set A samples 100 base 1 fits 16 \
        mismatch {sg13g2_lv_nmos_delvto_mm 0.0039} area 20.0 indexes $indexes tables $tables \
        failed {} notes {} capacitance $capacitance]
}
