# Flip-flop with reset sg13g2_dfrbp_2, the double-drive sg13g2_dfrbp_1

# In the kit netlist net6 is the master node (the inverse of D while CLK is
# low) and net5 the slave node, which Q follows. Each case names its state
# and the D level at the clock pulse of its conditioning run (history); D
# then moves to the case's start level after the pulse.
cell sg13g2_dfrbp_2 {
    inputs {CLK D RESET_B}
    outputs {Q Q_N}
    functions {Q IQ Q_N IQN}
    group {ff {IQ IQN} {clear "!RESET_B" clocked_on "CLK" next_state "D"}}
    clock CLK
    storage {net6 net5}
    capacitance {
        {pin CLK edge rise levels {D 1 RESET_B 1} state {net6 0 net5 0} history {D 0}}
        {pin CLK edge fall levels {D 1 RESET_B 1} state {net6 0 net5 1} history {D 1}}
        {pin D edge rise levels {CLK 0 RESET_B 1} state {net6 1 net5 0} history {D 0}}
        {pin D edge fall levels {CLK 0 RESET_B 1} state {net6 0 net5 0} history {D 0}}
        {pin RESET_B edge rise levels {CLK 0 D 0} state {net6 1 net5 0} history {D 0}}
        {pin RESET_B edge fall levels {CLK 0 D 0} state {net6 1 net5 0} history {D 0}}
    }
    cases {
        clk_q_rise {related CLK edge rise levels {D 1 RESET_B 1} state {net6 0 net5 0} history {D 0} outputs {Q rise Q_N fall}}
        clk_q_fall {related CLK edge rise levels {D 0 RESET_B 1} state {net6 1 net5 1} history {D 1} outputs {Q fall Q_N rise}}
    }
    arcs {
        {pin Q related CLK type rising_edge sense non_unate rise clk_q_rise fall clk_q_fall}
        {pin Q_N related CLK type rising_edge sense non_unate rise clk_q_fall fall clk_q_rise}
    }
    constraints {
        {pin D related CLK type setup_rising observe Q levels {RESET_B 1}
            rise {state {net6 1 net5 0} history {D 0} expect 1}
            fall {state {net6 0 net5 1} history {D 1} expect 0}}
        {pin D related CLK type hold_rising observe Q levels {RESET_B 1}
            rise {state {net6 1 net5 1} history {D 1} expect 0}
            fall {state {net6 0 net5 0} history {D 0} expect 1}}
    }
}
