# Promises of res_array, a ring and a dummy of the same name
cell = "res_array"

[[ring]]
name = "res_guard"
kind = "substrate"
net = "VSS"
guards = "sky130_fd_pr__res_xhigh_po_0p35"
count = 8
origin = "required"

[[dummy]]
name = "res_guard"
device = "sky130_fd_pr__res_xhigh_po_0p35"
net = "VSS"
count = 4
origin = "request"
