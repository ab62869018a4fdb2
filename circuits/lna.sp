.subckt lna b1 e1 o1 ibias pc1 pchg vdd vss
.ends lna
