# Promises of res_array, a ring around eight units alone
cell = "res_array"

[[ring]]
name = "res_guard"
kind = "substrate"
net = "VSS"
guards = "sky130_fd_pr__res_xhigh_po_0p35"
count = 8
origin = "required"
