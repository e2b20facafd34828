# Synthetic sg13g2_inv_1 model at typ_1p20V_25C
#
# Written as a test input. The numbers are chosen to be distinct and of a
# plausible size, not taken from ngspice, so every value can be found again
# in the written Liberty text. Sourcing this file returns the model dict.

dict create \
    name sg13g2_inv_1 \
    corner typ_1p20V_25C \
    set A \
    samples 100 \
    base 1 \
    fits 16 \
    mismatch {
        sg13g2_lv_nmos_delvto_mm 0.0039
        sg13g2_lv_nmos_factuo_mm 0.0084
        sg13g2_lv_nmos_dw_mm 0.0011
        sg13g2_lv_nmos_dl_mm 0.0013
        sg13g2_lv_pmos_delvto_mm 0.0022
        sg13g2_lv_pmos_factuo_mm 0.0076
        sg13g2_lv_pmos_dw_mm 0.0012
        sg13g2_lv_pmos_dl_mm 0.0014
    } \
    area 5.4432 \
    indexes {delay {{0.0186 0.5 2.5074} {0.001 0.05 0.3}}} \
    tables {
        {arc 0 kind delay index delay table cell_rise quantity d.a_fall.Y.delay
            mean {{0.0231 0.1452 0.7873} {0.0913 0.2198 0.8605} {0.2632 0.4034 1.0317}}
            shift_table {{0.00011 0.00042 0.00213} {0.00035 0.00067 0.00241} {0.00078 0.00109 0.00287}}
            sigma {{0.00121 0.00348 0.01562} {0.00266 0.00497 0.01718} {0.00589 0.00823 0.02034}}}
        {arc 0 kind delay index delay table rise_transition quantity d.a_fall.Y.transition
            mean {{0.0274 0.2381 1.3952} {0.0862 0.2617 1.4103} {0.2791 0.4127 1.4688}}
            shift_table {{0.00014 0.00051 0.00332} {0.00029 0.00058 0.00347} {0.00071 0.00093 0.00369}}
            sigma {{0.00143 0.00412 0.02451} {0.00211 0.00463 0.02507} {0.00432 0.00617 0.02655}}}
        {arc 0 kind delay index delay table cell_fall quantity d.a_rise.Y.delay
            mean {{0.0198 0.1127 0.6241} {0.0742 0.1819 0.6953} {0.2247 0.3485 0.8516}}
            shift_table {{0.00009 0.00036 0.00184} {0.00027 0.00055 0.00202} {0.00064 0.00091 0.00236}}
            sigma {{0.00103 0.00296 0.01287} {0.00229 0.00418 0.01405} {0.00507 0.00702 0.01679}}}
        {arc 0 kind delay index delay table fall_transition quantity d.a_rise.Y.transition
            mean {{0.0219 0.1794 1.0537} {0.0755 0.2012 1.0691} {0.2386 0.3368 1.1243}}
            shift_table {{0.00012 0.00044 0.00262} {0.00024 0.00049 0.00275} {0.00059 0.00081 0.00298}}
            sigma {{0.00117 0.00339 0.01877} {0.00178 0.00381 0.01923} {0.00369 0.00524 0.02061}}}
    } \
    failed {} \
    notes {} \
    capacitance {A {rise_capacitance 0.0037 fall_capacitance 0.0036}}
