* a continued device line, which the insertion refuses
.subckt gain_stage i2 b2 d2 out ibias pc2 pchg vdd vss
xq1 n_1 b2 vss vss npn13G2
+ Nx=5
.ends gain_stage
