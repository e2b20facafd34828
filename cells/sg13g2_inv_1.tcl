# Inverter sg13g2_inv_1

cell sg13g2_inv_1 {
    inputs {A}
    outputs {Y}
    functions {Y "!(A)"}
    group {}
    storage {}
    capacitance {
        {pin A edge rise levels {} state {}}
        {pin A edge fall levels {} state {}}
    }
    cases {
        a_rise {related A edge rise levels {} state {} outputs {Y fall}}
        a_fall {related A edge fall levels {} state {} outputs {Y rise}}
    }
    arcs {
        {pin Y related A type combinational sense negative_unate rise a_fall fall a_rise}
    }
    constraints {}
}
