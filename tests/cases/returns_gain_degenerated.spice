* gain stage with two degeneration resistors, for the returns insertion tests
.subckt gain_stage i2 b2 d2 out ibias pc2 pchg vdd vss
xq1 n_1 b2 n_e vss npn13G2 Nx=5
xq2 n_1 b2 n_e vss npn13G2 Nx=5
xq3 n_2 n_3 vss vss npn13G2 Nx=1
xr1 n_e vss vss rppd w=10u l=1u b=0
xr2 vss n_e vss rppd w=10u l=1u b=0
xc1 vdd vss cap_cmim w=40u l=40u
xc2 d2 out cap_cmim w=14u l=14u
cw0 n_e vss 1e-15
.ends gain_stage
