.subckt capacitors top bottom plate vss
xmim top bottom cap_cmim w=10u l=10u
.ends capacitors
