# Promises of res_array, a dummy entry cut off while written
cell = "res_array"

[[dummy]]
name = "res_dummies"
device = "sky130_fd_pr__res_xh
