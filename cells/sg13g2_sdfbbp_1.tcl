# Scan flip-flop with set and reset sg13g2_sdfbbp_1

# In the kit netlist Db is the inverse of the multiplexed data (D while SCE
# is low, SCD while it is high), DbLatchM the master node, which follows the
# multiplexed data while CLK is low, and pre_q the slave node, which Q
# follows and Q_N inverts. Each case names its state and the input levels at
# the clock pulse of its conditioning run (history); the inputs then move to
# the case's start levels after the pulse.
#
# The clock-to-output arcs are measured in both scan modes, with the data
# input that SCE leaves unselected at the opposite level, and written with
# when on SCE. SCE setup and hold switch the multiplexer between D low and
# SCD high.
cell sg13g2_sdfbbp_1 {
    inputs {CLK D RESET_B SCD SCE SET_B}
    outputs {Q Q_N}
    functions {Q IQ Q_N IQN}
    group {ff {IQ IQN} {clear "!RESET_B" clear_preset_var1 H clear_preset_var2 L clocked_on "CLK" next_state "(SCE*SCD)+(!SCE*D)" preset "!SET_B"}}
    clock CLK
    storage {DbLatchM pre_q}
    capacitance {
        {pin CLK edge rise levels {D 1 SCD 1 SCE 0 RESET_B 1 SET_B 1} state {DbLatchM 1 pre_q 0} history {D 0 SCD 0}}
        {pin CLK edge fall levels {D 1 SCD 1 SCE 0 RESET_B 1 SET_B 1} state {DbLatchM 1 pre_q 1} history {D 1 SCD 1}}
        {pin D edge rise levels {CLK 0 SCD 0 SCE 0 RESET_B 1 SET_B 1} state {DbLatchM 0 pre_q 0} history {D 0}}
        {pin D edge fall levels {CLK 0 SCD 0 SCE 0 RESET_B 1 SET_B 1} state {DbLatchM 1 pre_q 0} history {D 0}}
        {pin SCD edge rise levels {CLK 0 D 0 SCE 1 RESET_B 1 SET_B 1} state {DbLatchM 0 pre_q 0} history {SCD 0}}
        {pin SCD edge fall levels {CLK 0 D 0 SCE 1 RESET_B 1 SET_B 1} state {DbLatchM 1 pre_q 0} history {SCD 0}}
        {pin SCE edge rise levels {CLK 0 D 0 SCD 0 RESET_B 1 SET_B 1} state {DbLatchM 0 pre_q 0}}
        {pin SCE edge fall levels {CLK 0 D 0 SCD 0 RESET_B 1 SET_B 1} state {DbLatchM 0 pre_q 0}}
        {pin RESET_B edge rise levels {CLK 0 D 0 SCD 0 SCE 0 SET_B 1} state {DbLatchM 0 pre_q 0}}
        {pin RESET_B edge fall levels {CLK 0 D 0 SCD 0 SCE 0 SET_B 1} state {DbLatchM 0 pre_q 0}}
        {pin SET_B edge rise levels {CLK 0 D 1 SCD 1 SCE 0 RESET_B 1} state {DbLatchM 1 pre_q 1} history {D 1 SCD 1}}
        {pin SET_B edge fall levels {CLK 0 D 1 SCD 1 SCE 0 RESET_B 1} state {DbLatchM 1 pre_q 1} history {D 1 SCD 1}}
    }
    cases {
        clk_q_rise {related CLK edge rise levels {D 1 SCD 0 SCE 0 RESET_B 1 SET_B 1} state {DbLatchM 1 pre_q 0} history {D 0} outputs {Q rise Q_N fall}}
        clk_q_fall {related CLK edge rise levels {D 0 SCD 1 SCE 0 RESET_B 1 SET_B 1} state {DbLatchM 0 pre_q 1} history {D 1} outputs {Q fall Q_N rise}}
        scan_q_rise {related CLK edge rise levels {D 0 SCD 1 SCE 1 RESET_B 1 SET_B 1} state {DbLatchM 1 pre_q 0} history {SCD 0} outputs {Q rise Q_N fall}}
        scan_q_fall {related CLK edge rise levels {D 1 SCD 0 SCE 1 RESET_B 1 SET_B 1} state {DbLatchM 0 pre_q 1} history {SCD 1} outputs {Q fall Q_N rise}}
    }
    arcs {
        {pin Q related CLK type rising_edge sense non_unate when "!SCE" sdf_cond "SCE == 1'b0" rise clk_q_rise fall clk_q_fall}
        {pin Q_N related CLK type rising_edge sense non_unate when "!SCE" sdf_cond "SCE == 1'b0" rise clk_q_fall fall clk_q_rise}
        {pin Q related CLK type rising_edge sense non_unate when "SCE" sdf_cond "SCE == 1'b1" rise scan_q_rise fall scan_q_fall}
        {pin Q_N related CLK type rising_edge sense non_unate when "SCE" sdf_cond "SCE == 1'b1" rise scan_q_fall fall scan_q_rise}
    }
    constraints {
        {pin D related CLK type setup_rising observe Q levels {SCD 0 SCE 0 RESET_B 1 SET_B 1}
            rise {state {DbLatchM 0 pre_q 0} history {D 0} expect 1}
            fall {state {DbLatchM 1 pre_q 1} history {D 1} expect 0}}
        {pin D related CLK type hold_rising observe Q levels {SCD 0 SCE 0 RESET_B 1 SET_B 1}
            rise {state {DbLatchM 0 pre_q 1} history {D 1} expect 0}
            fall {state {DbLatchM 1 pre_q 0} history {D 0} expect 1}}
        {pin SCD related CLK type setup_rising observe Q levels {D 0 SCE 1 RESET_B 1 SET_B 1}
            rise {state {DbLatchM 0 pre_q 0} history {SCD 0} expect 1}
            fall {state {DbLatchM 1 pre_q 1} history {SCD 1} expect 0}}
        {pin SCD related CLK type hold_rising observe Q levels {D 0 SCE 1 RESET_B 1 SET_B 1}
            rise {state {DbLatchM 0 pre_q 1} history {SCD 1} expect 0}
            fall {state {DbLatchM 1 pre_q 0} history {SCD 0} expect 1}}
        {pin SCE related CLK type setup_rising observe Q levels {D 0 SCD 1 RESET_B 1 SET_B 1}
            rise {state {DbLatchM 0 pre_q 0} history {SCE 0} expect 1}
            fall {state {DbLatchM 1 pre_q 1} history {SCE 1} expect 0}}
        {pin SCE related CLK type hold_rising observe Q levels {D 0 SCD 1 RESET_B 1 SET_B 1}
            rise {state {DbLatchM 0 pre_q 1} history {SCE 1} expect 0}
            fall {state {DbLatchM 1 pre_q 0} history {SCE 0} expect 1}}
    }
}
