* hand-made: one 24 um xhigh_po_1p41 unit, the cells of the rtc rewrite test
.subckt unit a b sub
XR1 a b sub sky130_fd_pr__res_xhigh_po_1p41 L=24 mult=1 m=1
.ends unit
