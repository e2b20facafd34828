* prodera calibration chain
* Keep this deck as it is: every job's wall time is read against its time,
* and a changed deck leaves budgets of earlier commits incomparable.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25

* Supply and input
vvdd vdd 0 1.2
vvss vss 0 0
va n0 0 pulse(0 1.2 100p 50p 50p 950p 2n)

* Chain
x1 n1 n0 vdd vss sg13g2_inv_1
x2 n2 n1 vdd vss sg13g2_inv_1
x3 n3 n2 vdd vss sg13g2_inv_1
x4 n4 n3 vdd vss sg13g2_inv_1
x5 n5 n4 vdd vss sg13g2_inv_1
x6 n6 n5 vdd vss sg13g2_inv_1
c6 n6 0 5f

.control
tran 1p 2n 0 1p
meas tran tp trig v(n0) val=0.6 rise=1 targ v(n6) val=0.6 rise=1
rusage traniter
echo "delay = $&tp"
.endc
.end
