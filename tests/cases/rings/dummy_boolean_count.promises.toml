# Promises of res_array, a dummy count as a boolean
cell = "res_array"

[[dummy]]
name = "res_dummies"
device = "sky130_fd_pr__res_xhigh_po_0p35"
net = "VSS"
count = true
origin = "request"
