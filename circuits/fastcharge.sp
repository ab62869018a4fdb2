.subckt fastcharge ib_fast pchg pc1 pc2 vdd vss
.ends fastcharge
