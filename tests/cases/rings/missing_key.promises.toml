# Promises of pnp_array, without the net
cell = "pnp_array"

[[ring]]
name = "pnp_guard"
kind = "substrate"
guards = "sky130_fd_pr__rf_pnp_05v5_W0p68L0p68"
count = 2
origin = "request"
