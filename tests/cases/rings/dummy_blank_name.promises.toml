# Promises of res_array, a dummy with an empty name
cell = "res_array"

[[dummy]]
name = ""
device = "sky130_fd_pr__res_xhigh_po_0p35"
net = "VSS"
count = 4
origin = "request"
