* pnp_array with one unit lost, eight units
.subckt pnp_array E1 E2 VSS
X0 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
X1 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
X2 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
X3 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
X4 VSS VSS E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
X5 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
X6 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
X7 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends pnp_array
