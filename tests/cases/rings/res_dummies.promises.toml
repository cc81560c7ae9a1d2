# Promises of res_array, four dummies on VSS and no ring
cell = "res_array"

[[dummy]]
name = "res_dummies"
device = "sky130_fd_pr__res_xhigh_po_0p35"
net = "VSS"
count = 4
origin = "request"
