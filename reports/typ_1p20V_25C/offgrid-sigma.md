# Direct Monte Carlo off the sigma grid at typ_1p20V_25C

Written by make offgrid from the records of bin/prodera offgrid, one a point, each 1,000 samples from its own seeds held to the sigma of seed set A's model within 20 % or 0.5 ps and to its written mean shift within three standard errors of the difference of the two means.

# `bin/prodera offgrid typ_1p20V_25C sg13g2_dfrbp_1 clk_q_rise 0.6408 0.0648` (prodera commit 9a7a288ff0a2), seed base 90000001
pass sg13g2_dfrbp_1 CLK to Q rising_edge cell_rise at 0.6408 ns, 0.0648 pF: sigma direct 11.882 ps (1000 samples, standard error 0.266 ps), delay form 10.611 ps, -10.7 % (20 % or 0.5 ps allowed); mean shift direct +0.571 ps (standard error 0.376 ps), written +0.272 ps, -0.299 ps apart (3.377 ps allowed)
pass sg13g2_dfrbp_1 CLK to Q rising_edge rise_transition at 0.6408 ns, 0.0648 pF: sigma direct 6.577 ps (1000 samples, standard error 0.147 ps), slope form 6.565 ps, -0.2 % (20 % or 0.5 ps allowed); mean shift direct -0.345 ps (standard error 0.208 ps), written -0.211 ps, +0.134 ps apart (2.066 ps allowed)
pass sg13g2_dfrbp_1 CLK to Q_N rising_edge cell_fall at 0.6408 ns, 0.0648 pF: sigma direct 11.609 ps (1000 samples, standard error 0.260 ps), delay form 10.999 ps, -5.3 % (20 % or 0.5 ps allowed); mean shift direct +1.130 ps (standard error 0.367 ps), written +0.217 ps, -0.914 ps apart (3.479 ps allowed)
pass sg13g2_dfrbp_1 CLK to Q_N rising_edge fall_transition at 0.6408 ns, 0.0648 pF: sigma direct 5.731 ps (1000 samples, standard error 0.128 ps), slope form 5.794 ps, +1.1 % (20 % or 0.5 ps allowed); mean shift direct +0.274 ps (standard error 0.181 ps), written -0.130 ps, -0.404 ps apart (1.821 ps allowed)

# `bin/prodera offgrid typ_1p20V_25C sg13g2_inv_1 a_fall 1.5741 0.144` (prodera commit 9a7a288ff0a2), seed base 90000001
pass sg13g2_inv_1 A to Y combinational cell_rise at 1.5741 ns, 0.144 pF: sigma direct 18.365 ps (1000 samples, standard error 0.411 ps), delay form 18.531 ps, +0.9 % (20 % or 0.5 ps allowed); mean shift direct -0.015 ps (standard error 0.581 ps), written +0.305 ps, +0.320 ps apart (5.826 ps allowed)
FAIL sg13g2_inv_1 A to Y combinational rise_transition at 1.5741 ns, 0.144 pF: sigma direct 7.625 ps (1000 samples, standard error 0.191 ps), slope form 9.289 ps, +21.8 % (20 % or 0.5 ps allowed); mean shift direct +0.086 ps (standard error 0.241 ps), written +0.017 ps, -0.068 ps apart (2.879 ps allowed)
listed: prodera-plan:offgrid/sg13g2_inv_1/A-Y-combinational/rise_transition stands in signoff/pending

# `bin/prodera offgrid typ_1p20V_25C sg13g2_inv_1 a_rise 1.5741 0.144` (prodera commit 9a7a288ff0a2), seed base 90000001
pass sg13g2_inv_1 A to Y combinational cell_fall at 1.5741 ns, 0.144 pF: sigma direct 27.507 ps (1000 samples, standard error 0.615 ps), delay form 28.492 ps, +3.6 % (20 % or 0.5 ps allowed); mean shift direct +1.161 ps (standard error 0.870 ps), written +2.685 ps, +1.524 ps apart (8.937 ps allowed)
FAIL sg13g2_inv_1 A to Y combinational fall_transition at 1.5741 ns, 0.144 pF: sigma direct 4.150 ps (1000 samples, standard error 0.093 ps), points form 11.911 ps, +187.0 % (20 % or 0.5 ps allowed); mean shift direct -0.059 ps (standard error 0.131 ps), written +0.587 ps, +0.646 ps apart (3.595 ps allowed)
listed: prodera-plan:offgrid/sg13g2_inv_1/A-Y-combinational/fall_transition stands in signoff/pending

# `bin/prodera offgrid typ_1p20V_25C sg13g2_slgcp_1 clk_fall 1.8852 0.0038` (prodera commit 9a7a288ff0a2), seed base 90000001
pass sg13g2_slgcp_1 CLK to GCLK combinational cell_fall at 1.8852 ns, 0.0038 pF: sigma direct 18.046 ps (1000 samples, standard error 0.404 ps), delay form 17.791 ps, -1.4 % (20 % or 0.5 ps allowed); mean shift direct -0.822 ps (standard error 0.571 ps), written +0.342 ps, +1.164 ps apart (5.605 ps allowed)
pass sg13g2_slgcp_1 CLK to GCLK combinational fall_transition at 1.8852 ns, 0.0038 pF: sigma direct 0.839 ps (1000 samples, standard error 0.019 ps), points form 0.810 ps, -3.4 % (20 % or 0.5 ps allowed); mean shift direct +0.159 ps (standard error 0.027 ps), written +0.113 ps, -0.046 ps apart (0.256 ps allowed)
