* a netlist of another cell
.subckt other E1 E2 VSS
X0 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends other
