# Promises of pnp_array, with a key the format lacks
cell = "pnp_array"

[[ring]]
name = "pnp_guard"
kind = "substrate"
net = "VSS"
guards = "sky130_fd_pr__rf_pnp_05v5_W0p68L0p68"
count = 2
origin = "request"
width = 0.5
