# Promises of pmos_pair, an nwell ring on VDD
cell = "pmos_pair"

[[ring]]
name = "well_guard"
kind = "nwell"
net = "VDD"
guards = "sky130_fd_pr__rf_pnp_05v5_W0p68L0p68"
count = 2
origin = "required"
