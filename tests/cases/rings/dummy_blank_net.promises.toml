# Promises of res_array, a dummy net with a blank in it
cell = "res_array"

[[dummy]]
name = "res_dummies"
device = "sky130_fd_pr__res_xhigh_po_0p35"
net = "V SS"
count = 4
origin = "request"
