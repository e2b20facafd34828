# Integrated clock gate with scan enable sg13g2_slgcp_1

# In the kit netlist net1 is NOR(GATE, SCE) and net6 the latch node, which
# follows net1 while CLK is low and holds while CLK is high; int_GATE is its
# inverse, the enable, and GCLK is CLK AND int_GATE. A case's state gives
# net6; its conditioning run pulses CLK with the inputs at their start
# levels, after which the transparent latch follows them.
#
# A setup or hold side whose gated clock rises is enabled (expect 1) and
# one whose gated clock stays low is disabled (expect 0); both are judged by
# the clock-gate criterion (see ::prodera::measure::judge_gate), over a
# clock pulse whose whole high phase is simulated.
cell sg13g2_slgcp_1 {
    inputs {CLK GATE SCE}
    outputs {GCLK}
    functions {}
    group {statetable {{"CLK GATE SCE"} {"int_GATE"}} {table "L L L : - : L, L L H : - : H, L H L : - : H, L H H : - : H, H - - : - : N"}}
    attributes {clock_gating_integrated_cell latch_posedge_precontrol}
    internal {int_GATE}
    pins {
        CLK {clock true clock_gate_clock_pin true}
        GATE {clock_gate_enable_pin true}
        SCE {clock_gate_test_pin true}
        GCLK {clock_gate_out_pin true state_function "CLK * int_GATE"}
    }
    clock CLK
    storage {net6}
    capacitance {
        {pin CLK edge rise levels {GATE 0 SCE 0} state {net6 1}}
        {pin CLK edge fall levels {GATE 0 SCE 0} state {net6 1}}
        {pin GATE edge rise levels {CLK 0 SCE 0} state {net6 1}}
        {pin GATE edge fall levels {CLK 0 SCE 0} state {net6 0}}
        {pin SCE edge rise levels {CLK 0 GATE 0} state {net6 1}}
        {pin SCE edge fall levels {CLK 0 GATE 0} state {net6 0}}
    }
    cases {
        clk_rise {related CLK edge rise levels {GATE 1 SCE 0} state {net6 0} outputs {GCLK rise}}
        clk_fall {related CLK edge fall levels {GATE 1 SCE 0} state {net6 0} outputs {GCLK fall}}
    }
    arcs {
        {pin GCLK related CLK type combinational sense positive_unate rise clk_rise fall clk_fall}
    }
    constraints {
        {pin GATE related CLK type setup_rising observe GCLK criterion gate levels {SCE 0}
            rise {state {net6 1} expect 1}
            fall {state {net6 0} expect 0}}
        {pin GATE related CLK type hold_rising observe GCLK criterion gate levels {SCE 0}
            rise {state {net6 1} expect 0}
            fall {state {net6 0} expect 1}}
        {pin SCE related CLK type setup_rising observe GCLK criterion gate levels {GATE 0}
            rise {state {net6 1} expect 1}
            fall {state {net6 0} expect 0}}
        {pin SCE related CLK type hold_rising observe GCLK criterion gate levels {GATE 0}
            rise {state {net6 1} expect 0}
            fall {state {net6 0} expect 1}}
    }
}
