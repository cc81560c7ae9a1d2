* hand-made: a garbled kit resistor file, whose xhigh_po subcircuit lost its resbody model line
* (the resbody line that stands after it belongs to another subcircuit, so it must not be taken)
.subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
rbody r0 r1 r = {1000*l/w}
.model reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25
.ends sky130_fd_pr__res_xhigh_po

.subckt  sky130_fd_pr__res_high_po r0 r1 sub mult=1
rbody r0 r1 resbody r = {100}
.model resbody r tc1 = -1e-3 tc2 = 1e-6 tnom = 25
.ends sky130_fd_pr__res_high_po
