X0 VSS VSS
.subckt pnp_array E1
X1 m=1
.ends
