.subckt gain_stage i2 d2 out ibias pc2 pchg vdd vss
.ends gain_stage
