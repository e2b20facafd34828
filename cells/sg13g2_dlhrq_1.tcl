# High-transparent latch with reset sg13g2_dlhrq_1

# In the kit netlist qint is the latch node, which follows D while GATE is
# high and holds while GATE is low; Q follows qint through qint_b. Each case
# names its state and the D level at the GATE pulse of its conditioning run
# (history); D then moves to the case's start level after the pulse, and
# GATE rises again where the case starts transparent.
#
# Setup and hold are judged by the latch criterion against the closing
# (falling) edge of GATE (see ::prodera::measure::judge_latch).
cell sg13g2_dlhrq_1 {
    inputs {D GATE RESET_B}
    outputs {Q}
    functions {Q IQ}
    group {latch {IQ IQN} {clear "!RESET_B" data_in "D" enable "GATE"}}
    clock GATE
    storage {qint}
    capacitance {
        {pin D edge rise levels {GATE 0 RESET_B 1} state {qint 0} history {D 0}}
        {pin D edge fall levels {GATE 0 RESET_B 1} state {qint 0} history {D 0}}
        {pin GATE edge rise levels {D 0 RESET_B 1} state {qint 0} history {D 0}}
        {pin GATE edge fall levels {D 0 RESET_B 1} state {qint 0} history {D 0}}
        {pin RESET_B edge rise levels {GATE 0 D 0} state {qint 0} history {D 0}}
        {pin RESET_B edge fall levels {GATE 0 D 0} state {qint 0} history {D 0}}
    }
    cases {
        gate_q_rise {related GATE edge rise levels {D 1 RESET_B 1} state {qint 0} history {D 0} outputs {Q rise}}
        gate_q_fall {related GATE edge rise levels {D 0 RESET_B 1} state {qint 1} history {D 1} outputs {Q fall}}
        d_q_rise {related D edge rise levels {GATE 1 RESET_B 1} state {qint 0} history {D 0} outputs {Q rise}}
        d_q_fall {related D edge fall levels {GATE 1 RESET_B 1} state {qint 1} history {D 1} outputs {Q fall}}
    }
    arcs {
        {pin Q related GATE type rising_edge sense non_unate rise gate_q_rise fall gate_q_fall}
        {pin Q related D type combinational sense positive_unate rise d_q_rise fall d_q_fall}
    }
    constraints {
        {pin D related GATE type setup_falling observe Q criterion latch levels {RESET_B 1}
            rise {state {qint 0} history {D 0} expect 1}
            fall {state {qint 1} history {D 1} expect 0}}
        {pin D related GATE type hold_falling observe Q criterion latch levels {RESET_B 1}
            rise {state {qint 0} history {D 0} expect 0}
            fall {state {qint 1} history {D 1} expect 1}}
    }
}
